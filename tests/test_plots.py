import pytest

from hopslice import plots
from hopslice.waves import MeasureError


def write_corner(root, corner, gain):
    folder = root / f"ac_{corner}" / "spec" / "ac" / corner
    folder.mkdir(parents=True)
    (folder / "gain.txt").write_text(f" frequency output\n 1e6 {gain}\n 1e9 {gain - 3}\n")


def test_gain_curves_keep_each_corner_apart(tmp_path):
    for number, corner in enumerate(plots.CORNERS):
        write_corner(tmp_path, corner, 12.0 + number)
    curves = plots.gain_curves(tmp_path)
    assert curves["tt"] == ([1e6, 1e9], [12.0, 9.0])
    assert curves["fast_hot"][1][0] == 16.0


def test_gain_curves_fail_on_a_missing_corner(tmp_path):
    for corner in plots.CORNERS[:-1]:
        write_corner(tmp_path, corner, 13.0)
    with pytest.raises(MeasureError):
        plots.gain_curves(tmp_path)
