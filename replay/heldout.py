# ----------------------------------------------------------------------------
# heldout.py: model files against direct bisections at a corner
# ----------------------------------------------------------------------------
#
# A sign-off bench, run once per corner from the project root:
#
#   python3 replay/heldout.py --cell sky130_fd_sc_hd__dfxtp_1 \
#       --table results/model_heldout.csv \
#       --model results/model_single.json --model results/model_pairs.json \
#       --model results/model_third.json
#
# Each bench row of the held-out table for this cell at this corner whose
# node a model file writes is measured afresh: a double-exponential
# bisection of its charge, every step a deck and an ngspice run of its own,
# on signoff's netlist and header. Each form that writes the node is
# evaluated at the row's point by this script's own reading of the file.
# Prints model_rows_FORM and model_worst_ratio_FORM for each form, writes
# one line per check to $SIGNOFF_DIR/heldout.csv, and exits 2 when a row or
# a direct run gives no value. Standard library only, and nothing shared
# with the measurement or the fit.

import argparse
import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

BENCH_FOLDER = str(Path(__file__).resolve().parent)
if BENCH_FOLDER not in sys.path:
    sys.path.insert(0, BENCH_FOLDER)

from common import (  # noqa: E402
    BenchError, Cell, Corner, RowError, TableError,
    bench_parser, number, open_bench, read_table, selected, write_lines,
)
from replay import DELIVERY_LIMIT, Ngspice, Run, delivery_error, parse_row, settle  # noqa: E402

# ----------------------------------------------------------------------------
# Method constants
# ----------------------------------------------------------------------------

Q_LOW_C       = 0.05e-15
Q_HIGH_C      = 1000e-15
HALVINGS      = 13
SHARE_LIMIT   = 0.05
FLOOR_FC      = 0.2
BENCH_DESIGN  = "bench"

PARAMETERS = ("drive", "load", "vdd", "temp", "tau_f")
SPACES     = ("q", "ln_q", "q_per_vdd")
OUTCOME_FILE = "heldout.csv"
OUTCOME_COLUMNS = ("line", "cell", "role", "state", "drive", "load_ff", "tau_f_ps", "q_table_fc", "q_direct_fc",
                   "q_low_fc", "q_high_fc", "form", "q_model_fc", "ratio")


# ----------------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    form: str
    family: str
    role: str
    state: int
    space: str
    nominal_value: float
    ranges: dict
    terms: list


def _finite(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{where}: {value!r} is not a finite number")
    return float(value)


def read_models(path: Path) -> tuple[str, list[Entry]]:
    """The form and entries of a model file; a missing file or a garbled entry stops the bench."""
    try:
        document = json.loads(path.read_text())
        form = document["form"]
        entries = []
        for index, item in enumerate(document["entries"]):
            where  = f"{path} entry {index + 1}"
            ranges = {name: tuple(_finite(value, where) for value in item["ranges"][name]) for name in PARAMETERS}
            terms  = []
            for term in item["terms"]:
                names = tuple(term["parameters"])
                knots = tuple(tuple(_finite(value, where) for value in own) for own in term["knots"])
                values = term["values"]
                if len(names) not in (1, 2) or len(knots) != len(names) or any(name not in PARAMETERS for name in names):
                    raise BenchError(f"{where}: a term of parameters {names!r} cannot be read")
                terms.append((names, knots, values))
            if item["space"] not in SPACES:
                raise BenchError(f"{where}: space {item['space']!r} is not one of {', '.join(SPACES)}")
            entries.append(Entry(form, item["family"], item["role"], int(item["state"]), item["space"],
                                 _finite(item["nominal_value"], where), ranges, terms))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    return form, entries


def interpolate(knots: tuple[float, ...], value: float) -> list[tuple[int, float]]:
    if len(knots) == 1:
        return [(0, 1.0)]
    for index in range(len(knots) - 1):
        low, high = knots[index], knots[index + 1]
        if low <= value <= high:
            return [(index, (high - value) / (high - low)), (index + 1, (value - low) / (high - low))]
    raise BenchError(f"{value:g} lies outside the knots {knots[0]:g} to {knots[-1]:g}")


def model_value(entry: Entry, point: dict) -> float:
    """The nominal value plus every term, piecewise linear on one axis or bilinear on two, in the entry's space
    (Q, ln Q or Q / VDD), then taken back to Q in fC; no extrapolation."""
    for name in PARAMETERS:
        low, high = entry.ranges[name]
        if not low <= point[name] <= high:
            raise BenchError(f"{entry.family} {entry.role}: {name} {point[name]:g} lies outside {low:g} to {high:g}")
    total = entry.nominal_value
    for names, knots, values in entry.terms:
        if len(names) == 1:
            total += sum(share * float(values[index]) for index, share in interpolate(knots[0], point[names[0]]))
            continue
        for row, first in interpolate(knots[0], point[names[0]]):
            for column, second in interpolate(knots[1], point[names[1]]):
                total += first * second * float(values[row][column])
    if entry.space == "ln_q":
        return math.exp(total)
    if entry.space == "q_per_vdd":
        return total * point["vdd"]
    return total


class Direct(Ngspice):
    """The replay's strike deck, one charge a run, in a run folder of this bench's own."""

    folder_name = "heldout"


def error_ratio(q_model: float, q_direct: float) -> float:
    return abs(q_model - q_direct) / max(SHARE_LIMIT * q_direct, FLOOR_FC)


# ----------------------------------------------------------------------------
# Direct bisection
# ----------------------------------------------------------------------------

@dataclass
class Search:
    line: int
    row: dict
    base: object
    low: float = Q_LOW_C
    high: float = Q_HIGH_C
    upsets: int = 0

    @property
    def qcrit(self) -> float:
        return math.sqrt(self.low * self.high)


def charge_at(search: Search, step: int) -> float:
    if step == 0:
        return Q_LOW_C
    if step <= HALVINGS:
        return math.sqrt(search.low * search.high)
    return Q_HIGH_C


def bisect(searches: list[Search], vdd: float, simulate) -> None:
    """The study's bisection: 0.05 fC must hold, 13 halvings in log space, 1000 fC only when none upset."""
    for step in range(HALVINGS + 2):
        active = [(index, search) for index, search in enumerate(searches) if step <= HALVINGS or search.upsets == 0]
        if not active:
            break
        runs = [Run(f"p{index}k{step}", replace(search.base, qcrit=charge_at(search, step)), 1.0)
                for index, search in active]
        outcomes = settle(runs, vdd, simulate)
        for run, (_, search) in zip(runs, active):
            outcome = outcomes[run.name]
            label = f"line {search.line}, {run.charge * 1e15:.6g} fC"
            if outcome.verdict == "unsettled":
                raise BenchError(f"{label}: unsettled after every doubling of the stop time")
            if delivery_error(outcome.charge, outcome.delivered) > DELIVERY_LIMIT:
                raise BenchError(f"{label}: delivered {outcome.delivered * 1e15:.6g} fC")
            upset = outcome.verdict == "upset"
            if step == 0 and upset:
                raise BenchError(f"{label}: upset at {Q_LOW_C * 1e15:g} fC")
            if step > HALVINGS and not upset:
                raise BenchError(f"{label}: no upset up to {Q_HIGH_C * 1e15:g} fC")
            if 0 < step <= HALVINGS:
                if upset:
                    search.high, search.upsets = run.charge, search.upsets + 1
                else:
                    search.low = run.charge


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def point_of(row: dict, corner: Corner) -> dict:
    return {"drive": number(row, "drive"), "load": number(row, "load_ff"), "vdd": corner.vdd,
            "temp": corner.temp_c, "tau_f": number(row, "tau_f_ps")}


def bench_rows(table: Path, cell: Cell, corner: Corner, written: dict) -> list[tuple[int, dict, list[Entry]]]:
    """Bench rows of the cell at the corner whose node some model file writes, with those entries."""
    try:
        columns, rows = read_table(table)
        chosen = selected(columns, rows, cell.name, corner)
    except TableError as error:
        raise BenchError(str(error)) from None
    found = []
    for line, row, unread in chosen:
        if unread:
            raise BenchError(f"{table} line {line}: {unread}")
        if not (row.get("design") or "").strip().startswith(BENCH_DESIGN):
            continue
        key = ((row.get("family") or "").strip(), (row.get("role") or "").strip(), (row.get("state") or "").strip())
        if key in written:
            found.append((line, row, written[key]))
    return found


def run_bench(table: Path, models: list[Path], cell: Cell, corner: Corner, simulate) -> tuple[dict, list[dict]]:
    forms, written = [], {}
    for path in models:
        form, entries = read_models(path)
        forms.append(form)
        for entry in entries:
            written.setdefault((entry.family, entry.role, str(entry.state)), []).append(entry)

    chosen = bench_rows(table, cell, corner, written)
    searches = []
    for line, row, _ in chosen:
        try:
            searches.append(Search(line, row, parse_row(line, row, cell, "extracted")))
        except RowError as error:
            raise BenchError(f"{table} line {line}: {error}") from None
    bisect(searches, corner.vdd, simulate)

    figures = {form: [] for form in forms}
    lines = []
    for search, (line, row, entries) in zip(searches, chosen):
        point = point_of(row, corner)
        for entry in entries:
            q_model = model_value(entry, point)
            ratio   = error_ratio(q_model, search.qcrit * 1e15)
            figures[entry.form].append(ratio)
            lines.append({"line": line, "cell": cell.name, "role": entry.role, "state": entry.state,
                          "drive": row.get("drive"), "load_ff": row.get("load_ff"), "tau_f_ps": row.get("tau_f_ps"),
                          "q_table_fc": row.get("qcrit_fc"), "q_direct_fc": f"{search.qcrit * 1e15:.6g}",
                          "q_low_fc": f"{search.low * 1e15:.6g}", "q_high_fc": f"{search.high * 1e15:.6g}",
                          "form": entry.form, "q_model_fc": f"{q_model:.6g}", "ratio": f"{ratio:.4g}"})
    return figures, lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def arguments(argv=None) -> argparse.Namespace:
    parser = bench_parser("Model files against direct double-exponential bisections.", "held-out table (CSV)")
    parser.add_argument("--model", required=True, type=Path, action="append", help="model file (JSON), repeated")
    return parser.parse_args(argv)


def main(argv=None) -> int:
    args = arguments(argv)
    try:
        bench, cell = open_bench(args.cell)
        simulate = Direct(cell, bench, jobs=args.jobs)
        figures, lines = run_bench(args.table, args.model, cell, bench.corner, simulate)
    except BenchError as error:
        print(f"heldout: {error}", file=sys.stderr)
        return 2

    write_lines(bench.folder / OUTCOME_FILE, OUTCOME_COLUMNS, lines)
    print(f"heldout: {simulate.decks} decks, each its own ngspice run", file=sys.stderr)
    for form, ratios in figures.items():
        print(f"model_rows_{form} = {len(ratios)}")
        if ratios:
            print(f"model_worst_ratio_{form} = {max(ratios):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
