# ----------------------------------------------------------------------------
# replay_split.py: replays split rows of the switched-capacitor ratio
# ----------------------------------------------------------------------------
#
# A sign-off bench, run once per corner from the project root:
#
#   python3 replay/replay_split.py --cell sky130_fd_sc_hd__dfxtp_1 \
#       --table results/split_sc.csv --netlist-kind extracted
#
# Every row of the table for this cell and corner is injected again through
# its injector at its upsetting width, and the current through C_SN is
# captured from its first departure from rest to 1.2 ns after the pulse.
# Its charge must lie within 1% of the row's captured_fc. The captured waveform, normalised and thinned, then drives
# the node as an ideal current source at 0.98 and 1.02 of Q_wave in the bare
# cell and of Q_load in the cell with the injector at rest, each in a deck and
# an ngspice run of its own: 0.98 must hold the node and 1.02 must upset it,
# each delivering its charge within 0.5%. Prints split_rows and split_misses
# on stdout, writes one line per row to $SIGNOFF_DIR/replay_split.csv and
# every miss to stderr. Standard library only, and nothing shared with the
# measurement.

import argparse
import bisect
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
    DONE_LINE, KINDS, LOG_NAME, SUPPLY_NETS, T_EDGE_S, T_PULSE_S,
    Bench, BenchError, Cell, Corner, Injector, Report, RowError, Runner, Settled, TableError,
    bench_parser, femtoseconds, finite_values, hold_inputs, injector_lines, load_farads, loop_nets, missing_columns,
    number, open_bench, positive_number, print_report, printed_values, probe, read_table, run_ngspice, selected,
    settle_runs, strike_state, verdict, write_lines,
)

# ----------------------------------------------------------------------------
# Method constants (architecture, section 4.5)
# ----------------------------------------------------------------------------

FIRST_WINDOW_S    = 2e-9
T_STEP_S          = 10e-12
LEAD_S            = 1e-9
DEPART_SHARE      = 1e-4
KEEP_AFTER_S      = 1.2e-9
GUARD_S           = 1e-12
WAVE_POINTS_MAX   = 4000
SPAN_AFTER_S      = 2e-9
STOP_DOUBLINGS    = 8
HELD_SHARE        = 0.98
UPSET_SHARE       = 1.02
CAPTURE_LIMIT     = 0.01
THINNING_LIMIT    = 0.001
DELIVERY_LIMIT    = 0.005
POINTS_PER_LINE   = 4
CAPTURE_FILE      = "capture.data"
CAPTURE_COLUMNS   = ("time", "i(vsn)")
RUN_FOLDER        = "replay_split"
OUTCOME_FILE      = "replay_split.csv"

SHARES       = {"held": HELD_SHARE, "upset": UPSET_SHARE}
PLAYS        = (("bare", "held"), ("bare", "upset"), ("loaded", "held"), ("loaded", "upset"))

NEEDED = ("net", "partner_net", "state", "strike", "vector", "netlist", "load_pin", "load_ff",
          "vcch_v", "csn_ff", "switch_w_um", "switch_l_um", "w_upset_ps", "captured_fc", "q_wave_fc",
          "q_load_fc")

OUTCOME_COLUMNS = (
    "line", "cell", "loop", "role", "net", "state", "strike", "netlist",
    "csn_ff", "switch_w_um", "switch_l_um", "w_upset_ps", "captured_fc", "q_wave_fc", "q_load_fc",
    "capture_fc", "capture_on_ps", "capture_stop_ns", "capture_verdict", "kept_points", "thinned_points",
    "thinning_pct",
    "bare_held_fc", "bare_held_delivered_fc", "bare_held_stop_ns", "bare_held_verdict",
    "bare_upset_fc", "bare_upset_delivered_fc", "bare_upset_stop_ns", "bare_upset_verdict",
    "loaded_held_fc", "loaded_held_delivered_fc", "loaded_held_stop_ns", "loaded_held_verdict",
    "loaded_upset_fc", "loaded_upset_delivered_fc", "loaded_upset_stop_ns", "loaded_upset_verdict",
    "outcome", "reason",
)


# ----------------------------------------------------------------------------
# Reading the table
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Split:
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
    w_upset_fs: int
    captured: float
    q_wave: float
    q_load: float

    @property
    def injector(self) -> Injector:
        return Injector(self.strike, self.vcch, self.csn_ff, self.switch_w_um, self.switch_l_um)


def parse_row(line: int, row: dict, cell: Cell, netlist_kind: str, vdd: float) -> Split:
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

    # upsetting width
    w_upset_fs = femtoseconds(row, "w_upset_ps")
    if w_upset_fs <= round(T_EDGE_S * 1e15):
        raise RowError(f"w_upset_ps {w_upset_fs / 1000:.3f} is not above the {T_EDGE_S * 1e12:g} ps edge")

    # charges
    captured_fc = positive_number(row, "captured_fc")
    q_wave_fc   = positive_number(row, "q_wave_fc")
    q_load_fc   = positive_number(row, "q_load_fc")

    return Split(line, net, partner, state, strike, vector, load_pin, load_f, vcch, csn_ff, switch_w_um,
                 switch_l_um, w_upset_fs, captured_fc * 1e-15, q_wave_fc * 1e-15, q_load_fc * 1e-15)


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Waveform:
    """The captured current as amperes per coulomb of charge; integrates to 1."""
    times: tuple[float, ...]
    shape: tuple[float, ...]
    kept_points: int
    thinning: float

    @property
    def points(self) -> int:
        return len(self.times)

    @property
    def end(self) -> float:
        return self.times[-1]


def trapezoid(times, values) -> float:
    return math.fsum((times[index + 1] - times[index]) * (values[index + 1] + values[index]) / 2
                     for index in range(len(times) - 1))


def interpolated(times, values, at: float) -> float:
    index = min(max(bisect.bisect_right(times, at) - 1, 0), len(times) - 2)
    before, after = times[index], times[index + 1]
    return values[index] + (values[index + 1] - values[index]) * (at - before) / (after - before)


def departure(times, currents, rest: float, end: float) -> float:
    """The point before the first at which C_SN's charge since rest passes DEPART_SHARE of its charge to end.

    The point currents ring at rest under the trapezoidal rule; the charge,
    summed step by step, rings far less.
    """
    if rest < times[0] or end > times[-1]:
        raise RowError(f"the rest point {rest * 1e9:.4f} ns or the window's end {end * 1e9:.4f} ns lies outside "
                       f"the run from {times[0] * 1e9:g} to {times[-1] * 1e9:.4f} ns")
    charges = [0.0]
    for index in range(len(times) - 1):
        charges.append(charges[-1] + (times[index + 1] - times[index]) * (currents[index + 1] + currents[index]) / 2)
    at_rest = interpolated(times, charges, rest)
    limit   = DEPART_SHARE * abs(interpolated(times, charges, end) - at_rest)
    for index, (time, charge) in enumerate(zip(times, charges)):
        if time > rest and abs(charge - at_rest) > limit:
            return times[index - 1]
    raise RowError("the charge of C_SN never departed from rest")


def kept_window(times, values, start: float, end: float) -> tuple[list[float], list[float]]:
    """Points from start to end, with the current interpolated at both ends."""
    if start < times[0] or end > times[-1]:
        raise RowError(f"the kept window {start * 1e9:.4f} to {end * 1e9:.4f} ns lies outside the run "
                       f"from {times[0] * 1e9:g} to {times[-1] * 1e9:.4f} ns")
    first, last = bisect.bisect_right(times, start), bisect.bisect_left(times, end)
    kept_times  = [start] + list(times[first:last]) + [end]
    kept_values = [interpolated(times, values, start)] + list(values[first:last]) + [interpolated(times, values, end)]
    return kept_times, kept_values


def thinned(times, values, most: int = WAVE_POINTS_MAX) -> tuple[list[float], list[float]]:
    """Every stride-th point and the last, ended by a zero corner a guard before and after.

    A PWL source holds its end values, so the corners bring it back to zero.
    """
    count  = len(times)
    stride = 1 if count + 2 <= most else math.ceil((count - 1) / (most - 4))
    picks  = list(range(0, count, stride))
    if picks[-1] != count - 1:
        picks.append(count - 1)
    thin_times  = [times[0] - GUARD_S] + [times[pick] for pick in picks] + [times[-1] + GUARD_S]
    thin_values = [0.0] + [values[pick] for pick in picks] + [0.0]
    return thin_times, thin_values


def waveform(times, currents, most: int = WAVE_POINTS_MAX) -> Waveform:
    """The kept current normalised to a total of 1, then thinned to at most most points.

    The thinned points are scaled once more to their own integral, as the
    split deck scales its source, so that a charge asked of the PWL source
    is its exact integral.
    """
    total = trapezoid(times, currents)
    if not total > 0:
        raise RowError(f"the kept current integrates to {total * 1e15:.6g} fC, not a positive charge")
    unit = [current / total for current in currents]

    thin_times, thin_values = thinned(times, unit, most)
    thin_total = trapezoid(thin_times, thin_values)
    if not thin_total > 0:
        raise RowError("the thinned waveform integrates to no positive charge")
    shape = tuple(value / thin_total for value in thin_values)
    return Waveform(tuple(thin_times), shape, len(times), abs(thin_total - 1))


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Capture:
    name: str
    split: Split

    @property
    def width(self) -> float:
        return self.split.w_upset_fs * 1e-15

    def stop(self, window: float) -> float:
        return T_PULSE_S + self.width + window

    def folder(self, window: float) -> str:
        return f"{self.name}_{round(window * 1e12)}ps"


@dataclass(frozen=True)
class Play:
    """One ideal-source run: a share of Q_wave into the bare cell or of Q_load into the loaded one."""
    name: str
    split: Split
    form: str
    check: str
    wave: Waveform

    @property
    def share(self) -> float:
        return SHARES[self.check]

    @property
    def charge(self) -> float:
        return self.share * (self.split.q_wave if self.form == "bare" else self.split.q_load)

    @property
    def label(self) -> str:
        return f"{self.form} {self.share:g}"

    @property
    def first_stop(self) -> float:
        # A femtosecond of slack keeps rounding noise in the sum from
        # adding a whole nanosecond to a waveform that ends on one.
        return math.ceil((self.wave.end + SPAN_AFTER_S) * 1e9 - 1e-6) * 1e-9

    def stop(self, scale: float) -> float:
        return self.first_stop * scale

    def folder(self, scale: float) -> str:
        return f"{self.name}_{round(self.stop(scale) * 1e12)}ps"


@dataclass(frozen=True)
class Captured:
    on_time: float
    gate: tuple[float, float]
    crossings: tuple[float | None, float | None]
    ends: tuple[float, float]
    times: tuple[float, ...]
    currents: tuple[float, ...]


@dataclass(frozen=True)
class Played:
    delivered: float
    crossings: tuple[float | None, float | None]
    ends: tuple[float, float]


@dataclass(frozen=True)
class CaptureOutcome:
    verdict: str
    stop: float
    on_time: float
    charge: float | None
    wave: Waveform | None
    reason: str


@dataclass(frozen=True)
class PlayOutcome:
    label: str
    check: str
    verdict: str
    charge: float
    delivered: float
    stop: float


def relative_error(written: float, found: float) -> float:
    return abs(found - written) / written


def judge_capture(captured: float, written: float) -> str:
    error = relative_error(written, captured)
    if error > CAPTURE_LIMIT:
        return (f"captured {captured * 1e15:.4f} fC over the kept window, {written * 1e15:.4f} fC written "
                f"({100 * error:.2f}% off, limit {100 * CAPTURE_LIMIT:g}%)")
    return ""


def judge_thinning(wave: Waveform) -> str:
    if wave.thinning > THINNING_LIMIT:
        return (f"thinning {wave.kept_points} kept points to {wave.points} moved the waveform's integral by "
                f"{100 * wave.thinning:.3f}% (limit {100 * THINNING_LIMIT:g}%)")
    return ""


def capture_outcome(capture: Capture, found: Settled) -> CaptureOutcome:
    """The capture's verdict, and its waveform when the row may be played back."""
    split, measured = capture.split, found.measured
    stop = capture.stop(found.window)

    # upset at the upsetting width
    if found.verdict != "upset":
        return CaptureOutcome(found.verdict, stop, measured.on_time, None, None,
                              f"{found.verdict} at the upsetting width {capture.width * 1e12:.3f} ps in the "
                              f"capture deck, expected upset")

    # charge over the kept window
    try:
        end   = measured.gate[1] + KEEP_AFTER_S
        start = departure(measured.times, measured.currents, measured.gate[0] - LEAD_S, end)
        times, currents = kept_window(measured.times, measured.currents, start, end)
    except RowError as error:
        return CaptureOutcome(found.verdict, stop, measured.on_time, None, None, str(error))
    charge = trapezoid(times, currents)
    reason = judge_capture(charge, split.captured)
    if reason:
        return CaptureOutcome(found.verdict, stop, measured.on_time, charge, None, reason)

    # thinned waveform
    try:
        wave = waveform(times, currents)
    except RowError as error:
        return CaptureOutcome(found.verdict, stop, measured.on_time, charge, None, str(error))
    return CaptureOutcome(found.verdict, stop, measured.on_time, charge, wave, judge_thinning(wave))


def judge_plays(outcomes: list[PlayOutcome]) -> str:
    reasons = []
    for outcome in outcomes:
        if outcome.verdict != outcome.check:
            reasons.append(f"{outcome.verdict} in the {outcome.label} deck ({outcome.charge * 1e15:.4f} fC), "
                           f"expected {outcome.check}")
    for outcome in outcomes:
        error = relative_error(outcome.charge, outcome.delivered)
        if error > DELIVERY_LIMIT:
            reasons.append(f"delivered {outcome.delivered * 1e15:.4f} fC of {outcome.charge * 1e15:.4f} fC in "
                           f"the {outcome.label} deck ({100 * error:.2f}% off, limit {100 * DELIVERY_LIMIT:g}%)")
    return "; ".join(reasons)


def settle_captures(captures: list[Capture], vdd: float, simulate) -> dict[str, Settled]:
    """Runs every capture, doubling the window after the pulse of those not yet settled."""
    def decide(capture: Capture, window: float, measured: Captured) -> str | None:
        return verdict(capture.split.state, vdd, capture.stop(window), measured)

    return settle_runs(captures, simulate, decide, FIRST_WINDOW_S)


def settle_plays(plays: list[Play], vdd: float, simulate) -> dict[str, PlayOutcome]:
    """Runs every ideal-source deck, doubling the stop of those not yet settled.

    The window handed to the runner is the stop's multiple of each deck's
    first stop, since the first stops differ from row to row.
    """
    def decide(play: Play, scale: float, measured: Played) -> str | None:
        return verdict(play.split.state, vdd, play.stop(scale), measured)

    settled = settle_runs(plays, simulate, decide, 1.0, STOP_DOUBLINGS)
    outcomes = {}
    for play in plays:
        found = settled[play.name]
        outcomes[play.name] = PlayOutcome(play.label, play.check, found.verdict, play.charge,
                                          found.measured.delivered, play.stop(found.window))
    return outcomes


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def cell_lines(title: str, split: Split, cell: Cell, bench: Bench) -> list[str]:
    vdd   = bench.corner.vdd
    ports = [SUPPLY_NETS.get(port.upper()) or port.lower() for port in cell.ports]
    lines = [
        title,
        f'.include "{bench.header}"',
        f'.include "{bench.netlist}"',
        "",
        "* supply and inputs at the hold vector",
        f"Vsupply vpwr 0 {vdd:.9g}",
    ]
    for pin, level in split.vector:
        lines.append(f"V{pin.lower()} {pin.lower()} 0 {level * vdd:.9g}")
    lines.append(f"Xdut {' '.join(ports)} {cell.name}")
    if split.load_f > 0:
        lines.append(f"Cload {split.load_pin.lower()} 0 {split.load_f:.9g}")
    return lines


def initial_line(split: Split, cell: Cell, vdd: float, injector: bool) -> str:
    line = (f".ic v({probe(split.net, cell)})={split.state * vdd:.9g} "
            f"v({probe(split.partner, cell)})={(1 - split.state) * vdd:.9g}")
    return line + (f" v(csn)={split.injector.preset_level:.9g}" if injector else "")


def loop_lines(split: Split, cell: Cell, vdd: float) -> list[str]:
    # A node that never crosses makes its meas fail with an error line; the
    # -1 set before it then stands for no crossing.
    node, partner = probe(split.net, cell), probe(split.partner, cell)
    return [
        "* last crossings and end values of the loop",
        "let cross_a = -1",
        f"meas tran cross_a when v({node})={vdd / 2:.9g} cross=LAST",
        "let cross_b = -1",
        f"meas tran cross_b when v({partner})={vdd / 2:.9g} cross=LAST",
        f"let end_a = v({node})[length(time) - 1]",
        f"let end_b = v({partner})[length(time) - 1]",
    ]


def render_capture(capture: Capture, window: float, cell: Cell, bench: Bench) -> str:
    """The capture deck: the row's injector at its upsetting width, writing C_SN's current."""
    split  = capture.split
    vdd    = bench.corner.vdd
    supply = vdd if split.strike == "nmos" else split.vcch
    stop   = capture.stop(window)
    title  = (f"* replay_split: {cell.name} at {bench.corner.name or bench.corner.process}, {capture.name}: "
              f"line {split.line}, {split.net} at {split.state}, {split.strike} injection at the upsetting "
              f"width {capture.width * 1e12:.3f} ps, C_SN {split.csn_ff:g} fF, switch {split.switch_w_um:g} "
              f"by {split.switch_l_um:g} um, stop {stop * 1e9:g} ns")

    lines  = cell_lines(title, split, cell, bench)
    lines += injector_lines(split.injector, probe(split.net, cell), vdd, split.w_upset_fs)
    lines += [
        "",
        initial_line(split, cell, vdd, injector=True),
        "",
        ".control",
        "set noaskquit",
        "set numdgt=12",
        f"tran {T_STEP_S:.9g} {stop:.9g}",
        "let replay_tend = time[length(time) - 1]",
        "print replay_tend",
        "",
        "* gate crossings of the injection switch",
        "let cross_on = -1",
        f"meas tran cross_on when v(g)={supply / 2:.9g} cross=1",
        "let cross_off = -1",
        f"meas tran cross_off when v(g)={supply / 2:.9g} cross=2",
        "let cross_extra = -1",
        f"meas tran cross_extra when v(g)={supply / 2:.9g} cross=3",
        "",
        "* current through C_SN's sense source at every time point",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {CAPTURE_FILE} i(vsn)",
        "",
    ]
    lines += loop_lines(split, cell, vdd)
    lines += [
        "print cross_on cross_off cross_extra cross_a cross_b end_a end_b",
        "",
        f"echo {DONE_LINE}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pwl_lines(times, values) -> list[str]:
    """Corners of a PWL source on continuation lines, a few to a line."""
    pairs = [f"{time:.12g} {value:.9e}" for time, value in zip(times, values)]
    return ["+ " + " ".join(pairs[start:start + POINTS_PER_LINE]) for start in range(0, len(pairs), POINTS_PER_LINE)]


def render_play(play: Play, scale: float, cell: Cell, bench: Bench) -> str:
    """One ideal-source deck: the captured waveform at one charge into the bare or loaded cell."""
    split  = play.split
    vdd    = bench.corner.vdd
    node   = probe(split.net, cell)
    stop   = play.stop(scale)
    loaded = play.form == "loaded"
    into   = "the cell with the injector at rest" if loaded else "the bare cell"
    title  = (f"* replay_split: {cell.name} at {bench.corner.name or bench.corner.process}, {play.name}: "
              f"line {split.line}, {split.net} at {split.state}, {play.label} deck: {play.charge * 1e15:.6g} fC "
              f"of the captured waveform into {into}, stop {stop * 1e9:g} ns")

    lines = cell_lines(title, split, cell, bench)
    if loaded:
        lines += injector_lines(split.injector, probe(split.net, cell), vdd, None)

    lines += ["", "* captured waveform through a 0 V sense source"]
    if split.strike == "nmos":
        lines += [f"Vsense {node} strike 0", "Iwave strike 0 PWL("]
    else:
        lines += [f"Vsense strike {node} 0", "Iwave vpwr strike PWL("]
    lines += pwl_lines(play.wave.times, [value * play.charge for value in play.wave.shape])
    lines += [
        "+ )",
        "",
        initial_line(split, cell, vdd, injector=loaded),
        "",
        ".control",
        "set noaskquit",
        "set numdgt=12",
        f"tran {T_STEP_S:.9g} {stop:.9g}",
        "let replay_tend = time[length(time) - 1]",
        "print replay_tend",
        "",
        "* charge through the sense source, integrated by the trapezoidal rule",
        "let q_running = integ(i(vsense))",
        "let delivered = q_running[length(time) - 1]",
        "",
    ]
    lines += loop_lines(split, cell, vdd)
    lines += [
        "print delivered cross_a cross_b end_a end_b",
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

def read_capture_file(path: Path, end: float) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """Time points and C_SN's current as wrdata wrote them, every line checked."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"ngspice wrote no readable {path.name}: {error}") from None

    # column header
    if not lines or tuple(lines[0].split()) != CAPTURE_COLUMNS:
        raise BenchError(f"{path.name} does not start with the columns {' '.join(CAPTURE_COLUMNS)}")

    # time points
    times, currents = [], []
    for position, text in enumerate(lines[1:], start=2):
        fields = text.split()
        if len(fields) != 2:
            raise BenchError(f"{path.name} line {position} has {len(fields)} fields, not 2")
        try:
            time, current = float(fields[0]), float(fields[1])
        except ValueError:
            raise BenchError(f"{path.name} line {position} is not two numbers: {text.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(current)):
            raise BenchError(f"{path.name} line {position} holds a value that is not finite")
        if times and time <= times[-1]:
            raise BenchError(f"{path.name} line {position}: time {time:g} s does not follow {times[-1]:g} s")
        times.append(time)
        currents.append(current)

    # whole run
    if len(times) < 2 or times[0] != 0:
        raise BenchError(f"{path.name} does not hold the run from time 0")
    if abs(times[-1] - end) > 1e-6 * end:
        raise BenchError(f"{path.name} ends at {times[-1]:g} s, the run at {end:g} s")
    return tuple(times), tuple(currents)


def parse_capture(output: str, stop: float, data: Path, strike: str) -> Captured:
    values = printed_values(output, stop)
    names  = ("cross_on", "cross_off", "cross_extra", "cross_a", "cross_b", "end_a", "end_b")
    cross_on, cross_off, cross_extra, cross_a, cross_b, end_a, end_b = finite_values(values, names)

    if cross_on < 0:
        raise BenchError("the gate of the switch never crossed half its supply")
    if cross_off < 0:
        raise BenchError("the gate of the switch crossed half its supply only once")
    if cross_extra >= 0:
        raise BenchError("the gate of the switch crossed half its supply more than twice")

    # C_SN takes charge from the node under NMOS injection and gives it under
    # PMOS injection; the sign makes the strike's charge positive in both.
    times, currents = read_capture_file(data, values["replay_tend"])
    sense = 1 if strike == "nmos" else -1
    crossings = tuple(value if value >= 0 else None for value in (cross_a, cross_b))
    return Captured(cross_off - cross_on, (cross_on, cross_off), crossings, (end_a, end_b), times,
                    tuple(sense * current for current in currents))


def parse_play(output: str, stop: float) -> Played:
    values    = printed_values(output, stop)
    found     = finite_values(values, ("delivered", "cross_a", "cross_b", "end_a", "end_b"))
    crossings = tuple(value if value >= 0 else None for value in found[1:3])
    return Played(found[0], crossings, (found[3], found[4]))


class Ngspice(Runner):
    """Simulates each capture and ideal-source deck in an ngspice process of its own, a few at once.

    A capture's window is the time after its pulse; an ideal-source deck's
    is the multiple of its first stop.
    """

    folder_name = RUN_FOLDER

    def deck(self, run: Capture | Play, window: float) -> str:
        if isinstance(run, Capture):
            return render_capture(run, window, self.cell, self.bench)
        return render_play(run, window, self.cell, self.bench)

    def one(self, run: Capture | Play, window: float) -> Captured | Played:
        folder = self.root / run.folder(window)
        output = run_ngspice(self.binary, folder, self.deck(run, window))
        try:
            if isinstance(run, Capture):
                return parse_capture(output, run.stop(window), folder / CAPTURE_FILE, run.split.strike)
            return parse_play(output, run.stop(window))
        except BenchError as error:
            raise BenchError(f"{error}; see {folder / LOG_NAME}") from None


# ----------------------------------------------------------------------------
# Replaying a table
# ----------------------------------------------------------------------------

def _charge(value: float) -> str:
    return f"{value * 1e15:.6g}"


def _outcome_line(line: int | str, row: dict, outcome: str, reason: str, capture: CaptureOutcome | None = None,
                  plays: dict[str, PlayOutcome] | None = None) -> dict:
    entry = {column: "" for column in OUTCOME_COLUMNS}
    entry["line"] = line
    for column in ("cell", "loop", "role", "net", "state", "strike", "netlist", "csn_ff", "switch_w_um",
                   "switch_l_um", "w_upset_ps", "captured_fc", "q_wave_fc", "q_load_fc"):
        entry[column] = (row.get(column) or "").strip()
    if capture is not None:
        entry["capture_on_ps"]   = f"{capture.on_time * 1e12:.3f}"
        entry["capture_stop_ns"] = f"{capture.stop * 1e9:g}"
        entry["capture_verdict"] = capture.verdict
        if capture.charge is not None:
            entry["capture_fc"] = _charge(capture.charge)
        if capture.wave is not None:
            entry["kept_points"]    = capture.wave.kept_points
            entry["thinned_points"] = capture.wave.points
            entry["thinning_pct"]   = f"{100 * capture.wave.thinning:.4f}"
    for prefix, found in (plays or {}).items():
        entry[f"{prefix}_fc"]           = _charge(found.charge)
        entry[f"{prefix}_delivered_fc"] = _charge(found.delivered)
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

    # rows of the corner
    splits, reasons = {}, {}
    for line, row, unread in chosen:
        try:
            if unread:
                raise RowError(unread)
            splits[line] = parse_row(line, row, cell, netlist_kind, corner.vdd)
        except RowError as error:
            reasons[line] = str(error)

    # captures of every row first
    captures = {line: Capture(f"r{position}capture", split) for position, (line, split) in enumerate(splits.items())}
    settled  = settle_captures(list(captures.values()), corner.vdd, simulate) if captures else {}
    captured = {line: capture_outcome(capture, settled[capture.name]) for line, capture in captures.items()}

    # then the ideal-source decks
    plays = {}
    for position, (line, split) in enumerate(splits.items()):
        found = captured[line]
        if found.reason:
            continue
        plays[line] = {f"{form}_{check}": Play(f"r{position}{form}{check}", split, form, check, found.wave)
                       for form, check in PLAYS}
    runs     = [play for chosen_plays in plays.values() for play in chosen_plays.values()]
    outcomes = settle_plays(runs, corner.vdd, simulate) if runs else {}

    # outcome lines
    lines, misses = [], 0
    for line, row, _ in chosen:
        if line in reasons:
            lines.append(_outcome_line(line, row, "miss", reasons[line]))
            misses += 1
            continue
        if line not in plays:
            lines.append(_outcome_line(line, row, "miss", captured[line].reason, captured[line]))
            misses += 1
            continue
        found  = {prefix: outcomes[play.name] for prefix, play in plays[line].items()}
        reason = judge_plays(list(found.values()))
        misses += bool(reason)
        lines.append(_outcome_line(line, row, "miss" if reason else "pass", reason, captured[line], found))
    return Report(len(chosen), misses, lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def arguments(argv=None) -> argparse.Namespace:
    parser = bench_parser("Replays split rows: captures each injector's current at its upsetting width and "
                          "plays it back as an ideal source in ngspice.", "split table (CSV)")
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
        print(f"replay_split: {error}", file=sys.stderr)
        return 2

    write_lines(bench.folder / OUTCOME_FILE, OUTCOME_COLUMNS, report.lines)
    print_report("replay_split", "split", simulate.decks, report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
