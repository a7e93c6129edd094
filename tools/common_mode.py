#!/usr/bin/env python3
"""Comparator common mode at the latch's firing edges, and bottom plates beyond the rails."""

import math
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PLATE_LINE = re.compile(rf"^plate (\S+) ({NUMBER}) ({NUMBER})$")
BITS = list(range(9, -1, -1))
PLATES = [f"bp{bit}" for bit in BITS] + ["bpt"] + [f"bn{bit}" for bit in BITS] + ["bnt"]
TABLE_COLUMNS = ["clk", "latch_en", "topp", "topn"]


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header = lines[0]
    if header[0] != "time":
        raise ValueError(f"{path}: the first column is {header[0]!r}, not time")
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    table = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields for {len(header)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}, line {number}: not a finite number")
        for name, value in zip(header, values):
            table[name].append(value)
    time = table["time"]
    if len(time) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ValueError(f"{path}: time runs backwards")
    return table


def interpolate(time, values, at):
    """Linear interpolation of a waveform at one instant inside its time span."""
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at} s lies outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (at - time[low]) / span


def falling_crossings(time, values, level):
    """Instants at which a waveform falls through a level."""
    instants = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before >= level > after:
            instants.append(time[index - 1] + (time[index] - time[index - 1]) * (before - level) / (before - after))
    return instants


def firing_common_modes(table, vdd, clock="clk", enable="latch_en", positive="topp", negative="topn"):
    """(positive + negative) / 2 at each falling clock edge at VDD/2 while the latch enable is high."""
    time = table["time"]
    samples = []
    for instant in falling_crossings(time, table[clock], vdd / 2):
        if interpolate(time, table[enable], instant) > vdd / 2:
            samples.append((interpolate(time, table[positive], instant) + interpolate(time, table[negative], instant)) / 2)
    return samples


def read_plates(text, names=PLATES):
    """Highest and lowest voltage of each plate from 'plate NAME HIGH LOW' lines; every name once."""
    plates = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("plate "):
            continue
        match = PLATE_LINE.match(line)
        if not match:
            raise ValueError(f"garbled plate line: {line!r}")
        name, high, low = match[1], float(match[2]), float(match[3])
        if name not in names:
            raise ValueError(f"unknown plate {name!r}")
        if name in plates:
            raise ValueError(f"plate {name!r} printed twice")
        if high < low:
            raise ValueError(f"plate {name!r}: highest {high} V below lowest {low} V")
        plates[name] = (high, low)
    missing = [name for name in names if name not in plates]
    if missing:
        raise ValueError(f"no extremes for plate {', '.join(missing)}")
    return plates


def plate_excursion(plates, vdd):
    """Largest excursion beyond VSS and VDD, max(high - VDD, -low) over the plates; negative inside the rails."""
    if not plates:
        raise ValueError("no plates")
    return max(max(high - vdd, -low) for high, low in plates.values())


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: common_mode.py TABLE LOG VDD TRIALS  (wrdata of time clk latch_en topp topn; "
                 "a log with 'plate NAME HIGH LOW' lines)")
    vdd, trials = float(argv[3]), int(argv[4])
    table = read_table(argv[1], TABLE_COLUMNS)
    samples = firing_common_modes(table, vdd)
    if len(samples) != trials:
        sys.exit(f"common_mode: {len(samples)} latch firings for {trials} trials")
    with open(argv[2], errors="replace") as handle:
        text = handle.read()
    print(f"cm_low_v = {min(samples):.4f}")
    print(f"cm_high_v = {max(samples):.4f}")
    print(f"plate_excursion_v = {plate_excursion(read_plates(text), vdd):.4f}")


if __name__ == "__main__":
    main(sys.argv)
