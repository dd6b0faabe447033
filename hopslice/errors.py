import argparse
import os
import sys

from .prbs import prbs7
from .waves import MeasureError, crossings, post, read_table, run_folder, value_at


def count_errors(table, vdd, rate, start, lead, bits):
    """(errors, bits compared). Each rising CK edge samples the bit that it falls in, and DOUT is taken at the next edge."""
    pattern = prbs7(lead + bits)
    period = 1 / rate
    times = table["time"]
    edges = crossings(times, table["ck"], vdd / 2)
    compared, errors = 0, 0
    for edge, following in zip(edges, edges[1:]):
        index = int((edge - start) // period)
        if not lead <= index < lead + bits:
            continue
        if abs(following - edge - period) > 0.1 * period:
            raise MeasureError(f"CK edges at {edge:.4g} and {following:.4g} s are not one bit apart")
        expected = pattern[index]
        stimulus = value_at(times, table["data"], edge)
        if (stimulus > 0) != bool(expected):
            raise MeasureError(f"the input at {edge:.4g} s is {stimulus * 1e3:.3g} mV where PRBS7 bit {index} is {expected}")
        decided = value_at(times, table["dout"], following) > vdd / 2
        errors += decided != bool(expected)
        compared += 1
    if compared != bits:
        raise MeasureError(f"compared {compared} decisions where the run should hold {bits}")
    return errors, compared


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count decision errors of a PRBS7 bench run.")
    parser.add_argument("--rate", type=float, required=True)
    parser.add_argument("--start", type=float, default=2e-9)
    parser.add_argument("--lead", type=int, default=10)
    parser.add_argument("--bits", type=int, default=127)
    parser.add_argument("--table", default="decisions.txt")
    args = parser.parse_args(argv)

    def measure():
        table = read_table(run_folder() / args.table, ["time", "ck", "dout", "data"])
        errors, compared = count_errors(table, float(os.environ["SIGNOFF_VDD"]), args.rate, args.start, args.lead, args.bits)
        return {"errors": errors, "bits": compared}

    return post(measure)

if __name__ == "__main__":
    sys.exit(main())
