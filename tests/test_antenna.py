from pathlib import Path

import pytest

from hopslice import antenna
from hopslice.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def test_counts_each_rule():
    assert antenna.violations(CASES / "antenna_two_violations.lyrdb") == {"Ant.b_Metal2": 2, "Ant.b_Metal3": 1}


def test_clean_report_counts_zero(tmp_path):
    clean = tmp_path / "clean.lyrdb"
    clean.write_text("<report-database><categories/><cells/><items/></report-database>")
    assert antenna.violations(clean) == {}


def test_missing_garbled_or_foreign_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        antenna.violations(tmp_path / "absent.lyrdb")
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><items><item>")
    with pytest.raises(MeasureError):
        antenna.violations(garbled)
    foreign = tmp_path / "foreign.xml"
    foreign.write_text("<html><items/></html>")
    with pytest.raises(MeasureError):
        antenna.violations(foreign)


def test_netlist_without_subcircuit_or_layout_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(MeasureError):
        antenna.drawn_cells(empty)
    undrawn = tmp_path / "undrawn.spice"
    undrawn.write_text(".subckt nokit_cell A B\n.ends\n")
    with pytest.raises(MeasureError):
        antenna.drawn_cells(undrawn)


def test_top_cell_brings_its_blocks():
    assert antenna.placed("hopslice") == ["hs_bias", "hs_tgate", "hs_preamp", "hs_dac", "hs_latch", "hs_srlatch"]
    assert antenna.placed("hs_preamp") == []
