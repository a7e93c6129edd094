Real-number model
=================

The model in ``model/eggzero_model.sv`` runs the converter in a logic simulator. It instantiates the
SAR control of ``rtl/sar_control.sv`` unchanged and replaces the sampler, the DAC, its drivers and the
comparator by their equations, so a chip simulation sees the same phases, codes and DONE timing as the
transistors. The same source runs in Icarus Verilog (``iverilog -g2012``) and Verilator (``--binary``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``
     - in
     - conversion clock, 14 MHz
   * - ``rst_n``
     - in
     - reset, asynchronous assert and synchronous release
   * - ``vinp``, ``vinn``
     - in
     - input voltages in volts, as 64-bit reals through ``$realtobits``
   * - ``data[9:0]``
     - out
     - code, offset binary
   * - ``done``
     - out
     - one cycle high when ``data`` changes

Equations
---------

While PHI_S is closed, each bottom plate follows its side's input from where the plates were, which is
the reset code or the last trial code, as v = vin + (v0 - vin)·exp(-t/τ(vin)). The time constant is
interpolated linearly in the ``tau`` rows and holds the end rows beyond them. The input is read when
PHI_TOP and PHI_S open, so it is taken as constant over the tracking window.

When PHI_TOP opens, each top plate leaves VCM with a Gaussian step of σ = √(kT/Ctot), where Ctot is the
sum of that side's capacitors and its top-plate capacitance. From then on each top plate keeps its
charge, so its voltage is (Q + Σ Ci·vi)/Ctot, with every bit's own capacitance Ci and bottom-plate
voltage vi. While DRV is high, a positive-side plate sits on REFP when its UP bit is set and on REFN
otherwise, a negative-side plate sits on REFP when its DN bit is set, and the terminating units sit on
REFN (positive) and REFP (negative). The drivers settle at once.

The latch fires at each falling clock edge while LATCH_EN is high. DEC is 1 when vtop_n - vtop_p -
offset + noise ≥ 0, because the comparator's positive input is the negative top plate, which rises with
the input in bottom-plate sampling. The offset is the comparator's trip point, the input difference at
which DEC flips, and the noise is a Gaussian draw of ``noise_mv`` rms at every decision.

The random numbers come from SplitMix64 and the Box-Muller transform, seeded from the parameter file, so
Icarus and Verilator give the same codes for the same file.

Parameter file
--------------

The model reads its parameters from the file named by the plusarg ``+params=FILE``. Each line holds a
key and its value, and ``#`` starts a comment. An unknown, missing or repeated key, a value that is not
a number, or fewer than two ``tau`` rows stops the model with ``$fatal``.

.. list-table::
   :header-rows: 1

   * - Key
     - Unit
     - Meaning
   * - ``corner``
     -
     - corner name, printed only
   * - ``temperature_c``
     - °C
     - temperature of the kT/C noise
   * - ``refp_v``, ``refn_v``, ``vcm_v``
     - V
     - references and top-plate common mode
   * - ``cap_p9_ff`` to ``cap_p0_ff``, ``cap_pt_ff``
     - fF
     - positive-side bit capacitors and terminating unit
   * - ``cap_n9_ff`` to ``cap_n0_ff``, ``cap_nt_ff``
     - fF
     - the same on the negative side
   * - ``top_p_ff``, ``top_n_ff``
     - fF
     - other capacitance from each top plate to ground
   * - ``offset_mv``
     - mV
     - comparator trip point after auto-zero, at its inputs
   * - ``noise_mv``
     - mV
     - comparator rms input noise, √2 times the .noise figure for output offset storage
   * - ``tau``
     - V, ns
     - one row for each point: input voltage and tracking time constant, rising in voltage
   * - ``seed``
     -
     - seed of the noise, a whole number

``tests/cases/model/ideal.params`` is an ideal converter and shows the format.

Running conversions
-------------------

``tools/model.py`` compiles the model with its bench ``model/eggzero_bench.sv`` in a folder of your
choice, converts one input a line and writes one code a line::

    python3 tools/model.py --params FILE --inputs FILE --output FILE --work DIR [--simulator icarus|verilator]

The inputs file holds ``vinp vinn`` in volts on each line. The bench applies each input at cycle 0 of its
own conversion. The command fails on a compile or run error and on a missing code. Benches import
``run_model`` from the same file, which does the same job and returns the codes. ``--compile`` only
compiles the model in the work folder. ``make build`` compiles it for Verilator in ``build/model``, and
the linearity bench runs that image for each of its ten samples through ``prebuilt`` and ``convert``
instead of compiling it ten times.

Tests
-----

``tests/test_model.py`` converts 50 inputs on the ideal and on a non-ideal parameter file in both
simulators and requires equal codes, and checks the offset, weights, tracking and noise against known
answers. The logic bench ``tests/logic/tb_converter.sv`` runs the model in Icarus with the ideal file
and prints ``failures``.
