import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import linearity_fit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_straight_line_is_zero():
    points = [(x, 0.003 * x - 0.01) for x in range(-60, 61, 10)]
    assert linearity_fit.nonlinearity_pct(points) == pytest.approx(0, abs=1e-9)


def test_three_point_known_answer():
    # Fit y = 1.0 x + 0.1, residuals -0.1, 0.2, -0.1, full scale 1.0.
    points = [(-1, -1.0), (0, 0.3), (1, 1.0)]
    assert linearity_fit.nonlinearity_pct(points) == pytest.approx(20.0, rel=1e-9)


def test_sign_of_gain_does_not_matter():
    points = [(-1, 1.0), (0, -0.3), (1, -1.0)]
    assert linearity_fit.nonlinearity_pct(points) == pytest.approx(20.0, rel=1e-9)


def test_worst_point_found_in_either_order():
    # Bump 0.4 at x = -2 and 0.2 at x = +2: fit 0.96 x + 0.12, worst residual 0.2 at x = -2.
    bump_low = [(x, x + (0.4 if x == -2 else 0) + (0.2 if x == 2 else 0)) for x in range(-2, 3)]
    # The mirror: fit 1.04 x + 0.12, worst residual 0.2 at x = +2.
    bump_high = [(x, x + (0.2 if x == -2 else 0) + (0.4 if x == 2 else 0)) for x in range(-2, 3)]
    assert linearity_fit.nonlinearity_pct(bump_low) == pytest.approx(100 * 0.2 / 1.92)
    assert linearity_fit.nonlinearity_pct(list(reversed(bump_low))) == pytest.approx(100 * 0.2 / 1.92)
    assert linearity_fit.nonlinearity_pct(bump_high) == pytest.approx(100 * 0.2 / 2.08)
    assert linearity_fit.nonlinearity_pct(list(reversed(bump_high))) == pytest.approx(100 * 0.2 / 2.08)


def test_too_few_points_fail():
    with pytest.raises(ValueError):
        linearity_fit.nonlinearity_pct([(0, 0.0), (1, 1.0)])


def test_flat_response_fails():
    with pytest.raises(ValueError):
        linearity_fit.nonlinearity_pct([(-1, 0.2), (0, 0.2), (1, 0.2)])


def run_script(tmp_path, case):
    if case:
        shutil.copy(os.path.join(CASES, case), tmp_path / "run.log")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "linearity_fit.py")],
                          env=env, capture_output=True, text=True)


def test_script_on_good_log(tmp_path):
    result = run_script(tmp_path, "linearity_good.log")
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "nl_pct_fs"
    # 1.8 mV on the last of 13 points against 180 mV full scale: about 0.85%.
    assert 0.7 < float(value) < 1.0


@pytest.mark.parametrize("case", [None, "linearity_garbled.log", "linearity_short.log"])
def test_script_fails_on_bad_input(tmp_path, case):
    result = run_script(tmp_path, case)
    assert result.returncode != 0
    assert "nl_pct_fs" not in result.stdout
