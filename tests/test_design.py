# ----------------------------------------------------------------------------
# test_design.py: training and held-out points of the model
# ----------------------------------------------------------------------------

import random
from collections import Counter

import pytest

from siqra import design
from siqra.design import DesignError, Point

GRID = (1.80, 1.76, 1.65, 1.60, 1.56, 1.44, 1.40, 1.35, 1.28)


@pytest.fixture
def axes():
    return design.axes_of("dfxtp", GRID)


# ----------------------------------------------------------------------------
# Latin hypercube
# ----------------------------------------------------------------------------

def test_latin_hypercube_uses_each_training_value_equally_often(axes):
    points = design.latin_hypercube(axes)
    assert len(points) == design.LHS_POINTS
    for parameter in design.PARAMETERS:
        counts = Counter(point.value(parameter) for point in points)
        assert set(counts) == set(axes[parameter].values), parameter
        assert max(counts.values()) - min(counts.values()) <= 1, parameter
    assert set(Counter(point.load_ff for point in points).values()) == {4}
    assert set(Counter(point.temp_c for point in points).values()) == {4}


def test_latin_hypercube_of_seed_1_is_the_same_on_every_run(axes):
    first, again = design.latin_hypercube(axes), design.latin_hypercube(axes)
    assert first == again
    assert first[:2] == [Point(4, 5.0, 1.35, 125.0, 5.0), Point(1, 50.0, 1.80, -40.0, 35.0)]
    assert design.latin_hypercube(axes, seed=7) != first


def test_every_coordinate_of_a_training_point_is_a_training_value(axes):
    nominal = design.nominal_point(axes)
    for point, _ in design.training_points(axes, nominal):
        for parameter in design.PARAMETERS:
            assert point.value(parameter) in axes[parameter].values, (point, parameter)


# ----------------------------------------------------------------------------
# One-at-a-time sweeps and pair grids
# ----------------------------------------------------------------------------

def test_one_at_a_time_moves_one_parameter_off_the_nominal_point(axes):
    nominal = design.nominal_point(axes)
    swept   = design.one_at_a_time(axes, nominal)
    assert len(swept) == 2 + 3 + 8 + 3 + 4
    for point, label in swept:
        moved = [name for name in design.PARAMETERS if point.value(name) != nominal.value(name)]
        assert moved == [label.removeprefix("one-at-a-time ")]


def test_pair_grids_cover_every_pair_of_knots(axes):
    nominal = design.nominal_point(axes)
    grids   = design.pair_grids(axes, nominal)
    labels  = Counter(label for _, label in grids)
    assert labels == {"pair vdd-tau_f": 12, "pair temp-tau_f": 12, "pair vdd-temp": 9}
    knots = design.pair_knots(axes)
    assert knots["vdd"] == (1.28, 1.56, 1.80)
    assert knots["tau_f"] == (5.0, 10.0, 20.0, 50.0)
    wanted = {(vdd, tau) for vdd in knots["vdd"] for tau in knots["tau_f"]}
    assert {(p.vdd, p.tau_f_ps) for p, label in grids if label == "pair vdd-tau_f"} == wanted


def test_pair_grid_middle_supply_is_the_grid_value_nearest_the_middle():
    axes = design.axes_of("dfxtp", (1.80, 1.60, 1.50, 1.20))
    assert design.pair_knots(axes)["vdd"] == (1.20, 1.50, 1.80)
    axes = design.axes_of("dfxtp", (1.80, 1.45, 1.20))
    assert design.pair_knots(axes)["vdd"] == (1.20, 1.45, 1.80)


def test_training_points_are_listed_once_with_every_design_that_asks_for_them(axes):
    nominal  = design.nominal_point(axes)
    training = design.training_points(axes, nominal)
    points   = [point for point, _ in training]
    assert len(points) == len(set(points))
    labels = dict(training)
    assert labels[nominal][0] == "nominal"
    assert labels[nominal.moved(vdd=1.28)] == ("one-at-a-time vdd", "pair vdd-tau_f", "pair vdd-temp",
                                               "pair drive-vdd")


def test_drive_grids_add_ten_pair_points_and_eight_corner_points_a_node_state(axes):
    nominal  = design.nominal_point(axes)
    before   = {point for point, _ in design.one_at_a_time(axes, nominal) + design.pair_grids(axes, nominal)}
    before  |= {nominal, *design.latin_hypercube(axes)}
    grids    = design.drive_grids(axes, nominal)
    fresh    = {point for point, _ in grids} - before
    assert Counter(label for _, label in grids) == {"pair drive-vdd": 9, "pair drive-tau_f": 12,
                                                    "corner drive-vdd-tau_f": 8}
    assert len(fresh) == 18
    corner = {(p.drive, p.vdd, p.tau_f_ps) for p, label in grids if label == "corner drive-vdd-tau_f"}
    assert corner == {(drive, vdd, tau) for drive in (2, 4) for vdd in (1.28, 1.40) for tau in (35.0, 50.0)}
    assert all((p.load_ff, p.temp_c) == (5.0, 25.0) for p, _ in grids)


def test_drive_grids_of_a_family_of_one_drive_are_empty():
    axes = design.axes_of("edfxtp", GRID)
    assert design.drive_grids(axes, design.nominal_point(axes)) == []


def test_corner_supply_off_the_grid_fails():
    axes = design.axes_of("dfxtp", (1.80, 1.56, 1.28))
    with pytest.raises(DesignError, match="1.40 V is no value of the supply grid"):
        design.drive_grids(axes, design.nominal_point(axes))


# ----------------------------------------------------------------------------
# Families
# ----------------------------------------------------------------------------

def test_edfxtp_has_no_drive_axis():
    found = design.design("edfxtp", GRID)
    assert found.axes["drive"].values == (1.0,)
    assert {point.drive for point, _ in found.training + found.heldout} == {1}
    assert not any("one-at-a-time drive" in labels for _, labels in found.training)
    assert len(found.training) == 49


def test_family_with_every_drive_draws_every_drive():
    found = design.design("dlxtn", GRID)
    assert {point.drive for point, _ in found.training} == {1, 2, 4}
    assert len(found.training) == 70 and len(found.heldout) == 48 + 32


def test_unknown_family_fails():
    with pytest.raises(DesignError, match="nokit_dff"):
        design.design("nokit_dff", GRID)


def test_grid_without_the_nominal_supply_fails():
    with pytest.raises(DesignError, match="nominal"):
        design.axes_of("dfxtp", (1.76, 1.65, 1.28))


# ----------------------------------------------------------------------------
# Held-out points
# ----------------------------------------------------------------------------

def test_held_out_coordinate_just_inside_the_exclusion_is_refused_and_just_outside_taken(axes):
    vdd   = axes["vdd"]
    limit = 0.02 * (1.80 - 1.28)
    assert vdd.exclusion == pytest.approx(limit)
    assert not vdd.clear(1.28 + limit - 1e-4)
    assert vdd.clear(1.28 + limit + 1e-4)
    assert not vdd.clear(1.44 - limit + 1e-4)
    assert vdd.clear(1.44 - limit - 1e-4)
    temp = axes["temp"]
    assert not temp.clear(125 - 3.3 + 0.01) and temp.clear(125 - 3.3 - 0.01)


@pytest.mark.parametrize("name, value, taken", [
    ("tau_f", 10.9, True), ("tau_f", 19.1, True), ("tau_f", 10.89, False), ("tau_f", 19.11, False),
    ("temp", 28.3, True), ("temp", -36.7, True), ("temp", 28.2, False), ("temp", -36.8, False),
    ("load", 1.98, True), ("load", 49.02, True), ("load", 1.97, False), ("load", 49.03, False),
    ("vdd", 1.291, True), ("vdd", 1.290, False),
])
def test_held_out_coordinate_exactly_at_the_exclusion_is_taken_on_both_sides(axes, name, value, taken):
    assert axes[name].clear(value) is taken


class RandomOnly(random.Random):
    """A generator that refuses every draw but random(), whose sequence Python keeps across versions."""

    def getrandbits(self, k):
        raise AssertionError("the design's draws must come from random() alone")


def test_every_draw_of_the_design_comes_from_random_alone(monkeypatch, axes):
    expected = (design.latin_hypercube(axes), design.held_out_points(axes), design.bench_points(axes))
    monkeypatch.setattr(design.random, "Random", RandomOnly)
    assert (design.latin_hypercube(axes), design.held_out_points(axes), design.bench_points(axes)) == expected
    assert sorted(design.shuffled(RandomOnly(1), list(range(9)))) == list(range(9))


def test_held_out_coordinate_outside_the_range_is_refused(axes):
    assert not axes["load"].clear(50.5)
    assert not axes["tau_f"].clear(4.0)


def test_held_out_points_lie_clear_of_every_training_value(axes):
    found = design.design("dfxtp", GRID)
    assert len(found.heldout) == 48 + 32 + 36
    for point, label in found.heldout:
        for name in ("load", "vdd", "temp", "tau_f"):
            assert axes[name].clear(point.value(name)), (label, point, name)
        assert point.drive in (1, 2, 4)


def test_held_out_draw_of_seed_2_is_the_same_on_every_run(axes):
    assert design.held_out_points(axes) == design.held_out_points(axes)
    assert design.held_out_points(axes)[0] == Point(4, 47.44, 1.309, -26.0, 42.6)


def test_seeded_draw_grown_to_48_keeps_its_first_12_points(axes):
    assert design.held_out_points(axes)[:12] == design.held_out_points(axes, count=12)
    assert len(set(design.held_out_points(axes))) == 48


# ----------------------------------------------------------------------------
# Box corners and probe points
# ----------------------------------------------------------------------------

def test_inner_ends_lie_at_the_clearance_rounded_inwards(axes):
    assert design.inner_ends(axes["load"]) == (1.98, 49.02)
    assert design.inner_ends(axes["vdd"]) == (1.291, 1.789)
    assert design.inner_ends(axes["temp"]) == (-36.7, 121.7)
    assert design.inner_ends(axes["tau_f"]) == (5.9, 49.1)


def test_inner_end_that_a_training_value_crowds_fails():
    crowded = design.Axis("vdd", (1.28, 1.29, 1.80), 1.28, 1.80, 3)
    with pytest.raises(DesignError, match="vdd 1.291"):
        design.inner_ends(crowded)


def test_box_corners_take_both_inner_ends_of_every_axis_at_the_least_and_greatest_drive(axes):
    corners = design.box_corners(axes)
    assert len(corners) == len(set(corners)) == 32
    assert {point.drive for point in corners} == {1, 4}
    for name in ("load", "vdd", "temp", "tau_f"):
        assert Counter(point.value(name) for point in corners) == \
            {value: 16 for value in design.inner_ends(axes[name])}, name
    assert Point(4, 49.02, 1.291, -36.7, 49.1) in corners


def test_family_of_one_drive_has_16_box_corners():
    assert len(design.box_corners(design.axes_of("edfxtp", GRID))) == 16


def test_probe_points_belong_to_their_node_state_alone():
    dlclkp = design.axes_of("dlclkp", GRID)
    assert design.probe_points(dlclkp, "dlclkp", "latch.q", 0) == [Point(4, 18.5, 1.700, 104.8, 6.73)]
    assert design.probe_points(dlclkp, "dlclkp", "latch.q", 1) == []
    assert design.probe_points(dlclkp, "dlclkp", "latch.qb", 0) == []
    edfxtp = design.axes_of("edfxtp", GRID)
    assert design.probe_points(edfxtp, "edfxtp", "slave.qb", 1) == [Point(1, 48.5, 1.291, -36.5, 48.5)]


@pytest.mark.parametrize("point, match", [
    (Point(4, 48.5, 1.291, -36.5, 48.5), "drive the family lacks"),
    (Point(1, 48.5, 1.290, -36.5, 48.5), "vdd lies within"),
    (Point(1, 49.5, 1.291, -36.5, 48.5), "load lies within"),
])
def test_probe_point_off_the_family_or_inside_the_clearance_fails(monkeypatch, point, match):
    monkeypatch.setattr(design, "PROBE_POINTS", (("edfxtp", "slave.qb", 1, point),))
    with pytest.raises(DesignError, match=match):
        design.probe_points(design.axes_of("edfxtp", GRID), "edfxtp", "slave.qb", 1)


def test_every_probe_point_clears_its_family():
    for family, role, state, point in design.PROBE_POINTS:
        assert design.probe_points(design.axes_of(family, GRID), family, role, state) == [point]


def test_bench_points_sit_at_their_corners_six_a_drive():
    found = design.design("dfxtp", GRID)
    bench = Counter((point.drive, label) for point, label in found.heldout if label.startswith("bench"))
    assert bench == {(drive, f"bench {corner}"): 6 for drive in (1, 2, 4) for corner, _, _ in design.BENCH_CORNERS}
    for point, label in found.heldout:
        for corner, vdd, temp in design.BENCH_CORNERS:
            if label == f"bench {corner}":
                assert (point.vdd, point.temp_c) == (vdd, temp)


def test_only_the_bench_family_gets_bench_points():
    found = design.design("sdfxtp", GRID)
    assert {label for _, label in found.heldout} == {"held-out", "box corner"}


def test_bench_corner_inside_the_exclusion_fails(monkeypatch, axes):
    monkeypatch.setattr(design, "BENCH_CORNERS", (("tt_n35C_1v30", 1.285, -35.0),))
    with pytest.raises(DesignError, match="tt_n35C_1v30"):
        design.bench_points(axes)


def test_draw_that_never_clears_the_exclusion_fails():
    dense = design.Axis("load", tuple(1 + step / 100 for step in range(101)), 1.0, 2.0, 2)
    with pytest.raises(DesignError, match="10000 draws"):
        design.draw(random.Random(2), dense)
