int_noise: sampled noise of both integrators, phase 1 and phase 2 held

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
vrefp refps 0 dc 0.85 ac 1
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

* PHASE 2: TRANSFER, DECISION HIGH
* Noiseless 1 GOhm dividers give the OTA its DC operating point, with the summing
* nodes at 0.30 V (int1) and VCMI + 0.6 V - VDD/2 (int2). Above 110 Hz the loop is
* the integrator's own capacitors.
vb1 vb1 0 {2*0.3-vdd/2}
vb2 vb2 0 {2*(0.9-vdd/2)-vdd/2}
xint1 vinp vinn vrefp vrefn vcmi o1p o1n s1p s1n lo hi lo hi hi lo lo hi ib1 vcmo vdd 0 int1
rf1p o1p s1p 1g noisy=0
rf1n o1n s1n 1g noisy=0
rb1p s1p vb1 1g noisy=0
rb1n s1n vb1 1g noisy=0
xint2 midp midn vrefp vrefn vcmi o2p o2n s2p s2n lo hi lo hi hi lo lo hi ib2 vcmo vdd 0 int2
rf2p o2p s2p 1g noisy=0
rf2n o2n s2n 1g noisy=0
rb2p s2p vb2 1g noisy=0
rb2n s2n vb2 1g noisy=0

* LOADS
xloadp o1p 0 cap_cmim w=9.07u l=9.07u
xloadn o1n 0 cap_cmim w=9.07u l=9.07u
vclk clk 0 0
xcmp o2p o2n clk q qb dout vdd 0 comparator

.control
set num_threads=1

* Each total is read from the integrated plot that the analysis leaves
* current. Totals run from 10 Hz to 10 GHz, which holds every pole of both
* networks. The band figure (15 Hz to 4 kHz) carries the OTA's flicker noise.
noise v(cs1p,cs1n) vin dec 10 10 10g
let sample1_uv = 1e6*onoise_total
echo "sample1_uv = $&sample1_uv"
noise v(cs2p,cs2n) vin dec 10 10 10g
let sample2_uv = 1e6*onoise_total
echo "sample2_uv = $&sample2_uv"
noise v(o1p,o1n) vrefp dec 10 10 10g
let transfer1_uv = 1e6*onoise_total
echo "transfer1_uv = $&transfer1_uv"
noise v(o1p,o1n) vrefp dec 20 15 4k
let band1_uv = 1e6*onoise_total
echo "band1_uv = $&band1_uv"
noise v(o2p,o2n) vrefp dec 10 10 10g
let transfer2_uv = 1e6*onoise_total
echo "transfer2_uv = $&transfer2_uv"
noise v(o2p,o2n) vrefp dec 20 15 4k
let band2_uv = 1e6*onoise_total
echo "band2_uv = $&band2_uv"
.endc
.end
