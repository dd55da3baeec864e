comparator: decision time, supply current and offset, test mux on-resistance

.param period=976.5625n delay=100n
.param ramp_start=-20m ramp_stop=20m ramp_cycles=40
.param square=0 overdrive=0.25m
.csparam period={period} delay={delay} supply={vdd}

* Looser settings stop the step control ('timestep too small') at some clock edges and
* near a balanced decision.
.option trtol=1 reltol=1e-4

* SUPPLIES
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vmux muxdd 0 {vdd}

* CLOCK
* The source reaches the buffer through 1 kohm and 1 pF, which round its corners and
* also help the step control at the clock edges.
vclock clocksource 0 pulse(0 {vdd} {delay} 2n 2n {period/2-2n} {period})
rclock clocksource clockin 1k
xclockfilter clockin 0 cparasitic c=1p
xclock clk clockin bench 0 sg13g2_buf_1

* INPUTS
* A ramp for the offset search plus a square wave of +-overdrive for the decision time.
* Both move in the middle of the reset phase, away from the clock edges.
vcm cm 0 {vdd/2}
vrampp rampp cm pwl(0 {ramp_start/2} {delay+0.75*period} {ramp_start/2} {delay+(ramp_cycles+0.75)*period} {ramp_stop/2})
vrampn rampn cm pwl(0 {-ramp_start/2} {delay+0.75*period} {-ramp_start/2} {delay+(ramp_cycles+0.75)*period} {-ramp_stop/2})
vsquarep sourcep rampp pulse({square*overdrive/2} {-square*overdrive/2} {delay+0.75*period} 2n 2n {period-2n} {2*period})
vsquaren sourcen rampn pulse({-square*overdrive/2} {square*overdrive/2} {delay+0.75*period} 2n 2n {period-2n} {2*period})
rsourcep sourcep inp 20k
rsourcen sourcen inn 20k
xloadp inp 0 cparasitic c=0.3p
xloadn inn 0 cparasitic c=0.3p

* DEVICE UNDER TEST
xdut inp inn clk q qb dout vdd 0 comparator

* LOADS
xdata data q bench 0 sg13g2_inv_1      ; D input of clockgen
xdout doutbuf dout bench 0 sg13g2_buf_1
xwire dout 0 cparasitic c=20f

* TEST MUX
vtest testsource 0 0
xtest test testsource bench 0 sg13g2_buf_1
vsignal signal 0 0.6
vprobe muxout signal 1m
xmux signal signal cm test muxout muxn muxdd 0 testmux

.control
set num_threads=1

* MUX ON-RESISTANCE
dc vsignal 0.35 0.85 0.01
let resistance = 1m/abs(i(vprobe))/1k
meas dc mux_ron_kohm max resistance

* OFFSET SEARCH
* Ramps of 4 mV, 1 mV and 0.05 mV a cycle, each stopped at its first high
* decision. Edge k samples the ramp at start + (k - 0.5) steps. The first high
* decision at edge k puts the threshold between edges k - 1 and k, so the
* estimate is start + (k - 1) steps. The next ramp covers one step of the one
* before on either side of that estimate. A stop condition that begins with
* time adds a breakpoint there, which moves the waveform that follows, so each
* condition here begins with a node.
let level = 0.9*supply
set high = "$&level"
let level = delay + period/2
set after_first = "$&level"
set start = -20m
set stop = 20m
set cycles = 10
foreach pass 1 2 3
  alterparam ramp_start = $start
  alterparam ramp_stop = $stop
  alterparam ramp_cycles = $cycles
  reset
  let stop_time = delay + ($cycles + 1)*period
  stop when v(q) > $high when time > $after_first
  tran 1n $&stop_time 0 20n
  delete all
  let half = 0.5*v(vdd)[0]
  meas tran flip when v(q)=$&half rise=1 from=$after_first > /dev/null
  let estimate = $start + (floor((flip - delay)/period) - 1)*($stop - $start)/$cycles
  if $pass = 1
    let start = estimate - 4m
    let stop = estimate + 4m
    set cycles = 8
  else
    let start = estimate - 1m
    let stop = estimate + 1m
    set cycles = 40
  end
  set start = "$&start"
  set stop = "$&stop"
end
let offset = estimate
set offset = "$&offset"
let offset_mv = offset*1k
print offset_mv

* DECISION TIME
* Edge 4 decides high and edge 5 low, each 0.25 mV past the offset.
alterparam ramp_start = $offset
alterparam ramp_stop = $offset
alterparam square = 1
reset
let stop_time = delay + 9*period
* the run stops once edge 8 has passed
let last_edge = delay + 8*period + 20n
stop when v(clk) > v(cm) when time > $&last_edge
tran 0.1n $&stop_time 0 20n
delete all
let half = 0.5*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]
meas tran edge4 when v(clk)=$&half rise=5 > /dev/null
meas tran edge5 when v(clk)=$&half rise=6 > /dev/null
meas tran edge8 when v(clk)=$&half rise=9 > /dev/null
meas tran q_rise when v(q)=$&high rise=1 from=$&edge4 > /dev/null
meas tran q_fall when v(q)=$&low fall=1 from=$&edge5 > /dev/null
let t_decide_ns = max(q_rise - edge4, q_fall - edge5)*1e9
print t_decide_ns

* SUPPLY CURRENT
* Four cycles of alternating decisions, starting in the reset phase
let window_start = edge4 - period/4
let window_end = edge8 - period/4
meas tran supply_avg avg i(vdd) from=$&window_start to=$&window_end > /dev/null
let idd_ua = -supply_avg*1e6
print idd_ua
.endc
.end
