# ----------------------------------------------------------------------------
# test_model_data.py: readers and reports of the model tables
# ----------------------------------------------------------------------------

import shutil

import pytest

from siqra import design, hashes, model, study
from siqra.hashes import HashError
from siqra.model import ModelError

from conftest import ROOT, write_table

RESULTS = ROOT / "results"


def record(**changed) -> dict:
    """A model row; its bracket, delivered charge and extreme voltage follow from its Qcrit unless given."""
    base = {"family": "dfxtp", "drive": "1", "design": "nominal", "cell": "sky130_fd_sc_hd__dfxtp_1",
            "loop": "slave", "role": "slave.q", "net": "a_891_413", "state": "1", "strike": "nmos",
            "netlist": "extracted", "process": "tt", "load_pin": "Q", "load_ff": "5", "vdd_v": "1.800",
            "temp_c": "25", "tau_r_ps": "0.05", "tau_f_ps": "5", "qcrit_fc": "7.101", "beyond_rail_v": "0.000",
            "marked": "0"}
    row = {**base, **changed}
    row.setdefault("v_extreme_v", "0.000" if row["strike"] != "pmos" else row["vdd_v"])
    qcrit = float(row["qcrit_fc"]) if row["qcrit_fc"].replace(".", "", 1).isdigit() else 7.101
    row.setdefault("q_low_fc", f"{qcrit / 1.0006:.6g}")
    row.setdefault("q_high_fc", f"{qcrit * 1.0006:.6g}")
    row.setdefault("q_delivered_fc", f"{qcrit:.4g}")
    return row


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
    ({"q_low_fc": "abc"}, "q_low_fc 'abc' is not a number"),
    ({"q_low_fc": "7.0", "q_high_fc": "7.2"}, "not a final bracket"),
    ({"q_low_fc": "7.2", "q_high_fc": "7.1"}, "not a final bracket"),
    ({"q_low_fc": "7.101", "q_high_fc": "7.101"}, "not a final bracket"),
    ({"q_low_fc": "0", "q_high_fc": "7.101"}, "not a final bracket"),
    ({"qcrit_fc": "7.110", "q_low_fc": "7.09676", "q_high_fc": "7.10534"}, "geometric mean"),
    ({"q_delivered_fc": "7.1470"}, "too far from Qcrit"),
    ({"q_delivered_fc": "7.0550"}, "too far from Qcrit"),
    ({"v_extreme_v": ""}, "v_extreme_v"),
    ({"v_extreme_v": "-0.700", "beyond_rail_v": "0.000"}, "does not follow from v_extreme_v"),
    ({"v_extreme_v": "-0.602", "beyond_rail_v": "0.602", "marked": "0"}, "does not follow from 0.602 V"),
    ({"v_extreme_v": "-0.598", "beyond_rail_v": "0.598", "marked": "1"}, "does not follow from 0.598 V"),
    ({"process": "ss"}, "process 'ss' is not tt"),
    ({"netlist": "plain"}, "netlist 'plain' is not extracted"),
    ({"load_pin": "GCLK"}, "load_pin 'GCLK' is not Q"),
    ({"tau_r_ps": "0.1"}, "tau_r_ps '0.1' is not 0.05"),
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


def test_row_just_inside_each_bound_of_the_bisection_reads(tmp_path):
    rows = [record(v_extreme_v="-0.600", beyond_rail_v="0.600", marked="0"),
            record(v_extreme_v="-0.600", beyond_rail_v="0.600", marked="1", load_ff="1"),
            record(v_extreme_v="-0.601", beyond_rail_v="0.601", marked="1", load_ff="20"),
            record(q_low_fc="7.09676", q_high_fc="7.10534", q_delivered_fc="7.1450", load_ff="50"),
            record(role="slave.qb", state="0", strike="pmos", v_extreme_v="2.400", beyond_rail_v="0.600",
                   marked="0")]
    assert len(model.read_table(table(tmp_path, rows))) == 5


# ----------------------------------------------------------------------------
# One-at-a-time sweeps
# ----------------------------------------------------------------------------

GRID = (1.80, 1.76, 1.65, 1.60, 1.56, 1.44, 1.40, 1.35, 1.28)
PLAN = {"dfxtp": design.design("dfxtp", GRID)}
NODES = (("slave.q", "1", "nmos"), ("slave.qb", "0", "pmos"))


def sweep_rows(nominal=("7.101", "9.0"), skip=()):
    """Every one-at-a-time point of two node states; a point's Qcrit grows with its distance from nominal."""
    plan, rows, seen = PLAN["dfxtp"], [], set()
    for (role, state, strike_type), base in zip(NODES, nominal):
        for parameter in design.PARAMETERS:
            for point in model.sweep_points(plan, parameter):
                key = (role, model.point_of(point))
                if key in seen or key in skip:
                    continue
                seen.add(key)
                moved = [name for name in design.PARAMETERS if point.value(name) != plan.nominal.value(name)]
                qcrit = float(base) * (1 + 0.01 * len(moved) * (1 + design.PARAMETERS.index(parameter)))
                rows.append(record(role=role, state=state, strike=strike_type, drive=str(point.drive),
                                   cell=f"sky130_fd_sc_hd__dfxtp_{point.drive}", load_ff=f"{point.load_ff:g}",
                                   vdd_v=f"{point.vdd:.3f}", temp_c=f"{point.temp_c:g}",
                                   tau_f_ps=f"{point.tau_f_ps:g}", qcrit_fc=f"{qcrit:.4g}" if moved else base,
                                   design="nominal" if not moved else f"one-at-a-time {moved[0]}"))
    return rows


@pytest.mark.parametrize("first, second, least", [
    ("7.101", "9.0", ("slave.q", 1, "nmos")),
    ("9.0", "7.101", ("slave.qb", 0, "pmos")),
    ("7.101", "7.101", ("slave.q", 1, "nmos")),
])
def test_least_node_is_picked_from_unequal_values_in_both_orders(tmp_path, first, second, least):
    records = model.read_table(table(tmp_path, sweep_rows((first, second))))
    assert model.least_node(records, "dfxtp") == least


def test_sweep_runs_through_the_nominal_point_in_ascending_order():
    temps = [point.temp_c for point in model.sweep_points(PLAN["dfxtp"], "temp")]
    assert temps == [-40.0, 25.0, 85.0, 125.0]
    assert [point.vdd for point in model.sweep_points(PLAN["dfxtp"], "vdd")][-1] == 1.80


def test_markdown_gives_the_least_node_at_each_value_and_marks_rows_beyond_a_rail(tmp_path):
    rows = sweep_rows()
    first = next(row for row in rows if row["role"] == "slave.q" and row["temp_c"] == "-40")
    first.update(v_extreme_v="-0.700", beyond_rail_v="0.700", marked="1")
    records = model.read_table(table(tmp_path, rows))
    text = model.one_at_a_time_markdown(model.one_at_a_time_rows(records, [], PLAN))
    assert "| dfxtp | slave.q (1) | 7.385* | 7.101 | 7.385 | 7.385 |" in text
    assert "Qcrit (fC) against load (fF):" in text


def listing(node, point, design_label="one-at-a-time temp") -> dict:
    role, state, strike_type = node
    return {"family": "dfxtp", "cell": f"sky130_fd_sc_hd__dfxtp_{point[0]}", "drive": str(point[0]), "role": role,
            "net": "a_891_413", "state": state, "strike": strike_type, "set": "training", "design": design_label,
            "load_ff": f"{point[1]:g}", "vdd_v": f"{point[2]:.3f}", "temp_c": f"{point[3]:g}",
            "tau_f_ps": f"{point[4]:g}", "reason": "no upset up to 1000 fC"}


def test_one_at_a_time_point_without_a_row_must_be_listed(tmp_path):
    hot  = model.point_of(PLAN["dfxtp"].nominal.moved(temp=125.0))
    rows = sweep_rows(skip={("slave.q", hot)})
    records = model.read_table(table(tmp_path, rows))
    with pytest.raises(ModelError, match="slave.q state 1 at .*125 C.*not listed either"):
        model.one_at_a_time_rows(records, [], PLAN)

    path = write_table(tmp_path / "model_no_value.csv", model.NO_VALUE_COLUMNS, [listing(NODES[0], hot)])
    found = model.one_at_a_time_rows(records, model.read_no_value(path), PLAN)
    [listed] = [row for row in found if row["listed"]]
    assert (listed["role"], listed["parameter"], listed["value"], listed["qcrit_fc"]) == ("slave.q", "temp", "125", "")
    assert "| dfxtp | slave.q (1) | 7.385 | 7.101 | 7.385 | n/v |" in model.one_at_a_time_markdown(found)


def test_missing_nominal_row_of_the_least_node_is_listed_and_the_next_least_taken(tmp_path):
    nominal = model.point_of(PLAN["dfxtp"].nominal)
    rows = sweep_rows(skip={("slave.q", nominal)})
    records = model.read_table(table(tmp_path, rows))
    path = write_table(tmp_path / "model_no_value.csv", model.NO_VALUE_COLUMNS,
                       [listing(NODES[0], nominal, "nominal")])
    found = model.one_at_a_time_rows(records, model.read_no_value(path), PLAN)
    assert {row["role"] for row in found if row["least"]} == {"slave.qb"}


def test_edfxtp_drive_sweep_is_its_nominal_point_alone():
    plan = design.design("edfxtp", GRID)
    assert [point.drive for point in model.sweep_points(plan, "drive")] == [1]


@pytest.mark.parametrize("name", [model.TRAINING_FILE, model.HELD_OUT_FILE])
def test_committed_tables_read_whole(name):
    records = model.read_table(RESULTS / name)
    assert {record.family for record in records} == set(model.FAMILIES)


def test_committed_one_at_a_time_file_is_made_again(tmp_path):
    records  = model.read_table(RESULTS / model.TRAINING_FILE)
    no_value = model.read_no_value(RESULTS / model.NO_VALUE_FILE)
    plans    = {family: design.design(family, GRID) for family in model.FAMILIES}
    model.write_reports(records, no_value, plans, tmp_path)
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
    assert count == 186
    assert hashes.compare_model(tmp_path / "sample", RESULTS) == count


def edit_first_row(path, column, value):
    lines = path.read_text().splitlines()
    header = lines[0].split(",")
    cells = lines[1].split(",")
    cells[header.index(column)] = value
    lines[1] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("column, value, message", [
    ("qcrit_fc", "7.102", "differs from .* in qcrit_fc"),
    ("load_ff", "7", "no point that the sample planned"),
    ("vdd_v", "1.8x", "vdd_v '1.8x' is not a number"),
])
def test_sample_row_with_one_column_changed_fails(tmp_path, column, value, message):
    committed_sample(tmp_path / "sample")
    edit_first_row(tmp_path / "sample" / study.MODEL_FILES[study.TRAINING], column, value)
    with pytest.raises(HashError, match=message):
        hashes.compare_model(tmp_path / "sample", RESULTS)


def test_sample_point_without_a_row_fails(tmp_path):
    committed_sample(tmp_path / "sample")
    path = tmp_path / "sample" / study.MODEL_FILES[study.HELD_OUT]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    with pytest.raises(HashError, match="planned but has no rebuilt row"):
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
