# =============================================================================
# ngspice.py - stand-in simulator for the agreement tests
# =============================================================================
import pathlib
import re
import sys

CASES = pathlib.Path(__file__).resolve().parents[1]


def main(argv):
    failing = argv[argv.index("--fail") + 1] if "--fail" in argv else None
    deck = pathlib.Path(argv[-1]).read_text()

    # the range is read from the deck, as the real run would take it
    match = re.search(r"^\.param range_hi\s*=\s*(\d)", deck, re.MULTILINE)
    if not match:
        print("Error: the deck sets no range_hi")
        return 1
    name = "fast" if match.group(1) == "1" else "slow"

    if name == failing:
        print("doAnalyses: TRAN:  Timestep too small")
        return 1
    print((CASES / "agreement_known" / f"calibrate_{name}.log").read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
