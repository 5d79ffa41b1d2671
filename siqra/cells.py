# ----------------------------------------------------------------------------
# cells.py: the study's cells and their storage loops
# ----------------------------------------------------------------------------

from dataclasses import dataclass

PREFIX   = "sky130_fd_sc_hd__"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


class UnknownCellError(LookupError):
    pass


def supply_net(pin: str) -> str:
    """Top-level net of a supply port in a deck: the supply for VPWR and VPB, ground for VGND and VNB."""
    return "vpwr" if SUPPLIES[pin] == "vdd" else "0"


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str
    clock: str
    output: str
    loops: tuple[str, ...]

    @property
    def short(self) -> str:
        return self.name.removeprefix(PREFIX)

    @property
    def family(self) -> str:
        return self.short.rsplit("_", 1)[0]

    def loop_name(self, clock_level: int) -> str:
        """Name of the loop that holds at this clock level."""
        if self.kind == "flip-flop":
            return "master" if clock_level == 1 else "slave"
        return "latch"


# ----------------------------------------------------------------------------
# Study cells (architecture, section 2.3)
# ----------------------------------------------------------------------------

STUDY_CELLS = {
    spec.name: spec
    for spec in (
        CellSpec(PREFIX + "dfxtp_1",  "flip-flop", "CLK",    "Q",    ("master", "slave")),
        CellSpec(PREFIX + "dfrtp_4",  "flip-flop", "CLK",    "Q",    ("master", "slave")),
        CellSpec(PREFIX + "dlxtn_1",  "latch",     "GATE_N", "Q",    ("latch",)),
        CellSpec(PREFIX + "sdfxtp_1", "flip-flop", "CLK",    "Q",    ("master", "slave")),
        CellSpec(PREFIX + "edfxtp_1", "flip-flop", "CLK",    "Q",    ("master", "slave")),
        CellSpec(PREFIX + "dlclkp_1", "latch",     "CLK",    "GCLK", ("latch",)),
    )
}

DRIVES = {
    "dfxtp":  (1, 2, 4),
    "dfrtp":  (1, 2, 4),
    "dlxtn":  (1, 2, 4),
    "sdfxtp": (1, 2, 4),
    "dlclkp": (1, 2, 4),
    "edfxtp": (1,),
}

LIBRARY_CELLS = [f"{PREFIX}{family}_{drive}" for family, drives in DRIVES.items() for drive in drives]

CI_CELLS = (PREFIX + "dfxtp_1", PREFIX + "dlxtn_1")


def study_cell(name: str) -> CellSpec:
    full = name if name.startswith(PREFIX) else PREFIX + name
    if full not in STUDY_CELLS:
        known = ", ".join(spec.short for spec in STUDY_CELLS.values())
        raise UnknownCellError(f"{name!r} is not a study cell (known: {known})")
    return STUDY_CELLS[full]


# ----------------------------------------------------------------------------
# Drive variants (architecture, section 2.3)
# ----------------------------------------------------------------------------

def family_study_cell(family: str) -> CellSpec:
    """The study cell of a family, whose roles every drive of the family must match."""
    found = [spec for spec in STUDY_CELLS.values() if spec.family == family]
    if not found:
        raise UnknownCellError(f"{family!r} is no family of the study (known: {', '.join(DRIVES)})")
    return found[0]


def library_cell(name: str) -> CellSpec:
    """Any drive of a study family, with its family's kind, clock, data output and loops."""
    full = name if name.startswith(PREFIX) else PREFIX + name
    if full not in LIBRARY_CELLS:
        known = ", ".join(cell.removeprefix(PREFIX) for cell in LIBRARY_CELLS)
        raise UnknownCellError(f"{name!r} is no drive of a study family (known: {known})")
    study = family_study_cell(full.removeprefix(PREFIX).rsplit("_", 1)[0])
    return CellSpec(full, study.kind, study.clock, study.output, study.loops)


def drive_of(name: str) -> int:
    return int(library_cell(name).short.rsplit("_", 1)[1])


def family_cells(family: str) -> list[str]:
    """Every drive of a family that the kit has, weakest first."""
    family_study_cell(family)
    return [f"{PREFIX}{family}_{drive}" for drive in DRIVES[family]]
