"""flow/run.py's reading of report.tcl's sections and Yosys's statistics, on typed cases."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return (CASES / name).read_text()


def test_whole_report():
    report = flow_run.parse_report(case("report_whole.txt"))
    assert report["parasitics"] == "spef"
    assert report["timing"] == {"setup slow": 0.412, "hold slow": 0.2531, "setup fast": 6.8807,
                                "hold fast": 0.1893}
    assert report["code_to_eoc"]["delay"] == pytest.approx(11.935)
    assert report["code_to_eoc"]["start"] == "q[12]"
    assert report["crossings"] == {"paths": 212, "logic": [
        ("u_xfer.req_r$_DFF_PN0_/CLK", "u_filter.go_s1$_DFF_PN0_/D", ["_1234_"])]}
    assert report["pins"]["setup reg_addr"] == pytest.approx(6.642)
    assert report["pins"]["output_min fine"] == pytest.approx(0.826)
    assert report["pins"]["address_to_data"] == pytest.approx(6.885)
    assert report["cells"] == {"cells": 7412, "die": (420.11, 420.11)}
    assert report["flops"] == {"flops": 1040, "clocked_always": 298, "clocked_gated": 742,
                               "clocked_other": 0, "clock_gates": 31}
    lock = report["power_lock"]
    assert lock["total"] == pytest.approx(0.9963343)
    assert lock["clock"] + lock["sequential"] + lock["combinational"] == pytest.approx(lock["total"])
    assert lock["annotated"] == 30112
    assert report["power_change"]["total"] == pytest.approx(1.371034)
    boundary = report["boundary"]
    assert boundary["refb"] == {"direction": "input", "driver": "", "pin_ff": pytest.approx(1.807),
                                "wire_ff": pytest.approx(0.83), "total_ff": pytest.approx(2.637)}
    assert boundary["band4"]["driver"] == "sky130_fd_sc_hd__buf_1"
    assert boundary["band4"]["wire_ff"] == pytest.approx(1.427)


def test_section_missing_fails():
    with pytest.raises(flow_run.FlowError, match="power_change missing"):
        flow_run.parse_report(case("report_no_power_change.txt"))


def test_unparsed_line_fails():
    with pytest.raises(flow_run.FlowError, match=r"timing: line not understood: 'setup slow 0\.4120 \(clk"):
        flow_run.parse_report(case("report_bad_line.txt"))


def test_problems_collected_with_the_rest_read():
    problems = []
    report = flow_run.parse_report(case("report_no_power_change.txt"), problems)
    assert problems == ["report: section power_change missing"]
    assert "power_change" not in report
    assert report["power_lock"]["total"] == pytest.approx(0.9963343)


@pytest.mark.parametrize("old, new, message", [
    ("path 11.9350 1.2640 q[12] u_filter.fine_r[3]$_DFF_PN0_/D", "path none", "no path from q"),
    ("clock_gates 31\n", "clock_gates 31\nclock_gates 31\n", "clock_gates twice"),
    ("clocked_gated 742", "clocked_gated 741", "do not add up"),
    ("vcd         30112\nunannotated     0",
     "vcd         30112\nunannotated     9000", "not annotated"),
    ("begin cells\n", "begin cells\n[ERROR STA-0001] cells failed\n", "ERROR STA-0001"),
    ("end pins\n", "", "begins inside pins"),
    ("with_logic 1\n", "with_logic 0\n", "counts missing or not matching"),
    ("address_to_data 6.8850\n", "address_to_data none\n", "line not understood"),
])
def test_broken_sections_fail(old, new, message):
    text = case("report_whole.txt")
    assert old in text
    with pytest.raises(flow_run.FlowError, match=message):
        flow_run.parse_report(text.replace(old, new, 1))


def test_synth_cells():
    assert flow_run.synth_cells(case("synth_stat.txt")) == 19248
    assert flow_run.synth_cells(case("synth_stat_hier.txt")) == 19830
    with pytest.raises(flow_run.FlowError, match="cell count"):
        flow_run.synth_cells("Chip area for module '\\coqtile_logic': 1.0\n")
