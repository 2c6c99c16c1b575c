=============================
willow-tick design review
=============================

1 Scope
=======

The plan was reviewed by reading and calculation before the first circuit was
drawn, and again later from a second reading of the plan and the
specification. Each finding below names the failing case, its severity, the
fix or the reason for none, and the test or run that covers it. A run named
here is a bench of ``signoff/willow_tick.toml`` unless it is marked as a test
of ``make test``.

2 Findings
==========

The table below lists every finding with its present state.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With TWIN read through a synchroniser, each decision misses the next
       TWIN edge and the calibration takes 100 to 123 CLK periods at tt.
     - high
     - The window gate starts and ends the charge on TWIN edges of either
       polarity; the flip starts on the first CLK rising edge after the
       window; auto-zero overlaps the charge; strobe on the falling edge.
     - ``cal_periods`` of calibrate_slow and calibrate_fast at every corner;
       the Icarus logic testbench sweeps CAL_REQ and TWIN phases on both
       ranges (54 to 63 periods).
   * - R2
     - The logic arms just after a TWIN edge, takes the remaining half phase
       as its window and clears a bit that should stay set.
     - high
     - The gate owns the window. The logic proceeds on the gate's own flag
       and never reads a synchronised TWIN.
     - The logic testbench checks that every charge spans exactly one TWIN
       half; calibrate_slow and calibrate_fast.
   * - R3
     - A Schmitt trigger starved at the oscillator current moves its trip
       points by n kT/q ln 8 when the current rises eight times.
     - high
     - The trip points come from two threshold comparators whose load
       current is the same on both ranges, so they do not move. Only the
       charge and discharge sources switch. The comparator delay does not
       scale, so the fast range takes nine units instead of eight
       (design note 3).
     - osc_period prints ``range_ratio_0_pct`` and ``range_ratio_511_pct``
       at every corner; calibrate_fast.
   * - R4
     - A span of 2.0 times C_base leaves no room for the parasitics of the
       timing node, and the slow range ends 2.2% fast at ff, 70 C, 1.08 V.
     - medium
     - The drawn array adds about 2.0 pF to the timing node against the
       0.30 pF of C_base (14 um square), and every parasitic of the timing
       node comes from the extracted core (design notes 17 and 21).
     - osc_period prints ``trim_span`` and the untrimmed frequency at every
       corner.
   * - R5
     - V0 follows R and C while Vbias1 follows the supply, so plate B starts
       below VSS at ff, bcs, 70 C, 1.08 V.
     - medium
     - VB1 and VB2 come from a PTAT copy through an rppd string, so
       V0/VB1 depends on R and C alone.
     - tdc_null prints ``b_min_mv`` and ``a_max_mv`` at every corner.
   * - R6
     - Auto-zero on VB2 stores the offset 0.35 V away from the decision
       level.
     - medium
     - Auto-zero during the charge with both inputs on VB1; plate B reaches
       the comparator only in the compare phase.
     - tdc_null (``offset_mv``, ``null_error_pct``); comparator_loop
       (``phase_margin_deg``).
   * - R7
     - A RANGE change during a search restores DONE high for the other range.
     - medium
     - A RANGE change during a calibration restarts it on the new range; a
       RANGE change after DONE clears DONE and keeps TRIM.
     - Logic testbench cases "RANGE change during a calibration restarts it"
       and "RANGE change after DONE clears DONE and keeps TRIM".
   * - R8
     - A 10 us CAL_REQ pulse is sampled by a 30.5 us clock and lost.
     - low
     - The CAL_REQ edge is captured by a flop clocked by CAL_REQ itself.
     - Logic testbench: 20 ns requests in both CLK halves.
   * - R9
     - The trim range covers process, supply and temperature but not
       mismatch of the reference, mirrors and comparators, so a slow part
       at the slowest corner could sit at TRIM = 0 and miss.
     - medium
     - ``make trim-range`` runs the ends of the trim range with 30
       mismatch samples at slow_cold, fast_hot and four crossings on the
       extracted core. After the array change of design note 21 and C_base
       at 14 um, both ranges meet the rule at every corner, the fast range
       at TRIM = 0 by 0.6% at cross_ff_slow_rc (design note 20). The
       model draws both ends with the mismatch of the reference, mirrors
       and thresholds from its own runs at every corner (design note 29).
     - ``make trim-range`` (outside CI); osc_period at every corner; the
       model bench at every corner (``trim_range_met``).
   * - R10
     - A window-length check that counts CLK edges discards a valid window
       of a slow part again and again, so DONE never rises.
     - medium
     - The window-length check is not built. When it is, a window is
       discarded only if it holds no CLK edge of either polarity, and the
       calibration aborts after a fixed number of discarded windows.
     - signoff/pending (window_length_check).
   * - R11
     - DONE returns high after a recalibration that timed out, and reads
       high right after a request.
     - medium
     - DONE is cleared asynchronously when the request edge is captured; a
       timeout restores TRIM and leaves DONE low.
     - Logic testbench: "DONE reads low 1 ns after a request" and both
       timeout cases.
   * - R12
     - CAL_REQ and a RANGE change within one CLK period: the request starts
       a calibration that the RANGE change aborts, so DONE never rises.
     - medium
     - A RANGE change during a calibration restarts it on the new range
       instead of aborting.
     - Logic testbench: "RANGE change during a calibration restarts it".
       The case of both changes on the same CLK edge has no case of its own
       yet (signoff/pending, range_same_edge).
   * - R13
     - No configuration checks the drawn core, so a missing via in the
       array passes every schematic row.
     - medium
     - The drawn core gets a configuration of kind analog, and both
       calibration benches take the netlist extracted in the same run.
     - ``signoff/osc_trim.toml``: DRC, LVS and array_span on the extracted
       netlist at every corner, with the planted fault array_open_via (a
       missing Via3 on the TRIM8 line of the array's switch strip).
       ``signoff/willow_tick.toml``
       lists osc_trim with its layout, so every bench runs on its extracted
       netlist.
   * - R14
     - A latch flip tried with a large step drives PSP103 to NaN and
       ngspice-45 never recovers, so calibrate_slow at fast_hot and
       osc_period at slow_cold and fast_hot gave no figure. With the default
       chgtol the period depended on the maximum step by up to 13%.
     - high
     - A guard on the kit's PSP103 clamps the bias the model sees and
       restarts a rejected step from the last accepted solution; chgtol
       1e-15 C and a 1 us maximum step (design note 14). The guard is a
       simulator workaround built from ``simulator/psp_guard.c``.
     - ``tests/test_guard.py`` (guarded against unguarded period, period at
       1 us against 200 ns, the unguarded stop, a guard loaded too early);
       every bench at every corner in CI; calibrate_fast at tt with 1 us and
       200 ns (design note 14).
   * - R15
     - 46% of a calibration's simulated time lay before CAL_REQ, and the
       startup bench ran for 800 us and 350 us whatever the start.
     - medium
     - The calibrate benches ramp the supply in 2 us, raise EN at 5 us and
       request at 130 us. The startup bench stops each range at its twelfth
       CLK edge.
     - CPU per bench in the README. The budget of 5 CPU minutes a
       calibration is still missed (signoff/pending, cpu_time).
   * - R16
     - sense_bias stayed on after DONE and drew about five unit currents.
     - medium
     - sense_bias is switched by SEN. Its two copies off VPG are cut at
       the source and between source and cascode, so their steps on VPG
       cancel (design note 15).
     - divider prints the sense_bias current with SEN low and the VPG step
       at both SEN edges at every corner; ``power_uw`` of both calibrate
       benches.
   * - R17
     - comparator_loop closed the auto-zero loops through fixed resistors in
       place of the switches, whose on-resistance spans 7 k to 260 k.
     - medium
     - The loops close through the comparator's own switches with AZ high.
       Each loop is measured by shunt current injection at the amplifier
       output and at the gate it feeds, combined as a double injection at
       the cut between them. VB1 carries the divider tap's 0.5 pF and its
       route, and each loop node a wire-load estimate of 2 fF; the margins
       stayed at 91.0, 91.0 and 93.1 deg.
     - comparator_loop (``phase_margin_deg``) at every corner.
   * - R18
     - The schematics of ptat_ref, bias_divider, tdc and comparator were
       typed out by scripts, and every edit had to go through a script.
     - low
     - The scripts are removed, and the committed schematics are the
       sources.
     - No run; the netlists are built from the schematics in CI.
   * - R19
     - The schematic assumed 1 fF of wire on each comparator and latch net
       of the core. The first drawing put 16 to 49 fF there, TNODE then
       overshot the trip points, the fast range's untrimmed period rose
       above its target, and CLK toggled at both latch edges at slow_cold.
     - high
     - The comparators, latch, drivers and current switches are drawn as one
       cluster, and C_base is reduced from 18.5 to 15 um square to absorb
       the timing node's remaining wiring (design note 17); it is 14 um
       since design note 20's third attempt.
     - array_span on the extracted osc_trim at every corner; both calibrate
       benches and osc_period on the extracted core.
   * - R20
     - The drawn array stepped by 14 to 18 LSB at its major carries,
       because each small bit's bottom-plate route carried 10 to 30 fF of
       coupling that did not scale with the bit. A target inside such a gap
       cannot be reached, and two of five mismatch samples on the fast range
       ended more than 3% off.
     - high
     - Each row and each island of the array has its own switch and keeper
       beside it, so only the static TRIM lines travel, and TNODE shields
       separate every two bottom plates (design note 21). The largest carry
       step is 1.9 mean steps at tt. Shields alone, with the switches in the
       core, had left the steps unchanged (design note 18).
     - function_mismatch_fast and function_mismatch_slow (five samples each
       at tt on the extracted core); ``make array-steps``, outside CI, for
       the carry steps.
   * - R21
     - osc_core held the gates of its range units at VDD and VSS while RNG
       was low and joined them to VPG and VNG when it rose. With the
       oscillator running at tt on the extracted core, a rising RANGE edge
       lifted VPG by 182 mV and pulled VNG from 183 to 21 mV, so every unit
       source and sink nearly stopped and the first fast period was 3.4
       times the settled one.
     - medium
     - The range units keep their gates on VPG and VNG and are cut at
       their drains by one switch a polarity, drawn beside the columns
       (design note 22). The steps are now 20 mV or less on VPG and 36 mV
       or less on VNG, and the first period after an edge is within 3.5%
       of the settled one.
     - range_step at every corner (CI prints it); ``make range-edge``,
       outside CI, for a whole calibration requested on a rising RANGE
       edge with the oscillator running, at slow_cold.
   * - R22
     - tdc_null and comparator_loop took VPG and VPC from behavioural
       current sources and VB1 and VB2 from behavioural sources behind
       resistors with 10 pF of decoupling, where the IP's divider has
       1.57 Mohm and 0.5 pF taps. The fast range's null error at tt read
       0.21% against 0.33% on the IP's own bias.
     - low
     - Both benches run ptat_ref, sense_bias and bias_divider as
       transistors, wired as in the top level, and start their sequences
       only after VPGS and VB1 have held still for 10 us (design note 23).
       The null error stays within the 0.5% that the error budget gives
       the converter's own terms at every corner, so the converter is
       unchanged.
     - tdc_null and comparator_loop at every corner (CI prints them);
       ``make crossings`` outside CI.
   * - R23
     - osc_period, array_span, trim_range and array_steps read CLK edges 2
       to 5 from t = 0 with EN at 1 us, while the reference still settled.
       The fast range's untrimmed period at tt read 7.0% long and its
       ratio to the slow range +27% where it is +15%, and osc_period had
       no mark for a failed measure.
     - medium
     - One include, benches/measure_period.inc, measures whole periods
       from 80 us to the end of the run, checks that the first of them
       agrees with their mean to 0.1%, and stops the run on any missing
       edge (design note 24). The scripts that read the trim range and
       the carry steps refuse a log with a failed measure, and array_span
       prints a ratio of 0 for a stopped clock, which fails its row
       (design note 26).
     - osc_period and tdc_null at every corner, array_span on the
       extracted osc_trim; ``make trim-range`` and ``make crossings``
       outside CI; test_period, test_trim_range and test_array_steps
       (``make test``).
   * - R24
     - osc_core, comparator and tdc joined every pin by label, so no
       signal path could be followed on screen.
     - low
     - Their signal paths are drawn with wires; labels remain for the
       supplies, the bias lines and the control lines that cross the sheet.
       The netlists of osc_core and tdc are unchanged line for line.
     - LVS of osc_trim against the schematic (``signoff run
       signoff/osc_trim.toml``).
   * - R25
     - Drawing the comparator's wires showed that the latch's strobe switch
       MLT and the latch pair MLR and MLS sat on the net of the first
       stage's tail. Each strobe pulled that tail to VDD and cut off the
       input pair while the latch decided, so the first stage's output
       kicked the second stage during the decision. The residual offset at
       fast_hot read 0.34 mV.
     - medium
     - The latch has its own tail node, latch_tail (design note 25). The
       residual offset at fast_hot is now 0.008 mV, one step of the
       bench's bisection.
     - tdc_null at every corner (offset_mv).
   * - R26
     - A fault planted in the drawn core is extracted without LVS, so the
       core's inner nets had names made of coordinates and the jitter bench
       of the error model lost H, L, DIS and QB; a fast range several times
       slow also outran the jitter bench's settled transient.
     - medium
     - The inner nets of the core's channels carry labels with their
       flattened schematic names, and the model bench gives the jitter deck
       each range's expected period from the periods that it measured
       (design note 30).
     - The array_row_tap fault of ``signoff run
       signoff/willow_tick.toml``, whose netlist is extracted without LVS;
       test_model_bench (``make test``).
   * - R27
     - At fast_hot the latch lost fast decisions during long strobes; three
       of eight mismatch parts calibrated 37% to 39% fast.
     - high
     - Keeper on each latch node, gated by its own side (design note 32).
     - decision_hold; function_mismatch_slow_hot.
   * - R28
     - At fast_hot each idle array segment's switch leaked 0.19 nA from
       TNODE, so the carries stepped 5 to 6 mean steps, gaps up to 2.05%.
     - high
     - Thick-oxide switches (design note 33).
     - array_carries; function_mismatch_slow_hot.
   * - R29
     - The README left out the pin rules that the design relies on, and its
       start-up and power rows did not state their conditions.
     - low
     - A pin table with the rules; conditions beside both rows.
     - Documents only.
