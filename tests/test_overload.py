import re

import pytest

from hopslice import overload
from hopslice.waves import MeasureError

VDD = 1.2
RATE = 1.25e9
START = 2.4e-9
LARGE = 0.3
SMALL = 8e-3


def synthetic_run(flip=(), invert_out=False, scale=1.0, invert_data=False, delay_s=200e-12):
    """A clean run sampled every 10 ps: CK rising at mid-bit, DOUT settling delay_s after each edge."""
    bits = overload.pattern()
    period = 1 / RATE
    step = 10e-12
    end = START + (len(bits) + 1.5) * period
    table = {"time": [], "ck": [], "dout": [], "data": []}
    for index in range(int(end / step)):
        time = index * step
        phase = ((time - START) / period) % 1.0
        table["time"].append(time)
        table["ck"].append(VDD if 0.5 <= phase < 1.0 else 0.0)
        sign, large = bits[max(0, min(len(bits) - 1, int((time - START) // period)))]
        level = sign * (LARGE if large else SMALL) * scale
        table["data"].append(-level if invert_data else level)
        decided_index = max(0, min(len(bits) - 1, int((time - START - delay_s - 0.5 * period) // period)))
        decided = bits[decided_index][0] > 0
        if decided_index in flip:
            decided = not decided
        if invert_out:
            decided = not decided
        table["dout"].append(VDD * decided)
    return table


def count(table):
    errors, small_bits, wrong = overload.count_errors(table, VDD, RATE, START, LARGE, SMALL)
    return errors, small_bits, [index for index, *_ in wrong]


def small_after(length, sign):
    """Index of the small bit of sign -sign that follows the run of length large bits of sign."""
    bits, lengths = overload.pattern(), overload.run_lengths(overload.pattern())
    return next(index for index, (bit, count) in enumerate(zip(bits, lengths)) if count == length and bit[0] == -sign)


# PATTERN
def test_pattern_holds_every_run_of_each_sign_followed_by_one_small_bit():
    bits = overload.pattern(runs=(1, 2), lead=2)
    large, small = True, False
    assert bits == [(-1, small), (1, small),
                    (1, large), (-1, small), (-1, large), (1, small),
                    (1, large), (1, large), (-1, small), (-1, large), (-1, large), (1, small)]
    assert overload.run_lengths(bits) == [0, 0, 0, 1, 0, 1, 0, 0, 2, 0, 0, 2]


def test_stimulus_levels_follow_the_pattern():
    bits = overload.pattern(runs=(2,), lead=1)
    text = overload.source_lines(bits, 800e-12, 50e-12, 2.4e-9)
    datap = text.split("vdatan")[0]
    levels = re.findall(r"([\d.]+)p (\{[^}]*\})", datap)
    assert levels[0] == ("0.0", "{vcm-small/2}")
    assert ("3175.0", "{vcm-small/2}") in levels and ("3225.0", "{vcm+large/2}") in levels
    assert ("4775.0", "{vcm+large/2}") in levels and ("4825.0", "{vcm-small/2}") in levels
    assert "{vcm-large/2}" in text.split("vdatan")[1]


# ERROR COUNT
def test_clean_run_counts_every_small_bit_after_a_run():
    assert count(synthetic_run()) == (0, 2 * len(overload.RUNS), [])


def test_wrong_small_bits_are_counted_for_either_sign():
    plus, minus = small_after(2, 1), small_after(2, -1)
    assert count(synthetic_run(flip=(plus,))) == (1, 14, [plus])
    assert count(synthetic_run(flip=(minus,))) == (1, 14, [minus])
    assert count(synthetic_run(flip=(minus, plus))) == (2, 14, sorted((plus, minus)))


def test_wrong_large_bit_is_an_error_too():
    index = small_after(3, 1) - 1
    assert count(synthetic_run(flip=(index,)))[:2] == (1, 14)


def test_swapped_output_fails_every_bit():
    errors, small_bits, _ = count(synthetic_run(invert_out=True))
    assert (errors, small_bits) == (len(overload.pattern()) - overload.LEAD, 14)


@pytest.mark.parametrize("garbling", [{"invert_data": True}, {"scale": 0.5}, {"scale": 2.0}])
def test_input_that_is_not_the_pattern_fails(garbling):
    with pytest.raises(MeasureError):
        count(synthetic_run(**garbling))


def test_short_run_fails():
    table = synthetic_run()
    cut = 2 * len(table["time"]) // 3
    with pytest.raises(MeasureError):
        count({name: values[:cut] for name, values in table.items()})


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert overload.main(["count", "--rate", "1.25e9", "--start", "2.4e-9", "--large", "0.3", "--small", "8e-3"]) == 1
    assert "missing" in capsys.readouterr().err
