import pytest

from hopslice import runtime
from hopslice.waves import MeasureError


def run(root, configuration, bench, corner, name, text, fault=None):
    folder = root / configuration / (f"faults/{fault}/run/spec" if fault else "spec") / bench / corner
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_table_sums_decks_and_commands_per_bench(tmp_path):
    run(tmp_path, "hopslice", "prbs", "tt", "run.log", "noise\nngspice cpu ticks 1000 200\n")
    run(tmp_path, "hopslice", "prbs", "slow_hot", "run.log", "ngspice cpu ticks 3 0\nngspice cpu ticks 2800 0\n")
    run(tmp_path, "hopslice", "trim", "tt_sample_1", "command.log", "decisions = 160\ncpu_s = 150.5\n")
    run(tmp_path, "hopslice", "trim", "tt_sample_2", "command.log", "decisions = 140\ncpu_s = 29.5\n")
    run(tmp_path, "hopslice", "loop", "tt", "run.log", "ngspice cpu ticks 600 0\n", fault="feedback_crossed")
    table = runtime.bench_table(tmp_path, tick=100)
    assert table[("hopslice", "prbs", "")] == [40.0, 2, 0]
    assert table[("hopslice", "trim", "")] == [180.0, 2, 300]
    assert table[("hopslice", "loop", "feedback_crossed")] == [6.0, 1, 0]
    text = runtime.markdown(table, total=600.0)
    rows = text.splitlines()
    assert rows[2].startswith("| hopslice | trim | 2 | 300 | 3.0 |")
    assert "| everything else" in rows[-2] and rows[-2].endswith("| 6.2 |")
    assert rows[-1].endswith("| 10.0 |")


def test_table_fails_on_a_run_without_its_cpu_time(tmp_path):
    run(tmp_path, "hopslice", "prbs", "tt", "run.log", "errors = 0\n")
    with pytest.raises(MeasureError, match="CPU ticks"):
        runtime.bench_table(tmp_path, tick=100)


def test_table_fails_on_a_garbled_or_missing_log(tmp_path):
    run(tmp_path, "hopslice", "trim", "tt_sample_1", "command.log", "cpu_s = fast\n")
    with pytest.raises(MeasureError, match="cpu_s"):
        runtime.bench_table(tmp_path, tick=100)
    (tmp_path / "hs_dac" / "spec" / "range" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError):
        runtime.run_seconds(tmp_path / "hs_dac" / "spec" / "range" / "tt")
    with pytest.raises(MeasureError):
        runtime.bench_table(tmp_path / "absent", tick=100)


def test_total_below_the_benches_fails(tmp_path):
    run(tmp_path, "hopslice", "trim", "tt_sample_1", "command.log", "cpu_s = 120\n")
    with pytest.raises(MeasureError):
        runtime.markdown(runtime.bench_table(tmp_path, tick=100), total=60.0)


def test_a_bench_named_unmeasured_counts_its_runs_without_seconds(tmp_path):
    run(tmp_path, "hopslice", "loop", "tt", "command.log", "phase_margin_deg = 60\n")
    run(tmp_path, "hopslice", "prbs", "tt", "run.log", "ngspice cpu ticks 600 0\n")
    table = runtime.bench_table(tmp_path, tick=100, unmeasured=["loop"])
    assert table[("hopslice", "loop", "")] == [None, 1, 0]
    rows = runtime.markdown(table, total=60.0).splitlines()
    assert "| hopslice | loop | 1 |  | not printed, in the rest |" in rows
    assert rows[-2].endswith("| 0.9 |")
    with pytest.raises(MeasureError):
        runtime.bench_table(tmp_path, tick=100)
