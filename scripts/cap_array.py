#!/usr/bin/env python3
# =============================================================================
# cap_array.py - types out the binary trim array netlist
# =============================================================================
import argparse
import sys

BITS        = 9
UNIT_SIDE   = "1.3e-6"                      # 2.74 fF with the fringe term
SWITCH_W    = ["0.15u", "0.15u", "0.15u", "0.15u", "0.3u", "0.3u", "0.6u", "0.6u", "1u"]
SWITCH_L    = "0.13u"
KEEPER_W    = "0.15u"                        # only holds an idle bottom plate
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
        bottom = f"BOT{bit}"
        lines.append(f"* bit {bit}: {2 ** bit} units")
        lines.append(f"XMsw{bit} {bottom} TRIM{bit} VSS VSS sg13_lv_nmos "
                     f"w={SWITCH_W[bit]} l={SWITCH_L} ng=1 m=1")
        lines.append(f"XMkp{bit} {bottom} TRIM{bit} TNODE VDD sg13_lv_pmos "
                     f"w={KEEPER_W} l={KEEPER_L} ng=1 m=1")
        for unit in range(2 ** bit):
            lines.append(f"XC{bit}_{unit} TNODE {bottom} cap_cmim "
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
