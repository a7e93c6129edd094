#!/usr/bin/env python3
"""Comparator decision time: latch clock edge to the SR output at VDD/2."""

import sys

import numpy

import wrdata

NO_DECISION_NS = 1000.0
WINDOW_END = "window_end"


def crossings(time_s, volts, level, rising):
    """Times at which the waveform passes the level in one direction, by linear interpolation."""
    time_s, volts = numpy.asarray(time_s, dtype=float), numpy.asarray(volts, dtype=float)
    before, after = volts[:-1] - level, volts[1:] - level
    found = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    index = numpy.nonzero(found)[0]
    share = before[index] / (before[index] - after[index])
    return time_s[index] + share * (time_s[index + 1] - time_s[index])


def delay_ns(time_s, clock_v, output_v, vdd, fire_after_s, read_at_s, want_high):
    """Delay from the first falling latch clock after fire_after_s to the SR output's crossing of VDD/2.

    The decision must have the wanted sign at read_at_s, and the output must cross towards it between
    the clock edge and read_at_s; otherwise the result is NO_DECISION_NS.
    """
    time_s = numpy.asarray(time_s, dtype=float)
    clock_v, output_v = numpy.asarray(clock_v, dtype=float), numpy.asarray(output_v, dtype=float)
    if time_s.ndim != 1 or time_s.size < 2 or clock_v.shape != time_s.shape or output_v.shape != time_s.shape:
        raise ValueError("time, clock and output need the same number of points, at least two")
    if numpy.any(numpy.diff(time_s) < 0) or not numpy.all(numpy.isfinite(numpy.concatenate((time_s, clock_v, output_v)))):
        raise ValueError("time must rise and every value must be a number")
    if not time_s[0] <= fire_after_s < read_at_s <= time_s[-1]:
        raise ValueError(f"window {fire_after_s}..{read_at_s} lies outside the run {time_s[0]}..{time_s[-1]}")
    level = vdd / 2
    edges = [edge for edge in crossings(time_s, clock_v, level, rising=False) if fire_after_s <= edge < read_at_s]
    if not edges:
        return NO_DECISION_NS
    fired = edges[0]
    if (numpy.interp(read_at_s, time_s, output_v) > level) != bool(want_high):
        return NO_DECISION_NS
    answers = [edge for edge in crossings(time_s, output_v, level, rising=bool(want_high)) if fired <= edge <= read_at_s]
    if not answers:
        return NO_DECISION_NS
    return (answers[0] - fired) * 1e9


def read_cases(path):
    """Lines of 'FIRE_AFTER_S READ_AT_S high|low', one a decision, as the decision deck writes them.

    The deck writes 'window_end' instead when its trip search ended at the end of its window.
    """
    cases = []
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            fields = line.split()
            if fields == [WINDOW_END]:
                raise ValueError(f"{path}: the trip search ended at the end of its window, so the trip point "
                                 "may lie beyond it and no overdrive trial ran")
            if len(fields) != 3 or fields[2].lower() not in ("high", "low"):
                raise ValueError(f"{path}: garbled decision line {line.strip()!r}")
            cases.append((float(fields[0]), float(fields[1]), fields[2].lower() == "high"))
    if not cases:
        raise ValueError(f"{path}: no decisions")
    return cases


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: decision.py WRDATA TIMES VDD  (wrdata vectors: clock, output; "
                 "TIMES: 'FIRE_AFTER_S READ_AT_S high|low' a line; prints the worst delay)")
    time_s, (clock_v, output_v) = wrdata.read(argv[1], vectors=2)
    worst = 0.0
    for fire, read, want in read_cases(argv[2]):
        delay = delay_ns(time_s, clock_v, output_v, float(argv[3]), fire, read, want)
        print(f"decision: fire after {fire * 1e9:.2f} ns, read at {read * 1e9:.2f} ns, "
              f"{'high' if want else 'low'}: {delay:.4g} ns")
        worst = max(worst, delay)
    print(f"delay_ns = {worst:.4g}")


if __name__ == "__main__":
    main(sys.argv)
