int_noise: sampled noise across Cs of both integrators in phase 1

.include spice/integrator.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias ib1 ib2 vcmi vcmo vdd 0 bias
vhi hi 0 {vdd}
vlo lo 0 0

* INPUT AND REFERENCE THROUGH THEIR SOURCE IMPEDANCES
vin ins 0 dc 0.6 ac 1
rinp ins vinp 1k
rinn ins vinn 1k
cpadinp vinp 0 1p
cpadinn vinn 0 1p
vmid mids 0 {vdd/2}
rmidp mids midp 1k
rmidn mids midn 1k
vrefp refps 0 0.85
rrefp refps vrefp 1k
vrefn refns 0 0.35
rrefn refns vrefn 1k
cpadrefp vrefp 0 1p
cpadrefn vrefn 0 1p

* PHASE 1: SAMPLING ON CS
* The switched networks alone, with the OTA side held. The noise across each
* Cs is read through a probe, which adds none.
vsum1 sum1 0 0.3
vout1 out1 0 {vdd/2}
xs1 vinp vinn vrefp vrefn vcmi sum1 sum1 out1 out1 hi lo hi lo lo hi lo hi vdd 0 int1_sc
e1p cs1p 0 xs1.bpp xs1.tpp 1
e1n cs1n 0 xs1.bpn xs1.tpn 1
xs2 midp midn vrefp vrefn vcmi sum1 sum1 out1 out1 hi lo hi lo lo hi lo hi vdd 0 int2_sc
e2p cs2p 0 xs2.bpp xs2.tpp 1
e2n cs2n 0 xs2.bpn xs2.tpn 1

.control
set num_threads=1

* Each total is read from the integrated plot that the analysis leaves
* current. Totals run from 10 Hz to 10 GHz, which holds every pole of both
* networks. The OTAs' noise is taken in open loop by ota1_dc and ota2_dc.
noise v(cs1p,cs1n) vin dec 10 10 10g
let sample1_uv = 1e6*onoise_total
echo "sample1_uv = $&sample1_uv"
noise v(cs2p,cs2n) vin dec 10 10 10g
let sample2_uv = 1e6*onoise_total
echo "sample2_uv = $&sample2_uv"
.endc
.end
