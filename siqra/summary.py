# ----------------------------------------------------------------------------
# summary.py: worst nodes and least Qcrit of the table
# ----------------------------------------------------------------------------

import math
from pathlib import Path

from .cells import PREFIX, STUDY_CELLS
from .pending import NO_VALUE_COLUMNS
from .strike import BEYOND_RAIL_LIMIT_V
from .report import read_records, write_csv

TABLE_COLUMNS = ["cell", "loop", "role", "net", "state", "strike", "vdd_v", "qcrit_fc", "marked"]
STRIKES       = ("nmos", "pmos")
ANY           = "*"
RUN_FIRST     = "; run the study first"

WORST_COLUMNS = [
    "cell", "vdd_v", "loop", "role", "net", "state", "strike", "qcrit_fc", "marked", "tied", "without_value",
]
LEAST_COLUMNS = [
    "vdd_v", "strike", "cell", "loop", "role", "net", "state", "qcrit_fc", "marked", "tied", "without_value",
]

WORST_FILE = "worst_node_de.csv"
LEAST_FILE = "least_qcrit_de.csv"
PLOT_FILE  = "least_qcrit_de.png"
PLOT_TITLE = "Least double-exponential Qcrit of each cell, tt, 25 C"


class SummaryError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading the tables
# ----------------------------------------------------------------------------

def number(text, column: str, where: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise SummaryError(f"{where}: {column} {text!r} is not a finite number")
    return value


def check_fields(record: dict, columns: list[str], where: str) -> None:
    for column in columns:
        if record.get(column) in (None, ""):
            raise SummaryError(f"{where}: {column} is empty")
    if record["cell"] not in STUDY_CELLS:
        raise SummaryError(f"{where}: {record['cell']} is not a study cell")
    number(record["vdd_v"], "vdd_v", where)


def read_table(path) -> list[dict]:
    """Rows of qcrit_de.csv; every row must carry a positive Qcrit."""
    rows = []
    for where, record in read_records(path, TABLE_COLUMNS, SummaryError, hint=RUN_FIRST):
        if record.get("qcrit_fc") in (None, ""):
            raise SummaryError(f"{where}: qcrit_fc is empty; the table holds only measurements with a value")
        check_fields(record, TABLE_COLUMNS, where)
        if number(record["qcrit_fc"], "qcrit_fc", where) <= 0:
            raise SummaryError(f"{where}: qcrit_fc {record['qcrit_fc']!r} is not positive")
        if record["strike"] not in STRIKES:
            raise SummaryError(f"{where}: strike {record['strike']!r} is neither nmos nor pmos")
        if record["marked"] not in ("0", "1"):
            raise SummaryError(f"{where}: marked {record['marked']!r} is neither 0 nor 1")
        if record["state"] != {"nmos": "1", "pmos": "0"}[record["strike"]]:
            raise SummaryError(f"{where}: state {record['state']!r} does not go with a {record['strike']} strike")
        rows.append(record)
    return rows


def read_no_value(path) -> list[dict]:
    """Rows of de_no_value.csv; a failed node search stands as one row with role, state and strike '*'."""
    records = []
    for where, record in read_records(path, NO_VALUE_COLUMNS, SummaryError, hint=RUN_FIRST):
        check_fields(record, NO_VALUE_COLUMNS, where)
        if record["strike"] not in STRIKES + (ANY,):
            raise SummaryError(f"{where}: strike {record['strike']!r} is neither nmos, pmos nor *")
        records.append(record)
    return records


# ----------------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------------

def supply(text) -> str:
    return f"{number(text, 'vdd_v', 'summary'):.2f}"


def cell_rank(cell: str) -> int:
    if cell not in STUDY_CELLS:
        raise SummaryError(f"{cell} is not a study cell")
    return list(STUDY_CELLS).index(cell)


def strike_rank(strike: str) -> int:
    if strike not in STRIKES:
        raise SummaryError(f"strike {strike!r} is neither nmos nor pmos")
    return STRIKES.index(strike)


def measurement(record: dict) -> str:
    return (f"{record['cell'].removeprefix(PREFIX)} {record['role']} state {record['state']} "
            f"{record['strike']} {supply(record['vdd_v'])} V")


def qcrit(record: dict) -> float:
    return number(record["qcrit_fc"], "qcrit_fc", measurement(record))


def check_unique(rows: list[dict], no_value: list[dict]) -> None:
    seen = set()
    for row in rows:
        name = measurement(row)
        if name in seen:
            raise SummaryError(f"{name} has two rows in the table")
        seen.add(name)
    for record in no_value:
        if record["role"] != ANY and measurement(record) in seen:
            raise SummaryError(f"{measurement(record)} has a value and also stands without one")


def least_of(candidates: list[dict], order) -> tuple[dict | None, list[dict]]:
    """The measurement with the least Qcrit as written and the others that tie with it."""
    if not candidates:
        return None, []
    low  = min(qcrit(row) for row in candidates)
    tied = sorted((row for row in candidates if qcrit(row) == low), key=order)
    return tied[0], tied[1:]


def fields(row: dict | None, columns: list[str]) -> dict:
    return {column: ("" if row is None else str(row[column])) for column in columns}


def worst_nodes(rows: list[dict], no_value: list[dict]) -> list[dict]:
    """For each cell and supply, the node, state and strike type with the least Qcrit."""
    check_unique(rows, no_value)
    measured, missing = {}, {}
    for row in rows:
        measured.setdefault((row["cell"], supply(row["vdd_v"])), []).append(row)
    for record in no_value:
        key = (record["cell"], supply(record["vdd_v"]))
        missing[key] = missing.get(key, 0) + 1

    # One record per cell and supply
    records = []
    for cell, vdd in sorted(set(measured) | set(missing), key=lambda key: (cell_rank(key[0]), -float(key[1]))):
        named, others = least_of(measured.get((cell, vdd), []),
                                 lambda row: (row["role"], str(row["state"]), row["strike"]))
        records.append({
            "cell":          cell,
            "vdd_v":         vdd,
            **fields(named, ["loop", "role", "net", "state", "strike", "qcrit_fc", "marked"]),
            "tied":          " ".join(f"{row['role']}/{row['state']}/{row['strike']}" for row in others),
            "without_value": missing.get((cell, vdd), 0),
        })
    return records


def least_qcrit(rows: list[dict], no_value: list[dict]) -> list[dict]:
    """For each supply and strike type, the least Qcrit over all cells."""
    check_unique(rows, no_value)
    measured, missing = {}, {}
    for row in rows:
        strike_rank(row["strike"])
        measured.setdefault((supply(row["vdd_v"]), row["strike"]), []).append(row)

    # A failed node search leaves one row with strike '*'; it stands for both strike types.
    for record in no_value:
        for strike in (STRIKES if record["strike"] == ANY else (record["strike"],)):
            strike_rank(strike)
            key = (supply(record["vdd_v"]), strike)
            missing[key] = missing.get(key, 0) + 1

    # One record per supply and strike
    records = []
    for vdd, strike in sorted(set(measured) | set(missing), key=lambda key: (-float(key[0]), strike_rank(key[1]))):
        named, others = least_of(measured.get((vdd, strike), []),
                                 lambda row: (cell_rank(row["cell"]), row["role"], str(row["state"])))
        records.append({
            "vdd_v":         vdd,
            "strike":        strike,
            **fields(named, ["cell", "loop", "role", "net", "state", "qcrit_fc", "marked"]),
            "tied":          " ".join(f"{row['cell']}/{row['role']}/{row['state']}" for row in others),
            "without_value": missing.get((vdd, strike), 0),
        })
    return records


# ----------------------------------------------------------------------------
# Files and plot
# ----------------------------------------------------------------------------

def write_summaries(rows: list[dict], no_value: list[dict], folder, title: str = PLOT_TITLE) -> list[Path]:
    """worst_node_de.csv, least_qcrit_de.csv and the plot of the worst nodes, in folder."""
    folder = Path(folder)
    worst  = worst_nodes(rows, no_value)
    least  = least_qcrit(rows, no_value)
    paths  = [folder / WORST_FILE, folder / LEAST_FILE, folder / PLOT_FILE]

    write_csv(paths[0], WORST_COLUMNS, worst)
    write_csv(paths[1], LEAST_COLUMNS, least)
    plot_least(worst, paths[2], title)
    return paths


def plot_least(worst: list[dict], path, title: str) -> Path:
    """Least Qcrit of each cell against VDD; a hollow marker is a node driven beyond a rail."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    from matplotlib.ticker import LogFormatter

    path     = Path(path)
    cells    = sorted({record["cell"] for record in worst}, key=cell_rank)
    supplies = sorted({float(record["vdd_v"]) for record in worst})
    figure, axes = plt.subplots(figsize=(7, 4.5))

    handles, hollow = [], False
    for cell in cells:
        found  = {float(r["vdd_v"]): r for r in worst if r["cell"] == cell and r["qcrit_fc"] != ""}
        name   = cell.removeprefix(PREFIX)
        if not found:
            handles.append(Line2D([], [], linestyle="none", label=f"{name}: no value"))
            continue

        # Missing supplies are drawn as NaN so that the line breaks there.
        values = [float(found[vdd]["qcrit_fc"]) if vdd in found else math.nan for vdd in supplies]
        [line] = axes.plot(supplies, values, linestyle="-", linewidth=1.2)
        colour = line.get_color()
        filled = [vdd for vdd in found if str(found[vdd]["marked"]) != "1"]
        beyond = [vdd for vdd in found if str(found[vdd]["marked"]) == "1"]
        axes.plot(filled, [float(found[vdd]["qcrit_fc"]) for vdd in filled], linestyle="none",
                  marker="o", color=colour)
        axes.plot(beyond, [float(found[vdd]["qcrit_fc"]) for vdd in beyond], linestyle="none",
                  marker="o", color=colour, markerfacecolor="none")
        hollow = hollow or bool(beyond)
        handles.append(Line2D([], [], color=colour, marker="o", label=name))

    # Axes and legend
    if hollow:
        handles.append(Line2D([], [], color="grey", marker="o", markerfacecolor="none", linestyle="none",
                              label=f"hollow: struck node more than {BEYOND_RAIL_LIMIT_V:g} V beyond a rail"))
    if any(record["qcrit_fc"] != "" for record in worst):
        axes.set_yscale("log")
        axes.yaxis.set_major_formatter(LogFormatter(labelOnlyBase=False))
        axes.yaxis.set_minor_formatter(LogFormatter(labelOnlyBase=False))
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("least Qcrit (fC)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    if handles:
        axes.legend(handles=handles, fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path
