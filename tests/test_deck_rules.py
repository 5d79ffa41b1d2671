# ----------------------------------------------------------------------------
# test_deck_rules.py: verdict rule and strike source, run in ngspice
# ----------------------------------------------------------------------------

import re

import pytest

from siqra import ngspice, strike
from siqra.decks import environment

from conftest import CASES

pytestmark = pytest.mark.ngspice

VDD  = 1.8
STOP = 2e-9


def run(template: str, folder, kit, **values) -> str:
    text = environment().from_string((CASES / template).read_text()).render(**values)
    result = ngspice.run_deck(text, folder, kit)
    assert result.returncode == 0, result.output
    return result.output


# ----------------------------------------------------------------------------
# Verdict rule
# ----------------------------------------------------------------------------

def ramp(start, end, at, edge=10e-12):
    """PWL corners of a node that moves from start to end, crossing VDD/2 at 'at'."""
    return f"0 {start} {at - edge:g} {start} {at + edge:g} {end}"


def verdict(kit, tmp_path, first, second, start=1):
    output = run("verdict_probe.sp.j2", tmp_path, kit, first=first, second=second, vdd=VDD,
                 rail_share=strike.RAIL_SHARE, settle=f"{strike.SETTLE_NS * 1e-9:g}", stop=f"{STOP:g}",
                 start=start)
    found = re.findall(r"^siqra: verdict (\S+)", output, re.M)
    assert len(found) == 1, output
    return int(float(found[0]))


@pytest.mark.parametrize("before_end, expected", [(1.1e-9, 1), (0.9e-9, -1)])
def test_last_crossing_just_either_side_of_the_settle_time(kit, tmp_path, before_end, expected):
    at = STOP - before_end
    assert verdict(kit, tmp_path, ramp(VDD, 0, at), ramp(0, VDD, at)) == expected


@pytest.mark.parametrize("before_end, expected", [(1.1e-9, 0), (0.9e-9, -1)])
def test_node_that_dips_and_returns_is_held_once_settled(kit, tmp_path, before_end, expected):
    back = STOP - before_end
    first = f"0 {VDD} 0.2n {VDD} 0.25n 0 {back - 10e-12:g} 0 {back + 10e-12:g} {VDD}"
    assert verdict(kit, tmp_path, first, f"0 0 {STOP:g} 0") == expected


def test_one_node_flipped_and_the_other_not_is_unsettled(kit, tmp_path):
    assert verdict(kit, tmp_path, ramp(VDD, 0, 0.3e-9), f"0 0 {STOP:g} 0") == -1


def test_end_value_off_the_rails_is_unsettled(kit, tmp_path):
    assert verdict(kit, tmp_path, ramp(VDD, 0.3, 0.3e-9), ramp(0, VDD, 0.3e-9)) == -1


def test_node_stored_low_reads_its_own_sense(kit, tmp_path):
    assert verdict(kit, tmp_path, ramp(0, VDD, 0.3e-9), ramp(VDD, 0, 0.3e-9), start=0) == 1
    assert verdict(kit, tmp_path, f"0 0 {STOP:g} 0", f"0 {VDD} {STOP:g} {VDD}", start=0) == 0


# ----------------------------------------------------------------------------
# Strike source against a hand calculation
# ----------------------------------------------------------------------------

CAPACITANCE = 10e-15
CHARGE      = 5e-15


@pytest.mark.parametrize("kind, start, sense", [("nmos", VDD, -1), ("pmos", 0.0, 1)])
def test_strike_into_a_lone_capacitor_steps_it_by_q_over_c(kit, tmp_path, kind, start, sense):
    t_strike, tau_r, tau_f = 1e-10, 0.05e-12, 5e-12
    points = [0.0] + strike.forced_points(t_strike, tau_f)
    output = run(
        "capacitor_strike.sp.j2", tmp_path, kit, vdd=VDD, strike=kind, start=start,
        t_strike=f"{t_strike:g}", tau_r=f"{tau_r:g}", tau_f=f"{tau_f:g}",
        forced=" ".join(f"{t:.6e} {i % 2}" for i, t in enumerate(points)),
        amp=f"{CHARGE / (tau_f - tau_r):.12g}", t_step="10p", stop="0.4n")
    values = dict(re.findall(r"^(v_start|v_end|qdel)\s*=\s*(\S+)", output, re.M))
    step = float(values["v_end"]) - float(values["v_start"])

    expected = sense * CHARGE / CAPACITANCE
    assert step == pytest.approx(expected, rel=0.005)
    assert float(values["qdel"]) == pytest.approx(CHARGE, rel=0.005)
