import pytest

from sizing.extracted import wiring


def test_coupling_to_the_other_side_counts_twice(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell XP XN VSS\nC0 XP VSS 2f\nC1 XN XP 1.5f\nC2 XN VSS 7f\nC3 VDD xp 0.5e-15\n.ends cell\n")
    assert wiring(netlist, "XP", "XN") == pytest.approx(5.5e-15)
    assert wiring(netlist, "XN", "XP") == pytest.approx(10e-15)


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wiring(tmp_path / "absent.spice", "XP", "XN")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("C0 XP VSS two\n")
    with pytest.raises(ValueError):
        wiring(garbled, "XP", "XN")
    unrelated = tmp_path / "unrelated.spice"
    unrelated.write_text("C0 YP VSS 1f\n")
    with pytest.raises(ValueError):
        wiring(unrelated, "XP", "XN")
