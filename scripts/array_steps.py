#!/usr/bin/env python3
# =============================================================================
# array_steps.py - carry steps of the trim array from the array_steps bench
# =============================================================================
# Reads the run log of benches/array_steps.sp and prints the step of each
# carry and of bit 0 alone in units of the mean step from TRIM = 0 to 511:
#
#     mean = (T(511) - T(0)) / 511,  step(c) = (T(c + 1) - T(c)) / mean
#
# An ideal binary array steps by 1 everywhere. The largest carry step is
# printed as max_carry_step_lsb.
import argparse
import math
import pathlib
import re
import sys

CODES   = (0, 1, 15, 16, 31, 32, 63, 64, 127, 128, 255, 256, 511)
CARRIES = (0, 15, 31, 63, 127, 255)         # step from c to c + 1
FIGURE  = re.compile(r"^period_ns_(?P<code>\d+)\s*=\s*(?P<value>\S*)\s*$")
FAILURE = re.compile(r"^(measure_period: .*|.*\bmeas\b.*\bfailed!)$")


class InputError(Exception):
    pass


def read_log(path):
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
    missing = [str(code) for code in CODES if code not in periods]
    if missing:
        raise InputError(f"{path}: no period for code {', '.join(missing)}")
    return periods


def steps(periods):
    mean = (periods[511] - periods[0]) / 511
    if mean <= 0:
        raise InputError("the period at TRIM = 511 is not longer than at TRIM = 0")
    return mean, {code: (periods[code + 1] - periods[code]) / mean for code in CARRIES}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="run.log of the array_steps bench")
    args = parser.parse_args(argv)
    try:
        periods = read_log(args.log)
        mean, carry = steps(periods)
    except InputError as error:
        print(f"array_steps: {error}", file=sys.stderr)
        return 1
    print(f"mean_step_ns = {mean:.4f}")
    for code, step in carry.items():
        print(f"step_lsb_{code}_{code + 1} = {step:.3f}")
    worst = max(carry.values(), key=abs)
    print(f"max_carry_step_lsb = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
