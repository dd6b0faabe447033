import argparse
import os
import sys

from .waves import MeasureError, crossings, post, read_table, run_folder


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

    def measure():
        table = read_table(run_folder() / args.table, ["time", "ck", "dout"])
        delays = edge_delays(table, float(os.environ["SIGNOFF_VDD"]), args.settle)
        rise, fall = max(delays["rise"]), max(delays["fall"])
        return {"clk_to_q_rise_ps": f"{rise * 1e12:.2f}", "clk_to_q_fall_ps": f"{fall * 1e12:.2f}",
                "clk_to_q_ps": f"{max(rise, fall) * 1e12:.2f}"}

    return post(measure)

if __name__ == "__main__":
    sys.exit(main())
