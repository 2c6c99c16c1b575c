#!/usr/bin/env python3
# =============================================================================
# drift.py - frequency drift with the trim word frozen
# =============================================================================
import argparse
import math
import pathlib
import re
import sys

RANGES       = ("slow", "fast")
NOMINAL      = (27.0, 1.2)
TEMPERATURES = (0.0, 27.0, 50.0, 70.0)     # at 1.2 V
SUPPLIES     = (1.08, 1.14, 1.2, 1.26, 1.32)  # at 27 C
POINTS       = ([(temp, NOMINAL[1]) for temp in TEMPERATURES]
                + [(NOMINAL[0], vdd) for vdd in SUPPLIES if vdd != NOMINAL[1]])

TEMP_LINE   = re.compile(r"^Doing analysis at TEMP = (?P<value>\S+) and TNOM")
FIGURE_LINE = re.compile(r"^(?P<name>supply_v|period_us_slow|period_us_fast)\s*=\s*(?P<value>\S*)\s*$")
FAILURE     = re.compile(r"^(measure_period: .*|.*\bmeas\b.*\bfailed!)$")


class InputError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading the runs
# -----------------------------------------------------------------------------
def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path}: unreadable value in '{line}'") from None
    if not math.isfinite(value):
        raise InputError(f"{path}: '{line}' is not a finite number")
    return value


def read_log(path):
    """Temperature, supply and the period of each range from one run.log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path} does not exist")
    temperatures = set()
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if FAILURE.match(line):
            raise InputError(f"{path}: {line}")
        match = TEMP_LINE.match(line)
        if match:
            temperatures.add(number(match["value"], path, line))
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        if match["name"] in figures:
            raise InputError(f"{path}: {match['name']} printed twice")
        figures[match["name"]] = number(match["value"], path, line)

    if len(temperatures) != 1:
        raise InputError(f"{path}: {len(temperatures)} analysis temperatures, one expected")
    missing = [name for name in ("supply_v", "period_us_slow", "period_us_fast") if name not in figures]
    if missing:
        raise InputError(f"{path}: missing {', '.join(missing)}")
    if any(value <= 0 for value in figures.values()):
        raise InputError(f"{path}: a supply or period is not positive")
    periods = {name: figures[f"period_us_{name}"] for name in RANGES}
    return temperatures.pop(), figures["supply_v"], periods


def point_of(temp, vdd):
    for point in POINTS:
        if abs(point[0] - temp) < 0.01 and abs(point[1] - vdd) < 1e-4:
            return point
    return None


def collect(folder, corners):
    """Frequencies in kHz by point (temperature, supply) and range."""
    bench = pathlib.Path(folder) / "spec" / "drift"
    points = {}
    for corner in corners:
        temp, vdd, periods = read_log(bench / corner / "run.log")
        point = point_of(temp, vdd)
        if point is None:
            raise InputError(f"{corner}: {temp:g} C and {vdd:g} V is not a drift point")
        if point in points:
            raise InputError(f"{corner}: {temp:g} C and {vdd:g} V measured twice")
        points[point] = {name: 1e3 / period for name, period in periods.items()}
    missing = [f"{temp:g} C {vdd:g} V" for temp, vdd in POINTS if (temp, vdd) not in points]
    if missing:
        raise InputError(f"no run at {', '.join(missing)}")
    return points


# -----------------------------------------------------------------------------
# Drift figures
# -----------------------------------------------------------------------------
def worst(values):
    return max(values, key=abs)


def analyse(points):
    result = {}
    for name in RANGES:
        nominal = points[NOMINAL][name]
        deviation = {point: (points[point][name] / nominal - 1) * 100 for point in POINTS}
        cold = points[(TEMPERATURES[0], NOMINAL[1])][name]
        hot = points[(TEMPERATURES[-1], NOMINAL[1])][name]
        low = points[(NOMINAL[0], SUPPLIES[0])][name]
        high = points[(NOMINAL[0], SUPPLIES[-1])][name]
        result[name] = {
            "nominal": nominal,
            "deviation": deviation,
            "worst_temp": worst([deviation[(temp, NOMINAL[1])] for temp in TEMPERATURES]),
            "worst_supply": worst([deviation[(NOMINAL[0], vdd)] for vdd in SUPPLIES]),
            "tempco_ppm": (hot - cold) / nominal / (TEMPERATURES[-1] - TEMPERATURES[0]) * 1e6,
            "supply_pct": (high - low) / nominal / (SUPPLIES[-1] - SUPPLIES[0]) * 100,
        }
    return result


def report(points, result):
    lines = []
    for name in RANGES:
        entry = result[name]
        lines.append(f"{name} range, trim word frozen")
        lines.append(f"{'temp (C)':>8} {'VDD (V)':>8} {'f (kHz)':>10} {'dev (%)':>8}")
        for point in POINTS:
            lines.append(f"{point[0]:>8g} {point[1]:>8.2f} {points[point][name]:>10.4f} "
                         f"{entry['deviation'][point]:>+8.3f}")
        lines.append(f"freq_khz_{name} = {entry['nominal']:.4f}")
        lines.append(f"worst_dev_temp_pct_{name} = {entry['worst_temp']:+.3f}")
        lines.append(f"worst_dev_supply_pct_{name} = {entry['worst_supply']:+.3f}")
        lines.append(f"tempco_ppm_per_c_{name} = {entry['tempco_ppm']:+.0f}")
        lines.append(f"supply_pct_per_v_{name} = {entry['supply_pct']:+.3f}")
        lines.append("")
    return "\n".join(lines).rstrip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Frozen-trim drift from a signoff sim run.")
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--corners", required=True, help="corners run, with commas between them")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        points = collect(args.folder, corners)
    except InputError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    print(report(points, analyse(points)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
