# ----------------------------------------------------------------------------
# set_study.py: SET pulse-width and threshold runs into their tables
# ----------------------------------------------------------------------------

import csv
from dataclasses import dataclass
from pathlib import Path

from . import gates, ngspice
from .kit import SET_KIT_NAME, Kit, open_kit, set_supply_grid
from .pool import Cache, Job, Outcome, run_jobs
from .report import significant, write_csv
from .set_design import HELD_OUT, TRAINING, SetPoint, held_out_points, threshold_points, training_points

EXTRACTED = Path("build/extracted")
PROCESS   = "tt"

TRAINING_FILE  = "set_training.csv"
HELD_OUT_FILE  = "set_heldout.csv"
THRESHOLD_FILE = "set_threshold.csv"
NO_VALUE_FILE  = "set_no_value.csv"

WIDTH_COLUMNS = ["gate", "cell", "drive", "design", "strike", "vector", "level", "process", "temp_c", "vdd_v", "let",
                 "depth_um",
                 "q_dep_fc", "source", "pulse", "width_ps", "first_ns", "last_ns", "extreme_v", "collected_fc",
                 "delivered_fc", "stop_ns", "load_cell", "wire_ff", "deck_sha"]
THRESHOLD_COLUMNS = ["gate", "cell", "drive", "strike", "vector", "level", "process", "temp_c", "vdd_v", "source",
                     "q_threshold_fc",
                     "q_low_fc", "q_high_fc", "let_threshold", "depth_um", "load_cell", "wire_ff", "deck_sha"]
NO_VALUE_COLUMNS = ["set", "gate", "cell", "drive", "strike", "vector", "vdd_v", "let", "source", "reason"]

# The CI sample: sg13g2_inv_1 at 1.08 V, every LET, both strikes and sources, and their thresholds.
SCOPES = {"full": None, "sample": {"cell": "sg13g2_inv_1", "vdd": 1.08}}


class SetStudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Planned:
    point: SetPoint
    source: str
    mode: str

    @property
    def label(self) -> str:
        what = "threshold" if self.mode == "threshold" else f"LET {self.point.let:g}"
        return (f"{self.point.cell} {self.point.strike.strike} {self.point.strike.vector_text} "
                f"{self.point.vdd:g} V {what} {self.source}")


def open_set_kit(name: str = SET_KIT_NAME) -> Kit:
    return open_kit(name)


def in_scope(point: SetPoint, scope: str) -> bool:
    if scope not in SCOPES:
        raise SetStudyError(f"unknown SET scope {scope!r}; choose from {', '.join(SCOPES)}")
    chosen = SCOPES[scope]
    return chosen is None or (point.cell == chosen["cell"] and abs(point.vdd - chosen["vdd"]) < 1e-9)


def plan(supplies, scope: str = "full") -> list[Planned]:
    """Every width point with both sources, then every threshold with both sources."""
    width = [point for point in training_points(supplies) + held_out_points(supplies) if in_scope(point, scope)]
    found = [Planned(point, source, "width") for point in width for source in gates.SOURCES]
    found += [Planned(point, source, "threshold") for point in threshold_points(supplies) if in_scope(point, scope)
              for source in gates.SOURCES]
    return found


def netlists(folder: Path = EXTRACTED) -> dict[str, gates.GateNetlist]:
    return {gate: gates.read_gate(folder / f"{gate}.spice") for gate in
            [gates.cell_name(name, drive) for name, spec in gates.GATES.items() for drive in spec["drives"]]}


def render(kit: Kit, cells: dict, item: Planned) -> str:
    point = item.point
    return gates.render(cells[point.cell], cells[gates.LOAD_CELL], point.strike,
                        gates.Point(point.vdd, point.q_dep_fc if item.mode == "width" else gates.Q_LOW_FC,
                                    item.source),
                        item.mode, ngspice.header_lines(kit, PROCESS), ngspice.model_lines(kit, PROCESS))


def job(kit: Kit, cells: dict, item: Planned) -> Job:
    parse = gates.parse_width(item.source) if item.mode == "width" else gates.parse_threshold(item.source)
    return Job(item.label, render(kit, cells, item), PROCESS, parse)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def common(point: SetPoint) -> dict:
    return {"gate": point.gate, "cell": point.cell, "drive": point.drive, "strike": point.strike.strike,
            "vector": point.strike.vector_text, "level": point.strike.level, "process": PROCESS,
            "temp_c": f"{gates.TEMP_C:g}", "vdd_v": f"{point.vdd:.4f}"}


def width_row(item: Planned, outcome: Outcome) -> dict:
    found: gates.Pulse = outcome.value
    final, point = found.final, item.point
    return {
        **common(point), "design": point.design, "let": f"{point.let:g}", "depth_um": f"{gates.DEPTH_UM:g}",
        "q_dep_fc": significant(point.q_dep_fc, 6), "source": item.source, "pulse": int(found.pulse),
        "width_ps": f"{found.width_ps:.2f}",
        "first_ns": f"{final.first_s * 1e9:.5f}" if final.crossings else "none",
        "last_ns": f"{final.last_s * 1e9:.5f}" if final.crossings else "none",
        "extreme_v": f"{final.extreme_v:.4f}", "collected_fc": significant(final.collected_fc, 6),
        "delivered_fc": significant(final.delivered_fc, 6), "stop_ns": f"{final.stop_s * 1e9:g}",
        "load_cell": gates.LOAD_CELL, "wire_ff": f"{gates.WIRE_FF:g}", "deck_sha": outcome.job.sha,
    }


def threshold_row(item: Planned, outcome: Outcome) -> dict:
    found: gates.Threshold = outcome.value
    return {
        **common(item.point), "source": item.source, "q_threshold_fc": significant(found.q_fc, 4),
        "q_low_fc": significant(found.low_fc, 6), "q_high_fc": significant(found.high_fc, 6),
        "let_threshold": significant(found.q_fc / gates.charge_fc(1.0), 4), "depth_um": f"{gates.DEPTH_UM:g}",
        "load_cell": gates.LOAD_CELL, "wire_ff": f"{gates.WIRE_FF:g}", "deck_sha": outcome.job.sha,
    }


def no_value_row(item: Planned, reason: str) -> dict:
    point = item.point
    return {"set": point.design, **{key: value for key, value in common(point).items()
                                    if key not in ("level", "process", "temp_c")},
            "let": f"{point.let:g}" if item.mode == "width" else "threshold", "source": item.source,
            "reason": reason}


@dataclass
class SetResult:
    tables: dict[str, list[dict]]
    no_value: list[dict]


def run_set(kit: Kit, scope: str, out: Path, workers: int = 2, cache: Cache | None = None,
            folder: Path = EXTRACTED) -> SetResult:
    """Every planned point of the scope, into out/scope: three tables and the points without a value."""
    cache    = cache or Cache()
    supplies = set_supply_grid(kit)
    cells    = netlists(folder)
    planned  = plan(supplies, scope)
    outcomes = run_jobs([job(kit, cells, item) for item in planned], kit, workers, cache, title="SET runs")

    tables   = {TRAINING_FILE: [], HELD_OUT_FILE: [], THRESHOLD_FILE: []}
    no_value = []
    for item, outcome in zip(planned, outcomes):
        if not outcome.ok:
            no_value.append(no_value_row(item, outcome.error))
        elif item.mode == "threshold":
            tables[THRESHOLD_FILE].append(threshold_row(item, outcome))
        else:
            name = TRAINING_FILE if item.point.design == TRAINING else HELD_OUT_FILE
            tables[name].append(width_row(item, outcome))

    target = out / scope
    for name, rows in tables.items():
        write_csv(target / name, THRESHOLD_COLUMNS if name == THRESHOLD_FILE else WIDTH_COLUMNS, rows)
    write_csv(target / NO_VALUE_FILE, NO_VALUE_COLUMNS, no_value)
    return SetResult(tables, no_value)


# ----------------------------------------------------------------------------
# Committed tables: deck hashes and the sample
# ----------------------------------------------------------------------------

def read_rows(path: Path, columns: list[str]) -> list[dict]:
    if not path.is_file():
        raise SetStudyError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(column not in reader.fieldnames for column in columns):
            raise SetStudyError(f"{path}: header lacks a column of {', '.join(columns)}")
        rows = []
        for row in reader:
            if any(not (row[column] or "").strip() for column in columns):
                raise SetStudyError(f"{path}:{reader.line_num}: a field is empty")
            rows.append(dict(row, where=f"{path}:{reader.line_num}"))
    return rows


def planned_key(item: Planned) -> tuple:
    point = item.point
    let = "threshold" if item.mode == "threshold" else f"{point.let:g}"
    return (point.cell, point.strike.vector_text, f"{point.vdd:.4f}", let, item.source)


def row_key(row: dict, threshold: bool) -> tuple:
    return (row["cell"], row["vector"], row["vdd_v"], "threshold" if threshold else row["let"], row["source"])


def check_hashes(kit: Kit, results: Path, folder: Path = EXTRACTED, scope: str = "full") -> int:
    """Every planned deck rendered again must match its row's hash, and every planned point stands in its
    table or in the list without a value, once."""
    cells    = netlists(folder)
    planned  = {planned_key(item): item for item in plan(set_supply_grid(kit), scope)}
    found    = {}
    for name, columns, threshold in ((TRAINING_FILE, WIDTH_COLUMNS, False), (HELD_OUT_FILE, WIDTH_COLUMNS, False),
                                     (THRESHOLD_FILE, THRESHOLD_COLUMNS, True)):
        for row in read_rows(results / name, columns):
            key = row_key(row, threshold)
            if key in found:
                raise SetStudyError(f"{row['where']}: the point is written twice (first at {found[key]})")
            if key not in planned:
                raise SetStudyError(f"{row['where']}: no point of the design")
            sha = ngspice.deck_sha(render(kit, cells, planned[key]))
            if sha != row["deck_sha"]:
                raise SetStudyError(f"{row['where']}: deck hash {row['deck_sha'][:12]} differs from the deck rendered "
                                    f"now, {sha[:12]}")
            found[key] = row["where"]
    for row in read_rows(results / NO_VALUE_FILE, NO_VALUE_COLUMNS):
        key = (row["cell"], row["vector"], row["vdd_v"], row["let"], row["source"])
        if key in found:
            raise SetStudyError(f"{row['where']}: listed without a value and written at {found[key]}")
        found[key] = row["where"]
    missing = [key for key in planned if key not in found]
    if missing:
        raise SetStudyError(f"{len(missing)} planned points stand in no table, the first {missing[0]}")
    return len(found)


def compare_sample(sample: Path, results: Path) -> int:
    """Each rebuilt sample row equals the committed row of the same point in every column."""
    held = 0
    for name, columns, threshold in ((TRAINING_FILE, WIDTH_COLUMNS, False), (HELD_OUT_FILE, WIDTH_COLUMNS, False),
                                     (THRESHOLD_FILE, THRESHOLD_COLUMNS, True), (NO_VALUE_FILE, NO_VALUE_COLUMNS, False)):
        committed = {row_key(row, threshold): row for row in read_rows(results / name, columns)}
        for row in read_rows(sample / name, columns):
            other = committed.get(row_key(row, threshold))
            if other is None:
                raise SetStudyError(f"{row['where']}: no committed row of the same point in {results / name}")
            differs = [column for column in columns if row[column] != other[column]]
            if differs:
                raise SetStudyError(f"{row['where']}: {', '.join(differs)} differ from {other['where']}")
            held += 1
    return held
