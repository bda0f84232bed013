import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("spec_table", ROOT / "doc" / "spec_table.py")
spec_table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(spec_table)

GAIN = {"name": "ota1_dc_gain", "figure": "ota1_ac.dc_gain_db", "min": 50, "unit": "dB"}
SWING = {"name": "int1_swing", "figure": "converter.int1_peak_mv", "max": 300, "unit": "mV"}


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    path = folder / "spec" / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("first, second", [(158.0, 162.0), (162.0, 158.0)])
def test_upper_bound_row_keeps_the_largest(tmp_path, first, second):
    path = write_values(tmp_path, [f"int1_swing,tt sample 1,{first},mV,schematic",
                                   f"int1_swing,tt sample 2,{second},mV,schematic"])
    values = spec_table.read_values(path)
    assert spec_table.cell(values["int1_swing"]["tt"], SWING) == "162 (worst of 2)"


@pytest.mark.parametrize("first, second", [(71.6, 75.5), (75.5, 71.6)])
def test_lower_bound_row_keeps_the_least(tmp_path, first, second):
    path = write_values(tmp_path, [f"ota1_dc_gain,fast,{first},dB,schematic", f"ota1_dc_gain,fast,{second},dB,schematic"])
    values = spec_table.read_values(path)
    assert spec_table.cell(values["ota1_dc_gain"]["fast"], GAIN) == "71.6 (worst of 2)"


def test_corners_stay_apart(tmp_path):
    path = write_values(tmp_path, ["ota1_dc_gain,tt,75.5,dB,schematic", "ota1_dc_gain,slow,74.6,dB,schematic"])
    values = spec_table.read_values(path)
    assert values["ota1_dc_gain"] == {"tt": [75.5], "slow": [74.6]}


def test_garbled_or_missing_values_fail(tmp_path):
    path = write_values(tmp_path, ["ota1_dc_gain,tt,high,dB,schematic"])
    with pytest.raises(spec_table.TableError):
        spec_table.read_values(path)
    path.write_text("row;where;value\n")
    with pytest.raises(spec_table.TableError):
        spec_table.read_values(path)
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(spec_table.TableError):
        spec_table.read_values(path)
    with pytest.raises(spec_table.TableError):
        spec_table.read_values(tmp_path / "none.csv")


UNTRIMMED = {"name": "comparator_offset_untrimmed", "figure": "comparator_trim.offset_untrimmed_mv", "stretch": True,
             "samples": 30, "statistic": "sigma", "unit": "mV"}


def test_statistic_row_is_shown_with_its_statistic(tmp_path):
    path = write_values(tmp_path, ['comparator_offset_untrimmed,"tt, sigma of 30 samples",2.2911,mV,schematic'])
    qualifiers = {}
    values = spec_table.read_values(path, qualifiers)
    assert values["comparator_offset_untrimmed"] == {"tt": [2.2911]}
    text = spec_table.cell(values["comparator_offset_untrimmed"]["tt"], UNTRIMMED,
                           qualifiers["comparator_offset_untrimmed"]["tt"])
    assert text == "2.291 (sigma of 30 samples)"
    with pytest.raises(spec_table.TableError):
        spec_table.cell([2.2911], UNTRIMMED)
