* Integrator 1 in its loop position: bias, clock generator, integrator 2's sampling network as load

.include spice/integrator.spice

.param period={1/1.024meg}

* SUPPLIES
* The supplies ramp up from zero and every transient starts with uic, because
* the operating point of the switched loop does not converge at every corner.
vdd vdd 0 pwl(0 0 2u {vdd})
vdig vdig 0 pwl(0 0 2u {vdd})
vhalf halfref 0 {vdd/2}

* CLOCK
vclk clks 0 pulse(0 {vdd} 0 2n 2n {period/2-2n} {period})
rclk clks clk 50

* REFERENCE
vrefp refps 0 0.85
rrefp refps vrefp 1k
vrefn refns 0 0.35
rrefn refns vrefn 1k

* PADS
* Each pin driven from the bench carries its pad and ESD capacitance. Without
* it a pin behind 1 kohm is a 10 ps node that stops trapezoidal integration.
cpadclk clk 0 1p
cpadrefp vrefp 0 1p
cpadrefn vrefn 0 1p

* BLOCKS
* Mismatch draws are taken in netlist order. Integrator 1 and its load come
* first, in emmsd's order, so that a bench which puts the test mux ahead of
* this file gives them the draws they have in the modulator.
xint1 vinp vinn vrefp vrefn vcmi o1p o1n s1p s1n p1 p1b p1e p2e p2p p2pb p2n p2nb ib1 vcmo vdd 0
+ int1
* Integrator 2's OTA only sees its own capacitors, so its switched network
* alone is integrator 1's load, with the summing nodes held at VCMI.
xload o1p o1n vrefp vrefn vcmi vcmi vcmi vcmo vcmo p1 p1b p1e p2e p2p p2pb p2n p2nb vdd 0 int2_sc
xclk clk d p1 p1b p1e p1eb p2 p2b p2e p2eb p2p p2pb p2n p2nb dclk vdd 0 clockgen
xbias ib1 ib2 vcmi vcmo vdd 0 bias

* DECISION FROM THE BENCH
xdbuf d ds vdig 0 sg13g2_buf_1
xdclk dclkl dclk vdig 0 sg13g2_buf_1
