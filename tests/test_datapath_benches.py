import importlib.util
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_bench", "benches/logic.py")
flow = load("flow_bench", "flow/run.py")


# logic bench: the testbench's count

def test_failure_count_is_read():
    assert logic.failures_of("4109 checks\nfailures = 3\n") == 3


def test_missing_failure_count_fails():
    with pytest.raises(RuntimeError):
        logic.failures_of("4109 checks\n")


def test_two_failure_counts_fail():
    with pytest.raises(RuntimeError):
        logic.failures_of("failures = 0\nfailures = 2\n")


# flow: register window from the SDF

def test_flop_window_takes_the_largest_setup_and_hold():
    setup, hold = flow.flop_window(os.path.join(CASES, "flop_window.sdf"))
    assert setup == pytest.approx(0.234)
    assert hold == pytest.approx(0.015)


def test_negative_holds_count_as_zero(tmp_path):
    text = open(os.path.join(CASES, "flop_window.sdf")).read().replace("(0.0150:0.0150:0.0150)",
                                                                       "(-0.0150:-0.0150:-0.0150)")
    sdf = tmp_path / "negative.sdf"
    sdf.write_text(text)
    assert flow.flop_window(str(sdf))[1] == 0.0


def test_sdf_without_timing_checks_fails():
    with pytest.raises(flow.FlowError):
        flow.flop_window(os.path.join(CASES, "no_checks.sdf"))


def test_simulation_sdf_drops_operating_conditions(tmp_path):
    sdf = tmp_path / "slow.sdf"
    shutil.copy(os.path.join(CASES, "flop_window.sdf"), sdf)
    text = open(flow.simulation_sdf(str(sdf))).read()
    assert "VOLTAGE" not in text and "TEMPERATURE" not in text
    assert text.count("(SETUP ") == 3


# flow: the SDC's own figures

def test_sdc_values_are_read():
    values = flow.sdc_values()
    assert values["clkdrv_min"] < values["clkdrv_max"]
    assert values["ckd_to_ck_min"] <= values["ckd_to_ck_max"]


def test_sdc_without_a_figure_fails(tmp_path, monkeypatch):
    sdc = tmp_path / "partial.sdc"
    sdc.write_text("".join(line for line in open(flow.SDC) if not line.startswith("set d_hold")))
    monkeypatch.setattr(flow, "SDC", str(sdc))
    with pytest.raises(flow.FlowError):
        flow.sdc_values()


# flow: timing and power reports

def case(name):
    return open(os.path.join(CASES, name)).read()


def test_slacks_are_read():
    assert flow.slacks_of(case("timing_report.log")) == {"max": 0.066, "min": 0.1118}


def test_unconstrained_design_fails():
    log = case("timing_report.log").replace("check_setup end",
                                            "Warning: There are 10 unconstrained endpoints.\ncheck_setup end")
    with pytest.raises(flow.FlowError):
        flow.slacks_of(log)


def test_report_without_check_setup_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks_of(case("timing_report.log").replace("check_setup end", ""))


def test_missing_hold_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks_of(case("timing_report.log").replace("worst slack min 0.1118", ""))


def test_power_is_read():
    assert flow.power_mw(case("power_report.log")) == pytest.approx(4.294879)


def test_power_without_activity_fails():
    with pytest.raises(flow.FlowError):
        flow.power_mw(case("power_report.log").replace("Annotated 1111", "Annotated 0"))


def test_power_with_a_clock_period_warning_fails():
    log = case("power_report.log").replace(
        "Annotated", "[WARNING STA-1452] clock clk vcd period 4.000 differs from SDC clock period 2.000\nAnnotated")
    with pytest.raises(flow.FlowError):
        flow.power_mw(log)


def test_power_without_total_fails():
    with pytest.raises(flow.FlowError):
        flow.power_mw(case("power_report.log").replace("Total  ", "Sum  "))
