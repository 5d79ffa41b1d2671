# ----------------------------------------------------------------------------
# test_study.py: study planning, table values and one slow corner
# ----------------------------------------------------------------------------

import math
import re

import pytest

from siqra import kit as kits
from siqra import ngspice, strike, study
from siqra.cells import UnknownCellError, study_cell
from siqra.netlist import NetlistError, parse_subckt, read_extracted
from siqra.nodes import Loop, StorageNode
from siqra.pool import Cache, Job, Outcome, run_jobs

from conftest import CASES


# ----------------------------------------------------------------------------
# Values as written
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, text", [
    (7.1, "7.100"), (7.10107, "7.101"), (7.10149, "7.101"), (7.10151, "7.102"),
    (20.39, "20.39"), (199.96, "200.0"), (0.05, "0.05000"),
])
def test_four_significant_digits_keep_trailing_zeros(value, text):
    assert study.significant(value, 4) == text


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_value_that_is_not_finite_is_refused(value):
    with pytest.raises(ValueError, match="not finite"):
        study.significant(value, 4)


@pytest.mark.parametrize("strike_type, extreme, vdd, beyond", [
    ("nmos", -2.838, 1.80, 2.838), ("nmos", 0.2, 1.80, -0.2),
    ("pmos", 2.904, 1.80, 1.104), ("pmos", 1.70, 1.80, -0.1), ("pmos", 1.928, 1.28, 0.648),
])
def test_distance_beyond_the_rail_on_each_strike_side(strike_type, extreme, vdd, beyond):
    assert study.beyond_rail(strike_type, extreme, vdd) == pytest.approx(beyond)


@pytest.mark.parametrize("value, text", [(-0.0001, "0.000"), (0.0004, "0.000"), (-0.0006, "-0.001"), (-2.8376, "-2.838")])
def test_volts_keep_three_decimals_and_no_negative_zero(value, text):
    assert study.volts_text(value) == text


def bisection_row(strike_type, extreme, vdd=1.80):
    state = 1 if strike_type == "nmos" else 0
    loop  = Loop("sky130_fd_sc_hd__dfxtp_1", "slave", (("CLK", 0), ("D", 0)),
                 (StorageNode("slave.q", "a_891_413"), StorageNode("slave.qb", "a_1059_315")))
    steps = (strike.Step(0, 0.05, 0.05, 2.0, vdd * state, 0), strike.Step(1, 7.2, 7.2, 2.0, extreme, 1),
             strike.Step(2, 7.0, 7.0, 2.0, 0.5, 0))
    result  = strike.Bisection(steps, 7.0, 7.2)
    outcome = Outcome(Job("row", "* deck", "tt", strike.parse), result)
    return study.de_row(study_cell("dfxtp_1"), strike.Strike(loop, loop.nodes[0], state),
                        strike.Conditions(vdd=vdd), outcome, "extracted")


@pytest.mark.parametrize("strike_type, extreme, marked", [
    ("nmos", -0.599, 0), ("nmos", -0.601, 1), ("pmos", 2.399, 0), ("pmos", 2.401, 1),
])
def test_row_marked_just_past_the_limit_on_each_side(strike_type, extreme, marked):
    row = bisection_row(strike_type, extreme)
    assert row["marked"] == marked
    assert float(row["v_extreme_v"]) == pytest.approx(extreme, abs=5e-4)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_missing_netlist_stops_with_the_cell_name(tmp_path):
    with pytest.raises(NetlistError, match="sky130_fd_sc_hd__dlxtn_1.*make netlists"):
        read_extracted("sky130_fd_sc_hd__dlxtn_1", tmp_path)


@pytest.mark.parametrize("text, words", [
    ("", "no .subckt"),
    (".subckt latch_follower D Q VGND VNB VPB VPWR\nX0 a b\n.ends\n", "cut short"),
    (".subckt latch_follower D Q VGND VNB VPB VPWR\nX0 Q D VGND VNB sky130_fd_pr__nfet_01v8\n", "no .ends"),
    (".subckt latch_follower D Q VGND VPWR\nX0 Q D VGND VGND sky130_fd_pr__nfet_01v8\n.ends\n", "supply"),
])
def test_garbled_netlist_fails(text, words):
    with pytest.raises(NetlistError, match=words):
        parse_subckt(text, "latch_follower")


def test_written_case_netlist_reads():
    netlist = parse_subckt((CASES / "latch_follower.spice").read_text(), "latch_follower")
    assert len(netlist.transistors) == 16


def test_unknown_scope_and_off_grid_supply_fail(kit, monkeypatch, tmp_path):
    with pytest.raises(study.StudyError, match="unknown scope"):
        study.run_study(kit, "everything", tmp_path)
    monkeypatch.setitem(study.SCOPES, "odd", {"cells": study.SCOPES["sample"]["cells"], "supplies": (1.50,)})
    with pytest.raises(study.StudyError, match=r"not on the kit's supply grid"):
        study.run_study(kit, "odd", tmp_path)


def test_cell_outside_the_scope_is_refused(kit, tmp_path):
    with pytest.raises(study.StudyError, match="dfrtp_4 not in the sample scope"):
        study.run_study(kit, "sample", tmp_path, only=["dfrtp_4"])


def test_unknown_cell_is_refused():
    with pytest.raises(UnknownCellError, match="not a study cell"):
        study_cell("dfxtp_9")


# ----------------------------------------------------------------------------
# Verdict rule at a slow corner (design review, finding 1.8)
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss siqra:strike:dfxtp_1/slave.q/nmos/ss/n40C/1v28: the tenth "
                                       "halving, 4.756 fC, still balances at 512 ns")
def test_slave_node_at_ss_minus_40_1v28_settles(kit, extracted, tmp_path):
    """Near Qcrit the slave loop needs up to 256 ns to decide here; the window reaches 512 ns."""
    spec = study_cell("dfxtp_1")
    loop = Loop(spec.name, "slave", (("CLK", 0), ("D", 0)),
                (StorageNode("slave.q", "a_891_413"), StorageNode("slave.qb", "a_1059_315")))
    one  = strike.Strike(loop, loop.nodes[0], 1)
    at   = strike.Conditions(process="ss", temp_c=-40, vdd=1.28)
    deck = strike.render(read_extracted(spec.name, extracted), spec, one, at,
                         ngspice.header_lines(kit, "ss"), ngspice.model_lines(kit, "ss"))
    [outcome] = run_jobs([Job("slow corner", deck, "ss", strike.parse)], kit, 1, Cache(tmp_path / "cache"),
                         runs=tmp_path)
    assert outcome.ok, outcome.error
    assert outcome.value.qcrit_fc == pytest.approx(4.753, rel=2e-3)
    assert max(step.stop_ns for step in outcome.value.steps) > 32


def test_bisection_deck_forces_points_through_the_recovery(kit, extracted):
    """Points every 5 ps for 200 ps after the last tenth of tau_f, 124.8 ps from the start at 5 ps."""
    spec = study_cell("dfxtp_1")
    loop = Loop(spec.name, "master", (("CLK", 1), ("D", 0)),
                (StorageNode("master.q", "a_634_159"), StorageNode("master.qb", "a_466_413")))
    deck = strike.render(read_extracted(spec.name, extracted), spec, strike.Strike(loop, loop.nodes[0], 1),
                         strike.Conditions(vdd=1.80), ngspice.header_lines(kit, "tt"), ngspice.model_lines(kit, "tt"))
    corners = re.search(r"^Vforce force 0 PWL\((.*)\)$", deck, re.M).group(1).split()
    times   = [float(text) for text in corners[0::2]]
    assert len(times) == 1 + 62 + 40
    assert times[62] == pytest.approx(124.8e-12, rel=1e-6)
    assert times[63] == pytest.approx(129.8e-12, rel=1e-6)
    assert times[-1] == pytest.approx(324.8e-12, rel=1e-6)


# ----------------------------------------------------------------------------
# Stopped transient (design review, finding 3.1)
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_transient_that_stops_is_an_error_and_never_a_verdict(kit, extracted, tmp_path, monkeypatch):
    """20 pC in 5 ps drives a_634_159 of dfxtp_1 to tens of volts and stops the transient."""
    monkeypatch.setattr(strike, "Q_LOW_FC", 20000.0)
    monkeypatch.setattr(strike, "Q_HIGH_FC", 40000.0)
    spec = study_cell("dfxtp_1")
    loop = Loop(spec.name, "master", (("CLK", 1), ("D", 0)),
                (StorageNode("master.q", "a_634_159"), StorageNode("master.qb", "a_466_413")))
    one  = strike.Strike(loop, loop.nodes[0], 1)
    at   = strike.Conditions(vdd=1.80)
    deck = strike.render(read_extracted(spec.name, extracted), spec, one, at,
                         ngspice.header_lines(kit, "tt"), ngspice.model_lines(kit, "tt"))
    [outcome] = run_jobs([Job("stopped transient", deck, "tt", strike.parse)], kit, 1,
                         Cache(tmp_path / "cache"), runs=tmp_path)
    assert not outcome.ok
    assert outcome.value is None
    assert outcome.error.startswith("transient stopped at ")
    assert "at step 0 charge 2E-11 C" in outcome.error


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def test_plot_of_the_table_is_written(tmp_path):
    from siqra import report
    rows = [{"cell": "sky130_fd_sc_hd__dfxtp_1", "role": "slave.q", "state": "1", "strike": "nmos", "vdd_v": vdd,
             "qcrit_fc": value, "marked": marked}
            for vdd, value, marked in (("1.80", "7.101", "0"), ("1.28", "4.912", "1"))]
    no_value = [{"cell": "sky130_fd_sc_hd__dfxtp_1", "role": "master.q", "strike": "nmos", "vdd_v": "1.80",
                 "reason": "no upset up to 1000 fC"}]
    report.plot_de(rows, no_value, tmp_path / "qcrit.png", "test")
    assert (tmp_path / "qcrit.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_supplies_of_one_strike_lie_on_the_grid(kit):
    assert study.check_supplies(kit, [1.28]) == (1.28,)
    assert study.check_supplies(kit)[0] == 1.80 and len(study.check_supplies(kit)) == 9
    with pytest.raises(study.StudyError, match="not on the kit's supply grid"):
        study.check_supplies(kit, [1.29])


def test_no_supply_lies_exactly_1e_9_from_a_grid_value(kit):
    """The reason of the pending row siqra:mutant:siqra/study.py:261: doubles above 2^-4 are multiples of
    2^-56, so their difference is one too, and 1e-9 is not; < and <= of that match therefore agree."""
    assert math.ldexp(1e-9, 56) % 1 != 0
    assert min(kits.supply_grid(kit.liberty_dir)) > 2 ** -4
    for value in kits.supply_grid(kit.liberty_dir):
        for near in (value + 1e-9, value - 1e-9, math.nextafter(value + 1e-9, 0), math.nextafter(value - 1e-9, 9)):
            assert abs(near - value) != 1e-9
