uc2: production test with the controller in Icarus

* The input stays at 100 mV, so a mux that failed to short it would read near 154.
.param vind=0.1
.include benches/modulator_fixture.spice

* TESTER
vrst rsts 0 pwl(0 0 1u 0 1.002u {vdd})
vtm tms 0 pwl(0 0 3u 0 3.002u {vdd})

* CONTROLLER
* The bridges only cross between the analog and event domains: the controller
* reads DCLK and DOUT after their kit loads and drives TEST through a kit buffer.
vone ones 0 {vdd}
abridge_in [dclkl rsts tms doutl ones] [clk_d rst_d tm_d dout_d one_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
azero zero_d tie_low
.model tie_low d_pulldown
* win_lo = 124 and win_hi = 132, most significant bit first
actrl [clk_d rst_d tm_d dout_d
+ zero_d zero_d one_d one_d one_d one_d one_d zero_d zero_d
+ zero_d one_d zero_d zero_d zero_d zero_d one_d zero_d zero_d]
+ [test_en_d count8 count7 count6 count5 count4 count3 count2 count1 count0 done_d pass_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/emmsd_ctrl_cosim"]
abridge_out [test_en_d count8 count7 count6 count5 count4 count3 count2 count1 count0 done_d pass_d]
+ [test_en_a c8 c7 c6 c5 c4 c3 c2 c1 c0 done pass] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xten test test_en_a vdig 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice lowers trtol from 7 to 1 as soon as an XSPICE device is in the
* circuit, which doubles the time points at every clock edge. xtrtol keeps the
* step control of the other modulator records.
set xtrtol=40
save v(vdd) v(dclk) v(dout) i(vdd) v(halfref) v(test) v(test_en_a) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
+ v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(done) v(pass)
tran 50n 292u uic
rusage traniter accept rejected

* CONTROLLER'S VERDICT
let half = v(halfref)[0]
let last = length(v(done)) - 1
let bits = 0
let weight = 1
foreach node c0 c1 c2 c3 c4 c5 c6 c7 c8
  let bits = bits + weight*(v($node)[last] gt half)
  let weight = 2*weight
end
let count = bits
let done_flag = v(done)[last] gt half
let pass_flag = v(pass)[last] gt half
print count done_flag pass_flag

* ANALOG FIGURES OVER THE COUNT
meas tran test_on when v(test)=$&half rise=1
meas tran idd_avg avg i(vdd) from=$&test_on to=291u
meas tran vsum1p avg v(xdut.s1p) from=$&test_on to=291u
meas tran vsum1n avg v(xdut.s1n) from=$&test_on to=291u
meas tran vsum2p avg v(xdut.s2p) from=$&test_on to=291u
meas tran vsum2n avg v(xdut.s2n) from=$&test_on to=291u
let idd_ua = -1e6*idd_avg
let vsum1_cm = (vsum1p + vsum1n)/2
let vsum2_cm = (vsum2p + vsum2n)/2
print idd_ua vsum1_cm vsum2_cm
wrdata dout.txt v(vdd) v(dclk) v(dout) v(test)
.endc
.end
