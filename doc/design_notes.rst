=======================
willow-tick design notes
=======================

Each note records a design failure met while the circuit was built, with its
cause and the fix. Figures come from schematic simulations with ngspice at
tt (1.2 V, 27 C) unless a note says otherwise.

1 Starved Schmitt trigger pinned its trip points near the rails
================================================================

A six-transistor Schmitt trigger with its input stacks starved at the
oscillator current tripped at 0.09 V and 1.08 V. The feedback devices return
to the rails and are not starved, so at the trip point they can always supply
more current than the starved input device can sink. Returning the feedback
devices to the starved nodes and lifting the low node with a diode gave trip
points of 0.34 V and 0.71 V, but the delay of the starved internal nodes does
not scale with the ramp, and the fast range ran 12% slower than one eighth of
the slow range. The oscillator now takes its trip points from two threshold
comparators and a set-reset latch (note 3).

2 Multi-finger devices stopped the transient
=============================================

Range slices drawn as single devices with ng=7 stopped ngspice with
"timestep too small" within the first few periods. The same widths as
single-finger devices ran. Every device of the project has ng=1.

3 Threshold comparators and the range switch
============================================

The upper trip point comes from a 0.15u/60u NMOS that pulls against an 80 nA
load (strong inversion, about 0.6 V), the lower one from a 0.15u/8u NMOS
against the same load (about 0.32 V). The load current is the same on both
ranges, so the static trip points do not move with RANGE. Their delay does
not scale with the eight times faster ramp, and with eight source units the
fast range ran 15% to 22% slower than one eighth of the slow range. The fast
range therefore switches in eight further units, nine in all. The remaining
ratio error depends on the capacitance: osc_period at tt gave +13.5% at
TRIM = 0 and +2.7% at TRIM = 511 with the first bias design. The plan's rule of +5% and -2% is
met at high codes only, so both ranges are calibrated against their own
trim span.

4 Case-insensitive node names shorted the sink bias
===================================================

A bias node called b1 and the buffer output B1 are one node in SPICE. The
NMOS sink bias collapsed to 0.1 V and the oscillator stopped. The bias nodes
are now pb1, pb2 and nb1.

5 Second-order integration stopped on "timestep too small"
==========================================================

With Gear order 2 and a maximum step of 50 ns or more, every bench with the
kit's PSP devices and nanoampere nodes sooner or later stopped with
"timestep too small", reported on high-impedance nodes (VPG, mirror_a, EN).
At 20 ns it still stopped at random points of the calibration. Neither
rshunt, cshunt, gmin, tighter tolerances nor the series resistance of the
MIM model changed this. Backward Euler (Gear order 1) ran every case, and its
period agreed within 0.13% with Gear order 2 at 20 ns. Every bench runs with
``method=gear maxord=1 reltol=1e-4``.

6 The flip current lifts VB1
============================

During the flip plate A is held at VB1 while the converter current flows
into plate B, so the whole current leaves through the VB1 tap of the divider.
On the fast range (107 nA into 1.58 MOhm) VB1 rose by 150 to 170 mV. The
comparator takes the reference side of its storage capacitors from VB1 as
well, so the decision sees B - VB1 at the strobe and the lift cancels. The
lift still costs headroom for the source at 1.08 V; the crossing runs check
it.

7 Tap decoupling slowed the divider
====================================

With 2 pF on each tap the divider needed 21 to 32 us to settle to 0.1% after
SEN rose, because the string is 1.58 MOhm. The charge dumped into VB2 at each
plate reset does not matter (both plates go to the same node), and VB1 only
has to be steady between auto-zero and strobe, which note 6 covers. The
decoupling is now 0.5 pF on each tap, which settles within 6 us.

8 Switching the divider copy disturbed every unit source
========================================================

Cutting all sixteen divider units at their sources moved VPG by 8 to 10 mV
when SEN rose, which changed every unit current of the IP by 20% to 25% for
tens of microseconds. Seven units are now cut at their sources and nine at
their cascodes, and the two channel charges on VPG nearly cancel (under
1 mV).

9 Pair made of one wide device
==============================

A single 32u device in place of eight 4u units for M2 of the PTAT pair
carried 4.5 times the intended current, because the wide device does not
share the narrow units' threshold. M2 is eight repeated units of M1.

10 Plate B parked in a gap between FLIP and CMP
================================================

With plate B released by a NOR of FLIP and CMP, FLIP falling 5 ns before CMP
rose parked B on VB2 and moved the residue by 4.7 mV. A set-reset latch now
holds B released from the start of FLIP to the start of RST.

11 Pseudo-differential preamplifier
===================================

A first preamplifier with two single-ended halves had no rejection of the
common-mode step on VB1. It is now an NMOS differential pair with a mirror
load.
