offset: input-referred offset from a short record of the modulator

* Zero input. The post script adds int1's state change to the count, so a
* window of 48 cycles after 8 resolves the offset to a fraction of a millivolt.
.param vind=0
.include benches/modulator_fixture.spice

* The offset is a balance of a few fC a cycle, and the fixture's chgtol of
* 100 fC moved it by up to 1.4 mV at ff_hot, so this record keeps ngspice's
* default of 10 fC.
.options chgtol=1e-14

vtm tms 0 0
xtest test tms vdig 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(dclk) v(dout) i(vdd) v(xdut.o1p) v(xdut.o1n) v(vrefp) v(vrefn)
tran 20n 60u uic
meas tran idd_avg avg i(vdd) from=10u to=60u
let idd_ua = -1e6*idd_avg
print idd_ua
wrdata dout.txt v(vdd) v(dclk) v(dout) v(xdut.o1p) v(xdut.o1n) v(vrefp) v(vrefn)
.endc
.end
