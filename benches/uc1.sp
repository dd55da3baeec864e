uc1: telemetry conversion of a 100 mV differential DC input

.param vind=0.1
.include benches/modulator_fixture.spice

* TEST LOW THROUGH A KIT BUFFER
vtm tms 0 0
xtest test tms vdig 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(dclk) v(dout) i(vdd) v(halfref) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
tran 50n 285u uic
rusage traniter accept rejected

* WINDOW OF 256 CYCLES AFTER 32
let half = v(halfref)[0]
meas tran window_start when v(dclk)=$&half rise=33
meas tran window_stop when v(dclk)=$&half rise=289
meas tran idd_avg avg i(vdd) from=$&window_start to=$&window_stop
meas tran vsum1p avg v(xdut.s1p) from=$&window_start to=$&window_stop
meas tran vsum1n avg v(xdut.s1n) from=$&window_start to=$&window_stop
meas tran vsum2p avg v(xdut.s2p) from=$&window_start to=$&window_stop
meas tran vsum2n avg v(xdut.s2n) from=$&window_start to=$&window_stop
let idd_ua = -1e6*idd_avg
let vsum1_cm = (vsum1p + vsum1n)/2
let vsum2_cm = (vsum2p + vsum2n)/2
print idd_ua vsum1_cm vsum2_cm
wrdata dout.txt v(vdd) v(dclk) v(dout)
.endc
.end
