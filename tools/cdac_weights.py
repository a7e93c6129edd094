#!/usr/bin/env python3
"""DAC bit weights, systematic DNL and top-plate parasitic from bit-line steps."""

import sys

import numpy

import wrdata

BITS = ["9", "8", "7", "6", "5", "4", "3", "2", "1", "0", "t"]
SIDES = "pn"
UNITS = 1024


def read_schedule(path):
    """The reference capacitance and, for each stepped net, the times before and after its step."""
    reference_f, steps = None, {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                if fields[0] == "cref" and len(fields) == 2:
                    reference_f = float(fields[1])
                    continue
                if len(fields) != 3:
                    raise ValueError
                steps[fields[0]] = (float(fields[1]), float(fields[2]))
            except ValueError:
                raise ValueError(f"{path}: garbled line {line.strip()!r}") from None
    missing = [f"b{side}{bit}" for side in SIDES for bit in BITS if f"b{side}{bit}" not in steps]
    missing += [net for net in ("refp", "refn", "unit") if net not in steps]
    if missing or reference_f is None or not reference_f > 0:
        raise ValueError(f"{path}: no step for {' '.join(missing) or 'the reference capacitance'}")
    return reference_f, steps


def step_volts(time_s, volts, before_s, after_s):
    if not time_s[0] <= before_s < after_s <= time_s[-1]:
        raise ValueError(f"step {before_s}..{after_s} lies outside the run {time_s[0]}..{time_s[-1]}")
    return float(numpy.interp(after_s, time_s, volts) - numpy.interp(before_s, time_s, volts))


def side_figures(bit_steps, reference_step, reference_f, unit_f):
    """Weights in LSB normalised to their sum, and in farads the top plate's capacitance to
    everything but its own units, the part of it that no bit line drives, and the bit lines' sum."""
    steps = numpy.array([bit_steps[bit] for bit in BITS], dtype=float)
    if numpy.any(steps <= 0) or not reference_step > 0:
        raise ValueError(f"a step moved its top plate the wrong way: bits {list(steps)}, reference {reference_step}")
    node_f = reference_f / reference_step
    bits_f = steps.sum() * node_f
    parasitic_f = node_f - reference_f - UNITS * unit_f
    undriven_f = node_f - reference_f - bits_f
    weights = dict(zip(BITS, UNITS * steps / steps.sum()))
    return weights, parasitic_f, undriven_f, bits_f


def transition_dnl(weights):
    """DNL in LSB at the major transition of each bit: its weight less all the lower ones, less one."""
    dnl = {}
    for position, bit in enumerate(BITS[:-1]):
        lower = sum(weights[other] for other in BITS[position + 1:-1])
        dnl[bit] = weights[bit] - lower - 1.0
    return dnl


def largest(values):
    """The largest magnitude among the values."""
    return max(abs(value) for value in values)


def unit_capacitance(time_s, charge, volts, before_s, after_s):
    step = step_volts(time_s, volts, before_s, after_s)
    unit_f = step_volts(time_s, charge, before_s, after_s) / step if step > 0 else 0.0
    if not unit_f > 0:
        raise ValueError(f"the lone unit took {unit_f:.4g} F from a step of {step:.4g} V")
    return unit_f


def figures(time_s, vectors, reference_f, steps):
    tops = dict(zip(SIDES, vectors[:2]))
    unit_f = unit_capacitance(time_s, vectors[2], vectors[3], *steps["unit"])
    weights, parasitic, undriven, total = {}, {}, {}, {}
    delta = {side: {bit: step_volts(time_s, tops[side], *steps[f"b{side}{bit}"]) for bit in BITS} for side in SIDES}
    for side in SIDES:
        reference = step_volts(time_s, tops[side], *steps[f"ref{side}"])
        weights[side], parasitic[side], undriven[side], total[side] = side_figures(delta[side], reference, reference_f, unit_f)

    # Differential weights: each trial moves both top plates, each by its own share
    spans = {side: sum(delta[side].values()) for side in SIDES}
    weights["d"] = {bit: UNITS * (delta["p"][bit] + delta["n"][bit]) / (spans["p"] + spans["n"]) for bit in BITS}
    dnl = {name: transition_dnl(weights[name]) for name in ("p", "n", "d")}
    return weights, dnl, parasitic, undriven, total, unit_f


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: cdac_weights.py WRDATA SCHEDULE  (wrdata vectors: v(topp), v(topn), the lone "
                 "unit's charge and its step; SCHEDULE: 'cref FARADS' and 'NET BEFORE_S AFTER_S' a line)")
    time_s, vectors = wrdata.read(argv[1], vectors=4)
    reference_f, steps = read_schedule(argv[2])
    weights, dnl, parasitic, undriven, total, unit_f = figures(time_s, vectors, reference_f, steps)

    for name, label in (("p", "P side"), ("n", "N side"), ("d", "differential")):
        print(f"cdac_weights: {label} weights " + " ".join(f"{bit}:{weights[name][bit]:.4f}" for bit in BITS))
        print(f"cdac_weights: {label} transition DNL " + " ".join(f"{bit}:{dnl[name][bit]:+.4f}" for bit in BITS[:-1]))
    print(f"cdac_weights: one unit {unit_f * 1e15:.4f} fF")
    for side in SIDES:
        print(f"cdac_weights: top plate {side.upper()}: bit lines {total[side] * 1e15:.1f} fF, "
              f"beyond its own units {parasitic[side] * 1e15:.1f} fF, of which {undriven[side] * 1e15:.1f} fF to no bit line")

    print(f"dnl_lsb = {largest(value for name in dnl for value in dnl[name].values()):.4g}")
    print(f"dnl_differential_lsb = {largest(dnl['d'].values()):.4g}")
    print(f"cp_p_ff = {parasitic['p'] * 1e15:.4g}")
    print(f"cp_n_ff = {parasitic['n'] * 1e15:.4g}")
    print(f"cp_undriven_p_ff = {undriven['p'] * 1e15:.4g}")
    print(f"cp_undriven_n_ff = {undriven['n'] * 1e15:.4g}")
    average = (parasitic["p"] + parasitic["n"]) / 2
    if not average > 0:
        sys.exit(f"cdac_weights: top-plate parasitic {average * 1e15:.3g} fF, so no difference between the sides")
    print(f"cp_difference_pct = {abs(parasitic['p'] - parasitic['n']) / average * 100:.4g}")


if __name__ == "__main__":
    main(sys.argv)
