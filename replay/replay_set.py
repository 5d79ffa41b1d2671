# ----------------------------------------------------------------------------
# replay_set.py: SET widths and thresholds played back at a corner
# ----------------------------------------------------------------------------
#
# A sign-off bench, run once per corner from the project root:
#
#   python3 replay/replay_set.py --cell sg13g2_nand2_1 \
#       --table results/set_training.csv --thresholds results/set_threshold.csv
#
# For the cell's rows at the corner's supply it writes fresh decks from the
# row alone, on signoff's header and netlist (the gate and its
# sg13g2_inv_1 load): every width of the bias-dependent source, which must
# agree within 1 ps or 1%; for each strike and vector the double-exponential
# width at LET 10; every row without a pulse, which must not cross VDD/2;
# and each threshold at 0.98 (no crossing) and 1.02 (a crossing) of its
# charge. Each deck is an ngspice run of its own, the stop doubled from
# 4 ns at most four times until the output is back at its rail 1 ns before
# the end. Prints set_rows and set_misses, writes one line per check to
# $SIGNOFF_DIR/replay_set.csv, and exits 2 when the table or the bench
# cannot be read. Standard library only, and nothing shared with the
# measurement.

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

BENCH_FOLDER = str(Path(__file__).resolve().parent)
if BENCH_FOLDER not in sys.path:
    sys.path.insert(0, BENCH_FOLDER)

from common import (  # noqa: E402
    BenchError, RowError, TableError, bench_from_environment, number, read_table, selected, write_lines,
)

# ----------------------------------------------------------------------------
# Method constants (architecture, sections 10.2, 10.3 and 10.5)
# ----------------------------------------------------------------------------

T_STRIKE_S     = 1e-9
TAU_R_S        = 50e-15
TAU_C_S        = 5e-12
TAU_F_S        = 5e-12
V_K            = 0.1
WIRE_F         = 1e-15
FIRST_STOP_S   = 4e-9
DOUBLINGS      = 4
SETTLE_S       = 1e-9
RAIL_SHARE     = 0.10
STEP_S         = 0.1e-12
CHARGE_LIMIT   = 0.005
WIDTH_PS       = 1.0
WIDTH_SHARE    = 0.01
THRESHOLD_LOW  = 0.98
THRESHOLD_HIGH = 1.02
DE_LET         = 10.0
LOAD_CELL      = "sg13g2_inv_1"
OSDI           = ("psp103.osdi", "psp103_nqs.osdi")
JOBS           = 2

RUN_FOLDER   = "replay_set"
OUTCOME_FILE = "replay_set.csv"
OUTCOME_COLUMNS = ("table", "line", "cell", "strike", "vector", "let", "source", "check", "charge_fc",
                   "table_width_ps", "replay_width_ps", "crossings", "stop_ns", "collected_fc", "outcome", "reason")
VALUE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)")
NO_CROSSING = re.compile(r"^(error: measure\s+(first|last)\s+when\(when\)\s*:\s*out of interval"
                         r"|meas tran (first|last) when v\(out\)=\S+ cross=(1|last) failed!)$")
FATAL_WORDS = ("error", "timestep too small", "aborted", "singular matrix", "iteration limit")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Strike:
    cell: str
    inputs: tuple[tuple[str, int], ...]
    level: int
    source: str
    charge_fc: float

    @property
    def nmos(self) -> bool:
        return self.level == 1


def subckt_ports(text: str, cell: str) -> list[str]:
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise BenchError(f"signoff's netlist holds no subcircuit {cell}")


def source_lines(strike: Strike, vdd: float) -> list[str]:
    """The bench's own form of the two sources: the reservoir collected at (Q_r / tau_c) tanh(V_j / V_k),
    integrated on a 1 F capacitor in fC; or eq. (1) with tau_f 5 ps."""
    q = strike.charge_fc
    ends = ("strike 0" if strike.nmos else "vdd strike")
    if strike.source == "reservoir":
        # Rcol gives the integrator's node a DC path, without which the operating point warns of a
        # singular matrix; over 1 F it leaks 1e-19 of the charge in 100 ns.
        bias = "v(out)" if strike.nmos else f"({vdd!r} - v(out))"
        rate = f"max(v(res), 0) * tanh(max({bias}, 0) / {V_K!r}) / {TAU_C_S!r}"
        return [f"Bres res 0 V = (time > {T_STRIKE_S!r}) ? ({q!r} * (1 - exp(-(time - {T_STRIKE_S!r}) / {TAU_R_S!r}))"
                f" - v(col)) : 0",
                f"Bcol 0 col I = {rate}", "Ccol col 0 1", "Rcol col 0 1e12",
                f"Bsrc {ends} I = 1e-15 * {rate}"]
    shape = (f"(exp(-(time - {T_STRIKE_S!r}) / {TAU_F_S!r}) - exp(-(time - {T_STRIKE_S!r}) / {TAU_R_S!r}))")
    return [f"Bsrc {ends} I = (time > {T_STRIKE_S!r}) ? ({q!r} * 1e-15 / ({TAU_F_S - TAU_R_S!r}) * {shape}) : 0",
            "Vcol col 0 0"]


def deck(strike: Strike, stop: float, header: str, netlist: str, vdd: float, max_step: float | None = None) -> str:
    ports = subckt_ports(netlist, strike.cell)
    load  = subckt_ports(netlist, LOAD_CELL)
    nets  = {"Y": "out", "VDD": "vdd", "VSS": "0"}
    pins  = dict(strike.inputs)
    if sorted(pins) != sorted(port for port in ports if port not in nets):
        raise RowError(f"vector {strike.inputs} does not name every input of {strike.cell}")
    dut   = " ".join(nets.get(port, f"in_{port.lower()}") for port in ports)
    fan   = " ".join({"Y": "fan", "A": "out", "VDD": "vdd", "VSS": "0"}[port] for port in load)
    sense = "Vsense out strike 0" if strike.nmos else "Vsense strike out 0"
    fine  = [T_STRIKE_S + step * 25e-15 for step in range(13)] + \
            [T_STRIKE_S + 0.3e-12 + step * 0.5e-12 for step in range(1, 50)]
    corners = " ".join(f"{time!r} {index % 2}" for index, time in enumerate([0.0] + fine))
    lines = ["* replay_set: one SET run", header, netlist,
             f"Vdd vdd 0 {vdd!r}",
             *[f"Vin_{pin.lower()} in_{pin.lower()} 0 {level * vdd!r}" for pin, level in strike.inputs],
             f"Xdut {dut} {strike.cell}", f"Xfan {fan} {LOAD_CELL}", f"Cwire out 0 {WIRE_F!r}",
             sense, *source_lines(strike, vdd),
             f"Vmark mark 0 PWL({corners})", "Rmark mark 0 1k",
             ".control", "set noaskquit",
             f"tran {STEP_S!r} {stop!r}" + (f" 0 {max_step!r}" if max_step else ""),
             "let half = " + repr(vdd / 2),
             "let first = -1", "let last = -1",
             "meas tran first when v(out)=$&half cross=1",
             "meas tran last when v(out)=$&half cross=LAST",
             "let up = v(out) gt half",
             "let crossings = floor(mean(abs(up[1, length(time) - 1] - up[0, length(time) - 2])) * (length(time) - 1) + 0.5)",
             f"meas tran back find v(out) at={stop - SETTLE_S!r}",
             "let tail = v(out)[length(time) - 1]",
             "meas tran delivered integ i(vsense) from=0 to=" + repr(stop),
             "let collected = v(col)[length(time) - 1]",
             "let replay_tend = time[length(time) - 1]",
             "print first last crossings back tail delivered collected replay_tend",
             "echo replay_set: done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Measured:
    crossings: int
    first: float
    last: float
    back: float
    tail: float
    delivered_fc: float
    collected_fc: float
    stop: float

    @property
    def width_ps(self) -> float:
        return (self.last - self.first) * 1e12 if self.crossings else 0.0


def run_folder(folder: Path, text: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    for name in OSDI:
        if not (osdi / name).is_file():
            raise BenchError(f"compact model {osdi / name} is missing; PDK_ROOT must hold ihp-sg13g2")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n" +
                                       "".join(f"osdi {osdi / name}\n" for name in OSDI))
    (folder / "replay.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "replay.sp"], cwd=folder, capture_output=True, text=True,
                            errors="replace", env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    (folder / "replay.log").write_text(output)
    if "Unknown model type" in output:
        raise BenchError(f"ngspice read a model card before its compact model; see {folder / 'replay.log'}")
    if result.returncode != 0 or "replay_set: done" not in output:
        raise BenchError(f"ngspice did not finish; see {folder / 'replay.log'}")
    return output


def measured(output: str, stop: float, where: Path) -> Measured:
    """The printed values of a run that reached its stop with no fatal word; a pulse that never crosses
    VDD/2 leaves the two crossing measurements failed, which is no fault."""
    for raw in output.splitlines():
        line = raw.strip().lower()
        if not NO_CROSSING.match(line) and any(fatal in line for fatal in FATAL_WORDS):
            raise BenchError(f"ngspice: {raw.strip()}; see {where}")
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    needed = ("first", "last", "crossings", "back", "tail", "delivered", "collected", "replay_tend")
    missing = [name for name in needed if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"{', '.join(missing)} not printed; see {where}")
    if values["replay_tend"] < stop * (1 - 1e-6):
        raise BenchError(f"transient stopped at {values['replay_tend']:g} s of {stop:g} s; see {where}")
    return Measured(round(values["crossings"]), values["first"], values["last"], values["back"], values["tail"],
                    values["delivered"] * 1e15, values["collected"], stop)


def settled(found: Measured, level: int, vdd: float) -> bool:
    rail, margin = level * vdd, RAIL_SHARE * vdd
    return (abs(found.back - rail) <= margin and abs(found.tail - rail) <= margin and found.crossings % 2 == 0
            and (found.crossings == 0 or found.last <= found.stop - SETTLE_S))


def simulate(strike: Strike, name: str, root: Path, header: str, netlist: str, vdd: float,
             max_step: float | None = None) -> Measured:
    """One charge, the stop doubled until the output is back at its rail; the charge of the settled run
    must have arrived. A run cut short of a long pulse has not collected its reservoir yet, so the charge
    is judged only once the output is back."""
    stop = FIRST_STOP_S
    for tries in range(DOUBLINGS + 1):
        folder = root / f"{name}_{round(stop * 1e9)}ns"
        found = measured(run_folder(folder, deck(strike, stop, header, netlist, vdd, max_step)), stop, folder)
        if settled(found, strike.level, vdd):
            arrived = found.collected_fc if strike.source == "reservoir" else found.delivered_fc
            if abs(arrived - strike.charge_fc) > CHARGE_LIMIT * strike.charge_fc:
                raise BenchError(f"{name}: {arrived:.6g} fC of {strike.charge_fc:.6g} fC arrived; see {folder}")
            return found
        stop *= 2
    raise BenchError(f"{name}: unsettled after {DOUBLINGS} doublings of the stop")


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Check:
    table: str
    line: int
    row: dict
    kind: str
    strike: Strike


def row_strike(row: dict, cell: str, charge_fc: float, source: str) -> Strike:
    vector = (row.get("vector") or "").split()
    inputs = []
    for item in vector:
        pin, _, level = item.partition("=")
        if level not in ("0", "1"):
            raise RowError(f"vector {row.get('vector')!r} cannot be read")
        inputs.append((pin, int(level)))
    level = (row.get("level") or "").strip()
    if level not in ("0", "1") or not inputs:
        raise RowError(f"level {level!r} or vector {row.get('vector')!r} cannot be read")
    strike = (row.get("strike") or "").strip()
    if strike != ("nmos" if level == "1" else "pmos"):
        raise RowError(f"strike {strike!r} does not fit output level {level}")
    if source not in ("reservoir", "double-exponential"):
        raise RowError(f"source {source!r} is not known")
    if not charge_fc > 0:
        raise RowError(f"charge {charge_fc!r} fC is not positive")
    return Strike(cell, tuple(inputs), int(level), source, charge_fc)


def width_checks(table: Path, cell: str, corner) -> list[Check]:
    """Every reservoir row, every row without a pulse, and the double-exponential row at LET 10 of each
    strike and vector."""
    columns, rows = read_table(table)
    chosen, found = selected(columns, rows, cell, corner), []
    for line, row, unread in chosen:
        if unread:
            raise BenchError(f"{table} line {line}: {unread}")
        try:
            source = (row.get("source") or "").strip()
            pulse  = (row.get("pulse") or "").strip()
            if pulse not in ("0", "1"):
                raise RowError(f"pulse {pulse!r} is neither 0 nor 1")
            strike = row_strike(row, cell, number(row, "q_dep_fc"), source)
            number(row, "width_ps")
            let = number(row, "let")
        except RowError as error:
            raise BenchError(f"{table} line {line}: {error}") from None
        if source == "reservoir" or pulse == "0" or abs(let - DE_LET) < 1e-9:
            found.append(Check(table.name, line, row, "width", strike))
    return found


def threshold_checks(table: Path, cell: str, corner) -> list[Check]:
    columns, rows = read_table(table)
    found = []
    for line, row, unread in selected(columns, rows, cell, corner):
        if unread:
            raise BenchError(f"{table} line {line}: {unread}")
        try:
            charge = number(row, "q_threshold_fc")
            source = (row.get("source") or "").strip()
            for share, kind in ((THRESHOLD_LOW, "below"), (THRESHOLD_HIGH, "above")):
                found.append(Check(table.name, line, row, kind, row_strike(row, cell, share * charge, source)))
        except RowError as error:
            raise BenchError(f"{table} line {line}: {error}") from None
    return found


def judge(check: Check, found: Measured) -> tuple[str, str]:
    row = check.row
    if check.kind == "below":
        return ("miss", f"crossed VDD/2 at {THRESHOLD_LOW} of the threshold") if found.crossings else ("pass", "")
    if check.kind == "above":
        return ("pass", "") if found.crossings else ("miss", f"no crossing at {THRESHOLD_HIGH} of the threshold")
    if row["pulse"].strip() == "0":
        return ("miss", "a row without a pulse crossed VDD/2") if found.crossings else ("pass", "")
    if not found.crossings:
        return "miss", "no crossing where the row has a pulse"
    written = float(row["width_ps"])
    limit = max(WIDTH_PS, WIDTH_SHARE * written)
    error = abs(found.width_ps - written)
    return ("pass", "") if error <= limit else ("miss", f"width off by {error:.2f} ps, past {limit:.2f} ps")


def replay(checks: list[Check], bench, jobs: int) -> list[dict]:
    header, netlist = bench.header.read_text(), bench.netlist.read_text()
    root = bench.folder / RUN_FOLDER
    vdd = bench.corner.vdd

    def one(indexed):
        index, check = indexed
        name = f"c{index}_{check.kind}"
        try:
            found = simulate(check.strike, name, root, header, netlist, vdd)
        except BenchError as error:
            return check, None, ("miss", str(error))
        return check, found, judge(check, found)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, enumerate(checks)))
    lines = []
    for check, found, (outcome, reason) in results:
        row = check.row
        lines.append({"table": check.table, "line": check.line, "cell": row.get("cell"), "strike": row.get("strike"),
                      "vector": row.get("vector"), "let": row.get("let", ""), "source": check.strike.source,
                      "check": check.kind, "charge_fc": f"{check.strike.charge_fc:.6g}",
                      "table_width_ps": row.get("width_ps", ""),
                      "replay_width_ps": f"{found.width_ps:.2f}" if found else "",
                      "crossings": found.crossings if found else "", "stop_ns": f"{found.stop * 1e9:g}" if found else "",
                      "collected_fc": f"{found.collected_fc:.6g}" if found else "", "outcome": outcome,
                      "reason": reason})
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def arguments(argv=None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(description="SET widths and thresholds played back in ngspice.")
    parser.add_argument("--cell", required=True, help="full cell name, as in the tables")
    parser.add_argument("--table", required=True, type=Path, help="SET width table (CSV)")
    parser.add_argument("--thresholds", required=True, type=Path, help="SET threshold table (CSV)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    return parser.parse_args(argv)


def main(argv=None) -> int:
    args = arguments(argv)
    try:
        bench  = bench_from_environment()
        checks = width_checks(args.table, args.cell, bench.corner) + \
            threshold_checks(args.thresholds, args.cell, bench.corner)
        lines  = replay(checks, bench, max(1, args.jobs))
    except (BenchError, TableError) as error:
        print(f"replay_set: {error}", file=sys.stderr)
        return 2
    write_lines(bench.folder / OUTCOME_FILE, OUTCOME_COLUMNS, lines)
    misses = [line for line in lines if line["outcome"] != "pass"]
    for line in misses[:20]:
        print(f"replay_set: miss at {line['table']} line {line['line']} ({line['check']}): {line['reason']}",
              file=sys.stderr)
    print(f"set_rows = {len(lines)}")
    print(f"set_misses = {len(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
