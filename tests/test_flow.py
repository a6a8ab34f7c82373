import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def case(name):
    return (CASES / name).read_text()


# timing report of one corner

def test_timing_report_reads_its_figures():
    values = bench.timing_report(case("flow_sta_slow.log"), "slow")
    assert values == {"setup_slack": 0.2043, "hold_slack": 0.3959,
                      "electrical_violations": 0, "pulse_violations": 0}


def test_timing_report_counts_violated_rows():
    values = bench.timing_report(case("flow_sta_violated.log"), "slow")
    assert values["setup_slack"] == pytest.approx(-0.121)
    assert values["electrical_violations"] == 6
    assert values["pulse_violations"] == 2


def test_missing_section_fails():
    with pytest.raises(bench.FlowError, match="no single pulse checks section"):
        bench.timing_report(case("flow_sta_no_pulse.log"), "slow")


def test_garbled_figure_fails():
    with pytest.raises(bench.FlowError, match="unparsed line 'figure hold_slack INF'"):
        bench.timing_report(case("flow_sta_garbled.log"), "slow")


def test_garbled_row_fails():
    with pytest.raises(bench.FlowError, match="unparsed line in electrical checks"):
        bench.timing_report(case("flow_sta_garbled_row.log"), "slow")


def test_timer_warning_fails():
    text = "Warning: There are 3 unconstrained endpoints.\n" + case("flow_sta_slow.log")
    with pytest.raises(bench.FlowError, match="unconstrained endpoints"):
        bench.timing_report(text, "slow")


def test_figure_printed_twice_fails():
    with pytest.raises(bench.FlowError, match="setup_slack twice"):
        bench.figures("figure setup_slack 0.2\nfigure setup_slack 0.3\n", ["setup_slack"], "sta")


# block checks and layout

def test_block_report_reads_its_figures():
    values = bench.block_report(case("flow_checks.log"))
    assert values == {"unrouted_nets": 0, "cells": 763, "area_um2": 8674.6,
                      "core_area_um2": 17236.5, "antenna_nets": 0, "antenna_pins": 0}


def test_block_report_without_antennas_fails():
    with pytest.raises(bench.FlowError, match="no net and pin counts"):
        bench.block_report(case("flow_checks_no_antenna.log"))


def test_route_count_must_match_its_report():
    report = "  violation type: Short\n    srcs: net1 net2\n"
    log = ("[INFO DRT-0199]   Number of violations = 3.\n"
           "[INFO DRT-0199]   Number of violations = 1.\n")
    assert bench.route_violations(report, log) == 1

    with pytest.raises(bench.FlowError, match="report lists 1"):
        bench.route_violations(report, "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(bench.FlowError, match="no violation count"):
        bench.route_violations(report, "routing done\n")


def test_layout_report_items_are_counted(tmp_path):
    report = tmp_path / "6_drc.lyrdb"
    report.write_text("<report-database><categories/><items>"
                      "<item><category>'m1.1'</category></item>"
                      "<item><category>'m1.2'</category></item></items></report-database>")
    assert bench.layout_violations(report) == 2

    report.write_text("<report-database><categories/></report-database>")
    with pytest.raises(bench.FlowError, match="no categories or items"):
        bench.layout_violations(report)

    report.unlink()
    with pytest.raises(bench.FlowError, match="missing"):
        bench.layout_violations(report)


def test_magic_report_needs_the_layout_read():
    with pytest.raises(bench.FlowError, match="no cells"):
        bench.magic_report("figure magic_children 0\nfigure magic_drc 0\n")


def test_trace_mismatches_count_every_difference():
    rtl = ["trace 25000 0", "trace 45000 1"]
    assert bench.trace_mismatches(rtl, rtl) == 0
    assert bench.trace_mismatches(rtl, ["trace 25000 0", "trace 45000 x"]) == 1
    assert bench.trace_mismatches(rtl, rtl[:1]) == 1
