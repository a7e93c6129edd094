#!/usr/bin/env python3
"""Comparator offset drift from -40 to 125 C, one mismatch sample in two runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TEMPERATURES_C = (-40, 125)
FIGURE = re.compile(r"^trip_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def deck(temperature):
    rig = (ROOT / "benches" / "offset_rig.spice").read_text().replace("$ROOT", str(ROOT))
    return f"""Comparator offset at {temperature} C
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {os.path.expandvars(STDCELLS)}
{rig}
.param leakage=0
.param drift=1
.option method=gear reltol=1e-4
.temp {temperature}

.control
set num_threads=1

* Keep trtol at its default of 7, because the XSPICE bridges would lower it
* to 1 and nearly double the run time.
set xtrtol=7
save mark difference

* Search twice after one auto-zero each, and read the second search
tran 10n 2.4u
meas tran trip find v(difference) when v(mark)=0.5 fall=3
let trip_mv = trip*1000
print trip_mv
.endc
.end
"""


def trip_mv(folder, temperature):
    name = f"drift_{temperature}C"
    (folder / f"{name}.sp").write_text(deck(temperature))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = FIGURE.findall(text)
    if done.returncode != 0 or re.search(r"(?m)^(Error|ERROR)|aborted|Timestep too small", text) or len(found) != 1:
        sys.exit(f"drift: the run at {temperature} C failed (exit {done.returncode}); see {log}")
    return float(found[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"drift: corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '?')}", flush=True)

    # Run both temperatures on the same header, so the same seed draws the same mismatch
    cold, hot = (trip_mv(folder, temperature) for temperature in TEMPERATURES_C)
    print(f"vos_cold_mv = {cold:.6g}")
    print(f"vos_hot_mv = {hot:.6g}")
    print(f"drift_mv = {hot - cold:.6g}")


if __name__ == "__main__":
    main()
