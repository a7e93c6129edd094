#!/usr/bin/env python3
"""Seconds of each bench's runs, counted from signoff's run folders."""

import argparse
import os
import sys
from pathlib import Path


def run_seconds(folder):
    """From the oldest file in a run folder to the newest one anywhere below it."""
    starts = [entry.lstat().st_mtime for entry in folder.iterdir() if entry.is_file() or entry.is_symlink()]
    ends = [Path(top, name).lstat().st_mtime for top, _, names in os.walk(folder) for name in names]
    if not starts:
        raise ValueError(f"{folder} holds no files")
    return max(ends) - min(starts)


def bench_seconds(build):
    """{(configuration, bench): (runs, total seconds, longest seconds)} under build/signoff."""
    totals = {}
    for config in sorted(path for path in build.iterdir() if (path / "spec").is_dir()):
        for bench in sorted(path for path in (config / "spec").iterdir() if path.is_dir()):
            runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
            if runs:
                totals[(config.name, bench.name)] = (len(runs), sum(runs), max(runs))
    if not totals:
        raise ValueError(f"no run folders under {build}")
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path, help="signoff's build folder, for example build/signoff")
    args = parser.parse_args()
    try:
        totals = bench_seconds(args.build)
    except (OSError, ValueError) as error:
        sys.exit(f"run_seconds: {error}")

    # Print one line a bench, then the sum
    for (config, bench), (runs, seconds, longest) in totals.items():
        print(f"{config}/{bench}: {runs} runs, {seconds:.0f} s, longest {longest:.0f} s")
    print(f"total_seconds = {sum(seconds for _, seconds, _ in totals.values()):.0f}")


if __name__ == "__main__":
    main()
