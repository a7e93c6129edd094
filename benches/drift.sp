Comparator offset drift from -40 to 125 C
.include ../cells/comparator.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/level_shifter.spice
.include ../cells/sampler.spice
.include ../cells/cdac.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

.param vddhv=3.3
.param tclk=71.4n
.param start=1.5n
.param trial_difference=0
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

* One decision in the phase order of cycles 0 to 4 of a conversion
Vclock clock_source 0 pulse(0 {vdd} {start} 1n 1n {4.5*tclk-1n} 1)
Rclock clock_source clk 50
Vphi_top phi_top_a 0 pulse(0 {vdd} {start} 0.5n 0.5n {3*tclk-0.5n} 1)
Vphi_az phi_az_a 0 pulse(0 {vdd} {start+0.5*tclk} 0.5n 0.5n {tclk-0.5n} 1)
Vphi_s phi_s_a 0 pulse(0 {vdd} {start+2*tclk} 0.5n 0.5n {1.5*tclk-0.5n} 1)
Vlatch_en latch_en_a 0 pulse(0 {vdd} {start+4*tclk} 0.5n 0.5n 1 2)
Vtrial trial 0 pulse(0 1 {start+4*tclk} 1n 1n 1 2)
Xbuf_phi_top phi_top phi_top_a vdd 0 sg13g2_buf_2
Xbuf_phi_az phi_az phi_az_a vdd 0 sg13g2_buf_2
Xbuf_phi_s phi_s phi_s_a vdd 0 sg13g2_buf_2
Xbuf_latch_en latch_en latch_en_a vdd 0 sg13g2_buf_2

* trial level on the bottom plates
Bplus bottom_plus_source 0 v=input_common_mode+v(trial)*(decision_common_mode-input_common_mode+trial_difference/2)
Bminus bottom_minus_source 0 v=input_common_mode+v(trial)*(decision_common_mode-input_common_mode-trial_difference/2)
Rplus bottom_plus_source bp 50
Rminus bottom_minus_source bn 50

* circuit under test
Xsampler bp bn bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn topp topn phi_s phi_top
+ refp refn vdd vddhv 0 sampler
Xcdac topp topn bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn 0 cdac
Xcomp topp topn phi_az clk latch_en ibias dec decb vdd vddhv 0 comparator
Xdec dec_buffered dec vdd 0 sg13g2_buf_1

* Start the floating top plates at VCM. From an arbitrary operating point the
* first clamp would pull VCM away, and it recovers too slowly for one decision.
.ic v(topp)=0.55 v(topn)=0.55

.control
set num_threads=1
save dec_buffered vdd

* Search the trip point with one short transient per decision, at each end of
* the range. Set the temperature after each reset, because reset restores it.
let code_step = 64e-3/16384
let read_time = 1.5e-9 + 4.5*71.4e-9 + 25e-9
let vos_cold_mv = 1000
let vos_hot_mv = -1000
let index = 0
while index < 2
  let temperature = -40
  if index > 0
    let temperature = 125
  end
  let search_low = 0
  let search_width = 32768
  let step = 0
  while step < 14
    let search_width = search_width/2
    let trial_code = search_low + search_width
    let volts = (trial_code-16384)*code_step
    alterparam trial_difference=$&volts
    reset
    option temp=$&temperature
    tran 10n 350n
    meas tran decided find v(dec_buffered) at=$&read_time
    meas tran supply find v(vdd) at=$&read_time
    if decided < supply/2
      let search_low = trial_code
    end
    let step = step + 1
  end
  let trip_mv = (search_low+1-16384)*code_step*1000
  echo "trip point at $&temperature C: $&trip_mv mV"
  if index > 0
    let vos_hot_mv = trip_mv
  else
    let vos_cold_mv = trip_mv
  end
  let index = index + 1
end
let drift_mv = vos_hot_mv - vos_cold_mv
print vos_cold_mv vos_hot_mv drift_mv
.endc
