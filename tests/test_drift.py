# =============================================================================
# test_drift.py - frozen-trim drift script on known and broken logs
# =============================================================================
import importlib.util
import shutil

import pytest

from helpers import ROOT, read_figures

KNOWN   = ROOT / "tests" / "cases" / "drift_known"
CORNERS = ["tt", "drift_0c", "drift_50c", "drift_70c",
           "drift_1v08", "drift_1v14", "drift_1v26", "drift_1v32"]

spec = importlib.util.spec_from_file_location("drift", ROOT / "scripts" / "drift.py")
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)

# periods in us written in the known logs, by corner and range
PERIODS = {
    "tt":         (31.25, 4.0),
    "drift_0c":   (32.0, 4.5),
    "drift_50c":  (30.0, 3.9),
    "drift_70c":  (31.0, 3.8),
    "drift_1v08": (31.5, 4.1),
    "drift_1v14": (31.3, 4.05),
    "drift_1v26": (31.2, 3.95),
    "drift_1v32": (30.5, 3.98),
}


def run(folder, corners=CORNERS):
    return drift.main([str(folder), "--corners", ",".join(corners)])


def copy_known(tmp_path):
    folder = tmp_path / "known"
    shutil.copytree(KNOWN, folder)
    return folder


def log_of(folder, corner):
    return folder / "spec" / "drift" / corner / "run.log"


def frequency(corner, index):
    return 1e3 / PERIODS[corner][index]


# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------
def test_known_answer(capsys):
    assert run(KNOWN) == 0
    figures = read_figures(capsys.readouterr().out)
    for index, name in enumerate(drift.RANGES):
        nominal = frequency("tt", index)
        cold = frequency("drift_0c", index)
        hot = frequency("drift_70c", index)
        low = frequency("drift_1v08", index)
        high = frequency("drift_1v32", index)
        assert figures[f"freq_khz_{name}"] == pytest.approx(nominal, abs=1e-4)
        assert figures[f"tempco_ppm_per_c_{name}"] == pytest.approx(
            (hot - cold) / nominal / 70 * 1e6, abs=0.5)
        assert figures[f"supply_pct_per_v_{name}"] == pytest.approx(
            (high - low) / nominal / 0.24 * 100, abs=1e-3)


def test_worst_deviation_in_both_orders(capsys):
    # the slow range's worst is above nominal (50 C), the fast range's below (0 C)
    assert run(KNOWN) == 0
    figures = read_figures(capsys.readouterr().out)
    assert figures["worst_dev_temp_pct_slow"] == pytest.approx((31.25 / 30.0 - 1) * 100, abs=1e-3)
    assert figures["worst_dev_temp_pct_fast"] == pytest.approx((4.0 / 4.5 - 1) * 100, abs=1e-3)
    assert figures["worst_dev_supply_pct_slow"] == pytest.approx((31.25 / 30.5 - 1) * 100, abs=1e-3)
    assert figures["worst_dev_supply_pct_fast"] == pytest.approx((4.0 / 4.1 - 1) * 100, abs=1e-3)
    assert drift.worst([-3.0, 2.0]) == -3.0
    assert drift.worst([3.0, -2.0]) == 3.0


def test_deviation_sees_a_factor_of_two(tmp_path):
    folder = copy_known(tmp_path)
    log = log_of(folder, "drift_50c")
    log.write_text(log.read_text().replace("period_us_slow = 30.0", "period_us_slow = 62.5"))
    result = drift.analyse(drift.collect(folder, CORNERS))
    assert result["slow"]["deviation"][(50.0, 1.2)] == pytest.approx(-50.0)
    assert result["slow"]["worst_temp"] == pytest.approx(-50.0)


def test_swapped_temperature_ends_flip_the_tempco(tmp_path):
    folder = copy_known(tmp_path)
    cold, hot = log_of(folder, "drift_0c"), log_of(folder, "drift_70c")
    cold_text, hot_text = cold.read_text(), hot.read_text()
    cold.write_text(cold_text.replace("TEMP = 0.000000", "TEMP = 70.000000"))
    hot.write_text(hot_text.replace("TEMP = 70.000000", "TEMP = 0.000000"))
    known = drift.analyse(drift.collect(KNOWN, CORNERS))
    swapped = drift.analyse(drift.collect(folder, CORNERS))
    for name in drift.RANGES:
        assert swapped[name]["tempco_ppm"] == pytest.approx(-known[name]["tempco_ppm"])


# -----------------------------------------------------------------------------
# Broken inputs fail
# -----------------------------------------------------------------------------
def test_missing_log_fails(tmp_path):
    folder = copy_known(tmp_path)
    log_of(folder, "drift_1v14").unlink()
    assert run(folder) == 1


def test_missing_point_fails(tmp_path):
    assert run(KNOWN, [corner for corner in CORNERS if corner != "drift_70c"]) == 1


def test_same_point_twice_fails(tmp_path):
    folder = copy_known(tmp_path)
    log = log_of(folder, "drift_50c")
    log.write_text(log.read_text().replace("TEMP = 50.000000", "TEMP = 0.000000"))
    assert run(folder) == 1


def test_point_off_the_sweep_fails(tmp_path):
    folder = copy_known(tmp_path)
    log = log_of(folder, "drift_1v26")
    log.write_text(log.read_text().replace("supply_v = 1.26", "supply_v = 1.25"))
    assert run(folder) == 1


@pytest.mark.parametrize("old, new", [
    ("period_us_fast = 3.95", "period_us_fast = 3.9.5"),
    ("period_us_fast = 3.95", "period_us_fast = "),
    ("period_us_fast = 3.95", "period_us_fast = -3.95"),
    ("period_us_fast = 3.95", ""),
    ("supply_v = 1.26", ""),
    ("code_slow = 125", "code_slow = 125\nperiod_us_slow = 31.2"),
    ("code_fast = 89", "measure_period: CLK period not steady after the settling time"),
    ("code_fast = 89", " meas tran t_first when v(clk)=0.6 rise=1 td=8e-05 failed!"),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ncode_fast",
     "Doing analysis at TEMP = 28.000000 and TNOM = 27.000000\ncode_fast"),
])
def test_garbled_log_fails(tmp_path, capsys, old, new):
    folder = copy_known(tmp_path)
    log = log_of(folder, "drift_1v26")
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    assert run(folder) == 1
    assert "drift:" in capsys.readouterr().err
