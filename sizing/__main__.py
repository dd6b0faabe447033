import math
import sys
from pathlib import Path

from . import preamp as pa
from .extracted import wiring
from .preamp import CORNERS, Preamp, finger_count

DOC = Path(__file__).resolve().parent.parent / "doc"


def plot_contours(design, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.8), dpi=100)
    contours = axes.contour(pa.WIDTHS_FIRST, pa.WIDTHS_SECOND, design.grid / 1e21, levels=10,
                            colors="tab:blue", linewidths=0.8)
    axes.clabel(contours, fontsize=7, fmt="%.1f")
    for mask, colour, label in ((design.mask_noise, "tab:red", "noise"),
                                (design.mask_offset, "tab:green", "offset"),
                                (design.mask_gain, "tab:orange", "gain, headroom and input pole")):
        axes.contour(pa.WIDTHS_FIRST, pa.WIDTHS_SECOND, mask.astype(float), levels=[0.5],
                     colors=colour, linewidths=1.5)
        axes.plot([], [], color=colour, label=f"{label} bound")
    axes.plot(design.width1, design.width2, "k*", markersize=9, label="chosen")
    axes.set_xlabel(f"W1 (um), L = {pa.FIRST_LENGTH} um, {pa.FIRST_TAIL / 2 * 1e3:.2f} mA")
    axes.set_ylabel(f"W2 (um), L = {pa.SECOND_LENGTH} um, {pa.SECOND_TAIL / 2 * 1e3:.2f} mA")
    axes.set_title("A wn^2 at tt (1e21 rad^2/s^2), allowed region inside the bounds",
                   fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


EXTRACTED = Path(__file__).resolve().parent.parent / "build" / "extracted" / "hs_preamp_merged.spice"


def extracted_corners(design):
    """The corner figures again with the X and Y wiring of the drawn preamplifier added, for comparison
    with the ac bench on the extracted cell."""
    x_wire = wiring(EXTRACTED, "XP", "XN")
    y_wire = wiring(EXTRACTED, "OUTP", "OUTN")
    amplifier = Preamp(wiring=(x_wire, y_wire))
    print(f"EXTRACTED WIRING ({EXTRACTED.name}): X {x_wire * 1e15:.1f} fF, Y {y_wire * 1e15:.1f} fF, "
          "coupling to the other side counted twice")
    print(f"  {'corner':10s} {'gain dB':>8s} {'f3dB GHz':>9s} {'C1 fF':>6s} {'CL fF':>6s}")
    for corner in CORNERS:
        result = amplifier.evaluate(corner, design)
        print(f"  {corner:10s} {result['gain_db']:8.2f} {result['bandwidth'] / 1e9:9.2f} "
              f"{result['c1'] * 1e15:6.1f} {result['cl'] * 1e15:6.1f}")


def main():
    amplifier = Preamp()
    design = amplifier.size()

    print("SIZES")
    units = lambda current: int(round(current / pa.UNIT_CURRENT))
    rows = [
        ("M1 pair, each", design.width1, pa.FIRST_LENGTH, finger_count(design.width1),
         pa.FIRST_TAIL / 2),
        ("M2 pair, each", design.width2, pa.SECOND_LENGTH, finger_count(design.width2),
         pa.SECOND_TAIL / 2),
        ("Mf pair, each", design.width_f, pa.FEEDBACK_LENGTH, finger_count(design.width_f, 1.0),
         pa.FEEDBACK_TAIL / 2),
    ]
    for name, width, length, fingers, current in rows:
        print(f"  {name:16s} w={width:g}u l={length}u ng={fingers}  {current * 1e3:.3f} mA")
    for name, tail in (("first", pa.FIRST_TAIL), ("second", pa.SECOND_TAIL),
                       ("feedback", pa.FEEDBACK_TAIL)):
        print(f"  {name:8s} tail    w={pa.UNIT_WIDTH * units(tail):g}u l=1u ng={units(tail)} "
              f"({units(tail)} units, {tail * 1e3:.2f} mA)")
    for name, current in (("X bleeder", pa.FIRST_BLEED), ("Y bleeder", pa.SECOND_BLEED)):
        width = pa.bleeder_width(current)
        print(f"  {name:16s} w={width:g}u l={pa.BLEED_LENGTH}u ng={finger_count(width)}  "
              f"{current * 1e3:.3f} mA")
    r1, r2 = amplifier.resistors("tt", design.r1_length, design.r2_length)
    print(f"  R1 rppd w={pa.FIRST_RESISTOR_WIDTH}u l={design.r1_length}u ({r1:.0f} ohm at tt)")
    print(f"  R2 rppd w={pa.SECOND_RESISTOR_WIDTH}u l={design.r2_length}u ({r2:.0f} ohm at tt)")
    total = pa.FIRST_TAIL + pa.SECOND_TAIL + pa.FEEDBACK_TAIL
    print(f"  total current {total * 1e3:.2f} mA, gain target at tt {design.gain_target_db:.2f} dB")

    print("CORNERS")
    print(f"  {'corner':10s} {'gain dB':>8s} {'open dB':>8s} {'T':>5s} {'K kohm2':>8s} {'xi':>5s} "
          f"{'Rin ohm':>8s} {'f3dB GHz':>9s} {'2-node':>7s} {'fin GHz':>8s} {'C1 fF':>6s} "
          f"{'CL fF':>6s} {'X V':>5s} {'Y V':>5s}")
    for corner in CORNERS:
        result = amplifier.evaluate(corner, design)
        print(f"  {corner:10s} {result['gain_db']:8.2f} {result['open_loop_db']:8.2f} "
              f"{result['loop_gain']:5.2f} {result['k'] / 1e6:8.3f} {result['xi']:5.2f} "
              f"{result['input_resistance']:8.0f} {result['bandwidth'] / 1e9:9.2f} "
              f"{result['bandwidth_two_node'] / 1e9:7.2f} {result['input_pole'] / 1e9:8.2f} "
              f"{result['c1'] * 1e15:6.1f} {result['cl'] * 1e15:6.1f} "
              f"{result['x_level']:5.3f} {result['y_level']:5.3f}")
    slow = amplifier.evaluate("slow_cold", design)
    print(f"  slow_cold sources: M1 {slow['m1_source']:.3f} V, M2 {slow['m2_source']:.3f} V, "
          f"Mf {slow['mf_source']:.3f} V")

    first, second = amplifier.offsets(design)
    print("NOISE AND OFFSET")
    print(f"  input noise {amplifier.noise(design) * 1e3:.3f} mV rms (Table 7.3 terms, tt)")
    print(f"  offset sigma M1 pair {first * 1e3:.2f} mV, M2 pair referred {second * 1e3:.2f} mV")

    DOC.mkdir(exist_ok=True)
    plot_contours(design, DOC / "gain_bandwidth_contours.png")
    print(f"wrote {DOC / 'gain_bandwidth_contours.png'}")
    if "--extracted" in sys.argv[1:]:
        extracted_corners(design)
    return 0


if __name__ == "__main__":
    sys.exit(main())
