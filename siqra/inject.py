# ----------------------------------------------------------------------------
# inject.py: switched-capacitor injector, its decks and their output
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

from .cells import CellSpec
from .decks import environment
from .netlist import Netlist
from .pool import MeasureError
from .strike import ERROR_LINE, TRAN_TIME, Conditions, Strike, deck_values, printed_number

# ----------------------------------------------------------------------------
# Method constants (architecture, section 4.3)
# ----------------------------------------------------------------------------

VCC_H_V          = 3.3
CSN_FF           = (10, 20, 30, 50, 70, 100, 150, 200, 300)
CSN_EXTRA_FF     = (500, 1000)
N2_WIDTHS_UM     = (0.84, 1.68, 3.36)
N2_LENGTHS_UM    = (0.60, 0.30, 0.15)
P2_WIDTHS_UM     = (0.84, 1.68, 3.36, 6.72)
P2_LENGTHS_UM    = (2.0, 1.0, 0.5)

EARLY_FACTOR     = 1.5
LATE_LIMIT_PS    = 1000.0

# Refinement between two bracketing widths: log-scale halvings to 0.01 um.
REFINE_HALVINGS  = 6
REFINE_DIGITS    = 2

T_PRESET_NS      = 0.20
T_PRESET_OFF_NS  = 0.25
T_PULSE_NS       = 1.5
T_EDGE_PS        = 1.0
LEAD_NS          = 1.0
WINDOW_NS        = 2.0
DOUBLINGS        = 4
T_STEP_PS        = 10.0
RECOMPUTE_SHARE  = 0.1

# W_pass bisection: 15 halvings of 1 ps to 800 ps leave 0.024 ps. The
# chain of P2 6.72 by 2.0 um passes nothing narrower than about 400 ps.
PASS_LOW_PS      = 1.0
PASS_HIGH_PS     = 800.0
PASS_HALVINGS    = 15
PASS_TAIL_NS     = 1.0
REACH_SHARE      = 0.02

# Sizing bisection: 10 halvings of W_pass to 1050 ps leave about 1 ps. The
# widest width runs past 1 ns so that its on-time covers the rule's limit.
SIZE_HIGH_PS     = 1050.0
SIZE_HALVINGS    = 10

# Printed values carry six significant digits.
ECHO_SHARE       = 1e-5

# Stepping search: 2 ps steps, counted to cover 1 ns of on-time from W_pass.
W_STEP_PS        = 2.0
STEPS_MAX        = 520
SEARCH_HALVINGS  = 12
CHARGE_SHARE     = 0.98

DIFFUSION_UM     = 0.29

CHAINS = {
    "nmos": dict(nfet="sky130_fd_pr__nfet_01v8", pfet="sky130_fd_pr__pfet_01v8",
                 nw=0.42, pw=0.84, l=0.15),
    "pmos": dict(nfet="sky130_fd_pr__nfet_g5v0d10v5", pfet="sky130_fd_pr__pfet_g5v0d10v5",
                 nw=0.42, pw=0.84, l=0.50),
}

SWITCH_DEVICES = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_g5v0d10v5"}
PRESET_SIZES   = {"nmos": (0.84, 0.15), "pmos": (0.84, 0.50)}


# ----------------------------------------------------------------------------
# Switch candidates
# ----------------------------------------------------------------------------

@dataclass(frozen=True, order=True)
class Switch:
    """Injection switch: N2 for NMOS injection, P2 for PMOS injection."""
    injection: str
    width_um: float
    length_um: float

    @property
    def ratio(self) -> float:
        return self.width_um / self.length_um

    @property
    def text(self) -> str:
        return f"{self.width_um:g}/{self.length_um:g}"


def listed_sizes(injection: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """Listed widths and lengths of the injection switch."""
    if injection == "nmos":
        return N2_WIDTHS_UM, N2_LENGTHS_UM
    if injection == "pmos":
        return P2_WIDTHS_UM, P2_LENGTHS_UM
    raise ValueError(f"injection {injection!r} is neither nmos nor pmos")


def candidates(injection: str) -> list[Switch]:
    """Switch candidates ordered by W/L, weakest first; ties by the shorter width first."""
    widths, lengths = listed_sizes(injection)
    found = [Switch(injection, width, length) for width in widths for length in lengths]
    return sorted(found, key=lambda switch: (switch.ratio, switch.width_um))


def listed(switch: Switch) -> bool:
    """One of the listed candidates, not a width refined between two of them."""
    return switch in candidates(switch.injection)


def on_grid(switch: Switch) -> bool:
    """A listed candidate, or a width refined between two listed widths of one listed length."""
    widths, lengths = listed_sizes(switch.injection)
    if switch.length_um not in lengths:
        return False
    if switch.width_um in widths:
        return True
    return (min(widths) < switch.width_um < max(widths)
            and abs(switch.width_um - round(switch.width_um, REFINE_DIGITS)) < 1e-9)


# ----------------------------------------------------------------------------
# On-time rule
# ----------------------------------------------------------------------------

SERVED, EARLY, LATE = "served", "early", "late"


def on_time_rule(least_on_ps: float | None, pass_on_ps: float) -> str:
    """Where a least upsetting on-time lies against the rule; None means no upset within the widest width."""
    if not (math.isfinite(pass_on_ps) and pass_on_ps > 0):
        raise ValueError(f"on-time at W_pass {pass_on_ps!r} is not a positive number")
    if least_on_ps is None:
        return LATE
    if not math.isfinite(least_on_ps) or least_on_ps <= 0:
        raise ValueError(f"least upsetting on-time {least_on_ps!r} is not a positive number")
    if least_on_ps < EARLY_FACTOR * pass_on_ps:
        return EARLY
    if least_on_ps > LATE_LIMIT_PS:
        return LATE
    return SERVED


# ----------------------------------------------------------------------------
# Deck values
# ----------------------------------------------------------------------------

def _seconds(value: float) -> str:
    return f"{value:.12g}"


def femtoseconds(width_ps: float) -> int:
    """A width in whole femtoseconds; ngspice places source edges no finer."""
    whole = round(width_ps * 1000)
    if abs(whole - width_ps * 1000) > 1e-6:
        raise ValueError(f"width {width_ps!r} ps is not a whole number of femtoseconds")
    return whole


def injector_values(switch: Switch, vdd: float, csn_ff: float, w_pass_ps: float | None,
                    t_step_ps: float = T_STEP_PS) -> dict:
    """Values of the injector and its run macro, for either injection."""
    chain = CHAINS[switch.injection]
    nmos  = switch.injection == "nmos"
    supply = vdd if nmos else VCC_H_V
    preset_w, preset_l = PRESET_SIZES[switch.injection]
    dummy_w = switch.width_um / 2

    def diffusion(width: float) -> str:
        area, perimeter = width * DIFFUSION_UM, 2 * (width + DIFFUSION_UM)
        return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"

    return dict(
        injection=switch.injection, csn=f"{csn_ff:g}f", vcch=None if nmos else f"{VCC_H_V:g}",
        preset_level=f"{0 if nmos else VCC_H_V:g}",
        preset_on=f"{vdd if nmos else 0:g}", preset_off=f"{0 if nmos else VCC_H_V:g}",
        preset_rail="0" if nmos else "vcch", preset_body="0" if nmos else "vcch",
        preset_device=SWITCH_DEVICES[switch.injection], preset_w=f"{preset_w:g}", preset_l=f"{preset_l:g}",
        t_preset=_seconds(T_PRESET_NS * 1e-9), t_preset_off=_seconds(T_PRESET_OFF_NS * 1e-9),
        chain_supply=f"{supply:g}", idle=f"{0 if nmos else supply:g}", active=f"{supply if nmos else 0:g}",
        active_high=nmos, gate_half=f"{supply / 2:g}",
        chain_nfet=chain["nfet"], chain_pfet=chain["pfet"], chain_nw=f"{chain['nw']:g}",
        chain_pw=f"{chain['pw']:g}", chain_l=f"{chain['l']:g}",
        switch_device=SWITCH_DEVICES[switch.injection], switch_body="0" if nmos else "vcch",
        switch_w=f"{switch.width_um:g}", switch_l=f"{switch.length_um:g}", dummy_w=f"{dummy_w:g}",
        switch_diffusion=diffusion(switch.width_um), dummy_diffusion=diffusion(dummy_w),
        t_pulse=_seconds(T_PULSE_NS * 1e-9), t_edge=_seconds(T_EDGE_PS * 1e-12),
        pw_first=_seconds(100e-12), lead=_seconds(LEAD_NS * 1e-9),
        w_pass_fs=0 if w_pass_ps is None else femtoseconds(w_pass_ps),
        t_step=_seconds(t_step_ps * 1e-12),
    )


def render_pass(switch: Switch, vdd: float, identity: str, models: str, process: str = "tt",
                temp_c: float = 25.0) -> str:
    """Deck that finds W_pass of the chain that drives this switch."""
    values = injector_values(switch, vdd, csn_ff=CSN_FF[0], w_pass_ps=None)
    values.update(
        vdd=f"{vdd:g}", identity=identity, models=models, temp_c=f"{temp_c:g}", process=process,
        node_level=f"{vdd if switch.injection == 'nmos' else 0:g}", reach_share=REACH_SHARE,
        tail=_seconds(PASS_TAIL_NS * 1e-9), w_low_fs=femtoseconds(PASS_LOW_PS),
        w_high_fs=femtoseconds(PASS_HIGH_PS), halvings=PASS_HALVINGS,
    )
    return environment().get_template("injector_pass.sp.j2").render(**values)


def cell_values(netlist: Netlist, spec: CellSpec, one: Strike, conditions: Conditions, identity: str,
                models: str, switch: Switch, csn_ff: float, w_pass_ps: float,
                t_step_ps: float = T_STEP_PS) -> dict:
    """Values of a deck that injects into one storage node of the cell."""
    if switch.injection != one.strike:
        raise MeasureError(f"{switch.injection} injection cannot serve a {one.strike}-drain strike")
    values = deck_values(netlist, spec, one, conditions, identity, models)
    values.update(injector_values(switch, conditions.vdd, csn_ff, w_pass_ps, t_step_ps))
    values.update(window=_seconds(WINDOW_NS * 1e-9), doublings=DOUBLINGS)
    return values


def render_size(netlist, spec, one, conditions, identity, models, switch, csn_ff, w_pass_ps,
                t_step_ps: float = T_STEP_PS) -> str:
    values = cell_values(netlist, spec, one, conditions, identity, models, switch, csn_ff, w_pass_ps,
                         t_step_ps)
    values.update(w_high_fs=femtoseconds(SIZE_HIGH_PS), halvings=SIZE_HALVINGS)
    return environment().get_template("inject_size.sp.j2").render(**values)


def render_search(netlist, spec, one, conditions, identity, models, switch, csn_ff, w_pass_ps) -> str:
    values = cell_values(netlist, spec, one, conditions, identity, models, switch, csn_ff, w_pass_ps)
    values.update(step_fs=femtoseconds(W_STEP_PS), steps_max=STEPS_MAX, halvings=SEARCH_HALVINGS,
                  share=CHARGE_SHARE)
    return environment().get_template("inject_sc.sp.j2").render(**values)


# ----------------------------------------------------------------------------
# Reading the printed runs
# ----------------------------------------------------------------------------

PASS_LINE  = re.compile(
    r"^siqra: pass step (\S+) width (\S+) peak (\S+) start (\S+) end (\S+) on (\S+) reached (\S+)\s*$")
RUN_LINE   = re.compile(
    r"^siqra: run (size|step|capture) (\S+) width (\S+) on (\S+) first (\S+) last (\S+) initial (\S+) (\S+)"
    r" final (\S+) (\S+) step (\S+) charge (\S+) stop (\S+) extreme (\S+) verdict (\S+)\s*$")
VALUE_LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")
PRINTED    = ("w_fs", "w_pass_fs", "lo", "hi", "w_held", "q_held", "w_upset", "q_upset")


@dataclass(frozen=True)
class PassStep:
    index: int
    width_ps: float
    peak_v: float
    on_ps: float
    reached: bool


@dataclass(frozen=True)
class PassResult:
    steps: tuple[PassStep, ...]
    w_pass_ps: float

    @property
    def at_pass(self) -> PassStep:
        return min((step for step in self.steps if step.reached), key=lambda step: step.width_ps)

    @property
    def on_pass_ps(self) -> float:
        return self.at_pass.on_ps


@dataclass(frozen=True)
class Injection:
    """One injection run, settled, with its exact width."""
    index: int
    width_ps: float
    on_ps: float
    t_first_ns: float
    t_last_ns: float
    t_initial_ns: float
    v_initial: float
    t_final_ns: float
    v_final: float
    v_step: float
    charge_fc: float
    stop_ns: float
    extreme_v: float
    verdict: int


def _scan(output: str):
    """Printed lines of a deck: run lines, their exact widths, other values, errors and the end mark."""
    records, widths, values, errors, seconds, done = [], [], {}, [], [], False
    for raw in output.splitlines():
        line = raw.strip()
        timing = TRAN_TIME.match(line)
        if timing:
            seconds.append(printed_number(timing.group(1), line))
            continue
        if line.startswith("siqra: run") or line.startswith("siqra: pass step"):
            match = RUN_LINE.match(line) or PASS_LINE.match(line)
            if not match:
                raise MeasureError(f"unparsed run line: {line!r}")
            records.append((match, line))
            continue
        error = ERROR_LINE.match(line)
        if error:
            errors.append(error.group(1))
            continue
        if line == "siqra: done":
            done = True
            continue
        if line.startswith("siqra:"):
            values[line] = True
            continue
        value = VALUE_LINE.match(line)
        if value and value.group(1) in PRINTED:
            name, number = value.group(1), printed_number(value.group(2), line)
            if name == "w_fs":
                if number != round(number):
                    raise MeasureError(f"width {number!r} fs is not whole: {line}")
                widths.append(number / 1000)
            else:
                values[name] = number
    if errors:
        raise MeasureError(errors[0])
    if not done:
        raise MeasureError("ngspice output ends before the deck finished")

    # A run whose verdict did not settle is printed and then run again with
    # a longer stop; only the settled one is followed by its width.
    settled = [(match, line) for match, line in records if not line.endswith(" verdict -1")]
    if len(widths) != len(settled):
        raise MeasureError(f"{len(settled)} settled run lines but {len(widths)} printed widths")
    return settled, widths, values, tuple(seconds)


def parse_pass(output: str) -> PassResult:
    records, widths, values, _ = _scan(output)
    steps = []
    for (match, line), width in zip(records, widths):
        if not line.startswith("siqra: pass step"):
            raise MeasureError(f"run line in a characterisation deck: {line!r}")
        index, _, peak, _, _, on, reached = (printed_number(text, line) for text in match.groups())
        steps.append(PassStep(int(index), width, peak, on * 1e12, bool(int(reached))))
    if [step.index for step in steps] != list(range(PASS_HALVINGS + 2)):
        raise MeasureError(f"characterisation printed steps {[step.index for step in steps]}, "
                           f"expected 0 to {PASS_HALVINGS + 1}")
    if "w_pass_fs" not in values:
        raise MeasureError("characterisation deck printed no w_pass_fs")
    result = PassResult(tuple(steps), values["w_pass_fs"] / 1000)
    if abs(result.at_pass.width_ps - result.w_pass_ps) > 1e-9 * result.w_pass_ps:
        raise MeasureError(f"w_pass {result.w_pass_ps:.6g} ps is not the narrowest width that reached")
    if result.on_pass_ps <= 0:
        raise MeasureError(f"on-time at W_pass {result.on_pass_ps:g} ps is not positive")
    return result


def _injections(records, widths, tag: str) -> list[Injection]:
    found = []
    for (match, line), width in zip(records, widths):
        if match.group(1) != tag:
            raise MeasureError(f"unexpected run line: {line!r}")
        numbers = [printed_number(text, line) for text in match.groups()[1:]]
        index, _, on, first, last, t_initial, v_initial, t_final, v_final, v_step, charge, stop, extreme, verdict \
            = numbers
        if abs(width * 1e-12 - numbers[1]) > 1e-5 * width * 1e-12:
            raise MeasureError(f"printed width {width:g} ps differs from the run line: {line!r}")
        found.append(Injection(int(index), width, on * 1e12, first * 1e9, last * 1e9,
                               t_initial * 1e9, v_initial, t_final * 1e9, v_final, v_step, charge * 1e15,
                               stop * 1e9, extreme, int(verdict)))
    for run in found:
        if run.verdict not in (0, 1):
            raise MeasureError(f"run {run.index} printed verdict {run.verdict}")
    return found


# ----------------------------------------------------------------------------
# Sizing deck
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class SizeResult:
    runs: tuple[Injection, ...]
    verdict_at_pass: int
    least_on_ps: float | None
    least_width_ps: float | None
    transient_seconds: tuple[float, ...] = ()

    @property
    def upset_at_pass(self) -> bool:
        return self.verdict_at_pass == 1


def parse_size(output: str) -> SizeResult:
    records, widths, values, seconds = _scan(output)
    runs = _injections(records, widths, "size")
    if not runs or runs[0].index != 0:
        raise MeasureError("sizing deck printed no run at W_pass")
    if runs[0].verdict == 1:
        if len(runs) != 1 or "siqra: upset at W_pass" not in values:
            raise MeasureError("sizing deck went on after an upset at W_pass")
        return SizeResult(tuple(runs), 1, runs[0].on_ps, runs[0].width_ps, seconds)
    if len(runs) < 2:
        raise MeasureError("sizing deck printed no run at the widest width")
    if runs[1].verdict == 0:
        if len(runs) != 2 or "siqra: held at the widest width" not in values:
            raise MeasureError("sizing deck went on after a hold at the widest width")
        if runs[1].on_ps < LATE_LIMIT_PS:
            raise MeasureError(f"on-time {runs[1].on_ps:.4g} ps at the widest width is under "
                               f"{LATE_LIMIT_PS:g} ps, so a hold there does not prove the rule's limit")
        return SizeResult(tuple(runs), 0, None, None, seconds)
    if [run.index for run in runs] != list(range(SIZE_HALVINGS + 2)):
        raise MeasureError(f"sizing deck printed runs {[run.index for run in runs]}, "
                           f"expected 0 to {SIZE_HALVINGS + 1}")
    least = min((run for run in runs if run.verdict == 1), key=lambda run: run.width_ps)
    if "hi" not in values or abs(values["hi"] / 1000 - least.width_ps) > 1e-9 * least.width_ps:
        raise MeasureError("sizing deck's final bracket disagrees with its runs")
    return SizeResult(tuple(runs), 0, least.on_ps, least.width_ps, seconds)


# ----------------------------------------------------------------------------
# Stepping search
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Search:
    runs: tuple[Injection, ...]
    held: Injection
    upset: Injection
    csn_ff: float
    strike: str
    transient_seconds: tuple[float, ...] = ()

    @property
    def steps(self) -> int:
        return sum(1 for run in self.runs if run.index <= self.first_upset_index)

    @property
    def first_upset_index(self) -> int:
        return min(run.index for run in self.runs if run.verdict == 1)

    @property
    def halvings(self) -> int:
        return len(self.runs) - self.steps

    @property
    def qcrit_fc(self) -> float:
        return self.upset.charge_fc


def voltage_step(strike: str, v_initial: float, v_final: float) -> float:
    """C_SN's voltage step in the sense of the injection, as eq. (2) of the switched-capacitor paper takes it."""
    return v_final - v_initial if strike == "nmos" else v_initial - v_final


def injected_fc(csn_ff: float, run: "Injection") -> float:
    return csn_ff * run.v_step


def parse_search(csn_ff: float, strike: str):
    """Parser of one stepping deck, for C_SN in fF and the strike it serves."""
    def parse(output: str) -> Search:
        records, widths, values, seconds = _scan(output)
        runs = _injections(records, widths, "step")
        if [run.index for run in runs] != list(range(len(runs))):
            raise MeasureError(f"search printed runs {[run.index for run in runs]} out of order")
        for run in runs:
            # The deck prints six digits; C_SN near 3.3 V leaves the step to about 1e-5 V.
            sensed = voltage_step(strike, run.v_initial, run.v_final)
            if abs(sensed - run.v_step) > ECHO_SHARE * (abs(run.v_initial) + abs(run.v_final)) + 1e-12:
                raise MeasureError(f"run {run.index}: printed step {run.v_step:.6g} V is not C_SN's voltage step "
                                   f"{sensed:.6g} V in the sense of {strike} injection")
            own = injected_fc(csn_ff, run)
            if abs(own - run.charge_fc) > ECHO_SHARE * max(abs(own), 1e-3):
                raise MeasureError(f"run {run.index}: printed charge {run.charge_fc:.6g} fC differs from "
                                   f"C_SN times the voltage step, {own:.6g} fC")
        upsets = [run for run in runs if run.verdict == 1]
        holds  = [run for run in runs if run.verdict == 0]
        if not upsets or not holds:
            raise MeasureError("search ended without both a held and an upsetting width")
        upset = min(upsets, key=lambda run: run.width_ps)
        held  = max(holds, key=lambda run: run.width_ps)
        if held.width_ps >= upset.width_ps:
            raise MeasureError(f"held width {held.width_ps:.6f} ps is not below the upsetting "
                               f"{upset.width_ps:.6f} ps")
        for name, run in (("w_held", held), ("w_upset", upset)):
            if name not in values or abs(values[name] / 1000 - run.width_ps) > 1e-9 * run.width_ps:
                raise MeasureError(f"search's final {name} disagrees with its runs")
        charges = (injected_fc(csn_ff, held), injected_fc(csn_ff, upset))
        if charges[0] < CHARGE_SHARE * charges[1]:
            raise MeasureError(f"held charge {charges[0]:.4g} fC is under {CHARGE_SHARE:g} of the "
                               f"upsetting {charges[1]:.4g} fC")
        return Search(tuple(runs), held, upset, csn_ff, strike, seconds)
    return parse
