#!/usr/bin/env python3
"""Whole-converter DC conversion bench: transistors with the SAR control co-simulated."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import codes  # noqa: E402
import common_mode  # noqa: E402
import model  # noqa: E402
import model_params  # noqa: E402

PERIOD_NS = 1000 / 14
CYCLES = 14
TRIALS = 10
COMMON_MODES_V = (0.50, 0.60)
MAJOR_CODES = (256, 767)
ZERO_CODES = (511, 512)
BITS = list(range(9, -1, -1))
LOGIC_OUTPUTS = ["phi_s", "phi_top", "phi_az", "latch_en"] + [f"up{bit}" for bit in BITS] + [f"dn{bit}" for bit in BITS] + ["drv"]
RESULT_OUTPUTS = [f"data{bit}" for bit in BITS] + ["done"]
TABLE = "common_mode.txt"
REFP_V = 1.05
REFN_V = 0.05
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def test_inputs():
    """(differential input, common mode, what it tests), one per conversion."""
    inputs = []
    for input_common_mode in COMMON_MODES_V:
        for step in range(8):
            inputs.append((codes.nearest_centre_v(-0.9 + step * 1.8 / 7), input_common_mode, "dc"))
    inputs += [(codes.code_centre_v(code), 0.55, "major") for code in MAJOR_CODES]
    inputs += [(codes.code_centre_v(code), 0.55, "zero") for code in ZERO_CODES]
    return inputs


def input_sources(inputs, first_start_ns):
    """PWL sources that change each input in cycle 6 of the conversion before the one that samples it."""
    positive, negative = [], []
    for index, (differential, input_common_mode, _) in enumerate(inputs):
        change = first_start_ns + (index - 1) * CYCLES * PERIOD_NS + 6 * PERIOD_NS
        times = [0.0, 1.0] if index == 0 else [change, change + 1.0]
        previous = inputs[max(index - 1, 0)]
        for source, sign in ((positive, 1), (negative, -1)):
            before = previous[1] + sign * previous[0] / 2
            after = input_common_mode + sign * differential / 2
            if index == 0:
                source += [f"0 {after:.6f}"]
            else:
                source += [f"{times[0]:.3f}n {before:.6f}", f"{times[1]:.3f}n {after:.6f}"]
    return " ".join(positive), " ".join(negative)


def reset_levels():
    """Plate voltages that reset holds: the MSB trial code, its complement on the negative side."""
    middle = (REFP_V + REFN_V) / 2
    levels = {"topp": middle, "topn": middle}
    for plate in common_mode.PLATES:
        msb, positive = plate[2:] == "9", plate.startswith("bp")
        levels[plate] = REFP_V if msb == positive else REFN_V
    return levels


def deck(inputs, reset_ns, first_start_ns, stop_ns, method="trap"):
    vinp, vinn = input_sources(inputs, first_start_ns)
    nodes = " ".join(LOGIC_OUTPUTS)
    digital = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    results = " ".join(f"d_{name}" for name in RESULT_OUTPUTS)
    plates = " ".join(common_mode.PLATES)
    plate_nodes = " ".join(f"v(xadc.{plate})" for plate in common_mode.PLATES)
    start = " ".join(f"v(xadc.{node})={volts:.2f}" for node, volts in reset_levels().items())
    return f"""eggzero conversion
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {os.path.expandvars(STDCELLS)}
.include {ROOT}/cells/eggzero.spice
* Take reltol 1e-3: the inputs sit at code centres, half an LSB from any decision, and
* 1e-4 costs 2.5 times the run time. Trapezoidal integration takes a fifth less time than gear
* here with the same codes and common modes at all five corners; a looser chgtol stopped
* runs with a too-small time step. A 1 Tohm shunt on every node took fast_cold through a latch
* decision where both solvers had stopped with a too-small time step. Keep it at 1 Tohm: it also
* sits on the inner node of every MIM unit, so the top plates leak through about a thousand of
* them, and 100 Gohm lowered the common mode at the latch firings by up to 1.4 mV.
* A voltage tolerance of 10 uV took fast_hot through where both solvers had stopped at a latch
* decision with the default 1 uV.
.option method={method} reltol=1e-3 rshunt=1e12 vntol=1e-5 klu

* supplies through 1 ohm
Vvdd vdd_source 0 {{vdd}}
Rvdd vdd_source vdd 1
Vvddhv vddhv_source 0 {{vddhv}}
Rvddhv vddhv_source vddhv 1

* references through 10 ohm and 1 nH
Vrefp refp_source 0 {REFP_V}
Rrefp refp_source refp_wire 10
Lrefp refp_wire refp 1n
Vrefn refn_source 0 {REFN_V}
Rrefn refn_source refn_wire 10
Lrefn refn_wire refn 1n

* bias current into the pin
Ibias 0 ibias 10u
Rbias ibias 0 10Meg
Cbias ibias 0 1p

* clock and reset through 50 ohm
Vclk clk_source 0 pulse(0 {{vdd}} 0 1n 1n {PERIOD_NS / 2 - 1:.4f}n {PERIOD_NS:.4f}n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {reset_ns:.3f}n 0 {reset_ns + 1:.3f}n {{vdd}})
Rrst rst_source rst_n 50

* inputs through 50 ohm
Vinp vinp_source 0 pwl({vinp})
Rinp vinp_source vinp 50
Vinn vinn_source 0 pwl({vinn})
Rinn vinn_source vinn 50

Xadc vinp vinn refp refn ibias clk {nodes} dec vdd vddhv 0 eggzero

* Start the plates where reset holds them. The operating point sees every logic output low, so
* the drivers are off and the plates sit at leakage levels, 0.26 V at tt. Driving them from
* there kicks VCM by up to 0.2 V, and VCM needs several microseconds to recover.
.ic {start}

* SAR control in Icarus
Abridge_in [clk rst_n dec] [d_clk d_rst_n d_dec] bridge_in
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
* DATA and DONE stay digital; the codes are read from the wrapper's 'code = N' lines.
* Keep the logic's output delay at 1 ns. At 0.3 ns a run at fast_cold stopped with a too-small
* time step at a falling clock edge.
Acontrol [d_dec d_rst_n d_clk] [{digital} {results}] control
.model control d_cosim simulation="ivlng" sim_args=["./sar_cosim.vvp"] delay=1n
Abridge_out [{digital}] [{nodes}] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p

.save v(clk) v(latch_en) v(xadc.topp) v(xadc.topn) {plate_nodes}
.control
set num_threads=1
tran 5n {stop_ns:.1f}n

* write the latch clock, enable and top plates, and each bottom plate's extremes
let topp = v(xadc.topp)
let topn = v(xadc.topn)
set wr_singlescale
set wr_vecnames
wrdata {TABLE} clk latch_en topp topn
foreach plate {plates}
  let high = vecmax(v(xadc.$plate))
  let low = vecmin(v(xadc.$plate))
  echo "plate $plate $&high $&low"
end
quit
.endc
.end
"""


def model_codes(work, inputs):
    """Codes of the model for the test inputs, with parameters from the blocks at this corner."""
    work.mkdir(exist_ok=True)
    pairs = [(input_common_mode + differential / 2, input_common_mode - differential / 2)
             for differential, input_common_mode, _ in inputs]
    (work / "inputs.txt").write_text("".join(f"{vinp!r} {vinn!r}\n" for vinp, vinn in pairs))
    model_params.block_parameters(work, work / "model.params")
    return model.run_model(work / "model.params", work / "inputs.txt", work / "codes.txt", work)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vvp = ROOT / "build" / "logic" / "sar_cosim.vvp"
    if not vvp.exists():
        sys.exit(f"conversion: {vvp} is missing; run make build")
    link = folder / "sar_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)

    inputs = test_inputs()
    reset_ns = 100.0
    # Two synchroniser edges after the release, the third edge starts cycle 0.
    first_start_ns = (math.ceil(reset_ns / PERIOD_NS) + 2) * PERIOD_NS
    stop_ns = first_start_ns + len(inputs) * CYCLES * PERIOD_NS + PERIOD_NS
    print(f"conversion: {len(inputs)} inputs at corner {os.environ.get('SIGNOFF_CORNER', '?')}, {stop_ns / 1000:.1f} us", flush=True)

    # Repeat a run that stopped with a too-small time step once under gear. Trapezoidal
    # integration is about a fifth faster but stops now and then as the latch fires (at 0.61 us
    # at fast_cold), and the integration method changes no element of the circuit.
    for method in ("trap", "gear"):
        name = "conversion" if method == "trap" else "conversion_gear"
        (folder / f"{name}.sp").write_text(deck(inputs, reset_ns, first_start_ns, stop_ns, method))
        log = folder / f"{name}.log"
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if not (method == "trap" and "timestep too small" in text.lower()):
            break
        print("conversion: stopped with a too-small time step under trapezoidal integration, repeating under gear", flush=True)
    if done.returncode != 0 or re.search(r"(?m)^(Error|ERROR)|aborted|Timestep too small", text):
        sys.exit(f"conversion: ngspice failed (exit {done.returncode}); see {log}")

    found = codes.read_codes("\n".join(re.findall(r"code = \S+", text)))
    if len(found) < len(inputs):
        sys.exit(f"conversion: {len(found)} codes for {len(inputs)} inputs; see {log}")
    found = found[:len(inputs)]
    for (differential, input_common_mode, kind), code in zip(inputs, found):
        print(f"conversion: vin {differential * 1000:+9.3f} mV  cm {input_common_mode:.2f} V  {kind:5s}  "
              f"ideal {codes.ideal_code(differential):4d}  code {code:4d}")
    every = [differential for differential, _, _ in inputs]
    zero = [(differential, code) for (differential, _, kind), code in zip(inputs, found) if kind == "zero"]
    print(f"code_error_lsb = {codes.worst_error(every, found)}")
    print(f"zero_error_lsb = {codes.worst_error([vin for vin, _ in zero], [code for _, code in zero])}")

    # Sample the comparator common mode at every trial
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        table = common_mode.read_table(folder / TABLE, common_mode.TABLE_COLUMNS)
        samples = common_mode.firing_common_modes(table, vdd)
        excursion = common_mode.plate_excursion(common_mode.read_plates(text), vdd)
    except (OSError, ValueError) as error:
        sys.exit(f"conversion: {error}")
    if len(samples) != TRIALS * len(inputs):
        sys.exit(f"conversion: {len(samples)} latch firings for {TRIALS * len(inputs)} trials; see {folder}/{TABLE}")
    print(f"cm_low_v = {min(samples):.4f}")
    print(f"cm_high_v = {max(samples):.4f}")
    print(f"plate_excursion_v = {excursion:.4f}")

    # Convert the same inputs on the model
    try:
        modelled = model_codes(folder / "model", inputs)
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"conversion: the model run failed: {error}")
    for (differential, _, _), code, model_code in zip(inputs, found, modelled):
        print(f"conversion: vin {differential * 1000:+9.3f} mV  transistors {code:4d}  model {model_code:4d}")
    print(f"model_error_lsb = {max(abs(a - b) for a, b in zip(found, modelled))}")


if __name__ == "__main__":
    main()
