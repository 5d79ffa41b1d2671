# ----------------------------------------------------------------------------
# cli.py: command line of the Siqra study
# ----------------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

from . import (design, fit, gates, hashes, inject, model, ngspice, operating, pending, plain, pool, query, ratios,
               report, set_design, set_model, set_report, set_study, sizing, split, split_report, strike, study, summary,
               sweep)
from .cells import LIBRARY_CELLS, UnknownCellError, family_cells, library_cell, study_cell
from .kit import KitError, open_kit, set_supply_grid
from .netlist import NetlistError
from .nodes import NodeSearchError
from .pool import Cache, run_jobs


def positive(text: str) -> int:
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {value}")
    return value


def point_options(command) -> None:
    """The cell, node and operating point of the strike and qcrit commands."""
    command.add_argument("--cell", required=True, help="a study family, such as dfxtp, or one of its cells")
    command.add_argument("--drive", type=int, help="the family's drive; the study cell's by default")
    command.add_argument("--role", help="node role, such as slave.q")
    command.add_argument("--state", type=int, choices=(0, 1), help="the node's stored level")
    command.add_argument("--vdd", type=float, default=1.80, help="volts, within the kit's supply grid's range")
    command.add_argument("--temp", type=float, default=25.0, help="degrees C, -40 to 125")
    command.add_argument("--load", type=float, default=strike.LOAD_FF, help="fF on the data output, 1 to 50")
    command.add_argument("--tau-f", type=float, default=strike.TAU_F_PS, help="fall time in ps, 5 to 50")


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="python -m siqra", description="Qcrit of sky130_fd_sc_hd storage nodes")
    top.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT")
    top.add_argument("--workers", type=positive, default=2, help="ngspice runs at once (default 2)")
    top.add_argument("--executor", default="local",
                     help="'local' (the default pool) or dask://HOST:PORT, a running dask.distributed scheduler")
    commands = top.add_subparsers(dest="command", required=True)

    run = commands.add_parser("study", help="run a study scope and write its tables")
    run.add_argument("--scope", choices=sorted(study.SCOPES), default="full")
    run.add_argument("--out", type=Path, default=Path("build/study"))
    run.add_argument("--cells", nargs="+", help="only these cells of the scope (the fault builds use it)")

    search = commands.add_parser("nodes", help="find the storage loops of the study cells")
    search.add_argument("--cells", nargs="*", default=list(LIBRARY_CELLS),
                        help="cells of the study families (default: every drive of every family)")
    search.add_argument("--out", type=Path, default=Path("results/nodes.md"))

    listed = commands.add_parser("pending", help="print signoff/pending and hold it against a study's results")
    listed.add_argument("--study", type=Path, default=Path("build/study/full"))
    listed.add_argument("--method", choices=pending.METHODS + (pending.FIT_METHOD, pending.SET_MODEL_METHOD),
                        default="de",
                        help="whose table of nodes without a value, or the model's miss lists, to hold against "
                             "the list")

    sized = commands.add_parser("size", help="characterise the injector and size it over a scope")
    sized.add_argument("--scope", choices=sorted(study.SCOPES), default="full")
    sized.add_argument("--cells", nargs="+", help="only these cells of the scope")
    sized.add_argument("--de-table", type=Path, default=Path("results/qcrit_de.csv"),
                       help="double-exponential table whose Qcrit orders the measurements")
    sized.add_argument("--out", type=Path, default=Path("build/sizing"))

    derived = commands.add_parser("derive", help="run the sizing loop again on the committed trial outcomes")
    derived.add_argument("--results", type=Path, default=Path("results"), help="folder of the committed sizing")
    derived.add_argument("--de-table", type=Path, default=Path("results/qcrit_de.csv"),
                         help="double-exponential table whose Qcrit orders the measurements")
    derived.add_argument("--out", type=Path, default=Path("build/derived"))

    injected = commands.add_parser("inject", help="switched-capacitor Qcrit of a scope with the committed sizing")
    injected.add_argument("--scope", choices=sorted(study.SCOPES), default="sample")
    injected.add_argument("--cells", nargs="+", help="only these cells of the scope (the fault build uses it)")
    injected.add_argument("--sizing", type=Path, default=Path("results"), help="folder of the committed sizing")
    injected.add_argument("--out", type=Path, default=Path("build/study"))

    paired = commands.add_parser("ratios", help="switched-capacitor over double-exponential Qcrit, as histograms")
    paired.add_argument("--study", type=Path, default=Path("build/study/sample"))
    paired.add_argument("--de-table", type=Path, default=Path("results/qcrit_de.csv"))
    paired.add_argument("--sc-table", type=Path, help="switched-capacitor table (default: the study folder's)")
    paired.add_argument("--out", type=Path, help="folder of the reports (default: the study folder)")
    paired.add_argument("--title", default="CI sample", help="what the pairs cover, for the plot titles")

    hashed = commands.add_parser("hashes", help="render the decks behind the committed whole-grid tables again")
    hashed.add_argument("--results", type=Path, default=Path("results"), help="folder of the committed tables")
    hashed.add_argument("--cells", nargs="+", help="only the families of these cells")

    compared = commands.add_parser("compare", help="hold the rebuilt sample rows to the committed whole table")
    compared.add_argument("--sample", type=Path, default=Path("build/study/sample"))
    compared.add_argument("--results", type=Path, default=Path("results"))
    compared.add_argument("--table", choices=("sc", "sweep", "model", "split"), default="sc",
                          help="the switched-capacitor, fall-time sweep, model or split sample")

    swept = commands.add_parser("sweep", help="double-exponential Qcrit against tau_f over a sweep scope")
    swept.add_argument("--scope", choices=sorted(study.SWEEP_SCOPES), default="full")
    swept.add_argument("--out", type=Path, default=Path("build/sweep"))

    curves = commands.add_parser("sweep-reports", help="ratio against tau_f and matching fall times, with plots")
    curves.add_argument("--sweep", type=Path, default=Path("results/qcrit_sweep.csv"), help="fall-time sweep table")
    curves.add_argument("--sc-table", type=Path, default=Path("results/qcrit_sc.csv"),
                        help="switched-capacitor table of the whole grid")
    curves.add_argument("--out", type=Path, default=Path("build/reports/sweep"))

    divided = commands.add_parser("split", help="split each switched-capacitor ratio into shape, load and switching")
    divided.add_argument("--scope", choices=sorted(split.SCOPES), default="full")
    divided.add_argument("--results", type=Path, default=Path("results"), help="folder of the committed tables")
    divided.add_argument("--out", type=Path, default=Path("build/split"))

    factored = commands.add_parser("split-reports", help="factor summary, plots and least on-times of the split")
    factored.add_argument("--results", type=Path, default=Path("results"), help="folder of the committed tables")
    factored.add_argument("--out", type=Path, default=Path("build/reports/split"))
    factored.add_argument("--run", default="the committed results/split_sc.csv",
                          help="the run that made the split, for the plot titles")

    trained = commands.add_parser("model-runs", help="training and held-out runs of the superposition model")
    trained.add_argument("--scope", choices=sorted(study.MODEL_SCOPES), default="full")
    trained.add_argument("--out", type=Path, default=Path("build/model"))

    modelled = commands.add_parser("model-reports", help="one-at-a-time tables and plots of the model tables")
    modelled.add_argument("--results", type=Path, default=Path("results"), help="folder of the model tables")
    modelled.add_argument("--out", type=Path, default=Path("build/reports/model"))
    modelled.add_argument("--run", default="training table in results/",
                          help="the run that made the table, for the plot titles")

    fitted = commands.add_parser("model", help="the three forms of the superposition model, fitted and judged")
    fitted.add_argument("--results", type=Path, default=Path("results"),
                        help="folder of the training and held-out tables")
    fitted.add_argument("--out", type=Path, default=Path("build/reports/model"))
    fitted.add_argument("--hold", type=Path, help="folder of the committed model files that each node fitted here "
                                                  "must equal")
    fitted.add_argument("--run", default="training and held-out tables in results/",
                        help="the run that made the tables, for the plot titles")

    gated = commands.add_parser("model-gate", help="every written node at its held-out points, without ngspice")
    gated.add_argument("--results", type=Path, default=Path("results"),
                       help="folder of the model files and the held-out table")

    one = commands.add_parser("strike", help="double-exponential Qcrit at an operating point")
    point_options(one)
    one.add_argument("--all", action="store_true", help="every node and state of the cell, into --out")
    one.add_argument("--process", default="tt", help=f"one of {', '.join(operating.PROCESSES)}")
    one.add_argument("--out", type=Path, help="CSV file of --all; build/strike/ by default")

    planar = commands.add_parser("plain", help="double-exponential Qcrit of the six cells on the kit's plain SPICE")
    planar.add_argument("--out", type=Path, default=Path("build/plain"))

    compared_plain = commands.add_parser("plain-reports", help="plain over extracted Qcrit of every node, without "
                                                               "ngspice")
    compared_plain.add_argument("--results", type=Path, default=Path("results"))
    compared_plain.add_argument("--out", type=Path, default=Path("build/reports/plain"))
    compared_plain.add_argument("--run", default="the committed results/qcrit_de_plain.csv",
                                help="the run that made the plain table, for the plot title")

    pulsed = commands.add_parser("set-runs", help="SET pulse widths and thresholds on the sg13g2 gates")
    pulsed.add_argument("--scope", choices=sorted(set_study.SCOPES), default="full")
    pulsed.add_argument("--out", type=Path, default=Path("build/set"))

    pulse_hashes = commands.add_parser("set-hashes", help="every SET deck of the committed tables rendered again")
    pulse_hashes.add_argument("--results", type=Path, default=Path("results"))

    pulse_compare = commands.add_parser("set-compare", help="the rebuilt SET sample held to the committed rows")
    pulse_compare.add_argument("--sample", type=Path, default=Path("build/set/sample"))
    pulse_compare.add_argument("--results", type=Path, default=Path("results"))

    pulse_reports = commands.add_parser("set-reports", help="SET width plots, threshold LET and the sources' ratio")
    pulse_reports.add_argument("--results", type=Path, default=Path("results"))
    pulse_reports.add_argument("--out", type=Path, default=Path("build/reports/set"))
    pulse_reports.add_argument("--run", default="the committed results/set_training.csv",
                               help="the run that made the tables, for the plot titles")

    pulse_model = commands.add_parser("set-model", help="eq. (2) in the paper's form and the table form, judged "
                                                        "held out")
    pulse_model.add_argument("--results", type=Path, default=Path("results"))
    pulse_model.add_argument("--out", type=Path, default=Path("build/set-model"))
    pulse_model.add_argument("--run", default="the committed SET tables",
                             help="the run that made the tables, for the plot title")

    pulse_gate = commands.add_parser("set-model-gate", help="every committed SET model entry at its held-out "
                                                            "points, without ngspice")
    pulse_gate.add_argument("--results", type=Path, default=Path("results"))

    asked = commands.add_parser("qcrit", help="the model forms at an operating point, without ngspice")
    point_options(asked)
    asked.add_argument("--results", type=Path, default=Path("results"), help="folder of the model files")
    asked.add_argument("--check", action="store_true", help="a direct bisection at the point beside each value")
    return top


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def print_no_value(records: list[dict]) -> None:
    for record in records:
        short = record["cell"].removeprefix("sky130_fd_sc_hd__")
        print(f"  no value: {short} {record['role']} ({record['net']}) {record['strike']} "
              f"{record['vdd_v']} V: {record['reason']}")


def command_study(args, kit) -> int:
    result = study.run_study(kit, args.scope, args.out, args.workers, only=args.cells)
    folder = args.out / args.scope
    marked = sum(int(row["marked"]) for row in result.rows)
    print(f"wrote {folder / 'qcrit_de.csv'}: {len(result.rows)} rows, {marked} of them with the struck node "
          f"more than {strike.BEYOND_RAIL_LIMIT_V:g} V beyond a rail")
    print(f"wrote {folder / 'de_no_value.csv'}: {len(result.no_value)} measurements without a value")
    print_no_value(result.no_value)
    return 0


def print_sizing(found: sizing.Sizing, out: Path, simulated: bool = True) -> None:
    counted = {}
    for kind, trial in found.log:
        counted[kind] = counted.get(kind, 0) + 1
    served_from_cache = sum(trial.result.cached for _, trial in found.log)
    refined = sum(1 for choice in found.chosen.values() if not inject.listed(choice.switch))
    print(f"wrote {out}: C_SN {found.csn_ff:g} fF adopted, {len(found.chosen)} measurements sized "
          f"({refined} on refined widths), {len(found.unserved)} unserved; "
          + ", ".join(f"{count} {kind}" for kind, count in sorted(counted.items())) + " trials"
          + (f", {served_from_cache} of them from the cache" if simulated else "")
          + f"; {len(found.passes)} W_pass rows")
    for key, reason in sorted(found.unserved.items()):
        print(f"  unserved: {key[0].removeprefix('sky130_fd_sc_hd__')} {key[1]} state {key[2]} {key[3]} V: {reason}")


def command_size(args, kit) -> int:
    names, supplies = study.scope_cells(kit, args.scope, args.cells)
    de_qcrit = sizing.read_de_qcrit(args.de_table)
    loops = study.find_loops(kit, names, args.workers, Cache())
    found = sizing.size(sizing.Ngspice(kit, args.workers, Cache()), loops, supplies, de_qcrit)
    sizing.write_sizing(found, loops, supplies, args.out)
    print_sizing(found, args.out)
    return 0


def command_derive(args, kit) -> int:
    names, supplies = study.scope_cells(kit, "full", None)
    de_qcrit = sizing.read_de_qcrit(args.de_table)

    # committed outcomes read before the node search
    sizing.read_passes(args.results)
    sizing.read_outcomes(args.results / "sc_trials.csv")

    loops = study.find_loops(kit, names, args.workers, Cache())
    found = sizing.derive(loops, supplies, de_qcrit, args.results, args.out, kit)
    print_sizing(found, args.out, simulated=False)
    print(f"{', '.join(sizing.DERIVED_FILES)} in {args.results} equal to the sizing derived now from the committed "
          f"outcomes, and the deck of each of its {len(sizing.outcome_rows(found))} distinct trials equal to its "
          f"committed hash")
    return 0


def command_inject(args, kit) -> int:
    result = study.run_injection(kit, args.out, args.sizing, args.workers, only=args.cells, scope=args.scope)
    folder = args.out / args.scope
    print(f"wrote {folder / 'qcrit_sc.csv'}: {len(result.rows)} rows")
    print(f"wrote {folder / 'sc_no_value.csv'}: {len(result.no_value)} measurements without a value")
    print_no_value(result.no_value)
    return 0


def command_ratios(args, kit) -> int:
    out      = args.out or args.study
    sc_table = args.sc_table or args.study / "qcrit_sc.csv"
    sc_rows  = ratios.read_qcrit(sc_table, "switched-capacitor")
    nodes, left_out = ratios.without_value(ratios.read_nodes(args.study / "nodes.csv"),
                                           pending.read_no_value(sc_table.parent / "sc_no_value.csv"), sc_rows)
    pairs = ratios.pair(nodes, sc_rows, ratios.read_qcrit(args.de_table, "double-exponential"))
    print(ratios.histogram_text(pairs))
    for record in left_out:
        print(f"  left out, no switched-capacitor value: {ratios.measurement(record, float(record['vdd_v']))}: "
              f"{record['reason']}")
    print(ratios.summary_text(pairs))
    title = f"Switched-capacitor over double-exponential Qcrit, {args.title}, tt, 25 C"

    # tables
    written = [ratios.write_pairs(pairs, out / "ratio_sc_de.csv"), ratios.write_summary(pairs, out / "ratio_summary.csv")]

    # plots
    written.append(ratios.plot_histograms(pairs, out / "ratio_sc_de.png", title))
    written.append(ratios.plot_ratio_on_time(pairs, out / "ratio_on_time.png"))
    written += ratios.plot_qcrit_vdd(pairs, out)
    print(f"wrote {len(pairs)} pairs into {', '.join(str(path) for path in written)}")
    return 0


def fit_problems(folder: Path, rows: list) -> list[str]:
    """The model's miss lists against the list, with the sample node's bench row."""
    misses  = {form: fit.read_misses(folder / fit.MISS_FILES[form]) for form in fit.FORMS}
    wanted  = {fit.miss_key(row): row["reason"] for form in fit.FORMS for row in misses[form]}
    family  = study.MODEL_SCOPES["sample"]["families"][0]
    [(role, state)] = study.MODEL_SCOPES["sample"]["nodes"]
    missed  = all(any((row["family"], row["role"], row["state"]) == (family, role, str(state)) for row in misses[form])
                  for form in fit.FORMS)
    return pending.check_misses(wanted, rows, missed)


def command_pending(args, kit) -> int:
    text = pending.PENDING.read_text() if pending.PENDING.is_file() else None
    if text is None:
        print(f"error: {pending.PENDING} is missing", file=sys.stderr)
        return 1
    rows = pending.read_rows(text)
    problems = [f"{row.key} would waive an accuracy check" for row in pending.accuracy_rows(rows)]

    if args.method == pending.FIT_METHOD:
        problems += fit_problems(args.study, rows)
    elif args.method == pending.SET_MODEL_METHOD:
        misses = [row for form in set_model.FORMS for row in set_model.read_misses(args.study / set_model.MISS_FILES[form])]
        problems += pending.check_set_misses({set_model.miss_key(row): row["reason"] for row in misses}, rows)
    else:
        records = pending.read_no_value(args.study / f"{args.method}_no_value.csv", args.method)
        problems += pending.check_no_value(records, rows, pending.covered_pairs(args.study, args.method),
                                           args.method)

    print(f"{pending.PENDING}: {len(rows)} open rows")
    for row in rows:
        print(f"  {row.key:<44} {row.reason}")
    for line in problems:
        print(f"error: {line}", file=sys.stderr)
    return 1 if problems else 0


def command_hashes(args, kit) -> int:
    supplies = study.check_supplies(kit)
    families = list(dict.fromkeys(library_cell(name).family for name in args.cells)) if args.cells \
        else list(study.MODEL_FAMILIES)
    try:
        hashes.require_tables(args.results)
    except hashes.HashError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    loops = study.family_loops(kit, families, args.workers, Cache())
    try:
        checked = hashes.check(kit, loops, supplies, args.results, families)
        if not args.cells:
            plain_loops = plain.plain_loops(kit, args.workers, Cache())
            checked.append(hashes.check_plain(kit, plain_loops, args.results))
    except hashes.HashError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for one in checked:
        print(f"{args.results / one.table}: {one.rows} deck hashes equal to the decks rendered now"
              + (f", {one.without} measurements listed without a value" if one.without else ""))
    return 0


def command_compare(args, kit) -> int:
    try:
        compare = {"sc": hashes.compare_sample, "sweep": hashes.compare_sweep, "model": hashes.compare_model,
                   "split": hashes.compare_split}
        counted = compare[args.table](args.sample, args.results)
    except hashes.HashError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    what = {"sc": "sample rows", "sweep": "sweep sample points", "model": "model sample points",
            "split": "split sample rows"}[args.table]
    print(f"{args.sample}: {counted} {what} equal to the committed whole-table rows in {args.results}")
    return 0


def command_sweep(args, kit) -> int:
    result = study.run_sweep(kit, args.scope, args.out, args.workers)
    folder = args.out / args.scope
    marked = sum(int(row["marked"]) for row in result.rows)
    print(f"wrote {folder / sweep.SWEEP_FILE}: {len(result.rows)} rows, {marked} of them with the struck node "
          f"more than {strike.BEYOND_RAIL_LIMIT_V:g} V beyond a rail")
    print(f"wrote {folder / sweep.NO_VALUE_FILE}: {len(result.no_value)} points without a value")
    for record in result.no_value:
        print(f"  no value: {record['cell'].removeprefix('sky130_fd_sc_hd__')} {record['role']} ({record['net']}) "
              f"{record['strike']} {record['vdd_v']} V {record['tau_f_ps']} ps: {record['reason']}")
    return 0


def command_split(args, kit) -> int:
    names, _ = split.SCOPES[args.scope]
    cells = [(study.study_cell(name), study.read_extracted(name)) for name in names]
    loops = study.search_cells(kit, cells, args.workers, Cache())
    started = time.monotonic()
    result = split.run_split(kit, loops, args.results, args.out, args.scope, args.workers)
    folder = args.out / args.scope
    print(f"wrote {folder / split.SPLIT_FILE}: {len(result.rows)} of {len(result.planned)} rows split, "
          f"{time.monotonic() - started:.0f} s on {args.workers} workers")
    print(f"wrote {folder / split.NO_VALUE_FILE}: {len(result.no_value)} rows without factors")
    print_no_value(result.no_value)
    return 0


def command_split_reports(args, kit) -> int:
    for path in split_report.write_reports(args.results, args.out, args.run):
        print(f"wrote {path}")
    return 0


def command_model_runs(args, kit) -> int:
    result = study.run_model(kit, args.scope, args.out, args.workers)
    folder = args.out / args.scope
    for kind, name in study.MODEL_FILES.items():
        print(f"wrote {folder / name}: {len(result.tables[kind])} points")
    print(f"wrote {folder / study.MODEL_NO_VALUE_FILE}: {len(result.no_value)} points without a value")
    for record in result.no_value:
        print(f"  no value: {record['cell'].removeprefix('sky130_fd_sc_hd__')} {record['role']} ({record['net']}) "
              f"{record['strike']} {record['design']} at {record['load_ff']} fF, {record['vdd_v']} V, "
              f"{record['temp_c']} C, {record['tau_f_ps']} ps: {record['reason']}")
    return 0


def command_model_reports(args, kit) -> int:
    training = model.read_table(args.results / model.TRAINING_FILE)
    heldout  = model.read_table(args.results / model.HELD_OUT_FILE)
    no_value = model.read_no_value(args.results / model.NO_VALUE_FILE)
    supplies = study.check_supplies(kit)
    plans    = {family: design.design(family, supplies) for family in model.FAMILIES}

    # tables
    written = model.write_reports(training, no_value, plans, args.out)

    # plots
    rows = model.one_at_a_time_rows(training, no_value, plans)
    written += [model.plot_family(rows, family, args.out / f"qcrit_temp_load_{family}.png", args.run)
                for family in model.FAMILIES]
    print(f"{len(training)} training and {len(heldout)} held-out rows, {len(no_value)} points without a value; "
          f"wrote {len(written)} files into {args.out}")
    for record in no_value:
        print(f"  no value: {record['cell'].removeprefix('sky130_fd_sc_hd__')} {record['role']} {record['strike']} "
              f"{record['design']}: {record['reason']}")
    return 0


def command_model(args, kit) -> int:
    training = model.read_table(args.results / model.TRAINING_FILE)
    heldout  = model.read_table(args.results / model.HELD_OUT_FILE)
    supplies = study.check_supplies(kit)
    plans    = {family: design.design(family, supplies) for family in model.FAMILIES}
    found    = fit.fit_all(training, heldout, plans)

    # files
    written = fit.write_files(found, args.out)
    summary = args.out / fit.SUMMARY_FILE
    summary.write_text(fit.summary_markdown(found))
    written.append(summary)

    # plots
    families = list(dict.fromkeys(outcome.model.family for outcome in found[fit.FORMS[0]]))
    written += [fit.plot_family(found, family, args.out / f"model_heldout_{family}.png", args.run)
                for family in families]

    for form in fit.FORMS:
        kept = sum(outcome.written for outcome in found[form])
        print(f"{form} form: {kept} of {len(found[form])} node states written, {len(found[form]) - kept} missed")
        for outcome in found[form]:
            if not outcome.written:
                print(f"  {fit.miss_key(fit.miss_row(outcome)):<44} {'; '.join(outcome.reasons)}")
    print(f"wrote {len(written)} files into {args.out}")
    if args.hold:
        held = fit.hold_to_committed(found, args.hold)
        print(f"{held} fitted node states equal to their entries or miss rows in {args.hold}")
    return 0


def command_model_gate(args, kit) -> int:
    heldout, problems = model.read_table(args.results / model.HELD_OUT_FILE), []
    for form in fit.FORMS:
        path = args.results / fit.MODEL_FILES[form]
        found, models = fit.read_model_file(path)
        if found != form:
            raise fit.FitError(f"{path} holds the {found} form")
        failed, judged = fit.gate(models, heldout)
        problems += failed
        print(f"{path}: {len(models)} written node states at {sum(len(checks) for _, checks in judged)} held-out "
              f"points")
        for one, checks in judged:
            check = fit.worst(checks)
            print(f"  {one.family} {one.role} ({one.state}): worst ratio {report.significant(check.ratio, 4)} at "
                  f"{fit.check_text(check)}")
    for line in problems:
        print(f"error: {line}", file=sys.stderr)
    return 1 if problems else 0


def command_sweep_reports(args, kit) -> int:
    curves   = sweep.read_curves(args.sweep, args.sweep.parent / sweep.NO_VALUE_FILE)
    switched = sweep.read_switched(args.sc_table, args.sc_table.parent / "sc_no_value.csv")
    pairs    = sweep.paired(curves, switched)

    # tables
    written = sweep.write_reports(pairs, args.out)

    # plots
    written += sweep.plot_curves(pairs, args.out, "ratio") + sweep.plot_curves(pairs, args.out, "qcrit")
    matched = sum(1 for curve, switched in pairs if sweep.curve_match(curve, switched).tau_ps is not None)
    print(f"{len(pairs)} curves, {matched} with a matching fall time; wrote {len(written)} files into {args.out}")
    return 0


def command_nodes(args, kit) -> int:
    found    = study.find_loops(kit, args.cells, args.workers, Cache())
    families = [family for family in dict.fromkeys(entry.spec.family for entry in found.values())
                if all(name in found for name in family_cells(family))]
    study.match_families(found, families)
    command = "python -m siqra nodes"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(report.nodes_markdown(found, command, families))
    print(f"wrote {args.out}")
    failed = [f"{cell}: {entry.error}" for cell, entry in found.items() if entry.error]
    for line in failed:
        print(f"no loops: {line}", file=sys.stderr)
    return 1 if failed else 0


def strike_file(point: operating.OperatingPoint) -> Path:
    at = point.conditions
    return Path("build/strike") / (f"{point.spec.short}_{at.vdd:.3f}V_{at.temp_c:g}C_{at.process}_"
                                   f"{at.load_ff:g}fF_{at.tau_f_ps:g}ps.csv")


def command_strike(args, kit) -> int:
    if args.all == (args.role is not None or args.state is not None) or (not args.all and args.state is None):
        print("error: give --role and --state, or --all", file=sys.stderr)
        return 2
    point = operating.operating_point(kit, args.cell, args.drive, args.vdd, args.temp, args.load, args.tau_f,
                                      args.process)
    found = study.find_loops(kit, [point.spec.name], args.workers, Cache())[point.spec.name]
    if found.error:
        print(f"error: {found.error}", file=sys.stderr)
        return 1
    chosen = [one for one in study.family_strikes(found)
              if args.all or (one.node.role == args.role and one.state == args.state)]
    if not chosen:
        print(f"error: {point.spec.short} has no node {args.role}", file=sys.stderr)
        return 1

    # bisections at the point
    jobs     = [study.strike_job(kit, found, one, point.conditions) for one in chosen]
    outcomes = run_jobs(jobs, kit, args.workers, Cache(), title="bisection")
    print(f"{point.text}:")
    rows, no_value = [], []
    for one, outcome in zip(chosen, outcomes):
        name = f"  {one.node.role} ({one.node.net}) stored {one.state}, {one.strike} strike"
        if not outcome.ok:
            print(f"{name}: {outcome.error}")
            no_value.append({"cell": point.spec.name, "role": one.node.role, "net": one.node.net, "state": one.state,
                             "strike": one.strike, "vdd_v": f"{point.conditions.vdd:.3f}", "reason": outcome.error})
            continue
        result = outcome.value
        beyond = study.beyond_rail(one.strike, result.extreme_v, point.conditions.vdd) > strike.BEYOND_RAIL_LIMIT_V
        print(f"{name}: Qcrit {study.significant(result.qcrit_fc, 4)} fC, bracket "
              f"{study.significant(result.q_low_fc, 6)} to {study.significant(result.q_high_fc, 6)} fC, "
              f"struck node reached {result.extreme_v:.3f} V"
              + (f", more than {strike.BEYOND_RAIL_LIMIT_V:g} V beyond a rail (marked)" if beyond else ""))
        rows.append({**study.de_row(point.spec, one, point.conditions, outcome, "extracted"),
                     "vdd_v": f"{point.conditions.vdd:.3f}"})

    # table of every node
    if args.all:
        path = args.out or strike_file(point)
        report.write_csv(path, study.DE_COLUMNS, rows)
        report.write_csv(path.with_name(path.stem + "_no_value.csv"), pending.NO_VALUE_COLUMNS, no_value)
        print(f"wrote {path}: {len(rows)} of {len(chosen)} node states")
    return 1 if no_value else 0


def command_plain(args, kit) -> int:
    started = time.monotonic()
    rows, no_value = plain.run_plain(kit, args.out, args.workers)
    print(f"wrote {args.out / plain.TABLE_FILE}: {len(rows)} rows, {time.monotonic() - started:.0f} s on "
          f"{args.workers} workers")
    print(f"wrote {args.out / plain.NO_VALUE_FILE}: {len(no_value)} measurements without a value")
    print_no_value(no_value)
    return 0


def command_plain_reports(args, kit) -> int:
    for path in plain.write_reports(args.results, args.out, args.run):
        print(f"wrote {path}")
    return 0


def command_qcrit(args, kit) -> int:
    point = operating.operating_point(kit, args.cell, args.drive, args.vdd, args.temp, args.load, args.tau_f)
    found = query.answers(query.read_forms(args.results), point, args.role, args.state)

    # direct bisections at the point
    direct = {}
    if args.check:
        entry = study.find_loops(kit, [point.spec.name], args.workers, Cache())[point.spec.name]
        if entry.error:
            print(f"error: {entry.error}", file=sys.stderr)
            return 1
        nodes  = sorted({answer.node for answer in found})
        chosen = [study.variant_strike(entry, role, state) for role, state in nodes]
        jobs   = [study.strike_job(kit, entry, one, point.conditions) for one in chosen]
        for node, outcome in zip(nodes, run_jobs(jobs, kit, args.workers, Cache(), title="bisection")):
            direct[node] = outcome

    print(f"{point.spec.family} model at drive {point.drive}, {point.conditions.load_ff:g} fF, "
          f"{point.conditions.vdd:.3f} V, {point.conditions.temp_c:g} C, {point.conditions.tau_f_ps:g} ps:")
    failed = 0
    for node in dict.fromkeys(answer.node for answer in found):
        mine = [answer for answer in found if answer.node == node]
        print(f"  {node[0]} (stored {node[1]}, {mine[0].strike} strike)")
        print(f"    {query.answered_text(mine)}")
        for answer in mine:
            print(f"    {query.answer_text(answer)}")
        if node in direct:
            outcome = direct[node]
            if not outcome.ok:
                print(f"    direct bisection: {outcome.error}")
                failed += 1
                continue
            q_direct = outcome.value.qcrit_fc
            differences = [f"{answer.form} {100 * (answer.value_fc / q_direct - 1):+.2f}%" for answer in mine
                           if answer.value_fc is not None]
            print(f"    direct bisection: {study.significant(q_direct, 4)} fC"
                  + (f"; model against it: {', '.join(differences)}" if differences else ""))
    return 1 if failed else 0


def command_set_runs(args, kit) -> int:
    started = time.monotonic()
    result  = set_study.run_set(set_study.open_set_kit(), args.scope, args.out, args.workers)
    for name, rows in result.tables.items():
        print(f"wrote {args.out / args.scope / name}: {len(rows)} rows")
    print(f"wrote {args.out / args.scope / set_study.NO_VALUE_FILE}: {len(result.no_value)} points without a value, "
          f"{time.monotonic() - started:.0f} s on {args.workers} workers")
    for row in result.no_value:
        print(f"  no value: {row['cell']} {row['strike']} {row['vector']} {row['vdd_v']} V LET {row['let']} "
              f"{row['source']}: {row['reason']}")
    return 0


def command_set_hashes(args, kit) -> int:
    count = set_study.check_hashes(set_study.open_set_kit(), args.results)
    print(f"{count} SET points of the design stand in the committed tables, each row's deck equal to its hash")
    return 0


def command_set_compare(args, kit) -> int:
    count = set_study.compare_sample(args.sample, args.results)
    print(f"{count} rebuilt SET sample rows equal to the committed rows")
    return 0


def set_model_tables(results: Path) -> set_model.Tables:
    return set_model.read_tables(results, set_supply_grid(set_study.open_set_kit()))


def command_set_model(args, kit) -> int:
    found   = set_model.fit_all(set_model_tables(args.results))
    written = set_model.write_files(found, args.out)
    written.append(set_model.plot_heldout(found, args.out / set_model.PLOT_FILE, args.run))
    for form in set_model.FORMS:
        outcomes = found[form]
        print(f"{form} form: {sum(one.written for one in outcomes)} of {len(outcomes)} entries written")
        for outcome in outcomes:
            if not outcome.written:
                row = set_model.miss_row(outcome)
                print(f"  {set_model.miss_key(row):<44} {row['reason']}")
    for path in written:
        print(f"wrote {path}")
    return 0


def command_set_model_gate(args, kit) -> int:
    problems, judged = set_model.gate(args.results, set_model_tables(args.results))
    for form, outcomes in judged.items():
        points = sum(len(outcome.checks) for outcome in outcomes)
        ratios = [outcome.worst.ratio for outcome in outcomes]
        print(f"{args.results / set_model.MODEL_FILES[form]}: {len(outcomes)} entries at {points} held-out points"
              + (f", worst ratio to the bound {max(ratios):.4g}" if ratios else ""))
    for line in problems:
        print(f"error: {line}", file=sys.stderr)
    return 1 if problems else 0


def command_set_reports(args, kit) -> int:
    for path in set_report.write_reports(args.results, args.out, args.run):
        print(f"wrote {path}")
    return 0


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        pool.use_executor(args.executor)
        kit = open_kit(args.kit)
        handler = {"study": command_study, "nodes": command_nodes, "strike": command_strike,
                   "pending": command_pending, "size": command_size, "inject": command_inject,
                   "ratios": command_ratios, "hashes": command_hashes, "compare": command_compare,
                   "derive": command_derive, "sweep": command_sweep, "split": command_split,
                   "split-reports": command_split_reports,
                   "sweep-reports": command_sweep_reports, "model-runs": command_model_runs,
                   "model-reports": command_model_reports, "model": command_model,
                   "model-gate": command_model_gate, "qcrit": command_qcrit, "plain": command_plain,
                   "plain-reports": command_plain_reports, "set-runs": command_set_runs,
                   "set-hashes": command_set_hashes, "set-compare": command_set_compare,
                   "set-reports": command_set_reports, "set-model": command_set_model,
                   "set-model-gate": command_set_model_gate}[args.command]
        return handler(args, kit)
    except (KitError, NetlistError, NodeSearchError, study.StudyError, ngspice.SimulationError,
            pending.PendingError, summary.SummaryError, sizing.SizingError, ratios.RatioError,
            UnknownCellError, sweep.SweepError, model.ModelError, hashes.HashError,
            design.DesignError, split.SplitError, split_report.SplitReportError, operating.PointError,
            query.QueryError, fit.FitError, pool.ExecutorError, plain.PlainError, gates.GateError,
            set_design.SetDesignError, set_study.SetStudyError, set_report.SetReportError,
            set_model.SetModelError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
