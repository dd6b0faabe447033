import pytest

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
