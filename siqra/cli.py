# ----------------------------------------------------------------------------
# cli.py: command line of the Siqra study
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import ngspice, pending, ratios, report, sizing, strike, study, summary
from .cells import STUDY_CELLS, UnknownCellError, study_cell
from .kit import KitError, open_kit
from .netlist import NetlistError
from .nodes import NodeSearchError
from .pool import Cache, run_jobs


def positive(text: str) -> int:
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {value}")
    return value


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="python -m siqra", description="Qcrit of sky130_fd_sc_hd storage nodes")
    top.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT")
    top.add_argument("--workers", type=positive, default=2, help="ngspice runs at once (default 2)")
    commands = top.add_subparsers(dest="command", required=True)

    run = commands.add_parser("study", help="run a study scope and write its tables")
    run.add_argument("--scope", choices=sorted(study.SCOPES), default="full")
    run.add_argument("--out", type=Path, default=Path("build/study"))
    run.add_argument("--cells", nargs="+", help="only these cells of the scope (the fault builds use it)")

    search = commands.add_parser("nodes", help="find the storage loops of the study cells")
    search.add_argument("--cells", nargs="*", default=list(STUDY_CELLS))
    search.add_argument("--out", type=Path, default=Path("results/nodes.md"))

    listed = commands.add_parser("pending", help="print signoff/pending and hold it against a study's results")
    listed.add_argument("--study", type=Path, default=Path("build/study/full"))
    listed.add_argument("--method", choices=pending.METHODS, default="de",
                        help="whose table of nodes without a value to hold against the list")

    sized = commands.add_parser("size", help="characterise the injector and size it on the sample")
    sized.add_argument("--cells", nargs="+", help="only these cells of the sample")
    sized.add_argument("--out", type=Path, default=Path("build/sizing"))

    injected = commands.add_parser("inject", help="switched-capacitor Qcrit of the sample with the committed sizing")
    injected.add_argument("--cells", nargs="+", help="only these cells of the sample (the fault build uses it)")
    injected.add_argument("--sizing", type=Path, default=Path("results"), help="folder of the committed sizing")
    injected.add_argument("--out", type=Path, default=Path("build/study"))

    paired = commands.add_parser("ratios", help="switched-capacitor over double-exponential Qcrit, as histograms")
    paired.add_argument("--study", type=Path, default=Path("build/study/sample"))
    paired.add_argument("--de-table", type=Path, default=Path("results/qcrit_de.csv"))

    one = commands.add_parser("strike", help="one double-exponential bisection")
    one.add_argument("--cell", required=True)
    one.add_argument("--role", required=True, help="node role, such as slave.q")
    one.add_argument("--state", type=int, choices=(0, 1), required=True)
    one.add_argument("--vdd", type=float, default=1.80)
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


def command_size(args, kit) -> int:
    names, supplies = study.scope_cells(kit, "sample", args.cells)
    loops = study.find_loops(kit, names, args.workers, Cache())
    found = sizing.size(kit, loops, supplies, args.workers, Cache())
    sizing.write_sizing(found, loops, supplies, args.out)
    print(f"wrote {args.out}: C_SN {found.csn_ff:g} fF adopted, {len(found.chosen)} measurements sized, "
          f"{len(found.unserved)} unserved")
    for key, reason in sorted(found.unserved.items()):
        print(f"  unserved: {key[0].removeprefix('sky130_fd_sc_hd__')} {key[1]} state {key[2]} {key[3]} V: {reason}")
    return 0


def command_inject(args, kit) -> int:
    result = study.run_injection(kit, args.out, args.sizing, args.workers, only=args.cells)
    folder = args.out / "sample"
    print(f"wrote {folder / 'qcrit_sc.csv'}: {len(result.rows)} rows")
    print(f"wrote {folder / 'sc_no_value.csv'}: {len(result.no_value)} measurements without a value")
    print_no_value(result.no_value)
    return 0


def command_ratios(args, kit) -> int:
    nodes = ratios.read_nodes(args.study / "sample_nodes.csv")
    pairs = ratios.pair(nodes, ratios.read_qcrit(args.study / "qcrit_sc.csv", "switched-capacitor"),
                        ratios.read_qcrit(args.de_table, "double-exponential"))
    print(ratios.histogram_text(pairs))
    ratios.write_pairs(pairs, args.study / "ratio_sc_de.csv")
    ratios.plot_histograms(pairs, args.study / "ratio_sc_de.png",
                           "Switched-capacitor over double-exponential Qcrit, CI sample, tt, 25 C")
    print(f"wrote {args.study / 'ratio_sc_de.csv'} and {args.study / 'ratio_sc_de.png'}: {len(pairs)} pairs")
    return 0


def command_pending(args, kit) -> int:
    text = pending.PENDING.read_text() if pending.PENDING.is_file() else None
    if text is None:
        print(f"error: {pending.PENDING} is missing", file=sys.stderr)
        return 1
    rows = pending.read_rows(text)
    problems = [f"{row.key} would waive an accuracy check" for row in pending.accuracy_rows(rows)]

    records = pending.read_no_value(args.study / f"{args.method}_no_value.csv")
    problems += pending.check_no_value(records, rows, pending.covered_pairs(args.study, args.method),
                                       args.method)

    print(f"{pending.PENDING}: {len(rows)} open rows")
    for row in rows:
        print(f"  {row.key:<44} {row.reason}")
    for line in problems:
        print(f"error: {line}", file=sys.stderr)
    return 1 if problems else 0


def command_nodes(args, kit) -> int:
    found = study.find_loops(kit, args.cells, args.workers, Cache())
    command = "python -m siqra nodes"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(report.nodes_markdown(found, command))
    print(f"wrote {args.out}")
    failed = [f"{cell}: {entry.error}" for cell, entry in found.items() if entry.error]
    for line in failed:
        print(f"no loops: {line}", file=sys.stderr)
    return 1 if failed else 0


def command_strike(args, kit) -> int:
    spec  = study_cell(args.cell)
    found = study.find_loops(kit, [spec.name], args.workers, Cache())[spec.name]
    if found.error:
        print(f"error: {found.error}", file=sys.stderr)
        return 1
    chosen = [
        one for loop in found.loops for one in strike.strikes(loop)
        if one.node.role == args.role and one.state == args.state
    ]
    if not chosen:
        print(f"error: {spec.short} has no node {args.role}", file=sys.stderr)
        return 1
    one = chosen[0]
    [vdd] = study.check_supplies(kit, [args.vdd])
    job = study.strike_job(kit, found, one, strike.Conditions(vdd=vdd))
    [outcome] = run_jobs([job], kit, 1, Cache(), title="bisection")
    if not outcome.ok:
        print(f"{job.label} ({one.node.net}): {outcome.error}", file=sys.stderr)
        return 1
    result = outcome.value
    print(f"{job.label} ({one.node.net}): Qcrit {study.significant(result.qcrit_fc, 4)} fC, bracket "
          f"{study.significant(result.q_low_fc, 6)} to {study.significant(result.q_high_fc, 6)} fC, "
          f"struck node reached {result.extreme_v:.3f} V")
    return 0


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        kit = open_kit(args.kit)
        handler = {"study": command_study, "nodes": command_nodes, "strike": command_strike,
                   "pending": command_pending, "size": command_size, "inject": command_inject,
                   "ratios": command_ratios}[args.command]
        return handler(args, kit)
    except (KitError, NetlistError, NodeSearchError, study.StudyError, ngspice.SimulationError,
            pending.PendingError, summary.SummaryError, sizing.SizingError, ratios.RatioError,
            UnknownCellError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
