import pytest

from layout.pairs import capacitors, side


def test_top_level_names_join_nets_and_drop_inner_coupling(tmp_path):
    netlist = tmp_path / "hs_preamp_merged.spice"
    netlist.write_text(".subckt hs_preamp OUTP FBP OUTN FBN VSS\nC0 OUTP VSS 2f\nC1 FBP VSS 1f\nC2 OUTP FBP 5f\n"
                       "C3 OUTP FBN 0.5f\nC4 OUTN VSS 3f\n.ends hs_preamp\n")
    table = capacitors(netlist, {"OUTP": "YP", "FBP": "YP", "OUTN": "YN", "FBN": "YN"})
    own, coupling, parts = side([table], "YP", "YN")
    assert own == pytest.approx(3e-15)
    assert coupling == pytest.approx(0.5e-15)
    assert parts["VSS"] == pytest.approx(3e-15)
    assert side([table], "YN", "YP")[0] == pytest.approx(3e-15)


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        capacitors(tmp_path / "absent.spice", {})
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("C0 SN VSS two\n")
    with pytest.raises(ValueError):
        capacitors(garbled, {})
