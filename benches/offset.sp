Comparator offset after auto-zero
.include ../cells/comparator.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/level_shifter.spice
.include ../cells/top_clamp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include offset_rig.spice
.param leakage=0
.param drift=0
.option method=gear reltol=1e-4

.control
set num_threads=1

* Keep trtol at its default of 7, because the XSPICE bridges would lower it
* to 1 and nearly double the run time.
set xtrtol=7
save mark difference topp topn xcomp.outp xcomp.outn xcomp.d2p xcomp.d2n

* Search without auto-zero, then with it at the low and at the high trial common mode
tran 10n 3.7u

* Check that every node of the .ic exists, because a missing one would let the
* operating point store the preamplifier offset; a failed measure voids the run.
meas tran ic_outp find v(xcomp.outp) at=0
meas tran ic_outn find v(xcomp.outn) at=0
meas tran ic_d2p find v(xcomp.d2p) at=0
meas tran ic_d2n find v(xcomp.d2n) at=0
let ic_charge_mv = 1000*((ic_d2p-ic_outp)-(ic_d2n-ic_outn))

* Read each trip point while the next block holds it
meas tran trip_raw find v(difference) when v(mark)=0.5 fall=2
meas tran trip_low find v(difference) when v(mark)=0.5 fall=3
meas tran trip_high find v(difference) when v(mark)=0.5 fall=4
let vos_raw_mv = trip_raw*1000
let vos_mv = trip_low*1000
let vos_high_cm_mv = trip_high*1000

* Take the gain from the two trials 1 mV either side of the auto-zeroed trip point,
* 4 ns before the latch fires in cycles 14 and 15 of the second block
meas tran zeroed_start when v(mark)=0.5 rise=2
let tclk = 71.4e-9
let t_below = zeroed_start + 14.5*tclk - 4e-9
let t_above = zeroed_start + 15.5*tclk - 4e-9
let latch_difference = v(xcomp.outp)-v(xcomp.outn)
let top_difference = v(topp)-v(topn)
meas tran out_below find latch_difference at=$&t_below
meas tran out_above find latch_difference at=$&t_above
meas tran in_below find top_difference at=$&t_below
meas tran in_above find top_difference at=$&t_above
let preamp_gain = (out_above-out_below)/(in_above-in_below)

print ic_charge_mv vos_mv vos_raw_mv vos_high_cm_mv preamp_gain
.endc
