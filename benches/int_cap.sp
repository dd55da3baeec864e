int_cap: capacitances at both integrators' summing nodes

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
* Static copies of each integrator at the same corner, outputs held and OTA
* unbiased: one measures Cs from the bottom plate to the summing node, two
* measure the summing node with the top-plate switch closed and open. Their
* difference less Cs is the top-plate parasitic.
vhi hi 0 {vdd}
vlo lo 0 0

* integrator 1
vcs_in1 cs1in 0 dc 0.6 ac 1
vcs_sum1 cs1sum 0 dc 0.3 ac 0
vcs_out1 cs1out 0 {vdd/2}
xcs1 cs1in cs1in vrefp vrefn vcmi cs1out cs1out cs1sum cs1sum hi lo lo hi lo hi lo hi vdd vcmo vdd 0 int1
von_in1 on1in 0 0.6
von_sum1 on1sum 0 dc 0.3 ac 1
von_out1 on1out 0 {vdd/2}
xon1 on1in on1in vrefp vrefn vcmi on1out on1out on1sum on1sum hi lo lo hi lo hi lo hi vdd vcmo vdd 0 int1
voff_in1 off1in 0 0.6
voff_sum1 off1sum 0 dc 0.3 ac 1
voff_out1 off1out 0 {vdd/2}
xoff1 off1in off1in vrefp vrefn vcmi off1out off1out off1sum off1sum hi lo lo lo lo hi lo hi vdd vcmo vdd 0 int1

* integrator 2
vcs_in2 cs2in 0 dc 0.6 ac 1
vcs_sum2 cs2sum 0 dc 0.3 ac 0
vcs_out2 cs2out 0 {vdd/2}
xcs2 cs2in cs2in vrefp vrefn vcmi cs2out cs2out cs2sum cs2sum hi lo lo hi lo hi lo hi vdd vcmo vdd 0 int2
von_in2 on2in 0 0.6
von_sum2 on2sum 0 dc 0.3 ac 1
von_out2 on2out 0 {vdd/2}
xon2 on2in on2in vrefp vrefn vcmi on2out on2out on2sum on2sum hi lo lo hi lo hi lo hi vdd vcmo vdd 0 int2
voff_in2 off2in 0 0.6
voff_sum2 off2sum 0 dc 0.3 ac 1
voff_out2 off2out 0 {vdd/2}
xoff2 off2in off2in vrefp vrefn vcmi off2out off2out off2sum off2sum hi lo lo lo lo hi lo hi vdd vcmo vdd 0 int2

.control
set num_threads=1

* TOP-PLATE PARASITIC
* The reactive part alone, because an open switch leaks at 125 C.
ac lin 1 1meg 1meg
let omega = 2*pi*1meg
foreach n 1 2
  let cs_ff = 1e15*abs(imag(i(vcs_sum$n)))/omega/2
  let csum_on_ff = 1e15*abs(imag(i(von_sum$n)))/omega/2
  let csum_off_ff = 1e15*abs(imag(i(voff_sum$n)))/omega/2
  let cp_ff = csum_on_ff - csum_off_ff - cs_ff
  let share = cp_ff/cs_ff
  echo "cs_ff$n = $&cs_ff"
  echo "cp_ff$n = $&cp_ff"
  echo "share$n = $&share"
end
.endc
.end
