import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "plots"
_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


def test_peak_is_read():
    assert plots.read_peak(CASES / "converter_run.log") == pytest.approx(158.2)


@pytest.mark.parametrize("name", ["converter_run_twice.log", "converter_run_empty.log", "converter_run_stopped.log"])
def test_garbled_or_stopped_run_fails(name):
    with pytest.raises(plots.PlotError):
        plots.read_peak(CASES / name)


@pytest.mark.parametrize("tt, slow", [(158.2, 133.0), (133.0, 158.2)])
def test_swings_keep_each_corner_its_own_value(tmp_path, tt, slow):
    for corner, value in (("tt", tt), ("slow", slow)):
        folder = tmp_path / "spec" / "converter" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"int1_peak_mv = {value}\n")
        folder = tmp_path / "spec" / "converter_negative" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"int1_peak_mv = {value + 1}\n")
    assert plots.read_swings(tmp_path) == {"converter": {"slow": slow, "tt": tt},
                                           "converter_negative": {"slow": slow + 1, "tt": tt + 1}}


def test_no_runs_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_swings(tmp_path)


def test_loop_table_is_read_and_garbled_fails(tmp_path):
    rows = "".join(f" {10 ** (3 + k / 4):.6e}  {70 - 5 * k:.3f}  {-90.0:.1f}\n" for k in range(12))
    (tmp_path / "ota1_loop_integ.txt").write_text(" frequency  loop_db  loop_deg\n" + rows)
    frequency, gain, phase = plots.read_loop(tmp_path)
    assert len(frequency) == 12 and gain[0] == 70 and phase[-1] == -90
    (tmp_path / "ota1_loop_integ.txt").write_text(" frequency  loop_db\n" + rows)
    with pytest.raises(plots.PlotError):
        plots.read_loop(tmp_path)
    (tmp_path / "ota1_loop_integ.txt").write_text(" frequency  loop_db  loop_deg\n" + rows.replace("-90.0", "nan", 1))
    with pytest.raises(plots.PlotError):
        plots.read_loop(tmp_path)


def test_level_table_is_read_and_short_or_garbled_fails(tmp_path):
    path = tmp_path / "model_levels.txt"
    path.write_text("level_dbfs snr_db\n" + "".join(f"{level} {level + 110}\n" for level in range(-100, 0, 10)))
    level, snr = plots.read_columns(path, ("level_dbfs", "snr_db"), 5)
    assert level[0] == -100 and snr[-1] == 100
    path.write_text("level_dbfs snr_db\n-60 50\n")
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, ("level_dbfs", "snr_db"), 5)
    path.write_text("level_dbfs snr_db\n" + "-60 fifty\n" * 6)
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, ("level_dbfs", "snr_db"), 5)
    with pytest.raises(plots.PlotError):
        plots.read_columns(tmp_path / "missing.txt", ("level_dbfs", "snr_db"), 5)
