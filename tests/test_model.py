import math
import shutil

import pytest

from hopslice import model
from hopslice.model import BIT, Decision, Latch, Preamplifier
from hopslice.waves import MeasureError

VDD = 1.2


# PREAMPLIFIER AND DAC FIT
def printed(**changes):
    values = {"high_y_mv": 216.0, "low_y_mv": -200.0, "half_y_mv": 0.0, "middle_y_mv": 4.0, "gain_db": 20.0,
              "bandwidth_ghz": 3.0}
    values.update(changes)
    return values


def test_preamplifier_fit_known_answer():
    fit = model.fit_preamplifier(printed())
    assert fit.gain == pytest.approx(10.0)
    assert fit.bandwidth == pytest.approx(3e9)
    assert fit.dac_step == pytest.approx(0.416 / 630)
    assert fit.half_step == pytest.approx(0.4e-3)
    assert fit.offset == pytest.approx(0.4e-3 - 0.416 / 1260)
    assert fit.sample(0.0) == pytest.approx(4e-3)


def test_preamplifier_fit_rejects_dac_falling_with_code():
    with pytest.raises(MeasureError, match="falls"):
        model.fit_preamplifier(printed(high_y_mv=-200.0, low_y_mv=216.0))


def test_preamplifier_fit_rejects_half_step_the_wrong_way():
    with pytest.raises(MeasureError, match="half-step"):
        model.fit_preamplifier(printed(half_y_mv=8.0))


def test_preamplifier_fit_needs_every_value():
    values = printed()
    del values["bandwidth_ghz"]
    with pytest.raises(MeasureError, match="bandwidth_ghz"):
        model.fit_preamplifier(values)


# STRONGARM AND SR LATCH FIT
FLAT = Preamplifier(gain=5.0, bandwidth=3e9, offset=0.0, dac_step=0.0, half_step=0.0)
AMPLITUDES = (2e-3, 2e-3, 4e-3, 4e-3, 8e-3, 8e-3, 16e-3, 16e-3, 32e-3, 32e-3)


def known_decisions(latch, offset=0.0, preamplifier=FLAT):
    found = []
    for index, amplitude in enumerate(AMPLITUDES):
        signed = amplitude if index % 2 else -amplitude
        clock = (index + 2) * BIT + 0.395e-9
        sample = preamplifier.sample(signed + offset)
        winner = int(sample > 0)
        split = clock + latch.delay(sample)
        output = split + (latch.sr_rise if winner else latch.sr_fall)
        found.append(Decision(clock, signed, split, winner, output, "rise" if winner else "fall"))
    return found


def test_latch_delay_is_logarithmic_for_small_samples_and_floors_at_t0():
    latch = Latch(t0=40e-12, tau=20e-12, saturation=0.1, sr_rise=50e-12, sr_fall=35e-12)
    assert latch.delay(1e-3) - latch.delay(2e-3) == pytest.approx(20e-12 * math.log(2), rel=1e-3)
    assert latch.delay(-1e-3) == latch.delay(1e-3)
    assert latch.delay(1.0) == pytest.approx(40e-12)


def test_latch_fit_recovers_its_parameters():
    truth = Latch(t0=40e-12, tau=20e-12, saturation=0.08, sr_rise=50e-12, sr_fall=35e-12)
    offset, fit = model.fit_latch(known_decisions(truth), FLAT)
    assert offset == pytest.approx(0.0, abs=2e-6)
    assert fit.t0 == pytest.approx(40e-12, rel=1e-2)
    assert fit.tau == pytest.approx(20e-12, rel=1e-2)
    assert fit.saturation == pytest.approx(0.08, rel=2e-2)
    assert fit.sr_rise == pytest.approx(50e-12)
    assert fit.sr_fall == pytest.approx(35e-12)


def test_latch_fit_sees_a_slower_regeneration():
    truth = Latch(t0=40e-12, tau=40e-12, saturation=0.08, sr_rise=50e-12, sr_fall=35e-12)
    _, fit = model.fit_latch(known_decisions(truth), FLAT)
    assert fit.tau == pytest.approx(40e-12, rel=1e-2)


@pytest.mark.parametrize("offset", [-1.5e-3, 1.5e-3, -2.5e-3])
def test_latch_fit_recovers_the_offset_of_either_sign(offset):
    truth = Latch(t0=40e-12, tau=20e-12, saturation=0.08, sr_rise=50e-12, sr_fall=35e-12)
    found, fit = model.fit_latch(known_decisions(truth, offset), FLAT)
    assert found == pytest.approx(offset, abs=5e-6)
    assert fit.tau == pytest.approx(20e-12, rel=2e-2)


def test_latch_fit_takes_the_mid_scale_shift_into_account():
    truth = Latch(t0=40e-12, tau=20e-12, saturation=0.08, sr_rise=50e-12, sr_fall=35e-12)
    shifted = Preamplifier(gain=5.0, bandwidth=3e9, offset=0.0, dac_step=0.8e-3, half_step=0.4e-3)
    found, _ = model.fit_latch(known_decisions(truth, 1e-3, shifted), shifted)
    assert found == pytest.approx(1e-3, abs=5e-6)


def test_latch_fit_fails_on_decisions_no_offset_explains():
    decided = known_decisions(Latch(t0=40e-12, tau=20e-12, saturation=0.08, sr_rise=50e-12, sr_fall=35e-12))
    decided[1] = Decision(decided[1].clock, decided[1].level, decided[1].split, 0)  # +2 mV lost
    decided[2] = Decision(decided[2].clock, decided[2].level, decided[2].split, 1)  # -4 mV won
    with pytest.raises(MeasureError, match="no single input offset"):
        model.fit_latch(decided, FLAT)


def test_latch_fit_fails_with_too_few_decided_edges():
    decided = known_decisions(Latch(t0=40e-12, tau=20e-12, saturation=0.08, sr_rise=50e-12, sr_fall=35e-12))
    undecided = [Decision(decision.clock, decision.level) for decision in decided[4:]]
    with pytest.raises(MeasureError, match="too few"):
        model.fit_latch(decided[:4] + undecided, FLAT)


def test_latch_fit_rejects_a_latch_that_speeds_up_as_its_input_falls():
    decided = known_decisions(Latch(t0=200e-12, tau=-20e-12, saturation=0.08, sr_rise=50e-12, sr_fall=35e-12))
    with pytest.raises(MeasureError, match="does not slow"):
        model.fit_latch(decided, FLAT)


def test_sr_spread_is_the_rms_about_each_edge_own_delay():
    latch = Latch(t0=40e-12, tau=20e-12, saturation=0.08, sr_rise=50e-12, sr_fall=30e-12)
    decided = [Decision(0.0, 8e-3, 100e-12, 1, 160e-12, "rise"), Decision(0.8e-9, -8e-3, 0.9e-9, 0, 0.92e-9, "fall"),
               Decision(1.6e-9, 4e-3, 1.7e-9, 1)]
    assert model.sr_spread(decided, latch) == pytest.approx(10e-12)
    with pytest.raises(MeasureError):
        model.sr_spread(decided[2:], latch)


def test_chain_fit_takes_the_split_share_with_the_steadiest_sr_latch(monkeypatch):
    truth = Latch(t0=40e-12, tau=20e-12, saturation=0.08, sr_rise=50e-12, sr_fall=35e-12)
    steady = known_decisions(truth)
    unsteady = [Decision(d.clock, d.level, d.split, d.winner, d.output + (5e-12 if i % 3 else -9e-12), d.kind)
                for i, d in enumerate(steady)]
    for order in ((0.1, 0.3), (0.3, 0.1)):
        monkeypatch.setattr(model, "decisions", lambda table, vdd, levels, settle, share: steady if share == 0.3 else unsteady)
        share, decided, _, _ = model.fit_chain({}, VDD, [], FLAT, order)
        assert share == 0.3 and decided is steady


def test_chain_fit_fails_when_no_share_fits(monkeypatch):
    monkeypatch.setattr(model, "decisions", lambda table, vdd, levels, settle, share: [])
    with pytest.raises(MeasureError, match="no split share"):
        model.fit_chain({}, VDD, [], FLAT, (0.1, 0.2))


# DECISIONS FROM A WAVEFORM TABLE
def ramp_table(events, stop):
    """A table of ck, dout, sn and rn with 1 ps edges at the given (time, name, value) events."""
    names = ("ck", "dout", "sn", "rn")
    state = {"ck": 0.0, "dout": 0.0, "sn": VDD, "rn": VDD}
    table = {"time": [0.0], **{name: [state[name]] for name in names}}
    for time, name, value in sorted(events):
        for name_now in names:
            table[name_now].append(state[name_now])
        table["time"].append(time)
        state[name] = value
        for name_now in names:
            table[name_now].append(state[name_now])
        table["time"].append(time + 1e-12)
    table["time"].append(stop)
    for name_now in names:
        table[name_now].append(state[name_now])
    return table


def chain_events(levels, split_delay, output_delay, wrong_at=None, output_wrong_at=None):
    events = []
    for index, level in enumerate(levels):
        clock = index * BIT + 0.395e-9
        events += [(clock, "ck", VDD), (clock + 0.4e-9, "ck", 0.0)]
        winner = "sn" if (level > 0) != (index == wrong_at) else "rn"
        events += [(clock + split_delay, winner, 0.0), (clock + 0.4e-9 + 10e-12, winner, VDD)]
        if index != output_wrong_at:
            events.append((clock + output_delay, "dout", VDD if winner == "sn" else 0.0))
        else:
            events.append((clock + output_delay, "dout", 0.0 if winner == "sn" else VDD))
    return events


def test_decisions_read_split_and_output_of_each_edge():
    levels = [-8e-3, 8e-3, -2e-3, 2e-3, -4e-3, 4e-3]
    table = ramp_table(chain_events(levels, 100e-12, 150e-12), len(levels) * BIT)
    found = model.decisions(table, VDD, levels, settle=1.5e-9)
    assert [decision.level for decision in found] == levels[2:]
    for decision in found:
        assert decision.split - decision.clock == pytest.approx(99.7e-12, abs=0.1e-12)  # a fifth of the 1 ps edge
        assert decision.output - decision.clock == pytest.approx(150e-12, abs=0.1e-12)
    assert [decision.kind for decision in found] == ["fall", "rise", "fall", "rise"]
    assert [decision.winner for decision in found] == [0, 1, 0, 1]


def test_decisions_keep_a_decision_against_the_input():
    levels = [-8e-3, 8e-3, -2e-3, 2e-3, -4e-3, 4e-3]
    table = ramp_table(chain_events(levels, 100e-12, 150e-12, wrong_at=3), len(levels) * BIT)
    found = model.decisions(table, VDD, levels, settle=1.5e-9)
    assert [decision.winner for decision in found] == [0, 0, 0, 1]
    assert found[1].output is None


def test_decisions_fail_on_dout_against_the_strongarm():
    levels = [-8e-3, 8e-3, -2e-3, 2e-3, -4e-3, 4e-3]
    table = ramp_table(chain_events(levels, 100e-12, 150e-12, wrong_at=3, output_wrong_at=3), len(levels) * BIT)
    with pytest.raises(MeasureError, match="against the StrongARM"):
        model.decisions(table, VDD, levels, settle=1.5e-9)


def test_decisions_keep_an_edge_that_never_split():
    levels = [-8e-3, 8e-3, -2e-3, 2e-3, -4e-3, 4e-3]
    events = [event for event in chain_events(levels, 100e-12, 150e-12)
              if not (3 * BIT + 0.395e-9 <= event[0] < 4 * BIT + 0.395e-9 and event[1] != "ck")]
    found = model.decisions(ramp_table(events, len(levels) * BIT), VDD, levels, settle=1.5e-9)
    assert found[1].split is None and found[1].output is None
    assert found[2].split is not None


def test_decisions_keep_the_split_of_a_glitch_but_no_output():
    levels = [-8e-3, 8e-3, -2e-3, 2e-3, -4e-3, 4e-3]
    clock = 3 * BIT + 0.395e-9
    events = chain_events(levels, 100e-12, 150e-12, wrong_at=3) + [(clock + 120e-12, "dout", VDD)]
    events.remove((clock + 150e-12, "dout", 0.0))
    events.append((clock + 180e-12, "dout", 0.0))
    table = ramp_table(events, len(levels) * BIT)
    found = model.decisions(table, VDD, levels, settle=1.5e-9)
    assert found[1].glitch and found[1].output is None and found[1].winner == 0
    assert not found[3].glitch and found[3].output is not None
    assert model.bit_delays(table, VDD, levels, 1.5e-9)[2e-3] == []


def test_decisions_need_clock_edges():
    table = ramp_table([], 4 * BIT)
    with pytest.raises(MeasureError, match="CK edges"):
        model.decisions(table, VDD, [8e-3] * 4)


# DELAY FIGURES
def test_worst_delay_takes_either_edge_and_counts_a_miss_as_its_period():
    assert model.worst_delay({"rise": [150e-12], "fall": [140e-12, 120e-12], "missed": []}) == 150e-12
    assert model.worst_delay({"rise": [120e-12], "fall": [140e-12, 160e-12], "missed": []}) == 160e-12
    assert model.worst_delay({"rise": [120e-12], "fall": [], "missed": [0.8e-9]}) == 0.8e-9
    with pytest.raises(MeasureError):
        model.worst_delay({"rise": [], "fall": [], "missed": []})


def test_error_is_a_magnitude_against_the_transistors():
    assert model.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(100.0, 110.0) == pytest.approx(100 / 11)
    assert model.error_pct(50.0, 100.0) == pytest.approx(50.0)
    with pytest.raises(MeasureError):
        model.error_pct(100.0, -110.0)


# DECKS
def test_sweep_levels_alternate_after_the_lead_in():
    levels = model.sweep_levels()
    assert levels[:model.LEAD_IN] == [-8e-3, 8e-3]
    assert levels[model.LEAD_IN:model.LEAD_IN + 2] == [-2e-3, 2e-3]
    assert all(a * b < 0 for a, b in zip(levels, levels[1:]))


def test_pwl_edges_centre_on_bit_boundaries():
    assert model.pwl([-8e-3, 8e-3], 0.5) == "0 {vcm+-0.004} 7.8e-10 {vcm+-0.004} 8.2e-10 {vcm+0.004}"


def test_chain_deck_follows_the_delay_bench():
    text = model.chain_deck("header.lib", "cells.spice", "chain.txt")
    assert ".include header.lib\n.include cells.spice\n" in text
    assert "PULSE({vcm-amp/2}" in text and ".tran 1p 9.9n" in text
    assert "wrdata chain.txt ck dout sn rn" in text and ".param vdd=1.2" not in text
    sweep = model.chain_deck("header.lib", "cells.spice", "sweep.txt", [-8e-3, 8e-3, 2e-3])
    assert sweep.startswith("* Hopslice model bench") and ".tran 1p 2.75e-09" in sweep and "PULSE" not in sweep


def test_rewired_line_must_exist_once():
    with pytest.raises(MeasureError):
        model.replace_line("a 1\nb 2\n", "c ", "c 3")
    with pytest.raises(MeasureError):
        model.replace_line("a 1\na 2\n", "a ", "a 3")


# THE MODEL IN ICARUS
CORNER = Preamplifier(gain=5.0, bandwidth=3e9, offset=0.0, dac_step=0.7e-3, half_step=0.35e-3)
LATCH = Latch(t0=40e-12, tau=20e-12, saturation=0.08, sr_rise=50e-12, sr_fall=40e-12)


def expected_delay(level):
    return LATCH.delay(CORNER.sample(level))


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_delay_follows_its_equations(tmp_path):
    (tmp_path / "tt.svh").write_text(model.corner_file(CORNER, LATCH, "tt"))
    model.compile_model(tmp_path, "tt")
    delays = model.model_delays(tmp_path, 8e-3, VDD)
    assert not delays["missed"]
    assert max(delays["rise"]) == pytest.approx(expected_delay(8e-3) + LATCH.sr_rise, abs=0.5e-12)
    assert max(delays["fall"]) == pytest.approx(expected_delay(-8e-3) + LATCH.sr_fall, abs=0.5e-12)
    assert max(delays["fall"]) - LATCH.sr_fall > max(delays["rise"]) - LATCH.sr_rise  # mid-scale sits towards INP


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_misses_a_decision_slower_than_the_clock_high_time(tmp_path):
    slow = Latch(t0=40e-12, tau=600e-12, saturation=0.08, sr_rise=50e-12, sr_fall=40e-12)
    (tmp_path / "tt.svh").write_text(model.corner_file(CORNER, slow, "tt"))
    model.compile_model(tmp_path, "tt")
    delays = model.model_delays(tmp_path, 8e-3, VDD)
    assert delays["missed"] and model.worst_delay(delays) == pytest.approx(BIT, abs=1e-12)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_runs_one_level_a_bit(tmp_path):
    (tmp_path / "tt.svh").write_text(model.corner_file(CORNER, LATCH, "tt"))
    model.compile_model(tmp_path, "tt")
    levels = [-8e-3, 8e-3, -2e-3, 2e-3, -16e-3, 16e-3]
    found = model.bit_delays(model.simulate_model(tmp_path, VDD, "sweep", levels=levels), VDD, levels, 2 * BIT)
    assert sorted(found) == sorted(levels[2:])
    for level in levels[2:]:
        side = LATCH.sr_rise if level > 0 else LATCH.sr_fall
        assert found[level] == [pytest.approx(expected_delay(level) + side, abs=0.5e-12)]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_run_fails_on_a_garbled_level_file(tmp_path):
    (tmp_path / "tt.svh").write_text(model.corner_file(CORNER, LATCH, "tt"))
    model.compile_model(tmp_path, "tt")
    (tmp_path / "bad.txt").write_text("0.008\nnot a level\n")
    result = model.subprocess.run(["vvp", "-n", "model.vvp", "+vdd=1.2", "+table=t.txt", "+levels=bad.txt"],
                                  cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0


def test_sweep_rows_take_the_worse_decided_edge():
    transistor = {-2e-3: [173e-12], 2e-3: [], -8e-3: [140e-12], 8e-3: [158e-12]}
    modelled = {-2e-3: [180e-12], 2e-3: [300e-12], 8e-3: [150e-12], -8e-3: [160e-12]}
    rows = model.sweep_rows(transistor, modelled)
    assert rows[1] == "2,173.00,300.00"
    assert rows[3] == "8,158.00,160.00"
    assert rows[2] == "4,,"


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_compile_fails_without_its_corner_file(tmp_path):
    with pytest.raises(MeasureError, match="iverilog"):
        model.compile_model(tmp_path, "nocorner")
