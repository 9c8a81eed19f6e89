"""RTL simulation of the input register and decoder in Icarus, printed as 'name = count' figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "thinstep_logic.sv"
BENCH_FOLDER = ROOT / "benches" / "logic"
TIMEOUT = 600  # seconds, a hang guard only; each bench runs in well under one

# Checks that each bench makes
FUNCTION_CHECKS = 2332  # 768 codes at 3 checks each, and 28 around the four reset pulses
RESET_CHECKS = 95  # 19 outputs at 5 instants

BENCHES = (
    ("thinstep_logic_tb", ("failures", "checks"), FUNCTION_CHECKS),
    ("thinstep_logic_reset_tb", ("reset_unknowns", "reset_checks"), RESET_CHECKS),
)

FIGURE = re.compile(r"\s*(\w+)\s*=\s*(.*?)\s*")
COUNT = re.compile(r"\d+")


class LogicError(RuntimeError):
    """The simulation cannot give the figure."""


def figures(text, names, least):
    """Counts named in names from a bench's output; the last name is its number of checks."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if not match or match[1] not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{name} is printed twice")
        if not COUNT.fullmatch(value):
            raise LogicError(f"'{line.strip()}' does not give a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"{', '.join(missing)} not printed")
    checks = names[-1]
    if found[checks] < least:
        raise LogicError(f"{checks} = {found[checks]}, below the {least} that the bench must make")
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on the PATH")
    return path


def execute(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(command[0]).name} did not finish in {TIMEOUT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-5:]
        raise LogicError(f"{Path(command[0]).name} exited with {result.returncode}: {' / '.join(tail)}")
    return result.stdout


def simulate(top, folder):
    """Output of one bench, compiled with the RTL into folder."""
    source = BENCH_FOLDER / f"{top}.sv"
    for path in (source, RTL):
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    image = folder / f"{top}.vvp"
    execute([tool("iverilog"), "-g2012", "-s", top, "-o", str(image), str(source), str(RTL)],
            folder / f"{top}.compile.log")
    return execute([tool("vvp"), "-n", str(image)], folder / f"{top}.log")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        folder.mkdir(parents=True, exist_ok=True)
        results = {}
        for top, names, least in BENCHES:
            results |= figures(simulate(top, folder), names, least)
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for _, names, _ in BENCHES:
        for name in names:
            print(f"{name} = {results[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
