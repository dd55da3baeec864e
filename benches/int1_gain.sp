int1_gain: charge-transfer gain and leaky-integrator parameters of integrator 1

.param vind=0.1
.param ramp=0.5u
.include benches/int1_fixture.spice

* Gear at the default tolerance fits the same gain as at 1e-4 to 0.01 % in
* half the time. Trapezoidal integration rings here and biases the leak. KLU's
* pivoting carries the solver through the gaps where both plates of a sampling
* capacitor float.
.options reltol=1e-3 klu

* DECISION PATTERN 1 0 1 1 0
* A density of 0.6 balances a 0.1 V input, so the state walks over five levels
* about 0.4 V apart and stays inside the swing.
vds ds 0 pwl(0 0 30n 0 32n {vdd} {period+30n} {vdd} {period+32n} 0 {2*period+30n} 0
+ {2*period+32n} {vdd} {4*period+30n} {vdd} {4*period+32n} 0 {5*period+30n} 0) r=30n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRANSFER
* The fit skips four DCLK edges while the common mode settles from power-up and
* takes the next six. The tenth edge rises at 9.285 us, just after CLK falls,
* and the record ends 5 ns later.
save v(vdd) v(dclk) v(d) v(o1p) v(o1n) v(vinp) v(vinn) v(vrefp) v(vrefn)
tran 20n 9.29u uic
wrdata int1.txt v(vdd) v(dclk) v(d) v(o1p) v(o1n) v(vinp) v(vinn) v(vrefp) v(vrefn)
rusage traniter accept rejected
.endc
.end
