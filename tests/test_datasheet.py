"""Datasheet rows and their kinds"""

from ldo import datasheet


def test_benches_with_the_drawn_bank_are_found_through_their_includes():
    benches = datasheet.bank_benches("ldo")
    assert {"step_fast", "startup", "quiescent", "comparator_offset"} <= benches
    assert not {"delay_line", "unit_current", "solver_bench"} & benches


def test_schematic_runs_with_the_bank_are_marked_as_mixed():
    assert datasheet.kind("droop_fast", "schematic", with_bank=True) == "extracted bank, other blocks schematic"
    assert datasheet.kind("update_clock_slow_cold", "schematic") == "schematic"
    assert datasheet.kind("comparator_offset", "layout") == "extracted"
    assert datasheet.kind("ripple", "schematic", with_bank=True) == "model"


def test_markdown_table_escapes_bars():
    table = datasheet.markdown(["Row", "Limit"], [["a|b", "at most 1"]])
    assert table.splitlines()[2] == "| a\\|b | at most 1 |"
