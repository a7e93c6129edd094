from pathlib import Path

import pytest

import common_mode

CASES = Path(__file__).resolve().parent / "cases" / "common_mode"
VDD = 1.2


def trials():
    return common_mode.read_table(CASES / "trials.txt", common_mode.TABLE_COLUMNS)


def test_samples_at_falling_edges_while_enabled():
    # Falling edges at 5.5, 15.5 and 25.5 ns; the enable is low at the first.
    samples = common_mode.firing_common_modes(trials(), VDD)
    assert samples == pytest.approx([0.593, 0.653], abs=1e-9)


def test_falling_crossings_interpolate_the_edge():
    table = trials()
    assert common_mode.falling_crossings(table["time"], table["clk"], VDD / 2) == pytest.approx(
        [5.5e-9, 15.5e-9, 25.5e-9], abs=1e-15)


def test_lowest_and_highest_in_both_orders():
    table = trials()
    forward = common_mode.firing_common_modes(table, VDD)
    swapped = dict(table, topp=table["topn"], topn=table["topp"])
    assert common_mode.firing_common_modes(swapped, VDD) == pytest.approx(forward)
    falling = dict(table, topp=[1.2 - value for value in table["topp"]], topn=[1.2 - value for value in table["topn"]])
    reversed_samples = common_mode.firing_common_modes(falling, VDD)
    assert reversed_samples == pytest.approx([0.607, 0.547], abs=1e-9)
    assert min(reversed_samples) == pytest.approx(0.547) and max(reversed_samples) == pytest.approx(0.607)


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        common_mode.read_table(CASES / "trials_garbled.txt", common_mode.TABLE_COLUMNS)
    with pytest.raises(ValueError, match="no column"):
        common_mode.read_table(CASES / "trials.txt", common_mode.TABLE_COLUMNS + ["vcm"])
    with pytest.raises(OSError):
        common_mode.read_table(tmp_path / "absent.txt", common_mode.TABLE_COLUMNS)


def test_plate_excursion_known_answer():
    plates = common_mode.read_plates((CASES / "plates.log").read_text())
    assert len(plates) == 22
    assert common_mode.plate_excursion(plates, VDD) == pytest.approx(0.07)


def test_plate_excursion_in_both_orders_and_signs():
    above_first = {"bp9": (1.27, 0.05), "bn3": (1.05, -0.09)}
    below_first = {"bn3": (1.05, -0.09), "bp9": (1.27, 0.05)}
    assert common_mode.plate_excursion(above_first, VDD) == pytest.approx(0.09)
    assert common_mode.plate_excursion(below_first, VDD) == pytest.approx(0.09)
    assert common_mode.plate_excursion({"bp0": (1.32, 0.2)}, VDD) == pytest.approx(0.12)
    assert common_mode.plate_excursion({"bp0": (1.05, 0.05)}, VDD) == pytest.approx(-0.05)


def test_missing_or_garbled_plates_fail():
    with pytest.raises(ValueError, match="bnt"):
        common_mode.read_plates((CASES / "plates_missing.log").read_text())
    with pytest.raises(ValueError, match="garbled"):
        common_mode.read_plates((CASES / "plates_garbled.log").read_text())
    text = (CASES / "plates.log").read_text()
    with pytest.raises(ValueError, match="twice"):
        common_mode.read_plates(text + "plate bp0 1.0 0.1\n")
    with pytest.raises(ValueError):
        common_mode.plate_excursion({}, VDD)
