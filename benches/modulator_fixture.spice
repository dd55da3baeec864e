* emmsd at the bench: supplies, clock and reference through their source impedances, output loads

.include spice/integrator.spice
.include spice/emmsd.spice

.param period={1/1.024meg}

* SOLVER
* A count of 256 decisions and an average current need far less than the
* block benches' tolerances, so reltol and trtol are loose here. Below chgtol a
* charge's truncation error is bounded absolutely, so the few-fF gates of the
* clock generator and comparator do not hold the steps near each edge, while
* the pads and integrator capacitors keep their relative bound. The print step
* of the records caps the step between edges at 50 ns; 100 ns stopped records
* in the power-up. KLU's pivoting carries the solver through the gaps where
* both plates of a sampling capacitor float.
.options reltol=2e-3 trtol=40 klu chgtol=100f

* SUPPLIES
* The supplies ramp up from zero and every transient starts with uic, because
* the operating point of the switched loop does not converge at every corner.
* vdd feeds the IP alone, so its current is the analog supply current.
vdd vdd 0 pwl(0 0 2u {vdd})
vdig vdig 0 pwl(0 0 2u {vdd})
vhalf halfref 0 {vdd/2}

* CLOCK
* Two corners on the high level, 10 and 16 ns after the rise, are breakpoints
* that hold the step short while the comparator regenerates. With a loose
* trtol a 2 ns step there damped the regeneration, the comparator rested at
* its balance point for the rest of phase 1 and the supply read high.
vclk clks 0 pwl(0 0 2n {vdd} 10n {vdd} 16n {vdd} {period/2} {vdd} {period/2+2n} 0 {period} 0) r=0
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
