import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from .trip import RAMP_POINTS, bisect, lower_edge, staircase_trip, successive_approximation
from .waves import MeasureError, command_run, cpu_time, post

ROOT = Path(__file__).resolve().parent.parent
BITS = 6
MID_CODE = 0b100000
EDGE = 40e-12
FIRST_EDGE = 0.375e-9
RAMP_STEP = 0.05e-3
LEAD_IN = 2  # decisions at a staircase's first level before it counts
BELOW_EDGE = 8  # first staircase start, in steps below the lower edge that the bisection ahead of it found
RAMP_SPAN = 8e-3  # of the bisection ahead of the staircases, V
RAMP_BISECTION_STEPS = 6  # to 0.25 mV, inside the 0.4 mV by which the first staircase starts below


@dataclass(frozen=True)
class Clocking:
    period: float
    read: float  # DOUT read and stop, after the CK edge
    toggle: float  # start of the tester's input and code edges, after the CK edge
    window: float  # SN and RN are watched from the edge to here
    max_step: float


# The search runs at the TCLK rate, as the tester runs it during trim, and so do the bisections of the
# offset before trim and of the DAC's reach. The slow staircases run at the product's rate, each behind a
# bisection at that rate in the same transient.
TCLK = Clocking(period=4e-9, read=1.0e-9, toggle=1.2e-9, window=1.0e-9, max_step=400e-12)
PRODUCT = Clocking(period=0.8e-9, read=0.775e-9, toggle=0.4e-9, window=0.6e-9, max_step=10e-12)


@dataclass(frozen=True)
class Drive:
    level: float = 0.0  # differential input, V
    code: int = MID_CODE
    trim: bool = False


# DECK
def rewire(text, old, new):
    if old not in text:
        raise MeasureError(f"the fixture has no line '{old}'")
    return text.replace(old, new)


def subcircuits(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.I | re.M)}


def schematics_missing(netlist):
    """Schematics of the blocks that the top level instantiates and the netlist does not define. A
    configuration that lists one block alone gets only that block in $SIGNOFF_NETLIST."""
    top = (ROOT / "spice" / "hopslice.spice").read_text()
    defined = subcircuits(Path(netlist).read_text()) | subcircuits(top)
    used = re.findall(r"^\s*x\S*\s.*\s(\S+)\s*$", top, flags=re.I | re.M)
    missing = []
    for name in used:
        if name.lower() not in defined and name not in missing:
            schematic = ROOT / "spice" / f"{name}.spice"
            if not schematic.is_file():
                raise MeasureError(f"no schematic of {name} at {schematic}")
            missing.append(name)
    return [ROOT / "spice" / f"{name}.spice" for name in missing]


def top_level(netlist):
    """The schematics that a command bench includes after $SIGNOFF_NETLIST: none where the netlist holds
    the macro extracted whole, else the blocks that it lacks and the schematic top level. A netlist that
    is not there gets the top level alone, and the deck's own include of it fails the run."""
    if not Path(netlist).is_file():
        return [ROOT / "spice" / "hopslice.spice"]
    if "hopslice" in subcircuits(Path(netlist).read_text()):
        return []
    return schematics_missing(netlist) + [ROOT / "spice" / "hopslice.spice"]


def deck(header, netlist, vdd):
    vcm = vdd - 0.3
    fixture = (ROOT / "benches" / "fixture.inc").read_text()

    # The fixture's pin sources stay in place at 0 V, in series with the tester's switched drivers.
    fixture = rewire(fixture, "vtrim trim_en 0 ", "vtrim trim_en trim_drive ")
    for bit in range(BITS):
        fixture = rewire(fixture, f"vcode{bit} d{bit} 0 ", f"vcode{bit} d{bit} code{bit}_drive ")

    def fade(name):
        return f"(v({name}_a)*(1-v(fade))+v({name}_b)*v(fade))"

    body = [
        "* Hopslice trim bench, one mismatch sample",
        f".include {header}",
        f".include {netlist}",
        *[f".include {schematic}" for schematic in top_level(netlist)],
        fixture,
        ".param rate=1.25g edge=40p clock_delay=375p",
        ".param trim=0 code0=0 code1=0 code2=0 code3=0 code4=0 code5=0",
        "",
        "* TESTER",
        "* Every pin value has two holding sources. The fade toggles between them once a CK period, with",
        "* 40 ps edges, and the search writes the next value into the idle one while the transient is stopped.",
        f"vfade fade 0 PULSE(0 1 {FIRST_EDGE + PRODUCT.toggle:.6g} {EDGE:.6g} {EDGE:.6g} {PRODUCT.period - EDGE:.6g} {2 * PRODUCT.period:.6g})",
        "vlevel_a level_a 0 dc 0",
        "vlevel_b level_b 0 dc 0",
        f"bdatap datap_open 0 v={vcm:.6g}+{fade('level')}/2",
        f"bdatan datan_open 0 v={vcm:.6g}-{fade('level')}/2",
        "vtrim_a trim_a 0 dc 0",
        "vtrim_b trim_b 0 dc 0",
        f"btrim trim_drive 0 v={fade('trim')}",
    ]
    for bit in range(BITS):
        body += [f"vcode{bit}_a code{bit}_a 0 dc 0", f"vcode{bit}_b code{bit}_b 0 dc 0",
                 f"bcode{bit} code{bit}_drive 0 v={fade(f'code{bit}')}"]
    body += [
        ".save v(dout) v(xdut.sn) v(xdut.rn) v(xdut.vbn)",
        ".control",
        "set num_threads=1",
        "set noaskquit",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


# NGSPICE SESSION
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|failed!|no such (device|vector)", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s+at=\s*\S+)?\s*$")


def measured(lines):
    """{name: value} of the 'name = number' lines of one command block; anything unparsed is left out."""
    values = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"not a number in '{line.strip()}'") from None
            if not math.isfinite(value):
                raise MeasureError(f"not a finite number in '{line.strip()}'")
            values[match.group(1).lower()] = value
    return values


def errors_in(lines):
    stripped = [line.strip() for line in lines]
    return [line for index, line in enumerate(stripped)
            if ERROR_LINE.search(line) or (line.startswith("doAnalyses:") and not paused_at_stop(stripped, index))]


def paused_at_stop(lines, index):
    """Whether the doAnalyses line at index is ngspice's report of a transient paused by a stop condition.

    At the first stop of a transient ngspice prints the operating point's last message again (often 'Too many
    iterations without convergence', left from a gmin step that the operating point recovered from) between
    the stop line and 'tran simulation interrupted'. Anywhere else a doAnalyses line is an error.
    """
    before = [line for line in lines[:index] if line][-1:]
    after = [line for line in lines[index + 1:] if line][:1]
    return bool(before and after and "condition met: stop" in before[0] and after[0].endswith("simulation interrupted"))


class Session:
    """One ngspice in pipe mode, driven a block of commands at a time, with a transcript."""

    def __init__(self, folder, deck_name="trim.sp", log_name="trim.log"):
        self.log = open(folder / log_name, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck_name], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.blocks = 0
        self.decisions = 0
        self.unsettled = 0
        self.temperature = None  # set by the bench, checked against every transient
        try:
            self.send([])
        except MeasureError:
            self.close(check=False)
            raise

    def note(self, text):
        self.log.write(f"* {text}\n")
        self.log.flush()

    def send(self, commands):
        """Output lines of the commands; an ngspice error or a lost process fails."""
        self.blocks += 1
        marker = f"@@block{self.blocks}"
        self.process.stdin.write("".join(command + "\n" for command in commands) + f"echo {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise MeasureError(f"ngspice ended: {errors_in(lines)[:2] or commands[:3]}")
            if line.strip() == marker:
                break
            lines.append(line)
        self.log.write("".join(lines))
        self.log.flush()
        failures = errors_in(lines)
        if failures:
            raise MeasureError(f"ngspice failed: {failures[:2]}")
        return lines

    def close(self, check=True):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.log.write(self.process.stdout.read())
        self.log.close()
        code = self.process.wait()
        if code and check:
            raise MeasureError(f"ngspice exited with {code}")


# DECISIONS IN ONE TRANSIENT
def judge(values, vdd, stop, decided_below=0.25):
    """(DOUT at the read, whether the decision was settled), checked against the StrongARM outputs after the edge.

    Near its trip point the StrongARM can still be resolving at the end of the watch window: at the product's
    rate the next precharge starts first, and at slow_cold even the TCLK read can come first. DOUT then
    sits between the rails, or holds the decision before. Such a decision is taken as DOUT reads and counted
    as unsettled, because a tie has no wrong answer. The StrongARM has decided when the deeper of its two
    output dips reaches decided_below of the supply (a quarter unless given); a decided StrongARM that DOUT
    contradicts fails.
    """
    for name in ("stop_time", "dout_read", "sn_start", "rn_start", "sn_low", "rn_low"):
        if name not in values:
            raise MeasureError(f"no value of {name} at the read at {stop:.4g} s")
    if abs(values["stop_time"] - stop) > 1e-13:
        raise MeasureError(f"the transient stopped at {values['stop_time']:.6g} s, where the read is at {stop:.6g} s")
    if min(values["sn_start"], values["rn_start"]) < 0.9 * vdd:
        raise MeasureError(f"SN and RN are not precharged at the CK edge before {stop:.4g} s")
    if min(values["sn_low"], values["rn_low"]) > 0.5 * vdd:
        raise MeasureError(f"the latch did not evaluate after the CK edge before {stop:.4g} s")
    dout = values["dout_read"]
    decision = int(dout > vdd / 2)
    split = values["rn_low"] - values["sn_low"]  # SN falls when INP wins, and sets DOUT
    decided = min(values["sn_low"], values["rn_low"]) < decided_below * vdd and abs(split) > 0.01 * vdd
    settled = decided and not 0.1 * vdd < dout < 0.9 * vdd
    if settled and decision != int(split > 0):
        raise MeasureError(f"DOUT at {stop:.4g} s disagrees with the StrongARM decision at the edge before it")
    return decision, settled


def read_decision(session, vdd, clocking, edge, stop, end, first, decided_below=0.25, probes=()):
    """Runs the transient on to the read at stop and judges the decision of the CK edge at edge.

    The first read starts the transient, to end, and reports its temperature; later ones resume it. Returns
    (DOUT, whether it was settled, {probe: volts at the read}, the temperature or None).
    """
    run = f"tran 5p {end:.6g} 0 {clocking.max_step:.6g}" if first else "resume"
    lines = session.send(["delete all", f"stop when time = {stop:.9g}", run])
    temperature = analysis_temperature(lines) if first else None
    commands = [
        "let stop_time = time[length(time)-1]",
        "print stop_time",
        f"meas tran dout_read find v(dout) at={stop:.9g}",
        f"meas tran sn_start find v(xdut.sn) at={edge:.9g}",
        f"meas tran rn_start find v(xdut.rn) at={edge:.9g}",
        f"meas tran sn_low min v(xdut.sn) from={edge:.9g} to={edge + clocking.window:.9g}",
        f"meas tran rn_low min v(xdut.rn) from={edge:.9g} to={edge + clocking.window:.9g}",
    ]
    commands += [f"meas tran probe_{node} find v({node}) at={stop:.9g}" for node in probes]
    values = measured(session.send(commands))
    decision, settled = judge(values, vdd, stop, decided_below)
    found = {}
    for node in probes:
        if f"probe_{node}" not in values:
            raise MeasureError(f"no value of v({node}) at {stop:.4g} s")
        found[node] = values[f"probe_{node}"]
    return decision, settled, found, temperature


class Transient:
    """One continuous transient: a decision at every CK edge, with the tester's pins set a period ahead."""

    def __init__(self, session, vdd, clocking, capacity, label):
        self.session, self.vdd, self.clock, self.label = session, vdd, clocking, label
        self.capacity = capacity
        self.drives = []
        self.sets = {"a": None, "b": None}
        self.decisions = []
        self.temperature = None
        period = clocking.period
        session.send([
            "destroy all",
            f"alter @vck[pulse] = [ 0 {vdd:.6g} {FIRST_EDGE:.6g} {EDGE:.6g} {EDGE:.6g} {period / 2 - EDGE:.6g} {period:.6g} ]",
            f"alter @vfade[pulse] = [ 0 1 {FIRST_EDGE + clocking.toggle:.6g} {EDGE:.6g} {EDGE:.6g} {period - EDGE:.6g} {2 * period:.6g} ]",
        ])

    def edge(self, index):
        return FIRST_EDGE + index * self.clock.period

    def toggle(self, index):
        return self.edge(index) + self.clock.toggle

    def read_time(self, index):
        return self.edge(index) + self.clock.read

    def now(self):
        return self.read_time(len(self.decisions) - 1) if self.decisions else 0.0

    def write(self, which, drive):
        held = self.sets[which]
        commands = []
        if held is None or held.level != drive.level:
            commands.append(f"alter vlevel_{which} dc = {drive.level:.9g}")
        if held is None or held.trim != drive.trim:
            commands.append(f"alter vtrim_{which} dc = {self.vdd if drive.trim else 0}")
        for bit in range(BITS):
            if held is None or (held.code ^ drive.code) >> bit & 1:
                commands.append(f"alter vcode{bit}_{which} dc = {self.vdd if drive.code >> bit & 1 else 0}")
        if commands:
            self.session.send(commands)
        self.sets[which] = drive

    def queue(self, drive):
        """Sets the pins for the next decision not yet set, once its holding source is idle."""
        while len(self.drives) >= 2 and self.toggle(len(self.drives) - 2) + EDGE > self.now():
            self.read_next()
        index = len(self.drives)
        if index == 0:
            self.write("a", drive)
            self.write("b", drive)
        elif self.toggle(index - 1) <= self.now():
            raise MeasureError(f"{self.label}: the pins for decision {index} are set after their edge")
        else:
            self.write("ab"[index % 2], drive)
        self.drives.append(drive)
        return index

    def read_next(self):
        index = len(self.decisions)
        if index >= self.capacity:
            raise MeasureError(f"{self.label}: more than {self.capacity} decisions in one transient")
        stop = self.read_time(index)

        # A decision whose pins nobody set holds the ones before it.
        while self.toggle(len(self.drives) - 1) < stop:
            self.write("ab"[len(self.drives) % 2], self.drives[-1])
            self.drives.append(self.drives[-1])

        decision, settled, _, temperature = read_decision(self.session, self.vdd, self.clock, self.edge(index), stop,
                                                          self.edge(self.capacity), first=not self.decisions)
        if temperature is not None:
            self.temperature = temperature
        self.decisions.append(decision)
        self.session.decisions += 1
        self.session.unsettled += not settled
        drive = self.drives[index]
        self.session.note(f"{self.label} decision {index}: level {drive.level * 1e3:.5f} mV, code {drive.code:06b}, "
                          f"trim {int(drive.trim)}, DOUT {decision}" + ("" if settled else ", not settled at the read"))
        return decision

    def run(self, drives):
        """Decisions at the given pins, one CK edge each, after any edges needed to set them."""
        indices = [self.queue(drive) for drive in drives]
        while len(self.decisions) <= indices[-1]:
            self.read_next()
        return [self.decisions[index] for index in indices]

    def decide(self, drive):
        return self.run([drive])[0]

    def value_at(self, node, time):
        values = measured(self.session.send([f"meas tran probe find v({node}) at={time:.9g}"]))
        if "probe" not in values:
            raise MeasureError(f"no value of v({node}) at {time:.4g} s")
        return values["probe"]


def analysis_temperature(lines):
    found = [float(match.group(1)) for line in lines for match in [re.search(r"Doing analysis at TEMP = (\S+)", line)] if match]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} analysis temperatures reported where one transient started")
    return found[0]


# BENCHES
def bisection(session, vdd, drive, span, steps, label):
    """Trip point over +/-span at the drive's code and mode, one TCLK transient."""
    transient = Transient(session, vdd, TCLK, bisection_decisions(steps), label)
    return trip_point(transient, drive, span, steps), transient


def bisection_decisions(steps):
    return 2 * steps + 3


def trip_point(transient, drive, span, steps, after_zero=False):
    """Trip point over +/-span at the drive's code and mode, bisected in a running transient.

    With after_zero, a decision below the last 0 clears any 1 before each trial, so the bisection finds the
    lower edge of the mixed region, where the slicer trips after a 0, instead of a point somewhere inside it.
    """
    def decide(level):
        return transient.decide(replace(drive, level=level))

    trip = (lower_edge if after_zero else bisect)(decide, span, steps)
    transient.session.note(f"{transient.label} trip point {trip * 1e3:.5f} mV")
    return trip


def search(transient, drive):
    return successive_approximation(lambda trial: transient.decide(replace(drive, code=trial)), BITS)


def ramp(session, vdd, code, label):
    """(trip point, mixed width, attempts, transient) on slow staircases at the product's CK rate.

    A bisection at the same rate, clearing any 1 before each trial, first finds the lower edge of the mixed
    region, and the first staircase starts BELOW_EDGE steps below it. Near its trip point at this rate the
    StrongARM can stay unresolved until the precharge, and the SR latch then holds the decision before, so
    every staircase is preceded by decisions at -RAMP_SPAN and starts from decisions of 0.
    """
    capacity = 2 * bisection_decisions(RAMP_BISECTION_STEPS) + (2 * LEAD_IN + RAMP_POINTS + 1) * 4
    transient = Transient(session, vdd, PRODUCT, capacity, label)
    edge = trip_point(transient, Drive(code=code), RAMP_SPAN, RAMP_BISECTION_STEPS, after_zero=True)

    def staircase(levels):
        lead_in = [-RAMP_SPAN] * LEAD_IN + [levels[0]] * LEAD_IN
        drives = [Drive(level=level, code=code) for level in lead_in + list(levels)]
        decisions = transient.run(drives)[len(lead_in):]
        session.note(f"{label} staircase from {levels[0] * 1e3:.4f} mV by {(levels[1] - levels[0]) * 1e3:.4f} mV: "
                     + "".join(map(str, decisions)))
        return decisions

    centre = edge + (RAMP_POINTS // 2 - BELOW_EDGE) * RAMP_STEP
    trip, width, attempts = staircase_trip(staircase, centre, RAMP_STEP)
    check_temperature(transient, session)
    return trip, width, attempts, transient


def check_temperature(transient, session):
    if abs(transient.temperature - session.temperature) > 1e-6:
        raise MeasureError(f"{transient.label} ran at {transient.temperature:g} C, where {session.temperature:g} C was set")


def set_temperature(session, temperature):
    session.send([f"option temp={temperature}"])
    session.temperature = temperature


def trim_figures(session, vdd):
    set_temperature(session, 27)

    # Untrimmed: FUSE 000000 gives DAC code 100000.
    before, transient = bisection(session, vdd, Drive(code=MID_CODE), 25e-3, 10, "before")
    check_temperature(transient, session)

    # Both searches in trim mode at the TCLK rate, the first with the driver holding 5 mV.
    transient = Transient(session, vdd, TCLK, 2 * BITS + 1, "search")
    held = search(transient, Drive(level=5e-3, trim=True))
    code = search(transient, Drive(level=0.0, trim=True))
    check_temperature(transient, session)
    session.note(f"codes found: {held:06b} with 5 mV held, {code:06b} with none")

    # The trial code reaches the DAC in normal mode as FUSE XOR 100000 with FUSE = CODE, which is the trial code again.
    trips, widths, retries, bias = {}, {}, 0, {}
    for temperature, label in ((27, "t27"), (-40, "tm40"), (105, "t105")):
        set_temperature(session, temperature)
        try:
            trips[label], widths[label], attempts, transient = ramp(session, vdd, code, f"{label}_ramp")
        except MeasureError as error:
            raise MeasureError(f"ramp at {label}: {error}") from None
        retries += len(attempts) - 1
        bias[label] = transient.value_at("xdut.vbn", 0.0)
        session.note(f"{label} VBN {bias[label] * 1e3:.3f} mV")

    return {
        "offset_before_mv": abs(before) * 1e3,
        "code": code,
        "fuse_code": code ^ MID_CODE,
        "code_shift_lsb": abs(code - held),
        "vbn_27_mv": bias["t27"] * 1e3,
        "vbn_cold_mv": bias["tm40"] * 1e3,
        "vbn_hot_mv": bias["t105"] * 1e3,
        "residual_mv": abs(trips["t27"]) * 1e3,
        "offset_cold_mv": trips["tm40"] * 1e3,
        "offset_hot_mv": trips["t105"] * 1e3,
        "drift_mv": worst_magnitude([trips["tm40"], trips["t105"]]) * 1e3,
        "mixed_mv": max(widths.values()) * 1e3,
        "retries": retries,
        "unsettled_reads": session.unsettled,
        "decisions": session.decisions,
    }


# The end codes' trip points are searched over +/-80 mV in 11 halvings (78 uV). On the first drawing of
# the macro the code-0 trip at fast_hot lay at 41.9 mV, beyond the 40 mV searched before.
RANGE_SPAN, RANGE_HALVINGS = 80e-3, 11


def range_figures(session, vdd):
    """Trip points at the DAC's end codes, which bound the offset that a trim can cancel."""
    low, transient = bisection(session, vdd, Drive(code=0), RANGE_SPAN, RANGE_HALVINGS, "code0")
    check_temperature(transient, session)
    high, transient = bisection(session, vdd, Drive(code=63), RANGE_SPAN, RANGE_HALVINGS, "code63")
    check_temperature(transient, session)
    # Code 0 sends every unit to XN, so a positive input is needed to trip: a swapped DAC prints negative figures.
    reach = [low * 1e3, -high * 1e3]

    # Untrimmed part: a positive trip point favours INN. It includes the half step that code 100000 leaves.
    nominal, transient = bisection(session, vdd, Drive(code=MID_CODE), 10e-3, 10, "untrimmed")
    check_temperature(transient, session)
    return {"low_mv": reach[0], "high_mv": reach[1], "min_mv": least(reach), "offset_signed_mv": nominal * 1e3,
            "offset_mv": abs(nominal) * 1e3, "end_midpoint_mv": (low + high) / 2 * 1e3, "decisions": session.decisions}


def least(values):
    if not values:
        raise MeasureError("no values to pick the least of")
    return min(values)


def worst_magnitude(values):
    if not values:
        raise MeasureError("no values to pick the worst of")
    return max(abs(value) for value in values)



def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim bench, or with --range the DAC's reach at its end codes.")
    parser.add_argument("--range", action="store_true")
    args = parser.parse_args(argv)

    def measure():
        run = command_run("trim")
        folder, vdd, temperature, header, netlist = run.folder, run.vdd, run.temperature, run.header, run.netlist
        (folder / "trim.sp").write_text(deck(header, netlist, vdd))
        start = cpu_time()
        session = Session(folder)
        session.temperature = temperature
        try:
            results = range_figures(session, vdd) if args.range else trim_figures(session, vdd)
        except MeasureError as error:
            session.close(check=False)
            raise MeasureError(f"{error}; see {folder / 'trim.log'}") from None
        session.close()
        results["cpu_s"] = cpu_time() - start
        return {name: f"{value:.4f}" if isinstance(value, float) else value for name, value in results.items()}

    return post(measure)

if __name__ == "__main__":
    sys.exit(main())
