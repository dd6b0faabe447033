import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .trip import ramp_crossing
from .waves import MeasureError, post

ROOT = Path(__file__).resolve().parent.parent
BITS = 6
RAMP_STEP = 0.05e-3
RAMP_POINTS = 21
BIT_TIME = 0.8e-9
RAMP_START = 1.6e-9
DECISION_END = 1.15e-9


def decision(vcm, vdd, label):
    """Control lines for one decision at the input $vd: CK rises at 0.4 ns, DOUT is read before the next edge."""
    return f"""
let vp = {vcm} + $vd / 2
let vn = {vcm} - $vd / 2
alter vdatap dc = $&vp
alter vdatan dc = $&vn
tran 5p {DECISION_END}
meas tran q find v(dout) at={DECISION_END - 0.05e-9}
if q > {vdd / 2}
  set decision = 1
else
  set decision = 0
end
echo "decision {label} $vd $decision"
destroy all
"""


def bisection(vcm, vdd, label, span, steps):
    """The trip point of DOUT between -span and +span, left in $trip; a missing crossing ends the run."""
    return f"""
set vd = {-span}
{decision(vcm, vdd, label + "_low")}
if $decision eq 1
  echo "error: no crossing in {label}: DOUT is 1 at {-span * 1e3:g} mV"
  quit 1
end
set lo = {-span}
set vd = {span}
{decision(vcm, vdd, label + "_high")}
if $decision eq 0
  echo "error: no crossing in {label}: DOUT is 0 at {span * 1e3:g} mV"
  quit 1
end
set hi = {span}
repeat {steps}
  let middle = ($lo + $hi) / 2
  set vd = "$&middle"
  {decision(vcm, vdd, label)}
  if $decision eq 1
    set hi = "$vd"
  else
    set lo = "$vd"
  end
end
let middle = ($lo + $hi) / 2
set trip = "$&middle"
echo "bisection {label} $trip"
"""


def ramp(vcm, vdd, label):
    """One transient with the input stepping by RAMP_STEP a bit around $trip; DOUT read before each following edge."""
    reads = "\n".join(f"meas tran q{index} find v(dout) at={RAMP_START + 0.4e-9 + (index + 1) * BIT_TIME - 0.05e-9}\n"
                      f"echo \"ramp {label} {index} $&q{index}\"" for index in range(RAMP_POINTS))
    return f"""
let vp = {vcm} + $trip / 2
let vn = {vcm} - $trip / 2
alter vdatap dc = $&vp
alter vdatan dc = $&vn
alter vstep dc = 1
tran 5p {RAMP_START + 0.4e-9 + (RAMP_POINTS + 1) * BIT_TIME}
{reads}
echo "ramp_center {label} $trip"
alter vstep dc = 0
destroy all
"""


def search(vcm, vdd, label, held):
    """The SAR search in trim mode, one decision a bit, with the driver holding `held` volts differential."""
    lines = [f"set vd = {held}", "alter vtrim dc = " + str(vdd)]
    for bit in reversed(range(BITS)):
        lines += [f"alter vcode{bit} dc = {vdd}", decision(vcm, vdd, f"{label}_bit{bit}"),
                  "if $decision eq 1", f"  alter vcode{bit} dc = 0", f"  set code{bit} = 0", "else", f"  set code{bit} = 1", "end"]
    lines += ["echo \"code " + label + " " + " ".join(f"$code{bit}" for bit in reversed(range(BITS))) + "\"",
              "alter vtrim dc = 0"]
    return "\n".join(lines)


def set_code(vdd, code):
    return "\n".join(f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(BITS))


def ramp_source():
    """A series staircase in the INP lead, zero until alter vstep dc = 1 scales it in."""
    points = ["0 0", f"{RAMP_START * 1e12:.1f}p 0"]
    for index in range(RAMP_POINTS):
        level = (index - (RAMP_POINTS - 1) / 2) * RAMP_STEP
        edge = RAMP_START + index * BIT_TIME
        points += [f"{(edge + 0.025e-9) * 1e12:.1f}p {level:.6g}", f"{(edge + BIT_TIME - 0.025e-9) * 1e12:.1f}p {level:.6g}"]
    return ("vstep step 0 dc 0\n"
            "bstepp datap_ramp datap_open v=v(step)*v(stair)/2\n"
            "bstepn datan_ramp datan_open v=-v(step)*v(stair)/2\n"
            "vstair stair 0 PWL(" + " ".join(points) + ")\n")


def preamble(header, netlist, vdd):
    vcm = vdd - 0.3
    fixture = (ROOT / "benches" / "fixture.inc").read_text()
    fixture = fixture.replace("rdatap datap_open inp", "rdatap datap_ramp inp").replace("rdatan datan_open inn", "rdatan datan_ramp inn")
    body = [
        "* Hopslice trim bench, one mismatch sample",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'hopslice.spice'}",
        fixture,
        ".param rate=1.25g edge=40p clock_delay=375p",
        ".param trim=0 code0=0 code1=0 code2=0 code3=0 code4=0 code5=1",
        f"vdatap datap_open 0 dc {vcm}",
        f"vdatan datan_open 0 dc {vcm}",
        ramp_source(),
        ".save v(dout) v(xdut.vbn)",
        ".control",
        "set noaskquit",
    ]
    return body


def deck(header, netlist, vdd):
    vcm = vdd - 0.3
    body = preamble(header, netlist, vdd) + [
        # Untrimmed: FUSE 000000 gives DAC code 100000.
        set_code(vdd, 0b100000),
        bisection(vcm, vdd, "before", 25e-3, 10),
        search(vcm, vdd, "held", 5e-3),
        set_code(vdd, 0b100000),
        search(vcm, vdd, "trim", 0.0),
    ]
    # The trial code reaches the DAC in normal mode as FUSE XOR 100000 with FUSE = CODE, which is the trial code again.
    for temperature, label in ((27, "t27"), (-40, "tm40"), (105, "t105")):
        body += [f"option temp={temperature}", "op", "let bias_level = v(xdut.vbn)", f"echo \"bias {label} $&bias_level\"", "destroy all",
                 bisection(vcm, vdd, label, 8e-3, 8), ramp(vcm, vdd, label)]
    body += [".endc", ".end"]
    return "\n".join(body) + "\n"


def range_deck(header, netlist, vdd):
    """Trip points at the DAC's end codes, which bound the offset that a trim can cancel."""
    vcm = vdd - 0.3
    body = preamble(header, netlist, vdd)
    for code, label in ((0, "code0"), (63, "code63")):
        body += [set_code(vdd, code), bisection(vcm, vdd, label, 40e-3, 10)]
    return "\n".join(body + [".endc", ".end"]) + "\n"


def range_figures(text):
    found, _ = parse(text)
    try:
        low = float(found[("bisection", "code0")][0][0])
        high = float(found[("bisection", "code63")][0][0])
    except (KeyError, IndexError, ValueError) as error:
        raise MeasureError(f"the run log lacks a result: {error}") from None
    # Code 0 sends every unit to XN, so a positive input is needed to trip: a swapped DAC prints negative figures.
    reach = [low * 1e3, -high * 1e3]
    return {"low_mv": reach[0], "high_mv": reach[1], "min_mv": least(reach)}


def least(values):
    if not values:
        raise MeasureError("no values to pick the least of")
    return min(values)


def parse(text):
    """{(kind, label): [words]} of the bench's own echo lines, and the temperatures that analyses ran at."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("decision", "bisection", "ramp", "ramp_center", "code", "bias"):
            found.setdefault((words[0], words[1]), []).append(words[2:])
    temperatures = sorted({float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)})
    return found, temperatures


def trip_from_ramp(found, label, vdd):
    center = float(found[("ramp_center", label)][0][0])
    rows = sorted(found.get(("ramp", label), []), key=lambda row: int(row[0]))
    if len(rows) != RAMP_POINTS:
        raise MeasureError(f"{len(rows)} ramp decisions at {label}, where {RAMP_POINTS} were run")
    inputs = [center + (int(index) - (RAMP_POINTS - 1) / 2) * RAMP_STEP for index, _ in rows]
    decisions = [int(float(value) > vdd / 2) for _, value in rows]
    return ramp_crossing(inputs, decisions)


def worst_magnitude(values):
    if not values:
        raise MeasureError("no values to pick the worst of")
    return max(abs(value) for value in values)


def figures(text, vdd):
    found, temperatures = parse(text)
    for wanted in (-40.0, 27.0, 105.0):
        if wanted not in temperatures:
            raise MeasureError(f"no analysis ran at {wanted:g} C")
    try:
        before = float(found[("bisection", "before")][0][0])
        code = int("".join(found[("code", "trim")][0]), 2)
        held = int("".join(found[("code", "held")][0]), 2)
        bias = {label: float(found[("bias", label)][0][0]) for label in ("t27", "tm40", "t105")}
    except (KeyError, IndexError, ValueError) as error:
        raise MeasureError(f"the run log lacks a result: {error}") from None
    values = {
        "offset_before_mv": abs(before) * 1e3,
        "code": code,
        "fuse_code": code ^ 0b100000,
        "code_shift_lsb": abs(code - held),
        "vbn_27_mv": bias["t27"] * 1e3,
        "vbn_cold_mv": bias["tm40"] * 1e3,
        "vbn_hot_mv": bias["t105"] * 1e3,
        "decisions": sum(len(rows) for (kind, _), rows in found.items() if kind == "decision") + 3 * RAMP_POINTS,
    }
    # A ramp with no clean crossing leaves its figures out, so their rows fail as not measured.
    ramps, misses = {}, []
    for label in ("t27", "tm40", "t105"):
        try:
            ramps[label] = trip_from_ramp(found, label, vdd)
        except MeasureError as miss:
            misses.append(f"ramp at {label}: {miss}")
    if "t27" in ramps:
        values["residual_mv"] = abs(ramps["t27"][0]) * 1e3
    if "tm40" in ramps:
        values["offset_cold_mv"] = ramps["tm40"][0] * 1e3
    if "t105" in ramps:
        values["offset_hot_mv"] = ramps["t105"][0] * 1e3
    if "tm40" in ramps and "t105" in ramps:
        values["drift_mv"] = worst_magnitude([ramps["tm40"][0], ramps["t105"][0]]) * 1e3
    if ramps:
        values["mixed_mv"] = max(width for _, width in ramps.values()) * 1e3
    return values, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim bench, or with --range the DAC's reach at its end codes.")
    parser.add_argument("--range", action="store_true")
    args = parser.parse_args(argv)

    def measure():
        try:
            folder = Path(os.environ["SIGNOFF_DIR"])
            vdd = float(os.environ["SIGNOFF_VDD"])
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        except (KeyError, ValueError) as error:
            raise MeasureError(f"the trim bench runs under signoff, which sets {error}") from None
        (folder / "trim.sp").write_text((range_deck if args.range else deck)(header, netlist, vdd))
        with open(folder / "trim.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        text = (folder / "trim.log").read_text(errors="replace")
        failures = [line for line in text.splitlines() if re.match(r"\s*(error|Error|ERROR)\b", line) or "Timestep too small" in line]
        if done.returncode or failures:
            raise MeasureError(f"ngspice failed (exit {done.returncode}): {failures[:2]}; see {folder / 'trim.log'}")
        results, misses = (range_figures(text), []) if args.range else figures(text, vdd)
        for miss in misses:
            print(f"note: no figure from the {miss}")
        return {name: f"{value:.4f}" if isinstance(value, float) else value for name, value in results.items()}

    return post(measure)

if __name__ == "__main__":
    sys.exit(main())
