import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_slips  # noqa: E402
from zoomadc.converter import MeasurementError  # noqa: E402

HEADER = """* fast
.option seed=1 reltol=1e-4 method=gear
.temp 85
.param vdd=1.32
.param vddd=1.32
"""


def test_conditions_of_a_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    assert model_slips.corner_conditions(path) == (85.0, 1.32)


@pytest.mark.parametrize("line", [".temp 85\n", ".param vdd=1.32\n"])
def test_header_without_a_condition_fails(tmp_path, line):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace(line, ""))
    with pytest.raises(MeasurementError):
        model_slips.corner_conditions(path)


def test_failed_rows_both_ways():
    limits = model_slips.step_limits()
    assert limits == {"step_y1_error_pct": 15, "step_y2_error_pct": 15, "step_sign_mismatches": 2}
    passing = {"step_y1_error_pct": 0.5, "step_y2_error_pct": 14.9, "step_sign_mismatches": 2}
    assert model_slips.failed_rows(passing, limits) == []
    failing = {"step_y1_error_pct": 15.1, "step_y2_error_pct": 0.5, "step_sign_mismatches": 3}
    assert model_slips.failed_rows(failing, limits) == ["step_y1_error_pct", "step_sign_mismatches"]


def test_configuration_without_the_step_rows_fails(tmp_path):
    config = tmp_path / "zoom_adc.toml"
    config.write_text('[[spec]]\nname = "a"\nfigure = "converter.step_y1_error_pct"\nmax = 15\n')
    with pytest.raises(MeasurementError):
        model_slips.step_limits(config)


def test_slips_change_only_their_own_key():
    characterised = {"cs2_f": 250e-15, "weight_y2": 2.0, "cint2_f": 1e-12}
    assert model_slips.halved_cs2(characterised) == {"cs2_f": 125e-15, "weight_y2": 2.0, "cint2_f": 1e-12}
    assert model_slips.quantiser_on_y1(characterised) == {"cs2_f": 250e-15, "weight_y2": 0.0, "cint2_f": 1e-12}
    assert characterised["cs2_f"] == 250e-15
