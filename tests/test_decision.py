import numpy
import pytest

import decision

VDD = 1.2


def waveforms(edge_ns=10.0, answer_ns=14.0, high=True, points=2001):
    """A latch clock falling at edge_ns and an SR output moving to the wanted side at answer_ns."""
    time = numpy.linspace(0, 40e-9, points)
    clock = numpy.clip((edge_ns * 1e-9 + 0.5e-9 - time) / 1e-9, 0, 1) * VDD
    start, end = (0.0, VDD) if high else (VDD, 0.0)
    share = numpy.clip((time - (answer_ns * 1e-9 - 0.25e-9)) / 0.5e-9, 0, 1)
    output = start + (end - start) * share
    return time, clock, output


def test_known_delay_rising_and_falling():
    time, clock, output = waveforms(10, 14, True)
    assert decision.delay_ns(time, clock, output, VDD, 0, 35e-9, True) == pytest.approx(4.0, abs=0.02)
    time, clock, output = waveforms(10, 22, False)
    assert decision.delay_ns(time, clock, output, VDD, 0, 35e-9, False) == pytest.approx(12.0, abs=0.02)


def test_no_crossing_gives_1000():
    time, clock, _ = waveforms()
    flat = numpy.zeros_like(time)
    assert decision.delay_ns(time, clock, flat, VDD, 0, 35e-9, True) == 1000.0


def test_wrong_sign_gives_1000():
    time, clock, output = waveforms(10, 14, False)
    assert decision.delay_ns(time, clock, output, VDD, 0, 35e-9, True) == 1000.0


def test_no_clock_edge_gives_1000():
    time, _, output = waveforms()
    assert decision.delay_ns(time, numpy.full_like(time, VDD), output, VDD, 0, 35e-9, True) == 1000.0


def test_rising_clock_edge_is_not_the_fire():
    time, clock, output = waveforms(10, 14, True)
    assert decision.delay_ns(time, VDD - clock, output, VDD, 0, 35e-9, True) == 1000.0


def test_output_after_the_read_time_gives_1000():
    time, clock, output = waveforms(10, 38, True)
    assert decision.delay_ns(time, clock, output, VDD, 0, 35e-9, True) == 1000.0


def test_bad_input_fails():
    time, clock, output = waveforms()
    with pytest.raises(ValueError):
        decision.delay_ns(time, clock[:10], output, VDD, 0, 35e-9, True)
    with pytest.raises(ValueError):
        decision.delay_ns(time, clock, output, VDD, 0, 80e-9, True)
    bad = output.copy()
    bad[5] = numpy.nan
    with pytest.raises(ValueError):
        decision.delay_ns(time, clock, bad, VDD, 0, 35e-9, True)


def waveform_files(tmp_path):
    """A decision waveform file of one high decision and the path for its times file."""
    time, clock, output = waveforms(10, 14, True)
    path = tmp_path / "decision.txt"
    numpy.savetxt(path, numpy.column_stack((time, clock, time, output)))
    return path, tmp_path / "decision_times.txt"


def test_command_line_takes_the_worst_case(tmp_path, capsys):
    path, times = waveform_files(tmp_path)
    times.write_text("0 35e-9 high\n0 35e-9 low\n")
    decision.main(["decision.py", str(path), str(times), "1.2"])
    assert capsys.readouterr().out.strip().endswith("delay_ns = 1000")
    times.write_text("0 35e-9 low\n0 35e-9 high\n")
    decision.main(["decision.py", str(path), str(times), "1.2"])
    assert capsys.readouterr().out.strip().endswith("delay_ns = 1000")
    times.write_text("0 35e-9 HIGH\n")
    decision.main(["decision.py", str(path), str(times), "1.2"])
    assert capsys.readouterr().out.strip().endswith("delay_ns = 4")


def test_command_line_rejects_a_garbled_file(tmp_path):
    path = tmp_path / "decision.txt"
    path.write_text("0 1.2 0\n")
    times = tmp_path / "decision_times.txt"
    times.write_text("0 35e-9 high\n")
    with pytest.raises(ValueError):
        decision.main(["decision.py", str(path), str(times), "1.2"])


def test_times_file_must_be_whole(tmp_path):
    for text in ("", "0 35e-9\n", "0 35e-9 up\n", "0 x high\n", "0 35e-9 high extra\n"):
        times = tmp_path / "decision_times.txt"
        times.write_text(text)
        with pytest.raises(ValueError):
            decision.read_cases(times)
    with pytest.raises(OSError):
        decision.read_cases(tmp_path / "missing.txt")
    times.write_text("1e-9 2e-9 low\n\n3e-9 4e-9 high\n")
    assert decision.read_cases(times) == [(1e-9, 2e-9, False), (3e-9, 4e-9, True)]


def test_waveform_file_needs_clock_and_output(tmp_path):
    path = tmp_path / "decision.txt"
    path.write_text("0 1.2 0 0 0 1\n1e-9 1.2 1e-9 0 1e-9 1\n")
    times = tmp_path / "decision_times.txt"
    times.write_text("0 1e-9 high\n")
    with pytest.raises(ValueError):
        decision.main(["decision.py", str(path), str(times), "1.2"])


def test_search_at_the_window_end_gives_no_figure(tmp_path, capsys):
    path, times = waveform_files(tmp_path)
    times.write_text("window_end\n")
    with pytest.raises(ValueError, match="end of its window"):
        decision.main(["decision.py", str(path), str(times), "1.2"])
    assert "delay_ns" not in capsys.readouterr().out
