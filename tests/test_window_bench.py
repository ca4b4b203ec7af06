import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import window_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402
from test_trim_bench import trail  # noqa: E402


def at_ns(code, trip):
    """Time in s at which the sweep of a code reaches a trip in mA/ns."""
    sweep = window_bench.SWEEPS[code]
    return (window_bench.SWEEP_START_NS + (trip - sweep["start"]) / sweep["rate"]) * 1e-9


def window_log(trip_hi, trip_lo, delay_hi=2.0, delay_lo=2.0, code=8, temp=27.0, offset=-8.64e-3, rise_hi=None):
    """The log of one run: the trim search, then each sign's sweep and its step 10% over the trip."""
    lines = [trail(offset, 0.9e-3, temp=temp, drift=()).rstrip("\n")]
    plot = 0
    for sign, trip, delay in ((1, trip_hi, delay_hi), (-1, trip_lo, delay_lo)):
        rise = at_ns(code, trip) if sign > 0 and rise_hi is None else rise_hi if sign > 0 else at_ns(code, trip)
        for line in (f"window_sweep sign = {sign} plot = tran{plot + 1} t_set = {rise:.9g}",
                     f"window_step sign = {sign} plot = tran{plot + 2} level = {1.1 * trip:.9g} "
                     f"t_set = {(window_bench.SWEEP_START_NS + delay) * 1e-9:.9g}"):
            lines.append(f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000")
            lines.append(line)
        plot += 2
    return "\n".join(lines) + "\n"


# KNOWN ANSWERS
def test_trips_from_the_rise_of_each_flag():
    found = window_bench.judge(window_log(31.0, 33.5), 27, 8)
    assert found["trip_hi_ma_ns"] == pytest.approx(31.0)
    assert found["trip_lo_ma_ns"] == pytest.approx(33.5)
    assert found["delay_hi_ns"] == pytest.approx(2.0)
    assert found["sweep_error_pct"] == pytest.approx(100 * 2.0 * 0.06 / 31.0)


def test_trim_code_found_first():
    found = window_bench.judge(window_log(31.0, 33.5, offset=5.05e-3), 27, 8)
    assert found["trim_code"] == round(-5.05 / 0.9)
    assert found["residual_mv"] < 0.45


@pytest.mark.parametrize("hi, lo, worse", [(26.0, 33.0, 26.0), (33.0, 26.0, 26.0), (38.5, 27.0, 38.5),
                                           (27.0, 38.5, 38.5), (41.0, 30.0, 41.0), (30.0, 23.0, 23.0)])
def test_worse_trip_is_the_one_nearer_a_limit(hi, lo, worse):
    assert window_bench.judge(window_log(hi, lo), 27, 8)["trip_ma_ns"] == pytest.approx(worse)


def test_code_1_uses_its_own_sweep():
    found = window_bench.judge(window_log(3.9, 4.2, code=1, delay_hi=3.0, delay_lo=3.0), 27, 1)
    assert found["trip_hi_ma_ns"] == pytest.approx(3.9)
    assert found["trip_ma_ns"] == pytest.approx(4.2)


def test_flag_set_before_the_sweep_reads_zero():
    found = window_bench.judge(window_log(31.0, 33.5, rise_hi=21e-9), 27, 8)
    assert found["trip_hi_ma_ns"] == 0
    assert found["trip_ma_ns"] == 0
    assert "delay_hi_ns" not in found


# BAD LOGS
def test_too_fast_a_sweep_fails():
    with pytest.raises(BenchError, match="too fast"):
        window_bench.judge(window_log(31.0, 33.5, delay_lo=12.0), 27, 8)


def test_code_1_prints_a_slow_product_without_failing():
    found = window_bench.judge(window_log(3.9, 4.2, code=1, delay_hi=30.0, delay_lo=3.0), 27, 1)
    assert found["sweep_error_pct"] == pytest.approx(100 * 30.0 * 0.03 / 3.9)


def test_step_not_over_the_trip_fails():
    text = window_log(31.0, 33.5).replace("level = 34.1 ", "level = 31 ")
    with pytest.raises(BenchError, match="not 10% over"):
        window_bench.judge(text, 27, 8)


def test_flag_rising_before_its_step_fails():
    with pytest.raises(BenchError, match="before its step"):
        window_bench.judge(window_log(31.0, 33.5, delay_hi=-1.0), 27, 8)


@pytest.mark.parametrize("old, new, message", [
    ("window_sweep sign = -1", "window_sweep sign = 1", "expected one of each sign"),
    ("window_step sign = -1 plot = tran4", "window_step sign = -1 plot = tran3", "printed twice"),
    ("t_set = 4", "t_set = x4", "unparsed line"),
    ("TEMP = 27.000000 and TNOM = 27.000000\nwindow_sweep sign = 1",
     "TEMP = 105.000000 and TNOM = 27.000000\nwindow_sweep sign = 1", "analyses at"),
    ("trim_done code", "trim_drift temp = -40 code = 10 plot = op99 vd = 0.001 idd = 0.0017\ntrim_done code",
     "held its code over temperature"),
])
def test_edited_good_logs_fail(old, new, message):
    text = window_log(31.0, 33.5)
    assert old in text
    with pytest.raises(BenchError, match=message):
        window_bench.judge(text.replace(old, new, 1), 27, 8)


def test_missing_step_fails():
    text = "\n".join(line for line in window_log(31.0, 33.5).splitlines() if "window_step sign = -1" not in line)
    with pytest.raises(BenchError, match="expected one of each sign"):
        window_bench.judge(text, 27, 8)


def test_search_lines_end_before_the_drift():
    lines = window_bench.search_lines()
    assert lines[0] == "* Every operating point prints one line, which the bench script checks against the search."
    assert not any("option temp" in line for line in lines)
    assert any("trim_done" in line for line in lines)


def test_command_without_its_variables_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert window_bench.main([]) == 2
