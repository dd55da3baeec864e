clockgen: non-overlap, early lead, data clock skew and supply current

.param period=976.5625n delay=100n
.csparam period={period} delay={delay}

* Kept at 1e-4 for edge times: 1e-3 moves the gaps by 0.2 ns.
.option reltol=1e-4

* SUPPLIES
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* CLOCK
vclock clocksource 0 pulse(0 {vdd} {delay} 2n 2n {period/2-2n} {period})
rclock clocksource clk 50
xclockwire clk 0 cparasitic c=20f

* DECISION
* D alternates and moves 20 ns after each rising CLK edge, once P1 is up.
vdata datasource 0 pulse(0 {vdd} {delay+20n} 1n 1n {period-1n} {2*period})
xdata d datasource bench 0 sg13g2_buf_1

* DEVICE UNDER TEST
xdut clk d p1 p1b p1e p1eb p2 p2b p2e p2eb p2p p2pb p2n p2nb dclk vdd 0 clockgen

* LOADS
* Switch gates of both integrators, and the data clock to the controller
xload1 p1 0 cparasitic c=100f
xload2 p1b 0 cparasitic c=100f
xload3 p1e 0 cparasitic c=100f
xload4 p1eb 0 cparasitic c=100f
xload5 p2e 0 cparasitic c=100f
xload6 p2eb 0 cparasitic c=100f
xload7 p2p 0 cparasitic c=100f
xload8 p2pb 0 cparasitic c=100f
xload9 p2n 0 cparasitic c=100f
xload10 p2nb 0 cparasitic c=100f
xload11 p2 0 cparasitic c=20f
xload12 p2b 0 cparasitic c=20f
xdclk dclkbuf dclk bench 0 sg13g2_buf_1
xwire dclk 0 cparasitic c=10f      ; controller clock wire

.control
set num_threads=1
let stop_time = delay + 8.25*period
tran 0.05n $&stop_time 0 0.5n
let half = 0.5*v(vdd)[0]

* SWITCH DRIVE, HIGH WHILE ON
* A complement output turns its PMOS on when low, so it enters as VDD - v.
let drive_p1 = v(p1)
let drive_p1e = v(p1e)
let drive_p2 = v(p2)
let drive_p2e = v(p2e)
let drive_p2p = v(p2p)
let drive_p2n = v(p2n)
let drive_p1b = v(vdd) - v(p1b)
let drive_p1eb = v(vdd) - v(p1eb)
let drive_p2b = v(vdd) - v(p2b)
let drive_p2eb = v(vdd) - v(p2eb)
let drive_p2pb = v(vdd) - v(p2pb)
let drive_p2nb = v(vdd) - v(p2nb)

* EDGES OF CYCLES 4 AND 5
* D is high in cycle 4 and low in cycle 5, so P2P pulses in the first and P2N in the second.
* The shortest gap runs from the last turn-off of one phase to the first turn-on of the
* other, the longest from the first turn-off to the last turn-on.
let gap_min = period
let gap_max = 0
let lead_min = period
let lead_max = 0
set gated = p2p
set gatedb = p2pb
foreach n 4 5

  * phase 1 off, phase 2 on
  let begin = delay + ($n + 0.25)*period
  let end = begin + period/2
  let off_first = stop_time
  let off_last = 0
  foreach s p1 p1e p1b p1eb
    meas tran off_$s when drive_$s=$&half fall=1 from=$&begin to=$&end > /dev/null
    let off_first = min(off_first, off_$s)
    let off_last = max(off_last, off_$s)
  end
  let on_first = stop_time
  let on_last = 0
  foreach s p2 p2e p2b p2eb $gated $gatedb
    meas tran on_$s when drive_$s=$&half rise=1 from=$&begin to=$&end > /dev/null
    let on_first = min(on_first, on_$s)
    let on_last = max(on_last, on_$s)
  end
  let gap_min = min(gap_min, on_first - off_last)
  let gap_max = max(gap_max, on_last - off_first)
  let lead_min = min(lead_min, min(off_p1 - off_p1e, off_p1b - off_p1eb))
  let lead_max = max(lead_max, max(off_p1 - off_p1e, off_p1b - off_p1eb))
  meas tran dclk_rise when v(dclk)=$&half rise=1 from=$&begin to=$&end > /dev/null
  let dclk_skew = dclk_rise - on_p2

  * phase 2 off, phase 1 on
  let begin = delay + ($n + 0.75)*period
  let end = begin + period/2
  let off_first = stop_time
  let off_last = 0
  foreach s p2 p2e p2b p2eb $gated $gatedb
    meas tran off_$s when drive_$s=$&half fall=1 from=$&begin to=$&end > /dev/null
    let off_first = min(off_first, off_$s)
    let off_last = max(off_last, off_$s)
  end
  let on_first = stop_time
  let on_last = 0
  foreach s p1 p1e p1b p1eb
    meas tran on_$s when drive_$s=$&half rise=1 from=$&begin to=$&end > /dev/null
    let on_first = min(on_first, on_$s)
    let on_last = max(on_last, on_$s)
  end
  let gap_min = min(gap_min, on_first - off_last)
  let gap_max = max(gap_max, on_last - off_first)
  let lead_early = min(off_p2 - off_p2e, off_$gated - off_p2e)
  let lead_early = min(lead_early, min(off_p2b - off_p2eb, off_$gatedb - off_p2eb))
  let lead_late = max(off_p2 - off_p2e, off_$gated - off_p2e)
  let lead_late = max(lead_late, max(off_p2b - off_p2eb, off_$gatedb - off_p2eb))
  let lead_min = min(lead_min, lead_early)
  let lead_max = max(lead_max, lead_late)
  set gated = p2n
  set gatedb = p2nb
end

* FIGURES
let nonoverlap_min_ns = gap_min*1e9
let nonoverlap_max_ns = gap_max*1e9
let lead_min_ns = lead_min*1e9
let lead_max_ns = lead_max*1e9
let dclk_skew_ns = dclk_skew*1e9
print nonoverlap_min_ns nonoverlap_max_ns lead_min_ns lead_max_ns dclk_skew_ns

* SUPPLY CURRENT
* Four cycles, two each of P2P and P2N
let begin = delay + 4*period
let end = delay + 8*period
meas tran supply_avg avg i(vdd) from=$&begin to=$&end > /dev/null
let idd_ua = -supply_avg*1e6
print idd_ua
.endc
.end
