import cmath
import math
import re

import pytest

from hopslice import delay, errors, loopgain, trim
from hopslice import trip as trip_module
from hopslice.prbs import prbs7, pwl_points
from hopslice.trip import ramp_crossing
from hopslice.waves import MeasureError, crossings, read_table, value_at

VDD = 1.2


# PRBS7
def test_prbs7_has_full_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[shift:127] + bits[:shift] != bits[:127] for shift in range(1, 127))
    text = "".join(map(str, bits[:127] + bits[:7]))
    assert "1" * 7 in text and "1" * 8 not in text and "0" * 6 in text and "0" * 7 not in text


def test_prbs7_rejects_zero_state():
    with pytest.raises(ValueError):
        prbs7(10, state=0)


def test_pwl_edges_sit_on_bit_boundaries():
    points = pwl_points([0, 1, 1, 0], 1.0, 0.2, 10.0, lambda bit: bit)
    assert points == [(0.0, 0), (10.9, 0), (11.1, 1), (12.9, 1), (13.1, 0), (14.0, 0)]


# WAVEFORMS
def test_crossings_find_each_direction():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert crossings(times, values, 0.5) == [0.5, 2.5]
    assert crossings(times, values, 0.5, rising=False) == [1.5, 3.5]
    assert value_at(times, values, 2.25) == 0.25
    with pytest.raises(MeasureError):
        value_at(times, values, 5)


def test_read_table_rejects_missing_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time ck\n0 0\n1e-9 1.2\n2e-9 0\n")
    assert read_table(good, ["time", "ck"])["ck"] == [0, 1.2, 0]
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", ["time"])
    with pytest.raises(MeasureError):
        read_table(good, ["time", "dout"])
    bad = tmp_path / "bad.txt"
    bad.write_text("time ck\n0 0\n1e-9 x\n2e-9 0\n")
    with pytest.raises(MeasureError):
        read_table(bad, ["time", "ck"])
    short = tmp_path / "short.txt"
    short.write_text("time ck\n0 0\n1e-9\n2e-9 0\n")
    with pytest.raises(MeasureError):
        read_table(short, ["time", "ck"])


# ERROR COUNT
def synthetic_run(rate=1.25e9, start=2.4e-9, lead=10, bits=127, flip=(), invert_data=False, invert_out=False, delay_s=200e-12):
    """A clean run sampled every 10 ps: CK at mid-bit, DOUT settling delay_s after each edge."""
    period = 1 / rate
    pattern = prbs7(lead + bits)
    step = 10e-12
    end = start + (lead + bits + 1.5) * period
    table = {"time": [], "ck": [], "dout": [], "data": []}
    count = int(end / step)
    for index in range(count):
        time = index * step
        phase = ((time - start) / period) % 1.0
        table["time"].append(time)
        table["ck"].append(VDD if 0.5 <= phase < 1.0 else 0.0)
        bit_index = max(0, min(len(pattern) - 1, int((time - start) // period)))
        level = 4e-3 if pattern[bit_index] else -4e-3
        table["data"].append(-level if invert_data else level)
        decided_index = int((time - start - delay_s - 0.5 * period) // period)
        decided = pattern[max(0, min(len(pattern) - 1, decided_index))]
        if decided_index in flip:
            decided ^= 1
        if invert_out:
            decided ^= 1
        table["dout"].append(VDD * decided)
    return table


def test_errors_zero_on_clean_run():
    assert errors.count_errors(synthetic_run(), VDD, 1.25e9, 2.4e-9, 10, 127) == (0, 127)


def test_errors_counts_flipped_decisions():
    assert errors.count_errors(synthetic_run(flip=(12, 40, 41)), VDD, 1.25e9, 2.4e-9, 10, 127) == (3, 127)


def test_errors_catches_swapped_output():
    assert errors.count_errors(synthetic_run(invert_out=True), VDD, 1.25e9, 2.4e-9, 10, 127) == (127, 127)


def test_errors_rejects_stimulus_that_is_not_the_pattern():
    with pytest.raises(MeasureError):
        errors.count_errors(synthetic_run(invert_data=True), VDD, 1.25e9, 2.4e-9, 10, 127)


def test_errors_rejects_wrong_rate_and_short_run():
    with pytest.raises(MeasureError):
        errors.count_errors(synthetic_run(), VDD, 2.5e9, 2.4e-9, 10, 127)
    table = synthetic_run()
    cut = len(table["time"]) // 2
    with pytest.raises(MeasureError):
        errors.count_errors({name: values[:cut] for name, values in table.items()}, VDD, 1.25e9, 2.4e-9, 10, 127)


# DELAY
def toggling_run(rise_delay, fall_delay, cycles=8, period=0.8e-9):
    step = 1e-12
    table = {"time": [], "ck": [], "dout": []}
    for index in range(int(cycles * period / step)):
        time = index * step
        phase = (time % period) / period
        edge_time = time - (time % period)
        table["time"].append(time)
        table["ck"].append(VDD if phase < 0.5 else 0.0)
        cycle = int(time // period)
        # DOUT goes high after even edges and low after odd ones
        previous = 0.0 if cycle % 2 == 0 else VDD
        target = VDD - previous
        wait = rise_delay if target else fall_delay
        table["dout"].append(target if time - edge_time >= wait else previous)
    table["ck"][0] = 0.0
    return table


def test_delay_reports_each_edge_and_the_worse():
    for rise, fall in ((180e-12, 230e-12), (230e-12, 180e-12)):
        found = delay.edge_delays(toggling_run(rise, fall), VDD, 1e-9)
        assert max(found["rise"]) == pytest.approx(rise, abs=2e-12)
        assert max(found["fall"]) == pytest.approx(fall, abs=2e-12)


def test_delay_counts_a_stuck_output_as_one_period_a_bit():
    table = toggling_run(180e-12, 230e-12)
    table["dout"] = [0.0] * len(table["dout"])
    found = delay.edge_delays(table, VDD, 1e-9)
    assert found["rise"] == [] and found["fall"] == []
    assert len(found["missed"]) >= 3
    assert min(found["missed"]) == pytest.approx(0.8e-9, abs=2e-12)


def test_delay_counts_a_decision_lost_past_the_next_edge():
    table = toggling_run(180e-12, 230e-12)
    # DOUT is high before the CK edge at 2.4 ns and should fall; it holds high instead, so the fall is
    # lost and the rise due after 3.2 ns has nothing to do: two CK edges with no DOUT edge
    for index, time in enumerate(table["time"]):
        if 2.4e-9 < time <= 4.0e-9:
            table["dout"][index] = VDD
    found = delay.edge_delays(table, VDD, 1e-9)
    assert len(found["missed"]) == 2
    assert max(found["fall"]) == pytest.approx(230e-12, abs=2e-12)


def test_delay_rejects_two_output_edges_in_one_period():
    table = toggling_run(180e-12, 230e-12)
    glitch = [index for index, time in enumerate(table["time"]) if 2.0e-9 < time <= 2.05e-9]
    for index in glitch:
        table["dout"][index] = VDD - table["dout"][index]
    with pytest.raises(MeasureError):
        delay.edge_delays(table, VDD, 1e-9)


# LOOP GAIN
def two_pole(gain, first, second, frequencies):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def test_double_injection_recovers_the_loop_gain():
    for forward, source, load in ((3.0, 50 + 20j, 400 - 300j), (0.5, 1e3, 30j)):
        voltage = forward + source / load
        current = (1 + forward) * load / source
        assert loopgain.combine(voltage, current) == pytest.approx(forward * load / (source + load))


def test_phase_margin_of_a_two_pole_loop():
    frequencies = [10 ** (6 + k / 200) for k in range(1200)]
    gains = two_pole(10.0, 1e8, 1e9, frequencies)
    low, high = 1e6, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(10.0, 1e8, 1e9, [middle])[0]) > 1 else (low, middle)
    crossing = low
    expected = 180 - math.degrees(math.atan(crossing / 1e8) + math.atan(crossing / 1e9))
    assert loopgain.phase_margin(frequencies, gains) == pytest.approx(expected, abs=0.5)
    assert 20 < expected < 60


def test_phase_margin_of_positive_feedback_is_zero():
    frequencies = [10 ** (6 + k / 50) for k in range(200)]
    assert loopgain.phase_margin(frequencies, two_pole(-10.0, 1e8, 1e9, frequencies)) == 0.0


def test_phase_margin_when_loop_gain_stays_below_one():
    frequencies = [10 ** (6 + k / 50) for k in range(200)]
    assert loopgain.phase_margin(frequencies, two_pole(0.8, 1e8, 1e9, frequencies)) == 180.0


def test_phase_margin_rejects_short_or_unfinished_sweeps():
    with pytest.raises(MeasureError):
        loopgain.phase_margin([1e6], [cmath.rect(10, 0)])
    frequencies = [10 ** (6 + k / 50) for k in range(50)]
    with pytest.raises(MeasureError):
        loopgain.phase_margin(frequencies, two_pole(1e4, 1e8, 1e9, frequencies))


# TRIP POINTS
class Slicer:
    """A comparator whose threshold moves by `memory` against its last decision, with a DAC of `lsb` a code."""

    def __init__(self, offset, memory=0.0, lsb=0.68e-3, tempco=0.0):
        self.offset, self.memory, self.lsb, self.tempco = offset, memory, lsb, tempco
        self.last = None

    def trip(self, code, temperature=27):
        return self.offset + self.tempco * (temperature - 27) - (code - 32) * self.lsb

    def decide(self, level, code=32, trim=False, temperature=27):
        # In trim mode the inputs are isolated and the half-step cell moves the comparison up by half a code.
        threshold = self.trip(code, temperature) + (self.lsb / 2 if trim else 0.0)
        if self.last is not None:
            threshold += self.memory if self.last else -self.memory
        self.last = int((0.0 if trim else level) > threshold)
        return self.last


def test_ramp_crossing_known_answer():
    inputs = [(-2.5 + 0.5 * k) * 1e-4 + 4e-3 for k in range(11)]
    decisions = [int(value > 4.01e-3) for value in inputs]
    assert ramp_crossing(inputs, decisions) == (pytest.approx(4.025e-3), 0.0)


def test_ramp_crossing_reads_alternation_at_its_centre():
    inputs = [k * 1e-4 for k in range(11)]
    trip, width = ramp_crossing(inputs, [0, 0, 0, 1, 0, 1, 0, 1, 1, 1, 1])
    assert trip == pytest.approx(4.5e-4)
    assert width == pytest.approx(4e-4)


def test_ramp_crossing_fails_without_crossing_or_with_swapped_sign():
    inputs = [k * 1e-4 for k in range(11)]
    with pytest.raises(MeasureError):
        ramp_crossing(inputs, [0] * 11)
    with pytest.raises(MeasureError):
        ramp_crossing(inputs, [1] * 5 + [0] * 6)
    with pytest.raises(MeasureError):
        ramp_crossing(inputs, [0, 1] * 5 + [0])
    with pytest.raises(MeasureError):
        ramp_crossing(inputs, [0] * 10)


def staircase_runner(slicer, calls):
    def run(levels):
        calls.append(levels)
        for _ in range(2):
            slicer.decide(levels[0])
        return [slicer.decide(level) for level in levels]
    return run


@pytest.mark.parametrize("offset", [0.123e-3, -2.345e-3])
def test_staircase_reads_centre_and_width_of_the_memory(offset):
    calls = []
    trip, width, attempts = trip_module.staircase_trip(staircase_runner(Slicer(offset, memory=0.25e-3), calls), offset + 0.04e-3, 0.05e-3)
    assert len(attempts) == 1
    assert trip == pytest.approx(offset, abs=0.05e-3)
    assert width == pytest.approx(0.5e-3, abs=0.05e-3)


@pytest.mark.parametrize("side", [1, -1])
def test_staircase_that_misses_brackets_after_doubling(side):
    calls = []
    offset = side * 0.6e-3
    trip, width, attempts = trip_module.staircase_trip(staircase_runner(Slicer(offset, memory=0.3e-3), calls), 0.0, 0.05e-3)
    assert len(attempts) == 2
    first, second = calls
    assert second[1] - second[0] == pytest.approx(2 * (first[1] - first[0]))
    assert len(second) == len(first) == 21
    assert trip == pytest.approx(offset, abs=0.1e-3)
    assert width == pytest.approx(0.6e-3, abs=0.1e-3)
    # The second staircase starts below the region and ends above it.
    assert second[0] < offset - 0.3e-3 and second[-1] > offset + 0.3e-3


def test_staircase_starting_on_an_alternation_is_not_bracketed():
    # 0101... at the bottom is inside the mixed region, even though the first decision is 0.
    assert not trip_module.brackets([0, 1, 0, 1, 0, 1, 1, 1])
    assert not trip_module.brackets([0, 0, 0, 1, 0, 1, 0, 1])
    assert trip_module.brackets([0, 0, 0, 1, 0, 1, 1, 1])


def test_recentre_moves_towards_the_missing_side():
    levels = trip_module.staircase(0.0, 0.1e-3)
    up = trip_module.recentre(levels, [0] * 21)
    down = trip_module.recentre(levels, [1] * 21)
    assert up == pytest.approx(2.6e-3) and down == pytest.approx(-2.6e-3)
    assert trip_module.recentre(levels, [1, 0] * 10 + [1]) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        trip_module.recentre(levels, [0] * 10 + [1] * 11)


def test_staircase_that_never_brackets_fails_after_three_retries():
    calls = []

    def alternating(levels):
        calls.append(levels)
        return [index % 2 for index in range(len(levels))]

    with pytest.raises(MeasureError, match="after 3 retries"):
        trip_module.staircase_trip(alternating, 0.0, 0.05e-3)
    assert len(calls) == 4
    assert calls[-1][1] - calls[-1][0] == pytest.approx(0.4e-3)


def test_staircase_rejects_garbled_decisions():
    with pytest.raises(MeasureError):
        trip_module.staircase_trip(lambda levels: [0] * (len(levels) - 1), 0.0, 0.05e-3)
    with pytest.raises(MeasureError):
        trip_module.staircase_trip(lambda levels: [0] * 10 + [2] * 11, 0.0, 0.05e-3)


@pytest.mark.parametrize("trip", [3.21e-3, -3.21e-3])
def test_bisection_known_answer(trip):
    found = trip_module.bisect(lambda level: int(level > trip), 8e-3, 10)
    assert found == pytest.approx(trip, abs=16e-3 / 2 ** 10)


def test_lower_edge_clears_close_below_the_last_zero():
    # The input settles with a tail: a trial sees 5 % of the step from the decision before it.
    previous = [0.0]

    def settling(level):
        seen = level + 0.05 * (previous[0] - level)
        previous[0] = level
        return int(seen > 1.0e-3)

    assert trip_module.lower_edge(settling, 8e-3, 8) == pytest.approx(1.0e-3, abs=0.15e-3)
    previous[0] = 0.0
    assert trip_module.lower_edge(settling, 8e-3, 8, clear_below=16e-3) > 1.3e-3
    with pytest.raises(MeasureError):
        trip_module.lower_edge(lambda level: 1, 8e-3, 8)


def test_bisection_without_crossing_fails():
    with pytest.raises(MeasureError, match="DOUT is 1"):
        trip_module.bisect(lambda level: 1, 8e-3, 8)
    with pytest.raises(MeasureError, match="DOUT is 0"):
        trip_module.bisect(lambda level: 0, 8e-3, 8)


@pytest.mark.parametrize("offset", [3.9e-3, -7.3e-3, 0.1e-3])
def test_search_leaves_half_a_code_at_most(offset):
    slicer = Slicer(offset)
    code = trip_module.successive_approximation(lambda trial: slicer.decide(0.0, trial, trim=True), 6)
    assert abs(slicer.trip(code)) <= slicer.lsb / 2
    best = min(range(64), key=lambda candidate: abs(slicer.trip(candidate)))
    assert code == best
    # A DOUT of the wrong sign walks the code to the far end instead.
    flipped = trip_module.successive_approximation(lambda trial: 1 - slicer.decide(0.0, trial, trim=True), 6)
    assert flipped != code


def test_search_rejects_garbled_decision():
    with pytest.raises(MeasureError):
        trip_module.successive_approximation(lambda trial: None, 6)


def test_worst_and_least_in_both_orders():
    assert trim.worst_magnitude([-2.5e-3, 1.0e-3]) == 2.5e-3
    assert trim.worst_magnitude([1.0e-3, -2.5e-3]) == 2.5e-3
    assert trim.least([21.0, 26.0]) == 21.0
    assert trim.least([26.0, 21.0]) == 21.0
    with pytest.raises(MeasureError):
        trim.worst_magnitude([])
    with pytest.raises(MeasureError):
        trim.least([])


# TRIM BENCH AGAINST A SIMULATOR STAND-IN
def pulse(values, time):
    low, high, delay, rise, fall, width, period = values
    if time < delay:
        return low
    phase = (time - delay) % period
    if phase < rise:
        return low + (high - low) * phase / rise
    if phase <= rise + width:
        return high
    if phase < rise + width + fall:
        return high - (high - low) * (phase - rise - width) / fall
    return low


class Ngspice:
    """Answers the bench's commands as ngspice would, deciding with a Slicer at every CK edge.

    It fails a test when a pin is written while its source drives the pins, or when the pins are still
    moving within `settle` of an edge.
    """

    settle = 0.3e-9
    delay = 0.3e-9  # DOUT after the edge

    def __init__(self, slicer, vdd=VDD, drop=(), memory_by_temperature=None):
        self.slicer, self.vdd, self.drop = slicer, vdd, set(drop)
        self.memory_by_temperature = memory_by_temperature or {}
        self.decisions = self.unsettled = 0
        self.temperature = 27.0
        self.notes, self.commands, self.transients = [], [], []
        self.sets = {"a": {}, "b": {}}
        self.running = False

    def note(self, text):
        self.notes.append(text)

    def edges(self):
        low, high, delay, rise, fall, width, period = self.clock
        return delay, period

    def active(self, time):
        fade = pulse(self.fade, time)
        assert fade in (0.0, 1.0), f"the pins are moving at {time:.4g} s"
        return "b" if fade else "a"

    def pins(self, which):
        held = self.sets[which]
        code = sum(1 << bit for bit in range(6) if held.get(f"code{bit}", 0) > self.vdd / 2)
        return held.get("level", 0.0), code, held.get("trim", 0) > self.vdd / 2

    def advance(self, stop):
        delay, period = self.edges()
        index = 0 if not self.outcomes else max(self.outcomes) + 1
        while delay + index * period <= stop + 1e-15:
            edge = delay + index * period
            which = self.active(edge)
            for before in (edge - self.settle, edge - self.settle / 2):
                assert self.active(before) == which, f"the pins moved within {self.settle:.3g} s of the edge at {edge:.4g} s"
            level, code, trim_mode = self.pins(which)
            self.outcomes[index] = (edge, self.slicer.decide(level, code, trim_mode, self.temperature))
            self.transients[-1]["trim"].add(trim_mode)
            self.transients[-1]["decisions"] += 1
            index += 1
        self.time = stop

    def dout(self, time):
        settled = [outcome for edge, outcome in self.outcomes.values() if edge + self.delay <= time]
        moving = [edge for edge, _ in self.outcomes.values() if edge < time < edge + self.delay]
        if moving:
            return self.vdd / 2
        return self.vdd * settled[-1] if settled else 0.0

    def evaluation(self, node, start, end):
        found = [outcome for edge, outcome in self.outcomes.values() if start - 1e-15 <= edge < end]
        if not found:
            return self.vdd
        sn_falls = found[-1] == 1
        return 0.0 if (node == "xdut.sn") == sn_falls else 0.55 * self.vdd

    def answer(self, command):
        words = command.split()
        vector = re.findall(r"= \[(.*)\]", command)
        if command.startswith("alter @vck[pulse]"):
            self.clock = [float(word) for word in vector[0].split()]
        elif command.startswith("alter @vfade[pulse]"):
            self.fade = [float(word) for word in vector[0].split()]
        elif words[0] == "alter":
            name, value = words[1], float(words[-1])
            which = name[-1]
            if self.running:
                assert self.active(self.time) != which, f"{name} written while it drives the pins at {self.time:.4g} s"
            key = "level" if name.startswith("vlevel") else "trim" if name.startswith("vtrim") else name[1:-2]
            self.sets[which][key] = value
        elif words[0] == "option":
            self.temperature = float(command.split("=")[1])
        elif words[0] == "destroy":
            self.running = False
        elif words[:2] == ["stop", "when"]:
            self.stop = float(words[-1])
        elif words[0] == "tran":
            self.running, self.time, self.outcomes = True, 0.0, {}
            self.transients.append({"clock": list(self.clock), "trim": set(), "decisions": 0})
            self.slicer.last = None
            self.slicer.memory = self.memory_by_temperature.get(self.temperature, self.slicer.memory)
            self.end = float(words[2])
            assert self.stop <= self.end
            self.advance(self.stop)
            return [f"Doing analysis at TEMP = {self.temperature:f} and TNOM = 27.000000"]
        elif words[0] == "resume":
            if "resume" in self.drop:
                return ["doAnalyses: TRAN:  Timestep too small; time = 2.1e-09, timestep = 1.25e-20: trouble with node xdut.sn"]
            assert self.stop <= self.end
            self.advance(self.stop)
        elif words[0] == "print":
            return [f"stop_time = {self.time:e}"]
        elif words[0] == "meas":
            name = words[2]
            if name in self.drop:
                return [f"Error: measure  {name}  failed", f"meas tran {name} failed!"]
            node = re.search(r"v\(([^)]*)\)", command).group(1)
            times = {key: float(value) for key, value in re.findall(r"(at|from|to)=(\S+)", command)}
            if node == "dout":
                value = self.dout(times["at"])
            elif node == "xdut.vbn":
                value = 0.42 - 0.2e-3 * (self.temperature - 27)
            elif "at" in times:
                value = self.vdd
            else:
                return [f"{name} = {self.evaluation(node, times['from'], times['to']):e} at= {times['from']:e}"]
            return [f"{name} = {value:e}"]
        return []

    def send(self, commands):
        self.commands += commands
        lines = []
        for command in commands:
            found = self.answer(command)
            lines += found
        failures = trim.errors_in(lines)
        if failures:
            raise MeasureError(f"ngspice failed: {failures}")
        return lines


@pytest.mark.parametrize("tempco", [-8e-6, 8e-6])
def test_trim_bench_known_answer(tempco):
    # The worse temperature is 105 C with the falling offset and -40 C with the rising one.
    slicer = Slicer(3.9e-3, memory=0.1e-3, tempco=tempco)
    figures = trim.trim_figures(Ngspice(slicer), VDD)
    code = 38  # trip(38) = -0.18 mV, the only code within half a step
    assert figures["code"] == code and figures["fuse_code"] == code ^ 0b100000
    assert figures["code_shift_lsb"] == 0
    # The bisection ends anywhere inside the 0.2 mV mixed region.
    assert figures["offset_before_mv"] == pytest.approx(abs(slicer.trip(32)) * 1e3, abs=0.15)
    assert figures["residual_mv"] == pytest.approx(abs(slicer.trip(code)) * 1e3, abs=0.03)
    assert figures["offset_cold_mv"] == pytest.approx(slicer.trip(code, -40) * 1e3, abs=0.03)
    assert figures["offset_hot_mv"] == pytest.approx(slicer.trip(code, 105) * 1e3, abs=0.03)
    worse = max(abs(slicer.trip(code, -40)), abs(slicer.trip(code, 105)))
    assert worse > 0.6e-3
    assert figures["drift_mv"] == pytest.approx(worse * 1e3, abs=0.03)
    assert figures["mixed_mv"] == pytest.approx(0.2, abs=0.05)
    assert figures["vbn_cold_mv"] > figures["vbn_27_mv"] > figures["vbn_hot_mv"]
    assert figures["decisions"] >= 12 + 12 + 3 * (10 + 23)
    assert figures["retries"] == 0 and figures["unsettled_reads"] == 0


def test_trim_bench_widens_a_staircase_and_reports_the_widest_region():
    slicer = Slicer(3.9e-3, memory=0.1e-3, tempco=-8e-6)
    figures = trim.trim_figures(Ngspice(slicer, memory_by_temperature={105.0: 0.45e-3}), VDD)
    assert figures["retries"] >= 1
    assert figures["mixed_mv"] == pytest.approx(0.9, abs=0.11)
    assert figures["offset_hot_mv"] == pytest.approx(slicer.trip(38, 105) * 1e3, abs=0.1)


class RateSlicer(Slicer):
    """Trips 0.5 mV lower when clocked faster than 1 GHz, as the drawn chain does at the product rate."""

    fast = False

    def trip(self, code, temperature=27):
        return super().trip(code, temperature) - (0.5e-3 if self.fast else 0.0)


class RateNgspice(Ngspice):
    def advance(self, stop):
        self.slicer.fast = self.clock[-1] < 1e-9
        super().advance(stop)


def test_trim_bench_places_the_first_staircase_at_the_product_rate_trip():
    slicer = RateSlicer(3.9e-3)
    figures = trim.trim_figures(RateNgspice(slicer), VDD)
    assert figures["code"] == 38
    slicer.fast = True
    assert figures["residual_mv"] == pytest.approx(abs(slicer.trip(38)) * 1e3, abs=0.03)
    assert figures["retries"] == 0


def test_trim_bench_sees_the_held_driver_only_through_the_code():
    class Leaky(Slicer):
        def decide(self, level, code=32, trim=False, temperature=27):
            return super().decide(level, code, False, temperature) if trim else super().decide(level, code, trim, temperature)

    figures = trim.trim_figures(Ngspice(Leaky(3.9e-3)), VDD)
    assert figures["code_shift_lsb"] > 0


def test_trim_bench_clocks_the_search_at_tclk_and_the_staircases_at_the_product_rate():
    simulator = Ngspice(Slicer(3.9e-3, memory=0.1e-3))
    trim.trim_figures(simulator, VDD)
    for transient in simulator.transients:
        low, high, delay, rise, fall, width, period = transient["clock"]
        assert (low, high, rise, fall) == (0, VDD, 40e-12, 40e-12)
        if True in transient["trim"]:
            assert period == pytest.approx(4e-9)
        if transient["decisions"] > 20:
            assert period == pytest.approx(0.8e-9)
    assert sum(True in transient["trim"] for transient in simulator.transients) == 1
    assert sum(transient["decisions"] > 20 for transient in simulator.transients) == 3


def test_lower_edge_bisection_finds_where_the_slicer_trips_after_a_zero():
    transient = trim.Transient(Ngspice(Slicer(1.234e-3, memory=0.3e-3)), VDD, trim.PRODUCT, 40, "edge")
    edge = trim.trip_point(transient, trim.Drive(code=32), 8e-3, 8, after_zero=True)
    assert edge == pytest.approx(1.234e-3 - 0.3e-3, abs=16e-3 / 2 ** 8)
    inside, _ = trim.bisection(Ngspice(Slicer(1.234e-3, memory=0.3e-3)), VDD, trim.Drive(code=32), 8e-3, 8, "inside")
    assert 1.234e-3 - 0.3e-3 - 0.07e-3 <= inside <= 1.234e-3 + 0.3e-3 + 0.07e-3


@pytest.mark.parametrize("drop", [{"sn_low"}, {"dout_read"}, {"resume"}])
def test_trim_bench_fails_on_a_failed_measure_or_analysis(drop):
    with pytest.raises(MeasureError):
        trim.trim_figures(Ngspice(Slicer(3.9e-3), drop=drop), VDD)


@pytest.mark.parametrize("offset", [1.0e-3, -2.3e-3])
def test_range_bench_known_answer(offset):
    figures = trim.range_figures(Ngspice(Slicer(offset)), VDD)
    slicer = Slicer(offset)
    assert figures["low_mv"] == pytest.approx(slicer.trip(0) * 1e3, abs=0.1)
    assert figures["high_mv"] == pytest.approx(-slicer.trip(63) * 1e3, abs=0.1)
    assert figures["min_mv"] == min(figures["low_mv"], figures["high_mv"])
    assert figures["offset_signed_mv"] == pytest.approx(slicer.trip(32) * 1e3, abs=0.02)
    assert figures["offset_mv"] == pytest.approx(abs(figures["offset_signed_mv"]))
    assert figures["end_midpoint_mv"] == pytest.approx((slicer.trip(0) + slicer.trip(63)) / 2 * 1e3, abs=0.1)


def test_session_reads_blocks_and_fails_on_errors(tmp_path):
    (tmp_path / "rc.sp").write_text("* rc\nv1 a 0 dc 1\nr1 a b 1k\nc1 b 0 1p\n.end\n")
    session = trim.Session(tmp_path, deck_name="rc.sp")
    assert trim.measured(session.send(["alter v1 dc = 0.25", "op", "let level = v(b)", "print level"])) == {"level": pytest.approx(0.25)}
    with pytest.raises(MeasureError, match="failed"):
        session.send(["meas tran rise when v(b)=0.5 rise=1"])
    session.close()
    assert "print level" in (tmp_path / "trim.log").read_text()


def test_session_fails_on_a_broken_deck(tmp_path):
    (tmp_path / "trim.sp").write_text("* broken\n.include absent.spice\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError):
        trim.Session(tmp_path)


# DECISION READS
def read_values(**changes):
    values = {"stop_time": 1.15e-9, "dout_read": VDD, "sn_start": VDD, "rn_start": VDD, "sn_low": 0.01, "rn_low": 0.66}
    values.update(changes)
    return values


def test_judge_reads_the_decision_of_the_edge():
    assert trim.judge(read_values(), VDD, 1.15e-9) == (1, True)
    assert trim.judge(read_values(dout_read=0.0, sn_low=0.66, rn_low=0.01), VDD, 1.15e-9) == (0, True)
    # A tie that the SR latch had not settled by the read is taken at half the supply.
    assert trim.judge(read_values(dout_read=0.7, sn_low=0.493, rn_low=0.494), VDD, 1.15e-9) == (1, False)
    # The range bench at slow_cold near code 0's trip point: at the TCLK read both outputs still sit near
    # half the supply, RN a little lower, and DOUT holds the 1 of the decision before. A tie, not a fault.
    assert trim.judge(read_values(dout_read=1.087, sn_low=0.5214, rn_low=0.5055), VDD, 1.15e-9) == (1, False)


@pytest.mark.parametrize("changes", [
    {"dout_read": 0.0},  # DOUT against the StrongARM
    {"sn_start": 0.8},  # not precharged at the edge
    {"sn_low": 0.7, "rn_low": 0.7},  # no evaluation
    {"stop_time": 1.16e-9},  # stopped elsewhere
])
def test_judge_rejects_reads_that_are_not_of_the_edge(changes):
    with pytest.raises(MeasureError):
        trim.judge(read_values(**changes), VDD, 1.15e-9)


def test_judge_rejects_missing_values():
    values = read_values()
    del values["rn_low"]
    with pytest.raises(MeasureError):
        trim.judge(values, VDD, 1.15e-9)


def test_ngspice_output_parsing():
    lines = ["ngspice 12 -> meas tran sn_low min v(xdut.sn) from=1e-9 to=2e-9\n",
             "sn_low              =  5.894973e-01 at=  5.743816e-10\n", "stop_time = 1.375000e-09\n"]
    assert trim.measured(lines) == {"sn_low": pytest.approx(0.5894973), "stop_time": pytest.approx(1.375e-9)}
    with pytest.raises(MeasureError):
        trim.measured(["dout_read = 1.2.3\n"])
    with pytest.raises(MeasureError):
        trim.measured(["dout_read = nan\n"])
    assert trim.errors_in(["Error: measure  q2  find(AT) : out of interval\n", " meas tran q2 find v(y) at=3.5n failed!\n",
                           "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "Note: No compatibility mode selected!\n"]) == [
        "Error: measure  q2  find(AT) : out of interval", "meas tran q2 find v(y) at=3.5n failed!",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9"]



def test_pause_at_a_stop_is_no_error_but_other_analysis_messages_are():
    paused = ["20: condition met: stop  when time = 1.15e-09\n", "doAnalyses: Too many iterations without convergence\n",
              "\n", "tran simulation interrupted\n"]
    assert trim.errors_in(paused) == []
    assert trim.errors_in(paused[1:]) == ["doAnalyses: Too many iterations without convergence"]
    assert trim.errors_in(paused[:2]) == ["doAnalyses: Too many iterations without convergence"]
    assert trim.errors_in(["doAnalyses: iteration limit reached\n", "tran simulation interrupted\n"]) == [
        "doAnalyses: iteration limit reached"]

# POST SCRIPTS
def test_post_prints_figures_or_fails(capsys, tmp_path, monkeypatch):
    from hopslice.waves import post

    assert post(lambda: {"errors": 0, "bits": 127}) == 0
    assert capsys.readouterr().out == "errors = 0\nbits = 127\n"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert delay.main([]) == 1
    assert "edges.txt is missing" in capsys.readouterr().err
    (tmp_path / "decisions.txt").write_text("time ck dout data\n0 0 0 0\n1e-9 1.2 0 x\n")
    assert errors.main(["--rate", "1.25e9"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_command_run_reads_signoff_settings_or_fails(monkeypatch, tmp_path):
    from hopslice.waves import command_run

    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "slow_cold", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40",
                "SIGNOFF_HEADER": "header.inc", "SIGNOFF_NETLIST": "cells.spice"}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    run = command_run("trim")
    assert (run.folder, run.corner, run.vdd, run.temperature) == (tmp_path, "slow_cold", 1.08, -40.0)
    assert (run.header, run.netlist) == ("header.inc", "cells.spice")
    monkeypatch.setenv("SIGNOFF_TEMP", "cold")
    with pytest.raises(MeasureError):
        command_run("trim")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    with pytest.raises(MeasureError):
        command_run("trim")
