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
    assert report["code_to_eoc"]["enter"] == {"u_filter.u_dec": pytest.approx(0.352),
                                              "u_filter.u_sum": pytest.approx(5.117)}
    assert report["code_to_eoc"]["leave"] == {"u_filter.u_dec": pytest.approx(3.812),
                                              "u_filter.u_sum": pytest.approx(11.4025)}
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
    ("path 11.9350 1.2640 q[12] u_filter.fine_r[3]$_DFF_PN0_/D\nenter u_filter.u_dec 0.3520\n"
     "leave u_filter.u_dec 3.8120\nenter u_filter.u_sum 5.1170\nleave u_filter.u_sum 11.4025",
     "path none", "no path from q"),
    ("enter u_filter.u_sum 5.1170\n", "", "entered or left without the other"),
    ("clock_gates 31\n", "clock_gates 31\nclock_gates 31\n", "clock_gates twice"),
    ("clocked_gated 742", "clocked_gated 741", "do not add up"),
    ("vcd         30112\nunannotated     0",
     "vcd         30112\nunannotated     9000", "not annotated"),
    ("begin cells\n", "begin cells\n[ERROR STA-0001] cells failed\n", "ERROR STA-0001"),
    ("end pins\n", "", "begins inside pins"),
    ("with_logic 1\n", "with_logic 0\n", "counts missing or not matching"),
    ("address_to_data 6.8850\n", "address_to_data 6.8850 ns\n", "line not understood"),
    ("leave u_filter.u_dec 3.8120", "leave u_filter.u_dec 3.8120 ns", "line not understood"),
    ("leave u_filter.u_sum 11.4025\n", "leave u_filter.u_sum 11.4025\nleave u_filter.u_sum none\n",
     "leave u_filter.u_sum twice"),
])
def test_broken_sections_fail(old, new, message):
    text = case("report_whole.txt")
    assert old in text
    with pytest.raises(flow_run.FlowError, match=message):
        flow_run.parse_report(text.replace(old, new, 1))


def test_registered_read_has_no_address_path():
    text = case("report_whole.txt").replace("address_to_data 6.8850\n", "address_to_data none\n", 1)
    assert flow_run.parse_report(text)["pins"]["address_to_data"] is None


def test_synth_cells():
    assert flow_run.synth_cells(case("synth_stat.txt")) == 19248
    assert flow_run.synth_cells(case("synth_stat_hier.txt")) == 19830
    with pytest.raises(flow_run.FlowError, match="cell count"):
        flow_run.synth_cells("Chip area for module '\\coqtile_logic': 1.0\n")


STAT = case("synth_stat_by_function.txt")


def test_cells_by_function():
    functions = flow_run.cells_by_function(STAT)
    assert {key: value["cells"] for key, value in functions.items()} == {
        "level_registers": 312, "filter": 1082, "search": 342, "level_load": 500, "crossings": 500,
        "arithmetic": 1231, "sequencer": 657, "top": 4, "total": 4628}
    assert functions["level_registers"] == {"cells": 312, "flops": 50, "clock_gates": 2}
    assert functions["crossings"]["flops"] == 240
    assert functions["arithmetic"]["clock_gates"] == 1
    assert functions["total"] == {"cells": 4628, "flops": 701, "clock_gates": 3}


@pytest.mark.parametrize("old, new, message", [
    ("=== search$coqtile_logic.u_search ===", "=== lost$coqtile_logic.u_search ===",
     "search.* instantiated but not listed"),
    ("      180   4504.3   sky130_fd_sc_hd__dfrtp_1\n       20",
     "      180   4504.3   sky130_fd_sc_hd__dfrtp_1\n       20 x", "cells of xfer.* not read"),
    ("     4628 2.35E+04 coqtile_logic", "     4629 2.35E+04 coqtile_logic", "do not add up"),
    ("=== coqtile_logic ===", "=== coqtile_logic_top ===", "no module coqtile_logic"),
])
def test_broken_statistics_fail(old, new, message):
    assert old in STAT
    with pytest.raises(flow_run.FlowError, match=message):
        flow_run.cells_by_function(STAT.replace(old, new, 1))


def test_module_of_no_function_fails():
    with pytest.raises(flow_run.FlowError, match="module mystery .* belongs to no function"):
        flow_run.cells_by_function(STAT.replace("search$coqtile_logic.u_search", "mystery$coqtile_logic.u_search"))


def test_kept_modules():
    text = case("synth_stat.txt")
    kept = ["filter_sum$coqtile_logic.u_filter.u_sum", "tdc_decode$coqtile_logic.u_filter.u_dec"]
    flow_run.kept_modules(STAT, kept)
    with pytest.raises(flow_run.FlowError, match=r"not in the flow's synthesis: prefix_add\$"):
        flow_run.kept_modules(STAT, kept + ["prefix_add$coqtile_logic.u_filter.u_sum.u_add"])
    with pytest.raises(flow_run.FlowError, match="filter_sum"):
        flow_run.kept_modules(text, kept[:1])
