# ----------------------------------------------------------------------------
# model.py: training and held-out tables of the superposition model
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from .cells import PREFIX, STUDY_CELLS
from .design import NOMINAL_LABEL, PARAMETERS
from .report import read_records, significant, write_csv

TRAINING_FILE = "model_training.csv"
HELD_OUT_FILE = "model_heldout.csv"
NO_VALUE_FILE = "model_no_value.csv"
ONE_AT_A_TIME_FILE = "model_one_at_a_time.csv"

COLUMNS = ["family", "drive", "design", "cell", "role", "state", "strike", "load_ff", "vdd_v", "temp_c",
           "tau_f_ps", "qcrit_fc", "marked"]
NO_VALUE_COLUMNS = ["family", "cell", "drive", "role", "state", "strike", "set", "design", "load_ff", "vdd_v",
                    "temp_c", "tau_f_ps", "reason"]

ONE_AT_A_TIME_COLUMNS = ["family", "cell", "role", "state", "strike", "parameter", "value", "qcrit_fc", "marked",
                         "least"]

LABELS = {"drive": "drive", "load": "load (fF)", "vdd": "VDD (V)", "temp": "temperature (C)", "tau_f": "tau_f (ps)"}
ONE_AT_A_TIME = "one-at-a-time "
FAMILIES = tuple(spec.family for spec in STUDY_CELLS.values())


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Record:
    where: str
    family: str
    drive: int
    design: tuple[str, ...]
    role: str
    state: int
    strike: str
    load_ff: float
    vdd: float
    temp_c: float
    tau_f_ps: float
    qcrit_fc: float
    marked: bool

    @property
    def node(self) -> tuple[str, int, str]:
        return (self.role, self.state, self.strike)

    @property
    def point(self) -> tuple:
        return (self.drive, self.load_ff, self.vdd, self.temp_c, self.tau_f_ps)

    def value(self, parameter: str) -> float:
        return {"drive": self.drive, "load": self.load_ff, "vdd": self.vdd, "temp": self.temp_c,
                "tau_f": self.tau_f_ps}[parameter]


# ----------------------------------------------------------------------------
# Reading the tables
# ----------------------------------------------------------------------------

def _number(where: str, row: dict, column: str) -> float:
    try:
        value = float(row[column])
    except (TypeError, ValueError):
        raise ModelError(f"{where}: {column} {row.get(column)!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {column} {row[column]!r} is not a finite number")
    return value


def read_table(path: Path) -> list[Record]:
    """Rows of a training or held-out table; a missing file or column, a garbled value or a point
    written twice for one node fails."""
    records, seen = [], {}
    for where, row in read_records(path, COLUMNS, ModelError):
        family = (row["family"] or "").strip()
        if family not in FAMILIES:
            raise ModelError(f"{where}: family {family!r} is not one of the study's")
        drive = _number(where, row, "drive")
        if drive != int(drive) or (row["cell"] or "").strip() != f"{PREFIX}{family}_{int(drive)}":
            raise ModelError(f"{where}: cell {row['cell']!r} is not drive {row['drive']!r} of {family}")
        state, marked = (row["state"] or "").strip(), (row["marked"] or "").strip()
        if state not in ("0", "1") or marked not in ("0", "1"):
            raise ModelError(f"{where}: state {state!r} or mark {marked!r} is neither 0 nor 1")
        strike = (row["strike"] or "").strip()
        if strike != ("nmos" if state == "1" else "pmos"):
            raise ModelError(f"{where}: strike {strike!r} does not fit stored state {state}")
        design = tuple(label.strip() for label in (row["design"] or "").split(";") if label.strip())
        if not design:
            raise ModelError(f"{where}: the design column is empty")
        qcrit = _number(where, row, "qcrit_fc")
        if qcrit <= 0:
            raise ModelError(f"{where}: qcrit_fc {qcrit:g} is not positive")
        record = Record(where, family, int(drive), design, (row["role"] or "").strip(), int(state), strike,
                        _number(where, row, "load_ff"), round(_number(where, row, "vdd_v"), 3),
                        _number(where, row, "temp_c"), _number(where, row, "tau_f_ps"), qcrit, marked == "1")
        key = (family, record.node, record.point)
        if key in seen:
            raise ModelError(f"{where}: the point is written twice for {family} {record.role} state {state} "
                             f"(first at {seen[key]})")
        seen[key] = where
        records.append(record)
    if not records:
        raise ModelError(f"{path} holds no row")
    return records


def read_no_value(path: Path) -> list[dict]:
    records = read_records(path, NO_VALUE_COLUMNS, ModelError)
    for where, row in records:
        if any(not (row[column] or "").strip() for column in NO_VALUE_COLUMNS):
            raise ModelError(f"{where}: a field is empty")
    return [dict(row, where=where) for where, row in records]


# ----------------------------------------------------------------------------
# One-at-a-time sweeps
# ----------------------------------------------------------------------------

def nominal_records(records: list[Record], family: str) -> dict[tuple, Record]:
    found = {}
    for record in records:
        if record.family == family and NOMINAL_LABEL in record.design:
            if record.node in found:
                raise ModelError(f"{record.where}: {family} {record.role} state {record.state} has a second nominal "
                                 f"row (first at {found[record.node].where})")
            found[record.node] = record
    if not found:
        raise ModelError(f"{family} has no nominal row")
    return found


def least_node(records: list[Record], family: str) -> tuple:
    """The node state of least Qcrit at the nominal point; on a tie the first of role, state order."""
    nominal = nominal_records(records, family)
    return min(sorted(nominal), key=lambda node: nominal[node].qcrit_fc)


def sweep_of(records: list[Record], family: str, node: tuple, parameter: str) -> list[Record]:
    """The nominal point and the one-at-a-time points of one parameter, in ascending order of it."""
    nominal = nominal_records(records, family)
    if node not in nominal:
        raise ModelError(f"{family} {node[0]} state {node[1]} has no nominal row")
    found = [nominal[node]] + [record for record in records if record.family == family and record.node == node
                               and ONE_AT_A_TIME + parameter in record.design]
    return sorted(found, key=lambda record: record.value(parameter))


def unlisted_nodes(records: list[Record], no_value: list[dict], family: str) -> list[tuple]:
    """Node states of a family with rows but no nominal row, and whose nominal point is not listed either."""
    nominal = nominal_records(records, family) if any(NOMINAL_LABEL in record.design for record in records
                                                      if record.family == family) else {}
    listed  = {((row["role"] or "").strip(), int(row["state"]), (row["strike"] or "").strip()) for row in no_value
               if row["family"] == family and NOMINAL_LABEL in row["design"].split("; ")}
    return sorted({record.node for record in records if record.family == family} - set(nominal) - listed)


def one_at_a_time_rows(records: list[Record], no_value: list[dict] = ()) -> list[dict]:
    """One-at-a-time rows of every node state with a nominal row; a node state without one must be listed."""
    rows = []
    for family in FAMILIES:
        if not any(record.family == family for record in records):
            continue
        missing = unlisted_nodes(records, list(no_value), family)
        if missing:
            raise ModelError(f"{family} {missing[0][0]} state {missing[0][1]} has neither a nominal row nor a "
                             f"nominal point listed without a value")
        least = least_node(records, family)
        for node in sorted(nominal_records(records, family)):
            for parameter in PARAMETERS:
                for record in sweep_of(records, family, node, parameter):
                    rows.append({
                        "family": family, "cell": f"{PREFIX}{family}_{record.drive}", "role": node[0],
                        "state": node[1], "strike": node[2], "parameter": parameter,
                        "value": f"{record.value(parameter):g}", "qcrit_fc": significant(record.qcrit_fc, 4),
                        "marked": int(record.marked), "least": int(node == least),
                    })
    return rows


def one_at_a_time_markdown(rows: list[dict]) -> str:
    """One table a parameter: Qcrit of each family's least node at each value, the others nominal."""
    least = [row for row in rows if row["least"] == 1]
    parts = []
    for parameter in PARAMETERS:
        own    = [row for row in least if row["parameter"] == parameter]
        values = sorted({float(row["value"]) for row in own})
        parts += [f"Qcrit (fC) against {LABELS[parameter]}:", "",
                  "| family | node | " + " | ".join(f"{value:.2f}" if parameter == "vdd" else f"{value:g}"
                                                    for value in values) + " |",
                  "|---|---|" + "---|" * len(values)]
        for family in dict.fromkeys(row["family"] for row in own):
            mine = {float(row["value"]): row for row in own if row["family"] == family}
            first = next(iter(mine.values()))
            cells = [(mine[value]["qcrit_fc"] + ("*" if mine[value]["marked"] else "")) if value in mine else "-"
                     for value in values]
            parts.append(f"| {family} | {first['role']} ({first['state']}) | " + " | ".join(cells) + " |")
        parts.append("")
    return "\n".join(parts)


def write_reports(records: list[Record], no_value: list[dict], out: Path) -> list[Path]:
    rows = one_at_a_time_rows(records, no_value)
    written = [out / ONE_AT_A_TIME_FILE, out / "one_at_a_time.md"]
    write_csv(written[0], ONE_AT_A_TIME_COLUMNS, rows)
    written[1].write_text(one_at_a_time_markdown(rows))
    return written


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_family(records: list[Record], family: str, path: Path, run: str) -> Path:
    """Qcrit against temperature and against load, one line a node state, the other parameters nominal."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(9.0, 3.8))
    nodes = sorted(nominal_records(records, family))
    for axes, parameter in zip(panels, ("temp", "load")):
        for node in nodes:
            found = sweep_of(records, family, node, parameter)
            [line] = axes.plot([record.value(parameter) for record in found], [record.qcrit_fc for record in found],
                               linewidth=1, label=f"{node[0]} ({node[1]}) {node[2]}")
            for record in found:
                axes.plot(record.value(parameter), record.qcrit_fc, "o", markersize=3, color=line.get_color(),
                          markerfacecolor="none" if record.marked else line.get_color())
        axes.set_yscale("log")
        if parameter == "load":
            axes.set_xscale("log")
        axes.set_xlabel(LABELS[parameter], fontsize=8)
        axes.set_ylabel("Qcrit (fC)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, which="both", linewidth=0.3)
    panels[0].legend(fontsize=6, ncol=2)
    figure.suptitle(f"{family}_1 double-exponential Qcrit, other parameters nominal (5 fF, 1.80 V, 25 C, 5 ps); "
                    f"hollow: beyond a rail\n{run}", fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path
