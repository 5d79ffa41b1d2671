# ----------------------------------------------------------------------------
# study.py: plans, runs and tabulates a Qcrit study
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

from . import design, inject, ngspice, nodes, pending, report, sizing, strike, summary, sweep
from .cells import (CI_CELLS, STUDY_CELLS, CellSpec, drive_of, family_cells, family_study_cell,
                    library_cell, study_cell)
from .decks import environment
from .kit import Kit, supply_grid
from .netlist import Netlist, NetlistError, read_extracted
from .pending import NO_VALUE_COLUMNS
from .pool import Cache, Job, MeasureError, Outcome, run_jobs
from .report import significant, write_csv

NOMINAL = strike.Conditions()

SCOPES = {
    "sample": {"cells": CI_CELLS,           "supplies": (1.80, 1.28)},
    "full":   {"cells": tuple(STUDY_CELLS), "supplies": None},
}

DE_COLUMNS = [
    "cell", "loop", "role", "net", "partner_net", "state", "strike", "vector", "netlist",
    "process", "temp_c", "vdd_v", "tau_r_ps", "tau_f_ps", "load_pin", "load_ff",
    "qcrit_fc", "q_low_fc", "q_high_fc", "q_delivered_fc", "v_extreme_v", "beyond_rail_v", "marked",
    "deck_sha",
]

RUN_COLUMNS = ["label", "deck_sha", "cached", "seconds", "transients", "transient_seconds", "error"]


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Node search
# ----------------------------------------------------------------------------

@dataclass
class CellLoops:
    spec: CellSpec
    netlist: Netlist | None = None
    loops: list[nodes.Loop] = field(default_factory=list)
    seen: dict = field(default_factory=dict)
    unsolved: list = field(default_factory=list)
    error: str | None = None


def search_jobs(kit: Kit, spec: CellSpec, netlist, conditions: strike.Conditions = NOMINAL):
    identity = ngspice.header_lines(kit, conditions.process)
    models   = ngspice.model_lines(kit, conditions.process)
    jobs = []
    for vector in nodes.vectors(nodes.input_pins(netlist, spec)):
        deck = nodes.render_vector_deck(environment(), netlist, spec, vector, identity, models,
                                        conditions.process, conditions.vdd, conditions.temp_c)
        label = f"{spec.short} node search {nodes.vector_text(vector)}"
        jobs.append((vector, Job(label, deck, conditions.process, nodes.parse_op)))
    return jobs


def search_cells(kit: Kit, cells, workers: int, cache: Cache, conditions: strike.Conditions = NOMINAL,
                 runs=None) -> dict[str, CellLoops]:
    """Loops of each (spec, netlist) pair; a cell that fails carries its error instead."""
    found, planned = {}, []
    for spec, netlist in cells:
        found[spec.name] = CellLoops(spec, netlist)
        try:
            planned.append((spec, netlist, search_jobs(kit, spec, netlist, conditions)))
        except nodes.NodeSearchError as problem:
            found[spec.name].error = str(problem)

    all_jobs = [job for _, _, jobs in planned for _, job in jobs]
    extra    = {"runs": runs} if runs else {}
    outcomes = iter(run_jobs(all_jobs, kit, workers, cache, title="node search", **extra))
    for spec, netlist, jobs in planned:
        entry, per_vector = found[spec.name], {}
        for vector, _ in jobs:
            outcome = next(outcomes)
            if outcome.failure == nodes.SteppingError.__name__:
                entry.unsolved.append(vector)
                continue
            if not outcome.ok:
                entry.error = entry.error or f"{outcome.job.label}: {outcome.error}"
                continue
            try:
                copies = nodes.copies_from_op(outcome.value, netlist, spec)
                per_vector[vector] = (nodes.analyse_vector(netlist, spec, vector, copies, conditions.vdd), copies)
            except (MeasureError, nodes.NodeSearchError) as problem:
                entry.error = entry.error or str(problem)
        if entry.error:
            continue
        try:
            entry.loops = nodes.choose_loops(netlist, spec, per_vector, conditions.vdd, entry.unsolved)
        except nodes.NodeSearchError as problem:
            entry.error = str(problem)
            continue
        for loop in entry.loops:
            nets = {node.net for node in loop.nodes}
            entry.seen[loop.name] = [vector for vector, (vector_loops, _) in per_vector.items()
                                     if any(set(found_loop.nets) == nets for found_loop in vector_loops)]
    return found


def find_loops(kit: Kit, cell_names, workers: int, cache: Cache,
               conditions: strike.Conditions = NOMINAL, runs=None) -> dict[str, CellLoops]:
    """Loops of the named cells of the study families, from their extracted netlists."""
    cells, failed = [], {}
    for name in cell_names:
        spec = library_cell(name)
        try:
            cells.append((spec, read_extracted(spec.name)))
        except NetlistError as problem:
            failed[spec.name] = CellLoops(spec, error=str(problem))
    found = search_cells(kit, cells, workers, cache, conditions, runs)
    return {name: found.get(name) or failed[name] for name in (library_cell(n).name for n in cell_names)}


def match_families(found: dict[str, CellLoops], families) -> list[str]:
    """Holds each drive variant's roles to its family's study cell; a variant that differs carries the error."""
    failed = []
    for family in families:
        study = found[family_study_cell(family).name]
        for name in family_cells(family):
            entry = found[name]
            if entry.error:
                failed.append(f"{entry.spec.short}: {entry.error}")
                continue
            if name == study.spec.name or study.error:
                continue
            try:
                nodes.match_roles(entry.spec.short, study.loops, entry.loops)
            except nodes.NodeSearchError as problem:
                entry.error = str(problem)
                failed.append(str(problem))
    return failed


def family_loops(kit: Kit, families, workers: int, cache: Cache) -> dict[str, CellLoops]:
    """Loops of every drive of the named families; any cell that fails or differs from its family stops the run."""
    names  = [name for family in families for name in family_cells(family)]
    found  = find_loops(kit, names, workers, cache)
    failed = match_families(found, families)
    if failed:
        raise StudyError("node search of the families failed: " + "; ".join(failed))
    return found


# ----------------------------------------------------------------------------
# Double-exponential table
# ----------------------------------------------------------------------------

def volts_text(value: float) -> str:
    """Volts to three decimals, without a negative zero."""
    text = f"{value:.3f}"
    return "0.000" if float(text) == 0 else text


def strike_job(kit: Kit, entry: CellLoops, one: strike.Strike, at: strike.Conditions) -> Job:
    deck  = strike.render(entry.netlist, entry.spec, one, at, ngspice.header_lines(kit, at.process),
                          ngspice.model_lines(kit, at.process))
    label = f"{entry.spec.short} {one.node.role} state {one.state} {one.strike} {at.vdd:.2f} V"
    if at.tau_f_ps != strike.TAU_F_PS:
        label += f" tau_f {at.tau_f_ps:g} ps"
    if at.temp_c != NOMINAL.temp_c:
        label += f" {at.temp_c:g} C"
    if at.load_ff != NOMINAL.load_ff:
        label += f" load {at.load_ff:g} fF"
    return Job(label, deck, at.process, strike.parse)


def strike_jobs(kit: Kit, loops: dict[str, CellLoops], supplies, conditions=NOMINAL):
    planned = []
    for entry in loops.values():
        if entry.error:
            continue
        for vdd in supplies:
            at = strike.Conditions(conditions.process, conditions.temp_c, vdd,
                                   conditions.tau_r_ps, conditions.tau_f_ps, conditions.load_ff)
            for loop in entry.loops:
                for one in strike.strikes(loop):
                    planned.append((entry.spec, one, at, strike_job(kit, entry, one, at)))
    return planned


def beyond_rail(strike_type: str, extreme_v: float, vdd: float) -> float:
    """How far the struck node went past the rail on its strike's side; negative when inside."""
    return -extreme_v if strike_type == "nmos" else extreme_v - vdd


def node_fields(spec: CellSpec, one: strike.Strike, kind: str, at: strike.Conditions) -> dict:
    """The columns that name a measurement, first in every Qcrit table."""
    return {
        "cell":        spec.name,
        "loop":        one.loop.name,
        "role":        one.node.role,
        "net":         one.node.net,
        "partner_net": one.partner.net,
        "state":       one.state,
        "strike":      one.strike,
        "vector":      one.loop.vector_text,
        "netlist":     kind,
        "process":     at.process,
        "temp_c":      f"{at.temp_c:g}",
        "vdd_v":       f"{at.vdd:.2f}",
    }


def de_row(spec: CellSpec, one: strike.Strike, at: strike.Conditions, outcome: Outcome, kind: str) -> dict:
    result: strike.Bisection = outcome.value
    past   = beyond_rail(one.strike, result.extreme_v, at.vdd)
    return {
        **node_fields(spec, one, kind, at),
        "tau_r_ps":       f"{at.tau_r_ps:g}",
        "tau_f_ps":       f"{at.tau_f_ps:g}",
        "load_pin":       spec.output,
        "load_ff":        f"{at.load_ff:g}",
        "qcrit_fc":       significant(result.qcrit_fc, 4),
        "q_low_fc":       significant(result.q_low_fc, 6),
        "q_high_fc":      significant(result.q_high_fc, 6),
        "q_delivered_fc": significant(result.delivered_fc, 4),
        "v_extreme_v":    volts_text(result.extreme_v),
        "beyond_rail_v":  volts_text(past),
        "marked":         int(past > strike.BEYOND_RAIL_LIMIT_V),
        "deck_sha":       outcome.job.sha,
    }


def run_row(outcome: Outcome) -> dict:
    value = outcome.value if outcome.ok else None
    seconds = getattr(value, "transient_seconds", ()) or ()
    return {
        "label":             outcome.job.label,
        "deck_sha":          outcome.job.sha,
        "cached":            int(outcome.cached),
        "seconds":           f"{outcome.seconds:.2f}",
        "transients":        len(seconds),
        "transient_seconds": f"{seconds[-1] if seconds else 0:.3f}",
        "error":             outcome.error or "",
    }


# ----------------------------------------------------------------------------
# Study run
# ----------------------------------------------------------------------------

@dataclass
class StudyResult:
    rows: list[dict]
    no_value: list[dict]
    loops: dict[str, CellLoops]


def check_supplies(kit: Kit, supplies=None) -> tuple[float, ...]:
    """The given supplies, each of which must lie on the kit's grid; the whole grid when none is given."""
    grid = supply_grid(kit.liberty_dir)
    supplies = tuple(supplies or grid)
    missing = [vdd for vdd in supplies if not any(abs(vdd - value) < 1e-9 for value in grid)]
    if missing:
        raise StudyError(f"supplies {missing} are not on the kit's supply grid {grid}")
    return supplies


def scope_cells(kit: Kit, scope: str, only=None) -> tuple[list[str], tuple[float, ...]]:
    """Cells and supplies of a scope, or only the named cells of it."""
    if scope not in SCOPES:
        raise StudyError(f"unknown scope {scope!r}; choose from {', '.join(SCOPES)}")
    settings = SCOPES[scope]
    names = [study_cell(name).name for name in settings["cells"]]
    if only:
        chosen  = [study_cell(name).name for name in only]
        outside = [name for name in chosen if name not in names]
        if outside:
            raise StudyError(f"{', '.join(outside)} not in the {scope} scope")
        names = [name for name in names if name in chosen]
    return names, check_supplies(kit, settings["supplies"])


def run_study(kit: Kit, scope: str, out: Path, workers: int = 2, cache: Cache | None = None,
              only=None) -> StudyResult:
    """Runs a scope, or only the named cells of it, and writes its tables into out/scope."""
    cache = cache or Cache()
    names, supplies = scope_cells(kit, scope, only)
    cells    = [(study_cell(name), read_extracted(name)) for name in names]
    loops    = search_cells(kit, cells, workers, cache)
    no_value = [
        {"cell": cell, "role": "*", "net": "*", "state": "*", "strike": "*", "vdd_v": f"{vdd:.2f}",
         "reason": f"node search: {entry.error}"}
        for cell, entry in loops.items() if entry.error for vdd in supplies
    ]

    planned  = strike_jobs(kit, loops, supplies)
    outcomes = run_jobs([job for *_, job in planned], kit, workers, cache, title="double-exponential")
    rows = []
    for (spec, one, at, _), outcome in zip(planned, outcomes):
        if outcome.ok:
            rows.append(de_row(spec, one, at, outcome, "extracted"))
            continue
        no_value.append({
            "cell": spec.name, "role": one.node.role, "net": one.node.net, "state": one.state,
            "strike": one.strike, "vdd_v": f"{at.vdd:.2f}", "reason": outcome.error,
        })

    folder = out / scope
    write_csv(folder / "qcrit_de.csv", DE_COLUMNS, rows)
    write_csv(folder / "nodes.csv", NODE_COLUMNS, [node_line(item) for item in sizing.measurements(
        {name: entry for name, entry in loops.items() if not entry.error}, supplies)])
    write_csv(folder / "de_no_value.csv", NO_VALUE_COLUMNS, no_value)
    write_csv(folder / "runs.csv", RUN_COLUMNS, [run_row(outcome) for outcome in outcomes])
    report.plot_de(rows, no_value, folder / "qcrit_de.png",
                   f"Double-exponential Qcrit, {scope} scope, tt, 25 C, tau_f {NOMINAL.tau_f_ps:g} ps")

    # summaries, from the tables as written
    summary.write_summaries(summary.read_table(folder / "qcrit_de.csv"),
                            summary.read_no_value(folder / "de_no_value.csv"), folder)
    return StudyResult(rows, no_value, loops)


# ----------------------------------------------------------------------------
# Fall-time sweep
# ----------------------------------------------------------------------------

SWEEP_SCOPES = {
    "full":   {"cells": tuple(STUDY_CELLS), "supplies": sweep.SUPPLIES, "fall_times": sweep.FALL_TIMES_PS},
    "sample": {"cells": (CI_CELLS[0],),     "supplies": (1.28,),        "fall_times": (20.0,)},
}

POINT_COLUMNS = ["cell", "loop", "role", "net", "state", "strike", "vdd_v", "tau_f_ps"]


def sweep_grid(kit: Kit, scope: str) -> tuple[list[str], tuple[float, ...], tuple[float, ...]]:
    if scope not in SWEEP_SCOPES:
        raise StudyError(f"unknown sweep scope {scope!r}; choose from {', '.join(SWEEP_SCOPES)}")
    settings = SWEEP_SCOPES[scope]
    names    = [study_cell(name).name for name in settings["cells"]]
    return names, check_supplies(kit, settings["supplies"]), settings["fall_times"]


def sweep_jobs(kit: Kit, loops: dict, supplies, fall_times) -> list:
    """One bisection a point, ordered so that each node's curve is whole: cell, supply, node, state, tau_f."""
    planned = []
    for entry in loops.values():
        if entry.error:
            continue
        for vdd in supplies:
            for loop in entry.loops:
                for one in strike.strikes(loop):
                    for tau_f in fall_times:
                        at = strike.Conditions(vdd=vdd, tau_f_ps=tau_f)
                        planned.append((entry.spec, one, at, strike_job(kit, entry, one, at)))
    return planned


def sweep_point(spec: CellSpec, one: strike.Strike, at: strike.Conditions) -> dict:
    return {"cell": spec.name, "loop": one.loop.name, "role": one.node.role, "net": one.node.net,
            "state": one.state, "strike": one.strike, "vdd_v": f"{at.vdd:.2f}", "tau_f_ps": f"{at.tau_f_ps:g}"}


def sweep_no_value(point: dict, reason: str) -> dict:
    return {**{column: point[column] for column in sweep.NO_VALUE_COLUMNS[:-1]}, "reason": reason}


def run_sweep(kit: Kit, scope: str, out: Path, workers: int = 2, cache: Cache | None = None) -> StudyResult:
    """Bisections of a sweep scope, written into out/scope with the list of points planned."""
    cache = cache or Cache()
    names, supplies, fall_times = sweep_grid(kit, scope)
    cells = [(study_cell(name), read_extracted(name)) for name in names]
    loops = search_cells(kit, cells, workers, cache)
    no_value = [
        {"cell": cell, "role": "*", "net": "*", "state": "*", "strike": "*", "vdd_v": f"{vdd:.2f}",
         "tau_f_ps": f"{tau_f:g}", "reason": f"node search: {entry.error}"}
        for cell, entry in loops.items() if entry.error for vdd in supplies for tau_f in fall_times
    ]

    planned  = sweep_jobs(kit, loops, supplies, fall_times)
    outcomes = run_jobs([job for *_, job in planned], kit, workers, cache, title="fall-time sweep")
    rows, points = [], []
    for (spec, one, at, _), outcome in zip(planned, outcomes):
        point = sweep_point(spec, one, at)
        points.append(point)
        if outcome.ok:
            rows.append(de_row(spec, one, at, outcome, "extracted"))
        else:
            no_value.append(sweep_no_value(point, outcome.error))

    folder = out / scope
    write_csv(folder / sweep.SWEEP_FILE, DE_COLUMNS, rows)
    write_csv(folder / sweep.NO_VALUE_FILE, sweep.NO_VALUE_COLUMNS, no_value)
    write_csv(folder / "points.csv", POINT_COLUMNS, points)
    write_csv(folder / "runs_sweep.csv", RUN_COLUMNS, [run_row(outcome) for outcome in outcomes])
    return StudyResult(rows, no_value, loops)


# ----------------------------------------------------------------------------
# Training and held-out runs of the superposition model
# ----------------------------------------------------------------------------

MODEL_FAMILIES = tuple(spec.family for spec in STUDY_CELLS.values())

MODEL_SCOPES = {
    "full":   {"families": MODEL_FAMILIES, "nodes": None},
    "sample": {"families": ("dfxtp",),     "nodes": (("slave.q", 1),)},
}

TRAINING, HELD_OUT = "training", "heldout"
MODEL_FILES = {TRAINING: "model_training.csv", HELD_OUT: "model_heldout.csv"}
MODEL_NO_VALUE_FILE = "model_no_value.csv"
MODEL_POINTS_FILE   = "model_points.csv"

MODEL_COLUMNS       = ["family", "drive", "design"] + DE_COLUMNS
MODEL_POINT_COLUMNS = ["family", "cell", "drive", "role", "state", "strike", "set", "design",
                       "load_ff", "vdd_v", "temp_c", "tau_f_ps"]
MODEL_NO_VALUE_COLUMNS = pending.MODEL_COLUMNS


@dataclass(frozen=True)
class ModelPoint:
    family: str
    kind: str
    origin: str
    point: design.Point
    entry: CellLoops
    one: strike.Strike

    @property
    def conditions(self) -> strike.Conditions:
        point = self.point
        return strike.Conditions(temp_c=point.temp_c, vdd=point.vdd, tau_f_ps=point.tau_f_ps, load_ff=point.load_ff)

    @property
    def fields(self) -> dict:
        point = self.point
        return {"family": self.family, "cell": self.entry.spec.name, "drive": point.drive,
                "role": self.one.node.role, "state": self.one.state, "strike": self.one.strike, "set": self.kind,
                "design": self.origin, "load_ff": f"{point.load_ff:g}", "vdd_v": f"{point.vdd:.3f}",
                "temp_c": f"{point.temp_c:g}", "tau_f_ps": f"{point.tau_f_ps:g}"}


def model_scope(scope: str) -> dict:
    if scope not in MODEL_SCOPES:
        raise StudyError(f"unknown model scope {scope!r}; choose from {', '.join(MODEL_SCOPES)}")
    return MODEL_SCOPES[scope]


def family_strikes(entry: CellLoops) -> list[strike.Strike]:
    return [one for loop in entry.loops for one in strike.strikes(loop)]


def variant_strike(entry: CellLoops, role: str, state: int) -> strike.Strike:
    found = [one for one in family_strikes(entry) if one.node.role == role and one.state == state]
    if len(found) != 1:
        raise StudyError(f"{entry.spec.short}: {len(found)} nodes take role {role}")
    return found[0]


def model_points(loops: dict[str, CellLoops], families, supplies, chosen=None) -> list[ModelPoint]:
    """Every point of the families' designs for each node state, training first, each node's points together."""
    planned = []
    for family in families:
        plan  = design.design(family, supplies)
        study = loops[family_study_cell(family).name]
        cells = {drive_of(name): loops[name] for name in family_cells(family)}
        sets  = [(TRAINING, point, "; ".join(labels)) for point, labels in plan.training] + \
                [(HELD_OUT, point, label) for point, label in plan.heldout]
        for own in family_strikes(study):
            if chosen and (own.node.role, own.state) not in chosen:
                continue
            probes = [(HELD_OUT, point, design.PROBE_LABEL)
                      for point in design.probe_points(plan.axes, family, own.node.role, own.state)]
            for kind, point, label in sets + probes:
                entry = cells[point.drive]
                planned.append(ModelPoint(family, kind, label, point, entry,
                                          variant_strike(entry, own.node.role, own.state)))
    return planned


def model_job(kit: Kit, item: ModelPoint) -> Job:
    return strike_job(kit, item.entry, item.one, item.conditions)


def model_row(item: ModelPoint, outcome: Outcome) -> dict:
    row = de_row(item.entry.spec, item.one, item.conditions, outcome, "extracted")
    row["vdd_v"] = f"{item.point.vdd:.3f}"
    return {"family": item.family, "drive": item.point.drive, "design": item.origin, **row}


def model_no_value(item: ModelPoint, reason: str) -> dict:
    fields = item.fields
    return {**{column: fields[column] for column in MODEL_POINT_COLUMNS if column != "net"},
            "net": item.one.node.net, "reason": reason}


@dataclass
class ModelResult:
    tables: dict[str, list[dict]]
    no_value: list[dict]
    points: list[ModelPoint]


def run_model(kit: Kit, scope: str, out: Path, workers: int = 2, cache: Cache | None = None) -> ModelResult:
    """Double-exponential Qcrit at every training and held-out point of a model scope, into out/scope."""
    cache    = cache or Cache()
    settings = model_scope(scope)
    supplies = check_supplies(kit)
    loops    = family_loops(kit, settings["families"], workers, cache)
    planned  = model_points(loops, settings["families"], supplies, settings["nodes"])
    jobs     = [model_job(kit, item) for item in planned]
    outcomes = run_jobs(jobs, kit, workers, cache, title="model runs")

    tables, no_value = {TRAINING: [], HELD_OUT: []}, []
    for item, outcome in zip(planned, outcomes):
        if outcome.ok:
            tables[item.kind].append(model_row(item, outcome))
        else:
            no_value.append(model_no_value(item, outcome.error))

    folder = out / scope
    for kind, name in MODEL_FILES.items():
        write_csv(folder / name, MODEL_COLUMNS, tables[kind])
    write_csv(folder / MODEL_NO_VALUE_FILE, MODEL_NO_VALUE_COLUMNS, no_value)
    write_csv(folder / MODEL_POINTS_FILE, MODEL_POINT_COLUMNS, [item.fields for item in planned])
    write_csv(folder / "runs_model.csv", RUN_COLUMNS, [run_row(outcome) for outcome in outcomes])
    return ModelResult(tables, no_value, planned)


# ----------------------------------------------------------------------------
# Switched-capacitor table of the sample
# ----------------------------------------------------------------------------

SC_COLUMNS = [
    "cell", "loop", "role", "net", "partner_net", "state", "strike", "vector", "netlist",
    "process", "temp_c", "vdd_v", "load_pin", "load_ff", "vcch_v", "csn_ff", "switch_w_um", "switch_l_um",
    "w_pass_ps", "on_pass_ps", "w_held_ps", "on_held_ps", "q_held_fc", "w_upset_ps", "on_upset_ps",
    "q_upset_fc", "qcrit_fc", "steps", "halvings", "deck_sha",
]

NODE_COLUMNS = ["cell", "loop", "role", "net", "state", "strike", "vdd_v"]


def search_job(kit: Kit, item, adopted) -> Job:
    entry, one = item.entry, item.one
    conditions = strike.Conditions(vdd=item.vdd)
    deck = inject.render_search(entry.netlist, entry.spec, one, conditions, ngspice.header_lines(kit, "tt"),
                                ngspice.model_lines(kit, "tt"), adopted.switch, adopted.csn_ff,
                                adopted.w_pass_ps)
    label = f"{item.label} {one.strike} injection"
    return Job(label, deck, "tt", inject.parse_search(adopted.csn_ff, one.strike))


def sc_row(item, adopted, outcome: Outcome, kind: str) -> dict:
    found: inject.Search = outcome.value
    entry, one = item.entry, item.one
    held, upset = found.held, found.upset
    q_held  = inject.injected_fc(adopted.csn_ff, held)
    q_upset = inject.injected_fc(adopted.csn_ff, upset)
    return {
        **node_fields(entry.spec, one, kind, strike.Conditions(vdd=item.vdd)),
        "load_pin":    entry.spec.output,
        "load_ff":     f"{NOMINAL.load_ff:g}",
        "vcch_v":      f"{adopted.vcch_v:g}",
        "csn_ff":      f"{adopted.csn_ff:g}",
        "switch_w_um": f"{adopted.switch.width_um:g}",
        "switch_l_um": f"{adopted.switch.length_um:g}",
        "w_pass_ps":   f"{adopted.w_pass_ps:.3f}",
        "on_pass_ps":  f"{adopted.on_pass_ps:.3f}",
        "w_held_ps":   f"{held.width_ps:.3f}",
        "on_held_ps":  f"{held.on_ps:.3f}",
        "q_held_fc":   significant(q_held, 6),
        "w_upset_ps":  f"{upset.width_ps:.3f}",
        "on_upset_ps": f"{upset.on_ps:.3f}",
        "q_upset_fc":  significant(q_upset, 6),
        "qcrit_fc":    significant(q_upset, 4),
        "steps":       found.steps,
        "halvings":    found.halvings,
        "deck_sha":    outcome.job.sha,
    }


def node_line(item) -> dict:
    return {"cell": item.entry.spec.name, "loop": item.one.loop.name, "role": item.one.node.role,
            "net": item.one.node.net, "state": item.one.state, "strike": item.one.strike,
            "vdd_v": f"{item.vdd:.2f}"}


def plan_injection(items, adopted: dict, unserved: dict, sizing_folder: Path):
    """Measurements with their committed size, and those that the sizing lists as unserved."""
    sized, no_value = [], []
    for item in items:
        if item.key in adopted:
            sized.append((item, adopted[item.key]))
        elif item.key in unserved:
            no_value.append(no_value_line(item, f"no injector size serves it: {unserved[item.key]}"))
        else:
            raise StudyError(f"{item.label}: the committed sizing in {sizing_folder} neither sizes it nor lists "
                             f"it as unserved; run python -m siqra size")
    return sized, no_value


def rule_miss(least_on_ps: float, size) -> str | None:
    """Why a search's least upsetting on-time breaks the on-time rule under its committed size, if it does."""
    verdict = inject.on_time_rule(least_on_ps, size.on_pass_ps)
    if verdict == inject.SERVED:
        return None
    return (f"the committed size {size.switch.text} um at C_SN {size.csn_ff:g} fF is {verdict}: least upsetting "
            f"on-time {least_on_ps:.1f} ps against {inject.EARLY_FACTOR:g} x {size.on_pass_ps:.1f} ps and "
            f"{inject.LATE_LIMIT_PS:g} ps")


def run_injection(kit: Kit, out: Path, sizing_folder: Path, workers: int = 2, cache: Cache | None = None,
                  only=None, scope: str = "sample") -> StudyResult:
    """Switched-capacitor Qcrit of a scope with the committed sizing, into out/scope."""
    cache = cache or Cache()
    names, supplies = scope_cells(kit, scope, only)
    adopted, unserved = sizing.read_adopted(sizing_folder)
    cells = [(study_cell(name), read_extracted(name)) for name in names]
    loops = search_cells(kit, cells, workers, cache)
    items = sizing.measurements(loops, supplies)

    sized, no_value = plan_injection(items, adopted, unserved, sizing_folder)
    planned  = [(item, size, search_job(kit, item, size)) for item, size in sized]
    outcomes = run_jobs([job for *_, job in planned], kit, workers, cache, title="switched-capacitor")
    rows = []
    for (item, size, _), outcome in zip(planned, outcomes):
        reason = outcome.error if not outcome.ok else rule_miss(outcome.value.upset.on_ps, size)
        if reason:
            no_value.append(no_value_line(item, reason))
            continue
        rows.append(sc_row(item, size, outcome, "extracted"))

    folder = out / scope
    write_csv(folder / "qcrit_sc.csv", SC_COLUMNS, rows)
    write_csv(folder / "sc_no_value.csv", NO_VALUE_COLUMNS, no_value)
    write_csv(folder / "nodes.csv", NODE_COLUMNS, [node_line(item) for item in items])
    write_csv(folder / "runs_sc.csv", RUN_COLUMNS, [run_row(outcome) for outcome in outcomes])
    return StudyResult(rows, no_value, loops)


def no_value_line(item, reason: str) -> dict:
    return {"cell": item.entry.spec.name, "role": item.one.node.role, "net": item.one.node.net,
            "state": item.one.state, "strike": item.one.strike, "vdd_v": f"{item.vdd:.2f}", "reason": reason}
