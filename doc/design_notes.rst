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

5 Transient stopped on "timestep too small" at latch flips
============================================================

The whole-circuit benches stopped with "timestep too small" at random
points, reported on the timing node or with no node at all. Every stop
came at a flip of the oscillator latch that the step controller tried to
cross with a step of 25 to 50 ns. After that step was rejected, ngspice
never recovered, even at a step of 1e-19 s. A run started from the node
voltages of the last accepted point crossed the same flip with a 50 ns
maximum step, so the circuit has no fault there, and the failure depends on
the integration history. Scratch runs of 400 us on the fast range, each with
another TWIN phase, showed the rate. With a 50 ns maximum step, 5 of 7 runs
stopped (Gear order 2, reltol 1e-4, pivrel 0.1), 4 of 7 with the series
resistance taken out of cap_cmim (diagnostic only), 3 of 7 with Gear order
1, and 3 of 10 with 1 fF wire loads on the core's internal nodes. itl4,
trtol, gmin, rshunt, cshunt and decoupling of VPG and VPC only moved the
stop. With a 20 ns maximum step, 3 of 3 runs finished. The cause inside
ngspice was not found, so the step limit is a workaround, not a fix.

ngspice also lowers trtol to 1 for the whole circuit whenever an XSPICE
device is present, so the d_cosim instance of the logic set the time step
of every analog node. The benches with the logic set ``xtrtol=7``, the
value that the analog circuit has without it. A 100 ns maximum step on the
slow range still stopped three benches at tt (startup at 207 us,
calibrate_slow at 254 us, osc_period at 137 us). With 20 ns on both ranges,
the first whole sign-off run stopped in 5 of its 19 oscillator runs
(calibrate_fast and calibrate_slow at fast_hot, startup at tt, calibrate_fast
at two mismatch samples). With 10 ns, the second whole run finished every
calibrate_fast and startup run, but calibrate_slow stopped at tt at 1.331 ms
and at one mismatch sample. osc_period, run alone at every corner with
10 ns, stopped at slow_cold and fast_hot.
Because a stop depends on the exact step history, no setting was found that
finishes every run. The benches keep the settings with the fewest stops:
10 ns for calibrate_fast, startup and osc_period, and 20 ns for
calibrate_slow, whose only stop is at fast_hot. The runs that still stop
were listed in signoff/pending. The core's
internal nodes carry 1 fF wire-load estimates, as the layout will. Note 14
replaces the step limits with a guard on the MOS model.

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

12 Idle array groups had floating bottom plates
================================================

An array group whose trim bit was low left its bottom plate held only by
the leakage of its switch, so the plate swung with the timing node around a
level that leakage set. Each group now has a minimum PMOS keeper, gated by
its own trim bit, that ties the idle plate to the timing node. The group
then holds no charge, and only the keeper's and switch's junctions load the
timing node.

13 ngspice ended with a segmentation fault after the last figure
=================================================================

One calibrate_slow run at tt printed every figure and then ended with
signal 11, which voids the run. The only command after the figures was
``rusage totaltime``. It was removed from every bench, and the CPU time
of a bench is taken from outside ngspice with ``/usr/bin/time``.


14 Simulator set-up: PSP103 guard and chgtol
============================================

The stops of note 5 begin when a latch flip is tried with a large step. The
Newton iterates of the latch nodes run far outside the rails, the kit's
PSP103 (an OSDI model with no voltage limiting) returns NaN, and ngspice-45
starts every smaller retry of an OSDI device from that last iterate, so the
run never recovers. Runs with a large step that do finish are wrong, because
their latches settle in the flipped state early.

The benches now load ``simulator/psp_guard.c``, built into
``build/simulator/psp_guard.osdi`` and loaded by ngspice after the kit's
``psp103.osdi``. It is a simulator workaround and no part of the IP. It
patches the kit's PSP103 descriptor in place so that

* the model is evaluated at node voltages clamped to -1.0 to 2.5 V, and the
  evaluation then reports limiting, so a clamped iterate is never accepted;
* the first solve after a rejected time step is linearised at each device's
  last accepted solution.

Its constructor stops ngspice when psp103.osdi is not yet loaded or when the
descriptor does not have the OSDI 0.4 layout it was written for.

The guard alone does not make the period independent of the step. With the
default chgtol (1e-14 C) the truncation-error control ignores the fF nodes
of the core. The figures below come from the core alone (osc_trim with
ptat_ref, fast range, TRIM = 0, tt, wire loads of ``spice/wireload.spice``),
one run each.

.. list-table::
   :header-rows: 1

   * - Set-up
     - Period at 1 us
     - Period at 200 ns
     - CPU at 1 us
   * - no guard, default chgtol
     - stops at 16.5 us
     - not run
     - not measured
   * - no guard, 10 ns step (old set-up)
     - 2.7388 us (at 10 ns)
     -
     - 43 s
   * - guard, default chgtol
     - 2.7517 us
     - 2.7403 us
     - 56 s
   * - guard, chgtol 1e-15
     - 2.7624 us
     - 2.7619 us
     - 56 s
   * - guard, chgtol 1e-16
     - 2.7630 us
     - 2.7626 us
     - 68 s
   * - guard, chgtol 1e-17
     - 2.7627 us
     - 2.7623 us
     - 87 s

The set-up chosen is the guard with chgtol 1e-15 C, Gear integration, reltol
1e-4 and a maximum step of 1 us in every transient bench. Its step error is
0.02% on the core. Against the tightest set-up tried on the guard's test
deck (2 ns step, chgtol 1e-17, reltol 1e-5) the period is 0.18% short,
which is the reltol error, not the step's. reltol 1e-3 ran twice as fast but
gave a period 1.4% short, and trapezoidal integration saved 10% of CPU.

calibrate_fast at tt ended at TRIM = 127, 61 periods and -0.590% with a
1 us step, and at TRIM = 127, 61 periods and -0.609% with 200 ns (592 s and
576 s of CPU). The guard's tests (``tests/test_guard.py``) compare a
guarded and an unguarded run that finishes (periods within 0.05%), the
guarded period at 1 us and 200 ns, and show that the unguarded run of the
same set-up still stops.

The guard relies on two internals of ngspice-45: its OSDI loader hands the
solve vector of the last iterate to the model's eval and rhs loads, and it
keeps a pointer to the library's own descriptor. It must be checked again
when ngspice or the kit's psp103.osdi changes, which the last of those tests
is meant to show.

The calibrate benches were first started with the supply already at its
level. Their operating point with EN low then failed at slow_cold and
fast_hot, and ngspice aborted the transient. They now ramp the supply in
2 us, raise EN at 5 us and request at 130 us. At zero supply several nodes
float, so the operating point is found by ngspice's transient fallback with
every node at 0 V, which signoff notes for calibrate_slow, calibrate_fast
and startup.

Most of the CPU goes into the model itself. The core alone took 14,300
accepted and 6,500 rejected time points with 83,000 Newton iterations over
140 us, and 90% of the time was spent loading the devices.

15 Powering down the sense bias
===============================

sense_bias now takes SEN. While SEN is low, VPGS and VPCS are pulled to VDD,
VNS and VNCS to VSS, and both copies off VPG are cut. The first copy is cut
at its source and the second between its source and cascode, because the
two cuts step VPG in opposite directions (note 8). Together they leave about
0.2 mV at the SEN edges, which decays with the reference loop.

A first cut kept the two cascoded unit diodes and added the switches and a
strong boost on VPGS. VB1 then took 42 us at tt to settle to 0.1% after SEN
rose. VPGS carries about 8 pF of source gates (estimated from its settling),
mostly the converter's stacked units. The boost overshot VPGS by 100 mV, and
two unit diodes (40 nA) brought it back with a time constant near 5 us.
Because VB1 moves by 0.1% for 40 uV on VPGS, the tail counted as much as the
slew. Three changes fixed it:

- six unit diodes and sinks instead of two, which brings the time constant
  near 2 us and costs four units while SEN is high;
- a boost limited to about 1 uA by a mirror of VNS, which runs from the SEN
  edge until three diode units outrun two sink units, so it stops just above
  the target, and a 30 fF capacitor from SEN that lifts VNS at the edge,
  because the boost and its detector wait on VNS;
- no cascode on the diodes. VPCS is held low during the boost and released
  after it, and the cascodes' channel charge then lifted VPGS by 3 to 4 mV.

A boost that stopped whenever the detector found VPGS near its target, while
VNS was still low, stopped within 100 ns and left VPGS 175 mV below its
target. The detector's sink is therefore cut once the boost ends, so the
boost acts once for each SEN edge and the detector draws nothing afterwards.

With SEN low, earlier versions drew 3.4 nA at tt and 21 nA at fast_hot.
Most of it was gate tunnelling of the thin-oxide follower with VPGS at VDD
and VPCS at VSS, and subthreshold current of the NMOS sinks, which leak
about 1 nA each at fast_hot with zero gate voltage. VPCS now also rests at VDD, PMOS
switches open the sinks from VPGS and VPCS, and the pull-downs gated by SENB
have minimum area.

The divider bench loads VPGS and VPCS with copies of the converter's and the
comparator's source devices. Its results with this design are given in the
table below.

======================================  ======  =========  ========
Figure                                  tt      slow_cold  fast_hot
======================================  ======  =========  ========
sense_bias current, SEN high (nA)       191     139        265
sense_bias current, SEN low (nA)        0.14    0.05       1.7
VB1 settling to 0.1% (us)               10.6    14.6       10.5
VB2 settling to 0.1% (us)               10.9    14.9       10.8
VPGS settling to 40 uV (us)             9.1     12.6       9.4
VPG step 90 us after SEN rises (mV)     0.001   0.001      0.003
VPG peak after SEN rises (mV)           0.82    0.68       1.00
VPG step 90 us after SEN falls (mV)     -0.001  -0.002     -0.003
VPG peak after SEN falls (mV)           1.10    0.81       1.45
VPC peak after SEN rises (mV)           3.6     3.6        3.0
======================================  ======  =========  ========

Before this change VB1 settled in 7.3, 8.6 and 5.8 us, with sense_bias
always on. At slow_cold the slower boost leaves the sensing bias 6 us later
than that, which is close to the three CLK periods that the logic allows on
the fast range before the first window.

16 Current-starved Schmitt trigger, first three attempts
========================================================

A core with a current-starved Schmitt trigger and a buffer in place of the
threshold comparators and the latch was drawn and simulated, and is not in
the IP yet. The trigger was eight slices on one output, slice 0 always on and
slices 1 to 7 switched in with RNG, so each slice carried one unit current on
both ranges. In each slice a starving source pulled the output up against
the input device, whose source sat on a long diode (0.15u/30u, strong
inversion) while TNODE rose and on a wide diode (4u/1u, weak inversion)
through a switch while it fell. The hysteresis is then the overdrive of the
long diode over the wide one, and the thresholds cancel in it. The
six-transistor trigger of Filanovsky and Baltes ("CMOS Schmitt Trigger
Design", IEEE TCAS-I, 1994), which the reference paper uses in its
oscillator section, was not taken, because starving it pins its trip points
(note 1) and its hysteresis rests on threshold voltages that move by 0.2 V
over the corners at 20 nA. The charge sources were back to exactly eight
units on the fast range.

The table below gives each attempt at tt and TRIM = 0 (schematic, core with
its array and ptat_ref, one run each). The ratio is the fast period against
one eighth of the slow one, whose rule is +5% to -2%.

===  ====================================  ===========  ===========  ========
No.  Change                                T slow (us)  T fast (us)  Ratio
===  ====================================  ===========  ===========  ========
1    first cut, buffer input at 0.47 V     23.45        2.449        -16.4%
2    buffer input at 0.73 V, switch moved  23.52        2.578        -12.3%
3    standing unit current into the        21.95        2.738        -0.2%
     input source
===  ====================================  ===========  ===========  ========

In the first cut the trigger's output stalled for about 1 us at the first
inverter's threshold on the slow range, because the input device left
saturation before the feedback switch could act. The first inverter was
skewed to trip near 0.73 V and the range switch moved to the slice's drain,
so an idle slice holds no charge. In the second attempt a slow forced ramp
gave the same static upper trip point (0.655 V) on both ranges, so the error
was dynamic. Before the trip the input device's source follows TNODE, and
the charge of the long diode's gate is drawn through the input device. That
current is eight times larger on the fast range while each slice still
carries one unit, so the fast range tripped early. The third attempt feeds a
standing unit into each slice's source, which holds it nearly still.

The third attempt met the ratio at tt only (+0.55% at code 0, -0.35% at
511). At code 0 it gave -9.6% at slow_cold and +19.3% at fast_hot, and its
rising-edge delay on the slow range was 0.7 to 1.3 us, because the window moves with two NMOS
thresholds (0.51 to 0.85 V at slow_cold, 0.12 to 0.56 V at fast_hot) and
reaches the headroom of the cascoded source and sink at the two ends. The
trigger and the first two inverters drew 83 nA on the slow range and 336 nA
on the fast range at tt, against 45 to 110 nA and 190 to 250 nA in the power
budget. The comparator and latch core therefore stays, and the Schmitt
trigger is listed in signoff/pending (oscillator_topology).

17 Drawn core: wiring on the comparator and latch nets
======================================================

osc_trim is drawn by ``layout/osc_trim.tcl`` and simulated from the netlist
that Magic extracts from it (capacitance only). The first drawing placed
every transistor in one PMOS line and one NMOS line about 52 um apart, with
one Metal3 track for each net in a channel between them. It passed DRC and
LVS, but each net with both PMOS and NMOS terminals carried about 50 um of
vertical wire beside the stubs of the neighbouring terminals. The extracted
comparator and latch nets held 16 to 49 fF (H 18, L 16, QB 42, DIS 49 fF),
against the 1 fF that the schematic's wire-load estimate had assumed.

The slow comparator outputs then overshot the trip points. On the
32.768 kHz range at tt, TNODE swung from 0.29 to 0.65 V against 0.31 to
0.61 V in the schematic, and the period at TRIM = 0 grew from 17.9 to
28.8 us. On the 262.144 kHz range it grew from 2.67 to 4.65 us, longer than
the 3.815 us target, so that range could not have been calibrated. At
slow_cold with TRIM = 511, LB hovered near mid-rail for about 70 ns at the
reset edge, and DIS, which coupled 5 fF into TNODE, rang the latch. CLK then
rose at both latch edges and the measured period was half the true one.
The VPG track also ran beside the CLKI track, and VPG rippled by 46 mV.

The fixes, with array_span on the extracted netlist, are given in the table
below. Moving the bias tracks away from CLKI brought the VPG ripple to 3 mV.
Drawing the comparators, the latch, its drivers and the four current
switches as one cluster, with the PMOS and NMOS rows a few um apart and
their own short tracks, brought those nets to 1.5 to 14 fF and removed the
ringing. The remaining load on TNODE (about 64 fF to VSS, and the bottom
plates that follow TNODE at TRIM = 0) is part of the base capacitance, as
the base capacitor's sizing rule allows, so C_base went from 18.5 to 15 um
square.

======================================  ==============  ==============  ==============
Layout                                  tt              slow_cold       fast_hot
======================================  ==============  ==============  ==============
one channel, C_base 18.5 um             2.37            1.22 (CLK       2.28
                                                        glitch)
compact cluster, C_base 18.5 um         2.49            2.55            2.37
compact cluster, C_base 15 um           2.84            2.94            2.68
======================================  ==============  ==============  ==============

With C_base at 15 um the extracted periods at TRIM = 0 and 511 are 20.5 and
58.2 us at tt, 21.4 and 62.7 us at slow_cold, and 18.0 and 48.2 us at
fast_hot (``signoff sim signoff/osc_trim.toml array_span``).

The planted fault first removed the Via4 of one 32-unit row of the 256-unit
group. The span then fell by about 6% and still met its limit, so that slip
would pass. The fault now removes the Via3 that joins the whole group line
to the core, which array_span catches at every corner.

18 Drawn array: steps at the major carries
==========================================

On the extracted osc_trim, the period against the trim code steps far more
at the major carries than one code. The periods below were simulated on the
262.144 kHz range at tt, code by code, on the extracted netlist of the
layout of note 17. The mean step over codes 0 to 255 is 11.1 ns.

======  ===========  ==================================
Codes   Step (ns)    Step in mean steps
======  ===========  ==================================
31, 32  70.8         6.4
63, 64  161.0        14.5
127,    179.1        16.1
128
255,    196.5        17.7
256
======  ===========  ==================================

The schematic steps by 1.4 mean steps from 63 to 64. On the extracted core
the single bits are just as uneven: on the 32.768 kHz range at tt, setting
bit 0 alone lengthens the period by 0.48 us, 6.5 times the mean step
(osc_period in the ``.ci/run`` of commit bea3ee1). With mismatch the target
of the fast range fell into the gap at code 63 in four of five samples, and
two ended 3.2% and 3.8% fast (function_mismatch_fast).

An idle bottom plate follows TNODE through its keeper, so every coupling of
a bottom-plate net counts in the period while its bit is off, and a coupling
between two bottom plates counts only while one bit is on and the other off.
Each small bit's route (its group line, its channel line and its track in
the core) carries 10 to 30 fF: about 13 fF to TNODE, 13 to 17 fF to the
neighbouring bits' lines and 6 fF to its own TRIM line. None of it scales
with the bit, and bit 0 is a single 2.7 fF unit.

A first attempt drew a TNODE line on Metal5 between every two neighbouring
plate rows, so that the 13 fF of row-to-row coupling would count in each
bit's own weight. The steps stayed at 14.9 and 17.7 mean steps at the carries
to 64 and 128, so the row-to-row coupling was not the main term, and the
shields were taken out again. The small bits' routes must be shortened and
kept apart from each other, from TNODE and from the TRIM lines, or given
parasitics that scale with the bit. Note 21 gives the fix.

19 Maximum step on the extracted core
=====================================

The set-up of note 14 (guard, chgtol 1e-15 C, 1 us maximum step) met its
0.05% bound on the schematic. On the extracted osc_trim the period at 1 us
came out 0.3% short, which is as much as the trim step. The periods below
were measured by array_span at tt over the sixth to ninth CLK edges, one
run a setting.

============  ==================  ====================  =======
Maximum step  T at TRIM = 0 (us)  T at TRIM = 511 (us)  CPU (s)
============  ==================  ====================  =======
1 us          20.488              58.220                53
1 us, chgtol  20.477              58.230                53
1e-16 C
200 ns        20.539              58.311                57
100 ns        20.547              58.313                60
50 ns         20.551              58.318                76
============  ==================  ====================  =======

A smaller charge tolerance did not move the figure, so the error is the
step's. At 200 ns the periods lie within 0.06% of those at 50 ns, so every
bench that measures the oscillator (array_span, osc_period, trim_range,
startup and both calibrations) now runs with a 200 ns maximum step.

calibrate_slow at tt shows the same. With a 1 us step (``.ci/run`` of
commit bea3ee1) it ended at trim code 103 and +0.61%; with 200 ns
(``.ci/run`` of commit f371196) at code 100 and -0.21%; and with 100 ns, in
one run of a copy of the bench, at code 100 and -0.23%. The two smaller
steps agree within one code and 0.02% of frequency.

20 Crossings and trim range with mismatch
=========================================

The shortest bench of each block was run once, outside CI, at four
crossings of the specification's ranges that the locked corners leave out:
ss at 1.08 V and 0 C with typical passives (cross_slow_cold), ff at 1.08 V
and 70 C with bcs passives (cross_fast_low), and ss and ff at 1.2 V with
the passives against the transistors (cross_ss_fast_rc with bcs,
cross_ff_slow_rc with wcs). Every bench finished at every crossing, and the
reference settling and the comparator phase margin were met at each. At
cross_ss_fast_rc the divider's operating point was found only by ngspice's
transient fallback, and its figures lie between those of the other
crossings. The figures are in the README.

The slowest untrimmed point of both ranges is cross_ff_slow_rc, where the
wcs capacitors meet the fast transistors: 44.8 kHz and 277.3 kHz on the
extracted core, against 46.6 kHz and 327.5 kHz at slow_cold. The fast range
there is only 5.8% above its target before mismatch, because the comparator
delay does not scale with the range (notes 3 and 17).

``make trim-range`` then ran the ends of the trim range on both ranges with
30 fixed-seed samples at slow_cold, fast_hot and the four crossings, on the
extracted core of commit bea3ee1 with a 1 us maximum step. The slow range
meets the rule with margin: TRIM = 0 lies at least 20.9% above the target
and TRIM = 511 at least 31.0% below it, 3 sigma included. The fast range at
TRIM = 0 does not. At cross_ff_slow_rc the samples spread from 260.7 to
296.4 kHz, so one sample cannot reach the target at all, and the 3-sigma
edge lies at 252.4 kHz, 3.7% below the target against the 5% above it that
the rule asks. The step error of note 19 shortens these periods by about
0.3%, which does not change the verdict.

The fast range needs about 9% more untrimmed frequency at that crossing.
C_base cannot give it alone, because part of the fast range's period at
TRIM = 0 is comparator and latch delay that C_base does not set (the fast
range runs 21.6% slower than one eighth of the slow range at tt). The
row stood in signoff/pending (trim_range_fast) until the core's delay or
C_base is changed and the run repeated. The fast/slow period ratio lay
outside the plan's +5% and -2% at 3 sigma at every corner, as the
oscillator_topology row already records.

Second attempt: the array's switches beside their segments (note 21) took
the long bottom-plate routes off TNODE at TRIM = 0. ``make trim-range``
(``SIM_CORES=7``) on the extracted core of commit d8a5627, 200 ns maximum
step, 30 samples at all six corners (22,185 s of CPU, 53 minutes): the fast
range at TRIM = 0 at cross_ff_slow_rc spread from 269.8 to 298.5 kHz, mean
287.0 kHz, and its 3-sigma edge rose to 263.1 kHz, +0.3% against the target
and still short of +5%. The slow range kept wide margins: TRIM = 0 at least
+30.7% above the target (cross_ff_slow_rc) and TRIM = 511 at least -43.8%
below it (fast_hot); the fast range at TRIM = 511 lay at -46.6% or below
(cross_ss_fast_rc).

Third attempt: with that margin at TRIM = 511, C_base went from 15 to 14 um
square (0.34 to 0.30 pF). ``make trim-range TRIM_CORNERS=cross_ff_slow_rc``
then put the fast range at TRIM = 0 between 284.0 and 313.4 kHz, mean
301.6 kHz, with its 3-sigma edge at 276.9 kHz, +5.6% against the target:
met, with 0.6% to spare. The whole ``make trim-range SIM_CORES=6`` on
commit eed56bc (all six corners, 30 samples, 20,357 s of CPU, 57 minutes)
then met the rule at every end: the slow range at least +39.7% above the
target at TRIM = 0 (cross_ff_slow_rc) and -42.9% below it at TRIM = 511
(fast_hot), the fast range +5.6% at TRIM = 0 (cross_ff_slow_rc) and -45.9%
at TRIM = 511 (cross_ss_fast_rc), 3 sigma included. The fast/slow period
ratio stays outside the plan's -2% to +5% at every corner
(oscillator_topology).

21 Array switches beside every segment
======================================

The cause found in note 18 lies in where the switches stood: one switch and
one keeper a bit, in the core, so that every bottom plate of a bit ran
through its group line, channel line and core track, 50 to 80 um of wire
whose coupling does not scale with the bit. The array now has a switch and a
keeper beside every bottom-plate segment (``scripts/cap_array.py``,
``layout/osc_trim.tcl``): one pair at the left end of each row of 32, in a
strip between the TRIM lines and the dummy ring, and one pair above each
island of the mixed row, in the channel. A bottom plate now ends at its own
segment and its Via4; only the static TRIM lines travel, and their coupling
is a fixed load. With the plates short, the couplings between plates were
the next term, so a TNODE shield now runs between every two rows (row pitch
2.74 to 3.2 um), between the islands of the mixed row (island boundary pitch
2.74 to 3.2 um), above the mixed row (in pieces between the island tabs,
each on a Metal4 TNODE line) and below the row of 32, and the dummy ring
reaches to the same gap from the two outer islands. Each segment's plate
then couples to TNODE in proportion to its length, which only raises the
weight of a unit.

The carry steps below come from ``make array-steps`` on commit eed56bc
(bench ``benches/array_steps.sp`` on the extracted osc_trim at tt,
262.144 kHz range, 200 ns maximum step, judged by
``scripts/array_steps.py``; C_base at 14 um, note 20), in mean steps from
TRIM = 0 to 511 (12.39 ns). The earlier figures are those of note 18,
measured the same way but over codes 0 to 255.

===============  ===================  ===================
Step             Switches in the      Switches beside
                 core (note 18)       each segment
===============  ===================  ===================
bit 0 alone      6.5 (32 kHz range)   1.09
15 to 16                              0.51
31 to 32         6.4                  1.50
63 to 64         14.5                 1.95
127 to 128       16.1                 1.82
255 to 256       17.7                 1.66
===============  ===================  ===================

The steps depend little on the maximum step: on the core of commit d8a5627
(C_base 15 um), a copy of the bench at 50 ns for codes 63 and 64 gave
periods 0.11% longer and a step of 23.18 ns, against 24.01 ns at 200 ns
(1.87 against 1.94 mean steps of 12.37 ns).

A one-off calculation from the extracted coupling capacitances (idle plates
taken at TNODE, selected plates and every other net at ground; not a
committed tool) put the carry steps of the wiring alone at 1.2 mean steps
at most. The remainder is most likely the drain junctions of each segment's
switch and keeper, which load TNODE only while the segment is idle and do
not scale with it: bits 0 to 5 have ten segments against the two of bit 6.
That was not checked separately.

Removing the long routes also removed their load on TNODE at TRIM = 0, so
the array spans more: array_span on the extracted block of commit d8a5627
was 3.66, 3.70 and 3.39 at tt, slow_cold and fast_hot (2.84, 2.93 and 2.68
before), with the 32.768 kHz periods at TRIM = 0 and 511 at 19.1 and
70.0 us at tt. The drawn block grew from 12,639 to 14,252 um2. In a fixed-seed mismatch run of both
calibrations at tt on the extracted block of commit d8a5627 (five samples each, ``signoff sim
signoff/willow_tick.toml calibrate_fast calibrate_slow --corner tt
--samples 5``, one run while designing; the CI figures are in the README),
the 262.144 kHz range ended between -0.52% and -0.26%
(codes 70 to 77) and the 32.768 kHz range between -0.09% and +0.12% (codes
99 to 113), against +3.85% at worst before.

The planted fault array_open_via now leaves out the Via3 that joins the
TRIM8 line of the switch strip to its stub at the core edge, so the gates of
the 256-unit rows are joined to nothing. array_span then gave 2.35 at tt
and 2.37 at slow_cold, and at fast_hot the oscillator gave no period at
TRIM = 0; the fault is caught at every corner.


22 A RANGE edge put the range units' gate charge on the bias lines
=================================================================

osc_core held the gates of its eight range units at VDD and VSS while RNG
was low, and six switches joined them to VPG and VNG when it rose. The gate
charge of sixteen long devices then landed on the two bias lines. On the
extracted core at tt (ptat_ref with osc_trim, TRIM = 255, RNG raised at
220 us with the bias settled) VPG rose by 182 mV and VNG fell by 162 mV, so
every unit source and sink nearly stopped, and the first fast period after
the edge was 3.4 times the settled one. No bench saw it, because the
calibrate and startup benches raise RANGE together with EN.

The range units now keep their gates on VPG and VNG at all times and are
cut at their drains: the eight source cascodes join on PSRCR and the eight
sink cascodes on NSNKR, and one switch each (Msrp, gate RNGB, and Msrn,
gate RNG) joins those nodes to PSRC and NSNK. An idle unit then sits at
zero drain-source voltage with its gate where it always is, so a RANGE edge
moves only the channel charge of the units and the charge of PSRCR and
NSNKR. The switches are drawn beside their columns, Msrp right of the PMOS
columns and Msrn left of the NMOS columns, so that PSRC, PSRCR, NSNK and
NSNKR stay short. A first drawing with both switches in the device lines at
the left end gave PSRC and NSNK 26 and 35 fF of wiring, against 16 and
24 fF beside the columns, and a 32.768 kHz period 0.8% longer.

The figures below come from ``signoff sim signoff/willow_tick.toml
range_step`` on the extracted osc_trim of this change, and the column "before"
from the same bench at tt on the core of commit 3ca13ba. Steps are the largest
excursion in the 30 us after the edge, periods are the first and second
whole CLK periods after it against the settled period of the new range.

================================  ========  ======  =========  ========
Figure                            before    tt      slow_cold  fast_hot
================================  ========  ======  =========  ========
VPG step, RANGE rising (mV)       +181.7    -20.1   -13.5      -16.1
VNG step, RANGE rising (mV)       -161.7    +24.5   +25.3      +19.3
first fast period                 +240%     -3.5%   -2.3%      -2.2%
second fast period                +5.5%     -0.9%   -0.7%      -0.4%
VPG step, RANGE falling (mV)      -13.4     +9.8    +8.7       +10.3
VNG step, RANGE falling (mV)      -52.9     -10.9   -35.9      -12.2
first slow period                 +0.15%    0.00%   +2.5%      0.00%
second slow period                -0.01%    0.00%   0.00%      0.00%
settled period, slow range (us)   43.63     44.24   46.22      41.39
settled period, fast range (us)   5.937     5.920   5.884      5.820
================================  ========  ======  =========  ========

The 32.768 kHz period at TRIM = 255 is 1.4% longer than before, with the
discharge half 2.2% longer and the charge half 0.6% longer. On the
schematics without wire loads the whole period moved by -0.1% and only its
split between the halves changed (discharge +1.6%, charge -1.7%), so the
rest comes from the new routes of PSRC and NSNK. The trim absorbs it, and
the trim range is judged again with the new core.

A whole calibration was also requested with the oscillator already running on
the slow range, with RANGE rising 100 ns before CAL_REQ so that the logic sees
both on the same CLK edge (``make range-edge``, benches/calibrate_range_edge.sp,
on the extracted osc_trim of this change at slow_cold, 508 s of CPU). It ended
after 59 CLK periods at TRIM = 101 with a calibrated error of -0.35% on
262.144 kHz, against the 3% of the specification, and 0.42 uW after DONE.

23 The converter's benches on the IP's own bias
===============================================

tdc_null and comparator_loop took VPG and VPC from behavioural current
sources, and VB1 and VB2 from behavioural sources behind resistors (1 Mohm and
300 kohm with 10 pF in tdc_null, 100 kohm in comparator_loop). The divider of
the IP has 1.57 Mohm and 0.5 pF taps, so the flip charge of the fast range
lifts VB1 further and recovers faster than the stand-ins showed, and the
model takes its null error from this bench.

Both benches now run ptat_ref, sense_bias and bias_divider as transistors,
wired as in the top level, with the three mirror banks of the oscillator as
the load on VPG and VPC. EN rises at 2 us and SEN at 72 us, after the
reference has settled, and the first sequence starts at 112 us.
``benches/bias_settled.inc`` stops a run unless VPGS has stayed within 40 uV
and VB1 within 0.1% for the 10 us before the sequence. tdc_null runs the two
decisions of one range in one transient and finds the comparator offset by a
bisection inside one transient paused before each strobe, so the bias starts
once a range. comparator_loop takes its operating point for the loop gains
from the end of such a transient.

The table below compares the bench with the stand-ins (commit 3ca13ba) and
with the IP's bias (this change, before the latch fix of note 25), each from
``signoff sim signoff/willow_tick.toml tdc_null`` on the schematics.

================================  ========  ======  =========  ========
Figure                            bias      tt      slow_cold  fast_hot
================================  ========  ======  =========  ========
null error, slow range            stand-in  0.138%
null error, slow range            IP        0.139%  0.234%     -0.103%
null error, fast range            stand-in  0.207%
null error, fast range            IP        0.319%  0.239%     0.007%
VB1 lift in the flip, fast range  IP        118 mV  104 mV     146 mV
================================  ========  ======  =========  ========

The fast range's null error at tt grows by 0.11 points, as the design review
of the drawn core predicted. The error budget gives the converter's own terms
(charge sharing, source output resistance and charge injection) 0.5% together,
and every corner stays inside it, so the converter is unchanged. The crossings
are given in the README.

24 Periods after the bias has settled
=====================================

osc_period, array_span, trim_range and array_steps read CLK edges 2 to 5 from
the start of the run, with EN at 1 us, while the reference was still
settling, and then simulated up to 100 us more that no measure read. The
design review of the drawn core gives a run at tt on the extracted core of
commit 3ca13ba at TRIM = 0, where the fast range read 2.8498 us from edges 2 to
5 against 2.6635 us over the last three periods, 7.0% long, while the slow
range agreed to 0.01%. osc_period had no mark for a failed measure, so a
missing edge printed the period of the code before.

Every period bench now includes ``benches/measure_period.inc``. It simulates
to 80 us plus five expected periods, and takes the mean of the whole periods
between the first and the last CLK rising edge after 80 us. The reference
settles to 5% within 61 us of EN at every corner (ref_startup). The run stops
with a message if fewer than two edges or three whole periods follow 80 us, or
if the first period differs from the mean by more than 0.1%, which catches a
bias still moving and a missed or doubled edge. The scripts that read the
trim range and the carry steps refuse a log that holds such a message or a
failed measure.

The runs are shorter than before: osc_period at tt took 281 s of CPU against
306 s. The figures of osc_period, array_span, the crossings and the trim
range with mismatch measured this way are given in the README. At tt the
fast range's untrimmed frequency reads 381.3 kHz and its period ratio to one
eighth of the slow range's +15.3% at TRIM = 0, where the early edges gave
350.9 kHz and +27.0% on the core of commit eed56bc.

25 The comparator's latch on the input stage's tail
===================================================

Drawing the comparator with wires showed that the strobe switch MLT and the
sources of the latch pair MLR and MLS sat on ``tail``, the same net as the
sources of the input pair and the drains of its tail sinks. The label-only
drawing had given both nodes one name. Each strobe pulled the input stage's
tail to VDD and cut off the input pair while the latch decided, so out1 rose
and kicked the second stage through CCS during the decision. The calibrations
still worked, because the latch decides within a few nanoseconds, but the
residual offset read 0.34 mV at fast_hot.

The latch now has its own tail, ``latch_tail``. In tdc_null the residual offset
is -0.008, -0.008 and +0.008 mV at tt, slow_cold and fast_hot, one step of the
bisection, against -0.008, -0.008 and +0.336 mV before. The null errors
moved by less than 0.01 points, except the fast range at fast_hot, which went
from 0.007% to 0.067%.

26 A stopped clock in the array_span row
=================================

The CI run on a clean clone of commit f2df640 failed in the sign-off of
osc_trim, because the planted fault array_open_via was no longer caught.
With TRIM8 left floating, the oscillator at fast_hot gave no CLK edge after
80 us, and ``benches/measure_period.inc`` stopped the run with status 1. The
sign-off counts such a run as voided, not as a failed row, so
spec:array_span did not go from pass to fail. Before note 24 the bench read
edges from t = 0 and printed a short ratio instead.

A bench that judges a row now sets the variable ``period_mark``, and the
include then leaves the period at 0 and prints its message rather than
stopping. array_span prints period_ratio = 0 when either end has no steady
clock, so a stopped oscillator fails the row, and the bench lists the three
edge measures as ones that may fail. osc_period, trim_range, array_steps and
the other period benches still stop on a failed measure, since no row
judges them. ``signoff run signoff/osc_trim.toml --only spec,faults`` on the
fixed tree caught the fault: the patched core had no clock at fast_hot and printed
period_ratio = 0 there, 2.44 at tt and 2.47 at slow_cold, all below the
specification's 2.5, while the unpatched core met the row at every corner.
=======
27 Frequency drift with the trim word frozen
============================================

The trim word was frozen at the words that calibrate_slow and calibrate_fast
reached at tt on the extracted core in the CI run of commit eed56bc, 125 on
the 32.768 kHz range and 89 on the 262.144 kHz range. ``benches/drift.sp``
measures the settled period of each range with ``benches/measure_period.inc``
at the points of ``benches/drift.toml``, all with the typical process and
passives. The figures come from one run of ``make drift SIM_CORES=2`` on
commit bb36019, with osc_trim extracted from its layout and ptat_ref from its
schematic. The run took 316 s of CPU (161 s on two cores). Deviations are
taken against the 27 C, 1.2 V point.

The frequency at each point is given below.

============  ===========  =======  ============  =======
Point         32.768 kHz   Dev.     262.144 kHz   Dev.
              range (kHz)           range (kHz)
============  ===========  =======  ============  =======
0 C, 1.2 V    33.1976      +3.11%   268.2619      +2.00%
27 C, 1.2 V   32.1952      0        262.9925      0
50 C, 1.2 V   31.3035      -2.77%   257.0602      -2.26%
70 C, 1.2 V   30.5374      -5.15%   250.5638      -4.73%
27 C, 1.08 V  32.3709      +0.55%   269.8218      +2.60%
27 C, 1.14 V  32.2782      +0.26%   266.7655      +1.44%
27 C, 1.26 V  32.1394      -0.17%   258.5797      -1.68%
27 C, 1.32 V  32.0156      -0.56%   249.2529      -5.22%
============  ===========  =======  ============  =======

The drift figures are given below, with the coefficients taken between the
end points of each sweep.

====================================  ==========  ===========
Figure                                32.768 kHz  262.144 kHz
====================================  ==========  ===========
worst deviation, 0 to 70 C            -5.15%      -4.73%
worst deviation, 1.08 to 1.32 V       -0.56%      -5.22%
temperature coefficient (ppm/C)       -1180       -961
supply sensitivity (%/V)              -4.60       -32.6
====================================  ==========  ===========

The frozen words were found on the core of commit eed56bc, and the core has
changed since (notes 22 and 24), so at 27 C and 1.2 V the slow range runs
1.75% below its target and the fast range 0.32% above. The deviations, not
the absolute frequencies, are the result here.

The frequency falls as the temperature rises, whereas the specification
expects it to follow absolute temperature through the PTAT current. The
jitter bench of note 28 prints the trip levels, ramp currents and ramp
times, and was run at the ends of both sweeps (``signoff sim
benches/jitter.toml jitter --corner drift_0c,drift_70c,drift_1v08,drift_1v32``
on commit eedfe9e, 196 s of CPU). From 0 to 70 C the charging current of the
slow range rose from 18.08 to 22.25 nA (+23%, against +26% of absolute
temperature). The upper trip level rose from 0.547 to 0.632 V and the lower
one fell from 0.326 to 0.320 V, so the swing between them grew from 0.221
to 0.312 V (+41%), faster than the current. The upper comparator's
0.15u/60u NMOS works in strong inversion against a PTAT load current, and
the gate voltage it needs for that current rises with temperature. The fast
range behaves alike.

On the fast range the frequency falls by 7.6% from 1.08 to 1.32 V. Its
discharge half grew from 1.680 to 1.955 us and its charge half from 2.028 to
2.056 us, while the trip levels moved by 7 mV and 2 mV and the discharge
current by 3%. The growth therefore lies after the lower trip level is
crossed. The discharge half less the swing over the ramp slope rose from
0.33 to 0.60 us, while the same figure of the charge half moved from 0.70 to
0.75 us. On the slow range the discharge figure rose from 1.82 to 2.31 us,
1.6% of its period against 7.1% on the fast range. The most likely cause is
the lower comparator, whose output L is pulled up by a fixed load current to
a latch threshold that scales with the supply. That was not checked
separately.

28 Cycle jitter, an estimate from .noise
========================================

ngspice has no periodic or transient noise analysis, so the cycle jitter is
an estimate from small-signal .noise at frozen operating points, not a
transient-noise simulation. ``make jitter`` runs ``benches/jitter.sp`` at tt
at the frozen words of note 27, and ``scripts/jitter.py`` integrates the
spectra that it writes. The source is osc_trim extracted from its layout with
the schematic of ptat_ref.

A period is the charging ramp of TNODE from the lower to the upper trip level
and the discharging ramp back, each ended by a threshold comparator (output H
for the upper level, L for the lower) and the latch. A trip level is the
TNODE voltage at which the comparator output crosses half the supply, found
by a DC sweep of TNODE. Three steps give the estimate.

1. Ramp noise. TNODE is held by a voltage source at the upper level with QB
   held high, which is the charging state, and at the lower level with QB
   held low. At a trip level the latch has no stable state of its own, so
   QB must be held. A current-controlled source reads the noise current into
   the TNODE hold from 1 Hz to 10 GHz. The charge error of a ramp of length
   T_r and its timing error are ::

       sigma_q^2 = integral of S_i(f) * (sin(pi f T_r) / (pi f))^2 df
       sigma_r   = sigma_q / I

   with S_i the one-sided density, I the ramp current at the operating point
   and T_r the time that DIS spends in that state in a settled transient.
   For white noise this is sigma_r^2 = S_i T_r / (2 I^2).

2. Threshold noise. At the same operating points, with TNODE driven by ac 1,
   the comparator's output noise is integrated from the cutoff to 10 GHz and
   divided by its gain at 1 Hz, which gives the input-referred noise
   sigma_v. The ramp slopes s_c and s_d at the two levels are read over the
   last 20 mV before each level in the transient.

3. Combination. A ramp's charge error is cleared at the next trip, so it
   enters one period once. A threshold error moves the end of one ramp and
   the start of the next. The period runs from one upper trip to the next
   (CLK rising), so the lower level enters with both slopes, and so does the
   upper level for noise slower than a period. That weight is used for both
   levels, which overstates the upper level's faster noise by up to a factor
   of 1.4 ::

       sigma_T^2 = sigma_r,c^2 + sigma_r,d^2
                   + (sigma_v,H^2 + sigma_v,L^2) * (1/s_c + 1/s_d)^2

The terms are taken as independent. They share the bias (VPG and VPC), so
the two ramp terms partly add and the bias parts of the two levels partly
cancel, and that correlation is not modelled. The estimate also leaves out
the latch, whose noise the QB hold removes, and the comparators' finite speed
against the crossing. The flicker noise is cut off at 1 Hz.

The bench and the script refuse a run in which the held operating points'
VPG lies more than 5 mV from that of the running oscillator, the two ramps'
currents over their slopes give capacitances more than 10% apart, the ramp
times do not add up to the period within 1%, a spectrum does not reach the
cutoff or leaves more than 1% of its variance above 10 GHz, or any of the
eight rppd resistors of ptat_ref makes no thermal noise in either ramp's
analysis. The total that ngspice lists for each OSDI device does not match
its parts (3.98e-4 A for one rppd whose parts are below 1.4e-10 A), so the
script reads the parts.

The figures below come from one run of ``make jitter`` on commit bb36019
(52 s of CPU), with the flicker cutoff at 1 Hz.

======================================  ==========  ===========
Figure                                  32.768 kHz  262.144 kHz
======================================  ==========  ===========
trip levels (V)                         0.5763,     0.5765,
                                        0.3233      0.3234
ramp currents, charge, discharge (nA)   19.77,      179.56,
                                        20.23       181.87
ramp times, charge, discharge (us)      15.58,      2.041,
                                        15.48       1.758
capacitance from current and slope      1.063 pF    0.952 pF
charging ramp term                      28.9 ns     4.66 ns
discharging ramp term                   32.9 ns     6.33 ns
upper comparator, input-referred        490 uV      503 uV
upper comparator gain at 1 Hz           69.3        69.3
upper comparator term                   52.1 ns     5.30 ns
lower comparator, input-referred        248 uV      255 uV
lower comparator gain at 1 Hz           85.6        85.6
lower comparator term                   26.4 ns     2.69 ns
cycle jitter                            73.0 ns     9.85 ns
cycle jitter over the period            2350 ppm    2593 ppm
cycle jitter, cutoff at 10 Hz           70.9 ns     9.69 ns
======================================  ==========  ===========

Moving the cutoff from 1 Hz to 10 Hz lowers the figure by 2.9% on the slow
range and 1.7% on the fast range. The upper comparator is the largest term,
because its gain at the trip point is only 69. The estimate is well above the
0.05% that the error budget (willow-tick architecture, section 5) allows for
oscillator jitter over the two weighed periods. Two independent periods of
2350 ppm give 1660 ppm of their sum on the slow range. The design was not
changed here.

29 Block parameters of the error model
======================================

The bench ``model`` of ``signoff/willow_tick.toml`` runs
``scripts/model_bench.py``, which simulates the blocks that set the error
model's parameters at the corner that signoff gives it, writes ``params.json``
in its run folder and prints the model's figures over 200 fixed-seed parts.
Its decks are ``benches/model_oscillator.sp``, ``benches/model_comparator.sp``
and ``benches/model_capacitance.sp``, templates that the script fills, and
``benches/tdc_null.sp`` as it stands. The runs of one corner are listed below.

=======================  ==================  ==========================================
Run                      Deck                Parameters
=======================  ==================  ==========================================
capacitance              model_capacitance   C_base and C_unit by ac, sizes read from
                                             the extracted osc_trim
unit_mismatch            model_capacitance   32 units with mismatch, seed 1
oscillator_slow, _fast   model_oscillator    periods at codes 0, 1 to 256 and 511,
                                             one transient a range
oscillator_check         model_oscillator    slow range at code 511 alone
tdc_null                 tdc_null            null error and V0 of both ranges
comparator_mismatch      model_comparator    residual offset of 8 comparators after
                                             auto-zero, seed 1
oscillator_reference,    model_oscillator    period0_rel and current_rel of both
oscillator_seed1 to 8                        ranges, seeds 1 to 8
=======================  ==================  ==========================================

Mismatch runs take the corner header with the kit's mismatch sections of the
MOS, resistor, capacitor and HBT libraries and their own ``.option seed``.
The kit draws mismatch for each instance, so one run of repeated comparators
or capacitors gives a whole list. The wiring capacitance on TNODE at
TRIM = 0 is the sum of the extracted couplings between TNODE with the 24
bottom-plate nets and every other net, because the idle plates follow TNODE
through their keepers (159 fF).

Each oscillator run raises EN, waits the 80 us of ``measure_period.inc``,
and then steps the trim word by ``alter`` of the pin sources, with 2 ns
edges through 1 kOhm, as soon as a code has its periods. The run pauses
every 100 time points to count CLK edges. A ``stop when time`` set after the
transient has begun was missed, because ngspice makes breakpoints of stop
times only when a transient starts, and stop times set before the run on a
fixed grid moved the edges by up to 0.04% in a beat with the grid. At
slow_cold the first fast-range period after one dropped period still read
0.19% short at code 64 and 0.07% short at code 32, so every step now drops
the periods that begin within 8 us of it. Two whole periods are then
measured and must agree with their mean within 0.1%. The slow range at
code 511 alone (four periods) agreed with the stepped figure within
0.003% at every corner, against a bound of 0.05% that the bench enforces.

The fast range depends on its history at the level of 0.1%, and the cause
was not traced. In single runs of the oscillator deck at tt, the fast range
at code 0 settled at 2.6210 us when started from EN on the slow range and
switched, against 2.6231 us when started on the fast range. At code 511 it
read 9.068 us after the whole sequence of single bits and 9.063 us after
codes 128 and 256 only, and kept that difference over ten periods.
osc_period gives 9.0633 us. Each nominal run therefore starts its range from
EN, as the calibrate benches do, and the mismatch lists compare each sample
with a reference run of the same sequence (slow 0 and 511, RANGE rising,
fast 511 and 0).

The comparator offsets come from a bisection of 9 cycles over +-4 mV, one
step of 16 uV. With reltol 1e-4 the simulator solves VB1 and the storage
nodes to about 50 uV, so the spread of the list (about 0.03 mV) is at the
resolution of the simulation. Against V0 it is below 0.01% of T_int. The
window-edge skew is taken as the 5 ns bound of the error budget.

The figures below were taken before the model took a cycle jitter. Since
then the bench also runs ``benches/jitter.sp`` and gives each range the
cycle jitter estimated from .noise (note 28), which the model draws once
per decision, scaled by the square root of the two weighed periods. The
figures with the jitter are those of the CI run given in the README.

The figures below were printed by ``signoff sim signoff/willow_tick.toml
model --corner CORNER``, one run a corner, on the extracted osc_trim. The
CPU time is that of the whole command, measured with ``/usr/bin/time``.

=================================================  =============  =============  ==============
Figure                                             tt             slow_cold      fast_hot
=================================================  =============  =============  ==============
Calibrated sigma/mean, 32.768 kHz                  0.099%         0.110%         0.175%
Calibrated sigma/mean, 262.144 kHz                 0.118%         0.121%         0.109%
Mean calibrated error, 32.768 kHz                  +0.02%         -0.05%         +0.28%
Mean calibrated error, 262.144 kHz                 -0.27%         -0.17%         -0.03%
Final codes, 32.768 kHz                            110 to 132     99 to 122      123 to 147
Final codes, 262.144 kHz                           83 to 99       87 to 112      80 to 94
TRIM = 0 at 3 sigma above target, worse range      +40.3%         +44.5%         +35.7%
TRIM = 511 at 3 sigma against target, worse range  -54.0%         -55.7%         -50.7%
T(511) against the sum of single bits, slow, fast  -1.42, -2.83%  -1.48, -1.76%  -2.08, -3.18%
TDC null error, slow, fast                         0.139, 0.326%  0.234, 0.239%  -0.108, 0.067%
V0, slow, fast (mV)                                352.6, 352.5   256.1, 256.2   542.5, 533.4
C_base, C_unit (fF)                                296.2, 2.743   325.6, 2.996   266.9, 2.490
Sigma of period0_rel, slow, fast                   1.68, 1.38%    1.79, 2.18%    1.78, 1.14%
Sigma of current_rel, slow, fast                   1.94, 1.87%    2.33, 2.52%    1.88, 1.63%
Comparator offset, mean, sigma (mV)                +0.021, 0.026  -0.043, 0.032  +0.035, 0.032
Stepped against separate run, slow range, 511      -0.003%        -0.003%        -0.002%
CPU time of the command (s)                        473            433            474
=================================================  =============  =============  ==============

Both rows of the specification, 0.6% and the stretch of 0.3%, are met at
every corner. The wiring on TNODE at TRIM = 0 is 159.4 fF at every corner,
and the sigma of unit_capacitance_rel 0.83%, because the seed is the same
and the kit's MIM mismatch is relative. The model was also run once more on
each of the three parameter files with the unit mismatch, the comparator
offsets or the skew set to zero, and no sigma/mean moved by more than 0.01
points. The spread is therefore that of the final code's place within one
trim step, set by the part-to-part spread of the periods.

30 The planted fault of the error model
=======================================

The fault of the model's row was aimed first at the comparator's auto-zero,
the switch driven by the wrong phase so that the stored offset is not
cancelled. Three versions were run as patches on a copy of the comparator
schematic, through the ``model_comparator`` deck at tt (8 comparators with
mismatch, seed 1), and none moves model_sigma:

- The drain of MZN on VB1 in place of its storage node: every offset read
  0.0078 mV, the same as without the fault. The second stage's auto-zero
  stores what the first stage leaves, so the comparator as a whole is still
  nulled.
- MZN and MZP driven by zero_b: the offsets moved to -3.0 to -3.76 mV, a
  common shift with a spread of about 0.25 mV. Against V0 of 353 mV the
  shift moves every part's calibrated frequency alike and the spread is
  below 0.1% of the window, so sigma/mean hardly changes.
- All four auto-zero switches driven by zero_b: the comparator no longer
  decides (every offset at the -3.99 mV end of the bracket) and tdc_null
  stops with "flip point outside the +-4 mV bracket". That is a bench that
  fails to run, not a figure that the fault moves.

The auto-zero of two stages is therefore robust against a single wrong
phase, and the fault was moved to the oscillator, whose range switching
sets both the model's periods and the spread of the final codes.

The first version routed the gate of Msrp, the switch between source units
1 to 8 and the timing node's source line, to RNG in place of RNGB in
``layout/osc_trim.tcl``. Run once at tt before the bench drew the jitter, it
printed a sigma/mean of 2.057% with the fast range pinned at code 0 and
-65.7% from its target, against 0.118% without it, after the oscillator
deck's watchdog was raised from twice to eight times the expected time of
a code so that so slow a clock is measured rather than the run stopped.
In the CI run of commit b065ae6, with the jitter drawn, it failed to give a
figure at all, for two reasons:

- signoff names the nets of the extracted core after the schematic only
  when LVS matches them, and a planted fault in the drawn core is extracted
  without LVS. The core's inner nets then had names made of coordinates,
  and the jitter bench, which probes H, L, DIS and QB, stopped with "no
  such vector". Fix: ``layout/osc_trim.tcl`` labels every net of both
  metal3 channels that is neither a port nor labelled at the top edge with
  its name in the flattened schematic (``xcore_h`` and so on). The clean
  core extracts, matches and simulates as before (``signoff run
  signoff/osc_trim.toml`` gave the same array_span figures to every
  digit), and a faulted core keeps the names that the benches use.
- With the labels, the same fault stopped the model bench at its own check:
  the slow range at code 511 read 1.295% apart between the stepped run and
  a separate run, against 0.05%, because with the gate on RNG the eight
  units join the slow range. A version with the gate on its own source
  PSRCR left the slow range 0.051% apart, through the switch's leakage at
  zero gate voltage.

The third version, ``range_source_off``, routed the gate of Msrp to VDD in
place of RNGB. On the 32.768 kHz range RNGB is at VDD, so that range sees
the same circuit; on the 262.144 kHz range the switch never closes and one
source unit charges TNODE against nine sink units, so the fast clock runs
about five times slow. Its jitter bench then ended the settled transient
before two whole periods, because ``benches/jitter.sp`` expects typical
periods; the model bench now gives the jitter deck each range's expected
period at its trim word, summed from the periods that it measured at code 0
and each single bit. In the CI run of commit b8247e3 this fault gave a
sigma/mean of 1.943% at tt and 2.309% at slow_cold, but at fast_hot the
faulted fast range read 12.197 us at code 1 against 12.210 us at code 0,
and the parameter check refused periods that do not rise with the code. The
drains of the eight idle units float on PSRCR behind the open switch, and
the most likely cause is a slow drift of that node and of the switch's
leakage during the run; it was not traced. A fault that leaves one corner
without a figure does not turn the row into a miss, so this one was
dropped too.

The planted fault is now ``tests/faults/array_row_tap.patch``, in the drawn
trim array rather than the core: the switch and keeper of the lowest
32-unit row of bit 8 take their gates from TRIM7 in place of TRIM8. TRIM8
then switches 224 units and TRIM7 160, every single bit still lengthens the
period more than the bit below it, and no trim word gives between 127 and
160 units. Parts whose target lies in that gap calibrate to one end of it,
several percent from the target, while every block keeps working at every
corner.

One run of ``signoff sim signoff/willow_tick.toml model --corner CORNER``
at each corner, on a copy of commit b8247e3 with the patch applied and
``make layout`` rebuilt, printed the figures below against those of the
clean core in the CI run of the same commit.

=====================================  ===========  ===========  ===========
Figure                                 tt           slow_cold    fast_hot
=====================================  ===========  ===========  ===========
sigma/mean, 32.768 kHz, with fault     0.251%       0.212%       1.256%
sigma/mean, 32.768 kHz, clean          0.196%       0.214%       0.249%
final codes, 32.768 kHz, with fault    110 to 127   99 to 122    123 to 127
mean error, 32.768 kHz, with fault     +0.05%       -0.05%       +2.98%
CPU of the block simulations           543 s        506 s        588 s
=====================================  ===========  ===========  ===========

The 262.144 kHz range calibrates below 127 units at every corner and is not
moved. At fast_hot the slow range needs 123 to 147 units, so most parts end
at 127 and the row reads 1.256% against its 0.6%; the fault is caught
there, and the ``[[fault]]`` entry in ``signoff/willow_tick.toml`` names
model_sigma as the row that it must fail. At tt only the few parts above
127 units move, and at slow_cold none.

Two repetitions were found on reading the change again and are left as
they stand. The bench ``agreement`` simulates the model's blocks at tt
again (557 s of CPU in the CI run of commit 6c2271b) although the bench
``model`` simulates the same decks at tt in the same run, because each
bench must stand alone in its own run folder. ``superposed_period`` in
``scripts/model_bench.py`` sums the single-bit steps as
``derive_oscillator`` in ``model/willow.py`` does; it serves only to size
the jitter deck's transient, before ``params.json`` exists. The model
decks run at the 200 ns maximum step of note 19; no run at a smaller
step was made for them, so their step independence rests on note 19 and
on the stepped-against-separate check of note 29.

31 Frequency spread at the power-on trim word
=============================================

``make uncalibrated`` runs the model bench at tt, slow_cold and fast_hot and
then ``scripts/uncalibrated.py``, which reads TRIM_PRESET from
``rtl/cal_logic.sv`` and gives the frequency of 200 model parts at that
word. The figures below come from ``scripts/uncalibrated.py`` alone, run on
the three ``params.json`` files that the bench ``model`` wrote in the CI run
of commit b8247e3, which are the files that the target would write; the
target itself was not run. The model draws the mismatch of the oscillator
with its reference; the periods are those of the extracted osc_trim.

=========  =====  ===========  ==========  =======  ===========  ===========
Corner     Range  Mean         Mean error  Sigma    Lowest       Highest
=========  =====  ===========  ==========  =======  ===========  ===========
tt         slow   55.348 kHz   +68.91%     1.72%    +61.40%      +77.00%
tt         fast   384.021 kHz  +46.49%     1.40%    +40.35%      +51.50%
slow_cold  slow   53.913 kHz   +64.53%     1.85%    +56.71%      +73.00%
slow_cold  fast   405.567 kHz  +54.71%     2.21%    +44.68%      +63.21%
fast_hot   slow   56.423 kHz   +72.19%     1.79%    +64.23%      +80.79%
fast_hot   fast   368.333 kHz  +40.51%     1.15%    +35.63%      +44.44%
=========  =====  ===========  ==========  =======  ===========  ===========

TRIM_PRESET is 0 in the present logic, the fastest word, so an
uncalibrated part runs 36% to 81% fast. The spread about the mean, 1.15% to
2.21%, is what a preset near the target would leave, together with the
corner's shift of the mean. This is a miss of what a datasheet reader
expects of a sleep clock before its first calibration; the preset belongs
with the calibration logic, and the figures are to be taken again once it
is set.

32 The comparator's latch gave up fast decisions during the strobe
===================================================================

A run of calibrate_slow at fast_hot with eight fixed-seed mismatch samples
(``signoff sim signoff/willow_tick.toml calibrate_slow --corner fast_hot
--samples 8`` on the circuits of commit 958f7be) ended three parts at
TRIM = 41, 56 and 56, 37% to 39% fast. Their searches read trials as slow
that were fast.

The latch is a PMOS pair (MLR, MLS) on its own tail, with the cross-coupled
pairs MXR/MXS and MYR/MYS above it, so the winning decide node is pulled up
only through its own input device. During the compare phase the second
stage's output sig2_out sits near VSS for a fast decision, and the off
feedback switch MZS2 leaks sig2_gate down towards it. When CMP falls with
the strobe, out1 returns to its auto-zero level and sig2_gate ends below its
own, so sig2_out rails high a few microseconds into the strobe and cuts off
MLS. latch_s and decide_s were then held by nothing, against about 0.6 nA
of off-state leakage of MYS and MRS at fast_hot, and the latch flipped to
decide_r before CLK sampled DEC at the end of the strobe. A slow decision is held through MLR,
whose gate ref2_out never sees the input, so it was never at risk.

``benches/decision_hold.sp`` now shows the fault on the converter and the
IP's own bias: six decisions with residues of both signs (about 5, 33 and
103 mV at fast_hot) and a 37 us strobe, half the longest period at
TRIM = 511 over the corners. On the unchanged comparator it read the
decisions at -101 and -32 mV as slow at fast_hot.

The mend is a keeper on each latch node: a 0.15u/4u PMOS from latch_tail to
latch_s (latch_r), whose gate is a minimum inverter of decide_s (decide_r).
It stays off while the latch regenerates and turns on only once its own
side has won, so the winner's latch node, and through MXS its decide node,
stays up whatever the input does afterwards. At fast_hot it gives about
1.7 uA against 0.3 nA of leakage on the node. Three earlier versions were
simulated with decision_hold and rejected, because they took part in the
regeneration:

- A 0.15u/1u keeper from latch_tail straight to each decide node, gated by
  the other decide node. It held at fast_hot, but at slow_cold it read every
  slow decision after a fast one as fast: both keepers (3.6 uA each at ss,
  against 13 uA in the input device) pulled both decide nodes up before the
  input stage had acted, and the hold latch's previous state settled the
  race. With 0.15u/8u the nominal corners passed, but one of eight fast_hot
  samples read a -4.7 mV residue wrongly, because the keeper's gate coupled
  the rise of latch_tail into both decide nodes.
- The keeper on the latch nodes, still gated by the other decide node:
  0.15u/4u failed five of eight fast_hot samples by the same coupling,
  0.15u/0.13u four of eight (a strong keeper against an input device whose
  gate the strobe kicks up by 0.5 V), 0.15u/2u one, and only 0.15u/0.5u and
  0.15u/1u passed.

With the gate taken from the keeper's own side, 0.15u/0.5u and 0.15u/4u
both passed eight fast_hot samples, so the keeper's size no longer enters
the decision. decision_hold with the mended comparator gave no wrong
decision at tt, slow_cold and fast_hot, nor in eight fixed-seed mismatch
samples at fast_hot and eight at slow_cold (``signoff sim
signoff/willow_tick.toml decision_hold --samples 8``, one run each while
designing).

With the mend, the same eight-sample run of calibrate_slow at fast_hot ended
every part between -0.02% and +1.29% (TRIM = 127 to 151, 59 to 61 periods;
8,884 s of CPU for nine runs on a loaded machine). tdc_null's null errors
and residual offset and comparator_loop's phase margin at tt, slow_cold and
fast_hot did not move in the printed digits (null error 0.139%, 0.234% and
-0.108% on the slow range, offset +-0.008 mV, phase margin 91.1, 91.0 and
92.5 degrees).

33 Switch leakage widened the array's carry steps at fast_hot
=============================================================

On the 32.768 kHz range at fast_hot, ``benches/array_carries.sp`` on the
extracted osc_trim of commit a91a6da stepped by 5.15, 5.59 and 5.73 mean
steps at the carries into bits 6, 7 and 8, period gaps of 2.05%, 1.77% and
1.29%. A target inside the first gap calibrates more than 2% fast. At tt
the same carries step by about 2 mean steps.

An idle segment's bottom plate follows TNODE through its keeper, so the off
switch, an sg13_lv_nmos of 0.15u/0.13u, holds about TNODE's voltage across
it. At ff and 70 C one such device leaks 0.19 nA at 0.5 V (operating point
of one device), drawn from TNODE. The load comes with every segment and
does not scale with the bit, and bits 0 to 6 have twelve segments against
the four of bit 7. On the schematic of osc_trim at fast_hot, replacing only
the switches by sg13_hv_nmos of 0.15u/0.45u took the steps from 5.35, 5.87
and 6.18 to 1.96, 1.95 and 1.91 mean steps, and the largest gap from 2.22%
to 0.83% (``signoff sim signoff/osc_trim.toml array_carries --schematic``,
one run each). A longer thin-oxide switch is no cure: at l = 1u the same
operating point gave 3.1 nA, because the halo implants raise the threshold
of the short device.

Every segment switch is now an sg13_hv_nmos of 0.15u/0.45u, in the
schematic (``scripts/cap_array.py``) and in the layout. Off at fast_hot it
leaks under 1 fA, and on at ss, 0 C with 1.08 V on its gate it is about
50 kohm, ample for a static switch. Magic's generator draws the thick-oxide
marker 0.75 um either side of the device's centre, and TGO.b keeps it
0.27 um from the VSS tie, so the switch moved from 1.58 to 2.0 um from the
strip's edge inside the same cell frame. The block's area is unchanged.

``signoff run signoff/osc_trim.toml`` on the changed block (DRC 0, LVS
match, planted fault caught) gave array_span 3.853, 3.922 and 3.808 at tt,
slow_cold and fast_hot, and the carry steps below (mean steps, period gap).

==================  ==============  ==============  ==============
Corner              63 to 64        127 to 128      255 to 256
==================  ==============  ==============  ==============
tt                  1.61, 0.66%     1.62, 0.52%     1.06, 0.24%
slow_cold           1.57, 0.66%     1.73, 0.57%     1.33, 0.31%
fast_hot            1.69, 0.69%     1.68, 0.54%     1.40, 0.32%
fast_hot, sample 1  1.69, 0.69%     1.68, 0.54%     1.53, 0.35%
fast_hot, sample 2  1.63, 0.66%     1.66, 0.53%     1.37, 0.31%
fast_hot, sample 3  1.77, 0.71%     1.64, 0.52%     1.44, 0.33%
==================  ==============  ==============  ==============
