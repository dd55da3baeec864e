robust: short record of the telemetry conversion, to show that the transient runs through

* 64 cycles, long enough to cross every phase edge many times at each corner and seed.
.param vind=0.1
.include benches/modulator_fixture.spice

vtm tms 0 0
xtest test tms vdig 0 sg13g2_buf_1

.control
set num_threads=1
save v(dclk) v(halfref) i(vdd)
tran 50n 62.5u uic
rusage traniter accept rejected
let record_us = time[length(time) - 1]*1e6
meas tran idd_avg avg i(vdd) from=10u to=62.5u
let idd_ua = -1e6*idd_avg
print record_us idd_ua
.endc
.end
