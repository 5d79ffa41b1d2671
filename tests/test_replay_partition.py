# ----------------------------------------------------------------------------
# test_replay_partition.py: each sweep row replayed by one configuration
# ----------------------------------------------------------------------------

import importlib.util
import shlex
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
SCRIPT  = ROOT / "replay" / "replay.py"
SIGNOFF = ROOT / "signoff"
SWEEP   = "results/qcrit_sweep.csv"
SUPPLY  = "results/qcrit_de.csv"

if "replay_bench" not in sys.modules:
    spec = importlib.util.spec_from_file_location("replay_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules["replay_bench"] = module
    spec.loader.exec_module(module)
replay = sys.modules["replay_bench"]
common = sys.modules["common"]


# ----------------------------------------------------------------------------
# Rows that a configuration plays back
# ----------------------------------------------------------------------------

def replayed(config: Path, root: Path = ROOT) -> dict[tuple[str, int], list[str]]:
    """(committed table, line) of every row that the configuration's Qcrit replay benches play back, with the
    corners; a table that the configuration rebuilds stands for the committed table that it is held equal to."""
    text = tomllib.loads(config.read_text())
    committed = {entry["built"]: entry["committed"] for entry in text.get("rebuilt", [])}
    corners = [common.Corner(one["name"], one["process"], float(one["temp"]), float(one["vdd"]))
               for one in text.get("corner", [])]

    found = {}
    for bench in text.get("bench", []):
        words = shlex.split(bench["command"])
        if len(words) < 2 or Path(words[1]).name != SCRIPT.name:
            continue
        args = replay.arguments(words[2:])
        table = committed.get(str(args.table), str(args.table))
        columns, rows = common.read_table(root / table)
        for corner in corners:
            chosen, _ = replay.played_elsewhere(common.selected(columns, rows, args.cell, corner),
                                                args.least_tau_f)
            for line, _, _ in chosen:
                found.setdefault((table, line), []).append(f"{config.stem} at {corner.name}")
    return found


def sweep_partition(configs: list[Path], root: Path = ROOT) -> list[str]:
    """Each sweep row whose replays are not exactly one: its own, or its supply-table twin's at 5 ps."""
    plays = {}
    for config in configs:
        for key, where in replayed(config, root).items():
            plays.setdefault(key, []).extend(where)

    _, supply = common.read_table(root / SUPPLY)
    twins = {tuple(sorted(row.items())): line for line, row in supply}

    problems = []
    _, rows = common.read_table(root / SWEEP)
    for line, row in rows:
        found = list(plays.get((SWEEP, line), []))
        twin = twins.get(tuple(sorted(row.items())))
        if twin is not None:
            found += plays.get((SUPPLY, twin), [])
        if len(found) != 1:
            name = (f"{SWEEP}:{line} {row['cell']} {row['role']} state {row['state']} {row['vdd_v']} V "
                    f"{row['tau_f_ps']} ps")
            problems.append(f"{name} is replayed by {', '.join(found) or 'no configuration'}")
    return problems


def project_copy(tmp_path: Path) -> Path:
    """The configurations and the committed tables in a folder of their own, to be changed by a test."""
    for folder in ("signoff", "results"):
        (tmp_path / folder).mkdir()
    for config in SIGNOFF.glob("*.toml"):
        shutil.copy(config, tmp_path / "signoff" / config.name)
    for table in (ROOT / "results").glob("*.csv"):
        shutil.copy(table, tmp_path / "results" / table.name)
    return tmp_path


def rewrite(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path.name}"
    path.write_text(text.replace(old, new))


# ----------------------------------------------------------------------------
# The committed configurations
# ----------------------------------------------------------------------------

def test_every_committed_sweep_row_is_replayed_by_exactly_one_configuration():
    assert sweep_partition(sorted(SIGNOFF.glob("*.toml"))) == []


def test_the_sweep_configuration_replays_no_row_at_5_ps_and_every_row_from_10_ps():
    found = replayed(SIGNOFF / "sweep.toml")
    _, rows = common.read_table(ROOT / SWEEP)
    five = [line for line, row in rows if float(row["tau_f_ps"]) == 5]
    assert len(five) == 120 and not [line for line in five if (SWEEP, line) in found]
    assert len(found) == len(rows) - len(five) == 720


# ----------------------------------------------------------------------------
# Configurations that break the partition
# ----------------------------------------------------------------------------

def test_5_ps_row_whose_supply_row_qcrit_leaves_out_fails_and_names_the_row(tmp_path):
    root = project_copy(tmp_path)
    rewrite(root / "signoff" / "qcrit.toml", 'name    = "tt_025C_1v56"', 'name    = "tt_025C_1v57"')
    rewrite(root / "signoff" / "qcrit.toml", "vdd     = 1.56", "vdd     = 1.57")
    problems = sweep_partition(sorted((root / "signoff").glob("*.toml")), root)
    assert problems and all(" 1.56 V 5 ps is replayed by no configuration" in line for line in problems)
    assert len(problems) == 40


def test_10_ps_row_left_out_of_the_sweep_configuration_fails_and_names_the_row(tmp_path):
    root = project_copy(tmp_path)
    rewrite(root / "signoff" / "sweep.toml", "--least-tau-f 10", "--least-tau-f 15")
    problems = sweep_partition(sorted((root / "signoff").glob("*.toml")), root)
    assert problems and all(" 10 ps is replayed by no configuration" in line for line in problems)
    assert len(problems) == 120


def test_5_ps_row_replayed_by_both_configurations_fails_and_names_both(tmp_path):
    root = project_copy(tmp_path)
    rewrite(root / "signoff" / "sweep.toml", " --least-tau-f 10", "")
    problems = sweep_partition(sorted((root / "signoff").glob("*.toml")), root)
    assert len(problems) == 120
    assert "5 ps is replayed by sweep at tt_025C_1v80, qcrit at tt_025C_1v80" in problems[0]


def test_5_ps_row_that_differs_from_its_supply_row_fails(tmp_path):
    root = project_copy(tmp_path)
    columns, rows = common.read_table(root / SWEEP)
    line, row = next((line, row) for line, row in rows if row["tau_f_ps"] == "5")
    text = (root / SWEEP).read_text().splitlines()
    text[line - 1] = text[line - 1].replace(row["deck_sha"], "0" * 64)
    (root / SWEEP).write_text("\n".join(text) + "\n")
    problems = sweep_partition(sorted((root / "signoff").glob("*.toml")), root)
    assert len(problems) == 1 and problems[0].startswith(f"{SWEEP}:{line} ")


def test_garbled_least_fall_time_in_a_bench_command_fails():
    with pytest.raises(SystemExit):
        replay.arguments(["--cell", "x", "--table", "t.csv", "--netlist-kind", "extracted",
                          "--least-tau-f", "ten"])


def test_missing_sweep_table_fails(tmp_path):
    root = project_copy(tmp_path)
    (root / SWEEP).unlink()
    with pytest.raises(common.TableError):
        sweep_partition(sorted((root / "signoff").glob("*.toml")), root)
