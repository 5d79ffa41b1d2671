# ----------------------------------------------------------------------------
# design.py: training and held-out points of the superposition model
# ----------------------------------------------------------------------------

import itertools
import math
import random
from dataclasses import dataclass, replace

from .cells import DRIVES

# ----------------------------------------------------------------------------
# Parameters (architecture, sections 5.1 and 5.2)
# ----------------------------------------------------------------------------

NOMINAL_DRIVE    = 1
NOMINAL_LOAD_FF  = 5.0
NOMINAL_VDD      = 1.80
NOMINAL_TEMP_C   = 25.0
NOMINAL_TAU_F_PS = 5.0

LOADS_FF       = (1.0, 5.0, 20.0, 50.0)
TEMPS_C        = (-40.0, 25.0, 85.0, 125.0)
FALL_TIMES_PS  = (5.0, 10.0, 20.0, 35.0, 50.0)

LHS_POINTS     = 16
LHS_SEED       = 1
HELD_OUT_COUNT = 48
HELD_OUT_SEED  = 2
EXCLUSION      = 0.02
DRAW_LIMIT     = 10000

# Knots of the pair terms; the VDD knots are the grid's ends and the grid value nearest its middle.
PAIR_TEMPS_C       = (-40.0, 25.0, 125.0)
PAIR_FALL_TIMES_PS = (5.0, 10.0, 20.0, 50.0)
PAIRS              = (("vdd", "tau_f"), ("temp", "tau_f"), ("vdd", "temp"))

# Drive pair grids and the corner grid of the third form (architecture, section 5.3, sixth review).
DRIVE_PAIRS      = (("drive", "vdd"), ("drive", "tau_f"))
CORNER_VDD       = (1.28, 1.40)
CORNER_FALL_PS   = (35.0, 50.0)

# Held-out bench of architecture section 7.1: six points a cell at each corner.
BENCH_FAMILY  = "dfxtp"
BENCH_SEED    = 3
BENCH_POINTS  = 6
BENCH_CORNERS = (("tt_n35C_1v30", 1.30, -35.0), ("tt_120C_1v78", 1.78, 120.0))

PARAMETERS = ("drive", "load", "vdd", "temp", "tau_f")
FIELDS     = {"drive": "drive", "load": "load_ff", "vdd": "vdd", "temp": "temp_c", "tau_f": "tau_f_ps"}

NOMINAL_LABEL  = "nominal"
LHS_LABEL      = "latin hypercube"
HELD_OUT_LABEL = "held-out"
BOX_LABEL      = "box corner"
PROBE_LABEL    = "probe"


class DesignError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    drive: int
    load_ff: float
    vdd: float
    temp_c: float
    tau_f_ps: float

    def value(self, parameter: str) -> float:
        return getattr(self, FIELDS[parameter])

    def moved(self, **values) -> "Point":
        return replace(self, **{FIELDS[name]: value for name, value in values.items()})

    @property
    def text(self) -> str:
        return (f"drive {self.drive}, {self.load_ff:g} fF, {self.vdd:.3f} V, {self.temp_c:g} C, "
                f"{self.tau_f_ps:g} ps")


@dataclass(frozen=True)
class Axis:
    name: str
    values: tuple
    low: float
    high: float
    digits: int

    @property
    def exclusion(self) -> float:
        return EXCLUSION * (self.high - self.low)

    def clear(self, value: float) -> bool:
        """A held-out coordinate must lie at least 2% of the range from every training value.

        Distances are compared in the coordinate's own rounding unit, so a value exactly 2% away is taken
        on either side of a training value, whatever the binary fractions make of it.
        """
        unit = 10.0 ** -self.digits
        return self.low <= value <= self.high and \
            all(round(abs(value - own) / unit, 6) >= round(self.exclusion / unit, 6) for own in self.values)


@dataclass(frozen=True)
class Design:
    family: str
    axes: dict
    nominal: Point
    training: list      # (Point, labels), each point once
    heldout: list       # (Point, label)


# Held-out points of one node state each, where a direct bisection found a
# written model over the limit between the seeded points; they stay.
PROBE_POINTS = (
    ("dlclkp", "latch.q",   0, Point(4, 18.5, 1.700, 104.8, 6.73)),
    ("dfrtp",  "master.qb", 0, Point(4, 48.5, 1.291, -36.5, 48.5)),
    ("edfxtp", "slave.qb",  1, Point(1, 48.5, 1.291, -36.5, 48.5)),
)


# ----------------------------------------------------------------------------
# Axes
# ----------------------------------------------------------------------------

def axes_of(family: str, supplies) -> dict[str, Axis]:
    if family not in DRIVES:
        raise DesignError(f"{family!r} is no family of the study (known: {', '.join(DRIVES)})")
    grid = tuple(sorted(float(vdd) for vdd in supplies))
    if len(grid) < 3:
        raise DesignError(f"the supply grid {grid} has fewer than three values")
    if not any(abs(vdd - NOMINAL_VDD) < 1e-9 for vdd in grid):
        raise DesignError(f"the supply grid {grid} lacks the nominal {NOMINAL_VDD:.2f} V")
    drives = tuple(float(drive) for drive in DRIVES[family])
    return {
        "drive": Axis("drive", drives, min(drives), max(drives), 0),
        "load":  Axis("load",  LOADS_FF, LOADS_FF[0], LOADS_FF[-1], 2),
        "vdd":   Axis("vdd",   grid, grid[0], grid[-1], 3),
        "temp":  Axis("temp",  TEMPS_C, TEMPS_C[0], TEMPS_C[-1], 1),
        "tau_f": Axis("tau_f", FALL_TIMES_PS, FALL_TIMES_PS[0], FALL_TIMES_PS[-1], 2),
    }


def pair_knots(axes: dict[str, Axis]) -> dict[str, tuple]:
    grid   = axes["vdd"].values
    middle = min(grid, key=lambda vdd: (abs(vdd - (grid[0] + grid[-1]) / 2), vdd))
    return {"vdd": (grid[0], middle, grid[-1]), "temp": PAIR_TEMPS_C, "tau_f": PAIR_FALL_TIMES_PS}


def nominal_point(axes: dict[str, Axis]) -> Point:
    vdd = next(value for value in axes["vdd"].values if abs(value - NOMINAL_VDD) < 1e-9)
    return Point(NOMINAL_DRIVE, NOMINAL_LOAD_FF, vdd, NOMINAL_TEMP_C, NOMINAL_TAU_F_PS)


def _typed(parameter: str, value: float):
    return int(value) if parameter == "drive" else value


# ----------------------------------------------------------------------------
# Training points
# ----------------------------------------------------------------------------

def one_at_a_time(axes: dict[str, Axis], nominal: Point) -> list[tuple[Point, str]]:
    found = []
    for parameter in PARAMETERS:
        for value in axes[parameter].values:
            if value != nominal.value(parameter):
                found.append((nominal.moved(**{parameter: _typed(parameter, value)}), f"one-at-a-time {parameter}"))
    return found


def pair_grids(axes: dict[str, Axis], nominal: Point) -> list[tuple[Point, str]]:
    knots, found = pair_knots(axes), []
    for first, second in PAIRS:
        for one in knots[first]:
            for other in knots[second]:
                found.append((nominal.moved(**{first: one, second: other}), f"pair {first}-{second}"))
    return found


def drive_grids(axes: dict[str, Axis], nominal: Point) -> list[tuple[Point, str]]:
    """Drive with VDD and with tau_f on the pair knots, then the corner grid of the other drives at low VDD
    and long tau_f; a family of one drive has neither."""
    drives = [int(value) for value in axes["drive"].values]
    if len(drives) < 2:
        return []
    knots, found = pair_knots(axes), []
    for first, second in DRIVE_PAIRS:
        for drive in drives:
            for other in knots[second]:
                found.append((nominal.moved(drive=drive, **{second: other}), f"pair {first}-{second}"))
    supplies = []
    for vdd in CORNER_VDD:
        own = [value for value in axes["vdd"].values if abs(vdd - value) < 1e-9]
        if not own:
            raise DesignError(f"the corner grid's {vdd:.2f} V is no value of the supply grid")
        supplies.append(own[0])
    others = [drive for drive in drives if drive != nominal.drive]
    for drive in others:
        for vdd in supplies:
            for tau in CORNER_FALL_PS:
                found.append((nominal.moved(drive=drive, vdd=vdd, tau_f=tau), "corner drive-vdd-tau_f"))
    return found


def shuffled(generator: random.Random, items: list) -> list:
    """items in an order drawn from random() alone, the one draw that Python keeps across versions."""
    keys = [generator.random() for _ in items]
    return [items[index] for _, index in sorted(zip(keys, range(len(items))))]


def latin_hypercube(axes: dict[str, Axis], count: int = LHS_POINTS, seed: int = LHS_SEED) -> list[Point]:
    """count points over the training values, each value of an axis used equally often (to within one).

    Each axis gets its values in a drawn order, repeated to count entries and put in a drawn order again,
    so the values that take one use more than the others are drawn too. An axis of one value is constant.
    """
    generator = random.Random(seed)
    columns   = {}
    for parameter in PARAMETERS:
        values = list(axes[parameter].values)
        if len(values) == 1:
            columns[parameter] = values * count
            continue
        values = shuffled(generator, values)
        columns[parameter] = shuffled(generator, [values[index % len(values)] for index in range(count)])
    return [Point(int(columns["drive"][index]), columns["load"][index], columns["vdd"][index],
                  columns["temp"][index], columns["tau_f"][index]) for index in range(count)]


def training_points(axes: dict[str, Axis], nominal: Point) -> list[tuple[Point, tuple[str, ...]]]:
    """Every training point once, with every design that asks for it, in the order first asked."""
    merged: dict[Point, list[str]] = {nominal: [NOMINAL_LABEL]}
    asked = one_at_a_time(axes, nominal) + pair_grids(axes, nominal) + \
        [(point, LHS_LABEL) for point in latin_hypercube(axes)] + drive_grids(axes, nominal)
    for point, label in asked:
        labels = merged.setdefault(point, [])
        if label not in labels:
            labels.append(label)
    return [(point, tuple(labels)) for point, labels in merged.items()]


# ----------------------------------------------------------------------------
# Held-out points
# ----------------------------------------------------------------------------

def draw(generator: random.Random, axis: Axis) -> float:
    """A coordinate drawn uniformly over the axis's range, rounded, at least 2% of the range off its training values."""
    for _ in range(DRAW_LIMIT):
        value = round(generator.uniform(axis.low, axis.high), axis.digits)
        if axis.clear(value):
            return value
    raise DesignError(f"no {axis.name} value clear of the training values in {DRAW_LIMIT} draws")


def held_out_points(axes: dict[str, Axis], count: int = HELD_OUT_COUNT, seed: int = HELD_OUT_SEED) -> list[Point]:
    generator = random.Random(seed)
    drives    = [int(drive) for drive in axes["drive"].values]
    found     = []
    for _ in range(count):
        drive = drives[int(generator.random() * len(drives))]
        load, vdd, temp, tau = (draw(generator, axes[name]) for name in ("load", "vdd", "temp", "tau_f"))
        found.append(Point(drive, load, vdd, temp, tau))
    return found


def inner_ends(axis: Axis) -> tuple[float, float]:
    """The axis's two ends moved inwards by the clearance, rounded inwards to the axis's unit."""
    unit = 10.0 ** -axis.digits
    low  = round(math.ceil(round((axis.low + axis.exclusion) / unit, 6)) * unit, axis.digits)
    high = round(math.floor(round((axis.high - axis.exclusion) / unit, 6)) * unit, axis.digits)
    for value in (low, high):
        if not axis.clear(value):
            raise DesignError(f"{axis.name} {value:g} lies within {EXCLUSION:.0%} of the range of a training value")
    return low, high


def box_corners(axes: dict[str, Axis]) -> list[Point]:
    """Every corner of the box just inside the clearance, at the family's least and greatest drive."""
    drives = sorted({int(axes["drive"].low), int(axes["drive"].high)})
    ends   = [inner_ends(axes[name]) for name in ("load", "vdd", "temp", "tau_f")]
    return [Point(drive, *values) for drive in drives for values in itertools.product(*ends)]


def probe_points(axes: dict[str, Axis], family: str, role: str, state: int) -> list[Point]:
    """The probe points of one node state, each held to the clearance and to the family's drives."""
    found = []
    for owner, own_role, own_state, point in PROBE_POINTS:
        if (owner, own_role, own_state) != (family, role, state):
            continue
        if float(point.drive) not in axes["drive"].values:
            raise DesignError(f"probe point {point.text} of {family} {role} has a drive the family lacks")
        for name in ("load", "vdd", "temp", "tau_f"):
            if not axes[name].clear(point.value(name)):
                raise DesignError(f"probe point {point.text} of {family} {role}: {name} lies within "
                                  f"{EXCLUSION:.0%} of the range of a training value")
        found.append(point)
    return found


def bench_points(axes: dict[str, Axis]) -> list[tuple[Point, str]]:
    """The held-out bench's points: six a drive at each corner's supply and temperature, load and tau_f drawn."""
    for corner, vdd, temp in BENCH_CORNERS:
        for name, value in (("vdd", vdd), ("temp", temp)):
            if not axes[name].clear(value):
                raise DesignError(f"bench corner {corner}: {name} {value:g} lies within {EXCLUSION:.0%} of the "
                                  f"range of a training value")
    generator, found = random.Random(BENCH_SEED), []
    for drive in (int(value) for value in axes["drive"].values):
        for corner, vdd, temp in BENCH_CORNERS:
            for _ in range(BENCH_POINTS):
                load, tau = draw(generator, axes["load"]), draw(generator, axes["tau_f"])
                found.append((Point(drive, load, vdd, temp, tau), f"bench {corner}"))
    return found


# ----------------------------------------------------------------------------
# Design of a family
# ----------------------------------------------------------------------------

def design(family: str, supplies) -> Design:
    axes     = axes_of(family, supplies)
    nominal  = nominal_point(axes)
    training = training_points(axes, nominal)
    heldout  = [(point, HELD_OUT_LABEL) for point in held_out_points(axes)] + \
               [(point, BOX_LABEL) for point in box_corners(axes)]
    if family == BENCH_FAMILY:
        heldout += bench_points(axes)
    trained, held = {point for point, _ in training}, set()
    for point, label in heldout:
        if point in trained:
            raise DesignError(f"{family}: {label} point {point.text} is a training point too")
        if point in held:
            raise DesignError(f"{family}: {label} point {point.text} is drawn twice")
        held.add(point)
    return Design(family, axes, nominal, training, heldout)
