* Offset testbench circuit
.param tclk=71.4n
.param code_step={64m/16384}
.param full_scale_trial=0.9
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

* clock through 50 ohm
Vclk clk_source 0 pulse(0 {vdd} 1n 1n 1n {tclk/2-1n} {tclk})
Rclk clk_source clk 50

* search logic in the sequence that the deck asks for
Vsingle single_mode 0 {single*vdd}
Vleakage leakage_mode 0 {leakage*vdd}
.model sense_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Asense [single_mode leakage_mode dec_buffered clk] [single_d leakage_d dec_d tick_d] sense_bridge
Xdec dec_buffered dec vdd 0 sg13g2_buf_1
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/offset_search.vvp"] delay=10p
Asearch [single_d leakage_d dec_d tick_d] [c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ mark_d negative_d positive_d trial_d latch_en_d phi_az_d phi_top_d] search_logic

* phases through kit buffers
.model phase_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.5n t_fall=0.5n)
Aphase [phi_top_d phi_az_d latch_en_d] [phi_top_a phi_az_a latch_en_a] phase_bridge
Xbuf_phi_top phi_top phi_top_a vdd 0 sg13g2_buf_2
Xbuf_phi_az phi_az phi_az_a vdd 0 sg13g2_buf_2
Xbuf_latch_en latch_en latch_en_a vdd 0 sg13g2_buf_2

* trial level on the bottom plates
* The residue that the DAC would leave is applied through 50 ohm on one lumped array a side.
.model level_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n)
Alevel [mark_d trial_d positive_d negative_d c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14]
+ [mark trial positive negative a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14] level_bridge
Bdifference difference 0 v=code_step*(v(a0)+2*v(a1)+4*v(a2)+8*v(a3)+16*v(a4)+32*v(a5)+64*v(a6)+128*v(a7)
+ +256*v(a8)+512*v(a9)+1024*v(a10)+2048*v(a11)+4096*v(a12)+8192*v(a13)+16384*v(a14)-16384)
+ +full_scale_trial*(v(positive)-v(negative))
Bplus bottom_plus_source 0 v=input_common_mode+v(trial)*(decision_common_mode-input_common_mode+v(difference)/2)
Bminus bottom_minus_source 0 v=input_common_mode+v(trial)*(decision_common_mode-input_common_mode-v(difference)/2)
Rplus bottom_plus_source bp 50
Rminus bottom_minus_source bn 50

* Leave out the bottom-plate switches, because the source drives the bottom plates
* in every phase and the switches would only cost run time.
Xclamp topp topn phi_top refp refn vdd vddhv 0 top_clamp

* Lump each side of the DAC into one cap_cmim of the same capacitance, because the
* 2,312 unit instances of the drawn arrays cost most of the run time and the offset does
* not depend on the bit weights. The drawn DAC's bit lines couple 337 fF more into each top
* plate and switch with it (cdac_weights bench at tt), so the lumped capacitor holds them too.
XCP topp bp cap_cmim w=67.37u l=67.37u $ 6.82 pF, 1024 units of 6.48 pF with the sidewall term, and 337 fF
XCN topn bn cap_cmim w=67.37u l=67.37u $ same as XCP
Cw_topp topp 0 192f $ 186 fF of the drawn DAC that no bit line drives and 6 fF of route, as at the top level
Cw_topn topn 0 192f $ same as Cw_topp

Xcomp topp topn phi_az clk latch_en ibias dec decb vdd vddhv 0 comparator

* Start both storage capacitors with equal charge, so that an operating point
* never stores the preamplifier offset when auto-zero is disabled. Start the
* top plates at VCM, where the clamps hold them in reset, because from the
* operating point's arbitrary level the first clamp pulls VCM down by 0.1 V
* and the divider takes microseconds to restore it.
.ic v(xcomp.outp)={0.28*vdd} v(xcomp.outn)={0.28*vdd} v(xcomp.d2p)={vdd-0.29} v(xcomp.d2n)={vdd-0.29}
+ v(topp)=0.55 v(topn)=0.55
