#!/usr/bin/env python3
# =============================================================================
# uncalibrated.py - frequency spread at the power-on trim word
# =============================================================================
import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.parameters import ParameterError, load_parameters    # noqa: E402
from model.willow import RANGES, ModelError, monte_carlo, uncalibrated_figures  # noqa: E402

PRESET = re.compile(r"parameter\s+logic\s*\[8:0\]\s*TRIM_PRESET\s*=\s*9'd(?P<value>\d+)\s*[,;)]")


class InputError(Exception):
    pass


def read_preset(path):
    """Power-on trim word of cal_logic, as the RTL declares it."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot be read ({error.strerror})") from None
    found = PRESET.findall(text)
    if len(found) != 1:
        raise InputError(f"{path}: expected one TRIM_PRESET declaration as 9'dN, found {len(found)}")
    value = int(found[0])
    if value >= 512:
        raise InputError(f"{path}: TRIM_PRESET = {value} does not fit in 9 bits")
    return value


def corner_figures(path, preset, samples, seed):
    params = load_parameters(path)
    return params.corner, uncalibrated_figures(monte_carlo(params, samples, seed, preset))


def summary(per_corner):
    """Lowest and highest sample error of each range over every corner."""
    values = {}
    for name in RANGES:
        lows = {corner: figures[f"uncal_min_error_{name}_pct"] for corner, figures in per_corner.items()}
        highs = {corner: figures[f"uncal_max_error_{name}_pct"] for corner, figures in per_corner.items()}
        low_corner = min(lows, key=lows.get)
        high_corner = max(highs, key=highs.get)
        values[f"min_error_{name}_pct"] = (lows[low_corner], low_corner)
        values[f"max_error_{name}_pct"] = (highs[high_corner], high_corner)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Uncalibrated frequency spread from the error model.")
    parser.add_argument("parameters", nargs="+", help="parameter files, one a corner")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "cal_logic.sv"),
                        help="RTL that declares TRIM_PRESET")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        preset = read_preset(args.rtl)
        per_corner = {}
        for path in args.parameters:
            corner, figures = corner_figures(path, preset, args.samples, args.seed)
            if corner in per_corner:
                raise InputError(f"{path}: corner {corner} is given twice")
            per_corner[corner] = figures
    except (InputError, ParameterError, ModelError) as error:
        print(f"uncalibrated: {error}", file=sys.stderr)
        return 2

    print(f"power-on word = {preset}, {args.samples} samples, seed {args.seed}")
    print(f"{'corner':<12} {'range':<6} {'mean_hz':>12} {'mean_err_pct':>13} "
          f"{'sigma_pct':>10} {'min_err_pct':>12} {'max_err_pct':>12}")
    for corner, figures in per_corner.items():
        for name in RANGES:
            print(f"{corner:<12} {name:<6} {figures[f'uncal_mean_{name}_hz']:>12.1f} "
                  f"{figures[f'uncal_mean_error_{name}_pct']:>13.2f} "
                  f"{figures[f'uncal_sigma_over_mean_{name}_pct']:>10.2f} "
                  f"{figures[f'uncal_min_error_{name}_pct']:>12.2f} "
                  f"{figures[f'uncal_max_error_{name}_pct']:>12.2f}")
    for key, (value, corner) in summary(per_corner).items():
        print(f"{key} = {value:.4g} ({corner})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
