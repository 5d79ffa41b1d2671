# ----------------------------------------------------------------------------
# gates.py: sg13g2 gates, their strikes and SET pulse decks
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .decks import environment
from .pool import MeasureError
from .strike import forced_text, printed_number

# ----------------------------------------------------------------------------
# Gates and the source (architecture, sections 10.1 to 10.3)
# ----------------------------------------------------------------------------

LOAD_CELL = "sg13g2_inv_1"
WIRE_FF   = 1.0
TEMP_C    = 25.0

GATES = {
    "inv":   {"drives": (1, 2, 4, 8), "inputs": ("A",),     "logic": lambda a: 1 - a},
    "nand2": {"drives": (1, 2),       "inputs": ("A", "B"), "logic": lambda a, b: 1 - (a & b)},
    "nor2":  {"drives": (1, 2),       "inputs": ("A", "B"), "logic": lambda a, b: 1 - (a | b)},
}
OUTPUT = "Y"

FC_PER_UM_PER_LET = 10.35
DEPTH_UM          = 1.0

TAU_R_PS       = 0.05
TAU_C_PS       = 5.0
TAU_F_PS       = 5.0
V_K            = 0.1
T_STRIKE_NS    = 1.0
FIRST_STOP_NS  = 4.0
DOUBLINGS      = 4
SETTLE_NS      = 1.0
RAIL_SHARE     = 0.10
T_STEP_PS      = 0.1
CHARGE_LIMIT   = 0.005
Q_LOW_FC       = 0.05
Q_HIGH_FC      = 1000.0
HALVINGS       = 13

SOURCES = ("reservoir", "double-exponential")
VOID_TEXT = "Unknown model type"


class GateError(MeasureError):
    """A gate, deck or run that gives no value; the pool lists the point without one."""


def cell_name(gate: str, drive: int) -> str:
    if gate not in GATES or drive not in GATES[gate]["drives"]:
        raise GateError(f"sg13g2 has no {gate} of drive {drive} among the target gates")
    return f"sg13g2_{gate}_{drive}"


def charge_fc(let_mev_cm2_mg: float) -> float:
    """Q_dep of a LET over the collection depth: 10.35 fC a micrometre for 1 MeV cm2/mg."""
    return FC_PER_UM_PER_LET * DEPTH_UM * let_mev_cm2_mg


# ----------------------------------------------------------------------------
# Strikes: the output's level under each input vector
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class GateStrike:
    gate: str
    vector: tuple[tuple[str, int], ...]
    level: int

    @property
    def strike(self) -> str:
        """An output at VDD is struck at its NMOS drains, one at 0 V at its PMOS drains."""
        return "nmos" if self.level == 1 else "pmos"

    @property
    def vector_text(self) -> str:
        return " ".join(f"{pin}={value}" for pin, value in self.vector)


def gate_strikes(gate: str) -> list[GateStrike]:
    """Every input vector of the gate with the level it sets, NMOS-drain strikes first."""
    if gate not in GATES:
        raise GateError(f"{gate!r} is not a target gate (known: {', '.join(GATES)})")
    pins, logic, found = GATES[gate]["inputs"], GATES[gate]["logic"], []
    for index in range(2 ** len(pins)):
        values = tuple((index >> (len(pins) - 1 - place)) & 1 for place in range(len(pins)))
        found.append(GateStrike(gate, tuple(zip(pins, values)), logic(*values)))
    return sorted(found, key=lambda one: (-one.level, one.vector))


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.I)


@dataclass(frozen=True)
class GateNetlist:
    cell: str
    ports: tuple[str, ...]
    text: str


def read_gate(path: Path) -> GateNetlist:
    """The one subcircuit of an extracted gate; its ports must be the output, the inputs, VDD and VSS."""
    if not path.is_file():
        raise GateError(f"no extracted netlist at {path}; run make set-netlists")
    text  = path.read_text()
    heads = [SUBCKT_LINE.match(line) for line in text.splitlines()]
    heads = [head for head in heads if head]
    if len(heads) != 1:
        raise GateError(f"{path}: {len(heads)} subcircuits, not one")
    cell, ports = heads[0].group(1), tuple(heads[0].group(2).split())
    if OUTPUT not in ports or not {"VDD", "VSS"} <= set(ports):
        raise GateError(f"{path}: ports {' '.join(ports)} lack {OUTPUT}, VDD or VSS")
    return GateNetlist(cell, ports, text.strip())


def port_nets(ports: tuple[str, ...], output_net: str, input_net=None) -> str:
    nets = {"VDD": "vpwr", "VSS": "0", OUTPUT: output_net}
    return " ".join(nets.get(port) or (input_net or str.lower)(port) for port in ports)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    vdd: float
    q_dep_fc: float
    source: str


def deck_values(gate: GateNetlist, load: GateNetlist, one: GateStrike, point: Point, mode: str,
                identity: str, models: str) -> dict:
    if point.source not in SOURCES:
        raise GateError(f"source {point.source!r} is not one of {', '.join(SOURCES)}")
    if mode not in ("width", "threshold"):
        raise GateError(f"mode {mode!r} is neither width nor threshold")
    inputs = [port for port in gate.ports if port not in ("VDD", "VSS", OUTPUT)]
    if sorted(inputs) != sorted(pin for pin, _ in one.vector):
        raise GateError(f"{gate.cell}: vector {one.vector_text} does not name every input {' '.join(inputs)}")
    node     = "y"
    vdd      = point.vdd
    t_strike = T_STRIKE_NS * 1e-9
    junction = "v(y)" if one.strike == "nmos" else f"({vdd:g} - v(y))"
    subckts  = [gate.text] if gate.cell == load.cell else [gate.text, load.text]
    return dict(
        mode=mode, cell=gate.cell, output=OUTPUT, level=one.level, strike=one.strike, vector=one.vector_text,
        vdd=f"{vdd:g}", source=point.source, identity=identity, models=models, temp_c=f"{TEMP_C:g}",
        subckts=subckts, inputs=[(pin, f"{value * vdd:g}") for pin, value in one.vector],
        ports=port_nets(gate.ports, node), load_cell=load.cell,
        load_ports=port_nets(load.ports, "z", lambda port: node), wire_ff=f"{WIRE_FF:g}", node=node,
        q_first_fc=f"{point.q_dep_fc:.6g}", t_strike=f"{t_strike:g}", tau_r=f"{TAU_R_PS * 1e-12:g}",
        tau_c=f"{TAU_C_PS * 1e-12:g}", tau_f=f"{TAU_F_PS * 1e-12:g}", v_k=f"{V_K:g}", junction=junction,
        forced=forced_text(t_strike, TAU_C_PS * 1e-12), rail_share=RAIL_SHARE, settle=f"{SETTLE_NS * 1e-9:g}",
        first_stop=f"{FIRST_STOP_NS * 1e-9:g}", doublings=DOUBLINGS, t_step=f"{T_STEP_PS * 1e-12:g}",
        q_low_fc=f"{Q_LOW_FC:g}", q_high_fc=f"{Q_HIGH_FC:g}", halvings=HALVINGS,
        last_step=0 if mode == "width" else HALVINGS + 1,
    )


def render(gate: GateNetlist, load: GateNetlist, one: GateStrike, point: Point, mode: str, identity: str,
           models: str) -> str:
    values = deck_values(gate, load, one, point, mode, identity, models)
    return environment().get_template("set_pulse.sp.j2").render(**values)


# ----------------------------------------------------------------------------
# Reading the printed runs
# ----------------------------------------------------------------------------

RUN_LINE = re.compile(r"^siqra: run step (\S+) charge (\S+) collected (\S+) delivered (\S+) stop (\S+) "
                      r"crossings (\S+) first (\S+) last (\S+) back (\S+) end (\S+) extreme (\S+) verdict (\S+)$")
VALUE_LINE = re.compile(r"^\s*(bracket_low|bracket_high)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^siqra: error (.*)$")


@dataclass(frozen=True)
class Run:
    step: int
    q_fc: float
    collected_fc: float
    delivered_fc: float
    stop_s: float
    crossings: int
    first_s: float
    last_s: float
    extreme_v: float
    verdict: int

    @property
    def width_ps(self) -> float:
        return (self.last_s - self.first_s) * 1e12 if self.crossings else 0.0


@dataclass(frozen=True)
class Pulse:
    runs: tuple[Run, ...]

    @property
    def final(self) -> Run:
        return self.runs[-1]

    @property
    def pulse(self) -> bool:
        return self.final.verdict == 1

    @property
    def width_ps(self) -> float:
        return self.final.width_ps


@dataclass(frozen=True)
class Threshold:
    runs: tuple[Run, ...]
    low_fc: float
    high_fc: float

    @property
    def q_fc(self) -> float:
        return math.sqrt(self.low_fc * self.high_fc)


def charge_error(run: Run, source: str) -> float:
    """The share by which the collected (reservoir) or delivered charge misses Q_dep, the greater of the two."""
    errors = [abs(run.delivered_fc - run.q_fc) / run.q_fc]
    if source == "reservoir":
        errors.append(abs(run.collected_fc - run.q_fc) / run.q_fc)
    return max(errors)


def read_runs(output: str, source: str) -> tuple[list[Run], dict]:
    """Every run line, each held to the charge limit; a void log, an error line or no end line fails."""
    if VOID_TEXT in output:
        raise GateError(f"the log holds {VOID_TEXT!r}: a model card was read before its compact model, so "
                        f"the run is void")
    runs, values, done = [], {}, False
    for raw in output.splitlines():
        line = raw.strip()
        error = ERROR_LINE.match(line)
        if error:
            raise GateError(error.group(1))
        match = RUN_LINE.match(line)
        if match:
            fields = [printed_number(text, line) for text in match.groups()]
            run = Run(int(fields[0]), fields[1], fields[2], fields[3], fields[4], int(fields[5]), fields[6],
                      fields[7], fields[10], int(fields[11]))
            if run.verdict >= 0 and charge_error(run, source) > CHARGE_LIMIT:
                raise GateError(f"step {run.step} at {run.q_fc:g} fC: collected {run.collected_fc:g} fC and "
                                f"delivered {run.delivered_fc:g} fC, more than {CHARGE_LIMIT:.1%} off, so the run "
                                f"is void")
            runs.append(run)
            continue
        value = VALUE_LINE.match(line)
        if value:
            values[value.group(1)] = printed_number(value.group(2), line)
        elif line == "siqra: done":
            done = True
    if not done:
        raise GateError("the deck did not reach its end line")
    if not runs:
        raise GateError("the deck printed no run")
    return runs, values


def parse_width(source: str):
    def parse(output: str) -> Pulse:
        runs, _ = read_runs(output, source)
        final = runs[-1]
        if final.verdict == 1 and not final.crossings:
            raise GateError("a pulse without a crossing")
        return Pulse(tuple(runs))
    return parse


def parse_threshold(source: str):
    def parse(output: str) -> Threshold:
        runs, values = read_runs(output, source)
        if set(values) != {"bracket_low", "bracket_high"}:
            raise GateError("the deck printed no final bracket")
        return Threshold(tuple(runs), values["bracket_low"], values["bracket_high"])
    return parse
