# ----------------------------------------------------------------------------
# ratios.py: switched-capacitor over double-exponential Qcrit, per node
# ----------------------------------------------------------------------------

import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from .cells import PREFIX
from .report import read_records, write_csv
from .study import significant
from .summary import STRIKES

NODE_COLUMNS  = ["cell", "loop", "role", "net", "state", "strike", "vdd_v"]
QCRIT_COLUMNS = ["cell", "role", "state", "strike", "vdd_v", "qcrit_fc"]
PAIR_COLUMNS  = [
    "cell", "role", "net", "state", "strike", "vdd_v", "qcrit_sc_fc", "qcrit_de_fc", "ratio",
]

METHODS       = {"sc": "switched-capacitor", "de": "double-exponential"}
STRIKE_STATES = {"nmos": "1", "pmos": "0"}

BINS_PER_OCTAVE = 2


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


def method_key(method: str) -> str:
    """'sc' or 'de', from either the short key or the method's name."""
    for key, name in METHODS.items():
        if method in (key, name):
            return key
    raise RatioError(f"method {method!r} is none of {', '.join(list(METHODS) + list(METHODS.values()))}")


def read_qcrit(path, method: str) -> list[dict]:
    """Rows of a Qcrit table by column name; values are checked when paired, not here."""
    method = method_key(method)
    return [{**{column: record[column] for column in QCRIT_COLUMNS}, "method": method, "where": where}
            for where, record in read_records(path, QCRIT_COLUMNS, RatioError, what=f"{METHODS[method]} table ")]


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

    def __post_init__(self):
        if self.strike not in STRIKES:
            raise RatioError(f"strike {self.strike!r} is neither nmos nor pmos")
        for name in ("vdd", "sc_fc", "de_fc"):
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


def qcrit_of(found: list[dict], method: str, problems: list[str], name: str) -> float | None:
    """The one Qcrit of a node line in one table, or None with the problem noted."""
    label = METHODS[method]
    if not found:
        problems.append(f"{name}: no {label} row")
        return None
    if len(found) > 1:
        places = ", ".join(row.get("where", "?") for row in found)
        problems.append(f"{name}: {len(found)} {label} rows ({places})")
        return None
    [row] = found
    text  = row["qcrit_fc"]
    place = row.get("where", label)
    if text in (None, ""):
        problems.append(f"{name}: {label} qcrit_fc is empty ({place})")
        return None
    value = finite(text)
    if value is None:
        problems.append(f"{name}: {label} qcrit_fc {text!r} is not a finite number ({place})")
        return None
    if value <= 0:
        problems.append(f"{name}: {label} qcrit_fc {text!r} is not positive ({place})")
        return None
    return value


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
        sc_fc = qcrit_of(sc.get(key, []), "sc", problems, name)
        de_fc = qcrit_of(de.get(key, []), "de", problems, name)
        if sc_fc is None or de_fc is None:
            continue
        pairs.append(Pair(node["cell"], node["role"], node["net"], int(key[2]), node["strike"], key[4],
                          sc_fc, de_fc))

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
    return (-float(one.supply), STRIKES.index(one.strike), one.cell, one.role, one.net, one.sc_fc, one.de_fc)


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
# Files and plot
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

    figure, panels = plt.subplots(len(supplies), len(strikes), figsize=(4.4 * len(strikes), 3.2 * len(supplies)),
                                  squeeze=False)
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

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path
