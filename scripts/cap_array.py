#!/usr/bin/env python3
# =============================================================================
# cap_array.py - types out the binary trim array netlist
# =============================================================================
import argparse
import sys

BITS        = 9
UNIT_SIDE   = "1.3e-6"                      # 2.74 fF with the fringe term
# Every bottom-plate segment of the drawn array has its own switch and
# keeper beside it, so that no bottom plate runs further than its own
# segment: the plates of a bit are not joined, only their gates are.
# Segments are the rows of 32 units and the islands of the mixed row.
SEGMENTS    = {8: [32] * 8, 7: [32] * 4, 6: [32] * 2, 5: [32],
               4: [8, 8], 3: [4, 4], 2: [2, 2], 1: [1, 1], 0: [1]}
SWITCH_W    = "0.15u"       # thick oxide: under 1 fA off at fast_hot, against
SWITCH_L    = "0.45u"       # 0.19 nA thin; about 50 kohm on at slow_cold
KEEPER_W    = "0.15u"       # only holds an idle bottom plate at TNODE
KEEPER_L    = "0.13u"


def netlist():
    trims = " ".join(f"TRIM{bit}" for bit in reversed(range(BITS)))
    lines = [
        "* " + "=" * 77,
        "* cap_array.spice - 9-bit binary trim array, typed out by",
        "* scripts/cap_array.py; edit the script, not this file",
        "* " + "=" * 77,
        f".subckt cap_array TNODE {trims} VDD VSS",
    ]
    for bit in reversed(range(BITS)):
        if sum(SEGMENTS[bit]) != 2 ** bit:
            sys.exit(f"cap_array: the segments of bit {bit} do not add up to {2 ** bit}")
        lines.append(f"* bit {bit}: {2 ** bit} units in {len(SEGMENTS[bit])} segments")
        for index, size in enumerate(SEGMENTS[bit]):
            bottom = f"BOT{bit}_{index}"
            lines.append(f"XMsw{bit}_{index} {bottom} TRIM{bit} VSS VSS sg13_hv_nmos "
                         f"w={SWITCH_W} l={SWITCH_L} ng=1 m=1")
            lines.append(f"XMkp{bit}_{index} {bottom} TRIM{bit} TNODE VDD sg13_lv_pmos "
                         f"w={KEEPER_W} l={KEEPER_L} ng=1 m=1")
            for unit in range(size):
                lines.append(f"XC{bit}_{index}_{unit} TNODE {bottom} cap_cmim "
                             f"w={UNIT_SIDE} l={UNIT_SIDE} m=1")
    lines.append(".ends cap_array")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="netlist to write")
    args = parser.parse_args()
    text = netlist()
    units = text.count("cap_cmim")
    if units != 2 ** BITS - 1:
        sys.exit(f"cap_array: {units} units typed, expected {2 ** BITS - 1}")
    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
