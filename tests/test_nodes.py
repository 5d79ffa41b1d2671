# ----------------------------------------------------------------------------
# test_nodes.py: storage loops, followers, hold vectors and roles
# ----------------------------------------------------------------------------

import pytest

from siqra import nodes, study
from siqra.cells import CellSpec, study_cell
from siqra.netlist import parse_subckt, read_extracted
from siqra.nodes import NodeSearchError, VectorLoop
from siqra.pool import Cache

from conftest import CASES

LATCH = CellSpec("latch_follower", "latch", "GATE", "Q", ("latch",))
VDD   = 1.8


def latch_netlist():
    return parse_subckt((CASES / "latch_follower.spice").read_text(), "latch_follower", "written")


# ----------------------------------------------------------------------------
# Searches in ngspice
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_follower_behind_an_on_pass_gate_is_no_storage_node(kit, cache, tmp_path):
    found = study.search_cells(kit, [(LATCH, latch_netlist())], 2, cache, runs=tmp_path)["latch_follower"]
    assert found.error is None, found.error
    [loop] = found.loops
    assert loop.name == "latch"
    assert loop.vector == (("D", 0), ("GATE", 0))
    assert {node.net for node in loop.nodes} == {"m", "mb"}
    assert {node.role for node in loop.nodes} == {"latch.q", "latch.qb"}
    assert dict((node.net, node.role) for node in loop.nodes)["mb"] == "latch.q"


@pytest.mark.ngspice
def test_dfxtp_1_has_two_loops_of_two_nodes_and_no_slave_net_in_the_master(kit, cache, extracted, tmp_path):
    spec = study_cell("dfxtp_1")
    found = study.search_cells(kit, [(spec, read_extracted(spec.name, extracted))], 2, cache,
                               runs=tmp_path)[spec.name]
    assert found.error is None, found.error
    loops = {loop.name: loop for loop in found.loops}
    assert sorted(loops) == ["master", "slave"]
    master = {node.net for node in loops["master"].nodes}
    slave  = {node.net for node in loops["slave"].nodes}
    assert len(master) == 2 and len(slave) == 2
    assert master == {"a_466_413", "a_634_159"}
    assert slave == {"a_891_413", "a_1059_315"}
    assert dict(loops["master"].vector)["CLK"] == 1
    assert dict(loops["slave"].vector)["CLK"] == 0


# ----------------------------------------------------------------------------
# Hold vector, roles and names from given operating points
# ----------------------------------------------------------------------------

def copies_for(netlist, spec, high_net_gives_q):
    """Copies of one vector in which each candidate net held high leaves Q as given."""
    table = {}
    for net in nodes.candidate_nets(netlist, spec):
        for level in (0, 1):
            values = {other: 0.0 for other in nodes.candidate_nets(netlist, spec)}
            values[spec.output] = VDD * high_net_gives_q.get(net, 0) if level else 0.0
            values[net] = VDD * level
            table[(net, level)] = values
    return table


def per_vector(netlist, spec, vectors):
    copies = copies_for(netlist, spec, {"mb": 1, "m": 0})
    return {vector: ([VectorLoop(("m", "mb"), vector)], copies) for vector in vectors}


def test_device_whose_far_side_reaches_a_rail_only_through_its_own_drain_closes_no_loop():
    spec    = CellSpec("dangling_feedback", "latch", "GATE", "Q", ("latch",))
    netlist = parse_subckt((CASES / "dangling_feedback.spice").read_text(), "dangling_feedback", "written")
    high_a  = {"a": VDD, "b": 0.0, "Q": VDD, "x": 0.0}
    low_a   = {"a": 0.0, "b": VDD, "Q": 0.0, "x": 0.0}
    copies  = {("a", 0): low_a, ("a", 1): high_a, ("b", 0): high_a, ("b", 1): low_a,
               ("x", 0): low_a, ("x", 1): dict(low_a, x=VDD), ("Q", 0): low_a, ("Q", 1): high_a}
    vector  = (("D", 0), ("GATE", 1))
    assert nodes.analyse_vector(netlist, spec, vector, copies, VDD) == []

    closed = parse_subckt((CASES / "dangling_feedback.spice").read_text().replace(
        "Xd0 a b x VNB", "Xd0 a b VGND VNB"), "dangling_feedback", "written")
    assert nodes.analyse_vector(closed, spec, vector, copies, VDD) == [VectorLoop(("a", "b"), vector)]


@pytest.mark.parametrize("order", [1, -1])
def test_hold_vector_has_the_fewest_data_inputs_at_one_in_either_order(order):
    netlist = latch_netlist()
    vectors = [(("D", 1), ("GATE", 0)), (("D", 0), ("GATE", 0))][::order]
    [loop] = nodes.choose_loops(netlist, LATCH, per_vector(netlist, LATCH, vectors), VDD)
    assert loop.vector == (("D", 0), ("GATE", 0))


def test_unsolved_vector_that_could_hold_the_loop_fails():
    netlist = latch_netlist()
    solved = per_vector(netlist, LATCH, [(("D", 1), ("GATE", 0))])
    with pytest.raises(NodeSearchError, match="no operating point at D=0 GATE=0"):
        nodes.choose_loops(netlist, LATCH, solved, VDD, unsolved=[(("D", 0), ("GATE", 0))])


def test_unsolved_vector_with_more_data_at_one_is_allowed():
    netlist = latch_netlist()
    solved = per_vector(netlist, LATCH, [(("D", 0), ("GATE", 0))])
    [loop] = nodes.choose_loops(netlist, LATCH, solved, VDD, unsolved=[(("D", 1), ("GATE", 0))])
    assert loop.vector == (("D", 0), ("GATE", 0))


def test_roles_follow_the_data_output():
    netlist = latch_netlist()
    [loop] = nodes.choose_loops(netlist, LATCH, per_vector(netlist, LATCH, [(("D", 0), ("GATE", 0))]), VDD)
    assert {node.net: node.role for node in loop.nodes} == {"mb": "latch.q", "m": "latch.qb"}


def test_both_nodes_reading_as_one_role_fails():
    netlist = latch_netlist()
    vector = (("D", 0), ("GATE", 0))
    copies = copies_for(netlist, LATCH, {"mb": 1, "m": 1})
    with pytest.raises(NodeSearchError, match="both nodes"):
        nodes.choose_loops(netlist, LATCH, {vector: ([VectorLoop(("m", "mb"), vector)], copies)}, VDD)


def test_output_off_the_rails_fails():
    netlist = latch_netlist()
    vector = (("D", 0), ("GATE", 0))
    copies = copies_for(netlist, LATCH, {"mb": 0.5, "m": 0})
    with pytest.raises(NodeSearchError, match="off both rails"):
        nodes.choose_loops(netlist, LATCH, {vector: ([VectorLoop(("m", "mb"), vector)], copies)}, VDD)


def test_loop_count_that_differs_from_the_cell_table_fails():
    netlist = latch_netlist()
    two = CellSpec("latch_follower", "flip-flop", "GATE", "Q", ("master", "slave"))
    with pytest.raises(NodeSearchError, match="expected loops master, slave, found slave"):
        nodes.choose_loops(netlist, two, per_vector(netlist, two, [(("D", 0), ("GATE", 0))]), VDD)


def test_two_loops_at_one_clock_level_fail():
    netlist = latch_netlist()
    vector = (("D", 0), ("GATE", 0))
    copies = copies_for(netlist, LATCH, {"mb": 1, "m": 0, "f": 1, "fq": 0})
    found = [VectorLoop(("m", "mb"), vector), VectorLoop(("f", "fq"), vector)]
    with pytest.raises(NodeSearchError, match="two loops named latch"):
        nodes.choose_loops(netlist, LATCH, {vector: (found, copies)}, VDD)


# ----------------------------------------------------------------------------
# Printed operating points
# ----------------------------------------------------------------------------

def test_operating_point_lines_are_read():
    values = nodes.parse_op("siqra: op begin\nv(xc0l.m) = 1.8e+00\nv(c0l_q) = 0.0\nsiqra: op end\n")
    assert values == {"xc0l.m": 1.8, "c0l_q": 0.0}


@pytest.mark.parametrize("text, words", [
    ("", "printed no node voltages"),
    ("siqra: op begin\nv(xc0l.m) = 1.8x\nsiqra: op end\n", "unparsed line"),
    ("siqra: op begin\nv(xc0l.m) = 1.8\n", "printed no node voltages"),
    ("Note: Starting dynamic gmin stepping\nsiqra: op begin\nv(a) = 1\nsiqra: op end\n", "gmin stepping"),
])
def test_garbled_or_stepped_operating_point_fails(text, words):
    with pytest.raises(Exception, match=words):
        nodes.parse_op(text)


def test_more_than_sixteen_vectors_fail():
    with pytest.raises(NodeSearchError, match="more than 16"):
        nodes.vectors(["A", "B", "C", "D", "E"])


# ----------------------------------------------------------------------------
# Roles across the drives of a family
# ----------------------------------------------------------------------------

def family_loop(name, nets, roles=("q", "qb")):
    return nodes.Loop("cell", name, (("CLK", 0), ("D", 0)),
                      tuple(nodes.StorageNode(f"{name}.{role}", net) for role, net in zip(roles, nets)))


STUDY_LOOPS = [family_loop("master", ("a_1", "a_2")), family_loop("slave", ("a_3", "a_4"))]


def test_variant_roles_are_matched_by_loop_and_level_whatever_the_net_names():
    variant = [family_loop("slave", ("b_9", "b_8")), family_loop("master", ("b_7", "b_6"))]
    assert nodes.match_roles("dfxtp_4", STUDY_LOOPS, variant) == {
        "master.q": "b_7", "master.qb": "b_6", "slave.q": "b_9", "slave.qb": "b_8"}


def test_role_that_matches_two_nets_in_a_variant_fails():
    variant = [family_loop("master", ("b_7", "b_6")), family_loop("slave", ("b_9", "b_8"), ("q", "q"))]
    with pytest.raises(NodeSearchError, match="dfxtp_4: role slave.q of loop slave matches 2 nets, b_8, b_9"):
        nodes.match_roles("dfxtp_4", STUDY_LOOPS, variant)


def test_role_that_matches_no_net_in_a_variant_fails():
    variant = [family_loop("master", ("b_7", "b_6"))]
    with pytest.raises(NodeSearchError, match="dfxtp_4: role slave.q of loop slave matches no net"):
        nodes.match_roles("dfxtp_4", STUDY_LOOPS, variant)


def test_variant_loop_that_the_study_cell_lacks_fails():
    variant = STUDY_LOOPS + [family_loop("latch", ("b_5", "b_4"))]
    with pytest.raises(NodeSearchError, match="dfxtp_4: loop latch"):
        nodes.match_roles("dfxtp_4", STUDY_LOOPS, variant)


@pytest.mark.ngspice
def test_family_with_a_missing_variant_netlist_fails_with_the_cell_name(kit, extracted, node_cache, tmp_path,
                                                                       monkeypatch):
    for drive in (1, 4):
        name = f"sky130_fd_sc_hd__dfxtp_{drive}.spice"
        (tmp_path / name).write_text((extracted / name).read_text())
    monkeypatch.setattr(study, "read_extracted", lambda cell: read_extracted(cell, tmp_path))
    with pytest.raises(study.StudyError, match="dfxtp_2: sky130_fd_sc_hd__dfxtp_2: no extracted netlist"):
        study.family_loops(kit, ["dfxtp"], 2, Cache(node_cache))


@pytest.mark.ngspice
def test_variant_whose_roles_differ_stops_with_the_cell_name(kit, extracted, searched, tmp_path, monkeypatch):
    found = searched(["dfxtp_1", "dfxtp_2", "dfxtp_4"])
    entry = found["sky130_fd_sc_hd__dfxtp_4"]
    entry.loops = entry.loops[:1]
    monkeypatch.setattr(study, "find_loops", lambda *args, **kwargs: found)
    with pytest.raises(study.StudyError, match="dfxtp_4: role slave.q of loop slave matches no net"):
        study.family_loops(kit, ["dfxtp"], 2, Cache(tmp_path / "cache"))


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", ["dfxtp_1", "dlxtn_1"])
def test_committed_loops_equal_the_node_search(cell, searched, committed_loops):
    found = searched([cell])[f"sky130_fd_sc_hd__{cell}"]
    assert committed_loops([cell])[f"sky130_fd_sc_hd__{cell}"].loops == found.loops
