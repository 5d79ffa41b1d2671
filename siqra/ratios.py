# ----------------------------------------------------------------------------
# ratios.py: switched-capacitor over double-exponential Qcrit, per node
# ----------------------------------------------------------------------------

import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from .cells import PREFIX
from .report import read_records, significant, write_csv
from .strike import BEYOND_RAIL_LIMIT_V
from .summary import STRIKES

NODE_COLUMNS    = ["cell", "loop", "role", "net", "state", "strike", "vdd_v"]
QCRIT_COLUMNS   = ["cell", "role", "state", "strike", "vdd_v", "qcrit_fc"]
METHOD_COLUMNS  = {"sc": ["on_upset_ps"], "de": ["marked"]}
PAIR_COLUMNS    = [
    "cell", "role", "net", "state", "strike", "vdd_v", "qcrit_sc_fc", "qcrit_de_fc", "marked", "on_upset_ps",
    "ratio",
]
SUMMARY_COLUMNS = [
    "vdd_v", "strike", "rows", "count", "least", "median", "greatest", "least_node", "greatest_node",
]

METHODS       = {"sc": "switched-capacitor", "de": "double-exponential"}
STRIKE_STATES = {"nmos": "1", "pmos": "0"}
ROW_SETS      = {"all": None, "unmarked": 0, "marked": 1}

BINS_PER_OCTAVE = 2

# Figure sizes; the histogram's height is capped so that nine supplies fit a page.
PANEL_WIDTH_IN   = 4.4
PANEL_HEIGHT_IN  = 3.2
FIGURE_HEIGHT_IN = 24.0
TITLE_HEIGHT_IN  = 0.3

BEYOND_RAIL = "de, node beyond a rail"


class RatioError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading the files
# ----------------------------------------------------------------------------

def finite(text) -> float | None:
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def measurement(record: dict, vdd: float) -> str:
    return (f"{record['cell'].removeprefix(PREFIX)} {record['role']} state {record['state']} "
            f"{record['strike']} {vdd:.2f} V")


def node_key(record: dict, where: str) -> tuple:
    """Cell, role, state, strike and supply as a number, of a node line that must be whole."""
    for column in NODE_COLUMNS:
        if record.get(column) in (None, ""):
            raise RatioError(f"{where}: {column} is empty")
    state = str(record["state"])
    if record["strike"] not in STRIKES:
        raise RatioError(f"{where}: strike {record['strike']!r} is neither nmos nor pmos")
    if state != STRIKE_STATES[record["strike"]]:
        raise RatioError(f"{where}: state {state!r} does not go with a {record['strike']} strike")
    vdd = finite(record["vdd_v"])
    if vdd is None or vdd <= 0:
        raise RatioError(f"{where}: vdd_v {record['vdd_v']!r} is not a positive number")
    return (record["cell"], record["role"], state, record["strike"], vdd)


def read_nodes(path) -> list[dict]:
    """The sample's node list: one line per node, stored state and supply."""
    nodes, seen = [], {}
    for where, record in read_records(path, NODE_COLUMNS, RatioError, what="node list "):
        key = node_key(record, where)
        if key in seen:
            raise RatioError(f"{where}: {measurement(record, key[4])} is listed twice (first at {seen[key]})")
        seen[key] = where
        nodes.append({**{column: record[column] for column in NODE_COLUMNS}, "where": where})
    if not nodes:
        raise RatioError(f"node list {path} holds no node")
    return nodes


def without_value(nodes: list[dict], records: list[dict], sc_rows: list[dict]) -> tuple[list[dict], list[dict]]:
    """Node lines less those that the switched-capacitor table lists without a value.

    A listed measurement that is no node line, or that has a table row too, fails."""
    keys    = {node_key(node, node.get("where", "node list")): node for node in nodes}
    written = {(row["cell"], row["role"], str(row["state"]), row["strike"], finite(row["vdd_v"])) for row in sc_rows}
    left_out = {}
    for record in records:
        where = record.get("where", "no-value list")
        key   = node_key({**record, "loop": "-", "net": record.get("net") or "-"}, where)
        name  = measurement(record, key[4])
        if key not in keys:
            raise RatioError(f"{where}: {name} is listed without a value but is no node of the node list")
        if key in written:
            raise RatioError(f"{where}: {name} is listed without a value but has a switched-capacitor row")
        left_out[key] = record
    kept = [node for key, node in keys.items() if key not in left_out]
    return kept, list(left_out.values())


def method_key(method: str) -> str:
    """'sc' or 'de', from either the short key or the method's name."""
    for key, name in METHODS.items():
        if method in (key, name):
            return key
    raise RatioError(f"method {method!r} is none of {', '.join(list(METHODS) + list(METHODS.values()))}")


def read_qcrit(path, method: str) -> list[dict]:
    """Rows of a Qcrit table by column name; values are checked when paired, not here."""
    method  = method_key(method)
    columns = QCRIT_COLUMNS + METHOD_COLUMNS[method]
    return [{**{column: record[column] for column in columns}, "method": method, "where": where}
            for where, record in read_records(path, columns, RatioError, what=f"{METHODS[method]} table ")]


# ----------------------------------------------------------------------------
# Pairing
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Pair:
    cell: str
    role: str
    net: str
    state: int
    strike: str
    vdd: float
    sc_fc: float
    de_fc: float
    marked: int
    on_upset_ps: float

    def __post_init__(self):
        if self.strike not in STRIKES:
            raise RatioError(f"strike {self.strike!r} is neither nmos nor pmos")
        if self.marked not in (0, 1):
            raise RatioError(f"{self.cell} {self.role}: marked {self.marked!r} is neither 0 nor 1")
        for name in ("vdd", "sc_fc", "de_fc", "on_upset_ps"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise RatioError(f"{self.cell} {self.role}: {name} {value!r} is not a positive number")

    @property
    def ratio(self) -> float:
        return self.sc_fc / self.de_fc

    @property
    def short(self) -> str:
        return self.cell.removeprefix(PREFIX)

    @property
    def supply(self) -> str:
        return f"{self.vdd:.2f}"

    @property
    def node(self) -> str:
        return f"{self.short} {self.role}"


def index_rows(rows: list[dict], method: str, wanted: set, problems: list[str]) -> dict:
    """Rows by cell, role, state, strike and supply as a number.

    A row whose supply cannot be read is a problem only when the rest of its
    key is in the node list; otherwise it cannot be a sample row."""
    found = {}
    for row in rows:
        if row.get("method", method) != method:
            raise RatioError(f"{row.get('where', 'row')} is a {METHODS[row['method']]} row given as "
                             f"{METHODS[method]}")
        head = (row["cell"], row["role"], str(row["state"]), row["strike"])
        if head not in wanted:
            continue
        vdd = finite(row["vdd_v"])
        if vdd is None:
            problems.append(f"{row.get('where', METHODS[method])}: {METHODS[method]} row of "
                            f"{head[0].removeprefix(PREFIX)} {head[1]} state {head[2]} {head[3]} has vdd_v "
                            f"{row['vdd_v']!r}, not a number")
            continue
        found.setdefault(head + (vdd,), []).append(row)
    return found


def single(found: list[dict], method: str, problems: list[str], name: str) -> dict | None:
    """The one row of a node line in one table, or None with the problem noted."""
    label = METHODS[method]
    if not found:
        problems.append(f"{name}: no {label} row")
        return None
    if len(found) > 1:
        places = ", ".join(row.get("where", "?") for row in found)
        problems.append(f"{name}: {len(found)} {label} rows ({places})")
        return None
    return found[0]


def positive(row: dict, column: str, method: str, problems: list[str], name: str) -> float | None:
    """A positive number of a row, or None with the problem noted."""
    label = METHODS[method]
    place = row.get("where", label)
    if column not in row:
        problems.append(f"{name}: {label} row has no {column} ({place})")
        return None
    text = row[column]
    if text in (None, ""):
        problems.append(f"{name}: {label} {column} is empty ({place})")
        return None
    value = finite(text)
    if value is None:
        problems.append(f"{name}: {label} {column} {text!r} is not a finite number ({place})")
        return None
    if value <= 0:
        problems.append(f"{name}: {label} {column} {text!r} is not positive ({place})")
        return None
    return value


def marked_of(row: dict, problems: list[str], name: str) -> int | None:
    """The beyond-rail mark of a double-exponential row, 0 or 1, or None with the problem noted."""
    place = row.get("where", METHODS["de"])
    if "marked" not in row:
        problems.append(f"{name}: double-exponential row has no marked ({place})")
        return None
    text = str(row["marked"])
    if text not in ("0", "1"):
        problems.append(f"{name}: double-exponential marked {row['marked']!r} is neither 0 nor 1 ({place})")
        return None
    return int(text)


def pair(nodes: list[dict], sc_rows: list[dict], de_rows: list[dict]) -> list[Pair]:
    """One switched-capacitor and one double-exponential Qcrit for every node line.

    Every problem is collected before one RatioError lists them all."""
    if not nodes:
        raise RatioError("node list holds no node")
    keys = [node_key(node, node.get("where", "node list")) for node in nodes]
    seen = set()
    for node, key in zip(nodes, keys):
        if key in seen:
            raise RatioError(f"{measurement(node, key[4])} is listed twice in the node list")
        seen.add(key)

    # Rows of the sample's nodes
    problems = []
    wanted   = {key[:4] for key in keys}
    sc       = index_rows(sc_rows, "sc", wanted, problems)
    de       = index_rows(de_rows, "de", wanted, problems)

    # One pair per node line
    pairs = []
    for node, key in zip(nodes, keys):
        name = measurement(node, key[4])
        if "where" in node:
            name = f"{name} ({node['where']})"
        sc_row = single(sc.get(key, []), "sc", problems, name)
        de_row = single(de.get(key, []), "de", problems, name)

        sc_fc       = positive(sc_row, "qcrit_fc", "sc", problems, name) if sc_row else None
        on_upset_ps = positive(sc_row, "on_upset_ps", "sc", problems, name) if sc_row else None
        de_fc       = positive(de_row, "qcrit_fc", "de", problems, name) if de_row else None
        marked      = marked_of(de_row, problems, name) if de_row else None
        if None in (sc_fc, on_upset_ps, de_fc, marked):
            continue
        pairs.append(Pair(node["cell"], node["role"], node["net"], int(key[2]), node["strike"], key[4],
                          sc_fc, de_fc, marked, on_upset_ps))

    if problems:
        raise RatioError(f"{len(problems)} problem{'s' if len(problems) > 1 else ''} pairing the "
                         f"switched-capacitor and double-exponential tables:\n  " + "\n  ".join(problems))
    return pairs


# ----------------------------------------------------------------------------
# Histogram
# ----------------------------------------------------------------------------

def edge(k: int) -> float:
    return 2.0 ** (k / BINS_PER_OCTAVE)


def bin_index(ratio: float) -> int:
    """Bin k holds ratios from edge(k) up to, not including, edge(k + 1)."""
    if not (math.isfinite(ratio) and ratio > 0):
        raise RatioError(f"ratio {ratio!r} is not a positive number")
    k = math.floor(BINS_PER_OCTAVE * math.log2(ratio))

    # log2 may land a hair off an edge; the edges as computed decide.
    while edge(k + 1) <= ratio:
        k += 1
    while edge(k) > ratio:
        k -= 1
    return k


def histogram(ratios: list[float], cover: list[float] = ()) -> tuple[list[float], list[int]]:
    """Half-octave bin edges covering the ratios and cover, and the count of ratios in each bin."""
    if not ratios:
        raise RatioError("no ratio to bin")
    indices   = [bin_index(ratio) for ratio in ratios]
    span      = indices + [bin_index(ratio) for ratio in cover]
    low, high = min(span), max(span)
    edges     = [edge(k) for k in range(low, high + 2)]
    counts    = [indices.count(k) for k in range(low, high + 1)]
    return edges, counts


def order(one: Pair) -> tuple:
    return (-float(one.supply), STRIKES.index(one.strike), one.cell, one.role, one.net, one.sc_fc, one.de_fc,
            one.marked, one.on_upset_ps)


def groups(pairs: list[Pair]) -> list[tuple[str, str, list[Pair]]]:
    """Pairs by supply, highest first, and strike type, nmos first."""
    if not pairs:
        raise RatioError("no pairs to report")
    found = {}
    for one in sorted(pairs, key=order):
        found.setdefault((one.supply, one.strike), []).append(one)
    return [(supply, strike, members) for (supply, strike), members in found.items()]


def histogram_text(pairs: list[Pair]) -> str:
    """Ratio histograms for a CI log: one block per supply and strike type."""
    lines = [f"Qcrit ratio, switched-capacitor over double-exponential: {len(pairs)} pairs", ""]
    for supply, strike, members in groups(pairs):
        ratios = [one.ratio for one in members]
        title  = f"{supply} V, {strike} strike, state {STRIKE_STATES[strike]}"
        lines += [title, "-" * len(title)]

        # Figures
        lines += [
            f"pairs     {len(members)}",
            f"least     {significant(min(ratios), 3)}",
            f"median    {significant(statistics.median(ratios), 3)}",
            f"greatest  {significant(max(ratios), 3)}",
            "",
        ]

        # Bins
        edges, counts = histogram(ratios)
        low_width  = max(len("from"), *(len(significant(value, 3)) for value in edges[:-1]))
        high_width = max(len("below"), *(len(significant(value, 3)) for value in edges[1:]))
        bar_width  = max(counts)
        lines.append(f"{'from':>{low_width}}  {'below':>{high_width}}  {'':<{bar_width}}  count")
        for low, high, count in zip(edges, edges[1:], counts):
            lines.append(f"{significant(low, 3):>{low_width}}  {significant(high, 3):>{high_width}}  "
                         f"{'#' * count:<{bar_width}}  {count:>5}")
        lines.append("")

        # Pairs
        cell_width = max(len("cell"), *(len(one.short) for one in members))
        role_width = max(len("role"), *(len(one.role) for one in members))
        lines.append(f"{'cell':<{cell_width}}  {'role':<{role_width}}  {'sc (fC)':>9}  {'de (fC)':>9}  "
                     f"{'ratio':>8}")
        for one in members:
            lines.append(f"{one.short:<{cell_width}}  {one.role:<{role_width}}  "
                         f"{significant(one.sc_fc, 4):>9}  {significant(one.de_fc, 4):>9}  "
                         f"{significant(one.ratio, 3):>8}")
        lines.append("")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def summary_line(supply: str, strike: str, rows: str, members: list[Pair]) -> dict:
    line = {"vdd_v": supply, "strike": strike, "rows": rows, "count": len(members),
            "least": "", "median": "", "greatest": "", "least_node": "", "greatest_node": ""}
    if not members:
        return line

    # Ties go to the first pair in report order
    least    = min(members, key=lambda one: (one.ratio, order(one)))
    greatest = min(members, key=lambda one: (-one.ratio, order(one)))
    line.update({
        "least":         significant(least.ratio, 4),
        "median":        significant(statistics.median(one.ratio for one in members), 4),
        "greatest":      significant(greatest.ratio, 4),
        "least_node":    least.node,
        "greatest_node": greatest.node,
    })
    return line


def summary_rows(pairs: list[Pair]) -> list[dict]:
    """Least, median and greatest ratio per supply and strike type: of all pairs, the unmarked and the marked."""
    rows = []
    for supply, strike, members in groups(pairs):
        for name, mark in ROW_SETS.items():
            chosen = [one for one in members if mark is None or one.marked == mark]
            rows.append(summary_line(supply, strike, name, chosen))
    return rows


def write_summary(pairs: list[Pair], path) -> Path:
    path = Path(path)
    write_csv(path, SUMMARY_COLUMNS, summary_rows(pairs))
    return path


def summary_text(pairs: list[Pair]) -> str:
    """The summary as an aligned table for a CI log."""
    header = {column: column for column in SUMMARY_COLUMNS}
    rows   = [{column: str(row[column]) for column in SUMMARY_COLUMNS} for row in summary_rows(pairs)]
    widths = {column: max(len(row[column]) for row in [header] + rows) for column in SUMMARY_COLUMNS}
    words  = {"strike", "rows", "least_node", "greatest_node"}

    lines = [f"Qcrit ratio, switched-capacitor over double-exponential, by supply and strike type; "
             f"marked: struck node more than {BEYOND_RAIL_LIMIT_V:g} V beyond a rail", ""]
    for row in [header] + rows:
        fields = [f"{row[column]:<{widths[column]}}" if column in words else f"{row[column]:>{widths[column]}}"
                  for column in SUMMARY_COLUMNS]
        lines.append("  ".join(fields).rstrip())
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Files and plots
# ----------------------------------------------------------------------------

def write_pairs(pairs: list[Pair], path) -> Path:
    path = Path(path)
    rows = [{
        "cell":        one.cell,
        "role":        one.role,
        "net":         one.net,
        "state":       one.state,
        "strike":      one.strike,
        "vdd_v":       one.supply,
        "qcrit_sc_fc": significant(one.sc_fc, 4),
        "qcrit_de_fc": significant(one.de_fc, 4),
        "marked":      one.marked,
        "on_upset_ps": f"{one.on_upset_ps:.3f}",
        "ratio":       significant(one.ratio, 4),
    } for one in sorted(pairs, key=order)]
    write_csv(path, PAIR_COLUMNS, rows)
    return path


def plot_histograms(pairs: list[Pair], path, title: str) -> Path:
    """One panel per supply and strike type, on the half-octave bins of the text."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FuncFormatter, MaxNLocator

    path     = Path(path)
    found    = {(supply, strike): members for supply, strike, members in groups(pairs)}
    supplies = sorted({supply for supply, _ in found}, key=lambda supply: -float(supply))
    strikes  = [strike for strike in STRIKES if any(key[1] == strike for key in found)]

    # Bins shared by every panel, reaching ratio 1 so that its line is in view.
    cover = [one.ratio for one in pairs] + [1.0]

    height = min(PANEL_HEIGHT_IN, FIGURE_HEIGHT_IN / len(supplies))
    figure, panels = plt.subplots(len(supplies), len(strikes), figsize=(PANEL_WIDTH_IN * len(strikes),
                                                                        height * len(supplies)), squeeze=False)
    for line, supply in enumerate(supplies):
        for column, strike in enumerate(strikes):
            axes    = panels[line][column]
            members = found.get((supply, strike))
            if not members:
                axes.axis("off")
                continue
            edges, counts = histogram([one.ratio for one in members], cover)
            widths = [high - low for low, high in zip(edges, edges[1:])]
            axes.bar(edges[:-1], counts, width=widths, align="edge", alpha=0.7, edgecolor="black", linewidth=0.6)
            axes.axvline(1.0, color="black", linestyle="--", linewidth=1)
            axes.set_xscale("log", base=2)
            axes.set_xlim(edges[0], edges[-1])
            axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
            axes.yaxis.set_major_locator(MaxNLocator(integer=True))
            axes.set_title(f"{supply} V, {strike} strike, {len(members)} pairs", fontsize=9)
            axes.set_xlabel("Qcrit_sc / Qcrit_de (fC/fC)", fontsize=8)
            axes.set_ylabel("node states (count)", fontsize=8)
            axes.tick_params(labelsize=7)
            axes.grid(True, which="both", linewidth=0.3)

    # tight_layout leaves no room for the suptitle by itself
    figure.suptitle(title, fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, 1 - TITLE_HEIGHT_IN / figure.get_figheight()))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def plot_qcrit_vdd(pairs: list[Pair], folder) -> list[Path]:
    """Qcrit against VDD by both methods, one file a cell and one panel a strike type."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    if not pairs:
        raise RatioError("no pairs to report")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths  = []
    for cell in sorted({one.cell for one in pairs}):
        own    = sorted((one for one in pairs if one.cell == cell), key=order)
        roles  = sorted({one.role for one in own})
        colour = {role: f"C{index % 10}" for index, role in enumerate(roles)}
        figure, panels = plt.subplots(1, len(STRIKES), figsize=(PANEL_WIDTH_IN * len(STRIKES), 3.6), squeeze=False)

        for axes, strike in zip(panels[0], STRIKES):
            members = [one for one in own if one.strike == strike]
            if not members:
                axes.axis("off")
                continue

            # One line a node and method
            for role in roles:
                line = sorted((one for one in members if one.role == role), key=lambda one: one.vdd)
                if not line:
                    continue
                vdd = [one.vdd for one in line]
                axes.plot(vdd, [one.sc_fc for one in line], "-o", color=colour[role], markersize=3, linewidth=1)
                axes.plot(vdd, [one.de_fc for one in line], "--", color=colour[role], linewidth=1)
                for one in line:
                    if one.marked:
                        axes.plot(one.vdd, one.de_fc, "D", markersize=4, color=colour[role], markerfacecolor="none")
                    else:
                        axes.plot(one.vdd, one.de_fc, "o", markersize=3, color=colour[role])

            # Key
            handles = [Line2D([], [], color=colour[role], linewidth=1, label=role) for role in roles
                       if any(one.role == role for one in members)]
            handles += [Line2D([], [], color="black", linestyle="-", linewidth=1, label="sc"),
                        Line2D([], [], color="black", linestyle="--", linewidth=1, label="de")]
            if any(one.marked for one in members):
                handles.append(Line2D([], [], color="black", linestyle="none", marker="D", markersize=4,
                                      markerfacecolor="none", label=BEYOND_RAIL))
            axes.legend(handles=handles, fontsize=6)

            axes.set_yscale("log")
            axes.set_title(f"{strike} strike, state {STRIKE_STATES[strike]}, {len(members)} pairs", fontsize=9)
            axes.set_xlabel("VDD (V)", fontsize=8)
            axes.set_ylabel("Qcrit (fC)", fontsize=8)
            axes.tick_params(labelsize=7)
            axes.grid(True, which="both", linewidth=0.3)

        short = cell.removeprefix(PREFIX)
        figure.suptitle(f"{short}: switched-capacitor (solid) and double-exponential (dashed) Qcrit, tt, 25 C; "
                        f"hollow: struck node more than {BEYOND_RAIL_LIMIT_V:g} V beyond a rail", fontsize=8)
        figure.tight_layout(rect=(0, 0, 1, 1 - TITLE_HEIGHT_IN / figure.get_figheight()))
        path = folder / f"qcrit_vdd_{short}.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        paths.append(path)
    return paths


def plot_ratio_on_time(pairs: list[Pair], path) -> Path:
    """Ratio against the injection switch's on-time at the least upsetting width."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    from matplotlib.ticker import FuncFormatter

    if not pairs:
        raise RatioError("no pairs to report")
    path   = Path(path)
    colour = {"nmos": "C0", "pmos": "C3"}
    figure, axes = plt.subplots(figsize=(6.4, 4.4))

    # Points by strike type and mark
    for strike in STRIKES:
        for mark in (0, 1):
            chosen = [one for one in sorted(pairs, key=order) if one.strike == strike and one.marked == mark]
            if chosen:
                axes.scatter([one.on_upset_ps for one in chosen], [one.ratio for one in chosen], s=16,
                             edgecolors=colour[strike], facecolors="none" if mark else colour[strike],
                             linewidths=0.8)
    axes.axhline(1.0, color="black", linestyle="--", linewidth=1)

    # Key
    handles = [Line2D([], [], color=colour[strike], linestyle="none", marker="o", markersize=4,
                      label=f"{strike} strike") for strike in STRIKES if any(one.strike == strike for one in pairs)]
    if any(one.marked for one in pairs):
        handles.append(Line2D([], [], color="black", linestyle="none", marker="o", markersize=4,
                              markerfacecolor="none", label=BEYOND_RAIL))
    axes.legend(handles=handles, fontsize=7)

    axes.set_yscale("log", base=2)
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_title(f"Qcrit_sc / Qcrit_de against the switch on-time, {len(pairs)} pairs", fontsize=9)
    axes.set_xlabel("on-time at the least upsetting width (ps)", fontsize=8)
    axes.set_ylabel("Qcrit_sc / Qcrit_de (fC/fC)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path
