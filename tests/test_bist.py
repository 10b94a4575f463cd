"""Tests of the self-test bench runner and the flow report reader."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bist  # noqa: E402

# Load flow/run.py under a name of its own
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CLEAN = bist.Case("clean", "none")
STUCK = bist.Case("stuck", "stuck_at_0", {"word": 1, "bit": 0})


def result_line(done="1", passed="0", failed="1", cycles=1924, early=0):
    return f"result done={done} pass={passed} fail={failed} cycles={cycles} early={early}\n"


# Fault bench result line

def test_result_is_read():
    result = bist.parse_result("some text\n" + result_line(cycles=1924, early=3) + "bist_tb.sv:161: $finish called\n")
    assert result == {"done": "1", "pass": "0", "fail": "1", "cycles": 1924, "early": 3}


def test_verdicts_are_not_swapped():
    assert bist.verdict(bist.parse_result(result_line(passed="1", failed="0"))) == "PASS"
    assert bist.verdict(bist.parse_result(result_line(passed="0", failed="1"))) == "FAIL"


def test_clean_case_needs_pass_and_fault_case_needs_fail():
    passed = bist.parse_result(result_line(passed="1", failed="0"))
    failed = bist.parse_result(result_line(passed="0", failed="1"))
    assert bist.judge(CLEAN, passed) and not bist.judge(CLEAN, failed)
    assert bist.judge(STUCK, failed) and not bist.judge(STUCK, passed)


@pytest.mark.parametrize("flags", [("1", "1"), ("0", "0"), ("x", "1"), ("1", "z")])
def test_both_or_neither_or_unknown_flag_is_wrong(flags):
    result = bist.parse_result(result_line(passed=flags[0], failed=flags[1]))
    assert not bist.judge(CLEAN, result)
    assert not bist.judge(STUCK, result)


@pytest.mark.parametrize("done", ["0", "x"])
def test_unfinished_run_is_wrong(done):
    result = bist.parse_result(result_line(done=done, passed="0", failed="1"))
    assert not bist.judge(STUCK, result)


def test_early_verdict_is_wrong():
    assert not bist.judge(STUCK, bist.parse_result(result_line(early=1)))
    assert not bist.judge(CLEAN, bist.parse_result(result_line(passed="1", failed="0", early=1)))


@pytest.mark.parametrize("text", [
    "",
    "result done=1 pass=0\n",
    "result done=1 pass=0 fail=1 cycles=1924\n",
    result_line() + result_line(),
    "result done=1 pass=0 fail=q cycles=1924 early=0\n",
])
def test_missing_or_garbled_result_fails(text):
    with pytest.raises(bist.BenchError):
        bist.parse_result(text)


@pytest.mark.parametrize("text,code", [
    (result_line(), 1),
    ("VVP ERROR: %cmp/u operand width mismatch\n" + result_line(), 0),
    ("FATAL: bist_tb.sv:134: unknown fault kind stuck_at_9\n", 0),
])
def test_simulator_failure_is_caught(text, code):
    with pytest.raises(bist.BenchError):
        bist.check_clean_run(text, code, "case")


# Reset test result line

def test_reset_result_is_read():
    result = bist.parse_reset("reset_result unknown=7 samples=4474 done=1 cycles=1924 wrong_in_reset=2\n")
    assert result == {"unknown": 7, "samples": 4474, "done": "1", "cycles": 1924, "wrong_in_reset": 2}


@pytest.mark.parametrize("text", [
    "",
    "reset_result unknown=x samples=10 done=1 cycles=5 wrong_in_reset=0\n",
    "reset_result unknown=0 samples=10 done=1 cycles=5\n",
])
def test_missing_or_garbled_reset_result_fails(text):
    with pytest.raises(bist.BenchError):
        bist.parse_reset(text)


# Benches in Icarus, on the controller and on copies with one slip each

def controller_copy(folder, old, new):
    text = bist.CONTROLLER.read_text()
    assert old in text
    copy = folder / "kunzite_bist.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_reset_test_is_clean_on_the_controller(tmp_path):
    result = bist.run_reset(tmp_path, [bist.CONTROLLER, bist.MODEL])
    assert result["unknown"] == 0 and result["wrong_in_reset"] == 0


def test_reset_test_counts_an_unreset_output(tmp_path):
    copy = controller_copy(tmp_path, "      done            <= 1'b0;\n", "")
    assert bist.run_reset(tmp_path, [copy, bist.MODEL])["unknown"] > 0


def test_reset_test_sees_output_enable_high_in_reset(tmp_path):
    copy = controller_copy(tmp_path, "      mem_oe          <= 1'b0;\n", "      mem_oe          <= 1'b1;\n")
    result = bist.run_reset(tmp_path, [copy, bist.MODEL])
    assert result["unknown"] == 0 and result["wrong_in_reset"] > 0


def test_bench_counts_a_wrong_sample_edge(tmp_path):
    # Compare one falling edge after the launch, where Q still holds the previous read
    copy = controller_copy(tmp_path, "      if (read_sensed) begin", "      if (read_launched) begin")
    failures, broken = bist.run_cases(tmp_path, [copy, bist.MODEL], bist.CASES[:2])
    assert not broken
    assert failures >= 1


def test_bench_counts_a_verdict_before_done(tmp_path):
    # Raise fail at the first mismatch rather than at the end of the test
    copy = controller_copy(tmp_path, "          error <= 1'b1;", "          begin error <= 1'b1; fail <= 1'b1; end")
    failures, broken = bist.run_cases(tmp_path, [copy, bist.MODEL], bist.CASES[1:2])
    assert not broken
    assert failures == 1


# Flow reports

def slack_table(values):
    lines = ["Group                                    Slack", "-" * 46]
    lines += [f"{group:<38}{value:>8.4f}" for group, value in values.items()]
    return "\n".join(lines) + "\n\n"


def slack_report(setup_slow=8.1649, setup_fast=8.6464, hold_slow=0.3818, hold_fast=0.1314):
    text = "OpenROAD 26Q2\n time 1ns\n capacitance 1pF\n"
    text += "== setup slow\n" + slack_table({"asynchronous": 488.0403, "clk": setup_slow})
    text += "== hold slow\n" + slack_table({"asynchronous": 500.0041, "clk": hold_slow})
    text += "== setup fast\n" + slack_table({"asynchronous": 488.6064, "clk": setup_fast})
    text += "== hold fast\n" + slack_table({"asynchronous": 499.9619, "clk": hold_fast})
    return text + "== end\nStartpoint: rst_n (input port clocked by clk)\n"


def test_slack_report_is_read():
    slacks = flow.parse_slack(slack_report())
    assert slacks[("setup", "slow")] == pytest.approx(8.1649)
    assert slacks[("setup", "fast")] == pytest.approx(8.6464)
    assert slacks[("hold", "slow")] == pytest.approx(0.3818)
    assert slacks[("hold", "fast")] == pytest.approx(0.1314)


@pytest.mark.parametrize("slow,fast,corner,worst", [
    (-0.25, 0.5, "slow", -0.25),
    (0.5, -0.25, "fast", -0.25),
    (3.0, 1.5, "fast", 1.5),
])
def test_worst_slack_takes_the_lower_corner(slow, fast, corner, worst):
    setup = flow.parse_slack(slack_report(setup_slow=slow, setup_fast=fast))
    hold = flow.parse_slack(slack_report(hold_slow=slow, hold_fast=fast))
    assert flow.worst_slack(setup, "setup") == (corner, pytest.approx(worst))
    assert flow.worst_slack(hold, "hold") == (corner, pytest.approx(worst))


def test_worst_slack_takes_the_lower_group():
    text = slack_report().replace("488.0403", "-1.2500")
    assert flow.worst_slack(flow.parse_slack(text), "setup") == ("slow", pytest.approx(-1.25))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(" time 1ns\n", " time 1ps\n"),
    lambda text: text.split("== hold fast")[0] + "== end\n",
    lambda text: text.replace("clk     ", "clk2    "),
    lambda text: text.replace("0.1314", "inf"),
    lambda text: text.replace("== setup fast\n", "== setup slow\n"),
    lambda text: "",
])
def test_missing_or_garbled_slack_report_fails(edit):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(edit(slack_report()))


def test_antennas_are_counted():
    text = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow.count_antennas(text) == 8


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found 3 net violations.\n"])
def test_missing_antenna_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.count_antennas(text)


def test_router_violations_are_counted(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow.count_route_drc(report) == 0
    entry = "violation type: Short\n\tsrcs: net12 net40\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
    report.write_text(entry * 2)
    assert flow.count_route_drc(report) == 2


def test_missing_or_garbled_router_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.count_route_drc(tmp_path / "missing.rpt")
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("something else\n")
    with pytest.raises(flow.FlowError):
        flow.count_route_drc(report)


def layout_report(categories):
    items = "".join(f"  <item>\n   <category>'{name}'</category>\n   <cell>kunzite_bist</cell>\n  </item>\n"
                    for name in categories)
    return f'<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <items>\n{items} </items>\n</report-database>\n'


def test_layout_violations_are_counted_by_rule(tmp_path):
    report = tmp_path / "drc.lyrdb"
    report.write_text(layout_report(["M1.b", "M2.a", "M1.b"]))
    assert flow.count_layout_drc(report) == {"M1.b": 2, "M2.a": 1}
    report.write_text(layout_report([]))
    assert flow.count_layout_drc(report) == {}


def test_missing_or_garbled_layout_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.count_layout_drc(tmp_path / "missing.lyrdb")
    report = tmp_path / "drc.lyrdb"
    report.write_text(layout_report(["M1.b"])[:-30])
    with pytest.raises(flow.FlowError):
        flow.count_layout_drc(report)
    report.write_text("<other/>\n")
    with pytest.raises(flow.FlowError):
        flow.count_layout_drc(report)


def test_deck_total_is_read():
    assert flow.parse_deck_total("M1.b: 0\nNumber of DRC errors: 4\nRuntime in seconds: 51.5\n") == 4
    with pytest.raises(flow.FlowError):
        flow.parse_deck_total("M1.b: 0\nRuntime in seconds: 51.5\n")

