import os
import subprocess
import sys
from pathlib import Path

import pytest

from oshra_measure import MeasurementError
from oshra_measure.flow import (flow_figures, read_drc_database, read_final_log, read_retime,
                                read_route_log)

from conftest import CASES


def retime_text(corner, setup_s, hold_s, leakage_w):
    return (f"retime slack {corner} max {setup_s!r}\n"
            f"retime slack {corner} min {hold_s!r}\n"
            f"retime leakage {corner} {leakage_w!r}\n")


# route log

def test_route_log_gives_final_drc_count_and_antenna_nets():
    assert read_route_log(CASES / "flow_route.json") == {"route_drc_errors": 0, "antenna_nets": 1}


def test_route_log_without_final_drc_count_fails():
    with pytest.raises(MeasurementError, match="detailedroute__route__drc_errors"):
        read_route_log(CASES / "flow_route_no_drc.json")


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_route_log(tmp_path / "5_2_route.json")


def test_cut_route_log_fails(tmp_path):
    cut = tmp_path / "5_2_route.json"
    cut.write_text((CASES / "flow_route.json").read_text()[:200])
    with pytest.raises(MeasurementError, match="not valid JSON"):
        read_route_log(cut)


def test_drc_count_that_is_not_a_count_fails(tmp_path):
    text = (CASES / "flow_route.json").read_text()
    odd = tmp_path / "5_2_route.json"
    odd.write_text(text.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "0"'))
    with pytest.raises(MeasurementError, match="not a count"):
        read_route_log(odd)


# final report

def test_final_log_gives_size():
    assert read_final_log(CASES / "flow_final.json") == {
        "cells": 47, "cell_area_um2": 794.707, "core_area_um2": 9434.88, "die_area_um2": 19600.0}


# klayout drc

def test_drc_database_counts_items_with_their_multiplicity():
    assert read_drc_database(CASES / "flow_drc.lyrdb") == 3


def test_truncated_drc_database_fails():
    with pytest.raises(MeasurementError, match="not a complete report database"):
        read_drc_database(CASES / "flow_drc_truncated.lyrdb")


def test_drc_database_without_rules_fails(tmp_path):
    empty = tmp_path / "drc.lyrdb"
    empty.write_text("<report-database><categories/><items/></report-database>")
    with pytest.raises(MeasurementError, match="no rule categories"):
        read_drc_database(empty)


# re-timing

def test_retime_output_gives_slack_in_ns_and_leakage_in_nw():
    timing = read_retime((CASES / "flow_retime_slow.log").read_text(), "slow")
    assert timing["setup_ns"] == pytest.approx(6.9013968)
    assert timing["hold_ns"] == pytest.approx(0.3093516)
    assert timing["leakage_nw"] == pytest.approx(45.182723)


def test_garbled_slack_line_fails():
    with pytest.raises(MeasurementError, match="unreadable number"):
        read_retime((CASES / "flow_retime_garbled.log").read_text(), "slow")


def test_missing_hold_slack_fails():
    text = (CASES / "flow_retime_slow.log").read_text()
    text = "\n".join(line for line in text.splitlines() if " min " not in line)
    with pytest.raises(MeasurementError, match="no min slack"):
        read_retime(text, "slow")


def test_untimed_design_fails():
    with pytest.raises(MeasurementError, match="no max path is timed"):
        read_retime(retime_text("fast", 1e30, 1e-10, 2e-8), "fast")


def test_other_corners_line_fails():
    with pytest.raises(MeasurementError, match="corner slow in the fast run"):
        read_retime((CASES / "flow_retime_slow.log").read_text(), "fast")


@pytest.mark.parametrize("line", ["retime slack slow max nan", "retime slack slow", "retime slack slow max 1e-9 ns"])
def test_odd_retime_lines_fail(line):
    with pytest.raises(MeasurementError):
        read_retime(retime_text("slow", 7e-9, 3e-10, 4e-8) + line + "\n", "slow")


# figures

def test_figures_take_the_worse_of_setup_and_hold_at_each_corner():
    timing = {
        "slow": read_retime(retime_text("slow", 6.9e-9, 3.1e-10, 4.5e-8), "slow"),
        "fast": read_retime(retime_text("fast", 7.4e-9, -2.0e-11, 2.2e-8), "fast"),
        "typical": read_retime(retime_text("typical", 7.2e-9, 1.8e-10, 1.0e-8), "typical"),
    }
    figures = flow_figures(read_route_log(CASES / "flow_route.json"),
                           read_final_log(CASES / "flow_final.json"),
                           read_drc_database(CASES / "flow_drc.lyrdb"), timing)
    assert figures["violations"] == 4
    assert figures["slack_slow_ns"] == pytest.approx(0.31)
    assert figures["slack_fast_ns"] == pytest.approx(-0.02)
    assert figures["setup_slack_fast_ns"] == pytest.approx(7.4)
    assert figures["leakage_typical_nw"] == pytest.approx(10.0)
    assert figures["cells"] == 47


def test_figures_need_every_corner():
    timing = {"slow": read_retime(retime_text("slow", 6.9e-9, 3.1e-10, 4.5e-8), "slow")}
    with pytest.raises(MeasurementError, match="no re-timing at fast"):
        flow_figures({"route_drc_errors": 0, "antenna_nets": 0}, {}, 0, timing)


# bench

BENCH = Path(__file__).resolve().parent.parent / "benches" / "flow.py"


def run_bench(tmp_path, makefile):
    home = tmp_path / "flow_home"
    (home / "platforms" / "ihp-sg13g2").mkdir(parents=True)
    (home / "Makefile").write_text(makefile)
    env = dict(os.environ, FLOW_HOME=str(home), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=env)


def test_bench_stops_when_the_flow_fails(tmp_path):
    result = run_bench(tmp_path, "finish:\n\t@echo stage 5_2_route failed; exit 2\n")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "make exited with 2" in result.stderr


def test_bench_stops_when_the_flow_writes_nothing(tmp_path):
    result = run_bench(tmp_path, "finish:\n\t@true\n")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no 6_final.odb" in result.stderr


def test_bench_stops_without_a_flow(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    env.pop("FLOW_HOME", None)
    result = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
