import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import trim_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def trail(offset, unit, temp=27.0, drift=(0.0, 0.0)):
    """The log that the search deck prints for a DAC of equal units, found by the same rules as the deck."""
    lines, plot = [], 0

    def point(code, celsius=temp, shift=0.0):
        nonlocal plot
        plot += 1
        vd = offset + code * unit + shift
        lines.append(f"Doing analysis at TEMP = {celsius:.6f} and TNOM = 27.000000")
        lines.append("Note: Starting dynamic gmin stepping")
        lines.append("Note: Dynamic gmin stepping completed")
        return vd, f"plot = op{plot} vd = {vd:.6g} idd = 0.0017"

    vd, text = point(0)
    lines.append(f"trim_op code = 0 {text}")
    side = -1 if vd > 0 else 1
    found, found_vd, above, above_vd = 0, vd, None, None
    for weight in trim_bench.WEIGHTS:
        trial = found + side * weight
        vd, text = point(trial)
        lines.append(f"trim_op code = {trial} {text}")
        vd = float(text.split("vd = ")[1].split()[0])
        if vd * side < 0:
            found, found_vd = trial, vd
        else:
            above, above_vd = trial, vd
    chosen = above if above is not None and abs(above_vd) < abs(found_vd) else found
    lines.append(f"trim_done code = {chosen}")
    for code in (63, -63):
        _, text = point(code)
        lines.append(f"trim_op code = {code} {text}")
    for celsius, shift in zip(trim_bench.DRIFT_TEMPS, drift):
        _, text = point(chosen, celsius, shift)
        lines.append(f"trim_drift temp = {celsius:g} code = {chosen} {text}")
    return "\n".join(lines) + "\n"


# GOOD LOGS
def test_search_ending_on_the_next_magnitude_up():
    found = trim_bench.judge(case("trim_good_up.log"), 27)
    assert found["trim_code"] == 10
    assert found["offset_mv"] == pytest.approx(-8.64005)
    assert found["trimmed_mv"] == pytest.approx(0.436495)
    assert found["residual_mv"] == pytest.approx(0.436495)
    assert found["range_mv"] == pytest.approx(47.3776 + 64.6187)
    assert found["drift_cold_mv"] == pytest.approx(0.084159 - 0.436495)
    assert found["drift_hot_mv"] == pytest.approx(0.750605 - 0.436495)


def test_search_ending_on_the_code_found():
    found = trim_bench.judge(case("trim_good_down.log"), 27)
    assert found["trim_code"] == -15
    assert found["offset_mv"] == pytest.approx(12.5651)
    assert found["trimmed_mv"] == pytest.approx(-0.363513)
    assert found["residual_mv"] == pytest.approx(0.363513)
    assert found["range_mv"] == pytest.approx(65.7143 + 40.6814)
    assert found["drift_cold_mv"] == pytest.approx(1.01567 + 0.363513)
    assert found["drift_hot_mv"] == pytest.approx(-2.01374 + 0.363513)


@pytest.mark.parametrize("offset", [-31.3e-3, -8.64e-3, -0.2e-3, 0.0, 0.2e-3, 5.05e-3, 12.56e-3, 39.0e-3])
def test_search_ends_on_the_nearest_code(offset):
    unit = 0.9e-3
    found = trim_bench.judge(trail(offset, unit), 27)
    best = min(range(-63, 64), key=lambda code: abs(offset + code * unit))
    assert found["trim_code"] == best
    assert found["residual_mv"] <= unit / 2 * 1e3 * 1.001
    assert found["range_mv"] == pytest.approx(126 * unit * 1e3, rel=1e-4)


@pytest.mark.parametrize("offset, code", [(-80e-3, 63), (80e-3, -63)])
def test_offset_beyond_full_scale_ends_at_full_scale(offset, code):
    found = trim_bench.judge(trail(offset, 0.9e-3), 27)
    assert found["trim_code"] == code
    assert found["residual_mv"] == pytest.approx(80 - 63 * 0.9, rel=1e-4)


def test_drift_is_against_the_trimmed_output():
    found = trim_bench.judge(trail(-8.64e-3, 0.9e-3, drift=(1.5e-3, -2e-3)), 27)
    assert found["drift_cold_mv"] == pytest.approx(1.5, abs=1e-3)
    assert found["drift_hot_mv"] == pytest.approx(-2.0, abs=1e-3)


def test_search_at_the_corner_temperature():
    trim_bench.judge(trail(3e-3, 1.2e-3, temp=105), 105)
    with pytest.raises(BenchError, match="analyses at"):
        trim_bench.judge(trail(3e-3, 1.2e-3, temp=105), 27)


# BAD LOGS
@pytest.mark.parametrize("name, message", [
    ("trim_garbled.log", "unparsed line"),
    ("trim_short.log", "ends after 5 operating points"),
    ("trim_failed.log", "ngspice error"),
    ("trim_fallback.log", "not converged directly or by gmin stepping"),
])
def test_bad_logs_fail(name, message):
    with pytest.raises(BenchError, match=message):
        trim_bench.judge(case(name), 27)


@pytest.mark.parametrize("old, new, message", [
    ("trim_op code = 12 plot = op5", "trim_op code = 14 plot = op5", "is code 14, expected 12"),
    ("trim_op code = 12 plot = op5", "trim_op code = 12.5 plot = op5", "not an integer"),
    ("plot = op5", "plot = op4", "printed twice"),
    ("vd = 0.00227908", "vd = nan", "unparsed line"),
    ("idd = 0.00170942", "idd = 2.1e-07", "has not started"),
    ("trim_done code = 10\n", "trim_done code = 9\n", "ngspice chose"),
    ("trim_done code = 10\n", "", "ngspice chose no code"),
    ("TEMP = -40.000000", "TEMP = 27.000000", "analyses at"),
    ("trim_drift temp = 105 code = 10", "trim_drift temp = 105 code = 9", "does not hold"),
    ("trim_drift temp = -40", "trim_drift temp = 27", "drift points at"),
    ("trim_op code = -63 plot = op9 vd = -0.0646187 idd = 0.00174433\n",
     "trim_op code = -63 plot = op9 vd = -0.0646187 idd = 0.00174433\n"
     "trim_op code = -63 plot = op12 vd = -0.0646187 idd = 0.00174433\n", "10 operating points, expected 9"),
    ("No. of Data Rows : 1\ntrim_op code = 16", "Error: no such vector outp\ntrim_op code = 16", "ngspice error"),
])
def test_edited_good_logs_fail(old, new, message):
    text = case("trim_good_up.log")
    assert old in text
    with pytest.raises(BenchError, match=message):
        trim_bench.judge(text.replace(old, new, 1), 27)


def test_empty_log_fails():
    with pytest.raises(BenchError, match="ends after 0 operating points"):
        trim_bench.judge("", 27)


def test_command_without_its_variables_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main() == 2
