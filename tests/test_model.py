# =============================================================================
# test_model.py - error model on known and broken parameters
# =============================================================================
import dataclasses
import json
import sys

import numpy as np
import pytest

from helpers import ROOT, read_figures

sys.path.insert(0, str(ROOT))

import model                                        # noqa: E402
from model import willow                            # noqa: E402
from model.__main__ import main                     # noqa: E402

CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal" / "params.json"
TT = CASES / "model_tt" / "params.json"


def with_range(params, name, **changes):
    ranges = dict(params.ranges)
    ranges[name] = dataclasses.replace(ranges[name], **changes)
    return dataclasses.replace(params, ranges=ranges)


def edited(tmp_path, edit):
    data = json.loads(TT.read_text())
    edit(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


# -----------------------------------------------------------------------------
# Known answer on an ideal part
# -----------------------------------------------------------------------------
# Linear periods: slow T = 20 us + 0.1 us * code, fast T = 2.4 us + 12 ns * code.
# T_int = 1526 and 191 ticks of 40 ns, so T_int/2 = 30.52 us and 3.82 us, and
# the last code still fast is 105 (30.5 us) and 118 (3.816 us).
def test_ideal_part_calibrates_to_the_hand_computed_code():
    params = model.load_parameters(IDEAL)
    assert model.integration_window(32768, 40e-9) == pytest.approx(61.04e-6, rel=1e-12)
    assert model.integration_window(262144, 40e-9) == pytest.approx(7.64e-6, rel=1e-12)

    code, frequency = model.nominal_calibration(params, "slow")
    assert code == 105
    assert frequency == pytest.approx(1 / 30.5e-6, rel=1e-9)
    assert abs(frequency / 32768 - 1) < 0.1 / 30.5

    code, frequency = model.nominal_calibration(params, "fast")
    assert code == 118
    assert frequency == pytest.approx(1 / 3.816e-6, rel=1e-9)
    assert abs(frequency / 262144 - 1) < 0.012 / 3.816


def test_ideal_part_has_no_spread():
    values = model.figures(model.monte_carlo(model.load_parameters(IDEAL), 20, 1))
    assert values["code_min_slow"] == values["code_max_slow"] == 105
    assert values["code_min_fast"] == values["code_max_fast"] == 118
    assert values["sigma_over_mean_pct"] == pytest.approx(0, abs=1e-9)
    assert values["nominal_error_slow_pct"] == pytest.approx((1 / (30.5e-6 * 32768) - 1) * 100, rel=1e-6)


def test_oscillator_fit():
    oscillator = model.derive_oscillator(model.load_parameters(IDEAL), "slow")
    assert oscillator.k == pytest.approx(0.1e-6 / 2e-15, rel=1e-9)
    assert oscillator.t_d == pytest.approx(20e-6 - 5e7 * 300e-15, rel=1e-9)
    assert oscillator.c_b_eff == pytest.approx(oscillator.c_b, rel=1e-9)
    assert oscillator.superposition_error_pct == pytest.approx(0, abs=1e-9)

    # the tt file's bits add to 70.8 us against 69.8 us at 511
    oscillator = model.derive_oscillator(model.load_parameters(TT), "slow")
    assert oscillator.superposition_error_pct == pytest.approx((69.8 / 70.8 - 1) * 100, rel=1e-6)
    assert oscillator.period(np.array(64)) == pytest.approx(24.9e-6, rel=1e-9)


def test_null_error_moves_the_code_up():
    # flip point at 1.01 T_int/2 = 30.8252 us, last fast code 108
    params = with_range(model.load_parameters(IDEAL), "slow", null_error=0.01)
    assert model.nominal_calibration(params, "slow")[0] == 108


# -----------------------------------------------------------------------------
# Factor of 2 in the window
# -----------------------------------------------------------------------------
def test_doubled_window_is_caught(monkeypatch):
    window = willow.integration_window
    monkeypatch.setattr(willow, "integration_window", lambda *args: 2 * window(*args))
    # T_int/2 = 61.04 us: (61.04 - 20) / 0.1 = 410.4
    assert model.nominal_calibration(model.load_parameters(IDEAL), "slow")[0] == 410


def test_halved_target_is_caught():
    params = with_range(model.load_parameters(IDEAL), "slow", target_hz=16384)
    code, frequency = model.nominal_calibration(params, "slow")
    assert code == 410
    assert frequency == pytest.approx(1 / 61.0e-6, rel=1e-9)


# -----------------------------------------------------------------------------
# Decision sign
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("ratios, expected", [((0.49, 0.51), [True, False]),
                                              ((0.51, 0.49), [False, True])])
def test_fast_oscillator_keeps_the_bit(ratios, expected):
    t_int = 61.04e-6
    periods = np.array(ratios) * t_int
    assert list(model.decision(periods, t_int, 0.0)) == expected


def test_error_terms_move_the_flip_point_up():
    t_int = 61.04e-6
    period = 0.501 * t_int
    assert not model.decision(period, t_int, 0.0)
    assert model.decision(period, t_int, model.decision_error(0.004, 0, 350, 0, 0, t_int))
    assert model.decision(period, t_int, model.decision_error(0, 1.4, 350, 0, 0, t_int))
    assert not model.decision(period, t_int, model.decision_error(0, -1.4, 350, 0, 0, t_int))
    assert model.decision(period, t_int, model.decision_error(0, 0, 350, 200e-9, 0, t_int))


def test_inverted_decision_is_caught(monkeypatch):
    decide = willow.decision
    monkeypatch.setattr(willow, "decision", lambda *args: ~decide(*args))
    code, frequency = model.nominal_calibration(model.load_parameters(IDEAL), "slow")
    assert code != 105
    assert abs(frequency / 32768 - 1) > 0.01


def test_sar_follows_cal_logic():
    visited = []

    def below_300(trim, step):
        visited.append(int(trim))
        return trim < 300

    assert model.sar_search(below_300) == 299
    assert visited == [256, 384, 320, 288, 304, 296, 300, 298, 299]
    assert model.sar_search(lambda trim, step: True) == 511
    assert model.sar_search(lambda trim, step: False) == 0


# -----------------------------------------------------------------------------
# Mismatch drawn from the file's samples
# -----------------------------------------------------------------------------
def test_spread_follows_the_sample_lists(tmp_path):
    data = json.loads(IDEAL.read_text())
    spread = [-0.02, -0.01, 0.0, 0.01, 0.02]
    data["mismatch"]["period0_rel"]["slow"] = spread
    data["mismatch"]["unit_capacitance_rel"] = spread
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    sigma = np.std(spread, ddof=1)

    result = model.monte_carlo(model.load_parameters(path), 4000, 3)
    slow = result.ranges["slow"]
    period0 = 1 / slow.frequency0_hz
    assert np.std(period0, ddof=1) / 20e-6 == pytest.approx(sigma, rel=0.05)

    # bit b carries 2^b units, so T(511) - T(0) spreads by 0.1 us sigma sqrt(511)
    span = 1 / slow.frequency511_hz - period0
    assert np.std(span, ddof=1) == pytest.approx(0.1e-6 * sigma * np.sqrt(511), rel=0.1)


# -----------------------------------------------------------------------------
# Worst range in either order
# -----------------------------------------------------------------------------
def synthetic(name, target, centre, step, edge0, edge511, codes=(100, 101, 102)):
    offsets = np.array([-1.0, 0.0, 1.0])
    return model.RangeSamples(
        name=name, target_hz=target, codes=np.array(codes),
        frequency_hz=target * (1 + (centre + offsets * step) / 100),
        frequency0_hz=target * (1 + edge0 / 100 + offsets * 0.01),
        frequency511_hz=target * (1 + edge511 / 100 + offsets * 0.01))


@pytest.mark.parametrize("swap", [False, True])
def test_worst_range_in_either_order(swap):
    result = model.monte_carlo(model.load_parameters(TT), 5, 1)
    narrow, wide = (0.0, 0.1, 20.0, -30.0), (-1.0, 0.5, 10.0, -20.0)
    slow, fast = (wide, narrow) if swap else (narrow, wide)
    ranges = {"slow": synthetic("slow", 32768, *slow), "fast": synthetic("fast", 262144, *fast)}
    values = model.figures(dataclasses.replace(result, ranges=ranges))

    worse = "slow" if swap else "fast"
    assert values["sigma_over_mean_pct"] == values[f"sigma_over_mean_{worse}_pct"]
    assert values["sigma_over_mean_pct"] > values[f"sigma_over_mean_{'fast' if swap else 'slow'}_pct"]
    assert values["trim0_3sigma_low_pct_above_target"] == pytest.approx(10.0 - 3, abs=1e-6)
    assert values["trim511_3sigma_high_pct_vs_target"] == pytest.approx(-20.0 + 3, abs=1e-6)
    assert values[f"worst_error_{worse}_pct"] == pytest.approx(-1.5, abs=1e-9)


@pytest.mark.parametrize("errors, worst", [((2.0, -3.0, 1.0), -3.0), ((-3.0, 2.0, 1.0), -3.0),
                                           ((-2.0, 3.0, -1.0), 3.0), ((3.0, -2.0, -1.0), 3.0)])
def test_worst_error_in_either_order(errors, worst):
    frequency = 32768 * (1 + np.array(errors) / 100)
    samples = model.RangeSamples("slow", 32768, np.array([1, 2, 3]), frequency, frequency, frequency)
    assert willow.range_figures(samples)["worst_error_slow_pct"] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("range_name", ["slow", "fast"])
@pytest.mark.parametrize("edge0, edge511, met", [(8.1, -10.0, 1), (7.9, -10.0, 0),
                                                 (20.0, -3.1, 1), (20.0, -2.9, 0)])
def test_trim_range_flags(range_name, edge0, edge511, met):
    # the synthetic ends spread by one point a sample, so 3 sigma is 3 points
    result = model.monte_carlo(model.load_parameters(TT), 5, 1)
    ranges = {"slow": synthetic("slow", 32768, 0.0, 0.1, 20.0, -30.0),
              "fast": synthetic("fast", 262144, 0.0, 0.1, 20.0, -30.0)}
    ranges[range_name] = synthetic(range_name, ranges[range_name].target_hz, 0.0, 0.1, edge0, edge511)
    values = model.figures(dataclasses.replace(result, ranges=ranges))
    assert values["trim_range_met"] == met
    assert values["trim0_3sigma_low_pct_above_target"] == pytest.approx(min(edge0, 20.0) - 3, abs=1e-6)
    assert values["trim511_3sigma_high_pct_vs_target"] == pytest.approx(max(edge511, -30.0) + 3, abs=1e-6)


# -----------------------------------------------------------------------------
# Seeds
# -----------------------------------------------------------------------------
def test_fixed_seed_repeats_and_another_differs():
    params = model.load_parameters(TT)
    first, second = model.monte_carlo(params, 50, 1), model.monte_carlo(params, 50, 1)
    other = model.monte_carlo(params, 50, 2)
    for name in ("slow", "fast"):
        assert np.array_equal(first.ranges[name].frequency_hz, second.ranges[name].frequency_hz)
        assert np.array_equal(first.ranges[name].codes, second.ranges[name].codes)
        assert not np.array_equal(first.ranges[name].frequency0_hz, other.ranges[name].frequency0_hz)
    assert model.figures(first) == model.figures(second)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def test_command_line_on_tt(capsys):
    assert main([str(TT), "--samples", "200", "--seed", "1"]) == 0
    values = read_figures(capsys.readouterr().out)
    assert values["samples"] == 200
    assert values["sigma_over_mean_pct"] == max(values["sigma_over_mean_slow_pct"],
                                                values["sigma_over_mean_fast_pct"])
    assert 0 < values["sigma_over_mean_pct"] < 1
    for name in ("slow", "fast"):
        assert 0 <= values[f"code_min_{name}"] <= values[f"nominal_code_{name}"] <= values[f"code_max_{name}"]
        assert abs(values[f"nominal_error_{name}_pct"]) < 1


# -----------------------------------------------------------------------------
# Broken input
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("model_no_such_case", "no such parameter file"),
    ("model_missing_key", "missing key ranges.fast.v0_mv"),
    ("model_garbled", "garbled JSON"),
    ("model_non_numeric", "ranges.slow.null_error_pct is not a number"),
])
def test_broken_file_fails(case, message, capsys):
    path = CASES / case / "params.json"
    assert main([str(path)]) == 2
    assert message in capsys.readouterr().err
    with pytest.raises(model.ParameterError, match=message):
        model.load_parameters(path)


def set_period(data, value):
    data["ranges"]["fast"]["period_us"]["64"] = value


@pytest.mark.parametrize("edit, message", [
    (lambda data: set_period(data, float("nan")), "ranges.fast.period_us.64 is not finite"),
    (lambda data: set_period(data, 2.5), "ranges.fast.period_us is not monotone: code 64"),
    (lambda data: data["ranges"]["slow"]["period_us"].pop("511"), "missing key ranges.slow.period_us.511"),
    (lambda data: data["mismatch"]["current_rel"].update(slow=[0.01] * 4),
     "mismatch.current_rel.slow holds 4 samples"),
    (lambda data: data["mismatch"]["comparator_offset_mv"].append("0.1"),
     "mismatch.comparator_offset_mv[10] is not a number"),
    (lambda data: data["window"].update(host_tick_ns=True), "window.host_tick_ns is not a number"),
    (lambda data: data.pop("mismatch"), "missing key mismatch"),
])
def test_bad_value_fails(tmp_path, edit, message, capsys):
    path = edited(tmp_path, edit)
    assert main([str(path)]) == 2
    assert message in capsys.readouterr().err


def test_too_few_samples_fail(capsys):
    assert main([str(TT), "--samples", "1"]) == 2
    assert "at least 2 are needed" in capsys.readouterr().err


def test_jitter_is_read_per_range(tmp_path):
    from model.parameters import ParameterError, load_parameters
    data = json.loads(TT.read_text())
    data["ranges"]["slow"]["jitter_ns"] = 73.0
    data["ranges"]["fast"]["jitter_ns"] = 9.85
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    params = load_parameters(path)
    assert params.ranges["slow"].jitter_s == pytest.approx(73e-9)
    assert params.ranges["fast"].jitter_s == pytest.approx(9.85e-9)

    data["jitter_ns"] = 2.0
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError, match="belongs to each range"):
        load_parameters(path)
