import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import command_line  # noqa: E402
from command_line import figures  # noqa: E402

import codes
import sampler_distortion

TOOL = Path(__file__).resolve().parent.parent / "tools" / "sampler_distortion.py"
CASES = Path(__file__).resolve().parent / "cases" / "sampler_distortion"


def top_plates(amplitude_v=0.85, third=0.0, cycles=15, length=32, phase=0.3):
    """Top-plate differences of a sampled sine, inverted like the array, with an optional third harmonic."""
    angle = 2 * numpy.pi * cycles * numpy.arange(length) / length + phase
    return -(amplitude_v * numpy.sin(angle) + third * numpy.sin(3 * angle))


def write(path, samples):
    path.write_text("# top-plate difference in V\n" + "".join(f"sample = {value:.12e}\n" for value in samples))
    return path


def test_codes_are_inverted_about_mid_scale():
    placed = sampler_distortion.to_codes([0.0, codes.LSB_V, -2 * codes.LSB_V])
    assert placed == pytest.approx([511.5, 510.5, 513.5])


def test_known_third_harmonic_sets_sfdr(tmp_path):
    result = command_line.run(TOOL, write(tmp_path / "samples.txt", top_plates(0.85, 0.85e-4)))
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["sampler_sfdr_db"] == pytest.approx(80.0, abs=0.01)
    assert found["sampler_sndr_db"] == pytest.approx(80.0, abs=0.01)
    assert "harmonic 3" in result.stdout


def test_clean_sine_reads_far_above_the_row(tmp_path):
    result = command_line.run(TOOL, write(tmp_path / "samples.txt", top_plates()))
    assert result.returncode == 0
    assert figures(result.stdout)["sampler_sfdr_db"] > 200


def test_reads_comments_and_blank_lines():
    assert sampler_distortion.read_samples(CASES / "comments.txt") == [0.25, -0.5]


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "line 3: garbled sample '-0.4x'"),
    ("failed_read.txt", "line 3: sample 1.000000000000e+06 V is outside"),
    ("other_name.txt", "line 2: 'top_min_v' is not a sample"),
])
def test_command_line_fails_on_bad_files(case, message):
    result = command_line.run(TOOL, CASES / case, "--length", "3")
    assert result.returncode != 0
    assert message in result.stderr
    assert "sampler_sfdr_db" not in result.stdout


def test_command_line_fails_on_a_short_record(tmp_path):
    result = command_line.run(TOOL, write(tmp_path / "samples.txt", top_plates()[:31]))
    assert result.returncode != 0
    assert "31 samples, but N is 32" in result.stderr


def test_command_line_fails_on_a_missing_file(tmp_path):
    result = command_line.run(TOOL, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "sampler_sfdr_db" not in result.stdout


def test_constant_record_fails(tmp_path):
    result = command_line.run(TOOL, write(tmp_path / "samples.txt", [0.1] * 32))
    assert result.returncode != 0
    assert "constant" in result.stderr
