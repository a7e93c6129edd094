import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MIDDLE = 16384
OVERDRIVE = 128
SWEEP_OVERDRIVES = [26, 51, 128, 256, 512, 1280, 2560, 12800]
RESULT = re.compile(r"^trip_search: result (\d+)( at the end of the window)?$", re.MULTILINE)
TRIAL = re.compile(r"^tb_trip_search: trial \d+ code (-?\d+)$", re.MULTILINE)


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    """Compiled searches around the behavioural comparator, the decision bench's and the sweep's."""
    folder = tmp_path_factory.mktemp("trip_search")
    built = {}
    for sweep in (0, 1):
        built[sweep] = folder / f"tb_trip_search_{sweep}.vvp"
        print(f"compiling the trip search, sweep {sweep}")
        subprocess.run(["iverilog", "-g2012", "-s", "tb_trip_search", "-P", f"tb_trip_search.SWEEP={sweep}",
                        "-o", str(built[sweep]), str(ROOT / "benches" / "trip_search.sv"),
                        str(ROOT / "tests" / "logic" / "tb_trip_search.sv")], check=True)
    return built


def search(images, trip, sweep=0):
    """(result as codes from the middle, whether it lies at the window's end, trial codes from the middle)."""
    print(f"searching a trip point of {trip} codes, sweep {sweep}")
    output = subprocess.run(["vvp", "-n", str(images[sweep]), f"+trip={trip}"], capture_output=True, text=True,
                            check=True).stdout
    results = RESULT.findall(output)
    assert len(results) == 1, output
    trials = [int(code) for code in TRIAL.findall(output)]
    assert f"trials = {len(trials)}" in output
    return int(results[0][0]) - MIDDLE, bool(results[0][1]), trials


@pytest.mark.parametrize("trip", [11, -37, 253, -254])
def test_result_lies_within_a_code_of_the_trip(images, trip):
    result, at_end, trials = search(images, trip)
    assert not at_end
    assert abs(result - trip) <= 1
    assert trials == [result + OVERDRIVE, result - OVERDRIVE]


@pytest.mark.parametrize("trip", [254, 400, -255, -400])
def test_trip_at_or_beyond_the_window_end_runs_no_trial(images, trip):
    result, at_end, trials = search(images, trip)
    assert at_end
    assert result == (255 if trip > 0 else -255)
    assert trials == []


def test_sweep_steps_every_overdrive_after_one_search(images):
    result, at_end, trials = search(images, -37, sweep=1)
    assert not at_end and abs(result + 37) <= 1
    assert trials == [result + sign * code for code in SWEEP_OVERDRIVES for sign in (1, -1)]
