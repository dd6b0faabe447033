import cmath
import math

import pytest

from hopslice import delay, errors, loopgain, trim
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


def test_delay_rejects_missing_output_edge():
    table = toggling_run(180e-12, 230e-12)
    table["dout"] = [0.0] * len(table["dout"])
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


def test_worst_and_least_in_both_orders():
    assert trim.worst_magnitude([-2.5e-3, 1.0e-3]) == 2.5e-3
    assert trim.worst_magnitude([1.0e-3, -2.5e-3]) == 2.5e-3
    assert trim.least([21.0, 26.0]) == 21.0
    assert trim.least([26.0, 21.0]) == 21.0
    with pytest.raises(MeasureError):
        trim.worst_magnitude([])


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
