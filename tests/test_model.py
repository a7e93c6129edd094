import math
import subprocess
import sys
from pathlib import Path

import pytest

import codes
import model

CASES = Path(__file__).resolve().parent / "cases" / "model"
IDEAL = CASES / "ideal.params"
NOISY = CASES / "noisy.params"
INPUTS = CASES / "inputs.txt"
LSB = 1.0 / 512
BOLTZMANN = 1.380649e-23
TRACK_NS = 1000 / 14


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    work = tmp_path_factory.mktemp("icarus")
    return model.compile_model(work, "icarus"), work


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    work = tmp_path_factory.mktemp("verilator")
    return model.compile_model(work, "verilator"), work


def variant(tmp_path, changes, drop=()):
    """The ideal parameter file with some lines replaced, added or left out."""
    lines = []
    for line in IDEAL.read_text().splitlines():
        key = line.split()[0] if line.split() else ""
        if key in drop or key in changes:
            continue
        lines.append(line)
    for key, value in changes.items():
        for row in value if isinstance(value, list) else [value]:
            lines.append(f"{key} {row}")
    path = tmp_path / "variant.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_inputs(tmp_path, differentials, common_mode=0.55):
    path = tmp_path / "inputs.txt"
    path.write_text("".join(f"{common_mode + vin / 2!r} {common_mode - vin / 2!r}\n" for vin in differentials))
    return path


def convert(compiled, params, inputs, tmp_path):
    run, work = compiled
    return model.convert(run, params, inputs, tmp_path / "codes.txt", work)


def centres(*codes_wanted):
    return [codes.code_centre_v(code) for code in codes_wanted]


def test_icarus_and_verilator_agree(icarus, verilator, tmp_path):
    differentials = [vinp - vinn for vinp, vinn in model.read_inputs(INPUTS)]
    ideal = [codes.ideal_code(vin) for vin in differentials]
    for params in (IDEAL, NOISY):
        first = convert(icarus, params, INPUTS, tmp_path)
        second = convert(verilator, params, INPUTS, tmp_path)
        print(f"{params.name}: {len(first)} codes, {sum(a != b for a, b in zip(first, second))} differ")
        assert first == second
        if params == IDEAL:
            assert first == ideal
        else:
            assert first != ideal
            assert max(abs(a - b) for a, b in zip(first, ideal)) <= 3


def test_ideal_codes_at_centres_and_overrange(icarus, tmp_path):
    wanted = [0, 1, 255, 256, 511, 512, 513, 767, 768, 1022, 1023]
    inputs = write_inputs(tmp_path, centres(*wanted) + [-1.5, 1.5])
    assert convert(icarus, IDEAL, inputs, tmp_path) == wanted + [0, 1023]


def test_offset_moves_the_trip_point_up(icarus, tmp_path):
    # One LSB of trip point at the comparator, with no top-plate capacitance to divide the input
    params = variant(tmp_path, {"offset_mv": LSB * 1e3, "top_p_ff": 0, "top_n_ff": 0})
    wanted = [3, 300, 511, 512, 700, 1000]
    results = convert(icarus, params, write_inputs(tmp_path, centres(*wanted)), tmp_path)
    assert results == [code - 1 for code in wanted]


def test_heavier_msb_moves_the_middle_transitions(icarus, tmp_path):
    # With 520 units on bit 9 the MSB trial sits at 8/1032 V, and the bit 9 = 1 trials at (8 + 2x)/1032 V
    params = variant(tmp_path, {"cap_p9_ff": 520 * 6.4, "cap_n9_ff": 520 * 6.4})
    results = convert(icarus, params, write_inputs(tmp_path, centres(513, 520)), tmp_path)
    assert results == [511, 516]


def expected_first_code(vinp, vinn, tau_p_ns, tau_n_ns):
    """First conversion after reset, with the plates tracking from the reset code for one cycle."""
    left_p = math.exp(-TRACK_NS / tau_p_ns)
    left_n = math.exp(-TRACK_NS / tau_n_ns)

    # Bit 9 starts at REFP on the positive side and REFN on the negative side, the rest the other way
    plate_p = (vinp + (1.05 - vinp) * left_p + vinp + (0.05 - vinp) * left_p) / 2
    plate_n = (vinn + (0.05 - vinn) * left_n + vinn + (1.05 - vinn) * left_n) / 2
    return codes.ideal_code(plate_p - plate_n)


def test_slow_tracking_leaves_the_reset_levels(icarus, tmp_path):
    inputs = tmp_path / "one.txt"
    inputs.write_text("0.8 0.3\n")
    params = variant(tmp_path, {"tau": ["0.05 20", "1.05 20"]})
    assert expected_first_code(0.8, 0.3, 20, 20) == 760
    assert convert(icarus, params, inputs, tmp_path) == [760]


def test_tracking_time_constant_is_interpolated(icarus, tmp_path):
    inputs = tmp_path / "one.txt"
    inputs.write_text("0.9 0.4\n")
    params = variant(tmp_path, {"tau": ["0.05 10", "1.05 30"]})
    wanted = expected_first_code(0.9, 0.4, 27, 17)
    assert wanted == 754
    assert expected_first_code(0.9, 0.4, 17, 27) != wanted
    assert convert(icarus, params, inputs, tmp_path) == [wanted]


def share_of_512(results):
    assert set(results) <= {511, 512}
    return results.count(512) / len(results)


def test_comparator_noise_at_the_msb_trial(icarus, tmp_path):
    # At 0 V only the MSB decision is in doubt. With the trip point one sigma up, 16% of codes read 512.
    sigma_ktc_v = math.sqrt(2 * BOLTZMANN * 300.15 / (1025 * 6.4e-15))
    sigma_v = math.sqrt(0.2e-3 ** 2 + sigma_ktc_v ** 2)
    params = variant(tmp_path, {"noise_mv": 0.2, "offset_mv": 0.2, "top_p_ff": 0, "top_n_ff": 0})
    share = share_of_512(convert(icarus, params, write_inputs(tmp_path, [0.0] * 1000), tmp_path))
    wanted = 0.5 * math.erfc(0.2e-3 / sigma_v / math.sqrt(2))
    print(f"share of 512: {share:.3f}, want {wanted:.3f}")
    assert abs(share - wanted) < 0.04


def test_sampled_ktc_noise(icarus, tmp_path):
    # 0.64 fF units leave 79 uV of kT/C noise a side at 27 C, 112 uV differential
    changes = {"noise_mv": 0, "top_p_ff": 0, "top_n_ff": 0}
    for side in "pn":
        for bit in range(10):
            changes[f"cap_{side}{bit}_ff"] = 0.64 * 2 ** bit
        changes[f"cap_{side}t_ff"] = 0.64
    sigma_v = math.sqrt(2 * BOLTZMANN * 300.15 / (1024 * 0.64e-15 + 0.64e-15))
    changes["offset_mv"] = sigma_v * 1e3
    params = variant(tmp_path, changes)
    share = share_of_512(convert(icarus, params, write_inputs(tmp_path, [0.0] * 1000), tmp_path))
    print(f"share of 512: {share:.3f}, want 0.159")
    assert abs(share - 0.1587) < 0.04


@pytest.mark.parametrize("changes, drop, message", [
    ({"bias_mv": 1}, (), "unknown key 'bias_mv'"),
    ({}, ("cap_n3_ff",), "missing key 'cap_n3_ff'"),
    ({"refp_v": "1.05V"}, (), "'1.05V' is not a number"),
    ({"tau": ["0.55 2.0"]}, (), "1 tau row(s)"),
    ({"tau": ["0.55 2.0", "0.05 2.0"]}, (), "tau rows must rise"),
    ({"noise_mv": "0.4 0.5"}, (), "noise_mv takes 1 value(s), found 2"),
    ({"seed": "1.5"}, (), "seed '1.5' is not a whole number"),
    ({"cap_p0_ff": "-6.4"}, (), "cap_p0_ff must be positive"),
])
def test_bad_parameter_file_stops_the_model(icarus, tmp_path, changes, drop, message):
    params = variant(tmp_path, changes, drop)
    with pytest.raises(model.ModelError):
        convert(icarus, params, write_inputs(tmp_path, [0.0]), tmp_path)
    assert message in (icarus[1] / "run.log").read_text()


def test_garbled_inputs_fail(tmp_path):
    for text in ("0.55 0.55\n0.6\n", "0.55 abc\n", "0.55 nan\n", "# nothing\n"):
        path = tmp_path / "garbled.txt"
        path.write_text(text)
        with pytest.raises(model.ModelError):
            model.read_inputs(path)


def test_command_line_fails_without_parameters(tmp_path):
    done = subprocess.run([sys.executable, str(Path(model.__file__)), "--params", str(tmp_path / "none.params"),
                           "--inputs", str(INPUTS), "--output", str(tmp_path / "codes.txt"),
                           "--work", str(tmp_path / "work")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no parameter file" in done.stderr
    assert not (tmp_path / "codes.txt").exists()


def test_missing_prebuilt_image_fails(tmp_path):
    for simulator in ("verilator", "icarus"):
        with pytest.raises(model.ModelError, match="run make build"):
            model.prebuilt(tmp_path, simulator)
    with pytest.raises(model.ModelError, match="unknown simulator"):
        model.prebuilt(tmp_path, "nosim")


def test_command_line_needs_inputs_unless_compiling(tmp_path):
    done = subprocess.run([sys.executable, str(Path(model.__file__)), "--work", str(tmp_path / "work")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "are needed unless --compile" in done.stderr
