decisions_known - decision measures on signals with a known answer
* =============================================================================
* decisions_known.sp - residues and DEC levels with a known count
* =============================================================================
* Strobe k runs from k*100 us to k*100 + 40 us. Plate B sits at the residue
* before each strobe and at VB2 (350 mV below VB1) during it. Expected
* residues -100, +100, -30, +30, -5, +5 mV. DEC: 1 right, 2 right, 3 right
* at the strobe start but low 5 us before its end, 4 right, 5 wrong at the
* start but right 5 us before the end, 6 wrong. Expected: 2 wrong decisions.
.csparam stb1 = 100u
.csparam stb2 = 200u
.csparam stb3 = 300u
.csparam stb4 = 400u
.csparam stb5 = 500u
.csparam stb6 = 600u
.csparam fin1 = 140u
.csparam fin2 = 240u
.csparam fin3 = 340u
.csparam fin4 = 440u
.csparam fin5 = 540u
.csparam fin6 = 640u

vdd  vdd  0  1.2
vvb1 vb1  0  0.5
vplb plb  0  pwl(0 0.15
+ 60u 0.15 60.01u 0.4   100u 0.4   100.01u 0.15
+ 160u 0.15 160.01u 0.6 200u 0.6   200.01u 0.15
+ 260u 0.15 260.01u 0.47 300u 0.47 300.01u 0.15
+ 360u 0.15 360.01u 0.53 400u 0.53 400.01u 0.15
+ 460u 0.15 460.01u 0.495 500u 0.495 500.01u 0.15
+ 560u 0.15 560.01u 0.505 600u 0.505 600.01u 0.15)
vdec dec  0  pwl(0 0
+ 100u 0 100.01u 1.2 140.5u 1.2 140.51u 0
+ 300u 0 300.01u 1.2 335u 1.2 335.01u 0
+ 535u 0 535.01u 1.2 540.5u 1.2 540.51u 0
+ 600u 0 600.01u 1.2 640.5u 1.2 640.51u 0)
rplb plb  0  1meg
rdec dec  0  1meg

.control
set num_threads=1
tran 100n 700u
.include ../../benches/measure_decisions.inc
quit 0
.endc
.end
