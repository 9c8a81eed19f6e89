"""Datasheet of thinstep: doc/datasheet.md and its plots, from a signoff run and the baseline runs."""

import argparse
import csv
import io
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, post
from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "build" / "signoff"
CODES = 256
LAST = CODES - 1
BASELINE_HINT = "make baseline leaves it"

# Edges and end of the step deck
STEP_UP, STEP_DOWN, STEP_END = 80e-9, 140e-9, 200e-9

# Benches whose view does not follow from the cells that signoff handed them
FIXED_VIEWS = {"unit_mc": "schematic (single units)", "baseline_unit_mc": "schematic (single units)",
               "logic": "RTL", "flow": "routed logic"}
MODEL_FIGURES = ("model_sfdr_dbc", "model_inl_error_lsb")
NOMINAL_FIGURES = ("glitch_major_pvs", "noise_nv_rthz", "settle_lag_ns", "pin_ua")
STEP_FIGURES = ("glitch_full_scale_pvs", "glitch_full_scale_peak_lsb", "clock_feedthrough_lsb")
INL_HEADER = ["code", "transistor_inl_lsb", "model_inl_lsb", "transistor_dnl_lsb", "model_dnl_lsb"]
SPECTRUM_HEADER = ["frequency_mhz", "level_dbfs"]
TONE_MHZ = 4.895
RATE_MHZ = 50.0
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?")
WHERE = re.compile(r"(\w+?)(?: sample ([1-9]\d*))?")
FOLDER = re.compile(r"(\w+?)(?:_sample_([1-9]\d*))?")
PRINTED = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


# CONFIGURATION
@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    own: bool

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)}"
        if self.minimum is not None:
            return f"at least {number(self.minimum)}"
        return f"at most {number(self.maximum)}" if self.maximum is not None else "no limit"

    def outside(self, value):
        return (self.minimum is not None and value < self.minimum) or (self.maximum is not None and value > self.maximum)


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    vddd: float
    temp: float


@dataclass
class Config:
    path: Path
    corners: dict
    rows: dict

    @property
    def typical(self):
        for corner in self.corners.values():
            if corner.process == "tt":
                return corner.name
        raise MeasureError(f"{self.path} has no tt corner")

    def row(self, name):
        if name not in self.rows:
            raise MeasureError(f"{self.path} has no [[spec]] row {name}")
        return self.rows[name]


def load_toml(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_config(path):
    """Corners and [[spec]] rows of a signoff configuration; rows of its includes are the specification's."""
    top = load_toml(path)
    includes = top.get("include", [])
    parts = [(load_toml(ROOT / name), False) for name in ([includes] if isinstance(includes, str) else includes)]
    corners, rows = {}, {}
    for part, own in parts + [(top, True)]:
        try:
            for entry in part.get("corner", []):
                vddd = entry.get("params", {}).get("vddd", entry["vdd"])
                corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(vddd), float(entry["temp"]))
            for entry in part.get("spec", []):
                rows[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("about", entry["name"]), entry.get("unit", ""),
                                          entry.get("min"), entry.get("max"), bool(entry.get("stretch", False)), own)
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"{path}: a corner or [[spec]] row lacks {error}") from None
    if not corners or not rows:
        raise MeasureError(f"{path} gives no corners or no [[spec]] rows")
    return Config(path, corners, rows)


# FORMATTING
def number(value):
    if value is None:
        return ""
    if abs(value) >= 1000:
        return f"{value:.0f}"
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def table(header, lines):
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    rows += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(rows)


# RUN FOLDERS AND LOGS
@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    sample: int
    folder: Path

    @property
    def label(self):
        return f"{self.corner} draw {self.sample}" if self.sample else self.corner


def need(path, hint=""):
    if not Path(path).exists():
        raise MeasureError(f"{path} is missing" + (f"; {hint}" if hint else ""))
    return Path(path)


_printed = {}


def printed(path):
    """Every 'name = value' line of a log, values as text, by name."""
    if path not in _printed:
        found = {}
        for line in need(path).read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if match:
                found.setdefault(match[1].lower(), []).append(match[2])
        _printed[path] = found
    return _printed[path]


def logs(run):
    if (run.folder / "command.log").is_file():
        return [run.folder / "command.log"]
    return [need(run.folder / "run.log"), need(run.folder / "post.log")]


def figure(run, name):
    """A figure that the run printed once, or printed alike in each of its logs."""
    values = []
    for path in logs(run):
        for text in printed(path).get(name, []):
            try:
                values.append(float(text))
            except ValueError:
                raise MeasureError(f"{path}: {name} = {text} is not a number") from None
    where = " or ".join(str(path) for path in logs(run))
    if not values:
        raise MeasureError(f"{where} prints no {name}")
    if len(set(values)) > 1 or not math.isfinite(values[0]):
        raise MeasureError(f"{where}: {name} is not one finite value ({', '.join(map(str, values))})")
    return values[0]


def runs_of(spec, bench, corners, hint=""):
    """The run folders of a bench in corner order, nominal run ahead of the draws."""
    folder = need(spec / bench, hint)
    found = []
    for path in folder.iterdir():
        if not path.is_dir():
            continue
        match = FOLDER.fullmatch(path.name)
        if match is None or match[1] not in corners:
            raise MeasureError(f"{path} is neither a corner nor a draw of {bench}")
        found.append(Run(bench, match[1], int(match[2] or 0), path))
    if not found:
        raise MeasureError(f"{folder} holds no run" + (f"; {hint}" if hint else ""))
    order = list(corners)
    return sorted(found, key=lambda run: (order.index(run.corner), run.sample))


def nominal(runs, corners, what):
    """One nominal run at each corner."""
    found = {run.corner: run for run in runs if not run.sample}
    if missing := [corner for corner in corners if corner not in found]:
        raise MeasureError(f"{what} has no nominal run at {', '.join(missing)}")
    return [found[corner] for corner in corners]


_views = {}


BLOCKS = ("thinstep_bias", "thinstep_array", "thinstep_drivers", "thinstep_switches")


def view(run):
    """Netlist of a run: the extracted core when every block it holds is extracted, else which blocks are."""
    if run.bench in FIXED_VIEWS:
        return FIXED_VIEWS[run.bench]
    if run.folder not in _views:
        cells = need(run.folder / "cells.spice")
        with cells.open(errors="replace") as stream:
            headings = [line.strip().lower() for line in stream if line.startswith("*")]
        held = [block for block in BLOCKS if any(line.split(",")[0] == f"* {block}" for line in headings)]
        extracted = [block for block in held if any(line.startswith(f"* {block}, extracted by") for line in headings)]
        names = " and ".join(block.removeprefix("thinstep_") for block in extracted)
        if not extracted:
            _views[run.folder] = "schematic"
        elif extracted == list(BLOCKS):
            _views[run.folder] = "extracted core"
        else:
            _views[run.folder] = f"extracted {names}" + ", other blocks schematic" * (extracted != held)
    return _views[run.folder]


def worst_run(runs, name, lowest=False):
    """The run with the greatest |figure|, or the lowest figure, with that figure."""
    if not runs:
        raise MeasureError(f"no run to take the worst {name} of")
    values = [(figure(run, name), run) for run in runs]
    if lowest:
        return min(values, key=lambda pair: pair[0])[::-1]
    return max(values, key=lambda pair: abs(pair[0]))[::-1]


# SIGNOFF TABLES
@dataclass
class Entry:
    value: float
    corner: str
    sample: int

    @property
    def label(self):
        return f"{self.corner} draw {self.sample}" if self.sample else self.corner


@dataclass
class Result:
    row: Row
    status: str
    worst: float | None = None
    where: str = ""
    entries: list = field(default_factory=list)
    views: list = field(default_factory=list)

    def values(self):
        return [entry.value for entry in self.entries]

    def nominal(self):
        return {entry.corner: entry.value for entry in self.entries if not entry.sample}

    def draws(self):
        return [entry for entry in self.entries if entry.sample]


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_values(path, config):
    with need(path).open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise MeasureError(f"{path}: the header is not row,where,value,unit,netlist")
        values = {}
        for number_, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path} line {number_}: the value {line['value']!r} is not a number") from None
            where = WHERE.fullmatch(line["where"] or "")
            if line["row"] not in config.rows or where is None or where[1] not in config.corners or not math.isfinite(value):
                raise MeasureError(f"{path} line {number_} names no known row and corner, or holds no finite value")
            if line["netlist"] not in ("schematic", "layout", "configured"):
                raise MeasureError(f"{path} line {number_}: netlist {line['netlist']!r} is unknown")
            values.setdefault(line["row"], []).append(Entry(value, where[1], int(where[2] or 0)))
    return values


def read_results(spec, config):
    """Every row of table.md, joined with its values and the views of its runs."""
    path = need(spec / "table.md")
    values = read_values(spec / "values.csv", config)
    by_about = {row.about: row for row in config.rows.values()}
    lines = path.read_text().splitlines()
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise MeasureError(f"{path}: the header is not the signoff table's")
    results = {}
    for number_, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise MeasureError(f"{path} line {number_} is not a row of {len(TABLE_HEADER)} cells")
        about, _, worst, _, where, _, _, status = cells
        row, match = by_about.get(about), STATUS.fullmatch(status)
        if row is None:
            raise MeasureError(f"{path} line {number_}: '{about}' is no [[spec]] row of {config.path}")
        if match is None:
            raise MeasureError(f"{path} line {number_}: status '{status}' is unknown")
        result = Result(row, match[1], entries=values.pop(row.name, []))
        if result.status == "not measured":
            if result.entries or worst:
                raise MeasureError(f"{path} line {number_}: {row.name} is not measured but has values")
        else:
            try:
                result.worst = float(worst)
            except ValueError:
                raise MeasureError(f"{path} line {number_}: worst {worst!r} is not a number") from None
            result.where = where.replace(" sample ", " draw ")
            if not any(entry.label == result.where and float(f"{entry.value:.5g}") == result.worst for entry in result.entries):
                raise MeasureError(f"{path} line {number_}: {row.name} {worst} at {where} is not in values.csv")
            for entry in result.entries:
                folder = spec / row.bench / (entry.corner + (f"_sample_{entry.sample}" if entry.sample else ""))
                result.views.append("model" if row.quantity.startswith("model_") else view(Run(row.bench, entry.corner, entry.sample, need(folder))))
        results[row.name] = result
    if values:
        raise MeasureError(f"{spec / 'values.csv'} holds rows that table.md lacks: {', '.join(values)}")
    return results


# WAVEFORMS AND MODEL TABLES
def wrdata(path, *names):
    data = measure.read_wrdata(path)
    if missing := [name for name in ("time", *names) if name not in data]:
        raise MeasureError(f"{path} holds no {', '.join(missing)}")
    return data


def transfer(folder):
    """Differential output of each code of the linearity sweep."""
    path = folder / "linearity_out.dat"
    data = measure.read_wrdata(path)
    if "v(outp)" not in data or "v(outn)" not in data:
        raise MeasureError(f"{path} holds no v(outp) and v(outn)")
    levels = post.differential(data)
    if "time" in data:
        # Code n is read post.READ before code n + 1 starts, as the bench reads it.
        instants = (np.arange(CODES) + 1) * post.HOLD - post.READ
        try:
            levels = measure.sample(data["time"], levels, instants)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    if len(levels) != CODES:
        raise MeasureError(f"{path} gives {len(levels)} codes, not {CODES}")
    return levels


def step_curve(folder):
    """Time and output in LSB of the step, the LSB taken from the two settled levels."""
    path = folder / "step_out.dat"
    data = wrdata(path, "v(outp)", "v(outn)")
    value = post.differential(data)
    try:
        high, low = measure.sample(data["time"], value, [STEP_DOWN - post.BEFORE_UPDATE, STEP_END - post.BEFORE_UPDATE])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    if high <= low:
        raise MeasureError(f"{path}: the output does not rise with the step")
    return data["time"], (value - low) / ((high - low) / LAST)


def wakeup_curve(folder):
    """Time from the release of pd, and the output in LSB from the settled full scale."""
    path = folder / "wakeup_out.dat"
    data = wrdata(path, "v(outp)", "v(outn)", "v(pd)")
    try:
        release = post.release_instant(data["time"], data["v(pd)"])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    value = post.differential(data)
    final = value[-1]
    if final <= 0:
        raise MeasureError(f"{path}: the output at code 255 is not positive at the end")
    after = data["time"] >= release
    # Code 255 sits half the differential swing above mid-scale, so one LSB is 2 * final / 255.
    return data["time"][after] - release, (value[after] - final) / (2 * final / LAST)


def read_csv(path, header, rows=None):
    with need(path).open() as stream:
        first = stream.readline().strip()
        if first.split(",") != header:
            raise MeasureError(f"{path}: the header is not {','.join(header)}")
        try:
            data = np.loadtxt(stream, delimiter=",", ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    if data.shape[1:] != (len(header),) or (rows is not None and len(data) != rows) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} does not hold {rows or 'some'} finite rows of {len(header)} columns")
    return {name: data[:, index] for index, name in enumerate(header)}


def model_inl(run):
    path = run.folder / "model_inl.csv"
    data = read_csv(path, INL_HEADER, CODES)
    if not np.array_equal(data["code"], np.arange(CODES)):
        raise MeasureError(f"{path}: the codes do not run from 0 to {LAST}")
    error = np.max(np.abs(data["model_inl_lsb"] - data["transistor_inl_lsb"]))
    if abs(error - figure(run, "model_inl_error_lsb")) > 1e-3:
        raise MeasureError(f"{path} differs by {error:.4f} LSB, but the log prints model_inl_error_lsb = "
                           f"{figure(run, 'model_inl_error_lsb')}")
    return data


def model_spectrum(run):
    path = run.folder / "model_spectrum.csv"
    data = read_csv(path, SPECTRUM_HEADER)
    frequency = data["frequency_mhz"]
    step = RATE_MHZ / 4096
    if len(frequency) < 1024 or frequency[0] != 0 or np.any(np.diff(frequency) <= 0) or abs(frequency[-1] - RATE_MHZ / 2) > 1.01 * step:
        raise MeasureError(f"{path} does not run from 0 to {RATE_MHZ / 2:g} MHz in rising bins")
    return data


# INPUTS
@dataclass
class Inputs:
    run: Path
    config: Config
    results: dict
    worst_inl: dict
    worst_sfdr: Run
    sfdr: float
    nominal_figures: dict
    steps: dict
    wakeups: dict
    standby: list
    baseline: dict
    layout: Path
    sources: list
    wiring: dict = field(default_factory=dict)


def gather(run, config, baseline, baseline_mc, layout, extracted):
    spec = need(run / "spec", "signoff run signoff/thinstep.toml leaves it")
    corners = list(config.corners)
    results = read_results(spec, config)
    for name in ("dnl", "inl", "full_scale", "full_scale_mismatch", "wakeup", "settling", "supply_current",
                 "powerdown_current", "powerdown_current_stretch", "powerdown_current_flipped", "unit_sigma",
                 "tail_msb", "tail_lsb", "wakeup_short", "wakeup_no_cpin", "wakeup_large_cpin", "sfdr",
                 "sfdr_stretch", "model_agreement", "function"):
        if name not in results:
            raise MeasureError(f"{spec / 'table.md'} has no row {config.row(name).about!r} ({name})")

    # Linearity
    linearity = runs_of(spec, "linearity", corners)
    nominal_runs = nominal(linearity, corners, spec / "linearity")
    worst_inl = {}
    for corner in corners:
        draws = [one for one in linearity if one.corner == corner and one.sample]
        if not draws:
            raise MeasureError(f"{spec / 'linearity'} has no mismatch draw at {corner}")
        chosen, value = worst_run(draws, "inl_lsb")
        levels = transfer(chosen.folder)
        curve = measure.inl(levels)
        if abs(np.max(np.abs(curve)) - abs(value)) > 1e-3:
            raise MeasureError(f"{chosen.folder}: the sweep gives |INL| {np.max(np.abs(curve)):.4f}, the log {value}")
        worst_inl[corner] = (chosen, measure.dnl(levels), curve)
    for one in linearity:
        for name in ("model_inl.csv", "model_spectrum.csv"):
            need(one.folder / name, "the linearity command writes it with the model")
        for name in MODEL_FIGURES:
            figure(one, name)
    worst_sfdr, sfdr = worst_run(linearity, "model_sfdr_dbc", lowest=True)
    model_inl(worst_sfdr)
    model_spectrum(worst_sfdr)
    nominal_figures = {name: {one.corner: (figure(one, name), one) for one in nominal_runs} for name in NOMINAL_FIGURES}

    # Step, wake-up and power-down
    step_runs = nominal(runs_of(spec, "step", corners), corners, spec / "step")
    nominal_figures |= {name: {one.corner: (figure(one, name), one) for one in step_runs} for name in STEP_FIGURES}
    steps = {one.corner: (one, *step_curve(one.folder)) for one in step_runs}
    wakeups = {one.corner: (one, *wakeup_curve(one.folder))
               for one in nominal(runs_of(spec, "wakeup", corners), corners, spec / "wakeup")}
    standby = [(one, figure(one, "ipd_vddd_ua")) for one in runs_of(spec, "powerdown", corners)]

    for block in BLOCKS:
        name = block.removeprefix("thinstep_")
        need(layout / f"layout_{name}.png", f"python3 layout/{name}.py --png doc/layout_{name}.png draws it")
    wiring = {block: net_capacitance(need(extracted / f"{block}.spice", "make extracted leaves it")) for block in BLOCKS}
    return Inputs(run, config, results, worst_inl, worst_sfdr, sfdr, nominal_figures, steps, wakeups,
                  standby, read_baseline(baseline, baseline_mc, config), layout, [run, baseline, baseline_mc, extracted],
                  wiring)


# Wire loads that the schematics carried before their blocks were drawn, in fF
ESTIMATES = {("thinstep_bias", "vbias"): 300, ("thinstep_switches", "outp"): 100, ("thinstep_switches", "outn"): 100,
             ("thinstep_drivers", "clock"): 15, ("thinstep_drivers", "clockb"): 15}
SUPPLY_NETS = ("vss", "vdda")
# Nets shown whatever their size: the mirror nodes that set the wake-up, and one driver's outputs
SHOWN = {"thinstep_bias": ("input", "gate", "cascode"), "thinstep_drivers": ("swp0", "swn0")}


def net_capacitance(path):
    """Total wiring capacitance of each net of an extracted netlist in fF, a capacitor counting on both its nets."""
    totals = {}
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) != 4:
            raise MeasureError(f"{path}:{number_}: a capacitor needs two nets and a value: {line}")
        try:
            farad = float(words[3])
        except ValueError:
            raise MeasureError(f"{path}:{number_}: {words[3]!r} is not a capacitance") from None
        if not np.isfinite(farad) or farad < 0:
            raise MeasureError(f"{path}:{number_}: {words[3]!r} is not a capacitance")
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + farad * 1e15
    if not totals:
        raise MeasureError(f"{path} holds no capacitor")
    return totals


def wiring_table(wiring, largest=3):
    """The largest signal nets of each block and every net that had an estimate."""
    lines = []
    for block, totals in wiring.items():
        signals = sorted((net for net in totals if net not in SUPPLY_NETS), key=lambda net: -totals[net])
        shown_nets = signals[:largest]
        shown_nets += [net for (owner, net) in ESTIMATES if owner == block and net not in shown_nets]
        shown_nets += [net for net in SHOWN.get(block, ()) if net in totals and net not in shown_nets]
        for net in shown_nets:
            estimate = ESTIMATES.get((block, net))
            lines.append([block, net, number(totals.get(net, 0.0)), "" if estimate is None else number(estimate)])
    return table(["Block", "Net", "Extracted, fF", "Estimate before, fF"], lines)


def read_baseline(folder, folder_mc, config):
    for path in (folder, folder_mc):
        need(path, BASELINE_HINT)

    def single(bench):
        found = runs_of(folder / "spec", bench, config.corners, BASELINE_HINT)
        if len(found) != 1:
            raise MeasureError(f"{folder / 'spec' / bench} holds {len(found)} runs, not one")
        return found[0]

    def sigmas(bench):
        found = [one for one in runs_of(folder_mc / "spec", bench, config.corners, BASELINE_HINT) if one.sample]
        if len(found) < 2 or len({one.corner for one in found}) != 1:
            raise MeasureError(f"{folder_mc / 'spec' / bench} does not hold two or more draws at one corner")
        return [figure(one, "sigma_pct") for one in found], found[0].corner

    tst, long, units = single("wakeup"), single("baseline_wakeup"), single("baseline_units")
    return {"corner": tst.corner, "views": sorted({view(tst), view(long), view(units)}),
            "wakeup": (figure(tst, "time_ns"), figure(long, "time_ns")),
            "vbias_settle": (figure(tst, "vbias_settle_ns"), figure(long, "vbias_settle_ns")),
            "unit_gate": (figure(units, "tst_unit_gate_um2"), figure(units, "long_unit_gate_um2")),
            "vbias_gate": (figure(units, "tst_vbias_gate_um2"), figure(units, "long_vbias_gate_um2")),
            "vbias_pf": (figure(units, "tst_vbias_pf"), figure(units, "long_vbias_pf")),
            "charge": (figure(units, "tst_charge_pc"), figure(units, "long_charge_pc")),
            "vbias": (figure(units, "tst_vbias_v"), figure(units, "long_vbias_v")),
            "rout": (figure(units, "tst_rout_mohm"), figure(units, "long_rout_mohm")),
            "sigma": (sigmas("unit_mc"), sigmas("baseline_unit_mc"))}


# PLOTS
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple"]


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    matplotlib.pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 8})
    return matplotlib.pyplot


def save(plt, figure_, path, source):
    from PIL import Image, PngImagePlugin

    figure_.tight_layout()
    buffer = io.BytesIO()
    figure_.savefig(buffer, format="png", dpi=100)
    plt.close(figure_)
    # 64 colours keep every plot far below 80 kB with no visible change to lines and text.
    picture = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    text = PngImagePlugin.PngInfo()
    text.add_text("Description", f"Generated by thinstep/datasheet.py from {source}; edit that script, not this file.")
    text.add_text("Source", source)
    picture.save(path, optimize=True, pnginfo=text)


def plot_linearity(plt, inputs, path, source):
    figure_, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for colour, (corner, (one, dnl, inl)) in zip(COLOURS, inputs.worst_inl.items()):
        left.plot(np.arange(1, CODES), dnl, color=colour, linewidth=0.8, label=one.label)
        right.plot(np.arange(CODES), inl, color=colour, linewidth=0.8, label=one.label)
    for axes, row, what in ((left, "dnl", "DNL"), (right, "inl", "INL")):
        limit = inputs.config.row(row).maximum
        for sign in (1, -1):
            axes.axhline(sign * limit, color="black", linestyle="--", linewidth=0.8)
        axes.set(xlabel="code", ylabel=f"{what} (LSB)", xlim=(0, LAST))
    right.legend(loc="lower right")
    save(plt, figure_, path, source)


def plot_step(plt, inputs, path, source):
    figure_, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for colour, (corner, (one, time, lsb)) in zip(COLOURS, inputs.steps.items()):
        left.plot(time * 1e9, lsb, color=colour, linewidth=0.8, label=corner)
        for edge, level, style in ((STEP_UP, LAST, "-"), (STEP_DOWN, 0, "--")):
            window = (time >= edge) & (time <= edge + 25e-9)
            right.plot((time[window] - edge) * 1e9, lsb[window] - level, color=colour, linestyle=style, linewidth=0.8)
    left.set(xlabel="time (ns)", ylabel="output (LSB)", xlim=(60, STEP_END * 1e9))
    left.legend(loc="center right")
    right.axhspan(-0.5, 0.5, color="grey", alpha=0.2)
    right.axvline(inputs.config.row("settling").maximum, color="black", linestyle="--", linewidth=0.8)
    right.set(xlabel="time from the switching edge (ns)", ylabel="error from the settled level (LSB)", ylim=(-4, 4), xlim=(0, 25))
    save(plt, figure_, path, source)


def plot_wakeup(plt, inputs, path, source):
    figure_, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    limit = inputs.config.row("wakeup").maximum
    for colour, (corner, (one, time, lsb)) in zip(COLOURS, inputs.wakeups.items()):
        for axes in (left, right):
            axes.plot(time * 1e9, lsb, color=colour, linewidth=0.8, label=corner)
    for axes in (left, right):
        axes.axvline(limit, color="black", linestyle="--", linewidth=0.8)
        axes.set(xlabel="time from the release of pd (ns)", xlim=(0, 1.5 * limit))
    right.axhspan(-0.5, 0.5, color="grey", alpha=0.2)
    left.set(ylabel="output from settled full scale (LSB)", ylim=(-LAST / 2 - 10, 10))
    right.set(ylabel="output from settled full scale (LSB)", ylim=(-3, 3))
    left.legend(loc="lower right")
    save(plt, figure_, path, source)


def plot_spectrum(plt, inputs, path, source):
    data = model_spectrum(inputs.worst_sfdr)
    figure_, axes = plt.subplots(figsize=(8, 3.2))
    axes.plot(data["frequency_mhz"], data["level_dbfs"], color="tab:blue", linewidth=0.7)
    tone = np.max(data["level_dbfs"])
    axes.axhline(tone - inputs.config.row("sfdr").minimum, color="black", linestyle="--", linewidth=0.8)
    axes.set(xlabel="frequency (MHz)", ylabel="level (dBFS)", xlim=(0, RATE_MHZ / 2))
    axes.set_ylim(bottom=max(np.min(data["level_dbfs"]), -160) - 5, top=5)
    axes.text(0.99, 0.95, f"SFDR {number(inputs.sfdr)} dBc, {inputs.worst_sfdr.label}", transform=axes.transAxes,
              horizontalalignment="right", verticalalignment="top")
    save(plt, figure_, path, source)


def plot_model_inl(plt, inputs, path, source):
    data = model_inl(inputs.worst_sfdr)
    figure_, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.plot(data["code"], data["transistor_inl_lsb"], color="tab:blue", linewidth=0.8, label="transistors")
    left.plot(data["code"], data["model_inl_lsb"], color="tab:orange", linewidth=0.8, linestyle="--", label="model")
    left.set(xlabel="code", ylabel="INL (LSB)", xlim=(0, LAST))
    left.legend()
    right.plot(data["code"], data["model_inl_lsb"] - data["transistor_inl_lsb"], color="tab:green", linewidth=0.8)
    limit = inputs.config.row("model_agreement").maximum
    for sign in (1, -1):
        right.axhline(sign * limit, color="black", linestyle="--", linewidth=0.8)
    right.set(xlabel="code", ylabel="model INL - transistor INL (LSB)", xlim=(0, LAST))
    save(plt, figure_, path, source)


PLOTS = {"linearity": plot_linearity, "step": plot_step, "wakeup": plot_wakeup, "spectrum": plot_spectrum,
         "model_inl": plot_model_inl}


# DOCUMENT
# The reference source of benches/include/reference.sp, and what a larger one does to wake-up (design notes).
REFERENCE_SOURCE = ("10 uA from a 2/2 um sg13_lv_pmos source on vdda (the benches' reference), with 0 to 0.5 pF on "
                    "its output, opened in power-down; a larger source device can miss the wake-up row, and an 8/8 um "
                    "source does")


def both_supplies(inputs):
    """The greatest vddd of the powerdown runs, and that added to the worst vdda against the stretch goal,
    as words; None where vdda was not measured."""
    vdda = inputs.results["powerdown_current"].worst
    if vdda is None:
        return None
    _, vddd = max(inputs.standby, key=lambda pair: pair[1])
    side = "above" if vdda + vddd > inputs.results["powerdown_current_stretch"].row.maximum else "within"
    return f"{vddd:.3g}", f"{vdda + vddd:.3g} uA, {side} the stretch goal"


def result_word(result, stretch=None, met_by=""):
    """The row's status and its stretch goal's; met_by says what meets a met stretch goal."""
    word = result.status
    if stretch is not None:
        word += f", stretch {stretch.status}" + (f" {met_by}" if met_by and stretch.status == "met" else "")
    return word


def limit_text(result, stretch=None):
    text = result.row.limit()
    return text + (f" (stretch {stretch.row.limit().replace('at most ', '').replace('at least ', '')})" if stretch else "")


def views(result):
    return ", ".join(sorted(set(result.views))) or "not run"


def corner_spread(inputs, result, stretch=None, parameter="", conditions=""):
    """Min over the corners, the typical corner, max over the corners."""
    if not result.entries:
        return worst_only(result, stretch, parameter, conditions)
    values = result.nominal()
    typical = values.get(inputs.config.typical)
    if not values or (len(values) == 1 and typical is None):
        return worst_only(result, stretch, parameter, conditions)
    least, most = (min(values.values()), max(values.values())) if len(values) > 1 else (None, None)
    return [parameter, conditions, number(least), number(typical), number(most), result.row.unit,
            limit_text(result, stretch), result_word(result, stretch), f"{result.row.bench}, {views(result)}"]


def worst_only(result, stretch=None, parameter="", conditions="", met_by=""):
    """The worst value with its corner, in the column of the bound that it is held to."""
    if not result.entries:
        return [parameter, conditions, "", "", "", result.row.unit, limit_text(result, stretch), "not measured", "not run"]
    cells = ["", "", ""]
    cells[0 if result.row.minimum is not None and result.row.maximum is None else 2] = number(result.worst)
    count = len(result.entries)
    corners = {entry.corner for entry in result.draws()}
    each = f" ({count // len(corners)} a corner)" if corners and count % len(corners) == 0 and len(corners) > 1 else ""
    draws = f"worst of {count} draws{each}, at " if result.draws() else "worst, at " if count > 1 else "at "
    missed = sum(result.row.outside(value) for value in result.values())
    word = result_word(result, stretch, met_by) + (f", {missed} of {count} outside" if missed and count > 1 else "")
    return [parameter, f"{conditions}; {draws}{result.where}".lstrip("; "), *cells, result.row.unit,
            limit_text(result, stretch), word, f"{result.row.bench}, {views(result)}"]


def band(result, parameter, conditions):
    """Least and greatest of every run, each with its run."""
    if not result.entries:
        return worst_only(result, None, parameter, conditions)
    least = min(result.entries, key=lambda entry: entry.value)
    most = max(result.entries, key=lambda entry: entry.value)
    missed = sum(result.row.outside(value) for value in result.values())
    word = result.status + (f", {missed} of {len(result.entries)} outside" if missed else "")
    runs = "draws" if all(entry.sample for entry in result.entries) else "runs"
    return [parameter, f"{conditions}; {len(result.entries)} {runs}, least at {least.label}, greatest at {most.label}",
            number(least.value), "", number(most.value), result.row.unit, limit_text(result), word,
            f"{result.row.bench}, {views(result)}"]


def gain_error(result, parameter, conditions):
    """Least and greatest full scale of every draw against 255 x 1.25 uA, in percent, with the sigma of the draws."""
    if not result.entries:
        return [parameter, conditions, "", "", "", "%", "", "not measured", "not run"]
    ideal = 255 * 1.25
    values = np.array(result.values())
    errors = 100 * (values / ideal - 1)
    corners = {}
    for entry in result.entries:
        corners.setdefault(entry.corner, []).append(entry.value)
    sigmas = [100 * np.std(draws, ddof=1) / np.mean(draws) for draws in corners.values() if len(draws) > 1]
    spread = f", sigma within a corner {number(max(sigmas))} % at most" if sigmas else ""
    return [parameter, f"{conditions}; {len(values)} draws{spread}", number(errors.min()), "",
            number(errors.max()), "%", "", "as measured", f"{result.row.bench}, {views(result)}"]


def logged(inputs, name, parameter, conditions, unit, model=False, bench="linearity"):
    """A figure of the logs without mismatch, over the corners."""
    values = inputs.nominal_figures[name]
    typical = values[inputs.config.typical][0]
    numbers = [value for value, _ in values.values()]
    where = "model" if model else ", ".join(sorted({view(one) for _, one in values.values()}))
    return [parameter, conditions, number(min(numbers)), number(typical), number(max(numbers)), unit, "", "",
            f"{bench}, {where}"]


def characteristics(inputs):
    results = inputs.results
    standby = max(inputs.standby, key=lambda pair: pair[1])
    together = both_supplies(inputs)
    return [
        corner_spread(inputs, results["full_scale"], parameter="Full scale, no mismatch",
                      conditions="10 uA into iref, stated against the measured pin current"),
        band(results["full_scale_mismatch"], "Full scale over mismatch", "10 uA into iref, every corner"),
        gain_error(results["full_scale_mismatch"], "Gain error over mismatch", "against 255 x 1.25 uA, every corner"),
        logged(inputs, "pin_ua", "Pin current into iref", "no mismatch, from the bench reference", "uA"),
        worst_only(results["dnl"], parameter="DNL, worst code", conditions="every corner"),
        worst_only(results["inl"], parameter="INL, endpoint fit", conditions="every corner"),
        corner_spread(inputs, results["function"], parameter="Code step error of a 50 MS/s ramp", conditions="no mismatch"),
        worst_only(results["sfdr"], results["sfdr_stretch"], "SFDR",
                   f"-1 dBFS at {TONE_MHZ} MHz, 50 MS/s, every corner"),
        worst_only(results["model_agreement"], parameter="Model INL against transistor INL",
                   conditions="same draw, every code"),
        corner_spread(inputs, results["settling"], parameter="Full-scale step settling to 0.5 LSB", conditions="no mismatch"),
        logged(inputs, "settle_lag_ns", "Settling lag, driver delay and output time constant",
               "error area of a one-LSB change over its size, driver step", "ns", model=True),
        logged(inputs, "glitch_major_pvs", "Glitch impulse, code 127 to 128",
               "mean error area of the two directions, driver step", "pV s", model=True),
        logged(inputs, "glitch_full_scale_pvs", "Glitch impulse, full-scale step",
               "area against the step's direction, the larger of up and down", "pV s", bench="step"),
        logged(inputs, "glitch_full_scale_peak_lsb", "Glitch peak, full-scale step",
               "against the step's direction", "LSB", bench="step"),
        logged(inputs, "clock_feedthrough_lsb", "Clock feedthrough", "code held, peak", "LSB", bench="step"),
        logged(inputs, "noise_nv_rthz", "Output noise density", "mid-scale, estimate from .noise", "nV/rtHz"),
        corner_spread(inputs, results["wakeup"], parameter="Wake-up to 0.5 LSB of full scale",
                      conditions="after 300 ns of power-down, 0.2 pF on the reference"),
        worst_only(results["wakeup_short"], parameter="Wake-up after the shortest power-down",
                   conditions="20 ns of power-down"),
        worst_only(results["wakeup_no_cpin"], parameter="Wake-up, no capacitance on the reference",
                   conditions="0 pF"),
        worst_only(results["wakeup_large_cpin"], parameter="Wake-up, largest capacitance on the reference",
                   conditions="0.5 pF"),
        corner_spread(inputs, results["supply_current"], parameter="Analog supply current (vdda)",
                      conditions="50 MS/s, every bit toggling every cycle"),
        worst_only(results["powerdown_current"], results["powerdown_current_stretch"],
                   "Power-down current, vdda", "clock stopped, 20 us after pd", met_by="by vdda alone"),
        ["Power-down current, vddd", f"clock stopped, 20 us after pd; the bench's kit buffers, without the logic's "
         f"own cells; at {standby[0].label}", "", "", number(standby[1]), "uA", "",
         f"with vdda {together[1]}" if together else "", f"powerdown, {view(standby[0])}"],
        worst_only(results["powerdown_current_flipped"], parameter="Power-down current, vdda, latches flipped",
                   conditions="latches started in the opposite state"),
        band(results["unit_sigma"], "Unit current sigma over mean", "200 single units a draw"),
        corner_spread(inputs, results["tail_msb"], parameter="Lowest tail voltage, MSB cell", conditions="through the full-scale step"),
        corner_spread(inputs, results["tail_lsb"], parameter="Lowest tail voltage, 1-unit cell", conditions="through the full-scale step"),
    ]


def compliance(inputs, own):
    lines = []
    for result in inputs.results.values():
        if result.row.own != own:
            continue
        worst = f"{number(result.worst)} {result.row.unit}".strip() if result.worst is not None else ""
        status = result.status + " (stretch)" * result.row.stretch
        if result.row.name == "powerdown_current_stretch" and result.status == "met":
            vddd, both = both_supplies(inputs)
            status = (f"stretch met by vdda alone; with vddd ({vddd} uA, the bench's kit buffers, without the "
                      f"logic's own cells) {both}")
        lines.append([result.row.name, result.row.about.replace("|", "\\|"), f"{result.row.limit()} {result.row.unit}".strip(),
                      worst, result.where, status, views(result) if result.entries else ""])
    return table(["Row", "Requirement", "Limit", "Worst", "Where", "Result", "View"], lines)


def open_rows(inputs):
    missed, absent = [], []
    for result in inputs.results.values():
        if result.status == "missed":
            missed.append(f"- {result.row.name} is missed: {number(result.worst)} {result.row.unit} at {result.where}, "
                          f"against {result.row.limit()} {result.row.unit}" + " (stretch goal)" * result.row.stretch + ".")
        elif result.status == "not measured":
            absent.append(f"- {result.row.name} is not measured in this run ({result.row.about.replace('|', '')}).")
    return missed + absent


def baseline_section(inputs):
    base = inputs.baseline
    (tst_sigma, corner), (long_sigma, _) = base["sigma"]

    def pair(key, unit):
        return [number(base[key][0]) + f" {unit}", number(base[key][1]) + f" {unit}"]

    lines = [["Wake-up to 0.5 LSB", *pair("wakeup", "ns")],
             ["vbias settling", *pair("vbias_settle", "ns")],
             ["Gate area a unit", *pair("unit_gate", "um2")],
             ["Gate area on vbias (array and bank)", *pair("vbias_gate", "um2")],
             ["vbias capacitance at the operating point", *pair("vbias_pf", "pF")],
             ["Charge to bring vbias up from 0 V", *pair("charge", "pC")],
             ["vbias", *pair("vbias", "V")],
             ["Unit output resistance", *pair("rout", "MOhm")],
             [f"Unit current sigma, {corner}, {len(tst_sigma)} draws of 200 units",
              f"{number(min(tst_sigma))} to {number(max(tst_sigma))} %", f"{number(min(long_sigma))} to {number(max(long_sigma))} %"]]
    return table(["Figure", "TST", "Long channel"], lines)


def document(inputs, names, layout_link, sources):
    config, results = inputs.config, inputs.results
    corners = list(config.corners.values())
    typical = config.corners[config.typical]
    supply = [corner.vdd for corner in corners]
    logic = [corner.vddd for corner in corners]
    temps = [corner.temp for corner in corners]
    short, no_cpin, large_cpin = results["wakeup_short"], results["wakeup_no_cpin"], results["wakeup_large_cpin"]
    base = inputs.baseline
    arrays = "schematics" if base["views"] == ["schematic"] else " and ".join(base["views"])
    inl_words = ", ".join(f"{one.label} ({np.max(np.abs(curve)):.3f} LSB)" for one, _, curve in inputs.worst_inl.values())
    model_error = figure(inputs.worst_sfdr, "model_inl_error_lsb")

    def wake(result):
        if not result.entries:
            return "not measured"
        return f"{number(result.worst)} ns at {result.where}, {result.status}"

    text = [
        f"<!-- Generated by thinstep/datasheet.py from {sources}; edit that script, not this file. -->",
        "# thinstep datasheet",
        "",
        "thinstep is an 8-bit, 50 MS/s differential current-steering DAC on IHP SG13G2. Its 255 unit sources are "
        "T-shaped transistor (TST) stacks, each a 1.0/0.5 um drain-side device over four 0.5/1.3 um source-side "
        "devices on one gate, sized to the W/L of a 0.5/5.2 um device. Fifteen unary cells of 16 units and binary "
        "cells of 8, 4, 2 and 1 units are steered by NMOS switches into two 1 kOhm rppd loads. Full scale is 320 uA "
        "(1.25 uA per LSB), set by a 10 uA reference current into iref. Power-down (pd) turns the bias and the "
        "sources off between bursts of the radio, and the wake-up after its release is a row of the specification.",
        "",
        f"Every figure comes from the signoff run in `{shown(inputs.run)}`{inputs.source}, except the comparison with the "
        "long-channel baseline, which comes from `make baseline`. The View column names the netlist. In the extracted "
        "core view the bias block, the source array, the drivers and the switches with their loads are each "
        "extracted from their layouts with their wiring capacitance, and only the wiring between the blocks is left "
        "out. The model view is "
        "the numpy and scipy error model, fitted to the block runs of the same corner and mismatch draw. Limits are "
        "the specification's, and own rows are bars that the project adds.",
        "",
        "## Pins",
        "",
        table(["Pin", "Direction", "Description"], [
            ["vdda", "supply", "analog supply"],
            ["vddd", "supply", "logic supply"],
            ["vss", "ground", "common ground"],
            ["iref", "in", f"reference current into the pin: {REFERENCE_SOURCE}"],
            ["pd", "in", "power-down, active high"],
            ["clk", "in", "sample clock, held low in power-down"],
            ["d[7:0]", "in", "offset-binary code, sampled on the rising edge of clk"],
            ["rst_n", "in", "asynchronous reset of the logic to mid-scale, active low"],
            ["outp", "out", "positive output, 1 kOhm rppd to vdda"],
            ["outn", "out", "negative output, 1 kOhm rppd to vdda"],
        ]),
        "",
        "A code sampled on a rising edge of clk reaches the output at the next falling edge, half a period plus the "
        "drivers' delay later. A high data bit steers its cell to outn, so outp - outn rises with the code.",
        "",
        "## Operating conditions",
        "",
        table(["Parameter", "Min", "Typ", "Max", "Unit", "Held by"], [
            ["Analog supply vdda", number(min(supply)), number(typical.vdd), number(max(supply)), "V", "the corners below"],
            ["Logic supply vddd", number(min(logic)), number(typical.vddd), number(max(logic)), "V", "the corners below"],
            ["Temperature", number(min(temps)), number(typical.temp), number(max(temps)), "C", "the corners below"],
            ["Sample rate", "", "", "50", "MS/s", "ramp, step and supply benches"],
            [f"Reference current into iref: {REFERENCE_SOURCE}", "", number(post.REFERENCE * 1e6), "", "uA",
             "every bench of the whole DAC"],
            ["Capacitance on the reference's output", "0", "0.2", "0.5", "pF",
             f"wakeup_no_cpin ({wake(no_cpin)}), wakeup_large_cpin ({wake(large_cpin)})"],
            ["Power-down time on pd", "20", "", "", "ns", f"wakeup_short ({wake(short)})"],
            ["Load on each output", "", "1", "", "pF", "every bench of the whole DAC"],
        ]),
        "",
        "The corners of every run are:",
        "",
        table(["Corner", "Process", "Supply", "Temperature"],
              [[corner.name, corner.process, f"{number(corner.vdd)} V", f"{number(corner.temp)} C"] for corner in corners]),
        "",
        "## Electrical characteristics",
        "",
        f"Min, Typ and Max are taken over the corners without mismatch, Typ at the {config.typical} corner. Figures over "
        "mismatch are the worst of the fixed-seed draws, named with their corner and draw. A figure without a limit is stated, not held to a bar.",
        "",
        table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Result", "Bench, view"], characteristics(inputs)),
        "",
        "## Rows of the specification",
        "",
        compliance(inputs, own=False),
        "",
        "## Own rows",
        "",
        compliance(inputs, own=True),
        "",
    ]
    missed = open_rows(inputs)
    if missed:
        text += ["Rows not met in this run:", "", *missed, ""]
    text += [
        "## Static linearity",
        "",
        f"![DNL and INL]({names['linearity']})",
        "",
        f"DNL and INL of the draw with the worst |INL| at each corner: {inl_words}. The dashed lines are the "
        "limits.",
        "",
        "## Full-scale step",
        "",
        f"![Full-scale step]({names['step']})",
        "",
        "The step from code 0 to 255 and back at each corner without mismatch, in LSB of that run (left), and the "
        "error from the settled level after each switching edge, rising solid and falling dashed (right). The band "
        f"is 0.5 LSB, and the dashed line is the {number(config.row('settling').maximum)} ns limit.",
        "",
        "## Wake-up",
        "",
        f"![Wake-up]({names['wakeup']})",
        "",
        "The output at code 255 after pd is released, in LSB from its settled full scale, at each corner without "
        "mismatch. The output starts 127.5 LSB below full scale, so the axis is linear within 1 LSB and logarithmic "
        f"beyond. The band is 0.5 LSB, and the dashed line is the {number(config.row('wakeup').maximum)} ns limit.",
        "",
        "## Model spectrum",
        "",
        f"![Model spectrum]({names['spectrum']})",
        "",
        f"Spectrum of the model for a -1 dBFS tone at {TONE_MHZ} MHz, 50 MS/s, 4096 points, for "
        f"{inputs.worst_sfdr.label}, the run with the lowest SFDR of all linearity runs ({number(inputs.sfdr)} dBc). "
        f"The dashed line lies {number(config.row('sfdr').minimum)} dB below the tone.",
        "",
        f"![Model INL against transistor INL]({names['model_inl']})",
        "",
        f"INL of the model and of the transistors for the same run, {inputs.worst_sfdr.label}, and their difference "
        f"(largest {number(model_error)} LSB), with the {number(config.row('model_agreement').maximum)} LSB limit "
        "dashed.",
        "",
        "## Layout",
        "",
        "Each block is drawn by its own klayout.db script under layout/ and simulated extracted, capacitance only.",
        "",
        f"![Source array]({layout_link}/layout_array.png)",
        "",
        "The source array: 255 units and the dummy ring on one poly pitch, rows mirrored in pairs on a shared vbias "
        "line. Tail k leaves the bottom edge between columns k - 1 and k, so the switch pairs below sit on the site "
        "pitch in tail order.",
        "",
        f"![Bias block]({layout_link}/layout_bias.png)",
        "",
        "The bias block: the bank as five rows of the array unit's fingers (left), the PMOS mirror with end dummies "
        "(top), the NMOS stacks and the boost timer (right), and the boost switch and resistor beside the vbias "
        "strap on the left edge.",
        "",
        f"![Switches]({layout_link}/layout_switches.png)",
        "",
        "The switches: each pair under its tail's exit, outp and outn side by side through every cell, and the two "
        "loads interleaved between dummy segments at the left end.",
        "",
        f"![Drivers]({layout_link}/layout_drivers.png)",
        "",
        "The drivers: 19 identical cells on the same pitch, each under its switch pair, with the clock buffer under "
        "cell 9 feeding the spines from the middle.",
        "",
        "The largest extracted nets of each block (Magic, total wiring capacitance of the net), and the estimates "
        "that the schematics carried before the blocks were drawn:",
        "",
        wiring_table(inputs.wiring),
        "",
        "## TST against the long-channel baseline",
        "",
        f"Both arrays are simulated as {arrays} without wiring loads at {base['corner']} by `make baseline`. "
        "The baseline unit is one 0.55/6.0 um sg13_lv_nmos, the equivalent W/L of the TST, and both arrays share one "
        "bias block. The output resistance is read at the typical tail voltage.",
        "",
        baseline_section(inputs),
        "",
        "## How the figures are obtained",
        "",
        "- Linearity: a command bench sweeps the codes at each corner, once without mismatch and once for each "
        "fixed-seed draw. Code n is held from n x 10 ns and read 0.5 ns before the next code. DNL and INL use the "
        "endpoint fit. Full scale is the sum of the 19 cell currents scaled to exactly 10 uA from the pin current "
        "measured in the same run, and the pin current is listed beside it.",
        "- Model: in the same run, the model is fitted to block runs of that corner and draw (cell currents, output "
        "resistance, a driver step and .noise). Its INL is compared with the transistor sweep code by code. SFDR comes "
        "from a 4096-point spectrum of the model output, with the fitted settling, glitches and noise. The settling "
        "lag and the glitch impulse of the major transition come from the model's driver step, and the "
        "full-scale glitch and the clock feedthrough from the step bench.",
        "- Noise: ngspice has no periodic noise analysis and its devices are silent in transient, so the noise "
        "density is an estimate from .noise at mid-scale.",
        "- Step: code 0 to 255 at 80 ns and back at 140 ns. Settling is the time from the edge to the last entry "
        "into 0.5 LSB of the settled level, the LSB taken from the settled levels of the run.",
        "- Wake-up: pd is held for 300 ns at code 255 with the clock stopped, then released. Wake-up is the time "
        "from the release to the last entry into 0.5 LSB of the settled full scale. The cases with 20 ns of "
        "power-down and with 0 or 0.5 pF on the reference run at the corner where each is slowest.",
        "- Supply current: the average vdda current over 100 to 420 ns with every bit toggling every cycle at 50 MS/s.",
        "- Power-down current: the vdda and vddd currents 20 us after pd is asserted, with the clock stopped.",
        "- Unit sigma: 200 single TST units a draw with the four mismatch terms of the kit.",
        "- Baseline: the same wake-up bench on the long-channel array, and the vbias load, charge and unit output "
        "resistance of both arrays at their operating points.",
        "",
    ]
    return "\n".join(text)


# MAIN
def render(inputs, output):
    output.mkdir(parents=True, exist_ok=True)
    sources = ", ".join(shown(path) for path in inputs.sources)
    names = {key: f"datasheet_{key}.png" for key in PLOTS}
    plt = pyplot()
    for key, plot in PLOTS.items():
        plot(plt, inputs, output / names[key], sources)
    link = os.path.relpath(inputs.layout.resolve(), output.resolve())
    (output / "datasheet.md").write_text(document(inputs, names, link, sources))
    return [output / "datasheet.md", *(output / name for name in names.values())]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thinstep.datasheet", description="Writes the datasheet of thinstep.")
    parser.add_argument("run", nargs="?", type=Path, default=SIGNOFF / "thinstep", help="folder of a signoff run")
    parser.add_argument("--output", type=Path, default=ROOT / "doc", help="folder of datasheet.md and its plots")
    parser.add_argument("--baseline", type=Path, default=SIGNOFF / "thinstep.sim.wakeup+baseline_wakeup+baseline_units",
                        help="folder of the wake-up and unit runs of make baseline")
    parser.add_argument("--baseline-mc", type=Path, default=SIGNOFF / "thinstep.sim.unit_mc+baseline_unit_mc",
                        help="folder of the unit Monte Carlo runs of make baseline")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "thinstep.toml")
    parser.add_argument("--layout", type=Path, default=ROOT / "doc", help="folder of the layout pictures of the four blocks")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of Magic's netlists of the four blocks (make extracted)")
    parser.add_argument("--source", default="", help="where the run was made, such as a CI run and its commit")
    arguments = parser.parse_args(argv)
    _printed.clear()
    _views.clear()
    try:
        config = read_config(arguments.config)
        inputs = gather(arguments.run, config, arguments.baseline, arguments.baseline_mc, arguments.layout,
                        arguments.extracted)
        inputs.source = f" ({arguments.source})" if arguments.source else ""
        written = render(inputs, arguments.output)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
