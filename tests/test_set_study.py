# ----------------------------------------------------------------------------
# test_set_study.py: SET tables, their hashes, the sample and the reports
# ----------------------------------------------------------------------------

import csv
import shutil

import pytest

from siqra import cli, pending, set_report, set_study
from siqra.set_study import SetStudyError

from conftest import ROOT

RESULTS = ROOT / "results"
FILES   = (set_study.TRAINING_FILE, set_study.HELD_OUT_FILE, set_study.THRESHOLD_FILE, set_study.NO_VALUE_FILE)


def copy_results(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in FILES:
        shutil.copy(RESULTS / name, folder / name)
    return folder


def edit(path, change, line: int = 0):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        columns, rows = reader.fieldnames, list(reader)
    change(rows, line)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def sample_of(folder):
    """The committed rows of the CI sample, as set-runs --scope sample writes them."""
    folder.mkdir(parents=True, exist_ok=True)
    chosen = set_study.SCOPES["sample"]
    for name, columns in zip(FILES, (set_study.WIDTH_COLUMNS, set_study.WIDTH_COLUMNS, set_study.THRESHOLD_COLUMNS,
                                     set_study.NO_VALUE_COLUMNS)):
        with open(RESULTS / name, newline="") as handle:
            rows = [row for row in csv.DictReader(handle)
                    if row["cell"] == chosen["cell"] and abs(float(row["vdd_v"]) - chosen["vdd"]) < 1e-9]
        with open(folder / name, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
            writer.writeheader()
            writer.writerows(rows)
    return folder


# ----------------------------------------------------------------------------
# Committed tables
# ----------------------------------------------------------------------------

def test_every_planned_point_stands_in_a_table_with_its_deck_hash():
    kit = set_study.open_set_kit()
    assert set_study.check_hashes(kit, RESULTS) == 2048


@pytest.mark.parametrize("name, change, message", [
    (set_study.TRAINING_FILE, lambda rows, _: rows.append(dict(rows[0])), "written twice"),
    (set_study.TRAINING_FILE, lambda rows, _: rows.pop(0), "stand in no table"),
    (set_study.TRAINING_FILE, lambda rows, _: rows[0].update(deck_sha="0" * 64), "deck hash 000000000000 differs"),
    (set_study.TRAINING_FILE, lambda rows, _: rows[0].update(let="11"), "no point of the design"),
    (set_study.THRESHOLD_FILE, lambda rows, _: rows[0].update(q_threshold_fc=""), "a field is empty"),
])
def test_garbled_or_missing_row_fails_the_hash_check(tmp_path, name, change, message):
    folder = copy_results(tmp_path / "results")
    edit(folder / name, change)
    with pytest.raises(SetStudyError, match=message):
        set_study.check_hashes(set_study.open_set_kit(), folder)


def test_missing_table_fails(tmp_path):
    folder = copy_results(tmp_path / "results")
    (folder / set_study.HELD_OUT_FILE).unlink()
    with pytest.raises(SetStudyError, match="set_heldout.csv is missing"):
        set_study.check_hashes(set_study.open_set_kit(), folder)


# ----------------------------------------------------------------------------
# Sample
# ----------------------------------------------------------------------------

def test_sample_equal_to_the_committed_rows_passes(tmp_path):
    count = set_study.compare_sample(sample_of(tmp_path / "sample"), RESULTS)
    assert count == len(set_study.plan((1.20, 1.14, 1.08), "sample"))


@pytest.mark.parametrize("column", ["width_ps", "pulse", "deck_sha"])
def test_sample_row_that_differs_in_one_column_fails(tmp_path, column):
    folder = sample_of(tmp_path / "sample")
    edit(folder / set_study.TRAINING_FILE, lambda rows, _: rows[0].update({column: rows[0][column] + "9"}))
    with pytest.raises(SetStudyError, match=f"{column} differ"):
        set_study.compare_sample(folder, RESULTS)


# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

def test_committed_list_holds_every_set_point_without_a_value():
    assert cli.main(["pending", "--method", "set", "--study", str(RESULTS)]) == 0


def test_set_key_names_cell_strike_vector_supply_let_and_source():
    record = {"cell": "sg13g2_nand2_1", "strike": "nmos", "vector": "A=0 B=1", "vdd_v": "1.1400", "let": "40",
              "source": "reservoir"}
    assert pending.no_value_key(record, "set") == "siqra:set:sg13g2_nand2_1/nmos/A0B1/1v1400/40/reservoir"


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def test_width_ratio_at_one_point_is_double_exponential_over_reservoir():
    training, _ = set_report.tables(RESULTS)
    ratios = set_report.ratio_rows(training)
    [row] = [row for row in ratios if (row["cell"], row["vector"], row["vdd_v"], row["let"]) ==
             ("sg13g2_inv_1", "A=0", "1.2000", "10")]
    own = {source: float(line["width_ps"]) for line in training for source in (line["source"],)
           if (line["cell"], line["vector"], line["vdd_v"], line["let"]) == ("sg13g2_inv_1", "A=0", "1.2000", "10")}
    assert float(row["ratio"]) == pytest.approx(own["double-exponential"] / own["reservoir"], rel=5e-4)


def test_point_of_one_source_only_fails_the_ratio(tmp_path):
    folder = copy_results(tmp_path / "results")
    edit(folder / set_study.TRAINING_FILE, lambda rows, _: rows.pop(0))
    training, _ = set_report.tables(folder)
    with pytest.raises(set_report.SetReportError, match="one source only"):
        set_report.ratio_rows(training)


def test_pulse_mark_that_does_not_fit_its_width_fails(tmp_path):
    folder = copy_results(tmp_path / "results")
    edit(folder / set_study.TRAINING_FILE, lambda rows, _: rows[0].update(pulse="0", width_ps="12.00"))
    with pytest.raises(set_report.SetReportError, match="does not fit width"):
        set_report.tables(folder)
