#!/usr/bin/env python3
"""Net capacitance of an extracted netlist"""

import argparse
import math
import re
import sys
from collections import defaultdict

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?$", re.IGNORECASE)

USAGE = """\
Prints, for each named net, its total capacitance to every other net (NET_total_fF) and its
coupling to the --to net (NET_to_TO_aF), from the capacitors of a flat SPICE netlist such as
build/extracted/comparator.spice. Net names match without regard to case.

Each --pair A B also prints A_B_total_mismatch_pct and A_B_to_TO_mismatch_pct, the difference of
the two nets' figures over the smaller one. With --check PCT the script exits 1 when a pair's
mismatch is above PCT.
"""


class NetlistError(Exception):
    pass


def progress(message):
    print(f"net_capacitance: {message}", file=sys.stderr, flush=True)


def value(text):
    """A SPICE number with an optional scale suffix and an optional F for farads."""
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    number = float(match[1])
    return number * SUFFIXES[match[2].lower()] if match[2] else number


def logical_lines(path):
    """Lines joined across '+' continuations and stripped of comments, with their first line number."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            joined[-1][1] += " " + line[1:]
            continue
        joined.append([number, line])
    return joined


def read_capacitors(path):
    """Capacitance between each pair of nets, in farads, keyed by the two lower-case names in order."""
    pairs = defaultdict(float)
    holders = set()
    subcircuit = None
    for number, line in logical_lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            subcircuit = fields[1] if len(fields) > 1 else ""
            continue
        if keyword == ".ends":
            subcircuit = None
            continue
        if not keyword.startswith("c"):
            continue
        if len(fields) < 4:
            raise NetlistError(f"{path}:{number}: capacitor without two nets and a value: {line}")
        text = fields[3].split("=", 1)[1] if fields[3].lower().startswith("c=") else fields[3]
        try:
            farads = value(text)
        except ValueError:
            raise NetlistError(f"{path}:{number}: capacitor value '{text}' is not a number") from None
        if farads < 0 or not math.isfinite(farads):
            raise NetlistError(f"{path}:{number}: capacitor value '{text}' is not a finite positive number")
        holders.add(subcircuit)
        first, second = fields[1].lower(), fields[2].lower()
        if first != second:
            pairs[tuple(sorted((first, second)))] += farads
    if len(holders) > 1:
        raise NetlistError(f"{path}: capacitors in more than one subcircuit; a flat netlist is needed")
    if not pairs:
        raise NetlistError(f"{path}: no capacitor between two nets")
    return pairs


def net_figures(pairs, net, to):
    """Total capacitance of net to every other net and its coupling to the net to, in farads."""
    net, to = net.lower(), to.lower()
    total = sum(farads for key, farads in pairs.items() if net in key)
    if total == 0:
        raise NetlistError(f"net {net} has no capacitor in the netlist")
    return total, pairs.get(tuple(sorted((net, to))), 0.0)


def mismatch_pct(first, second):
    """Difference of two figures over the smaller one, in percent."""
    if first == second:
        return 0.0
    smaller = min(first, second)
    return math.inf if smaller <= 0 else abs(first - second) / smaller * 100


def figure_name(text):
    return re.sub(r"\W", "_", text.lower())


def main(argv=None):
    parser = argparse.ArgumentParser(description=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*", help="nets to report")
    parser.add_argument("--to", default="VDD", help="net whose coupling is reported (default VDD)")
    parser.add_argument("--pair", nargs=2, action="append", default=[], metavar=("A", "B"), help="two nets to compare")
    parser.add_argument("--check", type=float, metavar="PCT", help="exit 1 when a pair differs by more than PCT percent")
    arguments = parser.parse_args(argv)
    nets = list(dict.fromkeys(arguments.nets + [net for pair in arguments.pair for net in pair]))
    if not nets:
        parser.error("name at least one net or pair")

    # Read the capacitors
    try:
        progress(f"reading {arguments.netlist}")
        pairs = read_capacitors(arguments.netlist)
        progress(f"{len(pairs)} net pairs with capacitance")
        figures = {net.lower(): net_figures(pairs, net, arguments.to) for net in nets}
    except NetlistError as error:
        print(f"net_capacitance: error: {error}", file=sys.stderr)
        return 2

    # Print each net, then each pair
    to = figure_name(arguments.to)
    for net in nets:
        total, coupling = figures[net.lower()]
        print(f"{figure_name(net)}_total_fF = {total * 1e15:.4f}")
        print(f"{figure_name(net)}_to_{to}_aF = {coupling * 1e18:.2f}")
    broken = []
    for first, second in arguments.pair:
        name = f"{figure_name(first)}_{figure_name(second)}"
        for index, kind in enumerate(("total", f"to_{to}")):
            pct = mismatch_pct(figures[first.lower()][index], figures[second.lower()][index])
            print(f"{name}_{kind}_mismatch_pct = {pct:.2f}")
            if arguments.check is not None and pct > arguments.check:
                broken.append(f"{first} and {second} differ by {pct:.2f}% in {kind.replace('_', ' ')}")

    # Name each pair beyond the limit
    for message in broken:
        print(f"net_capacitance: {message}, above {arguments.check:g}%", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
