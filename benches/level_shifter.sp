Level shifter testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/level_shifter.spice
.option method=gear reltol=1e-4

* supplies through 1 ohm
VVDD vdd_source 0 {vdd}
RVDD vdd_source vdd 1
VVDDHV vddhv_source 0 {vddhv}
RVDDHV vddhv_source vddhv 1

* control input through a kit buffer
VCONTROL control 0 pulse(0 {vdd} 10n 1n 1n 40n 100n)
XBUFFER in control vdd 0 sg13g2_buf_2

XSHIFTER in out outb vdd vddhv 0 level_shifter

* Load OUT with the gates of both top-plate clamps, channels held at VCM. This is
* the heaviest load of any shifter since the bootstraps drive the sampling switches.
VCHANNEL channel 0 0.55
XLOADCLAMPS channel out channel 0 sg13_hv_nmos w=48u l=0.6u ng=8

.tran 20p 110n

.control
set num_threads=1
save in out outb vdd_source vddhv_source
run

* set thresholds from the supplies
let half = v(vdd_source)[0] / 2
let halfhv = v(vddhv_source)[0] / 2

* measure every edge, failing values first
let rise_out = 1u
let fall_out = 1u
let rise_outb = 1u
let fall_outb = 1u
meas tran rise_out trig v(in) val=$&half rise=1 targ v(out) val=$&halfhv rise=1
meas tran fall_out trig v(in) val=$&half fall=1 targ v(out) val=$&halfhv fall=1
meas tran fall_outb trig v(in) val=$&half rise=1 targ v(outb) val=$&halfhv fall=1
meas tran rise_outb trig v(in) val=$&half fall=1 targ v(outb) val=$&halfhv rise=1

* take the worst edge
let worst = max(max(rise_out, fall_out), max(rise_outb, fall_outb))
let shifter_delay_ns = worst * 1e9

* measure swing at the end of each phase
let out_high = 0
let out_low = 1000
meas tran out_high find v(out) at=49n
meas tran out_low find v(out) at=99n
let shifter_swing_v = out_high - out_low
let shifter_swing_ratio = shifter_swing_v / (2 * halfhv)

echo "shifter_delay_ns = $&shifter_delay_ns"
echo "shifter_swing_v = $&shifter_swing_v"
echo "shifter_swing_ratio = $&shifter_swing_ratio"
.endc

.end
