import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import seq_sim  # noqa: E402

CASES = ROOT / "tests" / "cases"
HAVE_ICARUS = shutil.which("iverilog") and shutil.which("vvp")

# stand-in tools run with nothing else on PATH
CAT = shutil.which("cat")


def case(name):
    return (CASES / name).read_text()


# JUDGING ONE RUN
def test_passing_summary():
    assert seq_sim.judge(0, case("seq_sim_pass.log")) == {"failures": 0, "unknown_outputs": 0}


def test_failing_summary_gives_its_counts():
    assert seq_sim.judge(0, case("seq_sim_fail.log")) == {"failures": 2, "unknown_outputs": 1}


@pytest.mark.parametrize("name", ["seq_sim_no_summary.log", "seq_sim_garbled.log"])
def test_bad_summary_fails(name):
    with pytest.raises(seq_sim.BenchError):
        seq_sim.judge(0, case(name))


@pytest.mark.parametrize("summary", [
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "failures = -1\nunknown_outputs = 0\n",
    "failures = 1.5\nunknown_outputs = 0\n",
    "failures =\nunknown_outputs = 0\n",
    "failures = 0 ns\nunknown_outputs = 0\n",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
    "",
])
def test_garbled_or_partial_summary_fails(summary):
    with pytest.raises(seq_sim.BenchError):
        seq_sim.judge(0, summary)


def test_summary_that_hides_a_listed_failure_fails():
    output = "FAIL at 20.0 ns: pd entry with the clock stopped: outputs 1000\nfailures = 0\nunknown_outputs = 0\n"
    with pytest.raises(seq_sim.BenchError, match="listed 1"):
        seq_sim.judge(0, output)


@pytest.mark.parametrize("returncode", [1, 2, -6, -11])
def test_simulator_exit_fails_even_with_a_summary(returncode):
    with pytest.raises(seq_sim.BenchError):
        seq_sim.judge(returncode, case("seq_sim_pass.log"))


# WHOLE COMMAND WITH STAND-IN TOOLS
def stand_in_tools(folder, log, vvp_exit=0, compile_exit=0):
    folder.mkdir()
    (folder / "iverilog").write_text(
        "#!/bin/sh\n"
        'while [ $# -gt 0 ]; do [ "$1" = -o ] && : > "$2"; shift; done\n'
        f"exit {compile_exit}\n")
    (folder / "vvp").write_text(f"#!/bin/sh\n{CAT} '{log}'\nexit {vvp_exit}\n")
    for tool in ("iverilog", "vvp"):
        (folder / tool).chmod(0o755)


def run_main(monkeypatch, tmp_path, capsys, path):
    monkeypatch.setenv("PATH", str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    code = seq_sim.main([])
    return code, capsys.readouterr()


def test_command_prints_exactly_the_figures(monkeypatch, tmp_path, capsys):
    stand_in_tools(tmp_path / "bin", CASES / "seq_sim_fail.log")
    code, printed = run_main(monkeypatch, tmp_path, capsys, tmp_path / "bin")
    assert code == 0
    assert printed.out == "failures = 2\nunknown_outputs = 1\n"
    assert (tmp_path / "run" / "sim.log").exists()


def test_command_bench_lines_are_never_figures(monkeypatch, tmp_path, capsys):
    stand_in_tools(tmp_path / "bin", CASES / "seq_sim_fail.log")
    _, printed = run_main(monkeypatch, tmp_path, capsys, tmp_path / "bin")
    for line in printed.err.splitlines():
        match = seq_sim.SUMMARY.match(line)
        assert not match, line


@pytest.mark.parametrize("tools", [
    {"vvp_exit": 1},
    {"vvp_exit": 134},
    {"compile_exit": 1},
])
def test_command_fails_when_a_tool_fails(monkeypatch, tmp_path, capsys, tools):
    stand_in_tools(tmp_path / "bin", CASES / "seq_sim_pass.log", **tools)
    code, printed = run_main(monkeypatch, tmp_path, capsys, tmp_path / "bin")
    assert code != 0
    assert printed.out == ""
    assert "error:" in printed.err


def test_command_fails_without_icarus(monkeypatch, tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    code, printed = run_main(monkeypatch, tmp_path, capsys, tmp_path / "empty")
    assert code != 0
    assert printed.out == ""
    assert "iverilog is not on PATH" in printed.err


# REAL BENCH AGAINST FAULTY SEQUENCERS
# Each patch is a deliberate test bug that the bench exists to catch, applied
# to a copy of the sequencer. A bench that stops seeing one has lost a case.
FAULTS = sorted((ROOT / "tests" / "faults").glob("seq_*.patch"))


def run_real(monkeypatch, tmp_path, capsys, rtl):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    code = seq_sim.main(["--rtl", str(rtl)])
    out = capsys.readouterr().out
    assert code == 0, out
    return dict(line.split(" = ") for line in out.splitlines())


def test_icarus_is_installed():
    assert HAVE_ICARUS, "iverilog and vvp are needed to run the sequencer bench"


def test_real_bench_passes_the_sequencer(monkeypatch, tmp_path, capsys):
    assert run_real(monkeypatch, tmp_path, capsys, seq_sim.RTL) == {"failures": "0", "unknown_outputs": "0"}


def test_real_bench_reports_every_release_and_entry_phase(monkeypatch, tmp_path, capsys):
    assert run_real(monkeypatch, tmp_path, capsys, seq_sim.RTL) == {"failures": "0", "unknown_outputs": "0"}
    log = (tmp_path / "run" / "sim.log").read_text()
    released = re.findall(r"^pd released (\S+) ns after a clock edge: en_bias (\S+) ns after release, taken (.+)$",
                          log, flags=re.M)
    raised = re.findall(r"^pd raised (\S+) ns after a clock edge in the clamp slot: en_bias", log, flags=re.M)
    assert len({phase for phase, _, _ in released}) == 20
    assert len(set(raised)) == 20
    for _, bias, taken in released:
        assert 10.0 <= float(bias) <= 30.0
        assert taken in ("one edge early", "at the first edge after it")


def test_every_fault_patch_is_marked():
    assert len(FAULTS) == 6
    for patch in FAULTS:
        assert patch.read_text().startswith("Deliberate test bug:"), patch.name


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_real_bench_catches_a_fault(monkeypatch, tmp_path, capsys, patch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(seq_sim.RTL, copy / "rtl" / "didt_seq.sv")
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    figures = run_real(monkeypatch, tmp_path, capsys, copy / "rtl" / "didt_seq.sv")
    assert int(figures["failures"]) + int(figures["unknown_outputs"]) > 0
