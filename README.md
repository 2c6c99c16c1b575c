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
run of `.ci/run` on a clean clone of commit 0f367ed (48 minutes on 8 cores,
SIGNOFF OPEN): `signoff run` whole for the rows, and `signoff sim` for the
block benches. The column "Run" names the bench of
`signoff/willow_tick.toml` inside that run. The benches run at tt (1.2 V,
27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C), with the
simulator set-up of design note 14.

The table below gives the rows of the specification.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Calibrated error, 32.768 kHz | within 2% | -0.12% | -0.12% | +0.43% | calibrate_slow |
| Calibrated error, 262.144 kHz | within 3% | -0.59% | -0.27% | -0.35% | calibrate_fast |
| Trim word after calibration, 32.768 kHz | | 163 | 132 | 247 | calibrate_slow |
| Trim word after calibration, 262.144 kHz | | 127 | 129 | 138 | calibrate_fast |
| Periods, request to DONE, 32.768 kHz | at most 96 | 59 | 61 | 60 | calibrate_slow |
| Periods, request to DONE, 262.144 kHz | at most 96 | 61 | 60 | 61 | calibrate_fast |
| Supply power after DONE, 32.768 kHz | at most 0.6 uW at tt | 0.35 uW | 0.22 uW | 0.75 uW | calibrate_slow |
| Supply power after DONE, 262.144 kHz | at most 1.6 uW at tt | 0.68 uW | 0.39 uW | 1.34 uW | calibrate_fast |
| Start-up, 32.768 kHz | at most 1000 us | 31.8 us | 38.5 us | 27.9 us | startup |
| Start-up, 262.144 kHz | at most 1000 us | 25.4 us | 27.7 us | 20.7 us | startup |
| Reference settling | at most 300 us | 54.5 us | 61.1 us | 50.4 us | ref_startup |
| Comparator phase margin | at least 60 deg | 91.1 deg | 91.0 deg | 93.1 deg | comparator_loop |
| Mismatch, 5 samples at tt, 32.768 kHz | within 2% | -0.14% to +0.00% | | | calibrate_slow |
| Mismatch, 5 samples at tt, 262.144 kHz | within 3% | -0.60% to -0.46% | | | calibrate_fast |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 | | | logic_bench (Icarus) |
| Model sigma/mean, agreement, logic flow | | not built | | | |

The block benches below have no limits of their own and measure what the
budgets assume. The fast/slow period ratio misses the plan's +5% and -2%
with the present comparator core, so each range is calibrated against its
own trim span (design note 3); the Schmitt trigger meant to close it is not
in the core yet (design note 16).

| Figure | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| Untrimmed frequency, slow range | 52.4 kHz | 48.9 kHz | 61.0 kHz | osc_period |
| Untrimmed frequency, fast range | 349.9 kHz | 357.6 kHz | 356.2 kHz | osc_period |
| Period ratio T(511)/T(0), slow range | 2.88 | 2.91 | 2.75 | osc_period |
| Fast/slow period ratio against 1/8, code 0 and 511 | +19.8%, +4.1% | +9.4%, -1.3% | +37.0%, +20.5% | osc_period |
| TDC null error | 0.14% | 0.17% | 0.02% | tdc_null |
| V0, lowest B, highest A | 343, 143, 520 mV | 285, 130, 477 mV | 440, 132, 620 mV | tdc_null |
| Comparator residual offset | -0.008 mV | -0.008 mV | 0.10 mV | tdc_null |
| VB1, VB2/VB1 | 513 mV, 0.30 | 449 mV, 0.30 | 635 mV, 0.30 | divider |
| VB1 settling after SEN rises | 10.6 us | 14.6 us | 10.5 us | divider |
| sense_bias current, SEN high and low | 191, 0.14 nA | 139, 0.05 nA | 265, 1.67 nA | divider |

The CPU time of each bench at tt is given below, measured with
`/usr/bin/time` around `signoff sim ... --corner tt --samples 0` with
no more than six benches running at once on 8 cores. Both full calibrations and the startup bench miss their aims of
5 and 1 CPU minutes (signoff/pending, cpu_time), because the PSP103 model's
load takes 90% of the time at the step that the figures need.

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
