"""Clock to output delay of the delay bench, where DOUT toggles on every rising CK edge."""

import argparse
import os
import sys
from pathlib import Path

from .waves import MeasureError, crossings, read_table


def edge_delays(table, vdd, settle):
    """{'rise': [s], 'fall': [s]}: from each rising CK edge after settle to the DOUT edge that follows it."""
    times = table["time"]
    clocks = [edge for edge in crossings(times, table["ck"], vdd / 2) if edge >= settle]
    outputs = sorted([(time, "rise") for time in crossings(times, table["dout"], vdd / 2)]
                     + [(time, "fall") for time in crossings(times, table["dout"], vdd / 2, rising=False)])
    if len(clocks) < 3:
        raise MeasureError(f"only {len(clocks)} CK edges after {settle:.3g} s")
    delays = {"rise": [], "fall": []}
    for clock, following in zip(clocks, clocks[1:]):
        answers = [(time, kind) for time, kind in outputs if clock < time <= following]
        if len(answers) != 1:
            raise MeasureError(f"{len(answers)} DOUT edges follow the CK edge at {clock:.4g} s, where one is expected")
        time, kind = answers[0]
        delays[kind].append(time - clock)
    for kind, found in delays.items():
        if not found:
            raise MeasureError(f"DOUT never made a {kind} edge")
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(description="Clock to output delay from the delay bench's table.")
    parser.add_argument("--table", default="edges.txt")
    parser.add_argument("--settle", type=float, default=2e-9)
    args = parser.parse_args(argv)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        table = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / args.table, ["time", "ck", "dout"])
        delays = edge_delays(table, vdd, args.settle)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    rise, fall = max(delays["rise"]), max(delays["fall"])
    print(f"clk_to_q_rise_ps = {rise * 1e12:.2f}")
    print(f"clk_to_q_fall_ps = {fall * 1e12:.2f}")
    print(f"clk_to_q_ps = {max(rise, fall) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
