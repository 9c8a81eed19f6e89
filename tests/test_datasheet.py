import numpy as np
import pytest
from PIL import Image

from thinstep import datasheet, post
from thinstep.measure import MeasureError

CORNERS = {"typ": ("tt", 1.2, 27), "slow_cold": ("ss", 1.08, -40), "fast_hot": ("ff", 1.32, 85)}
SWING = 0.64
CORE = "".join(f"* {block}, extracted by the project\n* {block}\n.subckt {block}\n.ends {block}\n"
               for block in ("thinstep_bias", "thinstep_array", "thinstep_drivers", "thinstep_switches"))
EXTRACTED = "* The cells of the bench\n" + CORE

# Extracted netlists: a capacitor counts on both of its nets
NETLISTS = {
    "array": "* thinstep_array, extracted by Magic\n.subckt thinstep_array vss vbias\nC0 vbias vss 400e-15\nC1 vbias tail0 24e-15\n.ends\n",
    "bias": "* thinstep_bias, extracted by Magic\n.subckt thinstep_bias vdda vss vbias\nC0 vbias vss 2.5e-13\nC1 vbias gate 1e-14\nC2 gate vdda 5e-15\n.ends\n",
    "switches": "* thinstep_switches\n.subckt thinstep_switches vdda vss outp outn\nC0 outp vss 80e-15\nC1 outn vss 81e-15\nC2 outp outn 9e-15\nC3 vss vdda 1e-13\n.ends\n",
    "drivers": "* thinstep_drivers\n.subckt thinstep_drivers vdda vss clk\nC0 clock vss 60e-15\nC1 clockb vss 55e-15\nC2 clock clockb 1e-15\n.ends\n",
}

# INL bow and model SFDR of each linearity run, (corner, draw), draw 0 is the nominal run
BOWS = {("typ", 0): 0.01, ("typ", 1): 0.3, ("typ", 2): 0.45, ("slow_cold", 0): 0.02, ("slow_cold", 1): 0.6,
        ("slow_cold", 2): 0.2, ("fast_hot", 0): 0.01, ("fast_hot", 1): 0.25, ("fast_hot", 2): 0.35}
SFDRS = {("typ", 0): 70.0, ("typ", 1): 61.0, ("typ", 2): 58.0, ("slow_cold", 0): 69.0, ("slow_cold", 1): 55.5,
         ("slow_cold", 2): 57.0, ("fast_hot", 0): 71.0, ("fast_hot", 1): 60.0, ("fast_hot", 2): 59.0}
MODEL_ERROR = 0.05
DRAWS = [key for key in BOWS if key[1]]


def where(corner, draw=0):
    return f"{corner} sample {draw}" if draw else corner


def per_corner(*values):
    return dict(zip(CORNERS, values))


# name, figure, min, max, unit, stretch, own, values by where
ROWS = [
    ("function", "ramp.step_error_lsb", None, 0.5, "LSB", False, False, per_corner(0.002, 0.003, 0.0015)),
    ("dnl", "linearity.dnl_lsb", None, 0.5, "LSB", False, False,
     {where(*key): 0.1 + 0.01 * index for index, key in enumerate(DRAWS)}),
    ("inl", "linearity.inl_lsb", None, 1.0, "LSB", False, False, {where(*key): BOWS[key] for key in DRAWS}),
    ("wakeup", "wakeup.time_ns", None, 100, "ns", False, False, per_corner(52.8, 52.0, 44.1)),
    ("settling", "step.settle_ns", None, 12, "ns", False, False, per_corner(8.4, 10.1, 6.9)),
    ("sfdr", "linearity.model_sfdr_dbc", 50, None, "dBc", False, False, {where(*key): SFDRS[key] for key in DRAWS}),
    ("sfdr_stretch", "linearity.model_sfdr_dbc", 56, None, "dBc", True, False, {where(*key): SFDRS[key] for key in DRAWS}),
    ("model_agreement", "linearity.model_inl_error_lsb", None, 0.25, "LSB", False, False,
     {where(*key): MODEL_ERROR for key in DRAWS}),
    ("supply_current", "supply.idd_ma", None, 1.0, "mA", False, False, {"typ": 0.533}),
    ("powerdown_current", "powerdown.ipd_ua", None, 5.0, "uA", False, False, {"fast_hot": 0.446}),
    ("powerdown_current_stretch", "powerdown.ipd_ua", None, 0.5, "uA", True, False, {"fast_hot": 0.446}),
    ("logic_bench", "logic.failures", None, 0, "", False, False, {}),
    ("unit_sigma", "unit_mc.sigma_pct", None, 2.2, "%", False, True,
     {where(corner, draw): 1.5 + 0.1 * draw for corner in CORNERS for draw in (1, 2)}),
    ("full_scale", "linearity.full_scale_ua", 306, 332, "uA", False, True, per_corner(319.6, 310.0, 327.8)),
    ("full_scale_mismatch", "linearity.full_scale_ua", 306, 332, "uA", False, True,
     {where(*key): 290.0 if key == ("slow_cold", 2) else 320.0 + index for index, key in enumerate(DRAWS)}),
    ("powerdown_current_flipped", "powerdown_flipped.ipd_ua", None, 5.0, "uA", False, True, {"fast_hot": 0.446}),
    ("tail_msb", "step.tail_min_msb_v", 0.3, None, "V", False, True, per_corner(0.63, 0.44, 0.82)),
    ("tail_lsb", "step.tail_min_lsb_v", 0.3, None, "V", False, True, per_corner(0.62, 0.43, 0.81)),
    ("wakeup_short", "wakeup_short.time_ns", None, 100, "ns", False, True, {"fast_hot": 65.3}),
    ("wakeup_no_cpin", "wakeup_no_cpin.time_ns", None, 100, "ns", False, True, {"fast_hot": 82.8}),
    ("wakeup_large_cpin", "wakeup_large_cpin.time_ns", None, 100, "ns", False, True, {"slow_cold": 86.8}),
]


# SYNTHETIC FILES
def write(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=" ".join(names), comments="")


def text(path, body):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(body)


def folder_of(spec, bench, corner, draw=0):
    return spec / bench / (f"{corner}_sample_{draw}" if draw else corner)


def bowed(bow):
    """Transfer whose endpoint INL is bow * 4 c (255 - c) / 255^2, so its peak is bow."""
    code = np.arange(256.0)
    return -SWING / 2 + SWING * code / 255 + bow * SWING / 255 * 4 * code * (255 - code) / 255 ** 2


def linearity_run(folder, bow, sfdr, error=MODEL_ERROR):
    levels = bowed(bow)
    time = np.column_stack([np.arange(256) * post.HOLD + 0.2e-9, (np.arange(256) + 1) * post.HOLD - 0.2e-9]).ravel()
    level = np.repeat(levels, 2)
    write(folder / "linearity_out.dat", ["time", "v(outp)", "v(outn)", "i(vload)", "i(vpin)"],
          [time, 0.9 + level / 2, 0.9 - level / 2, np.full_like(time, -3.2e-4), np.full_like(time, 1e-5)])
    text(folder / "cells.spice", EXTRACTED)
    code = np.arange(256)
    transistor = bow * 4 * code * (255 - code) / 255 ** 2
    model = transistor + error * np.sin(2 * np.pi * code / 255)
    dnl = np.r_[0.0, np.diff(transistor)]
    np.savetxt(folder / "model_inl.csv", np.column_stack([code, transistor, model, dnl, np.r_[0.0, np.diff(model)]]),
               fmt=["%d", "%.6f", "%.6f", "%.6f", "%.6f"], delimiter=",", comments="",
               header="code,transistor_inl_lsb,model_inl_lsb,transistor_dnl_lsb,model_dnl_lsb")
    frequency = np.arange(2049) * 50 / 4096
    level = np.full(2049, -120.0)
    level[401], level[802] = -1.0, -1.0 - sfdr
    np.savetxt(folder / "model_spectrum.csv", np.column_stack([frequency, level]), fmt="%.5f", delimiter=",",
               comments="", header="frequency_mhz,level_dbfs")
    peak = np.max(np.abs(model - transistor))
    text(folder / "command.log", f"dnl_lsb = 0.1\ninl_lsb = {bow:.4f}\npin_ua = 10.0\nfull_scale_ua = 320.0\n"
         f"model_inl_error_lsb = {peak:.4f}\nmodel_sfdr_dbc = {sfdr:.2f}\nsettle_lag_ns = 1.5\nglitch_major_pvs = 0.8\n"
         "noise_nv_rthz = 9.5\n")


def step_run(folder, tau=1.5e-9):
    time = np.linspace(0, 200e-9, 4001)
    rise = np.where(time >= 80e-9, 1 - np.exp(-(time - 80e-9) / tau), 0.0)
    fall = np.where(time >= 140e-9, 1 - np.exp(-(time - 140e-9) / tau), 0.0)
    value = -SWING / 2 + SWING * (rise - fall)
    write(folder / "step_out.dat", ["time", "v(outp)", "v(outn)"], [time, 0.9 + value / 2, 0.9 - value / 2])
    deck_logs(folder, "settle_ns = 8.4\nglitch_full_scale_pvs = 1.6\nglitch_full_scale_peak_lsb = 30.0\nclock_feedthrough_lsb = 0.02\n")


def wakeup_run(folder, tau=10e-9):
    time = np.linspace(0, 900e-9, 9001)
    pd = np.interp(time, [0, 100e-9, 100.1e-9, 400e-9, 400.1e-9, 900e-9], [0, 0, 1.2, 1.2, 0, 0])
    after = np.clip(time - 400.05e-9, 0, None)
    value = np.where(time < 100e-9, SWING / 2, np.where(time < 400.05e-9, 0.0, SWING / 2 * (1 - np.exp(-after / tau))))
    write(folder / "wakeup_out.dat", ["time", "v(outp)", "v(outn)", "v(pd)"], [time, 0.9 + value / 2, 0.9 - value / 2, pd])
    deck_logs(folder, "time_ns = 52.8\nvbias_settle_ns = 60.1\n")


def deck_logs(folder, post_log, run_log="Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"):
    text(folder / "run.log", run_log)
    text(folder / "post.log", post_log)
    text(folder / "cells.spice", EXTRACTED)


def margin(row, value):
    _, _, least, most, *_ = row
    return min([sign * (value - bar) for sign, bar in ((1, least), (-1, most)) if bar is not None])


def tables(spec):
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    values = ["row,where,value,unit,netlist"]
    for row in ROWS:
        name, _, least, most, unit, stretch, _, entries = row
        limit = ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", least), ("most", most)) if bar is not None)
        if not entries:
            lines.append(f"| {name} row | {limit} |  | {unit} |  |  |  | not measured |")
            continue
        values += [f"{name},{place},{value},{unit},schematic" for place, value in entries.items()]
        worst = min(entries, key=lambda place: margin(row, entries[place]))
        status = "met" if margin(row, entries[worst]) >= 0 else "missed"
        lines.append(f"| {name} row | {limit} | {entries[worst]:.5g} | {unit} | {worst} | {min(entries.values()):.5g} | "
                     f"{max(entries.values()):.5g} | {status} on the schematic{' (stretch)' * stretch} |")
    text(spec / "table.md", "\n".join(lines) + "\n")
    text(spec / "values.csv", "\n".join(values) + "\n")


def config(folder):
    corners = "".join(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                      f"params = {{vddd = {vdd}}}\n\n" for name, (process, vdd, temp) in CORNERS.items())

    def spec_rows(own):
        found = ""
        for name, figure, least, most, unit, stretch, mine, _ in ROWS:
            if mine == own:
                found += f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\nunit = "{unit}"\nabout = "{name} row"\n'
                found += f"min = {least}\n" * (least is not None) + f"max = {most}\n" * (most is not None)
                found += "stretch = true\n" * stretch + "\n"
        return found

    text(folder / "limits.toml", 'kind = "models"\n\n' + corners + spec_rows(False))
    text(folder / "config.toml", f'include = "{folder / "limits.toml"}"\n\n' + spec_rows(True))
    return folder / "config.toml"


def baseline(folder, folder_mc):
    spec = folder / "spec"
    deck_logs(spec / "wakeup" / "typ", "time_ns = 48.59\nvbias_settle_ns = 53.76\n")
    deck_logs(spec / "baseline_wakeup" / "typ", "time_ns = 42.02\nvbias_settle_ns = 47.13\n")
    deck_logs(spec / "baseline_units" / "typ",
              "tst_unit_gate_um2 = 3.1000\ntst_vbias_gate_um2 = 1190.40\nlong_unit_gate_um2 = 3.3000\nlong_vbias_gate_um2 = 1267.20\n",
              "tst_vbias_v = 0.545\nlong_vbias_v = 0.492\ntst_vbias_pf = 8.34\nlong_vbias_pf = 9.07\n"
              "tst_rout_mohm = 12.0\nlong_rout_mohm = 6.8\ntst_up              =  3.3e-11 from=  0.0e+00 to=  1.0e-06\n"
              "tst_charge_pc = 2.97\nlong_charge_pc = 2.75\n")
    for bench, sigmas in (("unit_mc", (1.88, 2.01)), ("baseline_unit_mc", (1.82, 2.14))):
        for draw, sigma in enumerate(sigmas, 1):
            deck_logs(folder_mc / "spec" / bench / f"slow_cold_sample_{draw}", f"sigma_pct = {sigma}\nsingles = 200\n")


@pytest.fixture
def project(tmp_path):
    run = tmp_path / "run"
    spec = run / "spec"
    tables(spec)
    for (corner, draw), bow in BOWS.items():
        linearity_run(folder_of(spec, "linearity", corner, draw), bow, SFDRS[(corner, draw)])
    for corner in CORNERS:
        step_run(folder_of(spec, "step", corner))
        wakeup_run(folder_of(spec, "wakeup", corner))
        deck_logs(folder_of(spec, "ramp", corner), "step_error_lsb = 0.002\n")
        for draw in (1, 2):
            deck_logs(folder_of(spec, "unit_mc", corner, draw), "sigma_pct = 1.6\n")
    deck_logs(spec / "powerdown" / "fast_hot", "gates_checked_at_ns = 20000.0\n",
              "ipd                 =  -4.464211e-07\nipd_ua = 4.4642110000e-01\nipd_vddd_ua = 1.3435230000e-01\n")
    deck_logs(spec / "powerdown_flipped" / "fast_hot", "gates_checked_at_ns = 20000.0\n", "ipd_ua = 0.446\n")
    deck_logs(spec / "supply" / "typ", "gates_checked_at_ns = 419.8\n", "idd_ma = 0.533\n")
    for bench, corner in (("wakeup_short", "fast_hot"), ("wakeup_no_cpin", "fast_hot"), ("wakeup_large_cpin", "slow_cold")):
        deck_logs(spec / bench / corner, "time_ns = 80.0\n")
    baseline(tmp_path / "baseline", tmp_path / "baseline_mc")
    for name in ("array", "bias", "switches", "drivers"):
        text(tmp_path / "pictures" / f"layout_{name}.png", "picture")
        text(tmp_path / "extracted" / f"thinstep_{name}.spice", NETLISTS[name])
    arguments = [str(run), "--output", str(tmp_path / "doc"), "--config", str(config(tmp_path)),
                 "--baseline", str(tmp_path / "baseline"), "--baseline-mc", str(tmp_path / "baseline_mc"),
                 "--layout", str(tmp_path / "pictures"), "--extracted", str(tmp_path / "extracted")]
    return tmp_path, arguments


# KNOWN ANSWERS
def test_transfer_of_a_known_bow(tmp_path):
    linearity_run(tmp_path, 0.4, 60.0)
    levels = datasheet.transfer(tmp_path)
    inl = datasheet.measure.inl(levels)
    assert np.max(inl) == pytest.approx(0.4, abs=1e-4)
    assert np.argmax(inl) in (127, 128)
    assert np.min(inl) > -1e-6
    assert datasheet.measure.dnl(levels)[0] == pytest.approx(0.4 * 4 * 254 / 255 ** 2, abs=1e-4)


def test_step_in_lsb(tmp_path):
    step_run(tmp_path)
    time, lsb = datasheet.step_curve(tmp_path)
    assert lsb[time < 79e-9] == pytest.approx(0.0, abs=1e-9)
    assert np.interp(139e-9, time, lsb) == pytest.approx(255.0, abs=1e-3)
    assert np.interp(81.5e-9, time, lsb) == pytest.approx(255 * (1 - np.exp(-1)), abs=0.5)


def test_wakeup_in_lsb_from_full_scale(tmp_path):
    wakeup_run(tmp_path, tau=10e-9)
    time, lsb = datasheet.wakeup_curve(tmp_path)
    assert time[0] == pytest.approx(0.0, abs=0.1e-9)
    assert lsb[0] == pytest.approx(-127.5, abs=1.0)
    assert lsb[-1] == pytest.approx(0.0, abs=1e-9)
    assert np.interp(10e-9, time, lsb) == pytest.approx(-127.5 * np.exp(-1), abs=0.5)


@pytest.mark.parametrize("first, second, chosen", [(0.3, 0.6, 2), (0.6, 0.3, 1)])
def test_worst_inl_draw_in_both_orders(tmp_path, first, second, chosen):
    runs = []
    for draw, bow in ((1, first), (2, second)):
        linearity_run(tmp_path / f"typ_sample_{draw}", bow, 60.0)
        runs.append(datasheet.Run("linearity", "typ", draw, tmp_path / f"typ_sample_{draw}"))
    run, value = datasheet.worst_run(runs, "inl_lsb")
    assert (run.sample, value) == (chosen, 0.6)


@pytest.mark.parametrize("first, second, chosen", [(52.0, 58.0, 1), (58.0, 52.0, 2)])
def test_worst_sfdr_draw_in_both_orders(tmp_path, first, second, chosen):
    runs = []
    for draw, sfdr in ((1, first), (2, second)):
        linearity_run(tmp_path / f"typ_sample_{draw}", 0.3, sfdr)
        runs.append(datasheet.Run("linearity", "typ", draw, tmp_path / f"typ_sample_{draw}"))
    run, value = datasheet.worst_run(runs, "model_sfdr_dbc", lowest=True)
    assert (run.sample, value) == (chosen, 52.0)


def test_datasheet_of_a_synthetic_run(project):
    folder, arguments = project
    assert datasheet.main(arguments) == 0
    lines = (folder / "doc" / "datasheet.md").read_text().splitlines()
    assert lines[0].startswith("<!-- Generated by thinstep/datasheet.py from ") and str(folder / "run") in lines[0]
    rows = {line.split(" | ")[0].strip("| "): line for line in lines if line.startswith("| ")}
    assert "worst of 6 draws (2 a corner), at slow_cold draw 1 |  |  | 0.6 | LSB | at most 1 | met |" in rows["INL, endpoint fit"]
    assert "| 55.5 |  |  | dBc | at least 50 (stretch 56) | met, stretch missed | linearity, model" in rows["SFDR"]
    assert "| 290 |  | 325 | uA | 306 to 332 | missed, 1 of 6 outside |" in rows["Full scale over mismatch"]
    low, high = (datasheet.number(100 * (value / 318.75 - 1)) for value in (290, 325))
    assert f"| {low} |  | {high} | % |  | as measured |" in rows["Gain error over mismatch"]
    assert low.startswith("-9.0") and high.startswith("1.96")
    assert "| 0.1344 | uA |" in rows["Power-down current, vddd"]
    assert "| met, stretch met by vdda alone |" in rows["Power-down current, vdda"]
    assert "| with vdda 0.58 uA, above the stretch goal |" in rows["Power-down current, vddd"]
    assert "| stretch met by vdda alone; with vddd (0.134 uA, the bench's kit buffers, without the logic's own " \
           "cells) 0.58 uA, above the stretch goal |" in rows["powerdown_current_stretch"]
    assert "48.59 ns | 42.02 ns" in rows["Wake-up to 0.5 LSB"]
    assert "1.88 to 2.01 % | 1.82 to 2.14 %" in rows["Unit current sigma, slow_cold, 2 draws of 200 units"]
    assert "- full_scale_mismatch is missed: 290 uA at slow_cold draw 2, against 306 to 332 uA." in lines
    assert any(line.startswith("- logic_bench is not measured") for line in lines)
    text = "\n".join(lines)
    assert "typ draw 2 (0.450 LSB), slow_cold draw 1 (0.600 LSB), fast_hot draw 2 (0.350 LSB)" in text
    assert "for slow_cold draw 1, the run with the lowest SFDR of all linearity runs (55.5 dBc)" in text
    assert "| thinstep_bias | vbias | 260 | 300 |" in text and "| thinstep_bias | gate | 15 |  |" in text
    assert "| thinstep_switches | outn | 90 | 100 |" in text and "| thinstep_switches | outp | 89 | 100 |" in text
    assert "| thinstep_drivers | clock | 61 | 15 |" in text and "vss" not in text.split("## Layout")[1].split("##")[0]
    assert "(../pictures/layout_bias.png)" in text
    for name in ("linearity", "step", "wakeup", "spectrum", "model_inl"):
        path = folder / "doc" / f"datasheet_{name}.png"
        assert path.stat().st_size < 80_000
        with Image.open(path) as picture:
            assert picture.info["Description"].startswith("Generated by thinstep/datasheet.py from " + str(folder / "run"))


# MISSING AND GARBLED INPUTS
def drop(path):
    path.unlink()


def replace(old, new):
    def change(path):
        assert old in path.read_text()
        path.write_text(path.read_text().replace(old, new))
    return change


@pytest.mark.parametrize("path, change, message", [
    ("run/spec/linearity/fast_hot_sample_2/model_inl.csv", drop, "model_inl.csv is missing"),
    ("run/spec/linearity/typ/model_spectrum.csv", drop, "model_spectrum.csv is missing"),
    ("run/spec/linearity/typ_sample_1/command.log", replace("model_sfdr_dbc = 61.00", "model_sfdr_dbc = n/a"), "model_sfdr_dbc"),
    ("run/spec/linearity/typ/command.log", replace("glitch_major_pvs = 0.8\n", ""), "glitch_major_pvs"),
    ("run/spec/linearity/slow_cold_sample_1/command.log", replace("model_inl_error_lsb = 0.0500", "model_inl_error_lsb = 0.0200"),
     "model_inl.csv differs"),
    ("run/spec/linearity/slow_cold_sample_1/model_spectrum.csv", replace("\n0.01221,", "\n0.01221,x"), "model_spectrum.csv"),
    ("run/spec/linearity/slow_cold_sample_1/linearity_out.dat", drop, "linearity_out.dat is missing"),
    ("run/spec/values.csv", replace("dnl,typ sample 1,0.1,", "dnl,typ sample 1,0.1.0,"), "values.csv line"),
    ("run/spec/table.md", replace("| 0.6 | LSB | slow_cold sample 1 |", "| 0.7 | LSB | slow_cold sample 1 |"), "not in values.csv"),
    ("run/spec/table.md", replace("| met on the schematic |", "| fine |"), "status 'fine'"),
    ("run/spec/step/fast_hot/step_out.dat", drop, "step_out.dat is missing"),
    ("run/spec/wakeup/slow_cold/wakeup_out.dat", replace("e-01", "e-0l"), "wakeup_out.dat"),
    ("run/spec/powerdown/fast_hot/run.log", replace("ipd_vddd_ua", "ipd_logic_ua"), "ipd_vddd_ua"),
    ("baseline/spec/baseline_units/typ/run.log", replace("tst_vbias_pf = 8.34", "tst_vbias_pf = 8.34 pF\ntst_vbias_pf = 9"), "tst_vbias_pf"),
    ("pictures/layout_drivers.png", drop, "layout_drivers.png is missing"),
    ("extracted/thinstep_bias.spice", drop, "thinstep_bias.spice is missing"),
    ("extracted/thinstep_switches.spice", replace("C2 outp outn 9e-15", "C2 outp outn 9fF"), "is not a capacitance"),
])
def test_missing_or_garbled_input_fails(project, capsys, path, change, message):
    folder, arguments = project
    change(folder / path)
    assert datasheet.main(arguments) == 1
    assert message in capsys.readouterr().err
    assert not (folder / "doc").exists()


@pytest.mark.parametrize("name", ["baseline", "baseline_mc"])
def test_missing_baseline_names_make_baseline(project, capsys, name):
    import shutil

    folder, arguments = project
    shutil.rmtree(folder / name)
    assert datasheet.main(arguments) == 1
    error = capsys.readouterr().err
    assert name in error and "make baseline" in error


# VIEWS
@pytest.mark.parametrize("cells, expected", [
    (CORE, "extracted core"),
    ("* thinstep_array, extracted by Magic\n* thinstep_array\n* thinstep_bias\n* thinstep_switches\n",
     "extracted array, other blocks schematic"),
    ("* thinstep_bias\n* thinstep_array, extracted by Magic\n* thinstep_array\n", "extracted array, other blocks schematic"),
    ("* thinstep_array, extracted by Magic\n* thinstep_array\n", "extracted array"),
    ("* thinstep_bias\n* thinstep_array\n* thinstep_drivers\n* thinstep_switches\n", "schematic"),
])
def test_view_names_the_extracted_blocks(tmp_path, cells, expected):
    datasheet._views.clear()
    text(tmp_path / "cells.spice", "* The cells of the bench\n" + cells)
    assert datasheet.view(datasheet.Run("step", "typ", 0, tmp_path)) == expected


def test_view_without_cells_fails(tmp_path):
    datasheet._views.clear()
    with pytest.raises(MeasureError):
        datasheet.view(datasheet.Run("step", "typ", 0, tmp_path))


# WIRING
def test_net_capacitance_counts_both_nets(tmp_path):
    text(tmp_path / "cell.spice", NETLISTS["bias"])
    totals = datasheet.net_capacitance(tmp_path / "cell.spice")
    assert totals == pytest.approx({"vbias": 260.0, "vss": 250.0, "gate": 15.0, "vdda": 5.0})


def test_wiring_table_orders_nets_and_keeps_estimates():
    wiring = {"thinstep_switches": {"outp": 10.0, "outn": 90.0, "tail3": 50.0, "tail4": 60.0, "tail5": 40.0, "vss": 500.0}}
    lines = [line for line in datasheet.wiring_table(wiring).splitlines() if line.startswith("| thinstep")]
    assert [line.split(" | ")[1] for line in lines] == ["outn", "tail4", "tail3", "outp"]
    assert lines[-1].endswith("| 10 | 100 |")


def test_wiring_table_shows_the_mirror_nodes():
    wiring = {"thinstep_bias": {"bank1": 55.0, "bank2": 54.0, "bank3": 53.0, "vbias": 280.0, "gate": 16.0, "input": 19.0}}
    nets = [line.split(" | ")[1] for line in datasheet.wiring_table(wiring, largest=2).splitlines()
            if line.startswith("| thinstep")]
    assert nets == ["vbias", "bank1", "input", "gate"]


def test_net_capacitance_without_capacitors_fails(tmp_path):
    text(tmp_path / "cell.spice", ".subckt cell a b\n.ends\n")
    with pytest.raises(MeasureError):
        datasheet.net_capacitance(tmp_path / "cell.spice")
    text(tmp_path / "cell.spice", ".subckt cell a b\nC0 a 1e-15\n.ends\n")
    with pytest.raises(MeasureError):
        datasheet.net_capacitance(tmp_path / "cell.spice")
