OTA DC gain at the integrator-1 operating point

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
* the bias block has a supply of its own, so i(vdd) is the OTA's alone
vddbias vddb 0 {vdd}
xbias ib ib_spare vcmi vcmo vddb 0 bias
* the spare output sinks into the same diode as an OTA's reference input
xspare ib_spare ib_spare vddb vddb sg13_lv_pmos w=8u l=2u ng=4 m=1

* INPUTS AT VCMI
vdiff diff 0 0
ep inp_source vcmi diff 0 0.5
en inn_source vcmi diff 0 -0.5
rinp inp_source inp 1k
rinn inn_source inn 1k

xdut inp inn outp outn vcmo ib vdd 0 ota

* INTEGRATOR-1 PHASE-2 NETWORK, OPEN AT DC
xcip1 outp inn cap_cmim w=15.77u l=15.77u
xcip2 outp inn cap_cmim w=15.77u l=15.77u
xcip3 outp inn cap_cmim w=15.77u l=15.77u
xcip4 outp inn cap_cmim w=15.77u l=15.77u
xcin1 outn inp cap_cmim w=15.77u l=15.77u
xcin2 outn inp cap_cmim w=15.77u l=15.77u
xcin3 outn inp cap_cmim w=15.77u l=15.77u
xcin4 outn inp cap_cmim w=15.77u l=15.77u
xcsp1 inp 0 cap_cmim w=15.77u l=15.77u
xcsp2 inp 0 cap_cmim w=15.77u l=15.77u
xcsn1 inn 0 cap_cmim w=15.77u l=15.77u
xcsn2 inn 0 cap_cmim w=15.77u l=15.77u
xcpp inp 0 cparasitic c=200f
xcpn inn 0 cparasitic c=200f
xclp outp 0 cparasitic c=30f
xcln outn 0 cparasitic c=30f

.control
set num_threads=1

* Coarse transfer for the swing points, then a fine one around the balance point.
dc vdiff -100m 100m 100u
let vod = v(outp)-v(outn)
let slope = deriv(vod)
meas dc offset find v(diff) when vod=0
meas dc slope_pos find slope when vod=0.686
meas dc slope_neg find slope when vod=-0.686
let worst = min(abs(slope_pos), abs(slope_neg))
let gain_swing_db = 20*log10(worst)
echo "gain_swing_db = $&gain_swing_db"

let low = offset-2m
let high = offset+2m
dc vdiff $&low $&high 2u
let vod = v(outp)-v(outn)
let slope = deriv(vod)
let supply = -i(vdd)
let vocm = (v(outp)+v(outn))/2-v(vcmo)
meas dc slope_rest find slope when vod=0
meas dc supply_rest find supply when vod=0
meas dc vocm_rest find vocm when vod=0
let gain_db = 20*log10(abs(slope_rest))
let idd_ua = supply_rest*1e6
let vocm_err_mv = vocm_rest*1e3

echo "gain_db = $&gain_db"
echo "idd_ua = $&idd_ua"
echo "vocm_err_mv = $&vocm_err_mv"
.endc

.end
