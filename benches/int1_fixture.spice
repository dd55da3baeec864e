* Integrator 1 in its loop position: bias, clock generator, integrator 2's sampling network as load

.include benches/int1_sources.spice

* INPUT
vinp inps 0 {0.6+vind/2}
rinp inps vinp 1k
cpadinp vinp 0 1p
vinn inns 0 {0.6-vind/2}
rinn inns vinn 1k
cpadinn vinn 0 1p

* DECISION FROM THE BENCH
xdbuf d ds vdig 0 sg13g2_buf_1

* BLOCKS
xbias ib1 ib2 vcmi vcmo vdd 0 bias
xclk clk d p1 p1b p1e p1eb p2 p2b p2e p2eb p2p p2pb p2n p2nb dclk vdd 0 clockgen
xint1 vinp vinn vrefp vrefn vcmi o1p o1n s1p s1n p1 p1b p1e p2e p2p p2pb p2n p2nb ib1 vcmo vdd 0
+ int1
* Integrator 2's OTA only sees its own capacitors, so its switched network
* alone is integrator 1's load, with the summing nodes held at VCMI.
xload o1p o1n vrefp vrefn vcmi vcmi vcmi vcmo vcmo p1 p1b p1e p2e p2p p2pb p2n p2nb vdd 0 int2_sc
xdclk dclkl dclk vdig 0 sg13g2_buf_1
