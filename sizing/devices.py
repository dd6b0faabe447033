import csv
import math
from pathlib import Path

import numpy as np

DATA = Path(__file__).resolve().parent / "data"

DEVICE_COLUMNS = ("corner", "l_um", "w_um", "ng", "vgs", "vds", "vsb", "id", "gm", "gds",
                  "vdsat", "vth", "cgg", "cgd", "cdd")
MISMATCH_COLUMNS = ("l_um", "w_um", "samples", "vgs", "sigma_pair_mv")
POSITIVE = ("w_um", "l_um", "id", "gm", "gds", "cgg", "cgd", "cdd")


class DeviceDataError(ValueError):
    pass


def read_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise DeviceDataError(f"{path}: device table is missing, run sizing/generate_table.py")
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or any(c not in reader.fieldnames for c in columns):
        raise DeviceDataError(f"{path}: expected the columns {', '.join(columns)}")
    rows = []
    for number, raw in enumerate(reader, start=2):
        row = {}
        for column in columns:
            text = raw.get(column)
            if column == "corner":
                if not text:
                    raise DeviceDataError(f"{path} line {number}: empty corner")
                row[column] = text
                continue
            try:
                value = float(text)
            except (TypeError, ValueError):
                raise DeviceDataError(f"{path} line {number}: {column} = {text!r} is not a number")
            if not math.isfinite(value) or (column in POSITIVE and value <= 0):
                raise DeviceDataError(f"{path} line {number}: {column} = {text!r} is out of range")
            row[column] = value
        rows.append(row)
    if not rows:
        raise DeviceDataError(f"{path}: no rows")
    return rows


class DeviceTable:
    """Figures of sg13_lv_nmos against current density, scaled linearly with width."""

    def __init__(self, path=DATA / "nmos_lv.csv"):
        self.curves = {}
        for row in read_rows(path, DEVICE_COLUMNS):
            key = (row["corner"], round(row["l_um"], 3))
            self.curves.setdefault(key, []).append(row)
        for key, rows in self.curves.items():
            rows.sort(key=lambda r: r["id"] / r["w_um"])
            density = [r["id"] / r["w_um"] for r in rows]
            if len(rows) < 3 or np.any(np.diff(density) <= 0):
                raise DeviceDataError(f"{key}: current density is not rising with vgs")

    def corners(self):
        return sorted({corner for corner, _ in self.curves})

    def figures(self, corner, length, width, current):
        """Small-signal figures of one device of width (um) carrying current (A)."""
        key = (corner, round(length, 3))
        if key not in self.curves:
            raise DeviceDataError(f"no device data at {corner}, L = {length} um")
        rows = self.curves[key]
        density = current / width
        table_density = np.array([r["id"] / r["w_um"] for r in rows])
        if not table_density[0] <= density <= table_density[-1]:
            raise DeviceDataError(
                f"{corner}, L = {length} um: {density * 1e6:.2f} uA/um is outside the table "
                f"({table_density[0] * 1e6:.2f} to {table_density[-1] * 1e6:.2f})")
        x = np.log(density)
        table_x = np.log(table_density)

        def interpolate(column):
            return float(np.interp(x, table_x, [r[column] / r["w_um"] for r in rows]))

        def interpolate_plain(column):
            return float(np.interp(x, table_x, [r[column] for r in rows]))

        gm_over_id = float(np.interp(x, table_x, [r["gm"] / r["id"] for r in rows]))
        cgd = interpolate("cgd") * width
        cgg = interpolate("cgg") * width
        return {
            "gm": gm_over_id * current,
            "gm_over_id": gm_over_id,
            "gds": interpolate("gds") * width,
            "cgg": cgg,
            "cgd": cgd,
            "cgs": cgg - cgd,
            "cdd": interpolate("cdd") * width,
            "vgs": interpolate_plain("vgs"),
            "vdsat": interpolate_plain("vdsat"),
            "vth": interpolate_plain("vth"),
        }


class MismatchTable:
    """Pair offset sigma against size: an area law plus a term in 1/L.

    The kit draws the length of every instance with a fixed sigma, so that part of the offset does
    not shrink with width and grows as the device gets shorter.
    """

    def __init__(self, path=DATA / "nmos_lv_mismatch.csv"):
        rows = read_rows(path, MISMATCH_COLUMNS)
        if len(rows) < 2:
            raise DeviceDataError(f"{path}: a fit needs two sizes or more")
        length = np.array([r["l_um"] for r in rows])
        width = np.array([r["w_um"] for r in rows])
        variance = np.array([r["sigma_pair_mv"] ** 2 for r in rows])
        matrix = np.vstack([1.0 / (width * length), 1.0 / length ** 2]).T
        (area, draw), *_ = np.linalg.lstsq(matrix, variance, rcond=None)
        self.area_coefficient = math.sqrt(max(area, 0.0))    # mV um
        self.length_coefficient = math.sqrt(max(draw, 0.0))  # mV um

    def sigma_pair(self, length, width):
        return math.hypot(self.area_coefficient / math.sqrt(width * length),
                          self.length_coefficient / length) * 1e-3
