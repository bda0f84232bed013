import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("ota1_coupling", ROOT / "layout" / "ota1_coupling.py")
ota1_coupling = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ota1_coupling)

HALVES = ota1_coupling.read_halves(CASES / "ota1_coupling_halves.py")


def rows_of(name):
    coupling, nets = ota1_coupling.read_coupling(CASES / name)
    rows, within = ota1_coupling.table(coupling, nets, HALVES)
    return {(row[0], row[2]): tuple(round(value, 6) for value in row[4:]) for row in rows}, rows, within


def test_known_couplings_side_by_side():
    table, rows, within = rows_of("ota1_coupling_netlist.spice")
    assert table == {("a_p", "s"): (2.0, 1.0), ("a_p", "b_p"): (3.0, 5.0), ("a_p", "b_n"): (0.5, 0.0),
                     ("b_p", "VSSA"): (6.5, 0.0)}
    assert [(p, n, round(value, 6)) for p, n, value in within] == [("a_p", "a_n", 4.0), ("b_p", "b_n", 0.0)]


def test_swapped_sides_change_sign():
    table, rows, within = rows_of("ota1_coupling_netlist_swapped.spice")
    assert table == {("a_p", "s"): (1.0, 2.0), ("a_p", "b_p"): (5.0, 3.0), ("a_p", "b_n"): (0.0, 0.5),
                     ("b_p", "VSSA"): (0.0, 6.5)}


@pytest.mark.parametrize("name, difference", [("ota1_coupling_netlist.spice", "6.500"),
                                              ("ota1_coupling_netlist_swapped.spice", "-6.500")])
def test_largest_difference_in_either_sign(name, difference):
    table, rows, within = rows_of(name)
    text = ota1_coupling.render(rows, within, name)
    assert f"largest difference: b_p to VSSA against b_n to VSSA, {difference} fF" in text


def test_rows_ordered_by_difference_within_a_pair():
    table, rows, within = rows_of("ota1_coupling_netlist.spice")
    assert [row[2] for row in rows] == ["b_p", "s", "b_n", "VSSA"]


@pytest.mark.parametrize("name", ["ota1_coupling_garbled.spice", "ota1_coupling_missing_net.spice",
                                  "ota1_coupling_inductor.spice", "ota1_coupling_cut.spice", "no_such_netlist.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(SystemExit):
        coupling, nets = ota1_coupling.read_coupling(CASES / name)
        ota1_coupling.table(coupling, nets, HALVES)


def test_layout_halves_pair_the_two_sides():
    halves = ota1_coupling.read_halves()
    assert halves[0][0] == "inn" and halves[1][0] == "inp"
    assert all(p[:-1] == n[:-1] and (p[-1], n[-1]) == ("p", "n") for p, n in zip(halves[0][1:], halves[1][1:]))


def test_layout_without_halves_fails(tmp_path):
    script = tmp_path / "ota1.py"
    script.write_text("PAIRS = []\n")
    with pytest.raises(SystemExit):
        ota1_coupling.read_halves(script)
