# ----------------------------------------------------------------------------
# test_heldout_set.py: the SET held-out bench and second simulations
# ----------------------------------------------------------------------------

import csv
import importlib.util
import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT

SCRIPT = ROOT / "replay" / "heldout_set.py"
sys.path.insert(0, str(ROOT / "replay"))
spec   = importlib.util.spec_from_file_location("heldout_set_bench", SCRIPT)
bench  = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
import replay_set  # noqa: E402

HELDOUT   = ROOT / "results" / "set_heldout.csv"
MODEL     = ROOT / "results" / "set_model_table.json"
EXTRACTED = ROOT / "build" / "extracted"


def heldout_rows(**match) -> list[dict]:
    if not HELDOUT.is_file():
        pytest.fail(f"{HELDOUT} is missing; it is a committed table")
    with open(HELDOUT, newline="") as handle:
        return [row for row in csv.DictReader(handle) if all(row[key] == value for key, value in match.items())]


def kit_header() -> str:
    root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/ngspice/models"
    return f".lib {root}/cornerMOSlv.lib mos_tt\n.temp 25\n"


def netlist_of(*cells: str) -> str:
    for cell in cells:
        if shutil.which("ngspice") is None or not (EXTRACTED / f"{cell}.spice").is_file():
            pytest.fail(f"ngspice or the extracted {cell} is missing; run make set-netlists")
    return "\n".join((EXTRACTED / f"{cell}.spice").read_text() for cell in dict.fromkeys(cells))


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("t_direct, agrees", [
    (400.0, True), (403.99, True), (404.01, False), (395.99, False),   # 1% of 400 ps
    (None, False),
])
def test_direct_width_is_held_to_its_row_within_one_percent(t_direct, agrees):
    assert bench.table_agrees({"pulse": "1", "width_ps": "400.00"}, t_direct) is agrees


@pytest.mark.parametrize("t_direct, agrees", [(50.99, True), (51.01, False), (49.01, True), (48.99, False)])
def test_direct_width_is_held_to_its_row_within_one_picosecond(t_direct, agrees):
    assert bench.table_agrees({"pulse": "1", "width_ps": "50.00"}, t_direct) is agrees


def test_row_without_a_pulse_wants_none():
    assert bench.table_agrees({"pulse": "0", "width_ps": "0.00"}, None)
    assert not bench.table_agrees({"pulse": "0", "width_ps": "0.00"}, 3.0)


def test_bench_bound_is_one_point_two_times_the_model_bound():
    # 1.2 * max(5% of 100 ps, 2 ps) = 6 ps
    assert bench.ratio_of(105.99, 100.0) <= bench.BENCH_BOUND < bench.ratio_of(106.01, 100.0)
    assert bench.ratio_of(93.99, 100.0) > bench.BENCH_BOUND >= bench.ratio_of(94.01, 100.0)


def test_garbled_or_wrong_form_model_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"form": "paper", "entries": []}))
    with pytest.raises(bench.BenchError, match="not a table-form model file"):
        bench.read_entries(path)
    path.write_text(json.dumps({"form": "table", "entries": [{"gate": "inv"}]}))
    with pytest.raises(bench.BenchError, match="lacks a field"):
        bench.read_entries(path)


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_each_bench_names_every_cell_of_its_gate_and_the_load():
    config = tomllib.loads((ROOT / "signoff" / "set_model.toml").read_text())
    assert [corner["name"] for corner in config["corner"]] == ["tt_025C_1v11", "tt_025C_1v17"]
    assert [corner["vdd"] for corner in config["corner"]] == [1.11, 1.17]
    cells = {"inv": {"sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8"},
             "nand2": {"sg13g2_nand2_1", "sg13g2_nand2_2", "sg13g2_inv_1"},
             "nor2": {"sg13g2_nor2_1", "sg13g2_nor2_2", "sg13g2_inv_1"}}
    for entry in config["bench"]:
        gate = entry["name"].removeprefix("heldout_")
        assert set(entry["cell"]) == cells[gate] and f"--gate {gate} " in entry["command"]
    floors = {row["name"]: row.get("min") for row in config["spec"]}
    assert floors == {**{f"set_model_misses_{gate}": None for gate in cells},
                      **{f"set_model_table_misses_{gate}": None for gate in cells},
                      "set_model_points_inv": 8, "set_model_points_nand2": 12, "set_model_points_nor2": 16}


def test_bench_points_of_each_gate_fill_the_floors_at_both_corners():
    for corner in ("tt_025C_1v11", "tt_025C_1v17"):
        rows = heldout_rows(design=f"bench {corner}", source="reservoir")
        assert {gate: sum(row["gate"] == gate for row in rows) for gate in ("inv", "nand2", "nor2")} == \
            {"inv": 8, "nand2": 16, "nor2": 16}


# ----------------------------------------------------------------------------
# The bench in ngspice
# ----------------------------------------------------------------------------

def play(tmp_path: Path, row: dict, model: Path) -> dict:
    """The script on one bench row, with the kit's .lib lines and the extracted cells, as signoff runs it."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "header.spice").write_text(kit_header())
    (tmp_path / "cells.spice").write_text(netlist_of(row["cell"], "sg13g2_inv_1"))
    with open(HELDOUT, newline="") as handle:
        columns = csv.DictReader(handle).fieldnames
    with open(tmp_path / "h.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerow(row)
    corner = row["design"].removeprefix("bench ")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_VDD=row["vdd_v"], SIGNOFF_TEMP="25", SIGNOFF_PROCESS="tt", SIGNOFF_CORNER=corner)
    result = subprocess.run([sys.executable, str(SCRIPT), "--gate", row["gate"], "--table", str(tmp_path / "h.csv"),
                             "--model", str(model)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.ngspice
def test_committed_entry_passes_and_its_copy_with_doubled_widths_is_a_miss(tmp_path):
    row = next(row for row in heldout_rows(cell="sg13g2_inv_1", source="reservoir") if row["design"].startswith("bench"))
    figures = play(tmp_path / "own", row, MODEL)
    assert (figures["set_model_points"], figures["set_model_misses"], figures["set_model_table_misses"]) == (1, 0, 0)

    document = json.loads(MODEL.read_text())
    for entry in document["entries"]:
        for drive in entry["drives"].values():
            for knots in drive["knots"]:
                for knot in knots:
                    knot[1] *= 2
    doubled = tmp_path / "doubled.json"
    doubled.write_text(json.dumps(document))
    figures = play(tmp_path / "doubled", row, doubled)
    assert (figures["set_model_points"], figures["set_model_misses"], figures["set_model_table_misses"]) == (1, 1, 0)


# ----------------------------------------------------------------------------
# Second simulation of a held-out width of each source
# ----------------------------------------------------------------------------

def second_width(row: dict, source: str, tmp_path: Path, vector=None, level=None) -> float:
    cell = row["cell"]
    own = dict(row, vector=vector or row["vector"], level=str(level if level is not None else row["level"]),
               strike="nmos" if (level if level is not None else int(row["level"])) == 1 else "pmos")
    strike = replay_set.row_strike(own, cell, float(row["q_dep_fc"]), source)
    found = replay_set.simulate(strike, source, tmp_path, kit_header(), netlist_of(cell, "sg13g2_inv_1"),
                                float(row["vdd_v"]))
    return found.width_ps


@pytest.mark.ngspice
def test_held_out_width_of_each_source_against_a_second_simulation(tmp_path):
    """sg13g2_inv_1 held out: both sources at the same point repeat the table within 1 ps or 1%, which a
    factor of 2 or the strike at the other drains would break."""
    rows = [row for row in heldout_rows(cell="sg13g2_inv_1", design="held-out", vector="A=0")]
    if not rows:
        pytest.fail("the held-out table has no sg13g2_inv_1 point with its output high")
    point = rows[0]
    for source in ("reservoir", "double-exponential"):
        [row] = [one for one in rows if (one["let"], one["vdd_v"], one["source"]) ==
                 (point["let"], point["vdd_v"], source)]
        written = float(row["width_ps"])
        again = second_width(row, source, tmp_path / source)
        limit = max(1.0, 0.01 * written)
        assert abs(again - written) <= limit
        assert abs(2 * written - written) > limit
    swapped = second_width(point, "reservoir", tmp_path / "swapped", vector="A=1", level=0)
    assert abs(swapped - float(point["width_ps"])) > max(1.0, 0.01 * float(point["width_ps"]))
