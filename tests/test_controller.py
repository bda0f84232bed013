import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from zoomadc import controller  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


def load_wrapper():
    spec = importlib.util.spec_from_file_location("controller_tb", ROOT / "benches" / "controller_tb.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# bench log
def test_passing_log():
    assert controller.parse_bench_log(read("controller_tb_pass.log")) == {"failures": 0, "reset_unknowns": 0,
                                                                          "untracked_events": 0}


def test_failure_unknown_and_untracked_counts_are_kept_apart():
    assert controller.parse_bench_log(read("controller_tb_failures.log")) == {"failures": 3, "reset_unknowns": 2,
                                                                              "untracked_events": 1}


def test_log_of_a_stopped_run_fails():
    with pytest.raises(controller.ReportError, match="did not finish"):
        controller.parse_bench_log(read("controller_tb_stopped.log"))


def test_garbled_count_fails():
    with pytest.raises(controller.ReportError, match="not a number"):
        controller.parse_bench_log(read("controller_tb_garbled.log"))


def test_missing_figure_fails():
    with pytest.raises(controller.ReportError, match="missing reset_unknowns"):
        controller.parse_bench_log(read("controller_tb_no_reset.log"))


def test_missing_untracked_count_fails():
    with pytest.raises(controller.ReportError, match="missing untracked_events"):
        controller.parse_bench_log(read("controller_tb_no_untracked.log"))


def test_empty_log_fails():
    with pytest.raises(controller.ReportError):
        controller.parse_bench_log("")


def test_repeated_figure_fails():
    with pytest.raises(controller.ReportError, match="twice"):
        controller.parse_bench_log(read("controller_tb_pass.log") + "failures = 0\n")


# timing logs
def test_setup_and_hold_are_not_swapped():
    assert controller.parse_timing(read("controller_timing_slow.log")) == (pytest.approx(14.9851), pytest.approx(0.3569))


def test_unconstrained_design_fails():
    with pytest.raises(controller.ReportError, match="nothing is constrained"):
        controller.parse_timing(read("controller_timing_unconstrained.log"))


def test_crashed_session_fails():
    with pytest.raises(controller.ReportError, match="missing setup_slack_ns, hold_slack_ns"):
        controller.parse_timing(read("controller_timing_crashed.log"))


def test_worst_slack_in_both_orders():
    assert controller.worst([0.36, -0.12]) == -0.12
    assert controller.worst([-0.12, 0.36]) == -0.12
    assert controller.worst([15.6, 14.9]) == 14.9


def test_no_slack_fails():
    with pytest.raises(controller.ReportError):
        controller.worst([])


# detailed-route report
def test_violations_are_counted():
    assert controller.read_route_violations(CASES / "controller_route_drc.rpt") == 3


def test_clean_report_has_none():
    assert controller.read_route_violations(CASES / "controller_route_clean.rpt") == 0


def test_missing_report_fails():
    with pytest.raises(controller.ReportError, match="no detailed-route DRC report"):
        controller.read_route_violations(CASES / "controller_route_absent.rpt")


def test_garbled_report_fails():
    with pytest.raises(controller.ReportError, match="no violation entries"):
        controller.read_route_violations(CASES / "controller_route_garbled.rpt")


# the bench wrapper, with Icarus
def test_wrapper_fails_on_a_compile_error(tmp_path, monkeypatch):
    wrapper = load_wrapper()
    monkeypatch.setattr(wrapper, "SOURCES", ["tests/cases/controller_tb_broken.sv"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        wrapper.main()
    assert stop.value.code not in (0, None)


def test_wrapper_prints_every_figure(tmp_path, monkeypatch, capsys):
    wrapper = load_wrapper()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    wrapper.main()
    printed = capsys.readouterr().out
    assert "failures = 0" in printed
    assert "reset_unknowns = 0" in printed
    assert "untracked_events = 0" in printed
