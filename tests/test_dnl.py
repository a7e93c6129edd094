import dataclasses
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import command_line  # noqa: E402
from command_line import figures  # noqa: E402

import dnl

TOOL = Path(__file__).resolve().parent.parent / "tools" / "dnl.py"
CASES = Path(__file__).resolve().parent / "cases" / "dnl"
HITS = 100


def ramp_hits(changes, hits=HITS, ends=500):
    """A ramp histogram of HITS a code, overrange at both ends, with some codes' hits changed by a share."""
    counts = numpy.full(1024, hits, dtype=numpy.int64)
    counts[0] = counts[1023] = ends
    for code, share in changes.items():
        counts[code] = round(hits * (1 + share))
    return counts


def expected_end_point_inl(changes):
    inl = numpy.full(1024, numpy.nan)
    inl[1:] = 0.0
    for code, share in changes.items():
        inl[code + 1:] += share
    return inl


def run(*arguments):
    return command_line.run(TOOL, *arguments)


def write_histogram(path, counts):
    path.write_text("# code hits\n" + "".join(f"{code} {count}\n" for code, count in enumerate(counts)))


# Known answers, kept apart so that the wrong results below can be put through them
def check_wide_and_narrow(result):
    expected_dnl = numpy.zeros(1024)
    expected_dnl[300], expected_dnl[700] = 0.5, -0.5
    expected_dnl[0] = expected_dnl[1023] = numpy.nan
    numpy.testing.assert_allclose(result.dnl_lsb, expected_dnl, atol=1e-12)
    numpy.testing.assert_allclose(result.inl_lsb, expected_end_point_inl({300: 0.5, 700: -0.5}), atol=1e-12)
    assert result.worst_dnl()[0] == 300 and result.worst_dnl()[1] == pytest.approx(0.5)
    assert result.worst_inl() == (301, pytest.approx(0.5))


def test_wide_and_narrow_code_exactly():
    result = dnl.linearity(ramp_hits({300: 0.5, 700: -0.5}))
    check_wide_and_narrow(result)
    assert result.fit == "end-point"
    assert result.resolution_lsb == pytest.approx(0.01)


@pytest.mark.parametrize("mistake", ["doubled", "sign swapped", "codes reversed", "shifted a code"])
def test_known_answers_catch_a_wrong_result(mistake):
    right = dnl.linearity(ramp_hits({300: 0.5, 700: -0.5}))
    wrong = {
        "doubled": dataclasses.replace(right, dnl_lsb=2 * right.dnl_lsb, inl_lsb=2 * right.inl_lsb),
        "sign swapped": dataclasses.replace(right, dnl_lsb=-right.dnl_lsb, inl_lsb=-right.inl_lsb),
        "codes reversed": dataclasses.replace(right, dnl_lsb=right.dnl_lsb[::-1], inl_lsb=right.inl_lsb[::-1]),
        "shifted a code": dataclasses.replace(right, inl_lsb=numpy.roll(right.inl_lsb, 1)),
    }[mistake]
    with pytest.raises(AssertionError):
        check_wide_and_narrow(wrong)


@pytest.mark.parametrize("mistake", ["hits reversed", "widths doubled", "widths negated"])
def test_known_answers_catch_wrong_widths(monkeypatch, mistake):
    right = dnl.code_widths
    wrong = {
        "hits reversed": lambda hits, sine: right(hits, sine)[::-1],
        "widths doubled": lambda hits, sine: 2 * right(hits, sine) - right(hits, sine).mean(),
        "widths negated": lambda hits, sine: 2 * right(hits, sine).mean() - right(hits, sine),
    }[mistake]
    monkeypatch.setattr(dnl, "code_widths", wrong)
    with pytest.raises(AssertionError):
        check_wide_and_narrow(dnl.linearity(ramp_hits({300: 0.5, 700: -0.5})))


@pytest.mark.parametrize("changes, dnl_worst, inl_worst", [
    ({200: 0.75, 600: -0.5, 800: -0.25}, (200, 0.75), (201, 0.75)),
    ({223: -0.25, 423: -0.5, 823: 0.75}, (823, 0.75), (424, -0.75)),
    ({200: -0.75, 600: 0.5, 800: 0.25}, (200, -0.75), (201, -0.75)),
    ({223: 0.25, 423: 0.5, 823: -0.75}, (823, -0.75), (424, 0.75)),
    ({200: 0.25, 400: -0.75, 600: 0.5}, (400, -0.75), (401, -0.5)),
    ({423: 0.5, 623: -0.75, 823: 0.25}, (623, -0.75), (424, 0.5)),
])
def test_worst_in_both_orders_and_signs(changes, dnl_worst, inl_worst):
    result = dnl.linearity(ramp_hits(changes))
    assert result.worst_dnl() == (dnl_worst[0], pytest.approx(dnl_worst[1], abs=1e-12))
    assert result.worst_inl() == (inl_worst[0], pytest.approx(inl_worst[1], abs=1e-12))
    numpy.testing.assert_allclose(result.inl_lsb, expected_end_point_inl(changes), atol=1e-12)


def test_missing_code_reads_minus_one():
    result = dnl.linearity(ramp_hits({500: -1.0, 501: 1.0}))
    assert result.dnl_lsb[500] == -1.0
    assert result.dnl_lsb[501] == pytest.approx(1.0)
    assert result.inl_lsb[501] == pytest.approx(-1.0)
    assert result.inl_lsb[502] == pytest.approx(0.0)


def test_best_fit_line_of_a_symmetric_step():
    # The INL step spans transitions 257..767, centred on 512 of 1..1023, so the fitted slope is zero
    result = dnl.linearity(ramp_hits({256: 0.5, 767: -0.5}), fit="best-fit")
    inside, outside = 0.5 * 512 / 1023, -0.5 * 511 / 1023
    assert result.inl_lsb[257] == pytest.approx(inside, abs=1e-9)
    assert result.inl_lsb[767] == pytest.approx(inside, abs=1e-9)
    assert result.inl_lsb[256] == pytest.approx(outside, abs=1e-9)
    assert result.inl_lsb[768] == pytest.approx(outside, abs=1e-9)
    code, worst = result.worst_inl()
    assert 257 <= code <= 767 and worst == pytest.approx(inside, abs=1e-9)
    assert result.fit == "best-fit"


def sine_hits(transitions_lsb, length=1 << 20, amplitude_lsb=520.0, offset_lsb=1.5):
    """Hits of a coherent overdriven sine through a quantizer with the given transitions into codes 1..1023."""
    angle = 2 * numpy.pi * ((1 << 19) - 1) * numpy.arange(length) / length + 0.3
    record = numpy.searchsorted(transitions_lsb, offset_lsb + amplitude_lsb * numpy.sin(angle), side="right")
    return dnl.count_codes(record)


def test_sine_histogram_with_the_arcsine_correction():
    transitions = numpy.arange(1, 1024, dtype=float) - 512
    ideal = dnl.linearity(sine_hits(transitions), sine=True)
    assert numpy.nanmax(numpy.abs(ideal.dnl_lsb)) < 0.01
    assert numpy.nanmax(numpy.abs(ideal.inl_lsb)) < 0.01
    assert numpy.nanmax(numpy.abs(dnl.linearity(sine_hits(transitions)).dnl_lsb)) > 0.5

    # Widen code 400 and narrow code 401 by half an LSB
    transitions[400] += 0.5
    result = dnl.linearity(sine_hits(transitions), sine=True)
    assert result.dnl_lsb[400] == pytest.approx(0.5, abs=0.01)
    assert result.dnl_lsb[401] == pytest.approx(-0.5, abs=0.01)
    assert result.inl_lsb[401] == pytest.approx(0.5, abs=0.01)
    assert result.worst_dnl()[0] in (400, 401)
    assert result.worst_inl()[0] == 401


def test_bad_histograms_fail():
    with pytest.raises(ValueError, match="end codes"):
        dnl.linearity(ramp_hits({}, ends=0))
    with pytest.raises(ValueError, match="end codes"):
        dnl.linearity(ramp_hits({1023: -1.0}), sine=True)
    with pytest.raises(ValueError, match="no hits"):
        dnl.linearity(ramp_hits({}, hits=0))
    with pytest.raises(ValueError):
        dnl.linearity(ramp_hits({})[:1000])
    with pytest.raises(ValueError):
        dnl.linearity(ramp_hits({}).astype(float))
    with pytest.raises(ValueError, match="fit"):
        dnl.linearity(ramp_hits({}), fit="least")
    negative = ramp_hits({})
    negative[5] = -1
    with pytest.raises(ValueError):
        dnl.linearity(negative)
    with pytest.raises(ValueError, match="outside"):
        dnl.count_codes([0, 512, 1024])
    with pytest.raises(ValueError):
        dnl.count_codes([0.5, 512])


def test_command_line_on_a_histogram(tmp_path):
    path = tmp_path / "ramp.txt"
    write_histogram(path, ramp_hits({300: 0.5, 700: -0.5}))
    output = tmp_path / "codes.txt"
    result = run(path, "--output", output)
    assert result.returncode == 0
    assert "end-point" in result.stdout
    assert figures(result.stdout) == {"dnl_lsb": 0.5, "inl_lsb": 0.5}
    table = numpy.loadtxt(output)
    assert table.shape == (1023, 3)
    assert table[299].tolist() == [300, 0.5, 0.0]
    assert table[300].tolist() == [301, 0.0, 0.5]
    assert table[700].tolist() == [701, 0.0, 0.0]
    assert numpy.isnan(table[1022, 1])


def test_command_line_on_a_code_record_with_best_fit(tmp_path):
    counts = ramp_hits({256: 0.5, 767: -0.5})
    path = tmp_path / "ramp_codes.txt"
    path.write_text("".join(f"{code}\n" for code, count in enumerate(counts) for _ in range(count)))
    result = run(path, "--codes", "--fit", "best-fit")
    assert result.returncode == 0
    assert "best-fit" in result.stdout
    assert figures(result.stdout) == {"dnl_lsb": 0.5, "inl_lsb": pytest.approx(0.5 * 512 / 1023, abs=1e-4)}


def test_command_line_holds_the_resolution(tmp_path):
    path = tmp_path / "ramp.txt"
    write_histogram(path, ramp_hits({}, hits=10))
    result = run(path)
    assert result.returncode != 0
    assert "coarser than 0.05" in result.stderr
    assert "dnl_lsb" not in result.stdout
    result = run(path, "--resolution", 0.2)
    assert result.returncode == 0
    assert "resolution 0.1000 LSB" in result.stdout


@pytest.mark.parametrize("case, arguments, message", [
    ("missing.txt", [], "No such file"),
    ("garbled.txt", [], "garbled line"),
    ("out_of_range.txt", [], "outside 0..1023"),
    ("record_out_of_range.txt", ["--codes"], "outside 0..1023"),
])
def test_command_line_fails_on_bad_files(case, arguments, message):
    result = run(CASES / case, *arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert "dnl_lsb" not in result.stdout


def test_command_line_fails_on_an_incomplete_histogram(tmp_path):
    path = tmp_path / "ramp.txt"
    write_histogram(path, ramp_hits({}))
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-1]))
    result = run(path)
    assert result.returncode != 0
    assert "not listed, the first 1023" in result.stderr
    path.write_text("".join(lines) + "17 100\n")
    result = run(path)
    assert result.returncode != 0
    assert "listed twice" in result.stderr
