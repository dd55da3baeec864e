* emmsd at the bench: supplies, clock and reference through their source impedances, output loads

.include spice/integrator.spice
.include spice/emmsd.spice

.param period={1/1.024meg}

* SOLVER
* The tolerance of the block benches doubles the points at each clock edge,
* and the count needs far less. KLU's pivoting carries the solver through the
* gaps where both plates of a sampling capacitor float.
* Below chgtol a charge's truncation error is bounded absolutely. At 100 fC the
* few-fF gates of the clock generator and comparator no longer hold the steps
* near each edge to 0.2 ns, while the phase lines, pads and integrator
* capacitors keep their relative bound. The 20 ns print step also caps the
* step between edges; a 100 ns cap stopped uc2 at ff_hot.
.options reltol=1e-3 klu chgtol=100f

* SUPPLIES
* The supplies ramp up from zero and every transient starts with uic, because
* the operating point of the switched loop does not converge at every corner.
* vdd feeds the IP alone, so its current is the analog supply current.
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

* INPUT
vinp inps 0 {0.6+vind/2}
rinp inps inp 1k
vinn inns 0 {0.6-vind/2}
rinn inns inn 1k

* PADS
* Each pin driven from the bench carries its pad and ESD capacitance. Without
* it a pin behind 1 kohm is a 10 ps node that stops trapezoidal integration.
cpadclk clk 0 1p
cpadrefp vrefp 0 1p
cpadrefn vrefn 0 1p
cpadinp inp 0 1p
cpadinn inn 0 1p

* MODULATOR AND LOADS
xdut vdd 0 clk inp inn vrefp vrefn test dout dclk emmsd
xdclk dclkl dclk vdig 0 sg13g2_buf_1
xdout doutl dout vdig 0 sg13g2_buf_1
