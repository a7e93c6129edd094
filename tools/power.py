#!/usr/bin/env python3
"""Average power drawn from a set of supplies over a time window."""

import sys

import numpy

import wrdata


def average_power_w(time_s, volts, amps, start_s, stop_s):
    """Mean of sum(V*I) over [start, stop], by the trapezoid rule on the simulator's own time points.

    volts and amps are lists of arrays, one pair a supply; amps is the current delivered by the supply.
    """
    time_s = numpy.asarray(time_s, dtype=float)
    if len(volts) != len(amps) or not volts:
        raise ValueError("need one current for each supply voltage, and at least one supply")
    if not stop_s > start_s:
        raise ValueError(f"window {start_s}..{stop_s} is empty")
    if time_s.size < 2 or numpy.any(numpy.diff(time_s) < 0):
        raise ValueError("time must rise through at least two points")
    if start_s < time_s[0] or stop_s > time_s[-1]:
        raise ValueError(f"window {start_s}..{stop_s} lies outside the run {time_s[0]}..{time_s[-1]}")
    power = numpy.zeros_like(time_s)
    for volt, amp in zip(volts, amps):
        volt, amp = numpy.asarray(volt, dtype=float), numpy.asarray(amp, dtype=float)
        if volt.shape != time_s.shape or amp.shape != time_s.shape:
            raise ValueError("every waveform needs a value at every time point")
        power += volt * amp
    if not numpy.all(numpy.isfinite(power)):
        raise ValueError("a waveform holds a value that is not a number")
    inside = (time_s > start_s) & (time_s < stop_s)
    grid = numpy.concatenate(([start_s], time_s[inside], [stop_s]))
    ends = numpy.interp([start_s, stop_s], time_s, power)
    values = numpy.concatenate(([ends[0]], power[inside], [ends[1]]))
    return float(numpy.sum(numpy.diff(grid) * (values[1:] + values[:-1]) / 2) / (stop_s - start_s))


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: power.py WRDATA START_S STOP_S  (vectors: volts and delivered amps of each supply in turn)")
    time_s, vectors = wrdata.read(argv[1])
    if len(vectors) % 2:
        raise ValueError(f"{argv[1]}: {len(vectors)} vectors, not voltage and current pairs")
    watts = average_power_w(time_s, vectors[0::2], vectors[1::2], float(argv[2]), float(argv[3]))
    print(f"total_uw = {watts * 1e6:.5g}")


if __name__ == "__main__":
    main(sys.argv)
