int1_step: integrator 1 settling after a 0.25 V differential step

.param vind=0
.param ramp=2u
.include benches/int1_fixture.spice

* carries the solver through the gaps where both plates of Cs float
.options abstol=1e-9

* D toggles each cycle just after P1 rises, so the output steps by 0.25 V each phase 2
vds ds 0 pulse(0 {vdd} 30n 2n 2n {period-2n} {2*period})

.control
set num_threads=1
save v(o1p) v(o1n) v(p2) v(p2e) v(halfref)

* RUN UNTIL PHASE 2 ENDS AFTER THE EIGHTH RISE OF P2
* The eighth rise comes between 6.3 and 8.3 us, depending on the pulses of the
* power-up, so the run pauses about every 0.5 us to count the rises and ends
* 600 ns after the eighth. A stop condition that begins with time adds a
* breakpoint there, which moves the waveform that follows, so each condition
* begins with P2.
stop when v(p2) gt v(halfref) when time gt 6u
tran 20n 10u 0 1n uic
let half = v(halfref)[0]
while time[length(time)-1] lt 10u
  let count = length(time)
  let high = v(p2) gt half
  let rises = mean(high[1,count-1] gt high[0,count-2])*(count-1)
  delete all
  if rises ge 8
    meas tran rise_last when v(p2)=$&half rise=8 > /dev/null
    let pause = rise_last + 600n
    if time[length(time)-1] gt pause
      break
    end
    stop when v(p2) lt v(halfref) when time gt $&pause
    resume
    break
  end
  let pause = time[length(time)-1] + 0.5u
  stop when v(p2) gt v(halfref) when time gt $&pause
  resume
end
let vod = v(o1p) - v(o1n)

* STEP DOWN AND STEP UP
meas tran rise_a when v(p2)=$&half rise=7
meas tran rise_b when v(p2)=$&half rise=8
meas tran end_a when v(p2e)=$&half fall=1 td=$&rise_a
meas tran end_b when v(p2e)=$&half fall=1 td=$&rise_b
* the start is read before the edge, where the switches have not moved yet
let t_a0 = rise_a - 100n
let t_b0 = rise_b - 100n
let t_a = rise_a + 400n
let t_a_end = end_a - 1n
let t_b = rise_b + 400n
let t_b_end = end_b - 1n
meas tran start_a find vod at=$&t_a0
meas tran at_a find vod at=$&t_a
meas tran final_a find vod at=$&t_a_end
meas tran start_b find vod at=$&t_b0
meas tran at_b find vod at=$&t_b
meas tran final_b find vod at=$&t_b_end

let step_a_mv = 1000*(final_a - start_a)
let step_b_mv = 1000*(final_b - start_b)
let error_a_pct = 100*abs(at_a - final_a)/abs(final_a - start_a)
let error_b_pct = 100*abs(at_b - final_b)/abs(final_b - start_b)
compose errors values $&error_a_pct $&error_b_pct
let settle_error_pct = vecmax(errors)
let phase2_ns = 1e9*(end_a - rise_a)
print step_a_mv step_b_mv error_a_pct error_b_pct settle_error_pct phase2_ns
.endc
.end
