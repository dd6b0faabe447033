import pytest

from hopslice.loop import open_feedback
from hopslice.trim import top_level
from hopslice.waves import MeasureError

MACRO = """* hopslice, extracted by Magic
.subckt hopslice VDD VSS INP INN DOUT
X1 xn yp xpre_sf VSS sg13_lv_nmos w=10u l=0.2u ng=10
X2 xpre_sf yn xp VSS sg13_lv_nmos w=10u l=0.2u ng=10
X3 yp xp xpre_s2 VSS sg13_lv_nmos w=27u l=0.2u ng=10
X4 xp gp xpre_s1 VSS sg13_lv_nmos w=57u l=0.2u ng=20
X5 xpre_sf VBN VSS VSS sg13_lv_nmos w=144u l=1u ng=24
C1 yp VSS 3f
.ends hopslice
"""


def test_feedback_gates_move_and_nothing_else():
    opened = open_feedback(MACRO).splitlines()
    assert opened[0] == ".subckt hopslice_open VDD VSS INP INN DOUT FBP FBN YP YN"
    assert opened[-1] == ".ends hopslice_open"
    assert "X1 xn fbp xpre_sf VSS" in opened[1]
    assert "X2 xpre_sf fbn xp VSS" in opened[2]
    assert opened[3:7] == MACRO.splitlines()[4:8]


def test_crossed_pair_keeps_its_crossing():
    crossed = MACRO.replace("X1 xn yp", "X1 xn yn").replace("X2 xpre_sf yn", "X2 xpre_sf yp")
    opened = open_feedback(crossed)
    assert "X1 xn fbn xpre_sf" in opened and "X2 xpre_sf fbp xp" in opened


def test_netlist_without_feedback_pair_fails():
    plain = "\n".join(line for line in MACRO.splitlines() if not line.startswith(("X1", "X2")))
    with pytest.raises(MeasureError):
        open_feedback(plain)
    with pytest.raises(MeasureError):
        open_feedback(MACRO.replace("X2 xpre_sf yn", "X2 xpre_sf vbn"))
    with pytest.raises(MeasureError):
        open_feedback(MACRO.replace("X1 xn yp", "X1 xn yn"))
    with pytest.raises(MeasureError):
        open_feedback(MACRO.replace(".subckt hopslice ", ".subckt other "))


def test_top_level_follows_the_netlist(tmp_path):
    whole = tmp_path / "whole.spice"
    whole.write_text(MACRO)
    assert top_level(whole) == []
    block = tmp_path / "block.spice"
    block.write_text(".subckt hs_preamp VDD VSS\n.ends hs_preamp\n")
    names = [path.name for path in top_level(block)]
    assert names[-1] == "hopslice.spice" and "hs_preamp.spice" not in names and len(names) == 6
