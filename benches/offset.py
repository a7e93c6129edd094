#!/usr/bin/env python3
"""Comparator offset, raw and auto-zeroed, or its drift from -40 to 125 C."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
FAILURE = re.compile(r"(?im)^(error|.*failed!)|aborted|timestep too small")

# Check that every node of the .ic exists, because a missing one would let the
# operating point store the preamplifier offset; a failed measure fails the run.
CHECK_IC = """meas tran ic_outp find v(xcomp.outp) at=0
meas tran ic_outn find v(xcomp.outn) at=0
meas tran ic_d2p find v(xcomp.d2p) at=0
meas tran ic_d2n find v(xcomp.d2n) at=0
let ic_charge_mv = 1000*((ic_d2p-ic_outp)-(ic_d2n-ic_outn))
print ic_charge_mv
"""

# Search without auto-zero, then with it, and take the gain from the two trials 1 mV
# either side of the auto-zeroed trip point, 4 ns before the latch fires
RAW_AND_ZEROED = """tran 10n 2.23u
let tclk = 71.4e-9
meas tran trip_raw find v(difference) when v(mark)=0.5 fall=2
meas tran trip find v(difference) when v(mark)=0.5 fall=3
meas tran zeroed_start when v(mark)=0.5 rise=2
let t_below = zeroed_start + 14.5*tclk - 4e-9
let t_above = zeroed_start + 15.5*tclk - 4e-9
let latch_difference = v(xcomp.outp)-v(xcomp.outn)
let top_difference = v(topp)-v(topn)
let top_common = (v(topp)+v(topn))/2
meas tran out_below find latch_difference at=$&t_below
meas tran out_above find latch_difference at=$&t_above
meas tran in_below find top_difference at=$&t_below
meas tran in_above find top_difference at=$&t_above
meas tran trial_cm find top_common at=$&t_below
let preamp_gain = (out_above-out_below)/(in_above-in_below)
let vos_raw_mv = trip_raw*1000
let vos_mv = trip*1000
print vos_raw_mv vos_mv preamp_gain trial_cm
"""

# Search once with auto-zero, reading the common mode in the last trial, as a conversion runs
# its trials after one auto-zero
ZEROED = """tran 10n 1.08u
let tclk = 71.4e-9
meas tran trip find v(difference) when v(mark)=0.5 fall=2
meas tran zeroed_start when v(mark)=0.5 rise=1
let t_last = zeroed_start + 13.5*tclk - 4e-9
let top_common = (v(topp)+v(topn))/2
meas tran trial_cm find top_common at=$&t_last
let vos_mv = trip*1000
print vos_mv trial_cm
"""

SEQUENCES = {
    "offset": ({"single": 0}, RAW_AND_ZEROED),
    "single": ({"single": 1}, ZEROED),
}


def deck(name, sequence, common_mode_v, temperature_c=None):
    modes, control = SEQUENCES[sequence]
    rig = (ROOT / "benches" / "offset_rig.spice").read_text().replace("$ROOT", str(ROOT))
    params = "\n".join(f".param {key}={value}" for key, value in modes.items())
    temperature = "" if temperature_c is None else f".temp {temperature_c}\n"
    return f"""Comparator offset, {name}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {os.path.expandvars(STDCELLS)}
{rig}
{params}
.param leakage=0
.param input_common_mode={common_mode_v}
* Use KLU, which runs 15 to 17% faster here than the default solver with the same trip points.
* Trapezoidal integration takes about a quarter off gear, with the trip points within one step.
.option method=trap reltol=1e-4 klu
{temperature}
.control
set num_threads=1

* Keep trtol at its default of 7, because the XSPICE bridges would lower it
* to 1 and nearly double the run time.
set xtrtol=7
save mark difference topp topn xcomp.outp xcomp.outn xcomp.d2p xcomp.d2n

{control}
{CHECK_IC}
.endc
.end
"""


def read_figures(text, names):
    """The last value printed under each name; a missing or garbled one is an error."""
    found = dict(FIGURE.findall(text))
    figures = {}
    for name in names:
        if name not in found:
            raise ValueError(f"no '{name}' line")
        value = float(found[name])
        if not math.isfinite(value):
            raise ValueError(f"'{name}' is {found[name]}")
        figures[name] = value
    return figures


def simulate(folder, name, text, bench="offset"):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    print(f"{bench}: running {name}", flush=True)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return done, log, log.read_text(errors="replace")


def run(folder, name, text, names):
    done, log, output = simulate(folder, name, text)

    # Repeat a run that stopped with a too-small time step once with the trapezoidal method,
    # because gear stops now and then at a latch decision (one sample in 60 at fast_hot_low)
    if "timestep too small" in output.lower():
        print(f"offset: {name} stopped with a too-small time step under gear, repeating it with trap", flush=True)
        name, text = f"{name}_trap", text.replace(".option method=gear", ".option method=trap")
        done, log, output = simulate(folder, name, text)
    try:
        if done.returncode != 0 or FAILURE.search(output):
            raise ValueError(f"ngspice exit {done.returncode}")
        figures = read_figures(output, names + ["ic_charge_mv"])
    except ValueError as error:
        sys.exit(f"offset: the {name} run failed ({error}); see {log}")
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drift", action="store_true", help="search at -40 and at 125 C instead")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"offset: corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '?')}", flush=True)

    # Run both temperatures on the same header, so the same seed draws the same mismatch
    if arguments.drift:
        cold, hot = (run(folder, f"drift_{temperature}C", deck(f"{temperature} C", "single", 0.60, temperature),
                         ["vos_mv"])["vos_mv"] for temperature in (-40, 125))
        print(f"vos_cold_mv = {cold:.6g}")
        print(f"vos_hot_mv = {hot:.6g}")
        print(f"drift_mv = {hot - cold:.6g}")
        return

    # Search each end of the trial common-mode range in a run of its own, because the
    # input common-mode step between them would move VCM for microseconds
    low = run(folder, "offset_cm060", deck("0.60 V input common mode", "offset", 0.60),
              ["vos_raw_mv", "vos_mv", "preamp_gain", "trial_cm"])
    high = run(folder, "offset_cm050", deck("0.50 V input common mode", "single", 0.50), ["vos_mv", "trial_cm"])
    print(f"vos_mv = {low['vos_mv']:.6g}")
    print(f"vos_raw_mv = {low['vos_raw_mv']:.6g}")
    print(f"vos_high_cm_mv = {high['vos_mv']:.6g}")
    print(f"preamp_gain = {low['preamp_gain']:.6g}")
    print(f"trial_cm_low_v = {low['trial_cm']:.6g}")
    print(f"trial_cm_high_v = {high['trial_cm']:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
