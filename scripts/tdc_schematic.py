#!/usr/bin/env python3
# =============================================================================
# tdc_schematic.py - types out the tdc schematic
# =============================================================================
import sys
from pathlib import Path

from sheet import Sheet, ruled

GENERATOR = "scripts/tdc_schematic.py"


def build(path):
    s = Sheet()
    s.text(-700, -360, ruled("tdc.sch - dual-slope integrator with steered source", 60, "="), 0.4)
    s.text(-700, -290, f"typed out by {GENERATOR}; edit the script, not this file", 0.2)

    # ports
    ports = [("ipin", n) for n in "SEN RNG CHG FLIP CMP RST VPG VPC VB1 VB2".split()]
    ports += [("iopin", "PLB"), ("iopin", "VDD"), ("iopin", "VSS")]
    for i, (kind, net) in enumerate(ports):
        s.port(kind, -600, -100 + 40 * i, net)

    # current cells
    s.text(100, -200, ruled("Current cells, 2/3 I_U each"), 0.3)
    s.text(100, -110, "Each cell is two strings of three unit mirror devices and one unit cascode.\n"
                      "A string of three acts as one L = 24 um device, so a cell gives 2/3 I_U\n"
                      "and C_int can stay inside 2 to 3 pF at V0 near 0.35 V.\n"
                      "Cell 1 runs on both ranges, cells 2 to 8 only with RNG high (ratio 8 by repetition).", 0.22)
    for k in range(1, 9):
        x0 = 200 + (k - 1) * 560
        out = "cell1_out" if k == 1 else "fast"
        cas = "cell%d_cas" % k
        for j, side in enumerate("ab"):
            x = x0 + 260 * j
            top = "VDD"
            for i in range(1, 4):
                bottom = cas if i == 3 else "cell%d_%s%d" % (k, side, i)
                note = None
                if k == 1 and i == 1:
                    note = "2u/8u: unit mirror device"
                s.pmos("MM%d%s%d" % (k, side.upper(), i), x, 80 + 160 * (i - 1), top, "VPG", bottom,
                       "2u", "8u", note)
                top = bottom
        s.pmos("MC%d" % k, x0, 600, cas, "VPC", out, "2u", "2u",
               "2u/2u: unit cascode" if k == 1 else None)

    # enables and steering
    y = 900
    s.text(100, y - 120, ruled("Enables, steering and park"), 0.3)
    s.pmos("ME1", 200, y, "cell1_out", "sen_b", "source", "0.15u", "0.13u", "min: enable, series with cascode")
    s.pmos("ME2", 460, y, "fast", "fast_off", "source", "0.15u", "0.13u", "min: RNG group enable")
    s.pmos("MSA", 800, y, "source", "chg_b", "plate_a", "0.5u", "0.13u",
           "0.5u: holds the source node near 0.45 V")
    s.pmos("MSB", 1100, y, "source", "flip_b", "PLB", "0.5u", "0.13u", "0.5u: matches MSA")
    s.pmos("MSP1", 1400, y, "source", "chg_d", "park_mid", "0.5u", "0.13u", "0.5u: park while idle")
    s.pmos("MSP2", 1400, y + 160, "park_mid", "flip_d", "VB2", "0.5u", "0.13u", "second gate of park")
    s.text(1700, y - 40, "Gate at VSS lets each steering switch work as a common-gate stage.\n"
                         "The source node then sits near 0.45 V in every phase, so its\n"
                         "parasitic charge barely moves when the current is redirected.", 0.22)

    # integrator and plate switches
    y = 1350
    s.text(100, y - 130, ruled("Integrator and plate switches"), 0.3)
    s.cap("CA", 200, y, "plate_a", "PLB", "28e-6", "28e-6", "28u x 28u: half of C_int, top on A")
    s.cap("CB", 460, y, "PLB", "plate_a", "28e-6", "28e-6", "half of C_int, top on B")
    s.text(100, y + 100, "C_int = 2.36 pF sets V0 = I_tdc T_int / C_int near 0.35 V at tt.\n"
                         "The halves are anti-parallel so each plate carries one bottom plate.", 0.22)
    s.nmos("MAR1N", 800, y, "plate_a", "a_ref", "VB1", "0.15u", "0.13u", "min: A to VB1, NMOS side")
    s.pmos("MAR1P", 1100, y, "VB1", "a_ref_b", "plate_a", "0.15u", "0.13u", "min: A to VB1, PMOS side")
    s.nmos("MAR2", 1400, y, "plate_a", "RST", "VB2", "0.15u", "0.13u", "min: A to VB2 in reset")
    s.nmos("MAOFF", 1700, y, "plate_a", "sen_b", "VB2", "0.15u", "0.13u", "min: A parked when SEN low")
    s.nmos("MBR2", 2000, y, "PLB", "b_park", "VB2", "0.15u", "0.13u", "min: B to VB2 while parked")

    # control decode
    y = 1800
    s.text(100, y - 130, ruled("Control decode"), 0.3)
    s.inverter("SEN", 200, y, "SEN", "sen_b", "min: static logic")
    s.pmos("MPRA", 500, y, "VDD", "SEN", "fast_off", "0.15u", "0.13u")
    s.pmos("MPRB", 700, y, "VDD", "RNG", "fast_off", "0.15u", "0.13u")
    s.nmos("MNRA", 500, y + 100, "fast_off", "SEN", "rng_mid", "0.15u", "0.13u", "min: NAND of SEN and RNG")
    s.nmos("MNRB", 500, y + 200, "rng_mid", "RNG", "VSS", "0.15u", "0.13u")
    s.inverter("CHG1", 1000, y, "CHG", "chg_b", "min")
    s.inverter("CHG2", 1250, y, "chg_b", "chg_d", "min: park closes after MSA opens")
    s.inverter("FLP1", 1500, y, "FLIP", "flip_b", "min")
    s.inverter("FLP2", 1750, y, "flip_b", "flip_d", "min: park closes after MSB opens")
    # B stays released from FLIP until RST, so skew between FLIP and CMP never parks it
    s.pmos("MPFA", 2050, y, "VDD", "RST", "free_1", "0.15u", "0.13u", "min: set-reset latch")
    s.pmos("MPFB", 2050, y + 160, "free_1", "sen_b", "free_2", "0.15u", "0.13u")
    s.pmos("MPFC", 2050, y + 320, "free_2", "b_park", "b_free", "0.15u", "0.13u")
    s.nmos("MNFA", 2050, y + 480, "b_free", "RST", "VSS", "0.15u", "0.13u")
    s.nmos("MNFB", 2300, y + 480, "b_free", "sen_b", "VSS", "0.15u", "0.13u")
    s.nmos("MNFC", 2550, y + 480, "b_free", "b_park", "VSS", "0.15u", "0.13u")
    s.pmos("MPPA", 2850, y, "VDD", "FLIP", "park_1", "0.15u", "0.13u")
    s.pmos("MPPB", 2850, y + 160, "park_1", "CMP", "park_2", "0.15u", "0.13u")
    s.pmos("MPPC", 2850, y + 320, "park_2", "b_free", "b_park", "0.15u", "0.13u")
    s.nmos("MNPA", 2850, y + 480, "b_park", "FLIP", "VSS", "0.15u", "0.13u")
    s.nmos("MNPB", 3100, y + 480, "b_park", "CMP", "VSS", "0.15u", "0.13u")
    s.nmos("MNPC", 3350, y + 480, "b_park", "b_free", "VSS", "0.15u", "0.13u")
    s.text(2050, y + 620, "FLIP sets the latch and RST or a low SEN clears it. Plate B is released\n"
                          "from the start of FLIP to the start of RST, even if FLIP falls before CMP rises.", 0.22)
    s.inverter("REF1", 3650, y, "b_park", "a_ref", "min: A clamp one gate after B release")
    s.inverter("REF2", 3900, y, "a_ref", "a_ref_b", "min")

    s.write(path)


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(".")
    build(out / "tdc.sch")
