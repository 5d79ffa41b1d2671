# ----------------------------------------------------------------------------
# split.py: switched-capacitor ratio split into shape, load, switching
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from . import inject, ngspice, sizing, strike
from .cells import STUDY_CELLS
from .decks import environment
from .kit import Kit
from .pending import NO_VALUE_COLUMNS
from .pool import Cache, Job, MeasureError, Outcome, Verdict, run_jobs
from .report import read_records, significant, write_csv
from .study import RUN_COLUMNS, run_row

# ----------------------------------------------------------------------------
# Method constants (architecture, section 4.5)
# ----------------------------------------------------------------------------

SUPPLIES         = (1.80, 1.56, 1.28)
DEPART_SHARE     = 1e-4
KEEP_AFTER_NS    = 1.2
GUARD_PS         = 1.0
WAVE_POINTS_MAX  = 4000
CAPTURE_LIMIT    = 0.01
THINNING_LIMIT   = 0.001
PRODUCT_LIMIT    = 0.005
RUNGS            = 45
LADDER_HALVINGS  = 8
SECTIONS         = ("capture", "load", "wave")

SCOPES = {
    "full":   (tuple(STUDY_CELLS), SUPPLIES),
    "sample": (("sky130_fd_sc_hd__dfxtp_1",), (1.80, 1.28)),
}

SPLIT_FILE    = "split_sc.csv"
NO_VALUE_FILE = "split_no_value.csv"
POINTS_FILE   = "points.csv"

KEY_COLUMNS   = ["cell", "loop", "role", "net", "partner_net", "state", "strike", "vector", "netlist", "process",
                 "temp_c", "vdd_v", "load_pin", "load_ff"]
SPLIT_COLUMNS = KEY_COLUMNS + [
    "vcch_v", "csn_ff", "switch_w_um", "switch_l_um", "w_upset_ps", "on_ps", "q_upset_fc", "kept_from_ns",
    "captured_fc", "wave_points", "returned_share",
    "q_wave_fc", "q_wave_low_fc", "q_wave_high_fc", "wave_ladder_steps", "wave_held_above_fc", "wave_extreme_v",
    "q_load_fc", "q_load_low_fc", "q_load_high_fc", "load_ladder_steps", "load_held_above_fc", "load_extreme_v",
    "qcrit_de_fc", "qcrit_sc_fc", "marked",
    "shape_factor", "load_factor", "switching_factor", "ratio", "deck_sha",
]
POINT_COLUMNS = ["cell", "role", "state", "strike", "vdd_v"]

SECTION_LINE = re.compile(r"^siqra: section (\S+)\s*$")
CAPTURE_LINE = re.compile(
    r"^siqra: capture captured (\S+) from (\S+) kept (\S+) integral (\S+) points (\S+) thinned (\S+)"
    r" returned (\S+) end (\S+)\s*$")
RUNG_LINE    = re.compile(r"^siqra: run rung " + strike.RUN_FIELDS)
LADDER_LINE  = re.compile(r"^siqra: ladder first (\S+) held above (\S+)\s*$")
HELD_LINE    = "siqra: capture held at the upsetting width"


class CaptureMiss(Verdict):
    """A capture that ran cleanly but cannot carry the row's waveform."""


class SplitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_values(item, size, w_upset_ps: float, identity: str, models: str) -> dict:
    """The values that the split deck of one switched-capacitor row is rendered from."""
    entry, one = item.entry, item.one
    values = inject.cell_values(entry.netlist, entry.spec, one, strike.Conditions(vdd=item.vdd), identity,
                                models, size.switch, size.csn_ff, size.w_pass_ps)
    values.update(
        w_upset_fs=inject.femtoseconds(w_upset_ps),
        depart=f"{DEPART_SHARE:g}", keep_after=f"{KEEP_AFTER_NS * 1e-9:g}",
        guard=f"{GUARD_PS * 1e-12:g}", points_max=WAVE_POINTS_MAX,
        rungs=RUNGS, ladder_halvings=LADDER_HALVINGS, bisect_doublings=strike.DOUBLINGS,
    )
    return values


def render(item, size, w_upset_ps: float, identity: str, models: str) -> str:
    """The split deck of one switched-capacitor row: capture, Q_load and Q_wave in one process."""
    values = deck_values(item, size, w_upset_ps, identity, models)
    return environment().get_template("split_sc.sp.j2").render(**values)


def split_job(kit: Kit, item, size, sc_row: dict) -> Job:
    deck = render(item, size, float(sc_row["w_upset_ps"]), ngspice.header_lines(kit, "tt"),
                  ngspice.model_lines(kit, "tt"))
    return Job(f"{item.label} split", deck, "tt", parse_split(float(sc_row["q_upset_fc"])))


# ----------------------------------------------------------------------------
# Ladder and bisection of Q_load and Q_wave
# ----------------------------------------------------------------------------

RUNG_FACTOR = (strike.Q_HIGH_FC / strike.Q_LOW_FC) ** (1 / RUNGS)


@dataclass(frozen=True)
class Ladder:
    """The rungs from 0.05 fC to 1000 fC, then the halvings between the first upset and the rung below it."""
    rungs: tuple[strike.Step, ...]
    steps: tuple[strike.Step, ...]
    q_low_fc: float
    q_high_fc: float

    @property
    def qcrit_fc(self) -> float:
        return (self.q_low_fc * self.q_high_fc) ** 0.5

    @property
    def first_upset(self) -> strike.Step:
        return next(rung for rung in self.rungs if rung.verdict == 1)

    @property
    def climbed(self) -> int:
        """Rungs run up to and with the first upset."""
        return self.first_upset.index + 1

    @property
    def held_above_fc(self) -> float | None:
        """The least charge above the first upset that held: the verdict is not monotonic there."""
        held = [rung.q_fc for rung in self.rungs if rung.index > self.first_upset.index and rung.verdict == 0]
        return min(held) if held else None

    @property
    def upsetting(self) -> strike.Step:
        return min((step for step in self.rungs + self.steps if step.verdict == 1), key=lambda step: step.q_fc)

    @property
    def extreme_v(self) -> float:
        return self.upsetting.extreme_v


def rung_charge(index: int) -> float:
    return strike.Q_HIGH_FC if index == RUNGS else strike.Q_LOW_FC * RUNG_FACTOR ** index


def shown(charges: list[float]) -> str:
    """Charges for a reason, the first three and the last when there are more than four."""
    picked = [f"{charge:.4g}" for charge in (charges if len(charges) <= 4 else charges[:3])]
    return ", ".join(picked) + ("" if len(charges) <= 4 else f", ... {charges[-1]:.4g}")


def settled(lines: list[list[float]]) -> list[strike.Step]:
    return [strike.Step(int(run[0]), run[1] * 1e15, run[2] * 1e15, run[3] * 1e9, run[8], int(run[9]))
            for run in lines if int(run[9]) >= 0]


def parse_ladder(output: str) -> Ladder:
    """Rungs, halvings and final bracket of one ladder section, each held to the deck's own rule."""
    rung_lines, step_lines, values, errors, summary, done = [], [], {}, [], None, False
    for raw in output.splitlines():
        line = raw.strip()
        for prefix, pattern, found in (("siqra: run rung", RUNG_LINE, rung_lines),
                                       ("siqra: run step", strike.STEP_LINE, step_lines)):
            if line.startswith(prefix):
                match = pattern.match(line)
                if not match:
                    raise MeasureError(f"unparsed {prefix.split()[-1]} line: {line!r}")
                found.append([strike.printed_number(text, line) for text in match.groups()])
        if line.startswith("siqra: ladder"):
            match = LADDER_LINE.match(line)
            if not match:
                raise MeasureError(f"unparsed ladder line: {line!r}")
            summary = [strike.printed_number(text, line) for text in match.groups()]
        error = strike.ERROR_LINE.match(line)
        if error:
            errors.append(error.group(1))
        value = strike.VALUE_LINE.match(line)
        if value:
            values[value.group(1)] = strike.printed_number(value.group(2), line)
        if line == "siqra: done":
            done = True

    # delivered charge of every run
    for run in rung_lines + step_lines:
        q, delivered = run[1] * 1e15, run[2] * 1e15
        if strike.delivery_error(q, delivered) > strike.DELIVERY_LIMIT:
            raise MeasureError(f"delivered {delivered:.4g} fC of a commanded {q:.4g} fC "
                               f"({100 * strike.delivery_error(q, delivered):.2f}% off, "
                               f"limit {100 * strike.DELIVERY_LIMIT:g}%)")
    rungs, steps = settled(rung_lines), settled(step_lines)

    # the deck's own stops
    if errors:
        message = errors[0]
        if message == "upset at the lower bracket end":
            raise MeasureError(f"upset at {strike.Q_LOW_FC:g} fC, the ladder's first rung, so no held charge "
                               f"lies below the upset")
        if message == "no upset on the ladder":
            held = [rung.q_fc for rung in rungs if rung.verdict == 0]
            raise MeasureError(f"no upset on the ladder: the waveform held the node at all {len(held)} rungs "
                               f"from {strike.Q_LOW_FC:g} fC to {strike.Q_HIGH_FC:g} fC ({shown(held)} fC)")
        raise MeasureError(message)
    if not done or summary is None or set(values) != {"bracket_low", "bracket_high"}:
        raise MeasureError("ngspice output ends before the ladder and its halvings finished")

    # rungs: each once, at its charge
    if [rung.index for rung in rungs] != list(range(RUNGS + 1)):
        raise MeasureError(f"ngspice printed settled rungs {[rung.index for rung in rungs]}, expected 0 to {RUNGS}")
    for rung in rungs:
        if abs(rung.q_fc - rung_charge(rung.index)) > 1e-5 * rung_charge(rung.index):
            raise MeasureError(f"rung {rung.index} ran at {rung.q_fc:.6g} fC, not {rung_charge(rung.index):.6g} fC")
    upsets = [rung for rung in rungs if rung.verdict == 1]
    if not upsets or upsets[0].index == 0:
        raise MeasureError("the ladder printed no upset above its first rung, yet went on to its halvings")
    first = upsets[0]
    held_above = min((rung.q_fc for rung in rungs if rung.index > first.index and rung.verdict == 0), default=0.0)
    if int(summary[0]) != first.index or abs(summary[1] * 1e15 - held_above) > 1e-5 * first.q_fc:
        raise MeasureError(f"ladder line {summary} disagrees with the rungs (first upset at rung {first.index})")

    # halvings inside the rung bracket, and the final bracket
    if [step.index for step in steps] != list(range(1, LADDER_HALVINGS + 1)):
        raise MeasureError(f"ngspice printed settled halvings {[step.index for step in steps]}, "
                           f"expected 1 to {LADDER_HALVINGS}")
    below = rungs[first.index - 1]
    low_seen  = max([below.q_fc] + [step.q_fc for step in steps if step.verdict == 0])
    high_seen = min([first.q_fc] + [step.q_fc for step in steps if step.verdict == 1])
    low, high = values["bracket_low"] * 1e15, values["bracket_high"] * 1e15
    if not below.q_fc <= low < high <= first.q_fc:
        raise MeasureError(f"final bracket {low:g} fC to {high:g} fC lies outside the rungs {below.q_fc:.6g} fC "
                           f"and {first.q_fc:.6g} fC")
    for printed, seen in ((low, low_seen), (high, high_seen)):
        if abs(printed - seen) > 1e-5 * seen:
            raise MeasureError(f"printed bracket end {printed:g} fC is not the simulated {seen:g} fC")
    return Ladder(tuple(rungs), tuple(steps), low, high)


# ----------------------------------------------------------------------------
# Reading the printed sections
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Capture:
    run: inject.Injection
    captured_fc: float
    kept_from_ns: float
    kept_points: int
    kept_fc: float
    points: int
    thinned_fc: float
    returned_fc: float
    end_ns: float

    @property
    def thinning(self) -> float:
        return abs(self.thinned_fc - self.kept_fc) / abs(self.kept_fc)

    @property
    def returned_share(self) -> float:
        """Share of the kept charge that flows back into C_SN, mostly as the switch turns off."""
        return self.returned_fc / self.kept_fc


@dataclass(frozen=True)
class Split:
    capture: Capture
    load: Ladder
    wave: Ladder


def sections(output: str) -> dict[str, str]:
    """The deck's output cut at its section lines; each named section once, in order."""
    found, name, lines = {}, None, []
    for raw in output.splitlines():
        match = SECTION_LINE.match(raw.strip())
        if match:
            if name is not None:
                found[name] = "\n".join(lines)
            name, lines = match.group(1), []
            if name not in SECTIONS or name in found:
                raise MeasureError(f"unexpected section line: {raw.strip()!r}")
            continue
        if name is not None:
            lines.append(raw)
    if name is not None:
        found[name] = "\n".join(lines)
    order = [part for part in SECTIONS if part in found]
    if list(found) != order or not found:
        raise MeasureError(f"sections {list(found)} are not in the order {list(SECTIONS)}")
    return found


def capture_error(captured_fc: float, q_upset_fc: float) -> float:
    return abs(captured_fc - q_upset_fc) / q_upset_fc


def read_capture(text: str, q_upset_fc: float) -> Capture:
    if HELD_LINE in (line.strip() for line in text.splitlines()):
        raise CaptureMiss("the capture held at the upsetting width")
    records, widths, _, _ = inject._scan(text)
    runs = inject._injections(records, widths, "capture")
    if len(runs) != 1:
        raise MeasureError(f"capture printed {len(runs)} settled runs, expected one")
    summary = [CAPTURE_LINE.match(line.strip()) for line in text.splitlines()
               if line.strip().startswith("siqra: capture ")]
    if len(summary) != 1 or summary[0] is None:
        raise MeasureError("capture printed no single summary line")
    numbers = [strike.printed_number(value, summary[0].group(0)) for value in summary[0].groups()]
    captured, kept_from, kept, kept_integral, points, thinned, returned, end = numbers
    found = Capture(runs[0], captured * 1e15, kept_from * 1e9, int(kept), kept_integral * 1e15, int(points),
                    thinned * 1e15, returned * 1e15, end * 1e9)

    if found.run.verdict != 1:
        raise CaptureMiss("the capture held at the upsetting width")
    if found.points > WAVE_POINTS_MAX:
        raise MeasureError(f"the waveform has {found.points} points, more than {WAVE_POINTS_MAX}")
    if not found.kept_fc > 0 or not found.thinned_fc > 0:
        raise CaptureMiss(f"the kept current integrates to {found.kept_fc:.6g}, not a positive charge")
    if found.thinning > THINNING_LIMIT:
        raise CaptureMiss(f"thinning to {found.points} points moved the waveform's integral by "
                          f"{100 * found.thinning:.3f}% (limit {100 * THINNING_LIMIT:g}%)")
    error = capture_error(found.captured_fc, q_upset_fc)
    if error > CAPTURE_LIMIT:
        raise CaptureMiss(f"captured {found.captured_fc:.5g} fC against the row's {q_upset_fc:.5g} fC at the "
                          f"upsetting width ({100 * error:.2f}% off, limit {100 * CAPTURE_LIMIT:g}%)")
    return found


def after(capture: Capture, done: dict) -> str:
    """What a failed ladder leaves known: the waveform's returned share and any Q_load."""
    text = f"; the waveform returns {100 * capture.returned_share:.1f}% of its charge into C_SN"
    if "load" in done:
        text += f", Q_load {significant(done['load'].qcrit_fc, 4)} fC"
    return text


def parse_split(q_upset_fc: float):
    """Parser of a split deck's output for a row whose charge at the upsetting width is q_upset_fc."""
    def parse(output: str) -> Split:
        parts = sections(output)
        capture = read_capture(parts["capture"], q_upset_fc)
        ladders = {}
        for name in ("load", "wave"):
            if name not in parts:
                raise MeasureError(f"ngspice output ends before the {name} ladder")
            try:
                ladders[name] = parse_ladder(parts[name])
            except MeasureError as problem:
                raise MeasureError(f"{name} ladder: {problem}{after(capture, ladders)}") from None
        return Split(capture, ladders["load"], ladders["wave"])
    return parse


# ----------------------------------------------------------------------------
# Rows to split, from the committed tables
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Planned:
    item: sizing.Measurement
    size: sizing.Adopted
    sc: dict
    de: dict

    @property
    def point(self) -> dict:
        key = self.item.key
        return {"cell": key[0], "role": key[1], "state": key[2], "strike": self.item.one.strike, "vdd_v": key[3]}


def row_key(where: str, row: dict) -> tuple:
    try:
        return (row["cell"].strip(), row["role"].strip(), int(row["state"]), f"{float(row['vdd_v']):.2f}")
    except (AttributeError, TypeError, ValueError):
        raise SplitError(f"{where}: state {row['state']!r} or supply {row['vdd_v']!r} cannot be read") from None


def committed_rows(path: Path, columns: list[str], supplies) -> dict:
    """Committed rows at the supplies by (cell, role, state, supply); a key written twice fails."""
    wanted, found = {f"{vdd:.2f}" for vdd in supplies}, {}
    for where, row in read_records(path, columns, SplitError):
        key = row_key(where, row)
        if key[3] not in wanted:
            continue
        if key in found:
            raise SplitError(f"{where}: {'/'.join(map(str, key))} is written twice (first at {found[key][0]})")
        found[key] = (where, row)
    return found


def plan(loops: dict, results: Path, supplies=SUPPLIES) -> list[Planned]:
    """Every switched-capacitor row with a value at the supplies, with its size and double-exponential row."""
    adopted, _ = sizing.read_adopted(results)
    sc = committed_rows(results / "qcrit_sc.csv", ["cell", "role", "net", "state", "vdd_v", "w_upset_ps",
                                                   "q_upset_fc", "qcrit_fc"], supplies)
    de = committed_rows(results / "qcrit_de.csv", ["cell", "role", "net", "state", "vdd_v", "qcrit_fc",
                                                   "marked"], supplies)
    found = []
    for item in sizing.measurements(loops, supplies):
        if item.key not in sc:
            continue
        where, row = sc[item.key]
        if row["net"].strip() != item.one.node.net:
            raise SplitError(f"{where}: net {row['net']!r} of {item.label} is {item.one.node.net} in the node search")
        if item.key not in adopted:
            raise SplitError(f"{where}: {item.label} has no committed size in {results / 'sc_sizing.csv'}")
        if item.key not in de:
            raise SplitError(f"{where}: {item.label} has no double-exponential row in {results / 'qcrit_de.csv'}")
        found.append(Planned(item, adopted[item.key], row, de[item.key][1]))
    return found


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def charge_text(value_fc: float) -> str:
    return significant(value_fc, 4)


def factors(q_de: float, q_wave: float, q_load: float, q_sc: float) -> dict[str, float]:
    """Shape, load and switching factors and the ratio, from the charges as written."""
    return {"shape_factor": q_wave / q_de, "load_factor": q_load / q_wave, "switching_factor": q_sc / q_load,
            "ratio": q_sc / q_de}


def held_text(ladder: Ladder) -> str:
    return "none" if ladder.held_above_fc is None else significant(ladder.held_above_fc, 4)


def split_row(planned: Planned, outcome: Outcome) -> dict:
    found: Split = outcome.value
    sc, de, size = planned.sc, planned.de, planned.size
    q_wave, q_load = charge_text(found.wave.qcrit_fc), charge_text(found.load.qcrit_fc)
    measured = factors(float(de["qcrit_fc"]), float(q_wave), float(q_load), float(sc["qcrit_fc"]))
    row = {column: sc[column] for column in KEY_COLUMNS}
    row.update({
        "vcch_v":             f"{size.vcch_v:g}",
        "csn_ff":             f"{size.csn_ff:g}",
        "switch_w_um":        f"{size.switch.width_um:g}",
        "switch_l_um":        f"{size.switch.length_um:g}",
        "w_upset_ps":         sc["w_upset_ps"],
        "on_ps":              f"{found.capture.run.on_ps:.3f}",
        "q_upset_fc":         sc["q_upset_fc"],
        "kept_from_ns":       f"{found.capture.kept_from_ns:.4f}",
        "captured_fc":        significant(found.capture.captured_fc, 6),
        "wave_points":        found.capture.points,
        "returned_share":     f"{found.capture.returned_share:.4f}",
        "q_wave_fc":          q_wave,
        "q_wave_low_fc":      significant(found.wave.q_low_fc, 6),
        "q_wave_high_fc":     significant(found.wave.q_high_fc, 6),
        "wave_ladder_steps":  found.wave.climbed,
        "wave_held_above_fc": held_text(found.wave),
        "wave_extreme_v":     f"{found.wave.extreme_v:.3f}",
        "q_load_fc":          q_load,
        "q_load_low_fc":      significant(found.load.q_low_fc, 6),
        "q_load_high_fc":     significant(found.load.q_high_fc, 6),
        "load_ladder_steps":  found.load.climbed,
        "load_held_above_fc": held_text(found.load),
        "load_extreme_v":     f"{found.load.extreme_v:.3f}",
        "qcrit_de_fc":        de["qcrit_fc"],
        "qcrit_sc_fc":        sc["qcrit_fc"],
        "marked":             de["marked"],
        "deck_sha":           outcome.job.sha,
    })
    row.update({name: significant(value, 4) for name, value in measured.items()})
    return row


def no_value_row(planned: Planned, reason: str) -> dict:
    key = planned.item.key
    return {"cell": key[0], "role": key[1], "net": planned.item.one.node.net, "state": key[2],
            "strike": planned.item.one.strike, "vdd_v": key[3], "reason": reason}


@dataclass
class SplitResult:
    rows: list[dict]
    no_value: list[dict]
    planned: list[Planned]


def run_split(kit: Kit, loops: dict, results: Path, out: Path, scope: str = "full", workers: int = 2,
              cache: Cache | None = None) -> SplitResult:
    """Split of every committed switched-capacitor row of a scope, into out/scope."""
    if scope not in SCOPES:
        raise SplitError(f"scope {scope!r} is not one of {', '.join(SCOPES)}")
    names, supplies = SCOPES[scope]
    chosen  = {name: entry for name, entry in loops.items() if name in names}
    missing = sorted(set(names) - set(chosen))
    if missing:
        raise SplitError(f"no node search of {', '.join(missing)}")
    planned  = plan(chosen, results, supplies)
    jobs     = [split_job(kit, one.item, one.size, one.sc) for one in planned]
    outcomes = run_jobs(jobs, kit, workers, cache or Cache(), title="split")

    rows, no_value = [], []
    for one, outcome in zip(planned, outcomes):
        if outcome.ok:
            rows.append(split_row(one, outcome))
        else:
            no_value.append(no_value_row(one, outcome.error))

    folder = out / scope
    write_csv(folder / SPLIT_FILE, SPLIT_COLUMNS, rows)
    write_csv(folder / NO_VALUE_FILE, NO_VALUE_COLUMNS, no_value)
    write_csv(folder / POINTS_FILE, POINT_COLUMNS, [one.point for one in planned])
    write_csv(folder / "runs_split.csv", RUN_COLUMNS, [run_row(outcome) for outcome in outcomes])
    return SplitResult(rows, no_value, planned)
