import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zoomadc import trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


def linear(offset, step=2.3):
    return [offset + step * (code - trim.ZERO_CODE) for code in trim.CODES]


class Comparator:
    """Decides like a comparator whose trip point moves by a fixed step a code."""

    def __init__(self, trips):
        self.trips = trips
        self.code = None
        self.decisions = 0

    def set_code(self, code):
        self.code = code

    def decide(self, millivolts):
        self.decisions += 1
        return millivolts > self.trips[self.code]


# sweeps of both signs
def test_positive_offset_picks_code_below_zero_code():
    trips = trim.parse_sweep(read("trim_sweep_below.txt"))
    assert trips[trim.ZERO_CODE] == pytest.approx(4.7)
    assert trim.best_code(trips) == 6


def test_negative_offset_picks_code_above_zero_code():
    trips = trim.parse_sweep(read("trim_sweep_above.txt"))
    assert trips[trim.ZERO_CODE] == pytest.approx(-5.9)
    assert trim.best_code(trips) == 11


def test_falling_sweep_is_accepted():
    trips = linear(1.0, step=-2.3)
    assert trim.check_sweep(trips) == -1
    assert trim.best_code(trips) == 8


# unequal neighbours in both orders
def test_smaller_magnitude_wins_below():
    assert trim.best_code(linear(-1.0)) == 8


def test_smaller_magnitude_wins_above():
    assert trim.best_code(linear(-1.3)) == 9


def test_tie_goes_to_zero_code_side():
    assert trim.best_code(linear(-1.25, step=2.5)) == 8
    assert trim.best_code(linear(1.25, step=2.5)) == 8


# garbled sweeps
def test_missing_code_fails():
    with pytest.raises(trim.TrimError, match="codes \\[5\\]"):
        trim.parse_sweep(read("trim_sweep_missing.txt"))


def test_text_value_fails():
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.parse_sweep(read("trim_sweep_text.txt"))


def test_reversed_trip_points_fail():
    trips = trim.parse_sweep(read("trim_sweep_reversed.txt"))
    with pytest.raises(trim.TrimError, match="moves back"):
        trim.best_code(trips)


def test_duplicate_code_fails():
    text = read("trim_sweep_below.txt") + "trip_code_3 = 1.0\n"
    with pytest.raises(trim.TrimError, match="twice"):
        trim.parse_sweep(text)


def test_flat_sweep_fails():
    with pytest.raises(trim.TrimError, match="only"):
        trim.best_code([0.1 * code for code in trim.CODES])


def test_short_sweep_fails():
    with pytest.raises(trim.TrimError):
        trim.check_sweep(linear(0.0)[:15])


def test_empty_input_fails():
    with pytest.raises(trim.TrimError):
        trim.parse_sweep("")


def test_round_trip():
    trips = linear(0.37)
    assert trim.parse_sweep(trim.format_sweep(trips)) == pytest.approx(trips, abs=1e-4)


def test_recorded_sweep():
    trips = trim.parse_sweep(read("trim_sweep_recorded_tt.txt"))
    assert trim.check_sweep(trips) == 1
    assert trips[trim.ZERO_CODE] == pytest.approx(-0.7969)
    assert trim.best_code(trips) == 8


# offset measurement
@pytest.mark.parametrize("trip", [1.234, -2.468, 0.0, 17.5])
def test_bisection_known_answer(trip):
    found = trim.find_trip(lambda mv: mv > trip, 0.0, 24.0, 9, 48.0, 10)
    assert found == pytest.approx(trip, abs=0.1)


def test_bisection_outside_narrow_window_falls_back():
    found = trim.find_trip(lambda mv: mv > -7.0, 0.0, 1.25, 4, 48.0, 10)
    assert found == pytest.approx(-7.0, abs=0.1)


def test_bisection_outside_every_window_fails():
    with pytest.raises(trim.TrimError, match="outside"):
        trim.find_trip(lambda mv: mv > 60.0, 0.0, 1.25, 4, 48.0, 10)


def test_sweep_measures_every_code():
    truth = linear(-3.1)
    comparator = Comparator(truth)
    trips = trim.sweep_trips(comparator.set_code, comparator.decide, 2.2)
    assert trips == pytest.approx(truth, abs=0.1)
    assert trim.best_code(trips) == 9
    assert comparator.decisions < 110


def test_sweep_with_opposite_trim_direction():
    truth = linear(2.0, step=-2.6)
    comparator = Comparator(truth)
    trips = trim.sweep_trips(comparator.set_code, comparator.decide, 2.2)
    assert trips == pytest.approx(truth, abs=0.1)
    assert trim.best_code(trips) == 9


# comparator readout
def test_decision_high_and_low():
    assert trim.parse_decision("decision = 1.2, 7.7e-08\n", 1.2) is True
    assert trim.parse_decision("noise\ndecision = 3e-08, 1.19\n", 1.2) is False


def test_decision_between_rails_is_unresolved():
    with pytest.raises(trim.Unresolved):
        trim.parse_decision("decision = 0.716, 1.118\n", 1.08)


def test_decision_garbled_fails():
    with pytest.raises(trim.TrimError):
        trim.parse_decision("decision = 1.2, \n", 1.2)
    with pytest.raises(trim.TrimError):
        trim.parse_decision("", 1.2)
    with pytest.raises(trim.TrimError):
        trim.parse_decision("decision = 1.2, 0\ndecision = 0, 1.2\n", 1.2)


# the converter's comparator draws
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import comparator_trim  # noqa: E402
import converter_trimmed  # noqa: E402

INPUT_DEVICE = "n.xdut.xsar.xcmp.xminp.nsg13_lv_pmos"


def test_comparator_devices_in_order():
    devices = comparator_trim.comparator_devices(read("comparator_netlist.spice"))
    assert devices == [("xminp", "sg13_lv_pmos"), ("xminn", "sg13_lv_pmos"), ("xrloada", "rppd"), ("xmreset", "sg13_lv_nmos")]


def test_comparator_device_without_known_draws_fails():
    with pytest.raises(trim.TrimError, match="cap_cmim"):
        comparator_trim.comparator_devices(read("comparator_netlist_capacitor.spice"))


def test_netlist_without_comparator_fails():
    with pytest.raises(trim.TrimError, match="no sar_comparator"):
        comparator_trim.comparator_devices(read("comparator_netlist.spice").replace("sar_comparator", "sar_latch"))


def test_printed_draws_known_answer():
    values = comparator_trim.parse_print(read("converter_draws_print.txt"), INPUT_DEVICE, ("w", "l", "delvto", "factuo"))
    assert values == pytest.approx([8.0033214885e-06, 3.9921475520e-07, -1.9389484870e-03, 1.0042117700])


def test_printed_draws_of_another_device_are_not_taken():
    values = comparator_trim.parse_print(read("converter_draws_print.txt"), INPUT_DEVICE.replace("xminp", "xminn"), ("delvto",))
    assert values == pytest.approx([2.5e-03])
    with pytest.raises(trim.TrimError, match="printed no"):
        comparator_trim.parse_print(read("converter_draws_print.txt"), INPUT_DEVICE.replace("xminp", "xminn"), ("w",))


def test_printed_draw_garbled_fails():
    text = read("converter_draws_print.txt").replace("= -1.9389484870e-03", "= -1.93x9e-03")
    with pytest.raises(trim.TrimError, match="not a number"):
        comparator_trim.parse_print(text, INPUT_DEVICE, ("delvto",))


def test_converter_log_values():
    values = converter_trimmed.read_values(read("converter_trimmed_log.txt"))
    assert values["trim_code"] == 9
    assert values["offset_at_trim_mv"] == pytest.approx(-0.8906)
    assert values["coarse_error_lsb"] == pytest.approx(0.5212)
    assert "run" not in values


def test_converter_log_garbled_fails():
    with pytest.raises(trim.TrimError, match="not a number"):
        converter_trimmed.read_values(read("converter_trimmed_log.txt").replace("0.5212", "nan0.52"))


def test_same_sample_accepted():
    values = converter_trimmed.read_values(read("converter_trimmed_log.txt"))
    converter_trimmed.check_same_sample(values["input_delvto_uv"], values["converter_input_delvto_uv"])


@pytest.mark.parametrize("search, converter", [(-1938.9485, -1938.9), (-1938.9, -1938.9485), (293.19, -293.19)])
def test_different_sample_fails(search, converter):
    with pytest.raises(trim.TrimError, match="not the same sample"):
        converter_trimmed.check_same_sample(search, converter)


def test_record_of_finished_and_stopped_samples(tmp_path):
    for sample, case in ((10, "converter_trimmed_log.txt"), (2, "converter_trimmed_stopped_log.txt")):
        folder = tmp_path / "spec" / "converter_trimmed" / f"slow_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(read(case))
    converter_trimmed.record(tmp_path, tmp_path / "record.txt", "make it")
    lines = (tmp_path / "record.txt").read_text().splitlines()
    assert lines[1] == "$ make it"
    assert lines[3].split()[:4] == ["slow_sample_2", "7", "1.0312", "1.4062"]
    assert lines[3].endswith("Timestep too small; see converter_run.log)")
    assert lines[4].split() == ["slow_sample_10", "9", "-0.8906", "1.0938", "-1938.95", "-1938.95", "9", "0.5212", "141.7"]


def test_record_without_runs_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="no command logs"):
        converter_trimmed.record(tmp_path, tmp_path / "record.txt", "make it")
