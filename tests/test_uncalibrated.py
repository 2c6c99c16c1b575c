# =============================================================================
# test_uncalibrated.py - spread at the power-on word
# =============================================================================
import json
import sys

import pytest

from helpers import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import uncalibrated                                 # noqa: E402

CASES = ROOT / "tests" / "cases"
PRESETS = CASES / "uncalibrated_presets"
IDEAL = CASES / "model_ideal" / "params.json"
TT = CASES / "model_tt" / "params.json"


def renamed(tmp_path, source, corner, scale=1.0):
    data = json.loads(source.read_text())
    data["corner"] = corner
    for entry in data["ranges"].values():
        entry["period_us"] = {code: value * scale for code, value in entry["period_us"].items()}
    path = tmp_path / f"{corner}.json"
    path.write_text(json.dumps(data))
    return path


# -----------------------------------------------------------------------------
# Power-on word
# -----------------------------------------------------------------------------
def test_preset_of_the_rtl_is_read():
    assert uncalibrated.read_preset(PRESETS / "preset_125.sv") == 125
    assert 0 <= uncalibrated.read_preset(ROOT / "rtl" / "cal_logic.sv") < 512


@pytest.mark.parametrize("case", ["preset_missing.sv", "preset_twice.sv", "no_such.sv"])
def test_unreadable_preset_fails(case):
    with pytest.raises(uncalibrated.InputError):
        uncalibrated.read_preset(PRESETS / case)


# -----------------------------------------------------------------------------
# Known answers on the ideal part
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("preset, period_us", [(0, 20.0), (256, 45.6)])
def test_ideal_part_runs_at_its_period(preset, period_us):
    corner, figures = uncalibrated.corner_figures(IDEAL, preset, 20, 1)
    assert figures["uncal_mean_slow_hz"] == pytest.approx(1e6 / period_us, rel=1e-9)
    assert figures["uncal_mean_error_slow_pct"] == pytest.approx((1e6 / period_us / 32768 - 1) * 100, abs=1e-6)
    assert figures["uncal_sigma_over_mean_slow_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["preset_slow"] == preset


def test_mismatch_spreads_the_tt_part():
    _, figures = uncalibrated.corner_figures(TT, 0, 200, 1)
    assert 0.5 < figures["uncal_sigma_over_mean_slow_pct"] < 10
    assert figures["uncal_min_error_slow_pct"] < figures["uncal_mean_error_slow_pct"] < figures["uncal_max_error_slow_pct"]


# -----------------------------------------------------------------------------
# Worst corner in either order
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("fast_one", "slow_one"), ("slow_one", "fast_one")])
def test_worst_corner_in_either_order(tmp_path, order):
    paths = {"fast_one": renamed(tmp_path, IDEAL, "fast_one", 0.5),
             "slow_one": renamed(tmp_path, IDEAL, "slow_one", 2.0)}
    per_corner = dict(uncalibrated.corner_figures(paths[name], 0, 20, 1) for name in order)
    values = uncalibrated.summary(per_corner)
    assert values["max_error_slow_pct"][1] == "fast_one"
    assert values["min_error_slow_pct"][1] == "slow_one"
    assert values["max_error_slow_pct"][0] == pytest.approx((1e6 / 10 / 32768 - 1) * 100, abs=1e-6)
    assert values["min_error_slow_pct"][0] == pytest.approx((1e6 / 40 / 32768 - 1) * 100, abs=1e-6)


# -----------------------------------------------------------------------------
# Broken input
# -----------------------------------------------------------------------------
def test_missing_and_garbled_files_fail(capsys):
    assert uncalibrated.main([str(CASES / "model_garbled" / "params.json")]) == 2
    assert uncalibrated.main([str(CASES / "no_such" / "params.json")]) == 2
    assert "uncalibrated:" in capsys.readouterr().err


def test_corner_twice_fails(capsys):
    assert uncalibrated.main([str(IDEAL), str(IDEAL)]) == 2
    assert "given twice" in capsys.readouterr().err


def test_command_prints_the_spread(capsys):
    assert uncalibrated.main([str(IDEAL), "--samples", "20"]) == 0
    out = capsys.readouterr().out
    assert "min_error_slow_pct = 52.59" in out


def test_preset_outside_nine_bits_fails():
    from model.parameters import load_parameters
    from model.willow import ModelError, monte_carlo
    with pytest.raises(ModelError):
        monte_carlo(load_parameters(IDEAL), 20, 1, preset=512)

