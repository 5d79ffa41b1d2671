# ----------------------------------------------------------------------------
# strike.py: double-exponential Qcrit by bisection in one deck
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

from .cells import SUPPLIES, CellSpec, supply_net
from .decks import environment
from .netlist import Netlist, subckt_text
from .nodes import Loop, StorageNode, input_pins
from .pool import MeasureError

# ----------------------------------------------------------------------------
# Method constants (architecture, sections 4.1 and 4.2)
# ----------------------------------------------------------------------------

TAU_R_PS          = 0.05
TAU_F_PS          = 5.0
LOAD_FF           = 5.0
Q_LOW_FC          = 0.05
Q_HIGH_FC         = 1000.0
HALVINGS          = 13
T_STRIKE_NS       = 0.1
WINDOW_NS         = 2.0
SETTLE_NS         = 1.0
# Near Qcrit a loop at -40 C and 1.28 V decides slowly: at tt the last steps
# needed up to 64 ns and at ss up to 256 ns, so the window doubles up to 512 ns.
DOUBLINGS         = 8
RAIL_SHARE        = 0.10
T_STEP_PS         = 10.0
DELIVERY_LIMIT    = 0.005
FINE_STEP_PS      = 0.025
FINE_SPAN_PS      = 0.3
COARSE_SHARE      = 0.1
COARSE_SPAN_TAUS  = 5
# A node driven far past a rail recovers through forward-biased junctions
# while its loop decides; 10 ps steps there move the flip point by up to 3%
# (review table, finding P.29).
RECOVERY_STEP_PS  = 5.0
RECOVERY_POINTS   = 40

# A strike that drives its node further than this past a rail is marked:
# no collected charge holds a drain junction that far in forward bias.
BEYOND_RAIL_LIMIT_V = 0.6

RUN_FIELDS = (r"(\S+) charge (\S+) delivered (\S+) stop (\S+) last (\S+) (\S+) end (\S+) (\S+)"
              r" extreme (\S+) verdict (\S+)\s*$")
STEP_LINE  = re.compile(r"^siqra: run step " + RUN_FIELDS)
VALUE_LINE = re.compile(r"^\s*(bracket_low|bracket_high)\s*=\s*(\S+)\s*$")
TRAN_TIME  = re.compile(r"^Transient analysis time\s*=\s*(\S+)")
ERROR_LINE = re.compile(r"^siqra: error (.*)$")


@dataclass(frozen=True)
class Strike:
    """One measurement: a node of a loop, its stored level and the drain it is struck at."""
    loop: Loop
    node: StorageNode
    state: int

    @property
    def strike(self) -> str:
        return "nmos" if self.state == 1 else "pmos"

    @property
    def partner(self) -> StorageNode:
        return self.loop.partner(self.node)


@dataclass(frozen=True)
class Conditions:
    process: str = "tt"
    temp_c: float = 25.0
    vdd: float = 1.80
    tau_r_ps: float = TAU_R_PS
    tau_f_ps: float = TAU_F_PS
    load_ff: float = LOAD_FF


@dataclass(frozen=True)
class Step:
    index: int
    q_fc: float
    delivered_fc: float
    stop_ns: float
    extreme_v: float
    verdict: int


@dataclass(frozen=True)
class Bisection:
    steps: tuple[Step, ...]
    q_low_fc: float
    q_high_fc: float
    transient_seconds: tuple[float, ...] = ()   # cumulative, as ngspice prints it after each run

    @property
    def qcrit_fc(self) -> float:
        return math.sqrt(self.q_low_fc * self.q_high_fc)

    @property
    def delivered_fc(self) -> float:
        """Delivered charge of the last step, the one nearest Qcrit."""
        return self.steps[-1].delivered_fc

    @property
    def upsetting(self) -> Step:
        """The step at the upsetting end of the final bracket."""
        return min((step for step in self.steps if step.verdict == 1), key=lambda step: step.q_fc)

    @property
    def extreme_v(self) -> float:
        return self.upsetting.extreme_v


def strikes(loop: Loop) -> list[Strike]:
    return [Strike(loop, node, state) for node in loop.nodes for state in (1, 0)]


def probe(net: str, ports) -> str:
    return net.lower() if net in ports else f"xdut.{net}".lower()


def forced_points(t_strike_s: float, tau_f_s: float, recovery: bool = False) -> list[float]:
    """Every 25 fs for 0.3 ps from the strike, then every tau_f/10 out to 5 tau_f; with recovery, a further
    point every 5 ps, 40 of them."""
    fine   = FINE_STEP_PS * 1e-12
    coarse = COARSE_SHARE * tau_f_s
    times  = [t_strike_s + i * fine for i in range(round(FINE_SPAN_PS / FINE_STEP_PS) + 1)]
    limit  = t_strike_s + COARSE_SPAN_TAUS * tau_f_s
    t = times[-1] + coarse
    while t <= limit * (1 + 1e-12):
        times.append(t)
        t += coarse
    if recovery:
        last = times[-1]
        times += [last + step * RECOVERY_STEP_PS * 1e-12 for step in range(1, RECOVERY_POINTS + 1)]
    return times


def forced_text(t_strike_s: float, tau_f_s: float, recovery: bool = False) -> str:
    """PWL corners of the idle source that forces time points around the strike."""
    points = forced_points(t_strike_s, tau_f_s, recovery)
    return " ".join(f"{t:.6e} {i % 2}" for i, t in enumerate([0.0] + points))


def deck_values(netlist: Netlist, spec: CellSpec, strike: Strike, conditions: Conditions,
                identity: str, models: str) -> dict:
    """The values of a bisection deck, for strike_de.sp.j2 and decks built on its parts."""
    vdd    = conditions.vdd
    inputs = dict(strike.loop.vector)
    if set(inputs) != set(input_pins(netlist, spec)):
        raise MeasureError(f"{netlist.cell}: hold vector {strike.loop.vector_text} does not name every input")

    ports    = [supply_net(pin) if pin in SUPPLIES else pin.lower() for pin in netlist.ports]
    t_strike = T_STRIKE_NS * 1e-9
    tau_f    = conditions.tau_f_ps * 1e-12

    return dict(
        cell=netlist.cell, role=strike.node.role, net=strike.node.net, state=strike.state,
        strike=strike.strike, vdd=f"{vdd:g}", identity=identity, models=models,
        process=conditions.process, temp_c=f"{conditions.temp_c:g}", subckt=subckt_text(netlist),
        inputs=[(pin, f"{level * vdd:g}") for pin, level in strike.loop.vector],
        ports=" ".join(ports), output=spec.output, load_ff=f"{conditions.load_ff:g}",
        probe=probe(strike.node.net, netlist.ports),
        partner_probe=probe(strike.partner.net, netlist.ports),
        node_level=f"{strike.state * vdd:g}", partner_level=f"{(1 - strike.state) * vdd:g}",
        t_strike=f"{t_strike:g}", tau_r=f"{conditions.tau_r_ps * 1e-12:g}", tau_f=f"{tau_f:g}",
        forced=forced_text(t_strike, tau_f, recovery=True), rail_share=RAIL_SHARE, settle=f"{SETTLE_NS * 1e-9:g}",
        window=f"{WINDOW_NS * 1e-9:g}", doublings=DOUBLINGS, halvings=HALVINGS,
        q_low=f"{Q_LOW_FC * 1e-15:g}", q_high=f"{Q_HIGH_FC * 1e-15:g}", t_step=f"{T_STEP_PS * 1e-12:g}",
    )


def render(netlist: Netlist, spec: CellSpec, strike: Strike, conditions: Conditions,
           identity: str, models: str) -> str:
    values = deck_values(netlist, spec, strike, conditions, identity, models)
    return environment().get_template("strike_de.sp.j2").render(**values)


# ----------------------------------------------------------------------------
# Reading the printed steps
# ----------------------------------------------------------------------------

def printed_number(text: str, line: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"unparsed number {text!r} in: {line}") from None
    if not math.isfinite(value):
        raise MeasureError(f"value {text!r} is not finite in: {line}")
    return value


def delivery_error(q_fc: float, delivered_fc: float) -> float:
    return abs(delivered_fc - q_fc) / q_fc


def parse(output: str) -> Bisection:
    runs, values, errors, done, seconds = [], {}, [], False, []
    for raw in output.splitlines():
        line = raw.strip()
        timing = TRAN_TIME.match(line)
        if timing:
            seconds.append(printed_number(timing.group(1), line))
            continue
        if line.startswith("siqra: run step"):
            match = STEP_LINE.match(line)
            if not match:
                raise MeasureError(f"unparsed step line: {line!r}")
            numbers = [printed_number(text, line) for text in match.groups()]
            runs.append(numbers)
            continue
        error = ERROR_LINE.match(line)
        if error:
            errors.append(error.group(1))
            continue
        value = VALUE_LINE.match(line)
        if value:
            values[value.group(1)] = printed_number(value.group(2), line)
            continue
        if line == "siqra: done":
            done = True

    for run in runs:
        k, q, delivered = int(run[0]), run[1] * 1e15, run[2] * 1e15
        if delivery_error(q, delivered) > DELIVERY_LIMIT:
            raise MeasureError(
                f"delivered {delivered:.4g} fC of a commanded {q:.4g} fC at step {k} "
                f"({100 * delivery_error(q, delivered):.2f}% off, limit {100 * DELIVERY_LIMIT:g}%)")
    if errors:
        message = errors[0]
        if "no upset at the upper bracket end" in message:
            raise MeasureError(f"no upset up to {Q_HIGH_FC:g} fC")
        if "upset at the lower bracket end" in message:
            raise MeasureError(f"upset at {Q_LOW_FC:g} fC")
        raise MeasureError(message)
    if not done or set(values) != {"bracket_low", "bracket_high"}:
        raise MeasureError("ngspice output ends before the bisection finished")

    steps = []
    for run in runs:
        k, verdict = int(run[0]), int(run[9])
        if verdict < 0:
            continue
        steps.append(Step(k, run[1] * 1e15, run[2] * 1e15, run[3] * 1e9, run[8], verdict))
    indices = [step.index for step in steps]
    if indices not in (list(range(HALVINGS + 1)), list(range(HALVINGS + 2))):
        raise MeasureError(f"ngspice printed settled steps {indices}, expected 0 to {HALVINGS} "
                           f"and the upper end only when no halving upset")
    if steps[0].verdict != 0:
        raise MeasureError("lower bracket end printed as upset")
    halvings = steps[1:HALVINGS + 1]
    if len(steps) == HALVINGS + 2:
        upper = steps[-1]
        if any(step.verdict for step in halvings) or upper.verdict != 1:
            raise MeasureError("upper bracket end run although a halving upset, or printed as held")
        if abs(upper.q_fc - Q_HIGH_FC) > 1e-6 * Q_HIGH_FC:
            raise MeasureError(f"upper bracket end run at {upper.q_fc:g} fC, not {Q_HIGH_FC:g} fC")
    elif not any(step.verdict for step in halvings):
        raise MeasureError("no halving upset and the upper bracket end was not run")

    low, high = values["bracket_low"] * 1e15, values["bracket_high"] * 1e15
    if not 0 < low < high:
        raise MeasureError(f"final bracket {low:g} fC to {high:g} fC is not ordered")
    low_seen  = max((s.q_fc for s in steps if s.verdict == 0))
    high_seen = min((s.q_fc for s in steps if s.verdict == 1))
    for printed, seen in ((low, low_seen), (high, high_seen)):
        if abs(printed - seen) > 1e-5 * seen:
            raise MeasureError(f"final bracket {low:.6g} to {high:.6g} fC disagrees with the printed steps")
    return Bisection(tuple(steps), low, high, tuple(seconds))
