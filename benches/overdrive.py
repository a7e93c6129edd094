#!/usr/bin/env python3
"""Decision time against overdrive."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import decision  # noqa: E402
import wrdata  # noqa: E402

TCLK_S = 71.4e-9
CODE_STEP_V = 64e-3 / 16384
MIDDLE_CODE = 16384
SEARCH_IMAGE = "$ROOT/build/benches/trip_search.vvp"
SWEEP_IMAGE = ROOT / "build" / "benches" / "overdrive_search.vvp"
RESULT = re.compile(r"^trip_search: result (\d+)\s*$", re.MULTILINE)
WINDOW_END = re.compile(r"^trip_search: result \d+ at the end of the window\s*$", re.MULTILINE)
OVERDRIVE = re.compile(r"^trip_search: overdrive (\d+)\s*$", re.MULTILINE)
FAILURE = re.compile(r"(?im)^(error|.*failed!)|aborted|timestep too small")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE | re.MULTILINE)

# Search once, then run a final pair at each of the eight overdrives, 14 cycles a pair
CONTROL = """.control
set num_threads=1

* Keep trtol at its default of 7, because the XSPICE bridges would lower it
* to 1 and nearly double the run time.
set xtrtol=7
save clk dec difference mark

tran 10n 10.9u
wrdata overdrive_waves.txt v(clk) v(dec) v(difference) v(mark)
.endc
.end
"""


def circuit(text, header_params):
    """The decision deck's circuit without its title, cells, corner parameters and control section."""
    body = text.split("\n.control", 1)
    if len(body) != 2:
        raise ValueError("the decision deck has no .control section")
    if body[0].count(SEARCH_IMAGE) != 1:
        raise ValueError(f"the decision deck does not name {SEARCH_IMAGE} exactly once")
    lines = []
    for line in body[0].replace(SEARCH_IMAGE, str(SWEEP_IMAGE)).splitlines()[1:]:
        # Take the cells from the sign-off netlist and the corner's supplies from its header
        if line.lower().startswith(".include ../cells/"):
            continue
        param = PARAM.match(line)
        if param and param.group(1).lower() in header_params:
            continue
        lines.append(os.path.expandvars(line))
    return "\n".join(lines) + "\n"


def deck(header, netlist):
    header_params = {name.lower() for name in PARAM.findall(Path(header).read_text())}
    if "vdd" not in header_params:
        raise ValueError(f"{header} sets no vdd")
    text = (ROOT / "benches" / "decision.sp").read_text()
    return (f"Decision time against overdrive\n.include {header}\n.include {netlist}\n"
            f"{circuit(text, header_params)}\n{CONTROL}")


def delays(log_text, time_s, clock_v, output_v, difference_v, mark_v, vdd):
    """[(overdrive mV, delay ns)] for each overdrive trial, in run order, from the search's log lines
    and the waveforms. The overdrive is the input difference in the trial less the trip point."""
    if WINDOW_END.search(log_text):
        raise ValueError("the trip search ended at the end of its window, so the trip point may lie beyond it")
    results = RESULT.findall(log_text)
    if len(results) != 1:
        raise ValueError(f"{len(results)} 'trip_search: result' lines, not one")
    trip_v = (int(results[0]) - MIDDLE_CODE) * CODE_STEP_V
    codes = [int(code) for code in OVERDRIVE.findall(log_text)]
    if not codes:
        raise ValueError("no 'trip_search: overdrive' lines")

    # Each overdrive has a trial above the trip point and one below it
    marks = decision.crossings(time_s, mark_v, 0.5, rising=True)
    if len(marks) != 2 * len(codes):
        raise ValueError(f"{len(marks)} overdrive trials, expected {2 * len(codes)} for {len(codes)} overdrives")

    table = []
    for index, start in enumerate(marks):
        # Check the input against the code that the search set for the trial
        overdrive_v = numpy.interp(start + TCLK_S / 2, time_s, difference_v) - trip_v
        wanted_v = codes[index // 2] * CODE_STEP_V * (1 if index % 2 == 0 else -1)
        if abs(overdrive_v - wanted_v) > CODE_STEP_V / 4:
            raise ValueError(f"trial {index + 1} drives {overdrive_v * 1e3:.4f} mV, "
                             f"not the {wanted_v * 1e3:.4f} mV of the search")

        delay = decision.delay_ns(time_s, clock_v, output_v, vdd, start, start + 1.2 * TCLK_S, overdrive_v > 0)
        table.append((wanted_v * 1e3, delay))
    return table


def worst_by_overdrive(table):
    """[(|overdrive| mV, the larger delay of both signs)], in order of first appearance."""
    worst = {}
    for overdrive_mv, delay in table:
        key = round(abs(overdrive_mv), 6)
        worst[key] = max(worst.get(key, 0.0), delay)
    return list(worst.items())


def write_table(path, rows, corner):
    numpy.savetxt(path, numpy.array(rows, ndmin=2), fmt=["%.4f", "%.4g"],
                  header=f"overdrive_mv delay_ns  (corner {corner}, the slower of both signs after a full-scale residue "
                         f"of the other sign, {decision.NO_DECISION_NS:g} ns for a missing or wrong decision)")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"overdrive: corner {corner}", flush=True)
    if not SWEEP_IMAGE.exists():
        sys.exit(f"overdrive: {SWEEP_IMAGE} is missing; run make build")

    # Run the sweep
    log = folder / "overdrive.log"
    try:
        (folder / "overdrive.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    except (OSError, ValueError) as error:
        sys.exit(f"overdrive: cannot write the deck ({error})")
    print("overdrive: running overdrive.sp", flush=True)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", "overdrive.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if done.returncode != 0 or FAILURE.search(output):
        sys.exit(f"overdrive: the run failed (ngspice exit {done.returncode}); see {log}")

    # Measure each trial
    try:
        time_s, (clock_v, output_v, difference_v, mark_v) = wrdata.read(folder / "overdrive_waves.txt", vectors=4)
        table = delays(output, time_s, clock_v, output_v, difference_v, mark_v, float(os.environ["SIGNOFF_VDD"]))
    except (OSError, ValueError) as error:
        sys.exit(f"overdrive: {error}; see {log}")
    for overdrive_mv, delay in table:
        print(f"overdrive: {overdrive_mv:+.4f} mV, {delay:.4g} ns")

    rows = worst_by_overdrive(table)
    write_table(folder / "overdrive.txt", rows, corner)
    print(f"overdrive: {len(rows)} overdrives written to {folder / 'overdrive.txt'}")
    print(f"trip_mv = {(int(RESULT.findall(output)[0]) - MIDDLE_CODE) * CODE_STEP_V * 1e3:.4f}")
    print(f"delay_ns = {max(delay for _, delay in rows):.4g}")


if __name__ == "__main__":
    main()
