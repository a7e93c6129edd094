Design notes
============

Each note records a failure met while the blocks were built, its cause and its fix. The runs named are
the block benches in ``benches/`` at the corner given, run by hand or with ``signoff sim``.

Level shifter gate overshoot
----------------------------
With a bare hv NMOS pull-down, the gate-drain overlap coupled the input edge into the cross-coupled
nodes and kicked them 0.49 V below ground and 0.18 V above VDDHV, which put 3.84 V on hv gates at
VDDHV 3.3 V (sampler bench, tt). The pull-down is now an lv input device under an hv cascode whose
gate sits on VDD. The kicks are 0.08 V or less. A Miller overshoot of about 50 ps remains, and the
hv_gate_max row reads 3.74 V at fast_hot and 3.72 V at fast_cold.

The overshoot comes from the cascode's channel charge. The kit buffer's 50 ps edge let the input device
pull the cascode source down by 0.6 V in 20 ps, and the cascode drain then supplied part of the new
channel charge, about 0.9 fC into the 8 fF core node, which rose 0.10 V above VDDHV. In the same edge
the other core node dipped 0.07 V below ground, because its pull-down was already off when the
cross-coupled PMOS turned on. The first inverter's output also dipped 0.08 V as its NMOS turned off.
The largest term was 3.74 V across the cross-coupled PMOS, from one core node to the other.

Each attempt below was run on the sampler bench at fast_hot, by hand on the sign-off deck with the cell
changed, and gives hv_gate_max.

- A resistor of 2 or 5 kohm between each cascode drain and its core node cut the overshoot to 0.08 and
  0.05 V but deepened the dip to 0.11 and 0.15 V, because it parts the released node from the
  cascode. It read 3.72 and 3.75 V.
- Weaker input devices (1 um, 0.5 um, and 0.3 um by 0.5 um) pull the cascode source down more slowly.
  They read 3.68, 3.65 and 3.64 V, the last with a delay of 4.2 ns at fast_hot. A cascode of 4 um cut
  the overshoot to 0.05 V but deepened the dip to 0.13 V and read 3.73 V.
- A resistance in series with each input device gate slows the cascode's turn-on, and its slow fall
  keeps the other input device on until the cross-coupled PMOS conducts. With 30, 50 and 100 kohm the
  core terms read 3.63, 3.62 and 3.61 V, and the first inverter's term 3.66, 3.65 and 3.63 V.
- Weak lv inverters in place of the resistors ramp the gates linearly. The overshoot vanished, but the
  pull-down let go before the other node had fallen, so dips of 0.03 to 0.05 V remained, with 3.2 to
  3.4 ns of delay at fast_hot.
- First inverters of half the size (0.75 um NMOS, 0.5 um PMOS) turn off less channel charge and send
  slower edges to the switch gates. With 50 kohm gate resistors the first inverter's term fell from
  3.65 to 3.63 V.

54 kohm of rppd (0.5 by 104 um) in each input device gate with the smaller first inverters read
3.634 V at fast_hot and 3.643 V at fast_cold (sampler bench, ``signoff sim``), with the shifter delays
at 2.87, 1.88 and 3.77 ns at fast_hot, fast_cold and slow_hot and every other sampler row unchanged. That
change is commit 52d5597 in the history of main. It was merged and then reverted in 413f53a, for the
reason under "Level shifter gate resistors", so the design still reads 3.738 V.

Even with it the row is missed, and what remains is outside the level shifter. When the bench steps VINN by
0.6 V in 0.1 ns, the switch channels lift the sampling gate to 3.631 V at fast_hot and 3.625 V at
fast_cold, against the output PMOS that holds it at VDDHV. A gate held at VDDHV through any resistance
rises above 3.6 V whenever a neighbour couples into it, so a limit equal to the highest VDDHV leaves no
room for coupling. The other term, 3.635 V and 3.643 V, is between the sampling gate and the dummy gate
when PHI_TOP closes on the floating array after sampling.

Floating array after tracking
-----------------------------
When PHI_S opens, the bottom and top plates float until the drivers enable one cycle later. Switch
charge injection pulled the whole array down about 1 V and the top plate to -0.47 V, where the clamp
junction and the subthreshold path lose sampled charge (sampler bench, tt). Dummy switches of one eighth
of the switch width on the bottom-plate side cancel most of it, and the hold shift is now -0.16 to
+0.27 V over the corners. The dummies first took their gate from the shifter's OUTB, which was 0.4 ns
late and left a -0.24 V dip, so they now have their own high-threshold inverter off the switch gate.

Narrow hv switches do not scale
-------------------------------
Below about 0.5 um width the sg13_hv NMOS does not scale with width, so the length-scaled bit 0 switch
was 37% stronger than its share. The small bits were matched to bit 9 in Ron*C by simulation at
slow_hot and set by length.

Tracking spread
---------------
With 64 um of bit 9 switch per side the spread of the differential time constant over the input range
was 0.119 ns at slow_hot, over the 0.1 ns budget. 96 um per side gives 0.091 ns.

The drawn DAC's bottom plates carry about 2.1 fF a unit to VSS (1,068 fF on BP9, from the Metal5 plates
and the VSS shields beside them), which the schematic did not have, and the sign-off run of commit
0099db4 read 0.106 ns at slow_hot. On the sampler bench at slow_hot, the switches and dummies of bits 9
to 4 made 1.2, 1.3 and 1.4 times wider read 0.0946, 0.0904 and 0.0868 ns, and the small bits 3 to 0 and
T made 1.2 times wider alone read 0.1058 ns, so the small bits play no part. The design takes 1.3 (bit 9
at 62.4 um), with tracking_tau 2.01 ns and sampler_shifters 3.23 ns at slow_hot and hv_gate_max
unchanged at 3.738 V at fast_hot (``signoff sim`` of the sampler bench at every corner).

Sampler bench start-up
----------------------
Charge sharing at start-up and the 1.4 us pole of the VCM divider left VCM 75 mV low and drifting, which
skewed the single-side time constant by 20%. The bench now starts tracking at once and measures the
error against VCM. A run in which every point failed printed a spread of 0; it now prints 1000.

Conversion bench run time
-------------------------
The whole converter took about 60 s of CPU per microsecond of simulated time at reltol 1e-4 with the
time step capped at 0.5 ns (tt, first 2.3 us). Relaxing reltol to 1e-3 and the cap to 5 ns cut this by
2.5 times. This is acceptable here because every test input sits at a code centre, half an LSB from the
nearest decision, and the block benches that resolve fractions of a millivolt keep reltol 1e-4.

DAC driver pre-drivers
----------------------
A first DAC driver gave each output device its own skewed two-stage pre-driver, so that the PMOS and the
NMOS of a stage never conducted together. It settled well (5.9 ns at slow_hot) but had 186 devices and
doubled the run time of the whole converter (0.6 us at tt: 28.7 s against 13.7 s). The driver now has one
inverter per request for the PMOS gates, and the NMOS gates take the buffered requests directly. The
two devices of a stage overlap for one inverter delay at a change of bit, which draws a few femtocoulombs
from REFP. It settles in 5.7 ns at slow_hot (dac_driver bench).

Power bench time step
---------------------
The power bench, with the SAR control as its gate-level netlist on the kit's transistor-level cells,
stopped with a too-small time step on the VDD node at a clock edge in every run with the time step capped
at 1 ns or 0.5 ns, at reltol 1e-3 or 1e-4, with the trap method, with ngspice's sparse solver, with a
lower gmin, and with 19 pF of decoupling on VDD (power bench, tt). Capping the step at 0.1 ns with reltol
1e-4 cleared it. The run then took about 15 minutes of CPU for its 1.3 us, close to CI's limit of 20
minutes for one run. A cap of 0.2 ns also runs through, in 696 s against 903 s with the 0.1 ns cap on
the same loaded machine, and reads 100.28 uW against 100.12 uW (power bench, tt), so the bench now
caps the step at 0.2 ns.

Preamplifier stage one too slow
-------------------------------
The first stage reached a time constant of 3.6 ns, because the gates of the second stage were its load.
Most of the current moved to stage one (25 uA against 7.5 uA) and the stage-two pair shrank to 7 um by
1 um, which gives at most 1.8 ns and 1.25 ns over the corners (preamp AC deck, five corners).

Latch hysteresis
----------------
Decisions depended on the previous decision by millivolts, because the SR latch loaded the two
StrongARM outputs differently in each state. Equal inverters between the StrongARM and the NOR latch
removed it.

Latch offset
------------
At a 0.3 V input common mode the PMOS input pair runs in strong inversion, so its mismatch is large and
the cross-coupled pairs reach the input almost one to one. The latch offset is 5.7 to 5.9 mV sigma
(latch-only search, tt, 20 seeds), above its 5 mV share of the budget. Divided by a preamplifier gain of
at least 16 it adds about 0.37 mV sigma at the input, inside the budget line for the latch term.

Leakage of the floating latch inputs
------------------------------------
With 218 fF storage capacitors the trip point moved by 0.14 mV after ten saturated trials at fast_hot
(leakage bench). Doubling them to 436 fF brought it to 0.115 mV, still above the 0.1 mV budget. About two
thirds of the rest is drift of the top plates, through the sampler's top-plate switches and the
stage-one gates.

Mirrored wiring of the core
---------------------------
Each output pair of the preamplifier must carry equal wiring, so that a supply step between auto-zero and
a decision reaches the pair as a common-mode signal and both sides of a stage settle with one time
constant. The limit is 2% between the two nets of a pair, both in total capacitance and in coupling to
VDD. You measure it on the extracted core:

.. code-block:: sh

   signoff extract signoff/comparator.toml comparator
   python3 tools/net_capacitance.py build/extracted/comparator.spice \
     --pair xpreamp_d1p xpreamp_d1n --pair d2p d2n --pair outp outn

``make wiring`` runs the same with ``--check 2`` on D1 and D2. The script sums every capacitor of a net
to all other nets and prints the coupling to the ``--to`` net (VDD by default). A pair's mismatch is the
difference over the smaller figure. The extraction holds wiring alone. Magic writes the capacitance of
metal and poly to the substrate and between nets, with a sidewall halo of 8 um, while junction and gate
capacitance stay in the transistor models through ad, as, pd, ps, w and l. A MIM is a device, but the
Metal5 bottom plate's own capacitance to the substrate is wiring and belongs to D2P or D2N.

.. list-table::
   :header-rows: 1

   * - Net
     - Total before (fF)
     - To VDD before (aF)
     - Total after (fF)
     - To VDD after (aF)
   * - D1P
     - 7.52
     - 217
     - 9.14
     - 207.3
   * - D1N
     - 8.85
     - 751
     - 9.14
     - 207.2
   * - D2P
     - 12.06
     - 440
     - 15.06
     - 248.5
   * - D2N
     - 14.00
     - 133
     - 15.06
     - 248.6
   * - OUTP
     - 7.11
     - 616
     - 7.11
     - 609.7
   * - OUTN
     - 7.04
     - 593
     - 7.02
     - 592.9

The figures before are from commit 208f59b and those after from commit 95c16d5, both by the
commands above. D1 now differs by 0.02% in total and 0.07% to VDD, and D2 by 0.00% and 0.04%. OUTP and
OUTN were left as drawn and differ by 1.26% and 2.84%, against 0.97% and 3.88% before.

Magic couples sidewalls over 8 um, so the uppermost strip of each stage saw the VDD rail of the loads
directly: D1N across 2.8 um along 33 um, and D2P across 6.6 um between the stage two pair and its
risers. The strip below was shielded by the one above. A VSS line on Metal2 now runs under the rail over
both stages. It removed the VDD coupling of the strips but moved D1N's share to VSS, and the D1 totals
parted from 1.34 to 1.47 fF, because the top strip of a stack sees the shield and the bottom strip does
not.

The bottom-plate tabs of the storage capacitors were at the middle of each plate, so the D2N bus on
Metal4 ran 19 um further than D2P's and passed under the left capacitor. The tabs now sit 1 um either
side of the latch axis, and the two bus heights differ by 0.625 um, so the risers and tabs of both nets
add up to one length. The left capacitor had the VDD riser 0.35 um from its bottom plate, and the right
one a VSS riser 1.36 um away. The VDD riser moved to x = 53.8 um, and a VSS line on Metal3 at the mirror
position of the right riser shields the left plate from it.

The dummy resistors beside D1P and D2P are shorted by a VDD line on Metal3 along their length, and the
one of stage two added 86 aF to D2P. That was found by cutting the line in a Magic run outside signoff,
because ``signoff extract`` only extracts a layout that matches the schematic. A VDD line of the same
length now runs on the mirror side of the output risers, on the supply end of the other load in stage one
and from the rail in stage two, where that position is an inner node of the load.

What remained was closed by four lengths at the top of ``layout/comparator.py``, set by a secant search
of at most eight extractions each time. Three versions were drawn, each checked by DRC, LVS and the
offset bench at fast_hot:

.. list-table::
   :header-rows: 1

   * - Version
     - Total and VDD mismatch, D1
     - Total and VDD mismatch, D2
     - offset_az at fast_hot
   * - D1P strip from column 0 to the stage two gate of D1N, 10.8 um further left at 0.29 um
     - 0.49%, 0.01%
     - 0.00%, 0.03%
     - 1.620 mV
   * - D1P strip from column 0 to its own gate, a 1.4 um wide extension of 9.56 um to the left
     - 0.02%, 0.07%
     - 0.00%, 0.04%
     - 1.650 mV
   * - D1P strip from column 2, a 0.745 um wide extension of 10.61 um to the right beside D2P
     - 0.10%, 0.09%
     - 0.46%, 0.04%
     - 1.610 mV

The first version ran the two D1 strips side by side over stage two and raised the D1P to D2P coupling
from 92 to 422 aF against 151 aF for D1N to D2N. The third raised it to 857 aF. The design keeps the
second version, whose stage-to-stage couplings are those of the first cut (94 and 174 aF). Its D1P
extension also covers the first finger of the stage one pair, which raises D1P's coupling to T1 by
130 aF. A first form of the stage one VDD line started with a via on the rail, whose pad alone stepped
D1N's coupling by 11 aF, over 5% of the figure, so the line now hangs from the stack on the load end and
its length is continuous.

The three versions read offset_az at 1.61 to 1.65 mV, against 1.125 mV for the first cut. The offset
bench at fast_hot with 20 samples (``signoff sim signoff/eggzero.toml offset --corner fast_hot -j 3``)
read the layout of commit 208f59b at a mean of 0.038 mV with sigma 0.362 mV, and the second version at
0.576 mV with sigma 0.358 mV. Sample by sample, vos_mv rose by 0.52 to 0.55 mV and vos_raw_mv by 0.53 to
0.59 mV, so the shift is systematic and is not removed by auto-zero. The transistors of the two
extractions are the same, and the shift did not follow the stage-to-stage couplings, which differ by
800 aF among the three versions. The cause was in the latch's wiring (see Mirrored wiring of the
latch). The row still held with 0.25 mV of margin, against 0.78 mV before. preamp_gain reads 15.89 to
16.84 as before, and offset_az_high_cm 1.677 mV against 1.157 mV. decision_time reads 6.748 ns at
slow_hot and 5.467 ns at slow_cold (``signoff run signoff/comparator.toml -j 3``), against 6.783 ns and
5.489 ns at commit ee3d86a.

Mirrored wiring of the latch
----------------------------
The StrongARM latch must load its regeneration nodes OA and OB alike, and its clock FIREB must couple
into both equally, because a kick from FIREB at every firing sets the latch off to one side before the
preamplifier's signal is resolved. With no mismatch, the auto-zeroed offset at fast_hot read +0.58 mV at
commit bc3e977, against +0.04 mV on the layout of commit 208f59b and +0.004 mV on the schematic. The old
layout's D2 imbalance (D2N 2 fF more to VSS) had cancelled the latch's own offset, so equal D1 and D2
wiring brought it out.

The cause was traced on copies of the extracted netlist edited outside the repository, where every
capacitance that touches a net was replaced by the mean of it and its mirror (OA and OB, OAB and OBB, P
and R, SETR and SETS, DEC and DECB). Those runs gave these nominal offsets at fast_hot:

.. list-table::
   :header-rows: 1

   * - Capacitances set to the mean of each mirrored pair
     - Offset (mV)
   * - none
     - +0.58
   * - those touching OA or OB
     - -0.11
   * - those touching P or R
     - +0.40
   * - those touching SETR, SETS, OAB or OBB
     - +0.54
   * - those touching DEC or DECB
     - +0.57
   * - every mirrored pair
     - -0.21

The devices of the latch were already placed as a mirror image about the axis, but the channel between
its rows held OA on track 4 and OB on track 5 with SETS and OAB beside them, FIREB and OBB on track 7, and
SETR alone on track 8. FIREB came from the clock gate on the left and ended at the axis, the tail gate
was contacted on the left only, and the VSS shields on tracks 3 and 6 were drawn on Metal2 alone, while
the NMOS drops join each net's track on Metal5. The channel now holds:

.. list-table::
   :header-rows: 1

   * - Track
     - Nets
   * - 0
     - CLK, S, Q
   * - 1
     - LATCH_EN, P, R, QB
   * - 2
     - CLKB, SETS
   * - 3
     - VSS shield on Metal2 and Metal5
   * - 4
     - OA, OBB
   * - 5
     - OB, OAB
   * - 6
     - VSS shield on Metal2 and Metal5
   * - 7
     - SETR
   * - 8
     - FIREB

OAB and OBB each sit at the far end of the other node's track, in mirror positions. FIREB runs on Metal2
and Metal5 to the mirror image of its clock gate end, so that the Metal4 drops of OA and OB cross it
alike, and the tail gate has a stack on each side (gate side B in ``rows``), which also moves R's
track joint to the mirror of P's. SETS runs on track 2 back to where SETR starts, so that the two set
lines cross the drops of OA and OB over the same span, one from each side of the pair.

You measure the latch pairs on the extracted core with ``tools/net_capacitance.py`` and a ``--to`` net:

.. code-block:: sh

   signoff extract signoff/comparator.toml comparator
   python3 tools/net_capacitance.py build/extracted/comparator.spice --pair xlatch_oa xlatch_ob \
     --pair xlatch_oab xlatch_obb --pair xlatch_p xlatch_r --pair xlatch_setr xlatch_sets --to xlatch_fireb

.. list-table::
   :header-rows: 1

   * - Coupling and its mirror
     - Before (aF)
     - After (aF)
   * - FIREB to OA, FIREB to OB
     - 319, 640
     - 688, 684
   * - OA to OAB, OB to OBB
     - 1623, 1210
     - 1596, 1645
   * - OA to P, OB to R
     - 1070, 931
     - 963, 922
   * - OA to SETR, OB to SETS
     - 707, 317
     - 391, 587
   * - OB to SETR, OA to SETS
     - 794, 22
     - 172, 263
   * - VDD to OA, VDD to OB
     - 1140, 1102
     - 1092, 1091
   * - VSS to OA, VSS to OB
     - 6686, 6638
     - 9761, 9772
   * - P to S, R to S
     - 351, 615
     - 350, 350
   * - FIREB to P, FIREB to R
     - 446, 324
     - 437, 437
   * - FIREB to OAB, FIREB to OBB
     - 371, 6
     - 285, 201
   * - LATCH_EN to OAB, LATCH_EN to OBB
     - 800, 0
     - 796, 0
   * - OBB to SETR, OAB to SETS
     - 1746, 0
     - 76, 60
   * - FIREB to SETR, FIREB to SETS
     - 4710, 0
     - 10702, 306
   * - VSS to SETR, VSS to SETS
     - 2823, 1777
     - 11823, 10995

The figures before are from commit bc3e977 and those after from commit 48fe111. OA and OB now differ by
0.31% in total (23.82 and 23.89 fF), 0.66% to FIREB, 0.05% to VDD and 0.11% to VSS, and P and R by 0.53%
in total. Each set line still meets the two nodes unequally (OA sees 654 aF of SETR and SETS together,
OB 759 aF). SETS crosses the Metal3 drops of the PMOS row and SETR the Metal4 drops of the NMOS row, so
the two tracks mirror each other in position but not in layer. OA to P differs by 4%, and OAB and OBB
still differ to FIREB and LATCH_EN, because the clock gate stands beside the OA half and the set-reset
latch beside the OB half. The Metal5 shields added 3.1 fF of VSS to each node.

FIREB now runs beside SETR over the whole channel, and its coupling of 10.7 fF is 41% of SETR's 26.3 fF,
against 32% before, so every reset edge kicks the idle set line towards the NOR threshold. The offset
and decision benches pass with it, but you should keep FIREB off SETR's neighbouring track if the
channel is redrawn.

.. list-table::
   :header-rows: 1

   * - Figure at fast_hot
     - Commit bc3e977
     - Commit 48fe111
   * - Nominal vos_mv, vos_high_cm_mv (mV)
     - +0.582, +0.590
     - -0.105, -0.098
   * - offset_az, mean and sigma of 20 samples (mV)
     - 0.576, 0.358
     - -0.109, 0.353
   * - offset_az, mean minus and plus 3 sigma (mV)
     - -0.498, 1.650
     - -1.167, 0.949
   * - offset_az_high_cm, worst of mean and 3 sigma (mV)
     - 1.677
     - -1.185
   * - preamp_gain (V/V)
     - 15.89 to 16.84
     - 15.90 to 16.86

The nominal figures are from
``signoff sim signoff/eggzero.toml offset --corner fast_hot --samples 0 -j 1`` and the 20-sample ones
from ``signoff sim signoff/eggzero.toml offset --corner fast_hot -j 3``. The nominal offset of
-0.105 mV matches the -0.11 mV of the netlist with OA and OB set to the mean, so what remains lies
outside the latch's regeneration nodes. decision_time reads 7.044 ns at slow_hot and
5.748 ns at slow_cold (``signoff run signoff/comparator.toml -j 3``, limit 15 ns), against 6.748 and
5.467 ns at commit 95c16d5, because of the shields' load. ``make wiring`` still reads D1 at 0.02% in
total and 0.07% to VDD and D2 at 0.00% and 0.04%, and ``make layout-rules`` passes.

Three versions were drawn, each extracted and run at fast_hot with no mismatch:

.. list-table::
   :header-rows: 1

   * - Version
     - FIREB to OA, OB (aF)
     - SETR and SETS to OA, OB (aF)
     - Nominal offset (mV)
   * - Metal5 shields, OBB on track 4, SETS on track 2 and FIREB on track 7 to the mirror of its end
     - 311, 281
     - 703, 856
     - -0.066
   * - The first, with the tail gate contacted on both sides
     - 349, 343
     - 703, 856
     - not run
   * - The second, with SETS on track 2 back to SETR's start, SETR on track 7 and FIREB on track 8
     - 688, 684
     - 654, 759
     - -0.105

The design keeps the third version, whose OA and OB couplings are the closest. The SETS extension with
SETR still on track 8 read 963 and 1096 aF of set line on OA and OB, so SETR moved to track 7, which
lies as far above the pair as track 2 lies below it. The SETS extension first stopped at the NMOS drop
of SETS, short of its Metal2 track, which starts at the PMOS drop 1.2 um further right. The extraction
showed the left Metal2 piece as a floating net of its own (186 aF to OA), so each metal's extension now
ends at the first drop of its own row.

Offset bench
------------
The first offset bench re-sampled the whole converter array before each of its 28 decisions and took 100
to 135 s of CPU a sample at tt, so 20 samples at five corners would not fit CI. It now searches after
one auto-zero, with the trials at the trial pace: the raw search from equal charge on the storage
capacitors, then one auto-zero and ten trials. Each side of the DAC is one cap_cmim of the array's
capacitance, and the bottom-plate switches are left out, because the bench source drives the bottom
plates in every phase. The top-plate clamps stay, which is why they are now a cell of their own
(``top_clamp``). With the full sampler in place a sample took 30 s (tt, 20 samples on four cores);
without the bottom-plate switches it takes about 19 s. A try at reltol 1e-3, which halved the run time,
stopped two of 20 samples at slow_cold with a too-small time step, so the bench keeps 1e-4.

The first version of this bench read the trial common mode 70 to 120 mV low. The floating top plates
started from an arbitrary operating point near 0.32 V, and the first closing of the clamps pulled VCM
down by 0.12 V, which its divider restores only with a time constant of 1.4 us. The top plates now start
at VCM, where the clamps hold them in reset. A search at the other input common mode in the same
transient also missed its common mode, because the 0.1 V input step moves VCM by about 55 mV for
microseconds, as it does in the converter. Each end of the range therefore runs in an ngspice run of its
own, and the bench prints the trial common mode that each search saw: 0.503 to 0.506 V and 0.598 to
0.601 V over the five corners (offset bench, 20 samples a corner).

Icarus under d_cosim cannot run a second transient after a reset, and it cannot run a second transient
without one either, so a command runs the searches as separate ngspice runs on the same header and
seed, which draw the same mismatch. Verilog delays and a digital ring oscillator both caused
time-reversal errors in the Icarus shim, so the search logic steps on the bench clock. The XSPICE
bridges lower trtol to 1, and ``set xtrtol=7`` restores the default.

Offset bench supply
-------------------
The offset rig set ``.param vddhv=3.3`` after the corner's header, and ngspice keeps the last
definition, so the offset and drift benches ran the AZ switches' level shifter and the top-plate clamps
at VDDHV 3.3 V at every corner instead of 3.0 or 3.6 V. The sign-off run of commit 260dd13 still has
this. The rig now takes VDDHV from the header alone. The decision and leakage decks were not affected,
because signoff repeats the corner's parameters at the end of a deck.

Drift bench
-----------
The first drift deck built each decision from a fresh operating point and read about 0.2 mV apart from
the offset bench at tt. The drift bench now runs the offset bench's auto-zeroed search at -40 C and at
125 C, each in its own ngspice run with the same seed, one auto-zero followed by ten trials at the trial
pace, as the offset bench does at the high common mode. A first version searched twice in each run and
read the second search, which cost 41 CPU s a sample on the extracted core against the 45 s that CI can
spend; one search a run takes about half as long and moved the drift of two samples at fast_hot by less
than 0.06 mV.

Decision bench search
---------------------
The decision bench searched the trip point over +-64 mV in 14 decisions, each with its own auto-zero
and sampling, which took 190 s of CPU a corner on the schematic and 352 s on the extracted core
(slow_hot). It then searched +-4 mV in ten decisions. The first run of the narrower search read a trip
point of 2.0 mV and then a wrong decision at 1.5 mV (extracted core, slow_hot), because its first
decisions, now close to the trip point, ran while VCM was still recovering from the first closing of the
clamps onto top plates that started at an arbitrary operating point. The top plates now start at VCM,
as in the offset bench, and the run read 0.04 mV and 6.69 ns in 225 s. The CI budget note has the
present search.

SAR control
-----------
The Icarus shim of d_cosim holds at most 32 bits a port and hung on the 36-bit output vector, so the
wrapper has two output ports. PHI_S rises on a rising edge and falls on a falling edge, so it is the AND
of a rising-edge and a falling-edge register, the one output that is not a register itself; only one of
its inputs moves at each edge. Synthesis merged DRV and LATCH_EN into one flop while they carried the
same value. Since the drivers hold the plates through cycle 0 and in reset, DRV differs from LATCH_EN
and the two stay separate flops without a keep attribute.

Common mode of the first conversion after power-up
--------------------------------------------------
The conversion bench starts from an operating point in which every output of the co-simulated logic is
low, so the DAC drivers are off and the bottom plates sit at leakage levels (0.26 V at tt). The first
clock edge in reset drives them to the reset code, and their charge goes into VCM through the closed
top-plate clamps. The first conversion after the 100 ns reset then ran its trials at a comparator common
mode of 0.35 V at slow_cold and 0.76 V at fast_hot, and at slow_cold VCM took about 4 us to come back
within 0.05 V of its settled value (conversion bench). The bench now starts the plates at the levels
that reset holds them at (.ic), which is the state after a reset longer than that recovery. In silicon
the same kick happens once at power-up, so the first reset after power-up must last about 4 us.

Bottom plates above VDD at the start of tracking
------------------------------------------------
When PHI_S closed, the bottom plates still floated at the last trial code. A sampling switch conducts
once its gate clears the lower of its two terminals by a threshold, so the plates at REFN started
charging towards a high input at once, while the plates at REFP, close to the input, stayed off until
the gate had risen further. The charging plates lifted the top plate, which its clamp holds back only
with its own time constant, and the floating plates followed it. Near mid-scale at 0.60 V common mode
about half of the plates of each side sit at REFN, both sides charge early together, and their charge,
about 3.6 pC, also lifts VCM. On the schematic DAC, at an input of 1.05 V on one side (0.60 V common
mode, 0.9 of full scale), the bit 5 plate reached 1.43 V at tt and slow_cold and 1.47 V at slow_hot
(conversion bench). On the drawn DAC the sign-off run of commit 5b84737 read 0.448 V at slow_cold and
0.231 V at tt. The logic cannot avoid it, because the drivers must be off while PHI_S
closes.

The attempts below were run on a short copy of the conversion deck, the inputs of
``benches/conversion.py`` cut to four conversions in a row (+0.9 FS at 0.50 V, -0.9 FS at 0.60 V,
-0.64 FS and +0.39 FS at 0.50 V, 100 to 150 CPU s a corner). On the drawn DAC at commit 18c222c it read
0.373 V at slow_hot (BN1 at 1.453 V as PHI_S closed) and 0.343 V at slow_cold.

- An rppd resistor (w = 0.5 um) in series between the OUT port of the PHI_S level shifter and the gate
  line GATESAMPLE of the sampling switches slows the gate edge with the 0.6 pF of switch gates. On the
  schematic DAC, where the short deck read 0.390 V at slow_hot, 20, 30, 60 and 90 kOhm read 0.123, 0.105,
  0.079 and 0.078 V, and the full conversion bench with 60 kOhm still read 0.141 V at slow_hot, from the
  lift of VCM. The sampler's bootstrapped redesign gives a gate edge of 1 to 5 ns, so this route is closed.
- Sharing the plates of each side while the drivers are off, with switches scaled with the bit down to
  minimum size from bit 4, read 0.088 V at slow_hot and 0.063 V at slow_cold. The rest came from BP0,
  which rose to 1.168 V as sharing began (1.359 us at slow_hot). Its neighbours BP1 and BPT rose from
  REFN through their own switches, and their lines couple to BP0 with 37 fF against its own 11 fF, so
  BP0 followed them faster than its minimum switch could pull it towards the sharing node.
- The same with bits 7 to 0 and the terminating unit on switches of 0.5 um NMOS and 1 um PMOS read
  0.054 V at slow_hot and 0.044 V at slow_cold. This is the design.

The DAC driver now joins the bottom plates of each side to a sharing node of their own through a
transmission gate per plate, closed while DRV is low, that is from the rising edge of cycle 1 to the
rising edge of cycle 4. The top plates are clamped while the plates share, and the charge only moves
from plate to plate, so VCM does not see it. When PHI_S closes, every plate of a side sits at the
charge-weighted mean of its last code and moves to the input with the others, so no plate is left
floating against a moving top plate. While PHI_S is closed every plate sits at the input, so the
sharing switches carry almost no current, and after PHI_S opens they leave each side's sampled charge
unchanged. The transmission gates conduct poorly near mid-supply at slow_cold, so after a mid-scale
code the plates of one side still spread over 0.44 to 0.63 V when PHI_S closes, against 0.51 to 0.57 V
at slow_hot. The spread is far from the rails and moves no figure. The switches add 44 transistors to
the driver, which now holds 168.

Full runs of the conversion bench (``signoff sim`` at commit 50bc6fc), with every code exact and the
model in agreement at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - plate_excursion
     - Highest plate
     - Lowest plate
     - cm_low
     - cm_high
     - CPU s
   * - tt
     - 0.0243 V
     - BP1 at 1.136 V
     - BN1 at -0.024 V
     - 0.5095 V
     - 0.5921 V
     - 725
   * - slow_hot
     - 0.0545 V
     - BP1 at 1.135 V
     - BN1 at -0.021 V
     - 0.5066 V
     - 0.5920 V
     - 633
   * - slow_cold
     - 0.0441 V
     - BP1 at 1.124 V
     - BP0 at -0.025 V
     - 0.5087 V
     - 0.5922 V
     - 782
   * - fast_hot
     - 0.0432 V
     - BP1 at 1.145 V
     - BN1 at -0.043 V
     - 0.5098 V
     - 0.5913 V
     - 823
   * - fast_cold
     - 0.0456 V
     - BP1 at 1.134 V
     - BP0 at -0.046 V
     - 0.5106 V
     - 0.5918 V
     - 695

On the short deck at the same commit the highest plate at slow_hot and slow_cold is a small bit that
rises about 0.08 V above REFP at a trial edge. The lowest is a small bit at a trial edge at tt and
fast_hot, and at fast_cold the whole array as PHI_S opens (note "Floating array after tracking"). The
CPU seconds are user and system time of the whole ``signoff sim`` command, model included, on a machine
shared with other runs.

Bottom plates below VSS in the trials
-------------------------------------
At a trial edge that clears one bit and sets the next, the cleared plate fell through its NMOS sooner
and faster than the set plate rose through its PMOS, more so at high VDD, because the NMOS gate swung to
VDD while the PMOS source sits on REFP. The top plate dipped by about 0.37 V before it settled 0.25 V
lower, and the plates that their smaller drivers hold on REFN followed it down to -0.12 V at tt and
-0.16 to -0.17 V at the fast corners (conversion bench, schematic DAC). On the short deck of the
previous note the drawn DAC at commit 18c222c took BN1 to -0.063 V at a trial edge at fast_hot. Halving
the NMOS widths of bits 9 to 5 removed the dip at fast_hot (no plate lower than -0.04 V in the first
conversion), but at slow_cold the set plate then rose first and pushed the falling bit 8 plate to 0.33 V
above VDD. The two halves of each driver must move at the same speed at every corner.

The attempts below changed ``cells/dac_driver_gen.py`` and ran the short deck on the schematic DAC.

- Each output NMOS gate taken from a second inverter of its own, supplied from REFP instead of VDD and
  driven by the inverted pull-down request, so that the NMOS sees the same gate drive as the PMOS, read
  0.027 V at fast_hot but 0.186 V at slow_hot.
- With that inverter, the output NMOS widths set to the PMOS widths divided by 1.48, the two devices'
  current ratio at equal gate drive, read 0.106 V at slow_hot.
- A gated inverter in place of the second inverter read the same 0.106 V.
- With the REFP inverter and the 1.48 ratio, the output widths of bit 8 set to two thirds of bit 9 and
  those of bits 7 to 4 a little over half of the next bit read 0.063 V at slow_hot, 0.054 V at
  slow_cold and 0.045 V at fast_hot. With the 60 kOhm sampling-gate resistor of the previous note as
  well, the full conversion bench on the schematic DAC read 0.046 V at fast_hot and 0.141 V at
  slow_hot, against 0.161 and 0.391 V, with every code exact. At fast_hot it stopped under KLU at
  11.1 us instead of 1.04 us, so that corner would have taken about 1,600 CPU s with its repeat.

The last driver is in the design, with the widths of ``OUTPUT_WIDTHS`` (PMOS 8.0, 5.3, 2.9, 1.6, 0.9 and
0.5 um for bits 9 to 4, each NMOS about its PMOS divided by 1.48, bits 3 to 0 at minimum). On the drawn
DAC it alone read 0.373 V at slow_hot on the short deck, all of it from the start of tracking, with no
plate below -0.023 V. With the plate sharing of the previous note no plate falls below -0.046 V at any
corner (table above). The driver's REFP inverters add 40 transistors. Leaving them out for bits 3 to 0,
whose NMOS gates then took the buffered requests directly, read the same 0.054 V at slow_hot in 135
against 138 CPU s, so every bit keeps them. The MSB trial settles more slowly, with its NMOS gates one
inverter later and at REFP level (dac_driver bench, ``signoff sim`` at commit 50bc6fc and, before, at
18c222c):

.. list-table::
   :header-rows: 1

   * - Corner
     - dac_settling before
     - dac_settling now
   * - tt
     - 6.27 ns
     - 9.06 ns
   * - slow_hot
     - 9.32 ns
     - 11.59 ns
   * - slow_cold
     - 9.33 ns
     - 10.51 ns
   * - fast_hot
     - 4.68 ns
     - 7.54 ns
   * - fast_cold
     - 5.47 ns
     - 6.87 ns

Conversion bench run time
-------------------------
Raising trtol to 7 (``set xtrtol=7``) or the charge tolerance to 0.1 pC halved the time points of the
conversion bench and moved the top-plate difference at the latch firings by 15 uV, but full runs
stopped with a too-small time step ("cause unrecorded") in about half of the cases, at different
corners. Every stop came while the latch resolved, at a falling clock edge or as the decision reached
the bridge, both of them inputs of the co-simulated logic. A short RC on the decision, a clock from a
digital source and the co-simulation delay of the offset rig each cleared one case and failed in
another. With trtol at 1 and the logic's output delay at 0.3 ns, one run at fast_cold stopped the same
way. The bench keeps trtol at 1 and d_cosim's delay at 1 ns.

A profile of the first 3.5 us at tt (``rusage all``, extracted core) showed 143 s of analysis, 111 s of
it in loading the matrix, that is in evaluating the transistor models, and 18 s in factoring it. The
time goes into about 400 PSP transistors over 48,000 Newton iterations, so options that only thin the
time points do little. Reltol 2e-3 and 3e-3 removed a fifth and a third of the time points but took
120 s and 108 s against 124 s, because each point needed more iterations. KLU took 112 s. Collapsing
each bit's unit capacitors into one instance took 12 % off, but it would give a bit the mismatch of a
single unit, so the DAC stays one instance a unit. Charge tolerance 0.1 pC with gear or trapezoidal
integration stopped full runs with a too-small time step at three corners. Trapezoidal integration
alone took 99 s and gave the same codes. Full runs with it at all five corners, run by hand on the
cells of the sign-off run of commit f8135a4, gave every code exact, cm_low 0.5062 V and cm_high
0.5937 V as with gear, and took 773 to 1010 CPU seconds a corner, 4,230 s in all. The bench now uses it.

CI budget
---------
The whole of ``.ci/run`` took 13,105 CPU seconds at commit f8135a4 and 12,219 s at commit 260dd13,
against the 10,000 s that a machine with two cores can finish within CI's 120 minutes with some room.
Three attempts are recorded. First, the offset, drift and leakage decks moved to KLU, which took 15 to
17 % off each run with the same trip points. Second, the conversion bench's numerical options were
measured on its first 3.5 us (the profile above): looser reltol and chgtol either saved nothing or
stopped runs, and the trapezoidal rule took a fifth off at unchanged codes, which the bench now uses.
Third, the offset bench was run at reltol 3e-4, which took 13 to 23 % off a sample and moved vos_mv by 8
uV at tt and fast_hot sample 3, but lost the trip point of fast_hot sample 7, so the bench keeps 1e-4.
What remains is device evaluation. The extracted comparator holds 105 transistors against the
schematic's 58, because each finger and dummy of the drawn core is a device of its own, and it made the
conversion bench 23 % slower. The changes below brought the run under its budget.

The decision bench now searches the trip point over +-1 mV in eight decisions instead of +-4 mV in ten,
with the same step of 7.8 uV and the same five cycles a decision, and its transient ends at 3.9 us
instead of 4.6 us. A search whose decisions all have one sign may have a trip point beyond the window,
so it runs no final conversion, the deck writes a times file that ``tools/decision.py`` refuses, and the
row gets no figure, as a run at slow_hot with a window of two decisions showed. Before the change
(commit db2d4f3) and after it, slow_hot found the same trip point of 0.043 mV and read 6.686 ns and then
6.682 ns, and slow_cold found -0.004 mV and read 5.435 ns both times (decision bench of
``signoff/eggzero.toml``, extracted core). A run's time points fell by 15 %, from 13,573 to 11,480 at
slow_hot and from 14,615 to 12,355 at slow_cold. Its CPU time fell from 304 s to 223 s at slow_hot and
from 286 s to 261 s at slow_cold, on a shared machine whose load varied between runs, so the time points
are the steadier measure of the saving, about 45 s a run and 180 s over the four runs in CI. Through
``signoff/comparator.toml`` slow_hot found the same trip point and read 6.682 ns in 286 s.

KLU takes about a quarter off the conversion bench. Full runs by hand on the cells of the sign-off run
of commit 7c90561, with trapezoidal integration at reltol 1e-3 as before, took 774 s at tt, 657 s at
slow_hot, 733 s at slow_cold and 828 s at fast_cold against 862 to 1,077 s, with every code and the
common modes as before. At fast_hot the run stopped with a too-small time step at 1.04 us, as the latch
fired for bit 3, and raising the iteration limit itl4 to 20 or 50 stopped it at the same instant. The
bench therefore runs under KLU and repeats a run that stops that way once with ngspice's default solver,
which at fast_hot costs the 37 s of the stopped run. KLU stopped the power and decision decks at 0.5 us
and at 10 ps under gear at reltol 1e-4. The power deck instead takes trapezoidal integration at reltol
1e-3 with KLU, which ran at tt in 466 s against 945 s and read 102.4 uW against 100.4 uW. The offset
bench's raw search now takes ten trials of four codes over the same +-16 mV instead of twelve of one
code, and each transient ends a few nanoseconds after its last mark, which takes 0.23 us of 3.54 us off
a sample. At tt sample 1 the raw offset moved from -1.418 to -1.422 mV, within the new step of 15.6 uV,
and every other figure stayed the same. Trapezoidal integration in the decision deck, at reltol 1e-4 as
before, took 177 s against 223 s at slow_hot and 192 s against 261 s at slow_cold, found the same trip
points, and read 6.783 ns against 6.682 ns and 5.489 ns against 5.435 ns, so the deck now uses it and
the figure errs on the long side. The linearity bench compiled the Verilator model in each of its ten
samples, 12 CPU s each; it now runs the image that ``make build`` compiles once, and its ten samples
took 26 CPU s against 151 s with the same figures. With all of these the sign-off run of commit ee3d86a
took 8,907 CPU seconds against 11,629 s at commit 7c90561, and 30 minutes on 8 cores. Every figure is as
at 7c90561 except decision_time (6.783 ns against 6.686 ns, from the integration method), power (102.42
uW against 100.36 uW, likewise) and offset_raw (-3.03 mV against -3.05 mV at tt, from the coarser raw
search step).

The drawn DAC added three costs and removed none. The DAC configuration (``signoff/cdac.toml``) runs
DRC, LVS and extraction of the array and the DAC weights deck at three corners in about 20 s of wall
time on two jobs, 14 s of it the weights deck; ``make wiring`` reads the comparator's extracted pairs in
a few seconds. The conversion bench at tt on the extracted DAC took 598 CPU s and 47,671 time points
against 632 s and 49,026 points on the schematic DAC at commit 208f59b, so the drawn array costs the
conversion nothing that the time points show. The power bench needed its time step capped at 0.1 ns
(note above) and rose to 686 s. The linearity bench (24 s) and the dynamic bench (32 s) run the model,
whose cost does not depend on where the weights come from. The sign-off run of commit 5b84737 took 8,772
CPU seconds (8,686 s user and 87 s system) and 25 minutes of wall time on 8 cores, with the longest
single run a power run at 686 s.

The DAC driver of commit 50bc6fc holds 84 more transistors (REFP inverters and plate sharing), and three
benches in CI hold it. Each was measured with ``signoff sim`` at that commit under ``/usr/bin/time`` on
a machine shared with other runs, user and system time of the whole command. The conversion bench took
725, 633, 782, 823 and 695 CPU s at tt, slow_hot, slow_cold, fast_hot and fast_cold, 3,658 s against the
3,142 s of the sign-off run of commit 5b84737. The decision bench took 191 s at slow_hot and 174 s at
slow_cold against 347 s for the pair, and the power bench 635 s under gear at commit c71e2ee against 686
s. On the short deck at slow_hot a ``rusage all`` profile read 13,053 time points and 44,988 iterations
with the sharing switches and 13,031 and 44,742 without them, and 104 s against 88 s of matrix load, so
the added time is the evaluation of the added devices, not a smaller time step. No conversion run
stopped under KLU, so none was repeated with the default solver. The earlier driver's stop at 11.1 us at
fast_hot was met with the 60 kOhm sampling-gate resistor in place as well, which is not in the design,
and its cause was not found. Added to the 8,772 s of commit 5b84737, with the decision runs of the
comparator configuration counted like those of the converter, these give about 9,300 CPU s for the whole
CI run, under the 10,000 s budget. The whole CI run has not been repeated.

Floating plates beside each other in the drawn DAC
--------------------------------------------------
The six bit lines under each centre column run side by side for 128 um on Metal3, 0.43 um apart, so the
small bits couple more to each other than to their own units. The extraction puts 26.6 fF between BP0
and BP1, 43.5 fF between BP1 and BP2 and 10.4 fF between BP0 and BPT, against a unit of 6.4 fF and 4.3
fF from BP0 to VSS (``signoff extract signoff/cdac.toml cdac`` at commit 0099db4). While the drivers
hold the plates the couplings cost nothing, because every line is driven. While a plate floats, at the
start of tracking and after it, it follows its neighbours. The conversion bench at tt read
plate_excursion 0.304 V, with BP0 at 1.504 V and BN0 at -0.251 V, against 0.229 V with the schematic DAC
(bn5 at 1.429 V), and 0.261 V at fast_hot against 0.161 V (``signoff sim`` of the conversion bench,
commits 9f80d16 and 208f59b). The codes stay exact. The lines were not spread apart. The DAC driver now
joins the plates of each side while the drivers are off, on switches that hold the small bits faster
than their lines couple, so no plate floats at the start of tracking (Bottom plates above VDD at the
start of tracking). From the opening of PHI_S to the rising edge of cycle 4 the plates of a side still
float, but joined, all at the sampled input.

Power bench on the drawn DAC
----------------------------
With the extracted DAC in place, the power deck under trapezoidal integration at reltol 1e-3 with KLU
and its time step capped at 0.2 ns stopped with a too-small time step at 1.108 us, at the start of the
second conversion's tracking, with ngspice naming node vdd. The same deck without KLU stopped at the
same instant, and at reltol 1e-4 with KLU it stopped at 1.143 us. Gear at reltol 1e-3 with KLU ran
through (107.61 uW, 501 CPU s), and trapezoidal integration with the step capped at 0.1 ns ran through
as well (106.91 uW, 625 CPU s). Each of these was ``signoff sim`` of the power bench at tt on the
working tree after commit a5b37be. With the redrawn core (commit 0099db4) gear with the 0.2 ns cap
stopped at 0.501 us in the sign-off run, with and without KLU, while a cap of 0.1 ns ran through both
under trapezoidal integration with KLU (107.27 uW, 657 CPU s) and under gear (107.54 uW, 665 CPU s). The
deck now takes trapezoidal integration with the 0.1 ns cap, the one setting that ran through on both
cores. The power rose from 102.4 uW, mostly from the bottom-plate capacitance of the drawn DAC (about 2
fF a unit to VSS) and the 337 fF of bit-line coupling that each top plate carries, which switch with the
plates.

With the plate-sharing driver of commit 50bc6fc the deck under trapezoidal integration with KLU stopped
with a too-small time step at 0.965 us at tt, as the latch fired for bit 4 of the first conversion,
with ngspice naming node vdd (``signoff sim`` of the power bench). Run by hand on the same netlist,
trapezoidal integration with the default solver ran through (108.92 uW, 833 CPU s), and gear at
reltol 1e-3 with KLU and the 0.1 ns cap ran through as well (109.32 uW, 616 CPU s). The deck now takes
gear with KLU, the cheaper of the two, which on the redrawn core had also run through with the 0.1 ns
cap. Through ``signoff sim`` at tt (commit c71e2ee) it reads 109.32 uW in 635 CPU s.

Ideal quantizer SNDR
--------------------
An ideal floor(Vin/LSB + 512) quantizer of a full-scale coherent sine reads 61.90 dB, not 61.96 dB, in
a single record, and moves by up to 0.08 dB either way as the amplitude moves across the top LSB. The
61.96 dB of 6.02 N + 1.76 dB holds for the average over amplitudes across that LSB, 61.960 dB over 16
amplitudes, so the known-answer test of tools/fft.py averages 16 records and holds each single one to
0.1 dB.

Level shifter gate resistors
----------------------------
54 kOhm of rppd in series with each input-device gate of the level shifter, with the first inverters at
half size, brought hv_gate_max from 3.738 V to 3.634 V at fast_hot and 3.643 V at fast_cold (sampler
bench), with every other sampler and shifter row met. What remains is the sampling-switch gate, held at
VDDHV by its output PMOS and lifted by the channel charge of an input step and by the top-plate clamps
closing. The attempts are recorded with their figures under "Level shifter gate overshoot". In the
sign-off run of commit f701563, 33 of the 100 offset runs then stopped with a too-small time step at
10 ps, at a node of the new resistors inside the comparator's auto-zero shifter, under gear and trap
alike, so the change was taken out of the design again until the offset deck's start is mended.

Drawn DAC
---------
layout/cdac.py draws cells/cdac.spice as two mirrored 34 x 34 arrays of the 2 x 2 um cap_cmim PCell
(one PCell, 2,312 instances), each a 32 x 32 core in a ring of 132 dummies with both plates on VSS. The
pitch is 4.0 um rather than 3.8 um, because each core row's TopMetal1 strip reaches the ring through a
TopVia2 and a TopMetal2 stub of its own, and TopMetal2 needs 2 um of width and 2 um of space (TM2.a,
TM2.b). The stubs join on a TopMetal2 spine over the dummy column nearest the axis, so no TopMetal1 of
the top plate crosses a gap between bottom plates but the strips themselves. The figures below come
from ``signoff run signoff/cdac.toml -j 2`` and ``signoff extract signoff/cdac.toml cdac``. The
systematic DNL figures are estimates, not a bench: each bit's weight is its units at 6.4 fF plus the
extracted coupling of its bit line to its top plate, normalised to the sum, with the unit's coupling
in the interior columns as the reference.

- The first extraction had a node ``untied_substrate``, with 27 capacitances to it, because a block
  of MIM units alone has no substrate tie. Two contacted P+ ties under the Metal5 joints of the two
  rings' VSS, between the arrays, make the substrate VSS.
- With Metal4 bit lines and nothing in the gaps between bottom plates, the bit lines coupled 0.34 fF a
  unit to their top plate, and the estimate read -0.31 LSB at the transition of bit 9. Extractions with
  one labelled line a column gave the causes: the six lines of each centre column cross the row gaps
  under the strips' fringe, which put 1.3 fF more on bits 5 to 0 and T than on the same units in the
  other columns; the TopMetal2 stubs (Magic's fringe reaches 8 um, sidehalo in the kit's extract
  file) put 0.30, 0.73 and 0.64 fF more on the three columns nearest the exit; and the strip end at
  the far edge took 1.03 fF off the first column. Metal5 shields on VSS in every row gap, 0.24 um from
  the plates (Mn.e), brought it to -0.24 LSB. In that layout each TopVia2 sat 0.45 um too far out,
  enclosed by 0.05 um of TopMetal1 against 0.5 um (TV2.c); it was found in the script before DRC ran,
  and moving it in changed the next step's figure from -0.11 to -0.13 LSB. Bit lines on Metal3 under
  Metal4 shields on VSS in the
  same gaps, with a Via3 and Via4 stack in each unit's Metal5 margin, left 0.08 fF of excess on the
  centre bits and brought it to -0.13 LSB. Swapping the bits of the second and third columns from
  each edge (bit 9 on the two edge columns, bit 8 on the third) makes the edge columns' excess cancel
  at the major transitions. The largest estimate is now 0.033 LSB, at the transition of bit 4.
- A TopMetal1 spine over one core column, as first planned, was drawn over the thirtieth column of
  the present layout for comparison. It put 2.3 fF more on that column and 0.65 fF on each neighbour,
  and the estimate read 0.33 LSB at the transition of bit 9, so the spine stays on TopMetal2 over the
  ring.
- DRC: the Via4s between the Metal4 shields and the rings' Metal5 sat at the shields' ends, 132 times
  V4.c1 (Metal4 endcap enclosure of Via4, 0.05 um). The shields now run 1 um into the ring.
- The first planted fault put the bit 0 unit's via stack on the bit 1 line, but that line ends below
  it, so DRC failed (V3.c1) as well as LVS. The fault now moves the terminating unit onto the bit 1
  line, which passes under it: DRC passes and LVS fails with "port BPT lacks 1 cap_cmim bottom plate".

Figures: 279.2 x 143.8 um, 40,149 um2 (cdac.area_um2). In the run at commit 71438be, DRC passed in
10 s, LVS in 4 s, extraction in 4 s, and the planted fault was caught in 4 s, 14.8 s in all on ``-j 2``
(an earlier run of the same layout took 12, 6, 6 and 5 s); ``signoff extract`` took 2.0 s.
The extracted netlist has 2,472 lines: 2,312 cap_cmim instances, one a unit, the 264 dummies kept
with both plates on VSS, and 157 capacitances. Each top plate couples 182.96 fF to VSS and 3.19 fF to
the other top plate, 186.15 fF in all, and 337.1 fF to its own bit lines (168.59 fF from bit 9 down to
0.391 fF from bit 0 and 0.387 fF from T), which switch with the units and count in the weights: 523.3
fF against the 655 fF budget. The two sides are mirror images and extract equal to the last digit.
The DAC's own rows come from ``benches/cdac_weights.sp`` on the extracted arrays, which steps each bit
line by 1 V in turn and reads both floating top plates, with a 100 fF bench capacitor stepped into each
top plate for the absolute scale and one unit stepped alone for the units' own capacitance
(``tools/cdac_weights.py``). In ``signoff run signoff/cdac.toml`` at commit a5b37be (SIGNOFF PASS) the
largest systematic DNL over the major transitions read 0.028 LSB at tt (bit 8, +0.028 LSB), 0.026 LSB
at slow_hot and 0.032 LSB at fast_cold, each top plate held 523.2 fF beyond its own units at tt, 186.1
fF of it to no bit line, and the two sides differed by less than 0.001%. These agree with the estimate
from the extracted couplings above (0.033 LSB, 523.3 fF).

VB regulator
------------
The bootstraps of the input switches charge their boost capacitors to VB, which
``cells/vb_regulator.spice`` makes from VDDHV. The error amplifier is an hv PMOS pair with an NMOS
mirror load, fed 0.4 uA from a 5.9 MOhm rhigh bias resistor on VDDHV, so it needs no start-up pulse and
a later power-down can open that one branch. It compares REFP, which sees only a gate, with the tap of
eleven like rhigh units (five above, six below), so VB settles at 11/6 of REFP, 1.925 V. Its output
drives an NMOS with 100 kOhm of source degeneration, whose current flows through two PMOS diodes, and
the pass PMOS mirrors the upper diode eight times. A series 1.9 MOhm and 1.2 pF from the amplifier
output to VSS makes the loop an integrator with a zero, so VB holds its average to within a few
millivolts at every load, and 20 pF of cap_cmim on VB carries the charge that the boost capacitors take
back at the start of each hold. An NMOS with its gate on VDD and its source on VB pulls the pass gate
down only while VB is below VDD less a threshold, which speeds the first part of the start-up. Every
device is sg13_hv.

The bench (``benches/vb_regulator.sp``) ramps VDDHV from 0 in 1 us with conversions running from the
start. A fixture of ideal switches stands in for the two bootstraps: each 7 pF boost capacitor sits on
VB for 0.9 us of each 1 us, and in tracking its bottom plate is lifted to 0.79 V and its top plate
meets a 0.6 pF gate line, which takes 1.5 pC a side at VB = 1.92 V, the charge of a bootstrap at the
top of the input range. The conversions stop at 25 us, so the load falls from 3 uA to none, and the
response of VB to that step stands in for the phase margin, because the loop closes inside the cell
and the bench cannot break it. The figures below come from ``signoff sim`` of the vb_regulator bench
at each corner on the circuit of commit f9504f5. VB is taken over the five conversions before the step,
start-up is the last time VB leaves 1% of the settled ripple (compared conversion by conversion with
the last one), and the supply current includes the 3 uA of the boost capacitors.

.. list-table::
   :header-rows: 1

   * - Corner
     - VB low (V)
     - VB high (V)
     - Start-up (us)
     - Overshoot (%)
     - Step settling (us)
     - VDDHV current (uA)
     - Gate, drain max (V)
   * - tt
     - 1.862
     - 1.952
     - 3.07
     - 0.03
     - 6.05
     - 5.20
     - 1.53, 2.70
   * - slow_hot
     - 1.874
     - 1.960
     - 7.20
     - 2.49
     - 7.09
     - 5.11
     - 1.43, 2.56
   * - slow_cold
     - 1.868
     - 1.954
     - 5.91
     - 0.75
     - 8.98
     - 4.59
     - 1.54, 2.65
   * - fast_hot
     - 1.859
     - 1.954
     - 3.61
     - 3.16
     - 3.60
     - 6.53
     - 2.20, 2.55
   * - fast_cold
     - 1.849
     - 1.944
     - 2.16
     - 0.02
     - 4.78
     - 5.57
     - 1.66, 2.74

The average VB reads 1.925 to 1.926 V, and the ripple is about 90 mV peak to peak, set by the 3 pC
that the two boost capacitors take back from 34 pF at each reconnection. A run of the bench took 2.4
to 3.7 CPU seconds (``/usr/bin/time`` on ``signoff sim``, one corner a run).

The loop gain was also taken by hand on a copy of the cell, outside the repository, in which the gate of
XINFB sits on its own node, joined to the tap through 1 MH and driven through 1 F by an ac source, so
the loop gain is -v(feedback)/v(sense). VB carried 14 pF for the boost capacitors in hold, or none for
tracking, with 3 uA of average load or none. In hold the phase margin reads 66.5 to 73.4 degrees with
the load and 63.3 to 73.5 degrees without it, over the five corners, and the crossover lies between
144 and 824 kHz. With the boost capacitors off VB the crossover rises to as much as 1.40 MHz and the
margin falls to 54.1 degrees at fast_cold with the load (59.6 at slow_cold, 63.1 or more elsewhere). A
bootstrap is off VB for only 0.1 us of each conversion, less than one period of the crossover, so the
hold figures govern, and the load step shows at most 3.2% of overshoot.

VB regulator start-up and loop
------------------------------
The first cut had 0.49 uA in a divider of nine units (VB = 1.8 REFP), 300 kOhm of degeneration and
0.8 pF with 1.9 MOhm. It met the VB window at tt, but VB took 8.7 us to settle and the load step
overshot by 27.9% (bench at tt). When the conversions stop, the stage's current falls to the divider's
alone, its transconductance roughly halves against the degeneration, and the crossover moves onto
the zero. A divider of 1 uA, 200 kOhm and 1.2 pF brought the overshoot to 0.33% at tt, but start-up took
13.7 us at slow_cold. The integrating capacitor charges from 0 V at power-up with the amplifier's tail
current alone, and the degeneration needs a large swing of the amplifier output for the start-up
current, all of which the capacitor then has to give back. 100 kOhm of degeneration halves that swing
and brought start-up to 5.8 us at slow_cold.

With nine units the ripple reached down to 1.814 V at fast_cold, 14 mV from the limit, while its top
stayed 76 mV below 2.0 V. Eleven units with the tap at six (11/6 of REFP) moved VB up by 35 mV and
leaves at least 49 mV to the lower limit and 40 mV to the upper one.

With one diode above the degenerated NMOS, its drain sat near VDDHV less one threshold at low current,
and the bench read 3.07 V of drain-source at fast_hot. A cascode with its gate on VDD removed that, but
it squeezed the NMOS at VDD 1.08 V and start-up took 12.3 us at slow_cold. A second PMOS diode in
series (XSTACK) lowers the drain by a threshold instead. With its bulk on VDDHV its gate-bulk voltage
reached 3.07 V at fast_hot while the stage drew its start-up current, so its bulk is tied to its own
source, and the largest gate voltage of the block is now 2.20 V.

A compensation of 1.4 MOhm and 1.6 pF gave at least 60.9 degrees in every case of the hand analysis,
tracking included, but start-up took 12.5 us at slow_cold, and 1.6 MOhm with 1.4 pF took 9.97 us, both
for the slow charge of the larger capacitor. The design keeps 1.9 MOhm and 1.2 pF.

Two attempts to print a phase margin from the bench failed. Driving REFP with an ac source and taking
the loop gain as FEEDBACK/(REFP - FEEDBACK) assumes that the pair answers only to the difference, but
REFP reaches the tap through the gate capacitances of the pair, and in the first cut the ratio of tap
to VB read -45 degrees at 1 MHz and rose above 0 dB at 2.5 MHz (hand run at tt). The ideal switches of the fixture also keep no state in
an .ac analysis: taking the boost capacitors off VB did not move the crossover by a hertz. The bench
therefore gives the load-step overshoot.

In the first bench the switches were all open at the operating point, so each bottom plate floated to
0.41 V and was grounded 2 ns later, which pulled VB to -0.18 V. The hold phase now starts at time 0.

Sampler distortion bench
------------------------
``benches/sampler_distortion.sp`` drives a coherent sine of 15 cycles in 32 conversions (468.75 kHz) at
0.95 of full scale differential and 0.55 V common mode from 50 Ohm on each side through the sampler,
the top-plate clamps and the DAC, with the converter's phases on a 14 MHz clock (top plates released at
cycle 3 rising, 107 ns of tracking). No comparator, logic or driver is present. A fixture of ideal
switches puts every bottom plate of both sides on 0.55 V from cycle 4 rising to the next cycle 1
rising, so the top-plate difference is the sampled input times a constant, and the deck writes it at
800 ns of each conversion. ``tools/sampler_distortion.py`` places the samples on the code scale and
takes the SFDR with ``tools/fft.py``. The sampler instance stands on one line, so you can swap in the
bootstrapped sampler by changing its ports there.

At slow_hot (``signoff sim`` of the sampler_distortion bench on the working tree that adds it, with the
cells of commit f9504f5) the SFDR
reads 91.70 dB and the SNDR 91.48 dB, with the largest spur at the third harmonic, and the top plates
stay between 0.089 and 1.014 V. The run took 72 to 96 CPU seconds in three runs on a shared machine
(``/usr/bin/time``), with 21,415 time points, so it stays in ``signoff/eggzero.toml`` at slow_hot alone.
With the time step capped at 2 ns instead of 10 ns, a hand run of the same deck read 91.64 dB. The
measure of each read keeps about seven digits, about 0.1 uV, which is far below the 70 dB row.

Bootstrapped input switch
-------------------------
Each side's sampling switches now share a gate line of their own, driven by cells/bootstrap.spice. In
hold, XOFF holds the gate line at VSS and the 7.5 pF boost capacitor is charged to VB through XCHARGE,
with its lower plate on VSS. When PHI_S rises, XKICK pulls the gate of XPASS down to the lower plate,
XPASS places the capacitor on the gate line, and XINPUT then lifts the lower plate to the input. Every
device but the HOLD inverter, which sees VDD alone, is sg13_hv, no node of the bootstrap sees VDDHV,
and the dummies' gates swing to VB from an inverter inside the bootstrap. The sampler's VDDHV port is
gone and VB is a new port. The switches are 1.8 times their former width.

The figures below come from ``signoff sim signoff/eggzero.toml sampler -j 2`` at commit bd5c335, with
VB fed from 1.9 V through the 20 kOhm and 5 pF stand-in for the regulator. The bench starts in hold,
tracks through the seven points (each side from 0 V to 1.05 V), holds for the rest of a 1 us conversion
with the inputs at 0 V and 1.05 V, and tracks once more for 107 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - fast_cold
   * - tracking tau (ns)
     - 1.202
     - 1.900
     - 1.202
     - 1.268
     - 0.861
   * - tracking spread (ns)
     - 0.0103
     - 0.0247
     - 0.0134
     - 0.0097
     - 0.0046
   * - gate-source voltage in tracking (V)
     - 1.63 to 1.82
     - 1.61 to 1.88
     - 1.66 to 1.83
     - 1.57 to 1.81
     - 1.62 to 1.77
   * - droop (%)
     - 0.01
     - -2.36
     - -0.42
     - -0.13
     - 0.32
   * - turn-on (ns)
     - 3.06
     - 4.36
     - 3.65
     - 3.23
     - 2.31
   * - gate line to VSS (V)
     - 2.773
     - 2.792
     - 2.796
     - 2.734
     - 2.745
   * - hold gate-source voltage (mV)
     - 1.3
     - 1.9
     - 1.6
     - 1.9
     - 12.4
   * - VB at the start of tracking (V)
     - 1.870
     - 1.863
     - 1.862
     - 1.872
     - 1.874
   * - largest bootstrap device voltage (V)
     - 2.859
     - 2.856
     - 2.882
     - 2.793
     - 2.838
   * - VB current (uA)
     - 4.87
     - 5.24
     - 5.46
     - 5.09
     - 4.84

A negative droop means that the gate-source voltage was still rising 5 ns after PHI_S rose, because the
lower plate settles through XINPUT from about -0.35 V. With the source at 1.8 V, tracking_tau reads
1.927 ns at slow_hot and 1.219 ns at slow_cold and turn-on 4.59 and 3.77 ns. With the source at 2.0
V, the gate line reaches 2.821 V at fast_hot and 2.831 V at fast_cold, and the largest voltage across a
bootstrap device is 2.924 V at fast_cold, under the sg13_hv model's 3.0 V. hv_gate_max now judges the
PHI_TOP level shifter alone, which sets it at 3.738 V (fast_hot), while the sampling gate stays at or
below 2.83 V.

The input current, averaged over the 1 us conversion of the bench with the input held, is 1.39 uA on the
side at 0 V and 1.71 uA on the side at 1.05 V at tt (2.24 uA at slow_cold). It is the charge that the
bootstrap and the switch channels take from the input through the 50 Ohm source, and it excludes the
DAC's own sampling charge, which depends on the previous code. The VB current is about 5 uA, which
would drop 0.1 V across the stand-in's 20 kOhm in steady state. The bench runs one conversion from
the operating point, so VB reads 1.86 V or more.

- Boost capacitor drained in hold. In the first version, XPASS's gate followed the lower plate below VSS
  when PHI_S fell, so XPASS stayed on in hold and VB fed VSS through XCHARGE, XPASS and XOFF. VB fell to
  0.94 V and drew 29 uA on average (tt). XLIFT now holds the gate of XPASS at VB whenever the gate line
  is low, and the lower plate is grounded only once the dummy drive is high, which takes the VB current
  to 3.3 uA.
- Slow turn-on through a level shifter at VB. The existing level shifter run from VB, which turned
  XKICK and XLIFT, rose 4.5 ns late at tt, and turn-on read 6.6 ns. XKICK is now driven from PHI_S
  at VDD and the shifter is gone. Turn-on read 3.3 ns at tt.
- Slow turn-off at slow_hot. XPASS stays on while XOFF pulls the gate line down, so XOFF drains the boost
  capacitor as well, and the gate line was still at 0.74 V 5 ns after PHI_S fell. Each attempt below
  was run by hand at slow_hot on the sign-off deck of the sampler bench with the cell changed, and
  gives the hold gate-source voltage and turn-on. With the former switch widths, XPASS at 8 um and
  XRELEASE at 1 um read 0.087 V and 5.0 ns. Adding XOFF at 40 um and XINPUT at 20 um read 0.0064 V and
  4.95 ns, and the same with XPASS at 12 um 0.025 V and 3.85 ns. With the switches at 1.8 times width, a
  384 fF capacitor from HOLD to the gate of XPASS, to kick it on both edges, read 0.0043 V but turn-on
  5.26 ns and a tracking spread of 0.057 ns, because the gate of XPASS then lags the input steps. XLIFT
  at 1 by 0.6 um and XKICK at 16 um read 0.008 V and 4.35 ns, which the design keeps.
- Tracking time constant. With the former switch widths the bench read 2.10 ns at slow_hot against 2
  ns, and 1.8 times the width reads 1.90 ns.
- Tracking spread. The differential time constant groups by input common mode (1.860 ns at
  0.50 V, 1.883 ns at 0.55 V, slow_hot), while the points of one common mode lie within 0.002 ns. The
  common-mode steps move VCM by about 28 mV (0.550 and 0.578 V), and the resistance of the top-plate
  clamps follows VCM. At slow_hot the spread read 0.0293 ns with the former switch widths and 0.0248 ns
  at 1.8 times, and the dummy sizes did not change it. A diagnostic run with the top-plate clamps made
  three times wider read 0.0123 ns and a tracking tau of 1.12 ns, so the clamps carry about 0.8 ns of the
  time constant and most of the spread. Clamps twice as wide (48 um each) read a spread of 0.0153 ns
  and a tracking tau of 1.31 ns at slow_hot (``signoff sim`` of the sampler bench on the merged working
  tree after commit bd5c335), but in the sign-off run of commit e0d0d3e trip_shift read 0.1025 mV at
  fast_hot against its 0.1 mV limit (0.0989 mV at commit 5b84737), from the leakage of the larger clamp
  drains on the floating top plates. The clamps are therefore back at 24 um, and the VCM decoupling
  capacitor is twice as large instead (19.2 pF), so that a common-mode step moves VCM, and with it the
  clamp resistance, half as much. That reads a spread of 0.0194 ns and a tracking tau of 1.90 ns at
  slow_hot, and trip_shift 0.0992 mV at fast_hot (sampler and leakage benches, ``signoff sim`` on the
  working tree after commit e0d0d3e). The level shifter bench is now loaded with the two clamps' gates
  instead of the sampling switches (shifter_cross 1.44 ns at slow_cold and VDDHV 3.6 V). The
  19.2 pF capacitor missed cm_low, and the present VCM network is described in the next section.
- Hold gate-source voltage, unmet. Dummies of one quarter of the switch left the plates sampled at 0 V
  41 mV below VSS at tt (hold figure 0.042 V), three eighths 0.010 V, and half 0.0013 V. At fast_cold
  the same dummies leave the large bits 11.6 mV below VSS, while at tt they sit 19 mV above it, so no
  single size cancels at every corner. What remains at tt is the gate line held at VSS against an
  input at 0 V, which XOFF leaves about 1 uV high from the leakage into the gate line, and a 0.4 mV
  step when PHI_TOP closes. The gate line can not be taken below VSS, so at an input of 0 V the figure
  can not reach 0 V.

VCM divider and decoupling
--------------------------
The top-plate clamps hold the plates on VCM, which two rppd halves of 476 and 484 um (242 and 246 kOhm
at tt) make from REFP and REFN, decoupled by 28.8 pF of cap_cmim. VCM sits at 0.5542 V, 4.2 mV above
the midpoint of the references at every resistor corner, and the divider draws 2.0 uA from REFP at tt.
The clamps stay at 24 um.

Both the tracking spread and the comparator common mode depend on how far VCM moves when the input common
mode changes. A common-mode step of the bottom plates moves the top plates with it, and the clamps pass
that charge into VCM, which moves by the ratio of the top plates' 12.5 pF to the total capacitance on VCM
(0.40 with 19.2 pF, 0.30 with 28.8 pF, conversion bench at slow_hot).

Tracking spread
~~~~~~~~~~~~~~~
One clamp reads 162 Ohm at slow_hot, rising by 0.094 Ohm for each millivolt of VCM (DC sweep of one
clamp). On the sampler deck at slow_hot, rerun by hand with the divider and capacitor replaced by an
ideal 0.55 V source, the spread read 0.0059 ns, so the rest comes from VCM. With 19.2 pF, VCM read 0.550
V at the points of 0.50 V common mode and 0.570 V at those of 0.55 V, and the spread 0.0194 ns. Each
millivolt of that difference adds about 0.7 ps, so a spread of 0.018 ns takes a capacitor of about 23 pF
or more. With 28.8 pF the spread reads 0.0166 ns.

Comparator common mode
~~~~~~~~~~~~~~~~~~~~~~
The top plates sample VCM, and in the trials they move by the difference between the midpoint of the
references and the input common mode. The clamps' turn-off leaves them about 10 mV lower. At slow_hot the
trials fired between VCM + 0.035 V and VCM + 0.041 V at 0.50 V input common mode and at about
VCM - 0.060 V at 0.60 V. The 0.1 V step to the 0.60 V conversions lifts VCM by about 40 mV (19.2 pF), after which VCM
relaxes over microseconds, so cm_low falls at the last conversion at 0.60 V, where VCM has relaxed most.
A divider of lower resistance lets VCM relax sooner and would lower cm_low, so the halves are twice as
long instead, which also halves the reference current. Because the clamps' turn-off leaves the firing
common mode about 10 mV below VCM, the unequal halves lift VCM and with it every firing common mode by
4.2 mV, towards the middle of the window of 0.503 to 0.598 V.

The table below gives VCM, read as the top plates' common mode at the end of tracking, in the conversion
bench at slow_hot (``signoff sim``, the 19.2 pF design at commit 72bdfdd and the present one at commit
a2938dd). The time constant is fitted to the eight conversions at 0.60 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - 19.2 pF, halves of 240 um
     - 28.8 pF, halves of 476 and 484 um
   * - VCM, last conversion at 0.50 V
     - 0.5500 V
     - 0.5506 V
   * - VCM, first conversion at 0.60 V
     - 0.5899 V
     - 0.5823 V
   * - VCM, last conversion at 0.60 V
     - 0.5609 V
     - 0.5676 V
   * - Relaxation time constant
     - 2.8 us
     - 6.7 us
   * - cm_low
     - 0.5013 V
     - 0.5081 V
   * - cm_high
     - 0.5908 V
     - 0.5915 V

The bench converts eight times at each common mode, so VCM does not reach its settled level. Fitted to
the same conversions, VCM of the present design would settle at about 0.5598 V at 0.60 V and 0.5551 V at
0.50 V, where the first trial would fire at about 0.500 V and the highest trial at about 0.596 V (0.499
and 0.592 V for the 19.2 pF design). A converter held at 0.60 V common mode for more than about 15 us
therefore runs its trials a few millivolts below the offset bench's range. The larger capacitor lets VCM
follow the input common mode less (4.7 mV per 0.1 V against 7.1 mV), so no choice of VCM would fit the
settled range into the window.

The offset, drift and decision benches hold the same cell. Run again without mismatch at every corner
(``signoff sim`` of the offset bench at commit eff5624), the offset bench searched at trial common modes
of 0.5019 to 0.5031 V at 0.60 V input common mode and 0.5978 to 0.5996 V at 0.50 V, not 4 mV higher,
against 0.503 to 0.506 V and 0.598 to 0.601 V before. cm_low and cm_high were therefore tightened to
0.504 V and 0.597 V, so that every trial of the conversion bench stays inside the range over which the
offset is searched at every corner.

Clamp leakage
~~~~~~~~~~~~~
In the trials of the leakage bench one top plate sits about 0.49 V below VCM, near 0.06 V, and its clamp
leaks from VCM into it through the channel. One 24 um clamp passes 53 pA there at fast_hot, against 16 pA
at 0.10 V (DC run of one clamp). The leakage does not fall with a longer channel at the same W/L (58 pA
at 32 by 0.8 um, 77 pA at 40 by 1 um), so wider clamps cost leakage in proportion, and the 48 um clamps
were dropped for that reason. With VCM 4.2 mV higher, trip_shift reads 0.0990 mV at fast_hot against
0.0992 mV in the sign-off run of commit c5d8e69, which is still above the aim of 0.098 mV.

Figures of the present design at commit a2938dd (``signoff sim`` of each bench at one corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - tracking_spread
     - tracking_tau
     - cm_low
     - cm_high
     - trip_shift
   * - tt
     - 0.0075 ns
     - 1.203 ns
     -
     -
     -
   * - slow_hot
     - 0.0166 ns
     - 1.901 ns
     - 0.5081 V
     - 0.5915 V
     - 0.0623 mV
   * - slow_cold
     - 0.0095 ns
     - 1.204 ns
     - 0.5102 V
     - 0.5919 V
     -
   * - fast_hot
     - 0.0071 ns
     - 1.269 ns
     - 0.5071 V
     - 0.5908 V
     - 0.0990 mV
   * - fast_cold
     - 0.0036 ns
     - 0.862 ns
     - no figure
     - 0.5916 V
     -

At fast_cold both runs of the conversion bench stopped with a too-small time step as the latch fired,
under KLU at 15.96 us and with the default solver at 8.68 us. The 15 codes of the first run were exact,
and the eight conversions at 0.50 V of the second fired at most at 0.5916 V, which the table gives. Every
code was exact at the other three corners, and plate_excursion read 0.052 V at slow_hot, 0.042 V at
slow_cold and 0.074 V at fast_hot. The power bench at tt reads 123.55 uW, of which the divider takes
about 2.1 uW, half as much as before.

Bottom plates below VSS at the end of tracking
----------------------------------------------
With the bootstrap in place, the conversion bench at fast_cold read plate_excursion 0.103 V, from the
negative plates of the large bits at -0.1026 V (conversion deck of the working tree after commit e0d0d3e,
run by hand with the node shunt of the next section). The dip comes at the end of tracking. At
fast_cold XOFF pulls the gate line from 1.7 V to VSS in about 0.5 ns, and the dummies' inverter, whose
PMOS runs from VB, turns on only once the gate line is below about 1.2 V, so the dummy gates rise about
0.5 ns after the switches have turned off. In that half nanosecond the floating array follows the
switches' channel charge down. The sampler bench at fast_cold, with the input at 0 V, shows the P plates
at -0.150 V at 226.8 ns, back at -0.013 V 2 ns later (``signoff sim`` of the sampler bench, with the
plate minima printed by hand). Each attempt below changed ``cells/bootstrap.spice`` and ran the sampler
bench, and gives the lowest plate at fast_cold.

- XOFF at 36 um read -0.114 V. With XDUMMYP at 32 um as well it read -0.104 V.
- XDUMMYP at 48 um read -0.136 V, but its gate loads the gate line, and tracking_spread read 0.0201 ns
  at slow_hot against 0.02 ns.
- XOFF at 36 um with XDUMMYP at 48 um read -0.096 V, but at slow_cold the gate line then took 5.9 ns to
  fall and the hold gate-source voltage read 1.03 V 5 ns after PHI_S fell.
- XOFF at 24 um with XDUMMYP at 32 um read -0.074 V, and the hold gate-source voltage at fast_cold fell
  to 1.8 mV, but at slow_cold turn-off took 10.4 ns and the hold figure read 1.31 V.

The pull-down that is fast enough at slow_cold is three times too fast at fast_cold, because XOFF's
drive at VDD sets the fall, and XOFF also has to drain the boost capacitor through XPASS, which stays on
until the gate line is below about 1.2 V. Commit eda01d3 rebuilds the turn-off so that its timing
against the dummies no longer rests on XOFF:

- XPASS is turned off at the PHI_S edge. While HOLD is high and the gate line is still up, XCUTHOLD
  and XCUT pull RELEASE, the gate of XRELEASE, to VSS, and XRELEASE lifts the gate of XPASS to the
  upper plate. XOFF then discharges the gate line alone, about 1 pF instead of 8.5 pF. In tracking
  XKEEP ties RELEASE to the upper plate, and in hold XSENSE (100 kOhm) returns it there, so XRELEASE
  is off whenever PHI_S rises.
- XOFF pulls the gate line down through XSLOPE, a 1 kOhm rppd, so the fall rate is set by a resistor
  and the gate line's capacitance. Once the dummy gates are up, XSINK bypasses XSLOPE, and since the
  dummy line drives the last part of the fall, the switches turn off as the dummies turn on. XSINK
  returns through XOFF, so it lets go as soon as PHI_S rises.
- The HOLD inverter is made of lv devices (4 and 10 um, 0.13 um long). It switches between VSS and
  VDD only, and the hv inverter raised HOLD about 1 ns after PHI_S at the slow corners.
- XDUMMYP is 24 um wide instead of 16 um, so the dummies come up with the switches' turn-off.

The sampler figures below come from the sampler deck as ``signoff sim`` writes it, with the bootstrap of
commit eda01d3, VB at 1.9 V and two measurements added: the lowest and the highest bottom plate from the
opening of PHI_S to the next tracking phase. The deck was run by hand, and the slow_hot figures agree
with ``signoff sim signoff/eggzero.toml sampler --corner slow_hot`` at eda01d3 to the last digit. The
gate-line fall is the P side's, with the input at 0 V, from PHI_S at VDD/2 to half its tracking level.
The deck was not run at fast_hot with this cell. With XCUTHOLD above XCUT and XSLOPE at 1.2 kOhm (the
last attempt below) it read a lowest plate of -0.055 V there.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - lowest plate after PHI_S falls (V)
     - -0.061
     - -0.052
     - -0.061
     - -0.069
   * - highest plate after PHI_S falls (V)
     - 1.052
     - 1.051
     - 1.052
     - 1.052
   * - gate-line fall (ns)
     - 1.12
     - 1.62
     - 1.47
     - 0.86
   * - hold gate-source voltage (mV)
     - 0.80
     - 0.66
     - 0.74
     - 0.90
   * - turn-on (ns)
     - 3.13
     - 4.36
     - 3.50
     - 2.36
   * - tracking tau (ns)
     - 1.206
     - 1.904
     - 1.206
     - 0.865
   * - tracking spread (ns)
     - 0.0086
     - 0.0199
     - 0.0109
     - 0.0040
   * - VB current (uA)
     - 4.31
     - 4.20
     - 4.07
     - 4.46

Before the change the same deck read a lowest plate of -0.151 V and a hold figure of 12.4 mV at
fast_cold, and a gate-line fall of 0.79 ns at fast_cold against 3.01 ns at slow_cold. With VB at 1.8 V,
slow_hot reads a tracking tau of 1.932 ns and a turn-on of 4.66 ns, and with VB at 2.0 V the gate line
reaches 2.868 V (``signoff sim`` at eda01d3). At fast_cold with VB at 2.0 V the gate line reaches
2.817 V, the lowest plate -0.072 V, and the largest voltage across a device added here 2.989 V, under
the sg13_hv model's 3.0 V.

The conversion bench (``signoff sim`` at eda01d3) reads plate_excursion 0.0277 V at fast_cold and
0.0398 V at fast_hot, both from BN1 below VSS, and 0.0417 V at slow_cold and 0.052 V at slow_hot, both
from BP1 above VDD as before the bootstrap. Every code is exact at those four corners. cm_low reads
0.5013 V at slow_hot and 0.5022 V at fast_hot against 0.503 V. The sign-off run of commit c5d8e69, with
the bootstrap before this change, read the same 0.5013 V at slow_hot, so the new turn-off does not move
it there.

Each attempt below was a hand run of the same deck at the corner named, and the list gives what each
changed against the one before.

- XOFF at 36 um above a 1 kOhm XSLOPE, XSINK from the gate line straight to VSS, and XRELEASE
  (1.5 um) driven from RELEASE, which a 20 kOhm rppd tied to the gate line and a 2 um HOLD-driven NMOS
  pulled down: the bootstrap never turned on (gate line at most 0.84 V at fast_cold), because the
  dummy line is high in hold and XSINK held the gate line down against XPASS. XSINK now returns
  through XOFF.
- With XSINK through XOFF, the lowest plate read -0.063 V at fast_cold and -0.040 V at slow_cold, but
  at slow_cold the gate line took 4.56 ns to fall to half and the hold figure read 0.700 V. XRELEASE
  was too weak to turn XPASS off, so XOFF drained the boost capacitor as before.
- XOFF at 72 um, XSINK at 8 um, XRELEASE at 4 um and the pull-down at 4 um read -0.066 V at fast_cold,
  but at slow_cold the bootstrap never turned on. RELEASE follows the gate line to VSS, so XRELEASE is
  fully on in hold, and it held the gate of XPASS up against XKICK. RELEASE is now tied to the upper
  plate, and XCUT ends its pull-down once the gate line is down.
- With RELEASE tied to the upper plate through 20 kOhm, the pull-down could not bring RELEASE low
  enough at slow_cold, XPASS still stayed on, and the hold figure read 0.598 V. At 100 kOhm with
  XCUTHOLD at 8 um it read 11.0 mV at slow_cold (lowest plate -0.060 V) and 1.0 mV at fast_cold
  (-0.065 V).
- XCUT at 8 um, XCUTHOLD at 16 um, an hv HOLD inverter with a 54 um PMOS and XSINK at 12 um read
  3.4 mV at slow_cold, XRELEASE at 8 um then 2.9 mV, and XDUMMYP at 24 um with XSINK at 16 um 1.0 mV
  (lowest plates -0.058 V at slow_cold and -0.066 V at fast_cold).
- With XCUT back at 4 um, slow_hot read a turn-on of 4.79 ns against 4.36 ns before the change, a
  hold figure of 3.9 mV and a tracking spread of 0.019965 ns. HOLD fell slowly at turn-on, and RELEASE
  followed the upper plate through 100 kOhm about 3 ns late, so XRELEASE conducted on every input
  step and on the rise. XKEEP was added to tie RELEASE to the upper plate in tracking, with XRELEASE
  at 12 um and an hv inverter of 42 and 16 um: turn-on 4.63 ns, but the hold figure 7.5 mV. The lv
  inverter took them to 4.36 ns and 0.66 mV.
- XCUTHOLD above XCUT, with XSLOPE at 1.2 kOhm, read -0.061 V at fast_cold and -0.055 V at fast_hot.
  HOLD's edge then kicks RELEASE above the upper plate through XCUTHOLD, and the largest voltage
  across the added devices rose from 2.904 to 2.927 V at fast_cold with VB at 1.9 V. The earlier order
  and XSLOPE at 1 kOhm were kept, which is the cell run at the corners above.

Conversion bench at fast_cold
-----------------------------
In the sign-off run of commit e0d0d3e the conversion at fast_cold stopped with a too-small time step
under KLU at 17.75 us and, repeated with the default solver, at 6.11 us, each time as the latch fired
(bit 7 and bit 2). A repeat under gear with the default solver had not finished after 26 minutes, over
the 20-minute limit of a run. With ``rshunt=1e12`` on the conversion deck, a 1 Tohm shunt from every
node to ground, the same deck ran through under KLU in 740 CPU s with every code as expected, so the
deck now carries it. The shunt drains more than its 1 Tohm suggests (next section but one). At commit
a2938dd the deck stopped at fast_cold again under both solvers, at 15.96 and 8.68 us (note "VCM divider
and decoupling").

Sampler bench run time
----------------------
The sampler bench ran 1.24 us at a step capped at 50 ps, at least 24,800 time points, and most of them
fell in the 0.8 us of hold between the two tracking periods, where nothing moves but VB. It took 41 to
48 s a run, 403 s over the nine runs of CI, and the conversion and dynamic benches ran the same deck once
a corner for their model parameters, 44 to 48 s each. The hold can not simply be cut short, because VB
recovers from the boost capacitors' recharge through the stand-in's 20 kOhm with its 5 pF and both 7.5 pF
boost capacitors on it, a time constant of about 400 ns, so vb_v depends on the whole hold.

The deck now runs two transients. The first runs the seven points and the first opening of PHI_S to
240 ns at the 50 ps step, as before, and gives every figure of that stretch. The second runs the whole
1.24 us with the step capped at 5 ns and gives the figures after 240 ns. Four sines on capacitors of
their own, outside the circuit, hold its step at 32 to 50 ps around the later phase edges (PHI_TOP
closing at 1011 ns, the second turn-on at 1118 ns, and PHI_TOP and PHI_S opening at 1215 and 1226 ns),
because their truncation error sets the step while a window source is high. Each largest or lowest
voltage is taken over both transients. When ``benches/model_params.py`` runs the deck it sets
``tracking_only``, and the deck quits after the seven points, which is all the model needs: the model
parameters' sampler run took 11 s at slow_hot against 44 to 48 s at the other corners before.

The table gives the seconds of each run of the sampler bench, from ``signoff sim signoff/eggzero.toml
sampler --samples 0 -j 1`` with ``--at vb=...`` on the tree of commit 72bdfdd (before) and of commit
b67edc7 (after), taken from the run folders.

.. list-table::
   :header-rows: 1

   * - Run
     - Before (s)
     - After (s)
   * - tt
     - 46
     - 23
   * - slow_hot
     - 41
     - 18
   * - slow_cold
     - 47
     - 25
   * - fast_hot
     - 41
     - 16
   * - fast_cold
     - 46
     - 22
   * - slow_hot, VB 1.8 V
     - 48
     - 19
   * - slow_cold, VB 1.8 V
     - 44
     - 26
   * - fast_hot, VB 2.0 V
     - 45
     - 23
   * - fast_cold, VB 2.0 V
     - 45
     - 24
   * - All nine
     - 403
     - 196

In every one of the nine runs, tau_ns, tau_spread_ns, bootstrap_vgs_max_v, gate_line_max_v and
hv_gate_sampling_v read as before to the last printed digit, and so did bootstrap_vgs_min_v and top_min_v
in eight of them. The figures below moved. Every row has the same verdict as before at every run.

.. list-table::
   :header-rows: 1

   * - Run
     - vb_v (V)
     - droop_pct
     - turn_on_ns
     - hold_vgs_max_v (mV)
     - hv_gate_max_v (V)
   * - tt
     - 1.86979, 1.86978
     - 0.0139, 0.0108
     - 3.058, 3.058
     - 1.334, 1.753
     - 3.39791, 3.3986
   * - slow_hot
     - 1.86265, 1.86267
     - -2.362, -2.374
     - 4.359, 4.361
     - 1.859, 1.859
     - 3.07924, 3.07888
   * - slow_cold
     - 1.86171, 1.86177
     - -0.418, -0.415
     - 3.645, 3.649
     - 1.559, 1.482
     - 3.07089, 3.07089
   * - fast_hot
     - 1.8723, 1.87228
     - -0.127, -0.130
     - 3.226, 3.226
     - 1.851, 2.115
     - 3.73827, 3.73826
   * - fast_cold
     - 1.87427, 1.87434
     - 0.323, 0.322
     - 2.305, 2.305
     - 12.385, 12.362
     - 3.72122, 3.72308
   * - slow_hot, VB 1.8 V
     - 1.76643, 1.76643
     - -3.115, -3.127
     - 4.592, 4.593
     - 1.780, 1.738
     - 3.07924, 3.08061
   * - slow_cold, VB 1.8 V
     - 1.76646, 1.7665
     - -0.567, -0.562
     - 3.765, 3.769
     - 1.567, 1.539
     - 3.07089, 3.07089
   * - fast_hot, VB 2.0 V
     - 1.9701, 1.97008
     - -0.054, -0.056
     - 3.046, 3.046
     - 1.843, 1.863
     - 3.73827, 3.73827
   * - fast_cold, VB 2.0 V
     - 1.97207, 1.97215
     - 0.311, 0.310
     - 2.158, 2.158
     - 10.323, 10.311
     - 3.72122, 3.72418

Each cell gives the figure before and after. The input and VB currents moved by 0.11 % or less, and
bootstrap_vgs_min_v at slow_hot with VB at 1.8 V read 1.50094 V against 1.50421 V. What moved is read
where the waveform is steep at the edge of a window, or is a peak that the finer step resolves better.
The droop starts from the gate-source voltage 5 ns after the second turn-on, which is still rising, and
bootstrap_vgs_min_v at slow_hot with VB at 1.8 V is the first time point of the same window. The hv peaks
rose by up to 3 mV at fast_cold, where the shifter's 50 ps overshoot now sees steps of 32 to 50 ps
against 50 ps.

Note that hold_vgs_max_v is set, at every run but the two at fast_cold, by the last time point before
``release``, where XKICK has already started the turn-on and the gate line rises about 15 mV/ns at tt.
Its value therefore depends on how close that time point falls to ``release``: 33 ps before it at tt read
1.334 mV, and 7 ps before it read 1.753 mV. The row stays missed either way, and what it reads there is
the start of the turn-on rather than the hold.

Shunt on the conversion deck
----------------------------
``rshunt`` places its resistor on every node, and that includes the inner node of each MIM unit between
its 55 mOhm series resistor and its capacitor. About 1,024 of those nodes sit at the potential of each
top plate, so a 100 Gohm shunt drains a top plate through about 100 MOhm, some 5 nA. With ``rshunt=1e11``
the conversion bench at slow_hot (working tree of commit 72bdfdd, KLU) gave every code as before and the
same plate_excursion, 0.052 V, but the common mode at each latch firing was 0.19 to 1.37 mV lower than
with ``rshunt=1e12``. The difference grew by 0.05 mV from each trial to the next, 0.7 mV/us, which
matches 5 nA on the 8 pF of a top plate, and cm_low read 0.5004 V against 0.5013 V and cm_high 0.5897 V
against 0.5908 V. The 1 Tohm shunt of the deck therefore lowers the common mode by about a tenth of that,
up to about 0.1 mV by the last trial of a conversion, where an earlier version of these notes gave
0.1 uV. The deck keeps 1 Tohm.

Conversion bench at slow_hot
----------------------------
On the tree of commit 72bdfdd the conversion bench at slow_hot stops under KLU with a too-small time step
at 8.60765 us, the falling clock edge of the bit 9 trial of the ninth conversion, in the sign-off run of
commit c5d8e69 and in ``signoff sim`` here alike. The repeat under the default solver runs through, and
the corner took 1,035 CPU s, of which 250 s went into the stopped run. The other four corners ran through
under KLU (table below). Two attempts kept KLU and were run at slow_hot:

- ``rshunt=1e11`` ran through under KLU in 610 CPU s with every code and plate_excursion as before, but
  moved cm_low and cm_high by about 1 mV (previous section), so it was not taken.
- The SAR control's clock and reset bridges read ``clk_source`` and ``rst_source``, the ideal sources
  ahead of the 50 Ohm resistors, so that the bridge input no longer moves with the comparator's load
  during the Newton iterations. The run stopped at 8.60765 us again, so the instant does not depend on
  the bridge.

The stop does not move when the bridges change, and the same trajectory passes under the default solver,
so it lies with KLU's solution at that one latch firing rather than with the circuit or the
co-simulation. The bench keeps KLU with the repeat under the default solver. Running every corner under
the default solver would avoid the repeat, but the default solver took 739 s at slow_hot where KLU took
584 s, and 27 % more at the four corners that run through is more than the 250 s that the stopped run
loses.

Conversion bench at the fast corners
------------------------------------
With the turn-off of commit eda01d3 and the VCM cell of commit a2938dd together (commit eff5624), the
conversion bench stopped with a too-small time step at both fast corners under both solvers: at fast_hot
at 14.25 us under KLU and at 3.18 us under the default solver, at fast_cold at 19.11 us and 11.96 us.
Every stop fell on a falling clock edge, as the latch fired. Each attempt below changed the options of
the fast corner's deck and was run by hand on the netlist of that run.

- A voltage tolerance of 10 uV (``vntol=1e-5``, default 1 uV) ran fast_hot through in 721 CPU s with
  every code exact. With it, ``signoff sim`` at commit 15f368b ran tt, slow_hot, slow_cold and fast_hot
  through under KLU with the same figures as before at the three corners that had run, but fast_cold
  stopped at 0.61 us under KLU and at 7.82 us under the default solver.
- The same deck at fast_hot with the 19.2 pF VCM capacitor of the earlier cell ran through as well, so
  the stops follow small changes of the circuit rather than one element.
- Hysteresis on the SAR control's input bridges (thresholds at 0.4 and 0.6 VDD) stopped at fast_hot at
  6.18 us.
- Damping the trapezoidal rule (``xmu=0.4`` and ``0.3``) stopped at fast_cold at 5.89 us and 13.96 us.
- Gear with KLU ran fast_hot through in 907 CPU s and fast_cold in 1,050 s, with every code as at tt.

The deck keeps the 10 uV tolerance, and a run that stops under trapezoidal integration is repeated under
gear with KLU in place of the default solver, which had stopped at both fast corners as well.

Decision bench with the VB stand-in
-----------------------------------
With the stand-in source on VB the decision deck's operating point converges by dynamic gmin stepping in
about 3 s. The deck took 157 CPU s at slow_hot and 269 s at slow_cold (``signoff sim signoff/eggzero.toml
decision`` on the tree of commit 72bdfdd), 426 s for the configuration against 347 s at commit 5b84737.
The trip points read -0.074 and -0.027 mV and the delays 7.072 and 5.773 ns. The comparator configuration
runs the same deck and was not run here. A hand run of the slow_cold deck with ``rusage all`` took 275 s,
of which 128 s went into factoring the matrix of 4,716 equations with the default solver and 125 s into
loading it, over 12,964 time points with 3,061 rejected. The extracted DAC brings half of those
equations, the inner nodes of its 2,312 MIM units.

Under KLU alone the deck stopped with a too-small time step at 10 ps at slow_hot and slow_cold. With a 1
Tohm shunt on every node as well, which gives those inner nodes a path to ground, it ran through in 139
CPU s at slow_hot and 154 s at slow_cold, against 159 s and 271 s, with the same trip points and delays
of 7.053 ns and 5.757 ns against 7.072 ns and 5.773 ns (``signoff sim signoff/eggzero.toml decision`` on
the tree of commit 72bdfdd with the deck changed). The comparator configuration's run of the same deck
on the drawn core alone read 7.024 ns at slow_hot and 5.739 ns at slow_cold in 164 and 195 s. The deck
now carries both options.

CI budget with the bootstrap
----------------------------
The table gives the CPU s of each bench at each corner on the tree of commit 72bdfdd (before) and with
the sampler deck and model parameters of commit b67edc7 (after), each run by ``signoff sim`` under
``/usr/bin/time`` or read from its run folder on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Before (s)
     - After (s)
   * - conversion
     - tt
     - 761
     - 724
   * - conversion
     - slow_hot
     - 1,035
     - 1,021
   * - conversion
     - slow_cold
     - 753
     - 719
   * - conversion
     - fast_hot
     - 785
     - 752
   * - conversion
     - fast_cold
     - 781
     - 763
   * - sampler
     - nine runs
     - 403
     - 196
   * - decision
     - slow_hot, slow_cold
     - 157, 269
     - 157, 269
   * - vb_regulator
     - five corners
     - 15
     - 15
   * - sampler_distortion
     - slow_hot
     - 88
     - 88

The conversion bench was not run again with commit b67edc7. Its after figures are the before figures with
the model parameters' sampler run, 44 to 48 s with the old deck at tt, slow_cold and fast_hot, replaced
by the 11 s that the seven points alone took at slow_hot in the ``rshunt=1e11`` run above. The before
runs at slow_hot and fast_cold ran their model step on intermediate versions of the new deck, 25 s and
29 s, and the fast_cold one failed there, after a transistor run of 733 s that gave every code exact. The
five corners add up to 4,115 s before and about 3,980 s after. The vb_regulator bench's five runs took
2.7 to 3.5 CPU s each, signoff's own work included. The dynamic bench runs the model parameters once at
slow_hot, so it saves about 35 s as well.

Against the 10,363 s of the sign-off run of commit c5d8e69 these changes take off about 420 s: 207 s in
the sampler bench, about 175 s in the model steps of the conversion bench and about 35 s in the dynamic
bench, which leaves about 9,950 s. What stands between that and 9,000 s is the conversion run at slow_hot
that stops under KLU (250 s lost, and about 150 s more for the default solver in the repeat) and the
decision deck's factoring time.

Sign-off run of the bootstrapped converter
------------------------------------------
``.ci/run`` on a clean clone of commit 6e33e7e, which holds the turn-off of commit eda01d3, the VCM
cell of commit a2938dd, the two-transient sampler bench, the decision deck under KLU and the repeat of
a stopped conversion under gear, exited 2 after 34 minutes and 10,931 CPU seconds (10,832 s user and 99
s system). Every row of the specification and every project row was met at its corners, among them
plate_excursion, tracking_spread, cm_low and cm_high, and every fault was caught, except:

- sampler_sfdr, whose deck stopped with a too-small time step at 31.1 us at slow_hot, at a node of the
  VB regulator. With a 10 uV voltage tolerance and a 1 Tohm node shunt it ran through and read 106.5 dB
  (``signoff sim`` at slow_hot), so the deck now carries both.
- bootstrap_hold_vgs and hv_gate_max, both open in ``signoff/pending``.
- The CPU time, 931 s over the budget. The conversion bench took 4,705 s, of which 1,248 s went into
  the fast_cold run, which stopped under trapezoidal integration at 0.61 us and ran through under gear.
  The offset bench took 3,227 s and the power bench 712 s.

Trapezoidal integration in the offset deck took a quarter off at fast_hot over 20 samples with every trip
point within one search step of gear (``signoff sim`` at commit 6e33e7e with the deck changed), about
800 s over the offset bench's 100 samples and 150 s over the drift bench. That leaves the bootstrapped
converter at about 10,000 s, so it was not taken into main. The offset bench's 100 samples searched at
trial common modes of 0.5014 to 0.5041 V and 0.5973 to 0.6005 V in that run, so cm_low and cm_high are
now 0.505 and 0.597 V, and every trial of the conversion bench lies inside every sample's range.

