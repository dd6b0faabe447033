import argparse
import math
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from .delay import edge_delays
from .trim import errors_in, measured, rewire, top_level
from .waves import MeasureError, command_run, cpu_time, crossings, post, read_table

ROOT = Path(__file__).resolve().parent.parent
MID_CODE = 0b100000
BIT = 0.8e-9
SETTLE = 2e-9  # as the delay bench: the first two CK edges are left out
HELD = 8e-3
SWEEP = (2e-3, 4e-3, 8e-3, 16e-3, 32e-3)  # each for one bit of either sign
SPLIT_SHARES = [0.05 * index for index in range(1, 11)]  # of the supply, between SN and RN, tried as the decision
LEAD_IN = 2  # bits at the held amplitude before the sweep, under the settle time
SIMULATOR_BITS = 12
STOP_AFTER_LAST_BIT = 0.35e-9  # before the CK edge after the last bit


@dataclass(frozen=True)
class Preamplifier:
    gain: float  # V/V
    bandwidth: float  # Hz
    offset: float  # input-referred, V
    dac_step: float  # input-referred, V
    half_step: float  # input-referred, V

    def sample(self, level, code=MID_CODE):
        """Differential level at Y for a held input level, V."""
        return self.gain * (level + self.offset + (2 * code - 63) * self.dac_step / 2)


@dataclass(frozen=True)
class Latch:
    t0: float  # delay for a large Y sample, s
    tau: float  # regeneration time constant, s
    saturation: float  # Y sample at which the input pair saturates, V
    sr_rise: float  # StrongARM split to DOUT rising, s
    sr_fall: float  # StrongARM split to DOUT falling, s

    def delay(self, sample):
        """StrongARM delay from CK to the split for a Y sample, s."""
        return self.t0 - self.tau * math.log(math.tanh(abs(sample) / self.saturation))


# DECKS
def replace_line(text, start, new):
    """The text with its one line that begins with start replaced by new."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(start)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines begin with '{start}', where one is expected")
    lines[found[0]] = new
    return "\n".join(lines) + "\n"


def blocks_deck(header, netlist, vdd, states):
    """Operating points of Y at the given (name, code, half) states, then the preamplifier's ac response at mid-scale."""
    fixture = rewire((ROOT / "benches" / "fixture.inc").read_text(), "vhalf half trim_en 0", "vhalf half 0 0")
    body = [
        "* Hopslice model bench, preamplifier gain, bandwidth, offset and DAC",
        f".include {header}",
        f".include {netlist}",
        *[f".include {schematic}" for schematic in top_level(netlist)],
        fixture,
        ".param rate=1.25g edge=40p clock_delay=375p vcm={vdd-0.3}",
        ".param trim=0 code0=0 code1=0 code2=0 code3=0 code4=0 code5=1",
        "",
        "* CK stays low, so the StrongARM sits in reset as the preamplifier's load",
        "vdatap datap_open 0 dc {vcm} ac 0.5",
        "vdatan datan_open 0 dc {vcm} ac 0.5 180",
        "",
        ".control",
        "set num_threads=1",
    ]
    for name, code, half in states:
        body += [f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(6)]
        body += [f"alter vhalf dc = {vdd if half else 0}", "op", f"let {name}_y_mv = (v(xdut.yp) - v(xdut.yn)) * 1e3",
                 f"print {name}_y_mv"]
    body += [
        "ac dec 40 1meg 40g",
        "let output = db(v(xdut.yp) - v(xdut.yn))",
        "meas ac gain_db find output at=1meg",
        "let corner_level = gain_db - 3",
        "meas ac bw when output=corner_level fall=1",
        "let bandwidth_ghz = bw / 1e9",
        "print gain_db bandwidth_ghz",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


STATES = [("high", 63, False), ("low", 0, False), ("half", MID_CODE, True), ("middle", MID_CODE, False)]


def sweep_levels():
    """Input level of every bit of the sweep: the lead-in, then each amplitude positive and negative."""
    levels = [HELD if index % 2 else -HELD for index in range(LEAD_IN)]
    for amplitude in SWEEP:
        levels += [-amplitude, amplitude]
    return levels


def chain_deck(header, netlist, table, levels=None):
    """The delay bench's deck on the given cells, saving the StrongARM outputs too; with levels, one input level a bit."""
    text = (ROOT / "benches" / "delay.sp").read_text()
    schematics = "".join(f".include {schematic}\n" for schematic in top_level(netlist))
    text = rewire(text, ".include ../spice/hopslice.spice\n", f".include {header}\n.include {netlist}\n{schematics}")
    text = rewire(text, ".include blocks.inc\n", "")
    text = rewire(text, ".include fixture.inc\n", f".include {ROOT / 'benches' / 'fixture.inc'}\n")
    text = rewire(text, ".param vdd=1.2\n", "")
    text = rewire(text, ".save v(ck) v(dout)\n", ".save v(ck) v(dout) v(xdut.sn) v(xdut.rn)\n")
    text = rewire(text, ".control\n", ".control\nset num_threads=1\n")
    text = rewire(text, "wrdata edges.txt ck dout", f"let sn = v(xdut.sn)\nlet rn = v(xdut.rn)\nwrdata {table} ck dout sn rn")
    if levels is not None:
        text = "* Hopslice model bench, clock to output delay against input amplitude\n" + text.split("\n", 1)[1]
        text = replace_line(text, "vdatap ", f"vdatap datap_open 0 PWL({pwl(levels, 0.5)})")
        text = replace_line(text, "vdatan ", f"vdatan datan_open 0 PWL({pwl(levels, -0.5)})")
        text = replace_line(text, ".tran ", f".tran 1p {len(levels) * BIT + STOP_AFTER_LAST_BIT:.4g}")
    return text


def pwl(levels, share, edge=40e-12):
    """PWL points of one data pin: vcm plus share of each bit's level, 40 ps edges centred on the bit boundaries."""
    points = [f"0 {{vcm+{share * levels[0]:.6g}}}"]
    for index in range(1, len(levels)):
        boundary = index * BIT
        points.append(f"{boundary - edge / 2:.6g} {{vcm+{share * levels[index - 1]:.6g}}}")
        points.append(f"{boundary + edge / 2:.6g} {{vcm+{share * levels[index]:.6g}}}")
    return " ".join(points)


def ngspice(folder, name, text):
    """Runs a deck in batch mode and returns its output lines; an ngspice error fails."""
    (folder / name).write_text(text)
    log = folder / (Path(name).stem + ".log")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    lines = (result.stdout + result.stderr).splitlines()
    failures = errors_in(lines)
    if result.returncode or failures:
        raise MeasureError(f"ngspice failed on {name} (exit {result.returncode}): {failures[:2]}; see {log}")
    return lines


# FITS
def fit_preamplifier(values):
    """Gain, bandwidth, offset and DAC steps from the printed levels of Y (mV), gain (dB) and bandwidth (GHz)."""
    for name in ("high_y_mv", "low_y_mv", "half_y_mv", "middle_y_mv", "gain_db", "bandwidth_ghz"):
        if name not in values:
            raise MeasureError(f"the preamplifier run printed no {name}")
    gain = 10 ** (values["gain_db"] / 20)
    step = (values["high_y_mv"] - values["low_y_mv"]) * 1e-3 / (63 * gain)
    half_step = (values["middle_y_mv"] - values["half_y_mv"]) * 1e-3 / gain
    if step <= 0:
        raise MeasureError("Y falls from DAC code 0 to 63, where the model has the input-referred shift rising with the code")
    if half_step <= 0:
        raise MeasureError("the half-step cell raises Y, where the model has it shifting the comparison down")
    if values["bandwidth_ghz"] <= 0:
        raise MeasureError("the preamplifier has no -3 dB frequency")
    offset = values["middle_y_mv"] * 1e-3 / gain - step / 2
    return Preamplifier(gain, values["bandwidth_ghz"] * 1e9, offset, step, half_step)


@dataclass(frozen=True)
class Decision:
    clock: float
    level: float  # input level of the bit, V
    split: float = None  # SN and RN apart by the split share of the supply, s
    winner: int = None  # 1 when SN fell (INP won)
    output: float = None  # DOUT edge, s
    kind: str = None  # 'rise' or 'fall'
    glitch: bool = False  # DOUT crossed more than once




def decisions(table, vdd, levels, settle=SETTLE, share=0.2):
    """Each CK edge after settle with the StrongARM split and the DOUT edge that follow it before the next edge.

    The split is the first time that RN - SN passes +share of the supply (SN falls, INP won) or the same
    below zero. Near its trip point
    the chain may decide against a small input, which the offset fit explains. While the StrongARM resolves
    slowly, SN and RN can both sit below the SR latch's threshold and DOUT can cross and return; such a
    decision keeps its split and gets no DOUT edge. A single DOUT edge against the StrongARM's decision fails.
    """
    times = table["time"]
    clocks = [edge for edge in crossings(times, table["ck"], vdd / 2) if edge >= settle and edge < len(levels) * BIT]
    if len(clocks) < 3:
        raise MeasureError(f"only {len(clocks)} CK edges after {settle:.3g} s")
    apart = [rn - sn for sn, rn in zip(table["sn"], table["rn"])]
    threshold = share * vdd
    splits = sorted([(time, 1) for time in crossings(times, apart, threshold)]
                    + [(time, 0) for time in crossings(times, apart, -threshold, rising=False)])
    outputs = sorted([(time, "rise") for time in crossings(times, table["dout"], vdd / 2)]
                     + [(time, "fall") for time in crossings(times, table["dout"], vdd / 2, rising=False)])
    found = []
    for clock, following in zip(clocks, clocks[1:] + [times[-1]]):
        split = next(((time, winner) for time, winner in splits if clock < time <= following), (None, None))
        answers = [(time, kind) for time, kind in outputs if clock < time <= following]
        answer = answers[0] if len(answers) == 1 else (None, None)
        if split[0] is not None and answer[0] is not None and answer[1] != ("rise" if split[1] else "fall"):
            raise MeasureError(f"DOUT moved against the StrongARM's decision after the CK edge at {clock:.4g} s")
        found.append(Decision(clock, levels[int(clock // BIT)], *split, *answer, glitch=len(answers) > 1))
    return found


def regression(points):
    """(intercept, slope, sum of squared residuals) of a straight line through (x, y) points."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    intercept = mean_y - slope * mean_x
    return intercept, slope, sum((y - intercept - slope * x) ** 2 for x, y in points)


OFFSET_GRID = 100
SATURATION_GRID = [0.005 * 10 ** (index / 20) for index in range(55)]  # 5 mV to 2.8 V
REFINE_ROUNDS = 6
REFINE_POINTS = 11


def fit_latch(decided, preamplifier):
    """The chain's input-referred offset, the StrongARM's t0, tau and saturation, and the SR latch delays.

    The split follows split - clock = t0 - tau ln tanh(|Y| / saturation), where Y is the preamplifier's gain
    times the input, the DAC's mid-scale shift and the offset. The StrongARM's own offset does not show in
    the operating point of Y, so the offset is fitted too. It must put every decided edge on the side that
    won, and of such offsets and saturations the pair whose straight line in the logarithm fits best is taken.
    """
    points = [(decision.level + preamplifier.dac_step / 2, decision.winner, decision.split - decision.clock)
              for decision in decided if decision.split is not None]
    if len(points) < 5 or len({round(abs(level), 9) for level, _, _ in points}) < 3:
        raise MeasureError(f"{len(points)} decided StrongARM edges at too few input levels to fit the latch")
    won = [-level for level, winner, _ in points if winner == 1]
    lost = [-level for level, winner, _ in points if winner == 0]
    if not won or not lost or max(won) >= min(lost):
        raise MeasureError("the StrongARM's decisions fit no single input offset; both must be seen, each on its own side")
    lowest, highest = max(won), min(lost)

    def line(offset, saturation):
        return regression([(-math.log(math.tanh(preamplifier.gain * abs(level + offset) / saturation)), delay)
                           for level, _, delay in points])

    offset_step = (highest - lowest) / OFFSET_GRID
    offsets = [lowest + offset_step * (index + 0.5) for index in range(OFFSET_GRID)]
    _, offset, saturation = min((line(offset, saturation)[2], offset, saturation)
                                for offset in offsets for saturation in SATURATION_GRID)
    ratio = SATURATION_GRID[1] / SATURATION_GRID[0]
    for _ in range(REFINE_ROUNDS):
        candidates = []
        for index in range(REFINE_POINTS):
            trial = offset + offset_step * (2 * index / (REFINE_POINTS - 1) - 1)
            if lowest < trial < highest:
                candidates += [(trial, saturation * ratio ** (2 * other / (REFINE_POINTS - 1) - 1))
                               for other in range(REFINE_POINTS)]
        _, offset, saturation = min((line(*pair)[2], *pair) for pair in candidates)
        offset_step, ratio = offset_step / (REFINE_POINTS // 2), ratio ** (1 / (REFINE_POINTS // 2))
    t0, tau, _ = line(offset, saturation)
    if tau <= 0:
        raise MeasureError(f"the StrongARM does not slow as its input falls (tau {tau * 1e12:.3g} ps)")

    def mean_delay(kind):
        delays = [decision.output - decision.split for decision in decided
                  if decision.kind == kind and decision.split is not None]
        if not delays:
            raise MeasureError(f"no DOUT {kind} follows a StrongARM split, so the SR latch delay is unknown")
        return sum(delays) / len(delays)

    return offset, Latch(t0, tau, saturation, mean_delay("rise"), mean_delay("fall"))


def sr_spread(decided, latch):
    """Rms deviation of DOUT - split from the fitted SR latch delay of its own edge, s."""
    deviations = [decision.output - decision.split - (latch.sr_rise if decision.kind == "rise" else latch.sr_fall)
                  for decision in decided if decision.kind is not None and decision.split is not None]
    if not deviations:
        raise MeasureError("no decided edge with a DOUT edge")
    return math.sqrt(sum(value ** 2 for value in deviations) / len(deviations))


def fit_chain(table, vdd, levels, preamplifier, shares=SPLIT_SHARES):
    """(share, decisions, offset, latch) at the split share whose SR latch delay is most nearly constant.

    The SR latch switches on the level of the falling StrongARM output, not on the split, so where the
    StrongARM resolves slowly SN and RN have both fallen far when they part. The model takes the
    StrongARM as decided at the split after which the SR latch and buffer take the most constant time.
    """
    fits, failures = [], []
    for share in shares:
        decided = decisions(table, vdd, levels, LEAD_IN * BIT, share)
        try:
            offset, latch = fit_latch(decided, preamplifier)
        except MeasureError as error:
            failures.append(f"{share:.2f}: {error}")
            continue
        fits.append((sr_spread(decided, latch), share, decided, offset, latch))
    if not fits:
        raise MeasureError(f"the latch fits at no split share: {'; '.join(failures[:3])}")
    return min(fits, key=lambda fit: fit[0])[1:]


def worst_delay(delays):
    """The worse of both edges, a missed edge counting as its period, as the delay bench reports it."""
    every = delays["rise"] + delays["fall"] + delays["missed"]
    if not every:
        raise MeasureError("no CK edge to judge")
    return max(every)


def error_pct(model, chain):
    if chain <= 0 or model <= 0:
        raise MeasureError(f"delays must be positive (model {model:.4g} s, transistors {chain:.4g} s)")
    return abs(model - chain) / chain * 100


# MODEL IN ICARUS
def corner_file(preamplifier, latch, corner):
    values = [
        ("GAIN", preamplifier.gain), ("BANDWIDTH", preamplifier.bandwidth), ("OFFSET", preamplifier.offset),
        ("DAC_STEP", preamplifier.dac_step), ("HALF_STEP", preamplifier.half_step), ("T0", latch.t0),
        ("TAU", latch.tau), ("SATURATION", latch.saturation), ("SR_RISE", latch.sr_rise), ("SR_FALL", latch.sr_fall),
    ]
    lines = [f"// Generated by python3 -m hopslice.model, the model bench, at {corner}; do not edit"]
    lines += [f"  .{name}({value:.6g})," for name, value in values]
    lines[-1] = lines[-1].rstrip(",")
    return "\n".join(lines) + "\n"


def compile_model(folder, corner):
    command = ["iverilog", "-g2012", "-o", "model.vvp", "-I", str(folder), f'-DCORNER_FILE="{corner}.svh"',
               str(ROOT / "model" / "hs_model.sv"), str(ROOT / "model" / "delay_tb.sv")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()[:300]}")


def simulate_model(folder, vdd, name, amplitude=HELD, levels=None):
    """Runs the compiled model, held at amplitude and flipped every bit, or at one level a bit; its edge table."""
    table = f"model_{name}.txt"
    arguments = [f"+vdd={vdd:.6g}", f"+table={table}"]
    if levels is None:
        arguments += [f"+amplitude={amplitude:.6g}", f"+bits={SIMULATOR_BITS}"]
    else:
        (folder / f"levels_{name}.txt").write_text("".join(f"{level:.6g}\n" for level in levels))
        arguments.append(f"+levels=levels_{name}.txt")
    result = subprocess.run(["vvp", "-n", "model.vvp", *arguments], cwd=folder, capture_output=True, text=True)
    with (folder / "vvp.log").open("a") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode or "error" in result.stdout:
        raise MeasureError(f"the model's simulation failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_table(folder / table, ["time", "ck", "dout"])


def model_delays(folder, amplitude, vdd):
    """Delays of the compiled model with the input held at amplitude and flipped every bit."""
    return edge_delays(simulate_model(folder, vdd, f"{amplitude * 1e3:g}mv", amplitude), vdd, SETTLE)


def bit_delays(table, vdd, levels, settle):
    """{bit level: [DOUT delays]} over the CK edges after settle that got one DOUT edge within their period.

    An edge whose DOUT crosses more than once (a slow resolution, see decisions) is left out.
    """
    times = table["time"]
    clocks = [edge for edge in crossings(times, table["ck"], vdd / 2) if settle <= edge < len(levels) * BIT]
    outputs = crossings(times, table["dout"], vdd / 2) + crossings(times, table["dout"], vdd / 2, rising=False)
    if len(clocks) < 2:
        raise MeasureError(f"only {len(clocks)} CK edges after {settle:.3g} s")
    found = {}
    for clock in clocks:
        answers = [time for time in outputs if clock < time <= clock + BIT]
        found.setdefault(levels[int(clock // BIT)], []).extend(time - clock for time in answers if len(answers) == 1)
    return found


def sweep_rows(transistor, model):
    """CSV rows of the worse decided delay at each amplitude, in ps; blank where no edge got a DOUT edge."""
    def worst(delays, amplitude):
        every = delays.get(amplitude, []) + delays.get(-amplitude, [])
        return f"{max(every) * 1e12:.2f}" if every else ""

    return ["amplitude_mv,transistor_ps,model_ps"] + [
        f"{amplitude * 1e3:g},{worst(transistor, amplitude)},{worst(model, amplitude)}" for amplitude in SWEEP]



def main(argv=None):
    argparse.ArgumentParser(description="Fits the real-number model at one corner and compares its delay with the transistors.").parse_args(argv)

    def measure():
        run = command_run("model")
        folder, vdd, corner, header, netlist = run.folder, run.vdd, run.corner, run.header, run.netlist
        start = cpu_time()

        # BLOCK RUNS
        values = measured(ngspice(folder, "blocks.sp", blocks_deck(header, netlist, vdd, STATES)))
        preamplifier = fit_preamplifier(values)
        levels = sweep_levels()
        ngspice(folder, "sweep.sp", chain_deck(header, netlist, "sweep.txt", levels))
        share, sweep, offset, latch = fit_chain(read_table(folder / "sweep.txt", ["time", "ck", "dout", "sn", "rn"]),
                                                vdd, levels, preamplifier)
        operating_offset = preamplifier.offset
        preamplifier = replace(preamplifier, offset=offset)

        # TRANSISTOR CHAIN AS THE DELAY BENCH RUNS IT
        ngspice(folder, "chain.sp", chain_deck(header, netlist, "chain.txt"))
        chain = edge_delays(read_table(folder / "chain.txt", ["time", "ck", "dout"]), vdd, SETTLE)

        # MODEL
        (folder / f"{corner}.svh").write_text(corner_file(preamplifier, latch, corner))
        compile_model(folder, corner)
        model = model_delays(folder, HELD, vdd)

        # DELAY AGAINST AMPLITUDE
        transistor_sweep = bit_delays(read_table(folder / "sweep.txt", ["time", "ck", "dout"]), vdd, levels, LEAD_IN * BIT)
        model_sweep = bit_delays(simulate_model(folder, vdd, "sweep", levels=levels), vdd, levels, LEAD_IN * BIT)
        (folder / "sweep.csv").write_text("\n".join(sweep_rows(transistor_sweep, model_sweep)) + "\n")

        chain_ps, model_ps = worst_delay(chain) * 1e12, worst_delay(model) * 1e12
        return {
            "gain_db": f"{20 * math.log10(preamplifier.gain):.3f}",
            "bandwidth_ghz": f"{preamplifier.bandwidth / 1e9:.3f}",
            "offset_mv": f"{preamplifier.offset * 1e3:.4f}",
            "preamplifier_offset_mv": f"{operating_offset * 1e3:.4f}",
            "dac_step_mv": f"{preamplifier.dac_step * 1e3:.4f}",
            "half_step_mv": f"{preamplifier.half_step * 1e3:.4f}",
            "t0_ps": f"{latch.t0 * 1e12:.2f}",
            "tau_ps": f"{latch.tau * 1e12:.2f}",
            "saturation_mv": f"{latch.saturation * 1e3:.2f}",
            "sr_rise_ps": f"{latch.sr_rise * 1e12:.2f}",
            "sr_fall_ps": f"{latch.sr_fall * 1e12:.2f}",
            "split_share": f"{share:.2f}",
            "sr_spread_ps": f"{sr_spread(sweep, latch) * 1e12:.2f}",
            "fit_points": str(sum(decision.split is not None for decision in sweep)),
            "sweep_glitches": str(sum(decision.glitch for decision in sweep)),
            "transistor_delay_ps": f"{chain_ps:.2f}",
            "transistor_missed_edges": str(len(chain["missed"])),
            "model_missed_edges": str(len(model["missed"])),
            "delay_ps": f"{model_ps:.2f}",
            "delay_error_pct": f"{error_pct(model_ps, chain_ps):.2f}",
            "cpu_s": f"{cpu_time() - start:.1f}",
        }

    return post(measure)


if __name__ == "__main__":
    sys.exit(main())
