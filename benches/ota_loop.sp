OTA differential and common-mode loop gains in both integrators' phase-2 networks

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias ib1 ib2 vcmi vcmo vdd 0 bias

* Summing nodes are held at 0.30 V (int1) and 0.30+0.6-VDD/2 V (int2) through 1 GOhm
* dividers from the outputs, which also keep the outputs balanced at DC.
vb1 vb1 0 {2*0.3-vdd/2}
vb2 vb2 0 {2*(0.9-vdd/2)-vdd/2}

* SENSE RESISTOR REFERENCE
* The CM loop closes inside the OTA, through the rppd in front of each CMFB sense gate.
* A current source across that resistor acts as a series source of I times R, so Tian's
* method breaks the CM loop there. This bench copy gives R at the corner.
xrref rref 0 0 rppd w=0.5e-6 l=10e-6 b=0 m=1
vrref rref 0 1

* INTEGRATOR 1 IN PHASE 2
xdut1 inp1 inn1 outp1 outn1 vcmo ib1 vdd 0 ota
xci1p1 outp1 sn1 cap_cmim w=15.77u l=15.77u
xci1p2 outp1 sn1 cap_cmim w=15.77u l=15.77u
xci1p3 outp1 sn1 cap_cmim w=15.77u l=15.77u
xci1p4 outp1 sn1 cap_cmim w=15.77u l=15.77u
xci1n1 outn1 sp1 cap_cmim w=15.77u l=15.77u
xci1n2 outn1 sp1 cap_cmim w=15.77u l=15.77u
xci1n3 outn1 sp1 cap_cmim w=15.77u l=15.77u
xci1n4 outn1 sp1 cap_cmim w=15.77u l=15.77u
xcs1p1 sp1 0 cap_cmim w=15.77u l=15.77u
xcs1p2 sp1 0 cap_cmim w=15.77u l=15.77u
xcs1n1 sn1 0 cap_cmim w=15.77u l=15.77u
xcs1n2 sn1 0 cap_cmim w=15.77u l=15.77u

* top-plate parasitic and output load
xcp1p sp1 0 cparasitic c=200f
xcp1n sn1 0 cparasitic c=200f
xcl1p outp1 0 cparasitic c=30f
xcl1n outn1 0 cparasitic c=30f

* bias dividers
rf1p outp1 sn1 1g
rf1n outn1 sp1 1g
rb1p sp1 vb1 1g
rb1n sn1 vb1 1g

* differential break at the inputs
vt1p inp1 sp1 dc 0 ac 0
vt1n inn1 sn1 dc 0 ac 0
it1p 0 sp1 dc 0 ac 0
it1n 0 sn1 dc 0 ac 0

* common-mode break at the sense resistors
ic1p outp1 xdut1.sensep dc 0 ac 0
ic1n outn1 xdut1.sensen dc 0 ac 0
is1p 0 outp1 dc 0 ac 0
is1n 0 outn1 dc 0 ac 0

* INTEGRATOR 2 IN PHASE 2
xdut2 inp2 inn2 outp2 outn2 vcmo ib2 vdd 0 ota
xci2p1 outp2 sn2 cap_cmim w=9.08u l=9.08u
xci2p2 outp2 sn2 cap_cmim w=9.08u l=9.08u
xci2n1 outn2 sp2 cap_cmim w=9.08u l=9.08u
xci2n2 outn2 sp2 cap_cmim w=9.08u l=9.08u
xcs2p sp2 0 cap_cmim w=9.08u l=9.08u
xcs2n sn2 0 cap_cmim w=9.08u l=9.08u

* top-plate parasitic and output load
xcp2p sp2 0 cparasitic c=50f
xcp2n sn2 0 cparasitic c=50f
xcl2p outp2 0 cparasitic c=35f
xcl2n outn2 0 cparasitic c=35f

* bias dividers
rf2p outp2 sn2 1g
rf2n outn2 sp2 1g
rb2p sp2 vb2 1g
rb2n sn2 vb2 1g

* differential break at the inputs
vt2p inp2 sp2 dc 0 ac 0
vt2n inn2 sn2 dc 0 ac 0
it2p 0 sp2 dc 0 ac 0
it2n 0 sn2 dc 0 ac 0

* common-mode break at the sense resistors
ic2p outp2 xdut2.sensep dc 0 ac 0
ic2n outn2 xdut2.sensen dc 0 ac 0
is2p 0 outp2 dc 0 ac 0
is2n 0 outn2 dc 0 ac 0

.control
set num_threads=1
op
let rsense = 1/abs(i(vrref))

* Each loop is driven twice, by its series source and then by its shunt source.

* DIFFERENTIAL LOOP
alter @vt1p[acmag]=0.5
alter @vt1n[acmag]=0.5
alter @vt1n[acphase]=180
alter @vt2p[acmag]=0.5
alter @vt2n[acmag]=0.5
alter @vt2n[acphase]=180
ac dec 40 100 1g
alter @vt1p[acmag]=0
alter @vt1n[acmag]=0
alter @vt2p[acmag]=0
alter @vt2n[acmag]=0
alter @it1p[acmag]=0.5
alter @it1n[acmag]=0.5
alter @it1n[acphase]=180
alter @it2p[acmag]=0.5
alter @it2n[acmag]=0.5
alter @it2n[acphase]=180
ac dec 40 100 1g
alter @it1p[acmag]=0
alter @it1n[acmag]=0
alter @it2p[acmag]=0
alter @it2n[acmag]=0

* COMMON-MODE LOOP
alter @ic1p[acmag]=1
alter @ic1n[acmag]=1
alter @ic2p[acmag]=1
alter @ic2n[acmag]=1
ac dec 40 100 1g
alter @ic1p[acmag]=0
alter @ic1n[acmag]=0
alter @ic2p[acmag]=0
alter @ic2n[acmag]=0
alter @is1p[acmag]=1
alter @is1n[acmag]=1
alter @is2p[acmag]=1
alter @is2n[acmag]=1
ac dec 40 100 1g

* RETURN RATIOS, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv1 = -(ac1.v(sp1)-ac1.v(sn1))/(ac1.v(inp1)-ac1.v(inn1))
let iy1 = ac2.i(vt1n)-ac2.i(vt1p)
let ti1 = (1-iy1)/iy1
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let tv2 = -(ac1.v(sp2)-ac1.v(sn2))/(ac1.v(inp2)-ac1.v(inn2))
let iy2 = ac2.i(vt2n)-ac2.i(vt2p)
let ti2 = (1-iy2)/iy2
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let vx1 = ac3.v(outp1)+ac3.v(outn1)
let cv1 = -vx1/(vx1+2*op1.rsense)
let cy1 = (ac4.v(outp1)-ac4.v(xdut1.sensep)+ac4.v(outn1)-ac4.v(xdut1.sensen))/op1.rsense
let ci1 = (2-cy1)/cy1
let c1 = (cv1*ci1-1)/(cv1+ci1+2)
let vx2 = ac3.v(outp2)+ac3.v(outn2)
let cv2 = -vx2/(vx2+2*op1.rsense)
let cy2 = (ac4.v(outp2)-ac4.v(xdut2.sensep)+ac4.v(outn2)-ac4.v(xdut2.sensen))/op1.rsense
let ci2 = (2-cy2)/cy2
let c2 = (cv2*ci2-1)/(cv2+ci2+2)

* MARGINS
let m1 = db(t1)
let p1 = 180/pi*cph(t1)
let m2 = db(t2)
let p2 = 180/pi*cph(t2)
let mc1 = db(c1)
let pc1 = 180/pi*cph(c1)
let mc2 = db(c2)
let pc2 = 180/pi*cph(c2)
meas ac f1 when m1=0 fall=1
meas ac ph1 find p1 at=f1
meas ac f2 when m2=0 fall=1
meas ac ph2 find p2 at=f2
meas ac fc1 when mc1=0 fall=1
meas ac phc1 find pc1 at=fc1
meas ac fc2 when mc2=0 fall=1
meas ac phc2 find pc2 at=fc2
let pm1_deg = 180+ph1
let pm2_deg = 180+ph2
let cmfb_pm1_deg = 180+phc1
let cmfb_pm2_deg = 180+phc2
let ugf1_mhz = f1/1e6
let ugf2_mhz = f2/1e6
let cmfb_ugf1_mhz = fc1/1e6
let cmfb_ugf2_mhz = fc2/1e6

* The worst integrator's margin and its crossover are the summary figures.
let pm_deg = pm1_deg
let ugf_mhz = ugf1_mhz
if pm2_deg < pm1_deg
  let pm_deg = pm2_deg
  let ugf_mhz = ugf2_mhz
end
let cmfb_pm_deg = cmfb_pm1_deg
let cmfb_ugf_mhz = cmfb_ugf1_mhz
if cmfb_pm2_deg < cmfb_pm1_deg
  let cmfb_pm_deg = cmfb_pm2_deg
  let cmfb_ugf_mhz = cmfb_ugf2_mhz
end

echo "pm1_deg = $&pm1_deg"
echo "pm2_deg = $&pm2_deg"
echo "pm_deg = $&pm_deg"
echo "ugf1_mhz = $&ugf1_mhz"
echo "ugf2_mhz = $&ugf2_mhz"
echo "ugf_mhz = $&ugf_mhz"
echo "cmfb_pm1_deg = $&cmfb_pm1_deg"
echo "cmfb_pm2_deg = $&cmfb_pm2_deg"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cmfb_ugf1_mhz = $&cmfb_ugf1_mhz"
echo "cmfb_ugf2_mhz = $&cmfb_ugf2_mhz"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"
.endc

.end
