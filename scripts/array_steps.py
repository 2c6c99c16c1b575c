#!/usr/bin/env python3
# =============================================================================
# array_steps.py - carry steps and gaps of the trim array
# =============================================================================
# Reads the run log of benches/array_steps.sp (fast range) or
# benches/array_carries.sp (slow range) and prints each carry's step in units
# of the mean step from TRIM = 0 to 511, and its period gap:
#
#     mean = (T(511) - T(0)) / 511,  step(c) = (T(c + 1) - T(c)) / mean
#     gap(c) = T(c + 1) / T(c) - 1
#
# An ideal binary array steps by 1 everywhere. A target period inside a gap
# calibrates to T(c), so the gap is the largest calibrated error it leaves.
import argparse
import math
import os
import pathlib
import re
import sys

CODES = {"fast": (0, 1, 15, 16, 31, 32, 63, 64, 127, 128, 255, 256, 511),
         "slow": (0, 63, 64, 127, 128, 255, 256, 511)}
FIGURE  = re.compile(r"^period_ns_(?P<code>\d+)\s*=\s*(?P<value>\S*)\s*$")
FAILURE = re.compile(r"^(measure_period: .*|.*\bmeas\b.*\bfailed!)$")


class InputError(Exception):
    pass


def read_log(path, codes):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path} does not exist")
    periods = {}
    for line in path.read_text(errors="replace").splitlines():
        if FAILURE.match(line.strip()):
            raise InputError(f"{path}: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match:
            continue
        code = int(match["code"])
        if code in periods:
            raise InputError(f"{path}: period_ns_{code} printed twice")
        try:
            value = float(match["value"])
        except ValueError:
            raise InputError(f"{path}: unreadable value in '{line.strip()}'") from None
        if not math.isfinite(value) or value <= 0:
            raise InputError(f"{path}: period {value} of code {code} is not a positive number")
        periods[code] = value
    missing = [str(code) for code in codes if code not in periods]
    if missing:
        raise InputError(f"{path}: no period for code {', '.join(missing)}")
    return periods


def carries(periods):
    return [code for code in sorted(periods) if code + 1 in periods]


def steps(periods):
    mean = (periods[511] - periods[0]) / 511
    if mean <= 0:
        raise InputError("the period at TRIM = 511 is not longer than at TRIM = 0")
    return mean, {code: (periods[code + 1] - periods[code]) / mean for code in carries(periods)}


def gaps(periods):
    return {code: (periods[code + 1] / periods[code] - 1) * 100 for code in carries(periods)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?",
                        help="run.log of the bench (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--range", choices=sorted(CODES), default="fast",
                        help="which bench wrote the log, by its range")
    args = parser.parse_args(argv)
    log = args.log
    if log is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("array_steps: no log given and SIGNOFF_DIR not set", file=sys.stderr)
            return 1
        log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        periods = read_log(log, CODES[args.range])
        mean, carry = steps(periods)
        gap = gaps(periods)
    except InputError as error:
        print(f"array_steps: {error}", file=sys.stderr)
        return 1
    print(f"mean_step_ns = {mean:.4f}")
    for code, step in carry.items():
        print(f"step_lsb_{code}_{code + 1} = {step:.3f}")
        print(f"gap_pct_{code}_{code + 1} = {gap[code]:.3f}")
    worst = max(carry.values(), key=abs)
    print(f"max_carry_step_lsb = {worst:.3f}")
    print(f"max_carry_gap_pct = {max(gap.values(), key=abs):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
