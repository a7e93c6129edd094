#!/usr/bin/env python3
"""Datasheet plots."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy
from matplotlib.ticker import FuncFormatter
from PIL import Image

from codes import TOP_CODE
from decision import NO_DECISION_NS
from fft import FLOOR_DBFS

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold")
OFFSET_LIMIT_MV = 1.9
SAMPLE_RATE_HZ = 1e6
SIZE_IN = (6.4, 4.0)
DPI = 100
COLOURS = 64
RUN_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")
VOS_LINE = re.compile(r"^vos_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
LENGTH_NOTE = re.compile(r"\(N = (\d+),")


class InputError(ValueError):
    pass


def number_table(path, columns, what):
    """Rows of numbers from a text file with '#' comments; a missing file or a garbled row is an InputError."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file ({what})")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise InputError(f"{path}: garbled {what} ({error})") from None
    if table.shape[0] == 0 or table.shape[1] != columns:
        raise InputError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, not a {what} of {columns} columns")
    return table


def read_offsets(signoff_folder):
    """{corner: [(sample, vos_mv)]} from the command.log of each offset run, at every corner of the specification."""
    bench = Path(signoff_folder) / "spec" / "offset"
    if not bench.is_dir():
        raise InputError(f"{bench}: no offset runs")
    offsets = {}
    for run in sorted(path for path in bench.iterdir() if path.is_dir()):
        name = RUN_FOLDER.match(run.name)
        if not name:
            raise InputError(f"{run}: not a CORNER_sample_N run folder")
        log = run / "command.log"
        if not log.is_file():
            raise InputError(f"{log}: missing, so the run did not finish")
        found = VOS_LINE.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise InputError(f"{log}: {len(found)} 'vos_mv = ' lines, not one")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise InputError(f"{log}: vos_mv is {found[0]!r}")
        offsets.setdefault(name.group(1), []).append((int(name.group(2)), value))

    # Require every corner
    missing = [corner for corner in CORNERS if corner not in offsets]
    if missing:
        raise InputError(f"{bench}: no runs at {', '.join(missing)}")
    return {corner: sorted(offsets[corner]) for corner in CORNERS}


def read_codes(path):
    """(codes, DNL, INL) in LSB from a per-code file of tools/dnl.py, codes 1..1023."""
    table = number_table(path, 3, "per-code DNL and INL file")
    codes = table[:, 0]
    if not numpy.array_equal(codes, numpy.arange(1, TOP_CODE + 1)):
        raise InputError(f"{path}: the codes are not 1 to {TOP_CODE} in order")
    if not numpy.all(numpy.isfinite(table[:-1, 1])) or not numpy.all(numpy.isfinite(table[:, 2])):
        raise InputError(f"{path}: a DNL of codes 1 to {TOP_CODE - 1} or an INL is not a number")
    return codes.astype(int), table[:-1, 1], table[:, 2]


def read_spectrum(path, sample_rate_hz=SAMPLE_RATE_HZ):
    """(frequency Hz, dBFS, N) from a spectrum file of tools/fft.py, bins 1..N/2."""
    table = number_table(path, 2, "spectrum file")
    with open(path) as handle:
        note = LENGTH_NOTE.search(handle.readline())
    if not note:
        raise InputError(f"{path}: the header does not give the record length N")
    length = int(note.group(1))
    bins = table[:, 0]
    if not numpy.array_equal(bins, numpy.arange(1, length // 2 + 1)):
        raise InputError(f"{path}: the bins are not 1 to N/2 = {length // 2} in order")
    if not numpy.all(numpy.isfinite(table[:, 1])):
        raise InputError(f"{path}: a power is not a number")
    return bins * sample_rate_hz / length, table[:, 1], length


def read_overdrive(folders):
    """{corner: (overdrive mV, delay ns)} from the overdrive.txt of every corner run in each given folder."""
    curves = {}
    for folder in folders:
        files = sorted((Path(folder) / "spec" / "overdrive").glob("*/overdrive.txt"))
        if not files:
            raise InputError(f"{folder}: no spec/overdrive/CORNER/overdrive.txt")
        for path in files:
            corner = path.parent.name
            if corner in curves:
                raise InputError(f"{path}: a second run at {corner}")
            table = number_table(path, 2, "overdrive table")
            order = numpy.argsort(table[:, 0])
            overdrive, delay = table[order, 0], table[order, 1]
            if table.shape[0] < 2 or not numpy.all(overdrive > 0) or numpy.any(numpy.diff(overdrive) == 0):
                raise InputError(f"{path}: the overdrives are not two or more distinct positive values")
            if not numpy.all(numpy.isfinite(delay)) or numpy.any(delay <= 0):
                raise InputError(f"{path}: a delay is not a positive number")
            if numpy.any(delay >= NO_DECISION_NS):
                late = overdrive[delay >= NO_DECISION_NS]
                raise InputError(f"{path}: no right decision at {', '.join(f'{value:g}' for value in late)} mV")
            curves[corner] = (overdrive, delay)
    return {corner: curves[corner] for corner in sorted(curves, key=corner_order)}


def corner_order(corner):
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner)


def figure(rows=1):
    """A 640 x 400 figure with its axes."""
    return pyplot.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)


def save(plot, axes_list, path):
    for axes in axes_list:
        axes.grid(True, color="0.85", linewidth=0.6)
    plot.tight_layout()

    # Save with a 64-colour palette, which keeps a dense DNL trace near 25 kB instead of 60
    plot.canvas.draw()
    image = Image.frombuffer("RGBA", plot.canvas.get_width_height(), plot.canvas.buffer_rgba())
    image.convert("RGB").quantize(colors=COLOURS).save(path, format="png", optimize=True)
    pyplot.close(plot)
    print(f"plots: wrote {path}, {Path(path).stat().st_size / 1000:.0f} kB", flush=True)


def plot_offsets(offsets, path):
    plot, axes = figure()
    axes = axes[0, 0]
    spread = numpy.linspace(-0.25, 0.25, max(len(values) for values in offsets.values()))
    for place, corner in enumerate(CORNERS):
        values = numpy.array([value for _, value in offsets[corner]])
        axes.plot(place + spread[:values.size], values, "o", markersize=4, color="C0")
    for limit in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        axes.axhline(limit, color="C3", linestyle="--", linewidth=1)
    axes.text(len(CORNERS) - 0.55, OFFSET_LIMIT_MV, f"\u00b1{OFFSET_LIMIT_MV:g} mV limit", color="C3",
              va="bottom", ha="right")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_xlim(-0.6, len(CORNERS) - 0.4)
    axes.set_ylim(-1.2 * OFFSET_LIMIT_MV, 1.2 * OFFSET_LIMIT_MV)
    axes.set_xlabel("Corner")
    axes.set_ylabel("Input offset after auto-zero (mV)")
    save(plot, [axes], path)


def plot_linearity(codes, dnl, inl, path):
    plot, axes = figure(2)
    top, bottom = axes[0, 0], axes[1, 0]
    top.plot(codes[:-1], dnl, linewidth=0.7, color="C0")
    bottom.plot(codes, inl, linewidth=0.7, color="C1")
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("Output code")
    bottom.set_xlim(0, TOP_CODE + 1)
    save(plot, [top, bottom], path)


def plot_spectrum(frequency_hz, dbfs, path):
    plot, axes = figure()
    axes = axes[0, 0]

    # Clip the empty bins of an exact record, which tools/fft.py writes at its floor
    shown = dbfs[dbfs > FLOOR_DBFS + 10]
    floor = 10 * math.floor((shown.min() if shown.size else -150) / 10) - 10
    axes.plot(frequency_hz / 1e3, numpy.maximum(dbfs, floor), linewidth=0.7, color="C0")
    axes.set_ylim(floor, 5)
    axes.set_xlim(0, frequency_hz[-1] / 1e3)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBFS)")
    save(plot, [axes], path)


def plot_overdrive(curves, path):
    plot, axes = figure()
    axes = axes[0, 0]
    for corner, (overdrive, delay) in curves.items():
        axes.plot(overdrive, delay, "o-", markersize=4, linewidth=1, label=corner)
    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Overdrive beyond the trip point (mV)")
    axes.set_ylabel("Decision time (ns)")
    axes.legend(frameon=False)
    save(plot, [axes], path)


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="Datasheet plots from run folders.")
    parser.add_argument("--signoff", help="sign-off run folder with spec/offset, for example build/signoff/eggzero")
    parser.add_argument("--overdrive", action="append", default=[],
                        help="output folder of signoff sim ... overdrive, holding spec/overdrive/CORNER (repeatable)")
    parser.add_argument("--codes", help="per-code DNL and INL file of the linearity bench (tools/dnl.py --output)")
    parser.add_argument("--spectrum", help="spectrum file of the dynamic bench (tools/fft.py --spectrum)")
    parser.add_argument("--sample-rate", type=float, default=SAMPLE_RATE_HZ, help="conversion rate in Hz (default 1e6)")
    parser.add_argument("--output", default="doc", help="folder for the PNG files (default doc)")
    options = parser.parse_args(argv[1:])
    output = Path(options.output)

    # Read every input before drawing, so a bad one leaves no plot half made
    try:
        if not output.is_dir():
            raise InputError(f"{output}: no such folder")
        if not (options.signoff or options.overdrive or options.codes or options.spectrum):
            raise InputError("no input given")
        offsets = read_offsets(options.signoff) if options.signoff else None
        curves = read_overdrive(options.overdrive) if options.overdrive else None
        linearity = read_codes(options.codes) if options.codes else None
        spectrum = read_spectrum(options.spectrum, options.sample_rate) if options.spectrum else None
    except (OSError, InputError) as error:
        sys.exit(f"plots.py: {error}")

    # Draw plots, name sources
    if offsets:
        plot_offsets(offsets, output / "offset_corners.png")
        print(f"plots: offset_corners.png from {Path(options.signoff).resolve() / 'spec' / 'offset'}")
        for corner, samples in offsets.items():
            values = numpy.array([value for _, value in samples])
            print(f"plots:   {corner}: {values.size} samples, mean {values.mean():+.3f} mV, "
                  f"sigma {values.std(ddof=1) if values.size > 1 else 0:.3f} mV, "
                  f"from {values.min():+.3f} to {values.max():+.3f} mV")
    if curves:
        plot_overdrive(curves, output / "decision_overdrive.png")
        print("plots: decision_overdrive.png from " + ", ".join(
            str((Path(folder) / "spec" / "overdrive").resolve()) for folder in options.overdrive))
        for corner, (overdrive, delay) in curves.items():
            print(f"plots:   {corner}: " + ", ".join(f"{x:g} mV {y:.3g} ns" for x, y in zip(overdrive, delay)))
    if linearity:
        codes, dnl, inl = linearity
        plot_linearity(codes, dnl, inl, output / "dnl_inl.png")
        print(f"plots: dnl_inl.png from {Path(options.codes).resolve()}, "
              f"largest |DNL| {numpy.abs(dnl).max():.3f} LSB, |INL| {numpy.abs(inl).max():.3f} LSB")
    if spectrum:
        frequency, dbfs, length = spectrum
        plot_spectrum(frequency, dbfs, output / "spectrum.png")
        print(f"plots: spectrum.png from {Path(options.spectrum).resolve()}, N = {length}, "
              f"{options.sample_rate / 1e6:g} MS/s")

    # Name the plots not made
    for name, given in (("offset_corners.png", offsets), ("decision_overdrive.png", curves),
                        ("dnl_inl.png", linearity), ("spectrum.png", spectrum)):
        if not given:
            print(f"plots: {name} not made, as its input was not given")


if __name__ == "__main__":
    main(sys.argv)
