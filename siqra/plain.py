# ----------------------------------------------------------------------------
# plain.py: double-exponential Qcrit on the kit's plain SPICE
# ----------------------------------------------------------------------------

import math
from pathlib import Path

from . import nodes
from .cells import PREFIX, STUDY_CELLS, study_cell
from .kit import Kit
from .netlist import NetlistError, read_extracted, read_plain
from .pending import NO_VALUE_COLUMNS
from .pool import Cache, run_jobs
from .report import read_records, significant, write_csv
from .study import DE_COLUMNS, RUN_COLUMNS, StudyError, de_row, run_row, search_cells, strike_jobs

# ----------------------------------------------------------------------------
# Scope and files (architecture, section 2.2)
# ----------------------------------------------------------------------------

SUPPLIES      = (1.80, 1.56, 1.28)
TABLE_FILE    = "qcrit_de_plain.csv"
NO_VALUE_FILE = "plain_no_value.csv"
RATIO_FILE    = "ratio_plain_extracted.csv"
PLOT_FILE     = "ratio_plain_extracted.png"

RATIO_COLUMNS = ["cell", "role", "state", "strike", "vdd_v", "net_plain", "net_extracted", "qcrit_plain_fc",
                 "qcrit_extracted_fc", "ratio", "marked_plain", "marked_extracted"]
READ_COLUMNS  = ["cell", "role", "net", "state", "strike", "netlist", "vdd_v", "qcrit_fc", "marked"]


class PlainError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Loops of the plain netlists, with the extracted cells' roles
# ----------------------------------------------------------------------------

def plain_loops(kit: Kit, workers: int, cache: Cache, names=tuple(STUDY_CELLS)) -> dict:
    """Loops of each study cell's plain netlist; every role must match the extracted cell's by loop and level."""
    specs = [study_cell(name) for name in names]
    try:
        extracted = search_cells(kit, [(spec, read_extracted(spec.name)) for spec in specs], workers, cache)
        plain     = search_cells(kit, [(spec, read_plain(kit.root, spec.name)) for spec in specs], workers, cache)
    except NetlistError as problem:
        raise StudyError(str(problem)) from None
    for spec in specs:
        for kind, entry in (("extracted", extracted[spec.name]), ("plain", plain[spec.name])):
            if entry.error:
                raise StudyError(f"{spec.short}: node search of the {kind} netlist failed: {entry.error}")
        try:
            nodes.match_roles(f"{spec.short} (plain)", extracted[spec.name].loops, plain[spec.name].loops)
        except nodes.NodeSearchError as problem:
            raise StudyError(str(problem)) from None
    return plain


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def run_plain(kit: Kit, out: Path, workers: int = 2, cache: Cache | None = None) -> tuple[list[dict], list[dict]]:
    """The 120 bisections of the plain netlists into out, with their rows without a value."""
    cache    = cache or Cache()
    loops    = plain_loops(kit, workers, cache)
    planned  = strike_jobs(kit, loops, SUPPLIES)
    outcomes = run_jobs([job for *_, job in planned], kit, workers, cache, title="plain")
    rows, no_value = [], []
    for (spec, one, at, _), outcome in zip(planned, outcomes):
        if outcome.ok:
            rows.append(de_row(spec, one, at, outcome, "plain"))
            continue
        no_value.append({"cell": spec.name, "role": one.node.role, "net": one.node.net, "state": one.state,
                         "strike": one.strike, "vdd_v": f"{at.vdd:.2f}", "reason": outcome.error})
    write_csv(out / TABLE_FILE, DE_COLUMNS, rows)
    write_csv(out / NO_VALUE_FILE, NO_VALUE_COLUMNS, no_value)
    write_csv(out / "runs_plain.csv", RUN_COLUMNS, [run_row(outcome) for outcome in outcomes])
    return rows, no_value


# ----------------------------------------------------------------------------
# Ratio of the plain to the extracted Qcrit
# ----------------------------------------------------------------------------

def read_rows(path: Path, kind: str) -> dict:
    """Rows at the plain table's supplies by (cell, role, state, supply), of the netlist kind named."""
    wanted, found = {f"{vdd:.2f}" for vdd in SUPPLIES}, {}
    for where, row in read_records(path, READ_COLUMNS, PlainError):
        try:
            key = (row["cell"], row["role"], int(row["state"]), f"{float(row['vdd_v']):.2f}")
            qcrit = float(row["qcrit_fc"])
        except (TypeError, ValueError):
            raise PlainError(f"{where}: state, supply or qcrit_fc cannot be read") from None
        if key[3] not in wanted:
            continue
        if row["netlist"] != kind:
            raise PlainError(f"{where}: netlist {row['netlist']!r} in a table of the {kind} netlist")
        if not (math.isfinite(qcrit) and qcrit > 0):
            raise PlainError(f"{where}: qcrit_fc {row['qcrit_fc']!r} is not a positive number")
        if key in found:
            raise PlainError(f"{where}: {'/'.join(map(str, key))} is written twice")
        found[key] = dict(row, where=where)
    return found


def ratio_rows(plain_table: Path, extracted_table: Path, no_value: Path) -> list[dict]:
    """Plain over extracted Qcrit of every node, state and supply that both tables hold.

    A plain row without its extracted row, or an extracted row at the plain supplies without a plain row
    or a listed reason, fails.
    """
    plain, extracted = read_rows(plain_table, "plain"), read_rows(extracted_table, "extracted")
    listed = set()
    for where, row in read_records(no_value, NO_VALUE_COLUMNS, PlainError):
        listed.add((row["cell"], row["role"], int(row["state"]), f"{float(row['vdd_v']):.2f}"))
    lines = []
    for key, row in plain.items():
        if key not in extracted:
            raise PlainError(f"{row['where']}: {'/'.join(map(str, key))} has no row in {extracted_table}")
        other = extracted[key]
        lines.append({
            "cell": key[0], "role": key[1], "state": key[2], "strike": row["strike"], "vdd_v": key[3],
            "net_plain": row["net"], "net_extracted": other["net"], "qcrit_plain_fc": row["qcrit_fc"],
            "qcrit_extracted_fc": other["qcrit_fc"],
            "ratio": significant(float(row["qcrit_fc"]) / float(other["qcrit_fc"]), 4),
            "marked_plain": row["marked"], "marked_extracted": other["marked"],
        })
    for key, row in extracted.items():
        if key[0] in {one[0] for one in plain} and key not in plain and key not in listed:
            raise PlainError(f"{row['where']}: {'/'.join(map(str, key))} is neither in {plain_table} nor listed")
    return lines


def write_reports(results: Path, out: Path, run: str) -> list[Path]:
    lines = ratio_rows(results / TABLE_FILE, results / "qcrit_de.csv", results / NO_VALUE_FILE)
    if not lines:
        raise PlainError(f"{results / TABLE_FILE} holds no row to compare")
    out.mkdir(parents=True, exist_ok=True)
    write_csv(out / RATIO_FILE, RATIO_COLUMNS, lines)
    return [out / RATIO_FILE, plot_ratios(lines, out / PLOT_FILE, run)]


def plot_ratios(lines: list[dict], path: Path, run: str) -> Path:
    """The ratio of every node and state, one panel a supply, unmarked rows filled."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, len(SUPPLIES), figsize=(4.2 * len(SUPPLIES), 4.0), sharey=True)
    colour = {"nmos": "C0", "pmos": "C3"}
    for axes, vdd in zip(panels, (f"{supply:.2f}" for supply in SUPPLIES)):
        chosen = [line for line in lines if line["vdd_v"] == vdd]
        names  = sorted({f"{line['cell'].removeprefix(PREFIX)} {line['role']}" for line in chosen})
        for line in chosen:
            place  = names.index(f"{line['cell'].removeprefix(PREFIX)} {line['role']}")
            marked = line["marked_plain"] == "1" or line["marked_extracted"] == "1"
            axes.scatter([float(line["ratio"])], [place], s=18, edgecolors=colour[line["strike"]],
                         facecolors="none" if marked else colour[line["strike"]], linewidths=0.8)
        axes.axvline(1.0, color="black", linestyle="--", linewidth=1)
        axes.set_yticks(range(len(names)))
        axes.set_yticklabels(names, fontsize=6)
        axes.set_xlabel("Qcrit plain / Qcrit extracted", fontsize=8)
        axes.set_title(f"{vdd} V", fontsize=9)
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    figure.suptitle(f"Plain against extracted netlist, double-exponential Qcrit, {len(lines)} rows "
                    f"(blue NMOS, red PMOS strike; hollow: a row beyond a rail); {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path
