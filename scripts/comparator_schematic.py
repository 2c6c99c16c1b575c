#!/usr/bin/env python3
# =============================================================================
# comparator_schematic.py - types out the comparator schematic
# =============================================================================
import sys
from pathlib import Path

from sheet import Sheet, ruled

GENERATOR = "scripts/comparator_schematic.py"


def build(path):
    s = Sheet()
    s.text(-700, -360, ruled("comparator.sch - auto-zeroed preamplifier and strobed latch", 60, "="), 0.4)
    s.text(-700, -290, f"typed out by {GENERATOR}; edit the script, not this file", 0.2)

    ports = [("ipin", n) for n in "SEN AZ CMP STB VB1 INB".split()]
    ports += [("opin", "DEC")]
    ports += [("ipin", n) for n in "VPG VPC".split()]
    ports += [("iopin", "VDD"), ("iopin", "VSS")]
    for i, (kind, net) in enumerate(ports):
        s.port(kind, -600, -100 + 40 * i, net)

    # bias and loads
    s.text(100, -200, ruled("Unit sources, 20 nA each"), 0.3)
    s.pmos("MEN", 200, 0, "VDD", "sen_b", "supply", "1u", "0.3u", "1u/0.3u: enable, drop under 1 mV, low leakage")
    units = [("B", "tail_bias"), ("R", "ref2_out"), ("S", "sig2_out")]
    for i, (tag, out) in enumerate(units):
        x = 500 + 300 * i
        s.pmos("MM" + tag, x, 0, "supply", "VPG", "unit_" + tag.lower(), "2u", "8u",
               "2u/8u: unit mirror" if i == 0 else None)
        s.pmos("MC" + tag, x, 160, "unit_" + tag.lower(), "VPC", out, "2u", "2u",
               "2u/2u: unit cascode" if i == 0 else None)
    s.nmos("MND", 1500, 60, "tail_bias", "tail_bias", "VSS", "1u", "4u", "1u/4u: tail mirror input")
    s.nmos("MT1", 1800, 60, "tail", "tail_bias", "VSS", "1u", "4u", "two copies: 40 nA tail")
    s.nmos("MT2", 2100, 60, "tail", "tail_bias", "VSS", "1u", "4u")

    # stage 1
    y = 500
    s.text(100, y - 130, ruled("Stage 1, input offset storage"), 0.3)
    s.text(100, y - 60, "AZ closes the output onto the inverting gate and puts the plus gate on VB1.\n"
                        "The storage capacitors then hold VB1 minus the gate voltages of the pair.", 0.22)
    s.cap("CSN", 200, y + 60, "gate_n", "input", "16.3e-6", "16.3e-6", "400 fF: kT/C and sharing with B")
    s.cap("CSP", 500, y + 60, "gate_p", "VB1", "16.3e-6", "16.3e-6", "matches CSN for equal injection")
    s.nmos("MIP", 800, y + 60, "mirror", "gate_p", "tail", "0.5u", "4u", "0.5u/4u: lifts VDS of the pair for gain")
    s.nmos("MIN", 1100, y + 60, "out1", "gate_n", "tail", "0.5u", "4u", "matches MIP")
    s.pmos("MLD", 1400, y - 40, "supply", "mirror", "mirror", "1u", "2u", "1u/2u: mirror pole above 1 MHz")
    s.pmos("MLO", 1700, y - 40, "supply", "mirror", "out1", "1u", "2u", "matches MLD")
    s.nmos("MZN", 2000, y + 60, "out1", "zero", "gate_n", "0.15u", "0.13u", "min: feedback switch")
    s.nmos("MZP", 2300, y + 60, "VB1", "zero", "gate_p", "0.15u", "0.13u", "min: matches MZN")

    # input switches
    y = 900
    s.text(100, y - 130, ruled("Input side of the storage capacitor"), 0.3)
    s.nmos("MXVN", 200, y, "input", "cmp_b", "VB1", "0.15u", "0.13u", "min: input on VB1 outside CMP")
    s.pmos("MXVP", 500, y, "VB1", "CMP", "input", "0.15u", "0.13u", "min: PMOS half")
    s.nmos("MXIN", 800, y, "input", "cmp_d", "INB", "0.15u", "0.13u", "min: input on plate B in CMP")
    s.pmos("MXIP", 1100, y, "INB", "cmp_db", "input", "0.15u", "0.13u", "min: PMOS half")

    # stage 2
    y = 1300
    s.text(100, y - 130, ruled("Stage 2, offset stored on the coupling capacitors"), 0.3)
    s.text(100, y - 60, "The reference half couples to VSS and only holds its own auto-zero level.", 0.22)
    s.cap("CCR", 200, y + 60, "ref2_gate", "VSS", "11.5e-6", "11.5e-6", "200 fF: dilutes switch charge")
    s.cap("CCS", 500, y + 60, "sig2_gate", "out1", "11.5e-6", "11.5e-6", "matches CCR")
    s.nmos("MAR2", 800, y + 60, "ref2_out", "ref2_gate", "VSS", "0.5u", "4u", "0.5u/4u: gain 16 to 40")
    s.nmos("MAS2", 1100, y + 60, "sig2_out", "sig2_gate", "VSS", "0.5u", "4u", "matches MAR2")
    s.nmos("MZR2", 1400, y + 60, "ref2_out", "zero", "ref2_gate", "0.15u", "0.13u", "min: feedback switch")
    s.nmos("MZS2", 1700, y + 60, "sig2_out", "zero", "sig2_gate", "0.15u", "0.13u", "min")

    # latch
    y = 1750
    s.text(100, y - 130, ruled("Regenerative latch and hold"), 0.3)
    s.pmos("MLT", 200, y, "VDD", "stb_b", "tail", "1u", "0.13u", "1u: tail, on while STB high")
    s.pmos("MLR", 500, y + 160, "tail", "ref2_out", "latch_r", "1u", "0.5u", "1u/0.5u: input pair, low offset")
    s.pmos("MLS", 800, y + 160, "tail", "sig2_out", "latch_s", "1u", "0.5u", "matches MLR")
    s.pmos("MXR", 500, y + 360, "latch_r", "decide_s", "decide_r", "0.3u", "0.13u", "0.3u: cross-coupled")
    s.pmos("MXS", 800, y + 360, "latch_s", "decide_r", "decide_s", "0.3u", "0.13u")
    s.nmos("MYR", 500, y + 520, "decide_r", "decide_s", "VSS", "0.3u", "0.13u", "0.3u: cross-coupled")
    s.nmos("MYS", 800, y + 520, "decide_s", "decide_r", "VSS", "0.3u", "0.13u")
    s.nmos("MRR", 1100, y + 360, "decide_r", "stb_b", "VSS", "0.15u", "0.13u", "min: reset while STB low")
    s.nmos("MRS", 1400, y + 360, "decide_s", "stb_b", "VSS", "0.15u", "0.13u")
    s.nmos("MRPR", 1100, y + 160, "latch_r", "stb_b", "VSS", "0.15u", "0.13u", "min: clears the pair drains")
    s.nmos("MRPS", 1400, y + 160, "latch_s", "stb_b", "VSS", "0.15u", "0.13u")
    s.text(1700, y + 160, "A lower sig2_out means INB below VB1 and sets decide_s.\n"
                          "The NOR pair keeps DEC after STB falls.", 0.22)
    # hold: DEC = NOR(decide_r, dec_b), dec_b = NOR(decide_s, DEC)
    x = 1700
    s.pmos("MHA1", x, y + 360, "VDD", "decide_r", "hold_a", "0.15u", "0.13u", "min: NOR set-reset latch")
    s.pmos("MHA2", x, y + 520, "hold_a", "dec_b", "DEC", "0.15u", "0.13u")
    s.nmos("MHA3", x + 250, y + 520, "DEC", "decide_r", "VSS", "0.15u", "0.13u")
    s.nmos("MHA4", x + 500, y + 520, "DEC", "dec_b", "VSS", "0.15u", "0.13u")
    s.pmos("MHB1", x + 750, y + 360, "VDD", "decide_s", "hold_b", "0.15u", "0.13u")
    s.pmos("MHB2", x + 750, y + 520, "hold_b", "DEC", "dec_b", "0.15u", "0.13u")
    s.nmos("MHB3", x + 1000, y + 520, "dec_b", "decide_s", "VSS", "0.15u", "0.13u")
    s.nmos("MHB4", x + 1250, y + 520, "dec_b", "DEC", "VSS", "0.15u", "0.13u")

    # control decode
    y = 2500
    s.text(100, y - 130, ruled("Control decode"), 0.3)
    s.inverter("SEN", 200, y, "SEN", "sen_b", "min: static logic")
    s.inverter("STB", 450, y, "STB", "stb_b", "min")
    s.inverter("CMP1", 700, y, "CMP", "cmp_b", "min: VB1 side opens first")
    s.inverter("CMP2", 950, y, "cmp_b", "cmp_d", "min")
    s.inverter("CMP3", 1200, y, "cmp_d", "cmp_db", "min: plate side closes last")
    s.pmos("MPZA", 1500, y, "VDD", "AZ", "zero_mid", "0.15u", "0.13u")
    s.pmos("MPZB", 1500, y + 160, "zero_mid", "sen_b", "zero_b", "0.15u", "0.13u")
    s.nmos("MNZA", 1500, y + 320, "zero_b", "AZ", "VSS", "0.15u", "0.13u", "min: NOR of AZ and sen_b")
    s.nmos("MNZB", 1750, y + 320, "zero_b", "sen_b", "VSS", "0.15u", "0.13u")
    s.inverter("ZERO", 2050, y, "zero_b", "zero", "min")
    s.text(2300, y, "The auto-zero switches also close while SEN is low,\n"
                    "so no storage node floats in power-down.", 0.22)

    s.write(path)


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(".")
    build(out / "comparator.sch")
