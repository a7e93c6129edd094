import dataclasses
import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import command_line  # noqa: E402
from command_line import figures  # noqa: E402

import codes
import fft

TOOL = Path(__file__).resolve().parent.parent / "tools" / "fft.py"
CASES = Path(__file__).resolve().parent / "cases" / "fft"


def sine(length, cycles, amplitude, phase=0.3, centre=511.5):
    angle = 2 * numpy.pi * cycles * numpy.arange(length) / length + phase
    return centre + amplitude * numpy.sin(angle)


def ideal_record(length, cycles, amplitude_v, phase=0.3):
    volts = amplitude_v * numpy.sin(2 * numpy.pi * cycles * numpy.arange(length) / length + phase)
    return [codes.ideal_code(float(vin)) for vin in volts]


def run(*arguments):
    return command_line.run(TOOL, *arguments)


# Known answers, kept apart so that the wrong results below can be put through them
def check_harmonic_case(result):
    assert result.sndr_db == pytest.approx(10 * math.log10(1 / (1e-5 + 1e-6)), abs=1e-6)
    assert result.sfdr_db == pytest.approx(50.0, abs=1e-6)
    assert result.signal_dbfs == pytest.approx(20 * math.log10(400 / 512), abs=1e-6)
    assert result.spur_bin == 422
    assert result.spur_harmonic == 2
    assert result.spectrum_dbfs[422] == pytest.approx(20 * math.log10(400 / 512) - 50, abs=1e-6)
    assert result.spectrum_dbfs[121] == pytest.approx(20 * math.log10(400 / 512) - 60, abs=1e-6)


def harmonic_case():
    # M = 301 of 1024: harmonic 2 folds to bin 422, harmonic 3 to bin 121
    angle = 2 * numpy.pi * 301 * numpy.arange(1024) / 1024 + 0.3
    record = 511.5 + 400 * numpy.sin(angle) + 400 * 10 ** (-50 / 20) * numpy.sin(2 * angle)
    record += 400 * 10 ** (-60 / 20) * numpy.cos(3 * angle)
    return fft.analyse(record, 301)


def test_ideal_quantizer_gives_61_96_db():
    # Average over amplitudes spread across the top LSB: the exact SNDR of an ideal quantizer swings
    # about 0.08 dB either way with amplitude, and reads 61.90 dB at exactly full scale.
    results = []
    for step in range(16):
        amplitude = 1.0 - (step + 0.5) / 16 * codes.LSB_V
        results.append(fft.analyse(ideal_record(4096, 2047, amplitude), 2047))
        print(f"ideal quantizer, amplitude {amplitude:.6f} V: {results[-1].sndr_db:.3f} dB")
    sndr = [result.sndr_db for result in results]
    assert numpy.mean(sndr) == pytest.approx(61.96, abs=0.05)
    assert min(sndr) > 61.96 - 0.1 and max(sndr) < 61.96 + 0.1
    assert numpy.mean([result.enob_bits for result in results]) == pytest.approx(10.0, abs=0.01)
    assert all(result.signal_dbfs == pytest.approx(0.0, abs=0.02) for result in results)


def test_known_harmonics_give_sndr_and_sfdr():
    check_harmonic_case(harmonic_case())


@pytest.mark.parametrize("mistake", ["figure doubled", "amplitude doubled", "sign swapped", "bins reversed"])
def test_known_answers_catch_a_wrong_analysis(mistake):
    right = harmonic_case()
    spectrum = right.spectrum_dbfs
    wrong = {
        "figure doubled": dataclasses.replace(right, sndr_db=2 * right.sndr_db, sfdr_db=2 * right.sfdr_db),
        "amplitude doubled": dataclasses.replace(right, signal_dbfs=right.signal_dbfs + 6.02,
                                                 spectrum_dbfs=spectrum + 6.02),
        "sign swapped": dataclasses.replace(right, sndr_db=-right.sndr_db, sfdr_db=-right.sfdr_db),
        "bins reversed": dataclasses.replace(right, spectrum_dbfs=spectrum[::-1], spur_bin=512 - right.spur_bin),
    }[mistake]
    with pytest.raises(AssertionError):
        check_harmonic_case(wrong)


@pytest.mark.parametrize("mistake", ["amplitude for power", "bins reversed", "DC and signal swapped"])
def test_known_answers_catch_a_wrong_spectrum(monkeypatch, mistake):
    right = fft.power_spectrum
    wrong = {
        "amplitude for power": lambda record: numpy.sqrt(right(record)),
        "bins reversed": lambda record: right(record)[::-1],
        "DC and signal swapped": lambda record: right(record)[[301, *range(1, 301), 0, *range(302, 513)]],
    }[mistake]
    monkeypatch.setattr(fft, "power_spectrum", wrong)
    with pytest.raises((AssertionError, ValueError)):
        check_harmonic_case(harmonic_case())


def test_spurs_as_noise_and_the_larger_in_both_orders():
    signal = sine(2048, 1001, 500)
    angle = 2 * numpy.pi * numpy.arange(2048) / 2048
    for low, high, larger in ((0.5, 0.2, 40), (0.2, 0.5, 700)):
        record = signal + low * numpy.sin(40 * angle) + high * numpy.sin(700 * angle) + 0.1 * numpy.sin(333 * angle)
        result = fft.analyse(record, 1001)
        assert result.sndr_db == pytest.approx(10 * math.log10(500 ** 2 / (0.5 ** 2 + 0.2 ** 2 + 0.1 ** 2)), abs=1e-6)
        assert result.sfdr_db == pytest.approx(20 * math.log10(500 / 0.5), abs=1e-6)
        assert result.spur_bin == larger


def test_seeded_noise_level():
    generator = numpy.random.default_rng(20261223)
    record = sine(8192, 4093, 500) + generator.normal(0, 0.5, 8192)
    result = fft.analyse(record, 4093)
    expected = 10 * math.log10(500 ** 2 / 2 / 0.5 ** 2)
    assert result.sndr_db == pytest.approx(expected, abs=0.15)
    assert result.enob_bits == pytest.approx((expected - 1.76) / 6.02, abs=0.03)
    assert result.sfdr_db > result.sndr_db + 20


def test_dc_and_nyquist_bins():
    angle = 2 * numpy.pi * 5 * numpy.arange(64) / 64
    nyquist = numpy.array([1.0, -1.0] * 32)
    result = fft.analyse(511.5 + 100 * numpy.sin(angle) + nyquist, 5)
    assert result.spur_bin == 32
    assert result.sfdr_db == pytest.approx(20 * math.log10(100 / math.sqrt(2)), abs=1e-9)
    shifted = fft.analyse(200.5 + 100 * numpy.sin(angle) + nyquist, 5)
    assert shifted.sndr_db == pytest.approx(result.sndr_db, abs=1e-9)


def test_harmonic_folding():
    assert fft.folded_bin(301, 1024, 1) == 301
    assert fft.folded_bin(301, 1024, 2) == 422
    assert fft.folded_bin(301, 1024, 3) == 121
    assert fft.folded_bin(2047, 4096, 2) == 2
    for order in range(2, 40):
        assert fft.harmonic_order(301, 1024, fft.folded_bin(301, 1024, order)) == order


def test_bad_plans_and_records_fail():
    record = sine(1024, 301, 400)
    for cycles, length in ((300, 1024), (512, 1024), (0, 1024), (3, 1000), (1, 4)):
        with pytest.raises(ValueError):
            fft.check_plan(cycles, length)
    with pytest.raises(ValueError, match="constant"):
        fft.analyse(numpy.full(1024, 700), 301)
    with pytest.raises(ValueError, match="outside"):
        fft.analyse(record + 200, 301)
    with pytest.raises(ValueError, match="no signal"):
        fft.analyse(sine(1024, 5, 400), 301)
    bad = record.copy()
    bad[7] = numpy.nan
    with pytest.raises(ValueError):
        fft.analyse(bad, 301)


def test_reads_comments_and_blank_lines():
    assert fft.read_record(CASES / "comments.txt") == [512, 1023, 0, 7]


def test_command_line_on_an_ideal_record(tmp_path):
    record = tmp_path / "codes.txt"
    record.write_text("# ideal quantizer, full scale\n" + "\n".join(map(str, ideal_record(4096, 2047, 0.999))) + "\n")
    spectrum = tmp_path / "spectrum.txt"
    result = run(record, "--cycles", 2047, "--length", 4096, "--spectrum", spectrum)
    assert result.returncode == 0
    printed = figures(result.stdout)
    expected = fft.analyse(ideal_record(4096, 2047, 0.999), 2047)
    assert list(printed) == ["sndr_db", "sfdr_db", "enob_bits"]
    assert printed["sndr_db"] == pytest.approx(expected.sndr_db, abs=1e-3)
    assert printed["sfdr_db"] == pytest.approx(expected.sfdr_db, abs=1e-3)
    assert printed["enob_bits"] == pytest.approx(expected.enob_bits, abs=1e-3)
    table = numpy.loadtxt(spectrum)
    assert table.shape == (2048, 2)
    assert numpy.array_equal(table[:, 0], numpy.arange(1, 2049))
    assert int(table[numpy.argmax(table[:, 1]), 0]) == 2047
    assert table[2046, 1] == pytest.approx(expected.signal_dbfs, abs=1e-4)


@pytest.mark.parametrize("case, arguments, message", [
    ("missing", ["--cycles", 3, "--length", 8], "No such file"),
    ("garbled", ["--cycles", 3, "--length", 8], "garbled code"),
    ("out_of_range", ["--cycles", 3, "--length", 8], "outside 0..1023"),
])
def test_command_line_fails_on_bad_files(case, arguments, message):
    result = run(CASES / f"{case}.txt", *arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert "sndr_db" not in result.stdout


@pytest.mark.parametrize("cycles, length, codes_in_file, message", [
    (301, 2048, 1024, "N is 2048"),
    (300, 1024, 1024, "not coprime"),
    (301, 1000, 1000, "power of two"),
    (301, 1024, 0, "no codes"),
])
def test_command_line_fails_on_a_bad_plan(tmp_path, cycles, length, codes_in_file, message):
    record = tmp_path / "codes.txt"
    record.write_text("".join(f"{int(value)}\n" for value in sine(1024, 301, 400)[:codes_in_file]))
    result = run(record, "--cycles", cycles, "--length", length)
    assert result.returncode != 0
    assert message in result.stderr


def test_command_line_fails_on_a_constant_record(tmp_path):
    record = tmp_path / "codes.txt"
    record.write_text("512\n" * 64)
    result = run(record, "--cycles", 5, "--length", 64)
    assert result.returncode != 0
    assert "constant" in result.stderr
