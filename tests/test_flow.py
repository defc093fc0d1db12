import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

FlowError = run_flow.FlowError

CORNER_REPORT = """\
time unit 1ns
corner slow max 594.5054
corner slow min 0.6060
corner fast max 598.6626
corner fast min 0.1553
"""

SESSION_SDC = """\
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_load -pin_load 0.0200 [get_ports {done}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_max_transition 1.5000 [current_design]
"""

ROUTE_METRICS = {
    "detailedroute__route__drc_errors__iter:0": 51,
    "detailedroute__route__drc_errors": 2,
    "detailedroute__antenna__violating__nets": 3,
}

FINISH_METRICS = {"finish__timing__setup__ws": 594.505, "finish__timing__hold__ws": 0.155298}


# per-corner slack

def test_corner_slack_known_answer():
    assert run_flow.corner_slacks(CORNER_REPORT) == pytest.approx({"slow": 0.6060, "fast": 0.1553}, abs=1e-9)


@pytest.mark.parametrize("setup, hold, worst", [("-0.2500", "0.7000", -0.25), ("0.7000", "-0.2500", -0.25)])
def test_worst_of_setup_and_hold_in_either_order(setup, hold, worst):
    text = CORNER_REPORT.replace("594.5054", setup).replace("0.6060", hold)
    assert run_flow.corner_slacks(text)["slow"] == pytest.approx(worst)


def test_lines_in_any_order():
    lines = CORNER_REPORT.splitlines()
    text = "\n".join(reversed(lines))
    assert run_flow.corner_slacks(text) == pytest.approx({"slow": 0.6060, "fast": 0.1553})


def test_picoseconds_become_nanoseconds():
    text = CORNER_REPORT.replace("1ns", "1ps").replace("0.6060", "606.0").replace("594.5054", "594505.4")
    assert run_flow.corner_slacks(text)["slow"] == pytest.approx(0.606)


@pytest.mark.parametrize("change", [
    ("time unit 1ns\n", ""),
    ("corner fast min 0.1553\n", ""),
    ("0.1553", "0.15x3"),
    ("0.1553", "nan"),
    ("0.1553", "1000000000000000019884624838656.0000"),
    ("corner fast", "corner typical"),
    ("time unit 1ns", "time unit 1 ns"),
    ("corner slow max", "corner slow  max"),
])
def test_garbled_corner_report_fails(change):
    with pytest.raises(FlowError):
        run_flow.corner_slacks(CORNER_REPORT.replace(*change))


def test_conflicting_time_units_fail():
    with pytest.raises(FlowError):
        run_flow.corner_slacks(CORNER_REPORT + "time unit 1ps\n")


def test_empty_corner_report_fails():
    with pytest.raises(FlowError):
        run_flow.corner_slacks("")


def test_corner_report_must_agree_with_flow_metrics():
    slacks = run_flow.corner_slacks(CORNER_REPORT)
    run_flow.check_against_metrics(slacks, FINISH_METRICS)
    with pytest.raises(FlowError):
        run_flow.check_against_metrics(slacks, {**FINISH_METRICS, "finish__timing__hold__ws": 0.1053})
    with pytest.raises(FlowError):
        run_flow.check_against_metrics(slacks, {"finish__timing__setup__ws": 594.505})


# derate

def test_derate_known_answer():
    assert run_flow.derate_pct(SESSION_SDC) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late, pct", [("0.9700", "1.0500", 3.0), ("0.9500", "1.0200", 2.0)])
def test_derate_is_the_smaller_side(early, late, pct):
    text = SESSION_SDC.replace("0.9500", early).replace("1.0500", late)
    assert run_flow.derate_pct(text) == pytest.approx(pct)


def test_derate_split_by_delay_type():
    text = SESSION_SDC.replace(
        "set_timing_derate -early 0.9500\n",
        "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -net_delay -early 0.9000\n")
    assert run_flow.derate_pct(text) == pytest.approx(5.0)


def test_instance_derate_lowers_the_figure():
    text = SESSION_SDC + "set_timing_derate -cell_delay -late 1.0100 [get_cells {u1}]\n"
    assert run_flow.derate_pct(text) == pytest.approx(1.0)


@pytest.mark.parametrize("change", [
    ("set_timing_derate -early 0.9500\n", ""),
    ("set_timing_derate -late 1.0500\n", ""),
    ("set_timing_derate -early 0.9500", "set_timing_derate -cell_delay -early 0.9500"),
    ("set_timing_derate -late 1.0500", "set_timing_derate -late -data 1.0500"),
    ("1.0500", "1.05O0"),
    ("1.0500", "-late"),
])
def test_missing_or_garbled_derate_fails(change):
    with pytest.raises(FlowError):
        run_flow.derate_pct(SESSION_SDC.replace(*change))


# violations

def test_violations_add_routing_antenna_and_layout_counts():
    assert run_flow.violations(ROUTE_METRICS, "4\n") == 2 + 3 + 4


@pytest.mark.parametrize("metrics, drc_count", [
    ({**ROUTE_METRICS, "detailedroute__route__drc_errors": "N/A"}, "0\n"),
    ({key: value for key, value in ROUTE_METRICS.items() if "antenna" not in key}, "0\n"),
    ({**ROUTE_METRICS, "detailedroute__route__drc_errors": -1}, "0\n"),
    (ROUTE_METRICS, ""),
    (ROUTE_METRICS, "4 errors\n"),
])
def test_missing_or_garbled_count_fails(metrics, drc_count):
    with pytest.raises(FlowError):
        run_flow.violations(metrics, drc_count)


# reports in a run folder

def write_run(work):
    reports = work / "reports" / "sky130hd" / "fervane_ctrl" / "base"
    logs = work / "logs" / "sky130hd" / "fervane_ctrl" / "base"
    results = work / "results" / "sky130hd" / "fervane_ctrl" / "base"
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    slow, fast = CORNER_REPORT.split("corner fast max", 1)
    (reports / "6_corner_slow.rpt").write_text(slow)
    (reports / "6_corner_fast.rpt").write_text("time unit 1ns\ncorner fast max" + fast)
    (reports / "6_final_session.sdc").write_text(SESSION_SDC)
    (reports / "6_drc_count.rpt").write_text("1\n")
    (logs / "5_2_route.json").write_text(json.dumps(ROUTE_METRICS))
    (logs / "6_report.json").write_text(json.dumps(FINISH_METRICS))
    (results / "6_final.odb").write_text("")
    (results / "6_final.gds").write_text("")
    return reports, logs, results


def test_collect_reads_a_whole_run(tmp_path):
    write_run(tmp_path)
    figures = run_flow.collect(tmp_path)
    assert figures["violations"] == 6
    assert figures["slack_slow_ns"] == pytest.approx(0.6060)
    assert figures["slack_fast_ns"] == pytest.approx(0.1553)
    assert figures["derate_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("folder, name", [
    (0, "6_corner_slow.rpt"), (0, "6_corner_fast.rpt"), (0, "6_final_session.sdc"), (0, "6_drc_count.rpt"),
    (1, "5_2_route.json"), (1, "6_report.json"), (2, "6_final.gds"),
])
def test_collect_fails_on_a_missing_file(tmp_path, folder, name):
    (write_run(tmp_path)[folder] / name).unlink()
    with pytest.raises(FlowError):
        run_flow.collect(tmp_path)


def test_collect_fails_on_broken_metrics(tmp_path):
    _, logs, _ = write_run(tmp_path)
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FlowError):
        run_flow.collect(tmp_path)


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert run_flow.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "FLOW_HOME" in captured.err
