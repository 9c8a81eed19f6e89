import math

import klayout.db as db
import pytest

from layout import margins


def boxes(*corners):
    return [db.DBox(*corner) for corner in corners]


# TIE DISTANCE
def test_tie_distance_to_far_corner():
    # The far corners of a 10 x 1 um N+ strip lie 10.5 um from a tie 0.5 um to its left.
    found = margins.tie_distance(boxes((0, 0, 10, 1)), boxes((-1, 0, -0.5, 1)))
    assert found == pytest.approx(10.5, abs=0.01)


def test_tie_distance_is_euclidean():
    # The corner (4, 3) lies 5 um from a tie at the origin, not 4 or 7 um.
    found = margins.tie_distance(boxes((0, 0, 4, 3)), boxes((-0.5, -0.5, 0, 0)))
    assert found == pytest.approx(5.0, abs=0.01)


def test_tie_distance_finds_the_middle_between_two_ties():
    # Ties at both ends of a 30 um strip leave its middle 15.5 um from either.
    found = margins.tie_distance(boxes((0, 0, 30, 1)), boxes((-1, 0, -0.5, 1), (30.5, 0, 31, 1)))
    assert found == pytest.approx(15.5, abs=0.03)


def test_tie_distance_worst_strip_in_both_orders():
    ties = boxes((-1, -20, -0.5, 20))
    near, far = (0, 0, 3, 1), (0, 5, 12, 6)
    assert margins.tie_distance(boxes(near, far), ties) == pytest.approx(12.5, abs=0.01)
    assert margins.tie_distance(boxes(far, near), ties) == pytest.approx(12.5, abs=0.01)


def test_tie_distance_over_the_rule_fails():
    found = margins.tie_distance(boxes((0, 0, 25, 0.5)), boxes((-1, 0, -0.5, 0.5)))
    assert found == pytest.approx(25.5, abs=0.01)
    assert margins.TIE_DISTANCE - found < 0


def test_tie_distance_takes_regions_in_database_units():
    n_plus = db.Region(db.Box(0, 0, 8000, 500))
    ties = db.Region(db.Box(-600, 0, -500, 500))
    assert margins.tie_distance(n_plus, ties) == pytest.approx(8.5, abs=0.01)


def test_tie_distance_without_input_fails():
    with pytest.raises(margins.MarginError):
        margins.tie_distance(boxes((0, 0, 1, 1)), [])
    with pytest.raises(margins.MarginError):
        margins.tie_distance(None, boxes((0, 0, 1, 1)))
    with pytest.raises(margins.MarginError):
        margins.tie_distance(db.Region(), boxes((0, 0, 1, 1)))


def test_tie_distance_garbled_input_fails():
    with pytest.raises(margins.MarginError):
        margins.tie_distance([db.DBox(0, 0, 0, 1)], boxes((2, 0, 3, 1)))
    with pytest.raises(margins.MarginError):
        margins.tie_distance(["0 0 1 1"], boxes((2, 0, 3, 1)))
    with pytest.raises(margins.MarginError):
        margins.tie_distance(boxes((0, 0, 1, 1)), boxes((2, 0, 3, 1)), step=0)


# SPACE BESIDE WIDE LINES
def test_space_beside_a_wide_line():
    # A 1 um line with a thin line 0.3 um above it over 5 um.
    metal = boxes((0, 0, 10, 1), (2, 1.3, 7, 1.46))
    assert margins.wide_space(metal, 0.3, 1.0) == pytest.approx(0.3)


def test_space_between_thin_lines_is_left_out():
    # Two 0.2 um lines 0.19 um apart over 5 um, and the wide line 0.45 um from the upper one.
    metal = boxes((0, 0, 10, 1), (0, 1.45, 5, 1.65), (0, 1.84, 5, 2.04))
    assert margins.wide_space(metal, 0.3, 1.0) == pytest.approx(0.45)


def test_short_run_is_left_out():
    # A pad 0.2 um from the wide line over 0.5 um counts only when the run limit is below 0.5 um.
    metal = boxes((0, 0, 10, 1), (3, 1.2, 3.5, 1.6), (5, 1.5, 9, 1.7))
    assert margins.wide_space(metal, 0.3, 1.0) == pytest.approx(0.5)
    assert margins.wide_space(metal, 0.3, 0.4) == pytest.approx(0.2)


def test_width_limit_is_exclusive():
    # A 0.3 um line is not wider than 0.3 um, a 0.31 um line is.
    assert margins.wide_space(boxes((0, 0, 10, 0.3), (0, 0.5, 10, 0.7)), 0.3, 1.0) == math.inf
    assert margins.wide_space(boxes((0, 0, 10, 0.31), (0, 0.51, 10, 0.71)), 0.3, 1.0) == pytest.approx(0.2)


def test_smallest_space_in_both_orders():
    wide = (0, 0, 20, 2)
    above, below = (0, 2.4, 10, 2.6), (5, -0.6, 15, -0.3)
    assert margins.wide_space(boxes(wide, above, below), 0.39, 1.0) == pytest.approx(0.3)
    assert margins.wide_space(boxes(below, above, wide), 0.39, 1.0) == pytest.approx(0.3)


def test_notch_of_a_wide_line_counts():
    # A U-shaped wide line whose arms are 0.2 um apart over 3 um.
    metal = boxes((0, 0, 1, 4), (1.2, 0, 2.2, 4), (0, -1, 2.2, 0))
    assert margins.wide_space(metal, 0.3, 1.0) == pytest.approx(0.2)


def test_space_under_the_rule_fails():
    metal = boxes((0, 0, 12, 12), (0, 12.5, 12, 12.8))
    assert margins.wide_space(metal, 10.0, 10.0) == pytest.approx(0.5)
    assert margins.wide_space(metal, 10.0, 10.0) < 0.6


def test_nothing_within_reach():
    assert margins.wide_space(boxes((0, 0, 10, 1), (0, 4, 10, 5)), 0.3, 1.0) == math.inf


def test_wide_space_without_input_fails():
    with pytest.raises(margins.MarginError):
        margins.wide_space([], 0.3, 1.0)
    with pytest.raises(margins.MarginError):
        margins.wide_space(None, 0.3, 1.0)
    with pytest.raises(margins.MarginError):
        margins.wide_space(boxes((0, 0, 10, 1)), 0, 1.0)
    with pytest.raises(margins.MarginError):
        margins.wide_space([(0, 0, 10, 1)], 0.3, 1.0)
