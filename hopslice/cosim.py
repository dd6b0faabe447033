import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from .trim import (BELOW_EDGE, BITS, EDGE, FIRST_EDGE, LEAD_IN, PRODUCT, RAMP_BISECTION_STEPS, RAMP_SPAN, RAMP_STEP, TCLK,
                   Session, bisection_decisions, measured, read_decision, rewire, top_level)
from .trip import RAMP_POINTS, lower_edge, staircase_trip
from .waves import MeasureError, command_run, cpu_time, crossings, post, read_table

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "hs_trim_cosim.sv", ROOT / "rtl" / "hs_trim.sv"]  # the wrapper sets the timescale
LOGIC = "hs_trim.vvp"
PINS = ["level", "rst_n", "start", "trim", *(f"fuse{bit}" for bit in range(BITS))]

# Tester's sequence, in CK edges
RESET_EDGES = 2
TRIM_EDGE = 3
START_EDGE = 5
START_EDGES = 2
DONE_BOUND = 248  # TCLK cycles after START that the tester waits for DONE, twice the search
SETTLE_EDGES = 4  # after TRIM_EN falls
RAMP_SETTLE_EDGES = 10  # after reset at the product rate; Y settles within 4 ns of the DAC's first code
SAME_SAMPLE_V = 10e-6  # VBN of the two sessions at the operating point

# At the product rate the precharge can end an evaluation with the deeper StrongARM output at a quarter of
# the supply, which the SR latch does not take (slow_cold). Such a read is a tie unless the dip reaches a tenth.
RAMP_DECIDED_BELOW = 0.1


@dataclass(frozen=True)
class Pins:
    level: float = 0.0  # differential input, V
    reset: bool = True  # RST_N low
    start: bool = False
    trim: bool = False
    fuse: int = 0


# DECK
def bus(prefix):
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(BITS)))


def internal(nodes):
    return " ".join(f"l_{node}" for node in nodes.split())


def logic_lines(vdd):
    """hs_trim through d_cosim, with its pins bridged to the nodes of the same names."""
    inputs = f"tclk rst_n start trim_en dout {bus('fuse')}"
    outputs = f"{bus('d')} half {bus('code')} done"
    return [
        "* TRIM LOGIC",
        "* The bridges stand for the standard-cell pins of hs_trim: 20 ps at the inputs, and 200 ps from TCLK to",
        "* the outputs with 50 ps edges. Node lists run MSB first into the wrapper's two vectors.",
        f"ato_logic [{inputs}] [{internal(inputs)}] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=20p fall_delay=20p",
        f"alogic [{internal(inputs)}] [{internal(outputs)}] hs_trim",
        f'.model hs_trim d_cosim simulation="ivlng" sim_args=["{LOGIC}"] delay=200p',
        f"afrom_logic [{internal(outputs)}] [{outputs}] from_logic",
        f".model from_logic dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} t_rise=50p t_fall=50p",
    ]


def deck(header, netlist, vdd, tclk):
    """The fixture with the D and HALF pins driven by hs_trim through bridges, and the tester's pins."""
    vcm = vdd - 0.3
    fixture = (ROOT / "benches" / "fixture.inc").read_text()
    fixture = rewire(fixture, "vtrim trim_en 0 ", "vtrim trim_en trim_drive ")
    for bit in range(BITS):
        fixture = rewire(fixture, f"vcode{bit} d{bit} 0 {{code{bit}*vdd}}\n", "")
    fixture = rewire(fixture, "vhalf half trim_en 0\n", "")

    def fade(name):
        return f"(v({name}_a)*(1-v(fade))+v({name}_b)*v(fade))"

    clock = (f"PULSE(0 {vdd:.6g} {FIRST_EDGE + TCLK.period / 2:.6g} {EDGE:.6g} {EDGE:.6g} {TCLK.period / 2 - EDGE:.6g} "
             f"{TCLK.period:.6g})" if tclk else "dc 0")
    body = [
        "* Hopslice trim logic in the circuit, one corner or mismatch sample",
        f".include {header}",
        f".include {netlist}",
        *[f".include {schematic}" for schematic in top_level(netlist)],
        fixture,
        ".param rate=1.25g edge=40p clock_delay=375p trim=0",
        "",
        "* XSPICE devices cut trtol from 7 to 1. Keep 7, the time-step control of the trim bench, whose staircase",
        "* this one repeats.",
        ".option xtrtol=7",
        "",
        *logic_lines(vdd),
        "",
        "* TESTER",
        "* Every pin has two holding sources, and the fade toggles between them once a CK period with 40 ps",
        "* edges. The next value goes into the idle one while the transient is stopped.",
        f"vtclk tclk 0 {clock}",
        f"vfade fade 0 PULSE(0 1 {FIRST_EDGE + TCLK.toggle:.6g} {EDGE:.6g} {EDGE:.6g} {TCLK.period - EDGE:.6g} {2 * TCLK.period:.6g})",
        f"bdatap datap_open 0 v={vcm:.6g}+{fade('level')}/2",
        f"bdatan datan_open 0 v={vcm:.6g}-{fade('level')}/2",
        f"btrim trim_drive 0 v={fade('trim')}",
        f"brst_n rst_n 0 v={fade('rst_n')}",
        f"bstart start 0 v={fade('start')}",
    ]
    body += [f"bfuse{bit} fuse{bit} 0 v={fade(f'fuse{bit}')}" for bit in range(BITS)]
    body += [f"v{pin}_{which} {pin}_{which} 0 dc 0" for pin in PINS for which in "ab"]
    body += [
        ".save v(dout) v(xdut.sn) v(xdut.rn) v(xdut.vbn) v(tclk) v(start) v(done) "
        + " ".join(f"v(d{bit}) v(code{bit})" for bit in range(BITS)),
        ".control",
        "set num_threads=1",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def compile_logic(folder):
    result = subprocess.run(["iverilog", "-g2012", "-o", LOGIC, *map(str, SOURCES)], cwd=folder, capture_output=True, text=True)
    if result.returncode or not (folder / LOGIC).is_file():
        raise MeasureError(f"iverilog failed: {(result.stderr or result.stdout).strip()[:400]}")


# TESTER
def voltages(pins, vdd):
    values = {"level": pins.level, "rst_n": 0.0 if pins.reset else vdd, "start": vdd * pins.start, "trim": vdd * pins.trim}
    values.update({f"fuse{bit}": vdd * (pins.fuse >> bit & 1) for bit in range(BITS)})
    return values


def rail(value, vdd, name):
    """0 or 1 from a bridged logic output; an unknown output sits at half the supply and fails."""
    if value < 0.1 * vdd:
        return 0
    if value > 0.9 * vdd:
        return 1
    raise MeasureError(f"{name} reads {value:.3g} V, neither rail")


class Tester:
    """One continuous transient with a CK edge every period. The pins of an edge are set while the transient
    stops at the read of the edge before, so each can follow the decision just read."""

    def __init__(self, session, vdd, clocking, capacity, label, decided_below=0.25):
        self.session, self.vdd, self.clock, self.capacity, self.label = session, vdd, clocking, capacity, label
        self.decided_below = decided_below
        self.sets = {"a": None, "b": None}
        self.reads = []
        self.temperature = None
        period = clocking.period
        session.send([
            f"alter @vck[pulse] = [ 0 {vdd:.6g} {FIRST_EDGE:.6g} {EDGE:.6g} {EDGE:.6g} {period / 2 - EDGE:.6g} {period:.6g} ]",
            f"alter @vfade[pulse] = [ 0 1 {FIRST_EDGE + clocking.toggle:.6g} {EDGE:.6g} {EDGE:.6g} {period - EDGE:.6g} {2 * period:.6g} ]",
        ])

    def edge(self, index):
        return FIRST_EDGE + index * self.clock.period

    def write(self, which, pins):
        held = self.sets[which]
        new = voltages(pins, self.vdd)
        old = voltages(held, self.vdd) if held else {}
        commands = [f"alter v{pin}_{which} dc = {value:.9g}" for pin, value in new.items() if old.get(pin) != value]
        if commands:
            self.session.send(commands)
        self.sets[which] = pins

    def early(self):
        """Whether an edge's pins go in at the stop two edges before it: at the product rate the read of an
        edge comes after the toggle that brings in the next edge's holding source."""
        return self.clock.read > self.clock.toggle

    def ahead(self):
        """The pins already set for the next edge, at the product rate."""
        return self.sets["ab"[len(self.reads) % 2]] if self.reads else None

    def step(self, pins, probes=(), then=None):
        """Runs to the read after the next edge with these pins: (DOUT, {probe: volts}).

        At the product rate the pins must have been set an edge ahead, and `then` (these pins again unless
        given) is set for the edge after this one.
        """
        index = len(self.reads)
        if index >= self.capacity:
            raise MeasureError(f"{self.label}: more than {self.capacity} CK edges in one transient")
        if index == 0:
            self.write("a", pins)
        if not self.early():
            self.write("ab"[index % 2], pins)
        else:
            if index and self.ahead() != pins:
                raise MeasureError(f"{self.label}: the pins of edge {index} were not set an edge ahead")
            self.write("ab"[(index + 1) % 2], pins if then is None else then)
        stop = self.edge(index) + self.clock.read
        try:
            decision, settled, found, temperature = read_decision(self.session, self.vdd, self.clock, self.edge(index), stop,
                                                                  self.edge(self.capacity), not index, self.decided_below,
                                                                  probes)
        except MeasureError as error:
            raise MeasureError(f"{self.label}: {error}") from None
        if temperature is not None:
            self.temperature = temperature
        self.reads.append(decision)
        self.session.decisions += 1
        self.session.unsettled += not settled
        self.session.note(f"{self.label} edge {index}: level {pins.level * 1e3:.5f} mV, RST_N {int(not pins.reset)}, "
                          f"START {int(pins.start)}, TRIM_EN {int(pins.trim)}, FUSE {pins.fuse:06b}, DOUT {decision}"
                          + ("" if settled else ", not settled at the read"))
        return decision, found

    def value_at(self, node, time):
        values = measured(self.session.send([f"meas tran probe find v({node}) at={time:.9g}"]))
        if "probe" not in values:
            raise MeasureError(f"{self.label}: no value of v({node}) at {time:.4g} s")
        return values["probe"]

    def bits(self, pins, name):
        """Reads a 6-bit bus of bridged outputs, MSB first in the word."""
        _, found = self.step(pins, [f"{name}{bit}" for bit in range(BITS)])
        return sum(rail(found[f"{name}{bit}"], self.vdd, f"{name}{bit}") << bit for bit in range(BITS))


def sequence(tester, pins):
    """Decisions at the pins of each edge in turn. At the product rate every edge's pins are set an edge
    ahead, so a sequence that starts on other pins than those already set takes a filler edge first."""
    if tester.early() and tester.reads and tester.ahead() != pins[0]:
        tester.step(tester.ahead(), then=pins[0])
    return [tester.step(now, then=after)[0] for now, after in zip(pins, pins[1:] + pins[-1:])]


def check_temperature(tester, temperature):
    if abs(tester.temperature - temperature) > 1e-6:
        raise MeasureError(f"{tester.label} ran at {tester.temperature:g} C, where {temperature:g} C was set")


# TRIM THROUGH THE LOGIC
def wait_for_done(step, pins, bound):
    """Edges stepped with the pins until DONE reads 1; a DONE that stays 0 for `bound` edges fails."""
    for count in range(1, bound + 1):
        if step(pins):
            return count
    raise MeasureError(f"DONE did not rise within {bound} TCLK cycles of START")


def done_cycles(times, tclk, start, done, vdd):
    """TCLK rising edges after the first one that samples START high, up to DONE's rise."""
    level = vdd / 2
    start_rises = crossings(times, start, level)
    if not start_rises:
        raise MeasureError("START never rises")
    edges = crossings(times, tclk, level)
    sampling = [edge for edge in edges if edge > start_rises[0]]
    if not sampling:
        raise MeasureError("no TCLK edge after START rises")
    rises = [time for time in crossings(times, done, level) if time > sampling[0]]
    if not rises:
        raise MeasureError("DONE does not rise after START is sampled")
    return sum(1 for edge in sampling[1:] if edge < rises[0])


def search(session, vdd, temperature, folder):
    """CODE, the D pins at DONE and in normal mode with FUSE = CODE, and DONE's count, all in one transient
    at the TCLK rate."""
    capacity = START_EDGE + START_EDGES + DONE_BOUND + 2 + SETTLE_EDGES + 1
    tester = Tester(session, vdd, TCLK, capacity, "trim")
    pins = Pins()
    for index in range(START_EDGE + START_EDGES):
        pins = Pins(reset=index < RESET_EDGES, trim=index >= TRIM_EDGE, start=index >= START_EDGE)
        tester.step(pins)
    check_temperature(tester, temperature)

    # DONE, CODE and the D pins
    pins = replace(pins, start=False)

    def done(pins):
        _, found = tester.step(pins, ["done"])
        return rail(found["done"], vdd, "DONE")

    wait_for_done(done, pins, DONE_BOUND)
    session.send([f"wrdata {folder / 'done.txt'} tclk start done"])
    table = read_table(folder / "done.txt", ["time", "tclk", "start", "done"])
    count = done_cycles(table["time"], table["tclk"], table["start"], table["done"], vdd)
    fuse = tester.bits(pins, "code")
    trial = tester.bits(pins, "d")
    session.note(f"DONE after {count} TCLK cycles, CODE {fuse:06b}, trial code {trial:06b}")

    # CODE blown as read
    # With FUSE = CODE and TRIM_EN low the logic drives FUSE XOR 100000 onto the DAC.
    normal = Pins(reset=False, fuse=fuse)
    for _ in range(SETTLE_EDGES):
        tester.step(normal)
    code = tester.bits(normal, "d")
    return {"fuse": fuse, "trial": trial, "code": code, "done_cycles": count, "vbn": tester.value_at("xdut.vbn", 0.0)}


def residual(session, vdd, temperature, fuse):
    """Trip point, mixed width, retries and DAC code on slow staircases at the product rate, after a reset.

    Near its trip point at this rate the StrongARM often does not resolve before the precharge, and the SR
    latch then keeps the decision before, so a level held there can read 1 for as long as it is held. The
    reset and settling edges therefore sit at the bisection's bottom level, the bisection clears any 1
    before each trial, and every staircase after the first is preceded by decisions at the bottom too, so
    each starts from decisions of 0. The bisection finds the lower edge of the mixed region at this rate,
    and the first staircase starts below it.
    """
    capacity = (RESET_EDGES + RAMP_SETTLE_EDGES + 1 + 2 * bisection_decisions(RAMP_BISECTION_STEPS)
                + (2 * LEAD_IN + RAMP_POINTS + 2) * 4)
    tester = Tester(session, vdd, PRODUCT, capacity, "ramp", RAMP_DECIDED_BELOW)
    normal = Pins(reset=False, fuse=fuse)
    bottom = replace(normal, level=-RAMP_SPAN)
    sequence(tester, [replace(bottom, reset=index < RESET_EDGES) for index in range(RESET_EDGES + RAMP_SETTLE_EDGES)])
    check_temperature(tester, temperature)
    code = tester.bits(bottom, "d")

    edge = lower_edge(lambda level: sequence(tester, [replace(normal, level=level)])[0], RAMP_SPAN, RAMP_BISECTION_STEPS)
    session.note(f"lower edge of the trip point {edge * 1e3:.5f} mV")

    def staircase(levels):
        decisions = sequence(tester, [replace(normal, level=level) for level in [-RAMP_SPAN] * LEAD_IN + [levels[0]] * LEAD_IN + list(levels)])
        session.note(f"staircase from {levels[0] * 1e3:.4f} mV by {(levels[1] - levels[0]) * 1e3:.4f} mV: "
                     + "".join(map(str, decisions[2 * LEAD_IN:])))
        return decisions[2 * LEAD_IN:]

    centre = edge + (RAMP_POINTS // 2 - BELOW_EDGE) * RAMP_STEP
    trip, width, attempts = staircase_trip(staircase, centre, RAMP_STEP)
    return {"trip": trip, "width": width, "retries": len(attempts) - 1, "code": code,
            "vbn": tester.value_at("xdut.vbn", 0.0)}


def same_sample(first, second):
    """Both sessions must simulate one mismatch draw; VBN at the operating point differs between draws."""
    if abs(first - second) > SAME_SAMPLE_V:
        raise MeasureError(f"VBN at the operating point is {first:.6f} V in the search and {second:.6f} V on the "
                           "staircase, so the two sessions did not simulate the same sample")


def in_session(folder, name, work):
    """work(session) in a fresh ngspice on the deck NAME.sp, and the session for its counts."""
    session = Session(folder, f"{name}.sp", f"{name}.log")
    try:
        result = work(session)
    except MeasureError as error:
        session.close(check=False)
        raise MeasureError(f"{error}; see {folder / f'{name}.log'}") from None
    session.close()
    return result, session


def cosim_figures(folder, header, netlist, vdd, temperature):
    """The search and the normal-mode offset, in two ngspice sessions that each load the logic afresh.

    d_cosim's Icarus simulation cannot be restarted, so a second transient in one session finds the logic
    without ports. The search runs as one transient in the first session, and the bisection and staircase
    at the product rate, which need a 10 ps time step, run in a second session with FUSE = CODE.
    """
    compile_logic(folder)
    (folder / "cosim_search.sp").write_text(deck(header, netlist, vdd, tclk=True))
    found, first = in_session(folder, "cosim_search", lambda session: search(session, vdd, temperature, folder))
    (folder / "cosim_ramp.sp").write_text(deck(header, netlist, vdd, tclk=False))
    ramp, second = in_session(folder, "cosim_ramp",
                              lambda session: residual(session, vdd, temperature, found["fuse"]))

    same_sample(found["vbn"], ramp["vbn"])
    if ramp["code"] != found["code"]:
        raise MeasureError(f"the DAC got code {found['code']:06b} after the search and {ramp['code']:06b} on the staircase")
    return {
        "done_cycles": found["done_cycles"],
        "fuse_code": found["fuse"],
        "trial_code": found["trial"],
        "code": ramp["code"],
        "residual_mv": abs(ramp["trip"]) * 1e3,
        "mixed_mv": ramp["width"] * 1e3,
        "retries": ramp["retries"],
        "unsettled_reads": first.unsettled + second.unsettled,
        "decisions": first.decisions + second.decisions,
    }


def main():
    def measure():
        run = command_run("cosimulation")
        start = cpu_time()
        results = cosim_figures(run.folder, run.header, run.netlist, run.vdd, run.temperature)
        results["cpu_s"] = cpu_time() - start
        return {name: f"{value:.4f}" if isinstance(value, float) else value for name, value in results.items()}

    return post(measure)


if __name__ == "__main__":
    sys.exit(main())
