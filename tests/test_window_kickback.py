import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import window_kickback  # noqa: E402


def write_run(path, time, vd, flag_hi, flag_lo, vdd=1.2):
    lines = ["time vd v(flag_hi) v(flag_lo) v(vdd)"]
    lines += [f"{t:.9e} {v:.9e} {h:.6e} {low:.6e} {vdd:.6e}" for t, v, h, low in zip(time, vd, flag_hi, flag_lo)]
    path.write_text("\n".join(lines) + "\n")


def runs(tmp_path, bump=1e-3, set_switching=(1.2, 1.2), set_quiet=(0.0, 0.0)):
    """A switching run with a bump on a shared ramp, and a quiet run on another time grid."""
    time = np.linspace(0, 100e-9, 501)
    ramp = 0.1 * np.sin(time / 20e-9)
    bumped = ramp + bump * np.exp(-((time - 50e-9) / 1e-9) ** 2)
    flags = [np.where(time > 30e-9, level, 0.0) for level in set_switching]
    write_run(tmp_path / "kick_code_1", time, bumped, *flags)
    other = np.linspace(0, 100e-9, 733)
    write_run(tmp_path / "kick_code_15", other, 0.1 * np.sin(other / 20e-9),
              np.full(other.size, set_quiet[0]), np.full(other.size, set_quiet[1]))
    return window_kickback.load(tmp_path / "kick_code_1"), window_kickback.load(tmp_path / "kick_code_15")


def test_kickback_is_the_largest_difference(tmp_path):
    assert window_kickback.judge(*runs(tmp_path)) == pytest.approx(1.0, rel=2e-3)


def test_kickback_of_either_sign(tmp_path):
    assert window_kickback.judge(*runs(tmp_path, bump=-2.5e-3)) == pytest.approx(2.5, rel=2e-3)


def test_switching_run_without_both_flags_fails(tmp_path):
    with pytest.raises(ValueError, match="did not set both flags"):
        window_kickback.judge(*runs(tmp_path, set_switching=(1.2, 0.0)))


def test_quiet_run_with_a_flag_fails(tmp_path):
    with pytest.raises(ValueError, match="set a flag"):
        window_kickback.judge(*runs(tmp_path, set_quiet=(0.0, 1.2)))


def test_garbled_table_fails(tmp_path):
    runs(tmp_path)
    path = tmp_path / "kick_code_1"
    path.write_text(path.read_text().replace("e-0", "x-0", 1))
    with pytest.raises(ValueError, match="not numeric"):
        window_kickback.load(path)


def test_time_running_back_fails(tmp_path):
    runs(tmp_path)
    path = tmp_path / "kick_code_15"
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="does not rise"):
        window_kickback.load(path)


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    runs(tmp_path)
    (tmp_path / "kick_code_15").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert window_kickback.main() == 1
    assert "kick_code_15" in capsys.readouterr().err
