import math
from pathlib import Path

import numpy as np
import pytest

from zoomadc import characterise
from zoomadc.characterise import CharacteriseError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
NAMES = ["vg1", "tau1", "gain1"]


def read(name):
    return (CASES / name).read_text()


# ngspice results
def test_results_are_read_and_other_lines_ignored():
    found = characterise.parse_results(read("characterise_log.txt"), NAMES)
    assert found == {"vg1": pytest.approx(1.44124e-6), "tau1": pytest.approx(1.09924e-8), "gain1": pytest.approx(5948.98)}


@pytest.mark.parametrize("name", ["characterise_log_garbled.txt", "characterise_log_twice.txt",
                                  "characterise_log_empty_value.txt"])
def test_garbled_results_fail(name):
    with pytest.raises(CharacteriseError):
        characterise.parse_results(read(name), NAMES)


def test_missing_result_fails():
    with pytest.raises(CharacteriseError, match="tau2"):
        characterise.parse_results(read("characterise_log.txt"), NAMES + ["tau2"])


def test_plain_figures_need_their_own_name_once():
    text = "decision = 1.2\ndecision = 0\noffset_mv = -1.5\n"
    assert characterise.parse_results(text, ["offset_mv"], prefix="") == {"offset_mv": -1.5}
    with pytest.raises(CharacteriseError):
        characterise.parse_results(text, ["decision"], prefix="")


@pytest.mark.parametrize("log", [
    "Circuit: x\nError: no such vector inoise_spectrum\n",
    "Circuit: x\nNo. of Data Rows : 10\nmeasure  unity1  when(WHEN) : out of interval\n",
    "Circuit: x\nNote: Transient op started\nNo. of Data Rows : 10\n",
    "Circuit: x\ndoAnalyses: Too many iterations without convergence\nnoise simulation(s) aborted\n",
    "Circuit: x\nWarning from checkvalid: vector onoise_total is not available or has zero length.\n",
])
def test_failed_runs_are_caught(log):
    with pytest.raises(CharacteriseError):
        characterise.check_log(log, "deck.sp", settled_optran=True)


def test_optran_after_the_first_analysis_is_accepted_only_when_asked():
    log = "Circuit: x\nNo. of Data Rows : 10\nNote: Transient op started\nNote: Transient op finished successfully\n"
    characterise.check_log(log, "deck.sp", settled_optran=True)
    with pytest.raises(CharacteriseError):
        characterise.check_log(log, "deck.sp")


# noise tables
def test_noise_table_is_read(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1.0e+02  7.4e-07\n 1.25e+02  6.6e-07\n\n")
    assert characterise.read_table(path).tolist() == [[100.0, 7.4e-7], [125.0, 6.6e-7]]


@pytest.mark.parametrize("name", ["noise_table_nan.txt", "noise_table_short_row.txt", "noise_table_missing.txt"])
def test_garbled_noise_table_fails(name):
    with pytest.raises(CharacteriseError):
        characterise.read_table(CASES / name)


def spectrum(white, flicker_10k):
    frequency = 100 * 10 ** (np.arange(61) / 10)
    return np.column_stack([frequency, np.sqrt(white ** 2 + flicker_10k ** 2 * 1e4 / frequency)])


# white and flicker, either one larger
@pytest.mark.parametrize("white, flicker", [(18e-9, 74e-9), (74e-9, 18e-9), (30e-9, 1e-9)])
def test_white_and_flicker_are_separated(white, flicker):
    found = characterise.white_and_flicker(spectrum(white, flicker))
    assert found == (pytest.approx(white, rel=1e-3), pytest.approx(flicker, rel=1e-3))


def test_spectrum_that_is_not_white_plus_flicker_fails():
    table = spectrum(18e-9, 74e-9)
    table[:, 1] *= 1e4 / table[:, 0]
    with pytest.raises(CharacteriseError):
        characterise.white_and_flicker(table)


def test_negative_density_fails():
    table = spectrum(18e-9, 74e-9)
    table[30, 1] = -1e-9
    with pytest.raises(CharacteriseError):
        characterise.white_and_flicker(table)


# poly resistor noise check
def test_resistors_with_thermal_noise_pass():
    density = math.sqrt(4 * characterise.BOLTZMANN * 300 * 7e4)
    characterise.check_resistor_noise({"rppd_ohm": 7e4, "rppd_density": density, "rhigh_ohm": 7e4,
                                       "rhigh_density": density}, 300)


@pytest.mark.parametrize("silent", ["rppd", "rhigh"])
def test_a_silent_resistor_fails(silent):
    density = math.sqrt(4 * characterise.BOLTZMANN * 300 * 7e4)
    found = {"rppd_ohm": 7e4, "rppd_density": density, "rhigh_ohm": 7e4, "rhigh_density": density}
    found[f"{silent}_density"] = 0.0
    with pytest.raises(CharacteriseError, match=silent):
        characterise.check_resistor_noise(found, 300)


# netlist parsing
def test_integrating_capacitors_are_found_either_way_round():
    netlist = read("characterise_netlist.spice")
    assert characterise.capacitors_between(netlist, "ota1", ("inn", "outp")) == ["x23"]
    assert characterise.capacitors_between(netlist, "ota1", ("inp", "outn")) == ["x24"]
    with pytest.raises(CharacteriseError):
        characterise.capacitors_between(netlist, "ota1", ("inp", "outp"))
    with pytest.raises(CharacteriseError):
        characterise.capacitors_between(netlist, "ota2", ("inn", "outp"))


def test_incomplete_zoom_array_fails():
    with pytest.raises(CharacteriseError, match="not one each"):
        characterise.array_units(read("characterise_netlist.spice"))


def test_project_arrays_are_read():
    assert characterise.array_units((ROOT / "spice" / "zoom_dac.spice").read_text()) == [f"xc{unit + 1}" for unit in range(32)]
    groups = characterise.sar_groups((ROOT / "spice" / "sar_cdac.spice").read_text(), "n")
    assert [len(group) for group in groups] == [16, 8, 4, 2, 1, 1]
    assert groups[-1] == ["xcndummy"]


def test_unit_sizes_are_read_with_continuation_lines():
    netlist = read("characterise_netlist.spice")
    assert characterise.unit_size(netlist, "ota1", "x24") == "l=51.59u w=51.59u"
    with pytest.raises(CharacteriseError):
        characterise.unit_size(netlist, "ota1", "x25")


def test_unfilled_template_fails():
    assert characterise.fill("a @ONE@ b", {"ONE": 1}) == "a 1 b"
    with pytest.raises(CharacteriseError, match="@TWO@"):
        characterise.fill("a @ONE@ @TWO@", {"ONE": 1})


def test_netlist_without_a_cell_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(CharacteriseError, match="no subcircuit bias"):
        characterise.characterise(tmp_path, tmp_path / "header.spice", CASES / "characterise_netlist.spice")
