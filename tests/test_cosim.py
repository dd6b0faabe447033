import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hopslice import cosim
from hopslice.trim import judge, measured
from hopslice.waves import MeasureError

VDD = 1.2
PERIOD = 4e-9
STEP = 50e-12


# DONE COUNT
def logic_run(start_at, done_after, done_delay=0.2e-9, tclk_first=2.375e-9, end=None, duty=0.5):
    """TCLK, START and DONE sampled every 50 ps, with DONE rising done_delay after the given TCLK edge.

    The edges counted are those after the first one that samples START high.
    """
    edges = [tclk_first + index * PERIOD for index in range(400)]
    first = next(edge for edge in edges if edge > start_at)
    done_at = None if done_after is None else edges[edges.index(first) + done_after] + done_delay
    end = end or (done_at + 2 * PERIOD if done_at else first + 200 * PERIOD)
    table = {"time": [], "tclk": [], "start": [], "done": []}
    for index in range(int(end / STEP)):
        time = index * STEP
        phase = ((time - tclk_first) / PERIOD) % 1.0 if time >= tclk_first else 0.9
        table["time"].append(time)
        table["tclk"].append(VDD if phase < duty else 0.0)
        table["start"].append(VDD if start_at <= time < start_at + 2 * PERIOD else 0.0)
        table["done"].append(VDD if done_at is not None and time >= done_at else 0.0)
    return table


def count(table):
    return cosim.done_cycles(table["time"], table["tclk"], table["start"], table["done"], VDD)


@pytest.mark.parametrize("cycles", [124, 62, 125])
def test_done_count_known_answer(cycles):
    assert count(logic_run(start_at=17.2e-9, done_after=cycles)) == cycles


def test_done_count_starts_at_the_edge_that_samples_start():
    # START rising just after the edge at 18.375 ns is first sampled one period later.
    table = logic_run(start_at=18.3e-9, done_after=124)
    assert count(table) == 124
    later = logic_run(start_at=18.4e-9, done_after=124)
    table["start"] = later["start"][:len(table["time"])]
    assert count(table) == 123


def test_done_count_uses_rising_tclk_edges():
    # DONE after the falling edge that follows edge 124: a count of falling edges would give 125.
    assert count(logic_run(start_at=17.2e-9, done_after=124, done_delay=2.5e-9)) == 124
    assert count(logic_run(start_at=17.2e-9, done_after=124, done_delay=0.2e-9, duty=0.25)) == 124


def test_done_count_fails_without_done_or_start():
    with pytest.raises(MeasureError, match="DONE"):
        count(logic_run(start_at=17.2e-9, done_after=None))
    table = logic_run(start_at=17.2e-9, done_after=124)
    table["start"] = [0.0] * len(table["time"])
    with pytest.raises(MeasureError, match="START"):
        count(table)


def test_done_count_ignores_a_done_left_high_from_before():
    table = logic_run(start_at=17.2e-9, done_after=124)
    # DONE high from t = 0 until START clears it, then rising after the search.
    clear = 17.2e-9 + 2 * PERIOD
    table["done"] = [VDD if time < clear else value for time, value in zip(table["time"], table["done"])]
    assert count(table) == 124


def test_done_count_rejects_garbled_waveforms():
    table = logic_run(start_at=17.2e-9, done_after=124)
    with pytest.raises(MeasureError):
        cosim.done_cycles(table["time"], table["tclk"][:-5], table["start"], table["done"], VDD)


# WAITING FOR DONE
def test_wait_for_done_counts_edges_and_stops_at_the_bound():
    calls = []

    def step(pins, rises_at):
        calls.append(pins)
        return int(len(calls) >= rises_at)

    assert cosim.wait_for_done(lambda pins: step(pins, 124), cosim.Pins(), 248) == 124
    calls.clear()
    with pytest.raises(MeasureError, match="248"):
        cosim.wait_for_done(lambda pins: step(pins, 249), cosim.Pins(), 248)
    assert len(calls) == 248


def test_bridged_outputs_read_only_at_the_rails():
    assert cosim.rail(0.02, VDD, "DONE") == 0
    assert cosim.rail(1.19, VDD, "DONE") == 1
    with pytest.raises(MeasureError, match="DONE"):
        cosim.rail(VDD / 2, VDD, "DONE")


def test_sessions_must_simulate_one_sample():
    cosim.same_sample(0.43121, 0.43121 + 2e-6)
    for first, second in ((0.43121, 0.43221), (0.43221, 0.43121)):
        with pytest.raises(MeasureError, match="same sample"):
            cosim.same_sample(first, second)


# DECK
def test_deck_drives_the_dac_from_the_logic_alone():
    text = cosim.deck("header.spice", "cells.spice", VDD, tclk=True)
    assert "vcode" not in text and "vhalf" not in text
    assert "afrom_logic [l_d5 l_d4 l_d3 l_d2 l_d1 l_d0 l_half " in text
    assert "] [d5 d4 d3 d2 d1 d0 half code5 code4 code3 code2 code1 code0 done] from_logic" in text
    # Every bridge and the logic have their delays set, so none keeps the 1 ns default.
    assert "rise_delay=20p fall_delay=20p" in text and "delay=200p" in text and "t_rise=50p t_fall=50p" in text
    assert f"out_high={VDD:g}" in text and f"in_low={VDD / 2:g} in_high={VDD / 2:g}" in text
    assert "vtclk tclk 0 PULSE(0 1.2 2.375e-09 " in text
    assert "vtclk tclk 0 dc 0" in cosim.deck("header.spice", "cells.spice", VDD, tclk=False)


def test_deck_needs_the_fixture_lines_it_rewires(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    text = (cosim.ROOT / "benches" / "fixture.inc").read_text().replace("vhalf half trim_en 0\n", "")
    (tmp_path / "benches" / "fixture.inc").write_text(text)
    monkeypatch.setattr(cosim, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="vhalf"):
        cosim.deck("header.spice", "cells.spice", VDD, tclk=True)


# LOGIC BOUNDARY IN NGSPICE
BOUNDARY = """* hs_trim pins through the bench's bridges
vtclk tclk 0 dc 0
vrst_n rst_n 0 PWL(0 0 2n 0 2.04n {vdd})
vstart start 0 dc 0
vtrim trim_en 0 PWL(0 0 6n 0 6.04n {vdd})
vdout dout 0 dc 0
{fuses}
{logic}
.control
set num_threads=1
tran 10p 10n
meas tran dac_normal find v(d{bit}) at=5n
meas tran half_normal find v(half) at=5n
meas tran dac_trim find v(d{bit}) at=9n
meas tran half_trim find v(half) at=9n
meas tran done_reset find v(done) at=5n
.endc
.end
"""


@pytest.mark.parametrize("bit", range(6))
def test_each_pin_reaches_its_own_bit(tmp_path, bit):
    """FUSE with one bit set gives DAC = FUSE XOR 100000 on the same bit in normal mode, and mid-scale in trim mode."""
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is needed to run the logic through d_cosim"
    cosim.compile_logic(tmp_path)
    fuse = 1 << bit
    fuses = "\n".join(f"vfuse{index} fuse{index} 0 dc {VDD if fuse >> index & 1 else 0}" for index in range(6))
    text = BOUNDARY.format(vdd=VDD, fuses=fuses, logic="\n".join(cosim.logic_lines(VDD)), bit=bit)
    (tmp_path / "boundary.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "boundary.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = measured(result.stdout.splitlines())
    for name in ("dac_normal", "half_normal", "dac_trim", "half_trim", "done_reset"):
        assert name in values, result.stdout[-2000:]
    # After reset the search holds its trial code at 100000 until START.
    expected_normal = (fuse ^ 0b100000) >> bit & 1
    expected_trim = 0b100000 >> bit & 1
    assert values["dac_normal"] == pytest.approx(VDD * expected_normal, abs=0.01)
    assert values["dac_trim"] == pytest.approx(VDD * expected_trim, abs=0.01)
    assert values["half_normal"] == pytest.approx(0, abs=0.01)
    assert values["half_trim"] == pytest.approx(VDD, abs=0.01)
    assert values["done_reset"] == pytest.approx(0, abs=0.01)


# DECISION READS AT THE PRODUCT RATE
def slow_cold_read(**changes):
    values = {"stop_time": 2.355e-8, "dout_read": 0.004, "sn_start": 1.08, "rn_start": 1.08, "sn_low": 0.258, "rn_low": 0.551}
    values.update(changes)
    return values


def test_ramp_read_takes_an_evaluation_cut_short_as_a_tie():
    # The precharge ended this slow_cold evaluation with SN at 0.258 V and DOUT stayed 0.
    assert judge(slow_cold_read(), 1.08, 2.355e-8, cosim.RAMP_DECIDED_BELOW) == (0, False)
    with pytest.raises(MeasureError):
        judge(slow_cold_read(), 1.08, 2.355e-8)


@pytest.mark.parametrize("low", ["sn_low", "rn_low"])
def test_ramp_read_still_fails_a_full_decision_that_dout_contradicts(low):
    high = "rn_low" if low == "sn_low" else "sn_low"
    dout = 0.004 if low == "sn_low" else 1.076
    with pytest.raises(MeasureError, match="disagrees"):
        judge(slow_cold_read(**{low: 0.03, high: 0.55, "dout_read": dout}), 1.08, 2.355e-8, cosim.RAMP_DECIDED_BELOW)
    assert judge(slow_cold_read(**{low: 0.03, high: 0.55, "dout_read": 1.08 - dout}), 1.08, 2.355e-8,
                 cosim.RAMP_DECIDED_BELOW) == (int(low == "sn_low"), True)


# RAMP AT THE PRODUCT RATE
def test_ramp_sets_every_edge_an_edge_ahead_and_finds_the_product_rate_trip():
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_measure import Ngspice, Slicer

    # The stand-in reads the DAC code from pins that the cosimulation never drives, so code 0: the offset
    # puts code 0's trip point at 1.0 mV. It fails whenever a holding source is written while it drives.
    slicer = Slicer(1.0e-3 - 32 * 0.68e-3)
    simulator = Ngspice(slicer)
    simulator.temperature = 27.0
    found = cosim.residual(simulator, VDD, 27.0, fuse=0)
    assert found["trip"] == pytest.approx(1.0e-3, abs=0.03e-3)
    assert found["retries"] == 0
    tester = cosim.Tester(Ngspice(slicer), VDD, cosim.PRODUCT, 8, "ahead")
    tester.step(cosim.Pins(level=-8e-3), then=cosim.Pins(level=-8e-3))
    with pytest.raises(MeasureError, match="an edge ahead"):
        tester.step(cosim.Pins(level=8e-3))
