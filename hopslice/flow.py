import json
import math
import os
import re
import shutil
import subprocess
import sys
from itertools import product
from pathlib import Path

from .waves import MeasureError, cpu_time, post, run_folder

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "hs_trim"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
THREADS = 2


# REPORT READERS
def route_violations(metrics):
    """Detailed-route DRC violations and antenna-violating nets from the route stage's metrics."""
    metrics = Path(metrics)
    if not metrics.is_file():
        raise MeasureError(f"{metrics} is missing")
    try:
        values = json.loads(metrics.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{metrics} is not JSON: {error}") from None
    counts = {}
    for name, key in (("drc", "detailedroute__route__drc_errors"), ("antenna", "detailedroute__antenna__violating__nets")):
        value = values.get(key) if isinstance(values, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise MeasureError(f"{metrics} has no count {key}")
        counts[name] = value
    return counts


SECTION = re.compile(r"^corner (\S+) path_delay (max|min)$")
GROUP = re.compile(r"^(\S+)\s+(\S+)$")


def corner_slack(report, corners=CORNERS):
    """{corner: {"max": worst setup slack, "min": worst hold slack}} over every path group, in ns."""
    report = Path(report)
    if not report.is_file():
        raise MeasureError(f"{report} is missing")
    slack, section = {}, None
    for number, line in enumerate(report.read_text().splitlines(), 1):
        line = line.strip()
        header = SECTION.match(line)
        if header:
            section = header.groups()
            if section in slack:
                raise MeasureError(f"{report}:{number}: corner {section[0]} {section[1]} appears twice")
            slack[section] = []
        elif not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        elif section is None:
            raise MeasureError(f"{report}:{number}: '{line}' comes before any corner")
        else:
            group = GROUP.match(line)
            try:
                value = float(group.group(2)) if group else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MeasureError(f"{report}:{number}: no slack in '{line}'")
            slack[section].append(value)
    worst = {}
    for corner, delay in product(corners, ("max", "min")):
        values = slack.get((corner, delay))
        if not values:
            raise MeasureError(f"{report} gives no {delay} slack at corner {corner}")
        worst.setdefault(corner, {})[delay] = min(values)
    return worst


DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-clock", "-data", "-rise", "-fall"}


def derate_pct(sdc):
    """Smallest on-chip variation derate, in percent, over cell and net delays of clock and data paths,
    both edges, early and late; a kind of delay that no global set_timing_derate covers counts as 0."""
    sdc = Path(sdc)
    if not sdc.is_file():
        raise MeasureError(f"{sdc} is missing")
    factors = {}
    for number, line in enumerate(sdc.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if flags - DERATE_FLAGS or len(values) < 1:
            raise MeasureError(f"{sdc}:{number}: unread derate '{line.strip()}'")
        if len(values) > 1:
            continue  # a derate of some cells or nets only
        try:
            factor = float(values[0])
        except ValueError:
            raise MeasureError(f"{sdc}:{number}: no factor in '{line.strip()}'") from None
        if "-cell_check" in flags and not flags & {"-cell_delay", "-net_delay"}:
            continue
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags] or ["cell", "net"]
        paths = [path for path in ("clock", "data") if f"-{path}" in flags] or ["clock", "data"]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in flags] or ["rise", "fall"]
        sides = [side for side in ("early", "late") if f"-{side}" in flags] or ["early", "late"]
        for key in product(kinds, paths, edges, sides):
            factors[key] = factor
    margins = []
    for kind, path, edge, side in product(("cell", "net"), ("clock", "data"), ("rise", "fall"), ("early", "late")):
        factor = factors.get((kind, path, edge, side), 1.0)
        margins.append(factor - 1.0 if side == "late" else 1.0 - factor)
    return max(0.0, round(100.0 * min(margins), 6))


# FLOW RUN
def stage_folders(work):
    return {kind: Path(work) / kind / PLATFORM / DESIGN / "base" for kind in ("logs", "reports", "results")}


def flow_environment(outer):
    """The flow's environment: TMPDIR short, because Yosys's abc hangs where it is long, and no make settings
    from an outer make. Under `make check` the outer -j and jobserver reach the flow through MAKEFLAGS, and
    the stock flow's stage .sdc targets race under -j ("No rule to make target 2_1_floorplan.sdc")."""
    environment = {name: value for name, value in outer.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["TMPDIR"] = "/tmp"
    return environment


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        raise MeasureError(f"FLOW_HOME ({flow_home or 'unset'}) holds no ORFS Makefile")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on the PATH")

    command = ["make", "-j", "1", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"]
    with open(Path(work) / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=flow_environment(os.environ))
    if done.returncode:
        raise MeasureError(f"the flow failed (exit {done.returncode}); see {Path(work) / 'flow.log'}")



def main():
    def measure():
        work = run_folder().resolve() / "orfs"
        work.mkdir(parents=True, exist_ok=True)
        start = cpu_time()
        run_flow(work)
        folders = stage_folders(work)

        violations = route_violations(folders["logs"] / "5_2_route.json")
        slack = corner_slack(folders["reports"] / "6_finish_corners.rpt")
        for corner in CORNERS:
            print(f"note: {corner} corner: worst setup slack {slack[corner]['max']:.4f} ns, worst hold slack {slack[corner]['min']:.4f} ns")
        print(f"note: {violations['drc']} routing DRC violations, {violations['antenna']} nets with antenna violations")
        return {
            "violations": violations["drc"] + violations["antenna"],
            "slack_slow_ns": min(slack["slow"].values()),
            "slack_fast_ns": min(slack["fast"].values()),
            "derate_pct": derate_pct(folders["results"] / "6_final.sdc"),
            "cpu_s": round(cpu_time() - start, 1),
        }

    return post(measure)


if __name__ == "__main__":
    sys.exit(main())
