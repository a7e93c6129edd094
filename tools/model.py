#!/usr/bin/env python3
"""Conversions on the real-number model of eggzero."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import codes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sar_control.sv", ROOT / "model" / "eggzero_model.sv", ROOT / "model" / "eggzero_bench.sv"]
TOP = "eggzero_bench"
SIMULATORS = ("icarus", "verilator")
FAILURE_MARKS = ("FATAL", "%Fatal", "%Error", "ERROR", "error:", "internal error")


class ModelError(RuntimeError):
    """A model run that failed or left codes missing."""


def read_inputs(path):
    """(vinp, vinn) pairs in volts, one a line; blank lines and # comments are skipped."""
    pairs = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            try:
                if len(words) != 2:
                    raise ValueError
                pair = (float(words[0]), float(words[1]))
            except ValueError:
                raise ModelError(f"{path} line {number}: want 'vinp vinn' in volts, found {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in pair):
                raise ModelError(f"{path} line {number}: {line.strip()!r} is not finite")
            pairs.append(pair)
    if not pairs:
        raise ModelError(f"{path} holds no inputs")
    return pairs


def command(args, log, cwd):
    """Runs one tool with its output in a log, and fails on a non-zero exit or an error line."""
    with open(log, "w") as handle:
        done = subprocess.run(args, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OBJCACHE="", CCACHE_DISABLE="1"))
    text = Path(log).read_text(errors="replace")
    marked = [line for line in text.splitlines() if line.lstrip().startswith(FAILURE_MARKS)]
    if done.returncode != 0 or marked:
        detail = marked[0].strip() if marked else f"exit {done.returncode}"
        raise ModelError(f"{args[0]} failed ({detail}); see {log}")
    return text


def image(work, simulator):
    """(image path, command that runs it) of the model compiled in work."""
    if simulator == "icarus":
        path = work / f"{TOP}.vvp"
        return path, ["vvp", "-n", str(path)]
    if simulator == "verilator":
        path = work / "verilator" / f"V{TOP}"
        return path, [str(path)]
    raise ModelError(f"unknown simulator {simulator!r}, want one of {', '.join(SIMULATORS)}")


def compile_model(work, simulator):
    """Builds the model and its bench in work, and returns the command that runs it."""
    sources = [str(path) for path in SOURCES]
    path, run = image(work, simulator)
    if simulator == "icarus":
        command(["iverilog", "-g2012", "-s", TOP, "-o", str(path)] + sources, work / "compile.log", work)
    else:
        command(["verilator", "--binary", "--timescale", "1ns/1ps", "-j", "1", "--Mdir", str(path.parent),
                 "--top-module", TOP] + sources, work / "compile.log", work)
    return run


def convert(run, params, inputs, output, work):
    """Runs a compiled model on every input of the inputs file, writes one code a line to output and returns the codes."""
    work = Path(work).resolve()
    params = Path(params).resolve()
    if not params.is_file():
        raise ModelError(f"no parameter file {params}")
    pairs = read_inputs(inputs)

    # Hand the bench plain numbers
    bench_inputs = work / "inputs.txt"
    bench_inputs.write_text("".join(f"{vinp!r} {vinn!r}\n" for vinp, vinn in pairs))

    print(f"model: converting {len(pairs)} inputs with {params.name}", flush=True)
    text = command(run + [f"+params={params}", f"+inputs={bench_inputs}"], work / "run.log", work)

    # Check every code
    if f"inputs = {len(pairs)}" not in text.splitlines():
        raise ModelError(f"the bench did not read {len(pairs)} inputs; see {work / 'run.log'}")
    try:
        results = codes.read_codes(text)
    except ValueError as error:
        raise ModelError(f"{error}; see {work / 'run.log'}") from None
    if len(results) != len(pairs):
        raise ModelError(f"{len(results)} codes for {len(pairs)} inputs; see {work / 'run.log'}")
    if any(not 0 <= code <= codes.TOP_CODE for code in results):
        raise ModelError(f"a code outside 0..{codes.TOP_CODE}; see {work / 'run.log'}")

    Path(output).write_text("".join(f"{code}\n" for code in results))
    print(f"model: {len(results)} codes written to {output}", flush=True)
    return results


def prebuilt(work, simulator):
    """The command that runs a model compiled by make build in work; a missing image is a ModelError."""
    path, run = image(Path(work).resolve(), simulator)
    if not path.is_file():
        raise ModelError(f"{path} is missing; run make build")
    return run


def compile_in(work, simulator):
    """Makes the work folder, compiles the model there and returns the command that runs it."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    print(f"model: compiling for {simulator} in {work}", flush=True)
    return compile_model(work, simulator)


def run_model(params, inputs, output, work, simulator="icarus"):
    """Compiles the model in work, converts every input of the inputs file, writes one code a line to output and returns the codes."""
    work = Path(work).resolve()
    if not Path(params).is_file():
        raise ModelError(f"no parameter file {params}")
    read_inputs(inputs)
    return convert(compile_in(work, simulator), params, inputs, output, work)


def main(argv):
    parser = argparse.ArgumentParser(description="Convert inputs on the real-number model.")
    parser.add_argument("--params", help="parameter file")
    parser.add_argument("--inputs", help="one conversion a line: vinp vinn in volts")
    parser.add_argument("--output", help="one code a line")
    parser.add_argument("--work", required=True, help="folder for the compiled model and its logs")
    parser.add_argument("--simulator", choices=SIMULATORS, default="icarus")
    parser.add_argument("--compile", action="store_true", help="only compile the model in the work folder")
    options = parser.parse_args(argv)
    try:
        if options.compile:
            compile_in(options.work, options.simulator)
            return
        if not (options.params and options.inputs and options.output):
            parser.error("--params, --inputs and --output are needed unless --compile is given")
        run_model(options.params, options.inputs, options.output, options.work, options.simulator)
    except (ModelError, OSError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
