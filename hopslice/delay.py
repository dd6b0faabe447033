import argparse
import os
import sys

from .waves import MeasureError, crossings, post, read_table, run_folder


def edge_delays(table, vdd, settle):
    """Delays from each rising CK edge after settle to the DOUT edge that follows it within the clock period.

    Returns {'rise': [s], 'fall': [s], 'missed': [s]}. The input flips at every bit, so every CK edge is due
    a DOUT edge. Where one gets none before the next CK edge, its period stands in 'missed': a decision
    came later than one period or not at all, so the worst delay is at least that period.
    """
    times = table["time"]
    clocks = [edge for edge in crossings(times, table["ck"], vdd / 2) if edge >= settle]
    outputs = sorted([(time, "rise") for time in crossings(times, table["dout"], vdd / 2)]
                     + [(time, "fall") for time in crossings(times, table["dout"], vdd / 2, rising=False)])
    if len(clocks) < 3:
        raise MeasureError(f"only {len(clocks)} CK edges after {settle:.3g} s")
    delays = {"rise": [], "fall": [], "missed": []}
    for clock, following in zip(clocks, clocks[1:]):
        answers = [(time, kind) for time, kind in outputs if clock < time <= following]
        if len(answers) > 1:
            raise MeasureError(f"{len(answers)} DOUT edges follow the CK edge at {clock:.4g} s, where one is expected")
        if answers:
            time, kind = answers[0]
            delays[kind].append(time - clock)
        else:
            delays["missed"].append(following - clock)
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(description="Clock to output delay from the delay bench's table.")
    parser.add_argument("--table", default="edges.txt")
    parser.add_argument("--settle", type=float, default=2e-9)
    args = parser.parse_args(argv)

    def measure():
        table = read_table(run_folder() / args.table, ["time", "ck", "dout"])
        delays = edge_delays(table, float(os.environ["SIGNOFF_VDD"]), args.settle)
        figures = {f"clk_to_q_{kind}_ps": f"{max(delays[kind]) * 1e12:.2f}" for kind in ("rise", "fall") if delays[kind]}
        worst = max(delays["rise"] + delays["fall"] + delays["missed"])
        if delays["missed"]:
            print(f"note: {len(delays['missed'])} CK edges got no DOUT edge within the clock period; "
                  "the worst delay is then at least one period, and that lower bound is reported", file=sys.stderr)
        figures["missed_edges"] = str(len(delays["missed"]))
        figures["clk_to_q_ps"] = f"{worst * 1e12:.2f}"
        return figures

    return post(measure)

if __name__ == "__main__":
    sys.exit(main())
