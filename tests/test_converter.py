import numpy as np
import pytest

from zoomadc import converter
from zoomadc.converter import LSB, MeasurementError

PERIOD = 500e-9
SUPPLY = 1.2


def synthetic_run(codes, vin_of_time, cycles, step=1e-9, ptop_offset=2e-9):
    """A run sampled on a regular grid, with ptop falling at each cycle start and VALID at s5."""
    time = np.arange(0, (cycles + 1) * PERIOD, step)
    phase = np.mod(time, PERIOD)
    ptop = np.where((phase >= 468.75e-9) | (phase < ptop_offset), SUPPLY, 0.0)
    valid = np.where((phase >= 313e-9) & (phase < 375e-9), SUPPLY, 0.0)
    kval = np.zeros_like(time)
    for cycle, code in enumerate(codes):
        window = (time >= cycle * PERIOD + 313e-9) & (time < (cycle + 1) * PERIOD + 313e-9)
        kval[window] = code
    return {"time": time, "vin": vin_of_time(time), "ptop": ptop, "kval": kval, "valid": valid}


def ideal_code(vin):
    return int(np.clip(np.floor(vin / LSB) + 16, 0, 31))


def sine(time):
    return 0.8 * np.sin(2 * np.pi * 10e3 * time)


def test_ideal_codes_stay_within_half_an_lsb():
    cycles = 40
    instants = np.arange(cycles) * PERIOD + 2e-9
    codes = [ideal_code(v) for v in sine(instants)]
    table = synthetic_run(codes, sine, cycles)
    report = converter.coarse_report(table, SUPPLY, 0.0, cycles)
    assert report["samples"] == cycles
    assert 0.3 < report["coarse_error_lsb"] <= 0.5


def test_one_code_off_gives_known_error():
    cycles = 10
    level = 3.2 * LSB
    codes = [ideal_code(level)] * cycles
    codes[6] += 1
    table = synthetic_run(codes, lambda t: np.full_like(t, level), cycles)
    report = converter.coarse_report(table, SUPPLY, 0.0, cycles)
    # 3.2 LSB sits in code 19, centre 3.5 LSB: 0.3 LSB, and 1.3 LSB from code 20
    assert report["coarse_error_lsb"] == pytest.approx(1.3, abs=1e-6)
    assert report["worst_sample"] == 6


def test_error_scales_with_lsb_and_sign():
    errors = converter.coarse_errors([0.0, 2 * LSB], [16, 16])
    assert errors == pytest.approx([0.5, 1.5])
    assert converter.coarse_errors([-0.5 * LSB], [15]) == pytest.approx([0.0])
    assert converter.coarse_errors([0.5 * LSB], [15]) == pytest.approx([1.0])


def test_sampling_instant_is_the_falling_edge_of_ptop():
    cycles = 6
    ramp = lambda t: 0.2 * t / (cycles * PERIOD)
    table = synthetic_run([16] * cycles, ramp, cycles)
    instants, _ = converter.codes_for_samples(table, SUPPLY, 0.0, cycles * PERIOD)
    expected = np.arange(cycles) * PERIOD + 2e-9
    assert instants == pytest.approx(expected, abs=0.6e-9)
    rising = converter.crossings(table["time"], table["ptop"], SUPPLY / 2, rising=True)
    assert not np.allclose(rising[:cycles], expected, atol=5e-9)


def test_dip_after_the_instant_is_not_read():
    cycles = 4
    level = 0.3 * LSB
    table = synthetic_run([16] * cycles, lambda t: np.full_like(t, level), cycles, step=0.5e-9,
                          ptop_offset=2.4e-9)
    # pins 100 mV low from the point after each instant, as the switches turn off
    phase = np.mod(table["time"], PERIOD)
    table["vin"] = np.where((phase >= 2.5e-9) & (phase < 5e-9), level - 0.1, level)
    report = converter.coarse_report(table, SUPPLY, 0.0, cycles)
    assert report["coarse_error_lsb"] == pytest.approx(0.2, abs=1e-6)


def test_worst_is_found_in_either_order():
    for order in ([0.2, 0.9], [0.9, 0.2]):
        codes = [16, 16]
        values = [(0.5 + order[0]) * LSB, (0.5 + order[1]) * LSB]
        assert converter.coarse_errors(values, codes).max() == pytest.approx(0.9)


def test_missing_strobe_fails():
    cycles = 4
    table = synthetic_run([16] * cycles, lambda t: np.zeros_like(t), cycles)
    table["valid"][:] = 0.0
    with pytest.raises(MeasurementError):
        converter.coarse_report(table, SUPPLY, 0.0, cycles)


def test_wrong_sample_count_fails():
    cycles = 4
    table = synthetic_run([16] * cycles, lambda t: np.zeros_like(t), cycles)
    with pytest.raises(MeasurementError):
        converter.coarse_report(table, SUPPLY, 0.0, cycles + 3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        converter.read_table(tmp_path / "absent.dat")


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        converter.read_table("tests/cases/converter_garbled.dat")


def test_file_round_trip(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time vin ptop kval valid bitval y1 y2 integ rst\n0 0.1 1.2 3 0 0 0.01 0.02 0 0\n"
                    "1e-9 0.2 0 3 1.2 1.2 0.011 0.021 1.2 1.2\n")
    table = converter.read_table(path)
    assert table["vin"] == pytest.approx([0.1, 0.2])
    assert table["kval"][1] == 3
    assert table["rst"] == pytest.approx([0.0, 1.2])


def test_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert converter.main([]) == 1


def released_run(codes, vin_of_time, cycles, release=1e-9, untracked=()):
    """synthetic_run cut to its cycles, with RST_N released 1 ns before the first sampling instant by
    default; the cycles listed have no fall of ptop."""
    table = synthetic_run(codes, vin_of_time, cycles)
    kept = table["time"] < cycles * PERIOD
    table = {name: values[kept] for name, values in table.items()}
    table["rst"] = np.where(table["time"] >= release, SUPPLY, 0.0)
    for cycle in untracked:
        table["ptop"][(table["time"] >= cycle * PERIOD - 40e-9) & (table["time"] < cycle * PERIOD + 10e-9)] = 0.0
    return table


def test_release_report_reads_every_word_after_the_release():
    cycles = 6
    level = 3.2 * LSB
    table = released_run([ideal_code(level)] * cycles, lambda t: np.full_like(t, level), cycles)
    report = converter.release_report(table, SUPPLY)
    assert report["release_words"] == cycles
    assert report["release_untracked_words"] == 0
    assert report["release_coarse_error_lsb"] == pytest.approx(0.3, abs=1e-6)


def test_release_report_ignores_words_before_the_release():
    cycles = 6
    codes = [24, 24, 16, 16, 16, 16]
    table = released_run(codes, lambda t: np.full_like(t, 0.2 * LSB), cycles, release=2 * PERIOD + 1e-9)
    report = converter.release_report(table, SUPPLY)
    assert report["release_words"] == 4
    assert report["release_coarse_error_lsb"] == pytest.approx(0.3, abs=1e-6)


def test_untracked_word_is_counted_and_read_at_its_cycle_start():
    cycles = 6
    # a stale code 24 with no track before it, the input 0 V at that cycle's start: 8.5 LSB
    codes = [16] * cycles
    codes[2] = 24
    ramp = lambda t: np.where(t < 2 * PERIOD + 100e-9, 0.0, 0.2 * LSB)
    table = released_run(codes, ramp, cycles, untracked=(2,))
    report = converter.release_report(table, SUPPLY)
    assert report["release_untracked_words"] == 1
    assert report["release_coarse_error_lsb"] == pytest.approx(8.5, abs=1e-6)
    assert report["release_worst_word"] == 2


def test_release_worst_word_in_either_order():
    cycles = 4
    for first, second in ((17, 19), (19, 17)):
        codes = [16, first, second, 16]
        table = released_run(codes, lambda t: np.full_like(t, 0.5 * LSB), cycles)
        report = converter.release_report(table, SUPPLY)
        assert report["release_coarse_error_lsb"] == pytest.approx(3.0, abs=1e-6)
        assert report["release_worst_word"] == (2 if second == 19 else 1)


def test_reset_never_released_fails():
    cycles = 4
    table = released_run([16] * cycles, lambda t: np.zeros_like(t), cycles)
    table["rst"][:] = 0.0
    with pytest.raises(MeasurementError, match="never rises"):
        converter.release_report(table, SUPPLY)


def test_reset_low_at_the_end_fails():
    cycles = 4
    table = released_run([16] * cycles, lambda t: np.zeros_like(t), cycles)
    table["rst"][table["time"] > 3 * PERIOD] = 0.0
    with pytest.raises(MeasurementError, match="low at the end"):
        converter.release_report(table, SUPPLY)


def test_no_strobe_after_the_release_fails():
    cycles = 4
    table = released_run([16] * cycles, lambda t: np.zeros_like(t), cycles, release=(cycles - 1) * PERIOD + 400e-9)
    with pytest.raises(MeasurementError, match="no code strobe"):
        converter.release_report(table, SUPPLY)
