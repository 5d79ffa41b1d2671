# ----------------------------------------------------------------------------
# replay_sc.py: replays switched-capacitor Qcrit rows in fresh ngspice runs
# ----------------------------------------------------------------------------
#
# A sign-off bench, run once per corner from the project root:
#
#   python3 replay/replay_sc.py --cell sky130_fd_sc_hd__dfxtp_1 \
#       --table build/study/sample/qcrit_sc.csv --netlist-kind extracted
#
# Every row of the table for this cell and corner is injected again through
# the injector that the row names, at its held width and at its upsetting
# width, each in a deck and an ngspice run of its own. The held width must
# hold the node and the upsetting width must upset it, and in each the
# integral of C_SN's current must lie within 1% of the charge written for
# it. Prints sc_rows and sc_misses on stdout, writes one line per row to
# $SIGNOFF_DIR/replay_sc.csv and every miss to stderr. Standard library only,
# and nothing shared with the measurement.

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# The shared parts sit next to this script; a test that loads the script by
# its path does not have that folder on sys.path.
BENCH_FOLDER = str(Path(__file__).resolve().parent)
if BENCH_FOLDER not in sys.path:
    sys.path.insert(0, BENCH_FOLDER)

from common import (  # noqa: E402
    DONE_LINE, KINDS, SUPPLY_NETS, T_EDGE_S, T_PULSE_S,
    Bench, BenchError, Cell, Corner, Injector, Report, RowError, Runner, TableError,
    bench_parser, femtoseconds, finite_values, hold_inputs, injector_lines, load_farads, loop_nets, missing_columns,
    number, open_bench, positive_number, print_report, printed_values, probe, read_table, selected, settle_runs,
    strike_state, verdict, write_lines,
)

# ----------------------------------------------------------------------------
# Method constants (architecture, section 4.3)
# ----------------------------------------------------------------------------

LEAD_S            = 1e-9
FIRST_WINDOW_S    = 2e-9
T_STEP_S          = 10e-12
CHARGE_LIMIT      = 0.01
QCRIT_DIGITS      = 4
RUN_FOLDER        = "replay_sc"
OUTCOME_FILE      = "replay_sc.csv"

CHECKS = ("held", "upset")

NEEDED = ("net", "partner_net", "state", "strike", "vector", "netlist", "load_pin", "load_ff",
          "vcch_v", "csn_ff", "switch_w_um", "switch_l_um", "w_pass_ps", "w_held_ps", "q_held_fc",
          "w_upset_ps", "q_upset_fc", "qcrit_fc")

OUTCOME_COLUMNS = (
    "line", "cell", "loop", "role", "net", "state", "strike", "netlist",
    "csn_ff", "switch_w_um", "switch_l_um", "qcrit_fc",
    "w_held_ps", "q_held_fc", "held_injected_fc", "held_on_ps", "held_stop_ns", "held_verdict",
    "w_upset_ps", "q_upset_fc", "upset_injected_fc", "upset_on_ps", "upset_stop_ns", "upset_verdict",
    "outcome", "reason",
)


# ----------------------------------------------------------------------------
# Reading the table
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Injection:
    line: int
    net: str
    partner: str
    state: int
    strike: str
    vector: tuple[tuple[str, int], ...]
    load_pin: str
    load_f: float
    vcch: float
    csn_ff: float
    switch_w_um: float
    switch_l_um: float
    w_pass_fs: int
    w_held_fs: int
    q_held: float
    w_upset_fs: int
    q_upset: float


def qcrit_agrees(qcrit_fc: float, q_upset_fc: float) -> bool:
    """qcrit_fc is q_upset_fc to four significant digits.

    The written q_upset_fc may itself be rounded from the value that qcrit_fc
    came from, so a tenth of a unit of the fourth digit is allowed beyond half.
    """
    unit = 10 ** (math.floor(math.log10(abs(qcrit_fc))) - (QCRIT_DIGITS - 1))
    return abs(qcrit_fc - q_upset_fc) <= 0.6 * unit


def parse_row(line: int, row: dict, cell: Cell, netlist_kind: str, vdd: float) -> Injection:
    missing_columns(row, NEEDED)
    state, strike    = strike_state(row, netlist_kind)
    net, partner     = loop_nets(row, cell)
    vector, load_pin = hold_inputs(row, cell, net, partner)
    load_f = load_farads(row)

    # injector
    csn_ff      = positive_number(row, "csn_ff")
    switch_w_um = positive_number(row, "switch_w_um")
    switch_l_um = positive_number(row, "switch_l_um")
    vcch        = number(row, "vcch_v")
    if strike == "pmos" and vcch <= vdd:
        raise RowError(f"vcch_v {vcch:g} is not above VDD {vdd:g} V for a PMOS injection")

    # widths
    w_pass_fs  = femtoseconds(row, "w_pass_ps")
    w_held_fs  = femtoseconds(row, "w_held_ps")
    w_upset_fs = femtoseconds(row, "w_upset_ps")
    if w_pass_fs <= round(T_EDGE_S * 1e15):
        raise RowError(f"w_pass_ps {w_pass_fs / 1000:.3f} is not above the {T_EDGE_S * 1e12:g} ps edge")
    if w_held_fs < w_pass_fs:
        raise RowError(f"w_held_ps {w_held_fs / 1000:.3f} is below w_pass_ps {w_pass_fs / 1000:.3f}")
    if w_held_fs >= w_upset_fs:
        raise RowError(f"w_held_ps {w_held_fs / 1000:.3f} is not below w_upset_ps {w_upset_fs / 1000:.3f}")

    # charges
    q_held_fc  = positive_number(row, "q_held_fc")
    q_upset_fc = positive_number(row, "q_upset_fc")
    qcrit_fc   = positive_number(row, "qcrit_fc")
    if not qcrit_agrees(qcrit_fc, q_upset_fc):
        raise RowError(f"qcrit_fc {qcrit_fc:g} is not q_upset_fc {q_upset_fc:g} "
                       f"to {QCRIT_DIGITS} significant digits")

    return Injection(line, net, partner, state, strike, vector, load_pin, load_f, vcch, csn_ff,
                     switch_w_um, switch_l_um, w_pass_fs, w_held_fs, q_held_fc * 1e-15, w_upset_fs,
                     q_upset_fc * 1e-15)


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    name: str
    injection: Injection
    check: str

    @property
    def width_fs(self) -> int:
        return self.injection.w_held_fs if self.check == "held" else self.injection.w_upset_fs

    @property
    def width(self) -> float:
        return self.width_fs * 1e-15

    @property
    def written(self) -> float:
        return self.injection.q_held if self.check == "held" else self.injection.q_upset

    def stop(self, window: float) -> float:
        return T_PULSE_S + self.width + window


@dataclass(frozen=True)
class Injected:
    charge: float
    on_time: float
    crossings: tuple[float | None, float | None]
    ends: tuple[float, float]


@dataclass(frozen=True)
class Outcome:
    verdict: str
    width: float
    written: float
    injected: float
    on_time: float
    stop: float


def charge_error(written: float, injected: float) -> float:
    return abs(injected - written) / written


def settle(runs: list[Run], vdd: float, simulate) -> dict[str, Outcome]:
    """Runs every transient, doubling the window after the pulse of those not yet settled."""
    def decide(run: Run, window: float, measured: Injected) -> str | None:
        return verdict(run.injection.state, vdd, run.stop(window), measured)

    settled = settle_runs(runs, simulate, decide, FIRST_WINDOW_S)
    outcomes = {}
    for run in runs:
        found = settled[run.name]
        outcomes[run.name] = Outcome(found.verdict, run.width, run.written, found.measured.charge,
                                     found.measured.on_time, run.stop(found.window))
    return outcomes


def judge(held: Outcome, upset: Outcome) -> str:
    reasons = []
    for outcome, check in ((held, "held"), (upset, "upset")):
        if outcome.verdict != check:
            reasons.append(f"{outcome.verdict} at the {check} width {outcome.width * 1e12:.3f} ps, "
                           f"expected {check}")
    for outcome, check in ((held, "held"), (upset, "upset")):
        error = charge_error(outcome.written, outcome.injected)
        if error > CHARGE_LIMIT:
            reasons.append(f"injected {outcome.injected * 1e15:.4f} fC at the {check} width "
                           f"{outcome.width * 1e12:.3f} ps, {outcome.written * 1e15:.4f} fC written "
                           f"({100 * error:.2f}% off, limit {100 * CHARGE_LIMIT:g}%)")
    return "; ".join(reasons)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def render(run: Run, window: float, cell: Cell, bench: Bench) -> str:
    """One deck for one check: a single copy of the cell and one injection through C_SN."""
    injection = run.injection
    nmos      = injection.strike == "nmos"
    vdd       = bench.corner.vdd
    vhalf     = vdd / 2
    supply    = vdd if nmos else injection.vcch
    preset_c  = 0 if nmos else injection.vcch
    stop      = run.stop(window)
    node      = probe(injection.net, cell)
    partner   = probe(injection.partner, cell)
    ports     = [SUPPLY_NETS.get(port.upper()) or port.lower() for port in cell.ports]

    lines = [
        f"* replay_sc: {cell.name} at {bench.corner.name or bench.corner.process}, {run.name}: "
        f"line {injection.line}, {injection.net} at {injection.state}, {injection.strike} injection "
        f"at the {run.check} width {run.width * 1e12:.3f} ps, C_SN {injection.csn_ff:g} fF, "
        f"switch {injection.switch_w_um:g} by {injection.switch_l_um:g} um, stop {stop * 1e9:g} ns",
        f'.include "{bench.header}"',
        f'.include "{bench.netlist}"',
        "",
        "* supply and inputs at the hold vector",
        f"Vsupply vpwr 0 {vdd:.9g}",
    ]
    for pin, level in injection.vector:
        lines.append(f"V{pin.lower()} {pin.lower()} 0 {level * vdd:.9g}")
    lines.append(f"Xdut {' '.join(ports)} {cell.name}")
    if injection.load_f > 0:
        lines.append(f"Cload {injection.load_pin.lower()} 0 {injection.load_f:.9g}")
    injector = Injector(injection.strike, injection.vcch, injection.csn_ff, injection.switch_w_um,
                        injection.switch_l_um)
    lines += injector_lines(injector, node, vdd, run.width_fs)
    lines += [
        "",
        f".ic v({node})={injection.state * vdd:.9g} v({partner})={(1 - injection.state) * vdd:.9g} "
        f"v(csn)={preset_c:.9g}",
        "",
        ".control",
        "set noaskquit",
        "set numdgt=12",
        f"tran {T_STEP_S:.9g} {stop:.9g}",
        "let replay_tend = time[length(time) - 1]",
        "print replay_tend",
        "",
        # A meas that finds no crossing fails with an error line; the -1 set
        # before it then stands for no crossing.
        "* gate crossings of the injection switch",
        "let cross_on = -1",
        f"meas tran cross_on when v(g)={supply / 2:.9g} cross=1",
        "let cross_off = -1",
        f"meas tran cross_off when v(g)={supply / 2:.9g} cross=2",
        "let cross_extra = -1",
        f"meas tran cross_extra when v(g)={supply / 2:.9g} cross=3",
        "",
        # meas integ takes Simpson's rules wherever steps are of equal length,
        # and the current's ringing from step to step throws that about 1%
        # off; the running trapezoidal integral matched C_SN's voltage step
        # to 0.003% on dfxtp_1 slave.q at 1.80 V (design review, P.11).
        "* charge through C_SN's sense source, from a lead before the pulse to a lead after it",
        "let injected = 0",
        "if cross_off ge 0",
        f"  let t_from = cross_on - {LEAD_S:.9g}",
        f"  let t_to = cross_off + {LEAD_S:.9g}",
        "  let q_running = integ(i(vsn))",
        "  meas tran q_from find q_running at=$&t_from",
        "  meas tran q_to find q_running at=$&t_to",
        "  let injected = q_to - q_from" if nmos else "  let injected = q_from - q_to",
        "end",
        "",
        "* last crossings and end values of the loop",
        "let cross_a = -1",
        f"meas tran cross_a when v({node})={vhalf:.9g} cross=LAST",
        "let cross_b = -1",
        f"meas tran cross_b when v({partner})={vhalf:.9g} cross=LAST",
        f"let end_a = v({node})[length(time) - 1]",
        f"let end_b = v({partner})[length(time) - 1]",
        "print cross_on cross_off cross_extra injected cross_a cross_b end_a end_b",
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

def parse_output(output: str, stop: float) -> Injected:
    values = printed_values(output, stop)
    names  = ("cross_on", "cross_off", "cross_extra", "injected", "cross_a", "cross_b", "end_a", "end_b")
    cross_on, cross_off, cross_extra, injected, cross_a, cross_b, end_a, end_b = finite_values(values, names)

    if cross_on < 0:
        raise BenchError("the gate of the switch never crossed half its supply")
    if cross_off < 0:
        raise BenchError("the gate of the switch crossed half its supply only once")
    if cross_extra >= 0:
        raise BenchError("the gate of the switch crossed half its supply more than twice")
    crossings = tuple(value if value >= 0 else None for value in (cross_a, cross_b))
    return Injected(injected, cross_off - cross_on, crossings, (end_a, end_b))


class Ngspice(Runner):
    """Simulates each run in a deck and an ngspice process of its own, a few at once."""

    folder_name = RUN_FOLDER

    def deck(self, run: Run, window: float) -> str:
        return render(run, window, self.cell, self.bench)

    def read(self, output: str, run: Run, window: float) -> Injected:
        return parse_output(output, run.stop(window))


# ----------------------------------------------------------------------------
# Replaying a table
# ----------------------------------------------------------------------------

def _outcome_line(line: int | str, row: dict, outcome: str, reason: str,
                  held: Outcome | None = None, upset: Outcome | None = None) -> dict:
    entry = {column: "" for column in OUTCOME_COLUMNS}
    entry["line"] = line
    for column in ("cell", "loop", "role", "net", "state", "strike", "netlist", "csn_ff", "switch_w_um",
                   "switch_l_um", "qcrit_fc", "w_held_ps", "q_held_fc", "w_upset_ps", "q_upset_fc"):
        entry[column] = (row.get(column) or "").strip()
    for prefix, found in (("held", held), ("upset", upset)):
        if found is not None:
            entry[f"{prefix}_injected_fc"] = f"{found.injected * 1e15:.6g}"
            entry[f"{prefix}_on_ps"]       = f"{found.on_time * 1e12:.3f}"
            entry[f"{prefix}_stop_ns"]     = f"{found.stop * 1e9:g}"
            entry[f"{prefix}_verdict"]     = found.verdict
    entry["outcome"] = outcome
    entry["reason"]  = reason
    return entry


def replay_table(table: Path, cell: Cell, corner: Corner, netlist_kind: str, simulate) -> Report:
    try:
        columns, rows = read_table(table)
        chosen = selected(columns, rows, cell.name, corner)
    except TableError as error:
        return Report(0, 1, [_outcome_line("", {"cell": cell.name}, "miss", str(error))])

    injections, reasons = {}, {}
    for line, row, unread in chosen:
        try:
            if unread:
                raise RowError(unread)
            injections[line] = parse_row(line, row, cell, netlist_kind, corner.vdd)
        except RowError as error:
            reasons[line] = str(error)

    runs, names = [], {}
    for position, (line, injection) in enumerate(injections.items()):
        names[line] = tuple(f"r{position}{check}" for check in CHECKS)
        runs += [Run(name, injection, check) for name, check in zip(names[line], CHECKS)]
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


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def arguments(argv=None) -> argparse.Namespace:
    parser = bench_parser("Replays switched-capacitor Qcrit rows at their held and upsetting widths in ngspice.",
                          "switched-capacitor Qcrit table (CSV)")
    parser.add_argument("--netlist-kind", required=True, choices=KINDS,
                        help="kind of netlist that $SIGNOFF_NETLIST holds")
    return parser.parse_args(argv)


def main(argv=None) -> int:
    args = arguments(argv)
    try:
        bench, cell = open_bench(args.cell)
        simulate = Ngspice(cell, bench, jobs=args.jobs)
        report = replay_table(args.table, cell, bench.corner, args.netlist_kind, simulate)
    except BenchError as error:
        print(f"replay_sc: {error}", file=sys.stderr)
        return 2

    write_lines(bench.folder / OUTCOME_FILE, OUTCOME_COLUMNS, report.lines)
    print_report("replay_sc", "sc", simulate.decks, report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
