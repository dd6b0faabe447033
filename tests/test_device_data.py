import math

import pytest

from hopslice import headroom
from hopslice.waves import MeasureError
from sizing import preamp as pa
from sizing.devices import DATA, DeviceDataError, DeviceTable, MismatchTable
from sizing.preamp import CORNERS, GAIN_CORNER_DB, TAIL_DRAIN_MIN, Preamp, finger_count


def test_tables_name_their_generator():
    for name in ("nmos_lv.csv", "nmos_lv_mismatch.csv"):
        first = (DATA / name).read_text().splitlines()[0]
        assert first.startswith("# written by sizing/generate_table.py")


def test_table_holds_every_corner():
    assert set(DeviceTable().corners()) == set(CORNERS)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DeviceDataError):
        DeviceTable(tmp_path / "absent.csv")
    with pytest.raises(DeviceDataError):
        MismatchTable(tmp_path / "absent.csv")


def test_garbled_value_fails(tmp_path):
    lines = (DATA / "nmos_lv.csv").read_text().splitlines()
    fields = lines[5].split(",")
    fields[8] = "1.3e-3x"
    lines[5] = ",".join(fields)
    path = tmp_path / "garbled.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DeviceDataError):
        DeviceTable(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "short.csv"
    path.write_text("l_um,w_um,samples\n0.3,10,24\n")
    with pytest.raises(DeviceDataError):
        MismatchTable(path)


def test_negative_capacitance_fails(tmp_path):
    lines = (DATA / "nmos_lv.csv").read_text().splitlines()
    fields = lines[3].split(",")
    fields[-1] = "-" + fields[-1]
    lines[3] = ",".join(fields)
    path = tmp_path / "negative.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DeviceDataError):
        DeviceTable(path)


def test_density_outside_the_table_fails():
    with pytest.raises(DeviceDataError):
        DeviceTable().figures("tt", 0.3, 1.0, 1e-3)


def test_sizing_meets_the_corner_gain():
    amplifier = Preamp()
    design = amplifier.size()
    gains = {corner: amplifier.evaluate(corner, design)["gain_db"] for corner in CORNERS}
    print(gains)
    assert min(gains.values()) >= GAIN_CORNER_DB


def test_sizing_leaves_every_tail_its_drain_at_slow_cold():
    amplifier = Preamp()
    slow = amplifier.evaluate("slow_cold", amplifier.size())
    for source in ("m1_source", "m2_source", "mf_source"):
        assert slow[source] >= TAIL_DRAIN_MIN


@pytest.mark.parametrize("width, finger", [(55.0, 2.5), (21.0, 2.5), (3.5, 1.0), (1.5, 1.0)])
def test_fingers_sit_on_the_10nm_grid(width, finger):
    count = finger_count(width, finger)
    assert count % 2 == 0
    assert width / count >= 0.3
    assert width / count * 100 == pytest.approx(round(width / count * 100), abs=1e-6)


def test_mismatch_fit_recovers_area_and_length_terms(tmp_path):
    rows = ["l_um,w_um,samples,vgs,sigma_pair_mv"]
    for length, width in ((0.2, 10.0), (0.2, 60.0), (0.3, 20.0), (0.5, 30.0)):
        sigma = math.hypot(6.0 / math.sqrt(width * length), 0.25 / length)
        rows.append(f"{length},{width},48,0.55,{sigma:.6f}")
    path = tmp_path / "mismatch.csv"
    path.write_text("\n".join(rows) + "\n")
    table = MismatchTable(path)
    assert table.area_coefficient == pytest.approx(6.0, rel=1e-4)
    assert table.length_coefficient == pytest.approx(0.25, rel=1e-4)
    assert table.sigma_pair(0.2, 54.0) == pytest.approx(math.hypot(6.0 / math.sqrt(10.8), 1.25) * 1e-3,
                                                       rel=1e-4)


def netlist_devices():
    devices = {}
    for line in (headroom.ROOT / "spice" / "hs_preamp.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].startswith("X"):
            devices[words[0]] = dict(word.split("=") for word in words if "=" in word)
    return devices


def test_netlist_carries_the_sizes():
    design = Preamp().size()
    devices = netlist_devices()
    for name, width, length, finger in (("XM1P", design.width1, pa.FIRST_LENGTH, 2.5),
                                        ("XM2P", design.width2, pa.SECOND_LENGTH, 2.5),
                                        ("XMFP", design.width_f, pa.FEEDBACK_LENGTH, 1.0)):
        assert devices[name]["w"] == f"{width:g}u"
        assert devices[name]["l"] == f"{length:g}u"
        assert devices[name]["ng"] == str(finger_count(width, finger))
    for name, tail in (("XT1", pa.FIRST_TAIL), ("XT2", pa.SECOND_TAIL), ("XTF", pa.FEEDBACK_TAIL)):
        units = round(tail / pa.UNIT_CURRENT)
        assert devices[name]["w"] == f"{pa.UNIT_WIDTH * units:g}u"
        assert devices[name]["ng"] == str(units)
    for name, current in (("XBXP", pa.FIRST_BLEED), ("XBYP", pa.SECOND_BLEED)):
        assert devices[name]["w"] == f"{pa.bleeder_width(current):g}u"
    for name, width, length in (("XR1P", pa.FIRST_RESISTOR_WIDTH, design.r1_length),
                                ("XR2P", pa.SECOND_RESISTOR_WIDTH, design.r2_length)):
        assert devices[name]["w"] == f"{width:g}u"
        assert devices[name]["l"] == f"{length:g}u"


# VDSAT TABLE AND HEADROOM
LEVELS_MV = {"supply": 1080.0, "s1": 200.0, "s2": 190.0, "sf": 210.0, "xp": 780.0, "xn": 782.0,
             "yp": 790.0, "yn": 788.0}


def vdsat_table(path, corner="slow_cold", vdsat_mv=100.0, changes=None):
    rows = [f"{corner},{device},{high},{low},{(changes or {}).get(device, vdsat_mv)}"
            for device, high, low in headroom.DEVICES]
    path.write_text("\n".join(["# generated by test", ",".join(headroom.COLUMNS)] + rows) + "\n")
    return path


def run_log(levels=LEVELS_MV):
    return "\n".join(f"{net}_level_mv = {value:.6e}" for net, value in levels.items()) + "\n"


def test_headroom_known_answer(tmp_path):
    devices = headroom.read_vdsat(vdsat_table(tmp_path / "vdsat.csv"), "slow_cold")
    levels = headroom.read_levels(run_log())
    found = headroom.margins(devices, levels)
    assert found["xt2"] == pytest.approx(0.090)
    assert found["xm1p"] == pytest.approx(0.480)
    assert found["xmfp"] == pytest.approx(0.472)
    assert found["xbxn"] == pytest.approx(0.198)
    assert found["xbyp"] == pytest.approx(0.190)
    assert headroom.headroom(devices, levels) == (pytest.approx(0.090), "xt2")


def test_headroom_takes_the_worst_in_both_orders(tmp_path):
    levels = headroom.read_levels(run_log())
    first = headroom.read_vdsat(vdsat_table(tmp_path / "a.csv", changes={"xt1": 170.0, "xbyn": 250.0}),
                                "slow_cold")
    second = headroom.read_vdsat(vdsat_table(tmp_path / "b.csv", changes={"xt1": 120.0, "xbyn": 280.0}),
                                 "slow_cold")
    assert headroom.headroom(first, levels) == (pytest.approx(0.030), "xt1")
    assert headroom.headroom(second, levels) == (pytest.approx(0.012), "xbyn")


def test_headroom_fails_on_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(MeasureError):
        headroom.read_vdsat(tmp_path / "absent.csv", "tt")
    table = vdsat_table(tmp_path / "vdsat.csv")
    with pytest.raises(MeasureError):
        headroom.read_vdsat(table, "tt")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(table.read_text().replace(",100.0\n", ",1OO\n", 1))
    with pytest.raises(MeasureError):
        headroom.read_vdsat(garbled, "slow_cold")
    unnamed = tmp_path / "unnamed.csv"
    unnamed.write_text("\n".join(table.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(MeasureError):
        headroom.read_vdsat(unnamed, "slow_cold")
    short = tmp_path / "short.csv"
    short.write_text("\n".join(table.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(MeasureError):
        headroom.read_vdsat(short, "slow_cold")


def test_headroom_fails_without_a_level():
    levels = dict(LEVELS_MV)
    del levels["sf"]
    with pytest.raises(MeasureError):
        headroom.read_levels(run_log(levels))


def test_post_prints_the_headroom_or_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold")
    monkeypatch.setattr(headroom, "TABLE", vdsat_table(tmp_path / "vdsat.csv"))
    assert headroom.main([]) == 1
    (tmp_path / "run.log").write_text(run_log())
    assert headroom.main([]) == 0
    assert "headroom_mv = 90.0" in capsys.readouterr().out


def test_committed_vdsat_table_is_current():
    lines = headroom.TABLE.read_text().splitlines()
    assert lines[0].startswith(f"# generated by {headroom.COMMAND}")
    assert lines[0].endswith(f"netlist digest {headroom.digest()}")
    for corner in headroom.corners():
        assert len(headroom.read_vdsat(headroom.TABLE, corner["name"])) == len(headroom.DEVICES)


def test_digest_follows_devices_not_comments(tmp_path):
    (tmp_path / "spice").mkdir()
    for name in headroom.SOURCES:
        (tmp_path / name).write_text((headroom.ROOT / name).read_text())
    first = headroom.digest(tmp_path)
    preamp = tmp_path / "spice" / "hs_preamp.spice"
    preamp.write_text(preamp.read_text().replace("* INPUT PAIR", "* INPUT PAIR, COMMON CENTROID"))
    assert headroom.digest(tmp_path) == first
    preamp.write_text(preamp.read_text().replace("w=57u", "w=58u"))
    assert headroom.digest(tmp_path) != first
