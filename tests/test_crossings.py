import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_rows_keep_their_order_limit_and_status():
    rows = crossings.read_rows(CASES / "crossings_good")
    assert [row["row"] for row in rows] == ["bandwidth", "coil_resonance"]
    assert rows[0]["limit"] == "at least 300"
    assert rows[0]["status"].startswith("met")
    assert rows[1]["status"].startswith("missed")
    assert float(rows[1]["value"]) == pytest.approx(2.623)


@pytest.mark.parametrize("case", ["crossings_short", "crossings_garbled"])
def test_mismatched_or_garbled_tables_fail(case):
    with pytest.raises(crossings.RunError):
        crossings.read_rows(CASES / case)


def test_missing_files_fail(tmp_path):
    with pytest.raises(OSError):
        crossings.read_rows(tmp_path)


def test_schematic_blocks_are_read_from_the_last_line():
    output = "row sensitivity, met on the schematic\nNot a sign-off. Schematic of sg13g2_buf_1, didt_clamp; runs in x\n"
    assert crossings.schematic_blocks(output) == "sg13g2_buf_1, didt_clamp"


@pytest.mark.parametrize("output", ["", "row sensitivity, met\n", "Not a sign-off. Schematic of a; x\n" * 2])
def test_missing_or_repeated_block_list_fails(output):
    with pytest.raises(crossings.RunError):
        crossings.schematic_blocks(output)


def test_a_run_with_no_schematic_block_says_none():
    output = "row bias_stability, met\nNot a sign-off. Configured netlists; runs in x\n"
    assert crossings.schematic_blocks(output) == "none"


def test_an_unknown_closing_line_fails():
    with pytest.raises(crossings.RunError):
        crossings.schematic_blocks("Not a sign-off. Something else; runs in x\n")
