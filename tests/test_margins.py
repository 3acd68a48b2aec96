"""Margins calculation"""

from dataclasses import replace

import numpy as np
import pytest

from ldo import margins, model


def test_draws_are_fixed_named_and_scale_with_the_sigma():
    assert len(margins.DRAWS) >= 20
    assert len(set(margins.DRAWS)) == len(margins.DRAWS)
    first = margins.offsets_mv(margins.DRAWS[0])
    assert first == margins.offsets_mv(margins.DRAWS[0])
    assert first != margins.offsets_mv(margins.DRAWS[1])
    assert margins.offsets_mv(margins.DRAWS[0], sigma=2 * margins.OFFSET_SIGMA_MV) == pytest.approx(
        tuple(2 * x for x in first))

    # Twenty draws of eight comparators land near the sigma they were drawn from
    spread = np.std([margins.offsets_mv(draw) for draw in margins.DRAWS])
    assert spread == pytest.approx(margins.OFFSET_SIGMA_MV, rel=0.2)


def test_another_threshold_set_keeps_each_comparators_measured_shift():
    corner = margins.CORNERS["typ"]
    wider = (-72.0, -36.0, -18.0, -9.0, 9.0, 18.0, 36.0, 72.0)
    moved = margins.with_thresholds(corner, wider)
    shifts = np.array(corner.thresholds_mv) - np.array(margins.NOMINAL_MV)
    assert np.array(moved.thresholds_mv) == pytest.approx(np.array(wider) + shifts)
    assert margins.with_thresholds(corner, margins.NOMINAL_MV).thresholds_mv == pytest.approx(corner.thresholds_mv)


def test_a_set_is_read_with_its_negative_half_mirrored():
    nominal, mode = margins.parse_set("8,18,34,64:80,48,20,6:3,5,5,7")
    assert nominal == (-64, -34, -18, -8, 8, 18, 34, 64)
    assert mode.levels == (80, 48, 20, 6)
    assert mode.b_eighths == (3, 5, 5, 7)
    assert mode.alpha_s == model.CHOSEN.fast.alpha_s


def test_offsets_that_widen_the_dead_zone_widen_the_ripple():
    # Inner comparators pushed 5 mV outward leave a zone of about 22 mV, which vout wanders across
    corner = margins.CORNERS["typ"]
    wider = replace(corner, offsets_mv=(0.0, 0.0, 0.0, -5.0, 5.0, 0.0, 0.0, 0.0))
    clean = margins.case_figures(model.CHOSEN, corner, phases=0)
    wandering = margins.case_figures(model.CHOSEN, wider, phases=0)
    assert wandering["ripple_mv"] > clean["ripple_mv"] + 5
