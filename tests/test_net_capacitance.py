from pathlib import Path

import pytest

import net_capacitance
from command_line import figures, run

TOOL = Path(__file__).resolve().parent.parent / "tools" / "net_capacitance.py"
CASES = Path(__file__).resolve().parent / "cases" / "net_capacitance"
PAIR = CASES / "pair.spice"


def test_known_totals_and_supply_coupling():
    result = run(TOOL, PAIR, "A", "B")
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["a_total_fF"] == pytest.approx(13.5, abs=1e-3)
    assert found["a_to_vdd_aF"] == pytest.approx(500.0, abs=0.01)
    assert found["b_total_fF"] == pytest.approx(13.25, abs=1e-3)
    assert found["b_to_vdd_aF"] == pytest.approx(250.0, abs=0.01)


def test_other_coupling_net():
    found = figures(run(TOOL, PAIR, "A", "--to", "x1_n").stdout)
    assert found["a_to_x1_n_aF"] == pytest.approx(2000.0, abs=0.01)


def test_pair_mismatch_in_both_orders():
    forward = figures(run(TOOL, PAIR, "--pair", "A", "B").stdout)
    backward = figures(run(TOOL, PAIR, "--pair", "B", "A").stdout)
    assert forward["a_b_total_mismatch_pct"] == pytest.approx(100 * 0.25 / 13.25, abs=0.01)
    assert backward["b_a_total_mismatch_pct"] == pytest.approx(forward["a_b_total_mismatch_pct"], abs=1e-9)
    assert forward["a_b_to_vdd_mismatch_pct"] == pytest.approx(100.0, abs=0.01)
    assert backward["b_a_to_vdd_mismatch_pct"] == pytest.approx(100.0, abs=0.01)


def test_mismatch_takes_the_smaller_figure():
    assert net_capacitance.mismatch_pct(100.0, 102.0) == pytest.approx(2.0)
    assert net_capacitance.mismatch_pct(102.0, 100.0) == pytest.approx(2.0)
    assert net_capacitance.mismatch_pct(0.0, 0.0) == 0.0
    assert net_capacitance.mismatch_pct(0.0, 1.0) == float("inf")


def test_check_exit_status():
    assert run(TOOL, PAIR, "--pair", "A", "B", "--check", "2").returncode == 1
    assert run(TOOL, PAIR, "--pair", "A", "B", "--check", "100").returncode == 0
    assert run(TOOL, PAIR, "--pair", "B", "A", "--check", "99").returncode == 1


@pytest.mark.parametrize("text, farads", [("1.5f", 1.5e-15), ("250a", 2.5e-16), ("3p", 3e-12), ("2e-15", 2e-15),
                                          ("1fF", 1e-15), ("2MEG", 2e6), ("4.7n", 4.7e-9), (".5u", 5e-7)])
def test_spice_values(text, farads):
    assert net_capacitance.value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["ten", "1.5x", "f", "1..5f", ""])
def test_values_that_are_no_numbers(text):
    with pytest.raises(ValueError):
        net_capacitance.value(text)


def test_missing_file_fails_clearly(tmp_path):
    result = run(TOOL, tmp_path / "nothing.spice", "A")
    assert result.returncode == 2
    assert "cannot read" in result.stderr and "nothing.spice" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("case, words", [("missing_value.spice", "without two nets and a value"),
                                         ("bad_value.spice", "'ten' is not a number")])
def test_garbled_line_fails_with_its_line(case, words):
    result = run(TOOL, CASES / case, "A")
    assert result.returncode == 2
    assert f"{case}:4:" in result.stderr and words in result.stderr
    assert result.stdout == ""


def test_unknown_net_fails():
    result = run(TOOL, PAIR, "A", "C")
    assert result.returncode == 2
    assert "net c has no capacitor" in result.stderr


def test_capacitors_in_two_subcircuits_fail(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text("* two levels\n.subckt one A VSS\nC1 A VSS 1f\n.ends one\n.subckt two A VSS\nC1 A VSS 1f\n.ends two\n")
    result = run(TOOL, path, "A")
    assert result.returncode == 2
    assert "more than one subcircuit" in result.stderr
