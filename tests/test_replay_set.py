# ----------------------------------------------------------------------------
# test_replay_set.py: the SET replay bench on committed rows and their faults
# ----------------------------------------------------------------------------

import csv
import importlib.util
import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT

SCRIPT = ROOT / "replay" / "replay_set.py"
spec   = importlib.util.spec_from_file_location("replay_set_bench", SCRIPT)
bench  = importlib.util.module_from_spec(spec)
sys.path.insert(0, str(ROOT / "replay"))
spec.loader.exec_module(bench)

TRAINING   = ROOT / "results" / "set_training.csv"
THRESHOLDS = ROOT / "results" / "set_threshold.csv"
EXTRACTED  = ROOT / "build" / "extracted"


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def found(crossings=2, width_ps=400.0) -> "bench.Measured":
    return bench.Measured(crossings, 1e-9, 1e-9 + width_ps * 1e-12, 0.0, 0.0, 100.0, 100.0, 4e-9)


def check(kind="width", pulse="1", width="400.00") -> "bench.Check":
    strike = bench.Strike("sg13g2_inv_1", (("A", 0),), 1, "reservoir", 100.0)
    return bench.Check("t.csv", 2, {"pulse": pulse, "width_ps": width}, kind, strike)


@pytest.mark.parametrize("replayed, outcome", [
    (403.99, "pass"),    # 1% of 400 ps is 4 ps, above 1 ps
    (404.01, "miss"),
    (396.01, "pass"),
    (395.99, "miss"),
])
def test_wide_pulse_is_held_to_one_percent_on_both_sides(replayed, outcome):
    assert bench.judge(check(), found(width_ps=replayed))[0] == outcome


@pytest.mark.parametrize("replayed, outcome", [(50.99, "pass"), (51.01, "miss"), (49.01, "pass"), (48.99, "miss")])
def test_narrow_pulse_is_held_to_one_picosecond_on_both_sides(replayed, outcome):
    assert bench.judge(check(width="50.00"), found(width_ps=replayed))[0] == outcome


def test_no_pulse_row_that_crosses_and_pulse_row_that_does_not_are_misses():
    assert bench.judge(check(pulse="0", width="0.00"), found(crossings=2))[0] == "miss"
    assert bench.judge(check(pulse="0", width="0.00"), found(crossings=0))[0] == "pass"
    assert bench.judge(check(), found(crossings=0))[0] == "miss"


def test_threshold_checks_want_no_crossing_below_and_one_above():
    assert bench.judge(check("below"), found(crossings=0))[0] == "pass"
    assert bench.judge(check("below"), found(crossings=2))[0] == "miss"
    assert bench.judge(check("above"), found(crossings=2))[0] == "pass"
    assert bench.judge(check("above"), found(crossings=0))[0] == "miss"


@pytest.mark.parametrize("row, message", [
    ({"vector": "A=2", "level": "1", "strike": "nmos"}, "cannot be read"),
    ({"vector": "A=0", "level": "1", "strike": "pmos"}, "does not fit output level"),
    ({"vector": "", "level": "1", "strike": "nmos"}, "cannot be read"),
])
def test_garbled_row_fails(row, message):
    with pytest.raises(bench.RowError, match=message):
        bench.row_strike(row, "sg13g2_inv_1", 100.0, "reservoir")


def test_unknown_source_or_non_positive_charge_fails():
    row = {"vector": "A=0", "level": "1", "strike": "nmos"}
    with pytest.raises(bench.RowError, match="source"):
        bench.row_strike(row, "sg13g2_inv_1", 100.0, "exp")
    with pytest.raises(bench.RowError, match="not positive"):
        bench.row_strike(row, "sg13g2_inv_1", 0.0, "reservoir")


def test_long_pulse_is_judged_on_its_charge_only_once_settled(monkeypatch, tmp_path):
    """At 4 ns the pulse has not returned and the reservoir holds 80 fC of 400 fC; at 8 ns it is back and
    all of it has arrived. A settled run 0.6% short is void."""
    strike = bench.Strike("sg13g2_nor2_1", (("A", 0), ("B", 0)), 1, "reservoir", 400.0)
    outputs = iter([(1, 320.0, 4e-9), (2, 400.0, 8e-9)])

    def fake(output, stop, where):
        crossings, collected, own = next(outputs)
        back = 0.0 if crossings == 1 else 1.08
        return bench.Measured(crossings, 1e-9, 3e-9, back, back, collected, collected, own)

    monkeypatch.setattr(bench, "run_folder", lambda folder, text: "")
    monkeypatch.setattr(bench, "deck", lambda *args: "")
    monkeypatch.setattr(bench, "measured", fake)
    found = bench.simulate(strike, "c0", tmp_path, "", "", 1.08)
    assert found.stop == 8e-9
    outputs = iter([(2, 397.5, 4e-9)])
    with pytest.raises(bench.BenchError, match="397.5 fC of 400 fC arrived"):
        bench.simulate(strike, "c1", tmp_path, "", "", 1.08)


# ----------------------------------------------------------------------------
# Reading a run's output
# ----------------------------------------------------------------------------

PRINTED = ("first = 1.0e-09\nlast = 1.4e-09\ncrossings = 2\nback = 0\ntail = 0\ndelivered = 1e-13\n"
           "collected = 100\nreplay_tend = {end}\nreplay_set: done\n")


def test_run_that_reached_its_stop_is_read(tmp_path):
    found = bench.measured(PRINTED.format(end="4e-09"), 4e-9, tmp_path)
    assert found.width_ps == pytest.approx(400.0) and found.collected_fc == 100.0


def test_run_that_stopped_within_its_last_nanosecond_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="transient stopped at 3.5e-09 s of 4e-09 s"):
        bench.measured(PRINTED.format(end="3.5e-09"), 4e-9, tmp_path)


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small", "Warning: singular matrix:  check node out",
                                  "Error: no such vector v(out)"])
def test_fatal_word_fails_the_run(tmp_path, line):
    with pytest.raises(bench.BenchError, match="ngspice: "):
        bench.measured(line + "\n" + PRINTED.format(end="4e-09"), 4e-9, tmp_path)


def test_failed_crossing_measurements_of_a_run_without_a_pulse_are_no_fault(tmp_path):
    quiet = ("Error: measure  first  when(WHEN) : out of interval\n"
             " meas tran last when v(out)=5.400000e-01 cross=last failed!\n")
    found = bench.measured(quiet + PRINTED.format(end="4e-09").replace("crossings = 2", "crossings = 0"), 4e-9,
                           tmp_path)
    assert found.crossings == 0 and found.width_ps == 0.0


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_each_bench_names_its_gate_and_the_load_gate():
    config = tomllib.loads((ROOT / "signoff" / "set.toml").read_text())
    assert [corner["name"] for corner in config["corner"]] == ["tt_025C_1v20", "tt_025C_1v14", "tt_025C_1v08"]
    for entry in config["bench"]:
        assert "sg13g2_inv_1" in entry["cell"]
        assert f"--cell {entry['cell'][0]} " in entry["command"]
    assert len(config["bench"]) == len(config["library"]["cells"]) == 8


# ----------------------------------------------------------------------------
# Committed rows in ngspice
# ----------------------------------------------------------------------------

def rows_of(path, **match) -> list[dict]:
    if not path.is_file():
        pytest.fail(f"{path} is missing; it is a committed table")
    with open(path, newline="") as handle:
        return [row for row in csv.DictReader(handle) if all(row[key] == value for key, value in match.items())]


def play(tmp_path, width_rows: list[dict], threshold_rows: list[dict], vdd: str = "1.08") -> tuple:
    """The script on the given rows, with a header of the kit's own .lib lines, as signoff writes it."""
    if shutil.which("ngspice") is None or not (EXTRACTED / "sg13g2_inv_1.spice").is_file():
        pytest.fail("ngspice or the extracted sg13g2_inv_1 is missing; run make set-netlists")
    tmp_path.mkdir(parents=True, exist_ok=True)
    root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/ngspice/models"
    header = f".lib {root}/cornerMOSlv.lib mos_tt\n.temp 25\n"
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text((EXTRACTED / "sg13g2_inv_1.spice").read_text())
    for name, rows, source in (("w.csv", width_rows, TRAINING), ("t.csv", threshold_rows, THRESHOLDS)):
        with open(source, newline="") as handle:
            columns = csv.DictReader(handle).fieldnames
        with open(tmp_path / name, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
            writer.writeheader()
            writer.writerows(rows)
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_VDD=vdd, SIGNOFF_TEMP="25", SIGNOFF_PROCESS="tt", SIGNOFF_CORNER="tt_025C_1v08")
    result = subprocess.run([sys.executable, str(SCRIPT), "--cell", "sg13g2_inv_1", "--table", str(tmp_path / "w.csv"),
                             "--thresholds", str(tmp_path / "t.csv")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return int(figures["set_rows"]), int(figures["set_misses"])


@pytest.mark.ngspice
def test_committed_row_replays_and_its_doubled_width_is_a_miss(tmp_path):
    [row] = rows_of(TRAINING, cell="sg13g2_inv_1", vdd_v="1.0800", let="10", vector="A=0", source="reservoir")
    assert play(tmp_path / "own", [row], []) == (1, 0)
    doubled = dict(row, width_ps=f"{2 * float(row['width_ps']):.2f}")
    assert play(tmp_path / "doubled", [doubled], []) == (1, 1)


@pytest.mark.ngspice
def test_committed_threshold_replays_and_a_factor_of_two_off_is_a_miss(tmp_path):
    [row] = rows_of(THRESHOLDS, cell="sg13g2_inv_1", vdd_v="1.0800", vector="A=0", source="reservoir")
    assert play(tmp_path / "own", [], [row]) == (2, 0)
    for factor in (2.0, 0.5):
        off = dict(row, q_threshold_fc=f"{factor * float(row['q_threshold_fc']):.4g}")
        assert play(tmp_path / f"off{factor}", [], [off]) == (2, 1)


def test_script_without_the_signoff_environment_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT), "--cell", "sg13g2_inv_1", "--table", str(TRAINING),
                             "--thresholds", str(THRESHOLDS)], cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    assert result.returncode == 2 and "SIGNOFF_" in result.stderr
