# ----------------------------------------------------------------------------
# test_hashes.py: deck hashes of the committed whole-grid tables
# ----------------------------------------------------------------------------

import csv
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from siqra import hashes, inject, split, study, sweep
from siqra.kit import open_kit
from siqra.pool import Cache

from conftest import changed_templates

ROOT    = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "results"
TABLES  = hashes.HASHED_TABLES
CELL    = "sky130_fd_sc_hd__dlxtn_1"
FAMILY  = "dlxtn"


@pytest.fixture(scope="module")
def grid(node_cache):
    """Loops of the dlxtn family's three drives from the session's node search, and the supply grid."""
    kit = open_kit()
    supplies = study.check_supplies(kit)
    loops = study.family_loops(kit, [FAMILY], 1, Cache(node_cache))
    return kit, loops, supplies, [FAMILY]


@pytest.fixture
def results(tmp_path) -> Path:
    for name in TABLES:
        shutil.copy(RESULTS / name, tmp_path / name)
    return tmp_path


def rewrite(path: Path, change) -> None:
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        columns, rows = list(reader.fieldnames), list(reader)
    columns, rows = change(columns, rows)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def refined_passes(folder: Path) -> list[dict]:
    """W_pass rows of widths refined between two listed candidates."""
    with open(folder / "injector_pass.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    return [row for row in rows if inject.Switch(row["injection"], float(row["switch_w_um"]),
                                                 float(row["switch_l_um"])) not in inject.candidates(row["injection"])]


def first_of_cell(rows: list) -> int:
    return next(index for index, row in enumerate(rows) if row["cell"] == CELL)


def check(grid, folder: Path):
    kit, loops, supplies, families = grid
    return hashes.check(kit, loops, supplies, folder, families)


# ----------------------------------------------------------------------------
# Committed tables
# ----------------------------------------------------------------------------

def test_committed_tables_match_the_decks_rendered_now(grid, results):
    kit, loops, supplies, families = grid
    checked = hashes.check(kit, loops, supplies, results, families)
    assert [one.table for one in checked] == ["injector_pass.csv", "sc_sizing.csv", "qcrit_sc.csv", "qcrit_sweep.csv",
                                              "split_sc.csv", "model_training.csv", "model_heldout.csv"]
    listed = 9 * (len(inject.candidates("nmos")) + len(inject.candidates("pmos")))
    assert checked[0].rows == listed + len(refined_passes(results))
    assert checked[1].rows + checked[1].without == 36
    assert checked[2].rows + checked[2].without == 36
    assert checked[3].rows + checked[3].without == 4 * len(sweep.SUPPLIES) * len(sweep.FALL_TIMES_PS)
    assert checked[4].rows + checked[4].without == 4 * len(split.SUPPLIES)
    assert (checked[5].rows, checked[5].without, checked[6].rows) == (4 * 70, 0, 4 * (48 + 32))


def test_one_character_change_to_a_template_fails_and_names_a_row(grid, results, tmp_path, monkeypatch):
    changed = changed_templates(tmp_path, "inject_sc.sp.j2")
    monkeypatch.setattr(inject, "environment", lambda: changed)
    with pytest.raises(hashes.HashError, match=r"qcrit_sc\.csv:\d+ \(switched-capacitor search of dlxtn_1 "):
        check(grid, results)


# ----------------------------------------------------------------------------
# Broken tables
# ----------------------------------------------------------------------------

def test_garbled_hash_fails_and_names_its_row(grid, results):
    def change(columns, rows):
        rows[first_of_cell(rows)]["deck_sha"] = "0" * 64
        return columns, rows
    rewrite(results / "qcrit_sc.csv", change)
    with pytest.raises(hashes.HashError, match=r"qcrit_sc\.csv:\d+ .*deck hash '0{64}' differs"):
        check(grid, results)


def test_table_without_its_hash_column_fails(grid, results):
    rewrite(results / "sc_sizing.csv", lambda columns, rows: ([c for c in columns if c != "deck_sha"], rows))
    with pytest.raises(hashes.HashError, match="header lacks column deck_sha"):
        check(grid, results)


def test_measurement_with_no_row_fails(grid, results):
    def change(columns, rows):
        del rows[first_of_cell(rows)]
        return columns, rows
    rewrite(results / "qcrit_sc.csv", change)
    with pytest.raises(hashes.HashError, match="has no row in qcrit_sc.csv or sc_no_value.csv"):
        check(grid, results)


def duplicate(columns, rows):
    rows.append(dict(rows[first_of_cell(rows)]))
    return columns, rows


def unknown_role(columns, rows):
    rows[first_of_cell(rows)]["role"] = "latch.x"
    return columns, rows


@pytest.mark.parametrize("change, message", [
    (duplicate,    "is listed twice"),
    (unknown_role, "latch.x.* is no measurement that the node search finds now"),
], ids=["duplicated", "unknown"])
def test_duplicated_or_unknown_row_fails(grid, results, change, message):
    rewrite(results / "qcrit_sc.csv", change)
    with pytest.raises(hashes.HashError, match=message):
        check(grid, results)


def test_missing_w_pass_row_fails(grid, results):
    rewrite(results / "injector_pass.csv", lambda columns, rows: (columns, rows[1:]))
    with pytest.raises(hashes.HashError, match="W_pass of .* has no row"):
        check(grid, results)


def test_missing_table_fails(grid, results):
    (results / "qcrit_sc.csv").unlink()
    with pytest.raises(hashes.HashError, match="qcrit_sc.csv is missing"):
        check(grid, results)


# ----------------------------------------------------------------------------
# Sample against the whole table
# ----------------------------------------------------------------------------

def sample_of(results: Path, folder: Path) -> Path:
    folder.mkdir()
    for name in ("qcrit_sc.csv", "sc_no_value.csv"):
        shutil.copy(results / name, folder / name)
        rewrite(folder / name, lambda columns, rows: (columns, [row for row in rows if row["cell"] == CELL]))
    return folder


def test_sample_rows_equal_to_the_whole_table_pass(results, tmp_path):
    sample = sample_of(results, tmp_path / "sample")
    assert hashes.compare_sample(sample, results) == 36


def test_sample_row_that_differs_fails_and_names_the_column(results, tmp_path):
    sample = sample_of(results, tmp_path / "sample")

    def change(columns, rows):
        rows[0]["qcrit_fc"] = rows[0]["qcrit_fc"] + "1"
        return columns, rows
    rewrite(sample / "qcrit_sc.csv", change)
    with pytest.raises(hashes.HashError, match=r"qcrit_sc\.csv:2: differs from .* in qcrit_fc$"):
        hashes.compare_sample(sample, results)


def test_sample_row_missing_from_the_whole_table_fails(results, tmp_path):
    sample = sample_of(results, tmp_path / "sample")

    def change(columns, rows):
        return columns, [row for row in rows if row["cell"] != CELL]
    rewrite(results / "qcrit_sc.csv", change)
    with pytest.raises(hashes.HashError, match="has no row in"):
        hashes.compare_sample(sample, results)


def test_compare_command_fails_on_a_missing_sample(results, tmp_path, capsys):
    from siqra import cli
    assert cli.main(["compare", "--sample", str(tmp_path / "none"), "--results", str(results)]) == 1
    assert "qcrit_sc.csv is missing" in capsys.readouterr().err


@pytest.mark.parametrize("name", TABLES)
def test_hashes_command_fails_on_a_missing_table_before_any_node_search(results, name, capsys, monkeypatch):
    from siqra import cli
    monkeypatch.setattr(study, "family_loops", lambda *args: pytest.fail("node search before the tables were read"))
    (results / name).unlink()
    assert cli.main(["--workers", "2", "hashes", "--results", str(results), "--cells", "dlxtn_1"]) == 1
    assert f"{name} is missing" in capsys.readouterr().err


def test_check_fails_on_a_missing_table(grid, results):
    kit, loops, supplies, families = grid
    (results / "sc_sizing.csv").unlink()
    with pytest.raises(hashes.HashError, match="sc_sizing.csv is missing"):
        hashes.check(kit, loops, supplies, results, families)


# ----------------------------------------------------------------------------
# Refined widths
# ----------------------------------------------------------------------------

def refined_row_of_cell(rows: list) -> int:
    return next(index for index, row in enumerate(rows) if row["cell"] == CELL and row["refined_between"])


def test_committed_sizing_of_the_cell_holds_a_refined_width_and_its_decks_match(grid, results):
    with open(results / "sc_sizing.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    row = rows[refined_row_of_cell(rows)]
    assert inject.Switch("pmos", float(row["switch_w_um"]), float(row["switch_l_um"])) not in \
        inject.candidates("pmos")
    assert refined_passes(results)
    check(grid, results)


def test_refined_width_of_a_sizing_row_moved_by_a_hundredth_fails_and_names_the_row(grid, results):
    def change(columns, rows):
        index = refined_row_of_cell(rows)
        rows[index]["switch_w_um"] = f"{float(rows[index]['switch_w_um']) + 0.01:g}"
        return columns, rows
    rewrite(results / "sc_sizing.csv", change)
    with pytest.raises(hashes.HashError, match=r"sc_sizing\.csv:\d+: no W_pass of pmos \d\.\d+/[\d.]+ um at "):
        check(grid, results)


def test_refined_width_of_a_w_pass_row_moved_by_a_hundredth_fails_and_names_the_row(grid, results):
    def change(columns, rows):
        index = next(index for index, row in enumerate(rows) if row in refined_passes(results))
        rows[index]["switch_w_um"] = f"{float(rows[index]['switch_w_um']) + 0.01:g}"
        return columns, rows
    rewrite(results / "injector_pass.csv", change)
    with pytest.raises(hashes.HashError, match=r"injector_pass\.csv:\d+ \(W_pass pmos .*\): deck hash .* differs"):
        check(grid, results)


# ----------------------------------------------------------------------------
# Fall-time sweep
# ----------------------------------------------------------------------------

def sweep_row_of_cell(rows: list, tau: str) -> int:
    return next(index for index, row in enumerate(rows) if row["cell"] == CELL and row["tau_f_ps"] == tau)


def test_garbled_sweep_hash_fails_and_names_its_row(grid, results):
    def change(columns, rows):
        rows[sweep_row_of_cell(rows, "30")]["deck_sha"] = "f" * 64
        return columns, rows
    rewrite(results / "qcrit_sweep.csv", change)
    with pytest.raises(hashes.HashError, match=r"qcrit_sweep\.csv:\d+ \(sweep bisection of dlxtn_1 .* at 30 ps\): "
                                               r"deck hash 'f{64}' differs"):
        check(grid, results)


def test_sweep_row_at_5_ps_that_differs_from_the_supply_table_fails(grid, results):
    def change(columns, rows):
        rows[sweep_row_of_cell(rows, "5")]["v_extreme_v"] = "9.999"
        return columns, rows
    rewrite(results / "qcrit_sweep.csv", change)
    with pytest.raises(hashes.HashError, match=r"the 5 ps row of dlxtn_1 .* differs from its row in qcrit_de\.csv"):
        check(grid, results)


def test_sweep_point_with_no_row_fails(grid, results):
    def change(columns, rows):
        del rows[sweep_row_of_cell(rows, "50")]
        return columns, rows
    rewrite(results / "qcrit_sweep.csv", change)
    with pytest.raises(hashes.HashError, match="at 50 ps: a point of the sweep has no row"):
        check(grid, results)


def test_sweep_row_off_the_fall_time_grid_fails(grid, results):
    def change(columns, rows):
        rows[sweep_row_of_cell(rows, "40")]["tau_f_ps"] = "45"
        return columns, rows
    rewrite(results / "qcrit_sweep.csv", change)
    with pytest.raises(hashes.HashError, match="tau_f_ps 45 ps is not on the sweep grid"):
        check(grid, results)


def sweep_sample_of(results: Path, folder: Path, tau: str = "20", vdd: str = "1.28") -> Path:
    """The committed rows of dlxtn_1 at one point of the grid, as a rebuilt sample would write them."""
    folder.mkdir()
    chosen = lambda row: row["cell"] == CELL and row["tau_f_ps"] == tau and row["vdd_v"] == vdd
    for name in (sweep.SWEEP_FILE, sweep.NO_VALUE_FILE):
        shutil.copy(results / name, folder / name)
        rewrite(folder / name, lambda columns, rows: (columns, [row for row in rows if chosen(row)]))
    shutil.copy(results / sweep.SWEEP_FILE, folder / "points.csv")
    rewrite(folder / "points.csv", lambda columns, rows: (study.POINT_COLUMNS, [row for row in rows if chosen(row)]))
    return folder


def test_sweep_sample_equal_to_the_committed_rows_passes(results, tmp_path):
    assert hashes.compare_sweep(sweep_sample_of(results, tmp_path / "sample"), results) == 4


def test_sweep_sample_row_that_differs_fails_and_names_the_column(results, tmp_path):
    sample = sweep_sample_of(results, tmp_path / "sample")

    def change(columns, rows):
        rows[1]["q_high_fc"] = rows[1]["q_high_fc"] + "1"
        return columns, rows
    rewrite(sample / sweep.SWEEP_FILE, change)
    with pytest.raises(hashes.HashError, match=r"qcrit_sweep\.csv:3: differs from .* in q_high_fc$"):
        hashes.compare_sweep(sample, results)


def test_sweep_sample_point_planned_without_a_row_fails(results, tmp_path):
    sample = sweep_sample_of(results, tmp_path / "sample")
    rewrite(sample / sweep.SWEEP_FILE, lambda columns, rows: (columns, rows[1:]))
    with pytest.raises(hashes.HashError, match="was planned but has no rebuilt row"):
        hashes.compare_sweep(sample, results)


def test_sweep_sample_that_plans_nothing_fails(results, tmp_path):
    sample = sweep_sample_of(results, tmp_path / "sample", tau="25")
    with pytest.raises(hashes.HashError, match="plans no point"):
        hashes.compare_sweep(sample, results)


def test_sweep_row_whose_strike_differs_from_the_node_search_fails(grid, results):
    def change(columns, rows):
        index = sweep_row_of_cell(rows, "20")
        rows[index]["strike"] = "pmos" if rows[index]["strike"] == "nmos" else "nmos"
        return columns, rows
    rewrite(results / "qcrit_sweep.csv", change)
    with pytest.raises(hashes.HashError, match="net, loop and strike .* in the node search"):
        check(grid, results)


def test_sweep_row_off_the_supply_grid_fails(grid, results):
    def change(columns, rows):
        rows[sweep_row_of_cell(rows, "20")]["vdd_v"] = "1.804"
        return columns, rows
    rewrite(results / "qcrit_sweep.csv", change)
    with pytest.raises(hashes.HashError, match="vdd_v 1.804 V is not on the sweep grid"):
        check(grid, results)


def test_supply_table_with_a_row_written_twice_fails(grid, results):
    def change(columns, rows):
        rows.append(dict(rows[first_of_cell(rows)]))
        return columns, rows
    rewrite(results / "qcrit_de.csv", change)
    with pytest.raises(hashes.HashError, match="is written twice"):
        check(grid, results)


def test_sweep_point_at_5_ps_listed_without_a_value_that_the_supply_table_holds_fails(grid, results):
    moved = {}

    def drop(columns, rows):
        index = sweep_row_of_cell(rows, "5")
        moved.update(rows[index])
        return columns, rows[:index] + rows[index + 1:]
    rewrite(results / "qcrit_sweep.csv", drop)
    rewrite(results / sweep.NO_VALUE_FILE,
            lambda columns, rows: (columns, rows + [{**{c: moved[c] for c in sweep.NO_VALUE_COLUMNS[:-1]},
                                                     "reason": "no upset up to 1000 fC"}]))
    with pytest.raises(hashes.HashError, match="the 5 ps point of dlxtn_1 .* is listed without a value, but "
                                               r"qcrit_de\.csv has it"):
        check(grid, results)


def test_sweep_sample_point_written_twice_or_not_planned_fails(results, tmp_path):
    sample = sweep_sample_of(results, tmp_path / "twice")
    rewrite(sample / sweep.SWEEP_FILE, lambda columns, rows: (columns, rows + [dict(rows[0])]))
    with pytest.raises(hashes.HashError, match="is written twice"):
        hashes.compare_sweep(sample, results)

    sample = sweep_sample_of(results, tmp_path / "unplanned")
    rewrite(sample / "points.csv", lambda columns, rows: (columns, rows[1:]))
    with pytest.raises(hashes.HashError, match="is no point that the sample planned"):
        hashes.compare_sweep(sample, results)


def test_sweep_sample_point_planned_twice_fails(results, tmp_path):
    sample = sweep_sample_of(results, tmp_path / "sample")
    rewrite(sample / "points.csv", lambda columns, rows: (columns, rows + [dict(rows[0])]))
    with pytest.raises(hashes.HashError, match="is planned twice"):
        hashes.compare_sweep(sample, results)


# ----------------------------------------------------------------------------
# Training and held-out tables of the model
# ----------------------------------------------------------------------------

def model_row_of_family(rows: list, design: str = "latin hypercube") -> int:
    return next(index for index, row in enumerate(rows) if row["family"] == FAMILY and row["design"] == design)


def test_missing_training_row_fails(grid, results):
    def change(columns, rows):
        del rows[model_row_of_family(rows)]
        return columns, rows
    rewrite(results / "model_training.csv", change)
    with pytest.raises(hashes.HashError, match="a training point of the design has no row in model_training.csv"):
        check(grid, results)


def test_missing_held_out_row_fails(grid, results):
    def change(columns, rows):
        del rows[model_row_of_family(rows, "held-out")]
        return columns, rows
    rewrite(results / "model_heldout.csv", change)
    with pytest.raises(hashes.HashError, match="a heldout point of the design has no row in model_heldout.csv"):
        check(grid, results)


def test_missing_held_out_table_fails(grid, results):
    (results / "model_heldout.csv").unlink()
    with pytest.raises(hashes.HashError, match="model_heldout.csv is missing"):
        check(grid, results)


def test_training_row_written_to_the_held_out_table_fails(grid, results):
    moved = []

    def take(columns, rows):
        moved.append(rows.pop(model_row_of_family(rows)))
        return columns, rows
    rewrite(results / "model_training.csv", take)
    rewrite(results / "model_heldout.csv", lambda columns, rows: (columns, rows + moved))
    with pytest.raises(hashes.HashError, match="a training point is written to model_heldout.csv"):
        check(grid, results)


def test_point_written_to_both_tables_fails(grid, results):
    copied = []

    def take(columns, rows):
        copied.append(dict(rows[model_row_of_family(rows)]))
        return columns, rows
    rewrite(results / "model_training.csv", take)
    rewrite(results / "model_no_value.csv", lambda columns, rows: (columns, rows + [dict(
        copied[0], set="training", reason="no upset up to 1000 fC")]))
    with pytest.raises(hashes.HashError, match="is in model_training.csv too"):
        check(grid, results)


def test_model_row_whose_measured_value_differs_from_the_supply_table_fails(grid, results):
    def change(columns, rows):
        row = rows[model_row_of_family(rows, "one-at-a-time vdd")]
        for column, digits in (("qcrit_fc", 4), ("q_low_fc", 6), ("q_high_fc", 6), ("q_delivered_fc", 4)):
            row[column] = f"{float(row[column]) * 1.01:.{digits}g}"
        return columns, rows
    rewrite(results / "model_training.csv", change)
    with pytest.raises(hashes.HashError, match=r"qcrit_fc, q_low_fc, q_high_fc, q_delivered_fc of dlxtn_1 .* differ "
                                               r"from .*qcrit_de\.csv:\d+, a row of the same deck"):
        check(grid, results)


def test_model_point_listed_without_a_value_that_the_supply_table_holds_fails(grid, results):
    taken = []

    def take(columns, rows):
        taken.append(rows.pop(model_row_of_family(rows, "one-at-a-time vdd")))
        return columns, rows
    rewrite(results / "model_training.csv", take)
    rewrite(results / "model_no_value.csv", lambda columns, rows: (columns, rows + [dict(
        taken[0], set="training", reason="no upset up to 1000 fC")]))
    with pytest.raises(hashes.HashError, match="is listed without a value, but .*qcrit_de.csv:\\d+ holds a value"):
        check(grid, results)




def test_model_row_with_a_value_whose_deck_the_supply_table_lists_without_one_fails(grid, results):
    taken = []

    def take(columns, rows):
        index = next(index for index, row in enumerate(rows) if row["cell"] == CELL and row["vdd_v"] == "1.44")
        taken.append(rows.pop(index))
        return columns, rows
    rewrite(results / "qcrit_de.csv", take)
    row = taken[0]
    rewrite(results / "de_no_value.csv", lambda columns, rows: (columns, rows + [dict(
        row, reason="no upset up to 1000 fC")]))
    with pytest.raises(hashes.HashError, match=r"has a value, but .*de_no_value\.csv:2 lists the same deck"):
        check(grid, results)


@pytest.mark.parametrize("table, design, column, value, message", [
    ("model_training.csv", "latin hypercube", "deck_sha", "0" * 64,
     r"model_training\.csv:\d+ \(model bisection of dlxtn_\d latch.* deck hash '0{64}' differs"),
    ("model_heldout.csv", "held-out", "temp_c", "9x", r"model_heldout\.csv:\d+: temp_c '9x' is not a number"),
    ("model_training.csv", "latin hypercube", "net", "a_999_999",
     "net, partner_net, loop, strike, vector, design a_999_999 / "),
    ("model_heldout.csv", "held-out", "vector", "D=1 GATE_N=1", "D=1 GATE_N=1"),
    ("model_training.csv", "latin hypercube", "cell", "sky130_fd_sc_hd__dlxtn_8", "is not drive"),
    ("model_training.csv", "latin hypercube", "q_low_fc", "abc", "q_low_fc 'abc' is not a number"),
])
def test_model_row_with_one_column_changed_fails_and_names_it(grid, results, table, design, column, value, message):
    def change(columns, rows):
        rows[model_row_of_family(rows, design)][column] = value
        return columns, rows
    rewrite(results / table, change)
    with pytest.raises(hashes.HashError, match=message):
        check(grid, results)


# ----------------------------------------------------------------------------
# Model points that share a deck with the supply table or the sweep
# ----------------------------------------------------------------------------

def model_item(vdd, tau_f_ps, load_ff=5.0, temp_c=25.0, cell="sky130_fd_sc_hd__dfxtp_1"):
    return SimpleNamespace(point=SimpleNamespace(vdd=vdd, tau_f_ps=tau_f_ps, load_ff=load_ff, temp_c=temp_c),
                           entry=SimpleNamespace(spec=SimpleNamespace(name=cell)),
                           one=SimpleNamespace(node=SimpleNamespace(role="slave.q"), state=1))


SUPPLIES = (1.80, 1.56, 1.28)


@pytest.mark.parametrize("vdd, tau_f_ps, key", [
    (1.28,  10.0, ("sweep", "sky130_fd_sc_hd__dfxtp_1", "slave.q", 1, "1.28", 10.0)),
    (1.281, 10.0, None),
    (1.28,  12.0, None),
    (1.30,  12.0, None),
    (1.28,  5.0,  ("supply", "sky130_fd_sc_hd__dfxtp_1", "slave.q", 1, "1.28")),
    (1.281, 5.0,  None),
], ids=["sweep", "off the sweep supply", "off the sweep fall times", "off both", "supply", "off the supply grid"])
def test_model_point_shares_a_deck_only_on_the_grid_of_the_other_table(vdd, tau_f_ps, key):
    assert hashes._same_deck(model_item(vdd, tau_f_ps), SUPPLIES) == key


@pytest.mark.parametrize("changes", [{"load_ff": 7.0}, {"temp_c": 30.0}, {"cell": "sky130_fd_sc_hd__dfxtp_2"}])
def test_model_point_off_the_nominal_load_temperature_or_cell_shares_no_deck(changes):
    assert hashes._same_deck(model_item(1.28, 10.0, **changes), SUPPLIES) is None
