OTA DC gain inside the drawn integrator-1 core, phase-2 network closed

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
* the bias block has a supply of its own, so i(vdd) is the core's alone
vddbias vddb 0 {vdd}
xbias ib ib_spare vcmi vcmo vddb 0 bias
* the spare output sinks into the same diode as an OTA's reference input
xspare ib_spare ib_spare vddb vddb sg13_lv_pmos w=8u l=2u ng=4 m=1

* REFERENCE AND INPUT
vrefp refps 0 0.85
rrefp refps vrefp 1k
vrefn refns 0 0.35
rrefn refns vrefn 1k
vinp inps 0 0.6
rinp inps vinp 1k
vinn inns 0 0.6
rinn inns vinn 1k

* STATIC PHASE 2, DECISION 1
* Top plates on the summing nodes, bottom plates on the references through P2P.
vhigh high 0 {vdd}
rhigh high phhigh 50
vlow low 0 0
rlow low phlow 50

* SUMMING NODES AROUND VCMI
vdiff diff 0 0
ep sump_source vcmi diff 0 0.5
en sumn_source vcmi diff 0 -0.5
rsump sump_source sump 1k
rsumn sumn_source sumn 1k

xdut vinp vinn vrefp vrefn vcmi outp outn sump sumn phlow phhigh phlow phhigh phhigh phlow
+ phlow phhigh ib vcmo vdd 0 int1

* LOAD
* Integrator 2's switched network, in the same phase, as in the modulator
xload outp outn vrefp vrefn vcmi vcmi vcmi vcmo vcmo phlow phhigh phlow phhigh phhigh phlow
+ phlow phhigh vdd 0 int2_sc
.include build/netlist/bias.spice
.include build/netlist/int2_sc.spice

.control
set num_threads=1

* Coarse transfer to find the balance point, then a fine one around it.
dc vdiff -100m 100m 100u
let vod = v(outp)-v(outn)
meas dc offset find v(diff) when vod=0

let low = offset-2m
let high = offset+2m
dc vdiff $&low $&high 2u
let vod = v(outp)-v(outn)
let slope = deriv(vod)
let supply = -i(vdd)
meas dc slope_rest find slope when vod=0
meas dc supply_rest find supply when vod=0
let gain_db = 20*log10(abs(slope_rest))
let idd_ua = supply_rest*1e6

echo "gain_db = $&gain_db"
echo "idd_ua = $&idd_ua"
.endc

.end
