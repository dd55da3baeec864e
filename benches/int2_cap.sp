int2_cap: capacitances at integrator 2's summing node

.include spice/integrator.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias ib1 ib2 vcmi vcmo vdd 0 bias
* each bias output sinks into a diode like an OTA's reference input
xload1 ib1 ib1 vdd vdd sg13_lv_pmos w=8u l=2u ng=4 m=1
xload2 ib2 ib2 vdd vdd sg13_lv_pmos w=8u l=2u ng=4 m=1

* REFERENCE
vrefp refps 0 0.85
rrefp refps vrefp 1k
vrefn refns 0 0.35
rrefn refns vrefn 1k

* CAPACITANCE PROBES
* Static copies of int2 at the same corner, outputs held and OTA unbiased: one
* measures Cs from the bottom plate to the summing node, two measure the
* summing node with the top-plate switch closed and open. Their difference
* less Cs is the top-plate parasitic.
vhi hi 0 {vdd}
vlo lo 0 0
vcs_in csin 0 dc 0.6 ac 1
vcs_sum cssum 0 dc 0.3 ac 0
vcs_out csout 0 {vdd/2}
xcs csin csin vrefp vrefn vcmi csout csout cssum cssum hi lo lo hi lo hi lo hi vdd vcmo vdd 0 int2
von_in onin 0 0.6
von_sum onsum 0 dc 0.3 ac 1
von_out onout 0 {vdd/2}
xon onin onin vrefp vrefn vcmi onout onout onsum onsum hi lo lo hi lo hi lo hi vdd vcmo vdd 0 int2
voff_in offin 0 0.6
voff_sum offsum 0 dc 0.3 ac 1
voff_out offout 0 {vdd/2}
xoff offin offin vrefp vrefn vcmi offout offout offsum offsum hi lo lo lo lo hi lo hi vdd vcmo vdd 0 int2

.control
set num_threads=1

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
.endc
.end
