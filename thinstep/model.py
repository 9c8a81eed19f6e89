"""Error and noise model of the DAC, fitted to the block runs of one corner and one mismatch draw."""

import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from . import measure
from .post import HOLD, READ, gate_names

CELLS = 19
WEIGHTS = np.array([16] * 15 + [1, 2, 4, 8])
UNARY = np.arange(CELLS) < 15

SWEEP = 256

# BLOCK RUNS
# Cell patterns held after the sweep: (code, load supply raised by volts). A cell whose bit is set
# steers its current to outn, so code 255 loads outn alone and code 0 outp alone.
PATTERNS = ((255, 0.0), (255, 0.16), (255, 0.32), (0, 0.32), (0, 0.16), (0, 0.0), (127, 0.0), (128, 0.0))
NOISE_CODE = 128
# Codes of the driver step, one a clock cycle; the first two write every latch.
STEP_CODES = (127, 127, 128, 127)
PERIOD = 20e-9
FIRST_FALL = 20e-9
BEFORE_UPDATE = 0.2e-9

# TONE
RATE = 1 / PERIOD
RECORD = 4096
TONE_BIN = 401
TONE_DBFS = -1.0
NOISE_SEED = 7


def bits(code):
    """Cell states of a code: 1 where the cell steers to outn."""
    if not 0 <= code <= 255:
        raise measure.MeasureError(f"code {code} outside 0 to 255")
    msb = code >> 4
    return np.array([int(msb > k) for k in range(15)] + [(code >> j) & 1 for j in range(4)])


BITS = np.array([bits(code) for code in range(256)])


# STATIC PART
class Side:
    """The cells into one output node, and its load.

    Each cell's current is a quadratic in the node voltage through the three patterns that load
    this node alone, and the load's resistance a line in its current through every pattern at the
    nominal load supply.
    """

    def __init__(self, voltages, currents, load_points):
        voltages, currents = np.asarray(voltages, dtype=float), np.asarray(currents, dtype=float)
        if len(voltages) != 3 or currents.shape != (3, CELLS) or np.ptp(voltages) < 0.05:
            raise measure.MeasureError("a side needs three patterns at distinct node voltages")
        if np.any(currents.sum(axis=1) <= 0):
            raise measure.MeasureError("no current flows into a side in a pattern that loads it")
        self.cells = [np.polyfit(voltages, currents[:, k], 2) for k in range(CELLS)]
        load_current, load_resistance = np.asarray(load_points, dtype=float).T
        if len(load_current) < 2 or np.ptp(load_current) <= 0:
            raise measure.MeasureError("the load needs two patterns at different currents")
        if np.any(load_resistance <= 0):
            raise measure.MeasureError("a load resistance is not positive")
        self.load = np.polyfit(load_current, load_resistance, 1)

    def current(self, on, voltage):
        return sum(np.polyval(self.cells[k], voltage) for k in np.flatnonzero(on))

    def node(self, on, supply):
        """Node voltage where the load's drop carries the cells' current at that voltage."""
        if not np.any(on):
            return supply

        def balance(voltage):
            current = self.current(on, voltage)
            return supply - np.polyval(self.load, current) * current - voltage

        return optimize.brentq(balance, supply - 1.0, supply, xtol=1e-12)


def transfer(outp, outn, supply):
    """Differential output v(outp) - v(outn) at every code."""
    return np.array([outp.node(1 - BITS[code], supply) - outn.node(BITS[code], supply) for code in range(256)])


def cell_model(patterns):
    """outp and outn sides from the pattern reads: dicts with code, offset, vload, outp, outn, cells."""
    by_key = {(pattern["code"], round(pattern["offset"], 3)): pattern for pattern in patterns}
    missing = [key for key in ((code, round(offset, 3)) for code, offset in PATTERNS) if key not in by_key]
    if missing:
        raise measure.MeasureError(f"no pattern read for code and offset {missing[0]}")
    supply = by_key[(0, 0.0)]["vload"]
    sides = {}
    for name, code, on in (("outp", 0, lambda code: 1 - BITS[code]), ("outn", 255, lambda code: BITS[code])):
        loaded = [by_key[(code, round(offset, 3))] for offset in sorted({offset for c, offset in PATTERNS if c == code})]
        voltages = [pattern[name] for pattern in loaded]
        currents = [pattern["cells"] for pattern in loaded]
        load_points = []
        for pattern in patterns:
            mask = on(pattern["code"]).astype(bool)
            if abs(pattern["offset"]) < 1e-9 and np.any(mask):
                current = pattern["cells"][mask].sum()
                load_points.append((current, (pattern["vload"] - pattern[name]) / current))
        sides[name] = Side(voltages, currents, load_points)
    return sides["outp"], sides["outn"], supply


# DYNAMIC PART
def transition_features(before, after):
    """Signed weight of the cells that switch, and weight of the binary cells that switch, in LSB."""
    change = BITS[after] - BITS[before]
    return np.array([np.sum(WEIGHTS * change), np.sum(WEIGHTS * np.abs(change) * ~UNARY)], dtype=float)


def step_response(time, value, codes=STEP_CODES, first_fall=FIRST_FALL, period=PERIOD):
    """Error areas of each code change in the driver step, and its held levels and clock feedthrough.

    The error area of a change is the integral over the period after the clock edge of the output
    less its level just before the next update. A linear settling with time constant tau gives
    -tau times the change, and a glitch adds its own area.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    edges = first_fall + period * np.arange(len(codes))
    if len(time) < 10 or time[-1] < edges[-1] + period - BEFORE_UPDATE:
        raise measure.MeasureError("the step record ends before its last code has settled")
    levels = measure.sample(time, value, edges + period - BEFORE_UPDATE)
    changes = []
    for index in range(1, len(codes)):
        if codes[index] == codes[index - 1]:
            continue
        first, last = edges[index], edges[index] + period - BEFORE_UPDATE
        grid, window = measure.window(time, value, first, last)
        initial, final = levels[index - 1], levels[index]
        against, peak = measure.excursion(time, value, first, last, initial, final)
        changes.append({"before": codes[index - 1], "after": codes[index], "area": measure.area(grid, window - final),
                        "against": against, "peak_against": peak})
    if not changes:
        raise measure.MeasureError("the step holds no code change")
    # Clock feedthrough from the cycles that repeat a code
    held = [index for index in range(1, len(codes)) if codes[index] == codes[index - 1]]
    feedthrough = 0.0
    for index in held:
        grid, window = measure.window(time, value, edges[index] - period / 2, edges[index] + period - BEFORE_UPDATE)
        feedthrough = max(feedthrough, float(np.max(np.abs(window - levels[index]))))
    return changes, levels, feedthrough


class Dynamics:
    """Error area of a code change: the settling of the code step, and a glitch that grows with
    the weight of the binary cells that switch, whichever way they go.

    A fit of six codes at typ gave the unary cells about a tenth of the binary cells' glitch for
    each unit switched, so the unary glitch is left out and the driver step needs only the major
    transition in both directions.
    """

    def __init__(self, changes):
        features = np.array([transition_features(change["before"], change["after"]) for change in changes])
        areas = np.array([change["area"] for change in changes])
        if np.linalg.matrix_rank(features) < features.shape[1]:
            raise measure.MeasureError("the step's code changes cannot separate settling from glitch")
        self.coefficients, *_ = np.linalg.lstsq(features, areas, rcond=None)

    def area(self, before, after):
        return transition_features(before, after) @ self.coefficients


# NOISE
def noise_rms(frequency, density, band=RATE / 2):
    """RMS of an output noise density (V/rtHz) over its record up to band."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[-1] < band:
        raise measure.MeasureError("the noise record does not reach the band edge")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise measure.MeasureError("the noise density is negative or not finite")
    grid, power = measure.window(frequency, density ** 2, frequency[0], band)
    return float(np.sqrt(measure.area(grid, power)))


# SPECTRUM
def tone_codes(record=RECORD, tone_bin=TONE_BIN, level_dbfs=TONE_DBFS):
    """Offset-binary codes of a coherent sine at level_dbfs."""
    phase = 2 * np.pi * tone_bin * np.arange(record) / record
    amplitude = 127.5 * 10 ** (level_dbfs / 20)
    return np.clip(np.round(127.5 + amplitude * np.sin(phase)), 0, 255).astype(int)


def output_samples(levels, codes, dynamics=None, noise=0.0, period=PERIOD, seed=NOISE_SEED):
    """Mean output over each sample period: the static level, the change's error area over the period, and noise."""
    samples = np.asarray(levels, dtype=float)[codes]
    if dynamics is not None:
        previous = np.roll(codes, 1)
        samples = samples + np.array([dynamics.area(before, after) for before, after in zip(previous, codes)]) / period
    if noise > 0:
        samples = samples + np.random.default_rng(seed).normal(0.0, noise, len(samples))
    return samples


def spectrum(samples, full_scale):
    """Power of each bin from DC to half the rate, in dB against a full-scale sine of peak full_scale / 2."""
    samples = np.asarray(samples, dtype=float)
    amplitude = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / len(samples)
    return 20 * np.log10(np.maximum(amplitude, 1e-30) / (full_scale / 2))


def sfdr(levels_db, tone_bin=TONE_BIN):
    """Tone against the largest other bin, DC excluded, in dB."""
    levels_db = np.asarray(levels_db, dtype=float)
    others = np.delete(levels_db[1:], tone_bin - 1)
    return float(levels_db[tone_bin] - others.max())


# RUN FILES
def _pattern_reads(folder, vdd):
    data = measure.read_wrdata(folder / "linearity_out.dat") | measure.read_wrdata(folder / "linearity_cells.dat")
    for path in sorted(folder.glob("linearity_gates_*.dat")):
        data |= measure.read_wrdata(path)
    needed = ["time", "v(outp)", "v(outn)", "v(vload)"] + [f"i(vsense{k})" for k in range(CELLS)]
    absent = [name for name in needed if name not in data]
    if absent:
        raise measure.MeasureError(f"the linearity run wrote no {absent[0]}")
    instants = (SWEEP + np.arange(len(PATTERNS)) + 1) * HOLD - READ
    read = {name: measure.sample(data["time"], data[name], instants) for name in data if name != "time"}
    for name in gate_names():
        if name not in read:
            raise measure.MeasureError(f"{name} was not written")
        bad = measure.mid_rail(read[name], vdd)
        if len(bad):
            raise measure.MeasureError(f"{name} lies between 10 % and 90 % of vdda in pattern {bad[0]}")
    patterns = []
    for index, (code, offset) in enumerate(PATTERNS):
        patterns.append({"code": code, "offset": offset, "vload": read["v(vload)"][index],
                         "outp": read["v(outp)"][index], "outn": read["v(outn)"][index],
                         "cells": np.array([read[f"i(vsense{k})"][index] for k in range(CELLS)])})
    if abs(patterns[-1]["vload"] - vdd) > 1e-6:
        raise measure.MeasureError("the load supply is not back at vdd for the last pattern")
    return patterns


def transistor_levels(folder):
    data = measure.read_wrdata(folder / "linearity_out.dat")
    instants = (np.arange(SWEEP) + 1) * HOLD - READ
    return measure.sample(data["time"], data["v(outp)"] - data["v(outn)"], instants)


def _step_reads(folder, vdd):
    data = measure.read_wrdata(folder / "model_step_out.dat") | measure.read_wrdata(folder / "model_step_gates.dat")
    edges = FIRST_FALL + PERIOD * np.arange(len(STEP_CODES))
    for name in gate_names():
        if name not in data:
            raise measure.MeasureError(f"{name} was not written in the step")
        bad = measure.mid_rail(measure.sample(data["time"], data[name], edges + PERIOD - BEFORE_UPDATE), vdd)
        if len(bad):
            raise measure.MeasureError(f"{name} lies between 10 % and 90 % of vdda before update {bad[0]} of the step")
    return data["time"], data["v(outp)"] - data["v(outn)"]


def _noise_reads(folder):
    data = measure.read_wrdata(folder / "model_noise.dat")
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise measure.MeasureError("model_noise.dat holds no frequency and onoise_spectrum")
    return data["frequency"], data["onoise_spectrum"]


def _write_csv(path, header, columns, formats):
    rows = [",".join(format_ % value for format_, value in zip(formats, row)) for row in zip(*columns)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def run(folder, vdd):
    """Fits the model to the block runs in folder, prints its figures and writes its tables."""
    outp, outn, supply = cell_model(_pattern_reads(folder, vdd))
    levels = transfer(outp, outn, supply)
    measured = transistor_levels(folder)
    model_inl, measured_inl = measure.inl(levels), measure.inl(measured)
    model_dnl, measured_dnl = measure.dnl(levels), measure.dnl(measured)
    lsb_volts = measure.lsb(levels)

    time, value = _step_reads(folder, vdd)
    changes = step_response(time, value)[0]
    dynamics = Dynamics(changes)
    frequency, density = _noise_reads(folder)
    noise = noise_rms(frequency, density)

    codes = tone_codes()
    full_scale = levels[255] - levels[0]
    levels_db = spectrum(output_samples(levels, codes, dynamics, noise), full_scale)
    static_db = spectrum(output_samples(levels, codes), full_scale)
    by_change = {(change["before"], change["after"]): change for change in changes}

    print(f"model_inl_error_lsb = {np.max(np.abs(model_inl - measured_inl)):.4f}")
    print(f"model_dnl_error_lsb = {np.max(np.abs(model_dnl - measured_dnl)):.4f}")
    print(f"model_inl_lsb = {abs(measure.worst(model_inl)):.4f}")
    print(f"model_sfdr_dbc = {sfdr(levels_db):.2f}")
    print(f"model_static_sfdr_dbc = {sfdr(static_db):.2f}")
    # Driver delay and output time constant together, from the error area of a one-LSB change
    print(f"settle_lag_ns = {-dynamics.coefficients[0] / lsb_volts * 1e9:.3f}")
    # The one-LSB settling cancels between the two directions of the major transition.
    print(f"glitch_major_pvs = {(by_change[(127, 128)]['area'] + by_change[(128, 127)]['area']) / 2 * 1e12:.3f}")
    print(f"noise_nv_rthz = {np.interp(1e6, frequency, density) * 1e9:.3f}")
    print(f"noise_rms_lsb = {noise / lsb_volts:.4f}")

    _write_csv(folder / "model_inl.csv", "code,transistor_inl_lsb,model_inl_lsb,transistor_dnl_lsb,model_dnl_lsb",
               [np.arange(256), measured_inl, model_inl, np.r_[0.0, measured_dnl], np.r_[0.0, model_dnl]],
               ["%d", "%.5f", "%.5f", "%.5f", "%.5f"])
    _write_csv(folder / "model_spectrum.csv", "frequency_mhz,level_dbfs",
               [np.arange(len(levels_db)) * RATE / RECORD / 1e6, levels_db], ["%.5f", "%.3f"])


def plot(folder, output):
    """INL of the model against the transistors, and the model's spectrum, from a run's tables."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    tables = {}
    for name in ("model_inl.csv", "model_spectrum.csv"):
        path = folder / name
        if not path.exists():
            raise measure.MeasureError(f"{path} is missing; run the linearity bench first")
        try:
            tables[name] = np.genfromtxt(path, delimiter=",", names=True)
        except ValueError as error:
            raise measure.MeasureError(f"{path}: {error}") from None
    output.mkdir(parents=True, exist_ok=True)
    inl = tables["model_inl.csv"]
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    axes.plot(inl["code"], inl["transistor_inl_lsb"], label="transistors")
    axes.plot(inl["code"], inl["model_inl_lsb"], "--", label="model")
    axes.set(xlabel="code", ylabel="INL (LSB)", title=f"INL, {folder.name}")
    axes.legend()
    figure.tight_layout()
    figure.savefig(output / "model_inl.png", dpi=100)
    pyplot.close(figure)
    spectrum_table = tables["model_spectrum.csv"]
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    axes.plot(spectrum_table["frequency_mhz"], spectrum_table["level_dbfs"], linewidth=0.7)
    axes.set(xlabel="frequency (MHz)", ylabel="level (dBFS)", ylim=(-120, 5),
             title=f"Model spectrum, -1 dBFS at 4.895 MHz, {folder.name}")
    figure.tight_layout()
    figure.savefig(output / "model_spectrum.png", dpi=100)
    pyplot.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "--plot":
        print("usage: python3 -m thinstep.model --plot RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    try:
        plot(Path(argv[1]), Path(argv[2]))
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
