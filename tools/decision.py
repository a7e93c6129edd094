#!/usr/bin/env python3
"""Comparator decision time: latch clock edge to the SR output at VDD/2."""

import sys

import numpy

NO_DECISION_NS = 1000.0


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


def main(argv):
    cases = argv[3:]
    if len(cases) < 3 or len(cases) % 3:
        sys.exit("usage: decision.py WRDATA VDD FIRE_AFTER_S READ_AT_S HIGH|LOW [FIRE_AFTER_S READ_AT_S HIGH|LOW ...]"
                 "  (wrdata vectors: clock, output; prints the worst delay)")
    data = numpy.loadtxt(argv[1], ndmin=2)
    if data.shape[1] != 4:
        raise ValueError(f"{argv[1]}: {data.shape[1]} columns, expected time/value pairs of clock and output")
    worst = 0.0
    for fire, read, sign in zip(cases[0::3], cases[1::3], cases[2::3]):
        want = {"high": True, "low": False}[sign.lower()]
        delay = delay_ns(data[:, 0], data[:, 1], data[:, 3], float(argv[2]), float(fire), float(read), want)
        print(f"decision: fire after {float(fire) * 1e9:.2f} ns, read at {float(read) * 1e9:.2f} ns, {sign}: {delay:.4g} ns")
        worst = max(worst, delay)
    print(f"delay_ns = {worst:.4g}")


if __name__ == "__main__":
    main(sys.argv)
