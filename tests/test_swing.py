import json
from pathlib import Path

import numpy as np
import pytest

from zoomadc import model, swing
from zoomadc.converter import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"

SUPPLY = 1.2
STEP = 0.5e-9


def synthetic_run(cycles=12):
    """Cycles of 500 ns: sample at 10 ns, strobe at 260 ns, INTEG from 300 to 430 ns."""
    time = np.arange(0, (cycles + 1) * 500e-9, STEP)
    cycle = np.floor(time / 500e-9).astype(int)
    phase = time - cycle * 500e-9
    strobed = np.where(phase >= 260e-9, cycle, cycle - 1)
    return {
        "time": time,
        "vin": 1e3 * time,
        "ptop": np.where(phase < 10e-9, SUPPLY, 0.0),
        "valid": np.where((phase >= 260e-9) & (phase < 320e-9), SUPPLY, 0.0),
        "kval": (strobed % 32).astype(float),
        "bitval": SUPPLY * (strobed % 2),
        "integ": np.where((phase >= 300e-9) & (phase < 430e-9), SUPPLY, 0.0),
        "y1": 0.01 * np.where(phase >= 300e-9, cycle, cycle - 1),
        "y2": -0.02 * np.where(phase >= 300e-9, cycle, cycle - 1),
    }


def test_records_of_a_known_run():
    records = swing.cycle_records(synthetic_run(), SUPPLY, 1e-6, 8)
    assert records["code"].tolist() == list(range(2, 10))
    assert records["bit"].tolist() == [0, 1] * 4
    assert records["input"] == pytest.approx(1e3 * (np.arange(2, 10) * 500e-9 + 10e-9), abs=1e-3)
    assert records["y1"] == pytest.approx(0.01 * np.arange(2, 10))
    assert records["y2"] == pytest.approx(-0.02 * np.arange(2, 10))
    assert records["start"] == pytest.approx((0.01, -0.02))


def test_records_need_every_cycle():
    with pytest.raises(MeasurementError):
        swing.cycle_records(synthetic_run(), SUPPLY, 1e-6, 20)


def test_records_reject_a_mid_level_bit():
    run = synthetic_run()
    run["bitval"] = np.full_like(run["time"], SUPPLY / 2)
    with pytest.raises(MeasurementError):
        swing.cycle_records(run, SUPPLY, 1e-6, 8)


def test_swing_error_both_ways():
    assert swing.swing_error_pct([0.0, 0.11], [0.0, 0.10]) == pytest.approx(10.0)
    assert swing.swing_error_pct([0.0, 0.09], [0.0, 0.10]) == pytest.approx(10.0)
    assert swing.swing_error_pct([-0.05, 0.05], [0.0, 0.05]) == pytest.approx(100.0)
    with pytest.raises(MeasurementError):
        swing.swing_error_pct([0.0, 0.1], [0.1, 0.1])


def test_sign_mismatches_outside_the_dead_band():
    w = np.array([0.02, -0.02, 0.004, -0.004, 0.02, -0.02])
    bits = np.array([1, 0, 0, 1, 0, 1])
    assert swing.sign_mismatches(w, bits, 0.0) == 2
    assert swing.sign_mismatches(w, 1 - bits, 0.0) == 2
    assert swing.sign_mismatches([0.01], [1], 0.0) == 0
    assert swing.sign_mismatches([0.01], [1], 0.02) == 1
    assert swing.sign_mismatches([0.01], [1], -0.02) == 0


def test_offset_alignment_of_a_known_drift():
    transistor = np.linspace(0.01, -0.02, 100)
    drift = 0.5 * 80e-6 * np.arange(1, 101)
    assert swing.offset_alignment(transistor + drift, transistor, 0.5) == pytest.approx(-80e-6)
    assert swing.offset_alignment(transistor - drift, transistor, 0.5) == pytest.approx(80e-6)


def test_step_error_of_known_steps():
    starts = np.array([0.0, 0.01, -0.01, 0.02])
    transistor = starts + np.array([0.02, -0.02, 0.02, -0.02])
    assert swing.step_error_pct(starts + 1.1 * (transistor - starts), transistor, starts) == pytest.approx(10.0)
    assert swing.step_error_pct(starts + 0.9 * (transistor - starts), transistor, starts) == pytest.approx(10.0)
    assert swing.step_error_pct(starts - (transistor - starts), transistor, starts) == pytest.approx(200.0)
    assert swing.step_error_pct(transistor + 0.002, transistor, starts) == pytest.approx(10.0)
    with pytest.raises(MeasurementError):
        swing.step_error_pct(transistor, starts, starts)


# records made by the model itself stand in for a transistor run
def model_records(folder, characterised, name):
    settings = model.settings_from(characterised, noise=())
    table = model.run_model(folder, settings, 100, amplitude=0.8, frequency=10e3, name=name)
    return {"input": table["input"], "code": table["code"], "bit": table["bit"], "y1": table["y1"], "y2": table["y2"],
            "start": (0.0, 0.0)}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("swing")


@pytest.fixture(scope="module")
def typical():
    return json.loads((CASES / "model_parameters_typical.json").read_text())


def test_model_agrees_with_its_own_records(folder, typical):
    figures = swing.compare(folder, model_records(folder, typical, "own"), typical)
    assert figures["swing_error_pct"] < 1e-3
    assert figures["y2_error_pct"] < 1e-3
    assert figures["step_y1_error_pct"] < 1e-3
    assert figures["step_y2_error_pct"] < 1e-3
    assert figures["sign_mismatches"] == 0
    assert figures["step_sign_mismatches"] == 0
    assert figures["free_code_mismatches"] == 0
    assert figures["transistor_y1_swing_mv"] == pytest.approx(figures["model_y1_swing_mv"])


def test_half_the_second_sampling_capacitor_is_seen_one_step_at_a_time(folder, typical):
    halved = dict(typical, cs2_f=typical["cs2_f"] / 2)
    figures = swing.compare(folder, model_records(folder, halved, "halved"), typical)
    assert figures["step_y2_error_pct"] == pytest.approx(100, rel=0.05)
    assert figures["step_y1_error_pct"] < 1e-3
    figures = swing.compare(folder, model_records(folder, typical, "full"), halved)
    assert figures["step_y2_error_pct"] == pytest.approx(50, rel=0.05)


def test_a_quantiser_on_y1_alone_is_seen_in_the_signs(folder, typical):
    settings = model.settings_from(typical, order=1, noise=())
    table = model.run_model(folder, settings, 100, amplitude=0.8, frequency=10e3, name="first_order")
    records = {"input": table["input"], "code": table["code"], "bit": table["bit"], "y1": table["y1"],
               "y2": table["y2"], "start": (0.0, 0.0)}
    figures = swing.compare(folder, records, typical)
    assert figures["step_sign_mismatches"] > 2
    assert figures["step_y1_error_pct"] < 1e-3


def test_a_shifted_comparator_is_seen_in_the_free_codes(folder, typical):
    shifted = dict(typical, comparator_offset_v=typical["comparator_offset_v"] + 0.5 * model.LSB)
    figures = swing.compare(folder, model_records(folder, shifted, "shifted"), typical)
    assert figures["free_code_mismatches"] > 10


@pytest.mark.parametrize("field, value", [("code", 32), ("code", -1), ("bit", 2), ("y1", float("nan")),
                                          ("input", None)])
def test_garbled_records_fail(folder, typical, field, value):
    records = model_records(folder, typical, "garbled")
    if value is None:
        del records[field]
    else:
        records[field] = np.array(records[field], dtype=float if field == "y1" else int)
        records[field][50] = value
    with pytest.raises(MeasurementError):
        swing.compare(folder, records, typical)


def test_short_records_fail(folder, typical):
    records = model_records(folder, typical, "short")
    records["y2"] = records["y2"][:-1]
    with pytest.raises(MeasurementError):
        swing.compare(folder, records, typical)
