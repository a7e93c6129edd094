#!/usr/bin/env python3
"""Code-histogram DNL and INL."""

import argparse
import re
import sys
from dataclasses import dataclass

import numpy

from codes import TOP_CODE

CODE_COUNT = TOP_CODE + 1
INNER = slice(1, TOP_CODE)
FITS = ("end-point", "best-fit")
NUMBER_TEXT = re.compile(r"[-+]?\d+")


@dataclass
class Linearity:
    dnl_lsb: numpy.ndarray
    inl_lsb: numpy.ndarray
    resolution_lsb: float
    mean_hits: float
    fit: str
    sine: bool

    def worst_dnl(self):
        """(code, signed DNL) of the largest |DNL| over codes 1..1022."""
        return worst(self.dnl_lsb)

    def worst_inl(self):
        """(code, signed INL) of the largest |INL| over the transitions into codes 1..1023."""
        return worst(self.inl_lsb)


def worst(values):
    """(index, signed value) of the largest magnitude, skipping NaN. The lowest index wins a tie."""
    index = int(numpy.nanargmax(numpy.abs(values)))
    return index, float(values[index])


def integer_lines(path):
    """Lines of whitespace-separated integers, '#' comments and blank lines skipped."""
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].split()
            if not text:
                continue
            if not all(NUMBER_TEXT.fullmatch(field) for field in text):
                raise ValueError(f"{path}, line {number}: garbled line {line.strip()!r}")
            yield number, [int(field) for field in text]


def read_histogram(path):
    """Hits of every code 0..1023 from 'CODE HITS' lines, each code exactly once."""
    hits = numpy.full(CODE_COUNT, -1, dtype=numpy.int64)
    for number, fields in integer_lines(path):
        if len(fields) != 2:
            raise ValueError(f"{path}, line {number}: {len(fields)} fields, not CODE HITS")
        code, count = fields
        if not 0 <= code <= TOP_CODE:
            raise ValueError(f"{path}, line {number}: code {code} is outside 0..{TOP_CODE}")
        if count < 0:
            raise ValueError(f"{path}, line {number}: negative hit count {count}")
        if hits[code] >= 0:
            raise ValueError(f"{path}, line {number}: code {code} listed twice")
        hits[code] = count
    absent = numpy.nonzero(hits < 0)[0]
    if absent.size:
        raise ValueError(f"{path}: {absent.size} codes not listed, the first {absent[0]}")
    return hits


def read_record(path):
    """Codes from a text file, one integer a line, counted into hits per code."""
    record = []
    for number, fields in integer_lines(path):
        if len(fields) != 1:
            raise ValueError(f"{path}, line {number}: {len(fields)} fields, not one code")
        if not 0 <= fields[0] <= TOP_CODE:
            raise ValueError(f"{path}, line {number}: code {fields[0]} is outside 0..{TOP_CODE}")
        record.append(fields[0])
    if not record:
        raise ValueError(f"{path}: no codes")
    return count_codes(record)


def count_codes(record):
    """Hits per code 0..1023 of a code record."""
    record = numpy.asarray(record)
    if record.ndim != 1 or record.size == 0:
        raise ValueError("the record must be a non-empty column of codes")
    if not numpy.issubdtype(record.dtype, numpy.integer):
        raise ValueError("the record holds a code that is not an integer")
    if record.min() < 0 or record.max() > TOP_CODE:
        raise ValueError(f"the record holds a code outside 0..{TOP_CODE}")
    return numpy.bincount(record, minlength=CODE_COUNT)


def code_widths(hits, sine):
    """Widths of codes 1..1022 in arbitrary units: hits for a ramp, arcsine-corrected for a sine."""
    if not sine:
        return hits[INNER].astype(float)

    # Map cumulative hits onto the sine's transition levels
    cumulative = numpy.cumsum(hits)
    levels = -numpy.cos(numpy.pi * cumulative[:TOP_CODE] / cumulative[-1])
    return numpy.diff(levels)


def linearity(hits, sine=False, fit="end-point"):
    """DNL and INL in LSB from hits per code 0..1023 of a slow ramp, or of a sine with sine=True.

    The end codes 0 and 1023 take the overrange and are left out, so both must have hits. dnl_lsb[k]
    is the width of code k against the mean width of codes 1..1022, minus one, for k in 1..1022, and a
    missing code reads -1. inl_lsb[k] is the transition into code k, for k in 1..1023, against the
    end-point line through transitions 1 and 1023 or against the least-squares line through all of
    them (fit="best-fit"). Both arrays are indexed by code and hold NaN where not defined. The
    resolution is one over the mean hits of codes 1..1022.
    """
    hits = numpy.asarray(hits)
    if hits.shape != (CODE_COUNT,):
        raise ValueError(f"{hits.size} hit counts, not one for each of codes 0..{TOP_CODE}")
    if not numpy.issubdtype(hits.dtype, numpy.integer) or hits.min() < 0:
        raise ValueError("hit counts must be whole numbers, none negative")
    if fit not in FITS:
        raise ValueError(f"fit {fit!r} is not one of {', '.join(FITS)}")
    if hits[0] == 0 or hits[TOP_CODE] == 0:
        raise ValueError(f"the {'sine' if sine else 'ramp'} does not reach both end codes "
                         f"(hits of code 0: {hits[0]}, code {TOP_CODE}: {hits[TOP_CODE]})")
    mean_hits = hits[INNER].mean()
    if mean_hits <= 0:
        raise ValueError(f"no hits in codes 1..{TOP_CODE - 1}")

    # Normalise widths to the mean code
    widths = code_widths(hits, sine)
    widths_lsb = widths / widths.mean()
    dnl = numpy.full(CODE_COUNT, numpy.nan)
    dnl[INNER] = widths_lsb - 1

    # Place transitions 1..1023 and remove the line
    transitions = numpy.concatenate(([0.0], numpy.cumsum(widths_lsb)))
    index = numpy.arange(1, CODE_COUNT, dtype=float)
    if fit == "end-point":
        line = transitions[0] + (transitions[-1] - transitions[0]) * (index - 1) / (index[-1] - 1)
    else:
        slope, offset = numpy.polyfit(index, transitions, 1)
        line = offset + slope * index
    inl = numpy.full(CODE_COUNT, numpy.nan)
    inl[1:] = transitions - line

    return Linearity(dnl_lsb=dnl, inl_lsb=inl, resolution_lsb=1 / mean_hits, mean_hits=float(mean_hits),
                     fit=fit, sine=sine)


def write_codes(path, result):
    """Codes 1..1023 with DNL and INL in LSB, for a plot. The DNL of code 1023 is NaN."""
    codes = numpy.arange(1, CODE_COUNT)
    table = numpy.column_stack((codes, result.dnl_lsb[1:], result.inl_lsb[1:]))
    numpy.savetxt(path, table, fmt=["%d", "%.5f", "%.5f"],
                  header=f"code dnl_lsb inl_lsb  (INL at the transition into the code, {result.fit} line)")


def main(argv):
    parser = argparse.ArgumentParser(prog="dnl.py", description="DNL and INL from a code histogram.")
    parser.add_argument("histogram", help="'CODE HITS' lines for codes 0..1023, '#' comments allowed")
    parser.add_argument("--codes", action="store_true", help="the file is a code record, one code a line")
    parser.add_argument("--sine", action="store_true", help="the hits come from a sine, so correct for its arcsine density")
    parser.add_argument("--fit", choices=FITS, default="end-point", help="line that INL is measured against")
    parser.add_argument("--resolution", type=float, default=0.05,
                        help="coarsest DNL resolution accepted, in LSB (default 0.05)")
    parser.add_argument("--output", help="write per-code DNL and INL to this file")
    options = parser.parse_args(argv[1:])
    try:
        if not options.resolution > 0:
            raise ValueError(f"resolution {options.resolution} LSB is not positive")
        hits = read_record(options.histogram) if options.codes else read_histogram(options.histogram)
        result = linearity(hits, sine=options.sine, fit=options.fit)
        print(f"dnl: {hits.sum()} hits, {result.mean_hits:.1f} a code on average, "
              f"resolution {result.resolution_lsb:.4f} LSB")
        if result.resolution_lsb > options.resolution:
            raise ValueError(f"resolution {result.resolution_lsb:.4f} LSB is coarser than {options.resolution} LSB, "
                             f"which needs at least {1 / options.resolution:.0f} hits a code")
        if options.output:
            write_codes(options.output, result)
    except (OSError, ValueError) as error:
        sys.exit(f"dnl.py: {error}")

    dnl_code, dnl_value = result.worst_dnl()
    inl_code, inl_value = result.worst_inl()
    missing = int(numpy.sum(hits[INNER] == 0))
    print(f"dnl: {'sine with arcsine density' if options.sine else 'ramp'}, {missing} missing codes")
    print(f"dnl: worst DNL {dnl_value:+.4f} LSB at code {dnl_code}")
    print(f"dnl: worst INL {inl_value:+.4f} LSB at the transition into code {inl_code}, {result.fit} line")
    if options.output:
        print(f"dnl: per-code DNL and INL written to {options.output}")
    print(f"dnl_lsb = {abs(dnl_value):.4f}")
    print(f"inl_lsb = {abs(inl_value):.4f}")


if __name__ == "__main__":
    main(sys.argv)
