eggzero power at 1 MS/s
.include ../cells/eggzero.spice
.include ../build/logic/sar_control_gates.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* Cap the time step at 0.1 ns: the gate-level netlist stops with a too-small time step
* at longer steps, and on the drawn DAC and redrawn core at 0.2 ns as well. Take gear, because
* with the plate-sharing driver trapezoidal integration stopped at 0.965 us at tt.
.option method=gear reltol=1e-3 klu

* supplies through 1 ohm
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1
Vvddhv vddhv_source 0 {vddhv}
Rvddhv vddhv_source vddhv 1

* references through 10 ohm and 1 nH
Vrefp refp_source 0 1.05
Rrefp refp_source refp_wire 10
Lrefp refp_wire refp 1n
Vrefn refn_source 0 0.05
Rrefn refn_source refn_wire 10
Lrefn refn_wire refn 1n

* bias current into the pin
Ibias 0 ibias 10u
Rbias ibias 0 10Meg
Cbias ibias 0 1p

* clock and reset through 50 ohm
Vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 34.714n 71.4286n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 100n 0 101n {vdd})
Rrst rst_source rst_n 50

* input 0.3 V differential at 0.55 V common mode, through 50 ohm
Vinp vinp_source 0 0.70
Rinp vinp_source vinp 50
Vinn vinn_source 0 0.40
Rinn vinn_source vinn 50

Xadc vinp vinn refp refn ibias clk phi_s phi_top phi_az latch_en
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ drv dec vdd vddhv 0 eggzero
Xlogic clk rst_n dec phi_s phi_top phi_az latch_en
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ drv data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done vdd 0 sar_control

* DATA and DONE pins loaded as by the next block
Cdata9 data9 0 10f
Cdata8 data8 0 10f
Cdata7 data7 0 10f
Cdata6 data6 0 10f
Cdata5 data5 0 10f
Cdata4 data4 0 10f
Cdata3 data3 0 10f
Cdata2 data2 0 10f
Cdata1 data1 0 10f
Cdata0 data0 0 10f
Cdone done 0 10f

.control
set num_threads=1
save vdd vddhv refp refn ibias clk vvdd#branch vvddhv#branch vrefp#branch vrefn#branch vclk#branch
tran 0.1n 1300n

* write pin voltages and delivered currents for the post script
* A source's branch current flows into its positive node, so the delivered current is its negative.
* The bias pin takes the 10 uA of its current source, less what its bench impedance draws.
let i_vdd = -vvdd#branch
let i_vddhv = -vvddhv#branch
let i_refp = -vrefp#branch
let i_refn = -vrefn#branch
let i_ibias = 1e-5 - v(ibias) / 1e7
let i_clk = -vclk#branch
wrdata power.txt v(vdd) i_vdd v(vddhv) i_vddhv v(refp) i_refp v(refn) i_refn v(ibias) i_ibias v(clk) i_clk
.endc
.end
