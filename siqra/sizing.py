# ----------------------------------------------------------------------------
# sizing.py: injector characterisation and switch sizing
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import inject, ngspice, strike
from .inject import EARLY, LATE, SERVED, Switch
from .kit import Kit
from .pool import Cache, Job, Outcome, run_jobs
from .report import read_records, write_csv

# Measurements sized at once before a C_SN can be abandoned. A count, not a
# share of the workers, so that the trials run do not depend on the machine.
SIZING_WINDOW = 14

PASS_COLUMNS = [
    "injection", "vdd_v", "chain_supply_v", "switch_w_um", "switch_l_um", "w_pass_ps", "on_pass_ps",
    "peak_v", "deck_sha",
]

SIZING_COLUMNS = [
    "cell", "loop", "role", "net", "state", "strike", "vdd_v", "csn_ff", "switch_w_um", "switch_l_um",
    "vcch_v", "w_pass_ps", "on_pass_ps", "least_on_ps", "recomputed_on_ps", "moves", "resized", "refined_between",
    "deck_sha",
]

LOG_COLUMNS = [
    "pass", "cell", "role", "state", "strike", "vdd_v", "csn_ff", "switch_w_um", "switch_l_um", "t_step_ps",
    "on_pass_ps", "least_on_ps", "verdict", "cached", "seconds", "transients", "error", "deck_sha",
]

OUTCOME_COLUMNS = [
    "cell", "role", "state", "strike", "vdd_v", "csn_ff", "switch_w_um", "switch_l_um", "t_step_ps", "ended",
    "on_ps", "error", "deck_sha",
]

# Files that the derivation from the committed outcomes writes again.
DERIVED_FILES = ("injector_pass.csv", "sc_sizing.csv", "sc_sizing_csn.csv", "sc_unserved.csv", "sc_trials.csv")

CSN_COLUMNS      = ["csn_ff", "measurements", "tried", "served", "abandoned_at", "recompute_unserved"]
UNSERVED_COLUMNS = ["cell", "role", "net", "state", "strike", "vdd_v", "reason"]


class SizingError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Measurements and their keys
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Measurement:
    """One node, stored state and supply of the sample."""
    entry: object
    one: strike.Strike
    vdd: float

    @property
    def key(self) -> tuple[str, str, int, str]:
        return (self.entry.spec.name, self.one.node.role, self.one.state, f"{self.vdd:.2f}")

    @property
    def label(self) -> str:
        return f"{self.entry.spec.short} {self.one.node.role} state {self.one.state} {self.vdd:.2f} V"


def measurements(loops: dict, supplies) -> list[Measurement]:
    found = []
    for entry in loops.values():
        if entry.error:
            raise SizingError(f"{entry.spec.short}: node search failed: {entry.error}")
        for vdd in supplies:
            for loop in entry.loops:
                for one in strike.strikes(loop):
                    found.append(Measurement(entry, one, vdd))
    return found


def pass_key(injection: str, vdd: float, switch: Switch) -> tuple:
    return (injection, f"{vdd:.2f}", switch.width_um, switch.length_um)


# ----------------------------------------------------------------------------
# Outcomes as the rule reads them
# ----------------------------------------------------------------------------

# How a sizing deck ended.
UPSET, UPSET_AT_PASS, HELD, FAILED = "upset", "upset at W_pass", "held", "error"

COARSE_STEP_PS = inject.T_STEP_PS
FINE_STEP_PS   = inject.T_STEP_PS * inject.RECOMPUTE_SHARE


def written(value: float) -> float:
    """A time at the precision that the sizing files write, 1 fs, so that a derivation reads what a run saw."""
    return round(value, 3)


@dataclass(frozen=True)
class Pass:
    w_pass_ps: float
    on_pass_ps: float
    peak_v: float
    deck_sha: str
    where: str = field(default="", compare=False)


@dataclass(frozen=True)
class Result:
    """How one sizing deck ended: the on-time is the least upsetting one, the one at W_pass, or the widest held."""
    ended: str
    on_ps: float | None
    error: str = ""
    deck_sha: str = ""
    cached: bool = False
    seconds: float = 0.0
    transients: int = 0
    where: str = field(default="", compare=False)

    @property
    def least_on_ps(self) -> float | None:
        return self.on_ps if self.ended in (UPSET, UPSET_AT_PASS) else None


def size_result(outcome: Outcome) -> Result:
    common = dict(deck_sha=outcome.job.sha, cached=outcome.cached, seconds=outcome.seconds)
    if not outcome.ok:
        return Result(FAILED, None, error=outcome.error, **common)
    found: inject.SizeResult = outcome.value
    if found.upset_at_pass:
        ended, on_ps = UPSET_AT_PASS, found.runs[0].on_ps
    elif found.least_on_ps is None:
        ended, on_ps = HELD, found.runs[-1].on_ps
    else:
        ended, on_ps = UPSET, found.least_on_ps
    return Result(ended, written(on_ps), transients=len(found.runs), **common)


@dataclass
class Trial:
    measurement: Measurement
    csn_ff: float
    switch: Switch
    t_step_ps: float
    result: Result | None = None
    verdict: str = ""

    @property
    def least_on_ps(self) -> float | None:
        return None if self.result is None else self.result.least_on_ps

    @property
    def label(self) -> str:
        return (f"sizing {self.measurement.label} C_SN {self.csn_ff:g} fF {self.switch.text} um "
                f"step {self.t_step_ps:g} ps")


def judge(trial: Trial, passes: dict) -> str:
    """The rule's verdict on a finished trial; a failed run serves nothing."""
    if trial.result.ended == FAILED:
        return FAILED
    if trial.result.ended == UPSET_AT_PASS:
        return EARLY
    on_pass = passes[pass_key(trial.measurement.one.strike, trial.measurement.vdd, trial.switch)].on_pass_ps
    return inject.on_time_rule(trial.result.least_on_ps, on_pass)


def reached(trial: Trial) -> str:
    result = trial.result
    if result is None:
        return "not run"
    if result.ended == FAILED:
        return f"error: {result.error}"
    if result.ended == UPSET_AT_PASS:
        return f"upset at W_pass, on-time {result.on_ps:.1f} ps"
    if result.ended == HELD:
        return f"held at on-time {result.on_ps:.1f} ps"
    return f"least upsetting on-time {result.on_ps:.1f} ps"


# ----------------------------------------------------------------------------
# Simulations: ngspice, or the committed outcomes
# ----------------------------------------------------------------------------

class Ngspice:
    """Runs W_pass decks and sizing decks in the job pool."""

    def __init__(self, kit: Kit, workers: int, cache: Cache, process: str = "tt"):
        self.kit, self.workers, self.cache, self.process = kit, workers, cache, process

    def passes(self, wanted: list[tuple[str, float, Switch]], title: str) -> dict:
        identity, models = ngspice.header_lines(self.kit, self.process), ngspice.model_lines(self.kit, self.process)
        jobs = [Job(f"W_pass {injection} {switch.text} um {vdd:.2f} V",
                    inject.render_pass(switch, vdd, identity, models, self.process), self.process, inject.parse_pass)
                for injection, vdd, switch in wanted]
        outcomes = run_jobs(jobs, self.kit, self.workers, self.cache, title=title)
        failed = [f"{outcome.job.label}: {outcome.error}" for outcome in outcomes if not outcome.ok]
        if failed:
            raise SizingError("injector characterisation failed: " + "; ".join(failed))
        return {pass_key(injection, vdd, switch): Pass(outcome.value.w_pass_ps, written(outcome.value.on_pass_ps),
                                                       round(outcome.value.at_pass.peak_v, 3), outcome.job.sha)
                for (injection, vdd, switch), outcome in zip(wanted, outcomes)}

    def trials(self, trials: list[Trial], passes: dict, title: str) -> None:
        jobs = [self.job(trial, passes) for trial in trials]
        for trial, outcome in zip(trials, run_jobs(jobs, self.kit, self.workers, self.cache, title=title)):
            trial.result = size_result(outcome)

    def job(self, trial: Trial, passes: dict) -> Job:
        one, entry = trial.measurement.one, trial.measurement.entry
        found = passes[pass_key(one.strike, trial.measurement.vdd, trial.switch)]
        deck = inject.render_size(entry.netlist, entry.spec, one, strike.Conditions(vdd=trial.measurement.vdd),
                                  ngspice.header_lines(self.kit, self.process),
                                  ngspice.model_lines(self.kit, self.process), trial.switch, trial.csn_ff,
                                  found.w_pass_ps, trial.t_step_ps)
        return Job(trial.label, deck, self.process, inject.parse_size)


class Recorded:
    """Reads every outcome from the committed tables instead of ngspice; one it lacks stops the sizing.

    With a deck renderer, each trial's deck is rendered again and held to the hash committed with it.
    """

    def __init__(self, passes: dict, trials: dict, render: Ngspice | None = None):
        self.recorded_passes, self.recorded_trials, self.render = passes, trials, render

    def passes(self, wanted: list[tuple[str, float, Switch]], title: str) -> dict:
        found = {}
        for injection, vdd, switch in wanted:
            key = pass_key(injection, vdd, switch)
            if key not in self.recorded_passes:
                raise SizingError(f"W_pass of {injection} {switch.text} um at {vdd:.2f} V is not in the committed "
                                  f"injector_pass.csv")
            found[key] = self.recorded_passes[key]
        return found

    def trials(self, trials: list[Trial], passes: dict, title: str) -> None:
        for trial in trials:
            key = trial_key(trial.measurement.key, trial.csn_ff, trial.switch, trial.t_step_ps)
            if key not in self.recorded_trials:
                raise SizingError(f"{trial.label} is not in the committed sc_trials.csv")
            trial.result = self.recorded_trials[key]
            if self.render is not None:
                rendered = self.render.job(trial, passes).sha
                if rendered != trial.result.deck_sha:
                    raise SizingError(f"{trial.result.where}: deck hash {trial.result.deck_sha!r} of {trial.label} "
                                      f"differs from the deck rendered now, {rendered}; size again")


def trial_key(measurement: tuple, csn_ff: float, switch: Switch, t_step_ps: float) -> tuple:
    return (*measurement, f"{csn_ff:g}", f"{switch.width_um:g}", f"{switch.length_um:g}", f"{t_step_ps:g}")


def characterise(simulation, supplies, title: str = "injector characterisation") -> dict:
    """W_pass of the chain for every listed switch candidate at every supply."""
    wanted = [(injection, vdd, switch) for vdd in supplies for injection in ("nmos", "pmos")
              for switch in inject.candidates(injection)]
    return simulation.passes(wanted, title)


# ----------------------------------------------------------------------------
# Trials against the rule, in one deck or in both
# ----------------------------------------------------------------------------

@dataclass
class Sizing:
    passes: dict
    csn_ff: float | None
    chosen: dict = field(default_factory=dict)         # key -> Choice
    unserved: dict = field(default_factory=dict)       # key -> reason
    served_by_csn: dict = field(default_factory=dict)  # C_SN -> keys served, recomputed where it was
    abandoned: dict = field(default_factory=dict)      # C_SN -> first unserved key, or None
    recomputed: dict = field(default_factory=dict)     # C_SN -> (chosen, unserved) of its recompute
    log: list = field(default_factory=list)            # (kind, trial) in the order run


@dataclass(frozen=True)
class Bracket:
    """Two neighbouring listed widths of one length: the narrower late, the wider early."""
    narrow: Switch
    wide: Switch

    @property
    def text(self) -> str:
        return f"{self.narrow.text} to {self.wide.text} um"


@dataclass(frozen=True)
class Tried:
    """One size at one step, with its trial in the stepping deck when both decks must agree."""
    trial: Trial
    coarse: Trial
    verdict: str


@dataclass(frozen=True)
class Choice:
    switch: Switch
    coarse: Trial
    fine: Trial
    moves: int
    resized: bool
    bracket: Bracket | None = None


@dataclass(frozen=True)
class Served:
    tried: Tried
    bracket: Bracket | None

    def choice(self, moves: int, resized: bool) -> Choice:
        """The size as taken at the recompute, whose trial is the fine one."""
        return Choice(self.tried.trial.switch, self.tried.coarse, self.tried.trial, moves, resized, self.bracket)


def agreed(trial: Trial, coarse: Trial) -> str:
    """Verdict of a size that must meet the rule in both decks; the finer deck's miss decides the direction."""
    if FAILED in (trial.verdict, coarse.verdict):
        return FAILED
    if trial.verdict != SERVED:
        return trial.verdict
    return coarse.verdict


class Sizer:
    """Runs trials through a simulation, judges them and keeps the log."""

    def __init__(self, simulation, found: Sizing):
        self.simulation, self.found = simulation, found

    def need_passes(self, sizes: list[tuple[str, float, Switch]], title: str) -> None:
        wanted, seen = [], set()
        for injection, vdd, switch in sizes:
            key = pass_key(injection, vdd, switch)
            if key not in self.found.passes and key not in seen:
                seen.add(key)
                wanted.append((injection, vdd, switch))
        if wanted:
            self.found.passes.update(self.simulation.passes(wanted, title))

    def try_sizes(self, sizes: list[tuple[Measurement, Switch]], csn_ff: float, step_ps: float, kind: str,
                  both: bool = False) -> list[Tried]:
        """Each size at this step; with both, also in the stepping deck, and served only when both serve."""
        trials = [Trial(item, csn_ff, switch, step_ps) for item, switch in sizes]
        confirm = [Trial(item, csn_ff, switch, COARSE_STEP_PS) for item, switch in sizes] \
            if both and step_ps != COARSE_STEP_PS else []
        self.need_passes([(item.one.strike, item.vdd, switch) for item, switch in sizes],
                         f"W_pass of refined widths at C_SN {csn_ff:g} fF")
        self.simulation.trials(trials + confirm, self.found.passes, f"{kind} at C_SN {csn_ff:g} fF")
        for trial in trials + confirm:
            trial.verdict = judge(trial, self.found.passes)
        self.found.log.extend((kind, trial) for trial in trials)
        self.found.log.extend(("confirm", trial) for trial in confirm)
        if not confirm:
            return [Tried(trial, trial, trial.verdict) for trial in trials]
        return [Tried(trial, coarse, agreed(trial, coarse)) for trial, coarse in zip(trials, confirm)]

    # ------------------------------------------------------------------------
    # Listed candidates, then refinement
    # ------------------------------------------------------------------------

    def size_at(self, group: list, csn_ff: float, step_ps: float = COARSE_STEP_PS, kind: str = "size",
                both: bool = False) -> dict:
        """The size that serves each measurement at this C_SN: listed candidates weakest first, then widths
        refined between bracketing neighbours."""
        served, open_ = {}, list(group)
        verdicts = {item.key: {} for item in group}
        for index in range(max(len(inject.candidates(injection)) for injection in ("nmos", "pmos"))):
            sizes = [(item, inject.candidates(item.one.strike)[index]) for item in open_
                     if index < len(inject.candidates(item.one.strike))]
            if not sizes:
                break
            for tried in self.try_sizes(sizes, csn_ff, step_ps, kind, both):
                key = tried.trial.measurement.key
                verdicts[key][tried.trial.switch] = tried.verdict
                if tried.verdict == SERVED:
                    served[key] = Served(tried, None)
            open_ = [item for item in open_ if item.key not in served]

        bracketed = [(item, brackets(verdicts[item.key], item.one.strike)) for item in open_]
        served.update(self.refine(bracketed, csn_ff, step_ps, "refine" if kind == "size" else f"{kind}-refine",
                                  both))
        return served

    def refine(self, bracketed: list, csn_ff: float, step_ps: float, kind: str, both: bool) -> dict:
        """Log-scale bisection of the width inside each bracket, longest length first, at most
        REFINE_HALVINGS halvings a bracket; the first width that meets the rule is taken."""
        states = [Refining(item, list(found)) for item, found in bracketed if found]
        served = {}
        while True:
            active = [state for state in states if state.next_width() is not None]
            if not active:
                return served
            tried = self.try_sizes([(state.item, state.next_width()) for state in active], csn_ff, step_ps, kind,
                                   both)
            for state, one in zip(active, tried):
                if one.verdict == SERVED:
                    served[state.item.key] = Served(one, state.bracket)
                    state.close()
                else:
                    state.advance(one.verdict)

    def size_ordered(self, ordered: list, csn_ff: float, window: int) -> tuple[dict, object]:
        """size_at over the measurements in the given order, a window at a time.

        Stops after the first window that holds a measurement that neither a listed nor a refined width
        serves, and returns the first such key with the sizes found so far; the key is None when all are served.
        """
        if window < 1:
            raise ValueError(f"window {window!r} must be at least 1")
        served = {}
        for start in range(0, len(ordered), window):
            part = ordered[start:start + window]
            served.update(self.size_at(part, csn_ff))
            missing = [item.key for item in part if item.key not in served]
            if missing:
                return served, missing[0]
        return served, None

    # ------------------------------------------------------------------------
    # Recompute at a tenth of the step ceiling
    # ------------------------------------------------------------------------

    def recompute(self, items: dict, csn_ff: float, sized: dict) -> tuple[dict, dict]:
        """Reruns each chosen size at the fine step and keeps it only where both decks meet the rule.

        A listed size that misses moves to its neighbour, each candidate once; a refined one is refined again
        between the same pair at the fine step; a node with no untried neighbour is sized again over the whole
        list at the fine step. A node that none of these serves is unserved at this C_SN.
        """
        chosen, unserved = {}, {}
        moves = {key: 0 for key in sized}
        tried = {key: {served.tried.trial.switch} for key, served in sized.items()}
        open_ = {key: served.tried.trial.switch for key, served in sized.items()}
        again, exhausted = [], []
        while open_:
            outcomes = self.try_sizes([(items[key], switch) for key, switch in open_.items()], csn_ff,
                                      FINE_STEP_PS, "recompute", both=True)
            following = {}
            for one in outcomes:
                key, switch = one.trial.measurement.key, one.trial.switch
                if one.verdict == SERVED:
                    bracket = sized[key].bracket if switch == sized[key].tried.trial.switch else None
                    chosen[key] = Choice(switch, one.coarse, one.trial, moves[key], False, bracket)
                    continue
                if one.verdict == FAILED:
                    failed = one.trial if one.trial.verdict == FAILED else one.coarse
                    unserved[key] = f"recompute of {switch.text} um failed: {failed.result.error}"
                    continue
                if not inject.listed(switch):
                    again.append(key)
                    continue
                listed = inject.candidates(switch.injection)
                moved = move(listed.index(switch), one.verdict, len(listed))
                if moved is None or listed[moved] in tried[key]:
                    exhausted.append(key)
                    continue
                tried[key].add(listed[moved])
                moves[key] += 1
                following[key] = listed[moved]
            open_ = following

        # refined sizes, refined again between the same pair
        if again:
            found = self.refine([(items[key], [sized[key].bracket]) for key in again], csn_ff, FINE_STEP_PS,
                                "recompute-refine", both=True)
            for key in again:
                if key in found:
                    chosen[key] = found[key].choice(moves[key], resized=False)
                else:
                    unserved[key] = (f"no width between {sized[key].bracket.text} meets the rule in both decks at "
                                     f"C_SN {csn_ff:g} fF at the recompute's step of {FINE_STEP_PS:g} ps")

        # whole list again at the fine step
        if exhausted:
            found = self.size_at([items[key] for key in exhausted], csn_ff, FINE_STEP_PS, "resize", both=True)
            for key in exhausted:
                if key in found:
                    chosen[key] = found[key].choice(moves[key], resized=True)
                else:
                    unserved[key] = (f"no candidate meets the rule in both decks at C_SN {csn_ff:g} fF at the "
                                     f"recompute's step of {FINE_STEP_PS:g} ps after {moves[key]} moves")
        return chosen, unserved


def brackets(verdicts: dict, injection: str) -> list[Bracket]:
    """Neighbouring listed widths of one length whose narrower is late and wider early, longest length first."""
    widths, lengths = inject.listed_sizes(injection)
    found = []
    for length in sorted(lengths, reverse=True):
        for narrow, wide in zip(sorted(widths), sorted(widths)[1:]):
            pair = Bracket(Switch(injection, narrow, length), Switch(injection, wide, length))
            if verdicts.get(pair.narrow) == LATE and verdicts.get(pair.wide) == EARLY:
                found.append(pair)
    return found


def midpoint(narrow_um: float, wide_um: float) -> float | None:
    """Geometric mean of two widths at 0.01 um, or None when no such width lies strictly between them."""
    middle = round(math.sqrt(narrow_um * wide_um), inject.REFINE_DIGITS)
    return middle if narrow_um < middle < wide_um else None


@dataclass
class Refining:
    """One measurement's refinement: its brackets in turn, and the current bounds of the width."""
    item: Measurement
    waiting: list
    bracket: Bracket | None = None
    narrow_um: float = 0.0
    wide_um: float = 0.0
    halvings: int = 0
    width: Switch | None = None

    def next_width(self) -> Switch | None:
        """The width to try next, kept until advance or close; None when every bracket is spent."""
        while self.width is None:
            if self.bracket is None:
                if not self.waiting:
                    return None
                self.bracket = self.waiting.pop(0)
                self.narrow_um, self.wide_um = self.bracket.narrow.width_um, self.bracket.wide.width_um
                self.halvings = 0
            middle = midpoint(self.narrow_um, self.wide_um)
            if self.halvings < inject.REFINE_HALVINGS and middle is not None:
                self.width = Switch(self.bracket.narrow.injection, middle, self.bracket.narrow.length_um)
            else:
                self.bracket = None
        return self.width

    def advance(self, verdict: str) -> None:
        self.halvings += 1
        if verdict == EARLY:
            self.wide_um = self.width.width_um
        elif verdict == LATE:
            self.narrow_um = self.width.width_um
        else:
            self.bracket = None
        self.width = None

    def close(self) -> None:
        self.waiting, self.bracket, self.width = [], None, None


# ----------------------------------------------------------------------------
# Adoption
# ----------------------------------------------------------------------------

def adopt(served_by_csn: dict[float, set]) -> float | None:
    """Least C_SN that serves every measurement that any C_SN serves; None when no C_SN serves them all."""
    servable = set().union(*served_by_csn.values()) if served_by_csn else set()
    if not servable:
        return None
    for csn_ff in sorted(served_by_csn):
        if servable <= served_by_csn[csn_ff]:
            return csn_ff
    return None


def move(index: int, verdict: str, count: int) -> int | None:
    """Neighbouring candidate after a recompute: weaker when too early, stronger when too late."""
    step = -1 if verdict == EARLY else 1
    moved = index + step
    return moved if 0 <= moved < count else None


def decide(served_by_csn: dict, recomputed: dict, settle) -> float:
    """The C_SN adopted after the recompute (architecture 4.3).

    The least C_SN that serves every servable measurement, or else the one that serves the most, the smaller
    on a tie. A C_SN not recomputed yet counts its stepping measurements; it is recomputed, which replaces its
    count, and the choice is made again until it falls on a recomputed C_SN.
    """
    while True:
        csn_ff = adopt(served_by_csn)
        if csn_ff is None:
            csn_ff = max(served_by_csn, key=lambda csn: (len(served_by_csn[csn]), -csn))
        if csn_ff in recomputed:
            return csn_ff
        settle(csn_ff)


def choose(ordered: list, simulation, found: Sizing, window: int) -> None:
    """C_SN ascending with pruning, then the fallback of sizing every C_SN in full (architecture 4.3)."""
    sizer = Sizer(simulation, found)
    items = {item.key: item for item in ordered}
    sized = {}

    def settle(csn_ff):
        chosen, unserved = sizer.recompute(items, csn_ff, sized[csn_ff])
        found.recomputed[csn_ff] = (chosen, unserved)
        found.served_by_csn[csn_ff] = set(chosen)
        return chosen, unserved

    # ascending, abandoned at the first unserved measurement
    for csn_ff in inject.CSN_FF + inject.CSN_EXTRA_FF:
        sized[csn_ff], first = sizer.size_ordered(ordered, csn_ff, window)
        found.served_by_csn[csn_ff] = set(sized[csn_ff])
        found.abandoned[csn_ff] = first
        if first is not None:
            continue
        chosen, unserved = settle(csn_ff)
        if not unserved:
            found.csn_ff, found.chosen = csn_ff, chosen
            return

    # every C_SN in full
    for csn_ff in sized:
        if found.abandoned[csn_ff] is None:
            continue
        tried = {trial.measurement.key for kind, trial in found.log if kind == "size" and trial.csn_ff == csn_ff}
        sized[csn_ff].update(sizer.size_at([item for item in ordered if item.key not in tried], csn_ff))
        found.served_by_csn[csn_ff] = set(sized[csn_ff])

    # adoption on recomputed counts
    csn_ff = decide(found.served_by_csn, found.recomputed, settle)
    found.csn_ff, found.chosen = csn_ff, found.recomputed[csn_ff][0]
    found.unserved.update(found.recomputed[csn_ff][1])


def size(simulation, loops: dict, supplies, de_qcrit: dict, window: int = SIZING_WINDOW) -> Sizing:
    """Characterises the chains, sizes every measurement and adopts one C_SN after its recompute."""
    items   = {item.key: item for item in measurements(loops, supplies)}
    ordered = descending(list(items.values()), de_qcrit)
    found   = Sizing(characterise(simulation, supplies), None)
    choose(ordered, simulation, found, window)
    for key in items:
        if key not in found.chosen and key not in found.unserved:
            found.unserved[key] = unserved_reason(key, found)
    return found


def descending(items: list, de_qcrit: dict) -> list:
    """Measurements in descending order of their double-exponential Qcrit, ties by key."""
    missing = [item.label for item in items if item.key not in de_qcrit]
    if missing:
        raise SizingError(f"no double-exponential Qcrit to order the sizing by: {', '.join(missing)}")
    return sorted(items, key=lambda item: (-de_qcrit[item.key], item.key))


def read_de_qcrit(path: Path) -> dict:
    """Double-exponential Qcrit by measurement key, from a written supply table."""
    found = {}
    records = read_records(path, ["cell", "role", "state", "vdd_v", "qcrit_fc"], SizingError,
                           hint="; run python -m siqra study --scope full")
    for where, row in records:
        key = record_key(where, row)
        if key in found:
            raise SizingError(f"{where}: {key} is listed twice")
        found[key] = _positive(where, row, "qcrit_fc")
    return found


def unserved_reason(key: tuple, found: Sizing) -> str:
    """Where a measurement was served, and what every width reached at the adopted C_SN in the stepping deck."""
    served_at = [f"{csn:g}" for csn, keys in sorted(found.served_by_csn.items()) if key in keys]
    trials = [trial for kind, trial in found.log if kind in ("size", "refine") and trial.measurement.key == key
              and trial.csn_ff == found.csn_ff]
    reached_text = "; ".join(f"{trial.switch.text} um{'' if inject.listed(trial.switch) else ' refined'}: "
                             f"{reached(trial)}" for trial in trials)
    where = f"served only at C_SN {', '.join(served_at)} fF" if served_at else "served at no C_SN"
    return f"{where}; at the adopted {found.csn_ff:g} fF: {reached_text or 'not tried'}"


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def pass_rows(passes: dict) -> list[dict]:
    rows = []
    for (injection, vdd, width, length), found in sorted(passes.items(), key=lambda item: (
            item[0][0], -float(item[0][1]), width_order(item[0]))):
        rows.append({
            "injection":      injection,
            "vdd_v":          vdd,
            "chain_supply_v": vdd if injection == "nmos" else f"{inject.VCC_H_V:g}",
            "switch_w_um":    f"{width:g}",
            "switch_l_um":    f"{length:g}",
            "w_pass_ps":      f"{found.w_pass_ps:.3f}",
            "on_pass_ps":     f"{found.on_pass_ps:.3f}",
            "peak_v":         f"{found.peak_v:.3f}",
            "deck_sha":       found.deck_sha,
        })
    return rows


def width_order(key: tuple) -> tuple:
    injection, _, width, length = key
    return (Switch(injection, width, length).ratio, width)


def sizing_rows(found: Sizing, items: dict) -> list[dict]:
    rows = []
    for key in sorted(found.chosen, key=lambda key: (key[0], -float(key[3]), key[1], -key[2])):
        choice = found.chosen[key]
        item   = items[key]
        found_pass = found.passes[pass_key(item.one.strike, item.vdd, choice.switch)]
        rows.append({
            "cell":             item.entry.spec.name,
            "loop":             item.one.loop.name,
            "role":             item.one.node.role,
            "net":              item.one.node.net,
            "state":            item.one.state,
            "strike":           item.one.strike,
            "vdd_v":            f"{item.vdd:.2f}",
            "csn_ff":           f"{found.csn_ff:g}",
            "switch_w_um":      f"{choice.switch.width_um:g}",
            "switch_l_um":      f"{choice.switch.length_um:g}",
            "vcch_v":           f"{inject.VCC_H_V:g}",
            "w_pass_ps":        f"{found_pass.w_pass_ps:.3f}",
            "on_pass_ps":       f"{found_pass.on_pass_ps:.3f}",
            "least_on_ps":      f"{choice.coarse.least_on_ps:.3f}",
            "recomputed_on_ps": f"{choice.fine.least_on_ps:.3f}",
            "moves":            choice.moves,
            "resized":          int(choice.resized),
            "refined_between":  (f"{choice.bracket.narrow.text} {choice.bracket.wide.text}"
                                 if not inject.listed(choice.switch) else ""),
            "deck_sha":         choice.fine.result.deck_sha,
        })
    return rows


def log_rows(found: Sizing) -> list[dict]:
    """Every trial in the order run, with its pass, cache hit and time: the run's own log."""
    rows = []
    for kind, trial in found.log:
        item, result = trial.measurement, trial.result
        on_pass = found.passes[pass_key(item.one.strike, item.vdd, trial.switch)].on_pass_ps
        least = trial.least_on_ps
        rows.append({
            "pass": kind, "cell": item.entry.spec.name, "role": item.one.node.role, "state": item.one.state,
            "strike": item.one.strike, "vdd_v": f"{item.vdd:.2f}", "csn_ff": f"{trial.csn_ff:g}",
            "switch_w_um": f"{trial.switch.width_um:g}", "switch_l_um": f"{trial.switch.length_um:g}",
            "t_step_ps": f"{trial.t_step_ps:g}", "on_pass_ps": f"{on_pass:.3f}",
            "least_on_ps": f"{least:.3f}" if least else "", "verdict": trial.verdict,
            "cached": int(result.cached), "seconds": f"{result.seconds:.2f}", "transients": result.transients,
            "error": result.error, "deck_sha": result.deck_sha,
        })
    return rows


def outcome_rows(found: Sizing) -> list[dict]:
    """One row for each distinct trial: how its deck ended, which is all that the sizing's decisions read,
    and the hash of the deck that made it."""
    rows = {}
    for _, trial in found.log:
        item, result = trial.measurement, trial.result
        key = trial_key(item.key, trial.csn_ff, trial.switch, trial.t_step_ps)
        rows.setdefault(key, {
            "cell": item.entry.spec.name, "role": item.one.node.role, "state": item.one.state,
            "strike": item.one.strike, "vdd_v": f"{item.vdd:.2f}", "csn_ff": f"{trial.csn_ff:g}",
            "switch_w_um": f"{trial.switch.width_um:g}", "switch_l_um": f"{trial.switch.length_um:g}",
            "t_step_ps": f"{trial.t_step_ps:g}", "ended": result.ended,
            "on_ps": "" if result.on_ps is None else f"{result.on_ps:.3f}", "error": result.error,
            "deck_sha": result.deck_sha,
        })
    return [rows[key] for key in sorted(rows, key=outcome_order)]


def outcome_order(key: tuple) -> tuple:
    cell, role, state, vdd, csn, width, length, step = key
    return (cell, role, state, -float(vdd), float(csn), -float(length), float(width), -float(step))


def write_sizing(found: Sizing, loops: dict, supplies, folder: Path) -> None:
    items = {item.key: item for item in measurements(loops, supplies)}
    write_csv(folder / "injector_pass.csv", PASS_COLUMNS, pass_rows(found.passes))
    write_csv(folder / "sc_sizing.csv", SIZING_COLUMNS, sizing_rows(found, items))
    write_csv(folder / "sc_trials.csv", OUTCOME_COLUMNS, outcome_rows(found))
    write_csv(folder / "sc_sizing_log.csv", LOG_COLUMNS, log_rows(found))
    write_csv(folder / "sc_sizing_csn.csv", CSN_COLUMNS, csn_rows(found, items))
    write_csv(folder / "sc_unserved.csv", UNSERVED_COLUMNS, [
        {"cell": key[0], "role": key[1], "net": items[key].one.node.net, "state": key[2],
         "strike": items[key].one.strike, "vdd_v": key[3], "reason": reason}
        for key, reason in sorted(found.unserved.items())
    ])


def short_key(items: dict, key: tuple) -> str:
    return f"{items[key].entry.spec.short}/{key[1]}/{key[2]}/{key[3]}"


def csn_rows(found: Sizing, items: dict) -> list[dict]:
    rows = []
    for csn, keys in sorted(found.served_by_csn.items()):
        tried = {trial.measurement.key for kind, trial in found.log if kind == "size" and trial.csn_ff == csn}
        first = found.abandoned.get(csn)
        recomputed = found.recomputed.get(csn, ({}, {}))[1]
        rows.append({
            "csn_ff":             f"{csn:g}",
            "measurements":       len(items),
            "tried":              len(tried),
            "served":             len(keys),
            "abandoned_at":       short_key(items, first) if first else "",
            "recompute_unserved": " ".join(short_key(items, key) for key in sorted(recomputed)),
        })
    return rows


# ----------------------------------------------------------------------------
# Reading the committed sizing
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Adopted:
    """One measurement's committed size, with the W_pass of its chain."""
    csn_ff: float
    switch: Switch
    vcch_v: float
    w_pass_ps: float
    on_pass_ps: float


def _read(path: Path, columns: list[str]) -> list[tuple[str, dict]]:
    return read_records(path, columns, SizingError, hint="; run python -m siqra size and commit its files")


def _positive(where: str, row: dict, column: str) -> float:
    value = _number(where, row, column)
    if value <= 0:
        raise SizingError(f"{where}: {column} {row[column].strip()!r} is not a positive number")
    return value


def record_key(where: str, row: dict) -> tuple:
    """Measurement key of a written row: cell, role, stored state and supply."""
    state = (row["state"] or "").strip()
    if state not in ("0", "1"):
        raise SizingError(f"{where}: state {state!r} is neither 0 nor 1")
    return ((row["cell"] or "").strip(), (row["role"] or "").strip(), int(state),
            f"{_positive(where, row, 'vdd_v'):.2f}")


def read_passes(folder: Path) -> dict:
    """W_pass rows of the committed sizing by injection, supply and switch; a size off the grid fails."""
    passes = {}
    for where, row in _read(folder / "injector_pass.csv", PASS_COLUMNS):
        injection = (row["injection"] or "").strip()
        if injection not in ("nmos", "pmos"):
            raise SizingError(f"{where}: injection {injection!r} is neither nmos nor pmos")
        switch = Switch(injection, _positive(where, row, "switch_w_um"), _positive(where, row, "switch_l_um"))
        if not inject.on_grid(switch):
            raise SizingError(f"{where}: switch {switch.text} um is neither a {injection} candidate nor a width "
                              f"refined between two of them")
        key = pass_key(injection, _positive(where, row, "vdd_v"), switch)
        if key in passes:
            raise SizingError(f"{where}: {injection} {switch.text} um at {key[1]} V is listed twice")
        passes[key] = Pass(_positive(where, row, "w_pass_ps"), _positive(where, row, "on_pass_ps"),
                           _number(where, row, "peak_v"), (row["deck_sha"] or "").strip(), where)
    return passes


def read_adopted(folder: Path) -> tuple[dict, dict]:
    """The committed sizing by measurement key, and the committed reasons of unserved measurements."""
    passes = read_passes(folder)
    adopted, path = {}, folder / "sc_sizing.csv"
    sizes = set()
    for where, row in _read(path, SIZING_COLUMNS):
        key    = record_key(where, row)
        strike_type = strike_of(where, row)
        switch = Switch(strike_type, _positive(where, row, "switch_w_um"), _positive(where, row, "switch_l_um"))
        if not inject.on_grid(switch):
            raise SizingError(f"{where}: switch {switch.text} um is neither a {strike_type} candidate nor a width "
                              f"refined between two of them")
        chain = passes.get(pass_key(strike_type, float(key[3]), switch))
        if chain is None:
            raise SizingError(f"{where}: no W_pass of {strike_type} {switch.text} um at {key[3]} V "
                              f"in injector_pass.csv")
        w_pass, on_pass = _positive(where, row, "w_pass_ps"), _positive(where, row, "on_pass_ps")
        if (w_pass, on_pass) != (chain.w_pass_ps, chain.on_pass_ps):
            raise SizingError(f"{where}: W_pass {w_pass:g} ps and on-time {on_pass:g} ps differ from "
                              f"injector_pass.csv")
        if key in adopted:
            raise SizingError(f"{where}: {key} is listed twice")
        csn_ff = _positive(where, row, "csn_ff")
        sizes.add(csn_ff)
        adopted[key] = Adopted(csn_ff, switch, _positive(where, row, "vcch_v"), w_pass, on_pass)
    if len(sizes) > 1:
        raise SizingError(f"{path} holds more than one C_SN: {sorted(sizes)}")

    unserved, path = {}, folder / "sc_unserved.csv"
    for where, row in _read(path, UNSERVED_COLUMNS):
        key = record_key(where, row)
        if key in adopted:
            raise SizingError(f"{where}: {key} is both sized and unserved")
        unserved[key] = (row["reason"] or "").strip()
    return adopted, unserved


def strike_of(where: str, row: dict) -> str:
    """The strike type of a written row, which its stored state decides."""
    strike_type, state = (row["strike"] or "").strip(), (row["state"] or "").strip()
    if (strike_type, state) not in (("nmos", "1"), ("pmos", "0")):
        raise SizingError(f"{where}: strike {strike_type!r} does not go with state {state!r}")
    return strike_type


def _number(where: str, row: dict, column: str) -> float:
    text = (row.get(column) or "").strip()
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{where}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SizingError(f"{where}: {column} {text!r} is not a finite number")
    return value


def read_outcomes(path: Path) -> dict:
    """Committed trial outcomes by measurement, C_SN, switch and step ceiling."""
    found = {}
    for where, row in _read(path, OUTCOME_COLUMNS):
        measurement = record_key(where, row)
        strike_type = strike_of(where, row)
        switch  = Switch(strike_type, _positive(where, row, "switch_w_um"), _positive(where, row, "switch_l_um"))
        step_ps = _positive(where, row, "t_step_ps")
        if step_ps not in (COARSE_STEP_PS, FINE_STEP_PS):
            raise SizingError(f"{where}: step ceiling {step_ps:g} ps is neither the stepping deck's nor the "
                              f"recompute's")
        ended, error = (row["ended"] or "").strip(), (row["error"] or "").strip()
        if ended not in (UPSET, UPSET_AT_PASS, HELD, FAILED):
            raise SizingError(f"{where}: ended {ended!r} is none of {UPSET}, {UPSET_AT_PASS}, {HELD}, {FAILED}")
        if (ended == FAILED) != bool(error):
            raise SizingError(f"{where}: a failed trial must give its error, and only a failed one")
        on_ps = None if ended == FAILED else _positive(where, row, "on_ps")
        key = trial_key(measurement, _positive(where, row, "csn_ff"), switch, step_ps)
        if key in found:
            raise SizingError(f"{where}: trial {'/'.join(map(str, key))} is listed twice")
        found[key] = Result(ended, on_ps, error=error, deck_sha=(row["deck_sha"] or "").strip(), where=where)
    return found


# ----------------------------------------------------------------------------
# Sizing derived again from the committed outcomes
# ----------------------------------------------------------------------------

def derive(loops: dict, supplies, de_qcrit: dict, committed: Path, out: Path, kit: Kit | None = None) -> Sizing:
    """Runs the sizing loop on the committed outcomes and holds each derived file equal to the committed one;
    with the kit, every trial's deck is rendered again and held to its committed hash as well."""
    render = Ngspice(kit, 1, Cache()) if kit is not None else None
    simulation = Recorded(read_passes(committed), read_outcomes(committed / "sc_trials.csv"), render)
    found = size(simulation, loops, supplies, de_qcrit)
    write_sizing(found, loops, supplies, out)
    for name in DERIVED_FILES:
        first, second = (committed / name).read_text().splitlines(), (out / name).read_text().splitlines()
        for number, (left, right) in enumerate(zip(first, second), 1):
            if left != right:
                raise SizingError(f"{committed / name}:{number} differs from the sizing derived now, "
                                  f"{out / name}:{number}: {left!r} against {right!r}")
        if len(first) != len(second):
            raise SizingError(f"{committed / name} holds {len(first)} lines and the sizing derived now "
                              f"{len(second)}")
    return found
