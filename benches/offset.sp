offset: input-referred offset of integrator 1 at zero input

* INPUT
* The test mux is in the path as in emmsd.
vinp inps 0 0.6
rinp inps inp 1k
cpadinp inp 0 1p
vinn inns 0 0.6
rinn inns inn 1k
cpadinn inn 0 1p
xmux inp inn vcmo test vinp vinn vdd 0 testmux

.param ramp=2u
.include benches/int1_sources.spice

* BLOCKS
* Mismatch draws are taken in netlist order. Integrator 1 and its load follow
* the test mux, in emmsd's order, so they take the draws they have in the
* modulator records.
xint1 vinp vinn vrefp vrefn vcmi o1p o1n s1p s1n p1 p1b p1e p2e p2p p2pb p2n p2nb ib1 vcmo vdd 0
+ int1
xload o1p o1n vrefp vrefn vcmi vcmi vcmi vcmo vcmo p1 p1b p1e p2e p2p p2pb p2n p2nb vdd 0 int2_sc
xclk clk d p1 p1b p1e p1eb p2 p2b p2e p2eb p2p p2pb p2n p2nb dclk vdd 0 clockgen
xbias ib1 ib2 vcmi vcmo vdd 0 bias

* DECISION FROM THE BENCH
xdbuf d ds vdig 0 sg13g2_buf_1
xdclk dclkl dclk vdig 0 sg13g2_buf_1

.options reltol=1e-3 klu

vtm tms 0 0
xtest test tms vdig 0 sg13g2_buf_1

* PHASE WIRING
* The offset is a balance of a few fC a cycle, and emmsd's 15 fF on each phase
* line moves it by 0.17 mV at tt, so the lines carry them here as well.
xcwp1 p1 0 cparasitic C=15f
xcwp1b p1b 0 cparasitic C=15f
xcwp1e p1e 0 cparasitic C=15f
xcwp2e p2e 0 cparasitic C=15f
xcwp2p p2p 0 cparasitic C=15f
xcwp2pb p2pb 0 cparasitic C=15f
xcwp2n p2n 0 cparasitic C=15f
xcwp2nb p2nb 0 cparasitic C=15f

* DECISION PATTERN 0 1 0 1, WITH 0 0 AT CYCLES 14 AND 15
* The leak of int1 biases the count by its mean state, so the post script
* reads a window on each side of cycle 15 and interpolates to zero state. The
* repeated decision lifts the state by one reference step between them.
vtoggle toggle 0 pulse(0 {vdd} {period+30n} 2n 2n {period-2n} {2*period})
vslip slip 0 pwl(0 0 {15*period+30n} 0 {15*period+32n} {vdd})
xslip ds toggle slip vdig 0 sg13g2_xor2_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(dclk) v(d) v(o1p) v(o1n) v(vrefp) v(vrefn)
tran 20n 23.2u uic
rusage traniter accept rejected
let dout = v(d)
wrdata dout.txt v(vdd) v(dclk) dout v(o1p) v(o1n) v(vrefp) v(vrefn)
.endc
.end
