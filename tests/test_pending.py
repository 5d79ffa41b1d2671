# ----------------------------------------------------------------------------
# test_pending.py: the pending list and the nodes without a value
# ----------------------------------------------------------------------------

import csv

import pytest

from siqra import pending
from siqra.pending import PendingError, Row

from conftest import ROOT

NODE = {"cell": "sky130_fd_sc_hd__dfxtp_1", "role": "master.q", "net": "a_634_159", "state": "1",
        "strike": "nmos", "vdd_v": "1.80", "reason": "no upset up to 200 fC"}
KEY  = "siqra:de:dfxtp_1/master.q/nmos/1v80"
SEEN = {("dfxtp_1", "1v80"), ("dfxtp_1", "1v28")}


def test_project_list_reads_and_holds_no_accuracy_check():
    rows = pending.read_rows((ROOT / "signoff" / "pending").read_text())
    assert rows
    assert pending.accuracy_rows(rows) == []


@pytest.mark.parametrize("key", [
    "qcrit:spec:de_misses_dfxtp_1", "qcrit:spec:*", "siqra:replay-de", "siqra:model:heldout",
    "siqra:sc:sc_misses", "qcrit-plain:spec:de_rows_dlxtn_1",
])
def test_accuracy_rows_are_found_under_any_key(key):
    assert pending.accuracy_rows([Row(key, "waived for a while")]) == [Row(key, "waived for a while")]


def test_part_rows_are_not_accuracy_rows():
    assert pending.accuracy_rows([Row("siqra:sc-injection", "not built yet at all")]) == []


@pytest.mark.parametrize("text, words", [
    ("siqra:de one two three", None),
    ("siqra:de one two", "three words"),
    ("nocolon three word reason", "NAME:CHECK"),
    ("siqra:a one two three\nsiqra:a one two three", "twice"),
    ("siqra:a", "three words"),
])
def test_garbled_list_fails(text, words):
    if words is None:
        assert pending.read_rows(text)[0].key == "siqra:de"
        return
    with pytest.raises(PendingError, match=words):
        pending.read_rows(text)


def test_comments_and_blank_lines_are_skipped():
    assert pending.read_rows("# heading\n\n  # indented\nsiqra:x one two three\n") == \
        [Row("siqra:x", "one two three")]


# ----------------------------------------------------------------------------
# Nodes without a value
# ----------------------------------------------------------------------------

def test_listed_node_without_value_passes():
    assert pending.check_no_value([NODE], [Row(KEY, "no upset up to 200 fC at tau_f 5 ps")], SEEN) == []


def test_node_without_value_missing_from_the_list_fails():
    [problem] = pending.check_no_value([NODE], [], SEEN)
    assert KEY in problem and "not on the pending list" in problem


def test_listed_node_that_now_has_a_value_fails():
    [problem] = pending.check_no_value([], [Row(KEY, "no upset up to 200 fC")], SEEN)
    assert "remove the row" in problem


def test_row_of_a_supply_outside_the_study_is_left_alone():
    row = Row("siqra:de:dfxtp_1/master.q/nmos/1v56", "no upset up to 200 fC")
    assert pending.check_no_value([], [row], SEEN) == []


def test_switched_capacitor_node_stands_under_its_own_key():
    row = Row("siqra:sc:dfxtp_1/master.q/nmos/1v80", "no injector size serves it: served at no C_SN")
    record = dict(NODE, reason="no injector size serves it: served at no C_SN")
    assert pending.check_no_value([record], [row], SEEN, "sc") == []
    [problem] = pending.check_no_value([record], [row], SEEN, "de")
    assert KEY in problem


def test_double_exponential_row_is_left_alone_by_the_switched_capacitor_check():
    assert pending.check_no_value([], [Row(KEY, "no upset up to 200 fC")], SEEN, "sc") == []


def test_reason_that_differs_from_the_study_fails():
    [problem] = pending.check_no_value([NODE], [Row(KEY, "unsettled at step 11 here")], SEEN)
    assert "the study found" in problem


def test_no_value_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        pending.read_no_value(tmp_path / "de_no_value.csv")
    (tmp_path / "de_no_value.csv").write_text("")
    with pytest.raises(PendingError, match="header"):
        pending.read_no_value(tmp_path / "de_no_value.csv")
    (tmp_path / "de_no_value.csv").write_text("cell,role\nx,y\n")
    with pytest.raises(PendingError, match="header"):
        pending.read_no_value(tmp_path / "de_no_value.csv")


def test_no_value_file_with_an_empty_field_fails(tmp_path):
    path = tmp_path / "de_no_value.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=pending.NO_VALUE_COLUMNS)
        writer.writeheader()
        writer.writerow(dict(NODE, reason=""))
    with pytest.raises(PendingError, match="empty"):
        pending.read_no_value(path)


def test_empty_no_value_table_reads_as_no_nodes(tmp_path):
    path = tmp_path / "de_no_value.csv"
    path.write_text(",".join(pending.NO_VALUE_COLUMNS) + "\n")
    assert pending.read_no_value(path) == []


# ----------------------------------------------------------------------------
# Cells and supplies a study covers
# ----------------------------------------------------------------------------

def write_study(folder, de_rows, no_value_rows):
    folder.mkdir(parents=True, exist_ok=True)
    for name, rows in (("qcrit_de.csv", de_rows), ("de_no_value.csv", no_value_rows)):
        with open(folder / name, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=pending.NO_VALUE_COLUMNS)
            writer.writeheader()
            writer.writerows(rows)


def test_covered_pairs_come_from_both_tables(tmp_path):
    write_study(tmp_path, [dict(NODE, vdd_v="1.28")], [NODE])
    assert pending.covered_pairs(tmp_path) == {("dfxtp_1", "1v28"), ("dfxtp_1", "1v80")}


def test_covered_pairs_of_a_missing_table_or_garbled_supply_fail(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        pending.covered_pairs(tmp_path)
    write_study(tmp_path, [dict(NODE, vdd_v="1.2x8")], [])
    with pytest.raises(PendingError, match="not a number"):
        pending.covered_pairs(tmp_path)


# ----------------------------------------------------------------------------
# Model points without a value
# ----------------------------------------------------------------------------

POINT     = {"family": "dfxtp", "cell": "sky130_fd_sc_hd__dfxtp_2", "drive": "2", "role": "slave.q",
             "net": "a_891_413", "state": "1", "strike": "nmos", "set": "heldout", "design": "bench tt_n35C_1v30",
             "load_ff": "45.33", "vdd_v": "1.300", "temp_c": "-35", "tau_f_ps": "30.61",
             "reason": "unsettled at step 11"}
POINT_KEY = "siqra:model:dfxtp_2/slave.q/nmos/1v300/-35C/45.33ff/30.61ps"


def test_model_point_stands_under_its_seven_field_key():
    assert pending.no_value_key(POINT, "model") == POINT_KEY
    covered = {("dfxtp_2", "1v300")}
    assert pending.check_no_value([POINT], [Row(POINT_KEY, "unsettled at step 11 of the bisection")], covered,
                                  "model") == []
    [problem] = pending.check_no_value([POINT], [], covered, "model")
    assert POINT_KEY in problem and "not on the pending list" in problem


def test_model_row_of_the_wrong_field_count_is_a_problem():
    row = Row("siqra:model:dfxtp_2/slave.q/nmos/1v300/30.61ps", "unsettled at step 11 of the bisection")
    [problem] = pending.check_no_value([], [row], {("dfxtp_2", "1v300")}, "model")
    assert "not the 7 of a model point" in problem


def test_model_point_keys_keep_the_supply_in_millivolts():
    assert pending.no_value_key(dict(POINT, vdd_v="1.368"), "model").split("/")[3] == "1v368"


def test_model_covered_pairs_come_from_both_model_tables(tmp_path):
    for name, vdd in (("model_training.csv", "1.800"), ("model_heldout.csv", "1.368"),
                      ("model_no_value.csv", "1.300")):
        with open(tmp_path / name, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=["cell", "vdd_v"])
            writer.writeheader()
            writer.writerow({"cell": POINT["cell"], "vdd_v": vdd})
    assert pending.covered_pairs(tmp_path, "model") == {("dfxtp_2", "1v800"), ("dfxtp_2", "1v368"),
                                                        ("dfxtp_2", "1v300")}
    (tmp_path / "model_heldout.csv").unlink()
    with pytest.raises(PendingError, match="model_heldout.csv is missing"):
        pending.covered_pairs(tmp_path, "model")
