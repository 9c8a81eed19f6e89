import numpy as np
import pytest

from thinstep import measure, post

VDD = 1.2


def write(path, names, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=" ".join(names), comments="")


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)


def linearity_files(folder, levels, bad_gate=None, pin=10e-6):
    code = np.arange(256.0)
    write(folder / "linearity_out.dat", ["v-sweep", "v(outp)", "v(outn)", "i(vload)", "i(vpin)"],
          [code, VDD - 0.16 + levels / 2, VDD - 0.16 - levels / 2, -318.75e-6 * np.ones(256), pin * np.ones(256)])
    for side in "pn":
        gates = [np.where(code % 2 == 0, 0.0, VDD) for _ in range(post.CELLS)]
        if bad_gate is not None and side == "p":
            gates[bad_gate] = gates[bad_gate].copy()
            gates[bad_gate][100] = VDD / 2
        write(folder / f"linearity_gates_{side}.dat", ["v-sweep"] + [f"v(sw{side}{k})" for k in range(post.CELLS)], [code] + gates)


def test_linearity_known_transfer(folder, capsys):
    levels = -0.32 + 0.64 * np.arange(256) / 255
    levels[128:] += 0.3 * 0.64 / 255
    linearity_files(folder, levels)
    post.linearity()
    printed = figures(capsys)
    lsb = (0.64 + 0.3 * 0.64 / 255) / 255
    assert float(printed["dnl_lsb"]) == pytest.approx(abs(0.64 / 255 * 1.3 / lsb - 1), abs=1e-4)
    assert float(printed["full_scale_ua"]) == pytest.approx(318.75)
    assert float(printed["pin_ua"]) == pytest.approx(10.0)


@pytest.mark.parametrize("pin, expected", [(9.5e-6, 318.75 * 10 / 9.5), (10.5e-6, 318.75 * 10 / 10.5)])
def test_full_scale_against_the_pin_current(folder, capsys, pin, expected):
    linearity_files(folder, -0.32 + 0.64 * np.arange(256) / 255, pin=pin)
    post.linearity()
    assert float(figures(capsys)["full_scale_ua"]) == pytest.approx(expected, rel=1e-4)


def test_linearity_fails_without_pin_current(folder):
    linearity_files(folder, -0.32 + 0.64 * np.arange(256) / 255, pin=-10e-6)
    with pytest.raises(measure.MeasureError, match="pin"):
        post.linearity()


def test_linearity_staircase_read_before_each_change(folder, capsys):
    time = np.arange(0, 256 * post.HOLD + 1e-12, 0.5e-9)
    code = np.clip(np.floor(time / post.HOLD), 0, 255)
    levels = -0.32 + 0.64 * code / 255
    levels[code == 200] += 0.4 * 0.64 / 255
    write(folder / "linearity_out.dat", ["time", "v(outp)", "v(outn)", "i(vload)", "i(vpin)"],
          [time, VDD - 0.16 + levels / 2, VDD - 0.16 - levels / 2, -318.75e-6 * np.ones_like(time), 1e-5 * np.ones_like(time)])
    for side in "pn":
        gates = [np.full_like(time, VDD) for _ in range(post.CELLS)]
        write(folder / f"linearity_gates_{side}.dat", ["time"] + [f"v(sw{side}{k})" for k in range(post.CELLS)], [time] + gates)
    post.linearity()
    printed = figures(capsys)
    assert float(printed["dnl_lsb"]) == pytest.approx(0.4, abs=2e-3)
    assert float(printed["inl_lsb"]) == pytest.approx(0.4, abs=2e-3)


def test_linearity_fails_on_one_mid_rail_gate(folder):
    linearity_files(folder, -0.32 + 0.64 * np.arange(256) / 255, bad_gate=7)
    with pytest.raises(measure.MeasureError, match="swp7"):
        post.linearity()


def test_linearity_needs_every_code(folder):
    linearity_files(folder, -0.32 + 0.64 * np.arange(256) / 255)
    text = (folder / "linearity_out.dat").read_text().split("\n")
    (folder / "linearity_out.dat").write_text("\n".join(text[:200]) + "\n")
    with pytest.raises(measure.MeasureError):
        post.linearity()


def transient_files(folder, name, time, outp, outn, gate_value=None):
    write(folder / f"{name}_out.dat", ["time", "v(outp)", "v(outn)"], [time, outp, outn])
    gates = [np.full_like(time, VDD if gate_value is None else gate_value) for _ in range(2 * post.CELLS)]
    write(folder / f"{name}_gates.dat", ["time"] + post.gate_names("xdut."), [time] + gates)


def step_waveform(time, events, targets, tau):
    value = np.full_like(time, -0.32)
    for event, target in zip(events, targets):
        after = time >= event
        value[after] = target + (value[after][0] - target) * np.exp(-(time[after] - event) / tau)
    return value


def test_step_known_settling(folder, capsys):
    time = np.linspace(0, 200e-9, 40001)
    tau_up, tau_down = 1.0e-9, 1.5e-9
    up = step_waveform(time, [80e-9], [0.32], tau_up)
    both = np.where(time < 140e-9, up, 0.0)
    after = time >= 140e-9
    both[after] = -0.32 + (0.32 + 0.32) * np.exp(-(time[after] - 140e-9) / tau_down)
    transient_files(folder, "step", time, VDD - 0.32 + both / 2, VDD - 0.32 - both / 2)
    post.step()
    printed = figures(capsys)
    expected_down = tau_down * np.log(510)
    assert float(printed["settle_ns"]) == pytest.approx(expected_down * 1e9, rel=0.01)
    assert float(printed["settle_up_ns"]) == pytest.approx(tau_up * np.log(510) * 1e9, rel=0.01)


@pytest.mark.parametrize("up_dip, down_dip", [(4e-3, 9e-3), (9e-3, 4e-3)])
def test_step_glitches_and_feedthrough(folder, capsys, up_dip, down_dip):
    time = np.linspace(0, 200e-9, 40001)
    value = np.where((time >= 80e-9) & (time < 140e-9), 0.32, -0.32)
    # 1 ns dips against each step, and a 0.2 LSB spike at 50 ns with the code held
    value = value - up_dip * ((time >= 80e-9) & (time < 81e-9)) + down_dip * ((time >= 140e-9) & (time < 141e-9))
    value[(time >= 80e-9) & (time < 81e-9)] = -0.32 - up_dip
    value[(time >= 140e-9) & (time < 141e-9)] = 0.32 + down_dip
    lsb = 0.64 / 255
    value = value + 0.2 * lsb * ((time >= 50e-9) & (time < 50.5e-9))
    transient_files(folder, "step", time, VDD - 0.32 + value / 2, VDD - 0.32 - value / 2)
    post.step()
    printed = figures(capsys)
    assert float(printed["glitch_up_pvs"]) == pytest.approx(up_dip * 1e-9 * 1e12, rel=0.02)
    assert float(printed["glitch_down_pvs"]) == pytest.approx(down_dip * 1e-9 * 1e12, rel=0.02)
    assert float(printed["glitch_full_scale_pvs"]) == pytest.approx(9e-3 * 1e-9 * 1e12, rel=0.02)
    assert float(printed["glitch_full_scale_peak_lsb"]) == pytest.approx(9e-3 / lsb, rel=0.01)
    assert float(printed["clock_feedthrough_lsb"]) == pytest.approx(0.2, rel=0.01)


def test_ramp_fails_on_mid_rail_gates(folder):
    time = np.linspace(0, 5200e-9, 5201)
    transient_files(folder, "ramp", time, VDD + 0 * time, VDD + 0 * time, gate_value=VDD / 2)
    with pytest.raises(measure.MeasureError, match="between 10 % and 90 %"):
        post.ramp()


def test_ramp_known_step(folder, capsys):
    time = np.linspace(0, 5200e-9, 26001)
    code = np.clip(np.floor((time - 80e-9) / 20e-9), 0, 255)
    level = code * 2.5e-3
    level[code >= 128] += 0.5 * 2.5e-3
    transient_files(folder, "ramp", time, VDD - 0.32 + level / 2, VDD - 0.32 - level / 2)
    post.ramp()
    out = capsys.readouterr().out
    lsb = (255 * 2.5e-3 + 0.5 * 2.5e-3) / 255
    assert float(out.split("= ")[1]) == pytest.approx(1.5 * 2.5e-3 / lsb - 1, abs=1e-3)


def wakeup_files(folder, mirror_taus, release=400e-9):
    time = np.linspace(0, release + 500e-9, 90001)
    after = np.clip(time - release, 0, None)
    rising = lambda final, tau: np.where(time < release, 0.0, final * (1 - np.exp(-after / tau)))
    level = rising(0.32, 5e-9)
    pd = np.where((time > 100e-9) & (time < release), VDD, 0.0)
    write(folder / "wakeup_out.dat", ["time", "v(outp)", "v(outn)", "v(pd)", "v(xdut.vbias)"] + post.MIRROR_NODES,
          [time, VDD - 0.16 + level / 2, VDD - 0.16 - level / 2, pd, rising(0.6, 8e-9)]
          + [rising(0.5, tau) for tau in mirror_taus])
    gates = [np.full_like(time, VDD) for _ in range(2 * post.CELLS)]
    write(folder / "wakeup_gates.dat", ["time"] + post.gate_names("xdut."), [time] + gates)


@pytest.mark.parametrize("mirror_taus", [(2e-9, 3e-9, 6e-9), (6e-9, 3e-9, 2e-9)])
def test_wakeup_known_times(folder, capsys, mirror_taus):
    wakeup_files(folder, mirror_taus)
    post.wakeup()
    printed = figures(capsys)
    assert float(printed["time_ns"]) == pytest.approx(5 * np.log(255), rel=0.01)
    assert float(printed["vbias_settle_ns"]) == pytest.approx(8 * np.log(0.6 / 0.25e-3), rel=0.01)
    assert float(printed["mirror_ns"]) == pytest.approx(6 * np.log(100), rel=0.01)


@pytest.mark.parametrize("release", [150e-9, 10.1e-6])
def test_wakeup_times_from_the_release_of_pd(folder, capsys, release):
    wakeup_files(folder, (2e-9, 3e-9, 6e-9), release)
    post.wakeup()
    printed = figures(capsys)
    assert float(printed["release_ns"]) == pytest.approx(release * 1e9, abs=0.05)
    assert float(printed["time_ns"]) == pytest.approx(5 * np.log(255), rel=0.02)


def test_wakeup_needs_mirror_nodes(folder):
    wakeup_files(folder, (2e-9, 3e-9, 6e-9))
    path = folder / "wakeup_out.dat"
    table = np.loadtxt(path, skiprows=1)
    write(path, ["time", "v(outp)", "v(outn)", "v(pd)", "v(xdut.vbias)"], [table[:, k] for k in range(5)])
    with pytest.raises(measure.MeasureError, match="xbias"):
        post.wakeup()


def test_wakeup_needs_a_release(folder):
    wakeup_files(folder, (2e-9, 3e-9, 6e-9))
    path = folder / "wakeup_out.dat"
    table = np.loadtxt(path, skiprows=1)
    table[:, 3] = VDD
    write(path, ["time", "v(outp)", "v(outn)", "v(pd)", "v(xdut.vbias)"] + post.MIRROR_NODES, [table[:, k] for k in range(8)])
    with pytest.raises(measure.MeasureError, match="released"):
        post.wakeup()


def test_missing_files_fail(folder):
    with pytest.raises(measure.MeasureError):
        post.wakeup()
    assert post.main(["wakeup"]) == 1
    assert post.main(["nothing"]) == 2
