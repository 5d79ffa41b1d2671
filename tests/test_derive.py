# ----------------------------------------------------------------------------
# test_derive.py: the sizing derived again from its committed outcomes
# ----------------------------------------------------------------------------

import csv
import shutil
from pathlib import Path

import pytest

from siqra import cli, inject, sizing, study
from siqra.kit import open_kit

from conftest import changed_templates

ROOT    = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "results"


@pytest.fixture(scope="module")
def grid(committed_loops):
    """Loops of the six study cells as the committed supply table names them, the supply grid and that table;
    `make derive` in CI runs the same derivation on the node search's loops."""
    kit = open_kit()
    names, supplies = study.scope_cells(kit, "full", None)
    loops = committed_loops(names)
    assert not [cell for cell, entry in loops.items() if entry.error]
    return loops, supplies, sizing.read_de_qcrit(RESULTS / "qcrit_de.csv")


@pytest.fixture
def committed(tmp_path) -> Path:
    folder = tmp_path / "committed"
    folder.mkdir()
    for name in sizing.DERIVED_FILES:
        shutil.copy(RESULTS / name, folder / name)
    return folder


def read(path: Path) -> tuple[list, list]:
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        return list(reader.fieldnames), list(reader)


def write(path: Path, columns: list, rows: list) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def adopted_trial(committed: Path, step: str) -> tuple[dict, dict]:
    """The first committed sizing row, and its trial at the given step ceiling in sc_trials.csv."""
    _, sized = read(committed / "sc_sizing.csv")
    _, trials = read(committed / "sc_trials.csv")
    first = sized[0]
    keys = ("cell", "role", "state", "vdd_v", "csn_ff", "switch_w_um", "switch_l_um")
    trial = next(row for row in trials if all(row[key] == first[key] for key in keys) and row["t_step_ps"] == step)
    return first, trial


# ----------------------------------------------------------------------------
# Derivation
# ----------------------------------------------------------------------------

def test_derivation_from_the_committed_outcomes_equals_the_committed_files(grid, committed, tmp_path):
    """The whole grid, as `make derive` in CI: one C_SN is adopted over every measurement, so no part of the
    grid gives the committed files. Without ngspice it takes under a second."""
    loops, supplies, de_qcrit = grid
    found = sizing.derive(loops, supplies, de_qcrit, committed, tmp_path / "derived")
    adopted, unserved = sizing.read_adopted(RESULTS)
    assert {size.csn_ff for size in adopted.values()} == {found.csn_ff}
    assert set(found.chosen) == set(adopted) and set(found.unserved) == set(unserved)


def test_derivation_fails_on_a_removed_trial_row_and_names_the_trial(grid, committed, tmp_path):
    loops, supplies, de_qcrit = grid
    first, trial = adopted_trial(committed, "10")
    columns, rows = read(committed / "sc_trials.csv")
    write(committed / "sc_trials.csv", columns, [row for row in rows if row is not trial and row != trial])
    short = first["cell"].removeprefix("sky130_fd_sc_hd__")
    with pytest.raises(sizing.SizingError, match=rf"sizing {short} {first['role']} state {first['state']} "
                                                 rf"{first['vdd_v']} V C_SN .* is not in the committed sc_trials"):
        sizing.derive(loops, supplies, de_qcrit, committed, tmp_path / "derived")


def test_derivation_fails_on_an_on_time_moved_across_the_early_limit(grid, committed, tmp_path):
    loops, supplies, de_qcrit = grid
    first, trial = adopted_trial(committed, "10")
    columns, rows = read(committed / "sc_trials.csv")
    limit = sizing.inject.EARLY_FACTOR * float(first["on_pass_ps"])
    assert float(trial["on_ps"]) >= limit
    for row in rows:
        if row == trial:
            row["on_ps"] = f"{limit - 0.001:.3f}"
    write(committed / "sc_trials.csv", columns, rows)
    with pytest.raises(sizing.SizingError):
        sizing.derive(loops, supplies, de_qcrit, committed, tmp_path / "derived")


def test_derivation_fails_on_an_extra_trial_row(grid, committed, tmp_path):
    loops, supplies, de_qcrit = grid
    _, trial = adopted_trial(committed, "10")
    columns, rows = read(committed / "sc_trials.csv")
    extra = dict(trial, csn_ff="7")
    write(committed / "sc_trials.csv", columns, rows + [extra])
    with pytest.raises(sizing.SizingError, match="sc_trials.csv holds .* lines and the sizing derived now"):
        sizing.derive(loops, supplies, de_qcrit, committed, tmp_path / "derived")


def test_derivation_with_the_kit_renders_every_trial_deck_equal_to_its_hash(grid, committed, tmp_path):
    loops, supplies, de_qcrit = grid
    found = sizing.derive(loops, supplies, de_qcrit, committed, tmp_path / "derived", open_kit())
    assert found.csn_ff is not None


def test_one_character_change_to_the_sizing_template_fails_and_names_a_trial(grid, committed, tmp_path,
                                                                             monkeypatch):
    loops, supplies, de_qcrit = grid
    changed = changed_templates(tmp_path, "inject_size.sp.j2")
    monkeypatch.setattr(inject, "environment", lambda: changed)
    with pytest.raises(sizing.SizingError, match=r"sc_trials\.csv:\d+: deck hash '[0-9a-f]{64}' of sizing .* "
                                                 r"differs from the deck rendered now"):
        sizing.derive(loops, supplies, de_qcrit, committed, tmp_path / "derived", open_kit())


def test_garbled_trial_hash_fails_and_names_its_row(grid, committed, tmp_path):
    loops, supplies, de_qcrit = grid
    _, trial = adopted_trial(committed, "10")
    columns, rows = read(committed / "sc_trials.csv")
    index = rows.index(trial)
    rows[index]["deck_sha"] = "0" * 64
    write(committed / "sc_trials.csv", columns, rows)
    with pytest.raises(sizing.SizingError, match=rf"sc_trials\.csv:{index + 2}: deck hash '0{{64}}'"):
        sizing.derive(loops, supplies, de_qcrit, committed, tmp_path / "derived", open_kit())


# ----------------------------------------------------------------------------
# Committed outcome table, garbled
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("column, value, message", [
    ("ended",     "maybe", "ended 'maybe' is none of"),
    ("on_ps",     "abc",   "on_ps 'abc' is not a number"),
    ("on_ps",     "",      "on_ps '' is not a number"),
    ("error",     "late",  "a failed trial must give its error, and only a failed one"),
    ("ended",     "error", "a failed trial must give its error, and only a failed one"),
    ("t_step_ps", "5",     "step ceiling 5 ps is neither"),
    ("state",     "2",     "state '2' is neither 0 nor 1"),
], ids=["ended", "on-time", "no on-time", "error", "failed without error", "step", "state"])
def test_garbled_outcome_row_fails_and_names_its_line(committed, column, value, message):
    columns, rows = read(committed / "sc_trials.csv")
    index = next(index for index, row in enumerate(rows) if row["ended"] == sizing.UPSET)
    rows[index][column] = value
    write(committed / "sc_trials.csv", columns, rows)
    with pytest.raises(sizing.SizingError, match=rf"sc_trials.csv:{index + 2}: {message}"):
        sizing.read_outcomes(committed / "sc_trials.csv")


def test_outcome_row_listed_twice_fails(committed):
    columns, rows = read(committed / "sc_trials.csv")
    write(committed / "sc_trials.csv", columns, rows + rows[:1])
    with pytest.raises(sizing.SizingError, match="is listed twice"):
        sizing.read_outcomes(committed / "sc_trials.csv")


def test_missing_outcome_table_fails(committed):
    (committed / "sc_trials.csv").unlink()
    with pytest.raises(sizing.SizingError, match="sc_trials.csv is missing"):
        sizing.read_outcomes(committed / "sc_trials.csv")


@pytest.mark.parametrize("name", ["sc_trials.csv", "injector_pass.csv"])
def test_derive_command_fails_on_a_missing_committed_file_before_any_node_search(committed, name, capsys,
                                                                                 monkeypatch):
    monkeypatch.setattr(study, "find_loops", lambda *args: pytest.fail("node search before the outcomes were read"))
    (committed / name).unlink()
    assert cli.main(["derive", "--results", str(committed), "--out", str(committed.parent / "out")]) == 2
    assert f"{name} is missing" in capsys.readouterr().err
