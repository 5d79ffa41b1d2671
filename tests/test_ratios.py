# ----------------------------------------------------------------------------
# test_ratios.py: pairing and histograms of the Qcrit ratio
# ----------------------------------------------------------------------------

import csv
import struct

import pytest

from siqra import pending, ratios
from siqra.pending import PendingError
from siqra.ratios import Pair, RatioError

from conftest import ROOT, write_table

DFF   = "sky130_fd_sc_hd__dfxtp_1"
LATCH = "sky130_fd_sc_hd__dlxtn_1"

RESULTS   = ROOT / "results" / "qcrit_de.csv"
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"

NETS = {
    (DFF, "master.q"):  ("master", "a_634_159"),
    (DFF, "master.qb"): ("master", "a_466_413"),
    (DFF, "slave.q"):   ("slave",  "a_891_413"),
    (DFF, "slave.qb"):  ("slave",  "a_1059_315"),
    (LATCH, "latch.q"):  ("latch",  "a_560_47"),
    (LATCH, "latch.qb"): ("latch",  "a_715_21"),
}

TABLE_COLUMNS = ["cell", "loop", "role", "net", "state", "strike", "vdd_v", "qcrit_fc", "marked", "on_upset_ps"]
SUPPLIES      = ["1.80", "1.76", "1.65", "1.60", "1.56", "1.44", "1.40", "1.35", "1.28"]


def node(cell, role, state, vdd="1.80"):
    loop, net = NETS[(cell, role)]
    return {"cell": cell, "loop": loop, "role": role, "net": net, "state": str(state),
            "strike": "nmos" if state == 1 else "pmos", "vdd_v": vdd}


def row(cell, role, state, qcrit, vdd="1.80", marked="0", on_time="120.242"):
    return {**node(cell, role, state, vdd), "qcrit_fc": qcrit, "marked": marked, "on_upset_ps": on_time}


def paired(folder, nodes, sc_rows, de_rows):
    """Pairs through the files, as the report reads them."""
    return ratios.pair(ratios.read_nodes(write_table(folder / "nodes.csv", ratios.NODE_COLUMNS, nodes)),
                       ratios.read_qcrit(write_table(folder / "qcrit_sc.csv", TABLE_COLUMNS, sc_rows), "sc"),
                       ratios.read_qcrit(write_table(folder / "qcrit_de.csv", TABLE_COLUMNS, de_rows), "de"))


def made(ratio, role="slave.q", strike="nmos", vdd=1.80, cell=DFF, de_fc=10.0, marked=0, on_time=120.0):
    return Pair(cell, role, NETS[(cell, role)][1], 1 if strike == "nmos" else 0, strike, vdd,
                ratio * de_fc, de_fc, marked, on_time)


def png_size(path) -> tuple[int, int]:
    data = path.read_bytes()
    assert data[:8] == PNG_MAGIC
    return struct.unpack(">II", data[16:24])


SAMPLE = [node(DFF, "slave.q", 1), node(DFF, "master.q", 0), node(LATCH, "latch.qb", 1),
          node(DFF, "slave.q", 1, vdd="1.28")]
SC     = [row(DFF, "slave.q", 1, "14.2"), row(DFF, "master.q", 0, "30.57"), row(LATCH, "latch.qb", 1, "4.5"),
          row(DFF, "slave.q", 1, "9.9", vdd="1.28")]
DE     = [row(DFF, "slave.q", 1, "7.1"), row(DFF, "master.q", 0, "20.38"), row(LATCH, "latch.qb", 1, "6.0"),
          row(DFF, "slave.q", 1, "3.96", vdd="1.28")]


# ----------------------------------------------------------------------------
# Pairing
# ----------------------------------------------------------------------------

def test_pairing_gives_the_ratio_of_each_node_line(tmp_path):
    pairs = paired(tmp_path, SAMPLE, SC[::-1], DE)
    assert [(p.cell, p.role, p.net, p.state, p.strike, p.vdd) for p in pairs] == [
        (DFF, "slave.q", "a_891_413", 1, "nmos", 1.80), (DFF, "master.q", "a_634_159", 0, "pmos", 1.80),
        (LATCH, "latch.qb", "a_715_21", 1, "nmos", 1.80), (DFF, "slave.q", "a_891_413", 1, "nmos", 1.28)]
    assert [(p.sc_fc, p.de_fc) for p in pairs] == [(14.2, 7.1), (30.57, 20.38), (4.5, 6.0), (9.9, 3.96)]
    assert [(p.marked, p.on_upset_ps) for p in pairs] == [(0, 120.242)] * 4
    assert [p.ratio for p in pairs] == pytest.approx([2.0, 1.5, 0.75, 2.5], rel=1e-12)


def test_supplies_are_compared_as_numbers(tmp_path):
    pairs = paired(tmp_path, [node(DFF, "slave.q", 1, vdd="1.8")], [row(DFF, "slave.q", 1, "14.2", vdd="1.80")],
                   [row(DFF, "slave.q", 1, "7.1", vdd="1.800")])
    assert [(p.vdd, p.ratio) for p in pairs] == [(1.8, 2.0)]


def test_rows_outside_the_node_list_are_ignored(tmp_path):
    outside = [row(DFF, "slave.q", 1, "5.0", vdd="1.56"), row(DFF, "slave.qb", 1, "abc"),
               row(LATCH, "latch.q", 0, ""), {**row(DFF, "slave.q", 1, "7.1"), "cell": "sky130_fd_sc_hd__dfxtp_2"},
               {**row(DFF, "master.qb", 1, "7.5"), "vdd_v": "high"}]
    pairs = paired(tmp_path, SAMPLE, SC + outside, outside + DE)
    assert len(pairs) == len(SAMPLE)


@pytest.mark.parametrize("method, label", [("sc", "switched-capacitor"), ("de", "double-exponential")])
def test_missing_row_fails(tmp_path, method, label):
    sc = SC[:2] + SC[3:] if method == "sc" else SC
    de = DE[:2] + DE[3:] if method == "de" else DE
    with pytest.raises(RatioError, match=rf"1 problem pairing.*\n  dlxtn_1 latch.qb state 1 nmos 1.80 V "
                                         rf"\(.*nodes.csv:4\): no {label} row$"):
        paired(tmp_path, SAMPLE, sc, de)


@pytest.mark.parametrize("method, label", [("sc", "switched-capacitor"), ("de", "double-exponential")])
def test_duplicate_row_fails_with_both_lines(tmp_path, method, label):
    again = {**row(DFF, "slave.q", 1, "7.2"), "vdd_v": "1.8"}
    sc    = SC + [again] if method == "sc" else SC
    de    = [again] + DE if method == "de" else DE
    lines = "qcrit_sc.csv:2, .*qcrit_sc.csv:6" if method == "sc" else "qcrit_de.csv:2, .*qcrit_de.csv:3"
    with pytest.raises(RatioError, match=rf"dfxtp_1 slave.q state 1 nmos 1.80 V \(.*nodes.csv:2\): "
                                         rf"2 {label} rows \(.*{lines}\)"):
        paired(tmp_path, SAMPLE, sc, de)


@pytest.mark.parametrize("method", ["sc", "de"])
@pytest.mark.parametrize("text, words", [
    ("abc", "'abc' is not a finite number"),
    ("",    "is empty"),
    ("nan", "'nan' is not a finite number"),
    ("inf", "'inf' is not a finite number"),
    ("-1",  "'-1' is not positive"),
    ("0",   "'0' is not positive"),
])
def test_garbled_qcrit_fails(tmp_path, method, text, words):
    sc = [{**SC[0], "qcrit_fc": text}] + SC[1:] if method == "sc" else SC
    de = [{**DE[0], "qcrit_fc": text}] + DE[1:] if method == "de" else DE
    with pytest.raises(RatioError, match=rf"slave.q state 1 nmos 1.80 V .*{ratios.METHODS[method]} "
                                         rf"qcrit_fc {words} \(.*qcrit_{method}.csv:2\)"):
        paired(tmp_path, SAMPLE, sc, de)


def test_mark_and_on_time_come_from_their_own_tables(tmp_path):
    sc = [{**SC[0], "marked": "1", "on_upset_ps": "416.233"}] + SC[1:]
    de = [{**DE[0], "marked": "1", "on_upset_ps": "9.999"}] + DE[1:]
    de[1] = {**de[1], "marked": "1"}
    pairs = paired(tmp_path, SAMPLE, sc, de)
    assert [(p.marked, p.on_upset_ps) for p in pairs] == [(1, 416.233), (1, 120.242), (0, 120.242), (0, 120.242)]


@pytest.mark.parametrize("method, column", [("de", "marked"), ("sc", "on_upset_ps")])
def test_table_without_its_method_column_fails(tmp_path, method, column):
    table = write_table(tmp_path / f"qcrit_{method}.csv", [c for c in TABLE_COLUMNS if c != column], SC)
    with pytest.raises(RatioError, match=rf"qcrit_{method}.csv: header lacks column {column}$"):
        ratios.read_qcrit(table, method)

    # Rows given directly, not read from a file
    sc = [{k: v for k, v in r.items() if k != column} for r in SC] if method == "sc" else SC
    de = [{k: v for k, v in r.items() if k != column} for r in DE] if method == "de" else DE
    with pytest.raises(RatioError, match=rf"4 problems.*\n  dfxtp_1 slave.q state 1 nmos 1.80 V: "
                                         rf"{ratios.METHODS[method]} row has no {column}"):
        ratios.pair(SAMPLE, sc, de)


@pytest.mark.parametrize("text", ["2", "x", "", "1.0", "-1"])
def test_garbled_mark_fails_naming_the_row(tmp_path, text):
    de = DE[:2] + [{**DE[2], "marked": text}] + DE[3:]
    with pytest.raises(RatioError, match=rf"1 problem.*\n  dlxtn_1 latch.qb state 1 nmos 1.80 V \(.*nodes.csv:4\): "
                                         rf"double-exponential marked '{text}' is neither 0 nor 1 "
                                         rf"\(.*qcrit_de.csv:4\)$"):
        paired(tmp_path, SAMPLE, SC, de)


@pytest.mark.parametrize("text, words", [
    ("x",   "'x' is not a finite number"),
    ("",    "is empty"),
    ("nan", "'nan' is not a finite number"),
    ("0",   "'0' is not positive"),
    ("-5",  "'-5' is not positive"),
])
def test_garbled_on_time_fails_naming_the_row(tmp_path, text, words):
    sc = SC[:3] + [{**SC[3], "on_upset_ps": text}]
    with pytest.raises(RatioError, match=rf"1 problem.*\n  dfxtp_1 slave.q state 1 nmos 1.28 V \(.*nodes.csv:5\): "
                                         rf"switched-capacitor on_upset_ps {words} \(.*qcrit_sc.csv:5\)$"):
        paired(tmp_path, SAMPLE, sc, DE)


def test_least_positive_qcrit_pairs(tmp_path):
    pairs = paired(tmp_path, SAMPLE[:1], [{**SC[0], "qcrit_fc": "1e-6"}], DE[:1])
    assert pairs[0].ratio == pytest.approx(1e-6 / 7.1)


def test_garbled_supply_of_a_sample_row_fails(tmp_path):
    de = [{**DE[0], "vdd_v": "1,80"}, {**DE[0], "qcrit_fc": "7.1"}] + DE[1:]
    with pytest.raises(RatioError, match=r"qcrit_de.csv:2: double-exponential row of dfxtp_1 slave.q state 1 "
                                         r"nmos has vdd_v '1,80', not a number"):
        paired(tmp_path, SAMPLE, SC, de)


def test_problem_list_names_every_failing_line(tmp_path):
    sc = [SC[0], {**SC[1], "qcrit_fc": "abc"}, SC[3]]
    de = [DE[0], DE[0], DE[1], DE[2]]
    with pytest.raises(RatioError) as caught:
        paired(tmp_path, SAMPLE, sc, de)
    message = str(caught.value)
    assert message.startswith("4 problems pairing")
    assert "dfxtp_1 slave.q state 1 nmos 1.80 V (" in message and "2 double-exponential rows" in message
    assert "dfxtp_1 master.q state 0 pmos 1.80 V (" in message and "qcrit_fc 'abc'" in message
    assert "dlxtn_1 latch.qb state 1 nmos 1.80 V (" in message and "no switched-capacitor row" in message
    assert "dfxtp_1 slave.q state 1 nmos 1.28 V (" in message and "no double-exponential row" in message
    assert len(message.splitlines()) == 5


def test_tables_given_in_swapped_places_fail(tmp_path):
    sc = ratios.read_qcrit(write_table(tmp_path / "qcrit_sc.csv", TABLE_COLUMNS, SC), "sc")
    de = ratios.read_qcrit(write_table(tmp_path / "qcrit_de.csv", TABLE_COLUMNS, DE), "de")
    with pytest.raises(RatioError, match="is a double-exponential row given as switched-capacitor"):
        ratios.pair(ratios.read_nodes(write_table(tmp_path / "nodes.csv", ratios.NODE_COLUMNS, SAMPLE)), de, sc)


# ----------------------------------------------------------------------------
# Reading the files
# ----------------------------------------------------------------------------

def test_missing_file_fails_naming_it(tmp_path):
    with pytest.raises(RatioError, match=r"switched-capacitor table .*qcrit_sc.csv is missing"):
        ratios.read_qcrit(tmp_path / "qcrit_sc.csv", "sc")
    with pytest.raises(RatioError, match=r"double-exponential table .*qcrit_de.csv is missing"):
        ratios.read_qcrit(tmp_path / "qcrit_de.csv", "de")
    with pytest.raises(RatioError, match=r"node list .*nodes.csv is missing"):
        ratios.read_nodes(tmp_path / "nodes.csv")


@pytest.mark.parametrize("column", ratios.QCRIT_COLUMNS)
def test_missing_column_of_a_table_fails_naming_it(tmp_path, column):
    table = write_table(tmp_path / "qcrit_sc.csv", [c for c in TABLE_COLUMNS if c != column], SC)
    with pytest.raises(RatioError, match=rf"qcrit_sc.csv: header lacks column {column}$"):
        ratios.read_qcrit(table, "sc")


@pytest.mark.parametrize("column", ratios.NODE_COLUMNS)
def test_missing_column_of_the_node_list_fails(tmp_path, column):
    nodes = write_table(tmp_path / "nodes.csv", [c for c in ratios.NODE_COLUMNS if c != column], SAMPLE)
    with pytest.raises(RatioError, match=rf"nodes.csv: header lacks column {column}$"):
        ratios.read_nodes(nodes)


def test_empty_files_fail(tmp_path):
    (tmp_path / "nodes.csv").write_text("")
    with pytest.raises(RatioError, match="nodes.csv is empty"):
        ratios.read_nodes(tmp_path / "nodes.csv")
    with pytest.raises(RatioError, match="nodes.csv holds no node"):
        ratios.read_nodes(write_table(tmp_path / "nodes.csv", ratios.NODE_COLUMNS, []))


def test_method_is_named_by_key_or_name(tmp_path):
    table = write_table(tmp_path / "qcrit_sc.csv", TABLE_COLUMNS, SC)
    assert ratios.read_qcrit(table, "switched-capacitor") == ratios.read_qcrit(table, "sc")
    assert {r["method"] for r in ratios.read_qcrit(table, "double-exponential")} == {"de"}
    with pytest.raises(RatioError, match="method 'xx' is none of sc, de, switched-capacitor, double-exponential"):
        ratios.read_qcrit(table, "xx")


def test_duplicate_node_line_fails(tmp_path):
    nodes = SAMPLE + [{**SAMPLE[2], "vdd_v": "1.8"}]
    with pytest.raises(RatioError, match=r"nodes.csv:6: dlxtn_1 latch.qb state 1 nmos 1.80 V is listed twice "
                                         r"\(first at .*nodes.csv:4\)"):
        ratios.read_nodes(write_table(tmp_path / "nodes.csv", ratios.NODE_COLUMNS, nodes))


@pytest.mark.parametrize("state, strike", [("0", "nmos"), ("1", "pmos"), ("2", "nmos")])
def test_strike_not_matching_state_fails(tmp_path, state, strike):
    nodes = [SAMPLE[0], {**SAMPLE[1], "state": state, "strike": strike}]
    with pytest.raises(RatioError, match=rf"nodes.csv:3: state '{state}' does not go with a {strike} strike"):
        ratios.read_nodes(write_table(tmp_path / "nodes.csv", ratios.NODE_COLUMNS, nodes))


@pytest.mark.parametrize("column, text, words", [
    ("strike", "both", "strike 'both' is neither nmos nor pmos"),
    ("vdd_v",  "1,80", "vdd_v '1,80' is not a positive number"),
    ("vdd_v",  "0",    "vdd_v '0' is not a positive number"),
    ("net",    "",     "net is empty"),
])
def test_garbled_node_line_fails(tmp_path, column, text, words):
    nodes = [SAMPLE[0], {**SAMPLE[1], column: text}]
    with pytest.raises(RatioError, match=rf"nodes.csv:3: {words}"):
        ratios.read_nodes(write_table(tmp_path / "nodes.csv", ratios.NODE_COLUMNS, nodes))


# ----------------------------------------------------------------------------
# Histogram
# ----------------------------------------------------------------------------

# Bins [0.707, 1), [1, 1.41), [1.41, 2), [2, 2.83): 2.0 lies on an edge and counts in the bin above it.
WORKED = [made(0.75, "master.q"), made(1.0, "master.qb"), made(1.2, "slave.q"), made(2.0, "slave.qb"),
          made(2.5, "latch.q", cell=LATCH)]


def test_bins_are_half_octaves_with_an_edge_in_the_bin_above():
    edges, counts = ratios.histogram([p.ratio for p in WORKED])
    assert edges == pytest.approx([2 ** -0.5, 1.0, 2 ** 0.5, 2.0, 2 ** 1.5], rel=1e-15)
    assert counts == [1, 2, 0, 2]
    assert [ratios.bin_index(r) for r in (0.5, 2 ** -0.5, 0.7, 1.0, 2 ** 0.5, 1.999, 2.0, 2 ** 1.5)] == \
        [-2, -1, -2, 0, 1, 1, 2, 3]


def test_histogram_text_of_the_worked_set():
    text = ratios.histogram_text(WORKED)
    assert text.splitlines() == [
        "Qcrit ratio, switched-capacitor over double-exponential: 5 pairs",
        "",
        "1.80 V, nmos strike, state 1",
        "----------------------------",
        "pairs     5",
        "least     0.750",
        "median    1.20",
        "greatest  2.50",
        "",
        " from  below      count",
        "0.707   1.00  #       1",
        " 1.00   1.41  ##      2",
        " 1.41   2.00          0",
        " 2.00   2.83  ##      2",
        "",
        "cell     role         sc (fC)    de (fC)     ratio",
        "dfxtp_1  master.q       7.500      10.00     0.750",
        "dfxtp_1  master.qb      10.00      10.00      1.00",
        "dfxtp_1  slave.q        12.00      10.00      1.20",
        "dfxtp_1  slave.qb       20.00      10.00      2.00",
        "dlxtn_1  latch.q        25.00      10.00      2.50",
    ]
    assert text.endswith("2.50\n")


def test_histogram_text_is_the_same_in_either_order():
    assert ratios.histogram_text(WORKED[::-1]) == ratios.histogram_text(WORKED)
    assert ratios.histogram_text(WORKED[2:] + WORKED[:2]) == ratios.histogram_text(WORKED)


@pytest.mark.parametrize("turned", [False, True])
def test_median_least_and_greatest_of_an_even_count(turned):
    pairs = [made(0.75, "master.q"), made(3.0, "master.qb"), made(1.25, "slave.q"), made(2.0, "slave.qb")]
    lines = ratios.histogram_text(pairs[::-1] if turned else pairs).splitlines()
    assert lines[5:8] == ["least     0.750", "median    1.62", "greatest  3.00"]


def test_blocks_fall_in_supply_with_nmos_first_and_empty_groups_left_out():
    pairs = [made(1.0, "master.q", "pmos", vdd=1.28), made(1.0, "slave.q", vdd=1.28), made(1.0, "slave.q"),
             made(1.0, "master.q", "pmos", vdd=1.8000000001)]
    titles = [line for line in ratios.histogram_text(pairs).splitlines() if " V, " in line]
    assert titles == ["1.80 V, nmos strike, state 1", "1.80 V, pmos strike, state 0",
                      "1.28 V, nmos strike, state 1", "1.28 V, pmos strike, state 0"]
    titles = [line for line in ratios.histogram_text(pairs[1:3]).splitlines() if " V, " in line]
    assert titles == ["1.80 V, nmos strike, state 1", "1.28 V, nmos strike, state 1"]


def test_no_pairs_fails(tmp_path):
    with pytest.raises(RatioError, match="no pairs"):
        ratios.histogram_text([])
    with pytest.raises(RatioError, match="no pairs"):
        ratios.plot_histograms([], tmp_path / "ratios.png", "none")
    with pytest.raises(RatioError, match="no pairs"):
        ratios.summary_rows([])
    with pytest.raises(RatioError, match="no pairs"):
        ratios.plot_qcrit_vdd([], tmp_path)
    with pytest.raises(RatioError, match="no pairs"):
        ratios.plot_ratio_on_time([], tmp_path / "ratio_on_time.png")


@pytest.mark.parametrize("sc_fc, de_fc", [(1.0, 0.0), (1.0, -2.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_pair_without_a_readable_ratio_fails(sc_fc, de_fc):
    with pytest.raises(RatioError, match="is not a positive number"):
        Pair(DFF, "slave.q", "a_891_413", 1, "nmos", 1.80, sc_fc, de_fc, 0, 120.0)


@pytest.mark.parametrize("marked, on_time, words", [
    (2, 120.0, "marked 2 is neither 0 nor 1"),
    ("1", 120.0, "marked '1' is neither 0 nor 1"),
    (0, 0.0, "on_upset_ps 0.0 is not a positive number"),
    (0, float("nan"), "on_upset_ps nan is not a positive number"),
])
def test_pair_with_a_garbled_mark_or_on_time_fails(marked, on_time, words):
    with pytest.raises(RatioError, match=words):
        Pair(DFF, "slave.q", "a_891_413", 1, "nmos", 1.80, 2.0, 1.0, marked, on_time)


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

# 1.80 V nmos: ratios 0.5 (marked), 2 and 3; 1.28 V pmos: ratios 0.75, 1.25, 2 and 3, none marked.
SUMMED = [made(2.0, "slave.q"), made(0.5, "master.q", marked=1), made(3.0, "master.qb"),
          made(1.25, "master.q", "pmos", vdd=1.28), made(3.0, "slave.qb", "pmos", vdd=1.28),
          made(0.75, "latch.q", "pmos", vdd=1.28, cell=LATCH), made(2.0, "slave.q", "pmos", vdd=1.28)]


def read_summary(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        return reader.fieldnames, [list(r.values()) for r in reader]


@pytest.mark.parametrize("turned", [False, True])
def test_summary_by_hand(tmp_path, turned):
    columns, written = read_summary(ratios.write_summary(SUMMED[::-1] if turned else SUMMED, tmp_path / "s.csv"))
    assert columns == ["vdd_v", "strike", "rows", "count", "least", "median", "greatest", "least_node",
                       "greatest_node"]
    assert written == [
        ["1.80", "nmos", "all",      "3", "0.5000", "2.000", "3.000", "dfxtp_1 master.q", "dfxtp_1 master.qb"],
        ["1.80", "nmos", "unmarked", "2", "2.000",  "2.500", "3.000", "dfxtp_1 slave.q",  "dfxtp_1 master.qb"],
        ["1.80", "nmos", "marked",   "1", "0.5000", "0.5000", "0.5000", "dfxtp_1 master.q", "dfxtp_1 master.q"],
        ["1.28", "pmos", "all",      "4", "0.7500", "1.625", "3.000", "dlxtn_1 latch.q",  "dfxtp_1 slave.qb"],
        ["1.28", "pmos", "unmarked", "4", "0.7500", "1.625", "3.000", "dlxtn_1 latch.q",  "dfxtp_1 slave.qb"],
        ["1.28", "pmos", "marked",   "0", "",       "",      "",      "",                 ""],
    ]


@pytest.mark.parametrize("turned", [False, True])
def test_summary_ties_go_to_the_first_pair_in_report_order(turned):
    pairs = [made(1.5, "slave.q"), made(1.5, "master.qb"), made(1.5, "latch.q", cell=LATCH)]
    [line] = [r for r in ratios.summary_rows(pairs[::-1] if turned else pairs) if r["rows"] == "all"]
    assert (line["least_node"], line["greatest_node"]) == ("dfxtp_1 master.qb", "dfxtp_1 master.qb")


def test_summary_text_is_aligned():
    assert ratios.summary_text(SUMMED[:3]).splitlines()[2:] == [
        "vdd_v  strike  rows      count   least  median  greatest  least_node        greatest_node",
        " 1.80  nmos    all           3  0.5000   2.000     3.000  dfxtp_1 master.q  dfxtp_1 master.qb",
        " 1.80  nmos    unmarked      2   2.000   2.500     3.000  dfxtp_1 slave.q   dfxtp_1 master.qb",
        " 1.80  nmos    marked        1  0.5000  0.5000    0.5000  dfxtp_1 master.q  dfxtp_1 master.q",
    ]


# ----------------------------------------------------------------------------
# Files and plot
# ----------------------------------------------------------------------------

def test_plot_is_a_png(tmp_path):
    pairs = WORKED + [made(0.3, "master.q", "pmos", vdd=1.28)]
    path  = ratios.plot_histograms(pairs, tmp_path / "plots" / "ratios.png", "Qcrit ratio, CI sample")
    assert path.read_bytes()[:8] == PNG_MAGIC


def test_histograms_of_the_whole_grid_keep_a_sane_height(tmp_path):
    pairs = [made(1.0 + index / 10, role, strike, float(vdd), marked=index % 2)
             for index, vdd in enumerate(SUPPLIES) for role, strike in (("slave.q", "nmos"), ("master.q", "pmos"))]
    path  = ratios.plot_histograms(pairs, tmp_path / "ratios.png", "Qcrit ratio, whole grid")
    width, height = png_size(path)
    assert height <= ratios.FIGURE_HEIGHT_IN * 110 and width < height


def test_qcrit_and_on_time_plots_write_their_files(tmp_path):
    pairs = WORKED + [made(0.3, "master.q", "pmos", vdd=1.28, marked=1, on_time=416.2),
                      made(0.6, "master.q", "pmos", marked=1, on_time=302.4)]
    paths = ratios.plot_qcrit_vdd(pairs, tmp_path / "plots")
    assert paths == [tmp_path / "plots" / "qcrit_vdd_dfxtp_1.png", tmp_path / "plots" / "qcrit_vdd_dlxtn_1.png"]
    path  = ratios.plot_ratio_on_time(pairs, tmp_path / "plots" / "ratio_on_time.png")
    for one in paths + [path]:
        assert one.stat().st_size > 0 and one.read_bytes()[:8] == PNG_MAGIC


def test_pairs_are_written_with_four_digits(tmp_path):
    pairs = [made(1.0, "slave.q", vdd=1.28),
             Pair(LATCH, "latch.q", "a_560_47", 0, "pmos", 1.8, 30.57, 20.38, 1, 511.1864)]
    path  = ratios.write_pairs(pairs, tmp_path / "ratio_sc_de.csv")
    with open(path, newline="") as handle:
        reader  = csv.DictReader(handle)
        written = list(reader)
    assert reader.fieldnames == ratios.PAIR_COLUMNS
    assert [list(r.values()) for r in written] == [
        [LATCH, "latch.q", "a_560_47", "0", "pmos", "1.80", "30.57", "20.38", "1", "511.186", "1.500"],
        [DFF, "slave.q", "a_891_413", "1", "nmos", "1.28", "10.00", "10.00", "0", "120.000", "1.000"],
    ]


# ----------------------------------------------------------------------------
# Committed table paired with itself
# ----------------------------------------------------------------------------

def test_committed_table_paired_with_itself_gives_ratio_one(tmp_path):
    with open(RESULTS, newline="") as handle:
        reader = csv.DictReader(handle)
        table  = list(reader)
    sample = [{column: r[column] for column in ratios.NODE_COLUMNS} for r in table
              if r["cell"] in (DFF, LATCH) and float(r["vdd_v"]) in (1.80, 1.28)]
    nodes  = ratios.read_nodes(write_table(tmp_path / "nodes.csv", ratios.NODE_COLUMNS, sample))

    # The double-exponential table has no on-time; the copy read as sc is given one
    as_sc = write_table(tmp_path / "qcrit_sc.csv", reader.fieldnames + ["on_upset_ps"],
                  [{**r, "on_upset_ps": "100.000"} for r in table])
    pairs = ratios.pair(nodes, ratios.read_qcrit(as_sc, "sc"), ratios.read_qcrit(RESULTS, "de"))
    assert len(pairs) == 24
    assert all(p.ratio == 1.0 for p in pairs)
    assert {(p.cell, p.vdd) for p in pairs} == {(DFF, 1.80), (DFF, 1.28), (LATCH, 1.80), (LATCH, 1.28)}
    assert "greatest  1.00" in ratios.histogram_text(pairs)
    assert {p.marked for p in pairs} == {0, 1}


# ----------------------------------------------------------------------------
# Measurements without a switched-capacitor value
# ----------------------------------------------------------------------------

NO_VALUE_COLUMNS = ["cell", "role", "net", "state", "strike", "vdd_v", "reason"]


def listed(tmp_path, records):
    return pending.read_no_value(write_table(tmp_path / "sc_no_value.csv", NO_VALUE_COLUMNS,
                                       [{**record, "reason": "no injector size serves it"} for record in records]))


def test_measurement_listed_without_a_value_is_left_out_of_the_pairs(tmp_path):
    nodes = [node(DFF, "slave.q", 1), node(DFF, "slave.q", 0)]
    kept, left_out = ratios.without_value(nodes, listed(tmp_path, [node(DFF, "slave.q", 0)]),
                                          [row(DFF, "slave.q", 1, "10.5")])
    assert kept == [nodes[0]]
    assert [record["strike"] for record in left_out] == ["pmos"]


def test_listed_measurement_that_has_a_row_too_fails(tmp_path):
    with pytest.raises(RatioError, match="has a switched-capacitor row"):
        ratios.without_value([node(DFF, "slave.q", 1)], listed(tmp_path, [node(DFF, "slave.q", 1)]),
                             [row(DFF, "slave.q", 1, "10.5")])


def test_listed_measurement_that_is_no_node_fails(tmp_path):
    with pytest.raises(RatioError, match="is no node of the node list"):
        ratios.without_value([node(DFF, "slave.q", 1)], listed(tmp_path, [node(DFF, "slave.q", 1, "1.28")]), [])


def test_no_value_list_without_its_reason_column_fails(tmp_path):
    path = write_table(tmp_path / "sc_no_value.csv", NO_VALUE_COLUMNS[:-1], [node(DFF, "slave.q", 1)])
    with pytest.raises(PendingError, match="header lacks column reason"):
        pending.read_no_value(path)


def test_every_plot_has_the_size_its_panels_call_for(tmp_path):
    pairs = WORKED + [made(0.3, "master.q", "pmos", vdd=1.28, marked=1, on_time=416.2)]
    dpi, panel_width = 110, ratios.PANEL_WIDTH_IN * len(ratios.STRIKES)
    histograms = ratios.plot_histograms(pairs, tmp_path / "ratios.png", "Qcrit ratio")
    supplies = len({one.vdd for one in pairs})
    height = min(ratios.PANEL_HEIGHT_IN, ratios.FIGURE_HEIGHT_IN / supplies) * supplies
    assert png_size(histograms) == (round(panel_width * dpi), round(height * dpi))
    [qcrit] = [path for path in ratios.plot_qcrit_vdd(pairs, tmp_path) if path.name == "qcrit_vdd_dfxtp_1.png"]
    assert png_size(qcrit) == (round(panel_width * dpi), round(3.6 * dpi))
    assert png_size(ratios.plot_ratio_on_time(pairs, tmp_path / "on.png")) == (round(6.4 * dpi), round(4.4 * dpi))
