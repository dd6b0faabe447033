import pytest

from hopslice import trim
from hopslice.waves import MeasureError

BLOCKS = ["hs_bias", "hs_tgate", "hs_preamp", "hs_dac", "hs_latch", "hs_srlatch"]


def netlist_of(tmp_path, cells):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {cell} A B\n.ends {cell}\n" for cell in cells))
    return path


def test_a_block_listed_alone_gets_the_schematics_of_the_others(tmp_path):
    included = trim.schematics_missing(netlist_of(tmp_path, ["hs_dac"]))
    assert [path.stem for path in included] == [cell for cell in BLOCKS if cell != "hs_dac"]
    assert all(path.is_file() for path in included)


def test_a_netlist_of_every_block_gets_nothing_more(tmp_path):
    assert trim.schematics_missing(netlist_of(tmp_path, [cell.upper() for cell in BLOCKS])) == []
    deck = trim.deck("header.spice", netlist_of(tmp_path, BLOCKS), 1.2)
    assert not any(line.startswith(".include") and "spice/hs_" in line for line in deck.splitlines())


def test_a_block_with_no_schematic_fails(tmp_path, monkeypatch):
    top = tmp_path / "spice" / "hopslice.spice"
    top.parent.mkdir()
    top.write_text(".subckt hopslice A B\nxnew A B hs_missing\n.ends hopslice\n")
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="no schematic of hs_missing"):
        trim.schematics_missing(netlist_of(tmp_path, BLOCKS))
