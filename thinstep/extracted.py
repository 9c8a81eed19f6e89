"""Magic's extracted netlist with shorted dummies dropped and parallel fingers merged into kit devices with m."""

import re
import sys
from pathlib import Path

from .measure import MeasureError

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")


def value(text):
    """A SPICE number with its scale suffix."""
    found = NUMBER.match(text.strip())
    if not found:
        raise MeasureError(f"{text!r} is not a number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def device(line):
    """(name, nodes d g s b, model, parameters) of a MOS line, or None for any other element."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MeasureError(f"unparsed word {word!r} in: {line}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l", *JUNCTIONS):
        if key not in parameters:
            raise MeasureError(f"no {key} in: {line}")
    return words[0], words[1:5], words[5], parameters


def shorted(line):
    """True for a subcircuit element other than a MOS whose terminals all share one net, such as a dummy resistor."""
    words = line.split()
    if not words or not words[0].upper().startswith("X"):
        return False
    positional = [word for word in words[1:] if "=" not in word]
    nodes = positional[:-1]
    return len(nodes) >= 2 and len(set(nodes)) == 1


def reduce(text):
    """The netlist with every element whose terminals share one net dropped, and parallel MOS of one size merged.

    A finger joins the first finger of its group when it has the same model, size, gate, bulk and pair of
    diffusion nets; a reversed finger swaps its drain and source areas. The merged device keeps the mean
    junction areas and perimeters with m, so totals are unchanged. Every other line is kept as it is.
    """
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MeasureError("the netlist holds no subcircuit")
    groups, order, kept = {}, [], []
    counts = {"devices": 0, "dropped": 0}
    for index, line in enumerate(lines):
        if line.startswith("+"):
            raise MeasureError(f"continuation lines are not read: {line}")
        found = device(line)
        if found is None:
            if shorted(line):
                counts["dropped"] += 1
            else:
                kept.append((index, line))
            continue
        counts["devices"] += 1
        name, (drain, gate, source, bulk), model, parameters = found
        if drain == gate == source == bulk:
            counts["dropped"] += 1
            continue
        multiple = value(parameters.pop("m", "1"))
        sizes = tuple(sorted((key, value(text)) for key, text in parameters.items() if key not in JUNCTIONS))
        key = (model, gate, bulk, frozenset((drain, source)), sizes)
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model, "index": index,
                           "parameters": parameters, "m": 0.0, **{junction: 0.0 for junction in JUNCTIONS}}
            order.append(key)
        group = groups[key]
        reversed_ = drain != group["nodes"][0]
        for junction in JUNCTIONS:
            mirrored = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[junction] if reversed_ else junction
            group[junction] += multiple * value(parameters[mirrored])
        group["m"] += multiple

    for key in order:
        group = groups[key]
        count = group["m"]
        words = [group["name"], *group["nodes"], group["model"]]
        for name, text in group["parameters"].items():
            if name in JUNCTIONS:
                words.append(f"{name}={group[name] / count:.6g}")
            else:
                words.append(f"{name}={text}")
        words.append(f"m={count:g}")
        kept.append((group["index"], " ".join(words)))
    kept.sort()
    counts["merged"] = len(order)
    return "\n".join(line for _, line in kept) + "\n", counts


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m thinstep.extracted MAGIC_NETLIST OUTPUT", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        if not source.is_file():
            raise MeasureError(f"{source} is missing")
        text, counts = reduce(source.read_text())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{source}: {counts['devices']} MOS fingers, {counts['dropped']} shorted dummies dropped, "
          f"{counts['merged']} devices written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
