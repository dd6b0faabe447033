import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from .waves import MeasureError

TICKS = re.compile(r"^ngspice cpu ticks (\d+) (\d+)\s*$", re.M)
CPU = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.M)
DECISIONS = re.compile(r"^decisions = (\d+)\s*$", re.M)


def run_seconds(folder, tick=None):
    """(CPU seconds, decisions or None) of one run folder of signoff: a command bench's cpu_s, or the
    ngspice CPU ticks that a deck prints last."""
    tick = tick or os.sysconf("SC_CLK_TCK")
    command, deck = folder / "command.log", folder / "run.log"
    if command.is_file():
        text = command.read_text(errors="replace")
        found = CPU.findall(text)
        if not found:
            raise MeasureError(f"{command} has no cpu_s figure")
        decisions = DECISIONS.findall(text)
        return float(found[-1]), int(decisions[-1]) if decisions else None
    if deck.is_file():
        found = TICKS.findall(deck.read_text(errors="replace"))
        if not found:
            raise MeasureError(f"{deck} has no CPU ticks line")
        user, system = map(int, found[-1])
        return (user + system) / tick, None
    raise MeasureError(f"{folder} holds neither a command log nor a deck log")


def bench_table(root, tick=None, unmeasured=()):
    """{(configuration, bench, fault): [CPU seconds, runs, decisions]} over signoff's run folders under root.

    Runs of a bench named in unmeasured that print no CPU time count with no seconds (None), so that a
    run made before that bench printed its CPU time still gives a table, with those runs in the rest.
    """
    root = Path(root)
    table = defaultdict(lambda: [0.0, 0, 0])
    places = [(path, "") for path in root.glob("*/spec/*/*")]
    places += [(path, path.parts[-5]) for path in root.glob("*/faults/*/run/spec/*/*")]
    for folder, fault in places:
        if not folder.is_dir():
            continue
        configuration = folder.relative_to(root).parts[0]
        try:
            seconds, decisions = run_seconds(folder, tick)
        except MeasureError:
            if folder.parts[-2] not in unmeasured:
                raise
            seconds, decisions = None, None
        row = table[(configuration, folder.parts[-2], fault)]
        row[0] = None if seconds is None or row[0] is None else row[0] + seconds
        row[1] += 1
        row[2] += decisions or 0
    if not table:
        raise MeasureError(f"no run folders of signoff under {root}")
    return dict(table)


def markdown(table, total=None):
    lines = ["| configuration | bench | runs | decisions | CPU min |", "|---|---|---|---|---|"]
    for (configuration, bench, fault), (seconds, runs, decisions) in sorted(table.items(), key=lambda item: -(item[1][0] or 0)):
        name = f"{bench} under the fault {fault}" if fault else bench
        cpu = "not printed, in the rest" if seconds is None else f"{seconds / 60:.1f}"
        lines.append(f"| {configuration} | {name} | {runs} | {decisions or ''} | {cpu} |")
    benches = sum(row[0] for row in table.values() if row[0] is not None)
    if total is not None:
        if total < benches:
            raise MeasureError(f"the measured total of {total:.0f} s is less than the benches' {benches:.0f} s")
        lines.append(f"| | everything else: installs, tests, layout, extraction, DRC, LVS, fault builds, signoff | | | "
                     f"{(total - benches) / 60:.1f} |")
        lines.append(f"| | total | | | {total / 60:.1f} |")
    else:
        lines.append(f"| | benches | | | {benches / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of every bench of a sign-off run, as a README table.")
    parser.add_argument("folder", help="signoff's output folder, build/signoff")
    parser.add_argument("--total-cpu-s", type=float, help="CPU seconds of the whole run, user and system")
    parser.add_argument("--unmeasured", action="append", default=[], help="a bench whose runs may lack a CPU figure")
    args = parser.parse_args(argv)
    try:
        print(markdown(bench_table(args.folder, unmeasured=args.unmeasured), args.total_cpu_s))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
