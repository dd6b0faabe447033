import argparse
import csv
import math
import sys
from pathlib import Path

from .waves import MeasureError, post


def read_sweep(path):
    """(amplitude mV, transistor ps or None, model ps) rows of the model bench's sweep.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["amplitude_mv", "transistor_ps", "model_ps"]:
            raise MeasureError(f"{path} has the columns {reader.fieldnames}, not amplitude_mv, transistor_ps, model_ps")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                transistor = float(row["transistor_ps"]) if row["transistor_ps"] else None
                rows.append((float(row["amplitude_mv"]), transistor, float(row["model_ps"])))
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: not a number in {row}") from None
    if len(rows) < 2 or not all(math.isfinite(value) for row in rows for value in row if value is not None):
        raise MeasureError(f"{path} holds too few points to plot")
    return rows


def plot(rows, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    measured = [(amplitude, delay) for amplitude, delay, _ in rows if delay is not None]
    axes.plot([point[0] for point in measured], [point[1] for point in measured], "o-", label="transistors, extracted cells")
    axes.plot([row[0] for row in rows], [row[2] for row in rows], "s--", label="model")
    axes.axhline(300, color="tab:red", linestyle=":", linewidth=1, label="delay limit")
    axes.set_xscale("log", base=2)
    axes.set_xlabel("input amplitude (mV)")
    axes.set_ylabel("CK to DOUT, worse edge (ps)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot of the model bench's delay against input amplitude.")
    parser.add_argument("sweep")
    parser.add_argument("--output", required=True)
    parser.add_argument("--title", default="Clock to output delay at tt")
    args = parser.parse_args(argv)

    def measure():
        rows = read_sweep(args.sweep)
        plot(rows, args.output, args.title)
        return {"points": len(rows)}

    return post(measure)


if __name__ == "__main__":
    sys.exit(main())
