import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_params  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_params"


def test_spice_numbers():
    assert model_params.spice_number("150f") == pytest.approx(150e-15)
    assert model_params.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert model_params.spice_number("1m") == pytest.approx(1e-3)
    assert model_params.spice_number("47u") == pytest.approx(47e-6)
    assert model_params.spice_number("3.3") == pytest.approx(3.3)
    with pytest.raises(ValueError):
        model_params.spice_number("f150")


def test_top_wire_loads_of_the_top_level():
    loads = model_params.top_wire_loads((ROOT / "cells" / "eggzero.spice").read_text())
    assert loads == {"p": pytest.approx(150e-15), "n": pytest.approx(150e-15)}
    with pytest.raises(ValueError):
        model_params.top_wire_loads("Cw_topp topp VSS 150f\n")


def test_capacitance_deck_on_known_capacitors(tmp_path, monkeypatch):
    # Unequal bits on each side, 100 and 120 fF of clamp, and 50 fF across the comparator
    # inputs, which the opposite-phase drive doubles on each side
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "ideal_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ideal_cells.spice"))
    found = model_params.capacitances(tmp_path)
    positive = [3000, 1500, 800, 400, 200, 100, 50, 25, 12, 6, 7]
    negative = [3100, 1600, 810, 410, 210, 110, 60, 30, 15, 8, 9]
    for bit, expected_p, expected_n in zip(model_params.BITS, positive, negative):
        assert found[f"cap_p{bit}_ff"] == pytest.approx(expected_p, rel=1e-6)
        assert found[f"cap_n{bit}_ff"] == pytest.approx(expected_n, rel=1e-6)
    # The deck adds the top level's route loads, 6.19 fF a side
    route = model_params.top_wire_loads((model_params.ROOT / "cells" / "eggzero.spice").read_text())
    assert route["p"] == route["n"] == pytest.approx(6.19e-15)
    assert found["top_p_ff"] == pytest.approx(6.19 + 100 + 100, rel=1e-6)
    assert found["top_n_ff"] == pytest.approx(6.19 + 120 + 100, rel=1e-6)


def test_capacitances_reject_a_missing_or_negative_reading():
    text = (CASES / "ideal_header.spice").read_text()
    with pytest.raises(ValueError):
        model_params.read_capacitances(text)
    lines = [f"c_{plate} = 10" for plate in model_params.PLATES] + ["c_topp = 500", "c_topn = 50"]
    with pytest.raises(ValueError):
        model_params.read_capacitances("\n".join(lines))
    lines[-1] = "c_topn = 500"
    assert model_params.read_capacitances("\n".join(lines))["top_n_ff"] == pytest.approx(390)


def test_poly_resistors_through_the_hierarchy():
    text = (CASES / "resistors.spice").read_text()
    found = model_params.poly_resistors(text, "comparator", "xcomp")
    assert sorted(found) == ["n.xcomp.x7.nr1", "n.xcomp.xpreamp.xr1.nr1"]
    with pytest.raises(ValueError):
        model_params.poly_resistors(text, "latch", "xcomp")


def test_noise_known_answer():
    found = model_params.read_noise((CASES / "noise.log").read_text())
    assert found["noise_mv"] == pytest.approx(1000 * 2.3945779990e-03 / 28.68268, rel=1e-6)
    assert found["quiet_noise_mv"] == pytest.approx(1000 * 2.1738444746e-03 / 28.68268, rel=1e-6)
    assert found["preamp_gain"] == pytest.approx(28.68268)


def test_noise_fails_when_resistors_are_silent_or_a_line_is_missing():
    with pytest.raises(ValueError, match="no noise"):
        model_params.read_noise((CASES / "noise_silent.log").read_text())
    with pytest.raises(ValueError):
        model_params.read_noise((CASES / "noise_missing.log").read_text())


def test_tracking_rows_from_the_sampler_log():
    rows = model_params.read_tracking((CASES / "sampler.log").read_text())
    levels = [level for level, _ in rows]
    assert levels == [0.05, 0.15, 0.3, 0.5, 0.55, 0.6, 0.8, 0.95, 1.05]
    found = dict(rows)
    # 0.05 V is the negative side of points 1 and 4, 0.95 V the positive side of point 1
    assert found[0.05] == pytest.approx((1.08931 + 1.0967) / 2)
    assert found[0.95] == pytest.approx(1.1009)
    assert found[0.3] == pytest.approx(1.0922)


def test_tracking_fails_on_a_missing_point_or_a_failed_measure():
    with pytest.raises(ValueError):
        model_params.read_tracking((CASES / "sampler_missing.log").read_text())
    with pytest.raises(ValueError):
        model_params.read_tracking((CASES / "sampler_failed.log").read_text())


def test_sampler_deck_stops_after_the_tracking_points(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = model_params.sampler_deck().splitlines()
    assert lines[1] == ".include header.spice"
    assert lines[lines.index(".control") + 1] == "set tracking_only"
    assert not any(line.startswith(".include ../cells/") for line in lines)


def test_parameter_file(tmp_path):
    parameters = {"corner": "slow_hot", "temperature_c": 125.0, "refp_v": 1.05, "refn_v": 0.05, "vcm_v": 0.55,
                  "top_p_ff": 300.0, "top_n_ff": 310.0, "offset_mv": -0.05, "noise_mv": 0.12,
                  "tau": [(0.05, 1.9), (1.05, 2.1)], "seed": 3}
    for side in "pn":
        for bit in model_params.BITS:
            parameters[f"cap_{side}{bit}_ff"] = 6.32 * 2 ** int(bit) if bit != "t" else 6.32
    path = tmp_path / "model.params"
    model_params.write_parameters(path, parameters, ["test"])
    lines = path.read_text().splitlines()
    assert lines[0] == "# test"
    assert "cap_p9_ff 3235.840000" in lines
    assert "offset_mv -0.05" in lines
    assert "tau 0.05 1.9" in lines
    assert lines[-1] == "seed 3"
    assert sum(1 for line in lines if line.startswith("cap_")) == 22


def test_dac_share_of_each_side():
    parameters = {"top_p_ff": 2000.0, "top_n_ff": 6000.0}
    for side in "pn":
        for bit in model_params.BITS:
            parameters[f"cap_{side}{bit}_ff"] = 6000.0 if bit == "9" else 0.0
    assert model_params.dac_share(parameters) == pytest.approx((0.75 + 0.5) / 2)


def ideal_parameters(offset_mv):
    parameters = {"corner": "tt", "temperature_c": -273.0, "refp_v": 1.05, "refn_v": 0.05, "vcm_v": 0.55,
                  "top_p_ff": 0.0, "top_n_ff": 0.0, "offset_mv": offset_mv, "noise_mv": 0.0,
                  "tau": [(0.05, 1.0), (1.05, 1.0)], "seed": 1}
    for side in "pn":
        for bit in model_params.BITS:
            parameters[f"cap_{side}{bit}_ff"] = 6.32 * 2 ** int(bit) if bit != "t" else 6.32
    return parameters


def test_the_model_reads_the_parameter_file(tmp_path):
    # An ideal converter near 0 K converts code centres exactly, and an offset of one LSB at the
    # comparator input moves every code down by one
    sys.path.insert(0, str(ROOT / "tools"))
    import codes
    import model

    wanted = [3, 256, 600, 1020]
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("".join(f"{0.55 + codes.code_centre_v(code) / 2!r} {0.55 - codes.code_centre_v(code) / 2!r}\n"
                              for code in wanted))
    for offset_mv, shift in ((0.0, 0), (1000 * codes.LSB_V, -1), (-1000 * codes.LSB_V, 1)):
        folder = tmp_path / f"offset_{shift}"
        folder.mkdir()
        model_params.write_parameters(folder / "model.params", ideal_parameters(offset_mv))
        found = model.run_model(folder / "model.params", inputs, folder / "codes.txt", folder)
        assert found == [code + shift for code in wanted]
