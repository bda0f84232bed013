import math
import re
from pathlib import Path

import numpy as np
import pytest

from zoomadc import characterise, characterise_decks, reading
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


# shared number reading
@pytest.mark.parametrize("text", ["nan", "-inf", "1.2.3", "", None])
def test_number_raises_the_given_error(text):
    with pytest.raises(CharacteriseError):
        reading.number(text, "figure", CharacteriseError)
    with pytest.raises(ValueError):
        reading.number(text, "figure", ValueError)


def test_number_reads_a_finite_value():
    assert reading.number(" -1.5e-3 ", "figure", CharacteriseError) == -1.5e-3


# references
def test_project_references_are_read():
    assert reading.references(CharacteriseError) == {"vrefp_level": 1.02, "vrefn_level": 0.18, "vcm_level": 0.6,
                                                     "vcmx_level": 0.3}


@pytest.mark.parametrize("name, message", [("references_twice.param", "twice"),
                                           ("references_missing.param", "no vcm_level"),
                                           ("references_garbled.param", "not one"),
                                           ("references_text.param", "not a number"),
                                           ("references_unknown.param", "unknown"),
                                           ("references_absent.param", "no reference file")])
def test_garbled_references_fail(name, message):
    with pytest.raises(CharacteriseError, match=message):
        reading.references(CharacteriseError, CASES / name)


REFERENCE_SOURCE = re.compile(r"(?im)^v\w*\s+(\S*(?:vcm|cmx|refp|refn)\S*)\s+0\s+(.*)$")


def test_every_deck_that_sets_a_reference_takes_the_shared_levels():
    decks = {path.name: path.read_text() for path in sorted((ROOT / "benches").glob("*.sp"))}
    decks["converter_run.inc"] = (ROOT / "benches" / "converter_run.inc").read_text()
    decks.update(integrators=characterise_decks.INTEGRATORS, sampling=characterise_decks.SAMPLING,
                 quantizer_weight=characterise_decks.QUANTIZER_WEIGHT)
    setting = {name: REFERENCE_SOURCE.findall(text) for name, text in decks.items()}
    setting = {name: sources for name, sources in setting.items() if sources}
    assert len(setting) >= 14
    for name, sources in setting.items():
        for node, value in sources:
            assert re.search(r"\{(vrefp|vrefn|vcm|vcmx)_level\b", value), f"{name}: {node} {value}"
        if name != "converter_run.inc":
            assert "spice/references.param" in decks[name], name
    assert "spice/references.param" in decks["converter.sp"] and "spice/references.param" in decks["converter_negative.sp"]


# y1 in hold
def test_hold_line_from_two_levels():
    found = characterise.parse_results(read("characterise_log_hold.txt"),
                                       ["y1_integ_a", "y1_hold_a", "y1_integ_b", "y1_hold_b"])
    gain, offset = characterise.hold_line(found)
    assert gain == pytest.approx(1 + (-0.0397832 + 0.0397737 + 9.33819e-6 - 4.24109e-8) / (-0.0397737 + 4.24109e-8),
                                 abs=1e-9)
    assert offset == pytest.approx(-9.33819e-6 + 4.24109e-8 * gain, abs=1e-12)


@pytest.mark.parametrize("gain, offset", [(1.002, 5e-5), (0.998, -3e-4)])
def test_hold_line_known_answer(gain, offset):
    integ = (2e-3, -0.04)
    found = {"y1_integ_a": integ[0], "y1_hold_a": gain * integ[0] + offset,
             "y1_integ_b": integ[1], "y1_hold_b": gain * integ[1] + offset}
    assert characterise.hold_line(found) == (pytest.approx(gain, rel=1e-12), pytest.approx(offset, abs=1e-15))
    swapped = {"y1_integ_a": found["y1_hold_a"], "y1_hold_a": found["y1_integ_a"],
               "y1_integ_b": found["y1_hold_b"], "y1_hold_b": found["y1_integ_b"]}
    assert characterise.hold_line(swapped)[1] == pytest.approx(-offset / gain, rel=1e-9)


def test_hold_line_needs_two_distinct_levels_and_a_gain_near_one():
    with pytest.raises(CharacteriseError, match="only"):
        characterise.hold_line({"y1_integ_a": 0.0, "y1_hold_a": 0.0, "y1_integ_b": 1e-3, "y1_hold_b": 1e-3})
    with pytest.raises(CharacteriseError, match="gain"):
        characterise.hold_line({"y1_integ_a": 0.0, "y1_hold_a": 0.0, "y1_integ_b": -0.04, "y1_hold_b": -0.08})


def test_empty_hold_levels_fail():
    with pytest.raises(CharacteriseError):
        characterise.parse_results(read("characterise_log_hold_empty.txt"),
                                   ["y1_integ_a", "y1_hold_a", "y1_integ_b", "y1_hold_b"])


def test_hold_windows_end_at_the_edges_where_cs2_and_the_summing_switches_open():
    times = characterise.integrator_times()
    assert times["INTEG_A_TO"] == pytest.approx(12 * 500e-9 + 466e-9)
    assert times["HOLD_A_TO"] == pytest.approx(13 * 500e-9 + 341e-9)
    assert times["INTEG_B_TO"] == pytest.approx(14 * 500e-9 + 466e-9)
    assert times["HOLD_B_TO"] == pytest.approx(15 * 500e-9 + 341e-9)
    for label in "AB":
        for phase in ("INTEG", "HOLD"):
            assert times[f"{phase}_{label}_TO"] - times[f"{phase}_{label}_FROM"] == pytest.approx(6e-9)
    assert times["HOLD_A_TO"] < times["STEP"] < times["INTEG_B_FROM"]
    assert times["HOLD_B_TO"] < times["STOP"]
    assert times["QUANTIZER_CLOCK"] + 31.25e-9 < times["INTEG_A_FROM"] - 500e-9


# quantiser weight
@pytest.mark.parametrize("offset, y1, weight", [(0.0, 0.1, 2.0), (-2e-3, 0.1, 1.96), (3e-3, 0.08, 2.05)])
def test_weight_known_answer(offset, y1, weight):
    y2_trip = (offset - y1) / weight
    assert characterise.weight(offset, y1, y2_trip) == pytest.approx(weight, rel=1e-12)


def test_weight_of_the_wrong_sign_or_no_trip_fails():
    with pytest.raises(CharacteriseError):
        characterise.weight(0.0, 0.1, 0.05)
    with pytest.raises(CharacteriseError):
        characterise.weight(0.0, 0.1, 0.0)


def canned(monkeypatch, name):
    monkeypatch.setattr(characterise, "ngspice", lambda folder, deck, text, settled_optran=False: read(name))


def test_quantizer_weight_from_its_log(monkeypatch, tmp_path):
    canned(monkeypatch, "quantizer_weight_log.txt")
    found = characterise.quantizer_weight(tmp_path, "header.spice", "cells.spice", -1.95312e-5)
    assert found == pytest.approx((-1.95312e-5 - 0.1) / -0.0500488)


@pytest.mark.parametrize("name", ["quantizer_weight_log_pinned.txt", "characterise_log.txt"])
def test_pinned_or_missing_weight_fails(monkeypatch, tmp_path, name):
    canned(monkeypatch, name)
    with pytest.raises(CharacteriseError):
        characterise.quantizer_weight(tmp_path, "header.spice", "cells.spice", 0.0)


# integ width
def test_integ_width_from_its_log(monkeypatch, tmp_path):
    canned(monkeypatch, "phases_log.txt")
    assert characterise.integ_width(tmp_path, "header.spice", "cells.spice") == pytest.approx(123.462e-9)


@pytest.mark.parametrize("name", ["phases_log_garbled.txt", "quantizer_weight_log.txt"])
def test_garbled_or_missing_integ_width_fails(monkeypatch, tmp_path, name):
    canned(monkeypatch, name)
    with pytest.raises(CharacteriseError):
        characterise.integ_width(tmp_path, "header.spice", "cells.spice")


def test_integ_width_longer_than_half_a_cycle_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "ngspice", lambda *arguments, **keywords:
                        "result turn_off = 0.75\nresult integ_width = 2.6e-07\n")
    with pytest.raises(CharacteriseError, match="INTEG lasts"):
        characterise.integ_width(tmp_path, "header.spice", "cells.spice")


# generated two-port blocks
def test_each_amplifier_has_one_generated_two_port():
    text = characterise_decks.INTEGRATORS
    ota1 = characterise_decks.two_port("port", 1, ("$i_vg", "$i_outp", "$i_outn"), "dec 10 10 1g", crossover=True)
    ota2 = characterise_decks.two_port("port2", 2, ("$i_vg2", "$i_out2p", "$i_out2n"), "dec 1 10 100")
    assert text.count(ota1) == 1 and text.count(ota2) == 1
    assert text.count("let gain1 = ") == 1 and text.count("let gain2 = ") == 1
    assert text.count("meas ac unity1 when loop_db=0 fall=1") == 1
    assert "unity2" not in text and "@OTA" not in text


def test_two_port_drives_the_grounds_then_the_outputs():
    block = characterise_decks.two_port("port", 1, ("$g", "$p", "$n"), "dec 10 10 1g", crossover=True).splitlines()
    ground = block.index("alter @vport_gp[acmag] = 0.5")
    output = block.index("alter @vport_op[acmag] = 0.5")
    assert ground < output
    assert block[ground + 1] == "alter @vport_gn[acmag] = -0.5"
    assert block[output + 1] == "alter @vport_on[acmag] = -0.5"
    assert "alter vport_op dc = $p" in block and "alter vport_on dc = $n" in block
    assert block[-2].startswith("meas ac unity1")


def test_ports_open_on_their_nodes():
    lines = characterise_decks.ports("port2", ("a", "b"), ("c", "d")).splitlines()
    assert "rport2_gn port2_gn b 1e12 noisy=0" in lines
    assert "rport2_on port2_on d 1e12 noisy=0" in lines
    assert "vport2_op port2_op 0 {vcm_level}" in lines
