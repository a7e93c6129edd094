Comparator input-referred noise estimate
.include ../cells/comparator.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/level_shifter.spice

.param vddhv=3.3
.param conversion_common_mode=0.505

* supplies
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1
Vvddhv vddhv_source 0 {vddhv}
Rvddhv vddhv_source vddhv 1
Ibias 0 ibias 10u
Rbias ibias 0 10meg
Cbias ibias 0 1p

* Drive both inputs from one differential source, so the figure is differential
Vdifference difference 0 dc 0 ac 1
Eplus inp common difference 0 0.5
Eminus inn common difference 0 -0.5
Vcommon common 0 {conversion_common_mode}

* Hold the latch in reset and the auto-zero switches open
Vclock clk 0 {vdd}
Venable latch_en 0 0
Vphi_az phi_az 0 0
Xcomp inp inn phi_az clk latch_en ibias dec decb vdd vddhv 0 comparator

.control
set num_threads=1

* Take the gain at 1 MHz and the bandwidth at the latch inputs
ac dec 20 1e5 1e10
let gain = mag(v(xcomp.outp)-v(xcomp.outn))
meas ac preamp_gain find gain at=1e6
let corner_gain = preamp_gain/sqrt(2)
meas ac bandwidth_hz when gain=$&corner_gain fall=1
set gain_value = $&preamp_gain
set bandwidth_value = $&bandwidth_hz

* Integrate the output noise over 1 MHz to 10 GHz and refer it to the input
* through the 1 MHz gain. Output offset storage removes noise below the
* conversion rate, and the two stages roll off far below 10 GHz. Note that
* ngspice gives onoise_total as an rms voltage, not a power.
noise v(xcomp.outp,xcomp.outn) vdifference dec 20 1e6 1e10
setplot noise2
let noise_gain = $gain_value
let bandwidth_mhz = $bandwidth_value/1e6
let noise_uv_rms = onoise_total/noise_gain*1e6
print noise_gain bandwidth_mhz noise_uv_rms
.endc
