OTA DC gain inside integrator 1, phase-2 network closed

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
* the bias block has a supply of its own, so i(vdd) is integrator 1's alone
vddbias vddb 0 {vdd}
xbias ib ib_spare vcmi vcmo vddb 0 bias
* the spare output sinks into the same diode as an OTA's reference input
xspare ib_spare ib_spare vddb vddb sg13_lv_pmos w=8u l=2u ng=4 m=1

* PHASE 2 HELD
vhi hi 0 {vdd}
vlo lo 0 0

* INPUT AND REFERENCE AT THEIR LEVELS
vin ins 0 0.6
rinp ins vinp 1k
rinn ins vinn 1k
vrefp refps 0 0.85
rrefp refps vrefp 1k
vrefn refns 0 0.35
rrefn refns vrefn 1k

* SUMMING NODES AROUND VCMI
* SUMN is the OTA's non-inverting input, so the output rises with diff
vdiff diff 0 0
ep sump_source vcmi diff 0 -0.5
en sumn_source vcmi diff 0 0.5
rsump sump_source sump 1k
rsumn sumn_source sumn 1k

xdut vinp vinn vrefp vrefn vcmi outp outn sump sumn lo hi lo hi hi lo lo hi ib vcmo vdd 0 int1

* INTEGRATOR-2 SAMPLING CAPACITORS
xloadp outp 0 cap_cmim w=9.07u l=9.07u
xloadn outn 0 cap_cmim w=9.07u l=9.07u

* The bias is bench circuitry where signoff/int1.toml runs this deck as int1_dc,
* which lists int1 alone.
.include build/netlist/bias.spice

.control
set num_threads=1

* GAIN AGAINST OUTPUT
* Wide enough to reach 0.75 V at ss, 1.14 V, where the gain at the ends is
* near 20 dB. Steps of 50 uV keep the slope smooth where it bends.
dc vdiff -200m 200m 50u
let vod = v(outp)-v(outn)
let slope = deriv(vod)
meas dc offset find v(diff) when vod=0
meas dc slope_pos find slope when vod=0.686
meas dc slope_neg find slope when vod=-0.686
let worst = min(abs(slope_pos), abs(slope_neg))
let gain_swing_db = 20*log10(worst)
echo "gain_swing_db = $&gain_swing_db"
foreach level 100 200 300 400 450 500 550 600 650 700 750
  let target = $level/1000
  meas dc av_pos find slope when vod=$&target
  meas dc av_neg find slope when vod=-$&target
  let av_pos_db = 20*log10(abs(av_pos))
  let av_neg_db = 20*log10(abs(av_neg))
  echo "av_db_p$level = $&av_pos_db"
  echo "av_db_m$level = $&av_neg_db"
end

* GAIN AT REST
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
