"""Run folder seconds."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import run_seconds  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "run_seconds.py"


def make_run(folder, start, end):
    """A run folder whose deck was written at start and whose log below it at end."""
    (folder / "inner").mkdir(parents=True)
    deck = folder / "deck.sp"
    log = folder / "inner" / "ngspice.log"
    deck.write_text("deck\n")
    log.write_text("log\n")
    os.utime(deck, (start, start))
    os.utime(log, (end, end))


def test_sums_runs_and_picks_the_longest_in_both_orders(tmp_path):
    bench = tmp_path / "eggzero" / "spec" / "offset"
    make_run(bench / "tt_sample_1", 1000, 1030)
    make_run(bench / "tt_sample_2", 2000, 2010)
    other = tmp_path / "eggzero" / "spec" / "power"
    make_run(other / "tt", 3000, 3005)
    make_run(other / "tt_again", 4000, 4050)
    totals = run_seconds.bench_seconds(tmp_path)
    assert totals[("eggzero", "offset")] == (2, 40, 30)
    assert totals[("eggzero", "power")] == (2, 55, 50)


def test_empty_build_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no run folders" in done.stderr


def test_missing_build_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "missing")], capture_output=True, text=True)
    assert done.returncode != 0


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "eggzero" / "spec" / "offset" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        run_seconds.bench_seconds(tmp_path)
