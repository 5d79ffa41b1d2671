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
# first must hold the node, the second must upset it. With --least-tau-f PS,
# rows of a shorter fall time are left to the configuration that plays their
# decks back already (the sweep's 5 ps rows are the supply table's). Prints de_rows and
# de_misses on stdout, writes one line per row to $SIGNOFF_DIR/replay_de.csv
# and every miss to stderr. Standard library only, and nothing shared with
# the measurement.

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

# The shared parts sit next to this script; a test that loads the script by
# its path does not have that folder on sys.path.
BENCH_FOLDER = str(Path(__file__).resolve().parent)
if BENCH_FOLDER not in sys.path:
    sys.path.insert(0, BENCH_FOLDER)

from common import (  # noqa: E402
    DONE_LINE, KINDS, SUPPLY_NETS,
    Bench, BenchError, Cell, Corner, Report, RowError, Runner, TableError,
    bench_parser, finite_values, hold_inputs, load_farads, loop_nets, missing_columns, number, open_bench,
    print_report, printed_values, probe, read_table, selected, settle_runs, strike_state, verdict, write_lines,
)

# ----------------------------------------------------------------------------
# Method constants
# ----------------------------------------------------------------------------

HELD_SHARE         = 0.98
UPSET_SHARE        = 1.02
T_STRIKE_S         = 0.1e-9
FINE_STEP_S        = 25e-15
FINE_SPAN_S        = 0.3e-12
COARSE_SHARE       = 0.1
COARSE_SPAN_TAUS   = 5
RECOVERY_STEP_S    = 5e-12
RECOVERY_POINTS    = 40
T_STEP_S           = 10e-12
FIRST_STOP_S       = 2e-9
STOP_DOUBLINGS     = 8
DELIVERY_LIMIT     = 0.005
FORCE_OHMS         = "1k"
POINTS_PER_LINE    = 6
RUN_FOLDER         = "replay_de"
TAU_F_TOLERANCE_PS = 1e-6

NEEDED       = ("net", "partner_net", "state", "strike", "vector", "netlist",
                "tau_r_ps", "tau_f_ps", "load_pin", "load_ff", "qcrit_fc")
OUTCOME_FILE = "replay_de.csv"

OUTCOME_COLUMNS = (
    "line", "cell", "loop", "role", "net", "state", "strike", "netlist", "qcrit_fc",
    "held_fc", "held_delivered_fc", "held_stop_ns", "held_verdict",
    "upset_fc", "upset_delivered_fc", "upset_stop_ns", "upset_verdict",
    "outcome", "reason",
)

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


def parse_row(line: int, row: dict, cell: Cell, netlist_kind: str) -> Replay:
    missing_columns(row, NEEDED)
    state, strike    = strike_state(row, netlist_kind)
    net, partner     = loop_nets(row, cell)
    vector, load_pin = hold_inputs(row, cell, net, partner)

    tau_r, tau_f = number(row, "tau_r_ps") * 1e-12, number(row, "tau_f_ps") * 1e-12
    if not 0 < tau_r < tau_f:
        raise RowError(f"time constants tau_r {tau_r * 1e12:g} ps, tau_f {tau_f * 1e12:g} ps "
                       f"are not 0 < tau_r < tau_f")
    load_f = load_farads(row)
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


def delivery_error(commanded: float, delivered: float) -> float:
    return abs(delivered - commanded) / commanded


def settle(runs: list[Run], vdd: float, simulate) -> dict[str, Outcome]:
    """Runs every transient, doubling the stop of those not yet settled."""
    def decide(run: Run, stop: float, measured: Measured) -> str | None:
        return verdict(run.replay.state, vdd, stop, measured)

    settled = settle_runs(runs, simulate, decide, FIRST_STOP_S, STOP_DOUBLINGS)
    return {run.name: Outcome(settled[run.name].verdict, run.charge, settled[run.name].measured.delivered,
                              settled[run.name].window)
            for run in runs}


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

    # A node driven far past a rail recovers after the strike, and its loop
    # decides meanwhile; 10 ps steps there move the flip point.
    last = times[-1]
    return times + [last + step * RECOVERY_STEP_S for step in range(1, RECOVERY_POINTS + 1)]


def _pwl(points: list[float]) -> str:
    pairs  = [f"{time:.6e} {index % 2}" for index, time in enumerate([0.0] + points)]
    chunks = [" ".join(pairs[start:start + POINTS_PER_LINE]) for start in range(0, len(pairs), POINTS_PER_LINE)]
    return "PWL(\n+ " + "\n+ ".join(chunks) + " )"


def render(run: Run, stop: float, cell: Cell, bench: Bench, max_step: float | None = None) -> str:
    """One deck for one check: a single copy of the cell struck once, with a step ceiling when one is given."""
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
        f"tran {T_STEP_S:.9g} {stop:.9g}" + (f" 0 {max_step:.9g}" if max_step else ""),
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

def parse_output(output: str, stop: float) -> Measured:
    values    = printed_values(output, stop)
    found     = finite_values(values, ("qdel", "cross_a", "cross_b", "end_a", "end_b"))
    crossings = tuple(value if value >= 0 else None for value in found[1:3])
    return Measured(found[0], crossings, (found[3], found[4]))


class Ngspice(Runner):
    """Simulates each run in a deck and an ngspice process of its own, a few at once."""

    folder_name = RUN_FOLDER
    max_step    = None

    def deck(self, run: Run, stop: float) -> str:
        return render(run, stop, self.cell, self.bench, self.max_step)

    def read(self, output: str, run: Run, stop: float) -> Measured:
        return parse_output(output, stop)


# ----------------------------------------------------------------------------
# Replaying a table
# ----------------------------------------------------------------------------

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


def played_elsewhere(chosen: list, least_tau_f_ps: float | None) -> tuple[list, list]:
    """Rows kept, and rows whose fall time lies below the least one; a fall time that can't be read is kept."""
    if least_tau_f_ps is None:
        return chosen, []
    kept, left = [], []
    for entry in chosen:
        try:
            shorter = number(entry[1], "tau_f_ps") < least_tau_f_ps - TAU_F_TOLERANCE_PS
        except RowError:
            shorter = False
        (left if shorter else kept).append(entry)
    return kept, left


def replay_table(table: Path, cell: Cell, corner: Corner, netlist_kind: str, simulate,
                 least_tau_f_ps: float | None = None) -> Report:
    try:
        columns, rows = read_table(table)
        chosen = selected(columns, rows, cell.name, corner)
    except TableError as error:
        return Report(0, 1, [_outcome_line("", {"cell": cell.name}, "miss", str(error))])
    chosen, left = played_elsewhere(chosen, least_tau_f_ps)
    if left:
        print(f"replay: {len(left)} rows below tau_f {least_tau_f_ps:g} ps are played back by another "
              f"configuration", file=sys.stderr)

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
    write_lines(path, OUTCOME_COLUMNS, report.lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def arguments(argv=None) -> argparse.Namespace:
    parser = bench_parser("Replays Qcrit rows at 0.98 and 1.02 of Qcrit in ngspice.", "Qcrit table (CSV)")
    parser.add_argument("--netlist-kind", required=True, choices=KINDS,
                        help="kind of netlist that $SIGNOFF_NETLIST holds")
    parser.add_argument("--least-tau-f", type=float, default=None, metavar="PS",
                        help="leave rows of a shorter fall time to another configuration")
    parser.add_argument("--max-step", type=float, default=None, metavar="PS",
                        help="step ceiling of every transient; the print step, 10 ps, by default")
    args = parser.parse_args(argv)
    if args.max_step is not None and not args.max_step > 0:
        parser.error(f"--max-step {args.max_step:g} is not a positive number of picoseconds")
    return args


def main(argv=None) -> int:
    args = arguments(argv)
    try:
        bench, cell = open_bench(args.cell)
        simulate = Ngspice(cell, bench, jobs=args.jobs)
        if args.max_step is not None:
            simulate.max_step = args.max_step * 1e-12
        report = replay_table(args.table, cell, bench.corner, args.netlist_kind, simulate, args.least_tau_f)
    except BenchError as error:
        print(f"replay: {error}", file=sys.stderr)
        return 2

    write_outcomes(bench.folder / OUTCOME_FILE, report)
    print_report("replay", "de", simulate.decks, report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
