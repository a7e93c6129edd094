DAC driver testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/dac_driver.spice
.include ../cells/cdac.spice
.option method=gear reltol=1e-4

* supplies through 1 ohm
VVDD vdd_source 0 {vdd}
RVDD vdd_source vdd 1

* references through 10 ohm and 1 nH
VREFP refp_source 0 1.05
RREFP refp_source refp_wire 10
LREFP refp_wire refp 1n
VREFN refn_source 0 0.05
RREFN refn_source refn_wire 10
LREFN refn_wire refn 1n

* Start the trial of bit 9 at 10 ns from a sampled input of -1 V (VINP = 0.05 V,
* VINN = 1.05 V), the largest step on the top plates.
VTRIAL trial_control 0 pwl(0 0 10n 0 11n {vdd})
VIDLE idle 0 0
XBUFFERUP9 up9 trial_control vdd 0 sg13g2_buf_2
XBUFFERUP8 up8 idle vdd 0 sg13g2_buf_2
XBUFFERUP7 up7 idle vdd 0 sg13g2_buf_2
XBUFFERUP6 up6 idle vdd 0 sg13g2_buf_2
XBUFFERUP5 up5 idle vdd 0 sg13g2_buf_2
XBUFFERUP4 up4 idle vdd 0 sg13g2_buf_2
XBUFFERUP3 up3 idle vdd 0 sg13g2_buf_2
XBUFFERUP2 up2 idle vdd 0 sg13g2_buf_2
XBUFFERUP1 up1 idle vdd 0 sg13g2_buf_2
XBUFFERUP0 up0 idle vdd 0 sg13g2_buf_2
XBUFFERDN9 dn9 idle vdd 0 sg13g2_buf_2
XBUFFERDN8 dn8 trial_control vdd 0 sg13g2_buf_2
XBUFFERDN7 dn7 trial_control vdd 0 sg13g2_buf_2
XBUFFERDN6 dn6 trial_control vdd 0 sg13g2_buf_2
XBUFFERDN5 dn5 trial_control vdd 0 sg13g2_buf_2
XBUFFERDN4 dn4 trial_control vdd 0 sg13g2_buf_2
XBUFFERDN3 dn3 trial_control vdd 0 sg13g2_buf_2
XBUFFERDN2 dn2 trial_control vdd 0 sg13g2_buf_2
XBUFFERDN1 dn1 trial_control vdd 0 sg13g2_buf_2
XBUFFERDN0 dn0 trial_control vdd 0 sg13g2_buf_2
XBUFFERDRV drv trial_control vdd 0 sg13g2_buf_2

XDUT up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 drv
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt refp refn vdd 0 dac_driver
XDAC topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt 0 cdac

* hold the sampled charge on the floating plates
.ic v(topp)=0.55 v(topn)=0.55
.ic v(bp9)=0.05 v(bp8)=0.05 v(bp7)=0.05 v(bp6)=0.05 v(bp5)=0.05 v(bp4)=0.05
.ic v(bp3)=0.05 v(bp2)=0.05 v(bp1)=0.05 v(bp0)=0.05 v(bpt)=0.05
.ic v(bn9)=1.05 v(bn8)=1.05 v(bn7)=1.05 v(bn6)=1.05 v(bn5)=1.05 v(bn4)=1.05
.ic v(bn3)=1.05 v(bn2)=1.05 v(bn1)=1.05 v(bn0)=1.05 v(bnt)=1.05

.tran 20p 60n

.control
set num_threads=1
save topp topn up9 bp9 bn9 refp refn vdd_source i(vrefp)
run

* take the final value 50 ns after the trial starts
let half = v(vdd_source)[0] / 2
let difference = v(topp) - v(topn)
let side = v(topp)
let start = -1u
let final_difference = 0
let final_side = 0
let early_difference = 0
meas tran start when v(up9)=$&half rise=1
meas tran final_difference find difference at=60n
meas tran final_side find side at=60n
meas tran early_difference find difference at=50n

* Find the last time each error leaves 0.25 LSB (0.488 mV, differential). A
* waveform still moving 10 ns before the end prints the failing value.
let limit = 0.488m
let error_difference = abs(difference - final_difference)
let error_side = abs(side - final_side)
let leave_difference = 2u
let leave_side = 2u
meas tran leave_difference when error_difference=$&limit cross=last
meas tran leave_side when error_side=$&limit cross=last
let settle_ns = (leave_difference - start) * 1e9
let settle_side_ns = (leave_side - start) * 1e9
if abs(early_difference - final_difference) gt limit / 4
  let settle_ns = 1000
end

* report the step and the charge drawn from REFP
let step_v = final_difference
let refp_charge = 0
meas tran refp_charge integ i(vrefp) from=10n to=60n
let ref_charge_pc = -refp_charge * 1e12

echo "settle_ns = $&settle_ns"
echo "settle_side_ns = $&settle_side_ns"
echo "step_v = $&step_v"
echo "ref_charge_pc = $&ref_charge_pc"
.endc

.end
