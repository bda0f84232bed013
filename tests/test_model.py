import json
import math
from pathlib import Path

import numpy as np
import pytest

from zoomadc import model

CASES = Path(__file__).parent / "cases"
CYCLES = 2 ** 20


def typical():
    return json.loads((CASES / "model_parameters_typical.json").read_text())


def reference_loop(values, m=1):
    """The ideal loop's difference equations, written apart from the model."""
    y1 = y2 = 0.0
    levels = np.empty(len(values), dtype=int)
    states = np.empty((len(values), 2))
    for index, value in enumerate(values):
        code = min(max(math.floor(value / model.LSB) + 16, 0), 31)
        bit = y1 + 2 * y2 > 0
        level = min(code + 1 + m, 32) if bit else max(code - m, 0)
        y1, y2 = y1 + 0.5 * (value - (level - 16) * model.LSB), y2 + 0.25 * y1
        levels[index] = level
        states[index] = y1, y2
    return levels, states


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.mark.parametrize("amplitude", [0.8e-3, 0.8])
def test_ideal_run_meets_the_reference_loop_every_cycle(folder, amplitude):
    # the phase keeps every sample off a code edge, where rounding alone would decide the code
    settings = model.settings_from(model.ideal_characterisation())
    table = model.run_model(folder, settings, 2 ** 14, amplitude=amplitude, frequency=10e3, phase=0.1, name="ideal")
    levels, states = reference_loop(table["input"])
    assert np.count_nonzero(table["level"] != levels) == 0
    assert np.max(np.abs(table["y1"] - states[:, 0])) < 1e-6
    assert np.max(np.abs(table["y2"] - states[:, 1])) < 1e-6


# kT/C alone at a known sigma; the noise reaches the output with unit gain in the band
def test_sampling_noise_sets_the_scale(folder):
    sigma = 1e-3
    characterised = dict(model.ideal_characterisation(), sampling_noise_v2=sigma ** 2)
    settings = model.settings_from(characterised)
    figures = model.dynamic_range(folder, settings, (1, 2, 3, 4), name="scale")
    expected = sigma ** 2 * (model.BAND[1] - model.BAND[0]) / (model.SAMPLE_RATE / 2)
    assert figures["noise_v2"] == pytest.approx(expected, rel=0.25)
    assert figures["dr_db"] == pytest.approx(10 * math.log10(0.32 / expected), abs=1.0)
    assert figures["tone_dbfs"] == pytest.approx(-60, abs=1.0)


def test_ideal_run_without_noise_passes_115_db(folder):
    figures = model.dynamic_range(folder, model.settings_from(model.ideal_characterisation()), (1,), name="quiet")
    assert figures["dr_db"] > 115


def test_output_follows_a_positive_input(folder):
    settings = model.settings_from(model.ideal_characterisation())
    table = model.run_model(folder, settings, 4096, offset=0.2, name="dc")
    assert np.all(table["code"] == 19)
    assert abs(np.mean(model.output_voltage(table)[100:]) - 0.2) < 1e-3

    table = model.run_model(folder, settings, 4096, offset=-0.2, name="dc")
    assert np.all(table["code"] == 12)
    assert abs(np.mean(model.output_voltage(table)[100:]) + 0.2) < 1e-3


def replay_records(folder):
    settings = model.settings_from(typical())
    table = model.run_model(folder, settings, 100, amplitude=0.8, frequency=10e3, name="source")
    return settings, list(zip(table["input"], table["code"], table["bit"]))


def test_replay_reproduces_codes_and_bits(folder):
    settings, records = replay_records(folder)
    table = model.run_model(folder, settings, 100, replay=records, name="replay")
    assert list(table["code"]) == [code for _, code, _ in records]
    assert list(table["bit"]) == [bit for _, _, bit in records]


def shifted_replays(folder):
    settings, records = replay_records(folder)
    base = model.run_model(folder, settings, 100, replay=records, name="replay")
    shifted = [(value + 10e-6, code, bit) for value, code, bit in records]
    moved = model.run_model(folder, settings, 100, replay=shifted, name="replay_shifted")
    return base, moved


def test_replay_moves_little_with_a_10_uv_shift(folder):
    base, moved = shifted_replays(folder)
    assert abs(model.swing(moved["y1"]) - model.swing(base["y1"])) < 0.01 * model.swing(base["y1"])


# listed miss: with the bits held, a constant input error reaches y2 through two integrations, so 10 uV
# moves its 100-cycle swing by about 3 %
@pytest.mark.xfail(strict=True, reason="open-loop replay integrates a constant error twice into y2")
def test_replay_y2_moves_little_with_a_10_uv_shift(folder):
    base, moved = shifted_replays(folder)
    assert abs(model.swing(moved["y2"]) - model.swing(base["y2"])) < 0.01 * model.swing(base["y2"])


def one_step(folder, changes, state=(0.0, 0.0), value=0.0, code=16, bit=0):
    """y1 and y2 after one cycle of the ideal model started from state, with the level of code and bit."""
    settings = model.settings_from(dict(model.ideal_characterisation(), **changes))
    table = model.run_model(folder, settings, 1, replay=[(value, code, bit, *state)], mode="step", name="step")
    return table["y1"][0], table["y2"][0]


# level 15 feeds back -1 LSB, so y1 steps by a1 LSB from zero; y2 takes a2 times the held y1
def test_step_of_the_ideal_model(folder):
    y1, y2 = one_step(folder, {}, state=(0.1, 0.02))
    assert y1 == pytest.approx(0.1 + 0.5 * model.LSB, rel=1e-6)
    assert y2 == pytest.approx(0.02 + 0.25 * 0.1, rel=1e-6)


def test_references_set_the_step(folder):
    y1, _ = one_step(folder, {"vrefp_v": 1.1, "vrefn_v": 0.1})
    assert y1 == pytest.approx(0.5 * 2.0 / 32, rel=1e-6)


def test_integ_width_sets_the_settled_share(folder):
    y1, _ = one_step(folder, {"integ_width_s": 30e-9, "ota1_tau_s": 30e-9})
    assert y1 == pytest.approx((1 - math.exp(-1)) * 0.5 * model.LSB, rel=1e-6)


@pytest.mark.parametrize("gain, offset", [(0.9, 0.0), (1.0, 0.01), (0.8, -0.004)])
def test_held_y1_feeds_the_second_integrator(folder, gain, offset):
    _, y2 = one_step(folder, {"hold_y1_gain": gain, "hold_y1_offset_v": offset}, state=(0.1, 0.0))
    assert y2 == pytest.approx(0.25 * (gain * 0.1 + offset), rel=1e-6)


def test_quantiser_weight_sets_the_bit(folder):
    settings = model.settings_from(dict(model.ideal_characterisation(), weight_y2=1.0))
    table = model.run_model(folder, settings, 1, replay=[(0.0, 16, 0, 0.03, -0.02)], mode="step", name="weight")
    assert table["w"][0] == pytest.approx(0.01, rel=1e-9)
    settings = model.settings_from(model.ideal_characterisation())
    table = model.run_model(folder, settings, 1, replay=[(0.0, 16, 0, 0.03, -0.02)], mode="step", name="weight")
    assert table["w"][0] == pytest.approx(-0.01, rel=1e-9)


def test_inband_noise_of_known_white_noise():
    generator = np.random.default_rng(3)
    frequency = model.coherent_frequency(10e3, CYCLES)
    time = np.arange(CYCLES) / model.SAMPLE_RATE
    sigma = 1e-4
    values = 0.1 * np.sin(2 * np.pi * frequency * time) + sigma * generator.standard_normal(CYCLES)
    expected = sigma ** 2 * (model.BAND[1] - model.BAND[0]) / (model.SAMPLE_RATE / 2)
    noise, tone = model.inband_powers(values, frequency)
    assert noise == pytest.approx(expected, rel=0.25)
    assert tone == pytest.approx(0.1 ** 2 / 2, rel=0.01)


def test_white_noise_folds_over_the_closed_loop_bandwidth():
    settings = model.settings_from(typical(), noise=("white",))
    assert settings["white_sigma"] == pytest.approx(1.7836e-8 * math.sqrt(math.pi / 2 * 1.61365e7), rel=1e-4)
    assert settings["sampling_sigma"] == 0 and settings["flicker_k"] == 0


@pytest.mark.parametrize("key", ["cint1_f", "weight_y2", "integ_width_s", "vrefp_v", "vrefn_v", "vcm_v", "hold_y1_gain",
                                 "hold_y1_offset_v"])
def test_missing_characterisation_key_fails(key):
    parameters = typical()
    del parameters[key]
    with pytest.raises(model.ModelError):
        model.settings_from(parameters)


@pytest.mark.parametrize("name", ["cint2", "weight_y2", "cs1_p"])
def test_model_refuses_a_missing_parameter(folder, name):
    settings = model.settings_from(model.ideal_characterisation())
    if name == "cs1_p":
        settings[name] = settings[name][:31]
    else:
        del settings[name]
    with pytest.raises(model.ModelError):
        model.run_model(folder, settings, 100, name="missing")


def output_rows(cycles=3):
    rows = np.zeros((cycles, len(model.COLUMNS)))
    rows[:, 0] = np.arange(cycles)
    rows[:, 2:5] = [15, 17, 1]
    rows[:, 5] = 0.01 * np.arange(cycles)
    return rows


def test_output_is_read(tmp_path):
    path = tmp_path / "model.out"
    output_rows().astype("<f8").tofile(path)
    table = model.read_output(path, 3)
    assert table["level"].tolist() == [17, 17, 17]
    assert table["y1"].tolist() == pytest.approx([0.0, 0.01, 0.02])


@pytest.mark.parametrize("row, column, value", [(1, 5, float("nan")), (2, 0, 5.0), (1, 3, 16.5)])
def test_garbled_output_fails(tmp_path, row, column, value):
    rows = output_rows()
    rows[row, column] = value
    path = tmp_path / "model.out"
    rows.astype("<f8").tofile(path)
    with pytest.raises(model.ModelError):
        model.read_output(path, 3)


def test_short_output_fails(tmp_path):
    path = tmp_path / "model.out"
    output_rows().astype("<f8").tofile(path)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(model.ModelError):
        model.read_output(path, 3)


def test_missing_output_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_output(tmp_path / "none.out", 3)


def over_range_table():
    cycles = 200
    inputs = np.zeros(cycles)
    inputs[50:80] = 0.85
    table = {"input": inputs, "code": np.full(cycles, 16), "bit": np.zeros(cycles, dtype=int),
             "ovr": np.zeros(cycles, dtype=int), "y1": np.zeros(cycles)}
    table["code"][50:80] = 31
    table["bit"][50:90] = 1
    table["code"][80:90] = 31
    table["ovr"][66] = 1
    table["y1"][90:95] = 0.5
    return table


def test_over_range_events_of_a_known_burst():
    events = model.over_range_events(over_range_table(), 0.84, 0.1)
    assert events["cycles_to_ovr"] == 16
    assert events["input_back_cycle"] == 80
    assert events["recovery_cycles"] == 15
    assert events["ovr_pulses_first_event"] == 1
    assert events["ovr_to_recovery_cycles"] == 29


def test_over_range_without_ovr_fails():
    table = over_range_table()
    table["ovr"][:] = 0
    with pytest.raises(model.ModelError):
        model.over_range_events(table, 0.84, 0.1)
