# ----------------------------------------------------------------------------
# test_study.py: study planning, table values and one slow corner
# ----------------------------------------------------------------------------

import pytest

from siqra import ngspice, strike, study
from siqra.cells import UnknownCellError, study_cell
from siqra.netlist import NetlistError, parse_subckt, read_extracted
from siqra.nodes import Loop, StorageNode
from siqra.pool import Cache, Job, run_jobs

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
    with pytest.raises(study.StudyError):
        study.significant(value, 4)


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
    monkeypatch.setitem(study.SCOPES, "odd", {"cells": study.SCOPES["ci"]["cells"], "supplies": (1.50,)})
    with pytest.raises(study.StudyError, match=r"not on the kit's supply grid"):
        study.run_study(kit, "odd", tmp_path)


def test_unknown_cell_is_refused():
    with pytest.raises(UnknownCellError, match="not a study cell"):
        study_cell("dfxtp_9")


# ----------------------------------------------------------------------------
# Verdict rule at a slow corner (design review, finding 1.8)
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss: at ss, -40 C and 1.28 V the slave loop of dfxtp_1 stays "
                                       "metastable past 32 ns at bisection step 11; see signoff/pending")
def test_slave_node_at_ss_minus_40_1v28_settles(kit, extracted, tmp_path):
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
    assert 1.0 < outcome.value.qcrit_fc < 20.0


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def test_plot_of_the_table_is_written(tmp_path):
    from siqra import report
    rows = [{"cell": "sky130_fd_sc_hd__dfxtp_1", "role": "slave.q", "strike": "nmos", "vdd_v": vdd,
             "qcrit_fc": value} for vdd, value in (("1.80", "7.101"), ("1.28", "4.912"))]
    no_value = [{"cell": "sky130_fd_sc_hd__dfxtp_1", "role": "master.q", "strike": "nmos", "vdd_v": "1.80",
                 "reason": "no upset up to 200 fC"}]
    report.plot_de(rows, no_value, tmp_path / "qcrit.png", "test")
    assert (tmp_path / "qcrit.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_supplies_of_one_strike_lie_on_the_grid(kit):
    assert study.check_supplies(kit, [1.28]) == (1.28,)
    assert study.check_supplies(kit)[0] == 1.80 and len(study.check_supplies(kit)) == 9
    with pytest.raises(study.StudyError, match="not on the kit's supply grid"):
        study.check_supplies(kit, [1.29])
