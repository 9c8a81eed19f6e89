"""Linearity bench: the transistor code sweep and the model's block runs of one corner and mismatch draw."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, model, post

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "linearity.sp"
NOISE_DECK = ROOT / "benches" / "model_noise.sp"
STEP_DECK = ROOT / "benches" / "model_step.sp"


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")


def assignments(line):
    """(name, value) of each assignment on a .param line, or None for any other line."""
    if line.split()[:1] != [".param"]:
        return None
    return ASSIGNMENT.findall(line)


def parameter_names(text):
    """Names assigned on the .param lines of a header."""
    return {name.lower() for line in text.splitlines() for name, _ in assignments(line) or ()}


def compose(deck, header, netlist, corner_parameters=()):
    """The deck with signoff's corner header and cells in place of its own copies of the design.

    The deck's own values of the corner's parameters are dropped, because a later .param would
    override the header's (vdd of the corner).
    """
    lines = deck.splitlines()
    if not lines or lines[0].startswith("."):
        raise measure.MeasureError("the deck has no title line")
    body = []
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2:
            if "design/" in words[1]:
                continue
            line = f".include {(DECK.parent / words[1]).resolve()}"
        if words[:1] == [".param"]:
            kept = [f"{name}={value}" for name, value in assignments(line) if name.lower() not in corner_parameters]
            if not kept:
                continue
            line = " ".join([".param", *kept])
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def environment():
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise measure.MeasureError(f"{missing.args[0]} is not set; run this through signoff") from None


def simulate(folder, text, name="linearity_run"):
    """Runs one ngspice session in folder; fails on a non-zero exit or any error line."""
    (folder / f"{name}.sp").write_text(text)
    with (folder / f"{name}.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    errors = [line for line in (folder / f"{name}.log").read_text().splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or errors:
        raise measure.MeasureError(f"ngspice failed in {name} ({result.returncode}): {errors[:1]}")


def without_klu(header):
    """The header with KLU taken off its option lines, because KLU breaks .noise."""
    lines = []
    for line in header.splitlines():
        words = line.split()
        if words[:1] in ([".option"], [".options"]):
            words = [word for word in words if word.lower() != "klu"]
            if len(words) == 1:
                continue
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    try:
        folder, header, netlist = environment()
        try:
            corner_parameters = parameter_names(Path(header).read_text())
        except OSError as error:
            raise measure.MeasureError(f"cannot read the corner header: {error}") from None
        if "vdd" not in corner_parameters:
            raise measure.MeasureError("the corner header sets no vdd")
        simulate(folder, compose(DECK.read_text(), header, netlist, corner_parameters))
        post.linearity()

        # Driver step and .noise, each in its own session at the same corner
        plain = folder / "header_noklu.spice"
        plain.write_text(without_klu(Path(header).read_text()))
        simulate(folder, compose(NOISE_DECK.read_text(), plain, netlist, corner_parameters), "model_noise_run")
        simulate(folder, compose(STEP_DECK.read_text(), header, netlist, corner_parameters), "model_step_run")
        model.run(folder, post.supply())
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
