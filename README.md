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

## Results

All figures below come from ngspice runs of the schematic netlists, with
junction areas and the wire-load estimates of `spice/wireload.spice`; no
layout is drawn yet. Every figure in the first two tables was printed by one
run of `.ci/run` on a clean clone of commit 7f428b8: `signoff run` whole for
the rows, and `signoff sim` for the block benches. The column "Run" names
the bench of `signoff/willow_tick.toml` inside that run. The benches run
at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V,
70 C). "Stops" means that ngspice ended the run with "timestep too small"
(design note 5), so the run gave no figure; these are listed in
`signoff/pending`.

The table below gives the rows of the specification.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Calibrated error, 32.768 kHz | within 2% | -0.09% | -0.22% | stops at 626 us | calibrate_slow |
| Calibrated error, 262.144 kHz | within 3% | -0.34% | -0.63% | -0.04% | calibrate_fast |
| Periods, request to DONE, 32.768 kHz | at most 96 | 62 | 60 | stops | calibrate_slow |
| Periods, request to DONE, 262.144 kHz | at most 96 | 60 | 59 | 59 | calibrate_fast |
| Supply power after DONE, 32.768 kHz | at most 0.6 uW at tt | 0.47 uW | 0.31 uW | stops | calibrate_slow |
| Supply power after DONE, 262.144 kHz | at most 1.6 uW at tt | 0.80 uW | 0.47 uW | 1.49 uW | calibrate_fast |
| Start-up, 32.768 kHz | at most 1000 us | 31.7 us | 38.6 us | 27.9 us | startup |
| Start-up, 262.144 kHz | at most 1000 us | 25.4 us | 27.6 us | 20.6 us | startup |
| Reference settling | at most 300 us | 54.5 us | 61.0 us | 50.4 us | ref_startup |
| Comparator phase margin | at least 60 deg | 91.1 deg | 91.0 deg | 93.1 deg | comparator_loop |
| Mismatch, 5 samples at tt, 32.768 kHz | within 2% | -0.27% to -0.02% | | | calibrate_slow |
| Mismatch, 5 samples at tt, 262.144 kHz | within 3% | -0.87% to -0.43% | | | calibrate_fast |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 | | | logic_bench (Icarus) |
| Model sigma/mean, agreement, logic flow | | not built | | | |

The block benches below have no limits of their own and measure what the
budgets assume.

| Figure | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| Untrimmed frequency, slow range | 52.3 kHz | stops | stops | osc_period |
| Untrimmed frequency, fast range | 352.6 kHz | stops | stops | osc_period |
| Period ratio T(511)/T(0), slow range | 2.87 | stops | stops | osc_period |
| Fast/slow period ratio against 1/8, code 0 and 511 | +18.7%, +3.9% | stops | stops | osc_period |
| TDC null error | 0.15% | 0.17% | 0.03% | tdc_null |
| V0, lowest B, highest A | 343, 148, 520 mV | 285, 130, 477 mV | 440, 132, 619 mV | tdc_null |
| Comparator residual offset | -0.008 mV | | | tdc_null |
| VB1, VB2/VB1 | 518 mV, 0.30 | 454 mV, 0.30 | 630 mV, 0.30 | divider |

The CPU time of each bench at tt is given below. It was measured with
`/usr/bin/time` around `signoff sim ... --corner tt --samples 0`, and for
startup with `time` around ngspice on the same deck. Both full
calibrations miss the 5-minute aim because of the step limits of design
note 5.

| Bench | CPU time at tt |
|---|---|
| calibrate_slow | 727 s |
| calibrate_fast | 560 s |
| startup | 773 s |
| ref_startup | 13 s |
| tdc_null | 28 s |
| divider | 6 s |
| comparator_loop | 2 s |
| osc_period | not measured with its present 10 ns step (361 s with 20 ns) |

## Commands

One calibration of the whole circuit at typical on the 32.768 kHz range,
which prints the frequency, its error, the trim word and the number of
periods from request to DONE:

    make all && signoff sim signoff/willow_tick.toml calibrate_slow --corner tt --samples 0

It takes about 8 minutes of CPU.

The tests, as CI runs them:

    make test

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, which
judges the benches against the locked limits in
`signoff/willow_tick.limits.toml`:

    signoff run signoff/willow_tick.toml

Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending` with its reason. CI (`.ci/run`) builds everything from
source, runs `make test`, runs `signoff run` whole and prints that list.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: ptat_ref, sense_bias, bias_divider, osc_core, tdc, comparator |
| `spice/` | cap_array (typed out by `scripts/cap_array.py`), osc_trim, willow_tick, the logic's kit-cell wrapper, wire-load estimates |
| `rtl/` | calibration logic in SystemVerilog and its d_cosim top |
| `benches/` | ngspice decks that the sign-off runs |
| `scripts/` | generator of the typed-out array netlist |
| `simulator/` | the PSP103 guard, a simulator workaround loaded by ngspice (design note 14) |
| `tests/` | tests of the logic, the measurements, the guard and the generated files; planted faults |
| `doc/` | design notes and the design review |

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
solution. With it the benches run with chgtol 1e-15 C and a 1 us maximum
step, and the figures do not depend on the step (design note 14). It must
be checked again when ngspice or the kit's psp103.osdi changes;
`tests/test_guard.py` is written to fail then.
