Comparator trip shift from floating-node leakage
.include ../cells/comparator.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/level_shifter.spice
.include ../cells/top_clamp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include offset_rig.spice
.param leakage=1
.param single=0
.param input_common_mode=0.60
* Use KLU, which runs about a quarter faster here than the default solver with the same figures.
.option method=gear reltol=1e-4 klu

.control
set num_threads=1

* Keep trtol at its default of 7, because the XSPICE bridges would lower it
* to 1 and nearly double the run time.
set xtrtol=7
save mark topp topn difference xcomp.outp xcomp.outn

* Run two conversions: gain pair, reference, ten full-scale trials of one sign, reference
tran 10n 2.4u
let tclk = 71.4e-9
let latch_difference = v(xcomp.outp)-v(xcomp.outn)
let top_difference = v(topp)-v(topn)

* Sample the latch inputs 4 ns before each probe trial fires; trial k of a block
* fires half a cycle after the rising edge of its cycle 4 + k
meas tran first_start when v(mark)=0.5 rise=1
meas tran second_start when v(mark)=0.5 rise=2
let t_low = first_start + 4.5*tclk - 4e-9
let t_high = first_start + 5.5*tclk - 4e-9
let t_first = first_start + 6.5*tclk - 4e-9
let t_last = first_start + 17.5*tclk - 4e-9
let t_first_b = second_start + 4.5*tclk - 4e-9
let t_last_b = second_start + 15.5*tclk - 4e-9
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
* Find the lowest latch input over both conversions, which must stay above the
* junctions of the auto-zero switches
let latch_input_min_v = min(vecmin(v(xcomp.outp)), vecmin(v(xcomp.outn)))
print preamp_gain shift_positive shift_negative trip_shift_mv latch_input_min_v
.endc
