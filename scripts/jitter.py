#!/usr/bin/env python3
# =============================================================================
# jitter.py - cycle-jitter estimate from the jitter bench's spectra
# =============================================================================
import argparse
import math
import pathlib
import re
import sys

import numpy as np

RANGES      = ("slow", "fast")
RAMPS       = ("charge", "discharge")
LEVELS      = ("upper", "lower")
CUTOFFS_HZ  = (1.0, 10.0)                   # flicker cutoff, figure and check
MIN_POINTS  = 20
TAIL_LIMIT  = 0.01                          # share of the variance above the spectrum
C_AGREEMENT = 0.10                          # charge and discharge capacitance

FIGURES = (
    "trip_upper_v", "trip_lower_v",
    "current_charge_na", "current_discharge_na",
    "time_charge_us", "time_discharge_us",
    "slope_upper_v_per_us", "slope_lower_v_per_us",
    "period_us",
)

FIGURE_LINE = re.compile(r"^(?P<name>[a-z_]+)_(?P<range>slow|fast)\s*=\s*(?P<value>\S*)\s*$")
FAILURE     = re.compile(r"^(jitter: .*|measure_period: .*|.*\bmeas\b.*\bfailed!)$")
TOTAL_LINE  = re.compile(r"^(?P<name>\S.*?) = (?P<value>\S+)\s*$")
RESISTOR    = re.compile(r"^onoise_total_n\.(?P<instance>\S+)\.nr1_body thermal noise$")
RPPD_LINE   = re.compile(r"^x\S*(\s+\S+){3}\s+rppd\b", re.IGNORECASE)


class InputError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading the run
# -----------------------------------------------------------------------------
def read_figures(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path} does not exist")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if FAILURE.match(line):
            raise InputError(f"{path}: {line}")
        match = FIGURE_LINE.match(line)
        if not match or match["name"] not in FIGURES:
            continue
        key = (match["name"], match["range"])
        if key in figures:
            raise InputError(f"{path}: {match['name']}_{match['range']} printed twice")
        try:
            value = float(match["value"])
        except ValueError:
            raise InputError(f"{path}: unreadable value in '{line}'") from None
        if not math.isfinite(value) or value <= 0:
            raise InputError(f"{path}: {match['name']}_{match['range']} = {value} is not positive")
        figures[key] = value
    missing = [f"{name}_{span}" for span in RANGES for name in FIGURES
               if (name, span) not in figures]
    if missing:
        raise InputError(f"{path}: missing {', '.join(missing)}")
    return figures


def read_spectrum(path, columns):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0] != ["frequency", *columns]:
        raise InputError(f"{path}: header is not 'frequency {' '.join(columns)}'")
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise InputError(f"{path}: unreadable number") from None
    if table.ndim != 2 or table.shape[1] != len(columns) + 1:
        raise InputError(f"{path}: rows do not all have {len(columns) + 1} columns")
    if len(table) < MIN_POINTS:
        raise InputError(f"{path}: {len(table)} points, at least {MIN_POINTS} expected")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise InputError(f"{path}: a value is not a positive number")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise InputError(f"{path}: frequencies do not rise")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(columns)}


def check_resistors(folder, ramp_files):
    """Every poly resistor of the netlist must make thermal noise in .noise."""
    netlist = pathlib.Path(folder) / "cells.spice"
    if not netlist.is_file():
        raise InputError(f"{netlist} does not exist")
    expected = sum(1 for line in netlist.read_text(errors="replace").splitlines()
                   if RPPD_LINE.match(line.strip()))
    if expected == 0:
        raise InputError(f"{netlist}: no rppd instance found")
    for path in ramp_files:
        if not path.is_file():
            raise InputError(f"{path} does not exist")
        noisy = set()
        for line in path.read_text(errors="replace").splitlines():
            match = TOTAL_LINE.match(line.strip())
            if not match:
                continue
            resistor = RESISTOR.match(match["name"])
            if not resistor:
                continue
            try:
                value = float(match["value"])
            except ValueError:
                raise InputError(f"{path}: unreadable value in '{line.strip()}'") from None
            if not (math.isfinite(value) and value > 0):
                raise InputError(f"{path}: {resistor['instance']} makes no thermal noise")
            noisy.add(resistor["instance"])
        if len(noisy) < expected:
            raise InputError(f"{path}: {len(noisy)} poly resistors make thermal noise, "
                             f"the netlist has {expected}")
    return expected


# -----------------------------------------------------------------------------
# Integrals
# -----------------------------------------------------------------------------
def log_interpolate(frequency, density, points):
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))


def log_grid(start, stop, per_decade=400):
    count = max(2, int(math.ceil(math.log10(stop / start) * per_decade)) + 1)
    return np.logspace(math.log10(start), math.log10(stop), count)


def charge_variance(frequency, density, ramp_time, f_low):
    """Charge variance in C^2 of a current with one-sided PSD density (A^2/Hz)
    integrated over ramp_time: int S(f) |sin(pi f T) / (pi f)|^2 df from f_low."""
    f_max = frequency[-1]
    if f_low < frequency[0]:
        raise InputError(f"the spectrum starts at {frequency[0]:g} Hz, above the cutoff {f_low:g} Hz")
    slow_end = 1 / (8 * ramp_time)
    fine_end = 256 / ramp_time
    if fine_end >= f_max:
        raise InputError(f"the spectrum ends at {f_max:g} Hz, below 256 / T_r = {fine_end:g} Hz")

    # The kernel is smooth below 1/(8 T), oscillates up to 256/T on a linear
    # grid and is replaced by its mean 1/(2 pi^2 f^2) above.
    parts = []
    if f_low < slow_end:
        grid = log_grid(f_low, slow_end)
        parts.append((grid, np.sinc(grid * ramp_time) ** 2 * ramp_time ** 2))
    start = max(f_low, slow_end)
    grid = np.arange(start, fine_end, 1 / (64 * ramp_time))
    grid = np.append(grid, fine_end)
    parts.append((grid, np.sinc(grid * ramp_time) ** 2 * ramp_time ** 2))
    grid = log_grid(fine_end, f_max)
    parts.append((grid, 1 / (2 * math.pi ** 2 * grid ** 2)))

    variance = 0.0
    for grid, kernel in parts:
        variance += np.trapezoid(log_interpolate(frequency, density, grid) * kernel, grid)
    tail = density[-1] / (2 * math.pi ** 2 * f_max)
    if tail > TAIL_LIMIT * variance:
        raise InputError(f"the spectrum ends too early: {tail / variance:.1%} of the charge "
                         f"variance lies above {f_max:g} Hz")
    return variance


def band_variance(frequency, density, f_low):
    """Variance of a one-sided PSD density from f_low to the end of the spectrum."""
    if f_low < frequency[0]:
        raise InputError(f"the spectrum starts at {frequency[0]:g} Hz, above the cutoff {f_low:g} Hz")
    grid = log_grid(f_low, frequency[-1])
    variance = np.trapezoid(log_interpolate(frequency, density, grid), grid)
    tail = density[-1] * frequency[-1]
    if tail > TAIL_LIMIT * variance:
        raise InputError(f"the spectrum ends too early: {tail / variance:.1%} of the output "
                         f"variance lies above {frequency[-1]:g} Hz")
    return variance


# -----------------------------------------------------------------------------
# Estimate
# -----------------------------------------------------------------------------
def ramp_jitter(frequency, current_noise, ramp_time, current, f_low):
    """Timing error in s of one ramp: charge error over the ramp current."""
    return math.sqrt(charge_variance(frequency, current_noise ** 2, ramp_time, f_low)) / current


def comparator_noise(frequency, output_noise, input_noise, f_low):
    """Input-referred noise in V rms: output noise over the low-frequency gain."""
    gain = output_noise[0] / input_noise[0]
    if gain <= 1:
        raise InputError(f"comparator gain {gain:.3g} at {frequency[0]:g} Hz, not at its trip point")
    return math.sqrt(band_variance(frequency, output_noise ** 2, f_low)) / gain, gain


def estimate(figures, spectra, span, f_low):
    value = {name: figures[(name, span)] for name in FIGURES}
    current = {"charge": value["current_charge_na"] * 1e-9,
               "discharge": value["current_discharge_na"] * 1e-9}
    ramp_time = {"charge": value["time_charge_us"] * 1e-6,
                 "discharge": value["time_discharge_us"] * 1e-6}
    slope = {"upper": value["slope_upper_v_per_us"] * 1e6,
             "lower": value["slope_lower_v_per_us"] * 1e6}
    period = value["period_us"] * 1e-6

    # The same capacitance carries both ramps, so the currents must match
    # the slopes.
    capacitance = {"charge": current["charge"] / slope["upper"],
                   "discharge": current["discharge"] / slope["lower"]}
    mismatch = capacitance["charge"] / capacitance["discharge"] - 1
    if abs(mismatch) > C_AGREEMENT:
        raise InputError(f"{span} range: ramp currents over slopes give {capacitance['charge'] * 1e12:.3f} "
                         f"and {capacitance['discharge'] * 1e12:.3f} pF")
    if abs((ramp_time["charge"] + ramp_time["discharge"]) / period - 1) > 0.01:
        raise InputError(f"{span} range: ramp times do not add up to the period")

    result = {"capacitance_pf": 0.5 * (capacitance["charge"] + capacitance["discharge"]) * 1e12}
    for ramp in RAMPS:
        frequency, columns = spectra[(span, ramp)]
        result[f"ramp_{ramp}"] = ramp_jitter(frequency, columns["onoise_spectrum"],
                                             ramp_time[ramp], current[ramp], f_low)

    # A threshold error moves the end of one ramp and the start of the next.
    weight = 1 / slope["upper"] + 1 / slope["lower"]
    for level in LEVELS:
        frequency, columns = spectra[(span, level)]
        noise, gain = comparator_noise(frequency, columns["onoise_spectrum"],
                                       columns["inoise_spectrum"], f_low)
        result[f"comparator_{level}_uv"] = noise * 1e6
        result[f"comparator_{level}_gain"] = gain
        result[f"comparator_{level}"] = noise * weight

    terms = ("ramp_charge", "ramp_discharge", "comparator_upper", "comparator_lower")
    result["cycle_jitter"] = math.sqrt(sum(result[term] ** 2 for term in terms))
    result["ppm"] = result["cycle_jitter"] / period * 1e6
    return result


def read_run(folder):
    folder = pathlib.Path(folder)
    figures = read_figures(folder / "run.log")
    spectra = {}
    for span in RANGES:
        for ramp in RAMPS:
            spectra[(span, ramp)] = read_spectrum(folder / f"ramp_{span}_{ramp}.txt",
                                                  ["onoise_spectrum"])
        for level in LEVELS:
            spectra[(span, level)] = read_spectrum(folder / f"comparator_{span}_{level}.txt",
                                                   ["onoise_spectrum", "inoise_spectrum"])
    resistors = check_resistors(folder, [folder / f"totals_{span}_{ramp}.txt"
                                         for span in RANGES for ramp in RAMPS])
    return figures, spectra, resistors


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Cycle-jitter estimate from small-signal .noise at frozen operating points.")
    parser.add_argument("folder", help="run folder of the jitter bench")
    args = parser.parse_args(argv)
    try:
        figures, spectra, resistors = read_run(args.folder)
        results = {(span, cutoff): estimate(figures, spectra, span, cutoff)
                   for span in RANGES for cutoff in CUTOFFS_HZ}
    except InputError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1

    low, check = CUTOFFS_HZ
    print("Estimate from small-signal .noise at frozen operating points, "
          "not a transient-noise simulation")
    print(f"flicker cutoff {low:g} Hz; {resistors} poly resistors make thermal noise")
    for span in RANGES:
        result = results[(span, low)]
        print(f"capacitance_pf_{span} = {result['capacitance_pf']:.4f}")
        for ramp in RAMPS:
            print(f"ramp_{ramp}_ns_{span} = {result[f'ramp_{ramp}'] * 1e9:.3f}")
        for level in LEVELS:
            print(f"comparator_{level}_gain_{span} = {result[f'comparator_{level}_gain']:.1f}")
            print(f"comparator_{level}_uv_{span} = {result[f'comparator_{level}_uv']:.1f}")
            print(f"comparator_{level}_ns_{span} = {result[f'comparator_{level}'] * 1e9:.3f}")
        print(f"cycle_jitter_{span}_ns = {result['cycle_jitter'] * 1e9:.3f}")
        print(f"cycle_jitter_{span}_ppm = {result['ppm']:.1f}")
        other = results[(span, check)]
        print(f"cycle_jitter_{span}_{check:g}hz_ns = {other['cycle_jitter'] * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
