# ----------------------------------------------------------------------------
# test_nodes.py: storage loops, followers, hold vectors and roles
# ----------------------------------------------------------------------------

import pytest

from siqra import nodes, study
from siqra.cells import CellSpec, study_cell
from siqra.netlist import parse_subckt, read_extracted
from siqra.nodes import NodeSearchError, VectorLoop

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
