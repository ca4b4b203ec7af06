import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import wire_budget  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "wire_budget")
HIERARCHY = os.path.join(ROOT, "circuit", "didt_core.spice")


def case(name):
    return os.path.join(CASES, name)


def rows_of(macro="didt_core.spice", leaves=CASES):
    return {net: (total, own, top) for net, total, own, top, _ in wire_budget.shares(case(macro), HIERARCHY, leaves)}


# KNOWN ANSWERS
def test_top_share_is_macro_less_leaves():
    rows = rows_of()
    assert rows["coilp"] == pytest.approx((16.6, 14.6, 2.0))
    assert rows["coiln"] == pytest.approx((18.5, 15.5, 3.0))
    assert rows["s2n"] == pytest.approx((19.0, 11.5, 7.5))


def test_every_leaf_on_a_net_counts():
    rows = rows_of()
    assert rows["nbias"] == pytest.approx((110.0, 90.0, 20.0))
    assert rows["outp"] == pytest.approx((21.0, 14.0, 7.0))


def test_coupling_counts_on_both_nets():
    rows = rows_of()
    assert rows["s2p"] == pytest.approx((21.0, 20.0, 1.0))


def test_over_budget_fails(capsys):
    status = wire_budget.main(["--macro", case("didt_core.spice"), "--leaves", CASES, "--hierarchy", HIERARCHY])
    assert status == 1
    assert "| s2n | 19.00 | 11.50 | 7.50 | 6 | over |" in capsys.readouterr().out


def test_within_budget_passes(capsys):
    status = wire_budget.main(["--macro", case("within_core.spice"), "--leaves", CASES, "--hierarchy", HIERARCHY])
    assert status == 0
    assert "| s2n | 14.00 | 11.50 | 2.50 | 6 | within |" in capsys.readouterr().out


def test_dac_load_adds_its_own_to_the_top_share():
    loads = {net: rest for net, *rest in wire_budget.dac_loads(case("within_core.spice"), HIERARCHY, CASES)}
    assert loads["s1p"] == pytest.approx([3.0, 1.0, 4.0, 10])
    assert loads["s1n"] == pytest.approx([3.5, 0.5, 4.0, 10])


def test_dac_load_over_budget_fails(tmp_path, capsys):
    for name in os.listdir(CASES):
        shutil.copy(case(name), tmp_path / name)
    heavy = tmp_path / "within_core.spice"
    heavy.write_text(heavy.read_text().replace("Cw3 s1p vss 1.8e-14", "Cw3 s1p vss 2.45e-14"))
    status = wire_budget.main(["--macro", str(heavy), "--leaves", str(tmp_path), "--hierarchy", HIERARCHY])
    assert status == 1
    assert "| s1p | 3.00 | 7.50 | 10.50 | 10 | over |" in capsys.readouterr().out


# BROKEN INPUTS
def test_garbled_value_fails():
    with pytest.raises(wire_budget.NetlistError, match="2.1x-14"):
        rows_of("garbled_core.spice")


def test_net_missing_from_macro_fails():
    with pytest.raises(wire_budget.NetlistError, match="nbias"):
        rows_of("no_nbias_core.spice")


def test_missing_macro_fails(capsys):
    status = wire_budget.main(["--macro", case("absent.spice"), "--leaves", CASES, "--hierarchy", HIERARCHY])
    assert status == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_leaf_netlist_fails(tmp_path):
    for name in os.listdir(CASES):
        if name != "didt_clamp.spice":
            shutil.copy(case(name), tmp_path / name)
    with pytest.raises(wire_budget.NetlistError, match="didt_clamp"):
        rows_of(leaves=str(tmp_path))


def test_subckt_without_ends_fails(tmp_path):
    cut = tmp_path / "didt_core.spice"
    cut.write_text("\n".join(open(case("didt_core.spice")).read().splitlines()[:-1]) + "\n")
    with pytest.raises(wire_budget.NetlistError, match="no .ends"):
        wire_budget.shares(str(cut), HIERARCHY, CASES)


# ONE NETLIST FOR THE MACRO AND ITS LEAVES
def combined(tmp_path, macro="didt_core.spice"):
    path = tmp_path / "cells.spice"
    names = [macro] + [f"{cell}.spice" for cell in wire_budget.LEAVES]
    path.write_text("\n".join(open(case(name)).read() for name in names))
    return str(path)


def test_shares_in_one_netlist(tmp_path):
    shares = wire_budget.shares_in(combined(tmp_path), HIERARCHY, ("coilp", "s2n", "nbias"))
    assert shares == pytest.approx({"coilp": 2.0, "s2n": 7.5, "nbias": 20.0})


def test_shares_in_one_netlist_without_a_leaf_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(open(case("didt_core.spice")).read() + open(case("didt_stage1.spice")).read())
    with pytest.raises(wire_budget.NetlistError, match="didt_bias"):
        wire_budget.shares_in(str(path), HIERARCHY, ("coilp",))
