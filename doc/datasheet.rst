eggzero datasheet
=================

eggzero is a 10-bit, 1 MS/s fully differential successive-approximation ADC for the IHP SG13G2 process.
Its comparator is a resistively loaded two-stage preamplifier with output offset storage ahead of a
StrongARM latch. The preamplifier is auto-zeroed in every conversion, so the input-referred offset stays
below one LSB from -40 C to 125 C without trim.

Design
------

.. list-table::
   :header-rows: 1

   * - Block
     - Cell
     - Circuit
   * - Sampler
     - ``sampler``
     - sg13_hv NMOS bottom-plate switches, each scaled to its bit's capacitance, and a bootstrap a
       side that holds their gate line at VSS in hold and VB above the input while PHI_S is high
   * - VB regulator
     - ``vb_regulator``
     - VB = 11/6 x REFP (1.925 V) from VDDHV, an hv PMOS error amplifier with a PMOS pass device, a
       divider of eleven like rhigh units and 20 pF of cap_cmim on VB
   * - Top-plate clamps
     - ``top_clamp``
     - sg13_hv NMOS switches to VCM, and the rppd divider that makes VCM from REFP and REFN (2 uA,
       4.2 mV above their midpoint) with 28.8 pF of cap_cmim on VCM
   * - DAC
     - ``cdac``
     - binary-weighted cap_cmim array a side, 1023 units of 2 um x 2 um (6.4 fF) and one terminating
       unit, each unit an instance of its own, drawn as a common-centroid 32 x 32 core in a ring of 132
       dummy units
   * - DAC drivers
     - ``dac_driver``
     - a PMOS to REFP and an NMOS to REFN for each bit and side, with pre-drivers, high-impedance while
       the input is tracked, and a switch from each plate to its side's sharing node, closed while the
       drivers are off
   * - Comparator
     - ``comparator``, ``preamp``, ``latch``
     - two resistively loaded stages with output offset storage (cap_cmim), sg13_hv auto-zero switches
       with their own level shifter, StrongARM latch and set-reset latch
   * - SAR control
     - ``rtl/sar_control.sv``
     - phases, ten trials and the output register, synthesised on sg13g2_stdcell

Two blocks are drawn. The comparator core (``comparator`` with everything below it) is drawn by
``layout/comparator.py`` and occupies 94.8 um x 64.2 um (6,079 um2). The DAC is drawn by
``layout/cdac.py`` and occupies 279.2 um x 143.8 um (40,149 um2). Areas are reported by the sign-off
run and never bind. Every bench that holds either block simulates its extracted netlist with wiring
capacitance. The sampler, the clamps and the DAC drivers are schematics with junction areas, and the
routes between blocks carry estimated wire loads (``cells/eggzero_gen.py``).

.. image:: comparator_layout.png
   :alt: drawn comparator core

DAC array
~~~~~~~~~

Each side is a 34 x 34 array of 2 um x 2 um cap_cmim units at a 4.0 um pitch, a 32 x 32 core in a ring
of dummy units whose plates are both on VSS. Bits 9 to 6 take whole columns of the core, interleaved and
mirrored about the array's centre, and the two centre columns hold bits 5 to 0 and the terminating unit,
so every bit is point-symmetric about the centre and a linear gradient leaves its weight unchanged. Bit 0
and the terminating unit take two of the four sites at the centre. The N array is the mirror image of
the P array. Bottom plates (Metal5) join their bit's Metal3 line under each column, and the lines leave
at the lower edge to one Metal4 bus a bit, labelled BP9 to BPT and BN9 to BNT. Each top plate is a
TopMetal1 strip a row, joined on TopMetal2 over the dummy column nearest the axis, and leaves at
mid-height on the axis (TOPP, TOPN). VSS shields on Metal4 and Metal5 fill the gaps between rows, so the
bit lines couple to their top plate almost only beside their own units.

The extracted arrays give these figures (``signoff run signoff/cdac.toml``, commit a5b37be, and the
same figures again at commit 5b84737, no mismatch):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - Largest systematic DNL at the major transitions, weights normalised to their sum
     - 0.028 LSB
     - 0.026 LSB
     - 0.032 LSB
     - 0.1 LSB
   * - Top-plate capacitance beyond its own units, each side
     - 523.2 fF
     - 523.3 fF
     - 523.3 fF
     - 655 fF
   * - Difference of that capacitance between the sides
     - 0%
     - 0%
     - 0%
     - 2%
   * - One unit
     - 6.32 fF
     - 6.92 fF
     - 5.72 fF
     -

Of the 523 fF, 337 fF is coupling from the bit lines to their own top plate, which switches with the
units and adds to each weight in proportion (bit 9 carries 169 fF of it), and 186 fF goes to VSS and the
other top plate. The weights at tt, in LSB of the 1024 units: 512.004, 256.008, 127.988, 63.994, 31.997,
15.988, 7.998, 4.006, 1.999, 1.009 and the terminating unit 1.009.

.. image:: cdac_layout.png
   :alt: drawn DAC, P array left and N array right

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Core supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Switch drive supply VDDHV
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Input common mode
     - 0.50
     - 0.55
     - 0.60
     - V
   * - Differential full scale
     -
     - +-1.0
     -
     - V
   * - Reference REFP, REFN
     -
     - 1.05, 0.05
     -
     - V
   * - Bias current into IBIAS
     -
     - 10
     -
     - uA
   * - Clock
     -
     - 14
     -
     - MHz

At VDDHV above 3.3 V the devices that switch VDDHV see up to VDDHV between gate and source, which is
above the kit's 3.3 V gate rating at 27 C. This is the gate-voltage exception of the part. It covers the
two level shifters (PHI_TOP in ``top_clamp`` and PHI_AZ in ``preamp``), the top-plate clamp switches and
the auto-zero switches whose gates they drive. The sampling switches and the bootstraps never see VDDHV:
their largest gate voltage is 2.83 V at fast_cold with VB at 2.0 V, and the VB regulator's devices stay
below 3.0 V. Switching overshoot in the level shifters adds up to 0.14 V for about 50 ps: hv_gate_max,
measured on the PHI_TOP level shifter, the clamps and the bootstraps, reads 3.738 V at fast_hot with
VDDHV at 3.6 V, against the project's 3.6 V limit, which stays open in ``signoff/pending``. The PHI_AZ
shifter is the same cell with a lighter load and no bench measures it.
Keep VDDHV at 3.3 V where the lifetime of the part matters more than the drive margin.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VINP, VINN
     - input
     - differential input, sampled on the DAC bottom plates
   * - REFP, REFN
     - input
     - reference, 1 V differential
   * - IBIAS
     - input
     - 10 uA bias current into the pin
   * - CLK
     - input
     - 14 MHz conversion clock, 0 to VDD
   * - RST_N
     - input
     - reset, asserted low asynchronously, released synchronously
   * - DATA[9:0]
     - output
     - offset binary code, 0 at -FS and 1023 at +FS
   * - DONE
     - output
     - high for one cycle when DATA changes
   * - VDD, VDDHV, VSS
     - supply
     - core, switch drive, ground

Input current
-------------

Each input pin charges its side's bottom plates while PHI_S is high, and the bootstrap of that side also
draws its charge through the pin. Averaged over a conversion with the input held, the bootstrap and the
switch channels take 1.39 uA at an input of 0 V and 1.71 uA at 1.05 V at tt, and up to 2.24 uA at
slow_cold (sampler bench, 50 Ohm source). The DAC's own sampling charge comes on top of that and depends
on the previous code. Drive the inputs from a source that settles within the 107 ns of tracking.

Transfer function
-----------------

The ideal code is floor(Vin/LSB + 512), clamped to 0 to 1023, with LSB = 1 V/512 = 1.953 mV. The DAC's
terminating unit samples the input like every bit and is driven to REFN on the positive side and REFP on
the negative side during the trials, so the threshold of code D lies exactly at (D - 512) LSB.

Conversion timing
-----------------

One conversion takes 14 cycles of the 14 MHz clock. The preamplifier is auto-zeroed before the input is
tracked, so a step of the input during auto-zero cannot be stored as offset.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Rising edge
     - Falling edge
   * - 0
     - DATA loads, DONE rises, top plates clamped, drivers keep the last code
     - auto-zero starts
   * - 1
     - drivers high-impedance, bottom plates of each side joined
     - auto-zero ends
   * - 2
     - tracking starts
     -
   * - 3
     - top plates released (sampling instant)
     - tracking ends
   * - 4
     - bottom plates parted, drivers enabled, trial code 1000000000
     - latch fires for bit 9
   * - 5 to 13
     - previous decision stored, next trial bit set
     - latch fires for bits 8 to 0

The first DONE after reset is suppressed, because no conversion has finished.

The input must hold from the opening of the top-plate clamps (rising edge of cycle 3) to the opening of
the sampling switches (falling edge of cycle 3). In that half cycle the floating top plates follow the
bottom plates, and a differential change of more than about 1.2 V takes them beyond the rails. If you
multiplex the input, switch channels outside this half cycle.

Reset
-----

RST_N is asserted asynchronously. It opens the sampling switches and disables the latch at once, clears
DATA and DONE, and closes the top-plate clamps and the auto-zero switches, so the top plates sit on VCM
and the latch inputs on their reset level. The DAC drivers keep their state until the next rising clock
edge and from then on hold the code 10_0000_0000 on the positive side and its complement on the
negative side, so the bottom plates sit at a common mode of (REFP + REFN)/2. The drivers therefore never
meet the input through switches that are still turning off. The clock must run during reset. Release is
synchronised in two stages, and the first conversion starts at the third rising edge after release.

At power-up the bottom plates start from leakage levels, and driving them to the reset code moves VCM.
VCM recovers with a time constant of about 6.7 us (conversion bench at slow_hot, design notes, VCM
divider and decoupling), so hold the first reset after power-up for at least 20 us. A later reset must
last at least two clock cycles, so that the drivers reach the reset code.

The input common mode also moves VCM, by about 4.7 mV for a 0.1 V step, and VCM follows with the same
time constant. The conversion bench reads the comparator common mode over eight conversions after each
step. A fit to those conversions puts the first trial near 0.500 V once the input has stayed at 0.60 V
common mode for more than about 15 us, a few millivolts below the lowest common mode at which the offset
is characterised (0.502 V). No bench runs that long, and ``signoff/pending`` lists it.


Performance
-----------

The figures below are from the sign-off run of commit 5b84737: ``.ci/run`` in a clean clone with an empty
HOME, which runs ``make test``. A limit is a maximum of the magnitude unless it says "at least". A
corner named in the table is the worst one of those that the row covers. "Extracted core" means that
the bench ran the comparator's extracted netlist, "extracted DAC" that it ran the DAC's extracted
netlist, "schematic" that it ran neither, and "model" that the figure comes from the real-number model
with its parameters from block benches at that corner. Every bench that holds the DAC runs the drawn
array, and the linearity and dynamic benches take the model's capacitor weights from the extracted DAC,
with each of ten mismatch draws for the dnl and inl rows.
Note that the sign-off report labels every eggzero row "on the schematic", because the top level is a
schematic, even where it holds the extracted comparator.
The DAC driver changed after that run, so the rows dac_settling, cm_low, cm_high and plate_excursion
give the figures of commit 50bc6fc, from ``signoff sim`` of the DAC driver and conversion benches at
every corner. The power row gives that of the power bench at tt at commit c71e2ee, which takes gear
integration. The codes and the model agreement stay exact there, and decision_time reads the same.

The rows of the specification:

.. list-table::
   :header-rows: 1
   :widths: 40 12 22 16 14

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - Offset after auto-zero, mean and 3 sigma (offset_az)
     - +-1.9 mV
     - -1.167 mV (from -1.167 to 0.947 mV over the corners)
     - every corner, 20 samples each
     - extracted core
   * - Offset without auto-zero, mean and 3 sigma (offset_raw, printed)
     - none
     - -3.12 mV (from -3.91 to 3.78 mV)
     - every corner, 20 samples each
     - extracted core
   * - Offset drift from -40 to 125 C (drift, stretch)
     - 1 mV
     - 0.641 mV (from -0.641 to 0.188 mV)
     - tt, slow_hot, fast_hot, 10 samples each
     - extracted core
   * - Code error, eight DC inputs from -0.9 to +0.9 FS (codes_typical)
     - 2 LSB
     - 0 LSB
     - tt
     - transistors, extracted core and DAC
   * - Code error, the same inputs (codes)
     - 2 LSB
     - 0 LSB
     - every corner
     - transistors, extracted core and DAC
   * - Decision time, 0.5 mV beyond the trip point after a full-scale residue (decision_time)
     - 15 ns
     - 7.07 ns (5.77 ns at slow_cold)
     - slow_hot, slow_cold
     - extracted core
   * - DNL, capacitor weights from ten DAC mismatch runs (dnl)
     - 0.5 LSB
     - 0.219 LSB
     - tt, 10 samples
     - model, weights of the extracted DAC
   * - INL, the same weights (inl, stretch)
     - 0.5 LSB
     - 0.202 LSB
     - tt, 10 samples
     - model, weights of the extracted DAC
   * - SNDR, coherent sine near Nyquist (sndr)
     - at least 57 dB
     - 61.46 dB (SFDR 83.1 dB, ENOB 9.92 bits)
     - slow_hot
     - model, weights of the extracted DAC
   * - Power at 1 MS/s, every pin (power)
     - 400 uW
     - 109.32 uW
     - tt, 1.2 V, 3.3 V, 27 C
     - transistors, extracted core and DAC, gate-level logic
   * - Model against transistor codes, the DC inputs (model_agreement)
     - 1 LSB
     - 0 LSB
     - every corner
     - model and transistors, extracted core and DAC
   * - Self-checking logic bench, failed checks (logic_bench)
     - 0
     - 0
     - none
     - Icarus
   * - Unknown outputs after reset (reset)
     - 0
     - 0
     - none
     - Icarus
   * - Setup slack at 14 MHz (flow_setup_slack)
     - at least 0
     - 9.227 ns
     - flow's slow and fast corners
     - OpenROAD flow
   * - Hold slack (flow_hold_slack)
     - at least 0
     - 0.099 ns
     - flow's slow and fast corners
     - OpenROAD flow
   * - Detailed-routing violations (flow_violations)
     - 0
     - 0
     - none
     - OpenROAD flow

The project's own rows, which hold the blocks to the budgets that the rows above rest on:

.. list-table::
   :header-rows: 1
   :widths: 40 12 22 16 14

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - Codes at the centres of 511 and 512 (zero_scale)
     - 0 LSB
     - 0 LSB
     - every corner
     - transistors, extracted core and DAC
   * - Preamplifier gain at the latch inputs (preamp_gain)
     - at least 12
     - 15.9 (up to 47.7)
     - every corner, 20 samples each
     - extracted core
   * - Offset after auto-zero at 0.50 V input common mode (offset_az_high_cm)
     - +-1.9 mV
     - -1.186 mV (from -1.186 to 0.976 mV)
     - every corner, 20 samples each
     - extracted core
   * - Trip shift after ten trials at +-0.9 FS (trip_shift)
     - +-0.1 mV
     - 0.099 mV
     - fast_hot
     - extracted core
   * - Tracking time constant, worst over the input range (tracking_tau)
     - 3 ns
     - 2.01 ns
     - slow_hot
     - schematic sampler, extracted DAC
   * - Spread of the tracking time constant (tracking_spread)
     - 0.1 ns
     - 0.090 ns
     - slow_hot
     - schematic sampler, extracted DAC
   * - Delay of the sampler and clamp level shifters (sampler_shifters)
     - 5 ns
     - 3.23 ns
     - slow_hot
     - schematic
   * - Largest gate voltage on an sg13_hv device (hv_gate_max)
     - 3.6 V
     - 3.738 V, missed
     - fast_hot
     - schematic
   * - Level shifter delay at VDD 1.08 V and VDDHV 3.6 V (shifter_cross)
     - 5 ns
     - 1.64 ns
     - slow_cold
     - schematic
   * - Level shifter swing as a share of VDDHV (shifter_cross_swing)
     - at least 0.98
     - 1.00
     - slow_cold
     - schematic
   * - MSB trial settling to 0.25 LSB (dac_settling)
     - 20 ns
     - 11.59 ns
     - slow_hot
     - schematic driver, extracted DAC
   * - Lowest comparator input common mode at a latch firing (cm_low)
     - at least 0.503 V
     - 0.5066 V
     - slow_hot
     - transistors, extracted core and DAC
   * - Highest comparator input common mode at a latch firing (cm_high)
     - 0.598 V
     - 0.5922 V
     - slow_cold
     - transistors, extracted core and DAC
   * - Bottom-plate excursion beyond the rails (plate_excursion)
     - 0.1 V
     - 0.0545 V
     - slow_hot
     - transistors, extracted core and DAC

The drawn comparator core, in its own sign-off configuration:

.. list-table::
   :header-rows: 1
   :widths: 40 12 22 16 14

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - Decision time on the drawn core alone (decision_time)
     - 15 ns
     - 7.04 ns (5.74 ns at slow_cold)
     - slow_hot, slow_cold
     - extracted core
   * - DRC, the kit's KLayout deck
     - no error
     - no error
     - none
     - drawn core
   * - LVS against the schematic
     - match
     - match
     - none
     - drawn core
   * - Farthest N+ point from a substrate tie (LU.b)
     - 20 um
     - 8.99 um over 34 N+ areas, see below
     - none
     - drawn core
   * - Space beside a wide line, Metal1 to Metal5 and TopMetal2
     - 0.22 to 5 um by class
     - every class met, see below
     - none
     - drawn core

The sign-off command does not take the layout rule figures, because it accepts a command bench's figures
only where the command reads the netlist, and the script reads the drawn GDS. ``make test`` runs the same
script with ``--check`` on the drawn core in its stead, which fails on a broken rule (``doc/layout_rules.rst``).
It reads 8.99 um for LU.b, 0.405 um beside wide Metal2, 1.0 um beside wide Metal5, and every other class at
the end of its search window.

Every planted fault is caught in the same run. A level shifter's cross-coupled pair drawn too strong
fails shifter_cross; bit 9 built from 511 units, in the DAC's netlist and in its layout alike so that
LVS still passes, fails dnl; DATA loaded with the last trial bit fails logic_bench; an input-device
finger left off its gate line in the comparator's layout fails LVS; and the terminating unit's via stack
landed on the bit 1 line in the DAC's layout fails LVS of the DAC configuration.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator noise
is an estimate. The model takes it from a ``.noise`` run of the preamplifier at the same corner, referred
to the input and multiplied by the square root of 2, because output offset storage subtracts the noise
sampled at the end of auto-zero, which is uncorrelated with the noise at the decision. In the dynamic
bench of the sign-off run of commit 5b84737 (extracted core) at slow_hot the estimate is 109.9 uV rms at
the input (98.3 uV without the noise of the poly load resistors), so 155 uV rms with the factor,
against a differential kT/C noise of the top plates of about 38 uV rms at 125 C, computed from the
model's capacitances. The SNDR above (model) includes both.

Curves
------

Offset after auto-zero of every mismatch sample at every corner, extracted core (offset bench, sign-off
run of commit ee3d86a, with the comparator's wiring before it was mirrored; the sign-off run of commit
5b84737 reads from -1.167 to 0.947 mV):

.. image:: offset_corners.png
   :alt: offset after auto-zero against corner

DNL and INL of the linearity bench's tt sample 7, the sample that sets the dnl row (model with the
weights of the extracted DAC; ``signoff sim signoff/eggzero.toml linearity dynamic`` at commit 5b84737,
with the same figures as its sign-off run):

.. image:: dnl_inl.png
   :alt: DNL and INL against output code

Output spectrum of the dynamic bench, 4096 points, 2039 cycles of a sine at 497.8 kHz, slow_hot (model,
the same run):

.. image:: spectrum.png
   :alt: output spectrum

Decision time against overdrive at tt and slow_hot, each decision after a full-scale residue of the
other sign, extracted core (``make overdrive`` on commit 843da6d):

.. image:: decision_overdrive.png
   :alt: decision time against overdrive

``make plots`` draws these curves from the run folders that you name (``SIGNOFF_RUN``, ``OVERDRIVE_RUN``,
``CODES`` and ``SPECTRUM``).

Open items
----------

One row is missed, and ``signoff/pending`` lists it: hv_gate_max, described under the operating
conditions. plate_excursion, missed in the sign-off run of commit 5b84737 at 0.448 V, now reads
0.0545 V at slow_hot, because the bottom plates of each side are joined while the drivers are off and
the driver's NMOS gates swing to REFP.

Model
-----

The real-number model for chip simulations is described in ``doc/model.rst``.
