# ----------------------------------------------------------------------------
# test_stored_state.py: Qcrit of a held against a written state
# ----------------------------------------------------------------------------

import re

import pytest

from siqra import ngspice, report, strike, study
from siqra.decks import environment
from siqra.pool import Job, MeasureError, run_jobs

from conftest import CASES, ROOT

pytestmark = pytest.mark.ngspice

CELL    = "sky130_fd_sc_hd__dfxtp_1"
ROLE    = "slave.q"
STATE   = 1
AT      = strike.Conditions(vdd=1.28)
STACK   = "a_1017_47"
FIGURES = ROOT / "build" / "stored_state.csv"

# ----------------------------------------------------------------------------
# Write sequence (ns): a clearing clock pulse with D low, then the writing one
# ----------------------------------------------------------------------------

EDGE_NS        = 0.05
CLEAR_RISE_NS  = 0.3
CLEAR_FALL_NS  = 0.8
DATA_RISE_NS   = 1.1
WRITE_RISE_NS  = 1.6
WRITE_FALL_NS  = 2.1
DATA_FALL_NS   = 2.6
AFTER_CLOSE_NS = 1.7
LOOK_AHEAD_PS  = 10.0

BEFORE_LINE  = re.compile(r"^siqra: before strike node (\S+) partner (\S+) stack (\S+)\s*$", re.M)
CLEARED_LINE = re.compile(r"^siqra: before write node (\S+)\s*$", re.M)


def wave(vdd: float, edges) -> str:
    """PWL corners of an input that starts low and toggles at each edge, edges centred on the times."""
    corners, level = ["0 0"], 0.0
    for at_ns in edges:
        start, end = (at_ns - EDGE_NS / 2) * 1e-9, (at_ns + EDGE_NS / 2) * 1e-9
        corners.append(f"{start:g} {level:g}")
        level = vdd - level
        corners.append(f"{end:g} {level:g}")
    return " ".join(corners)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def written_deck(kit, entry, one: strike.Strike, at: strike.Conditions) -> str:
    """The study's deck values, with the strike moved after a clocked write."""
    values   = strike.deck_values(entry.netlist, entry.spec, one, at, ngspice.header_lines(kit, at.process),
                                  ngspice.model_lines(kit, at.process))
    t_strike = (WRITE_FALL_NS + AFTER_CLOSE_NS) * 1e-9
    window   = t_strike + (strike.WINDOW_NS - strike.T_STRIKE_NS) * 1e-9
    waves    = {
        "CLK": wave(at.vdd, [CLEAR_RISE_NS, CLEAR_FALL_NS, WRITE_RISE_NS, WRITE_FALL_NS]),
        "D":   wave(at.vdd, [DATA_RISE_NS, DATA_FALL_NS]),
    }
    assert [pin for pin, _ in one.loop.vector] == list(waves)
    assert all(level == 0 for _, level in one.loop.vector)
    values.update(
        waves=list(waves.items()), t_strike=f"{t_strike:g}", window=f"{window:g}",
        forced=strike.forced_text(t_strike, at.tau_f_ps * 1e-12, recovery=True),
        t_close_ns=f"{WRITE_FALL_NS:g}", delay_ns=f"{AFTER_CLOSE_NS:g}",
        t_look=f"{t_strike - LOOK_AHEAD_PS * 1e-12:g}",
        t_cleared=f"{(DATA_RISE_NS - EDGE_NS) * 1e-9:g}",
        stack_probe=strike.probe(STACK, entry.netlist.ports),
    )
    return environment().from_string((CASES / "strike_written.sp.j2").read_text()).render(**values)


def held_levels_deck(held: str, probes, at: strike.Conditions) -> str:
    """The study's own deck with its bisection swapped for a quiet run up to the strike."""
    t_strike = strike.T_STRIKE_NS * 1e-9
    t_look   = t_strike - LOOK_AHEAD_PS * 1e-12
    node, partner, stack = probes
    control = "\n".join([
        ".control",
        "set noaskquit",
        "set numdgt = 12",
        f"tran {strike.T_STEP_PS * 1e-12:g} {t_strike:g}",
        f"meas tran before_node find v({node}) at={t_look:g}",
        f"meas tran before_partner find v({partner}) at={t_look:g}",
        f"meas tran before_stack find v({stack}) at={t_look:g}",
        "echo siqra: before strike node $&before_node partner $&before_partner stack $&before_stack",
        ".endc",
    ])
    swapped, count = re.subn(r"^\.control$.*^\.endc$", lambda _: control, held, flags=re.M | re.S)
    assert count == 1
    return swapped


def before_strike(output: str) -> dict[str, float]:
    found = BEFORE_LINE.findall(output)
    if len(found) != 1:
        raise MeasureError(f"expected one 'before strike' line, found {len(found)}")
    return dict(zip(("node", "partner", "stack"), (float(text) for text in found[0])))


def written_parse(output: str):
    cleared = CLEARED_LINE.findall(output)
    if len(cleared) != 1:
        raise MeasureError(f"expected one 'before write' line, found {len(cleared)}")
    levels = dict(before_strike(output), cleared=float(cleared[0]))
    return strike.parse(output), levels


# ----------------------------------------------------------------------------
# Held against written
# ----------------------------------------------------------------------------

def test_written_state_against_held_state(kit, extracted, searched, cache, tmp_path):
    entry = searched(["dfxtp_1"])[CELL]
    assert entry.error is None, entry.error
    [one] = [s for loop in entry.loops for s in strike.strikes(loop) if s.node.role == ROLE and s.state == STATE]
    assert one.strike == "nmos"

    probes = [strike.probe(net, entry.netlist.ports) for net in (one.node.net, one.partner.net, STACK)]
    held   = study.strike_job(kit, entry, one, AT)
    jobs   = [
        held,
        Job("dfxtp_1 slave.q held levels", held_levels_deck(held.deck, probes, AT), AT.process, before_strike),
        Job("dfxtp_1 slave.q written", written_deck(kit, entry, one, AT), AT.process, written_parse),
    ]
    outcomes = run_jobs(jobs, kit, 2, cache, title="stored state", runs=tmp_path / "runs")
    for outcome in outcomes:
        assert outcome.ok, f"{outcome.job.label}: {outcome.error}"
    held_result, held_levels = outcomes[0].value, outcomes[1].value
    written_result, written_levels = outcomes[2].value

    # stored 1 before the strike, written over a 0
    margin = strike.RAIL_SHARE * AT.vdd
    assert abs(written_levels["cleared"]) <= margin, written_levels
    for levels in (held_levels, written_levels):
        assert abs(levels["node"] - AT.vdd) <= margin, levels
        assert abs(levels["partner"]) <= margin, levels

    # figures
    held_qcrit, written_qcrit = held_result.qcrit_fc, written_result.qcrit_fc
    difference = 100 * (written_qcrit - held_qcrit) / held_qcrit
    rows = [
        {"state_by": "ic", "qcrit_fc": study.significant(held_qcrit, 4),
         "v_stack_v": f"{held_levels['stack']:.3f}", "qcrit_difference_pct": ""},
        {"state_by": "write", "qcrit_fc": study.significant(written_qcrit, 4),
         "v_stack_v": f"{written_levels['stack']:.3f}", "qcrit_difference_pct": f"{difference:.2f}"},
    ]
    report.write_csv(FIGURES, ["state_by", "qcrit_fc", "v_stack_v", "qcrit_difference_pct"], rows)

    print()
    print(f"held    (.ic):  Qcrit {held_qcrit:.4g} fC, {STACK} {held_levels['stack']:.3f} V, "
          f"node {held_levels['node']:.3f} V, partner {held_levels['partner']:.3f} V")
    print(f"written (CLK):  Qcrit {written_qcrit:.4g} fC, {STACK} {written_levels['stack']:.3f} V, "
          f"node {written_levels['node']:.3f} V, partner {written_levels['partner']:.3f} V")
    print(f"written against held: {difference:+.2f}%")
    print(f"wrote {FIGURES.relative_to(ROOT)}")
