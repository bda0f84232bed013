import numpy as np
import pytest

from zoomadc import swing
from zoomadc.converter import MeasurementError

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
