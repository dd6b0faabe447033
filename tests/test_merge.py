import pytest

from layout.merge import merge

HEAD = [".subckt hs_cell A B G VSS"]
ENDS = [".ends hs_cell"]


def finger(name, drain, source, ad="1p", as_="2p"):
    return (f"X{name} {drain} G {source} VSS sg13_lv_nmos w=1u l=0.13u ad={ad} as={as_} pd=3u ps=4u "
            "pre_layout=1")


def test_fingers_drawn_either_way_round_merge_with_their_areas_on_the_right_terminal():
    lines = HEAD + [finger("0", "A", "B"), finger("1", "B", "A", ad="2p", as_="1p"), "C0 A VSS 1f"] + ENDS
    merged = merge(lines)
    devices = [line for line in merged if line.startswith("X")]
    assert len(devices) == 1
    words = devices[0].split()
    assert words[1:5] == ["A", "G", "B", "VSS"]
    values = dict(word.split("=") for word in words[6:])
    assert values["w"] == "2u" and values["ng"] == "2"
    assert values["ad"] == "2p" and values["as"] == "4p"  # each finger has 1 um2 on A and 2 um2 on B
    assert "C0 A VSS 1f" in merged
    assert merged[-1] == ".ends hs_cell"


def test_fingers_of_different_gates_or_lengths_stay_apart():
    other_gate = finger("1", "A", "B").replace(" G ", " A ")
    longer = finger("2", "A", "B").replace("l=0.13u", "l=0.5u")
    merged = merge(HEAD + [finger("0", "A", "B"), other_gate, longer] + ENDS)
    assert len([line for line in merged if line.startswith("X")]) == 3


def test_unexpected_parameters_and_a_missing_ends_fail():
    with pytest.raises(ValueError):
        merge(HEAD + [finger("0", "A", "B") + " m=2"] + ENDS)
    with pytest.raises(ValueError):
        merge(HEAD + [finger("0", "A", "B") + " nf=2"] + ENDS)
    with pytest.raises(ValueError):
        merge(HEAD + [finger("0", "A", "B")])


def test_a_dummy_shorted_on_one_net_is_left_out():
    dummy = "Xd VSS VSS VSS VSS sg13_lv_nmos w=1.8u l=4.35u ad=1p as=1p pd=3u ps=3u pre_layout=1"
    merged = merge(HEAD + [finger("0", "A", "B"), dummy] + ENDS)
    assert [line.split()[0] for line in merged if line.startswith("X")] == ["X0"]
