#!/usr/bin/env python3
"""DAC linearity on the model"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import codes  # noqa: E402
import dnl  # noqa: E402
import model  # noqa: E402
import model_params  # noqa: E402

HITS_PER_CODE = 32
OVERRANGE_LSB = 4
TAU_NS = 2.0


def ramp_inputs():
    """(vinp, vinn) pairs of a slow ramp from 4 LSB below -FS to 4 LSB above +FS."""
    step = codes.LSB_V / HITS_PER_CODE
    count = (codes.TOP_CODE + 1 + 2 * OVERRANGE_LSB) * HITS_PER_CODE
    start = -codes.FULL_SCALE_V - OVERRANGE_LSB * codes.LSB_V + 0.37 * step
    differentials = [start + index * step for index in range(count)]
    return [(model_params.VCM_V + vin / 2, model_params.VCM_V - vin / 2) for vin in differentials]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"linearity: corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '?')}", flush=True)

    # Take the weights and top-plate loads from this sample's DAC
    # Comparator offset and noise are left out: an offset moves every transition alike, and noise
    # smooths the transitions, which could only lower the figure. kT/C noise stays in the model.
    # The ramp moves a 32nd of an LSB between conversions, so the tracking time constant, held at
    # 2 ns over the whole range, leaves no error.
    parameters = model_params.corner_parameters()
    try:
        parameters.update(model_params.capacitances(folder))
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"linearity: {error}")
    parameters.update({"offset_mv": 0.0, "noise_mv": 0.0, "tau": [(0.05, TAU_NS), (1.05, TAU_NS)]})
    model_params.write_parameters(folder / "model.params", parameters,
                                  [f"DAC weights of sample {parameters['seed']} at {parameters['corner']}, no comparator offset or noise"])

    # Convert the ramp
    # Verilator, because Icarus takes about 2 ms a conversion and the ramp has 33,000.
    inputs = ramp_inputs()
    (folder / "ramp.txt").write_text("".join(f"{vinp!r} {vinn!r}\n" for vinp, vinn in inputs))
    # Run the image that make build compiled, because compiling takes 12 CPU s a sample
    try:
        (folder / "model").mkdir(exist_ok=True)
        run = model.prebuilt(ROOT / "build" / "model", "verilator")
        model.convert(run, folder / "model.params", folder / "ramp.txt", folder / "codes.txt", folder / "model")
    except (OSError, model.ModelError) as error:
        sys.exit(f"linearity: {error}")

    # Reduce the histogram
    dnl.main(["dnl.py", str(folder / "codes.txt"), "--codes", "--output", str(folder / "linearity.txt")])
    print(f"linearity: {model_params.cpu_seconds():.1f} CPU s")


if __name__ == "__main__":
    main()
