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
* capacitors keep their relative bound. The benches let the step grow to
* 100 ns between edges and keep the 20 ns print step.
.options reltol=1e-3 klu chgtol=100f

* SUPPLIES
* The supplies ramp up from zero and every transient starts with uic, because
* the operating point of the switched loop does not converge at every corner.
* vdd feeds the IP alone, so its current is the analog supply current.
* The ramp has a corner every 20 ns. Each corner is a breakpoint, so the step
* stays under 20 ns while the gates turn on; with longer steps there Newton
* failed during the ramp.
vdd vdd 0 pwl(0 0 20n {vdd*1/100} 40n {vdd*2/100} 60n {vdd*3/100} 80n {vdd*4/100} 100n {vdd*5/100}
+ 120n {vdd*6/100} 140n {vdd*7/100} 160n {vdd*8/100} 180n {vdd*9/100} 200n {vdd*10/100} 220n {vdd*11/100}
+ 240n {vdd*12/100} 260n {vdd*13/100} 280n {vdd*14/100} 300n {vdd*15/100} 320n {vdd*16/100} 340n {vdd*17/100}
+ 360n {vdd*18/100} 380n {vdd*19/100} 400n {vdd*20/100} 420n {vdd*21/100} 440n {vdd*22/100} 460n {vdd*23/100}
+ 480n {vdd*24/100} 500n {vdd*25/100} 520n {vdd*26/100} 540n {vdd*27/100} 560n {vdd*28/100} 580n {vdd*29/100}
+ 600n {vdd*30/100} 620n {vdd*31/100} 640n {vdd*32/100} 660n {vdd*33/100} 680n {vdd*34/100} 700n {vdd*35/100}
+ 720n {vdd*36/100} 740n {vdd*37/100} 760n {vdd*38/100} 780n {vdd*39/100} 800n {vdd*40/100} 820n {vdd*41/100}
+ 840n {vdd*42/100} 860n {vdd*43/100} 880n {vdd*44/100} 900n {vdd*45/100} 920n {vdd*46/100} 940n {vdd*47/100}
+ 960n {vdd*48/100} 980n {vdd*49/100} 1000n {vdd*50/100} 1020n {vdd*51/100} 1040n {vdd*52/100} 1060n {vdd*53/100}
+ 1080n {vdd*54/100} 1100n {vdd*55/100} 1120n {vdd*56/100} 1140n {vdd*57/100} 1160n {vdd*58/100} 1180n {vdd*59/100}
+ 1200n {vdd*60/100} 1220n {vdd*61/100} 1240n {vdd*62/100} 1260n {vdd*63/100} 1280n {vdd*64/100} 1300n {vdd*65/100}
+ 1320n {vdd*66/100} 1340n {vdd*67/100} 1360n {vdd*68/100} 1380n {vdd*69/100} 1400n {vdd*70/100} 1420n {vdd*71/100}
+ 1440n {vdd*72/100} 1460n {vdd*73/100} 1480n {vdd*74/100} 1500n {vdd*75/100} 1520n {vdd*76/100} 1540n {vdd*77/100}
+ 1560n {vdd*78/100} 1580n {vdd*79/100} 1600n {vdd*80/100} 1620n {vdd*81/100} 1640n {vdd*82/100} 1660n {vdd*83/100}
+ 1680n {vdd*84/100} 1700n {vdd*85/100} 1720n {vdd*86/100} 1740n {vdd*87/100} 1760n {vdd*88/100} 1780n {vdd*89/100}
+ 1800n {vdd*90/100} 1820n {vdd*91/100} 1840n {vdd*92/100} 1860n {vdd*93/100} 1880n {vdd*94/100} 1900n {vdd*95/100}
+ 1920n {vdd*96/100} 1940n {vdd*97/100} 1960n {vdd*98/100} 1980n {vdd*99/100} 2000n {vdd*100/100})
evdig vdig 0 vdd 0 1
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
