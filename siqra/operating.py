# ----------------------------------------------------------------------------
# operating.py: the user's operating point and its ranges
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from . import strike
from .cells import DRIVES, PREFIX, CellSpec, UnknownCellError, family_study_cell, library_cell
from .kit import Kit, supply_grid

# ----------------------------------------------------------------------------
# Ranges of the operating point (architecture, sections 2.1 and 5.1)
# ----------------------------------------------------------------------------

TEMP_RANGE_C   = (-40.0, 125.0)
LOAD_RANGE_FF  = (1.0, 50.0)
TAU_F_RANGE_PS = (5.0, 50.0)
PROCESSES      = ("tt", "ss", "ff", "sf", "fs")

# Values typed on a command line are compared with their bounds to a
# nanounit, so that 1.28 V is inside a range that ends at 1.28 V.
TOLERANCE = 1e-9


class PointError(ValueError):
    pass


@dataclass(frozen=True)
class OperatingPoint:
    spec: CellSpec
    drive: int
    conditions: strike.Conditions

    @property
    def text(self) -> str:
        at = self.conditions
        return (f"{self.spec.short} at {at.vdd:.3f} V, {at.temp_c:g} C, {at.process}, load {at.load_ff:g} fF, "
                f"tau_f {at.tau_f_ps:g} ps")


def within(name: str, value: float, bounds: tuple[float, float], unit: str) -> float:
    low, high = bounds
    if not (low - TOLERANCE <= value <= high + TOLERANCE):
        raise PointError(f"{name} {value:g} {unit} lies outside {low:g} {unit} to {high:g} {unit}")
    return value


def chosen_cell(cell: str, drive: int | None) -> tuple[CellSpec, int]:
    """A study family or one of its cells, with the drive asked for or the family's study drive."""
    name = cell.removeprefix(PREFIX)
    family, _, written = name.rpartition("_")
    if not family or not written.isdigit():
        family, written = name, ""
    try:
        study = family_study_cell(family)
    except UnknownCellError:
        raise PointError(f"{cell!r} is no family or cell of the study (families: {', '.join(DRIVES)})") from None
    if written and drive is not None and int(written) != drive:
        raise PointError(f"{cell!r} has drive {written}, not the --drive {drive} asked for")
    picked = int(written) if written else drive if drive is not None else int(study.short.rsplit("_", 1)[1])
    if picked not in DRIVES[family]:
        raise PointError(f"{family} has no drive {picked} in the kit (drives: {', '.join(map(str, DRIVES[family]))})")
    return library_cell(f"{family}_{picked}"), picked


def operating_point(kit: Kit, cell: str, drive: int | None = None, vdd: float = 1.80, temp_c: float = 25.0,
                    load_ff: float = strike.LOAD_FF, tau_f_ps: float = strike.TAU_F_PS,
                    process: str = "tt") -> OperatingPoint:
    """The point checked against every range, before any simulation."""
    spec, picked = chosen_cell(cell, drive)
    grid = supply_grid(kit.liberty_dir)
    within("VDD", vdd, (min(grid), max(grid)), "V")
    within("temperature", temp_c, TEMP_RANGE_C, "C")
    within("load", load_ff, LOAD_RANGE_FF, "fF")
    within("tau_f", tau_f_ps, TAU_F_RANGE_PS, "ps")
    if process not in PROCESSES:
        raise PointError(f"process {process!r} is none of the kit's corners {', '.join(PROCESSES)}")
    return OperatingPoint(spec, picked, strike.Conditions(process, temp_c, vdd, strike.TAU_R_PS, tau_f_ps, load_ff))
