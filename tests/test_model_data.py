# ----------------------------------------------------------------------------
# test_model_data.py: readers and reports of the model tables
# ----------------------------------------------------------------------------

import shutil

import pytest

from siqra import hashes, model, study
from siqra.hashes import HashError
from siqra.model import ModelError

from conftest import ROOT, write_table

RESULTS = ROOT / "results"


def record(**changed) -> dict:
    base = {"family": "dfxtp", "drive": "1", "design": "nominal", "cell": "sky130_fd_sc_hd__dfxtp_1",
            "loop": "slave", "role": "slave.q", "net": "a_891_413", "state": "1", "strike": "nmos",
            "load_ff": "5", "vdd_v": "1.800", "temp_c": "25", "tau_f_ps": "5", "qcrit_fc": "7.101", "marked": "0"}
    return {**base, **changed}


def table(tmp_path, rows, name="model_training.csv", columns=None):
    return write_table(tmp_path / name, columns or study.MODEL_COLUMNS, rows)


# ----------------------------------------------------------------------------
# Reading a training or held-out table
# ----------------------------------------------------------------------------

def test_table_reads_every_parameter_of_a_row(tmp_path):
    [found] = model.read_table(table(tmp_path, [record(vdd_v="1.368", temp_c="-35", design="bench tt_n35C_1v30")]))
    assert found.point == (1, 5.0, 1.368, -35.0, 5.0)
    assert found.node == ("slave.q", 1, "nmos")
    assert found.design == ("bench tt_n35C_1v30",)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.read_table(tmp_path / "model_heldout.csv")


def test_table_without_a_column_fails(tmp_path):
    path = table(tmp_path, [record()], columns=[column for column in study.MODEL_COLUMNS if column != "temp_c"])
    with pytest.raises(ModelError, match="temp_c"):
        model.read_table(path)


@pytest.mark.parametrize("changed, message", [
    ({"qcrit_fc": "7.1x"}, "qcrit_fc"),
    ({"qcrit_fc": "nan"}, "finite"),
    ({"qcrit_fc": "-1"}, "not positive"),
    ({"vdd_v": ""}, "vdd_v"),
    ({"state": "2"}, "neither 0 nor 1"),
    ({"marked": "yes"}, "neither 0 nor 1"),
    ({"strike": "pmos"}, "does not fit"),
    ({"cell": "sky130_fd_sc_hd__dfxtp_2"}, "not drive"),
    ({"drive": "1.5"}, "not drive"),
    ({"family": "nokit_dff"}, "not one of the study's"),
    ({"design": " "}, "design column is empty"),
])
def test_garbled_row_fails(tmp_path, changed, message):
    with pytest.raises(ModelError, match=message):
        model.read_table(table(tmp_path, [record(), record(**changed, load_ff="20")]))


def test_point_written_twice_for_one_node_fails(tmp_path):
    with pytest.raises(ModelError, match="written twice"):
        model.read_table(table(tmp_path, [record(), record(qcrit_fc="7.2", design="latin hypercube")]))


def test_empty_table_fails(tmp_path):
    with pytest.raises(ModelError, match="holds no row"):
        model.read_table(table(tmp_path, []))


def test_no_value_list_with_an_empty_field_fails(tmp_path):
    row = {"family": "dfxtp", "cell": "sky130_fd_sc_hd__dfxtp_1", "drive": "1", "role": "slave.q", "state": "1",
           "strike": "nmos", "set": "training", "design": "nominal", "load_ff": "5", "vdd_v": "1.800",
           "temp_c": "25", "tau_f_ps": "5", "reason": ""}
    path = write_table(tmp_path / "model_no_value.csv", study.MODEL_NO_VALUE_COLUMNS, [row])
    with pytest.raises(ModelError, match="empty"):
        model.read_no_value(path)


# ----------------------------------------------------------------------------
# One-at-a-time sweeps
# ----------------------------------------------------------------------------

def sweep_rows(qcrit_q="7.101", qcrit_qb="9.0"):
    rows = []
    for role, state, strike, nominal in (("slave.q", "1", "nmos", qcrit_q), ("slave.qb", "0", "pmos", qcrit_qb)):
        rows.append(record(role=role, state=state, strike=strike, qcrit_fc=nominal))
        for temp, qcrit in (("-40", "7.09"), ("125", "7.14"), ("85", "7.13")):
            rows.append(record(role=role, state=state, strike=strike, temp_c=temp, qcrit_fc=qcrit,
                               design="one-at-a-time temp"))
    return rows


@pytest.mark.parametrize("first, second, least", [
    ("7.101", "9.0", ("slave.q", 1, "nmos")),
    ("9.0", "7.101", ("slave.qb", 0, "pmos")),
    ("7.101", "7.101", ("slave.q", 1, "nmos")),
])
def test_least_node_is_picked_from_unequal_values_in_both_orders(tmp_path, first, second, least):
    records = model.read_table(table(tmp_path, sweep_rows(first, second)))
    assert model.least_node(records, "dfxtp") == least


def test_sweep_runs_through_the_nominal_point_in_ascending_order(tmp_path):
    records = model.read_table(table(tmp_path, sweep_rows()))
    found = model.sweep_of(records, "dfxtp", ("slave.q", 1, "nmos"), "temp")
    assert [(record.temp_c, record.qcrit_fc) for record in found] == [
        (-40.0, 7.09), (25.0, 7.101), (85.0, 7.13), (125.0, 7.14)]


def test_markdown_gives_the_least_node_at_each_value_and_marks_rows_beyond_a_rail(tmp_path):
    rows = sweep_rows()
    rows[1]["marked"] = "1"
    records = model.read_table(table(tmp_path, rows))
    text = model.one_at_a_time_markdown(model.one_at_a_time_rows(records))
    assert "| dfxtp | slave.q (1) | 7.090* | 7.101 | 7.130 | 7.140 |" in text
    assert "Qcrit (fC) against load (fF):" in text


def test_node_state_without_a_nominal_row_must_be_listed(tmp_path):
    rows = [row for row in sweep_rows() if not (row["role"] == "slave.qb" and row["design"] == "nominal")]
    records = model.read_table(table(tmp_path, rows))
    with pytest.raises(ModelError, match="slave.qb state 0 has neither a nominal row"):
        model.one_at_a_time_rows(records)
    listed = {"family": "dfxtp", "role": "slave.qb", "state": "0", "strike": "pmos", "design": "nominal"}
    found = model.one_at_a_time_rows(records, [listed])
    assert {row["role"] for row in found} == {"slave.q"}


@pytest.mark.parametrize("name", [model.TRAINING_FILE, model.HELD_OUT_FILE])
def test_committed_tables_read_whole(name):
    records = model.read_table(RESULTS / name)
    assert {record.family for record in records} == set(model.FAMILIES)


def test_committed_one_at_a_time_file_is_made_again(tmp_path):
    records  = model.read_table(RESULTS / model.TRAINING_FILE)
    no_value = model.read_no_value(RESULTS / model.NO_VALUE_FILE)
    model.write_reports(records, no_value, tmp_path)
    assert (tmp_path / model.ONE_AT_A_TIME_FILE).read_text() == (RESULTS / model.ONE_AT_A_TIME_FILE).read_text()


# ----------------------------------------------------------------------------
# Sample against the committed tables
# ----------------------------------------------------------------------------

SAMPLE_NODE = ("dfxtp", "slave.q", "1")


def committed_sample(folder):
    """The committed rows of the sample's node state, written as a sample folder with its point list."""
    folder.mkdir()
    points = []
    for name, columns in [(file, study.MODEL_COLUMNS) for file in study.MODEL_FILES.values()] + \
            [(study.MODEL_NO_VALUE_FILE, study.MODEL_NO_VALUE_COLUMNS)]:
        rows = [row for _, row in hashes._read(RESULTS / name, columns)
                if (row["family"], row["role"], row["state"]) == SAMPLE_NODE]
        write_table(folder / name, columns, rows)
        points += rows
    write_table(folder / study.MODEL_POINTS_FILE, study.MODEL_POINT_COLUMNS, points)
    return len(points)


def test_sample_equal_to_the_committed_rows_passes(tmp_path):
    count = committed_sample(tmp_path / "sample")
    assert count == 100
    assert hashes.compare_model(tmp_path / "sample", RESULTS) == count


def edit_first_row(path, column, value):
    lines = path.read_text().splitlines()
    header = lines[0].split(",")
    cells = lines[1].split(",")
    cells[header.index(column)] = value
    lines[1] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")


def test_sample_row_that_differs_fails(tmp_path):
    committed_sample(tmp_path / "sample")
    edit_first_row(tmp_path / "sample" / study.MODEL_FILES[study.TRAINING], "qcrit_fc", "7.102")
    with pytest.raises(HashError, match="differs from .* in qcrit_fc"):
        hashes.compare_model(tmp_path / "sample", RESULTS)


def test_sample_point_without_a_row_fails(tmp_path):
    committed_sample(tmp_path / "sample")
    path = tmp_path / "sample" / study.MODEL_FILES[study.HELD_OUT]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    with pytest.raises(HashError, match="planned but has no rebuilt row"):
        hashes.compare_model(tmp_path / "sample", RESULTS)


def test_sample_row_of_an_unplanned_point_fails(tmp_path):
    committed_sample(tmp_path / "sample")
    edit_first_row(tmp_path / "sample" / study.MODEL_FILES[study.TRAINING], "load_ff", "7")
    with pytest.raises(HashError, match="no point that the sample planned"):
        hashes.compare_model(tmp_path / "sample", RESULTS)


def test_garbled_sample_row_fails(tmp_path):
    committed_sample(tmp_path / "sample")
    edit_first_row(tmp_path / "sample" / study.MODEL_FILES[study.TRAINING], "vdd_v", "1.8x")
    with pytest.raises(HashError, match="vdd_v '1.8x' is not a number"):
        hashes.compare_model(tmp_path / "sample", RESULTS)


def test_sample_without_its_point_list_fails(tmp_path):
    committed_sample(tmp_path / "sample")
    (tmp_path / "sample" / study.MODEL_POINTS_FILE).unlink()
    with pytest.raises(HashError, match="missing"):
        hashes.compare_model(tmp_path / "sample", RESULTS)


def test_sample_against_a_missing_committed_table_fails(tmp_path):
    committed_sample(tmp_path / "sample")
    whole = tmp_path / "whole"
    shutil.copytree(RESULTS, whole)
    (whole / study.MODEL_FILES[study.HELD_OUT]).unlink()
    with pytest.raises(HashError, match="missing"):
        hashes.compare_model(tmp_path / "sample", whole)
