import pytest

from hopslice import delay_plot, record
from hopslice.waves import MeasureError

HEADER = "trim,offset_mv,code,dac,residual_mv,done_cycles\n"


def write(tmp_path, text, name="record.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


# TRIM RECORD
def test_summary_known_answer(tmp_path):
    rows = record.read_record(write(tmp_path, HEADER + "0,5.0,40,8,0.3,124\n1,-3.0,27,59,-0.1,124\n2,1.0,34,2,0.1,124\n"))
    summary = record.summarise(rows)
    assert summary["trims"] == 3
    assert summary["mean_mv"] == pytest.approx(0.1)
    assert summary["sigma_mv"] == pytest.approx((0.08 / 3) ** 0.5)
    assert summary["worst_mv"] == pytest.approx(0.3) and summary["worst_trim"] == 0
    assert not summary["failures"] and not summary["late"]


@pytest.mark.parametrize("first, second", [(-1.2, 0.9), (0.9, -1.2)])
def test_worst_and_failure_in_either_order_and_sign(tmp_path, first, second):
    rows = record.read_record(write(tmp_path, HEADER + f"0,5.0,40,8,{first},124\n1,-3.0,27,59,{second},124\n"))
    summary = record.summarise(rows)
    assert summary["worst_mv"] == pytest.approx(1.2)
    assert [row["residual_mv"] for row in summary["failures"]] == [-1.2]
    assert "failures_over_1_mv,1" in record.summary_text(summary, "a test")


def test_a_search_that_ends_late_is_listed(tmp_path):
    rows = record.read_record(write(tmp_path, HEADER + "0,5.0,40,8,0.3,124\n1,-3.0,27,59,-0.1,-1\n"))
    summary = record.summarise(rows)
    assert [int(row["trim"]) for row in summary["late"]] == [1]
    assert "done after -1 cycles" in record.summary_text(summary, "a test")


def test_record_fails_when_missing_garbled_or_empty(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        record.read_record(tmp_path / "none.csv")
    with pytest.raises(MeasureError, match="not a number"):
        record.read_record(write(tmp_path, HEADER + "0,5.0,40,8,x,124\n"))
    with pytest.raises(MeasureError, match="no column"):
        record.read_record(write(tmp_path, "trim,offset_mv\n0,1\n"))
    with pytest.raises(MeasureError, match="no trims"):
        record.read_record(write(tmp_path, HEADER))


# DELAY SWEEP
def test_sweep_reads_points_and_a_missing_transistor_delay(tmp_path):
    rows = delay_plot.read_sweep(write(tmp_path, "amplitude_mv,transistor_ps,model_ps\n2,,800.00\n8,158.2,160.1\n", "sweep.csv"))
    assert rows == [(2.0, None, 800.0), (8.0, 158.2, 160.1)]


def test_sweep_fails_when_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        delay_plot.read_sweep(tmp_path / "sweep.csv")
    with pytest.raises(MeasureError, match="columns"):
        delay_plot.read_sweep(write(tmp_path, "amplitude,model_ps\n2,800\n8,160\n", "sweep.csv"))
    with pytest.raises(MeasureError, match="not a number"):
        delay_plot.read_sweep(write(tmp_path, "amplitude_mv,transistor_ps,model_ps\n2,,x\n8,158.2,160.1\n", "sweep.csv"))
