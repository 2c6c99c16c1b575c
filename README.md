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

RESULTS_TABLE

## Commands

One calibration of the whole circuit at typical on the 32.768 kHz range,
which prints the frequency, its error, the trim word and the number of
periods from request to DONE:

    make netlist logic && signoff sim signoff/willow_tick.toml calibrate_slow --corner tt --samples 0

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
| `xschem/` | leaf schematics: ptat_ref, bias_divider, osc_core, tdc, comparator |
| `spice/` | cap_array (typed out by `scripts/cap_array.py`), osc_trim, willow_tick, the logic's kit-cell wrapper, wire-load estimates |
| `rtl/` | calibration logic in SystemVerilog and its d_cosim top |
| `benches/` | ngspice decks that the sign-off runs |
| `scripts/` | generators of the typed-out netlist and schematics |
| `tests/` | tests of the logic, the measurements and the generated files; planted faults |
| `doc/` | design notes and the design review |

The schematics of ptat_ref, bias_divider, tdc and comparator were typed out
by the scripts in `scripts/` and are committed with them; osc_core is
hand-written.
