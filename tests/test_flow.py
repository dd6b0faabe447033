import json
from pathlib import Path

import pytest

from hopslice import flow
from hopslice.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


# SLACK AT EACH CORNER
def test_worst_slack_of_each_corner_and_check():
    assert flow.corner_slack(CASES / "flow_corners_met.rpt") == {
        "slow": {"max": 1.4281, "min": 0.2827},
        "fast": {"max": 2.0096, "min": 0.1187},
    }


def test_negative_slack_reads_negative_whichever_group_comes_first():
    slack = flow.corner_slack(CASES / "flow_corners_missed.rpt")
    assert slack["slow"] == {"max": -0.3150, "min": 0.0600}
    assert slack["fast"] == {"max": 1.7500, "min": -0.0420}


def test_missing_report_corner_or_check_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow.corner_slack(tmp_path / "absent.rpt")
    text = (CASES / "flow_corners_met.rpt").read_text()
    no_hold = tmp_path / "no_hold.rpt"
    no_hold.write_text(text.split("corner fast path_delay min")[0])
    with pytest.raises(MeasureError):
        flow.corner_slack(no_hold)
    empty_section = tmp_path / "empty_section.rpt"
    empty_section.write_text(text.replace("asynchronous                            0.8369\ntclk                                    0.1187\n", ""))
    with pytest.raises(MeasureError):
        flow.corner_slack(empty_section)


def test_garbled_slack_fails(tmp_path):
    text = (CASES / "flow_corners_met.rpt").read_text()
    for bad in ("0.1187", "0.1187 (MET)"):
        garbled = tmp_path / "garbled.rpt"
        garbled.write_text(text.replace("0.1187", "n/a" if bad == "0.1187" else bad))
        with pytest.raises(MeasureError):
            flow.corner_slack(garbled)


# ROUTING VIOLATIONS
def test_route_counts_are_the_final_iteration():
    assert flow.route_violations(CASES / "flow_route.json") == {"drc": 3, "antenna": 1}


def test_route_metrics_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasureError):
        flow.route_violations(tmp_path / "absent.json")
    values = json.loads((CASES / "flow_route.json").read_text())
    del values["detailedroute__antenna__violating__nets"]
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps(values))
    with pytest.raises(MeasureError):
        flow.route_violations(partial)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(MeasureError):
        flow.route_violations(garbled)


# DERATE
def test_derate_of_the_final_constraints():
    assert flow.derate_pct(CASES / "flow_final.sdc") == 5.0


def test_derate_takes_the_smaller_side_in_either_order(tmp_path):
    for lines in (["-early 0.9700", "-late 1.0800"], ["-late 1.0800", "-early 0.9700"]):
        sdc = tmp_path / "sides.sdc"
        sdc.write_text("".join(f"set_timing_derate {line}\n" for line in lines))
        assert flow.derate_pct(sdc) == pytest.approx(3.0)


def test_derate_missing_on_one_side_or_kind_counts_zero(tmp_path):
    late_only = tmp_path / "late_only.sdc"
    late_only.write_text("set_timing_derate -late 1.0500\n")
    assert flow.derate_pct(late_only) == 0.0
    cells_only = tmp_path / "cells_only.sdc"
    cells_only.write_text("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n")
    assert flow.derate_pct(cells_only) == 0.0
    some_cells = tmp_path / "some_cells.sdc"
    some_cells.write_text("set_timing_derate -early 0.9500 [get_lib_cells */sg13g2_buf_1]\nset_timing_derate -late 1.0500\n")
    assert flow.derate_pct(some_cells) == 0.0


def test_derate_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow.derate_pct(tmp_path / "absent.sdc")
    garbled = tmp_path / "garbled.sdc"
    garbled.write_text("set_timing_derate -early ninety\n")
    with pytest.raises(MeasureError):
        flow.derate_pct(garbled)
    unknown_flag = tmp_path / "unknown_flag.sdc"
    unknown_flag.write_text("set_timing_derate -early -sideways 0.95\n")
    with pytest.raises(MeasureError):
        flow.derate_pct(unknown_flag)


def test_flow_environment_drops_an_outer_make():
    outer = {"PATH": "/usr/bin", "TMPDIR": "/a/very/long/folder", "MAKEFLAGS": "-j4 --jobserver-auth=fifo:/tmp/x",
             "MFLAGS": "-j4", "MAKELEVEL": "1", "MAKEOVERRIDES": "${-*-command-variables-*-}"}
    environment = flow.flow_environment(outer)
    assert environment == {"PATH": "/usr/bin", "TMPDIR": "/tmp"}
    assert outer["MAKEFLAGS"].startswith("-j4")
