# ----------------------------------------------------------------------------
# test_set_design.py: points of the SET release and their exclusion
# ----------------------------------------------------------------------------

from collections import Counter

import pytest

from siqra import set_design
from siqra.set_design import LETS, SetDesignError, clear, clear_let

SUPPLIES = (1.20, 1.14, 1.08)


def test_training_grid_is_792_points():
    points = set_design.training_points(SUPPLIES)
    assert len(points) == 792
    assert Counter(point.gate for point in points) == {"inv": 2 * 4 * 33, "nand2": 4 * 2 * 33, "nor2": 4 * 2 * 33}
    assert {point.let for point in points} == set(LETS)


def test_thresholds_are_one_for_each_gate_strike_vector_drive_and_supply():
    assert len(set_design.threshold_points(SUPPLIES)) == 72


# ----------------------------------------------------------------------------
# Exclusion: 2% of the range, on both sides of a training value
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("let, taken", [
    (10.765, False),  # ln(10.765 / 10) = 0.07372, inside 2% of ln 40 (0.07378)
    (10.766, True),   # 0.07381, just outside
    (9.289, False),   # ln(10 / 9.289) = 0.07375, inside
    (9.288, True),    # 0.07386, just outside
])
def test_let_exclusion_is_two_percent_of_the_log_range_on_both_sides(let, taken):
    assert clear_let(let) is taken


def test_let_between_low_training_values_is_taken_where_the_linear_rule_took_none():
    assert clear_let(1.25) and clear_let(2.45) and clear_let(4.0)
    assert not any(clear(value / 100, LETS, 1.0, 40.0, 3) for value in range(100, 378))


@pytest.mark.parametrize("offset, taken", [(0.0023, False), (0.0024, True), (0.0025, True)])
@pytest.mark.parametrize("side", [-1, 1])
def test_supply_exclusion_just_inside_at_and_just_outside_on_both_sides(offset, taken, side):
    assert clear(1.14 + side * offset, SUPPLIES, 1.08, 1.20, 4) is taken


def test_value_outside_the_range_is_never_taken():
    assert not clear_let(40.5) and not clear_let(0.95)
    assert not clear(1.0795, SUPPLIES, 1.08, 1.20, 4)


# ----------------------------------------------------------------------------
# Held-out points
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def held():
    return set_design.held_out_points(SUPPLIES)


def test_held_out_points_are_eight_a_gate_strike_and_vector_and_four_a_bench_corner(held):
    labels = Counter(point.design for point in held)
    assert labels == {"held-out": 80, "bench tt_025C_1v11": 40, "bench tt_025C_1v17": 40}
    groups = Counter((point.gate, point.strike.vector_text) for point in held if point.design == "held-out")
    assert set(groups.values()) == {8} and len(groups) == 10


def test_every_held_out_coordinate_clears_the_training_values(held):
    for point in held:
        assert clear_let(point.let)
        assert clear(point.vdd, SUPPLIES, 1.08, 1.20, 4)
        assert 1.0 <= point.let <= 40.0


def test_held_out_lets_reach_below_the_third_training_value(held):
    assert min(point.let for point in held) < LETS[1]
    assert sum(point.let < 3.78 for point in held) > 20


def test_bench_points_lie_at_their_corners_with_drawn_drives(held):
    bench = [point for point in held if point.design.startswith("bench")]
    assert {point.vdd for point in bench} == {1.11, 1.17}
    assert {point.drive for point in bench if point.gate == "inv"} <= {1, 2, 4, 8}
    assert len({point.drive for point in bench if point.gate == "inv"}) > 1


def test_draws_are_fixed_by_their_seeds(held):
    again = set_design.held_out_points(SUPPLIES)
    assert [point.key for point in again] == [point.key for point in held]


def test_bench_corner_on_a_training_supply_fails(monkeypatch):
    monkeypatch.setattr(set_design, "BENCH_CORNERS", (("tt_025C_1v14", 1.14),))
    with pytest.raises(SetDesignError, match="tt_025C_1v14 lies within 2%"):
        set_design.held_out_points(SUPPLIES)
