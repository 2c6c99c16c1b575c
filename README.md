# willow-tick

willow-tick is an always-on relaxation oscillator for IHP SG13G2, the sleep
timebase of a link chip. It runs at 32.768 kHz, or at 262.144 kHz with RANGE
high, and trims its own timing capacitance against the link's reference window
whenever the link is up. A dual-slope switched-capacitor time-to-digital
converter weighs two oscillator periods against the window, and a 9-bit
successive-approximation search sets the trim word one bit per decision. The
sensing path is powered down once DONE is high, so only the reference, the
oscillator and the static logic draw current.

```
  EN ──────┬──────────────────────┐                    RANGE
           v                      v                      │
   ┌──────────────┐  VPG/VPC ┌──────────────┐  CLK       │
   │ ptat_ref     ├─────────>│ osc_core     ├──────┬────> CLK
   │ rppd R1,     │          │ comparators, │<─────┼───── RANGE
   │ cascode,     │          │ latch, C_base│      │
   │ start-up     │          └──────┬───────┘      │
   └──┬───────────┘           TNODE │              │
      │ VPG/VPC             ┌───────┴────┐         │
      v                     │ cap_array  │<──┐     │
   ┌──────────────┐         │ 511 units  │   │ TRIM[8:0]
   │ bias_divider │ VB1/VB2 └────────────┘   │     v
   │ rppd string  ├──>┌──────────────────┐  ┌┴────────────┐──> TRIM[8:0]
   └──────────────┘    │ tdc + comparator │─>│ cal_logic   │──> DONE
                       │ dual slope       │<─│ SAR (SV)    │<── CAL_REQ
                       └──────────────────┘  └─────────────┘<── TWIN
```

The IP has one supply domain, and every input is a CMOS level on VDD. The
table below gives each pin and the rules that the design relies on.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | input | high runs the IP; low stops it and resets the logic (TRIM to TRIM_PRESET, DONE low). Must be low while VDD ramps, because the logic has no other reset |
| RANGE | input | low for 32.768 kHz, high for 262.144 kHz |
| CAL_REQ | input | a rising edge starts one calibration |
| TWIN | input | square wave whose high and low phases each last exactly T_int, two target periods. It must run for the whole calibration, because each of the nine decisions takes a window of its own |
| CLK | output | oscillator clock. While DONE is low during a calibration it runs at each trial word, so it holds its calibrated frequency only while DONE is high |
| TRIM[8:0] | output | trim word, 0 is the fastest |
| DONE | output | high once a calibration has finished on the present RANGE |

Two ways of driving the pins are known to fail. With EN held high while
VDD ramps (EN tied to VDD), the logic's flops can start in a state that
stays busy: CAL_REQ is ignored, DONE never rises and the sensing path stays
on. This was seen in one of 200 drawn power-up states of cal_logic with EN
high from power-up, with busy high, armed, reset_phase, flip and compare
low and RANGE unchanged. A single window pulse per request in place of the
square wave ends each calibration in the timeout, with the old trim word.

## Results

osc_trim, the oscillator core with its trim array, is drawn, and every bench
simulates it from the netlist that Magic extracts from its layout, with the
wiring capacitance and no wire resistance. The other blocks are schematic
netlists with junction areas, joined by the wire-load estimates of
`spice/wireload.spice` for the routes that no layout holds yet. Every figure
in the first two tables was printed by one run of `.ci/run` on a clean clone
of commit 6c2271b (47 minutes and 248 CPU minutes on 8 cores, SIGNOFF PASS
for osc_trim, SIGNOFF OPEN for willow_tick with every planted fault caught):
`signoff run` whole for the rows, and
`signoff sim` for the block benches. The column "Run" names the bench of
`signoff/willow_tick.toml` inside that run. The benches run at tt (1.2 V,
27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C), with the
simulator set-up of design notes 14 and 19. Every row of the circuit is met
at every corner, and so are the rows of the error model; the rows of the
logic flow are not built yet (signoff/pending).

The table below gives the rows of the specification.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Calibrated error, 32.768 kHz | within 2% | +0.02% | +0.08% | +0.47% | calibrate_slow |
| Calibrated error, 262.144 kHz | within 3% | -0.53% | -0.35% | -0.20% | calibrate_fast |
| Trim word after calibration, 32.768 kHz | | 120 | 108 | 135 | calibrate_slow |
| Trim word after calibration, 262.144 kHz | | 92 | 101 | 88 | calibrate_fast |
| Periods, request to DONE, 32.768 kHz | at most 96 | 61 | 59 | 59 | calibrate_slow |
| Periods, request to DONE, 262.144 kHz | at most 96 | 60 | 61 | 57 | calibrate_fast |
| Supply power after DONE, 32.768 kHz | at most 0.6 uW at tt | 0.36 uW | 0.22 uW | 0.78 uW | calibrate_slow |
| Supply power after DONE, 262.144 kHz | at most 1.6 uW at tt | 0.74 uW | 0.42 uW | 1.52 uW | calibrate_fast |
| Start-up after the supply ramp, 32.768 kHz | at most 1000 us | 33.5 us | 39.4 us | 31.4 us | startup |
| Start-up after the supply ramp, 262.144 kHz | at most 1000 us | 25.4 us | 30.0 us | 23.8 us | startup |
| Reference settling | at most 300 us | 54.5 us | 61.1 us | 50.4 us | ref_startup |
| Comparator phase margin | at least 60 deg | 91.1 deg | 91.0 deg | 92.5 deg | comparator_loop |
| Mismatch, 5 samples at tt, 32.768 kHz | within 2% | -0.13% to +0.09% | | | calibrate_slow |
| Mismatch, 5 samples at tt, 262.144 kHz | within 3% | -0.58% to -0.44% | | | calibrate_fast |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 | | | logic_bench (Icarus) |
| Calibrated sigma/mean, 200 model parts, worse range | at most 0.6% (0.3% stretch) | 0.196% | 0.214% | 0.249% | model |
| Model against transistors, 32.768 kHz | within 0.5% | -0.14% | | | agreement |
| Model against transistors, 262.144 kHz | within 0.5% | +0.25% | | | agreement |
| Logic flow | | not built | | | |

The start-up rows are counted from the end of a 100 us supply ramp, with EN
raised 10 us after it. The supply power after DONE holds the analog blocks
and the kit buffers around the logic, with CLK loaded by one sg13g2_buf_1
and 20 fF. The calibration logic's own cells are not in it, because they
run as a code model and are not synthesised yet.

The block benches below have no limits of their own and measure what the
budgets assume. The fast/slow period ratio misses the plan's +5% and -2%
with the present comparator core, and more so on the extracted core, whose
comparator delay does not scale with the range. Each range is therefore
calibrated against its own trim span (design note 3); the Schmitt trigger
meant to close it is not in the core yet (design note 16).

| Figure | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| Untrimmed frequency, slow range | 54.9 kHz | 53.4 kHz | 57.1 kHz | osc_period |
| Untrimmed frequency, fast range | 381.3 kHz | 402.5 kHz | 366.2 kHz | osc_period |
| Period ratio T(511)/T(0), slow range | 3.84 | 3.90 | 3.71 | osc_period |
| Fast/slow period ratio against 1/8, code 0 and 511 | +15.3%, +3.9% | +6.1%, +0.4% | +24.7%, +7.7% | osc_period |
| TDC null error, slow and fast range | 0.14%, 0.33% | 0.23%, 0.24% | -0.11%, 0.07% | tdc_null |
| V0, lowest B, highest A, slow range | 353, 149, 541 mV | 256, 130, 477 mV | 542, 105, 745 mV | tdc_null |
| VB1 lift during the flip, slow and fast range | 15, 118 mV | 13, 104 mV | 19, 146 mV | tdc_null |
| Comparator residual offset | -0.008 mV | -0.008 mV | +0.008 mV | tdc_null |
| VB1, VB2/VB1 | 513 mV, 0.30 | 449 mV, 0.30 | 635 mV, 0.30 | divider |
| VB1 settling after SEN rises | 10.6 us | 14.6 us | 10.5 us | divider |
| sense_bias current, SEN high and low | 191, 0.14 nA | 139, 0.05 nA | 265, 1.67 nA | divider |
| VPG and VNG step, RANGE rising | -20, +24 mV | -14, +25 mV | -16, +19 mV | range_step |
| VPG and VNG step, RANGE falling | +10, -11 mV | +9, -36 mV | +10, -12 mV | range_step |
| First and second fast period after RANGE rises, against settled | -3.5%, -0.9% | -2.3%, -0.7% | -2.2%, -0.4% | range_step |
| First and second slow period after RANGE falls, against settled | 0.00%, 0.00% | +2.5%, +0.01% | -0.01%, 0.00% | range_step |

range_step runs ptat_ref with the extracted osc_trim at code 255, with the
bias settled, and raises and lowers RANGE with the oscillator running
(design note 22). Before the range units kept their gates on VPG and VNG,
the same edge at tt lifted VPG by 182 mV and the first fast period was 3.4
times the settled one. A whole calibration requested in the same CLK period
as RANGE rises, with the oscillator already running on the slow range, was
run once outside CI at slow_cold (`make range-edge`): it ended at TRIM = 101
with -0.35% error after 59 periods and 0.42 uW, in 508 s of CPU.

### Error model

The error model in `model/` calibrates 200 fixed-seed parts with the 9-bit
search of the logic. Its parameters come from block simulations that the
bench `model` makes at the corner (`scripts/model_bench.py`, design note
29): the oscillator's periods at codes 0, each single bit and 511 on both
ranges, the TDC's null error and V0, the MIM capacitances and the wiring on
TNODE, mismatch lists of the oscillator with its reference, the array unit
and the comparator after auto-zero, and each range's cycle jitter, the
estimate from .noise of `benches/jitter.sp` (design note 28). Every figure
below was printed by the bench `model` in the CI run of commit 6c2271b
given above, on the extracted osc_trim and the schematics of the other
blocks; the parameters are simulated, the sigma/mean and the 3-sigma ends
come from the model. The block simulations took 521 to 596 s of CPU a
corner in that run, within the 10 minutes that the bench aims at, but 551
to 629 s in the CI run of commit b8247e3 with the same figures, so the aim
is not met with a margin (signoff/pending, cpu_time).

| Figure | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Calibrated sigma/mean, 32.768 kHz | at most 0.6% (0.3% stretch) | 0.196% | 0.214% | 0.249% | model |
| Calibrated sigma/mean, 262.144 kHz | at most 0.6% (0.3% stretch) | 0.193% | 0.195% | 0.183% | model |
| Mean calibrated error, 32.768 kHz |  | +0.02% | -0.04% | +0.30% | model |
| Mean calibrated error, 262.144 kHz |  | -0.30% | -0.20% | -0.04% | model |
| Final codes, 32.768 kHz |  | 109 to 132 | 99 to 122 | 123 to 147 | model |
| Final codes, 262.144 kHz |  | 82 to 100 | 87 to 111 | 80 to 95 | model |
| TRIM = 0 at 3 sigma against target, slow, fast | at least +5% | +60.2%, +40.3% | +55.4%, +44.5% | +62.9%, +35.7% | model |
| TRIM = 511 at 3 sigma against target, slow, fast | below target | -54.0%, -55.8% | -55.7%, -55.8% | -50.7%, -54.5% | model |
| Cycle jitter, slow, fast (estimate from .noise) |  | 73.0, 9.85 ns | 87.4, 10.96 ns | 62.0, 8.52 ns | model |
| TDC null error, slow, fast |  | 0.139, 0.326% | 0.234, 0.239% | -0.108, 0.067% | model |
| Sigma of period0_rel, slow, fast |  | 1.68, 1.38% | 1.79, 2.18% | 1.78, 1.14% | model |
| Sigma of current_rel, slow, fast |  | 1.94, 1.87% | 2.33, 2.52% | 1.88, 1.63% | model |
| Comparator offset after auto-zero, mean, sigma |  | +0.021, 0.026 mV | -0.043, 0.032 mV | +0.035, 0.032 mV | model |
| CPU of the block simulations | under 10 minutes | 553 s | 521 s | 596 s | model |

The bench `agreement` calibrates the nominal part in the model and the whole
circuit on transistors in the same run at tt, side by side, one ngspice
process each (`scripts/agreement.py`):

| Figure | Limit | 32.768 kHz | 262.144 kHz |
|---|---|---|---|
| Model against transistors | within 0.5% | -0.14% | +0.25% |
| Trim word, model and transistors | | 119, 120 | 90, 92 |
| Calibrated frequency, model and transistors | | 32.728, 32.775 kHz | 261.400, 260.753 kHz |

The planted fault `array_row_tap` (design note 30) turns model_sigma into
a miss: run once at each corner on a copy of commit b8247e3 with its patch,
the 32.768 kHz range's sigma/mean read 1.256% at fast_hot, where most parts
end at 127 units below a gap that no trim word reaches, and 0.251% and
0.212% at tt and slow_cold.

The drift with the trim word frozen and the cycle jitter below come from the
extracted osc_trim with the schematic of ptat_ref, outside CI: `make drift
SIM_CORES=2` on commit bb36019 (316 s of CPU, design note 27) and `make
jitter` on the same commit (52 s of CPU, design note 28). The trim words
were frozen at 125 and 89, the words of the CI run of commit eed56bc at tt.
The jitter is an estimate from small-signal .noise at frozen operating
points, not a transient-noise simulation; it is above the 0.05% that the
error budget gives the oscillator's jitter over the two weighed periods
(signoff/pending, jitter_budget), and the model draws it in every decision.
The frequency falls as the temperature rises, because the swing between the
trip levels grows faster than the PTAT current (design note 27).

| Figure | 32.768 kHz | 262.144 kHz | Run |
|---|---|---|---|
| Worst deviation, 0 to 70 C, 1.2 V | -5.15% | -4.73% | drift |
| Worst deviation, 1.08 to 1.32 V, 27 C | -0.56% | -5.22% | drift |
| Temperature coefficient | -1180 ppm/C | -961 ppm/C | drift |
| Cycle jitter at tt, estimate from .noise | 73.0 ns (2350 ppm) | 9.85 ns (2593 ppm) | jitter |

At the power-on trim word, TRIM_PRESET = 0, the 200 model parts of each
corner run 56.7% to 80.8% fast on the 32.768 kHz range and 35.6% to 63.2%
fast on the 262.144 kHz range over tt, slow_cold and fast_hot, with a
sigma of 1.15% to 2.21% about each corner's mean (`scripts/uncalibrated.py`
on the parameter files of the CI run of commit b8247e3, design note 31). The
preset near the target is not set yet (signoff/pending, trim_preset).

### Crossings

The shortest bench of each block was also run once, outside CI, at four
crossings of the specification's ranges that the locked corners leave out.
They are defined in `benches/crossings.toml` as listed below. Passives and
HBTs that a corner does not name take the kit's typical models.

| Corner | MOS | Supply | Temperature | Resistors, capacitors | HBT |
|---|---|---|---|---|---|
| cross_slow_cold | ss | 1.08 V | 0 C | typical | typical |
| cross_fast_low | ff | 1.08 V | 70 C | bcs | bcs |
| cross_ss_fast_rc | ss | 1.2 V | 27 C | bcs | typical |
| cross_ff_slow_rc | ff | 1.2 V | 27 C | wcs | typical |

Every figure below comes from one run of `make crossings SIM_CORES=3` on
commit f2df640 (1163 s of CPU, 7.3 minutes), with the extracted osc_trim,
the schematics of the other blocks and the 200 ns maximum step of design
note 19. tdc_null and comparator_loop run the IP's own reference, sensing
bias and divider, and every period is measured after the bias has settled
(design notes 23 and 24). No block stopped working, and both rows of the
specification that these benches carry are met at every crossing. The
fast range's null error at cross_ff_slow_rc, 0.63%, is above the 0.5% that
the error budget gives the converter's own terms; it is listed in
signoff/pending (tdc_null_crossing).

| Figure | Limit | cross_slow_cold | cross_fast_low | cross_ss_fast_rc | cross_ff_slow_rc | Run |
|---|---|---|---|---|---|---|
| Reference settling | at most 300 us | 58.2 us | 54.8 us | 52.6 us | 56.8 us | ref_startup |
| Comparator phase margin | at least 60 deg | 91.0 deg | 92.5 deg | 91.0 deg | 91.1 deg | comparator_loop |
| Untrimmed frequency, slow range | | 58.9 kHz | 56.6 kHz | 62.5 kHz | 48.8 kHz | osc_period |
| Untrimmed frequency, fast range | | 453.3 kHz | 384.4 kHz | 448.6 kHz | 311.1 kHz | osc_period |
| Period ratio T(511)/T(0), slow range | | 3.87 | 3.76 | 3.82 | 3.84 | osc_period |
| Fast/slow period ratio against 1/8, code 0 and 511 | | +3.9%, +0.4% | +17.7%, +4.3% | +11.4%, +2.5% | +25.6%, +7.2% | osc_period |
| TDC null error, slow and fast range | | 0.11%, 0.12% | -0.10%, 0.12% | -0.04%, 0.01% | 0.33%, 0.63% | tdc_null |
| VB1 lift during the flip, slow and fast range | | 13, 104 mV | 18, 141 mV | 15, 118 mV | 15, 120 mV | tdc_null |
| Comparator residual offset | | -0.008 mV | 0.008 mV | -0.008 mV | 0.008 mV | tdc_null |
| VB1, VB2/VB1 | | 449 mV, 0.30 | 611 mV, 0.30 | 509 mV, 0.30 | 521 mV, 0.30 | divider |
| VB1 settling after SEN rises | | 13.5 us | 8.6 us | 10.8 us | 13.5 us | divider |
| sense_bias current, SEN high and low | | 152, 0.05 nA | 253, 1.38 nA | 209, 0.23 nA | 178, 0.44 nA | divider |

The slowest untrimmed point of both ranges is cross_ff_slow_rc, not a
locked corner. Its fast range sits 18.7% above the target before mismatch,
and the trim range with mismatch is judged there too (design note 20).

The trim range with mismatch comes from one run of `make trim-range
SIM_CORES=3` on the extracted osc_trim of commit f2df640, with the 200 ns
maximum step and the periods measured after the bias has settled: the ends
of the trim range on both ranges with 30 fixed-seed mismatch samples at
slow_cold, fast_hot and the four crossings (14,511 s of CPU, 95 minutes with
other runs sharing the machine). The table below gives, for each end of each
range, the corner whose 3-sigma edge lies closest to the target. Every end
meets the rule. The fast range at TRIM = 0 now keeps 10.3% above the target,
where the edges counted from t = 0 had read 5.6% (design note 24).

| Range, code | Rule | Worst corner | Mean | 3 sigma | Edge | Against target | Result |
|---|---|---|---|---|---|---|---|
| 32.768 kHz, TRIM = 0 | at least 5% above target | cross_ff_slow_rc | 48.92 kHz | 4.24 kHz | 44.67 kHz | +36.3% | met |
| 32.768 kHz, TRIM = 511 | below target | cross_ss_fast_rc | 16.45 kHz | 1.86 kHz | 18.31 kHz | -44.1% | met |
| 262.144 kHz, TRIM = 0 | at least 5% above target | cross_ff_slow_rc | 310.63 kHz | 21.45 kHz | 289.18 kHz | +10.3% | met |
| 262.144 kHz, TRIM = 511 | below target | cross_ss_fast_rc | 128.06 kHz | 12.68 kHz | 140.73 kHz | -46.3% | met |

The CPU time of each bench at tt is given below, measured on the schematic
core of commit 0f367ed with `/usr/bin/time` around `signoff sim ... --corner
tt --samples 0`, with no more than six benches running at once on 8 cores.
On the extracted core of commit bea3ee1, with the 1 us maximum step used
before design note 19, both calibrations at tt took 1149 s of CPU together.
The whole `.ci/run` of commit eed56bc, with the 200 ns step, took 36 minutes
on 8 cores. Both full calibrations and the startup bench miss
their aims of 5 and 1 CPU minutes (signoff/pending, cpu_time), because the
PSP103 model's load takes 90% of the time at the step that the figures need.

| Bench | CPU time at tt |
|---|---|
| calibrate_slow | 464 s |
| calibrate_fast | 659 s |
| startup | 249 s |
| osc_period | 306 s |
| tdc_null | 43 s |
| ref_startup | 17 s |
| divider | 14 s |
| comparator_loop | 2 s |

## Layout

osc_trim, the oscillator core with its trim array, is drawn by one Magic
script, `layout/osc_trim.tcl`, with the kit's device generators called once
for each device. `make layout` writes `build/gds/osc_trim.gds`. The figure
below is rendered from that GDS by `make layout-png`.

![osc_trim layout](doc/figures/osc_trim_layout.png)

The array holds 511 units of 1.3 um in rows of 32 that share a Metal5 bottom
plate. The rows of bits 8 to 5 are mirrored about a channel at the centre,
bits 4 to 0 are islands of one row mirrored about its own centre, and a ring
of shorted dummy units surrounds the array. Every row and every island has
its own switch and keeper beside it, in a strip left of the ring or in the
channel, so only the static TRIM lines travel; TNODE shields run between
every two bottom plates (design note 21). One TopMetal1 sheet joins every
top plate to TNODE, and the base capacitor stands beside the array. Below it, the mirror and cascode columns are interdigitated with a
dummy at each end, and the comparators, latch, drivers and current switches
form one cluster with short local wiring (design note 17). Substrate ties
lie along every NMOS rail. Every inner net of the core's two metal3
channels carries a label with its name in the flattened schematic, so a
netlist extracted without LVS still names the nodes that the benches probe
(design note 30).

The sign-off of the drawn block alone is `signoff run signoff/osc_trim.toml`:
the kit's KLayout DRC deck, LVS by netgen against the schematic of osc_core
with cap_array, extraction of wiring capacitance, and the row array_span on
the extracted netlist at every corner. The kit's deck misses wide-metal
pairs where both lines are wide and judges LU.b by whole shapes, so
`make rulecheck` runs the project's own check of those rules,
`scripts/rule_check.py`, on the same GDS (signoff/pending lists both gaps as
tool rows).

The figures of the drawn block below come from `signoff run
signoff/osc_trim.toml` in the `.ci/run` of commit eed56bc (SIGNOFF PASS),
on the extracted netlist, with C_base at 14 um square; the carry step comes
from one run of `make array-steps` on the same commit, outside CI.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Period at TRIM = 0 and 511, 32.768 kHz range | | 17.9, 68.8 us | 18.8, 73.3 us | 16.3, 57.8 us |
| array_span, T(511)/T(0) | at least 2.5 | 3.84 | 3.89 | 3.55 |
| Largest carry step, 262.144 kHz range, in mean steps | | 1.95 | | |
| Area | | 14,122 um2 | | |
| Extracted wiring capacitance | | 1198 fF | | |
| Kit DRC violations, LVS | 0, match | 0, match | | |
| Project rule check (LU.b, wide-metal spacing) | 0 | 0 | | |

## Commands

One calibration of the whole circuit at typical on the 32.768 kHz range,
which prints the frequency, its error, the trim word and the number of
periods from request to DONE:

    make all && signoff sim signoff/willow_tick.toml calibrate_slow --corner tt --samples 0

It takes about 8 minutes of CPU.

The agreement of the model with the transistors at typical runs both
calibrations and the model's block benches side by side, one ngspice process
each, and prints slow_pct and fast_pct with the trim words and frequencies of
both sides:

    signoff sim signoff/willow_tick.toml agreement --corner tt

In the CI run given above it took 1564 s of CPU: 460 s the slow
calibration, 546 s the fast one and 557 s the model's block benches.

The tests, as CI runs them:

    make test

The drawn block, its project rule check and its sign-off:

    make layout rulecheck && signoff run signoff/osc_trim.toml

The error model at one corner, which simulates its blocks, writes
`params.json` in the run folder and prints the model's figures (about
8 minutes of CPU):

    signoff sim signoff/willow_tick.toml model --corner tt

Three runs stay outside CI because of their length: `make crossings` runs
the shortest bench of each block at the crossings of the specification's
ranges, `make trim-range` runs the ends of the trim range with 30 mismatch
samples at slow_cold, fast_hot and the crossings, and `make array-steps`
measures the steps of the drawn array at its major carries on the
262.144 kHz range at tt (about 4 minutes of CPU). Three more serve the
datasheet: `make drift` measures both ranges with the trim word frozen from
0 to 70 C and from 1.08 to 1.32 V, `make jitter` gives the cycle-jitter
estimate from .noise at tt, and `make uncalibrated` runs the model bench at
tt, slow_cold and fast_hot and prints the frequency spread of 200 model parts
at the power-on trim word (`scripts/uncalibrated.py`).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, which
judges the benches against the locked limits in
`signoff/willow_tick.limits.toml`:

    signoff run signoff/willow_tick.toml
    signoff run signoff/osc_trim.toml

The second configuration judges the drawn osc_trim alone against
`signoff/osc_trim.limits.toml`. Only a run whose last line is `SIGNOFF PASS`
is signed off. A last line of `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending` with its reason. CI (`.ci/run`) builds
everything from source, runs `make test` and `make rulecheck`, runs
`signoff run` whole on both configurations and prints that list.

Each configuration plants its faults as patches on a copy and expects a
named row to fail: `ptat_startup` takes the gate drive from the reference's
start-up injector (reference_startup), `array_row_tap` wires one 32-unit
row of the trim array's MSB to TRIM7 in the drawn core, so no trim word
reaches the 33 units between 127 and 160 (model_sigma, design note 30), and
`array_open_via` leaves out one via of the drawn trim array (array_span).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: ptat_ref, sense_bias, bias_divider, osc_core, tdc, comparator |
| `layout/` | Magic script of osc_trim and its make rules |
| `spice/` | cap_array (typed out by `scripts/cap_array.py`), osc_trim, willow_tick, the logic's kit-cell wrapper, wire-load estimates |
| `rtl/` | calibration logic in SystemVerilog and its d_cosim top |
| `benches/` | ngspice decks that the sign-off runs |
| `model/` | error model of the calibrated oscillator in Python, run by the bench `model` |
| `scripts/` | generator of the typed-out array netlist, layout rule check, layout picture, trim-range judgement, array carry steps, block simulations of the error model, agreement of the model with the transistors |
| `simulator/` | the PSP103 guard, a simulator workaround loaded by ngspice (design note 14) |
| `tests/` | tests of the logic, the measurements, the guard and the generated files; planted faults |
| `doc/` | design notes, the design review and the layout picture |

The schematics of ptat_ref, bias_divider, tdc and comparator were first
typed out by scripts and are now the sources, edited by hand like osc_core
and sense_bias.

## Simulator workaround

ngspice-45 with the kit's PSP103 model stops with "timestep too small" at
latch flips, and runs that finish with a large step come out wrong. Every
bench therefore loads `build/simulator/psp_guard.osdi`, built from
`simulator/psp_guard.c` by `make all`. It is a workaround in the simulator
and no part of the IP. It clamps the bias that PSP103 sees, reports the
clamp as limiting, and restarts a rejected time step from the last accepted
solution. With it the benches run with chgtol 1e-15 C and a 200 ns maximum
step, and the figures do not depend on the step (design notes 14 and 19). It must
be checked again when ngspice or the kit's psp103.osdi changes;
`tests/test_guard.py` is written to fail then.
