int1_gain: charge-transfer gain and leaky-integrator parameters of integrator 1

.param vind=0.1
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

* CAPACITANCE PROBES
* Static copies of int1 at the same corner, outputs held and OTA unbiased: one
* measures Cs from the bottom plate to the summing node, two measure the
* summing node with the top-plate switch closed and open. Their difference
* less Cs is the top-plate parasitic.
vhi hi 0 {vdd}
vlo lo 0 0
vcs_in csin 0 dc 0.6 ac 1
vcs_sum cssum 0 dc 0.3 ac 0
vcs_out csout 0 {vdd/2}
xcs csin csin vrefp vrefn vcmi csout csout cssum cssum hi lo lo hi lo hi lo hi vdd vcmo vdd 0 int1
von_in onin 0 0.6
von_sum onsum 0 dc 0.3 ac 1
von_out onout 0 {vdd/2}
xon onin onin vrefp vrefn vcmi onout onout onsum onsum hi lo lo hi lo hi lo hi vdd vcmo vdd 0 int1
voff_in offin 0 0.6
voff_sum offsum 0 dc 0.3 ac 1
voff_out offout 0 {vdd/2}
xoff offin offin vrefp vrefn vcmi offout offout offsum offsum hi lo lo lo lo hi lo hi vdd vcmo vdd 0 int1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TOP-PLATE PARASITIC
* The reactive part alone, because an open switch leaks at 125 C.
ac lin 1 1meg 1meg
let omega = 2*pi*1meg
let cs_ff = 1e15*abs(imag(i(vcs_sum)))/omega/2
let csum_on_ff = 1e15*abs(imag(i(von_sum)))/omega/2
let csum_off_ff = 1e15*abs(imag(i(voff_sum)))/omega/2
let cp_ff = csum_on_ff - csum_off_ff - cs_ff
let share = cp_ff/cs_ff
print cs_ff cp_ff share

* TRANSFER
save v(vdd) v(dclk) v(d) v(o1p) v(o1n) v(vinp) v(vinn) v(vrefp) v(vrefn)
tran 20n 20u uic
wrdata int1.txt v(vdd) v(dclk) v(d) v(o1p) v(o1n) v(vinp) v(vinn) v(vrefp) v(vrefn)
.endc
.end
