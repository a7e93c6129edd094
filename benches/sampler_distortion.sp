Sampler distortion testbench
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/level_shifter.spice
.include ../cells/sampler.spice
.include ../cells/bootstrap.spice
.include ../cells/vb_regulator.spice
.include ../cells/top_clamp.spice
.include ../cells/cdac.spice
* A 10 uV voltage tolerance and a 1 Tohm node shunt took slow_hot past 31.1 us, where the
* deck had stopped with a too-small time step at a node of the VB regulator.
.option method=gear reltol=1e-4 vntol=1e-5 rshunt=1e12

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

* Drive 15 cycles in 32 conversions (468.75 kHz) at 0.95 of full scale
* differential, 0.55 V common mode, from 50 ohm on each side.
VINPSOURCE inp_source 0 sin(0.55 0.475 468.75k 0 0 30)
VINNSOURCE inn_source 0 sin(0.55 -0.475 468.75k 0 0 30)
RINP inp_source vinp 50
RINN inn_source vinn 50

* Run the converter's phases on a 14 MHz clock, with time 0 at the rising edge of
* cycle 2 of the first conversion. PHI_TOP opens at cycle 3 rising (71.4 ns, the
* sampling instant) and closes at the next cycle 0 (857.1 ns). PHI_S closes at
* cycle 2 rising and opens at cycle 3 falling (107.1 ns), so tracking lasts 107 ns.
VTOP top_control 0 pulse({vdd} 0 71.43n 1n 1n 783.71n 1u)
VSAMPLE sample_control 0 pulse({vdd} 0 107.14n 1n 1n 890.86n 1u)
XBUFFERTOP phi_top top_control vdd 0 sg13g2_buf_2
XBUFFERSAMPLE phi_s sample_control vdd 0 sg13g2_buf_2

XDUT vinp vinn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt phi_s vb vdd 0 sampler
XREGULATOR vb refp vddhv vdd 0 vb_regulator
XCLAMP topp topn phi_top refp refn vdd vddhv 0 top_clamp
XDAC topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnt 0 cdac

* Read each sample with a fixture of ideal switches in place of the DAC drivers.
* From cycle 4 rising (142.9 ns) to the next cycle 1 rising (928.6 ns) every bottom
* plate of both sides sits on 0.55 V, so the top-plate difference is the sampled
* differential input times a constant.
.model fixture_switch sw vt=0.5 vh=0 ron=10 roff=1e12
VFIXTURE fixture 0 pulse(0 1 142.86n 1n 1n 784.71n 1u)
VPLATES plates 0 0.55
SP9 bp9 plates fixture 0 fixture_switch
SP8 bp8 plates fixture 0 fixture_switch
SP7 bp7 plates fixture 0 fixture_switch
SP6 bp6 plates fixture 0 fixture_switch
SP5 bp5 plates fixture 0 fixture_switch
SP4 bp4 plates fixture 0 fixture_switch
SP3 bp3 plates fixture 0 fixture_switch
SP2 bp2 plates fixture 0 fixture_switch
SP1 bp1 plates fixture 0 fixture_switch
SP0 bp0 plates fixture 0 fixture_switch
SPT bpt plates fixture 0 fixture_switch
SN9 bn9 plates fixture 0 fixture_switch
SN8 bn8 plates fixture 0 fixture_switch
SN7 bn7 plates fixture 0 fixture_switch
SN6 bn6 plates fixture 0 fixture_switch
SN5 bn5 plates fixture 0 fixture_switch
SN4 bn4 plates fixture 0 fixture_switch
SN3 bn3 plates fixture 0 fixture_switch
SN2 bn2 plates fixture 0 fixture_switch
SN1 bn1 plates fixture 0 fixture_switch
SN0 bn0 plates fixture 0 fixture_switch
SNT bnt plates fixture 0 fixture_switch

.tran 0.5n 33u 0 10n

.control
set num_threads=1
save topp topn
run

* Write the top-plate difference of each conversion at 800 ns, before PHI_TOP
* closes. Skip the first conversion, because the operating point leaves the boost
* capacitors uncharged. A failed read is written as 1e6 V, which the post script refuses. Echo
* keeps six digits, so print writes the samples.
set numdgt=12
let difference = v(topp) - v(topn)
echo "# top-plate difference in V, one conversion a line" > samples.txt
let conversion = 1
while conversion le 32
  let read_time = conversion * 1u + 800n
  let sample = 1e6
  meas tran sample find difference at=$&read_time
  print sample >> samples.txt
  let conversion = conversion + 1
end
let points = length(time)
echo "transient of $&points time points"
let top_min_v = min(vecmin(v(topp)), vecmin(v(topn)))
let top_max_v = max(vecmax(v(topp)), vecmax(v(topn)))
echo "top_min_v = $&top_min_v"
echo "top_max_v = $&top_max_v"
.endc

.end
