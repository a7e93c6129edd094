import numpy
import pytest

import cdac_weights
from command_line import figures, run

TOOLS = cdac_weights.__file__
UNIT_F = 6.4e-15
REFERENCE_F = 100e-15
ORDER = [f"bp{bit}" for bit in cdac_weights.BITS] + ["refp"] + [f"bn{bit}" for bit in cdac_weights.BITS] + ["refn", "unit"]


def ideal_units():
    return {bit: float(2 ** int(bit)) if bit != "t" else 1.0 for bit in cdac_weights.BITS}


def write_run(folder, units_p, units_n, parasitic_p_f, parasitic_n_f, line_f=0.0, slot=10e-9):
    """Waveforms of the step deck for known capacitances, and its schedule file.

    Each side's top plate carries its units, parasitic_F to ground and line_f from each bit line.
    """
    time = numpy.arange(0, (len(ORDER) + 1) * slot + 1e-12, 0.1e-9)
    tops = {side: numpy.full_like(time, 0.55) for side in "pn"}
    lines = len(cdac_weights.BITS) * line_f
    node = {"p": sum(units_p.values()) * UNIT_F + parasitic_p_f + lines + REFERENCE_F,
            "n": sum(units_n.values()) * UNIT_F + parasitic_n_f + lines + REFERENCE_F}
    charge, unit_step = numpy.zeros_like(time), numpy.full_like(time, 0.05)
    schedule = [f"cref {REFERENCE_F}"]
    for index, net in enumerate(ORDER, start=1):
        edge = index * slot
        pulse = numpy.clip((time - edge) / 0.5e-9, 0, 1) - numpy.clip((time - edge - 5e-9) / 0.5e-9, 0, 1)
        schedule.append(f"{net} {edge - 0.5e-9} {edge + 4e-9}")
        if net == "unit":
            unit_step += pulse
            charge += pulse * UNIT_F
            continue
        side = net[-1] if net.startswith("ref") else net[1]
        units = units_p if side == "p" else units_n
        coupling = REFERENCE_F if net.startswith("ref") else units[net[2:]] * UNIT_F + line_f
        tops[side] += pulse * coupling / node[side]
    steps = folder / "steps.txt"
    numpy.savetxt(steps, numpy.column_stack([time, tops["p"], time, tops["n"], time, charge, time, unit_step]))
    plan = folder / "schedule.txt"
    plan.write_text("\n".join(schedule) + "\n")
    return steps, plan


def test_ideal_array_has_no_dnl_and_known_parasitic(tmp_path):
    steps, plan = write_run(tmp_path, ideal_units(), ideal_units(), 300e-15, 306e-15)
    result = run(TOOLS, steps, plan)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-4)
    assert found["cp_p_ff"] == pytest.approx(300, abs=0.05)
    assert found["cp_n_ff"] == pytest.approx(306, abs=0.05)
    assert found["cp_undriven_p_ff"] == pytest.approx(300, abs=0.05)
    assert found["cp_difference_pct"] == pytest.approx(6 / 303 * 100, abs=0.01)


def test_bit_line_coupling_counts_beyond_the_units(tmp_path):
    steps, plan = write_run(tmp_path, ideal_units(), ideal_units(), 200e-15, 200e-15, line_f=10e-15)
    found = figures(run(TOOLS, steps, plan).stdout)
    assert found["cp_p_ff"] == pytest.approx(310, abs=0.05)
    assert found["cp_undriven_p_ff"] == pytest.approx(200, abs=0.05)
    # 10 fF on every line is 1.56 units on bit 0 and T but 0.0030 of bit 9
    assert found["dnl_lsb"] > 1


def test_heavy_msb_gives_its_dnl_with_sign_and_side():
    heavy = ideal_units()
    heavy["9"] += 0.3
    weights = cdac_weights.side_figures(heavy, 1, 1, 1)[0]
    dnl = cdac_weights.transition_dnl(weights)
    # Normalised to the sum of 1024.3 units
    assert dnl["9"] == pytest.approx(0.3 * 1024 / 1024.3, abs=1e-3)
    assert dnl["8"] == pytest.approx(0, abs=1e-3)
    light = ideal_units()
    light["9"] -= 0.3
    weights = cdac_weights.side_figures(light, 1, 1, 1)[0]
    assert cdac_weights.transition_dnl(weights)["9"] < -0.29


def test_worst_side_is_taken_in_both_orders(tmp_path):
    heavy = ideal_units()
    heavy["7"] += 0.2
    for folder, units_p, units_n in ((tmp_path / "p", heavy, ideal_units()), (tmp_path / "n", ideal_units(), heavy)):
        folder.mkdir()
        found = figures(run(TOOLS, *write_run(folder, units_p, units_n, 300e-15, 300e-15)).stdout)
        assert found["dnl_lsb"] == pytest.approx(0.2, abs=2e-3)
        assert found["dnl_differential_lsb"] == pytest.approx(0.1, abs=2e-3)
    assert cdac_weights.largest([0.1, -0.3, 0.2]) == cdac_weights.largest([0.2, -0.3, 0.1]) == pytest.approx(0.3)


def test_parasitic_scale_is_absolute(tmp_path):
    steps, plan = write_run(tmp_path, ideal_units(), ideal_units(), 600e-15, 600e-15)
    found = figures(run(TOOLS, steps, plan).stdout)
    assert found["cp_p_ff"] == pytest.approx(600, abs=0.1)
    assert found["cp_difference_pct"] == pytest.approx(0, abs=0.01)


def test_wrong_direction_fails(tmp_path):
    steps, plan = write_run(tmp_path, ideal_units(), ideal_units(), 300e-15, 300e-15)
    data = numpy.loadtxt(steps)
    data[:, 1] = 1.1 - data[:, 1]
    numpy.savetxt(steps, data)
    assert run(TOOLS, steps, plan).returncode != 0


def test_bad_inputs_fail(tmp_path):
    steps, plan = write_run(tmp_path, ideal_units(), ideal_units(), 300e-15, 300e-15)
    assert run(TOOLS, tmp_path / "none.txt", plan).returncode != 0
    assert run(TOOLS, steps).returncode != 0
    lines = plan.read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in lines if not line.startswith("bn3")) + "\n")
    assert run(TOOLS, steps, short).returncode != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(plan.read_text().replace("bp5 ", "bp5 x"))
    assert run(TOOLS, steps, garbled).returncode != 0
    late = tmp_path / "late.txt"
    late.write_text(plan.read_text() + "bp9 1e-6 2e-6\n")
    assert run(TOOLS, steps, late).returncode != 0
    single = tmp_path / "single.txt"
    numpy.savetxt(single, numpy.loadtxt(steps)[:, :4])
    assert run(TOOLS, single, plan).returncode != 0
    dead = tmp_path / "dead.txt"
    data = numpy.loadtxt(steps)
    data[:, 5] = 0
    numpy.savetxt(dead, data)
    assert run(TOOLS, dead, plan).returncode != 0
