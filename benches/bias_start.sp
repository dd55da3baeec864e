bias: start-up after a supply ramp, output currents, common-mode references and noise

.param kick=0 hold=0

* SUPPLY
* The dc value serves the noise run only: every transient starts from zero with uic.
vsupply source 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
rsupply source vdd 10
vidd vdd vddbias 0

* DEVICE UNDER TEST
xdut ib1 ib2 vcmi vcmo vddbias 0 bias

* LOADS
vload1 vdd load1 0
xload1 ib1 ib1 load1 load1 sg13_lv_pmos w=2u l=4u ng=1 m=1
vload2 vdd load2 0
xload2 ib2 ib2 load2 load2 sg13_lv_pmos w=2u l=4u ng=1 m=1
xcmi vcmi 0 cparasitic c=0.3p
xcmo vcmo 0 cparasitic c=0.3p

* FORCED START
* A 1 uA pulse into the core's NMOS gate after the ramp sets the reference state.
ikick vdd xdut.nbias pulse(0 {kick} 12u 100n 100n 2u 1)

* HELD START
* A bench NMOS keeps the core at zero through the ramp and lets go at 12 us.
vhold holdgate 0 pwl(0 0 1u {hold*vdd} 12u {hold*vdd} 12.1u 0)
xhold xdut.nbias holdgate 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

.control
set num_threads=1

* SUPPLY RAMP
tran 20n 30u uic
meas tran ib1_end find i(vload1) at=30u
meas tran ib2_end find i(vload2) at=30u
meas tran vcmi_end find v(vcmi) at=30u
meas tran vcmo_end find v(vcmo) at=30u
meas tran vdd_end find v(vddbias) at=30u
meas tran idd_end find i(vidd) at=30u
let ib1_ua = ib1_end*1e6
let ib2_ua = ib2_end*1e6
let vcmi = vcmi_end
let vcmo = vcmo_end
let vcmo_err_mv = (vcmo_end - vdd_end/2)*1e3
let idd_ua = idd_end*1e6
print ib1_ua ib2_ua vcmi vcmo vcmo_err_mv idd_ua
set ib1_ramp = $&ib1_end

* FORCED START
alterparam kick=1u
reset
tran 20n 30u uic
meas tran ib1_forced find i(vload1) at=30u
let start_ratio = $ib1_ramp/ib1_forced
print start_ratio
set ib1_reference = $&ib1_forced

* START FROM A HELD ZERO STATE
alterparam kick=0
alterparam hold=1
reset
tran 20n 32u uic
meas tran ib1_held find i(vload1) at=32u
let held_start_ratio = ib1_held/$ib1_reference
print held_start_ratio

* NOISE AT VCMI
alterparam hold=0
reset
noise v(vcmi) vsupply dec 1 1k 1k 1
let rppd_part = sqrt(onoise_n.xdut.xr1.nr1^2 + onoise_n.xdut.xr2.nr1^2 + onoise_n.xdut.xr3.nr1^2 + onoise_n.xdut.xr4.nr1^2)
let vcmi_noise_nv = onoise_spectrum*1e9
let vcmi_rppd_noise_nv = rppd_part*1e9
print vcmi_noise_nv vcmi_rppd_noise_nv
.endc
.end
