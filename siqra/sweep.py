# ----------------------------------------------------------------------------
# sweep.py: Qcrit against the strike's fall time, and the matching fall time
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

from .cells import PREFIX, STUDY_CELLS
from .pending import SWEEP_COLUMNS as NO_VALUE_COLUMNS
from .pending import PendingError, read_no_value
from .report import read_records, significant, write_csv
from .strike import BEYOND_RAIL_LIMIT_V

# ----------------------------------------------------------------------------
# Sweep grid (architecture, section 4.4)
# ----------------------------------------------------------------------------

FALL_TIMES_PS = (5.0, 10.0, 15.0, 20.0, 30.0, 40.0, 50.0)
SUPPLIES      = (1.80, 1.56, 1.28)

SWEEP_FILE    = "qcrit_sweep.csv"
NO_VALUE_FILE = "sweep_no_value.csv"
RATIO_FILE    = "ratio_sweep.csv"
MATCH_FILE    = "matching_fall_time.csv"
SUMMARY_FILE  = "sweep_summary.csv"

SWEEP_COLUMNS    = ["cell", "loop", "role", "net", "state", "strike", "vdd_v", "tau_f_ps", "qcrit_fc", "marked"]
SC_COLUMNS       = ["cell", "role", "net", "state", "strike", "vdd_v", "qcrit_fc"]
RATIO_COLUMNS    = [
    "cell", "role", "net", "state", "strike", "vdd_v", "tau_f_ps", "qcrit_sc_fc", "qcrit_de_fc", "marked", "ratio",
]
MATCH_COLUMNS    = [
    "cell", "role", "net", "state", "strike", "vdd_v", "qcrit_sc_fc", "tau_match_ps",
    "tau_low_ps", "qcrit_low_fc", "tau_high_ps", "qcrit_high_fc", "reason",
]
SUMMARY_COLUMNS  = [
    "cell", "vdd_v", "node_states", "ratio_5ps_least", "ratio_5ps_greatest", "ratio_50ps_least",
    "ratio_50ps_greatest", "matched", "tau_match_least_ps", "tau_match_greatest_ps",
]

STRIKE_STATES = {"nmos": 1, "pmos": 0}

# A bisection at the matching fall time must give the switched-capacitor Qcrit within this share.
MATCH_BOUND = 0.10

# Figure sizes
PANEL_WIDTH_IN  = 4.4
PANEL_HEIGHT_IN = 3.6
TITLE_HEIGHT_IN = 0.3


class SweepError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    tau_f_ps: float
    qcrit_fc: float
    marked: int


@dataclass
class Curve:
    """Double-exponential Qcrit of one node, state and supply against tau_f."""
    cell: str
    role: str
    net: str
    state: int
    strike: str
    vdd: str
    points: dict = field(default_factory=dict)
    missing: dict = field(default_factory=dict)

    @property
    def key(self) -> tuple:
        return (self.cell, self.role, self.state, self.vdd)

    @property
    def name(self) -> str:
        return f"{self.cell.removeprefix(PREFIX)} {self.role} state {self.state} {self.strike} {self.vdd} V"

    @property
    def whole(self) -> bool:
        return not self.missing

    def ordered(self) -> list[Point]:
        return [self.points[tau] for tau in sorted(self.points)]


def _text(where: str, row: dict, column: str) -> str:
    value = (row.get(column) or "").strip()
    if not value:
        raise SweepError(f"{where}: {column} is empty")
    return value


def _positive(where: str, row: dict, column: str) -> float:
    text = _text(where, row, column)
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{where}: {column} {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise SweepError(f"{where}: {column} {text!r} is not a positive number")
    return value


def _state(where: str, row: dict) -> tuple[int, str]:
    strike, state = _text(where, row, "strike"), _text(where, row, "state")
    if strike not in STRIKE_STATES:
        raise SweepError(f"{where}: strike {strike!r} is neither nmos nor pmos")
    if state != str(STRIKE_STATES[strike]):
        raise SweepError(f"{where}: state {state!r} does not go with a {strike} strike")
    return int(state), strike


def _fall_time(where: str, row: dict, fall_times) -> float:
    value = _positive(where, row, "tau_f_ps")
    for tau in fall_times:
        if abs(value - tau) < 1e-9 * tau:
            return tau
    raise SweepError(f"{where}: tau_f {value:g} ps is not on the sweep grid "
                     f"{', '.join(f'{tau:g}' for tau in fall_times)} ps")


def _supply(where: str, row: dict, supplies) -> str:
    value = _positive(where, row, "vdd_v")
    for vdd in supplies:
        if abs(value - vdd) < 1e-9:
            return f"{vdd:.2f}"
    raise SweepError(f"{where}: VDD {row['vdd_v']} V is not a supply of the sweep "
                     f"({', '.join(f'{vdd:.2f}' for vdd in supplies)} V)")


def _curve(curves: dict, where: str, row: dict, net: str, supplies) -> Curve:
    state, strike = _state(where, row)
    vdd = _supply(where, row, supplies)
    key = (_text(where, row, "cell"), _text(where, row, "role"), state, vdd)
    curve = curves.setdefault(key, Curve(key[0], key[1], net, state, strike, vdd))
    if curve.net != net:
        raise SweepError(f"{where}: net {net} of {curve.name} is {curve.net} in another row")
    return curve


def read_curves(table: Path, no_value: Path, fall_times=FALL_TIMES_PS, supplies=SUPPLIES) -> dict:
    """Curves of a sweep table; every point of a curve has a row or a listed reason, never both."""
    curves, seen = {}, {}
    for where, row in read_records(table, SWEEP_COLUMNS, SweepError, what="sweep table "):
        curve  = _curve(curves, where, row, _text(where, row, "net"), supplies)
        tau    = _fall_time(where, row, fall_times)
        marked = _text(where, row, "marked")
        if marked not in ("0", "1"):
            raise SweepError(f"{where}: marked {marked!r} is neither 0 nor 1")
        if (curve.key, tau) in seen:
            raise SweepError(f"{where}: {curve.name} at {tau:g} ps is listed twice (first at {seen[curve.key, tau]})")
        seen[curve.key, tau] = where
        curve.points[tau] = Point(tau, _positive(where, row, "qcrit_fc"), int(marked))

    for where, row in read_records(no_value, NO_VALUE_COLUMNS, SweepError, what="sweep no-value list "):
        if _text(where, row, "role") == "*":
            raise SweepError(f"{where}: {row['cell']} has no sweep curve: {row['reason']}")
        curve = _curve(curves, where, row, _text(where, row, "net"), supplies)
        tau   = _fall_time(where, row, fall_times)
        if (curve.key, tau) in seen:
            raise SweepError(f"{where}: {curve.name} at {tau:g} ps is listed without a value, but "
                             f"{seen[curve.key, tau]} holds it")
        seen[curve.key, tau] = where
        curve.missing[tau] = _text(where, row, "reason")

    if not curves:
        raise SweepError(f"{table} and {no_value} hold no point of the sweep")
    for curve in curves.values():
        for tau in fall_times:
            if tau not in curve.points and tau not in curve.missing:
                raise SweepError(f"{table}: {curve.name} has no row and no listed reason at {tau:g} ps")
    return curves


def read_switched(table: Path, no_value: Path) -> dict:
    """Switched-capacitor Qcrit by measurement, with its net: a number, or the reason that the table gives none."""
    found = {}
    for where, row in read_records(table, SC_COLUMNS, SweepError, what="switched-capacitor table "):
        state, _ = _state(where, row)
        key = (_text(where, row, "cell"), _text(where, row, "role"), state, f"{_positive(where, row, 'vdd_v'):.2f}")
        if key in found:
            raise SweepError(f"{where}: {'/'.join(map(str, key))} is listed twice")
        found[key] = (_text(where, row, "net"), _positive(where, row, "qcrit_fc"))
    try:
        records = read_no_value(no_value)
    except PendingError as problem:
        raise SweepError(str(problem)) from None
    for record in records:
        where = record["where"]
        state, _ = _state(where, record)
        key = (record["cell"], record["role"], state, f"{_positive(where, record, 'vdd_v'):.2f}")
        if key in found:
            raise SweepError(f"{where}: {'/'.join(map(str, key))} is listed without a value but has a row")
        found[key] = (record["net"], f"no switched-capacitor value: {record['reason']}")
    return found


# ----------------------------------------------------------------------------
# Matching fall time
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Match:
    tau_ps: float | None
    low: Point | None = None
    high: Point | None = None
    reason: str = ""


def least(points: list[Point]) -> Point:
    """Point of least Qcrit; the shorter fall time on a tie."""
    return min(points, key=lambda point: (point.qcrit_fc, point.tau_f_ps))


def greatest(points: list[Point]) -> Point:
    """Point of greatest Qcrit; the shorter fall time on a tie."""
    return max(points, key=lambda point: (point.qcrit_fc, -point.tau_f_ps))


def crossings(points: list[Point], target: float) -> list[tuple[float, Point, Point]]:
    """Where the curve, linear in log Qcrit against log tau_f between neighbours, meets the target.

    A point equal to the target counts once; two neighbours equal to it count twice."""
    found = []
    for index, point in enumerate(points):
        if point.qcrit_fc == target:
            found.append((point.tau_f_ps, point, point))
        if index + 1 == len(points):
            break
        after = points[index + 1]
        if (point.qcrit_fc - target) * (after.qcrit_fc - target) < 0:
            share = math.log(target / point.qcrit_fc) / math.log(after.qcrit_fc / point.qcrit_fc)
            tau   = math.exp(math.log(point.tau_f_ps) + share * math.log(after.tau_f_ps / point.tau_f_ps))
            found.append((tau, point, after))
    return found


def match(points: list[Point], target: float) -> Match:
    """The fall time at which the double-exponential Qcrit equals the target, or none with the reason."""
    if len(points) < 2:
        raise SweepError(f"a curve of {len(points)} points has no interval to interpolate in")
    points = sorted(points, key=lambda point: point.tau_f_ps)
    span   = f"{points[0].tau_f_ps:g} ps to {points[-1].tau_f_ps:g} ps"
    found  = crossings(points, target)
    if len(found) == 1:
        tau, low, high = found[0]
        return Match(tau, low, high)
    if len(found) > 1:
        places = ", ".join(f"{tau:.4g} ps" for tau, _, _ in found)
        return Match(None, reason=f"crossed {len(found)} times over {span}, at {places}")
    low, high = least(points), greatest(points)
    if target < low.qcrit_fc:
        return Match(None, reason=f"outside the range: {target:.4g} fC lies below the double-exponential Qcrit "
                                  f"over {span}, whose least is {low.qcrit_fc:.4g} fC at {low.tau_f_ps:g} ps")
    return Match(None, reason=f"outside the range: {target:.4g} fC lies above the double-exponential Qcrit "
                              f"over {span}, whose greatest is {high.qcrit_fc:.4g} fC at {high.tau_f_ps:g} ps")


def match_miss(bisected_fc: float, switched_fc: float, bound: float = MATCH_BOUND) -> str | None:
    """Why a bisection at the matching fall time misses the switched-capacitor Qcrit, if it does."""
    if not (math.isfinite(bisected_fc) and bisected_fc > 0 and math.isfinite(switched_fc) and switched_fc > 0):
        raise SweepError(f"Qcrit {bisected_fc!r} fC or {switched_fc!r} fC is not a positive number")
    error = (bisected_fc - switched_fc) / switched_fc
    if abs(error) <= bound:
        return None
    return (f"bisection gives {bisected_fc:.4g} fC against {switched_fc:.4g} fC switched-capacitor, "
            f"{100 * error:+.1f}%, beyond {100 * bound:g}%")


def curve_match(curve: Curve, switched) -> Match:
    if isinstance(switched, str):
        return Match(None, reason=switched)
    if not curve.whole:
        tau = min(curve.missing)
        return Match(None, reason=f"no double-exponential value at {tau:g} ps: {curve.missing[tau]}")
    return match(curve.ordered(), switched)


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def curve_order(curve: Curve) -> tuple:
    cells = list(STUDY_CELLS)
    rank  = cells.index(curve.cell) if curve.cell in cells else len(cells)
    return (rank, curve.cell, -float(curve.vdd), curve.role, -curve.state)


def paired(curves: dict, switched: dict, supplies=SUPPLIES) -> list[tuple[Curve, object]]:
    """Each curve with its switched-capacitor value or reason.

    Every measurement of the switched-capacitor table at a sweep supply needs a curve and every
    curve a measurement, so a cell or supply missing from either side fails."""
    grid = {f"{vdd:.2f}" for vdd in supplies}
    lone = sorted(key for key in switched if key[3] in grid and key not in curves)
    if lone:
        raise SweepError(f"{'/'.join(map(str, lone[0]))}: the switched-capacitor table has it, the sweep has no curve")
    result = []
    for curve in sorted(curves.values(), key=curve_order):
        if curve.key not in switched:
            raise SweepError(f"{curve.name}: the switched-capacitor table has no row and no listed reason")
        net, value = switched[curve.key]
        if net != curve.net:
            raise SweepError(f"{curve.name}: net {curve.net} in the sweep is {net} in the switched-capacitor table")
        result.append((curve, value))
    return result


def _fields(curve: Curve) -> dict:
    return {"cell": curve.cell, "role": curve.role, "net": curve.net, "state": curve.state,
            "strike": curve.strike, "vdd_v": curve.vdd}


def ratio_rows(pairs) -> list[dict]:
    rows = []
    for curve, switched in pairs:
        if isinstance(switched, str):
            continue
        for point in curve.ordered():
            rows.append({**_fields(curve), "tau_f_ps": f"{point.tau_f_ps:g}",
                         "qcrit_sc_fc": significant(switched, 4), "qcrit_de_fc": significant(point.qcrit_fc, 4),
                         "marked": point.marked, "ratio": significant(switched / point.qcrit_fc, 4)})
    return rows


def match_rows(pairs) -> list[dict]:
    rows = []
    for curve, switched in pairs:
        found = curve_match(curve, switched)
        row = {**_fields(curve), "qcrit_sc_fc": "" if isinstance(switched, str) else significant(switched, 4),
               "tau_match_ps": "", "tau_low_ps": "", "qcrit_low_fc": "", "tau_high_ps": "", "qcrit_high_fc": "",
               "reason": found.reason}
        if found.tau_ps is not None:
            row.update({"tau_match_ps": significant(found.tau_ps, 4),
                        "tau_low_ps": f"{found.low.tau_f_ps:g}", "qcrit_low_fc": significant(found.low.qcrit_fc, 4),
                        "tau_high_ps": f"{found.high.tau_f_ps:g}",
                        "qcrit_high_fc": significant(found.high.qcrit_fc, 4)})
        rows.append(row)
    return rows


def _span(values: list[float]) -> tuple[str, str]:
    if not values:
        return "", ""
    return significant(min(values), 3), significant(max(values), 3)


def summary_rows(pairs, first: float = FALL_TIMES_PS[0], last: float = FALL_TIMES_PS[-1]) -> list[dict]:
    """Per cell and supply: the ratio's span at the first and last fall time, and the matching fall times."""
    groups = {}
    for curve, switched in pairs:
        groups.setdefault((curve.cell, curve.vdd), []).append((curve, switched))
    rows = []
    for (cell, vdd), members in groups.items():
        ratios = {tau: [switched / curve.points[tau].qcrit_fc for curve, switched in members
                        if not isinstance(switched, str) and tau in curve.points] for tau in (first, last)}
        matched = [found.tau_ps for found in (curve_match(curve, switched) for curve, switched in members)
                   if found.tau_ps is not None]
        (r5_low, r5_high), (r50_low, r50_high), (t_low, t_high) = (
            _span(ratios[first]), _span(ratios[last]), _span(matched))
        rows.append({"cell": cell, "vdd_v": vdd, "node_states": len(members),
                     "ratio_5ps_least": r5_low, "ratio_5ps_greatest": r5_high,
                     "ratio_50ps_least": r50_low, "ratio_50ps_greatest": r50_high,
                     "matched": len(matched), "tau_match_least_ps": t_low, "tau_match_greatest_ps": t_high})
    return rows


def write_reports(pairs, out: Path) -> list[Path]:
    written = []
    for name, columns, rows in ((RATIO_FILE, RATIO_COLUMNS, ratio_rows(pairs)),
                                (MATCH_FILE, MATCH_COLUMNS, match_rows(pairs)),
                                (SUMMARY_FILE, SUMMARY_COLUMNS, summary_rows(pairs))):
        write_csv(out / name, columns, rows)
        written.append(out / name)
    return written


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

QUANTITIES = {
    "ratio": ("Qcrit_sc / Qcrit_de (fC/fC)", "ratio_tau_f"),
    "qcrit": ("double-exponential Qcrit (fC)", "qcrit_tau_f"),
}


def minor_label(value: float, _=None) -> str:
    """Minor ticks of a log axis labelled at 2 and 5 of each decade only."""
    if value <= 0:
        return ""
    leading = value / 10 ** math.floor(math.log10(value))
    return f"{value:g}" if any(abs(leading - mark) < 1e-6 for mark in (2, 5)) else ""


def figure_title(cell: str, vdd: str, quantity: str) -> str:
    """Cell with its kind, so that the latches are named as latches, the supply and the quantity."""
    spec = STUDY_CELLS.get(cell)
    kind = f" ({spec.kind})" if spec is not None else ""
    what = ("switched-capacitor over double-exponential Qcrit" if quantity == "ratio"
            else "double-exponential Qcrit, with the switched-capacitor Qcrit dotted")
    return f"{cell.removeprefix(PREFIX)}{kind} at {vdd} V: {what}, against tau_f; tau_r 50 fs, tt, 25 C"


def plot_curves(pairs, folder: Path, quantity: str) -> list[Path]:
    """One file a cell and supply, one panel a strike type, one line a node, on log axes."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    from matplotlib.ticker import FuncFormatter

    if quantity not in QUANTITIES:
        raise SweepError(f"unknown quantity {quantity!r}; choose from {', '.join(QUANTITIES)}")
    label, stem = QUANTITIES[quantity]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    groups = {}
    for curve, switched in pairs:
        groups.setdefault((curve.cell, curve.vdd), []).append((curve, switched))

    paths = []
    for (cell, vdd), members in groups.items():
        roles  = sorted({curve.role for curve, _ in members})
        colour = {role: f"C{index % 10}" for index, role in enumerate(roles)}
        figure, panels = plt.subplots(1, 2, figsize=(2 * PANEL_WIDTH_IN, PANEL_HEIGHT_IN), squeeze=False)
        for axes, strike in zip(panels[0], STRIKE_STATES):
            chosen = [(curve, switched) for curve, switched in members if curve.strike == strike]
            if not chosen:
                axes.axis("off")
                continue

            # One line a node
            for curve, switched in chosen:
                if quantity == "ratio" and isinstance(switched, str):
                    continue
                points = curve.ordered()
                values = [switched / point.qcrit_fc if quantity == "ratio" else point.qcrit_fc for point in points]
                taus   = [point.tau_f_ps for point in points]
                axes.plot(taus, values, "-", color=colour[curve.role], linewidth=1)
                for tau, value, point in zip(taus, values, points):
                    axes.plot(tau, value, "o", markersize=3, color=colour[curve.role],
                              markerfacecolor="none" if point.marked else colour[curve.role])
                if quantity == "qcrit" and not isinstance(switched, str):
                    axes.axhline(switched, color=colour[curve.role], linestyle=":", linewidth=0.8)
                    found = curve_match(curve, switched)
                    if found.tau_ps is not None:
                        axes.plot(found.tau_ps, switched, "x", markersize=6, color=colour[curve.role])
            if quantity == "ratio":
                axes.axhline(1.0, color="black", linestyle="--", linewidth=1)

            # Key
            handles = [Line2D([], [], color=colour[role], linewidth=1, label=role) for role in roles
                       if any(curve.role == role for curve, _ in chosen)]
            if any(point.marked for curve, _ in chosen for point in curve.points.values()):
                handles.append(Line2D([], [], color="black", linestyle="none", marker="o", markersize=4,
                                      markerfacecolor="none", label=f"node beyond a rail by {BEYOND_RAIL_LIMIT_V:g} V"))
            if quantity == "qcrit":
                handles += [Line2D([], [], color="black", linestyle=":", linewidth=0.8, label="switched-capacitor"),
                            Line2D([], [], color="black", linestyle="none", marker="x", label="matching fall time")]
            axes.legend(handles=handles, fontsize=6)

            axes.set_xscale("log")
            axes.set_yscale("log")
            axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
            axes.xaxis.set_minor_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
            axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
            axes.yaxis.set_minor_formatter(FuncFormatter(minor_label))
            axes.set_title(f"{strike} strike, state {STRIKE_STATES[strike]}, {len(chosen)} nodes", fontsize=9)
            axes.set_xlabel("tau_f (ps)", fontsize=8)
            axes.set_ylabel(label, fontsize=8)
            axes.tick_params(which="both", labelsize=7)
            axes.grid(True, which="both", linewidth=0.3)

        figure.suptitle(figure_title(cell, vdd, quantity), fontsize=9)
        figure.tight_layout(rect=(0, 0, 1, 1 - TITLE_HEIGHT_IN / figure.get_figheight()))
        path = folder / f"{stem}_{cell.removeprefix(PREFIX)}_{vdd.replace('.', 'v')}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        paths.append(path)
    return paths
