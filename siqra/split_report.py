# ----------------------------------------------------------------------------
# split_report.py: factor summary, plots and least on-times
# ----------------------------------------------------------------------------

import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from .cells import PREFIX
from .inject import Switch, listed
from .pending import NO_VALUE_COLUMNS
from .report import read_records, significant, write_csv
from .split import KEY_COLUMNS, NO_VALUE_FILE, SPLIT_FILE, SUPPLIES
from .summary import STRIKES

# ----------------------------------------------------------------------------
# Report limits and names
# ----------------------------------------------------------------------------

FACTORS        = ("shape_factor", "load_factor", "switching_factor")
FACTOR_NAMES   = {"shape_factor": "shape", "load_factor": "load", "switching_factor": "switching"}
QUOTIENTS      = {"shape_factor": ("q_wave_fc", "qcrit_de_fc"), "load_factor": ("q_load_fc", "q_wave_fc"),
                  "switching_factor": ("qcrit_sc_fc", "q_load_fc"), "ratio": ("qcrit_sc_fc", "qcrit_de_fc")}
ROW_SETS       = {"unmarked": 0, "marked": 1}
STRIKE_STATES  = {"nmos": 1, "pmos": 0}

# Factors are written to four digits, so a quotient of two written charges
# differs from its written factor by up to about 0.1%.
PRODUCT_LIMIT  = 0.005
QUOTIENT_LIMIT = 0.001

PAPER_ON_PS    = (10.0, 40.0)

SUMMARY_FILE   = "split_summary.csv"
ON_TIME_FILE   = "split_on_time.csv"
LADDER_FILE    = "split_ladder.csv"
LADDERS        = {"wave": "q_wave_fc", "load": "q_load_fc"}

READ_COLUMNS    = KEY_COLUMNS + ["on_ps", "q_wave_fc", "q_load_fc", "qcrit_de_fc", "qcrit_sc_fc", "marked",
                                 *FACTORS, "ratio", "wave_ladder_steps", "wave_held_above_fc",
                                 "load_ladder_steps", "load_held_above_fc"]
SC_COLUMNS      = ["cell", "role", "state", "vdd_v", "qcrit_fc"]
PASS_COLUMNS    = ["injection", "vdd_v", "switch_w_um", "switch_l_um", "w_pass_ps", "on_pass_ps"]
MATCH_COLUMNS   = ["cell", "role", "state", "vdd_v", "tau_match_ps"]
SUMMARY_COLUMNS = ["vdd_v", "strike", "rows", "count"] + [
    f"{FACTOR_NAMES.get(name, name)}_{edge}" for name in (*FACTORS, "ratio")
    for edge in ("least", "median", "greatest")] + [f"most_{FACTOR_NAMES[name]}" for name in FACTORS]
ON_TIME_COLUMNS = ["injection", "vdd_v", "switch_w_um", "switch_l_um", "w_pass_ps", "on_pass_ps",
                   "paper_least_ps", "paper_greatest_ps", "rows", "least_row_on_ps"]
LADDER_COLUMNS  = ["vdd_v", "strike", "charge", "rows", "held_above_rows", "held_ratio_least",
                   "held_ratio_median", "steps_least", "steps_greatest"]

# Figure sizes
PANEL_WIDTH_IN  = 4.0
PANEL_HEIGHT_IN = 3.4


class SplitReportError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading the split
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    where: str
    cell: str
    role: str
    state: int
    strike: str
    vdd_v: str
    on_ps: float
    marked: int
    values: dict
    ladders: dict

    @property
    def key(self) -> tuple:
        return (self.cell, self.role, self.state, self.vdd_v)

    @property
    def name(self) -> str:
        return f"{self.cell.removeprefix(PREFIX)} {self.role} (stored {self.state}) {self.vdd_v} V"

    def factor(self, name: str) -> float:
        return self.values[name]

    @property
    def most(self) -> str:
        """The factor whose logarithm is largest in size, the one that moves the ratio most."""
        return max(FACTORS, key=lambda name: (abs(math.log(self.factor(name))), name))


def _positive(where: str, record: dict, column: str) -> float:
    try:
        value = float(record[column])
    except (TypeError, ValueError):
        raise SplitReportError(f"{where}: {column} {record[column]!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise SplitReportError(f"{where}: {column} {record[column]!r} is not a positive number")
    return value


def _key(where: str, record: dict) -> tuple:
    try:
        state, vdd = int(record["state"]), float(record["vdd_v"])
    except (TypeError, ValueError):
        raise SplitReportError(f"{where}: state {record['state']!r} or supply {record['vdd_v']!r} cannot be "
                               f"read") from None
    if not any(abs(vdd - supply) < 1e-9 for supply in SUPPLIES):
        raise SplitReportError(f"{where}: supply {record['vdd_v']} V is not one of the split's "
                               f"{', '.join(f'{one:.2f}' for one in SUPPLIES)} V")
    return ((record["cell"] or "").strip(), (record["role"] or "").strip(), state, f"{vdd:.2f}")


def _ladder(where: str, record: dict, name: str, charge_fc: float) -> tuple[int, float | None]:
    """Rungs to the first upset and the least held charge above it, which must lie above the charge."""
    steps_text, held_text = record[f"{name}_ladder_steps"], (record[f"{name}_held_above_fc"] or "").strip()
    if not (steps_text or "").strip().isdigit() or int(steps_text) < 2:
        raise SplitReportError(f"{where}: {name}_ladder_steps {steps_text!r} is not a count of two rungs or more")
    if held_text == "none":
        return int(steps_text), None
    held = _positive(where, record, f"{name}_held_above_fc")
    if held <= charge_fc:
        raise SplitReportError(f"{where}: {name}_held_above_fc {held_text} fC is not above the {charge_fc:g} fC "
                               f"that it holds above")
    return int(steps_text), held


def check_row(row: Row) -> None:
    """Each factor is the quotient of its written charges, and their product is the ratio."""
    for name, (top, bottom) in QUOTIENTS.items():
        quotient = row.values[top] / row.values[bottom]
        if abs(row.values[name] / quotient - 1) > QUOTIENT_LIMIT:
            raise SplitReportError(f"{row.where}: {name} {row.values[name]:g} is not {top} / {bottom} = "
                                   f"{quotient:.5g}")
    product = math.prod(row.factor(name) for name in FACTORS)
    if abs(product / row.values["ratio"] - 1) > PRODUCT_LIMIT:
        raise SplitReportError(f"{row.where}: the factors' product {product:.5g} differs from the ratio "
                               f"{row.values['ratio']:g} by more than {100 * PRODUCT_LIMIT:g}%")


def read_split(path: Path) -> list[Row]:
    rows, seen = [], {}
    for where, record in read_records(path, READ_COLUMNS, SplitReportError):
        key = _key(where, record)
        if key in seen:
            raise SplitReportError(f"{where}: {'/'.join(map(str, key))} is written twice (first at {seen[key]})")
        seen[key] = where
        strike = (record["strike"] or "").strip()
        if STRIKE_STATES.get(strike) != key[2]:
            raise SplitReportError(f"{where}: strike {strike!r} does not strike a node stored at {key[2]}")
        if record["marked"] not in ("0", "1"):
            raise SplitReportError(f"{where}: marked {record['marked']!r} is neither 0 nor 1")
        values = {column: _positive(where, record, column)
                  for column in ("q_wave_fc", "q_load_fc", "qcrit_de_fc", "qcrit_sc_fc", *FACTORS, "ratio")}
        ladders = {name: _ladder(where, record, name, values[column]) for name, column in LADDERS.items()}
        row = Row(where, key[0], key[1], key[2], strike, key[3], _positive(where, record, "on_ps"),
                  int(record["marked"]), values, ladders)
        check_row(row)
        rows.append(row)
    if not rows:
        raise SplitReportError(f"{path} holds no split row")
    return rows


def read_no_value(path: Path) -> dict:
    found = {}
    for where, record in read_records(path, NO_VALUE_COLUMNS, SplitReportError):
        key = _key(where, record)
        if not (record["reason"] or "").strip():
            raise SplitReportError(f"{where}: the row gives no reason")
        if key in found:
            raise SplitReportError(f"{where}: {'/'.join(map(str, key))} is written twice")
        found[key] = where
    return found


def hold_to_sc(rows: list[Row], no_value: dict, sc_table: Path) -> None:
    """Every switched-capacitor row at the split's supplies is split or listed, and nothing else is."""
    committed = {}
    for where, record in read_records(sc_table, SC_COLUMNS, SplitReportError):
        try:
            vdd = float(record["vdd_v"])
        except (TypeError, ValueError):
            raise SplitReportError(f"{where}: supply {record['vdd_v']!r} is not a number") from None
        if any(abs(vdd - supply) < 1e-9 for supply in SUPPLIES):
            committed[_key(where, record)] = (where, record)
    for row in rows:
        if row.key in no_value:
            raise SplitReportError(f"{row.where}: {row.name} is also listed without factors at {no_value[row.key]}")
        if row.key not in committed:
            raise SplitReportError(f"{row.where}: {row.name} has no switched-capacitor row in {sc_table}")
        written = committed[row.key][1]["qcrit_fc"]
        if abs(float(written) / row.values["qcrit_sc_fc"] - 1) > 1e-9:
            raise SplitReportError(f"{row.where}: qcrit_sc_fc of {row.name} is not the {written} fC of {sc_table}")
    for key, where in no_value.items():
        if key not in committed:
            raise SplitReportError(f"{where}: {'/'.join(map(str, key))} has no switched-capacitor row in {sc_table}")
    split = {row.key for row in rows} | set(no_value)
    for key, (where, _) in committed.items():
        if key not in split:
            raise SplitReportError(f"{where}: {'/'.join(map(str, key))} is neither split nor listed without factors")


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def _edges(values: list[float]) -> tuple[str, str, str]:
    if not values:
        return "", "", ""
    return tuple(significant(value, 4) for value in (min(values), statistics.median(values), max(values)))


def summary_rows(rows: list[Row]) -> list[dict]:
    lines = []
    for vdd in (f"{supply:.2f}" for supply in SUPPLIES):
        for strike in STRIKES:
            for label, mark in ROW_SETS.items():
                chosen = [row for row in rows if row.vdd_v == vdd and row.strike == strike and row.marked == mark]
                line = {"vdd_v": vdd, "strike": strike, "rows": label, "count": len(chosen)}
                for name in (*FACTORS, "ratio"):
                    short = FACTOR_NAMES.get(name, name)
                    edges = _edges([row.values[name] for row in chosen])
                    line.update({f"{short}_least": edges[0], f"{short}_median": edges[1],
                                 f"{short}_greatest": edges[2]})
                for name in FACTORS:
                    line[f"most_{FACTOR_NAMES[name]}"] = sum(row.most == name for row in chosen)
                lines.append(line)
    return lines


def ladder_rows(rows: list[Row]) -> list[dict]:
    """For each supply, strike and charge: the rows that held again above their first upset, and how far."""
    lines = []
    for vdd in (f"{supply:.2f}" for supply in SUPPLIES):
        for strike in STRIKES:
            for name, column in LADDERS.items():
                chosen = [row for row in rows if row.vdd_v == vdd and row.strike == strike]
                ratios = [row.ladders[name][1] / row.values[column] for row in chosen
                          if row.ladders[name][1] is not None]
                steps  = [row.ladders[name][0] for row in chosen]
                lines.append({
                    "vdd_v": vdd, "strike": strike, "charge": column.removesuffix("_fc"), "rows": len(chosen),
                    "held_above_rows": len(ratios),
                    "held_ratio_least": significant(min(ratios), 4) if ratios else "",
                    "held_ratio_median": significant(statistics.median(ratios), 4) if ratios else "",
                    "steps_least": min(steps) if steps else "", "steps_greatest": max(steps) if steps else "",
                })
    return lines


# ----------------------------------------------------------------------------
# Least on-time of each chain
# ----------------------------------------------------------------------------

def on_time_rows(pass_table: Path, rows: list[Row]) -> list[dict]:
    """The on-time at W_pass of the fastest listed switch of each injection and supply."""
    fastest = {}
    for where, record in read_records(pass_table, PASS_COLUMNS, SplitReportError):
        injection = (record["injection"] or "").strip()
        if injection not in STRIKES:
            raise SplitReportError(f"{where}: injection {injection!r} is neither nmos nor pmos")
        switch = Switch(injection, _positive(where, record, "switch_w_um"), _positive(where, record, "switch_l_um"))
        if not listed(switch):
            continue
        vdd = f"{_positive(where, record, 'vdd_v'):.2f}"
        on  = _positive(where, record, "on_pass_ps")
        _positive(where, record, "w_pass_ps")
        key = (injection, vdd)
        if key not in fastest or on < fastest[key][0]:
            fastest[key] = (on, record)
    if not fastest:
        raise SplitReportError(f"{pass_table} holds no listed switch")

    lines = []
    for (injection, vdd), (_, record) in sorted(fastest.items(), key=lambda item: (item[0][0], -float(item[0][1]))):
        chosen = [row.on_ps for row in rows if row.strike == injection and row.vdd_v == vdd]
        lines.append({
            "injection": injection, "vdd_v": vdd, "switch_w_um": record["switch_w_um"],
            "switch_l_um": record["switch_l_um"], "w_pass_ps": record["w_pass_ps"],
            "on_pass_ps": record["on_pass_ps"], "paper_least_ps": f"{PAPER_ON_PS[0]:g}",
            "paper_greatest_ps": f"{PAPER_ON_PS[1]:g}", "rows": len(chosen),
            "least_row_on_ps": f"{min(chosen):.3f}" if chosen else "",
        })
    return lines


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_factors(rows: list[Row], folder: Path, run: str) -> list[Path]:
    """The three factors against the on-time, one file a strike type."""
    from matplotlib.lines import Line2D
    from matplotlib.ticker import FuncFormatter
    plt = _pyplot()
    colour = {f"{supply:.2f}": f"C{index}" for index, supply in enumerate(SUPPLIES)}
    paths = []
    for strike in STRIKES:
        chosen = [row for row in rows if row.strike == strike]
        if not chosen:
            continue
        figure, panels = plt.subplots(1, len(FACTORS), figsize=(PANEL_WIDTH_IN * len(FACTORS), PANEL_HEIGHT_IN))
        for axes, name in zip(panels, FACTORS):

            # points by supply and mark
            for vdd, tint in colour.items():
                for mark in (0, 1):
                    some = [row for row in chosen if row.vdd_v == vdd and row.marked == mark]
                    if some:
                        axes.scatter([row.on_ps for row in some], [row.factor(name) for row in some], s=16,
                                     edgecolors=tint, facecolors="none" if mark else tint, linewidths=0.8)
            axes.axhline(1.0, color="black", linestyle="--", linewidth=1)

            # A log scale of base 2 shows no tick within a factor of 2, so a
            # narrow factor keeps a linear one.
            values = [row.factor(name) for row in chosen] + [1.0]
            if max(values) / min(values) > 2:
                axes.set_yscale("log", base=2)
                axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
                axes.yaxis.set_minor_formatter(FuncFormatter(lambda value, _: f"{value:.2g}"))
            axes.set_title(f"{FACTOR_NAMES[name]} factor", fontsize=9)
            axes.set_xlabel("on-time at the upsetting width (ps)", fontsize=8)
            axes.tick_params(labelsize=7)
            axes.grid(True, which="both", linewidth=0.3)

        # key
        handles = [Line2D([], [], color=tint, linestyle="none", marker="o", markersize=4, label=f"{vdd} V")
                   for vdd, tint in colour.items() if any(row.vdd_v == vdd for row in chosen)]
        if any(row.marked for row in chosen):
            handles.append(Line2D([], [], color="black", linestyle="none", marker="o", markersize=4,
                                  markerfacecolor="none", label="de, node beyond a rail"))
        panels[0].legend(handles=handles, fontsize=7)
        panels[0].set_ylabel("factor (fC/fC)", fontsize=8)
        figure.suptitle(f"Split of Qcrit_sc / Qcrit_de, {strike} strike, {len(chosen)} rows; {run}", fontsize=9)
        figure.tight_layout()
        path = folder / f"split_factors_{strike}.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        paths.append(path)
    return paths


def matched(rows: list[Row], match_table: Path) -> list[tuple[Row, float]]:
    """Rows with a matching fall time, each with it."""
    found = {}
    for where, record in read_records(match_table, MATCH_COLUMNS, SplitReportError):
        if (record["tau_match_ps"] or "").strip():
            found[_key(where, record)] = _positive(where, record, "tau_match_ps")
    return [(row, found[row.key]) for row in rows if row.key in found]


def plot_matching(pairs: list[tuple[Row, float]], path: Path, run: str) -> Path | None:
    """The matching fall time against the on-time, where there is one."""
    if not pairs:
        return None
    plt = _pyplot()
    colour = {"nmos": "C0", "pmos": "C3"}
    figure, axes = plt.subplots(figsize=(6.0, 4.2))
    for strike in STRIKES:
        some = [(row, tau) for row, tau in pairs if row.strike == strike]
        if some:
            axes.scatter([row.on_ps for row, _ in some], [tau for _, tau in some], s=16, color=colour[strike],
                         label=f"{strike} strike")
    axes.set_xlabel("on-time at the upsetting width (ps)", fontsize=8)
    axes.set_ylabel("matching fall time (ps)", fontsize=8)
    axes.set_title(f"Matching fall time against the on-time, {len(pairs)} rows; {run}", fontsize=9)
    axes.legend(fontsize=7)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def write_reports(results: Path, out: Path, run: str) -> list[Path]:
    rows     = read_split(results / SPLIT_FILE)
    no_value = read_no_value(results / NO_VALUE_FILE)
    hold_to_sc(rows, no_value, results / "qcrit_sc.csv")

    out.mkdir(parents=True, exist_ok=True)
    written = [out / SUMMARY_FILE, out / ON_TIME_FILE, out / LADDER_FILE]
    write_csv(written[0], SUMMARY_COLUMNS, summary_rows(rows))
    write_csv(written[1], ON_TIME_COLUMNS, on_time_rows(results / "injector_pass.csv", rows))
    write_csv(written[2], LADDER_COLUMNS, ladder_rows(rows))
    written += plot_factors(rows, out, run)
    matching = plot_matching(matched(rows, results / "matching_fall_time.csv"), out / "split_matching.png", run)
    return written + ([matching] if matching else [])
