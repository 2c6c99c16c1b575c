#!/usr/bin/env python3
# =============================================================================
# trim_range.py - trim range against target with mismatch spread
# =============================================================================
import argparse
import math
import pathlib
import re
import statistics
import sys

TARGET_KHZ   = {"slow": 32.768, "fast": 262.144}
RANGES       = ("slow", "fast")
CODES        = (0, 511)
HEADROOM     = 1.05                         # untrimmed at least 5% above target
RATIO_LIMITS = (-2.0, 5.0)                  # fast period against slow/8, %
SIGMAS       = 3

SAMPLE_DIR  = re.compile(r"^(?P<corner>\w+)_sample_(?P<sample>\d+)$")
FIGURE_LINE = re.compile(r"^period_us_(?P<range>slow|fast)_(?P<code>\d+)\s*=\s*(?P<value>\S+)\s*$")
FAILURE     = re.compile(r"^(measure_period: .*|.*\bmeas\b.*\bfailed!)$")


class InputError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading the runs
# -----------------------------------------------------------------------------
def read_log(path):
    periods = {}
    for line in path.read_text(errors="replace").splitlines():
        if FAILURE.match(line.strip()):
            raise InputError(f"{path}: {line.strip()}")
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        key = (match["range"], int(match["code"]))
        if key not in [(name, code) for name in RANGES for code in CODES]:
            continue
        if key in periods:
            raise InputError(f"{path}: period_us_{key[0]}_{key[1]} printed twice")
        try:
            value = float(match["value"])
        except ValueError:
            raise InputError(f"{path}: unreadable value in '{line.strip()}'") from None
        if not math.isfinite(value) or value <= 0:
            raise InputError(f"{path}: period {value} is not a positive number")
        periods[key] = value

    missing = [f"period_us_{name}_{code}" for name in RANGES for code in CODES
               if (name, code) not in periods]
    if missing:
        raise InputError(f"{path}: missing {', '.join(missing)}")
    return periods


def collect(folder, expected=None, names=None):
    bench = pathlib.Path(folder) / "spec" / "trim_range"
    if not bench.is_dir():
        raise InputError(f"{bench} does not exist")

    corners = {}
    errors = []
    for run in sorted(bench.iterdir()):
        match = SAMPLE_DIR.match(run.name)
        if not run.is_dir() or not match:
            continue
        log = run / "run.log"
        if not log.is_file():
            errors.append(f"{log} does not exist")
            continue
        try:
            periods = read_log(log)
        except InputError as error:
            errors.append(str(error))
            continue
        corners.setdefault(match["corner"], {})[int(match["sample"])] = periods

    if not corners and not errors:
        raise InputError(f"{bench} holds no sample runs")
    for corner in names or ():
        if corner not in corners:
            errors.append(f"{corner}: no sample runs")
    for corner, samples in list(corners.items()):
        if len(samples) < 2:
            errors.append(f"{corner}: {len(samples)} sample, a spread needs two or more")
            del corners[corner]
        elif expected is not None and len(samples) != expected:
            errors.append(f"{corner}: {len(samples)} samples, {expected} expected")
    return {corner: list(samples.values()) for corner, samples in corners.items()}, errors


def read_runs(folder, expected=None, names=None):
    corners, errors = collect(folder, expected, names)
    if errors:
        raise InputError("\n".join(errors))
    return corners


# -----------------------------------------------------------------------------
# Statistics and the range rule
# -----------------------------------------------------------------------------
def spread(values):
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return {
        "min": min(values),
        "max": max(values),
        "mean": mean,
        "sigma3": SIGMAS * sigma,
        "low": min(mean - SIGMAS * sigma, min(values)),
        "high": max(mean + SIGMAS * sigma, max(values)),
    }


def frequency_khz(samples, name, code):
    return [1e3 / periods[(name, code)] for periods in samples]


def ratio_pct(samples, code):
    return [(8 * periods[("fast", code)] / periods[("slow", code)] - 1) * 100
            for periods in samples]


def judge(corners):
    result = {"stats": {}, "ranges": {}, "ratios": {}}
    for corner, samples in corners.items():
        for name in RANGES:
            for code in CODES:
                result["stats"][(corner, name, code)] = spread(frequency_khz(samples, name, code))
        for code in CODES:
            result["ratios"][(corner, code)] = spread(ratio_pct(samples, code))

    for name in RANGES:
        target = TARGET_KHZ[name]
        slowest = min(corners, key=lambda corner: result["stats"][(corner, name, 0)]["low"])
        fastest = max(corners, key=lambda corner: result["stats"][(corner, name, 511)]["high"])
        low = result["stats"][(slowest, name, 0)]["low"]
        high = result["stats"][(fastest, name, 511)]["high"]

        # Scale of every timing capacitance that still meets both ends, taking
        # the period as proportional to it (comparator delay ignored).
        scale_max = low / (HEADROOM * target)
        scale_min = high / target
        result["ranges"][name] = {
            "target": target,
            "slowest": slowest,
            "low": low,
            "zero_margin_pct": (low / target - 1) * 100,
            "zero_above_target": low > target,
            "zero_headroom": low >= HEADROOM * target,
            "fastest": fastest,
            "high": high,
            "full_margin_pct": (high / target - 1) * 100,
            "full_below_target": high < target,
            "scale_min": scale_min,
            "scale_max": scale_max,
            "span_short_pct": max(0.0, (scale_min / scale_max - 1) * 100),
        }
    result["met"] = all(entry["zero_headroom"] and entry["full_below_target"]
                        for entry in result["ranges"].values())
    return result


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def verdict(flag):
    return "met" if flag else "NOT MET"


def report(corners, result):
    lines = []
    for name in RANGES:
        lines.append(f"Frequency in kHz, {name} range, target {TARGET_KHZ[name]:g} kHz, "
                     f"3-sigma over the samples")
        lines.append(f"{'corner':<18} {'code':>4} {'n':>3} {'min':>9} {'max':>9} "
                     f"{'mean':>9} {'3 sigma':>8}")
        for corner in corners:
            for code in CODES:
                stats = result["stats"][(corner, name, code)]
                lines.append(f"{corner:<18} {code:>4} {len(corners[corner]):>3} "
                             f"{stats['min']:>9.3f} {stats['max']:>9.3f} "
                             f"{stats['mean']:>9.3f} {stats['sigma3']:>8.3f}")
        lines.append("")

    lines.append("Fast-range period against one eighth of the slow range's, in %, "
                 f"rule {RATIO_LIMITS[0]:+g} to {RATIO_LIMITS[1]:+g} at 3 sigma")
    lines.append(f"{'corner':<18} {'code':>4} {'min':>8} {'max':>8} {'mean':>8} "
                 f"{'3 sigma':>8}  rule")
    for corner in corners:
        for code in CODES:
            stats = result["ratios"][(corner, code)]
            inside = RATIO_LIMITS[0] <= stats["low"] and stats["high"] <= RATIO_LIMITS[1]
            lines.append(f"{corner:<18} {code:>4} {stats['min']:>+8.2f} {stats['max']:>+8.2f} "
                         f"{stats['mean']:>+8.2f} {stats['sigma3']:>8.2f}  "
                         f"{'inside' if inside else 'outside'}")
    lines.append("")

    for name in RANGES:
        entry = result["ranges"][name]
        lines.append(f"{name} range, TRIM = 0 at the slowest point ({entry['slowest']}): "
                     f"{entry['low']:.3f} kHz, {entry['zero_margin_pct']:+.1f}% against target, "
                     f"above target {verdict(entry['zero_above_target'])}, "
                     f"at least +5% {verdict(entry['zero_headroom'])}")
        lines.append(f"{name} range, TRIM = 511 at the fastest point ({entry['fastest']}): "
                     f"{entry['high']:.3f} kHz, {entry['full_margin_pct']:+.1f}% against target, "
                     f"below target {verdict(entry['full_below_target'])}")
        lines.append(f"{name} range, timing capacitance may scale by "
                     f"{entry['scale_min']:.3f} to {entry['scale_max']:.3f}; "
                     f"span short by {entry['span_short_pct']:.1f}%")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim range with mismatch from a signoff sim run.")
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, help="samples expected at every corner")
    parser.add_argument("--corners", help="corners expected, with commas between them")
    args = parser.parse_args(argv)
    names = args.corners.split(",") if args.corners else None

    # Unreadable runs fail the check, but the readable ones are still
    # reported so that a stopped sample does not hide the others' figures.
    try:
        corners, errors = collect(args.folder, args.samples, names)
    except InputError as error:
        print(f"trim_range: {error}")
        return 2
    for error in errors:
        print(f"trim_range: {error}")
    if errors:
        print()
    if not corners:
        print("trim range with mismatch: NOT JUDGED, no corner has two readable samples")
        return 2

    result = judge(corners)
    print(report(corners, result))
    print()
    if errors:
        print(f"trim range with mismatch: NOT JUDGED, {len(errors)} input errors above "
              f"(readable runs alone: {verdict(result['met'])})")
        return 2
    print(f"trim range with mismatch: {verdict(result['met'])}")
    return 0 if result["met"] else 1


if __name__ == "__main__":
    sys.exit(main())
