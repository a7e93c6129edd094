Sampler testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/level_shifter.spice
.include ../cells/bootstrap.spice
.include ../cells/sampler.spice
.include ../cells/top_clamp.spice
.include ../cells/cdac.spice
.option method=gear reltol=1e-4

* supplies through 1 ohm
VVDD vdd_source 0 {vdd}
RVDD vdd_source vdd 1
VVDDHV vddhv_source 0 {vddhv}
RVDDHV vddhv_source vddhv 1

* references through 10 ohm and 1 nH
VREFP refp_source 0 1.05
RREFP refp_source refp_wire 10
LREFP refp_wire refp 1n
VREFN refn_source 0 0.05
RREFN refn_source refn_wire 10
LREFN refn_wire refn 1n

* Stand in for the VB regulator's output with an ideal source behind 20 kohm and
* 5 pF at the node.
.param vb=1.9
VVB vb_source 0 {vb}
RVB vb_source vb 20k
CVB vb 0 5p

* Phases through kit buffers. Start in hold, track through the seven points, then
* hold for the rest of a 1 us conversion and track once more for 107 ns.
VTOP top_control 0 pwl(0 {vdd} 215n {vdd} 216n 0 1011n 0 1012n {vdd} 1215n {vdd} 1216n 0)
VSAMPLE sample_control 0 pwl(0 0 4n 0 5n {vdd} 225n {vdd} 226n 0 1118n 0 1119n {vdd} 1225n {vdd} 1226n 0)
XBUFFERTOP phi_top top_control vdd 0 sg13g2_buf_2
XBUFFERSAMPLE phi_s sample_control vdd 0 sg13g2_buf_2

* Hold each operating point 15 ns, then step each side 50 mV onto it. The points are
* (common mode, differential) = (0.50, 0), (0.50, 1.0), (0.55, 0), (0.55, 0.5),
* (0.55, 1.0), (0.50, -1.0) and (0.55, -1.0), so each side reaches 0 V and 1.05 V.
* After the points the inputs rest at 0 V and 1.05 V for the second conversion.
VINPSOURCE inp_source 0 pwl(0 0.45 15n 0.45 15.1n 0.5 30n 0.5 30.1n 0.95 45n 0.95 45.1n 1.0
+ 60n 1.0 60.1n 0.5 75n 0.5 75.1n 0.55 90n 0.55 90.1n 0.75 105n 0.75 105.1n 0.8
+ 120n 0.8 120.1n 1.0 135n 1.0 135.1n 1.05 150n 1.05 150.1n 0.05 165n 0.05 165.1n 0.0
+ 180n 0.0 180.1n 0.1 195n 0.1 195.1n 0.05 210n 0.05 210.1n 0.0)
VINNSOURCE inn_source 0 pwl(0 0.55 15n 0.55 15.1n 0.5 30n 0.5 30.1n 0.05 45n 0.05 45.1n 0.0
+ 60n 0.0 60.1n 0.6 75n 0.6 75.1n 0.55 90n 0.55 90.1n 0.35 105n 0.35 105.1n 0.3
+ 120n 0.3 120.1n 0.1 135n 0.1 135.1n 0.05 150n 0.05 150.1n 0.95 165n 0.95 165.1n 1.0
+ 180n 1.0 180.1n 1.0 195n 1.0 195.1n 1.05)
RINP inp_source vinp 50
RINN inn_source vinn 50

XDUT vinp vinn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
+ phi_s vb vdd 0 sampler
XCLAMP topp topn phi_top refp refn vdd vddhv 0 top_clamp
XDAC topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt 0 cdac

* Start the floating bottom plates at their inputs, so the first tracking edge does
* not kick the top plates and VCM.
.ic v(bp9)=0.45 v(bp8)=0.45 v(bp7)=0.45 v(bp6)=0.45 v(bp5)=0.45 v(bp4)=0.45 v(bp3)=0.45
+ v(bp2)=0.45 v(bp1)=0.45 v(bp0)=0.45 v(bpt)=0.45
+ v(bn9)=0.55 v(bn8)=0.55 v(bn7)=0.55 v(bn6)=0.55 v(bn5)=0.55 v(bn4)=0.55 v(bn3)=0.55
+ v(bn2)=0.55 v(bn1)=0.55 v(bn0)=0.55 v(bnt)=0.55

* Pace the step of the second transient near 40 ps around the later phase edges, and let
* it run at up to 5 ns in the quiet hold. The four sines load only their own capacitors,
* so the circuit is untouched, and their truncation error holds the step at 32 to 50 ps
* while the window is high. The window stays low in the first transient.
VPACE window 0 pwl(0 0 1010.5n 0 1010.7n 1 1016n 1 1016.2n 0 1117n 0 1117.2n 1 1127n 1 1127.2n 0
+ 1214n 0 1214.2n 1 1233n 1 1233.2n 0)
BPACE0 pace0 0 v=v(window)*sin(2*pi*670meg*time)
BPACE45 pace45 0 v=v(window)*sin(2*pi*670meg*time+pi/4)
BPACE90 pace90 0 v=v(window)*sin(2*pi*670meg*time+pi/2)
BPACE135 pace135 0 v=v(window)*sin(2*pi*670meg*time+3*pi/4)
CPACE0 pace0 0 1p
CPACE45 pace45 0 1p
CPACE90 pace90 0 1p
CPACE135 pace135 0 1p

.control
set num_threads=1
save inp_source inn_source vinp vinn topp topn phi_s phi_top vdd vddhv vdd_source vddhv_source vb vb_source
save bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
save xdut.gatep xdut.gaten xdut.dummyp xdut.dummyn xclamp.gatetop xclamp.gatetopb xclamp.vcm
save xdut.xbootp.hold xdut.xbootp.top xdut.xbootp.bottom xdut.xbootp.lower xdut.xbootp.passgate
save xdut.xbootn.hold xdut.xbootn.top xdut.xbootn.bottom xdut.xbootn.lower xdut.xbootn.passgate
save xdut.xbootp.release xdut.xbootp.cut xdut.xbootp.slope xdut.xbootn.release xdut.xbootn.cut xdut.xbootn.slope
save xclamp.xshifttop.cascodex xclamp.xshifttop.cascodey xclamp.xshifttop.nodex xclamp.xshifttop.nodey
save xclamp.xshifttop.outbuf xclamp.xshifttop.outbbuf

* Run the seven points and the first opening of PHI_S at a 50 ps step, as a run of the
* whole bench at that step would take them. The 1 us conversion follows in a second
* transient, because most of its time points would fall in the quiet hold.
tran 50p 240n


* form the settling error of each side
let bottomp = (512*v(bp9) + 256*v(bp8) + 128*v(bp7) + 64*v(bp6) + 32*v(bp5) + 16*v(bp4) + 8*v(bp3) + 4*v(bp2) + 2*v(bp1) + v(bp0) + v(bpt)) / 1024
let bottomn = (512*v(bn9) + 256*v(bn8) + 128*v(bn7) + 64*v(bn6) + 32*v(bn5) + 16*v(bn4) + 8*v(bn3) + 4*v(bn2) + 2*v(bn1) + v(bn0) + v(bnt)) / 1024
let errorp = v(inp_source) - bottomp + v(topp) - v(xclamp.vcm)
let errorn = v(inn_source) - bottomn + v(topn) - v(xclamp.vcm)
let errord = errorp - errorn
let sourcep = v(inp_source)
let sourcen = v(inn_source)
let sourced = sourcep - sourcen

* Measure the error against vcm, so the slow divider pole after a common-mode
* change stays out of the result. Take each time constant from the e^-1 and
* e^-3 points of the step, which leaves out the edge and the fast poles.
let tau_worst = 0
let tau_low = 1
let tau_high = 0
let point = 0
while point lt 7
  let step_start = 15n + point * 30n
  let step_end = step_start + 14.5n
  let edge_end = step_start + 0.2n
  foreach side p n d
    let before = 0
    let after = 0
    let first = 0
    let third = 2u
    meas tran before find source$side at=$&step_start
    meas tran after find source$side at=$&step_end
    let level_first = (after - before) * exp(-1)
    let level_third = (after - before) * exp(-3)
    meas tran first when error$side=$&level_first cross=1 td=$&edge_end
    meas tran third when error$side=$&level_third cross=1 td=$&edge_end
    let tau_$side = (third - first) / 2
  end
  let tau_worst = max(tau_worst, max(tau_p, tau_n))
  let tau_low = min(tau_low, tau_d)
  let tau_high = max(tau_high, tau_d)
  echo "point $&point: tau p $&tau_p n $&tau_n differential $&tau_d"
  let point = point + 1
end
let tau_ns = tau_worst * 1e9
let tau_spread_ns = (tau_high - tau_low) * 1e9
if max(tau_worst, tau_high) gt 0.5u
  let tau_spread_ns = 1000
end

* Stop here when the model's parameters ask for the tracking points alone.
if $?tracking_only
  quit
end

* find the first phase edges, failing values first
let half = v(vdd_source)[0] / 2
let halfhv = v(vddhv_source)[0] / 2
let rise_first = 1u
let fall_first = 1u
meas tran rise_first when v(phi_s)=$&half rise=1
meas tran fall_first when v(phi_s)=$&half fall=1
let first_settled = rise_first + 5n
let first_end = 14.9n

* bootstrapped gate-source voltage of each side
let vgsp = v(xdut.gatep) - v(vinp)
let vgsn = v(xdut.gaten) - v(vinn)

* find the gate-source range and the turn-on over the first tracking period
foreach side p n
  let low_first = 10
  let high_first = -10
  let ninety_first = 0
  let reach_first = 1u
  meas tran low_first min vgs$side from=$&first_settled to=$&fall_first
  meas tran high_first max vgs$side from=$&first_settled to=$&fall_first
  meas tran ninety_first find vgs$side at=$&first_end
  let ninety_first = 0.9 * ninety_first
  meas tran reach_first when vgs$side=$&ninety_first rise=1 td=$&rise_first
  let low_first_$side = low_first
  let high_first_$side = high_first
  let turn_on_first_$side = reach_first - rise_first
end

* measure the first PHI_TOP edge and the gate line fall, failing values first
let top_fall = 1u
let gate_fall_p = 1u
let gate_fall_n = 1u
let line_half_p = 0
let line_half_n = 0
meas tran top_fall trig v(phi_top) val=$&half fall=1 targ v(xclamp.gatetop) val=$&halfhv fall=1
meas tran line_half_p find v(xdut.gatep) at=$&fall_first
meas tran line_half_n find v(xdut.gaten) at=$&fall_first
let line_half_p = line_half_p / 2
let line_half_n = line_half_n / 2
meas tran gate_fall_p trig v(phi_s) val=$&half fall=1 targ v(xdut.gatep) val=$&line_half_p fall=1
meas tran gate_fall_n trig v(phi_s) val=$&half fall=1 targ v(xdut.gaten) val=$&line_half_n fall=1

* VB at the start of the first tracking period
let vb_first = 0
meas tran vb_first find v(vb) at=$&rise_first

* Take the hold gate-source voltage of every switch against its input and its bottom
* plate from 5 ns after PHI_S opens to the end of this transient.
let hold_start = fall_first + 5n
let hold_opening = -10
foreach node vinp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
  let hold_vgs = v(xdut.gatep) - v($node)
  let hold_part = 10
  meas tran hold_part max hold_vgs from=$&hold_start to=240n
  let hold_opening = max(hold_opening, hold_part)
end
foreach node vinn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
  let hold_vgs = v(xdut.gaten) - v($node)
  let hold_part = 10
  meas tran hold_part max hold_vgs from=$&hold_start to=240n
  let hold_opening = max(hold_opening, hold_part)
end

* Run the whole conversion, taking the figures before 240 ns from the first transient.
tran 5n 1240n

* find the later phase edges, failing values first
let half = v(vdd_source)[0] / 2
let halfhv = v(vddhv_source)[0] / 2
let fall_first = tran1.fall_first
let rise_second = 1u
let fall_second = 1u
meas tran rise_second when v(phi_s)=$&half rise=2
meas tran fall_second when v(phi_s)=$&half fall=2

* End each hold window where PHI_S leaves 10% of VDD, because XKICK starts the turn-on
* before PHI_S reaches VDD/2.
let tenth = v(vdd_source)[0] / 10
let release = 1u
meas tran release when v(phi_s)=$&tenth rise=2
let track_start = rise_second + 5n
let last_hold_start = fall_second + 5n
let end_time = 1240n

* bootstrapped gate-source voltage of each side
let vgsp = v(xdut.gatep) - v(vinp)
let vgsn = v(xdut.gaten) - v(vinn)

* find the gate-source range over both tracking periods
let vgs_low = 10
let vgs_high = -10
foreach side p n
  let low_second = 10
  let high_second = -10
  meas tran low_second min vgs$side from=$&track_start to=$&fall_second
  meas tran high_second max vgs$side from=$&track_start to=$&fall_second
  let vgs_low = min(vgs_low, min(tran1.low_first_$side, low_second))
  let vgs_high = max(vgs_high, max(tran1.high_first_$side, high_second))
end
let bootstrap_vgs_min_v = vgs_low
let bootstrap_vgs_max_v = vgs_high

* Take the droop over the quiet second tracking period, with one side at 0 V and
* the other at 1.05 V.
let droop_worst = 100
let droop_p = 100
let droop_n = 100
foreach side p n
  let settled = 0
  let final = 0
  meas tran settled find vgs$side at=$&track_start
  meas tran final find vgs$side at=$&fall_second
  if settled gt 0.1
    let droop_$side = (settled - final) / settled * 100
  end
end
let droop_pct = max(droop_p, droop_n)

* turn-on to 90% of the gate-source voltage at the end of each tracking start
let turn_on_worst = 1u
let turn_on_p = 1u
let turn_on_n = 1u
foreach side p n
  let ninety_second = 0
  let reach_second = 1u
  meas tran ninety_second find vgs$side at=$&fall_second
  let ninety_second = 0.9 * ninety_second
  meas tran reach_second when vgs$side=$&ninety_second rise=1 td=$&rise_second
  let turn_on_$side = max(tran1.turn_on_first_$side, reach_second - rise_second)
end
let turn_on_ns = max(turn_on_p, turn_on_n) * 1e9

* Take the hold gate-source voltage of every switch against its input and its
* bottom plate, from 5 ns after each opening of PHI_S to the next turn-on, with the
* start of the first hold from the first transient.
let hold_worst = tran1.hold_opening
foreach node vinp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
  let hold_vgs = v(xdut.gatep) - v($node)
  let hold_first = 10
  let hold_last = 10
  meas tran hold_first max hold_vgs from=240n to=$&release
  meas tran hold_last max hold_vgs from=$&last_hold_start to=$&end_time
  let hold_worst = max(hold_worst, max(hold_first, hold_last))
end
foreach node vinn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
  let hold_vgs = v(xdut.gaten) - v($node)
  let hold_first = 10
  let hold_last = 10
  meas tran hold_first max hold_vgs from=240n to=$&release
  meas tran hold_last max hold_vgs from=$&last_hold_start to=$&end_time
  let hold_worst = max(hold_worst, max(hold_first, hold_last))
end
let hold_vgs_max_v = hold_worst

* VB at the start of each tracking period
let vb_second = 0
meas tran vb_second find v(vb) at=$&rise_second
let vb_v = min(tran1.vb_first, vb_second)

* Average the input and VB currents over the second conversion, from the first
* opening of PHI_S to the second.
let period = fall_second - fall_first
let input_current_p = (v(inp_source) - v(vinp)) / 50
let input_current_n = (v(inn_source) - v(vinn)) / 50
let vb_current = (v(vb_source) - v(vb)) / 20k
let charge_p = 1
let charge_n = 1
let charge_vb = 1
meas tran charge_p integ input_current_p from=$&fall_first to=$&fall_second
meas tran charge_n integ input_current_n from=$&fall_first to=$&fall_second
meas tran charge_vb integ vb_current from=$&fall_first to=$&fall_second
let input_current_p_ua = charge_p / period * 1e6
let input_current_n_ua = charge_n / period * 1e6
let vb_current_ua = charge_vb / period * 1e6

* measure the PHI_TOP shifter and the gate line edges, failing values first
let top_rise = 1u
meas tran top_rise trig v(phi_top) val=$&half rise=1 targ v(xclamp.gatetop) val=$&halfhv rise=1
let top_worst = max(top_rise, tran1.top_fall)
let gate_worst = max(max(tran1.gate_fall_p, tran1.gate_fall_n), max(turn_on_p, turn_on_n))
let shifter_delay_ns = max(top_worst, gate_worst) * 1e9

* Take each largest or lowest voltage below over both transients.
foreach run tran1 tran2
  setplot $run

* largest gate line voltage to VSS
  let gate_line = max(vecmax(v(xdut.gatep)), vecmax(v(xdut.gaten)))

* find the largest gate-source, gate-drain and gate-bulk voltage of any hv device
  let rail = v(vddhv)
  let core = v(vdd)
  let output = v(xclamp.gatetop)
  let outputb = v(xclamp.gatetopb)
  let cascodex = v(xclamp.xshifttop.cascodex)
  let cascodey = v(xclamp.xshifttop.cascodey)
  let nodex = v(xclamp.xshifttop.nodex)
  let nodey = v(xclamp.xshifttop.nodey)
  let outbuf = v(xclamp.xshifttop.outbuf)
  let outbbuf = v(xclamp.xshifttop.outbbuf)
  let shifter_max = 0
  let shifter_max = max(shifter_max, vecmax(abs(core - nodex)))
  let shifter_max = max(shifter_max, vecmax(abs(core - cascodex)))
  let shifter_max = max(shifter_max, vecmax(abs(core - nodey)))
  let shifter_max = max(shifter_max, vecmax(abs(core - cascodey)))
  let shifter_max = max(shifter_max, vecmax(abs(nodex - nodey)))
  let shifter_max = max(shifter_max, vecmax(abs(nodex - rail)))
  let shifter_max = max(shifter_max, vecmax(abs(nodey - rail)))
  let shifter_max = max(shifter_max, vecmax(abs(nodex)))
  let shifter_max = max(shifter_max, vecmax(abs(nodey)))
  let shifter_max = max(shifter_max, vecmax(abs(nodex - outbbuf)))
  let shifter_max = max(shifter_max, vecmax(abs(nodey - outbuf)))
  let shifter_max = max(shifter_max, vecmax(abs(outbuf - output)))
  let shifter_max = max(shifter_max, vecmax(abs(outbbuf - outputb)))
  let shifter_max = max(shifter_max, vecmax(abs(outbuf - rail)))
  let shifter_max = max(shifter_max, vecmax(abs(outbbuf - rail)))
  let shifter_max = max(shifter_max, vecmax(abs(outbuf)))
  let shifter_max = max(shifter_max, vecmax(abs(outbbuf)))
  foreach node topp topn xclamp.vcm
    let shifter_max = max(shifter_max, vecmax(abs(v(xclamp.gatetop) - v($node))))
  end

* bootstrap devices of each side
  foreach side p n
    let gate_$side = v(xdut.gate$side)
    let input_$side = v(vin$side)
    let dummy_$side = v(xdut.dummy$side)
  end
  let hold_p = v(xdut.xbootp.hold)
  let hold_n = v(xdut.xbootn.hold)
  let top_p = v(xdut.xbootp.top)
  let top_n = v(xdut.xbootn.top)
  let bottom_p = v(xdut.xbootp.bottom)
  let bottom_n = v(xdut.xbootn.bottom)
  let lower_p = v(xdut.xbootp.lower)
  let lower_n = v(xdut.xbootn.lower)
  let passgate_p = v(xdut.xbootp.passgate)
  let passgate_n = v(xdut.xbootn.passgate)
  let release_p = v(xdut.xbootp.release)
  let release_n = v(xdut.xbootn.release)
  let cut_p = v(xdut.xbootp.cut)
  let cut_n = v(xdut.xbootn.cut)
  let slope_p = v(xdut.xbootp.slope)
  let slope_n = v(xdut.xbootn.slope)
  let bootstrap_max = 0
  let sampling_max = 0
  let phi = v(phi_s)
  let supply = v(vb)
  foreach side p n
    let gate = gate_$side
    let input = input_$side
    let dummy = dummy_$side
    let hold = hold_$side
    let top = top_$side
    let bottom = bottom_$side
    let lower = lower_$side
    let passgate = passgate_$side
    let released = release_$side
    let cut = cut_$side
    let slope = slope_$side
    let terms = abs(phi)
    let terms = max(terms, abs(phi - hold))
    let terms = max(terms, abs(phi - core))
    let terms = max(terms, abs(hold))
    let terms = max(terms, abs(hold - gate))
    let terms = max(terms, abs(hold - bottom))
    let terms = max(terms, abs(hold - lower))
    let terms = max(terms, abs(dummy - lower))
    let terms = max(terms, abs(gate - top))
    let terms = max(terms, abs(gate - supply))
    let terms = max(terms, abs(passgate - top))
    let terms = max(terms, abs(passgate - gate))
    let terms = max(terms, abs(gate - bottom))
    let terms = max(terms, abs(gate))
    let terms = max(terms, abs(gate - input))
    let terms = max(terms, abs(gate - dummy))
    let terms = max(terms, abs(passgate - bottom))
    let terms = max(terms, abs(phi - passgate))
    let terms = max(terms, abs(phi - bottom))
    let terms = max(terms, abs(passgate - supply))
    let terms = max(terms, abs(dummy))
    let terms = max(terms, abs(dummy - supply))
    let terms = max(terms, abs(gate - released))
    let terms = max(terms, abs(gate - cut))
    let terms = max(terms, abs(hold - cut))
    let terms = max(terms, abs(hold - slope))
    let terms = max(terms, abs(released - passgate))
    let terms = max(terms, abs(released - top))
    let terms = max(terms, abs(dummy - slope))
    let bootstrap_max = max(bootstrap_max, vecmax(terms))
  end

* sampling switches and dummies
  foreach node vinp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
    let sampling_max = max(sampling_max, vecmax(abs(v(xdut.gatep) - v($node))))
  end
  foreach node vinn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
    let sampling_max = max(sampling_max, vecmax(abs(v(xdut.gaten) - v($node))))
  end
  foreach node bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
    let sampling_max = max(sampling_max, vecmax(abs(v(xdut.dummyp) - v($node))))
  end
  foreach node bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
    let sampling_max = max(sampling_max, vecmax(abs(v(xdut.dummyn) - v($node))))
  end
  let sampling_max = max(sampling_max, vecmax(abs(v(xdut.gatep))))
  let sampling_max = max(sampling_max, vecmax(abs(v(xdut.gaten))))

* find the lowest top plate, which must stay clear of the clamp junctions
  let top_min = min(vecmin(v(topp)), vecmin(v(topn)))
end
let gate_line_max_v = max(tran1.gate_line, gate_line)
let hv_gate_shifter_v = max(tran1.shifter_max, shifter_max)
let hv_gate_bootstrap_v = max(tran1.bootstrap_max, bootstrap_max)
let hv_gate_sampling_v = max(tran1.sampling_max, sampling_max)
let hv_gate_max_v = max(hv_gate_shifter_v, max(hv_gate_bootstrap_v, hv_gate_sampling_v))
let top_min_v = min(tran1.top_min, top_min)
let tau_ns = tran1.tau_ns
let tau_spread_ns = tran1.tau_spread_ns

echo "tau_ns = $&tau_ns"
echo "tau_spread_ns = $&tau_spread_ns"
echo "vb_v = $&vb_v"
echo "bootstrap_vgs_min_v = $&bootstrap_vgs_min_v"
echo "bootstrap_vgs_max_v = $&bootstrap_vgs_max_v"
echo "droop_pct = $&droop_pct"
echo "turn_on_ns = $&turn_on_ns"
echo "gate_line_max_v = $&gate_line_max_v"
echo "hold_vgs_max_v = $&hold_vgs_max_v"
echo "shifter_delay_ns = $&shifter_delay_ns"
echo "hv_gate_shifter_v = $&hv_gate_shifter_v"
echo "hv_gate_bootstrap_v = $&hv_gate_bootstrap_v"
echo "hv_gate_sampling_v = $&hv_gate_sampling_v"
echo "hv_gate_max_v = $&hv_gate_max_v"
echo "top_min_v = $&top_min_v"
echo "input_current_p_ua = $&input_current_p_ua"
echo "input_current_n_ua = $&input_current_n_ua"
echo "vb_current_ua = $&vb_current_ua"
.endc

.end
