# ----------------------------------------------------------------------------
# test_heldout.py: tests of the held-out bench of the model files
# ----------------------------------------------------------------------------

import csv
import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "replay" / "heldout.py"

spec  = importlib.util.spec_from_file_location("heldout_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
sys.modules["heldout_bench"] = bench
spec.loader.exec_module(bench)
replay = sys.modules["replay"]
common = sys.modules["common"]

CELL = "sky130_fd_sc_hd__dfxtp_1"
SUBCKT = """\
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 Q a_1059_315 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 VPWR a_891_413 a_1059_315 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X21 VGND a_891_413 a_1059_315 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""
CORNER = bench.Corner("tt_n35C_1v30", "tt", -35.0, 1.30)

ROW = {
    "family": "dfxtp", "drive": "1", "design": "bench tt_n35C_1v30", "cell": CELL, "loop": "slave",
    "role": "slave.q", "net": "a_891_413", "partner_net": "a_1059_315", "state": "1", "strike": "nmos",
    "vector": "CLK=0 D=0", "netlist": "extracted", "process": "tt", "temp_c": "-35", "vdd_v": "1.300",
    "tau_r_ps": "0.05", "tau_f_ps": "29.49", "load_pin": "Q", "load_ff": "12.66", "qcrit_fc": "5.338",
}

ENTRY = {
    "family": "dfxtp", "role": "slave.q", "state": 1, "strike": "nmos", "space": "q",
    "ranges": {"drive": [1, 4], "load": [1, 50], "vdd": [1.28, 1.8], "temp": [-40, 125], "tau_f": [5, 50]},
    "nominal_value": 7.0,
    "terms": [{"parameters": ["vdd"], "knots": [[1.28, 1.8]], "values": [-2.0, 0.0]},
              {"parameters": ["vdd", "tau_f"], "knots": [[1.28, 1.8], [5, 50]], "values": [[0, 0.4], [0, 0]]}],
}


def cell():
    return common.read_cell(SUBCKT, CELL)


class Latch:
    """Stands in for ngspice: every node upsets above true_fc, settles at once, delivers a share of its charge."""

    def __init__(self, true_fc=5.3, delivered_share=1.0, settles=True):
        self.true_fc, self.delivered_share, self.settles = true_fc, delivered_share, settles
        self.charges = []

    def upsets(self, charge):
        return charge > self.true_fc * 1e-15

    def __call__(self, runs, stop):
        found = {}
        for run in runs:
            self.charges.append(run.charge * 1e15)
            upset  = self.upsets(run.charge)
            starts = (1.30, 0.0)
            ends   = (0.0, 1.30) if upset else starts
            if not self.settles:
                ends = (0.65, 0.65)
            found[run.name] = replay.Measured(run.charge * self.delivered_share,
                                              (0.3e-9, 0.35e-9) if upset else (None, None), ends)
        return found


class Rows(Latch):
    """A latch with a threshold of its own for each search, told by the index in the run's name; counts the runs
    of every call and keeps their names."""

    def __init__(self, *true_fc):
        super().__init__()
        self.thresholds, self.calls, self.names = true_fc, [], []

    def __call__(self, runs, stop):
        self.calls.append(len(runs))
        found = {}
        for run in runs:
            self.names.append(run.name)
            self.true_fc = self.thresholds[int(re.match(r"p(\d+)", run.name).group(1))]
            found.update(Latch.__call__(self, [run], stop))
        return found


class Slow(Latch):
    """A latch that settles only from a stop of its own for each run, in ns by the run's name (2 ns for a name not
    listed); keeps the stops in ns that each run was simulated at."""

    def __init__(self, needs, true_fc=5.3):
        super().__init__(true_fc=true_fc)
        self.needs, self.stops = needs, {}

    def __call__(self, runs, stop):
        found = Latch.__call__(self, runs, stop)
        for run in runs:
            self.stops.setdefault(run.name, []).append(round(stop * 1e9, 6))
            if stop * 1e9 < self.needs.get(run.name, 2) * (1 - 1e-9):
                found[run.name] = replay.Measured(found[run.name].delivered, (None, None), (0.65, 0.65))
        return found


class Edge(Latch):
    """A latch whose threshold is a charge in C, so that a run can lie exactly on it; that run holds."""

    def __init__(self, true_c):
        super().__init__(true_fc=true_c * 1e15)
        self.true_c = true_c

    def upsets(self, charge):
        return charge > self.true_c


def searches(count=1):
    return [bench.Search(index + 2, ROW, bench.parse_row(index + 2, ROW, cell(), "extracted")) for index in range(count)]


def table_searches(*tables_c):
    return [bench.Search(index + 2, ROW, bench.parse_row(index + 2, ROW, cell(), "extracted"), table)
            for index, table in enumerate(tables_c)]


def write_files(tmp_path, rows=(ROW,), entries=(ENTRY,), form="pairs", columns=tuple(ROW)):
    table = tmp_path / "heldout.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(columns), extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    models = tmp_path / f"model_{form}.json"
    models.write_text(json.dumps({"form": form, "entries": list(entries)}))
    return table, models


# ----------------------------------------------------------------------------
# Direct bisection
# ----------------------------------------------------------------------------

def test_bisection_brackets_the_threshold_within_the_study_resolution():
    found = searches()
    latch = Latch(true_fc=5.3)
    bench.bisect(found, 1.30, latch)
    [search] = found
    assert search.low * 1e15 < 5.3 <= search.high * 1e15
    assert search.high / search.low <= (1000 / 0.05) ** (1 / 2 ** 13) * (1 + 1e-9)
    assert latch.charges[0] == pytest.approx(0.05) and len(latch.charges) == 14


def test_threshold_above_the_last_halving_needs_the_upper_end():
    found, latch = searches(), Latch(true_fc=999.9)
    bench.bisect(found, 1.30, latch)
    assert latch.charges[-1] == pytest.approx(1000.0) and len(latch.charges) == 15
    assert found[0].high == pytest.approx(1000e-15)


@pytest.mark.parametrize("latch, message", [
    (Latch(true_fc=1200.0), "no upset up to 1000 fC"),
    (Latch(true_fc=0.01), "upset at 0.05 fC"),
    (Latch(delivered_share=1.006), "delivered"),
    (Latch(delivered_share=0.994), "delivered"),
    (Latch(settles=False), "unsettled"),
])
def test_bisection_without_a_value_stops_the_bench(latch, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.bisect(searches(), 1.30, latch)


def test_delivery_within_half_a_percent_is_taken():
    found = searches()
    bench.bisect(found, 1.30, Latch(delivered_share=1.004))
    assert found[0].low * 1e15 < 5.3 <= found[0].high * 1e15


def test_points_with_unequal_thresholds_keep_their_own_brackets_in_either_order():
    class Two(Latch):
        def __call__(self, runs, stop):
            found = {}
            for run in runs:
                self.true_fc = 5.0 if run.name.startswith("p0") else 9.0
                found.update(Latch.__call__(self, [run], stop))
            return found
    found = searches(2)
    bench.bisect(found, 1.30, Two())
    assert found[0].low * 1e15 < 5.0 <= found[0].high * 1e15
    assert found[1].low * 1e15 < 9.0 <= found[1].high * 1e15


# ----------------------------------------------------------------------------
# Narrow start from the table
# ----------------------------------------------------------------------------

def test_table_bracket_narrows_to_the_full_width_in_seven_runs():
    found, latch = table_searches(5.338e-15), Latch(true_fc=5.3)
    bench.bisect(found, 1.30, latch)
    [search] = found
    assert search.start == "table" and bench.TABLE_HALVINGS == 5 and len(latch.charges) == 7
    assert latch.charges[:2] == pytest.approx([5.338 / 1.01, 5.338 * 1.01], rel=1e-12)
    assert math.log(search.high / search.low) <= math.log(1000 / 0.05) / 2 ** 13
    assert search.low * 1e15 < 5.3 <= search.high * 1e15
    assert search.low < search.qcrit < search.high

    full = searches()
    bench.bisect(full, 1.30, Latch(true_fc=5.3))
    assert abs(math.log(search.qcrit / full[0].qcrit)) <= math.log(1000 / 0.05) / 2 ** 13


def test_table_starts_and_fallbacks_share_each_round_of_runs():
    """The four ends in one call, then a halving of each search a call while both run; no run name twice."""
    found, latch = table_searches(5.338e-15, 18e-15), Rows(5.3, 9.0)
    bench.bisect(found, 1.30, latch)
    assert [search.start for search in found] == ["table", "full"]
    assert latch.calls == [4] + [2] * 5 + [1] * 9
    assert len(set(latch.names)) == len(latch.names) == 7 + 16


@pytest.mark.parametrize("shares", [(2.0, 0.5), (0.5, 2.0)])
def test_table_value_twice_off_falls_back_to_the_full_bisection(shares):
    thresholds = (5.0, 9.0)
    found, latch = table_searches(*(share * true * 1e-15 for share, true in zip(shares, thresholds))), Rows(*thresholds)
    bench.bisect(found, 1.30, latch)
    full = searches(2)
    bench.bisect(full, 1.30, Rows(*thresholds))
    assert [search.start for search in found] == ["full", "full"] and len(latch.charges) == 2 * (2 + 14)
    for search, own in zip(found, full):
        assert (search.low, search.high, search.qcrit) == (own.low, own.high, own.qcrit)
    assert found[0].low * 1e15 < 5.0 <= found[0].high * 1e15
    assert found[1].low * 1e15 < 9.0 <= found[1].high * 1e15


@pytest.mark.parametrize("threshold, start", [
    (math.nextafter(5.338e-15 / 1.01, 0), "full"),
    (5.338e-15 / 1.01, "table"),
    (math.nextafter(5.338e-15 * 1.01, 0), "table"),
    (5.338e-15 * 1.01, "full"),
])
def test_bracket_end_on_the_threshold_holds_and_one_just_past_it_falls_back(threshold, start):
    """A run exactly at the threshold holds, so the low end may sit on it and the high end may not."""
    found, latch = table_searches(5.338e-15), Edge(threshold)
    bench.bisect(found, 1.30, latch)
    [search] = found
    assert search.start == start and len(latch.charges) == (7 if start == "table" else 16)
    assert search.low <= threshold < search.high
    if start == "full":
        full = searches()
        bench.bisect(full, 1.30, Edge(threshold))
        assert (search.low, search.high) == (full[0].low, full[0].high)


@pytest.mark.parametrize("text", [None, "", "n/a", "0", "-5.338", "nan", "inf", "0.04", "2000"])
def test_table_value_that_cannot_start_gives_none(text):
    assert bench.table_charge(dict(ROW, qcrit_fc=text)) is None


def test_table_value_is_read_in_coulombs():
    assert bench.table_charge(ROW) == pytest.approx(5.338e-15, rel=1e-12)


@pytest.mark.parametrize("change", [
    lambda row: row.pop("qcrit_fc"),
    lambda row: row.update(qcrit_fc=""),
    lambda row: row.update(qcrit_fc="n/a"),
    lambda row: row.update(qcrit_fc="0"),
    lambda row: row.update(qcrit_fc="-5.338"),
])
def test_unread_table_value_is_bisected_in_full_and_judged_on_the_direct_value(tmp_path, change):
    """The row is measured from 0.05 fC as before; a model 10 times below the direct Qcrit fails its ratio."""
    row = dict(ROW)
    change(row)
    table, models = write_files(tmp_path, rows=[row], columns=list(row))
    latch = Latch(true_fc=50.0)
    figures, [line] = bench.run_bench(table, [models], cell(), CORNER, latch)
    assert line["start"] == "full" and latch.charges[0] == pytest.approx(0.05) and len(latch.charges) == 14
    assert float(line["q_low_fc"]) < 50.0 <= float(line["q_high_fc"])
    assert figures["pairs"][0] > 1


def test_bench_line_names_the_start_of_its_row(tmp_path):
    wrong = dict(ROW, tau_f_ps="29.5", qcrit_fc="10.7")
    table, models = write_files(tmp_path, rows=[ROW, wrong])
    _, lines = bench.run_bench(table, [models], cell(), CORNER, Latch(true_fc=5.3))
    assert [line["start"] for line in lines] == ["table", "full"]
    assert float(lines[1]["q_low_fc"]) < 5.3 <= float(lines[1]["q_high_fc"])


# ----------------------------------------------------------------------------
# Starting stop
# ----------------------------------------------------------------------------

def test_later_runs_start_at_the_stop_the_last_run_settled_at():
    """Runs that need 2, 8, 8 and 32 ns: each doubles from the stop its last run needed, and the rest take 32 ns."""
    found, latch = searches(), Slow({"p0k0": 2, "p0k1": 8, "p0k2": 8, "p0k3": 32})
    bench.bisect(found, 1.30, latch)
    assert [latch.stops[f"p0k{step}"] for step in range(4)] == [[2], [2, 4, 8], [8], [8, 16, 32]]
    assert all(latch.stops[f"p0k{step}"] == [32] for step in range(4, 14))
    assert found[0].stops == pytest.approx([2e-9, 8e-9, 8e-9] + [32e-9] * 11)
    assert found[0].low * 1e15 < 5.3 <= found[0].high * 1e15


def test_table_start_takes_the_longer_stop_of_its_two_ends(tmp_path):
    table, models = write_files(tmp_path)
    latch = Slow({"p0t0lo": 2, "p0t0hi": 8, "p0t1": 8, "p0t2": 32})
    _, [line] = bench.run_bench(table, [models], cell(), CORNER, latch)
    assert latch.stops["p0t0lo"] == [2] and latch.stops["p0t0hi"] == [2, 4, 8]
    assert latch.stops["p0t1"] == [8] and latch.stops["p0t2"] == [8, 16, 32] and latch.stops["p0t3"] == [32]
    assert line["start"] == "table" and line["stops_ns"] == "2 8 8 32 32 32 32"


def test_same_verdicts_and_stops_as_the_replay_settle_from_the_first_stop():
    runs  = [bench.Run(f"p0k{step}", bench.replace(searches()[0].base, qcrit=charge * 1e-15), 1.0)
             for step, charge in enumerate((1.0, 5.0, 5.6, 9.0))]
    needs = {"p0k1": 16, "p0k2": 64, "p0k3": 4}
    own   = bench.settle_from([(run, bench.FIRST_STOP_S) for run in runs], 1.30, Slow(needs))
    assert own == replay.settle(runs, 1.30, Slow(needs))
    assert [own[run.name].verdict for run in runs] == ["held", "held", "upset", "upset"]


def test_stop_doubling_limit_is_counted_from_the_first_stop():
    """A run that needs the last stop reaches it in eight doublings; the runs after it start there, and no run
    goes past it."""
    found, latch = searches(), Slow({"p0k1": 512})
    bench.bisect(found, 1.30, latch)
    assert bench.LAST_STOP_S == pytest.approx(512e-9) and latch.stops["p0k1"] == [2 * 2 ** k for k in range(9)]
    assert all(latch.stops[f"p0k{step}"] == [512] for step in range(2, 14))
    assert max(max(stops) for stops in latch.stops.values()) == 512


@pytest.mark.parametrize("needs, name, stops", [
    ({"p0k1": 1024}, "p0k1", [2 * 2 ** k for k in range(9)]),
    ({"p0k1": 512, "p0k2": 1024}, "p0k2", [512]),
])
def test_run_unsettled_at_the_last_stop_stops_the_bench(needs, name, stops):
    """Unsettled after doubling from 2 ns, and unsettled when it starts at the last stop itself."""
    latch = Slow(needs)
    with pytest.raises(bench.BenchError, match="unsettled at the last stop, 512 ns"):
        bench.bisect(searches(), 1.30, latch)
    assert latch.stops[name] == stops


@pytest.mark.parametrize("stop, doubling", [(0.5e-9, 0), (2e-9, 0), (3e-9, 0), (4e-9, 1), (512e-9, 8), (4e-6, 8)])
def test_starting_stop_stays_within_the_first_and_last_stops(stop, doubling):
    assert bench.stop_doubling(stop) == doubling


def test_run_never_starts_below_the_first_stop_or_past_the_last():
    base  = searches()[0].base
    runs  = [bench.Run(name, bench.replace(base, qcrit=5.0e-15), 1.0) for name in ("p0k1", "p1k1")]
    latch = Slow({})
    found = bench.settle_from([(runs[0], 0.5e-9), (runs[1], 4e-6)], 1.30, latch)
    assert latch.stops == {"p0k1": [2], "p1k1": [512]}
    assert [found[run.name].stop for run in runs] == pytest.approx([2e-9, 512e-9])


def test_rows_keep_starting_stops_of_their_own():
    """The first row's slow run leaves the second row at 2 ns."""
    found, latch = searches(2), Slow({"p0k1": 32})
    bench.bisect(found, 1.30, latch)
    assert all(latch.stops[f"p0k{step}"] == [32] for step in range(2, 14))
    assert all(latch.stops[f"p1k{step}"] == [2] for step in range(14))
    assert found[1].stops == pytest.approx([2e-9] * 14)


# ----------------------------------------------------------------------------
# Model evaluation
# ----------------------------------------------------------------------------

def test_model_value_against_a_hand_calculation(tmp_path):
    _, models = write_files(tmp_path)
    _, [entry] = bench.read_models(models)
    # 1.30 V lies 0.02 / 0.52 up from 1.28 V, 29.49 ps 24.49 / 45 up from 5 ps:
    # 7 - 2 * (1 - 0.02 / 0.52) + 0.4 * (1 - 0.02 / 0.52) * 24.49 / 45
    share = 0.02 / 0.52
    hand  = 7 - 2 * (1 - share) + 0.4 * (1 - share) * 24.49 / 45
    point = {"drive": 1, "load": 12.66, "vdd": 1.30, "temp": -35.0, "tau_f": 29.49}
    assert bench.model_value(entry, point) == pytest.approx(hand, abs=1e-12)


@pytest.mark.parametrize("space, back", [("ln_q", math.exp), ("q_per_vdd", lambda total: total * 1.30)])
def test_model_value_in_the_third_form_spaces_is_taken_back_to_q(tmp_path, space, back):
    """The same sum read as ln Q and as Q / VDD: exp of it, and it times the point's VDD."""
    entry = dict(json.loads(json.dumps(ENTRY)), space=space, nominal_value=2.0)
    _, models = write_files(tmp_path, entries=[entry])
    _, [read] = bench.read_models(models)
    share = 0.02 / 0.52
    total = 2 - 2 * (1 - share) + 0.4 * (1 - share) * 24.49 / 45
    point = {"drive": 1, "load": 12.66, "vdd": 1.30, "temp": -35.0, "tau_f": 29.49}
    assert bench.model_value(read, point) == pytest.approx(back(total), rel=1e-12)


@pytest.mark.parametrize("name, value", [("vdd", 1.279999), ("tau_f", 50.0001), ("drive", 8)])
def test_point_outside_a_range_stops_the_bench(tmp_path, name, value):
    _, models = write_files(tmp_path)
    _, [entry] = bench.read_models(models)
    point = {"drive": 1, "load": 12.66, "vdd": 1.30, "temp": -35.0, "tau_f": 29.49, name: value}
    with pytest.raises(bench.BenchError, match="outside"):
        bench.model_value(entry, point)


@pytest.mark.parametrize("change", [
    lambda entry: entry.pop("nominal_value"),
    lambda entry: entry.update(nominal_value="7"),
    lambda entry: entry["terms"][0].update(parameters=["width"]),
    lambda entry: entry["ranges"].pop("temp"),
    lambda entry: entry.pop("space"),
    lambda entry: entry.update(space="log_q"),
])
def test_garbled_model_file_stops_the_bench(tmp_path, change):
    entry = json.loads(json.dumps(ENTRY))
    change(entry)
    _, models = write_files(tmp_path, entries=[entry])
    with pytest.raises(bench.BenchError, match="cannot be read|not a finite number|is not one of"):
        bench.read_models(models)


def test_missing_model_file_stops_the_bench(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot be read"):
        bench.read_models(tmp_path / "none.json")


# ----------------------------------------------------------------------------
# Rows, figures and the script
# ----------------------------------------------------------------------------

def test_bench_rows_of_written_nodes_only_each_form_counted(tmp_path):
    seed_two = dict(ROW, design="held-out")
    other    = dict(ROW, role="slave.qb", net="a_1059_315", partner_net="a_891_413")
    table, models = write_files(tmp_path, rows=[ROW, seed_two, other])
    (tmp_path / "single").mkdir()
    _, single = write_files(tmp_path / "single", entries=[], form="single")
    figures, lines = bench.run_bench(table, [single, models], cell(), CORNER, Latch(true_fc=5.3))
    assert len(figures["single"]) == 0 and len(figures["pairs"]) == 1
    [line] = lines
    expected = 7 - 2 * (1 - 0.02 / 0.52) + 0.4 * (1 - 0.02 / 0.52) * 24.49 / 45
    assert float(line["q_model_fc"]) == pytest.approx(expected, rel=1e-5)
    assert figures["pairs"][0] == pytest.approx(abs(expected - float(line["q_direct_fc"])) /
                                                max(0.05 * float(line["q_direct_fc"]), 0.2), rel=1e-3)


def test_row_that_cannot_be_replayed_stops_the_bench(tmp_path):
    table, models = write_files(tmp_path, rows=[dict(ROW, vector="CLK=0")])
    with pytest.raises(bench.BenchError, match="undriven"):
        bench.run_bench(table, [models], cell(), CORNER, Latch())


def signoff_environment(tmp_path, header=".temp -35\n", netlist=SUBCKT):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(netlist)
    return dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path / "run"),
                SIGNOFF_VDD="1.3", SIGNOFF_TEMP="-35", SIGNOFF_PROCESS="tt", SIGNOFF_CORNER="tt_n35C_1v30")


def test_script_without_the_signoff_environment_exits_non_zero(tmp_path):
    table, models = write_files(tmp_path)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT), "--cell", CELL, "--table", str(table), "--model",
                             str(models)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 2 and "SIGNOFF_" in result.stderr


@pytest.mark.ngspice
def test_bench_row_measured_afresh_gives_the_committed_qcrit(tmp_path, kit):
    """The first bench row of dfxtp_1 slave.q (stored 1) at tt_n35C_1v30, bisected by the script on the
    kit's models and the extracted netlist; the direct value must equal the committed row within the bracket.
    The header carries the tt section's own lines, as signoff's does, since the .lib line takes 10 s a run."""
    from siqra.kit import section_text
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if shutil.which("ngspice") is None or not netlist.is_file():
        pytest.fail("ngspice or the extracted dfxtp_1 netlist is missing")
    library = kit.model_library
    with open(ROOT / "results" / "model_heldout.csv", newline="") as handle:
        row = next(one for one in csv.DictReader(handle) if (one["cell"], one["role"], one["state"], one["design"])
                   == (CELL, "slave.q", "1", "bench tt_n35C_1v30"))
    table, models = write_files(tmp_path, rows=[row], entries=[ENTRY])
    header = section_text(library, "tt", str(library.parent)) + "\n.temp -35\n"
    environment = signoff_environment(tmp_path, header=header, netlist=netlist.read_text())
    result = subprocess.run([sys.executable, str(SCRIPT), "--cell", CELL, "--table", str(table), "--model",
                             str(models)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "model_rows_pairs = 1" in result.stdout
    with open(tmp_path / "run" / "heldout.csv", newline="") as handle:
        [line] = list(csv.DictReader(handle))
    low, high = float(line["q_low_fc"]), float(line["q_high_fc"])
    assert line["start"] == "table"
    assert low <= float(row["qcrit_fc"]) * 1.0006 and float(row["qcrit_fc"]) / 1.0006 <= high
    assert math.isclose(float(line["q_direct_fc"]), float(row["qcrit_fc"]), rel_tol=2e-3)
