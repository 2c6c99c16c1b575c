* =============================================================================
* oscillator.spice - behavioural oscillator with a known period per code
* =============================================================================
* The period is 20 us + 0.1 us a code, a quarter of that with RNG high. CLK
* is a sine about VDD/2, so its rising crossings fall on whole phase counts.
.subckt ptat_ref EN VPG VPC VDD VSS
bpg VPG VSS v = v(EN)
rpc VPC VSS 1meg
.ends

.subckt osc_trim RNG TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLKI VPG VPC VDD VSS
bcode code VSS v = (v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2) + 8 * v(TRIM3) + 16 * v(TRIM4)
+ + 32 * v(TRIM5) + 64 * v(TRIM6) + 128 * v(TRIM7) + 256 * v(TRIM8)) / 1.2
bphase VSS phase i = v(VPG) / 1.2 / ((20e-6 + 0.1e-6 * v(code)) * (1 - 0.75 * v(RNG) / 1.2))
cphase phase VSS 1
rphase phase VSS 1e15
bclk CLKI VSS v = 0.6 + 0.6 * sin(2 * pi * v(phase))
.ends

.subckt sg13g2_buf_1 X A VDD VSS
rload A VSS 1meg
rout X VSS 1meg
.ends
