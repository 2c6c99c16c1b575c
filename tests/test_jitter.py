# =============================================================================
# test_jitter.py - jitter integrations on known and broken spectra
# =============================================================================
import importlib.util
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from helpers import ROOT, read_figures

CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "jitter_known"

spec = importlib.util.spec_from_file_location("jitter", ROOT / "scripts" / "jitter.py")
jitter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(jitter)

FREQUENCY = np.logspace(0, 10, 201)


def copy_known(tmp_path):
    folder = tmp_path / "known"
    shutil.copytree(KNOWN, folder)
    return folder


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def white_timing(density, ramp_time, current):
    return math.sqrt(density ** 2 * ramp_time / 2) / current


def pole_noise(density, pole, gain):
    return math.sqrt(density ** 2 * pole * math.pi / 2) / gain


# -----------------------------------------------------------------------------
# Integrals against closed forms
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("ramp_time", [2e-6, 15.6e-6])
def test_white_ramp_gives_s_t_over_2(ramp_time):
    density = 4e-26
    variance = jitter.charge_variance(FREQUENCY, np.full_like(FREQUENCY, density), ramp_time, 1.0)
    assert variance == pytest.approx(density * ramp_time / 2, rel=0.01)


def test_doubled_current_halves_the_ramp_term():
    noise = np.full_like(FREQUENCY, 2e-13)
    one = jitter.ramp_jitter(FREQUENCY, noise, 12.5e-6, 20e-9, 1.0)
    two = jitter.ramp_jitter(FREQUENCY, noise, 12.5e-6, 40e-9, 1.0)
    assert one == pytest.approx(white_timing(2e-13, 12.5e-6, 20e-9), rel=0.01)
    assert one / two == pytest.approx(2.0, rel=1e-6)


def test_flicker_cutoff_moves_by_ln_10():
    # K/f far below 1/T sees the kernel T^2, so the decade from 1 to 10 Hz
    # carries K T^2 ln 10
    ramp_time, constant = 10e-6, 1e-24
    density = constant / FREQUENCY
    low = jitter.charge_variance(FREQUENCY, density, ramp_time, 1.0)
    high = jitter.charge_variance(FREQUENCY, density, ramp_time, 10.0)
    assert low - high == pytest.approx(constant * ramp_time ** 2 * math.log(10), rel=0.01)


def test_single_pole_comparator():
    output = 1e-4 / np.sqrt(1 + (FREQUENCY / 10e3) ** 2)
    noise, gain = jitter.comparator_noise(FREQUENCY, output, np.full_like(FREQUENCY, 2e-6), 1.0)
    assert gain == pytest.approx(50.0, rel=1e-3)
    assert noise == pytest.approx(pole_noise(1e-4, 10e3, 50.0), rel=0.01)


# -----------------------------------------------------------------------------
# Known answer from files
# -----------------------------------------------------------------------------
def test_committed_spectra_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "jitter_spectra.py"), str(tmp_path)], check=True)
    for path in tmp_path.iterdir():
        assert path.read_text() == (KNOWN / path.name).read_text()


def test_known_answer(capsys):
    assert jitter.main([str(KNOWN)]) == 0
    figures = read_figures(capsys.readouterr().out)
    weight = 1 / 0.02e6 + 1 / 0.03e6
    terms = [white_timing(2e-13, 12.5e-6, 20e-9),
             white_timing(3e-13, 8.333333e-6, 30e-9),
             pole_noise(1e-4, 10e3, 50.0) * weight,
             pole_noise(2e-4, 20e3, 100.0) * weight]
    total = math.sqrt(sum(term ** 2 for term in terms))
    assert figures["ramp_charge_ns_slow"] == pytest.approx(terms[0] * 1e9, rel=0.01)
    assert figures["ramp_discharge_ns_slow"] == pytest.approx(terms[1] * 1e9, rel=0.01)
    assert figures["comparator_upper_ns_slow"] == pytest.approx(terms[2] * 1e9, rel=0.01)
    assert figures["comparator_lower_ns_slow"] == pytest.approx(terms[3] * 1e9, rel=0.01)
    assert figures["cycle_jitter_slow_ns"] == pytest.approx(total * 1e9, rel=0.01)
    assert figures["cycle_jitter_slow_ppm"] == pytest.approx(total / 20.833333e-6 * 1e6, rel=0.01)

    # eight times the current, an eighth of the time and the same relative jitter
    assert figures["cycle_jitter_fast_ns"] == pytest.approx(total / 8 * 1e9, rel=0.01)
    assert figures["cycle_jitter_fast_ppm"] == pytest.approx(figures["cycle_jitter_slow_ppm"], rel=0.01)


def test_white_spectra_do_not_move_with_the_cutoff(capsys):
    assert jitter.main([str(KNOWN)]) == 0
    figures = read_figures(capsys.readouterr().out)
    assert figures["cycle_jitter_slow_10hz_ns"] == pytest.approx(figures["cycle_jitter_slow_ns"], rel=1e-3)


# -----------------------------------------------------------------------------
# Swapped or doubled values are caught
# -----------------------------------------------------------------------------
def test_doubled_current_fails(tmp_path, capsys):
    folder = copy_known(tmp_path)
    replace(folder / "run.log", "current_charge_na_slow = 20.0", "current_charge_na_slow = 40.0")
    assert jitter.main([str(folder)]) == 1
    assert "pF" in capsys.readouterr().err


def test_swapped_currents_fail(tmp_path):
    folder = copy_known(tmp_path)
    replace(folder / "run.log", "current_charge_na_fast = 160.0", "current_charge_na_fast = 240.0")
    replace(folder / "run.log", "current_discharge_na_fast = 240.0", "current_discharge_na_fast = 160.0")
    assert jitter.main([str(folder)]) == 1


def test_ramp_times_off_the_period_fail(tmp_path):
    folder = copy_known(tmp_path)
    replace(folder / "run.log", "time_charge_us_slow = 12.5", "time_charge_us_slow = 25.0")
    assert jitter.main([str(folder)]) == 1


# -----------------------------------------------------------------------------
# Missing or garbled inputs fail
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["run.log", "ramp_fast_discharge.txt", "comparator_slow_lower.txt",
                                  "totals_slow_charge.txt", "cells.spice"])
def test_missing_file_fails(tmp_path, name):
    folder = copy_known(tmp_path)
    (folder / name).unlink()
    assert jitter.main([str(folder)]) == 1


@pytest.mark.parametrize("old, new", [
    ("period_us_fast = 2.6041667", "period_us_fast = 2.60.41667"),
    ("period_us_fast = 2.6041667", "period_us_fast = "),
    ("period_us_fast = 2.6041667", ""),
    ("slope_lower_v_per_us_slow = 0.03", "slope_lower_v_per_us_slow = -0.03"),
    ("code_fast = 89", "code_fast = 89\nperiod_us_fast = 2.6"),
    ("code_fast = 89", "jitter: charging operating point not reached, fast range"),
    ("code_fast = 89", "measure_period: CLK period not steady after the settling time"),
])
def test_garbled_log_fails(tmp_path, capsys, old, new):
    folder = copy_known(tmp_path)
    replace(folder / "run.log", old, new)
    assert jitter.main([str(folder)]) == 1
    assert "jitter:" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [
    ("1.0000000000e+03 2.0000000000e-13", "1.0000000000e+03 2.0000O00000e-13"),
    ("1.0000000000e+03 2.0000000000e-13", "1.0000000000e+03"),
    ("1.0000000000e+03 2.0000000000e-13", "1.0000000000e+03 nan"),
    ("1.0000000000e+03 2.0000000000e-13", "1.0000000000e+03 0.0"),
    ("1.0000000000e+03 2.0000000000e-13", "1.0000000000e+02 2.0000000000e-13"),
    ("frequency onoise_spectrum", "frequency inoise_spectrum"),
])
def test_garbled_spectrum_fails(tmp_path, old, new):
    folder = copy_known(tmp_path)
    replace(folder / "ramp_slow_charge.txt", old, new)
    assert jitter.main([str(folder)]) == 1


def test_spectrum_starting_above_the_cutoff_fails(tmp_path, capsys):
    folder = copy_known(tmp_path)
    path = folder / "comparator_fast_upper.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + lines[12:]) + "\n")
    assert jitter.main([str(folder)]) == 1
    assert "cutoff" in capsys.readouterr().err


def test_spectrum_ending_too_early_fails(tmp_path, capsys):
    folder = copy_known(tmp_path)
    path = folder / "ramp_slow_discharge.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2 + 121]) + "\n")      # up to 1 MHz
    assert jitter.main([str(folder)]) == 1
    assert "ends" in capsys.readouterr().err


def test_rising_spectrum_cut_at_its_end_fails():
    with pytest.raises(jitter.InputError, match="ends too early"):
        jitter.charge_variance(FREQUENCY, 1e-30 * FREQUENCY, 10e-6, 1.0)


def test_comparator_without_gain_fails(tmp_path):
    folder = copy_known(tmp_path)
    path = folder / "comparator_slow_upper.txt"
    rows = [line.split() for line in path.read_text().splitlines()[2:]]
    text = "\n".join(path.read_text().splitlines()[:2]
                     + [f"{f} {out} {out}" for f, out, _ in rows]) + "\n"
    path.write_text(text)
    assert jitter.main([str(folder)]) == 1


def test_silent_poly_resistor_fails(tmp_path, capsys):
    folder = copy_known(tmp_path)
    replace(folder / "totals_fast_discharge.txt",
            "xr1_2.nr1_body thermal noise = 6.3725181336e-12", "xr1_2.nr1_body thermal noise = 0.0")
    assert jitter.main([str(folder)]) == 1
    assert "xr1_2" in capsys.readouterr().err


def test_poly_resistor_missing_from_noise_fails(tmp_path):
    folder = copy_known(tmp_path)
    replace(folder / "totals_slow_discharge.txt",
            "onoise_total_n.xref.xr1_2.nr1_body thermal noise = 6.3725181336e-12\n", "")
    assert jitter.main([str(folder)]) == 1
