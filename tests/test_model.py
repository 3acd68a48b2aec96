"""Sampled-loop model on cases with known answers"""

from dataclasses import replace

import numpy as np
import pytest

from ldo import model

FLAT = replace(model.CORNERS["typ"], slope=0.0)


def test_deadbeat_loop_has_its_poles_at_the_origin():
    # α_s = α_t cancels the solver's pole, and a = 2, b = 1 puts both loop poles at 0
    roots = np.roots(model.characteristic(1.0, 0.25, 0.25, 2.0, 1.0))
    assert sorted(np.abs(roots)) == pytest.approx([0.0, 0.0, 1 / 3], abs=1e-6)


def test_root_at_minus_one_where_the_rule_says():
    alpha_s, alpha_t, a, b = 0.25, 0.3, 1.2, 0.9
    r = 4 * (1 - 2 * alpha_s) / ((a + b) * (1 - 2 * alpha_t))
    assert np.polyval(model.characteristic(r, alpha_t, alpha_s, a, b), -1.0) == pytest.approx(0.0, abs=1e-12)
    assert model.radius(r * 1.05, alpha_t, alpha_s, a, b) > 1.0
    assert model.radius(r * 0.95, alpha_t, alpha_s, a, b) < 1.0


def test_headers_switch_alpha_t_into_the_cycle():
    # Ten units from the first update onwards, no load: the first cycle carries 1 - α_t of them
    def load(t):
        return -model.VREF / model.R_LADDER

    run = model.simulate(model.CHOSEN, FLAT, "fast", load, 2, vout0=0.9, units0=0, k0=160)
    unit_step = 10 * FLAT.unit_current * 10e-9 / model.C_LOAD
    alpha_t = FLAT.update_ns / 10.0
    first = run.vout[model.SUBSTEPS["fast"]] - 0.9
    assert first - model.R_GRID * 10 * FLAT.unit_current == pytest.approx((1 - alpha_t) * unit_step, rel=2e-2)


def test_loop_held_at_the_clamp_stays_there():
    # q = 8 every cycle: k never leaves 0, and R4's case leaves it at 0
    solver = model.Solver(model.CHOSEN, start=False)
    assert all(solver.step(8)[0] == 0 for _ in range(10))
    solver = model.Solver(model.CHOSEN, start=False)
    for q in (4, 3, 7, 6, 6, 5, 5, 4):
        k, _ = solver.step(q, gs_fast=667)
    assert k == 0


def test_clamp_returns_only_what_was_applied():
    # From k = 30 sixteenths a level of -T3 clamps at 0; the next b share returns at most 30
    solver = model.Solver(model.CHOSEN, start=False)
    solver.step(4, gs_fast=667)
    levels = model.table(model.CHOSEN.fast, 667)
    solver.k = solver.k_last = 30
    solver.step(4, gs_fast=667)
    assert solver.step(5, gs_fast=667)[0] == 0
    k, _ = solver.step(4, gs_fast=667)
    assert 0 < k <= 30 + levels[3]


def test_soft_start_ramps_then_hands_over():
    solver = model.Solver(model.CHOSEN)
    ramp = [solver.step(0)[0] for _ in range(4)]
    first = model.CHOSEN.eco.start_step
    step = model.CHOSEN.fast.start_step
    # The first two cycles run in economy mode, because the pin and mode registers clear with reset
    assert ramp == [first, 2 * first, 2 * first + step, 2 * first + 2 * step]
    assert solver.step(2)[0] == ramp[-1] + model.CHOSEN.fast.start_slow_step
    solver.step(4)
    assert not solver.starting


def test_steady_output_at_an_exact_unit_load_sits_still():
    # A load of exactly ten units with a flat unit current needs no correction at all
    figures = model.steady_figures(model.CHOSEN, FLAT, "fast", 10 * FLAT.unit_current - 0.9 / model.R_LADDER)
    assert figures["ripple_mv"] < 0.1
    assert figures["error_mv"] < 1.0


def test_first_cut_misses_and_the_chosen_structure_settles_at_typical():
    first = model.step_figures(model.FIRST_CUT, model.CORNERS["fast"], "fast", 0.5e-3, 4.5e-3, phases=4)
    chosen = model.step_figures(model.CHOSEN, model.CORNERS["typ"], "fast", 0.5e-3, 4.5e-3, phases=4)
    assert first["settle"] > 6
    assert chosen["settle"] <= 6
    assert 40 < chosen["droop_mv"] < 95


def test_ladder_lag_holds_back_the_first_correction():
    # A 4 mA step drops vout by about 35 mV before the next edge. Without a lag the next
    # sample corrects, and behind a 50 ns lag the comparators still read the dead zone.
    def sample_after_step(lag):
        corner = replace(FLAT, lag_ns=(lag,) * 8)
        run, step, _ = model.step_run(model.CHOSEN, corner, "fast", 0.5e-3, 4.5e-3, 0.3e-9, hold=2, warm=5)
        edge = int(np.ceil(step / 10e-9))
        return run.units[edge - 1], run.units[edge]

    before, after = sample_after_step(0.0)
    assert after >= before + 10
    before, after = sample_after_step(50.0)
    assert abs(after - before) <= 1


def test_comparators_see_vout_through_a_first_order_lag():
    # vout held at 920 mV with the units in reset and the load balanced; the lagging taps start
    # at 900 mV and close the gap as exp(-t / lag), the lower four with 5 ns and the upper with 2 ns
    corner = replace(FLAT, lag_ns=(5.0,) * 4 + (2.0,) * 4)
    units = 10

    def load(t):
        return units * corner.unit_current - 0.92 / corner.string_ohm

    run = model.simulate(model.CHOSEN, corner, "fast", load, 4, vout0=0.92, units0=units, reset_cycles=4, taps0=0.90)
    assert np.ptp(run.vout) < 1e-9
    for n, seen in enumerate(run.seen):
        assert seen[:4] == pytest.approx(0.92 - 0.02 * np.exp(-n * 10.0 / 5.0), abs=1e-9)
        assert seen[4:] == pytest.approx(0.92 - 0.02 * np.exp(-n * 10.0 / 2.0), abs=1e-9)


def test_deadbeat_loop_answers_a_load_step_in_one_cycle():
    # a = 2, b = 1 and α_s = α_t at r = 1: one cycle of error, then none
    error = model.linear_response(1.0, 0.25, 0.25, 2.0, 1.0, 12)
    assert error[1] == pytest.approx(1.0)
    assert np.abs(error[2:]) == pytest.approx(np.zeros(11), abs=1e-12)


def test_loop_on_the_z_minus_one_rule_swings_at_half_the_clock():
    # On the rule the root at -1 neither grows nor decays, so the error alternates in sign
    alpha_s, alpha_t, a, b = 0.25, 0.3, 1.2, 0.9
    r = 4 * (1 - 2 * alpha_s) / ((a + b) * (1 - 2 * alpha_t))
    error = model.linear_response(r, alpha_t, alpha_s, a, b, 200)
    late = error[-20:] - np.mean(error[-20:])
    assert np.all(np.sign(late[1:]) == -np.sign(late[:-1]))
    assert np.max(np.abs(late[-10:])) / np.max(np.abs(late[:10])) == pytest.approx(1.0, abs=0.02)
    assert np.max(np.abs(model.linear_response(0.95 * r, alpha_t, alpha_s, a, b, 400)[-20:])) < 0.05
    assert np.max(np.abs(model.linear_response(1.05 * r, alpha_t, alpha_s, a, b, 400)[-20:])) > 10


def test_loop_held_at_the_clamp_keeps_vout_above_vref():
    # 0.1 mA at the fast corner is under one unit, so k rests near 0 and the mean stays high
    figures = model.steady_figures(model.CHOSEN, model.CORNERS["fast"], "fast", 0.1e-3)
    assert figures["signed_mv"] > -6.0


def test_offset_moves_the_trip_of_its_comparator():
    # vout held 10 mV above vref: comparator 4 (about +7 mV) trips, unless 5 mV of offset lifts it past 10 mV
    def count(offsets):
        corner = replace(FLAT, thresholds_mv=(-60, -30, -15, -5, 7, 17, 33, 63), offsets_mv=offsets, lag_ns=(0.0,) * 8)
        return int(np.count_nonzero(0.010 > model.comparator_thresholds(corner)))

    assert count((0.0,) * 8) == 5
    assert count((0, 0, 0, 0, 5.0, 0, 0, 0)) == 4
    assert count((0, 0, 0, -6.0, 0, 0, 0, 0)) == 5


def test_noise_is_drawn_from_its_named_seed():
    noisy = replace(model.CORNERS["typ"], noise_mv=2.0)
    first = model.steady_figures(model.CHOSEN, noisy, "fast", 2e-3)
    again = model.steady_figures(model.CHOSEN, noisy, "fast", 2e-3)
    assert first == again
    assert model.seed_number("comparator-noise") != model.seed_number("comparator-offsets")


def test_latch_after_clk_cmp_answers_a_cycle_late():
    # A step right after an edge is first answered at the next edge, or one later when late
    def first_answer(latch_ns):
        corner = replace(FLAT, lag_ns=(0.0,) * 8, latch_ns=latch_ns, compare_ns=1.2)
        run, step, _ = model.step_run(model.CHOSEN, corner, "fast", 0.5e-3, 4.5e-3, 0.3e-9, hold=4, warm=5)
        units = np.array(run.units)
        return int(np.argmax(units > units[4] + 5))

    assert first_answer(0.5) == 6
    assert first_answer(1.5) == 7


def test_reset_cycles_hold_the_soft_start_back():
    def first_unit(reset_cycles):
        run = model.simulate(model.CHOSEN, FLAT, "fast", lambda t: 1e-3, 12, vout0=0.8, start=True,
                             reset_cycles=reset_cycles)
        return run.units.index(1)

    assert first_unit(2) == first_unit(0) + 2


def test_economy_half_unit_delivers_half_a_unit_a_cycle():
    # k = 10.5 units held in economy mode: the top unit conducts from the fall of clk_upd to its
    # next rise, so over whole cycles the array delivers 10.5 units
    def load(t):
        return -model.VREF / model.R_LADDER

    run = model.simulate(model.CHOSEN, FLAT, "eco", load, 4, vout0=0.9, units0=10, k0=168)
    period = model.PERIOD["eco"]
    substeps = model.SUBSTEPS["eco"]
    unit_step = FLAT.unit_current * period / model.C_LOAD
    # The comparators see vout rise through the run, which moves k, so take the first two cycles,
    # whose count is set before the first decision reaches the headers
    rise = run.vout[substeps] - run.vout[0]
    assert rise == pytest.approx(10.5 * unit_step, rel=2e-2)
    assert run.units[0] == 10


def test_half_unit_follows_the_mode_after_the_edge():
    solver = model.Solver(model.CHOSEN, start=False)
    solver.k = solver.k_last = 168
    solver.step(4, fast=False, gs_fast=667)
    solver.step(4, fast=False, gs_fast=667)
    solver.step(4, fast=False, gs_fast=667)
    assert solver.half == 1
    solver.step(4, fast=True, gs_fast=667)
    solver.step(4, fast=True, gs_fast=667)
    assert solver.half == 0
