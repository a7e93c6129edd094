"""Run a tool's command line and read its figures."""

import subprocess
import sys


def run(tool, *arguments):
    result = subprocess.run([sys.executable, str(tool), *map(str, arguments)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found
