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
       model's mismatch terms at every corner are still to come
       (signoff/pending, trim_range_mismatch).
     - ``make trim-range`` (outside CI); osc_period at every corner; the
       model (not built yet).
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
