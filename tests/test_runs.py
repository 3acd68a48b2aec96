"""Rows and results of signoff sim runs"""

import tomllib

from ldo import runs


def test_copied_row_keeps_the_source_bounds_on_its_own_figure():
    source = runs.spec_rows("signoff/ldo.toml")["startup_overshoot"]
    row = tomllib.loads("\n".join(runs.copy_row("startup_no_load_overshoot_mv", source,
                                                 figure="startup_no_load.overshoot_mv")))["spec"][0]
    assert row["figure"] == "startup_no_load.overshoot_mv"
    assert row["about"] == "startup_no_load_overshoot_mv"
    assert row["max"] == source["max"] and row["unit"] == source["unit"]
    assert "stretch" not in row and "corners" not in row
    measured = tomllib.loads("\n".join(runs.copy_row("seen", {"figure": "a.b"}, stretch=True)))["spec"][0]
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
