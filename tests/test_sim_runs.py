import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import sim_runs  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


# WRDATA TABLES
def test_table_columns_by_name():
    table = sim_runs.read_table(case("wave_good.txt"), ("time", "v(ready)", "v(pd)"))
    assert table["time"] == [0, 1e-7, 1.1e-7, 8e-7]
    assert table["v(pd)"] == [1.2, 1.2, 0, 0]
    assert table["v(ready)"] == [0, 0, 0, 1.2]


def test_table_missing_column_fails():
    with pytest.raises(ValueError, match="v\\(outp\\)"):
        sim_runs.read_table(case("wave_good.txt"), ("time", "v(outp)"))


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_short_row.txt"])
def test_table_garbled_fails(name):
    with pytest.raises(ValueError):
        sim_runs.read_table(case(name), ("time", "v(pd)"))


def test_table_empty_or_missing_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError):
        sim_runs.read_table(empty, ("time",))
    with pytest.raises(OSError):
        sim_runs.read_table(tmp_path / "absent.txt", ("time",))


def test_pairs():
    frequency, relative = sim_runs.read_pairs(case("response_good.txt"))
    assert frequency[0] == 1e6
    assert relative[-1] == -2.5


def test_pairs_garbled_fails():
    with pytest.raises(ValueError):
        sim_runs.read_pairs(case("response_garbled.txt"))


# PRINTED FIGURES
def test_figure_read():
    text = "vd_final            =  -2.98e-13\nfinal_offset_mv = -2.9821e-10\nbw_mhz = 832.76\n"
    assert sim_runs.read_figure(text, "final_offset_mv") == pytest.approx(-2.9821e-10)
    assert sim_runs.read_figure(text, "bw_mhz") == pytest.approx(832.76)


@pytest.mark.parametrize("text", ["bw_mhz = 1\nbw_mhz = 2\n", "f3db = 8e8\n", "bw_mhz = nan\n", "bw_mhz = 8.3.2\n"])
def test_figure_missing_repeated_or_garbled_fails(text):
    with pytest.raises(ValueError):
        sim_runs.read_figure(text, "bw_mhz")


# CROSSINGS
def test_falling_crossing_interpolates():
    # 1.2 V falling to 0 between 100 and 110 ns passes 0.6 V at 105 ns, 0.3 V at 107.5 ns.
    times = [0, 100e-9, 110e-9, 200e-9]
    values = [1.2, 1.2, 0.0, 0.0]
    assert sim_runs.falling_crossing(times, values, 0.6) == pytest.approx(105e-9, abs=1e-15)
    assert sim_runs.falling_crossing(times, values, 0.3) == pytest.approx(107.5e-9, abs=1e-15)


def test_falling_crossing_skips_rising_edge():
    times = [0, 10e-9, 20e-9, 30e-9]
    values = [0.0, 1.2, 1.2, 0.0]
    assert sim_runs.falling_crossing(times, values, 0.6) == pytest.approx(25e-9, abs=1e-15)


def test_no_fall_fails():
    with pytest.raises(ValueError):
        sim_runs.falling_crossing([0, 1, 2], [0.0, 0.6, 1.2], 0.6)


# NETLIST NOTE
def test_note_names_the_kept_blocks():
    config = {"library": {"cells": ["didt_bias", "didt_clamp"]},
              "cell": [{"name": "didt_bias", "layout": "build/gds/didt_bias.gds"}]}
    assert sim_runs.netlist_note(config) == "extracted layouts, didt_clamp from the schematic"


def test_note_with_every_cell_drawn():
    config = {"library": {"cells": ["didt_core", "didt_bias"]},
              "cell": [{"name": "didt_core", "layout": "build/gds/didt_core.gds"},
                       {"name": "didt_bias", "layout": "build/gds/didt_bias.gds"}]}
    assert sim_runs.netlist_note(config) == "extracted layouts of every drawn cell"


def test_note_without_layouts():
    assert sim_runs.netlist_note({"library": {"cells": ["didt_bias"]}}) == "schematic only"


def test_note_without_cells_fails():
    with pytest.raises(ValueError):
        sim_runs.netlist_note({})


def test_config_holds_included_rows():
    names = {row["name"] for row in sim_runs.load_config()["spec"]}
    assert {"sensitivity_mismatch", "wake_settle_mismatch"} <= names
