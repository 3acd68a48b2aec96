"""Rows and results of signoff sim runs"""

import tomllib

from ldo import runs


def test_corner_row_keeps_the_source_bounds_at_one_corner():
    source = runs.spec_rows("signoff/ldo.toml")["droop_fast"]
    row = tomllib.loads("\n".join(runs.corner_row("droop_fast_slow", source, "slow")))["spec"][0]
    assert row["figure"] == "step_fast.droop_mv"
    assert row["max"] == source["max"]
    assert row["corners"] == ["slow"]
    assert "stretch" not in row
    measured = tomllib.loads("\n".join(runs.corner_row("seen", {"figure": "a.b"}, "typ", stretch=True)))["spec"][0]
    assert measured["stretch"] is True and "max" not in measured


def test_results_read_values_by_corner_and_status_by_row(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "settle_fast_slow,slow ld_level=0,8.0,cycles,extracted\n"
                                     "settle_fast_typ,typ ld_level=0,5.0,cycles,extracted\n")
    (spec / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                   "|---|---|---|---|---|---|---|---|\n"
                                   "| settle_fast_slow | at most 6 | 8 | cycles | slow ld_level=0 | 8 | 8 | missed |\n"
                                   "| settle_fast_typ | at most 6 | 5 | cycles | typ ld_level=0 | 5 | 5 | met |\n")
    values, status = runs.results(tmp_path)
    assert values[("settle_fast_slow", "slow")] == 8.0
    assert not runs.met(status["settle_fast_slow"])
    assert runs.met(status["settle_fast_typ"])
