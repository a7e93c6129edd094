* Offset testbench circuit
.include ../cells/comparator.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/level_shifter.spice
.include ../cells/sampler.spice
.include ../cells/cdac.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vddhv=3.3
.param tclk=71.4n
.param code_step={64m/16384}
.param full_scale_trial=0.9
.param input_common_mode=0.60
.param decision_common_mode=0.55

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

* search logic, in the leakage sequence where the deck asks for it
Vmode_high mode_high 0 0
Vmode_low mode_low 0 {leakage*vdd}
.model sense_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Asense [mode_high mode_low dec_buffered tick] [mode_high_d mode_low_d dec_d tick_d] sense_bridge
Xdec dec_buffered dec vdd 0 sg13g2_buf_1
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/trip_search.vvp"] delay=10p
Asearch [mode_high_d mode_low_d dec_d tick_d] [c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ negative_d positive_d trial_d latch_en_d phi_s_d phi_az_d phi_top_d clock_d] search_logic

* The search logic clocks the latch only where it is enabled, because every
* idle clock edge costs simulation time.
.model clock_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n)
Aclock [clock_d] [clock_source] clock_bridge
Rclock clock_source clk 50

* phases through kit buffers
.model phase_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.5n t_fall=0.5n)
Aphase [phi_top_d phi_az_d phi_s_d latch_en_d] [phi_top_a phi_az_a phi_s_a latch_en_a] phase_bridge
Xbuf_phi_top phi_top phi_top_a vdd 0 sg13g2_buf_2
Xbuf_phi_az phi_az phi_az_a vdd 0 sg13g2_buf_2
Xbuf_phi_s phi_s phi_s_a vdd 0 sg13g2_buf_2
Xbuf_latch_en latch_en latch_en_a vdd 0 sg13g2_buf_2

* trial level
.model level_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n)
Alevel [trial_d positive_d negative_d c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14]
+ [trial positive negative a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14] level_bridge
Bdifference difference 0 v=code_step*(v(a0)+2*v(a1)+4*v(a2)+8*v(a3)+16*v(a4)+32*v(a5)+64*v(a6)+128*v(a7)
+ +256*v(a8)+512*v(a9)+1024*v(a10)+2048*v(a11)+4096*v(a12)+8192*v(a13)+16384*v(a14)-16384)
+ +full_scale_trial*(v(positive)-v(negative))
Bplus bottom_plus_source 0 v=input_common_mode+v(trial)*(decision_common_mode-input_common_mode+v(difference)/2)
Bminus bottom_minus_source 0 v=input_common_mode+v(trial)*(decision_common_mode-input_common_mode-v(difference)/2)
Rplus bottom_plus_source bp 50
Rminus bottom_minus_source bn 50

* circuit under test
Xsampler bp bn bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn topp topn phi_s phi_top
+ refp refn vdd vddhv 0 sampler
Xcdac topp topn bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn 0 cdac
Xcomp topp topn phi_az clk latch_en ibias dec decb vdd vddhv 0 comparator

* Start both storage capacitors with equal charge, so that an operating point
* never stores the preamplifier offset when auto-zero is disabled.
.ic v(xcomp.outp)={0.28*vdd} v(xcomp.outn)={0.28*vdd}
+ v(xcomp.xpreamp.d2p)={vdd-0.29} v(xcomp.xpreamp.d2n)={vdd-0.29}
