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

# Measurements sized at once, per worker, before a C_SN can be abandoned.
SIZING_WINDOW = 2

PASS_COLUMNS = [
    "injection", "vdd_v", "chain_supply_v", "switch_w_um", "switch_l_um", "w_pass_ps", "on_pass_ps",
    "peak_v", "deck_sha",
]

SIZING_COLUMNS = [
    "cell", "loop", "role", "net", "state", "strike", "vdd_v", "csn_ff", "switch_w_um", "switch_l_um",
    "vcch_v", "w_pass_ps", "on_pass_ps", "least_on_ps", "recomputed_on_ps", "moves", "resized", "deck_sha",
]

TRIAL_COLUMNS = [
    "pass", "cell", "role", "state", "strike", "vdd_v", "csn_ff", "switch_w_um", "switch_l_um", "t_step_ps",
    "on_pass_ps", "least_on_ps", "verdict", "cached", "seconds", "transients", "error", "deck_sha",
]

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
# Injector characterisation (W_pass)
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Pass:
    w_pass_ps: float
    on_pass_ps: float
    peak_v: float
    deck_sha: str


def characterise(kit: Kit, supplies, workers: int, cache: Cache, process: str = "tt") -> dict:
    """W_pass of the chain for every switch candidate at every supply."""
    identity, models = ngspice.header_lines(kit, process), ngspice.model_lines(kit, process)
    planned = []
    for vdd in supplies:
        for injection in ("nmos", "pmos"):
            for switch in inject.candidates(injection):
                deck  = inject.render_pass(switch, vdd, identity, models, process)
                label = f"W_pass {injection} {switch.text} um {vdd:.2f} V"
                planned.append((pass_key(injection, vdd, switch), Job(label, deck, process, inject.parse_pass)))
    outcomes = run_jobs([job for _, job in planned], kit, workers, cache, title="injector characterisation")
    failed = [f"{outcome.job.label}: {outcome.error}" for outcome in outcomes if not outcome.ok]
    if failed:
        raise SizingError("injector characterisation failed: " + "; ".join(failed))
    return {key: Pass(outcome.value.w_pass_ps, outcome.value.on_pass_ps, outcome.value.at_pass.peak_v,
                      outcome.job.sha)
            for (key, _), outcome in zip(planned, outcomes)}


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


def width_order(key: tuple) -> float:
    injection, _, width, length = key
    return Switch(injection, width, length).ratio


# ----------------------------------------------------------------------------
# Sizing trials
# ----------------------------------------------------------------------------

@dataclass
class Trial:
    measurement: Measurement
    csn_ff: float
    switch: Switch
    t_step_ps: float
    outcome: Outcome | None = None
    verdict: str = ""

    @property
    def least_on_ps(self) -> float | None:
        if self.outcome is None or not self.outcome.ok:
            return None
        return self.outcome.value.least_on_ps


def trial_job(kit: Kit, trial: Trial, passes: dict, process: str = "tt") -> Job:
    one, entry = trial.measurement.one, trial.measurement.entry
    found = passes[pass_key(one.strike, trial.measurement.vdd, trial.switch)]
    conditions = strike.Conditions(vdd=trial.measurement.vdd)
    deck = inject.render_size(entry.netlist, entry.spec, one, conditions, ngspice.header_lines(kit, process),
                              ngspice.model_lines(kit, process), trial.switch, trial.csn_ff, found.w_pass_ps,
                              trial.t_step_ps)
    label = (f"sizing {trial.measurement.label} C_SN {trial.csn_ff:g} fF {trial.switch.text} um "
             f"step {trial.t_step_ps:g} ps")
    return Job(label, deck, process, inject.parse_size)


def judge(trial: Trial, passes: dict) -> str:
    """The rule's verdict on a finished trial; a failed run serves nothing."""
    if not trial.outcome.ok:
        return "error"
    result = trial.outcome.value
    on_pass = passes[pass_key(trial.measurement.one.strike, trial.measurement.vdd, trial.switch)].on_pass_ps
    if result.upset_at_pass:
        return EARLY
    return inject.on_time_rule(result.least_on_ps, on_pass)


def run_trials(kit: Kit, trials: list[Trial], passes: dict, workers: int, cache: Cache, title: str) -> None:
    jobs = [trial_job(kit, trial, passes) for trial in trials]
    for trial, outcome in zip(trials, run_jobs(jobs, kit, workers, cache, title=title)):
        trial.outcome = outcome
        trial.verdict = judge(trial, passes)


def size_at(chosen: list, csn_ff: float, run, log: list, step_ps: float = inject.T_STEP_PS,
            kind: str = "size") -> dict:
    """Candidate index that serves each measurement at this C_SN, trying candidates weakest first.

    run(trials, title) simulates the trials and sets each one's outcome and verdict.
    """
    served, open_ = {}, list(chosen)
    for index in range(max(len(inject.candidates(kind_)) for kind_ in ("nmos", "pmos"))):
        trials = [Trial(item, csn_ff, inject.candidates(item.one.strike)[index], step_ps)
                  for item in open_ if index < len(inject.candidates(item.one.strike))]
        if not trials:
            break
        run(trials, f"{kind} at C_SN {csn_ff:g} fF, candidate {index + 1}")
        log.extend((kind, trial) for trial in trials)
        for trial in trials:
            if trial.verdict == SERVED:
                served[trial.measurement.key] = index
        open_ = [item for item in open_ if item.key not in served]
    return served


def size_ordered(ordered: list, csn_ff: float, run, log: list, window: int) -> tuple[dict, object]:
    """size_at over the measurements in the given order, a window at a time.

    Stops after the first window that holds a measurement no candidate serves, and returns the
    first such measurement's key with the indices found so far; the key is None when all are served.
    """
    if window < 1:
        raise ValueError(f"window {window!r} must be at least 1")
    served = {}
    for start in range(0, len(ordered), window):
        part = ordered[start:start + window]
        served.update(size_at(part, csn_ff, run, log))
        missing = [item.key for item in part if item.key not in served]
        if missing:
            return served, missing[0]
    return served, None


# ----------------------------------------------------------------------------
# Adoption and recompute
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


@dataclass
class Sizing:
    passes: dict
    csn_ff: float | None
    chosen: dict = field(default_factory=dict)         # key -> Choice
    unserved: dict = field(default_factory=dict)       # key -> reason
    served_by_csn: dict = field(default_factory=dict)  # C_SN -> keys served at the sizing step
    abandoned: dict = field(default_factory=dict)      # C_SN -> first unserved key, or None
    recomputed: dict = field(default_factory=dict)     # C_SN -> (chosen, unserved) of its recompute
    log: list = field(default_factory=list)


@dataclass(frozen=True)
class Choice:
    switch: Switch
    coarse: Trial | None
    fine: Trial
    moves: int
    resized: bool


def recompute(items: dict, csn_ff: float, indices: dict, coarse: dict, run, log: list):
    """Reruns each chosen size at a tenth of the step ceiling, moving a failing node to its neighbour.

    Each candidate is tried once; a node whose needed neighbour is missing or tried is sized again over
    the whole list at the fine step, and one that none serves there is unserved at this C_SN.
    """
    chosen, unserved, moves = {}, {}, {key: 0 for key in indices}
    tried = {key: {index} for key, index in indices.items()}
    open_, exhausted = dict(indices), []
    fine_step = inject.T_STEP_PS * inject.RECOMPUTE_SHARE
    while open_:
        trials = [Trial(items[key], csn_ff, inject.candidates(items[key].one.strike)[index], fine_step)
                  for key, index in open_.items()]
        run(trials, f"recompute at C_SN {csn_ff:g} fF")
        log.extend(("recompute", trial) for trial in trials)
        following = {}
        for trial in trials:
            key, index = trial.measurement.key, open_[trial.measurement.key]
            if trial.verdict == SERVED:
                chosen[key] = Choice(trial.switch, coarse.get((key, index)), trial, moves[key], False)
                continue
            if trial.verdict == "error":
                unserved[key] = f"recompute of {trial.switch.text} um failed: {trial.outcome.error}"
                continue
            moved = move(index, trial.verdict, len(inject.candidates(trial.measurement.one.strike)))
            if moved is None or moved in tried[key]:
                exhausted.append(key)
                continue
            tried[key].add(moved)
            moves[key] += 1
            following[key] = moved
        open_ = following

    # whole list again at the fine step
    if exhausted:
        trials_before = len(log)
        again = size_at([items[key] for key in exhausted], csn_ff, run, log, fine_step, "resize")
        for key in exhausted:
            if key in again:
                index = again[key]
                fine = next(trial for kind, trial in log[trials_before:]
                            if trial.measurement.key == key and trial.verdict == SERVED)
                chosen[key] = Choice(fine.switch, coarse.get((key, index)), fine, moves[key], True)
            else:
                unserved[key] = (f"no candidate meets the rule at C_SN {csn_ff:g} fF at the recompute's step of "
                                 f"{fine_step:g} ps after {moves[key]} moves")
    return chosen, unserved


def reached(trial: Trial) -> str:
    if trial.outcome is None or not trial.outcome.ok:
        return f"error: {trial.outcome.error if trial.outcome else 'not run'}"
    result = trial.outcome.value
    if result.upset_at_pass:
        return f"upset at W_pass, on-time {result.runs[0].on_ps:.1f} ps"
    if result.least_on_ps is None:
        return f"held at on-time {result.runs[-1].on_ps:.1f} ps"
    return f"least upsetting on-time {result.least_on_ps:.1f} ps"


def coarse_trials(log: list, csn_ff: float) -> dict:
    found = {}
    for kind, trial in log:
        if trial.csn_ff == csn_ff and kind == "size":
            index = inject.candidates(trial.measurement.one.strike).index(trial.switch)
            found[(trial.measurement.key, index)] = trial
    return found


def choose(ordered: list, run, found: Sizing, window: int) -> None:
    """C_SN ascending with pruning, then the fallback of sizing every C_SN in full (architecture 4.3)."""
    items = {item.key: item for item in ordered}
    indices_by_csn = {}

    def settle(csn_ff):
        chosen, unserved = recompute(items, csn_ff, indices_by_csn[csn_ff], coarse_trials(found.log, csn_ff),
                                     run, found.log)
        found.recomputed[csn_ff] = (chosen, unserved)
        found.served_by_csn[csn_ff] = set(chosen)
        return chosen, unserved

    # ascending, abandoned at the first unserved measurement
    for csn_ff in inject.CSN_FF + inject.CSN_EXTRA_FF:
        indices, first = size_ordered(ordered, csn_ff, run, found.log, window)
        indices_by_csn[csn_ff] = indices
        found.served_by_csn[csn_ff] = set(indices)
        found.abandoned[csn_ff] = first
        if first is not None:
            continue
        chosen, unserved = settle(csn_ff)
        if not unserved:
            found.csn_ff, found.chosen = csn_ff, chosen
            return

    # every C_SN in full
    for csn_ff in indices_by_csn:
        if found.abandoned[csn_ff] is None:
            continue
        tried = {trial.measurement.key for kind, trial in found.log if kind == "size" and trial.csn_ff == csn_ff}
        rest = [item for item in ordered if item.key not in tried]
        indices_by_csn[csn_ff].update(size_at(rest, csn_ff, run, found.log))
        found.served_by_csn[csn_ff] = set(indices_by_csn[csn_ff])

    # adoption, again without the recompute's unserved nodes
    while True:
        csn_ff = adopt(found.served_by_csn)
        if csn_ff is None:
            csn_ff = max(found.served_by_csn, key=lambda csn: (len(found.served_by_csn[csn]), -csn))
        if csn_ff in found.recomputed:
            found.csn_ff, found.chosen = csn_ff, found.recomputed[csn_ff][0]
            found.unserved.update(found.recomputed[csn_ff][1])
            return
        settle(csn_ff)


def size(kit: Kit, loops: dict, supplies, workers: int, cache: Cache, de_qcrit: dict,
         window: int | None = None) -> Sizing:
    """Characterises the chains, sizes every measurement and adopts one C_SN after its recompute."""
    items   = {item.key: item for item in measurements(loops, supplies)}
    ordered = descending(list(items.values()), de_qcrit)
    passes  = characterise(kit, supplies, workers, cache)
    found   = Sizing(passes, None)

    def run(trials, title):
        run_trials(kit, trials, passes, workers, cache, title)

    choose(ordered, run, found, window or SIZING_WINDOW * workers)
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
    served_at = [f"{csn:g}" for csn, keys in sorted(found.served_by_csn.items()) if key in keys]
    trials = [trial for kind, trial in found.log if kind == "size" and trial.measurement.key == key
              and trial.csn_ff == found.csn_ff]
    reached_text = "; ".join(f"{trial.switch.text} um: {reached(trial)}" for trial in trials)
    where = f"served only at C_SN {', '.join(served_at)} fF" if served_at else "served at no C_SN"
    return f"{where}; at the adopted {found.csn_ff:g} fF: {reached_text or 'not tried'}"


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def sizing_rows(found: Sizing, items: dict) -> list[dict]:
    rows = []
    for key in sorted(found.chosen, key=lambda key: (key[0], -float(key[3]), key[1], -key[2])):
        choice = found.chosen[key]
        switch, coarse, fine = choice.switch, choice.coarse, choice.fine
        item  = items[key]
        found_pass = found.passes[pass_key(item.one.strike, item.vdd, switch)]
        rows.append({
            "cell":             item.entry.spec.name,
            "loop":             item.one.loop.name,
            "role":             item.one.node.role,
            "net":              item.one.node.net,
            "state":            item.one.state,
            "strike":           item.one.strike,
            "vdd_v":            f"{item.vdd:.2f}",
            "csn_ff":           f"{found.csn_ff:g}",
            "switch_w_um":      f"{switch.width_um:g}",
            "switch_l_um":      f"{switch.length_um:g}",
            "vcch_v":           f"{inject.VCC_H_V:g}",
            "w_pass_ps":        f"{found_pass.w_pass_ps:.3f}",
            "on_pass_ps":       f"{found_pass.on_pass_ps:.3f}",
            "least_on_ps":      f"{coarse.least_on_ps:.3f}" if coarse and coarse.least_on_ps else "",
            "recomputed_on_ps": f"{fine.least_on_ps:.3f}",
            "moves":            choice.moves,
            "resized":          int(choice.resized),
            "deck_sha":         fine.outcome.job.sha,
        })
    return rows


def trial_rows(found: Sizing) -> list[dict]:
    rows = []
    for kind, trial in found.log:
        item = trial.measurement
        on_pass = found.passes[pass_key(item.one.strike, item.vdd, trial.switch)].on_pass_ps
        least = trial.least_on_ps
        rows.append({
            "pass": kind, "cell": item.entry.spec.name, "role": item.one.node.role, "state": item.one.state,
            "strike": item.one.strike, "vdd_v": f"{item.vdd:.2f}", "csn_ff": f"{trial.csn_ff:g}",
            "switch_w_um": f"{trial.switch.width_um:g}", "switch_l_um": f"{trial.switch.length_um:g}",
            "t_step_ps": f"{trial.t_step_ps:g}", "on_pass_ps": f"{on_pass:.3f}",
            "least_on_ps": f"{least:.3f}" if least else "", "verdict": trial.verdict,
            "cached": int(trial.outcome.cached), "seconds": f"{trial.outcome.seconds:.2f}",
            "transients": len(trial.outcome.value.runs) if trial.outcome.ok else "",
            "error": trial.outcome.error or "", "deck_sha": trial.outcome.job.sha,
        })
    return rows


def write_sizing(found: Sizing, loops: dict, supplies, folder: Path) -> None:
    items = {item.key: item for item in measurements(loops, supplies)}
    write_csv(folder / "injector_pass.csv", PASS_COLUMNS, pass_rows(found.passes))
    write_csv(folder / "sc_sizing.csv", SIZING_COLUMNS, sizing_rows(found, items))
    write_csv(folder / "sc_sizing_trials.csv", TRIAL_COLUMNS, trial_rows(found))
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
    text = (row.get(column) or "").strip()
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{where}: {column} {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}: {column} {text!r} is not a positive number")
    return value


def record_key(where: str, row: dict) -> tuple:
    """Measurement key of a written row: cell, role, stored state and supply."""
    state = (row["state"] or "").strip()
    if state not in ("0", "1"):
        raise SizingError(f"{where}: state {state!r} is neither 0 nor 1")
    return ((row["cell"] or "").strip(), (row["role"] or "").strip(), int(state),
            f"{_positive(where, row, 'vdd_v'):.2f}")


def read_adopted(folder: Path) -> tuple[dict, dict]:
    """The committed sizing by measurement key, and the committed reasons of unserved measurements."""
    passes = {}
    path = folder / "injector_pass.csv"
    for where, row in _read(path, PASS_COLUMNS):
        injection = (row["injection"] or "").strip()
        if injection not in ("nmos", "pmos"):
            raise SizingError(f"{where}: injection {injection!r} is neither nmos nor pmos")
        key = (injection, f"{_positive(where, row, 'vdd_v'):.2f}",
               _positive(where, row, "switch_w_um"), _positive(where, row, "switch_l_um"))
        if key in passes:
            raise SizingError(f"{where}: {key} is listed twice")
        passes[key] = (_positive(where, row, "w_pass_ps"), _positive(where, row, "on_pass_ps"))

    adopted, path = {}, folder / "sc_sizing.csv"
    sizes = set()
    for where, row in _read(path, SIZING_COLUMNS):
        strike_type, state = (row["strike"] or "").strip(), (row["state"] or "").strip()
        if (strike_type, state) not in (("nmos", "1"), ("pmos", "0")):
            raise SizingError(f"{where}: strike {strike_type!r} does not go with state {state!r}")
        vdd    = _positive(where, row, "vdd_v")
        switch = Switch(strike_type, _positive(where, row, "switch_w_um"),
                        _positive(where, row, "switch_l_um"))
        if switch not in inject.candidates(strike_type):
            raise SizingError(f"{where}: switch {switch.text} um is no {strike_type} candidate")
        chain = passes.get(pass_key(strike_type, vdd, switch))
        if chain is None:
            raise SizingError(f"{where}: no W_pass of {strike_type} {switch.text} um at {vdd:.2f} V "
                              f"in injector_pass.csv")
        w_pass, on_pass = _positive(where, row, "w_pass_ps"), _positive(where, row, "on_pass_ps")
        if (w_pass, on_pass) != chain:
            raise SizingError(f"{where}: W_pass {w_pass:g} ps and on-time {on_pass:g} ps differ from "
                              f"injector_pass.csv")
        key = ((row["cell"] or "").strip(), (row["role"] or "").strip(), int(state), f"{vdd:.2f}")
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
