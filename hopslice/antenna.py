import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .waves import MeasureError, cpu_time, post

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"


def kit_runner():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"


def violations(report):
    """{rule: count} of a KLayout report database; a missing or foreign file fails."""
    report = Path(report)
    if not report.is_file():
        raise MeasureError(f"{report} is missing")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise MeasureError(f"{report} is not a report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise MeasureError(f"{report} is not a KLayout report database")
    counts = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise MeasureError(f"{report}: an item names no rule")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def placed(name):
    """The blocks that a cell's schematic instantiates, which its drawn top cell places whole."""
    schematic = ROOT / "spice" / f"{name}.spice"
    if not schematic.is_file():
        return []
    used = re.findall(r"^\s*x\S*\s.*\s(\S+)\s*$", schematic.read_text(), flags=re.I | re.M)
    return [block for block in dict.fromkeys(used) if (ROOT / "spice" / f"{block}.spice").is_file()]


def drawn_cells(netlist):
    """Subcircuits of the netlist and the blocks placed in them, each of which must have its GDS under
    build/gds, so a top cell is checked with its own wiring and every block alone."""
    names = re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), flags=re.I | re.M)
    if not names:
        raise MeasureError(f"{netlist} defines no subcircuit")
    names = list(dict.fromkeys(names + [block for name in names for block in placed(name)]))
    missing = [name for name in names if not (GDS / f"{name}.gds").is_file()]
    if missing:
        raise MeasureError(f"no GDS for {', '.join(missing)} under {GDS}; run make layout")
    return names


def check(cell, folder):
    run = folder / cell
    with open(folder / f"{cell}.log", "w") as log:
        done = subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), str(kit_runner()), f"--path={GDS / cell}.gds", f"--topcell={cell}",
                               f"--run_dir={run}", "--antenna_only", "--mp=1"],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    reports = sorted(run.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise MeasureError(f"the antenna deck left {len(reports)} reports for {cell} (exit {done.returncode}); see {folder / cell}.log")
    return violations(reports[0])


def main():
    def measure():
        try:
            folder = Path(os.environ["SIGNOFF_DIR"])
            netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as error:
            raise MeasureError(f"the antenna bench runs under signoff, which sets {error}") from None
        start = cpu_time()
        figures, total = {}, 0
        for cell in drawn_cells(netlist):
            found = check(cell, folder)
            for rule, count in sorted(found.items()):
                print(f"note: {cell} {rule}: {count}")
            figures[f"{cell}_violations"] = sum(found.values())
            total += figures[f"{cell}_violations"]
        figures["violations"] = total
        figures["cells"] = len(figures) - 1
        figures["cpu_s"] = round(cpu_time() - start, 1)
        return figures

    return post(measure)


if __name__ == "__main__":
    sys.exit(main())
