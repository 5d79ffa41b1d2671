# ----------------------------------------------------------------------------
# test_set_model.py: both forms of eq. (2), their files and gate
# ----------------------------------------------------------------------------

import csv
import importlib.util
import json
import math
import shutil
import sys

import pytest

from conftest import ROOT
from siqra import pending, set_model
from siqra.set_model import PaperEntry, SetModelError, TableEntry, Width

RESULTS  = ROOT / "results"
SUPPLIES = (1.20, 1.14, 1.08)
ENTRY    = ("inv", "nmos", "A=0")

SCRIPT = ROOT / "replay" / "heldout_set.py"
sys.path.insert(0, str(ROOT / "replay"))
spec   = importlib.util.spec_from_file_location("heldout_set_bench", SCRIPT)
bench  = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def committed_rows(name: str, **match) -> list[dict]:
    path = RESULTS / name
    if not path.is_file():
        pytest.fail(f"{path} is missing; it is a committed table")
    with open(path, newline="") as handle:
        return [row for row in csv.DictReader(handle) if all(row[key] == value for key, value in match.items())]


# ----------------------------------------------------------------------------
# The table form on a table whose corners all differ
# ----------------------------------------------------------------------------

def small_table() -> TableEntry:
    """Drive 1 at three supplies; thresholds 2.0, 1.5 and 1.0 from 1.08 V up, and LET 1.5 with a pulse at
    1.20 V only."""
    knots = [[[2.0, 0.0], [3.0, 30.0], [10.0, 110.0], [40.0, 500.0]],
             [[1.5, 0.0], [3.0, 24.0], [10.0, 90.0], [40.0, 410.0]],
             [[1.0, 0.0], [1.5, 8.0], [3.0, 20.0], [10.0, 70.0], [40.0, 330.0]]]
    return TableEntry(ENTRY, 1, (1.0, 40.0), (1.08, 1.20), (1.08, 1.14, 1.20),
                      {1: {"threshold_let": [2.0, 1.5, 1.0], "knots": knots}})


def test_off_grid_point_in_the_last_interval_against_a_hand_calculation():
    # LET 25 lies halfway in 10..40; VDD 1.17 halfway in 1.14..1.20
    at_114 = 90.0 + 0.5 * (410.0 - 90.0)
    at_120 = 70.0 + 0.5 * (330.0 - 70.0)
    assert small_table().width(1, 25.0, 1.17) == pytest.approx(0.5 * at_114 + 0.5 * at_120, rel=1e-12)
    assert small_table().width(1, 40.0, 1.20) == pytest.approx(330.0)


def test_off_grid_in_the_other_supply_interval_and_a_quarter_along():
    # LET 4.75 a quarter of 3..10; VDD 1.095 a quarter of 1.08..1.14
    at_108 = 30.0 + 0.25 * 80.0
    at_114 = 24.0 + 0.25 * 66.0
    assert small_table().width(1, 4.75, 1.095) == pytest.approx(0.75 * at_108 + 0.25 * at_114, rel=1e-12)


def test_threshold_is_interpolated_in_vdd_and_below_it_there_is_no_pulse():
    # at 1.17 V the threshold is 1.25: no pulse just below, a width just above
    entry = small_table()
    assert entry.width(1, 1.2499, 1.17) is None
    above = entry.width(1, 1.2501, 1.17)
    assert above is not None and 0 < above < 0.1


def test_point_between_threshold_and_next_training_let_rises_from_zero():
    entry = small_table()
    # 1.14 V: threshold 1.5, next knot 3.0 at 24 ps
    assert entry.width(1, 2.0, 1.14) == pytest.approx(24.0 / 3)
    # 1.20 V: threshold 1.0, next knot 1.5 at 8 ps
    assert entry.width(1, 1.25, 1.20) == pytest.approx(4.0)


def test_training_let_with_a_pulse_at_one_supply_only_counts_as_zero_at_the_other():
    # 1.17 V: threshold 1.25; LET 1.5 gives 0.5 * 0 + 0.5 * 8 = 4 ps, so LET 1.4 gives 4 * 0.15 / 0.25
    assert small_table().width(1, 1.4, 1.17) == pytest.approx(2.4)
    # LET 2.5 lies halfway from 1.5 (4 ps) to 3.0 (22 ps)... at a third: 4 + (22 - 4) / 1.5
    assert small_table().width(1, 2.5, 1.17) == pytest.approx(4.0 + 18.0 / 1.5)


@pytest.mark.parametrize("drive, let, vdd, message", [
    (1, 0.999, 1.14, "LET 0.999 lies outside"),
    (1, 40.001, 1.14, "LET 40.001 lies outside"),
    (1, 10.0, 1.0799, "VDD 1.0799 lies outside"),
    (1, 10.0, 1.2001, "VDD 1.2001 lies outside"),
    (3, 10.0, 1.14, "drive 3 is not one of"),
])
def test_point_just_outside_each_range_fails(drive, let, vdd, message):
    with pytest.raises(SetModelError, match=message):
        small_table().width(drive, let, vdd)


def test_bench_reads_the_same_entry_and_gives_the_same_widths(tmp_path):
    entry = small_table()
    path  = tmp_path / "table.json"
    path.write_text(json.dumps({"form": "table", "entries": [set_model.entry_document(entry)]}))
    [played] = bench.read_entries(path).values()
    for let, vdd in ((25.0, 1.17), (4.75, 1.095), (1.2499, 1.17), (1.2501, 1.17), (1.4, 1.17), (2.0, 1.14)):
        mine = entry.width(1, let, vdd)
        assert bench.table_width(played, 1, let, vdd) == (None if mine is None else pytest.approx(mine, rel=1e-12))
    with pytest.raises(bench.RowError, match="outside"):
        bench.table_width(played, 1, 40.001, 1.14)


# ----------------------------------------------------------------------------
# The committed table form against the training rows, worked out in the test
# ----------------------------------------------------------------------------

def test_committed_entry_at_a_point_off_the_grid_against_the_training_rows():
    """sg13g2_inv_2, NMOS strike, LET 33 (in 28..40) and 1.11 V (halfway in 1.08..1.14)."""
    widths = {}
    for vdd in ("1.0800", "1.1400"):
        for let in ("28", "40"):
            [row] = committed_rows("set_training.csv", cell="sg13g2_inv_2", vector="A=0", vdd_v=vdd, let=let,
                                   source="reservoir")
            widths[(vdd, let)] = float(row["width_ps"])
    assert len(set(widths.values())) == 4
    share = (33.0 - 28.0) / 12.0
    at_108 = widths[("1.0800", "28")] + share * (widths[("1.0800", "40")] - widths[("1.0800", "28")])
    at_114 = widths[("1.1400", "28")] + share * (widths[("1.1400", "40")] - widths[("1.1400", "28")])
    hand = 0.5 * at_108 + 0.5 * at_114

    entries = {entry.entry: entry for entry in set_model.read_model_file(RESULTS / "set_model_table.json", "table")}
    assert entries[ENTRY].width(2, 33.0, 1.11) == pytest.approx(hand, rel=1e-9)
    played = bench.read_entries(RESULTS / "set_model_table.json")[ENTRY]
    assert bench.table_width(played, 2, 33.0, 1.11) == pytest.approx(hand, rel=1e-9)


# ----------------------------------------------------------------------------
# The paper's form
# ----------------------------------------------------------------------------

def width(entry, drive, vdd, let, value, design="training") -> Width:
    return Width(f"t.csv:{drive}/{vdd}/{let}", entry, 1, drive, vdd, let, design, value)


def synthetic(f_a, slope: float, thresholds: float = 0.5) -> set_model.Tables:
    training, limits = [], {}
    for drive in (1, 2, 4, 8):
        for vdd in (1.08, 1.14, 1.20):
            limits[(ENTRY, drive, vdd)] = thresholds
            for let in set_model.LETS:
                value = f_a(let / drive) + slope * (vdd - 1.20)
                training.append(width(ENTRY, drive, vdd, let, value if let / drive > 0.2 else None))
    return set_model.Tables((1.08, 1.14, 1.20), training, limits, [])


def test_paper_form_recovers_a_piecewise_linear_f_a_and_its_supply_slope():
    tables = synthetic(lambda x: 40.0 * x + 5.0, -300.0)
    model  = set_model.fit_paper(tables, ENTRY)
    assert model.slope == pytest.approx(-300.0, rel=1e-5)
    assert model.width(2, 13.0, 1.11) == pytest.approx(40.0 * 6.5 + 5.0 - 300.0 * (1.11 - 1.20), rel=1e-5)


def test_paper_form_evaluation_against_a_hand_calculation():
    model = PaperEntry(ENTRY, 1, (1.0, 40.0), (1.08, 1.20), (1, 2, 4, 8), [0.25, 1.0, 5.0, 40.0],
                       [10.0, 40.0, 200.0, 1600.0], -500.0, 1.20)
    # LET 12 on drive 4 is x = 3, halfway in 1..5: 120 ps; 1.12 V adds 40 ps
    assert model.width(4, 12.0, 1.12) == pytest.approx(120.0 + 40.0)
    # below the lowest knot, and where f_a + f_b is not positive, no pulse
    assert model.width(8, 1.5, 1.20) is None
    low = PaperEntry(ENTRY, 1, (1.0, 40.0), (1.08, 1.20), (1, 2, 4, 8), [0.125, 40.0], [1.0, 100.0], 500.0, 1.20)
    assert low.width(8, 1.0, 1.08) is None


def test_committed_paper_miss_is_its_fit_evaluated_by_hand():
    """The worst point of a committed paper-form miss, worked out in the test from the fitted knots."""
    tables = set_model.read_tables(RESULTS, SUPPLIES)
    row    = next(row for row in set_model.read_misses(RESULTS / "set_miss_paper.csv") if row["t_model_ps"] != "no pulse")
    entry  = (row["gate"], row["strike"], row["vector"])
    model  = set_model.fit_paper(tables, entry)
    drive  = int(row["cell"].rsplit("_", 1)[1])
    let, vdd = float(row["let"]), float(row["vdd_v"])
    x = let / drive
    index = max(place for place, knot in enumerate(model.knots[:-1]) if knot <= x)
    share = (x - model.knots[index]) / (model.knots[index + 1] - model.knots[index])
    hand  = model.values[index] + share * (model.values[index + 1] - model.values[index]) + model.slope * (vdd - 1.20)
    assert float(row["t_model_ps"]) == pytest.approx(hand, rel=1e-3)
    [direct] = committed_rows("set_heldout.csv", cell=row["cell"], vector=entry[2], source="reservoir",
                              vdd_v=row["vdd_v"], let=row["let"])
    assert float(row["t_direct_ps"]) == pytest.approx(float(direct["width_ps"]), rel=1e-3)


def test_rank_deficient_paper_fit_stops_with_the_gate_s_name():
    # every pulse at one supply, so the supply slope has nothing to fit
    tables = synthetic(lambda x: 40.0 * x, 0.0)
    tables.training = [point if point.vdd == 1.20 else Width(point.where, point.entry, 1, point.drive, point.vdd,
                                                              point.let, point.design, None)
                       for point in tables.training]
    with pytest.raises(SetModelError, match=r"inv/nmos/A=0 \(inv\).*rank-deficient"):
        set_model.fit_paper(tables, ENTRY)


# ----------------------------------------------------------------------------
# The bound
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("t_model, missed", [
    (104.99, False), (105.01, True),    # 5% of 100 ps is 5 ps
    (95.01, False), (94.99, True),
    (21.99, False), (22.01, True),      # 5% of 20 ps is 1 ps, under the 2 ps floor
    (18.01, False), (17.99, True),
])
def test_bound_just_inside_and_just_past_five_percent_and_two_picoseconds(t_model, missed):
    direct = 100.0 if t_model > 50 else 20.0
    check  = set_model.Check(width(ENTRY, 1, 1.11, 10.0, direct, "held-out"), t_model)
    assert check.missed is missed


def test_no_pulse_against_a_pulse_and_a_pulse_against_no_pulse_are_misses():
    assert set_model.Check(width(ENTRY, 1, 1.11, 10.0, 50.0, "held-out"), None).missed
    assert set_model.Check(width(ENTRY, 1, 1.11, 1.2, None, "held-out"), 3.0).missed
    assert not set_model.Check(width(ENTRY, 1, 1.11, 1.2, None, "held-out"), None).missed


def test_worst_point_on_unequal_errors_in_both_orders():
    small = set_model.Check(width(ENTRY, 1, 1.11, 10.0, 100.0, "held-out"), 103.0)
    large = set_model.Check(width(ENTRY, 2, 1.17, 20.0, 100.0, "held-out"), 92.0)
    lost  = set_model.Check(width(ENTRY, 4, 1.17, 5.0, 100.0, "held-out"), None)
    assert set_model.worst([small, large]) is large
    assert set_model.worst([large, small]) is large
    assert set_model.worst([lost, large]) is lost and set_model.worst([large, lost]) is lost


def test_bench_ratio_agrees_with_the_package_s():
    for t_model, t_direct in ((103.0, 100.0), (21.5, 20.0), (None, 20.0), (5.0, None), (None, None)):
        point = width(ENTRY, 1, 1.11, 10.0, t_direct, "held-out")
        assert bench.ratio_of(t_model, t_direct) == set_model.Check(point, t_model).ratio


# ----------------------------------------------------------------------------
# Tables: missing, duplicated, garbled and misplaced rows
# ----------------------------------------------------------------------------

@pytest.fixture
def copied(tmp_path):
    for name in set_model.TABLES:
        shutil.copy(RESULTS / name, tmp_path / name)
    return tmp_path


def rewrite(path, change) -> None:
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        columns, rows = reader.fieldnames, list(reader)
    rows = change(rows)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def reservoir_index(rows, **match) -> int:
    return next(place for place, row in enumerate(rows) if row["source"] == "reservoir"
                and all(row[key] == value for key, value in match.items()))


def test_committed_tables_are_read_whole():
    tables = set_model.read_tables(RESULTS, SUPPLIES)
    assert len(tables.training) == 792 and len(tables.heldout) == 160 and len(tables.thresholds) == 72


@pytest.mark.parametrize("name, change, message", [
    ("set_training.csv", lambda rows: [row for row in rows if not (row["source"] == "reservoir" and
                                        row["cell"] == "sg13g2_nor2_2" and row["let"] == "14")][:],
     "no row of nor2"),
    ("set_training.csv", lambda rows: rows + [rows[0]], "written twice"),
    ("set_training.csv", lambda rows: [dict(row, width_ps="wide") if place == 0 else row
                                       for place, row in enumerate(rows)], "is not a number"),
    ("set_training.csv", lambda rows: [dict(row, pulse="0") if place == 0 else row
                                       for place, row in enumerate(rows)], "does not fit width"),
    ("set_heldout.csv", lambda rows: rows[2:], "has no row"),
    ("set_heldout.csv", lambda rows: rows + [rows[0]], "written twice"),
    ("set_heldout.csv", lambda rows: [dict(row, vdd_v="n/a") if place == 0 else row
                                      for place, row in enumerate(rows)], "is not a number"),
    ("set_heldout.csv", lambda rows: [dict(row, let="10") if place == 0 else row
                                      for place, row in enumerate(rows)], "within 2% of its range"),
    ("set_heldout.csv", lambda rows: [dict(row, vdd_v="1.1400") if place == 0 else row
                                      for place, row in enumerate(rows)], "within 2% of its range"),
    ("set_heldout.csv", lambda rows: [dict(row, design="bench tt_025C_1v17") if place == 0 else row
                                      for place, row in enumerate(rows)], "is no point of the design"),
    ("set_threshold.csv", lambda rows: rows[2:], "no threshold of inv"),
])
def test_missing_duplicated_garbled_or_misplaced_row_fails(copied, name, change, message):
    rewrite(copied / name, change)
    with pytest.raises(SetModelError, match=message):
        set_model.read_tables(copied, SUPPLIES)


def test_missing_table_fails(copied):
    (copied / "set_threshold.csv").unlink()
    with pytest.raises(SetModelError, match="is missing"):
        set_model.read_tables(copied, SUPPLIES)


def test_training_pulse_below_its_threshold_fails(copied):
    def lowered(rows):
        place = next(place for place, row in enumerate(rows) if row["source"] == "reservoir"
                     and row["cell"] == "sg13g2_inv_8" and row["vdd_v"] == "1.2000" and row["vector"] == "A=0")
        rows[place] = dict(rows[place], let_threshold="0.9")
        return rows
    rewrite(copied / "set_threshold.csv", lowered)
    tables = set_model.read_tables(copied, SUPPLIES)
    with pytest.raises(SetModelError, match="no pulse at LET 1 against the threshold LET 0.9"):
        set_model.fit_table(tables, ENTRY)


# ----------------------------------------------------------------------------
# Model files read back
# ----------------------------------------------------------------------------

def committed_document(name: str) -> dict:
    path = RESULTS / name
    if not path.is_file():
        pytest.fail(f"{path} is missing; it is a committed model file")
    return json.loads(path.read_text())


def test_table_entry_with_a_knot_out_of_order_fails(tmp_path):
    document = committed_document("set_model_table.json")
    knots = document["entries"][0]["drives"]["1"]["knots"][0]
    knots[3], knots[4] = knots[4], knots[3]
    path = tmp_path / "set_model_table.json"
    path.write_text(json.dumps(document))
    with pytest.raises(SetModelError, match="not in ascending order"):
        set_model.read_model_file(path, "table")
    with pytest.raises(bench.BenchError, match="not in ascending order"):
        bench.read_entries(path)


def test_paper_entry_with_a_knot_out_of_order_fails(tmp_path):
    entry = set_model.fit_paper(set_model.read_tables(RESULTS, SUPPLIES), ENTRY)
    document = set_model.entry_document(entry)
    document["knots_let_per_drive"][1], document["knots_let_per_drive"][2] = \
        document["knots_let_per_drive"][2], document["knots_let_per_drive"][1]
    path = tmp_path / "paper.json"
    path.write_text(json.dumps({"form": "paper", "entries": [document]}))
    with pytest.raises(SetModelError, match="not in ascending order"):
        set_model.read_model_file(path, "paper")


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry["drives"]["1"].update(threshold_let=[0.4, 0.5]), "not a list of 3 numbers"),
    (lambda entry: entry["drives"]["1"]["knots"][0].__setitem__(1, [1.0, "wide"]), "not a finite number"),
    (lambda entry: entry.update(gate="nokit"), "no gate, strike and vector"),
    (lambda entry: entry["ranges"].update(let=[40.0, 1.0]), "is empty"),
])
def test_garbled_table_entry_fails(tmp_path, change, message):
    document = committed_document("set_model_table.json")
    change(document["entries"][0])
    path = tmp_path / "set_model_table.json"
    path.write_text(json.dumps(document))
    with pytest.raises(SetModelError, match=message):
        set_model.read_model_file(path, "table")


def test_garbled_or_missing_model_file_fails(tmp_path):
    path = tmp_path / "set_model_table.json"
    path.write_text("{ not json")
    with pytest.raises(SetModelError, match="cannot be read"):
        set_model.read_model_file(path, "table")
    with pytest.raises(SetModelError, match="is missing"):
        set_model.read_model_file(tmp_path / "none.json", "table")
    with pytest.raises(bench.BenchError, match="cannot be read"):
        bench.read_entries(path)


# ----------------------------------------------------------------------------
# Files made again and the gate
# ----------------------------------------------------------------------------

def test_files_made_again_equal_the_committed_ones(tmp_path):
    found = set_model.fit_all(set_model.read_tables(RESULTS, SUPPLIES))
    for path in set_model.write_files(found, tmp_path):
        if path.name not in (set_model.POINTS_FILE, set_model.SUMMARY_FILE):
            assert path.read_text() == (RESULTS / path.name).read_text(), path.name


def test_gate_passes_on_the_committed_files_and_fails_on_a_doubled_width(tmp_path):
    tables = set_model.read_tables(RESULTS, SUPPLIES)
    problems, judged = set_model.gate(RESULTS, tables)
    assert problems == [] and sum(len(outcome.checks) for outcome in judged["table"]) == 16 * len(judged["table"])

    for name in (*set_model.MODEL_FILES.values(), *set_model.MISS_FILES.values()):
        shutil.copy(RESULTS / name, tmp_path / name)
    document = committed_document("set_model_table.json")
    for drive in document["entries"][0]["drives"].values():
        for knots in drive["knots"]:
            for knot in knots:
                knot[1] *= 2
    (tmp_path / "set_model_table.json").write_text(json.dumps(document))
    problems, _ = set_model.gate(tmp_path, tables)
    assert any(line.startswith("table form inv/nmos/A=0: worst held-out error") for line in problems)


def test_entry_in_both_files_or_in_neither_fails(tmp_path):
    tables = set_model.read_tables(RESULTS, SUPPLIES)
    for name in (*set_model.MODEL_FILES.values(), *set_model.MISS_FILES.values()):
        shutil.copy(RESULTS / name, tmp_path / name)
    document = committed_document("set_model_table.json")
    document["entries"] = document["entries"][1:]
    (tmp_path / "set_model_table.json").write_text(json.dumps(document))
    problems, _ = set_model.gate(tmp_path, tables)
    assert problems == ["table form inv/nmos/A=0 stands in neither file"]


# ----------------------------------------------------------------------------
# Pending rows of the misses
# ----------------------------------------------------------------------------

def rows(text: str) -> list:
    return pending.read_rows(text)


def test_each_miss_stands_on_the_list_with_its_reason_and_nothing_else_does():
    key = "siqra:set-model-paper:inv/nmos/A=0"
    wanted = {key: "worst held-out error 3 ps"}
    assert pending.check_set_misses(wanted, rows(f"{key}  worst held-out error 3 ps, at a point")) == []
    assert "is not on the pending list" in pending.check_set_misses(wanted, rows(""))[0]
    assert "the miss list" in pending.check_set_misses(wanted, rows(f"{key}  worst held-out error 4 ps"))[0]
    other = "siqra:set-model-table:inv/nmos/A=0  worst held-out error 3 ps"
    assert "remove the row" in pending.check_set_misses({}, rows(other))[0]
    unbuilt = "siqra:set-model  the second part is not built yet"
    assert "both forms are fitted" in pending.check_set_misses({}, rows(unbuilt))[0]


def test_miss_key_names_form_gate_strike_and_vector_without_spaces():
    row = {"form": "paper", "gate": "nand2", "strike": "nmos", "vector": "A=0 B=1"}
    assert set_model.miss_key(row) == "siqra:set-model-paper:nand2/nmos/A=0,B=1"


def test_committed_list_holds_every_committed_miss():
    text = pending.PENDING.read_text()
    misses = [row for form in set_model.FORMS for row in set_model.read_misses(RESULTS / set_model.MISS_FILES[form])]
    assert pending.check_set_misses({set_model.miss_key(row): row["reason"] for row in misses}, rows(text)) == []
    assert not math.isnan(len(misses))
