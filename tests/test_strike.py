# ----------------------------------------------------------------------------
# test_strike.py: bisection output parser and deck text
# ----------------------------------------------------------------------------

import csv
import math
from pathlib import Path

import pytest

from siqra import strike
from siqra.pool import MeasureError

# ----------------------------------------------------------------------------
# Printed output of a bisection
# ----------------------------------------------------------------------------

QCRIT_FC = 7.1
HIGH_FC  = strike.Q_HIGH_FC
LAST     = strike.HALVINGS


def extreme_of(charge):
    """A struck node's least voltage that falls with the charge, so each step's differs."""
    return 0.1 - charge * 1e13


def bisection_steps(qcrit_fc=QCRIT_FC):
    """(step, charge in C, verdict) of a clean bisection around qcrit_fc; the upper
    end comes last, and only when no halving upset."""
    steps = [(0, 0.05e-15, 0)]
    low, high = 0.05, HIGH_FC
    for k in range(1, LAST + 1):
        charge = math.sqrt(low * high)
        upset = charge > qcrit_fc
        steps.append((k, charge * 1e-15, int(upset)))
        if upset:
            high = charge
        else:
            low = charge
    if not any(verdict for _, _, verdict in steps):
        steps.append((LAST + 1, HIGH_FC * 1e-15, int(HIGH_FC > qcrit_fc)))
    return steps, low, high


def step_line(k, charge, verdict, delivered=None, stop=2e-9, extreme=None):
    delivered = charge if delivered is None else delivered
    extreme = extreme_of(charge) if extreme is None else extreme
    return (f"siqra: run step {k} charge {charge:.6g} delivered {delivered:.6g} stop {stop:g} "
            f"last 1.2e-10 -1 end 1.8 3e-06 extreme {extreme:.6g} verdict {verdict}")


def printed(steps=None, low=None, high=None, extra=(), done=True):
    if steps is None:
        steps, low, high = bisection_steps()
    lines = ["Circuit: * siqra double-exponential bisection", "Transient analysis time = 0.1"]
    lines += [step_line(*step) for step in steps]
    lines += list(extra)
    if done:
        lines += ["siqra: bracket", f"bracket_low = {low * 1e-15:.12e}",
                  f"bracket_high = {high * 1e-15:.12e}", "siqra: done"]
    return "\n".join(lines) + "\n"


def test_clean_bisection_gives_the_geometric_mean():
    steps, low, high = bisection_steps()
    result = strike.parse(printed(steps, low, high))
    assert result.q_low_fc == pytest.approx(low, rel=1e-9)
    assert result.q_high_fc == pytest.approx(high, rel=1e-9)
    assert result.qcrit_fc == pytest.approx(math.sqrt(low * high), rel=1e-9)
    assert low < QCRIT_FC < high
    assert high / low < 1.0024


def test_bracket_resolution_from_the_ends_and_halvings():
    ratio = math.exp(math.log(strike.Q_HIGH_FC / strike.Q_LOW_FC) / 2 ** strike.HALVINGS)
    assert ratio < 1.0024


def test_upper_end_is_not_run_when_a_halving_upset():
    steps, _, _ = bisection_steps()
    assert len(steps) == LAST + 1
    assert max(charge for _, charge, _ in steps) < HIGH_FC * 1e-15


def test_node_above_every_halving_closes_on_the_upper_end():
    steps, low, high = bisection_steps(qcrit_fc=HIGH_FC * 0.9999)
    assert steps[-1] == (LAST + 1, HIGH_FC * 1e-15, 1)
    result = strike.parse(printed(steps, low, high))
    assert result.q_high_fc == pytest.approx(HIGH_FC)
    assert result.extreme_v == pytest.approx(extreme_of(HIGH_FC * 1e-15), rel=1e-5)


def test_upper_end_run_after_an_upsetting_halving_fails():
    steps, low, high = bisection_steps()
    steps.append((LAST + 1, HIGH_FC * 1e-15, 1))
    with pytest.raises(MeasureError, match="upper bracket end run although"):
        strike.parse(printed(steps, low, high))


def test_extreme_comes_from_the_least_upsetting_step():
    steps, low, high = bisection_steps()
    result = strike.parse(printed(steps, low, high))
    assert result.upsetting.q_fc == pytest.approx(high, rel=1e-5)
    assert result.extreme_v == pytest.approx(extreme_of(high * 1e-15), rel=1e-5)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_upsetting_step_found_in_either_order(reverse):
    steps, low, high = bisection_steps()
    upsetting = [step for step in steps if step[2] == 1]
    assert len(upsetting) >= 2
    ordered = sorted(upsetting, key=lambda step: step[1], reverse=reverse)
    chosen = strike.Bisection(
        tuple(strike.Step(k, q * 1e15, q * 1e15, 2.0, extreme_of(q), 1) for k, q, _ in ordered), low, high)
    assert chosen.upsetting.q_fc == pytest.approx(high, rel=1e-5)


def test_transient_that_stops_is_an_error_not_a_verdict():
    text = "\n".join([step_line(0, 0.05e-15, 0),
                      "siqra: error transient stopped at 1.04772E-10 s of 2E-09 s at step 1 charge 2E-11 C"])
    with pytest.raises(MeasureError, match="transient stopped at 1.04772E-10 s of 2E-09 s at step 1"):
        strike.parse(text)


@pytest.mark.parametrize("share, passes", [(1.004, True), (0.996, True), (1.006, False), (0.994, False)])
def test_delivered_charge_limit_each_side(share, passes):
    steps, low, high = bisection_steps()
    k, charge, verdict = steps[7]
    lines = [step_line(*step) for step in steps]
    lines[7] = step_line(k, charge, verdict, delivered=charge * share)
    text = printed([], low, high, extra=lines)
    if passes:
        strike.parse(text)
    else:
        with pytest.raises(MeasureError, match="delivered"):
            strike.parse(text)


def test_upset_at_the_lower_bracket_end_fails():
    text = "\n".join([step_line(0, 0.05e-15, 1), "siqra: error upset at the lower bracket end"])
    with pytest.raises(MeasureError, match="upset at 0.05 fC"):
        strike.parse(text)


def test_no_upset_at_the_upper_bracket_end_fails():
    steps, _, _ = bisection_steps(qcrit_fc=HIGH_FC * 2)
    lines = [step_line(*step) for step in steps] + ["siqra: error no upset at the upper bracket end"]
    with pytest.raises(MeasureError, match=f"no upset up to {HIGH_FC:g} fC"):
        strike.parse("\n".join(lines))


def test_unsettled_step_fails():
    steps, low, high = bisection_steps()
    lines = [step_line(*step) for step in steps[:5]]
    lines += [step_line(5, steps[5][1], -1, stop=2e-9 * 2 ** doubling) for doubling in range(strike.DOUBLINGS + 1)]
    lines.append("siqra: error unsettled at step 5")
    with pytest.raises(MeasureError, match="unsettled at step 5"):
        strike.parse("\n".join(lines))


def test_doubled_stop_counts_the_settled_run_only():
    steps, low, high = bisection_steps()
    lines = [step_line(*step) for step in steps]
    lines.insert(6, step_line(6, steps[6][1], -1))
    result = strike.parse(printed([], low, high, extra=lines))
    assert [step.index for step in result.steps] == list(range(LAST + 1))


def test_step_line_cut_short_fails():
    text = printed()
    cut = text.replace("verdict 0\n", "verd\n", 1)
    with pytest.raises(MeasureError, match="unparsed step line"):
        strike.parse(cut)


def test_garbled_number_fails():
    text = printed().replace("charge 5e-17", "charge 5e-1x", 1)
    with pytest.raises(MeasureError, match="unparsed number"):
        strike.parse(text)


def test_output_without_the_end_fails():
    steps, low, high = bisection_steps()
    with pytest.raises(MeasureError, match="ends before"):
        strike.parse(printed(steps, low, high, done=False))


def test_empty_output_fails():
    with pytest.raises(MeasureError):
        strike.parse("")


def test_missing_step_fails():
    steps, low, high = bisection_steps()
    del steps[9]
    with pytest.raises(MeasureError, match="settled steps"):
        strike.parse(printed(steps, low, high))


def test_bracket_that_disagrees_with_the_steps_fails():
    steps, low, high = bisection_steps()
    with pytest.raises(MeasureError, match="disagrees"):
        strike.parse(printed(steps, low * 0.999, high))
    with pytest.raises(MeasureError, match="disagrees"):
        strike.parse(printed(steps, low, high * 1.001))


def test_lower_end_printed_as_upset_fails():
    steps, low, high = bisection_steps()
    steps[0] = (0, 0.05e-15, 1)
    with pytest.raises(MeasureError, match="lower bracket end printed as upset"):
        strike.parse(printed(steps, low, high))


def test_upper_end_printed_as_held_fails():
    steps, low, high = bisection_steps(qcrit_fc=HIGH_FC * 0.9999)
    steps[-1] = (LAST + 1, HIGH_FC * 1e-15, 0)
    with pytest.raises(MeasureError, match="printed as held"):
        strike.parse(printed(steps, low, high))


def test_no_upset_without_the_upper_end_fails():
    steps, low, high = bisection_steps(qcrit_fc=HIGH_FC * 0.9999)
    with pytest.raises(MeasureError, match="upper bracket end was not run"):
        strike.parse(printed(steps[:-1], low, high))


# ----------------------------------------------------------------------------
# Forced time points
# ----------------------------------------------------------------------------

def test_forced_points_fine_then_tenth_of_tau_f():
    points = strike.forced_points(1e-10, 5e-12)
    fine = [b - a for a, b in zip(points, points[1:13])]
    assert points[0] == 1e-10
    assert all(step == pytest.approx(25e-15) for step in fine)
    assert points[12] == pytest.approx(1e-10 + 0.3e-12)
    assert points[13] - points[12] == pytest.approx(0.5e-12)
    assert points[-1] <= 1e-10 + 25e-12 * (1 + 1e-9)
    assert points[-1] > 1e-10 + 25e-12 - 0.5e-12


def test_forced_points_follow_tau_f():
    assert strike.forced_points(1e-10, 50e-12)[13] - strike.forced_points(1e-10, 50e-12)[12] == \
        pytest.approx(5e-12)


def test_forced_point_that_lands_on_five_fall_times_is_kept():
    points = strike.forced_points(1e-10, 3e-12)
    assert points[-1] == pytest.approx(1e-10 + 15e-12, abs=1e-18)


@pytest.mark.parametrize("tau_f", [5e-12, 50e-12])
def test_recovery_points_follow_the_strike_span_every_5_ps(tau_f):
    plain, extended = strike.forced_points(1e-10, tau_f), strike.forced_points(1e-10, tau_f, recovery=True)
    tail = extended[len(plain):]
    assert extended[:len(plain)] == plain
    assert len(tail) == 40
    assert [b - a for a, b in zip([plain[-1]] + tail, tail)] == pytest.approx([5e-12] * 40)
    assert tail[-1] == pytest.approx(plain[-1] + 200e-12)


def test_no_committed_fall_time_puts_a_forced_point_on_its_bound():
    """The reason of the pending row siqra:mutant:siqra/strike.py:134: < and <= of the loop's bound differ only
    where a summed time equals limit * (1 + 1e-12) exactly, and no fall time of the committed tables comes
    within 1e-6 of the limit there, neither with the last point kept nor with the first one left out."""
    results = Path(__file__).resolve().parents[1] / "results"
    taus = {5.0}
    for name in ("qcrit_sweep.csv", "model_training.csv", "model_heldout.csv"):
        with open(results / name, newline="") as handle:
            taus |= {float(row["tau_f_ps"]) for row in csv.DictReader(handle)}
    assert len(taus) > 50
    t_strike = strike.T_STRIKE_NS * 1e-9
    for tau_f in sorted(taus):
        points = strike.forced_points(t_strike, tau_f * 1e-12)
        bound  = (t_strike + strike.COARSE_SPAN_TAUS * tau_f * 1e-12) * (1 + 1e-12)
        for time in (points[-1], points[-1] + strike.COARSE_SHARE * tau_f * 1e-12):
            assert abs(time - bound) > 1e-6 * bound, tau_f
