# ----------------------------------------------------------------------------
# pending.py: the list of unmet figures against the study's results
# ----------------------------------------------------------------------------

import csv
from dataclasses import dataclass
from pathlib import Path

from .report import read_records

PENDING = Path("signoff/pending")

NO_VALUE_COLUMNS = ["cell", "role", "net", "state", "strike", "vdd_v", "reason"]

ACCURACY_WORDS = (
    "replay", "heldout", "held_out", "held-out", "de_misses", "sc_misses", "de_rows", "sc_rows",
    "model_rows", "model_worst_ratio", "split_rows", "split_misses", "reference", "arcs", "median",
)


class PendingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str

    @property
    def parts(self) -> tuple[str, str, str]:
        name, check, item = (self.key.split(":", 2) + ["", ""])[:3]
        return name, check, item


def read_rows(text: str) -> list[Row]:
    rows, seen = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        key, reason = words[0], (words[1].strip() if len(words) > 1 else "")
        if ":" not in key:
            raise PendingError(f"line {number}: key {key!r} has no NAME:CHECK form")
        if len(reason.split()) < 3:
            raise PendingError(f"line {number}: {key} needs a reason of three words or more")
        if key in seen:
            raise PendingError(f"line {number}: {key} is listed twice")
        seen.add(key)
        rows.append(Row(key, reason))
    return rows


def accuracy_rows(rows: list[Row]) -> list[Row]:
    """Rows that would waive an accuracy check; none may stand on the list."""
    found = []
    for row in rows:
        name, check, _ = row.parts
        if check == "spec" and not name.startswith("siqra"):
            found.append(row)
        elif any(word in row.key.lower() for word in ACCURACY_WORDS):
            found.append(row)
    return found


# ----------------------------------------------------------------------------
# Nodes without a value
# ----------------------------------------------------------------------------

def supply_text(vdd_v: str, digits: int = 2) -> str:
    return f"{float(vdd_v):.{digits}f}".replace(".", "v")


METHODS = ("de", "sc", "sweep", "model", "split", "plain", "set")

# The sweep's points carry a fall time as a fifth field of the key; the model's points carry
# temperature, load and fall time, with the supply to the millivolt, since held-out points lie off the grid.
SWEEP_COLUMNS = NO_VALUE_COLUMNS[:-1] + ["tau_f_ps", "reason"]
MODEL_COLUMNS = ["family", "cell", "drive", "role", "net", "state", "strike", "set", "design", "load_ff", "vdd_v",
                 "temp_c", "tau_f_ps", "reason"]

# The SET release's points carry their vector, LET (or "threshold") and source, with the supply to 0.1 mV.
SET_COLUMNS = ["set", "gate", "cell", "drive", "strike", "vector", "vdd_v", "let", "source", "reason"]
TABLES     = {"de": ("qcrit_de.csv",), "sc": ("qcrit_sc.csv",), "sweep": ("qcrit_sweep.csv",),
              "model": ("model_training.csv", "model_heldout.csv"), "split": ("split_sc.csv",),
              "plain": ("qcrit_de_plain.csv",), "set": ("set_training.csv", "set_heldout.csv", "set_threshold.csv")}
KEY_FIELDS = {"de": 4, "sc": 4, "sweep": 5, "model": 7, "split": 4, "plain": 4, "set": 6}


def no_value_columns(method: str = "de") -> list[str]:
    return {"sweep": SWEEP_COLUMNS, "model": MODEL_COLUMNS, "set": SET_COLUMNS}.get(method, NO_VALUE_COLUMNS)


def supply_digits(method: str) -> int:
    return {"model": 3, "set": 4}.get(method, 2)


def no_value_key(record: dict, method: str = "de") -> str:
    if method == "set":
        vector = record["vector"].replace("=", "").replace(" ", "")
        return (f"siqra:set:{record['cell']}/{record['strike']}/{vector}/{supply_text(record['vdd_v'], 4)}/"
                f"{record['let']}/{record['source']}")
    short = record["cell"].removeprefix("sky130_fd_sc_hd__")
    key   = f"siqra:{method}:{short}/{record['role']}/{record['strike']}/" \
            f"{supply_text(record['vdd_v'], supply_digits(method))}"
    if method == "model":
        return f"{key}/{float(record['temp_c']):g}C/{float(record['load_ff']):g}ff/{float(record['tau_f_ps']):g}ps"
    return f"{key}/{float(record['tau_f_ps']):g}ps" if method == "sweep" else key


def read_no_value(path: Path, method: str = "de") -> list[dict]:
    """Measurements that a table lists without a value, each with its reason and its file:line as 'where'."""
    columns = no_value_columns(method)
    records = read_records(path, columns, PendingError, hint="; run the study first")
    for where, record in records:
        if any(not (record[column] or "").strip() for column in columns):
            raise PendingError(f"{where}: a field is empty")
    return [{**{column: record[column] for column in columns}, "where": where} for where, record in records]


def covered_pairs(folder: Path, method: str = "de") -> set[tuple[str, str]]:
    """(cell without prefix, supply as 1v80) of every measurement that a study folder's tables hold."""
    covered = set()
    for name in TABLES[method] + (f"{method}_no_value.csv",):
        path = folder / name
        if not path.is_file():
            raise PendingError(f"{path} is missing; run the study first")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"cell", "vdd_v"} <= set(reader.fieldnames):
                raise PendingError(f"{path}: header lacks cell or vdd_v")
            for record in reader:
                try:
                    covered.add((record["cell"].removeprefix("sky130_fd_sc_hd__"),
                                 supply_text(record["vdd_v"], supply_digits(method))))
                except (TypeError, ValueError):
                    raise PendingError(f"{path}: supply {record['vdd_v']!r} is not a number") from None
    return covered


def check_no_value(records: list[dict], rows: list[Row], covered: set[tuple[str, str]],
                   method: str = "de") -> list[str]:
    """Each node without a value stands on the list with its reason, and no other row of the method
    for the covered cells and supplies does; covered holds (cell without prefix, supply as 1v80) pairs."""
    problems   = []
    listed     = {}
    key_fields = KEY_FIELDS[method]
    for row in rows:
        name, check, item = row.parts
        fields = item.split("/")
        if (name, check) != ("siqra", method):
            continue
        if len(fields) != key_fields:
            problems.append(f"{row.key} has {len(fields)} fields, not the {key_fields} of a {method} point")
        elif (fields[0], fields[3]) in covered:
            listed[row.key] = row
    wanted = {}
    for record in records:
        key = no_value_key(record, method)
        wanted[key] = record
        if key not in listed:
            problems.append(f"{key} has no value ({record['reason']}) and is not on the pending list")
        elif record["reason"] not in listed[key].reason:
            problems.append(f"{key}: the list gives {listed[key].reason!r}, the study found {record['reason']!r}")
    for key in listed:
        if key not in wanted:
            problems.append(f"{key} stands on the pending list but the study gave it a value; remove the row")
    return problems


# ----------------------------------------------------------------------------
# Node states that a model form misses
# ----------------------------------------------------------------------------

FIT_METHOD = "fit"
FIT_CHECKS = ("model-single", "model-pairs", "model-third")
BENCH_KEY  = "siqra:model-bench"


def _held_to(wanted: dict[str, str], rows: list[Row], checks, what: str) -> list[str]:
    problems = []
    listed   = {row.key: row for row in rows if row.parts[:2] in (("siqra", check) for check in checks)}
    for key, reason in wanted.items():
        if key not in listed:
            problems.append(f"{key} misses ({reason}) and is not on the pending list")
        elif reason not in listed[key].reason:
            problems.append(f"{key}: the list gives {listed[key].reason!r}, the miss list {reason!r}")
    for key in listed:
        if key not in wanted:
            problems.append(f"{key} stands on the pending list but its form writes {what}; remove the row")
    return problems


def check_misses(wanted: dict[str, str], rows: list[Row], sample_missed: bool) -> list[str]:
    """Each node state that a form misses stands on the list with its reason, and no other row of the forms
    does; wanted maps each key to its reason. The bench's row stands while every form misses the sample node."""
    problems = _held_to(wanted, rows, FIT_CHECKS, "the node")
    bench = any(row.key == BENCH_KEY for row in rows)
    if sample_missed and not bench:
        problems.append(f"{BENCH_KEY} must stand while every form misses the sample node, which the bench cannot check")
    if bench and not sample_missed:
        problems.append(f"{BENCH_KEY} stands on the pending list but a form writes the sample node; remove the row")
    return problems


# ----------------------------------------------------------------------------
# SET entries that a form of eq. (2) misses
# ----------------------------------------------------------------------------

SET_MODEL_METHOD = "set-model"
SET_MODEL_CHECKS = ("set-model-paper", "set-model-table")
SET_MODEL_UNBUILT = "siqra:set-model"


def check_set_misses(wanted: dict[str, str], rows: list[Row]) -> list[str]:
    """Each gate, strike and vector that a form misses stands on the list with its reason, and no other row
    of the two forms does; the row of the unbuilt fit is gone."""
    problems = _held_to(wanted, rows, SET_MODEL_CHECKS, "the entry")
    if any(row.key == SET_MODEL_UNBUILT for row in rows):
        problems.append(f"{SET_MODEL_UNBUILT} stands on the pending list but both forms are fitted; remove the row")
    return problems
