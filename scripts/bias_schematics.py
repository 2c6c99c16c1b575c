#!/usr/bin/env python3
# =============================================================================
# bias_schematics.py - types out the ptat_ref and bias_divider schematics
# =============================================================================
import sys
from pathlib import Path

from sheet import Sheet

GENERATOR = "scripts/bias_schematics.py"

# -----------------------------------------------------------------------------
# ptat_ref
# -----------------------------------------------------------------------------
R1_SEGMENTS = 8


def ptat_ref(path):
    s = Sheet("ptat_ref.sch - subthreshold PTAT current reference", GENERATOR, 1800)

    s.port("ipin", -360, -1040, "EN")
    s.port("opin", -360, -1010, "VPG")
    s.port("opin", -360, -980, "VPC")
    s.port("iopin", -360, -950, "VDD")
    s.port("iopin", -360, -920, "VSS")

    # mirror
    s.section(-200, -1080, "Cascode mirror")
    s.pmos("MPA", -100, -960, "VDD", "VPG", "mirror_a", "2u", "8u")
    s.pmos("MCA", -100, -860, "mirror_a", "VPC", "ngate", "2u", "2u")
    s.pmos("MPB", 100, -960, "VDD", "VPG", "mirror_b", "2u", "8u")
    s.pmos("MCB", 100, -860, "mirror_b", "VPC", "VPG", "2u", "2u")
    s.text(-200, -800, "unit source, 2u/8u and 2u/2u, shared by every block")

    # pair
    s.section(-200, -760, "PTAT pair")
    s.nmos("M1", -100, -640, "ngate", "ngate", "VSS", "2u", "16u")
    for k in range(8):
        s.nmos(f"M2_{k + 1}", 40 + 120 * k, -640, "VPG", "ngate", "r1_top", "2u", "16u")
    s.text(-200, -580, "2u/16u unit: W/L of 1/8 keeps ngate above 0.1 V at ff and hot, "
           "so M1 stays saturated; eight repeats of M2 set m = 8")

    # resistor
    s.section(-200, -540, "R1, 8 bars of rppd")
    nodes = ["r1_top"] + [f"r1_{k}" for k in range(1, R1_SEGMENTS)] + ["r1_end"]
    for k in range(R1_SEGMENTS):
        s.rppd(f"R1_{k + 1}", -100 + 90 * k, -440,
               nodes[k], nodes[k + 1], "0.5e-6", "850e-6")
    s.text(-200, -40, "0.5u x 850u bar, folded in layout: 1,700 squares at minimum width; "
           "8 bars (13,600 squares, 3.46 MOhm) give I_U = 20 nA at 27 C")

    # cascode bias
    s.section(-200, 20, "Cascode bias")
    s.nmos("MF", -100, 130, "VDD", "VPG", "VPC", "1u", "4u")
    s.nmos("MK_1", 60, 130, "VPC", "ngate", "follow_mid", "2u", "16u")
    s.nmos("MK_2", 60, 230, "follow_mid", "ngate", "follow_low", "2u", "16u")
    s.text(-200, 290, "MF: 1u/4u follower puts VPC one NMOS Vgs below VPG, "
           "about 0.2 V of Vsd on each unit mirror device")
    s.text(-200, 310, "MK: two stacked pair units sink about half of I_U")

    # enable
    s.section(500, 20, "Enable")
    s.pmos("ME1", 600, 130, "VDD", "EN", "VPG", "0.5u", "0.5u")
    s.pmos("ME2", 740, 130, "VDD", "EN", "VPC", "0.5u", "0.5u")
    s.nmos("MSW1", 880, 130, "r1_end", "EN", "VSS", "0.5u", "0.13u")
    s.nmos("MSW2", 1020, 130, "follow_low", "EN", "VSS", "0.5u", "0.13u")
    s.text(500, 190, "ME: small pull-ups, off leakage well under 1 nA")
    s.text(500, 210, "MSW: minimum length for the highest threshold. These cut the leakage "
           "of the long, low-threshold pair devices while EN is low")

    # start-up
    s.section(500, 280, "Start-up")
    s.pmos("MS1", 600, 390, "VDD", "VPG", "kick", "2u", "8u")
    s.pmos("MS2", 740, 390, "EN", "kick", "ngate", "0.5u", "1u")
    s.nmos("MS3", 880, 390, "kick", "kick", "EN", "0.5u", "1u")
    s.text(500, 450, "MS2: 0.5u/1u injector. Its source is EN, so it cannot inject while EN is low")
    s.text(500, 470, "MS3: 0.5u/1u diode, discharges kick into EN when EN falls and blocks while EN is high")
    s.text(500, 490, "MS1: unit mirror size, charges kick to VDD once VPG carries I_U, "
           "then MS1, MS2 and MS3 carry no current")

    s.write(path)


# -----------------------------------------------------------------------------
# bias_divider
# -----------------------------------------------------------------------------
# Interleave of the 20 string bars along the row, mirrored about the centre;
# L marks a bar below VB2, U a bar between VB2 and VB1.
HALF = "ULUULUUULU"
ORDER = HALF + HALF[::-1]


def bias_divider(path):
    s = Sheet("bias_divider.sch - PTAT copy into a common-centroid tap string", GENERATOR, 1800)

    s.port("ipin", -360, -1040, "SEN")
    s.port("ipin", -360, -1010, "VPG")
    s.port("ipin", -360, -980, "VPC")
    s.port("opin", -360, -950, "VB1")
    s.port("opin", -360, -920, "VB2")
    s.port("iopin", -360, -890, "VDD")
    s.port("iopin", -360, -860, "VSS")

    # enable inverter
    s.section(-200, -1080, "Enable")
    s.nmos("MIN", -100, -880, "SENB", "SEN", "VSS", "0.5u", "0.13u")
    s.pmos("MIP", -100, -980, "VDD", "SEN", "SENB", "0.5u", "0.13u")
    s.text(-200, -820, "minimum inverter, SEN is a full CMOS level")

    # copy
    s.section(-200, -780, "PTAT copy, 16 unit sources")
    for k in range(7):
        s.pmos(f"MU_{k + 1}", -100 + 120 * k, -660, "top_source", "VPG", f"top_drain{k + 1}",
               "2u", "8u")
        s.pmos(f"MC_{k + 1}", -100 + 120 * k, -560, f"top_drain{k + 1}", "VPC", "VB1",
               "2u", "2u")
    for k in range(7, 16):
        s.pmos(f"MU_{k + 1}", -100 + 120 * (k - 7), -420, "VDD", "VPG", "mid_drain", "2u", "8u")
        s.pmos(f"MC_{k + 1}", -100 + 120 * (k - 7), -320, "mid_source", "VPC", "VB1",
               "2u", "2u")
    s.pmos("MST", 800, -660, "VDD", "SENB", "top_source", "4u", "0.5u")
    s.pmos("MSM", 1000, -380, "mid_drain", "SENB", "mid_source", "1u", "0.5u")
    s.text(-200, -260, "16 units give 320 nA and VB1 = 0.5 V at 27 C")
    s.text(-200, -240, "MST cuts the sources of seven units and MSM the cascodes of nine.")
    s.text(-200, -220, "At SEN rise the channels of the first group fill while those of the second "
           "partly empty, so their charge on VPG largely cancels (under 1 mV, "
           "against 8 to 10 mV for either group alone)")
    s.text(-200, -200, "MST: 4u/0.5u, under 0.3 mV drop at 140 nA. MSM: 1u/0.5u. "
           "Both use 0.5u length because short PMOS leak more with SEN low")

    # string
    s.section(-200, -160, "Tap string, 20 equal bars")
    upper = ["VB1"] + [f"upper{k}" for k in range(1, 14)] + ["VB2"]
    lower = ["VB2"] + [f"lower{k}" for k in range(1, 6)] + ["VSS"]
    upper_index = 0
    lower_index = 0
    for position, kind in enumerate(ORDER):
        row, column = divmod(position, 20)
        x = -100 + 80 * column
        y = -60 + 110 * row
        if kind == "U":
            plus, minus = upper[upper_index], upper[upper_index + 1]
            upper_index += 1
            name = f"RU_{upper_index}"
        else:
            plus, minus = lower[lower_index], lower[lower_index + 1]
            lower_index += 1
            name = f"RL_{lower_index}"
        s.rppd(name, x, y, plus, minus, "0.5e-6", "154.5e-6")
    s.text(-200, 280, "0.5u x 154.5u bar: 14 above VB2 and 6 below set VB2 = 0.3 VB1; "
           "20 bars (1.58 MOhm) set VB1 = 0.5 V with 16 units")
    s.text(-200, 300, "placed in the drawn order, mirrored about the centre, "
           "so both groups share one centroid")

    # decoupling
    s.section(-200, 340, "Tap decoupling")
    s.cap("C1", -100, 450, "VB1", "VSS", "18e-6", "18e-6")
    s.cap("C2", 100, 450, "VB2", "VSS", "18e-6", "18e-6")
    s.text(-200, 510, "18u square, 0.5 pF: filters the taps and settles within 6 us")

    s.write(path)


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(".")
    ptat_ref(out / "ptat_ref.sch")
    bias_divider(out / "bias_divider.sch")
