import argparse
import cmath
import math
import sys

from .waves import MeasureError, post, read_table, run_folder


def combine(voltage_gain, current_gain):
    """The loop gain T from the voltage and current injection ratios Tv and Ti."""
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequencies, gains):
    """Degrees. T(0) is the returned signal's share against the injected one, positive for negative feedback."""
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise MeasureError("the loop gain needs two points or more")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    first = gains[0]
    if abs(first.imag) > 0.1 * abs(first):
        raise MeasureError(f"T at {frequencies[0]:.3g} Hz is not near the real axis ({first:.3g}); start the sweep lower")
    if first.real <= 0:
        return 0.0
    if abs(first) < 1:
        return 180.0
    phase, previous = [cmath.phase(first)], cmath.phase(first)
    for gain in gains[1:]:
        step = cmath.phase(gain) - previous
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phase.append(phase[-1] + step)
        previous = cmath.phase(gain)
    for index in range(1, len(gains)):
        above, below = abs(gains[index - 1]), abs(gains[index])
        if above >= 1 > below:
            share = math.log(above) / (math.log(above) - math.log(below))
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return 180.0 + math.degrees(crossing)
    raise MeasureError(f"|T| is still {abs(gains[-1]):.3g} at {frequencies[-1]:.3g} Hz; sweep higher")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin from the loop bench's table.")
    parser.add_argument("--table", default="loop.txt")
    args = parser.parse_args(argv)

    def measure():
        table = read_table(run_folder() / args.table, ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"])
        gains = [combine(complex(a, b), complex(c, d)) for a, b, c, d in
                 zip(table["tv_re"], table["tv_im"], table["ti_re"], table["ti_im"])]
        margin = phase_margin(table["frequency"], gains)
        return {"loop_gain_dc": f"{gains[0].real:.4g}", "phase_margin_deg": f"{margin:.2f}"}

    return post(measure)

if __name__ == "__main__":
    sys.exit(main())
