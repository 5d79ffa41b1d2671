# ----------------------------------------------------------------------------
# heldout_set.py: SET table form against direct runs
# ----------------------------------------------------------------------------
#
# A sign-off bench, run once per corner from the project root:
#
#   python3 replay/heldout_set.py --gate nand2 \
#       --table results/set_heldout.csv --model results/set_model_table.json
#
# Each bench row of the held-out table for this gate at this corner (design
# "bench CORNER", bias-dependent source) is run afresh from the row alone on
# signoff's header and netlist, with the decks of replay_set.py. The
# committed table-form entry of the row's gate, strike and vector is
# evaluated at the row's point by this script's own reading of the file.
# A point counts as a miss when |T_model - T_direct| passes 1.2 times
# max(5% of T_direct, 2 ps), or when one side gives no pulse and the other
# a pulse. The decks cap the time step at 0.5 ps, against the 0.1 ps of the
# study's decks, which makes them four times quicker; so each direct width
# is also held to the row's own within 1 ps or 1% (set_model_table_misses).
# Prints set_model_points, set_model_misses, set_model_table_misses and
# set_model_worst_ratio, writes one line per point to
# $SIGNOFF_DIR/heldout_set.csv, and exits 2 when a file or the bench cannot
# be read. Standard library only, and nothing shared with the fit.

import argparse
import bisect
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

BENCH_FOLDER = str(Path(__file__).resolve().parent)
if BENCH_FOLDER not in sys.path:
    sys.path.insert(0, BENCH_FOLDER)

from common import (  # noqa: E402
    BenchError, RowError, TableError, bench_from_environment, number, read_table, selected, write_lines,
)
from replay_set import row_strike, simulate  # noqa: E402

# ----------------------------------------------------------------------------
# Method constants (architecture, sections 10.4 and 10.5)
# ----------------------------------------------------------------------------

SHARE_LIMIT  = 0.05
FLOOR_PS     = 2.0
BENCH_BOUND  = 1.2
MAX_STEP_S   = 0.5e-12
TABLE_PS     = 1.0
TABLE_SHARE  = 0.01
SOURCE       = "reservoir"
FORM         = "table"
JOBS         = 2

RUN_FOLDER   = "heldout_set"
OUTCOME_FILE = "heldout_set.csv"
OUTCOME_COLUMNS = ("line", "cell", "strike", "vector", "drive", "vdd_v", "let", "charge_fc", "t_table_ps",
                   "t_direct_ps", "t_model_ps", "ratio", "stop_ns", "outcome", "reason", "table")


# ----------------------------------------------------------------------------
# The table-form file
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    gate: str
    strike: str
    vector: str
    let_range: tuple[float, float]
    vdd_range: tuple[float, float]
    supplies: tuple[float, ...]
    drives: dict


def _numbers(where: str, value, count: int | None = None) -> list[float]:
    if not isinstance(value, list) or (count is not None and len(value) != count):
        raise BenchError(f"{where}: {value!r} is not a list of {count or 'some'} numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise BenchError(f"{where}: {item!r} is not a finite number")
    return [float(item) for item in value]


def _ascending(where: str, values: list[float]) -> None:
    if any(not later > earlier for earlier, later in zip(values, values[1:])):
        raise BenchError(f"{where}: knots are not in ascending order")


def read_entries(path: Path) -> dict[tuple[str, str, str], Entry]:
    """Every entry of the table-form file by gate, strike and vector; a garbled entry fails."""
    try:
        document = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    if not isinstance(document, dict) or document.get("form") != FORM:
        raise BenchError(f"{path} is not a table-form model file")
    entries = document.get("entries")
    if not isinstance(entries, list):
        raise BenchError(f"{path} has no list of entries")
    found = {}
    for place, item in enumerate(entries):
        where = f"{path} entry {place}"
        try:
            key = (item["gate"], item["strike"], item["vector"])
            ranges, drives = item["ranges"], item["drives"]
            supplies = _numbers(f"{where} supplies", item["supplies_v"])
            let_range = tuple(_numbers(f"{where} LET range", ranges["let"], 2))
            vdd_range = tuple(_numbers(f"{where} VDD range", ranges["vdd_v"], 2))
        except (KeyError, TypeError):
            raise BenchError(f"{where} lacks a field of a table-form entry") from None
        _ascending(f"{where} supplies", supplies)
        own = {}
        for name, drive in (drives.items() if isinstance(drives, dict) else ()):
            at = f"{where} drive {name}"
            if not isinstance(drive, dict) or not str(name).isdigit():
                raise BenchError(f"{at} cannot be read")
            limits = _numbers(f"{at} threshold_let", drive.get("threshold_let"), len(supplies))
            tables = drive.get("knots")
            if not isinstance(tables, list) or len(tables) != len(supplies):
                raise BenchError(f"{at}: one knot list a supply is wanted")
            knots = []
            for supply, items in zip(supplies, tables):
                if not isinstance(items, list) or len(items) < 2:
                    raise BenchError(f"{at} at {supply:g} V: fewer than two knots")
                pairs = [_numbers(f"{at} knot", pair, 2) for pair in items]
                _ascending(f"{at} at {supply:g} V", [pair[0] for pair in pairs])
                knots.append(pairs)
            own[int(name)] = (limits, knots)
        if not own:
            raise BenchError(f"{where} has no drive")
        if key in found:
            raise BenchError(f"{where}: {'/'.join(key)} is written twice")
        found[key] = Entry(*key, let_range, vdd_range, tuple(supplies), own)
    return found


# ----------------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------------

def _interval(knots: list[float], value: float, what: str) -> tuple[int, float]:
    if not knots[0] <= value <= knots[-1]:
        raise RowError(f"{what} {value:g} lies outside {knots[0]:g} to {knots[-1]:g}")
    index = min(bisect.bisect_right(knots, value) - 1, len(knots) - 2)
    return index, (value - knots[index]) / (knots[index + 1] - knots[index])


def table_width(entry: Entry, drive: int, let: float, vdd: float) -> float | None:
    """Width in ps, or None below the threshold: threshold and widths at the training LETs above it
    linear in VDD, then linear in LET from width 0 at the threshold."""
    if drive not in entry.drives:
        raise RowError(f"drive {drive} is not in the entry of {entry.gate}/{entry.strike}/{entry.vector}")
    for value, span, name in ((let, entry.let_range, "LET"), (vdd, entry.vdd_range, "VDD")):
        if not span[0] <= value <= span[1]:
            raise RowError(f"{name} {value:g} lies outside the entry's range {span[0]:g} to {span[1]:g}")
    limits, knots = entry.drives[drive]
    index, share = _interval(list(entry.supplies), vdd, "VDD")
    threshold = limits[index] + (limits[index + 1] - limits[index]) * share
    if let < threshold:
        return None

    # widths at the training LETs, 0 where a supply gives no pulse
    low  = {pair[0]: pair[1] for pair in knots[index][1:]}
    high = {pair[0]: pair[1] for pair in knots[index + 1][1:]}
    lets = [threshold] + [value for value in sorted(set(low) | set(high)) if value > threshold]
    widths = [0.0] + [low.get(value, 0.0) + (high.get(value, 0.0) - low.get(value, 0.0)) * share
                      for value in lets[1:]]
    place, along = _interval(lets, let, "LET")
    return widths[place] + (widths[place + 1] - widths[place]) * along


def ratio_of(t_model: float | None, t_direct: float | None) -> float:
    if t_model is None and t_direct is None:
        return 0.0
    if t_model is None or t_direct is None:
        return math.inf
    return abs(t_model - t_direct) / max(SHARE_LIMIT * t_direct, FLOOR_PS)


def table_agrees(row: dict, t_direct: float | None) -> bool:
    """The direct run repeats the held-out row: both without a pulse, or widths within 1 ps or 1%."""
    if (row.get("pulse") or "").strip() == "0":
        return t_direct is None
    if t_direct is None:
        return False
    written = float(row["width_ps"])
    return abs(t_direct - written) <= max(TABLE_PS, TABLE_SHARE * written)


# ----------------------------------------------------------------------------
# Bench rows
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    line: int
    row: dict
    key: tuple[str, str, str]
    drive: int
    let: float
    strike: object


def bench_points(table: Path, gate: str, corner) -> list[Point]:
    """The gate's bench rows of this corner, every drive, bias-dependent source."""
    columns, rows = read_table(table)
    design, found = f"bench {corner.name}", []
    cells = sorted({(row.get("cell") or "").strip() for _, row in rows if (row.get("gate") or "").strip() == gate})
    chosen = sorted((item for cell in cells for item in selected(columns, rows, cell, corner)),
                    key=lambda item: item[0])
    for line, row, unread in chosen:
        if (row.get("design") or "").strip() != design or (row.get("source") or "").strip() != SOURCE:
            continue
        cell = row["cell"].strip()
        if unread:
            raise BenchError(f"{table} line {line}: {unread}")
        try:
            drive = number(row, "drive")
            let   = number(row, "let")
            pulse = (row.get("pulse") or "").strip()
            if pulse not in ("0", "1") or drive != int(drive):
                raise RowError(f"pulse {pulse!r} or drive {row.get('drive')!r} cannot be read")
            strike = row_strike(row, cell, number(row, "q_dep_fc"), SOURCE)
            number(row, "width_ps")
        except RowError as error:
            raise BenchError(f"{table} line {line}: {error}") from None
        key = tuple((row.get(name) or "").strip() for name in ("gate", "strike", "vector"))
        found.append(Point(line, row, key, int(drive), let, strike))
    return found


def play(points: list[Point], entries: dict, bench, jobs: int) -> list[dict]:
    header, netlist = bench.header.read_text(), bench.netlist.read_text()
    root, vdd = bench.folder / RUN_FOLDER, bench.corner.vdd

    def one(indexed):
        index, point = indexed
        row = point.row
        line = {"line": point.line, "cell": row.get("cell"), "strike": row.get("strike"), "vector": row.get("vector"),
                "drive": point.drive, "vdd_v": f"{vdd:g}", "let": f"{point.let:g}",
                "charge_fc": f"{point.strike.charge_fc:.6g}", "t_table_ps": row.get("width_ps"),
                "t_direct_ps": "", "t_model_ps": "", "ratio": "", "stop_ns": "", "outcome": "miss", "reason": "",
                "table": "miss"}
        entry = entries.get(point.key)
        if entry is None:
            return None
        try:
            t_model = table_width(entry, point.drive, point.let, vdd)
        except RowError as error:
            return dict(line, reason=f"the entry cannot be evaluated: {error}")
        try:
            found = simulate(point.strike, f"p{index}", root, header, netlist, vdd, MAX_STEP_S)
        except BenchError as error:
            return dict(line, reason=str(error))
        t_direct = found.width_ps if found.crossings else None
        agrees = table_agrees(row, t_direct)
        ratio = ratio_of(t_model, t_direct)
        missed = ratio > BENCH_BOUND
        reason = ""
        if missed:
            reason = ("a pulse on one side only" if math.isinf(ratio)
                      else f"{ratio:.3g} times max(5%, 2 ps), past {BENCH_BOUND}")
        return dict(line, t_direct_ps="no pulse" if t_direct is None else f"{t_direct:.2f}",
                    t_model_ps="no pulse" if t_model is None else f"{t_model:.2f}",
                    ratio="inf" if math.isinf(ratio) else f"{ratio:.4g}", stop_ns=f"{found.stop * 1e9:g}",
                    outcome="miss" if missed else "pass", reason=reason, table="pass" if agrees else "miss")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return [line for line in pool.map(one, enumerate(points)) if line is not None]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def arguments(argv=None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(description="SET table form against direct ngspice runs at a corner.")
    parser.add_argument("--gate", required=True, help="target gate, as in the tables (inv, nand2, nor2)")
    parser.add_argument("--table", required=True, type=Path, help="SET held-out table (CSV)")
    parser.add_argument("--model", required=True, type=Path, help="table-form model file (JSON)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    return parser.parse_args(argv)


def main(argv=None) -> int:
    args = arguments(argv)
    try:
        bench   = bench_from_environment()
        entries = read_entries(args.model)
        points  = bench_points(args.table, args.gate, bench.corner)
        lines   = play(points, entries, bench, max(1, args.jobs))
    except (BenchError, TableError) as error:
        print(f"heldout_set: {error}", file=sys.stderr)
        return 2
    write_lines(bench.folder / OUTCOME_FILE, OUTCOME_COLUMNS, lines)
    misses = [line for line in lines if line["outcome"] != "pass"]
    for line in misses[:20]:
        print(f"heldout_set: miss at line {line['line']} ({line['vector']}, LET {line['let']}): {line['reason']}",
              file=sys.stderr)
    ratios = [float(line["ratio"]) for line in lines if line["ratio"]]
    print(f"set_model_points = {len(lines)}")
    print(f"set_model_misses = {len(misses)}")
    print(f"set_model_table_misses = {sum(line['table'] != 'pass' for line in lines)}")
    if ratios:
        print(f"set_model_worst_ratio = {max(ratios):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
