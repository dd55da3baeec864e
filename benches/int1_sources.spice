* Integrator 1 at the bench: supplies, clock and reference through their source impedances

.include spice/integrator.spice

.param period={1/1.024meg}

* SUPPLIES
* The supplies ramp up from zero and every transient starts with uic, because
* the operating point of the switched loop does not converge at every corner.
* Each deck sets the ramp time.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vdig vdig 0 pwl(0 0 {ramp} {vdd})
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
