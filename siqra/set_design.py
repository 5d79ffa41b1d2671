# ----------------------------------------------------------------------------
# set_design.py: training, held-out and threshold points of the SET release
# ----------------------------------------------------------------------------

import math
import random
from dataclasses import dataclass

from .gates import GATES, GateStrike, cell_name, charge_fc, gate_strikes

# ----------------------------------------------------------------------------
# Grids (architecture, sections 10.4 and 10.5)
# ----------------------------------------------------------------------------

LETS           = (1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0, 14.0, 20.0, 28.0, 40.0)
HELD_OUT_COUNT = 8
HELD_OUT_SEED  = 5
BENCH_COUNT    = 4
BENCH_SEED     = 6
BENCH_CORNERS  = (("tt_025C_1v11", 1.11), ("tt_025C_1v17", 1.17))
EXCLUSION      = 0.02
LET_DIGITS     = 3
VDD_DIGITS     = 4
DRAW_LIMIT     = 10000

TRAINING = "training"
HELD_OUT = "held-out"


class SetDesignError(RuntimeError):
    pass


@dataclass(frozen=True)
class SetPoint:
    gate: str
    drive: int
    strike: GateStrike
    vdd: float
    let: float
    design: str

    @property
    def cell(self) -> str:
        return cell_name(self.gate, self.drive)

    @property
    def q_dep_fc(self) -> float:
        return charge_fc(self.let)

    @property
    def key(self) -> tuple:
        return (self.cell, self.strike.vector_text, round(self.vdd, VDD_DIGITS), round(self.let, LET_DIGITS))


def clear(value: float, grid, low: float, high: float, digits: int) -> bool:
    """A held-out coordinate lies at least 2% of its range from every training value; distances are
    compared in the coordinate's own rounding unit, so exactly 2% is taken on either side."""
    unit = 10.0 ** -digits
    limit = round(EXCLUSION * (high - low) / unit, 6)
    return low <= value <= high and all(round(abs(value - own) / unit, 6) >= limit for own in grid)


def clear_let(value: float) -> bool:
    """LET is drawn uniformly in log, so its clearance is 2% of its range in log: 7.7% of the value from
    every training LET. Taken on the linear range, 0.78 MeV cm2/mg, it would leave no LET below 3.78 clear
    (review table, finding S.1)."""
    limit = EXCLUSION * math.log(LETS[-1] / LETS[0])
    return LETS[0] <= value <= LETS[-1] and all(abs(math.log(value / own)) >= limit for own in LETS)


def draw_let(generator: random.Random) -> float:
    """LET drawn uniformly in log between 1 and 40 MeV cm2/mg, clear of the training values."""
    for _ in range(DRAW_LIMIT):
        value = round(math.exp(generator.uniform(math.log(LETS[0]), math.log(LETS[-1]))), LET_DIGITS)
        if clear_let(value):
            return value
    raise SetDesignError(f"no LET clear of the training values in {DRAW_LIMIT} draws")


def draw_vdd(generator: random.Random, supplies) -> float:
    low, high = min(supplies), max(supplies)
    for _ in range(DRAW_LIMIT):
        value = round(generator.uniform(low, high), VDD_DIGITS)
        if clear(value, supplies, low, high, VDD_DIGITS):
            return value
    raise SetDesignError(f"no supply clear of the training values in {DRAW_LIMIT} draws")


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

def training_points(supplies) -> list[SetPoint]:
    """Every LET, drive and supply of every gate, strike and vector."""
    found = []
    for gate, spec in GATES.items():
        for one in gate_strikes(gate):
            for drive in spec["drives"]:
                for vdd in supplies:
                    found += [SetPoint(gate, drive, one, vdd, let, TRAINING) for let in LETS]
    return found


def threshold_points(supplies) -> list[SetPoint]:
    """One threshold bisection for each gate, strike, vector, drive and supply; its LET is a placeholder."""
    return [SetPoint(gate, drive, one, vdd, 0.0, "threshold") for gate, spec in GATES.items()
            for one in gate_strikes(gate) for drive in spec["drives"] for vdd in supplies]


def held_out_points(supplies) -> list[SetPoint]:
    """8 points a gate, strike and vector (seed 5), then the bench's 4 at each of its corners (seed 6)."""
    for corner, vdd in BENCH_CORNERS:
        if not clear(vdd, supplies, min(supplies), max(supplies), VDD_DIGITS):
            raise SetDesignError(f"bench corner {corner} lies within {EXCLUSION:.0%} of the range of a training "
                                 f"supply")
    found = []
    for seed, draws in ((HELD_OUT_SEED, None), (BENCH_SEED, BENCH_CORNERS)):
        generator = random.Random(seed)
        for gate, spec in GATES.items():
            drives = spec["drives"]
            for one in gate_strikes(gate):
                corners = draws or ((HELD_OUT, None),)
                for corner, fixed in corners:
                    count = BENCH_COUNT if draws else HELD_OUT_COUNT
                    for _ in range(count):
                        drive = drives[int(generator.random() * len(drives))]
                        let   = draw_let(generator)
                        vdd   = fixed if fixed is not None else draw_vdd(generator, supplies)
                        label = f"bench {corner}" if draws else HELD_OUT
                        found.append(SetPoint(gate, drive, one, vdd, let, label))
    keys = [point.key for point in found]
    if len(set(keys)) != len(keys):
        raise SetDesignError("a held-out point is drawn twice")
    return found
