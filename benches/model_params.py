#!/usr/bin/env python3
"""Model parameters from the blocks"""

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402

BITS = ["9", "8", "7", "6", "5", "4", "3", "2", "1", "0", "t"]
PLATES = [f"b{side}{bit}" for side in "pn" for bit in BITS]
REFP_V = 1.05
REFN_V = 0.05
VCM_V = 0.55
OFFSET_INPUT_COMMON_MODE_V = 0.60
NOISE_COMMON_MODE_V = 0.505
PROBE_HZ = 1e6
SAMPLER_POINTS = 7
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE number such as 150f or 2.5meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def simulate(folder, name, text):
    """Runs one deck in the run folder and returns its log; any ngspice failure is an error."""
    done, log, output = offset.simulate(folder, name, text, "model_params")
    if done.returncode != 0 or offset.FAILURE.search(output):
        raise RuntimeError(f"ngspice failed on {name} (exit {done.returncode}); see {log}")
    return output


def includes():
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}"


def top_wire_loads(text):
    """The estimated wire capacitance of each top plate in the top level, in farads."""
    loads = {}
    for side in "pn":
        match = re.search(rf"(?im)^Cw_top{side}\s+top{side}\s+VSS\s+(\S+)\s*$", text)
        if not match:
            raise ValueError(f"no wire load on top{side} in the top level")
        loads[side] = spice_number(match[1])
    return loads


def capacitance_deck():
    loads = top_wire_loads((ROOT / "cells" / "eggzero.spice").read_text())
    sources = "\n".join(f"V{plate} {plate} bottom 0" for plate in PLATES)
    readings = "\n".join(f"let c_{plate} = imag(i(v{plate})/v(top{plate[1]}))/omega*1e15" for plate in PLATES)
    names = " ".join(f"c_{plate}" for plate in PLATES)
    return f"""DAC weights and top-plate loads
{includes()}

* supplies and references
Vvdd vdd 0 {{vdd}}
Vvddhv vddhv 0 {{vddhv}}
Vrefp refp 0 {REFP_V}
Vrefn refn 0 {REFN_V}
Ibias 0 ibias 10u

* Hold the state of a trial: clamps and auto-zero open, latch in reset
Vphi_top phi_top 0 0
Vphi_az phi_az 0 0
Vclock clk 0 {{vdd}}
Venable latch_en 0 0

* Drive the top plates in opposite phase, so the comparator's input load is the differential one
Vtopp topp 0 dc {VCM_V} ac 0.5
Vtopn topn 0 dc {VCM_V} ac 0.5 180

* Hold every bottom plate at AC ground through its own ammeter
Vbottom bottom 0 {VCM_V}
{sources}

Xdac topp topn {' '.join(PLATES)} 0 cdac
Xclamp topp topn phi_top refp refn vdd vddhv 0 top_clamp
Xcomp topn topp phi_az clk latch_en ibias dec decb vdd vddhv 0 comparator
Cw_topp topp 0 {loads['p']:.6g} $ top-level wire estimate
Cw_topn topn 0 {loads['n']:.6g} $ top-level wire estimate

.control
set num_threads=1
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let omega = 2*pi*{PROBE_HZ:g}
{readings}
let c_topp = -imag(i(vtopp)/v(topp))/omega*1e15
let c_topn = -imag(i(vtopn)/v(topn))/omega*1e15
print {names} c_topp c_topn
.endc
.end
"""


def read_capacitances(text):
    """Bit and top-plate capacitances in fF from the deck's log."""
    values = offset.read_figures(text, [f"c_{plate}" for plate in PLATES] + ["c_topp", "c_topn"])
    parameters = {}
    for side in "pn":
        bits = {bit: values[f"c_b{side}{bit}"] for bit in BITS}
        other = values[f"c_top{side}"] - sum(bits.values())
        if min(bits.values()) <= 0 or other <= 0:
            raise ValueError(f"negative capacitance on side {side}: bits {bits}, other {other:.4g} fF")
        parameters.update({f"cap_{side}{bit}_ff": value for bit, value in bits.items()})
        parameters[f"top_{side}_ff"] = other
    return parameters


def capacitances(folder):
    """Each bit's capacitance to its top plate and the rest of each top plate's load, from one AC point."""
    return read_capacitances(simulate(folder, "capacitance", capacitance_deck()))


def subcircuits(text):
    """Instances of each subcircuit in a netlist, as (instance, subcircuit) pairs."""
    text = re.sub(r"\n\+", " ", text)
    cells, current = {}, None
    for line in text.splitlines():
        words = re.split(r"\s[$;]", line)[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            cell = [word for word in words[1:] if "=" not in word][-1]
            current.append((keyword, cell.lower()))
    return cells


def poly_resistors(text, cell, path):
    """ngspice names of the kit's rppd devices below an instance of a cell."""
    cells = subcircuits(text)
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    found = []
    for instance, child in cells[cell]:
        if child == "rppd":
            # The kit's rppd holds one r3_cmc device named NR1
            found.append(f"n.{path}.{instance}.nr1")
        elif child in cells:
            found += poly_resistors(text, child, f"{path}.{instance}")
    return found


def noise_deck(resistors):
    silence = "\n".join(f"alter {name} sw_noise=0" for name in resistors)
    return f"""Comparator noise estimate
{includes()}

* supplies and bias
Vvdd vdd_source 0 {{vdd}}
Rvdd vdd_source vdd 1
Vvddhv vddhv_source 0 {{vddhv}}
Rvddhv vddhv_source vddhv 1
Ibias 0 ibias 10u
Rbias ibias 0 10meg
Cbias ibias 0 1p

* differential input at the trial common mode
Vdifference difference 0 dc 0 ac 1
Eplus inp common difference 0 0.5
Eminus inn common difference 0 -0.5
Vcommon common 0 {NOISE_COMMON_MODE_V}

* Hold the latch in reset and the auto-zero switches open
Vclock clk 0 {{vdd}}
Venable latch_en 0 0
Vphi_az phi_az 0 0
Xcomp inp inn phi_az clk latch_en ibias dec decb vdd vddhv 0 comparator

.control
set num_threads=1

* take the gain at 1 MHz
ac dec 20 1e5 1e10
let gain = mag(v(xcomp.outp)-v(xcomp.outn))
meas ac preamp_gain find gain at=1e6

* The latch samples the preamplifier output within a fraction of a ns, far faster than the
* preamplifier's poles near 100 MHz, so it sees the whole output noise at its inputs. Integrate
* it from 1 MHz, below which output offset storage removes it, to 10 GHz, where the two stages
* have rolled it off. The latch's own noise, divided by the preamplifier gain, is left out.
noise v(xcomp.outp,xcomp.outn) vdifference dec 20 1e6 1e10
let output_noise = onoise_total
print output_noise

* repeat without the poly resistors' noise
{silence}
noise v(xcomp.outp,xcomp.outn) vdifference dec 20 1e6 1e10
let quiet_output_noise = onoise_total
print quiet_output_noise
.endc
.end
"""


def read_noise(text):
    """Input-referred noise in mV rms, with and without the poly resistors, and the preamplifier gain."""
    values = offset.read_figures(text, ["preamp_gain", "output_noise", "quiet_output_noise"])
    if values["preamp_gain"] <= 1 or values["output_noise"] <= 0:
        raise ValueError(f"implausible noise run: gain {values['preamp_gain']:.4g}, noise {values['output_noise']:.4g} V")

    # Fail unless the resistors make noise, because a silent poly resistor would make the estimate low
    if values["quiet_output_noise"] >= 0.99 * values["output_noise"]:
        raise ValueError(f"the poly resistors make no noise: {values['output_noise']:.4g} V rms with them, "
                         f"{values['quiet_output_noise']:.4g} V without")
    return {
        "noise_mv": 1000 * values["output_noise"] / values["preamp_gain"],
        "quiet_noise_mv": 1000 * values["quiet_output_noise"] / values["preamp_gain"],
        "preamp_gain": values["preamp_gain"],
    }


def dac_share(parameters):
    """The part of a bottom-plate step that reaches the top plates, the mean of both sides."""
    shares = []
    for side in "pn":
        dac = sum(parameters[f"cap_{side}{bit}_ff"] for bit in BITS)
        shares.append(dac / (dac + parameters[f"top_{side}_ff"]))
    return sum(shares) / 2


def comparator_noise(folder):
    """The .noise estimate at the comparator input, before the factor for output offset storage."""
    resistors = poly_resistors(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "comparator", "xcomp")
    if not resistors:
        raise ValueError("no rppd in the comparator netlist")
    return read_noise(simulate(folder, "noise", noise_deck(resistors)))


def comparator_offset(folder):
    """The offset bench's single auto-zeroed search, at the 0.60 V input common mode."""
    deck = offset.deck("single auto-zeroed search", "single", OFFSET_INPUT_COMMON_MODE_V)
    return offset.run(folder, "offset_single", deck, ["vos_mv"])["vos_mv"]


def sampler_deck():
    """benches/sampler.sp on the run's header and netlist, stopped after its seven tracking points."""
    text = (ROOT / "benches" / "sampler.sp").read_text()
    lines = [line for line in text.splitlines() if not re.match(r"(?i)^\.include\s+\.\./cells/", line)]
    lines.insert(1, includes())

    # Skip the deck's conversion, which only the sampler bench's own figures need
    start = lines.index(".control")
    lines.insert(start + 1, "set tracking_only")
    return "\n".join(lines) + "\n"


def read_tracking(text):
    """(input volts, tau ns) rows from the sampler log, one a voltage, sorted.

    Each of the deck's points measures the positive side, the negative side and the difference,
    in that order, and the 'after' level of each side is its input voltage there."""
    levels = [float(value) for value in re.findall(r"(?m)^after\s*=\s*(\S+)\s*$", text)]
    points = re.findall(r"(?m)^point (\d+): tau p (\S+) n (\S+) differential (\S+)\s*$", text)
    if len(points) != SAMPLER_POINTS or len(levels) != 3 * SAMPLER_POINTS:
        raise ValueError(f"{len(points)} sampler points and {len(levels)} levels, expected {SAMPLER_POINTS} and {3 * SAMPLER_POINTS}")
    rows = {}
    for index, (_, positive, negative, _) in enumerate(points):
        for level, tau in ((levels[3 * index], positive), (levels[3 * index + 1], negative)):
            tau_ns = float(tau) * 1e9
            # A failed measure leaves tau near 1 us
            if not math.isfinite(tau_ns) or not 0 < tau_ns < 100:
                raise ValueError(f"tracking time constant {tau} s at {level} V")
            rows.setdefault(round(level, 4), []).append(tau_ns)
    return [(level, sum(taus) / len(taus)) for level, taus in sorted(rows.items())]


def tracking(folder):
    """Tracking time constant against input voltage."""
    return read_tracking(simulate(folder, "sampler", sampler_deck()))


def write_parameters(path, parameters, notes=()):
    """Writes the model's parameter file."""
    lines = [f"# {note}" for note in notes]
    lines += [f"corner {parameters['corner']}", f"temperature_c {parameters['temperature_c']:g}"]
    for name in ("refp_v", "refn_v", "vcm_v"):
        lines.append(f"{name} {parameters[name]:g}")
    for side in "pn":
        lines += [f"cap_{side}{bit}_ff {parameters[f'cap_{side}{bit}_ff']:.6f}" for bit in BITS]
    lines += [f"top_p_ff {parameters['top_p_ff']:.6f}", f"top_n_ff {parameters['top_n_ff']:.6f}"]
    lines += [f"offset_mv {parameters['offset_mv']:.6g}", f"noise_mv {parameters['noise_mv']:.6g}"]
    lines += [f"tau {level:g} {tau_ns:.6g}" for level, tau_ns in parameters["tau"]]
    lines.append(f"seed {parameters['seed']}")
    Path(path).write_text("\n".join(lines) + "\n")


def corner_parameters():
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "temperature_c": float(os.environ["SIGNOFF_TEMP"]),
        "refp_v": REFP_V,
        "refn_v": REFN_V,
        "vcm_v": VCM_V,
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
    }


def block_parameters(folder, path):
    """Simulates every block that the model needs at the run's corner and writes the file."""
    parameters = corner_parameters()
    parameters.update(capacitances(folder))

    # The search reads the trip point on the bottom plates, and the model wants it at the
    # comparator input, so scale it by the DAC's share of the top-plate capacitance
    parameters["offset_mv"] = comparator_offset(folder) * dac_share(parameters)
    noise = comparator_noise(folder)
    parameters["noise_mv"] = math.sqrt(2) * noise["noise_mv"]
    parameters["tau"] = tracking(folder)
    notes = [
        f"eggzero model parameters at {parameters['corner']}, seed {parameters['seed']}, from block simulations",
        f"comparator noise, an estimate from .noise: {1000 * noise['noise_mv']:.1f} uV rms at the input "
        f"({1000 * noise['quiet_noise_mv']:.1f} uV without the poly resistors' noise), times sqrt 2",
        f"preamplifier gain {noise['preamp_gain']:.2f} at 1 MHz",
    ]
    write_parameters(path, parameters, notes)
    for note in notes[1:]:
        print(f"model_params: {note}")
    return parameters


def cpu_seconds():
    """CPU seconds of this process and its finished children."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", help="parameter file (default: model.params in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = Path(arguments.output or folder / "model.params")
    try:
        block_parameters(folder, path)
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"model_params: {error}")
    print(path.read_text(), end="")
    print(f"model_params: wrote {path} in {cpu_seconds():.1f} CPU s")


if __name__ == "__main__":
    main(sys.argv[1:])
