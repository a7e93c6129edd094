Comparator decision time after a full-scale residue
.include ../cells/comparator.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/level_shifter.spice
.include ../cells/sampler.spice
.include ../cells/bootstrap.spice
.include ../cells/top_clamp.spice
.include ../cells/cdac.spice
.include ../cells/dac_driver.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* Trapezoidal integration takes a fifth off the run time against gear, with the same trip points,
* and reads the delay 1 to 1.5 % longer at slow_hot and slow_cold. KLU stops at 10 ps unless every
* node has a 1 Tohm shunt, which gives the DAC's floating inner nodes a path to ground.
.option method=trap reltol=1e-4 klu rshunt=1e12

.param vddhv=3.3
.param tclk=71.4n
.param code_step={64m/16384}
.param input_common_mode=0.60

* supplies
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 1
Vvddhv vddhv_source 0 {vddhv}
Rvddhv vddhv_source vddhv 1
Vrefp refp_source 0 1.05
Rrefp refp_source refp_wire 10
Lrefp refp_wire refp 1n
Vrefn refn_source 0 0.05
Rrefn refn_source refn_wire 10
Lrefn refn_wire refn 1n
Ibias 0 ibias 10u
Rbias ibias 0 10meg
Cbias ibias 0 1p

* search tick at the clock rate
Vtick tick 0 pulse(0 {vdd} 1n 1n 1n {tclk/2-1n} {tclk})

* search logic
.model sense_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Asense [dec_buffered tick] [dec_d tick_d] sense_bridge
Xdec dec_buffered dec vdd 0 sg13g2_buf_1
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/trip_search.vvp"] delay=10p
Asearch [dec_d tick_d] [c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ mark_d negative_d positive_d trial_d latch_en_d phi_s_d phi_az_d phi_top_d clock_d] search_logic

* Decode the trial: code 512, or all bits up or down for a full-scale residue
.model gate_and d_and(rise_delay=10p fall_delay=10p input_load=1f)
Aup_high [trial_d ~negative_d] up_high_d gate_and
Adown_low [trial_d ~positive_d] down_low_d gate_and

* clock through 50 ohm
.model clock_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n)
Aclock [clock_d] [clock_source] clock_bridge
Rclock clock_source clk 50

* control inputs through kit buffers
.model logic_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.5n t_fall=0.5n)
Alogic [phi_top_d phi_az_d phi_s_d latch_en_d up_high_d positive_d negative_d down_low_d trial_d]
+ [phi_top_a phi_az_a phi_s_a latch_en_a up_high_a up_low_a down_high_a down_low_a drive_a] logic_bridge
Xbuf_phi_top phi_top phi_top_a vdd 0 sg13g2_buf_2
Xbuf_phi_az phi_az phi_az_a vdd 0 sg13g2_buf_2
Xbuf_phi_s phi_s phi_s_a vdd 0 sg13g2_buf_2
Xbuf_latch_en latch_en latch_en_a vdd 0 sg13g2_buf_2
Xbuf_drv drv drive_a vdd 0 sg13g2_buf_2
Xbuf_up9 up9 up_high_a vdd 0 sg13g2_buf_2
Xbuf_up8 up8 up_low_a vdd 0 sg13g2_buf_2
Xbuf_up7 up7 up_low_a vdd 0 sg13g2_buf_2
Xbuf_up6 up6 up_low_a vdd 0 sg13g2_buf_2
Xbuf_up5 up5 up_low_a vdd 0 sg13g2_buf_2
Xbuf_up4 up4 up_low_a vdd 0 sg13g2_buf_2
Xbuf_up3 up3 up_low_a vdd 0 sg13g2_buf_2
Xbuf_up2 up2 up_low_a vdd 0 sg13g2_buf_2
Xbuf_up1 up1 up_low_a vdd 0 sg13g2_buf_2
Xbuf_up0 up0 up_low_a vdd 0 sg13g2_buf_2
Xbuf_dn9 dn9 down_high_a vdd 0 sg13g2_buf_2
Xbuf_dn8 dn8 down_low_a vdd 0 sg13g2_buf_2
Xbuf_dn7 dn7 down_low_a vdd 0 sg13g2_buf_2
Xbuf_dn6 dn6 down_low_a vdd 0 sg13g2_buf_2
Xbuf_dn5 dn5 down_low_a vdd 0 sg13g2_buf_2
Xbuf_dn4 dn4 down_low_a vdd 0 sg13g2_buf_2
Xbuf_dn3 dn3 down_low_a vdd 0 sg13g2_buf_2
Xbuf_dn2 dn2 down_low_a vdd 0 sg13g2_buf_2
Xbuf_dn1 dn1 down_low_a vdd 0 sg13g2_buf_2
Xbuf_dn0 dn0 down_low_a vdd 0 sg13g2_buf_2

* input from the search code
.model level_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n)
Alevel [mark_d c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14]
+ [mark a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14] level_bridge
Bdifference difference 0 v=code_step*(v(a0)+2*v(a1)+4*v(a2)+8*v(a3)+16*v(a4)+32*v(a5)+64*v(a6)+128*v(a7)
+ +256*v(a8)+512*v(a9)+1024*v(a10)+2048*v(a11)+4096*v(a12)+8192*v(a13)+16384*v(a14)-16384)
Bplus input_plus_source 0 v=input_common_mode+v(difference)/2
Bminus input_minus_source 0 v=input_common_mode-v(difference)/2
Rplus input_plus_source vinp 50
Rminus input_minus_source vinn 50

* Stand in for the VB regulator with a source at its settled level behind its output
* capacitor, because with the regulator the operating point converged only through the
* transient fallback and one run took over 600 s. The regulator has its own bench.
VVB vb_source 0 1.925
RVB vb_source vb 1k
CVB vb 0 20p

* circuit under test
Xsampler vinp vinn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
+ phi_s vb vdd 0 sampler
Xclamp topp topn phi_top refp refn vdd vddhv 0 top_clamp
Xcdac topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt 0 cdac
Xdriver up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 drv
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt refp refn vdd 0 dac_driver
Xcomp topn topp phi_az clk latch_en ibias dec decb vdd vddhv 0 comparator

* Start the top plates at VCM, where the clamps hold them in reset, because from the
* operating point's arbitrary level the first clamp pulls VCM down for microseconds
* and the first decisions of the search would run at the wrong common mode.
.ic v(topp)=0.55 v(topn)=0.55

.control
set num_threads=1

* Keep trtol at its default of 7, because the XSPICE bridges would lower it
* to 1 and nearly double the run time.
set xtrtol=7
save clk dec difference mark

* Search the trip point, then run two conversions with 0.5 mV of overdrive
tran 10n 3.9u
let tclk = 71.4e-9

* Write the latch clock and the set-reset output; tools/decision.py takes each delay
* from the falling clock edge to the output at VDD/2, or 1000 ns for a missing or wrong one.
wrdata decision.txt v(clk) v(dec)

* Mark the times file when the search ended at the end of its window, because it then
* runs no overdrive trial, and tools/decision.py refuses such a file.
if vecmax(v(mark)) < 0.5
  echo "decision: the trip search ended at the end of its window, no overdrive trial"
  echo "window_end" > decision_times.txt
else
  meas tran trip find v(difference) when v(mark)=0.5 rise=1
  meas tran overdrive_high when v(mark)=0.5 rise=1
  meas tran overdrive_low when v(mark)=0.5 rise=2
  let trip_mv = (trip-0.5e-3)*1000

* Read each decision 0.2 cycles after the rising edge that ends its trial, where the
* StrongARM is in reset and the set-reset latch alone holds the decision
  let read_high = overdrive_high + 1.2*tclk
  let read_low = overdrive_low + 1.2*tclk
  echo "$&overdrive_high $&read_high high" > decision_times.txt
  echo "$&overdrive_low $&read_low low" >> decision_times.txt
  print trip_mv
end
.endc
