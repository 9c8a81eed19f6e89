"""Gate areas of the TST and long-channel units and of all gates on vbias, read from the netlists."""

import re
import sys
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PASSIVE = {"rppd", "rsil", "rhigh", "cap_cmim", "cparasitic"}
MICRONS = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


def length(text):
    """A SPICE length in um."""
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)(m|u|n|p)?", text)
    if match is None:
        raise MeasureError(f"'{text}' is not a length")
    return float(match.group(1)) * MICRONS[match.group(2) or ""]


def subcircuits(text):
    """Ports and instance lines of each subcircuit, by name, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            current = tokens[1]
            found[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and tokens[0].startswith("x"):
            found[current][1].append(tokens)
    return found


def gate_area(circuits, name, node):
    """Gate area in um2 of every MOS device in subcircuit name whose gate is on node, copies counted."""
    if name not in circuits:
        raise MeasureError(f"no subcircuit {name}")
    total = 0.0
    for tokens in circuits[name][1]:
        nets = [token for token in tokens[1:] if "=" not in token]
        values = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        model, nets = nets[-1], nets[:-1]
        if model in MOS:
            if len(nets) != 4:
                raise MeasureError(f"{tokens[0]} has {len(nets)} terminals, not 4")
            if "w" not in values or "l" not in values:
                raise MeasureError(f"{tokens[0]} has no w or no l")
            if nets[1] == node:
                total += length(values["w"]) * length(values["l"]) * float(values.get("m", "1"))
        elif model in circuits:
            ports = circuits[model][0]
            if len(nets) != len(ports):
                raise MeasureError(f"{tokens[0]} has {len(nets)} nets for the {len(ports)} ports of {model}")
            if "m" in values:
                raise MeasureError(f"{tokens[0]} puts m= on a subcircuit")
            total += sum(gate_area(circuits, model, port) for port, net in zip(ports, nets) if net == node)
        elif model not in PASSIVE and not model.startswith("sg13g2_"):
            raise MeasureError(f"{tokens[0]} is a {model}, which is neither a kit device nor a subcircuit here")
    return total


def read(*paths):
    circuits = {}
    for path in paths:
        if not Path(path).is_file():
            raise MeasureError(f"{path} is missing")
        circuits |= subcircuits(Path(path).read_text())
    return circuits


def positive(value, what):
    if value <= 0:
        raise MeasureError(f"no gate area found for {what}")
    return value


def main():
    design = ROOT / "design"
    sides = {"tst": (read(design / "thinstep_array.sp", design / "thinstep_bias.sp"),
                     "thinstep_tst", "thinstep_array", "thinstep_bias"),
             "long": (read(design / "baseline" / "thinstep_array_long.sp", design / "baseline" / "thinstep_bias_long.sp"),
                      "thinstep_long", "thinstep_array_long", "thinstep_bias_long")}
    for side, (circuits, unit, array, bias) in sides.items():
        print(f"{side}_unit_gate_um2 = {positive(gate_area(circuits, unit, 'g'), unit):.4f}")
        on_vbias = positive(gate_area(circuits, array, "vbias"), array) + positive(gate_area(circuits, bias, "vbias"), bias)
        print(f"{side}_vbias_gate_um2 = {on_vbias:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
