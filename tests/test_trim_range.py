# =============================================================================
# test_trim_range.py - trim range script on known and broken runs
# =============================================================================
import importlib.util
import shutil

import pytest

from helpers import ROOT

CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("trim_range", ROOT / "scripts" / "trim_range.py")
trim_range = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_range)


def samples(slow0, slow511, fast0, fast511, step=(1.0, 1.0, 1.0, 1.0)):
    """Three samples at the given mean frequencies in kHz, one step apart."""
    runs = []
    for offset in (-1, 0, 1):
        frequencies = [mean + offset * delta for mean, delta in
                       zip((slow0, slow511, fast0, fast511), step)]
        runs.append({key: 1e3 / frequency for key, frequency in
                     zip((("slow", 0), ("slow", 511), ("fast", 0), ("fast", 511)), frequencies)})
    return runs


# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------
def test_known_answer():
    corners = trim_range.read_runs(CASES / "trim_range_known", expected=3)
    assert sorted(corners) == ["fast_hot", "slow_cold"]
    result = trim_range.judge(corners)

    # slow_cold, slow range, code 0: 48, 50 and 52 kHz
    stats = result["stats"][("slow_cold", "slow", 0)]
    assert stats["min"] == pytest.approx(48, rel=1e-4)
    assert stats["max"] == pytest.approx(52, rel=1e-4)
    assert stats["mean"] == pytest.approx(50, rel=1e-4)
    assert stats["sigma3"] == pytest.approx(6, rel=1e-3)

    slow = result["ranges"]["slow"]
    assert slow["slowest"] == "slow_cold"
    assert slow["low"] == pytest.approx(44, rel=1e-3)
    assert slow["zero_margin_pct"] == pytest.approx(34.28, abs=0.02)
    assert slow["fastest"] == "fast_hot"
    assert slow["high"] == pytest.approx(28, rel=1e-3)
    assert slow["full_margin_pct"] == pytest.approx(-14.55, abs=0.02)
    assert slow["scale_max"] == pytest.approx(44 / (1.05 * 32.768), rel=1e-3)
    assert slow["scale_min"] == pytest.approx(28 / 32.768, rel=1e-3)

    fast = result["ranges"]["fast"]
    assert fast["slowest"] == "slow_cold"
    assert fast["low"] == pytest.approx(330, rel=1e-3)
    assert fast["fastest"] == "fast_hot"
    assert fast["high"] == pytest.approx(230, rel=1e-3)
    assert result["met"]

    # fast period against slow/8: 8 f_slow / f_fast - 1
    ratio = result["ratios"][("slow_cold", 0)]
    assert ratio["min"] == pytest.approx(9.714, abs=0.01)
    assert ratio["max"] == pytest.approx(12.432, abs=0.01)
    assert ratio["mean"] == pytest.approx(11.086, abs=0.01)
    ratio = result["ratios"][("fast_hot", 511)]
    assert ratio["min"] == pytest.approx(-0.952, abs=0.01)
    assert ratio["max"] == pytest.approx(1.053, abs=0.01)


def test_report_and_exit(capsys):
    assert trim_range.main([str(CASES / "trim_range_known"), "--samples", "3"]) == 0
    text = capsys.readouterr().out
    assert "trim range with mismatch: met" in text
    assert "slowest point (slow_cold): 44.000 kHz, +34.3%" in text


# -----------------------------------------------------------------------------
# Worst corner in either order
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corner_in_either_order(order):
    data = {"a": samples(40, 20, 320, 160), "b": samples(45, 25, 300, 200)}
    result = trim_range.judge({corner: data[corner] for corner in order})
    assert result["ranges"]["slow"]["slowest"] == "a"
    assert result["ranges"]["slow"]["fastest"] == "b"
    assert result["ranges"]["fast"]["slowest"] == "b"
    assert result["ranges"]["fast"]["fastest"] == "b"


def test_spread_sets_the_edge():
    # the wider corner is slower at its 3-sigma edge despite the higher mean
    data = {"narrow": samples(40, 20, 320, 160),
            "wide": samples(41, 20, 320, 160, step=(3, 1, 1, 1))}
    result = trim_range.judge(data)
    assert result["ranges"]["slow"]["slowest"] == "wide"
    assert result["ranges"]["slow"]["low"] == pytest.approx(41 - 9, rel=1e-3)


# -----------------------------------------------------------------------------
# Range rule not met
# -----------------------------------------------------------------------------
def test_headroom_missed(capsys):
    # 35.5 kHz, 3 sigma 1.5 kHz: above target, under 5% above it
    data = {"slow_cold": samples(35.5, 20, 330, 160, step=(0.5, 1, 1, 1)),
            "fast_hot": samples(60, 33, 400, 250)}
    result = trim_range.judge(data)
    slow = result["ranges"]["slow"]
    assert slow["zero_above_target"]
    assert not slow["zero_headroom"]
    assert not slow["full_below_target"]
    assert slow["span_short_pct"] == pytest.approx(
        (36 / 32.768) / (34.0 / (1.05 * 32.768)) * 100 - 100, rel=1e-3)
    assert not result["met"]


def test_failed_rule_exits_one(tmp_path, capsys):
    folder = tmp_path / "spec" / "trim_range"
    for number, periods in enumerate(samples(34, 33, 330, 270), start=1):
        run = folder / f"slow_cold_sample_{number}"
        run.mkdir(parents=True)
        run.joinpath("run.log").write_text("".join(
            f"period_us_{name}_{code} = {value:.6g}\n" for (name, code), value in periods.items()))
    assert trim_range.main([str(tmp_path)]) == 1
    assert "trim range with mismatch: NOT MET" in capsys.readouterr().out


# -----------------------------------------------------------------------------
# Broken input
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("trim_range_missing", "missing period_us_fast_511"),
    ("trim_range_garbled", "unreadable value"),
    ("trim_range_failed", "measure_period: fewer than three whole CLK periods"),
    ("no_such_run", "does not exist"),
])
def test_broken_input_fails(case, message, capsys):
    assert trim_range.main([str(CASES / case)]) == 2
    assert message in capsys.readouterr().out


def test_failed_measure_with_a_period_fails(tmp_path, capsys):
    # a failed meas keeps its old value, so the period line alone proves nothing
    shutil.copytree(CASES / "trim_range_known", tmp_path, dirs_exist_ok=True)
    log = tmp_path / "spec" / "trim_range" / "slow_cold_sample_3" / "run.log"
    log.write_text(" meas tran t_last when v(clk)=0.54 rise=last td=5e-05 failed!\n"
                   + log.read_text())
    assert trim_range.main([str(tmp_path), "--samples", "3"]) == 2
    text = capsys.readouterr().out
    assert "slow_cold_sample_3/run.log: meas tran t_last" in text
    assert "slow_cold: 2 samples, 3 expected" in text


def test_sample_count_checked(capsys):
    assert trim_range.main([str(CASES / "trim_range_known"), "--samples", "30"]) == 2
    assert "3 samples, 30 expected" in capsys.readouterr().out


def test_missing_corner_fails(capsys):
    names = "slow_cold,fast_hot,cross_slow_cold"
    assert trim_range.main([str(CASES / "trim_range_known"), "--samples", "3", "--corners", names]) == 2
    assert "cross_slow_cold: no sample runs" in capsys.readouterr().out


def test_stopped_sample_fails_but_reports(tmp_path, capsys):
    shutil.copytree(CASES / "trim_range_known", tmp_path, dirs_exist_ok=True)
    log = tmp_path / "spec" / "trim_range" / "fast_hot_sample_2" / "run.log"
    log.write_text("period_us_slow_0 = 16.129\ndoomed: timestep too small\n")
    assert trim_range.main([str(tmp_path), "--samples", "3"]) == 2
    text = capsys.readouterr().out
    assert "fast_hot: 2 samples, 3 expected" in text
    assert "slowest point (slow_cold): 44.000 kHz" in text
    assert "trim range with mismatch: NOT JUDGED" in text
