OTA DC gain inside integrator 2, phase-2 network closed

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vddbias vddb 0 {vdd}
xbias ib1 ib vcmi vcmo vddb 0 bias
xspare ib1 ib1 vddb vddb sg13_lv_pmos w=8u l=2u ng=4 m=1

* PHASE 2 HELD
vhi hi 0 {vdd}
vlo lo 0 0

* INPUT AT INTEGRATOR 1'S OUTPUT LEVEL, REFERENCE
vin ins 0 {vdd/2}
rinp ins vinp 1k
rinn ins vinn 1k
vrefp refps 0 0.85
rrefp refps vrefp 1k
vrefn refns 0 0.35
rrefn refns vrefn 1k

* SUMMING NODES
* Integrator 2's summing nodes settle at VCMI + 0.6 V - VDD/2, because its Cs
* samples VDD/2 and then sees the reference at 0.6 V.
vsumcm sumcm vcmi {0.6-vdd/2}
vdiff diff 0 dc 0 ac 1
ep sump_source sumcm diff 0 -0.5
en sumn_source sumcm diff 0 0.5
rsump sump_source sump 1k
rsumn sumn_source sumn 1k

xdut vinp vinn vrefp vrefn vcmi outp outn sump sumn lo hi lo hi hi lo lo hi ib vcmo vdd 0 int2

* COMPARATOR AS LOAD
vclk clk 0 0
xcmp outp outn clk q qb dout vdd 0 comparator

.include spice/integrator.spice
.include benches/ota_gain.control
.end
