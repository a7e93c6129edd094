#!/usr/bin/env python3
"""Coherent-sampling FFT of a code record."""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy

from codes import MID_CODE, TOP_CODE

FULL_SCALE_POWER = MID_CODE ** 2 / 2
FLOOR_DBFS = -300.0
CODE_TEXT = re.compile(r"[-+]?\d+")


@dataclass
class Dynamic:
    sndr_db: float
    sfdr_db: float
    enob_bits: float
    signal_dbfs: float
    spur_bin: int
    spur_harmonic: int
    spectrum_dbfs: numpy.ndarray


def read_record(path):
    """Codes from a text file, one integer a line, with '#' comments and blank lines skipped."""
    record = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            if not CODE_TEXT.fullmatch(text):
                raise ValueError(f"{path}, line {number}: garbled code {text!r}")
            code = int(text)
            if not 0 <= code <= TOP_CODE:
                raise ValueError(f"{path}, line {number}: code {code} is outside 0..{TOP_CODE}")
            record.append(code)
    if not record:
        raise ValueError(f"{path}: no codes")
    return record


def check_plan(cycles, length):
    """A coherent plan: N a power of two, 0 < M < N/2 and M, N coprime."""
    if not isinstance(length, int) or length < 8 or length & (length - 1):
        raise ValueError(f"record length {length} is not a power of two of at least 8")
    if not isinstance(cycles, int) or not 0 < cycles < length // 2:
        raise ValueError(f"{cycles} cycles is not between 0 and N/2 = {length // 2}, exclusive")
    if math.gcd(cycles, length) != 1:
        raise ValueError(f"{cycles} cycles and {length} points are not coprime")


def folded_bin(cycles, length, order):
    """The bin in 0..N/2 where harmonic ORDER of a tone in bin M lands after aliasing."""
    place = (order * cycles) % length
    return min(place, length - place)


def harmonic_order(cycles, length, bin_index):
    """The lowest harmonic order of bin M that folds into the given bin."""
    inverse = pow(cycles, -1, length)
    place = (bin_index * inverse) % length
    return min(place, length - place)


def power_spectrum(record):
    """One-sided power per bin 0..N/2, in codes squared, for an unwindowed record."""
    samples = numpy.asarray(record, dtype=float)
    length = samples.size
    power = numpy.abs(numpy.fft.rfft(samples)) ** 2 / length ** 2

    # Double every bin but DC and Nyquist
    power[1:length // 2] *= 2
    return power


def analyse(record, cycles):
    """SNDR, SFDR and ENOB of a coherently sampled sine in bin M, with no window.

    The signal is bin M alone and DC is left out. Noise and distortion are every other bin up to
    Nyquist. SFDR is against the largest of those bins, harmonic or not, and spur_harmonic names the
    harmonic of M that folds into it. ENOB is (SNDR - 1.76) / 6.02.
    """
    samples = numpy.asarray(record, dtype=float)
    if samples.ndim != 1:
        raise ValueError("the record must be one column of codes")
    check_plan(cycles, samples.size)
    if not numpy.all(numpy.isfinite(samples)):
        raise ValueError("the record holds a value that is not a number")
    if samples.min() < 0 or samples.max() > TOP_CODE:
        raise ValueError(f"the record holds a code outside 0..{TOP_CODE}")
    if samples.min() == samples.max():
        raise ValueError(f"the record is constant at code {samples[0]:g}")

    # Split signal from the rest
    power = power_spectrum(samples)
    signal = power[cycles]
    others = power.copy()
    others[0] = 0.0
    others[cycles] = 0.0
    if not numpy.any(others > 0):
        raise ValueError(f"the spectrum outside bin {cycles} is empty")

    # Take a signal 120 dB under the rest as rounding, not a tone
    if signal <= 1e-12 * others.sum():
        raise ValueError(f"bin {cycles} holds no signal")

    # Reduce to the figures
    spur_bin = int(numpy.argmax(others))
    sndr_db = 10 * math.log10(signal / others.sum())
    sfdr_db = 10 * math.log10(signal / others[spur_bin])
    spectrum_dbfs = 10 * numpy.log10(numpy.maximum(power / FULL_SCALE_POWER, 10 ** (FLOOR_DBFS / 10)))
    return Dynamic(
        sndr_db=sndr_db,
        sfdr_db=sfdr_db,
        enob_bits=(sndr_db - 1.76) / 6.02,
        signal_dbfs=float(spectrum_dbfs[cycles]),
        spur_bin=spur_bin,
        spur_harmonic=harmonic_order(cycles, samples.size, spur_bin),
        spectrum_dbfs=spectrum_dbfs,
    )


def write_spectrum(path, result):
    """Bins 1..N/2 with their power in dBFS, for the datasheet plot. DC is left out, as in the figures."""
    length = 2 * (result.spectrum_dbfs.size - 1)
    bins = numpy.arange(1, result.spectrum_dbfs.size)
    table = numpy.column_stack((bins, result.spectrum_dbfs[1:]))
    numpy.savetxt(path, table, fmt=["%d", "%.4f"],
                  header=f"bin dbfs  (N = {length}, a full-scale sine at 0 dBFS, empty bins at {FLOOR_DBFS:g})")


def main(argv):
    parser = argparse.ArgumentParser(prog="fft.py", description="SNDR, SFDR and ENOB of a coherently sampled sine.")
    parser.add_argument("record", help="text file of codes, one a line, '#' comments allowed")
    parser.add_argument("--cycles", "-m", type=int, required=True, help="sine cycles M in the record")
    parser.add_argument("--length", "-n", type=int, required=True, help="record length N, a power of two")
    parser.add_argument("--spectrum", help="write the spectrum in dBFS per bin to this file")
    options = parser.parse_args(argv[1:])
    try:
        check_plan(options.cycles, options.length)
        record = read_record(options.record)
        if len(record) != options.length:
            raise ValueError(f"{options.record}: {len(record)} codes, but N is {options.length}")
        result = analyse(record, options.cycles)
        if options.spectrum:
            write_spectrum(options.spectrum, result)
    except (OSError, ValueError) as error:
        sys.exit(f"fft.py: {error}")

    print(f"fft: {options.length} codes, {options.cycles} cycles, signal {result.signal_dbfs:.2f} dBFS")
    print(f"fft: largest spur in bin {result.spur_bin}, harmonic {result.spur_harmonic}")
    if options.spectrum:
        print(f"fft: spectrum written to {options.spectrum}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"enob_bits = {result.enob_bits:.3f}")


if __name__ == "__main__":
    main(sys.argv)
