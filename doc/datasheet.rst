eggzero datasheet
=================

eggzero is a 10-bit, 1 MS/s fully differential successive-approximation ADC for the IHP SG13G2 process.
Its comparator is a resistively loaded two-stage preamplifier with output offset storage ahead of a
StrongARM latch. The preamplifier is auto-zeroed in every conversion, so the input-referred offset stays
below one LSB from -40 C to 125 C without trim.

Every figure below names the run that made it and says whether it comes from the schematic, an extracted
layout or the model. The comparator core (preamplifier, storage capacitors, auto-zero switches and
latch) is drawn, and every bench that holds a comparator simulates its extracted netlist with wiring
capacitance. The sampler, the top-plate clamps, the DAC and its drivers are schematics with estimated
wire loads. Figures that the specification asks for but that are not measured yet are listed as open,
never left out.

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

At VDDHV above 3.3 V the sg13_hv switch gates and level-shifter devices see up to VDDHV between gate and
source, which is above the kit's 3.3 V gate rating at 27 C. This is the gate-voltage exception of the
part. Switching overshoot in the level shifters adds up to 0.14 V for about 50 ps: hv_gate_max reads
3.738 V at fast_hot with VDDHV at 3.6 V (sign-off run of commit 260dd13), against the project's 3.6 V
limit, which stays open in ``signoff/pending``.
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
     - drivers high-impedance
     - auto-zero ends
   * - 2
     - tracking starts
     -
   * - 3
     - top plates released (sampling instant)
     - tracking ends
   * - 4
     - drivers enabled, trial code 1000000000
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

At power-up the bottom plates start from leakage levels, and driving them to the reset code moves VCM,
which takes about 4 us to recover at slow_cold (conversion bench, design notes). Hold the first reset
after power-up for at least 4 us. A later reset must last at least two clock cycles, so that the
drivers reach the reset code.

Performance
-----------

Figures are from the schematic with estimated wire loads, from `make test` in a clean clone of commit
4037513 on 2026-12-24 (the sign-off run) unless the run column says otherwise. Rows that need the
real-number model are not measured yet and are listed in ``signoff/pending``. This table has not been
brought up to date with the drawn core and the model: the README's results table holds the figures of
the later sign-off runs of commits 7c90561 (extracted core) and f701563 (extracted core and model).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Run
   * - Code error, 20 DC inputs at 0.50, 0.55 and 0.60 V common mode
     - every corner
     - 0 LSB
     - sign-off run, conversion bench
   * - Comparator offset after auto-zero, mean and 3 sigma
     - tt, 20 fixed seeds
     - 0.53 mV
     - sign-off run, offset bench
   * - Comparator offset without auto-zero, mean and 3 sigma
     - tt, 20 fixed seeds
     - 2.9 mV
     - sign-off run, offset bench
   * - Comparator offset after auto-zero
     - fast_hot, 10 fixed seeds
     - -0.09 mV mean, 0.34 mV sigma
     - offset bench by hand
   * - Preamplifier gain
     - tt, 20 fixed seeds
     - 28.0 V/V at least
     - sign-off run, offset bench
   * - Decision time, 0.5 mV overdrive after a full-scale residue of the other sign
     - slow_hot, slow_cold
     - 5.7 ns, 4.7 ns
     - sign-off run, decision bench
   * - Power, all pins
     - tt, 1.2 V, 3.3 V, 27 C, 1 MS/s
     - 100 uW
     - sign-off run, power bench
   * - MSB settling to 0.25 LSB
     - slow_hot
     - 5.7 ns
     - sign-off run, dac_driver bench
   * - Tracking time constant, spread over the input range
     - slow_hot
     - 1.9 ns, 0.091 ns
     - sign-off run, sampler bench
   * - Trip shift after ten trials at +-0.9 FS (leakage)
     - fast_hot
     - -0.11 mV
     - sign-off run, leakage bench
   * - Comparator noise, input referred (an estimate from .noise)
     - slow_hot
     - 147 uV rms
     - noise deck by hand
   * - SNDR, DNL, INL, drift
     -
     - not measured yet
     - need the real-number model, or a run outside CI
