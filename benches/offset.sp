Comparator offset after auto-zero
.include offset_rig.spice
.param leakage=0
.option method=gear reltol=1e-4

.control
set num_threads=1

* Keep trtol at its default of 7, because the XSPICE bridges would lower it
* to 1 and nearly double the run time.
set xtrtol=7
save topp topn difference xcomp.outp xcomp.outn

* Search without and then with auto-zero, one decision per clock period
tran 10n 10.39u
let period = 5*71.4e-9
let start = 1.51e-9
let before_fire = start + 4.5*71.4e-9 - 2e-9

* Read both trip points while the code holds them
let t_raw = start + 14.5*period
let t_zeroed = start + 29*period + 20e-9
meas tran trip_raw find v(difference) at=$&t_raw
meas tran trip find v(difference) at=$&t_zeroed
let vos_raw_mv = trip_raw*1000
let vos_mv = trip*1000

* Take the gain from two auto-zeroed trials about 1 mV apart near the trip point
let latch_difference = v(xcomp.outp)-v(xcomp.outn)
let top_difference = v(topp)-v(topn)
let t_sixth = before_fire + 20*period
let t_seventh = before_fire + 21*period
meas tran out_sixth find latch_difference at=$&t_sixth
meas tran out_seventh find latch_difference at=$&t_seventh
meas tran in_sixth find top_difference at=$&t_sixth
meas tran in_seventh find top_difference at=$&t_seventh
let preamp_gain = (out_seventh-out_sixth)/(in_seventh-in_sixth)

print vos_mv vos_raw_mv preamp_gain
.endc
