VB regulator testbench
.include ../cells/vb_regulator.spice
.option method=gear reltol=1e-4

* supplies through 1 ohm, VDDHV ramped from 0 in 1 us
VVDD vdd_source 0 {vdd}
RVDD vdd_source vdd 1
VVDDHV vddhv_source 0 dc {vddhv} pwl(0 0 1u {vddhv})
RVDDHV vddhv_source vddhv 1

* reference through 10 ohm and 1 nH
VREFP refp_source 0 1.05
RREFP refp_source refp_wire 10
LREFP refp_wire refp 1n

XDUT vb refp vddhv vdd 0 vb_regulator

* Stand in for the two bootstraps with a fixture of ideal switches. In hold (0.9 us
* of each 1 us conversion) each 7 pF boost capacitor sits between VB and VSS and its
* gate line is reset. In tracking its bottom plate is lifted to 0.79 V and its top
* plate meets a 0.6 pF gate line, which takes 1.5 pC at VB = 1.92 V, like a bootstrap
* at the top of the input range.
.model boost_switch sw vt=0.5 vh=0 ron=1k roff=1e12
VHOLD hold_conversion 0 pulse(1 0 898n 1n 1n 101n 1u)
VTRACK track_conversion 0 pulse(0 1 900n 1n 1n 96n 1u)

* stop converting at 25 us in hold, a load step from 3 uA to none
VHOLDSTOP hold hold_conversion pwl(0 0 25u 0 25.001u 1)
VTRACKSTOP track track_conversion pwl(0 0 25u 0 25.001u -1)
VLIFT lift 0 0.79

* positive side
SCHARGEP vb boostp hold 0 boost_switch
SGROUNDP bottomp 0 hold 0 boost_switch
CBOOSTP boostp bottomp 7p
SLINEP boostp linep track 0 boost_switch
SLIFTP bottomp lift track 0 boost_switch
CLINEP linep 0 0.6p
SRESETP linep 0 hold 0 boost_switch

* negative side
SCHARGEN vb boostn hold 0 boost_switch
SGROUNDN bottomn 0 hold 0 boost_switch
CBOOSTN boostn bottomn 7p
SLINEN boostn linen track 0 boost_switch
SLIFTN bottomn lift track 0 boost_switch
CLINEN linen 0 0.6p
SRESETN linen 0 hold 0 boost_switch

.tran 5n 40u 0 10n

.control
set num_threads=1
save vb vddhv vdd refp i(vvddhv) linep
save xdut.bias xdut.tail xdut.mirror xdut.error xdut.zero xdut.drive xdut.stack xdut.source xdut.feedback
run

* take the settled figures over the last five conversions
let settle_start = 20u
let settle_end = 25u
let vb_min_v = 0
let vb_max_v = 0
let vb_v = 0
let line_max_v = 0
meas tran vb_min_v min v(vb) from=$&settle_start to=$&settle_end
meas tran vb_max_v max v(vb) from=$&settle_start to=$&settle_end
meas tran vb_v avg v(vb) from=$&settle_start to=$&settle_end
meas tran line_max_v max v(linep) from=$&settle_start to=$&settle_end
let supply = 0
meas tran supply avg i(vvddhv) from=$&settle_start to=$&settle_end
let supply_ua = -supply * 1e6

* Check every hv device on its gate against source, drain and bulk, and on its
* drain against source, over the start-up and the settled conversions alike.
let rail = v(vddhv)
let core = v(vdd)
let ground = 0 * v(vb)
let bias = v(xdut.bias)
let tail = v(xdut.tail)
let mirror = v(xdut.mirror)
let error = v(xdut.error)
let drive = v(xdut.drive)
let stack = v(xdut.stack)
let source = v(xdut.source)
let feedback = v(xdut.feedback)
let output = v(vb)
let reference = v(refp)
let gate_max = 0
let drain_max = 0
let gate_max = max(gate_max, vecmax(abs(bias - rail)))
let drain_max = max(drain_max, vecmax(abs(bias - rail)))
let gate_max = max(gate_max, max(vecmax(abs(bias - rail)), vecmax(abs(bias - tail))))
let drain_max = max(drain_max, vecmax(abs(tail - rail)))
let gate_max = max(gate_max, max(vecmax(abs(reference - tail)), vecmax(abs(reference - mirror))))
let drain_max = max(drain_max, vecmax(abs(mirror - tail)))
let gate_max = max(gate_max, max(vecmax(abs(feedback - tail)), vecmax(abs(feedback - error))))
let drain_max = max(drain_max, vecmax(abs(error - tail)))
let gate_max = max(gate_max, vecmax(abs(mirror - ground)))
let drain_max = max(drain_max, vecmax(abs(mirror - ground)))
let gate_max = max(gate_max, max(vecmax(abs(mirror - ground)), vecmax(abs(mirror - error))))
let drain_max = max(drain_max, vecmax(abs(error - ground)))
let gate_max = max(gate_max, max(vecmax(abs(error - source)), max(vecmax(abs(error - stack)), vecmax(abs(error - ground)))))
let drain_max = max(drain_max, vecmax(abs(stack - source)))
let gate_max = max(gate_max, vecmax(abs(stack - drive)))
let drain_max = max(drain_max, vecmax(abs(stack - drive)))
let gate_max = max(gate_max, vecmax(abs(drive - rail)))
let drain_max = max(drain_max, vecmax(abs(drive - rail)))
let gate_max = max(gate_max, max(vecmax(abs(drive - rail)), vecmax(abs(drive - output))))
let drain_max = max(drain_max, vecmax(abs(output - rail)))
let gate_max = max(gate_max, max(vecmax(abs(core - output)), max(vecmax(abs(core - drive)), vecmax(abs(core - ground)))))
let drain_max = max(drain_max, vecmax(abs(drive - output)))
let hv_gate_max_v = gate_max
let hv_drain_max_v = drain_max
echo "vb_v = $&vb_v"
echo "vb_min_v = $&vb_min_v"
echo "vb_max_v = $&vb_max_v"
echo "line_max_v = $&line_max_v"
echo "supply_ua = $&supply_ua"
echo "hv_gate_max_v = $&hv_gate_max_v"
echo "hv_drain_max_v = $&hv_drain_max_v"

* Find the start-up time against the settled ripple, not against a level, by
* comparing each conversion with the last one on a 5 ns grid. A run that never
* settles prints 1000.
linearize v(vb)
let points = 200
let periods = 25
let last = (periods - 1) * points
let ripple = v(vb)[last, last + points - 1]
let limit = 0.01 * mean(ripple)
let late = -1
let period = 0
while period lt periods - 1
  let first = period * points
  let deviation = abs(v(vb)[first, first + points - 1] - ripple)
  if vecmax(deviation) gt limit
    let late = period
    let late_deviation = deviation
  end
  let period = period + 1
end
let startup_us = 0
if late ge 0
  let index = points - 1
  while late_deviation[index] le limit
    let index = index - 1
  end
  let startup_us = (late * points + index + 1) * 5n * 1e6
end
if late ge periods - 4
  let startup_us = 1000
end
echo "startup_us = $&startup_us"

* Take the response to the load step, because the loop closes inside the cell
* and cannot be broken from the bench. The overshoot is the swing beyond the
* final value after the first peak, as a share of that peak. Start 50 ns after
* the last reconnection of the boost capacitors, so its dip stays out.
setplot tran1
let step_time = 25.05u
let step_end = 40u
let final = 0
let peak = 0
let peak_time = 0
meas tran final avg v(vb) from=38u to=$&step_end
meas tran peak max v(vb) from=$&step_time to=$&step_end
meas tran peak_time max_at v(vb) from=$&step_time to=$&step_end
let swing = 0
meas tran swing min v(vb) from=$&peak_time to=$&step_end
let overshoot_pct = 100 * (final - swing) / (peak - final)
let band = final + 0.1 * (peak - final)
let step_settle = 0
meas tran step_settle when v(vb)=$&band cross=last td=$&step_time
let step_settle_us = (step_settle - step_time) * 1e6
if step_settle le step_time
  let step_settle_us = 1000
end
if peak_time le step_time
  let overshoot_pct = 1000
end
if peak - final lt 1m
  let overshoot_pct = 1000
end
echo "overshoot_pct = $&overshoot_pct"
echo "step_settle_us = $&step_settle_us"
.endc

.end
