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
# on signoff's netlist and header. It starts from 1/1.01 and 1.01 of the
# row's held-out Qcrit, two fresh runs that must hold and upset, and halves
# to the full bisection's width. A table value that does not bracket the
# direct Qcrit (a wrong table, say) or cannot be read falls back to the full
# bisection from 0.05 fC to 1000 fC, so a wrong table still cannot pass.
# A row's next run starts at the stop its last run settled at, doubling to
# the replay's last stop. Each form that writes the node is evaluated at
# the row's point by this script's own reading of the file. Prints
# model_rows_FORM and model_worst_ratio_FORM for each form, writes one line
# per check to $SIGNOFF_DIR/heldout.csv with the start each row took and
# the stop of each run, and exits 2 when a row or a direct run gives no
# value. Standard library only, and nothing shared with the measurement or
# the fit.

import argparse
import json
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

BENCH_FOLDER = str(Path(__file__).resolve().parent)
if BENCH_FOLDER not in sys.path:
    sys.path.insert(0, BENCH_FOLDER)

from common import (  # noqa: E402
    BenchError, Cell, Corner, RowError, TableError,
    bench_parser, number, open_bench, read_table, selected, verdict, write_lines,
)
from replay import (  # noqa: E402
    DELIVERY_LIMIT, FIRST_STOP_S, STOP_DOUBLINGS, Ngspice, Outcome, Run, delivery_error, parse_row,
)

# ----------------------------------------------------------------------------
# Method constants
# ----------------------------------------------------------------------------

Q_LOW_C         = 0.05e-15
Q_HIGH_C        = 1000e-15
HALVINGS        = 13
FULL_WIDTH      = math.log(Q_HIGH_C / Q_LOW_C) / 2 ** HALVINGS
TABLE_SHARE     = 1.01
TABLE_HALVINGS  = math.ceil(math.log2(2 * math.log(TABLE_SHARE) / FULL_WIDTH))
SHARE_LIMIT     = 0.05
FLOOR_FC        = 0.2
BENCH_DESIGN    = "bench"
TABLE           = "table"
FULL            = "full"
LAST_STOP_S     = FIRST_STOP_S * 2 ** STOP_DOUBLINGS

PARAMETERS = ("drive", "load", "vdd", "temp", "tau_f")
SPACES     = ("q", "ln_q", "q_per_vdd")
OUTCOME_FILE = "heldout.csv"
OUTCOME_COLUMNS = ("line", "cell", "role", "state", "drive", "load_ff", "tau_f_ps", "q_table_fc", "q_direct_fc",
                   "q_low_fc", "q_high_fc", "start", "stops_ns", "form", "q_model_fc", "ratio")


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
    table: float | None = None
    low: float = Q_LOW_C
    high: float = Q_HIGH_C
    upsets: int = 0
    start: str = FULL
    step: int = 0
    stop: float = FIRST_STOP_S
    stops: list = field(default_factory=list)

    @property
    def qcrit(self) -> float:
        return math.sqrt(self.low * self.high)


def table_charge(row: dict) -> float | None:
    """The row's held-out Qcrit in C, or None when it cannot be read or its bracket leaves 0.05 fC to 1000 fC."""
    try:
        q_table = number(row, "qcrit_fc") * 1e-15
    except RowError:
        return None
    if not (Q_LOW_C <= q_table / TABLE_SHARE and q_table * TABLE_SHARE <= Q_HIGH_C):
        return None
    return q_table


def planned(index: int, search: Search) -> list[tuple[str, float]]:
    """The runs of the search's next step, by name and charge; none once it is done."""
    middle = math.sqrt(search.low * search.high)
    if search.start == TABLE:
        if search.step == 0:
            return [(f"p{index}t0lo", search.table / TABLE_SHARE), (f"p{index}t0hi", search.table * TABLE_SHARE)]
        if search.step <= TABLE_HALVINGS:
            return [(f"p{index}t{search.step}", middle)]
        return []
    if search.step == 0:
        return [(f"p{index}k0", Q_LOW_C)]
    if search.step <= HALVINGS:
        return [(f"p{index}k{search.step}", middle)]
    if search.step == HALVINGS + 1 and search.upsets == 0:
        return [(f"p{index}k{search.step}", Q_HIGH_C)]
    return []


def upset_of(search: Search, run: Run, outcome) -> bool:
    label = f"line {search.line}, {run.charge * 1e15:.6g} fC"
    if outcome.verdict == "unsettled":
        raise BenchError(f"{label}: unsettled at the last stop, {outcome.stop * 1e9:g} ns")
    if delivery_error(outcome.charge, outcome.delivered) > DELIVERY_LIMIT:
        raise BenchError(f"{label}: delivered {outcome.delivered * 1e15:.6g} fC")
    upset = outcome.verdict == "upset"
    if search.start == FULL and search.step == 0 and upset:
        raise BenchError(f"{label}: upset at {Q_LOW_C * 1e15:g} fC")
    if search.start == FULL and search.step > HALVINGS and not upset:
        raise BenchError(f"{label}: no upset up to {Q_HIGH_C * 1e15:g} fC")
    return upset


def take(search: Search, runs: list[Run], upsets: list[bool]) -> None:
    """The search's step moved on by its outcomes; a table bracket that does not hold and upset starts afresh."""
    if search.start == TABLE and search.step == 0:
        if upsets == [False, True]:
            search.low, search.high = runs[0].charge, runs[1].charge
        else:
            search.start, search.step = FULL, -1
    elif search.start == TABLE or 0 < search.step <= HALVINGS:
        [run], [upset] = runs, upsets
        if upset:
            search.high, search.upsets = run.charge, search.upsets + 1
        else:
            search.low = run.charge
    search.step += 1


def stop_doubling(stop: float) -> int:
    """The doubling of the first stop that a run asked to start at stop begins at, within 0 to STOP_DOUBLINGS."""
    return min(max(math.floor(math.log2(stop / FIRST_STOP_S) + 1e-9), 0), STOP_DOUBLINGS)


def settle_from(starts: list[tuple[Run, float]], vdd: float, simulate) -> dict[str, Outcome]:
    """The replay's settle with a first stop of each run's own: the stop doubles from there while the run is
    unsettled, up to the replay's last stop, STOP_DOUBLINGS doublings above its first. The verdict is that of
    the first run that settles, and all runs due at a stop go to ngspice together."""
    # A run may start at a later stop than the one it would first settle at: once both loop nodes have settled
    # on their rails they stay there, since no stimulus comes after the strike, so the later stop gives the
    # same verdict.
    firsts = [(run, stop_doubling(stop)) for run, stop in starts]
    outcomes, pending = {}, []
    for doubling in range(STOP_DOUBLINGS + 1):
        pending += [run for run, first in firsts if first == doubling]
        if not pending:
            continue

        stop      = FIRST_STOP_S * 2 ** doubling
        measured  = simulate(pending, stop)
        unsettled = []
        for run in pending:
            found = verdict(run.replay.state, vdd, stop, measured[run.name])
            if found is None and doubling < STOP_DOUBLINGS:
                unsettled.append(run)
                continue
            outcomes[run.name] = Outcome(found or "unsettled", run.charge, measured[run.name].delivered, stop)
        pending = unsettled
    return outcomes


def bisect(searches: list[Search], vdd: float, simulate) -> None:
    """Each search from its table bracket when the low end holds and the high end upsets, halved in log space to
    the full bisection's width; otherwise the study's bisection: 0.05 fC must hold, 13 halvings in log space,
    1000 fC only when none upset. The next steps of all searches go to ngspice together, so every job stays busy;
    each search's runs start at the longest stop that its last step settled at."""
    for search in searches:
        search.start = TABLE if search.table is not None else FULL

    while True:
        steps = [(search, [Run(name, replace(search.base, qcrit=charge), 1.0)
                           for name, charge in planned(index, search)])
                 for index, search in enumerate(searches)]
        runs  = [run for _, own in steps for run in own]
        if not runs:
            break

        outcomes = settle_from([(run, search.stop) for search, own in steps for run in own], vdd, simulate)
        for search, own in steps:
            if own:
                take(search, own, [upset_of(search, run, outcomes[run.name]) for run in own])
                search.stops += [outcomes[run.name].stop for run in own]
                search.stop   = max(search.stops[-len(own):])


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
        # Every run sets its own charge, so the deck is parsed without the row's qcrit_fc, which may be missing or
        # garbled and then only costs the narrow start.
        try:
            base = parse_row(line, dict(row, qcrit_fc=f"{Q_HIGH_C * 1e15:g}"), cell, "extracted")
            searches.append(Search(line, row, base, table_charge(row)))
        except RowError as error:
            raise BenchError(f"{table} line {line}: {error}") from None
    bisect(searches, corner.vdd, simulate)

    figures = {form: [] for form in forms}
    lines = []
    for search, (line, row, entries) in zip(searches, chosen):
        point = point_of(row, corner)
        stops = " ".join(f"{stop * 1e9:g}" for stop in search.stops)
        for entry in entries:
            q_model = model_value(entry, point)
            ratio   = error_ratio(q_model, search.qcrit * 1e15)
            figures[entry.form].append(ratio)
            lines.append({"line": line, "cell": cell.name, "role": entry.role, "state": entry.state,
                          "drive": row.get("drive"), "load_ff": row.get("load_ff"), "tau_f_ps": row.get("tau_f_ps"),
                          "q_table_fc": row.get("qcrit_fc"), "q_direct_fc": f"{search.qcrit * 1e15:.6g}",
                          "q_low_fc": f"{search.low * 1e15:.6g}", "q_high_fc": f"{search.high * 1e15:.6g}",
                          "start": search.start, "stops_ns": stops, "form": entry.form,
                          "q_model_fc": f"{q_model:.6g}", "ratio": f"{ratio:.4g}"})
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
