# ----------------------------------------------------------------------------
# replay.py: replays written Qcrit rows in fresh ngspice runs
# ----------------------------------------------------------------------------
#
# A sign-off bench, run once per corner from the project root:
#
#   python3 replay/replay.py --cell sky130_fd_sc_hd__dfxtp_1 \
#       --table build/study/full/qcrit_de.csv --netlist-kind extracted
#
# Every row of the table for this cell and corner is struck again at 0.98 and
# at 1.02 of its Qcrit, each in a deck and an ngspice run of its own; the
# first must hold the node, the second must upset it. Prints de_rows and
# de_misses on stdout, writes one line per row to $SIGNOFF_DIR/replay_de.csv
# and every miss to stderr. Standard library only, and nothing shared with
# the measurement.

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# ----------------------------------------------------------------------------
# Method constants
# ----------------------------------------------------------------------------

HELD_SHARE        = 0.98
UPSET_SHARE       = 1.02
T_STRIKE_S        = 0.1e-9
FINE_STEP_S       = 25e-15
FINE_SPAN_S       = 0.3e-12
COARSE_SHARE      = 0.1
COARSE_SPAN_TAUS  = 5
T_STEP_S          = 10e-12
FIRST_STOP_S      = 2e-9
SETTLE_S          = 1e-9
DOUBLINGS         = 4
RAIL_SHARE        = 0.10
DELIVERY_LIMIT    = 0.005
VDD_TOLERANCE_V   = 1e-6
TEMP_TOLERANCE_C  = 1e-6
FORCE_OHMS        = "1k"
POINTS_PER_LINE   = 6
JOBS              = 2
RUN_FOLDER        = "replay_de"

SUPPLY_NETS  = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
SELECTING    = ("cell", "process", "temp_c", "vdd_v")
NEEDED       = ("net", "partner_net", "state", "strike", "vector", "netlist",
                "tau_r_ps", "tau_f_ps", "load_pin", "load_ff", "qcrit_fc")
STRIKES      = {"nmos": 1, "pmos": 0}
KINDS        = ("extracted", "plain")
OUTCOME_FILE = "replay_de.csv"

STARTUP = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

OUTCOME_COLUMNS = (
    "line", "cell", "loop", "role", "net", "state", "strike", "netlist", "qcrit_fc",
    "held_fc", "held_delivered_fc", "held_stop_ns", "held_verdict",
    "upset_fc", "upset_delivered_fc", "upset_stop_ns", "upset_verdict",
    "outcome", "reason",
)

VALUE_LINE     = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
NO_CROSSING    = re.compile(r"^(error: measure\s+cross_\w+\s+when\(when\)\s*:\s*out of interval"
                            r"|meas tran cross_\w+ when .* failed!)$")
FATAL_WORDS    = ("error", "timestep too small", "aborted", "singular matrix", "iteration limit")
DONE_LINE      = "replay: done"


class BenchError(RuntimeError):
    """The bench itself cannot run: a missing variable or netlist, or a failed simulation."""


class TableError(RuntimeError):
    """The table as a whole cannot be read; it counts as one miss."""


class RowError(ValueError):
    """One row cannot be replayed; it counts as a miss."""


# ----------------------------------------------------------------------------
# Corner and cell
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    vdd: float


@dataclass(frozen=True)
class Bench:
    corner: Corner
    header: Path
    netlist: Path
    folder: Path


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    nets: frozenset[str]

    @property
    def signals(self) -> tuple[str, ...]:
        return tuple(port for port in self.ports if port.upper() not in SUPPLY_NETS)

    def port(self, name: str) -> str | None:
        for port in self.ports:
            if port.lower() == name.lower():
                return port
        return None


def _variable(name: str) -> str:
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def _env_number(name: str) -> float:
    text = _variable(name)
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name}={text!r} is not finite")
    return value


def bench_from_environment() -> Bench:
    corner = Corner(
        name    = os.environ.get("SIGNOFF_CORNER", "").strip(),
        process = _variable("SIGNOFF_PROCESS"),
        temp_c  = _env_number("SIGNOFF_TEMP"),
        vdd     = _env_number("SIGNOFF_VDD"),
    )
    header  = Path(_variable("SIGNOFF_HEADER")).resolve()
    netlist = Path(_variable("SIGNOFF_NETLIST")).resolve()
    folder  = Path(_variable("SIGNOFF_DIR")).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    return Bench(corner, header, netlist, folder)


def _logical_lines(text: str) -> list[str]:
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    return lines


def _device_nets(words: list[str]) -> list[str]:
    kind = words[0][0].lower()
    if kind == "x":
        positional = [word for word in words[1:] if "=" not in word]
        return positional[:-1]
    if kind == "m":
        return words[1:5]
    if kind == "q":
        return words[1:4]
    if kind in "rcldvi":
        return words[1:3]
    return []


def read_cell(text: str, name: str) -> Cell:
    ports, nets, inside = None, set(), False
    for line in _logical_lines(text):
        words = line.split()
        head  = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports, inside = tuple(words[2:]), True
            continue
        if not inside:
            continue
        if head == ".ends":
            break
        nets.update(net.lower() for net in _device_nets(words))

    if ports is None:
        raise BenchError(f"no .subckt {name} in the netlist")
    missing = [supply for supply in SUPPLY_NETS if supply not in {port.upper() for port in ports}]
    if missing:
        raise BenchError(f"{name}: supply ports missing: {' '.join(missing)}")
    nets.update(port.lower() for port in ports)
    return Cell(name, ports, frozenset(nets))


# ----------------------------------------------------------------------------
# Reading the table
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Replay:
    line: int
    net: str
    partner: str
    state: int
    strike: str
    vector: tuple[tuple[str, int], ...]
    load_pin: str
    load_f: float
    tau_r: float
    tau_f: float
    qcrit: float


def read_table(path: Path) -> tuple[list[str], list[tuple[int, dict]]]:
    try:
        with open(path, newline="", encoding="utf-8-sig") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if not header or not any(name.strip() for name in header):
                raise TableError(f"{path} has no column header")
            columns = [name.strip() for name in header]
            rows = []
            for fields in reader:
                if not any(field.strip() for field in fields):
                    continue
                row = {}
                for position, column in enumerate(columns):
                    row[column] = fields[position] if position < len(fields) else None
                rows.append((reader.line_num, row))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise TableError(f"{path} cannot be read: {error}") from None
    return columns, rows


def number(row: dict, column: str) -> float:
    text = row.get(column)
    if text is None or not text.strip():
        raise RowError(f"{column} is empty")
    try:
        value = float(text)
    except ValueError:
        raise RowError(f"{column} {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise RowError(f"{column} {text.strip()!r} is not finite")
    return value


def word(row: dict, column: str, allowed) -> str:
    text = (row.get(column) or "").strip()
    if text.lower() not in allowed:
        raise RowError(f"{column} {text!r} is not one of {', '.join(allowed)}")
    return text.lower()


def selected(columns: list[str], rows: list[tuple[int, dict]], cell: str,
             corner: Corner) -> list[tuple[int, dict, str]]:
    """Rows of this cell at this corner, each with the reason it is a miss if its corner can't be read."""
    missing = [column for column in SELECTING if column not in columns]
    if missing:
        raise TableError(f"table has no column {', '.join(missing)}")

    chosen = []
    for line, row in rows:
        if (row.get("cell") or "").strip() != cell:
            continue
        if (row.get("process") or "").strip().lower() != corner.process.lower():
            continue
        differs, unread = False, []
        for column, own, tolerance in (("temp_c", corner.temp_c, TEMP_TOLERANCE_C),
                                       ("vdd_v", corner.vdd, VDD_TOLERANCE_V)):
            try:
                value = number(row, column)
            except RowError as error:
                unread.append(str(error))
                continue
            if abs(value - own) > tolerance:
                differs = True
        if not differs:
            chosen.append((line, row, "; ".join(unread)))
    return chosen


def parse_vector(text: str, cell: Cell) -> tuple[tuple[str, int], ...]:
    levels = {}
    for item in text.split():
        pin, equals, level = item.partition("=")
        port = cell.port(pin)
        if not equals or port is None or port not in cell.signals:
            raise RowError(f"vector item {item!r} names no input of {cell.name}")
        if level not in ("0", "1"):
            raise RowError(f"vector item {item!r} is not at 0 or 1")
        if port in levels:
            raise RowError(f"vector names {port} twice")
        levels[port] = int(level)
    return tuple(levels.items())


def parse_row(line: int, row: dict, cell: Cell, netlist_kind: str) -> Replay:
    missing = [column for column in NEEDED if column not in row]
    if missing:
        raise RowError(f"table has no column {', '.join(missing)}")

    state  = int(word(row, "state", ("0", "1")))
    strike = word(row, "strike", tuple(STRIKES))
    kind   = word(row, "netlist", KINDS)
    if STRIKES[strike] != state:
        raise RowError(f"strike {strike} does not go with state {state}")
    if kind != netlist_kind:
        raise RowError(f"measured on the {kind} netlist, replayed on the {netlist_kind} one")

    net, partner = (row.get("net") or "").strip(), (row.get("partner_net") or "").strip()
    for column, name in (("net", net), ("partner_net", partner)):
        if name.lower() not in cell.nets or name.upper() in SUPPLY_NETS:
            raise RowError(f"{column} {name!r} is no signal net of {cell.name}")
    if net.lower() == partner.lower():
        raise RowError(f"net and partner_net are both {net}")

    vector   = parse_vector((row.get("vector") or "").strip(), cell)
    load_pin = cell.port((row.get("load_pin") or "").strip())
    driven   = {pin for pin, _ in vector}
    if load_pin is None or load_pin not in cell.signals or load_pin in driven:
        raise RowError(f"load_pin {row.get('load_pin')!r} is no output of {cell.name}")
    undriven = [pin for pin in cell.signals if pin not in driven and pin != load_pin]
    if undriven:
        raise RowError(f"vector leaves {' '.join(undriven)} undriven")
    for name in (net, partner):
        if cell.port(name) in driven:
            raise RowError(f"storage net {name} is a driven input")

    tau_r, tau_f = number(row, "tau_r_ps") * 1e-12, number(row, "tau_f_ps") * 1e-12
    if not 0 < tau_r < tau_f:
        raise RowError(f"time constants tau_r {tau_r * 1e12:g} ps, tau_f {tau_f * 1e12:g} ps "
                       f"are not 0 < tau_r < tau_f")
    load_f = number(row, "load_ff") * 1e-15
    if load_f < 0:
        raise RowError(f"load_ff {load_f * 1e15:g} is negative")
    qcrit = number(row, "qcrit_fc") * 1e-15
    if qcrit <= 0:
        raise RowError(f"qcrit_fc {qcrit * 1e15:g} is not positive")

    return Replay(line, net, partner, state, strike, vector, load_pin, load_f, tau_r, tau_f, qcrit)


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    name: str
    replay: Replay
    share: float

    @property
    def charge(self) -> float:
        return self.share * self.replay.qcrit


@dataclass(frozen=True)
class Measured:
    delivered: float
    crossings: tuple[float | None, float | None]
    ends: tuple[float, float]


@dataclass(frozen=True)
class Outcome:
    verdict: str
    charge: float
    delivered: float
    stop: float


def verdict(state: int, vdd: float, stop: float, measured: Measured) -> str | None:
    """'upset' or 'held' once both loop nodes have settled on rails, else None."""
    margin = RAIL_SHARE * vdd
    if any(crossing is not None and crossing > stop - SETTLE_S for crossing in measured.crossings):
        return None
    if not all(abs(end) <= margin or abs(end - vdd) <= margin for end in measured.ends):
        return None
    flips = [int(end > vdd / 2) != start for end, start in zip(measured.ends, (state, 1 - state))]
    if flips[0] != flips[1]:
        return None
    return "upset" if flips[0] else "held"


def delivery_error(commanded: float, delivered: float) -> float:
    return abs(delivered - commanded) / commanded


def settle(runs: list[Run], vdd: float, simulate) -> dict[str, Outcome]:
    """Runs every transient, doubling the stop of those not yet settled."""
    outcomes, pending, stop = {}, list(runs), FIRST_STOP_S
    for doubling in range(DOUBLINGS + 1):
        measured = simulate(pending, stop)
        unsettled = []
        for run in pending:
            found = verdict(run.replay.state, vdd, stop, measured[run.name])
            if found is None:
                unsettled.append(run)
                if doubling == DOUBLINGS:
                    outcomes[run.name] = Outcome("unsettled", run.charge, measured[run.name].delivered, stop)
                continue
            outcomes[run.name] = Outcome(found, run.charge, measured[run.name].delivered, stop)
        pending = unsettled
        if not pending:
            break
        stop *= 2
    return outcomes


def judge(held: Outcome, upset: Outcome) -> str:
    reasons = []
    for outcome, share, expected in ((held, HELD_SHARE, "held"), (upset, UPSET_SHARE, "upset")):
        if outcome.verdict != expected:
            reasons.append(f"{outcome.verdict} at {share:g} x Qcrit ({outcome.charge * 1e15:.4f} fC), "
                           f"expected {expected}")
    for outcome, share in ((held, HELD_SHARE), (upset, UPSET_SHARE)):
        error = delivery_error(outcome.charge, outcome.delivered)
        if error > DELIVERY_LIMIT:
            reasons.append(f"delivered {outcome.delivered * 1e15:.4f} fC of {outcome.charge * 1e15:.4f} fC "
                           f"at {share:g} x Qcrit ({100 * error:.2f}% off, limit {100 * DELIVERY_LIMIT:g}%)")
    return "; ".join(reasons)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def forced_points(tau_f: float) -> list[float]:
    times  = [T_STRIKE_S + step * FINE_STEP_S for step in range(round(FINE_SPAN_S / FINE_STEP_S) + 1)]
    start  = times[-1]
    coarse = COARSE_SHARE * tau_f
    limit  = (T_STRIKE_S + COARSE_SPAN_TAUS * tau_f) * (1 + 1e-12)
    step   = 1
    while start + step * coarse <= limit:
        times.append(start + step * coarse)
        step += 1
    return times


def probe(net: str, cell: Cell) -> str:
    port = cell.port(net)
    if port is not None:
        return port.lower()
    return f"xdut.{net.lower()}"


def _pwl(points: list[float]) -> str:
    pairs  = [f"{time:.6e} {index % 2}" for index, time in enumerate([0.0] + points)]
    chunks = [" ".join(pairs[start:start + POINTS_PER_LINE]) for start in range(0, len(pairs), POINTS_PER_LINE)]
    return "PWL(\n+ " + "\n+ ".join(chunks) + " )"


def render(run: Run, stop: float, cell: Cell, bench: Bench) -> str:
    """One deck for one check: a single copy of the cell struck once."""
    replay  = run.replay
    vdd     = bench.corner.vdd
    vhalf   = vdd / 2
    node    = probe(replay.net, cell)
    partner = probe(replay.partner, cell)
    ports   = [SUPPLY_NETS.get(port.upper()) or port.lower() for port in cell.ports]
    amplitude = run.charge / (replay.tau_f - replay.tau_r)
    source = (f"EXP(0 {amplitude:.9e} {T_STRIKE_S:.9g} {replay.tau_r:.9g} "
              f"{T_STRIKE_S:.9g} {replay.tau_f:.9g})")

    lines = [
        f"* replay: {cell.name} at {bench.corner.name or bench.corner.process}, {run.name}: line {replay.line}, "
        f"{replay.net} at {replay.state}, {replay.strike} strike of {run.charge * 1e15:.6g} fC, stop {stop * 1e9:g} ns",
        f'.include "{bench.header}"',
        f'.include "{bench.netlist}"',
        "",
        "* supply and inputs at the hold vector",
        f"Vsupply vpwr 0 {vdd:.9g}",
    ]
    for pin, level in replay.vector:
        lines.append(f"V{pin.lower()} {pin.lower()} 0 {level * vdd:.9g}")
    lines.append(f"Xdut {' '.join(ports)} {cell.name}")
    if replay.load_f > 0:
        lines.append(f"Cload {replay.load_pin.lower()} 0 {replay.load_f:.9g}")

    lines += ["", "* strike through a 0 V sense source"]
    if replay.strike == "nmos":
        lines.append(f"Vsense {node} strike 0")
        lines.append(f"Istrike strike 0 {source}")
    else:
        lines.append(f"Vsense strike {node} 0")
        lines.append(f"Istrike vpwr strike {source}")
    lines += [
        "",
        "* idle source whose corners force time points around the strike",
        f"Vforce force 0 {_pwl(forced_points(replay.tau_f))}",
        f"Rforce force 0 {FORCE_OHMS}",
        "",
        f".ic v({node})={replay.state * vdd:.9g} v({partner})={(1 - replay.state) * vdd:.9g}",
        "",
        ".control",
        "set noaskquit",
        "set numdgt=12",
        f"tran {T_STEP_S:.9g} {stop:.9g}",
        "let replay_tend = time[length(time) - 1]",
        "print replay_tend",
        "",
        # A node that never crosses makes its meas fail with an error line;
        # the -1 set before it then stands for no crossing.
        f"meas tran qdel integ i(vsense) from=0 to={stop:.9g}",
        "let cross_a = -1",
        f"meas tran cross_a when v({node})={vhalf:.9g} cross=LAST",
        "let cross_b = -1",
        f"meas tran cross_b when v({partner})={vhalf:.9g} cross=LAST",
        f"let end_a = v({node})[length(time) - 1]",
        f"let end_b = v({partner})[length(time) - 1]",
        "print qdel cross_a cross_b end_a end_b",
        "",
        f"echo {DONE_LINE}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

def check_output(output: str) -> None:
    for raw in output.splitlines():
        line = raw.strip().lower()
        if NO_CROSSING.match(line):
            continue
        if any(fatal in line for fatal in FATAL_WORDS):
            raise BenchError(f"ngspice: {raw.strip()}")


def parse_output(output: str, stop: float) -> Measured:
    check_output(output)
    values = {}
    for line in output.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    if DONE_LINE not in output:
        raise BenchError("ngspice output ends before the replay finished")
    end = values.get("replay_tend")
    if end is None or end < stop * (1 - 1e-6):
        raise BenchError(f"transient stopped at {end} s of {stop:g} s")

    names   = ["qdel", "cross_a", "cross_b", "end_a", "end_b"]
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    found = [values[name] for name in names]
    if not all(math.isfinite(value) for value in found):
        raise BenchError("ngspice printed a value that is not finite")
    crossings = tuple(value if value >= 0 else None for value in found[1:3])
    return Measured(found[0], crossings, (found[3], found[4]))


class Ngspice:
    """Simulates each run in a deck and an ngspice process of its own, a few at once."""

    def __init__(self, cell: Cell, bench: Bench, binary: str = "ngspice", jobs: int = JOBS):
        self.cell   = cell
        self.bench  = bench
        self.binary = binary
        self.jobs   = jobs
        self.decks  = 0
        self.root   = bench.folder / RUN_FOLDER
        if self.root.exists():
            shutil.rmtree(self.root)

    def one(self, run: Run, stop: float) -> Measured:
        folder = self.root / f"{run.name}_{round(stop * 1e12)}ps"
        folder.mkdir(parents=True, exist_ok=True)
        deck, log = folder / "replay.sp", folder / "replay.log"
        (folder / ".spiceinit").write_text(STARTUP)
        deck.write_text(render(run, stop, self.cell, self.bench))

        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run([self.binary, "-b", deck.name], cwd=folder, env=environment,
                                    capture_output=True, text=True, errors="replace")
        except OSError as error:
            raise BenchError(f"ngspice cannot run: {error}") from None
        output = result.stdout + result.stderr
        log.write_text(output)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode}; see {log}")
        try:
            return parse_output(output, stop)
        except BenchError as error:
            raise BenchError(f"{error}; see {log}") from None

    def __call__(self, runs: list[Run], stop: float) -> dict[str, Measured]:
        self.decks += len(runs)
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            found = list(pool.map(lambda run: self.one(run, stop), runs))
        return {run.name: measured for run, measured in zip(runs, found)}


# ----------------------------------------------------------------------------
# Replaying a table
# ----------------------------------------------------------------------------

@dataclass
class Report:
    rows: int
    misses: int
    lines: list[dict]


def _femtocoulombs(value: float) -> str:
    return f"{value * 1e15:.6g}"


def _outcome_line(line: int | str, row: dict, outcome: str, reason: str,
                  held: Outcome | None = None, upset: Outcome | None = None) -> dict:
    entry = {column: "" for column in OUTCOME_COLUMNS}
    entry["line"] = line
    for column in ("cell", "loop", "role", "net", "state", "strike", "netlist", "qcrit_fc"):
        entry[column] = (row.get(column) or "").strip()
    for prefix, found in (("held", held), ("upset", upset)):
        if found is not None:
            entry[f"{prefix}_fc"]           = _femtocoulombs(found.charge)
            entry[f"{prefix}_delivered_fc"] = _femtocoulombs(found.delivered)
            entry[f"{prefix}_stop_ns"]      = f"{found.stop * 1e9:g}"
            entry[f"{prefix}_verdict"]      = found.verdict
    entry["outcome"] = outcome
    entry["reason"]  = reason
    return entry


def replay_table(table: Path, cell: Cell, corner: Corner, netlist_kind: str, simulate) -> Report:
    try:
        columns, rows = read_table(table)
        chosen = selected(columns, rows, cell.name, corner)
    except TableError as error:
        return Report(0, 1, [_outcome_line("", {"cell": cell.name}, "miss", str(error))])

    replays, reasons = {}, {}
    for line, row, unread in chosen:
        try:
            if unread:
                raise RowError(unread)
            replays[line] = parse_row(line, row, cell, netlist_kind)
        except RowError as error:
            reasons[line] = str(error)

    runs, names = [], {}
    for position, (line, replay) in enumerate(replays.items()):
        names[line] = (f"r{position}lo", f"r{position}hi")
        runs.append(Run(names[line][0], replay, HELD_SHARE))
        runs.append(Run(names[line][1], replay, UPSET_SHARE))
    outcomes = settle(runs, corner.vdd, simulate) if runs else {}

    lines, misses = [], 0
    for line, row, _ in chosen:
        if line in reasons:
            lines.append(_outcome_line(line, row, "miss", reasons[line]))
            misses += 1
            continue
        held, upset = (outcomes[name] for name in names[line])
        reason = judge(held, upset)
        misses += bool(reason)
        lines.append(_outcome_line(line, row, "miss" if reason else "pass", reason, held, upset))
    return Report(len(chosen), misses, lines)


def write_outcomes(path: Path, report: Report) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=OUTCOME_COLUMNS)
        writer.writeheader()
        writer.writerows(report.lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def positive(text: str) -> int:
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {value}")
    return value


def arguments(argv=None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(description="Replays Qcrit rows at 0.98 and 1.02 of Qcrit in ngspice.")
    parser.add_argument("--cell", required=True, help="full cell name, as in the table")
    parser.add_argument("--table", required=True, type=Path, help="Qcrit table (CSV)")
    parser.add_argument("--netlist-kind", required=True, choices=KINDS,
                        help="kind of netlist that $SIGNOFF_NETLIST holds")
    parser.add_argument("--jobs", type=positive, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    return parser.parse_args(argv)


def main(argv=None) -> int:
    args = arguments(argv)
    try:
        bench = bench_from_environment()
        cell  = read_cell(bench.netlist.read_text(errors="replace"), args.cell)
        simulate = Ngspice(cell, bench, jobs=args.jobs)
        report = replay_table(args.table, cell, bench.corner, args.netlist_kind, simulate)
    except BenchError as error:
        print(f"replay: {error}", file=sys.stderr)
        return 2

    write_outcomes(bench.folder / OUTCOME_FILE, report)
    for entry in report.lines:
        if entry["outcome"] != "miss":
            continue
        if entry["line"] == "":
            print(f"replay: miss: {entry['reason']}", file=sys.stderr)
            continue
        print(f"replay: miss at line {entry['line']} ({entry['role'] or '-'} {entry['net'] or '-'} "
              f"state {entry['state'] or '-'}): {entry['reason']}", file=sys.stderr)
    print(f"replay: {simulate.decks} decks, each its own ngspice run", file=sys.stderr)
    print(f"de_rows = {report.rows}")
    print(f"de_misses = {report.misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
