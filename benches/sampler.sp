Sampler testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/level_shifter.spice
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

* phases through kit buffers
VTOP top_control 0 pwl(0 {vdd} 215n {vdd} 216n 0 235n 0 236n {vdd})
VSAMPLE sample_control 0 pwl(0 {vdd} 225n {vdd} 226n 0 245n 0 246n {vdd})
XBUFFERTOP phi_top top_control vdd 0 sg13g2_buf_2
XBUFFERSAMPLE phi_s sample_control vdd 0 sg13g2_buf_2

* Start tracking, so the operating point puts vcm on its divider value. Hold
* each operating point 15 ns, then step both sides 50 mV onto it. The points are
* (common mode, differential) = (0.50, 0), (0.50, 0.9), (0.55, 0), (0.55, 0.5),
* (0.55, 1.0), (0.60, 0) and (0.60, 0.9).
VINPSOURCE inp_source 0 pwl(0 0.45 15n 0.45 15.1n 0.5 30n 0.5 30.1n 0.9 45n 0.9 45.1n 0.95
+ 60n 0.95 60.1n 0.5 75n 0.5 75.1n 0.55 90n 0.55 90.1n 0.75 105n 0.75 105.1n 0.8
+ 120n 0.8 120.1n 1.0 135n 1.0 135.1n 1.05 150n 1.05 150.1n 0.55 165n 0.55 165.1n 0.6
+ 180n 0.6 180.1n 1.0 195n 1.0 195.1n 1.05)
VINNSOURCE inn_source 0 pwl(0 0.55 15n 0.55 15.1n 0.5 30n 0.5 30.1n 0.1 45n 0.1 45.1n 0.05
+ 60n 0.05 60.1n 0.6 75n 0.6 75.1n 0.55 90n 0.55 90.1n 0.35 105n 0.35 105.1n 0.3
+ 120n 0.3 120.1n 0.1 135n 0.1 135.1n 0.05 150n 0.05 150.1n 0.65 165n 0.65 165.1n 0.6
+ 180n 0.6 180.1n 0.2 195n 0.2 195.1n 0.15)
RINP inp_source vinp 50
RINN inn_source vinn 50

XDUT vinp vinn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
+ phi_s vdd vddhv 0 sampler
XCLAMP topp topn phi_top refp refn vdd vddhv 0 top_clamp
XDAC topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt 0 cdac

.tran 50p 255n

.control
set num_threads=1
save inp_source inn_source vinp vinn topp topn phi_s phi_top vddhv vdd_source vddhv_source
save bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
save xdut.gatesample xclamp.gatetop xclamp.vcm
save vdd xdut.gatesampleb xclamp.gatetopb xdut.dummygate
save xdut.xshiftsample.cascodex xdut.xshiftsample.cascodey xdut.xshiftsample.nodex xdut.xshiftsample.nodey
save xdut.xshiftsample.outbuf xdut.xshiftsample.outbbuf
save xclamp.xshifttop.cascodex xclamp.xshifttop.cascodey xclamp.xshifttop.nodex xclamp.xshifttop.nodey
save xclamp.xshifttop.outbuf xclamp.xshifttop.outbbuf
run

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

* measure both shifters on both edges, failing values first
let half = v(vdd_source)[0] / 2
let halfhv = v(vddhv_source)[0] / 2
let sample_rise = 1u
let sample_fall = 1u
let top_rise = 1u
let top_fall = 1u
meas tran sample_rise trig v(phi_s) val=$&half rise=1 targ v(xdut.gatesample) val=$&halfhv rise=1
meas tran sample_fall trig v(phi_s) val=$&half fall=1 targ v(xdut.gatesample) val=$&halfhv fall=1
meas tran top_rise trig v(phi_top) val=$&half rise=1 targ v(xclamp.gatetop) val=$&halfhv rise=1
meas tran top_fall trig v(phi_top) val=$&half fall=1 targ v(xclamp.gatetop) val=$&halfhv fall=1
let delay_worst = max(max(sample_rise, sample_fall), max(top_rise, top_fall))
let shifter_delay_ns = delay_worst * 1e9

* find the largest gate-source and gate-drain voltage of any hv device
let gate_max = 0
let output_xshiftsample = v(xdut.gatesample)
let outputb_xshiftsample = v(xdut.gatesampleb)
let cascodex_xshiftsample = v(xdut.xshiftsample.cascodex)
let cascodey_xshiftsample = v(xdut.xshiftsample.cascodey)
let nodex_xshiftsample = v(xdut.xshiftsample.nodex)
let nodey_xshiftsample = v(xdut.xshiftsample.nodey)
let outbuf_xshiftsample = v(xdut.xshiftsample.outbuf)
let outbbuf_xshiftsample = v(xdut.xshiftsample.outbbuf)
let output_xshifttop = v(xclamp.gatetop)
let outputb_xshifttop = v(xclamp.gatetopb)
let cascodex_xshifttop = v(xclamp.xshifttop.cascodex)
let cascodey_xshifttop = v(xclamp.xshifttop.cascodey)
let nodex_xshifttop = v(xclamp.xshifttop.nodex)
let nodey_xshifttop = v(xclamp.xshifttop.nodey)
let outbuf_xshifttop = v(xclamp.xshifttop.outbuf)
let outbbuf_xshifttop = v(xclamp.xshifttop.outbbuf)
foreach shifter xshiftsample xshifttop
  let output = output_$shifter
  let outputb = outputb_$shifter
  let cascodex = cascodex_$shifter
  let cascodey = cascodey_$shifter
  let nodex = nodex_$shifter
  let nodey = nodey_$shifter
  let outbuf = outbuf_$shifter
  let outbbuf = outbbuf_$shifter
  let rail = v(vddhv)
  let core = v(vdd)
  let gate_max = max(gate_max, vecmax(abs(core - nodex)))
  let gate_max = max(gate_max, vecmax(abs(core - cascodex)))
  let gate_max = max(gate_max, vecmax(abs(core - nodey)))
  let gate_max = max(gate_max, vecmax(abs(core - cascodey)))
  let gate_max = max(gate_max, vecmax(abs(nodex - nodey)))
  let gate_max = max(gate_max, vecmax(abs(nodex - rail)))
  let gate_max = max(gate_max, vecmax(abs(nodey - rail)))
  let gate_max = max(gate_max, vecmax(abs(nodex)))
  let gate_max = max(gate_max, vecmax(abs(nodey)))
  let gate_max = max(gate_max, vecmax(abs(nodex - outbbuf)))
  let gate_max = max(gate_max, vecmax(abs(nodey - outbuf)))
  let gate_max = max(gate_max, vecmax(abs(outbuf - output)))
  let gate_max = max(gate_max, vecmax(abs(outbbuf - outputb)))
  let gate_max = max(gate_max, vecmax(abs(outbuf - rail)))
  let gate_max = max(gate_max, vecmax(abs(outbbuf - rail)))
  let gate_max = max(gate_max, vecmax(abs(outbuf)))
  let gate_max = max(gate_max, vecmax(abs(outbbuf)))
end
foreach node vinp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vinn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt
  let gate_max = max(gate_max, vecmax(abs(v(xdut.gatesample) - v($node))))
end
foreach node bp9 bp8 bp7 bp6 bp5 bp4 bp3 bn9 bn8 bn7 bn6 bn5 bn4 bn3
  let gate_max = max(gate_max, vecmax(abs(v(xdut.dummygate) - v($node))))
end
let gate_max = max(gate_max, vecmax(abs(v(xdut.gatesample) - v(xdut.dummygate))))
let gate_max = max(gate_max, vecmax(abs(v(xdut.gatesample))))
let gate_max = max(gate_max, vecmax(abs(v(xdut.gatesample) - v(vddhv))))
foreach node topp topn xclamp.vcm
  let gate_max = max(gate_max, vecmax(abs(v(xclamp.gatetop) - v($node))))
end
let hv_gate_max_v = gate_max

* find the lowest top plate, which must stay clear of the clamp junctions
let top_min_v = min(vecmin(v(topp)), vecmin(v(topn)))

echo "tau_ns = $&tau_ns"
echo "tau_spread_ns = $&tau_spread_ns"
echo "shifter_delay_ns = $&shifter_delay_ns"
echo "hv_gate_max_v = $&hv_gate_max_v"
echo "top_min_v = $&top_min_v"
.endc

.end
