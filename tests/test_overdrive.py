import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import overdrive  # noqa: E402

VDD = 1.2
STEP = overdrive.CODE_STEP_V
RESULT = 16484
TRIP_V = (RESULT - 16384) * STEP
PERIOD = 500e-9


def sweep(codes, delays_ns, flipped=False):
    """Search log and waveforms of a sweep: two trials a code, above then below the trip point, each
    answered delays_ns after the falling latch clock; flipped answers every trial with the wrong sign."""
    time = numpy.arange(0, PERIOD * 2 * len(codes) + 200e-9, 0.05e-9)
    clock = numpy.full_like(time, VDD)
    mark = numpy.zeros_like(time)
    difference = numpy.zeros_like(time)
    corners = [(0.0, 0.0)]
    level = 0.0
    for index, delay in enumerate(delays_ns):
        start = 100e-9 + index * PERIOD
        fire = start + overdrive.TCLK_S / 2
        inside = (time >= start) & (time < start + overdrive.TCLK_S)
        mark[inside] = 1.0
        sign = 1 if index % 2 == 0 else -1
        difference[inside] = TRIP_V + sign * codes[index // 2] * STEP
        clock[(time >= fire) & (time < fire + overdrive.TCLK_S / 2)] = 0.0

        # Move the set-reset output to the decision's side, or the other one
        target = VDD if (sign > 0) != flipped else 0.0
        answer = fire + delay * 1e-9
        corners += [(answer - 0.1e-9, level), (answer + 0.1e-9, target)]
        level = target
    corners.append((time[-1], level))
    output = numpy.interp(time, *zip(*corners))
    log = f"trip_search: start\ntrip_search: result {RESULT}\n" + "".join(
        f"trip_search: overdrive {code}\n" for code in codes)
    return log, time, clock, output, difference, mark


def test_known_delays_and_overdrives():
    table = overdrive.delays(*sweep([26, 12800], [7.0, 9.0, 3.0, 2.0]), VDD)
    assert [mv for mv, _ in table] == pytest.approx([26 * STEP * 1e3, -26 * STEP * 1e3, 50.0, -50.0])
    assert [ns for _, ns in table] == pytest.approx([7.0, 9.0, 3.0, 2.0], abs=0.05)


def test_slower_sign_is_kept_in_both_orders():
    rows = overdrive.worst_by_overdrive(overdrive.delays(*sweep([26, 12800], [7.0, 9.0, 3.0, 2.0]), VDD))
    assert [mv for mv, _ in rows] == pytest.approx([0.1016, 50.0], abs=1e-4)
    assert [ns for _, ns in rows] == pytest.approx([9.0, 3.0], abs=0.05)


def test_wrong_sign_reads_as_no_decision():
    table = overdrive.delays(*sweep([128], [4.0, 4.0], flipped=True), VDD)
    assert [ns for _, ns in table] == [1000.0, 1000.0]


def test_missing_trial_fails():
    log, time, clock, output, difference, mark = sweep([26, 128], [5.0, 5.0, 4.0, 4.0])
    mark[time > 100e-9 + 3 * PERIOD - 1e-9] = 0.0
    with pytest.raises(ValueError, match="3 overdrive trials"):
        overdrive.delays(log, time, clock, output, difference, mark, VDD)


def test_input_off_the_search_code_fails():
    log, time, clock, output, difference, mark = sweep([26], [5.0, 5.0])
    with pytest.raises(ValueError, match="not the"):
        overdrive.delays(log.replace("overdrive 26", "overdrive 27"), time, clock, output, difference, mark, VDD)
    with pytest.raises(ValueError, match="result"):
        overdrive.delays(log.replace(f"result {RESULT}", "result"), time, clock, output, difference, mark, VDD)


def test_search_at_the_window_end_fails():
    log, time, clock, output, difference, mark = sweep([26], [5.0, 5.0])
    log = log.replace(f"result {RESULT}", f"result {RESULT} at the end of the window")
    with pytest.raises(ValueError, match="end of its window"):
        overdrive.delays(log, time, clock, output, difference, mark, VDD)


def test_circuit_takes_cells_and_supplies_from_signoff():
    text = (ROOT / "benches" / "decision.sp").read_text()
    circuit = overdrive.circuit(text, {"vdd", "vddhv"})
    assert "../cells/" not in circuit
    assert ".param vddhv" not in circuit
    assert ".control" not in circuit
    assert str(overdrive.SWEEP_IMAGE) in circuit and overdrive.SEARCH_IMAGE not in circuit
    assert "Xcomp topn topp" in circuit and ".ic v(topp)=0.55" in circuit


def test_circuit_without_search_or_control_fails():
    text = (ROOT / "benches" / "decision.sp").read_text()
    with pytest.raises(ValueError, match="exactly once"):
        overdrive.circuit(text.replace(overdrive.SEARCH_IMAGE, "other.vvp"), {"vdd"})
    with pytest.raises(ValueError, match="control"):
        overdrive.circuit(text.split(".control")[0], {"vdd"})


def test_table_round_trip(tmp_path):
    overdrive.write_table(tmp_path / "overdrive.txt", [(0.1016, 6.25), (50.0, 1.5)], "tt")
    assert numpy.loadtxt(tmp_path / "overdrive.txt").tolist() == [[0.1016, 6.25], [50.0, 1.5]]
