Comparator trip shift from floating-node leakage
.include offset_rig.spice
.param leakage=1
.option method=gear reltol=1e-4

.control
set num_threads=1

* Keep trtol at its default of 7, because the XSPICE bridges would lower it
* to 1 and nearly double the run time.
set xtrtol=7
save topp topn difference xcomp.outp xcomp.outn

* Run two conversions: gain pair, reference, ten full-scale trials of one sign, reference
tran 10n 2.46u
let tclk = 71.4e-9
let before_fire = 1.51e-9 + tclk/2 - 2e-9
let latch_difference = v(xcomp.outp)-v(xcomp.outn)
let top_difference = v(topp)-v(topn)

* Sample the latch inputs just before each probe trial fires
let t_low = before_fire + 4*tclk
let t_high = before_fire + 5*tclk
let t_first = before_fire + 6*tclk
let t_last = before_fire + 17*tclk
let t_first_b = before_fire + 22*tclk
let t_last_b = before_fire + 33*tclk
meas tran out_low find latch_difference at=$&t_low
meas tran out_high find latch_difference at=$&t_high
meas tran in_low find top_difference at=$&t_low
meas tran in_high find top_difference at=$&t_high
meas tran bottom_low find v(difference) at=$&t_low
meas tran bottom_high find v(difference) at=$&t_high
meas tran out_first find latch_difference at=$&t_first
meas tran out_last find latch_difference at=$&t_last
meas tran out_first_b find latch_difference at=$&t_first_b
meas tran out_last_b find latch_difference at=$&t_last_b

* Refer the shift to the converter input through the measured gain
let preamp_gain = (out_high-out_low)/(in_high-in_low)
let input_gain = (out_high-out_low)/(bottom_high-bottom_low)
let shift_positive = (out_first-out_last)/input_gain*1000
let shift_negative = (out_first_b-out_last_b)/input_gain*1000
let trip_shift_mv = shift_positive
if abs(shift_negative) > abs(shift_positive)
  let trip_shift_mv = shift_negative
end
print preamp_gain shift_positive shift_negative trip_shift_mv
.endc
