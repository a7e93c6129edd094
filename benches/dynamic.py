#!/usr/bin/env python3
"""Near-Nyquist SNDR on the model"""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import fft  # noqa: E402
import model  # noqa: E402
import model_params  # noqa: E402

POINTS = 4096
CYCLES = 2039
AMPLITUDE_V = 0.985
PHASE_RAD = 0.3


def sine_inputs():
    """(vinp, vinn) pairs of a coherent sine, one a conversion at 1 MS/s."""
    pairs = []
    for index in range(POINTS):
        vin = AMPLITUDE_V * math.sin(2 * math.pi * CYCLES * index / POINTS + PHASE_RAD)
        pairs.append((model_params.VCM_V + vin / 2, model_params.VCM_V - vin / 2))
    return pairs


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"dynamic: corner {os.environ.get('SIGNOFF_CORNER', '?')}, {CYCLES} cycles in {POINTS} points, "
          f"{CYCLES / POINTS * 1000:.1f} kHz at 1 MS/s, {AMPLITUDE_V} V peak", flush=True)

    # Simulate the blocks at this corner
    # The comparator noise is the .noise estimate times sqrt 2; kT/C noise comes from the model's
    # own temperature and capacitances.
    try:
        model_params.block_parameters(folder, folder / "model.params")
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"dynamic: {error}")

    # Convert the sine
    (folder / "sine.txt").write_text("".join(f"{vinp!r} {vinn!r}\n" for vinp, vinn in sine_inputs()))
    try:
        model.run_model(folder / "model.params", folder / "sine.txt", folder / "codes.txt", folder / "model")
    except (OSError, model.ModelError) as error:
        sys.exit(f"dynamic: {error}")

    # Take the spectrum
    fft.main(["fft.py", str(folder / "codes.txt"), "--cycles", str(CYCLES), "--length", str(POINTS),
              "--spectrum", str(folder / "spectrum.txt")])
    print(f"dynamic: {model_params.cpu_seconds():.1f} CPU s")


if __name__ == "__main__":
    main()
