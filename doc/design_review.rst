Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it at the worst
corner. A second reading of the plan added four cases (R2-1 to R2-4). Nothing in the review itself was
simulated; the last column names the bench, case or test that shows each finding on the built design, and
the status of that run is in the README's results table and in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Overdrive recovery. At slow_hot a +0.45 V residue in bit 9 followed by -0.45 mV in bit 8 needs about
       44 ns to recover through two stages of 5 ns, but the latch fires 35.7 ns after the DAC edge, so code
       767 reads 768.
     - serious
     - Each preamp stage has tau of at most 2 ns, or an equalizing switch that opens 20 ns before the latch
       fires.
     - decision bench (full-scale residue of the other sign in the trial before); conversion bench inputs at
       the centres of codes 256 and 767
   * - 2
     - One resistively loaded stage reaches a gain of about 6 at fast_hot, so 5 mV of latch offset leaves
       2.5 mV at 3 sigma.
     - serious
     - Two cascaded stages of at least 3.5 each, gain of at least 12 at every corner.
     - offset bench prints preamp_gain beside vos_mv; project row preamp_gain; row offset_az
   * - 3
     - A PMOS-input StrongARM resets both outputs low, the forbidden input of a NAND SR latch, so the
       decision is lost at every reset.
     - serious
     - SR latch of NOR gates, which holds while both inputs are low.
     - decision bench reads the SR output after the next rising edge; conversion bench codes
   * - 4
     - At 0.60 V input common mode the top plates sit near 0.505 V in the trials; at slow_cold the input
       pair leaves its tail no headroom and the common-mode step from auto-zero becomes offset.
     - serious
     - Input pairs with L of at least 1 um (lower Vth); tail headroom checked at 0.505 V at slow_cold.
     - offset bench at 0.60 V input common mode; conversion bench at 0.50 and 0.60 V
   * - 5
     - The latch inputs float through ten trials; an lv auto-zero switch leaks about 6 nA at fast_hot and
       moves the trip point by up to 2.5 mV with the code history.
     - serious
     - sg13_hv NMOS auto-zero switches with their own level shifter, storage capacitors of at least 200 fF.
     - leakage bench, the real-sequence case (trip_shift_mv) in project row trip_shift; codes at fast_hot
   * - 6
     - At VDDHV = 3.6 V the level shifters and a sampling switch at VIN = 0 V see 3.6 V gate voltage, above
       the kit's 3.3 V rating at 27 C.
     - serious
     - No device sees more than VDDHV, every hv device has L of at least 0.6 um, and the datasheet states
       the exception.
     - project row hv_gate_max (sampler bench, fast corners)
   * - 7
     - A wrong decision never crosses VDD/2, its measure fails, and ngspice keeps the delay of the previous
       run, which passes.
     - serious
     - The delay is 1000 ns unless the decision of the right sign is found; polarity is read at a fixed time.
     - decision bench; tests/test_decision.py (a waveform with no crossing gives 1000 ns)
   * - 8
     - The CPU budget left out linearity, drift, power, faults and the drawn core, 30 to 38 minutes of wall
       time.
     - serious
     - Each trip search is one transient, no fault is aimed at an offset row, and the conversion bench runs
       all its inputs in one transient per corner.
     - CI run time in the README
   * - 9
     - With auto-zero held open the operating point charges the storage capacitors to the preamp offset,
       so the raw offset reads as auto-zeroed.
     - minor
     - phi_az never closes and both storage capacitors start with equal charge (.ic).
     - offset bench, vos_raw_mv beside vos_mv
   * - 10
     - Output offset storage subtracts the noise sampled at the end of auto-zero, which doubles the
       comparator noise power that .noise reports.
     - minor
     - The model takes sqrt(2) times the .noise figure.
     - benches/model_params.py multiplies the .noise estimate by sqrt(2); dynamic bench (sndr at slow_hot)
   * - 11
     - After reset the first DONE presents a code that was never converted, and bit 0 is stored on the
       edge that loads DATA.
     - minor
     - The first DONE after reset is suppressed, and DATA loads {SAR[9:1], decision}.
     - tests/logic/tb_sar_control.sv and tests/logic/tb_reset.sv
   * - 12
     - At the ends of the input common-mode range the top plates reach 0.0 to 1.1 V in the MSB trial.
     - minor
     - Every switch on the top plates is an hv NMOS.
     - conversion bench at 0.50 and 0.60 V
   * - R2-1
     - The terminating unit has no switch or driver. Tied to REFN on both sides it shifts the threshold of
       code 512 by +0.98 mV, which with 1.3 mV of comparator offset moves zero scale by more than one LSB,
       and no test input lies near zero.
     - serious
     - The terminating unit samples the input like every bit and is driven to REFN on the p side and REFP
       on the n side in the trials, so the threshold of code D is exactly (D - 512) LSB.
     - project row zero_scale (conversion bench, code centres of 511 and 512)
   * - R2-2
     - Auto-zero ran while the input was tracked, so an input step shortly before the end of auto-zero was
       stored as offset for all ten trials.
     - serious
     - Auto-zero now runs before tracking: phi_az from the falling edge of cycle 0 to the falling edge of
       cycle 1, phi_s from the rising edge of cycle 2. Tracking keeps 71 ns.
     - tests/logic/tb_sar_control.sv checks the phase order edge by edge
   * - R2-3
     - Every corner moves VDD and VDDHV together, but a cross-coupled level shifter is weakest at
       VDD 1.08 V with VDDHV 3.6 V and cold.
     - serious
     - The level shifter is sized for that crossing.
     - project row shifter_cross (level shifter bench at slow_cold with VDDHV 3.6 V); a run with slow NMOS
       and fast PMOS outside CI, recorded in doc/notes.rst
   * - R2-4
     - The model has no tracking time constant, so the near-Nyquist SNDR row cannot see a slow sampler.
     - serious
     - The sampler's time constant and its spread over the input range are measured on transistors, and
       the model tracks each plate with the time constant at its input voltage, read from the sampler
       bench at the same corner.
     - project rows tracking_tau and tracking_spread (sampler bench); tracking rows of the model's
       parameter file (benches/model_params.py), used by the conversion and dynamic benches

The first cut of the whole converter was then read as netlists and run again at slow_cold and fast_hot
with its inner nodes written out, and the revised plan was read once more against the locked limits.
The findings below (C1 to C6 from the first cut, P1 to P6 from the revised plan) were fixed as the table
says.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The drivers left the bottom plates floating in reset. Leakage took them to about 1.0 V at slow_cold
       and 0.1 V at fast_hot, and the first tracking step pulled VCM to 0.29 V or pushed it to 0.87 V, so
       the first conversions ran their trials at a comparator common mode of 0.2 to 0.3 V or near 0.8 V.
     - serious
     - The drivers hold the bottom plates except from the rising edge of cycle 1 to the rising edge of
       cycle 4. In reset they hold the complementary code 10_0000_0000, and phi_top and phi_az are closed,
       so no analog node floats.
     - tests/logic/tb_sar_control.sv and tests/logic/tb_reset.sv (driver state at every edge and in
       reset); project rows trial_cm_low and trial_cm_high (conversion bench, every corner, first
       conversion after reset and the 0.50 to 0.60 V step included)
   * - C2
     - In cycle 0 the floating bottom plates followed the top plates when phi_top closed, to 0.2 V above
       VDD at slow_cold and -0.08 V at fast_hot.
     - serious
     - The drivers keep the last code through cycle 0.
     - project row plate_excursion (conversion bench, every corner)
   * - C3
     - The offset rows named no corners, so their mismatch samples ran at tt alone.
     - serious
     - The locked rows name all five corners.
     - offset_az and offset_raw, 20 samples at each corner
   * - C4
     - The offset bench took 100 to 135 CPU s a sample, about 11,000 CPU s for 100 samples.
     - serious
     - One auto-zero and the trials at their real pace on a lumped DAC and the top-plate clamps, each end
       of the trial common-mode range in its own run, about 19 CPU s a sample.
     - CPU seconds of the CI run, bench by bench, in the README
   * - C5
     - The project row preamp_gain named no corners, so the gain of at least 12 was checked at tt alone.
     - serious
     - preamp_gain names all five corners.
     - preamp_gain, 20 samples at each corner
   * - C6
     - In saturated trials the latch inputs swing below VSS, into the junctions of the auto-zero switches
       that hold the stored offset.
     - minor
     - Not fixed yet. The leakage bench prints the lowest latch input (latch_input_min_v, -0.13 V at
       fast_hot and -0.22 V at slow_cold on the extracted core, sign-off run of commit ee3d86a), and the
       charge lost there is inside the trip_shift figure, 0.097 mV at fast_hot against its 0.1 mV budget.
       At the hot crossings with fast MOS it reads 0.14 to 0.17 mV.
     - project row trip_shift (met), crossing_misses in ``signoff/pending``
   * - P1
     - The CPU table left out most parameter and fault runs and ended over its own 10,000 s cap.
     - serious
     - Both searches of a sample share one command, the conversion bench runs under trapezoidal
       integration and KLU, and each bench's cost is measured. A sample costs about 31 s on the extracted
       core, above the plan's 20 s, and the whole run 8,907 CPU s (commit ee3d86a).
     - CPU seconds of the final CI run, counted from the run folders, in the README
   * - P2
     - Once the extracted core replaces the schematic, the offset bench's .ic could name storage-capacitor
       nets that no longer exist, and the raw offset would read as auto-zeroed.
     - serious
     - Both plates of both storage capacitors are nets of the comparator itself (OUTP, OUTN, D2P, D2N) and
       are labelled on metal in the layout. The offset command measures each .ic node at time zero, and a
       missing node fails the run.
     - offset_raw on the extracted core beside offset_az; the ic_charge_mv line of every offset run
   * - P3
     - DATA could load a decision at the first cycle 0 after reset.
     - minor
     - DATA loads only after a whole conversion.
     - tests/logic/tb_reset.sv
   * - P4
     - A reset asserted while phi_s is closed would turn the drivers on while the switch gates are still
       falling, and drive about 1 mA from the references into the input source.
     - minor
     - Reset opens phi_s at once, and the drivers keep their state until the next rising clock edge.
     - tests/logic/tb_reset.sv, reset asserted in every half cycle, cycles 2 and 3 included
   * - P5
     - The gain that divides the latch offset reaches the latch only through the storage capacitors and
       the latch's input load.
     - minor
     - The gain is measured at the latch inputs.
     - preamp_gain at every corner
   * - P6
     - A full-scale differential step between the opening of phi_top and the opening of phi_s moves the
       floating top plates beyond the rails.
     - minor
     - The input must hold over that half cycle.
     - the datasheet's timing section

The built specification was read again with the whole CI run, the extracted comparator and the typed-out
DAC netlist, and the plan for the drawn DAC was read against the kit's rules. The rows below are the
findings that the drawn DAC and the redrawn core answer.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The mirrored nets of the extracted comparator carried unequal wiring (D2P 12.1 fF against D2N
       14.0 fF, D1P 7.5 fF against D1N 8.9 fF) and up to 3.5 times unequal coupling to VDD, so a supply
       step between auto-zero and a decision reached each pair as a differential signal.
     - minor
     - D1P and D1N, and D2P and D2N, are drawn with equal wiring, now within 0.02% in capacitance and
       0.07% in coupling to VDD. That brought out a systematic offset of +0.58 mV from the latch, whose
       clock FIREB coupled 319 aF into OA and 640 aF into OB, so OA and OB are drawn with mirrored
       wiring too, within 1% to FIREB, VDD and VSS.
     - ``make wiring`` (D1 and D2 within 2%); offset_az and decision_time on the redrawn core; the design
       notes (Mirrored wiring of the core, Mirrored wiring of the latch)
   * - R2
     - The DAC netlist listed 32 dummy units a side, but one ring around a 32 x 32 core holds 132, so
       the drawn array could not have its dummy ring.
     - serious
     - ``cells/cdac_gen.py`` lists 132 dummies a side with both plates on VSS, and the layout draws the
       ring around each core.
     - lvs of ``signoff/cdac.toml``; the cdac_dnl row
   * - R4
     - The pending list and the design notes cited two branches that are not in the repository, so
       their attempts could not be repeated from it.
     - minor
     - Each attempt is described in the design notes by the change made to the cell or its generator,
       and the level shifter attempt by the commit that holds it (52d5597, reverted in 413f53a). The
       driver change waits for the sampler's redesign, which moves the same start of tracking.
     - the design notes (Bottom plates above VDD at the start of tracking, Bottom plates below VSS in
       the trials, Level shifter gate overshoot); CI CPU seconds in the README
   * - L2
     - A weight read as the top plate's step times its total capacitance includes the top-plate
       parasitic, and a per-bit limit of 0.1 LSB still allows 0.3 LSB at mid-scale.
     - serious
     - The cdac_dnl row limits the largest DNL at the major transitions from weights normalised to
       their sum, and the parasitic is printed on its own against 655 fF.
     - rows cdac_dnl, cdac_cp_p, cdac_cp_n and cdac_cp_difference (``benches/cdac_weights.sp``); dnl
       over its ten draws on the extracted DAC
   * - L3
     - Two dummy MIMs at a 3.8 um pitch are 1.8 um apart, and a TopMetal1 route between them needs
       2.84 um (TM1.a, MIM.e), so the top plates could not leave through the ring on TopMetal1.
     - serious
     - Each row's TopMetal1 strip reaches a TopVia2, and TopMetal2 stubs and a spine over the dummy
       column carry the top plate over the ring. The dummies' TopMetal1 is tied to VSS through TopVia1
       beyond the ring's corners. TopMetal2 sets the pitch at 4.0 um.
     - drc of ``signoff/cdac.toml``

The plan for the bootstrapped input switch was read against the sampler as built and the bottom-plate
figures of the drawn DAC. The rows below are its findings and the fixes that the bootstrap, the VB
regulator and the DAC driver brought.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3
     - At the start of tracking the bottom plates floated at the last trial code, and the plates at REFN
       charged first and lifted the top plate, so the plates at REFP followed it above VDD (0.448 V at
       slow_cold on the drawn DAC). At trial edges the cleared plate fell faster than the set plate
       rose, and plates held at REFN followed the dip below VSS.
     - serious
     - While the drivers are off, each plate is joined to its side's sharing node, so every plate of a
       side starts tracking from one voltage and none floats against a moving top plate. Each output
       NMOS gate comes from an inverter on REFP, with the NMOS widths matched to the PMOS.
     - plate_excursion at every corner (conversion bench); dac_settling; the design notes (Bottom plates
       above VDD at the start of tracking, Bottom plates below VSS in the trials)
   * - R6
     - hv_gate_max had a limit equal to the highest VDDHV, and the sampling gate sat at that rail, so any
       coupling took it over.
     - minor
     - The bootstrap holds the sampling gate at the input plus VB, at most 2.83 V. The row now judges the
       PHI_TOP level shifter, the clamps and the bootstraps, and the shifter's own overshoot keeps it
       open at 3.738 V.
     - hv_gate_max and bootstrap_gate_line (sampler bench); the datasheet's gate-voltage exception;
       ``signoff/pending``
   * - L4
     - An lv switch bootstrapped by VDD, or an hv switch bootstrapped by VDDHV, overstresses its gate,
       and an hv switch bootstrapped by VDD does not conduct at the top of the input range at ss and
       -40 C.
     - serious
     - sg13_hv switches with VB = 11/6 x REFP from a regulator on VDDHV, whose stability and start-up
       have rows of their own. Every bootstrap and regulator device stays under the sg13_hv model's
       3.0 V.
     - bootstrap_vb, bootstrap_gate_line at VB 2.0 V, tracking_tau and bootstrap_turn_on at VB 1.8 V
       (sampler bench); vb_low, vb_high, vb_startup, vb_overshoot, vb_gate_max and vb_drain_max
       (regulator bench)
   * - L7
     - A 64-conversion sampler distortion bench could cost about 1,000 CPU s a corner.
     - minor
     - 32 conversions at slow_hot on the sampler, clamps and DAC alone, read through ideal switches of
       the bench. It costs under 100 CPU s, so it runs in CI.
     - sampler_sfdr (at least 70 dB); CPU seconds of the CI run in the README
