import argparse
import sys
from pathlib import Path

from .waves import MeasureError, read_table

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")


def gain_curves(runs):
    """{corner: (frequencies, gains in dB)} from the ac bench's gain.txt under runs/ac_CORNER."""
    curves = {}
    for corner in CORNERS:
        table = read_table(Path(runs) / f"ac_{corner}" / "spec" / "ac" / corner / "gain.txt", ["frequency", "output"])
        curves[corner] = (table["frequency"], table["output"])
    return curves


def plot_gain(runs, output, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = gain_curves(runs)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner, (frequencies, gains) in curves.items():
        axes.semilogx([f / 1e9 for f in frequencies], gains, label=corner, linewidth=1.2)
    axes.axhline(12, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlim(0.01, 40)
    axes.set_ylim(-10, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(f"Preamplifier from the pins, extracted, loaded by the latch ({run_name})", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots for the datasheet.")
    parser.add_argument("plot", choices=["gain"])
    parser.add_argument("runs", help="folder holding the ac runs, ac_CORNER each")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="name of the run, printed on the plot")
    args = parser.parse_args(argv)
    try:
        plot_gain(args.runs, args.output, args.run)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
