import sys
from pathlib import Path

import numpy
import pytest
from PIL import Image

import dnl
import fft
import plots

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import overdrive  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "plots"
LIMIT_BYTES = 60_000


def make_signoff(folder, value=lambda corner, sample: 0.1 * sample):
    """A sign-off folder with three offset runs at each corner, vos_mv from value(corner, sample)."""
    for corner in plots.CORNERS:
        for sample in (1, 2, 10):
            run = folder / "spec" / "offset" / f"{corner}_sample_{sample}"
            run.mkdir(parents=True)
            (run / "command.log").write_text(f"offset: corner {corner}, seed {sample}\n"
                                             f"vos_mv = {value(corner, sample):.6g}\nvos_raw_mv = 9.9\n")
    return folder


def make_overdrive(folder, corner, rows):
    run = folder / "spec" / "overdrive" / corner
    run.mkdir(parents=True)
    overdrive.write_table(run / "overdrive.txt", rows, corner)
    return folder


def ramp_codes(path, wide_code):
    """A per-code file of tools/dnl.py for a ramp whose code wide_code is twice as wide as the rest."""
    hits = numpy.full(1024, 100, dtype=numpy.int64)
    hits[0] = hits[1023] = 500
    hits[wide_code] = 200
    dnl.write_codes(path, dnl.linearity(hits))
    return path


def sine_spectrum(path, cycles, length):
    """A spectrum file of tools/fft.py for an ideal 10-bit quantizer on a full-scale coherent sine."""
    phase = 2 * numpy.pi * cycles * numpy.arange(length) / length
    record = numpy.clip(numpy.floor(511.5 * numpy.sin(phase) + 512), 0, 1023).astype(int)
    fft.write_spectrum(path, fft.analyse(record, cycles))
    return path


def check_png(path):
    assert path.stat().st_size < LIMIT_BYTES
    with Image.open(path) as image:
        assert image.size == (640, 400)


def test_offsets_by_corner_and_sample(tmp_path):
    offsets = plots.read_offsets(make_signoff(tmp_path, lambda corner, sample: plots.CORNERS.index(corner) - sample / 100))
    assert list(offsets) == list(plots.CORNERS)
    assert offsets["tt"] == [(1, pytest.approx(-0.01)), (2, pytest.approx(-0.02)), (10, pytest.approx(-0.1))]
    assert offsets["fast_cold"][2] == (10, pytest.approx(3.9))


def test_offset_plot_is_small(tmp_path, capsys):
    make_signoff(tmp_path / "run")
    plots.main(["plots.py", "--signoff", str(tmp_path / "run"), "--output", str(tmp_path)])
    check_png(tmp_path / "offset_corners.png")
    assert "spec/offset" in capsys.readouterr().out


def test_offset_missing_corner_fails(tmp_path):
    make_signoff(tmp_path)
    for run in (tmp_path / "spec" / "offset").glob("slow_cold_*"):
        (run / "command.log").unlink()
        run.rmdir()
    with pytest.raises(plots.InputError, match="slow_cold"):
        plots.read_offsets(tmp_path)


def test_offset_garbled_or_missing_log_fails(tmp_path):
    make_signoff(tmp_path)
    log = tmp_path / "spec" / "offset" / "tt_sample_2" / "command.log"
    log.write_text((CASES / "offset_garbled.log").read_text())
    with pytest.raises(plots.InputError, match="tt_sample_2"):
        plots.read_offsets(tmp_path)
    log.unlink()
    with pytest.raises(plots.InputError, match="did not finish"):
        plots.read_offsets(tmp_path)


def test_codes_known_dnl_and_inl(tmp_path):
    codes, dnl_lsb, inl_lsb = plots.read_codes(ramp_codes(tmp_path / "codes.txt", 300))
    assert codes[0] == 1 and codes[-1] == 1023
    assert dnl_lsb[299] == pytest.approx(2 / (1023 / 1022) - 1, abs=1e-4)
    assert dnl_lsb[298] == pytest.approx(1 / (1023 / 1022) - 1, abs=1e-4)
    assert inl_lsb[300] - inl_lsb[299] == pytest.approx(dnl_lsb[299], abs=1e-4)
    assert inl_lsb[300] > 0


def test_linearity_plot_is_small(tmp_path):
    plots.main(["plots.py", "--codes", str(ramp_codes(tmp_path / "codes.txt", 700)), "--output", str(tmp_path)])
    check_png(tmp_path / "dnl_inl.png")


def test_spectrum_frequency_and_rate(tmp_path):
    path = sine_spectrum(tmp_path / "spectrum.txt", 61, 256)
    frequency, dbfs, length = plots.read_spectrum(path)
    assert length == 256 and frequency.size == 128
    assert frequency[numpy.argmax(dbfs)] == pytest.approx(61e6 / 256)
    assert dbfs.max() == pytest.approx(0, abs=0.1)
    frequency, _, _ = plots.read_spectrum(path, 2e6)
    assert frequency[-1] == pytest.approx(1e6)


def test_spectrum_plot_is_small(tmp_path):
    path = sine_spectrum(tmp_path / "spectrum.txt", 1867, 4096)
    plots.main(["plots.py", "--spectrum", str(path), "--output", str(tmp_path)])
    check_png(tmp_path / "spectrum.png")


def test_overdrive_curves_sorted_by_overdrive(tmp_path):
    make_overdrive(tmp_path, "tt", [(50.0, 1.5), (0.1016, 6.0), (1.0, 3.0)])
    make_overdrive(tmp_path, "slow_hot", [(0.1016, 9.0), (50.0, 2.5)])
    curves = plots.read_overdrive([tmp_path])
    assert list(curves["tt"][0]) == [0.1016, 1.0, 50.0]
    assert list(curves["tt"][1]) == [6.0, 3.0, 1.5]
    assert list(curves["slow_hot"][1]) == [9.0, 2.5]
    plots.main(["plots.py", "--overdrive", str(tmp_path), "--output", str(tmp_path)])
    check_png(tmp_path / "decision_overdrive.png")


def test_overdrive_same_corner_twice_fails(tmp_path):
    make_overdrive(tmp_path / "a", "tt", [(0.1, 6.0), (50.0, 1.5)])
    make_overdrive(tmp_path / "b", "tt", [(0.1, 6.0), (50.0, 1.5)])
    with pytest.raises(plots.InputError, match="second run"):
        plots.read_overdrive([tmp_path / "a", tmp_path / "b"])


@pytest.mark.parametrize("option, case, message", [
    ("--codes", "codes_garbled.txt", "garbled"),
    ("--codes", "codes_short.txt", "in order"),
    ("--codes", "missing.txt", "no such file"),
    ("--spectrum", "spectrum_no_length.txt", "record length"),
    ("--spectrum", "spectrum_gap.txt", "in order"),
])
def test_bad_file_fails_and_draws_nothing(tmp_path, option, case, message):
    make_signoff(tmp_path / "run")
    with pytest.raises(SystemExit) as stop:
        plots.main(["plots.py", "--signoff", str(tmp_path / "run"), option, str(CASES / case), "--output", str(tmp_path)])
    assert message in str(stop.value.code)
    assert not list(tmp_path.glob("*.png"))


@pytest.mark.parametrize("case, message", [("overdrive_late.txt", "no right decision"), ("overdrive_garbled.txt", "garbled")])
def test_bad_overdrive_table_fails(tmp_path, case, message):
    run = tmp_path / "spec" / "overdrive" / "tt"
    run.mkdir(parents=True)
    (run / "overdrive.txt").write_text((CASES / case).read_text())
    with pytest.raises(SystemExit) as stop:
        plots.main(["plots.py", "--overdrive", str(tmp_path), "--output", str(tmp_path)])
    assert message in str(stop.value.code)
    assert not list(tmp_path.glob("*.png"))


def test_no_input_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main(["plots.py", "--output", str(tmp_path)])
    assert "no input" in str(stop.value.code)
    with pytest.raises(SystemExit):
        plots.main(["plots.py", "--overdrive", str(tmp_path / "missing"), "--output", str(tmp_path)])

