# ----------------------------------------------------------------------------
# model.py: training and held-out tables of the superposition model
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from .cells import PREFIX, STUDY_CELLS, family_study_cell
from .design import NOMINAL_LABEL, PARAMETERS, Design, one_at_a_time
from .pending import MODEL_COLUMNS as NO_VALUE_COLUMNS
from .report import read_records, significant, write_csv
from .strike import BEYOND_RAIL_LIMIT_V, DELIVERY_LIMIT, HALVINGS, Q_HIGH_FC, Q_LOW_FC, TAU_R_PS

TRAINING_FILE = "model_training.csv"
HELD_OUT_FILE = "model_heldout.csv"
NO_VALUE_FILE = "model_no_value.csv"
ONE_AT_A_TIME_FILE = "model_one_at_a_time.csv"

COLUMNS = ["family", "drive", "design", "cell", "role", "state", "strike", "netlist", "process", "load_pin",
           "load_ff", "vdd_v", "temp_c", "tau_r_ps", "tau_f_ps", "qcrit_fc", "q_low_fc", "q_high_fc",
           "q_delivered_fc", "v_extreme_v", "beyond_rail_v", "marked"]

ONE_AT_A_TIME_COLUMNS = ["family", "cell", "role", "state", "strike", "parameter", "value", "qcrit_fc", "marked",
                         "least", "listed"]

# Widest final bracket of the bisection, with room for the six digits that the ends are written to,
# and the delivered charge's reach: the last step lies in the bracket, delivered within the limit.
BRACKET_RATIO   = (Q_HIGH_FC / Q_LOW_FC) ** (1 / 2 ** HALVINGS) * (1 + 2e-5)
QCRIT_DIGITS    = 5e-4
DELIVERY_REACH  = DELIVERY_LIMIT + (BRACKET_RATIO - 1)
VOLTS_UNIT      = 1.5e-3

LABELS = {"drive": "drive", "load": "load (fF)", "vdd": "VDD (V)", "temp": "temperature (C)", "tau_f": "tau_f (ps)"}
FAMILIES = tuple(spec.family for spec in STUDY_CELLS.values())
NO_VALUE_MARK = "n/v"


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


def point_of(point) -> tuple:
    """The key of a design point, as a record gives it."""
    return (point.drive, point.load_ff, round(point.vdd, 3), point.temp_c, point.tau_f_ps)


# ----------------------------------------------------------------------------
# Reading the tables
# ----------------------------------------------------------------------------

def number(where: str, row: dict, column: str) -> float:
    try:
        value = float(row[column])
    except (TypeError, ValueError):
        raise ModelError(f"{where}: {column} {row.get(column)!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {column} {row[column]!r} is not a finite number")
    return value


def check_measured(where: str, row: dict) -> None:
    """The bisection's columns of a row agree with one another and with the method."""
    family = (row.get("family") or "").strip()
    fixed  = {"process": "tt", "netlist": "extracted", "load_pin": family_study_cell(family).output}
    for column, wanted in fixed.items():
        if (row.get(column) or "").strip() != wanted:
            raise ModelError(f"{where}: {column} {row.get(column)!r} is not {wanted}")
    if abs(number(where, row, "tau_r_ps") - TAU_R_PS) > 1e-9:
        raise ModelError(f"{where}: tau_r_ps {row['tau_r_ps']!r} is not {TAU_R_PS:g}")

    qcrit, low, high = (number(where, row, column) for column in ("qcrit_fc", "q_low_fc", "q_high_fc"))
    if qcrit <= 0:
        raise ModelError(f"{where}: qcrit_fc {qcrit:g} is not positive")
    if not 0 < low < high or high / low > BRACKET_RATIO:
        raise ModelError(f"{where}: bracket {low:g} fC to {high:g} fC is not a final bracket of the bisection")
    if abs(qcrit / math.sqrt(low * high) - 1) > QCRIT_DIGITS:
        raise ModelError(f"{where}: qcrit_fc {qcrit:g} is not the geometric mean of its bracket")
    if abs(number(where, row, "q_delivered_fc") / qcrit - 1) > DELIVERY_REACH:
        raise ModelError(f"{where}: delivered {row['q_delivered_fc']} fC lies too far from Qcrit {qcrit:g} fC")

    extreme, vdd = number(where, row, "v_extreme_v"), number(where, row, "vdd_v")
    beyond = -extreme if (row.get("strike") or "").strip() == "nmos" else extreme - vdd
    if abs(number(where, row, "beyond_rail_v") - beyond) > VOLTS_UNIT:
        raise ModelError(f"{where}: beyond_rail_v {row['beyond_rail_v']} does not follow from v_extreme_v "
                         f"{extreme:g} at {vdd:g} V")
    # volts are written to the millivolt, so a row within that of the limit may carry either mark
    marks = {str(int(beyond > BEYOND_RAIL_LIMIT_V + sign * VOLTS_UNIT)) for sign in (-1, 1)}
    if (row.get("marked") or "").strip() not in marks:
        raise ModelError(f"{where}: mark {row.get('marked')!r} does not follow from {beyond:.3f} V beyond the rail")


def read_table(path: Path) -> list[Record]:
    """Rows of a training or held-out table; a missing file or column, a garbled value or a point
    written twice for one node fails."""
    records, seen = [], {}
    for where, row in read_records(path, COLUMNS, ModelError):
        family = (row["family"] or "").strip()
        if family not in FAMILIES:
            raise ModelError(f"{where}: family {family!r} is not one of the study's")
        drive = number(where, row, "drive")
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
        check_measured(where, row)
        record = Record(where, family, int(drive), design, (row["role"] or "").strip(), int(state), strike,
                        number(where, row, "load_ff"), round(number(where, row, "vdd_v"), 3),
                        number(where, row, "temp_c"), number(where, row, "tau_f_ps"),
                        number(where, row, "qcrit_fc"), marked == "1")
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
    """Points listed without a value, each with its node and point keys."""
    found = []
    for where, row in read_records(path, NO_VALUE_COLUMNS, ModelError):
        if any(not (row[column] or "").strip() for column in NO_VALUE_COLUMNS):
            raise ModelError(f"{where}: a field is empty")
        state = (row["state"] or "").strip()
        if state not in ("0", "1"):
            raise ModelError(f"{where}: state {state!r} is neither 0 nor 1")
        node  = (row["role"].strip(), int(state), row["strike"].strip())
        point = (int(number(where, row, "drive")), number(where, row, "load_ff"),
                 round(number(where, row, "vdd_v"), 3), number(where, row, "temp_c"),
                 number(where, row, "tau_f_ps"))
        found.append(dict(row, where=where, node=node, point=point))
    return found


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


def sweep_points(plan: Design, parameter: str) -> list:
    """The nominal point and the one-at-a-time points of one parameter, in ascending order of it."""
    points = [plan.nominal] + [point for point, label in one_at_a_time(plan.axes, plan.nominal)
                               if label == f"one-at-a-time {parameter}"]
    return sorted(points, key=lambda point: point.value(parameter))


def one_at_a_time_rows(records: list[Record], no_value: list[dict], plans: dict[str, Design]) -> list[dict]:
    """Every one-at-a-time point of the designs for each node state; a point must have a row or be listed."""
    rows = []
    for family in FAMILIES:
        if family not in plans:
            continue
        own    = {(record.node, record.point): record for record in records if record.family == family}
        listed = {(row["node"], row["point"]) for row in no_value if row["family"] == family}
        nodes  = sorted({node for node, _ in own} | {node for node, _ in listed})
        if not nodes:
            raise ModelError(f"{family} has no row in the training table and none listed without a value")
        least = least_node(records, family)
        for node in nodes:
            for parameter in PARAMETERS:
                for point in sweep_points(plans[family], parameter):
                    key = (node, point_of(point))
                    if key not in own and key not in listed:
                        raise ModelError(f"{family}_{point.drive} {node[0]} state {node[1]} at {point.text}: a "
                                         f"one-at-a-time point with no row that is not listed either")
                    record = own.get(key)
                    rows.append({
                        "family": family, "cell": f"{PREFIX}{family}_{point.drive}", "role": node[0],
                        "state": node[1], "strike": node[2], "parameter": parameter,
                        "value": f"{point.value(parameter):g}",
                        "qcrit_fc": significant(record.qcrit_fc, 4) if record else "",
                        "marked": int(record.marked) if record else "", "least": int(node == least),
                        "listed": int(record is None),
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
            mine  = {float(row["value"]): row for row in own if row["family"] == family}
            first = next(iter(mine.values()))
            cells = []
            for value in values:
                row = mine.get(value)
                if row is None:
                    cells.append("-")
                elif row["listed"]:
                    cells.append(NO_VALUE_MARK)
                else:
                    cells.append(row["qcrit_fc"] + ("*" if row["marked"] else ""))
            parts.append(f"| {family} | {first['role']} ({first['state']}) | " + " | ".join(cells) + " |")
        parts.append("")
    return "\n".join(parts)


def write_reports(records: list[Record], no_value: list[dict], plans: dict[str, Design], out: Path) -> list[Path]:
    rows = one_at_a_time_rows(records, no_value, plans)
    written = [out / ONE_AT_A_TIME_FILE, out / "one_at_a_time.md"]
    write_csv(written[0], ONE_AT_A_TIME_COLUMNS, rows)
    written[1].write_text(one_at_a_time_markdown(rows))
    return written


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_family(rows: list[dict], family: str, path: Path, run: str) -> Path:
    """Qcrit against temperature and against load, one line a node state, the other parameters nominal;
    a point listed without a value is named in its panel."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(9.0, 3.8))
    own   = [row for row in rows if row["family"] == family]
    nodes = list(dict.fromkeys((row["role"], row["state"], row["strike"]) for row in own))
    for axes, parameter in zip(panels, ("temp", "load")):
        missing = []
        for node in nodes:
            found = [row for row in own if (row["role"], row["state"], row["strike"]) == node
                     and row["parameter"] == parameter]
            shown = [row for row in found if not row["listed"]]
            missing += [f"no value: {node[0]} ({node[1]}) at {row['value']}" for row in found if row["listed"]]
            [line] = axes.plot([float(row["value"]) for row in shown], [float(row["qcrit_fc"]) for row in shown],
                               linewidth=1, label=f"{node[0]} ({node[1]}) {node[2]}")
            for row in shown:
                axes.plot(float(row["value"]), float(row["qcrit_fc"]), "o", markersize=3, color=line.get_color(),
                          markerfacecolor="none" if row["marked"] else line.get_color())
        for offset, text in enumerate(missing[:4]):
            axes.text(0.02, 0.03 + 0.06 * offset, text, transform=axes.transAxes, fontsize=6)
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
