# Bench controls generated from the trim table

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import controls  # noqa: E402

TABLE = "localparam logic [31:0] TRIM_TABLE = {4'd13, 4'd11, 4'd10, 4'd8, 4'd7, 4'd5, 4'd4, 4'd2};"


def test_table_reads_temp_code_zero_first():
    assert controls.read_table(TABLE) == [2, 4, 5, 7, 8, 10, 11, 13]


def test_table_order_is_not_sorted_for_it():
    swapped = TABLE.replace("4'd13, 4'd11", "4'd11, 4'd13")
    assert controls.read_table(swapped)[-2:] == [13, 11]


@pytest.mark.parametrize("text", [
    "",
    "localparam logic [31:0] TRIM_TABLE = {4'd13, 4'd11, 4'd10};",
    "localparam logic [31:0] TRIM_TABLE = {4'd13, 4'd11, 4'd10, 4'd8, 4'd7, 4'd5, 4'd4, 8'd2};",
    "localparam logic [31:0] TRIM_TABLE = {4'd13, 4'd11, 4'd10, 4'd8, 4'd7, 4'd5, 4'd4, 4'd16};",
])
def test_bad_table_fails(text):
    with pytest.raises(ValueError):
        controls.read_table(text)


def test_rendered_table_picks_each_code():
    text = controls.render([2, 4, 5, 7, 8, 10, 11, 13])
    assert ".func table_trim(c) {c < 0.5 ? 2 : c < 1.5 ? 4 :" in text
    assert ".ends bench_logic" in text and text.rstrip().endswith(".ends bench_trim")


def test_committed_controls_match_the_rtl():
    committed = (ROOT / "benches" / "controls.spice").read_text()
    assert committed == controls.render(controls.read_table((ROOT / "rtl" / "epicascode_ctrl.sv").read_text()))
