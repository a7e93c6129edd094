Crossings
=========

The sign-off corners pair slow devices with slow passives, a low supply and either temperature, and fast
devices with fast passives and a high supply. The specification's ranges also allow the crossings below.
Each block's shortest bench was run once at each of them with ``make crossings``, which runs
``benches/crossings.toml`` on the schematics (2026-12-24). The sampler, level shifter, DAC driver and
decision benches ran at commit 46e9938. The offset and leakage benches ran again at commit 843da6d with
``signoff sim benches/crossings.toml offset leakage``, 20 mismatch samples a crossing for the offset,
after the offset bench was mended to take VDDHV from the corner (before, it held 3.3 V at every
crossing, see the design notes). Slow and cold (ss, 1.08 V, -40 C) is the sign-off corner slow_cold,
so its figures are those of the sign-off run, and the level shifter at VDD 1.08 V with VDDHV 3.6 V at
slow_cold is the project row ``shifter_cross``.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - MOS
     - VDD
     - VDDHV
     - Temperature
     - rppd and cap_cmim
   * - fast_hot_low
     - ff
     - 1.08 V
     - 3.0 V
     - 125 C
     - bcs
   * - slow_passives_fast
     - ss
     - 1.08 V
     - 3.0 V
     - 125 C
     - bcs
   * - fast_passives_slow
     - ff
     - 1.32 V
     - 3.6 V
     - 125 C
     - wcs

.. list-table:: Figures at the crossings (schematic)
   :header-rows: 1

   * - Block
     - Bench
     - Row and limit
     - fast_hot_low
     - slow_passives_fast
     - fast_passives_slow
     - Met
   * - sampler, top_clamp
     - sampler
     - tracking_tau, at most 3 ns
     - 1.39
     - 1.59
     - 1.41
     - yes
   * - sampler
     - sampler
     - tracking_spread, at most 0.1 ns
     - 0.056
     - 0.075
     - 0.031
     - yes
   * - sampler, top_clamp
     - sampler
     - sampler_shifters, at most 5 ns
     - 2.70
     - 3.11
     - 2.29
     - yes
   * - sampler, top_clamp
     - sampler
     - hv_gate_max, at most 3.6 V
     - 3.10
     - 3.08
     - 3.74
     - no, at fast_passives_slow
   * - level_shifter
     - level_shifter
     - delay, at most 5 ns
     - 2.66
     - 3.05
     - 2.29
     - yes
   * - level_shifter
     - level_shifter
     - swing, at least 0.98 of VDDHV
     - 1.00
     - 1.00
     - 1.00
     - yes
   * - cdac, dac_driver
     - dac_driver
     - dac_settling, at most 20 ns
     - 3.40
     - 4.72
     - 1.96
     - yes
   * - comparator
     - offset
     - offset_az (0.60 V input common mode, low trial common mode), mean and 3 sigma within 1.9 mV
     - -0.57 to 0.77
     - -0.49 to 0.66
     - -0.63 to 0.81
     - yes
   * - comparator
     - offset
     - offset_az_high_cm (0.50 V input common mode, high trial common mode), within 1.9 mV
     - -0.59 to 0.79
     - -0.51 to 0.68
     - -0.65 to 0.84
     - yes
   * - comparator
     - offset
     - preamp_gain, at least 12, lowest sample
     - 14.8
     - 13.7
     - 21.5
     - yes
   * - comparator
     - leakage
     - trip_shift, within 0.1 mV
     - 0.167
     - 0.007
     - 0.144
     - no, at fast_hot_low and fast_passives_slow
   * - comparator
     - decision
     - decision_time, at most 15 ns
     - 4.52
     - 5.86
     - 3.46
     - yes

Two project rows miss at the crossings, both by the same causes that make them miss at fast_hot in the
sign-off run. hv_gate_max is the 50 ps Miller overshoot of the level shifter at VDDHV 3.6 V, and it
reads the same 3.74 V as at fast_hot. trip_shift grows from 0.10 mV at fast_hot to 0.14 to 0.17 mV at the hot
crossings with fast MOS, because the leakage of the floating latch inputs and top plates follows the
MOS corner and the temperature, while the slower passives do not reduce it. Both rows stay open in
``signoff/pending`` with these figures. In the run of commit 843da6d no offset run stopped, and none was
repeated with the trapezoidal method. The trial common mode that the offset searches saw was 0.503 to 0.505 V and 0.598 to 0.601 V at
every crossing. The lowest preamplifier gain, 13.7 at slow_passives_fast, is the
crossing closest to its limit, because fast rppd lowers the load resistors while slow MOS lowers the
transconductance.
