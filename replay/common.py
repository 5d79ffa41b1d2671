# ----------------------------------------------------------------------------
# common.py: parts shared by the replay benches
# ----------------------------------------------------------------------------
#
# Shared by replay.py, replay_sc.py and replay_split.py. Standard library only, and nothing
# shared with the measurement.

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

SETTLE_S          = 1e-9
DOUBLINGS         = 4
RAIL_SHARE        = 0.10
VDD_TOLERANCE_V   = 1e-6
TEMP_TOLERANCE_C  = 1e-6
JOBS              = 2

SUPPLY_NETS  = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
SELECTING    = ("cell", "process", "temp_c", "vdd_v")
STRIKES      = {"nmos": 1, "pmos": 0}
KINDS        = ("extracted", "plain")

STARTUP = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

VALUE_LINE     = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
NO_CROSSING    = re.compile(r"^(error: measure\s+cross_\w+\s+when\(when\)\s*:\s*out of interval"
                            r"|meas tran cross_\w+ when .* failed!)$")
FATAL_WORDS    = ("error", "timestep too small", "aborted", "singular matrix", "iteration limit")
DONE_LINE      = "replay: done"
DECK_NAME      = "replay.sp"
LOG_NAME       = "replay.log"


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


def open_bench(cell_name: str) -> tuple[Bench, Cell]:
    """The bench of this run, from signoff's environment, and the named cell of its netlist."""
    bench = bench_from_environment()
    return bench, read_cell(bench.netlist.read_text(errors="replace"), cell_name)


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


def probe(net: str, cell: Cell) -> str:
    port = cell.port(net)
    if port is not None:
        return port.lower()
    return f"xdut.{net.lower()}"


# ----------------------------------------------------------------------------
# Reading the table
# ----------------------------------------------------------------------------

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


def missing_columns(row: dict, needed) -> None:
    missing = [column for column in needed if column not in row]
    if missing:
        raise RowError(f"table has no column {', '.join(missing)}")


def strike_state(row: dict, netlist_kind: str) -> tuple[int, str]:
    """State and strike of a row, which must go together, on the netlist kind replayed."""
    state  = int(word(row, "state", ("0", "1")))
    strike = word(row, "strike", tuple(STRIKES))
    kind   = word(row, "netlist", KINDS)
    if STRIKES[strike] != state:
        raise RowError(f"strike {strike} does not go with state {state}")
    if kind != netlist_kind:
        raise RowError(f"measured on the {kind} netlist, replayed on the {netlist_kind} one")
    return state, strike


def netlist_net(name: str, cell: Cell) -> str | None:
    """The net as the netlist writes it; the kit's plain SPICE ends internal nets with '#', the tables do not."""
    for written in (name, name + "#"):
        if name and written.lower() in cell.nets:
            return written
    return None


def loop_nets(row: dict, cell: Cell) -> tuple[str, str]:
    net, partner = (row.get("net") or "").strip(), (row.get("partner_net") or "").strip()
    found = []
    for column, name in (("net", net), ("partner_net", partner)):
        written = netlist_net(name, cell)
        if written is None or name.upper() in SUPPLY_NETS:
            raise RowError(f"{column} {name!r} is no signal net of {cell.name}")
        found.append(written)
    if net.lower() == partner.lower():
        raise RowError(f"net and partner_net are both {net}")
    return found[0], found[1]


def hold_inputs(row: dict, cell: Cell, net: str, partner: str) -> tuple[tuple[tuple[str, int], ...], str]:
    """The row's hold vector and its load pin, which together must name every signal port once."""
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
    return vector, load_pin


def load_farads(row: dict) -> float:
    load_f = number(row, "load_ff") * 1e-15
    if load_f < 0:
        raise RowError(f"load_ff {load_f * 1e15:g} is negative")
    return load_f


# ----------------------------------------------------------------------------
# Injector of the switched-capacitor benches
# ----------------------------------------------------------------------------

T_PRESET_S        = 0.20e-9
T_PRESET_OFF_S    = 0.25e-9
T_PULSE_S         = 1.5e-9
T_EDGE_S          = 1e-12
DIFFUSION_UM      = 0.29
PRESET_W_UM       = 0.84
CHAIN_PFET_W_UM   = 0.84
CHAIN_NFET_W_UM   = 0.42

CHAIN_STAGES = (("in", "s1"), ("s1", "s2"), ("s2", "gb"), ("gb", "g"))


@dataclass(frozen=True)
class Devices:
    preset: str
    preset_l_um: float
    chain_pfet: str
    chain_nfet: str
    chain_l_um: float
    switch: str


DEVICES = {
    "nmos": Devices(
        preset      = "sky130_fd_pr__nfet_01v8",
        preset_l_um = 0.15,
        chain_pfet  = "sky130_fd_pr__pfet_01v8",
        chain_nfet  = "sky130_fd_pr__nfet_01v8",
        chain_l_um  = 0.15,
        switch      = "sky130_fd_pr__nfet_01v8",
    ),
    "pmos": Devices(
        preset      = "sky130_fd_pr__pfet_g5v0d10v5",
        preset_l_um = 0.5,
        chain_pfet  = "sky130_fd_pr__pfet_g5v0d10v5",
        chain_nfet  = "sky130_fd_pr__nfet_g5v0d10v5",
        chain_l_um  = 0.5,
        switch      = "sky130_fd_pr__pfet_g5v0d10v5",
    ),
}


@dataclass(frozen=True)
class Injector:
    """The injector as a row writes it."""
    strike: str
    vcch: float
    csn_ff: float
    switch_w_um: float
    switch_l_um: float

    @property
    def preset_level(self) -> float:
        return 0 if self.strike == "nmos" else self.vcch


def femtoseconds(row: dict, column: str) -> int:
    """A width written in ps, which must be a whole number of femtoseconds."""
    value = number(row, column)
    whole = round(value * 1000)
    if abs(whole - value * 1000) > 1e-6:
        raise RowError(f"{column} {value:g} ps is not a whole number of femtoseconds")
    return whole


def positive_number(row: dict, column: str) -> float:
    value = number(row, column)
    if value <= 0:
        raise RowError(f"{column} {value:g} is not positive")
    return value


def diffusion(width_um: float) -> str:
    area, perimeter = width_um * DIFFUSION_UM, 2 * (width_um + DIFFUSION_UM)
    return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def injector_lines(injector: Injector, node: str, vdd: float, width_fs: int | None) -> list[str]:
    """The injector's deck lines at an input width, or at rest with the chain's input idle for None."""
    nmos    = injector.strike == "nmos"
    devices = DEVICES[injector.strike]
    supply  = vdd if nmos else injector.vcch
    idle    = 0 if nmos else supply
    active  = supply if nmos else 0
    rail    = "0" if nmos else "vcch"
    dummy_w = injector.switch_w_um / 2

    preset_on, preset_off = (vdd, 0) if nmos else (0, injector.vcch)
    lines = [] if nmos else [f"VCCH vcch 0 {injector.vcch:.9g}"]
    lines += [
        "",
        f"* preset switch: C_SN starts at {injector.preset_level:g} V and is left floating",
        f"Vpreset preset 0 PWL(0 {preset_on:.9g} {T_PRESET_S:.9g} {preset_on:.9g} "
        f"{T_PRESET_OFF_S:.9g} {preset_off:.9g})",
        f"XP_N1 sn preset {rail} {rail} {devices.preset} w={PRESET_W_UM:g} l={devices.preset_l_um:g}",
        "",
        "* C_SN, ideal and linear, behind a 0 V sense source",
        "Vsn sn csn 0",
        f"Csn csn 0 {injector.csn_ff:.9g}f",
        "",
        "* pulse chain on its own supply",
        f"Vchain chain 0 {supply:.9g}",
    ]
    if width_fs is None:
        lines.append(f"Vin in 0 {idle:.9g}")
    else:
        lines.append(f"Vin in 0 PULSE({idle:.9g} {active:.9g} {T_PULSE_S:.9g} {T_EDGE_S:.9g} {T_EDGE_S:.9g} "
                     f"{(width_fs - round(T_EDGE_S * 1e15)) * 1e-15:.9g} 1)")
    for stage_in, stage_out in CHAIN_STAGES:
        lines.append(f"X{stage_out}_p {stage_out} {stage_in} chain chain {devices.chain_pfet} "
                     f"w={CHAIN_PFET_W_UM:g} l={devices.chain_l_um:g}")
        lines.append(f"X{stage_out}_n {stage_out} {stage_in} 0 0 {devices.chain_nfet} "
                     f"w={CHAIN_NFET_W_UM:g} l={devices.chain_l_um:g}")
    lines += [
        "",
        "* injection switch and its half-dummy",
        f"Xswitch {node} g sn {rail} {devices.switch} w={injector.switch_w_um:.9g} "
        f"l={injector.switch_l_um:.9g} {diffusion(injector.switch_w_um)}",
        f"Xdummy {node} gb {node} {rail} {devices.switch} w={dummy_w:.9g} "
        f"l={injector.switch_l_um:.9g} {diffusion(dummy_w)}",
    ]
    return lines


# ----------------------------------------------------------------------------
# Verdict rule
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Settled:
    verdict: str
    measured: object
    window: float


def verdict(state: int, vdd: float, stop: float, measured) -> str | None:
    """'upset' or 'held' once both loop nodes have settled on rails, else None.

    measured has the last VDD/2 crossings of the node and its partner (None
    for no crossing) and their end values, as crossings and ends.
    """
    margin = RAIL_SHARE * vdd
    if any(crossing is not None and crossing > stop - SETTLE_S for crossing in measured.crossings):
        return None
    if not all(abs(end) <= margin or abs(end - vdd) <= margin for end in measured.ends):
        return None
    flips = [int(end > vdd / 2) != start for end, start in zip(measured.ends, (state, 1 - state))]
    if flips[0] != flips[1]:
        return None
    return "upset" if flips[0] else "held"


def settle_runs(runs: list, simulate, decide, first_window: float,
                doublings: int = DOUBLINGS) -> dict[str, Settled]:
    """Runs every transient, doubling the window of those not yet settled, at most doublings times.

    simulate(runs, window) gives each run's measurement by its name, and
    decide(run, window, measured) its verdict or None while unsettled.
    """
    settled, pending, window = {}, list(runs), first_window
    for doubling in range(doublings + 1):
        measured = simulate(pending, window)
        unsettled = []
        for run in pending:
            found = decide(run, window, measured[run.name])
            if found is None:
                unsettled.append(run)
                if doubling == doublings:
                    settled[run.name] = Settled("unsettled", measured[run.name], window)
                continue
            settled[run.name] = Settled(found, measured[run.name], window)
        pending = unsettled
        if not pending:
            break
        window *= 2
    return settled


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


def printed_values(output: str, stop: float) -> dict[str, float]:
    """Values printed by a deck that ran to its stop and its end mark."""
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
    return values


def finite_values(values: dict[str, float], names) -> list[float]:
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    found = [values[name] for name in names]
    if not all(math.isfinite(value) for value in found):
        raise BenchError("ngspice printed a value that is not finite")
    return found


def run_ngspice(binary: str, folder: Path, deck_text: str) -> str:
    """One deck in a folder of its own, with one thread; its output, also kept as the log."""
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / DECK_NAME, folder / LOG_NAME
    (folder / ".spiceinit").write_text(STARTUP)
    deck.write_text(deck_text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([binary, "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise BenchError(f"ngspice cannot run: {error}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {log}")
    return output


class Runner:
    """Simulates each run in a deck and an ngspice process of its own, a few at once.

    A bench names its run folder and supplies deck(run, window) and
    read(output, run, window).
    """

    folder_name = ""

    def __init__(self, cell: Cell, bench: Bench, binary: str = "ngspice", jobs: int = JOBS):
        self.cell   = cell
        self.bench  = bench
        self.binary = binary
        self.jobs   = jobs
        self.decks  = 0
        self.root   = bench.folder / self.folder_name
        if self.root.exists():
            shutil.rmtree(self.root)

    def deck(self, run, window: float) -> str:
        raise NotImplementedError

    def read(self, output: str, run, window: float):
        raise NotImplementedError

    def one(self, run, window: float):
        folder = self.root / f"{run.name}_{round(window * 1e12)}ps"
        output = run_ngspice(self.binary, folder, self.deck(run, window))
        try:
            return self.read(output, run, window)
        except BenchError as error:
            raise BenchError(f"{error}; see {folder / LOG_NAME}") from None

    def __call__(self, runs: list, window: float) -> dict:
        self.decks += len(runs)
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            found = list(pool.map(lambda run: self.one(run, window), runs))
        return {run.name: measured for run, measured in zip(runs, found)}


# ----------------------------------------------------------------------------
# Outcome file and command line
# ----------------------------------------------------------------------------

@dataclass
class Report:
    rows: int
    misses: int
    lines: list[dict]


def write_lines(path: Path, columns, lines: list[dict]) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(lines)


def miss_messages(tag: str, lines: list[dict]) -> list[str]:
    messages = []
    for entry in lines:
        if entry["outcome"] != "miss":
            continue
        if entry["line"] == "":
            messages.append(f"{tag}: miss: {entry['reason']}")
            continue
        messages.append(f"{tag}: miss at line {entry['line']} ({entry['role'] or '-'} {entry['net'] or '-'} "
                        f"state {entry['state'] or '-'}): {entry['reason']}")
    return messages


def print_report(tag: str, figure: str, decks: int, report: Report) -> None:
    """Misses and the deck count on stderr, the row and miss figures on stdout."""
    for message in miss_messages(tag, report.lines):
        print(message, file=sys.stderr)
    print(f"{tag}: {decks} decks, each its own ngspice run", file=sys.stderr)
    print(f"{figure}_rows = {report.rows}")
    print(f"{figure}_misses = {report.misses}")


def positive(text: str) -> int:
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {value}")
    return value


def bench_parser(description: str, table: str) -> argparse.ArgumentParser:
    """The options that every bench takes: its cell, its table and how many ngspice runs go at once."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--cell", required=True, help="full cell name, as in the table")
    parser.add_argument("--table", required=True, type=Path, help=table)
    parser.add_argument("--jobs", type=positive, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    return parser
