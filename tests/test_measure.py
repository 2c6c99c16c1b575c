# =============================================================================
# test_measure.py - calibration measures on known and broken signals
# =============================================================================
import pytest

from helpers import ROOT, read_figures, run_deck

CASES = ROOT / "tests" / "cases"


def test_known_answer():
    run = run_deck(CASES / "measure_known.sp")
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    figures = read_figures(run.stdout)

    # 30 us clock high for 9 us: a count of falling edges gives 68, not 67
    assert figures["cal_periods"] == 67
    assert figures["freq_hz"] == pytest.approx(1 / 30e-6, rel=1e-4)
    assert figures["freq_error_pct"] == pytest.approx(1.7253, abs=2e-3)
    assert figures["power_uw"] == pytest.approx(0.24, rel=1e-3)
    assert figures["trim_code"] == 341


@pytest.mark.parametrize("deck, message", [
    ("measure_no_done.sp", "DONE did not rise"),
    ("measure_clock_stops.sp", "clock edges"),
])
def test_broken_input_fails(deck, message):
    run = run_deck(CASES / deck)
    assert run.returncode != 0
    assert message in run.stdout
    figures = read_figures(run.stdout)
    assert "freq_error_pct" not in figures
    assert "cal_periods" not in figures
