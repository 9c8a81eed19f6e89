import numpy as np
import pytest

from thinstep import measure, model

UNIT = 1.25e-6
LOAD = 1000.0
SUPPLY = 1.2


def side(currents, output_conductance=0.0):
    voltages = np.array([SUPPLY - 0.32, SUPPLY - 0.16, SUPPLY])
    table = np.array([currents * (1 + output_conductance * (voltage - SUPPLY)) for voltage in voltages])
    return model.Side(voltages, table, [(160e-6, LOAD), (320e-6, LOAD)])


def sides(unit_errors=None, output_conductance=0.0):
    """Sides of an ideal DAC, with unit_errors (in units) added to single cells."""
    currents = UNIT * model.WEIGHTS.astype(float)
    for cell, error in (unit_errors or {}).items():
        currents[cell] += error * UNIT
    return side(currents, output_conductance), side(currents, output_conductance)


# STATIC PART
def test_ideal_cells_give_an_ideal_transfer():
    levels = model.transfer(*sides(), SUPPLY)
    assert np.allclose(np.diff(levels), 2 * UNIT * LOAD, rtol=1e-9)
    assert levels[255] == pytest.approx(255 * UNIT * LOAD, rel=1e-9)
    assert levels[0] == pytest.approx(-255 * UNIT * LOAD, rel=1e-9)


@pytest.mark.parametrize("error", [0.3, -0.3])
def test_one_unary_cell_error_gives_its_dnl_where_it_turns_on(error):
    cell = 6
    dnl = measure.dnl(model.transfer(*sides({cell: error}), SUPPLY))
    code = 16 * (cell + 1)
    assert dnl[code - 1] == pytest.approx(error, abs=0.01)
    others = np.delete(dnl, code - 1)
    assert np.max(np.abs(others)) < 0.01


@pytest.mark.parametrize("error", [0.2, -0.2])
def test_the_eight_unit_cell_error_shows_at_both_of_its_edges(error):
    dnl = measure.dnl(model.transfer(*sides({18: error}), SUPPLY))
    assert dnl[8 - 1] == pytest.approx(error, abs=0.01)
    assert dnl[16 - 1] == pytest.approx(-error, abs=0.01)
    assert dnl[24 - 1] == pytest.approx(error, abs=0.01)


def test_output_conductance_of_one_side_bows_the_transfer():
    # outn's cells lose current as it falls, so it falls by g R^2 (k u)^2 less than the ideal, and
    # the middle codes sit above the endpoint line by g R^2 u^2 k (255 - k): 0.51 LSB at code 128.
    conductance = 0.05
    currents = UNIT * model.WEIGHTS.astype(float)
    inl = measure.inl(model.transfer(side(currents), side(currents, conductance), SUPPLY))
    expected = conductance * LOAD ** 2 * UNIT ** 2 * 128 * 127 / (2 * UNIT * LOAD)
    assert inl[128] == pytest.approx(expected, rel=0.05)
    assert abs(inl[0]) < 1e-9 and abs(inl[255]) < 1e-9


def test_output_conductance_of_both_sides_cancels():
    inl = measure.inl(model.transfer(*sides(output_conductance=0.05), SUPPLY))
    assert np.max(np.abs(inl)) < 0.01


def test_a_side_needs_distinct_voltages():
    currents = np.tile(UNIT * model.WEIGHTS, (3, 1))
    with pytest.raises(measure.MeasureError):
        model.Side([1.0, 1.0, 1.0], currents, [(1e-4, LOAD), (2e-4, LOAD)])


def test_a_side_needs_current_in_each_pattern():
    currents = np.tile(UNIT * model.WEIGHTS, (3, 1))
    currents[1] = 0
    with pytest.raises(measure.MeasureError):
        model.Side([0.9, 1.0, 1.1], currents, [(1e-4, LOAD), (2e-4, LOAD)])


def test_a_dead_cell_is_modelled_as_such():
    # A cell whose outp switch has lost its tail leaves outp 16 units short below code 128, so
    # the step to 128 is 1 - 16 / 2 units, over an endpoint LSB of (255 + 239) / 510 units.
    currents = UNIT * model.WEIGHTS.astype(float)
    dead = currents.copy()
    dead[7] = 0.0
    dnl = measure.dnl(model.transfer(side(dead), side(currents), SUPPLY))
    assert dnl[128 - 1] == pytest.approx((2 - 16) / (494 / 255) - 1, abs=0.01)


# SPECTRUM
def test_ideal_eight_bit_quantiser():
    # An ideal N-bit quantiser gives roughly 8 to 9 dB of SFDR a bit; this tone gives 67.9 dBc.
    codes = model.tone_codes()
    levels_db = model.spectrum(model.output_samples(np.arange(256.0), codes), 255.0)
    assert levels_db[model.TONE_BIN] == pytest.approx(-1.0, abs=0.01)
    assert 62 < model.sfdr(levels_db) < 74


def test_cubic_bow_gives_its_third_harmonic():
    bow = 4.0
    x = (np.arange(256) - 127.5) / 127.5
    levels = np.arange(256.0) + bow * (x ** 3 - x)
    levels_db = model.spectrum(model.output_samples(levels, model.tone_codes()), 255.0)
    amplitude = 10 ** (-1 / 20)
    # x**3 = a**3 (3 sin - sin 3) / 4 for x = a sin
    fundamental = 127.5 * amplitude - bow * amplitude + 3 * bow * amplitude ** 3 / 4
    expected = 20 * np.log10(bow * amplitude ** 3 / 4 / fundamental)
    third = levels_db[3 * model.TONE_BIN] - levels_db[model.TONE_BIN]
    assert third == pytest.approx(expected, abs=0.3)
    assert model.sfdr(levels_db) == pytest.approx(-expected, abs=0.3)


def test_sfdr_picks_the_largest_spur_wherever_it_is():
    for first, second in ((-60.0, -70.0), (-70.0, -60.0)):
        levels_db = np.full(2049, -120.0)
        levels_db[model.TONE_BIN] = -1.0
        levels_db[100], levels_db[1500] = first, second
        assert model.sfdr(levels_db) == pytest.approx(59.0)


def test_noise_over_the_band():
    frequency = np.logspace(3, 8, 51)
    assert model.noise_rms(frequency, np.full(51, 10e-9)) == pytest.approx(10e-9 * np.sqrt(25e6 - 1e3), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        model.noise_rms(frequency[:30], np.full(30, 10e-9))


# DYNAMIC PART
def step_record(tau, glitch=0.0, width=0.3e-9):
    """First-order settling between the step's code levels, with a pulse of area glitch times the binary weight switched."""
    time = np.arange(0, 10e-9 + (len(model.STEP_CODES) + 0.5) * model.PERIOD, 5e-12)
    value = np.full(len(time), model.STEP_CODES[0] * 2e-3)
    edges = model.FIRST_FALL + model.PERIOD * np.arange(len(model.STEP_CODES))
    for index in range(1, len(model.STEP_CODES)):
        before, after = model.STEP_CODES[index - 1], model.STEP_CODES[index]
        after_edge = time >= edges[index]
        elapsed = time[after_edge] - edges[index]
        value[after_edge] = after * 2e-3 + (before - after) * 2e-3 * np.exp(-elapsed / tau)
        switched = model.transition_features(before, after)[1]
        pulse = np.exp(-0.5 * ((time - edges[index] - 1e-9) / width) ** 2) / (width * np.sqrt(2 * np.pi))
        value += glitch * switched * pulse
    return time, value


def test_linear_settling_gives_tau_times_the_change():
    tau = 1.5e-9
    changes, levels, feedthrough = model.step_response(*step_record(tau))
    for change in changes:
        assert change["area"] == pytest.approx(-tau * (change["after"] - change["before"]) * 2e-3, rel=0.01)
    dynamics = model.Dynamics(changes)
    assert dynamics.coefficients[0] == pytest.approx(-tau * 2e-3, rel=0.01)
    assert abs(dynamics.coefficients[1]) < 1e-3 * tau * 2e-3
    assert feedthrough < 1e-6


def test_glitch_is_found_in_its_own_term():
    tau, glitch = 1.5e-9, 0.3e-12
    dynamics = model.Dynamics(model.step_response(*step_record(tau, glitch))[0])
    assert dynamics.coefficients[1] == pytest.approx(glitch, rel=0.02)
    assert dynamics.coefficients[0] == pytest.approx(-tau * 2e-3, rel=0.02)
    # The 127 to 128 change switches 15 binary units whichever way it goes.
    assert dynamics.area(127, 128) - dynamics.area(128, 127) == pytest.approx(-2 * tau * 2e-3, rel=0.02)
    assert dynamics.area(127, 128) + dynamics.area(128, 127) == pytest.approx(2 * 15 * glitch, rel=0.02)
    assert dynamics.area(0, 255) == pytest.approx(15 * glitch - 255 * tau * 2e-3, rel=0.02)
    assert dynamics.area(15, 16) == pytest.approx(15 * glitch - tau * 2e-3, rel=0.02)


def test_transition_features():
    assert list(model.transition_features(127, 128)) == [1, 15]
    assert list(model.transition_features(128, 127)) == [-1, 15]
    assert list(model.transition_features(0, 255)) == [255, 15]
    assert list(model.transition_features(17, 16)) == [-1, 1]
    assert list(model.transition_features(112, 128)) == [16, 0]


def test_glitch_against_the_step_is_measured_from_the_level_before():
    time, value = step_record(1e-12)
    edges = model.FIRST_FALL + model.PERIOD * np.arange(len(model.STEP_CODES))
    index = model.STEP_CODES.index(128)
    # The rise waits 1 ns, 10 mV below the level before it
    dip = (time >= edges[index]) & (time < edges[index] + 1e-9)
    value[dip] = model.STEP_CODES[index - 1] * 2e-3 - 10e-3
    changes = model.step_response(time, value)[0]
    rise = next(change for change in changes if change["after"] == 128)
    assert rise["against"] == pytest.approx(10e-3 * 1e-9, rel=0.05)
    assert rise["peak_against"] == pytest.approx(10e-3, rel=0.05)


def test_step_record_must_reach_the_last_code():
    time, value = step_record(1.5e-9)
    keep = time < time[-1] - model.PERIOD
    with pytest.raises(measure.MeasureError):
        model.step_response(time[keep], value[keep])


# RUN FILES
def test_run_fails_without_block_runs(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        model.run(tmp_path, 1.2)


def test_run_fails_on_a_garbled_cell_file(tmp_path):
    (tmp_path / "linearity_out.dat").write_text("time v(outp) v(outn)\n0 1.2 1.2\n1e-9 1.2 1.2\n")
    (tmp_path / "linearity_cells.dat").write_text("time v(vload) i(vsense0)\n0 1.2 nan\n1e-9 x 2\n")
    with pytest.raises(measure.MeasureError):
        model.run(tmp_path, 1.2)


def test_plot_fails_without_tables(tmp_path):
    assert model.main(["--plot", str(tmp_path), str(tmp_path / "out")]) == 1
