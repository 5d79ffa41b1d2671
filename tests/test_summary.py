# ----------------------------------------------------------------------------
# test_summary.py: worst-node and least-Qcrit summaries
# ----------------------------------------------------------------------------

import csv

import pytest

from siqra import summary
from siqra.pending import NO_VALUE_COLUMNS
from siqra.summary import SummaryError

from conftest import ROOT, write_table

DFF   = "sky130_fd_sc_hd__dfxtp_1"
RESET = "sky130_fd_sc_hd__dfrtp_4"
LATCH = "sky130_fd_sc_hd__dlxtn_1"

TABLE_COLUMNS = summary.TABLE_COLUMNS + ["q_high_fc"]
RESULTS       = ROOT / "results" / "qcrit_de.csv"


def measured(cell, role, state, qcrit, vdd="1.80", marked=0):
    strike = "nmos" if state == 1 else "pmos"
    return {"cell": cell, "loop": role.split(".")[0], "role": role, "net": f"n_{role}", "state": str(state),
            "strike": strike, "vdd_v": vdd, "qcrit_fc": qcrit, "marked": str(marked), "q_high_fc": qcrit}


def without(cell, role, state, vdd="1.80"):
    return {"cell": cell, "role": role, "net": f"n_{role}", "state": str(state),
            "strike": "nmos" if state == 1 else "pmos", "vdd_v": vdd, "reason": "no upset up to 200 fC"}


# ----------------------------------------------------------------------------
# Worst node of each cell and supply
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("turned", [False, True])
def test_worst_node_is_the_least_in_either_order(turned):
    rows = [measured(DFF, "slave.q", 1, "7.101"), measured(DFF, "master.qb", 1, "7.515", marked=1)]
    [record] = summary.worst_nodes(rows[::-1] if turned else rows, [])
    assert (record["role"], record["state"], record["strike"], record["qcrit_fc"]) == ("slave.q", "1", "nmos", "7.101")
    assert (record["loop"], record["marked"], record["tied"], record["without_value"]) == ("slave", "0", "", 0)


def test_worst_node_tie_names_the_first_by_role_and_state():
    rows = [measured(DFF, "slave.q", 1, "7.100"), measured(DFF, "master.qb", 1, "7.1"),
            measured(DFF, "master.q", 0, "20.39")]
    [record] = summary.worst_nodes(rows, [])
    assert record["role"] == "master.qb"
    assert record["tied"] == "slave.q/1/nmos"


def test_worst_node_counts_but_never_names_a_node_without_value():
    rows     = [measured(DFF, "slave.q", 1, "7.101")]
    no_value = [without(DFF, "master.q", 1), without(DFF, "master.q", 1, vdd="1.28")]
    [record, other] = summary.worst_nodes(rows, no_value)
    assert (record["role"], record["without_value"]) == ("slave.q", 1)
    assert (other["vdd_v"], other["role"], other["without_value"]) == ("1.28", "", 1)


def test_cell_and_supply_without_any_value_keeps_a_record():
    no_value = [without(LATCH, "latch.qb", 1), without(LATCH, "latch.q", 0),
                {**without(LATCH, "*", "*"), "strike": "*", "reason": "node search: no loop"}]
    [record] = summary.worst_nodes([], no_value)
    assert record == {"cell": LATCH, "vdd_v": "1.80", "loop": "", "role": "", "net": "", "state": "",
                      "strike": "", "qcrit_fc": "", "marked": "", "tied": "", "without_value": 3}


def test_worst_nodes_follow_the_study_order_and_fall_in_supply():
    rows = [measured(LATCH, "latch.q", 0, "9.0", vdd="1.28"), measured(LATCH, "latch.q", 0, "12.0"),
            measured(DFF, "slave.q", 1, "4.0", vdd="1.28"), measured(RESET, "slave.q", 1, "8.0", vdd="1.8")]
    order = [(record["cell"], record["vdd_v"]) for record in summary.worst_nodes(rows, [])]
    assert order == [(DFF, "1.28"), (RESET, "1.80"), (LATCH, "1.80"), (LATCH, "1.28")]


# ----------------------------------------------------------------------------
# Least Qcrit of each supply and strike type
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("turned", [False, True])
def test_least_qcrit_is_the_least_over_cells_in_either_order(turned):
    rows = [measured(LATCH, "latch.q", 1, "6.2"), measured(DFF, "slave.q", 1, "7.101"),
            measured(RESET, "master.qb", 1, "6.25", marked=1)]
    [record] = summary.least_qcrit(rows[::-1] if turned else rows, [])
    assert (record["cell"], record["role"], record["qcrit_fc"], record["tied"]) == (LATCH, "latch.q", "6.2", "")


def test_least_qcrit_tie_names_the_first_study_cell():
    rows = [measured(RESET, "slave.q", 1, "7.101"), measured(LATCH, "latch.qb", 1, "7.10100"),
            measured(DFF, "slave.q", 1, "7.101")]
    [record] = summary.least_qcrit(rows, [])
    assert record["cell"] == DFF
    assert record["tied"] == f"{RESET}/slave.q/1 {LATCH}/latch.qb/1"


def test_least_qcrit_counts_nodes_without_value_of_every_cell():
    rows     = [measured(DFF, "slave.q", 1, "7.101")]
    no_value = [without(DFF, "master.q", 1), without(LATCH, "latch.qb", 1), without(LATCH, "latch.q", 0)]
    nmos, pmos = summary.least_qcrit(rows, no_value)
    assert (nmos["strike"], nmos["cell"], nmos["qcrit_fc"], nmos["without_value"]) == ("nmos", DFF, "7.101", 2)
    assert (pmos["strike"], pmos["cell"], pmos["qcrit_fc"], pmos["without_value"]) == ("pmos", "", "", 1)


def test_failed_node_search_counts_for_both_strike_types():
    no_value = [{**without(LATCH, "*", "*", vdd="1.28"), "strike": "*", "reason": "node search: no loop"}]
    records  = summary.least_qcrit([], no_value)
    assert [(r["vdd_v"], r["strike"], r["cell"], r["without_value"]) for r in records] == \
        [("1.28", "nmos", "", 1), ("1.28", "pmos", "", 1)]


def test_least_qcrit_falls_in_supply_with_nmos_first():
    rows = [measured(DFF, "master.q", 0, "20.0", vdd="1.28"), measured(DFF, "slave.q", 1, "4.0", vdd="1.28"),
            measured(DFF, "master.q", 0, "30.0"), measured(DFF, "slave.q", 1, "7.0")]
    order = [(record["vdd_v"], record["strike"]) for record in summary.least_qcrit(rows, [])]
    assert order == [("1.80", "nmos"), ("1.80", "pmos"), ("1.28", "nmos"), ("1.28", "pmos")]


def test_measurement_with_and_without_value_fails():
    with pytest.raises(SummaryError, match="dfxtp_1 slave.q state 1 nmos 1.80 V has a value"):
        summary.worst_nodes([measured(DFF, "slave.q", 1, "7.101")], [without(DFF, "slave.q", 1)])


# ----------------------------------------------------------------------------
# Reading the tables
# ----------------------------------------------------------------------------

def test_tables_read_and_summaries_are_written(tmp_path):
    table    = write_table(tmp_path / "qcrit_de.csv", TABLE_COLUMNS,
                     [measured(DFF, "slave.q", 1, "7.101"), measured(DFF, "slave.q", 1, "3.9", vdd="1.28", marked=1),
                      measured(DFF, "master.q", 0, "20.39")])
    missing  = write_table(tmp_path / "de_no_value.csv", NO_VALUE_COLUMNS, [without(LATCH, "latch.qb", 1)])
    paths    = summary.write_summaries(summary.read_table(table), summary.read_no_value(missing), tmp_path / "out")
    assert [path.name for path in paths] == ["worst_node_de.csv", "least_qcrit_de.csv", "least_qcrit_de.png"]
    with open(paths[0], newline="") as handle:
        reader = csv.DictReader(handle)
        worst  = list(reader)
    assert reader.fieldnames == summary.WORST_COLUMNS
    assert [(r["cell"], r["vdd_v"], r["qcrit_fc"], r["without_value"]) for r in worst] == \
        [(DFF, "1.80", "7.101", "0"), (DFF, "1.28", "3.9", "0"), (LATCH, "1.80", "", "1")]
    with open(paths[1], newline="") as handle:
        assert next(csv.reader(handle)) == summary.LEAST_COLUMNS
    assert paths[2].stat().st_size > 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(SummaryError, match=r"qcrit_de.csv is missing"):
        summary.read_table(tmp_path / "qcrit_de.csv")
    with pytest.raises(SummaryError, match=r"de_no_value.csv is missing"):
        summary.read_no_value(tmp_path / "de_no_value.csv")


def test_missing_column_is_named(tmp_path):
    table = write_table(tmp_path / "qcrit_de.csv", [c for c in TABLE_COLUMNS if c != "marked"],
                  [measured(DFF, "slave.q", 1, "7.101")])
    with pytest.raises(SummaryError, match="header lacks column marked"):
        summary.read_table(table)
    missing = write_table(tmp_path / "de_no_value.csv", [c for c in NO_VALUE_COLUMNS if c != "vdd_v"],
                    [without(DFF, "slave.q", 1)])
    with pytest.raises(SummaryError, match="header lacks column vdd_v"):
        summary.read_no_value(missing)


@pytest.mark.parametrize("column, text, words", [
    ("qcrit_fc", "7.1o1", r"qcrit_de.csv:3: qcrit_fc '7.1o1' is not a finite number"),
    ("qcrit_fc", "nan",   r"qcrit_de.csv:3: qcrit_fc 'nan' is not a finite number"),
    ("qcrit_fc", "",      r"qcrit_de.csv:3: qcrit_fc is empty"),
    ("qcrit_fc", "-2.0",  r"qcrit_de.csv:3: qcrit_fc '-2.0' is not positive"),
    ("qcrit_fc", "0",     r"qcrit_de.csv:3: qcrit_fc '0' is not positive"),
    ("vdd_v",    "1,80",  r"qcrit_de.csv:3: vdd_v '1,80' is not a finite number"),
])
def test_garbled_number_in_the_table_fails_with_file_and_line(tmp_path, column, text, words):
    rows  = [measured(DFF, "slave.q", 1, "7.101"), {**measured(DFF, "master.q", 0, "20.39"), column: text}]
    table = write_table(tmp_path / "qcrit_de.csv", TABLE_COLUMNS, rows)
    with pytest.raises(SummaryError, match=words):
        summary.read_table(table)


@pytest.mark.parametrize("state, strike_type", [("0", "nmos"), ("1", "pmos"), ("2", "nmos")])
def test_state_that_does_not_go_with_the_strike_fails(tmp_path, state, strike_type):
    rows  = [{**measured(DFF, "slave.q", 1, "7.101"), "state": state, "strike": strike_type}]
    table = write_table(tmp_path / "qcrit_de.csv", TABLE_COLUMNS, rows)
    with pytest.raises(SummaryError, match=r"qcrit_de.csv:2: state .* does not go with"):
        summary.read_table(table)


def test_garbled_supply_in_the_no_value_list_fails_with_file_and_line(tmp_path):
    missing = write_table(tmp_path / "de_no_value.csv", NO_VALUE_COLUMNS, [{**without(DFF, "slave.q", 1), "vdd_v": "high"}])
    with pytest.raises(SummaryError, match=r"de_no_value.csv:2: vdd_v 'high' is not a finite number"):
        summary.read_no_value(missing)


# ----------------------------------------------------------------------------
# Committed table against a plain calculation
# ----------------------------------------------------------------------------

def test_summaries_match_a_plain_minimum_of_the_committed_table():
    with open(RESULTS, newline="") as handle:
        table = list(csv.DictReader(handle))
    rows = summary.read_table(RESULTS)

    cell = [row for row in table if row["cell"] == DFF and float(row["vdd_v"]) == 1.28]
    low  = min(float(row["qcrit_fc"]) for row in cell)
    [worst] = [r for r in summary.worst_nodes(rows, []) if r["cell"] == DFF and r["vdd_v"] == "1.28"]
    assert float(worst["qcrit_fc"]) == low
    assert {(r["role"], r["state"], r["strike"]) for r in cell if float(r["qcrit_fc"]) == low} == \
        {(worst["role"], worst["state"], worst["strike"])} | {tuple(t.split("/")) for t in worst["tied"].split()}

    nmos = [row for row in table if row["strike"] == "nmos" and float(row["vdd_v"]) == 1.28]
    low  = min(float(row["qcrit_fc"]) for row in nmos)
    [least] = [r for r in summary.least_qcrit(rows, []) if r["vdd_v"] == "1.28" and r["strike"] == "nmos"]
    assert float(least["qcrit_fc"]) == low
    assert {(r["cell"], r["role"], r["state"]) for r in nmos if float(r["qcrit_fc"]) == low} == \
        {(least["cell"], least["role"], least["state"])} | {tuple(t.split("/")) for t in least["tied"].split()}
