# =============================================================================
# __main__.py - command line of the error model
# =============================================================================
import argparse
import sys

from .parameters import ParameterError, load_parameters
from .willow import ModelError, figures, monte_carlo


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="Calibrated-frequency statistics of willow-tick.")
    parser.add_argument("parameters", help="parameter file of one corner (JSON)")
    parser.add_argument("--samples", type=int, default=200, help="Monte-Carlo parts (200)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the draws (1)")
    args = parser.parse_args(argv)

    try:
        params = load_parameters(args.parameters)
        values = figures(monte_carlo(params, args.samples, args.seed))
    except (ParameterError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
