from pathlib import Path

import pytest

from hopslice import logic, reset
from hopslice.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def lines_of(name):
    return (CASES / name).read_text().splitlines()


# RESET TEST
def test_reset_counts_each_unknown_bit_once():
    unknown, samples = reset.unknown_bits(lines_of("reset_unknown_bits.log"))
    assert unknown == ["CODE[0]", "DAC[4]", "DONE", "HALF"]
    assert samples == {"stopped": 2, "unknown": 2, "running": 2}


def test_reset_all_known_counts_zero():
    clean = [f"sample mode={mode} t=5000 DAC=100000 HALF=0 CODE=000000 DONE=0" for mode in reset.MODES] + ["end"]
    assert reset.unknown_bits(clean)[0] == []


def test_reset_garbled_short_or_unfinished_output_fails():
    lines = lines_of("reset_unknown_bits.log")
    for broken in (
        lines[:-1],                                              # no end
        [line for line in lines if "mode=running" not in line],  # a clock mode missing
        lines[:1] + ["VCD warning: something"] + lines[1:],      # an unparsed line
        [lines[0].replace("DAC=100000", "DAC=10000")] + lines[1:],  # a bus of the wrong width
        lines + ["sample mode=stopped t=9999 DAC=100000 HALF=0 CODE=000000 DONE=0"],
        [],
    ):
        with pytest.raises(MeasureError):
            reset.unknown_bits(broken)


# TRIM BENCH
def test_logic_counts_cases_failures_and_neighbours():
    result = logic.bench_result(lines_of("logic_results.log"))
    assert result["cases"] == 4
    assert result["neighbours"] == 1
    assert len(result["failed"]) == 3
    assert result["failed"][2] == "START again after edge 10: DONE is 1 after edge 57, before the search has ended"


def test_logic_garbled_short_or_inconsistent_output_fails():
    lines = lines_of("logic_results.log")
    for broken in (
        lines[:-1],                                                       # no end
        lines[:-1] + ["end cases=5 failures=3 neighbours=1"],            # a case lost
        lines[:-1] + ["end cases=4 failures=2 neighbours=1"],            # a failure lost
        lines[:2] + ["trim_tb.sv:120: $finish called at 0 (1s)"] + lines[2:],
        [lines[0].replace("offset=-19.8123", "offset=nan.x")] + lines[1:],
        lines + ["case late offset=1.0 trial=000000 ideal=000000 code=100000"],
        [],
    ):
        with pytest.raises(MeasureError):
            logic.bench_result(broken)
