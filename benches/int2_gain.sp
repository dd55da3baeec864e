int2_gain: charge-transfer gain and leaky-integrator parameters of integrator 2

.include spice/integrator.spice

.param period={1/1.024meg}
.param vind=0.1

.options reltol=1e-3 klu

* SUPPLIES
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

* INPUT AT INTEGRATOR 1'S OUTPUT LEVEL
* Integrator 2 samples integrator 1's output, which sits at VCMO. The source
* follows the supply ramp so that it never drives the switches above VDD.
vinp inps 0 pwl(0 0 2u {vdd/2+vind/2})
rinp inps vinp 1k
vinn inns 0 pwl(0 0 2u {vdd/2-vind/2})
rinn inns vinn 1k

* PADS
cpadclk clk 0 1p
cpadrefp vrefp 0 1p
cpadrefn vrefn 0 1p

* DECISION FROM THE BENCH
* pattern 1 0 1 1 0, which balances the 0.1 V input as in int1_gain
xdbuf d ds vdig 0 sg13g2_buf_1
vds ds 0 pwl(0 0 30n 0 32n {vdd} {period+30n} {vdd} {period+32n} 0 {2*period+30n} 0
+ {2*period+32n} {vdd} {4*period+30n} {vdd} {4*period+32n} 0 {5*period+30n} 0) r=30n

* BLOCKS
xbias ib1 ib2 vcmi vcmo vdd 0 bias
xclk clk d p1 p1b p1e p1eb p2 p2b p2e p2eb p2p p2pb p2n p2nb dclk vdd 0 clockgen
xint2 vinp vinn vrefp vrefn vcmi o2p o2n s2p s2n p1 p1b p1e p2e p2p p2pb p2n p2nb ib2 vcmo vdd 0
+ int2
xcmp o2p o2n p1 q qb dout vdd 0 comparator
xdclk dclkl dclk vdig 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(dclk) v(d) v(o2p) v(o2n) v(vinp) v(vinn) v(vrefp) v(vrefn)
tran 20n 20u uic
wrdata int2.txt v(vdd) v(dclk) v(d) v(o2p) v(o2n) v(vinp) v(vinn) v(vrefp) v(vrefn)
.endc
.end
