#!/usr/bin/env python3
"""SFDR of the sampler from the top-plate differences of a coherent sine."""

import argparse
import math
import sys

import numpy

import fft
from codes import LSB_V, MID_CODE

CYCLES = 15
LENGTH = 32
LIMIT_V = 1.1


def read_samples(path):
    """Top-plate differences in volts, one a line as 'sample = V' or a bare number, with '#' comments
    and blank lines skipped."""
    samples = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            name, equals, number_text = text.rpartition("=")
            if equals and name.strip() != "sample":
                raise ValueError(f"{path}, line {number}: {name.strip()!r} is not a sample")
            text = number_text.strip()
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}, line {number}: garbled sample {text!r}") from None
            if not math.isfinite(value) or abs(value) > LIMIT_V:
                raise ValueError(f"{path}, line {number}: sample {text} V is outside +-{LIMIT_V} V")
            samples.append(value)
    if not samples:
        raise ValueError(f"{path}: no samples")
    return samples


def to_codes(samples_v):
    """Place the differences on the code scale, inverted, because the top plates move against the input."""
    return MID_CODE - 0.5 - numpy.asarray(samples_v, dtype=float) / LSB_V


def main(argv):
    parser = argparse.ArgumentParser(prog="sampler_distortion.py", description=__doc__)
    parser.add_argument("samples", help="text file of top-plate differences in volts, one a line")
    parser.add_argument("--cycles", "-m", type=int, default=CYCLES, help="sine cycles M in the record")
    parser.add_argument("--length", "-n", type=int, default=LENGTH, help="record length N, a power of two")
    options = parser.parse_args(argv[1:])
    try:
        samples = read_samples(options.samples)
        if len(samples) != options.length:
            raise ValueError(f"{options.samples}: {len(samples)} samples, but N is {options.length}")
        result = fft.analyse(to_codes(samples), options.cycles)
    except (OSError, ValueError) as error:
        sys.exit(f"sampler_distortion.py: {error}")

    print(f"sampler_distortion: {options.length} samples, {options.cycles} cycles, "
          f"signal {result.signal_dbfs:.2f} dBFS on the top plates")
    print(f"sampler_distortion: largest spur in bin {result.spur_bin}, harmonic {result.spur_harmonic}")
    print(f"sampler_sfdr_db = {result.sfdr_db:.3f}")
    print(f"sampler_sndr_db = {result.sndr_db:.3f}")


if __name__ == "__main__":
    main(sys.argv)
