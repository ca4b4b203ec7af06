import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import seq_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# SLACK OVER CORNERS
def test_worst_slack_is_taken_from_either_corner():
    setup, hold, corners = seq_flow.read_corner_slack(case("seq_flow_slack.rpt"))
    assert setup == pytest.approx(3.7298, abs=1e-9)
    assert hold == pytest.approx(0.0949, abs=1e-9)
    assert corners["fast"]["setup"] == pytest.approx(4.5081, abs=1e-9)


def test_negative_slack_keeps_its_sign():
    setup, hold, _ = seq_flow.read_corner_slack(case("seq_flow_slack_negative.rpt"))
    assert setup == pytest.approx(-0.3, abs=1e-9)
    assert hold == pytest.approx(0.04, abs=1e-9)


def test_corner_order_does_not_matter():
    text = case("seq_flow_slack.rpt").splitlines()
    swapped = "\n".join(text[3:] + text[:3])
    assert seq_flow.read_corner_slack(swapped)[:2] == seq_flow.read_corner_slack("\n".join(text))[:2]


@pytest.mark.parametrize("name", ["seq_flow_slack_short.rpt", "seq_flow_slack_garbled.rpt"])
def test_short_or_garbled_slack_report_fails(name):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_corner_slack(case(name))


@pytest.mark.parametrize("text", [
    "",
    "corner slow\nsetup 1.0\nhold 0.1\n",
    "setup 1.0\nhold 0.1\ncorner slow\ncorner fast\nsetup 1.0\nhold 0.1\n",
    "corner slow\nsetup 1.0\nhold 0.1\ncorner fast\nsetup 1.0\nhold nan\n",
    "corner slow\nsetup 1.0\nsetup 2.0\nhold 0.1\ncorner fast\nsetup 1.0\nhold 0.1\n",
    "corner slow\nsetup 1.0 ns\nhold 0.1\ncorner fast\nsetup 1.0\nhold 0.1\n",
])
def test_incomplete_slack_report_fails(text):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_corner_slack(text)


# ROUTE VIOLATIONS
def test_route_violations_add_shorts_and_antennas():
    assert seq_flow.count_route_violations(case("seq_flow_route_drc.rpt"), case("seq_flow_route.json")) == 3


def test_clean_route_gives_zero():
    metrics = json.dumps({"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0})
    assert seq_flow.count_route_violations("", metrics) == 0


def test_report_and_metrics_that_disagree_fail():
    metrics = json.dumps({"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0})
    with pytest.raises(seq_flow.FlowError, match="lists 2"):
        seq_flow.count_route_violations(case("seq_flow_route_drc.rpt"), metrics)


@pytest.mark.parametrize("metrics", [
    "",
    "{not json",
    "[]",
    json.dumps({"detailedroute__route__drc_errors": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}),
    json.dumps({"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}),
])
def test_missing_or_garbled_route_metrics_fail(metrics):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.count_route_violations("", metrics)


# CLOCK GATE IN THE ROUTED NETLIST
GATED = """module didt_seq (clk, pd);
 sg13g2_nor2b_1 _27_ (.A(pd),
    .B_N(rst_n),
    .Y(run));
 sg13g2_buf_1 place5 (.A(run),
    .X(net4));
 sg13g2_and2_1 clock_gate (.A(clk),
    .B(net4),
    .X(gated_clk));
 sg13g2_buf_2 clkbuf_0_gated_clk (.A(gated_clk),
    .X(clknet_0_gated_clk));
 sg13g2_buf_2 clkbuf_1_0__f_gated_clk (.A(clknet_0_gated_clk),
    .X(clknet_1_0__leaf_gated_clk));
 sg13g2_dfrbpq_1 \\sync[0]$_DFF_PP1_  (.RESET_B(net4),
    .D(_05_),
    .Q(_06_),
    .CLK(clknet_1_0__leaf_gated_clk));
 sg13g2_dfrbpq_1 \\ready$_DFFE_PP0P_  (.RESET_B(net4),
    .D(_07_),
    .Q(ready),
    .CLK(gated_clk));
endmodule
"""


def test_gate_on_the_clock_port_is_found():
    assert seq_flow.check_clock_gate(GATED) == "clock_gate"


def test_gate_inputs_may_be_swapped():
    swapped = GATED.replace(".A(clk),\n    .B(net4)", ".A(net4),\n    .B(clk)")
    assert swapped != GATED
    assert seq_flow.check_clock_gate(swapped) == "clock_gate"


def test_escaped_instance_names_are_read():
    names = [name for _, name, _ in seq_flow.read_instances(GATED)]
    assert "\\sync[0]$_DFF_PP1_" in names


@pytest.mark.parametrize("netlist", [
    GATED.replace("sg13g2_and2_1", "sg13g2_lgcp_1"),
    GATED.replace("sg13g2_and2_1", "sg13g2_and2_2"),
    GATED.replace("endmodule", " sg13g2_and2_1 spare_gate (.A(clk), .B(run), .X(spare));\nendmodule"),
    GATED.replace(".A(clk),\n    .B(net4)", ".A(clknet_0_clk),\n    .B(net4)"),
    GATED.replace(".A(clk),\n    .B(net4)", ".A(clk),\n    .B(clk)"),
    GATED.replace(".A(clk),\n    .B(net4)", ".A(clk),\n    .B(net9)"),
    GATED.replace(".A(clk),\n    .B(net4)", ".B(net4)"),
    GATED.replace(".X(gated_clk));\n sg13g2_buf_2", ".X());\n sg13g2_buf_2"),
    GATED.replace(".CLK(gated_clk)", ".CLK(clk)"),
    GATED.replace(".A(gated_clk),\n    .X(clknet_0_gated_clk)", ".A(clk),\n    .X(clknet_0_gated_clk)"),
    GATED.replace("CLK(", "GATE("),
])
def test_missing_doubled_or_misplaced_gate_fails(netlist):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.check_clock_gate(netlist)


# WHOLE SCRIPT
def test_missing_reports_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert seq_flow.main(["--reports-only"]) == 1
    assert "missing report" in capsys.readouterr().err


def stand_in_tools(folder, make_exit):
    folder.mkdir()
    for name in ("yosys", "openroad", "klayout"):
        (folder / name).write_text("#!/bin/sh\nexit 0\n")
    (folder / "make").write_text(f"#!/bin/sh\necho 'Error: step 5_2_route failed'\nexit {make_exit}\n")
    for tool in folder.iterdir():
        tool.chmod(0o755)
    return folder


def flow_in_stand_ins(tmp_path, monkeypatch, make_exit):
    """A stock flow folder with the platform, the stand-in tools on PATH and a run folder."""
    flow_home = tmp_path / "flow"
    (flow_home / "platforms" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PATH", str(stand_in_tools(tmp_path / "bin", make_exit)))
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


def test_failed_flow_step_fails(tmp_path, monkeypatch, capsys):
    flow_in_stand_ins(tmp_path, monkeypatch, 2)
    assert seq_flow.main([]) == 1
    assert "failed with 2" in capsys.readouterr().err


def test_passing_flow_without_reports_fails(tmp_path, monkeypatch, capsys):
    flow_in_stand_ins(tmp_path, monkeypatch, 0)
    assert seq_flow.main([]) == 1
    assert "missing report" in capsys.readouterr().err


def test_missing_platform_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(stand_in_tools(tmp_path / "bin", 0)))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert seq_flow.main([]) == 1
    assert "no platform" in capsys.readouterr().err


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert seq_flow.main([]) == 1
    assert "not on PATH" in capsys.readouterr().err
