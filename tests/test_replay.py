# ----------------------------------------------------------------------------
# test_replay.py: tests of the Qcrit replay bench
# ----------------------------------------------------------------------------

import csv
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "replay" / "replay.py"
CASES  = ROOT / "tests" / "cases"
CELL   = "sky130_fd_sc_hd__dfxtp_1"

spec   = importlib.util.spec_from_file_location("replay_bench", SCRIPT)
replay = importlib.util.module_from_spec(spec)
sys.modules["replay_bench"] = replay
spec.loader.exec_module(replay)
common = sys.modules["common"]

SUBCKT = """\
* two storage nets of the slave latch and the output
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB
+ VPB VPWR Q
X0 Q a_1059_315 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 VPWR a_891_413 a_1059_315 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X21 VGND a_891_413 a_1059_315 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 CLK VGND 1.946e-17
.ends
"""

LATCH = """\
.subckt sky130_fd_sc_hd__dlxtn_1 D GATE_N VGND VNB VPB VPWR Q
X0 Q a_560_47 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 a_560_47 a_711_307 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""

ROW = {
    "cell": CELL, "loop": "slave", "role": "slave.q", "net": "a_891_413", "partner_net": "a_1059_315",
    "state": "1", "strike": "nmos", "vector": "CLK=0 D=0", "netlist": "extracted", "process": "tt",
    "temp_c": "25", "vdd_v": "1.80", "tau_r_ps": "0.05", "tau_f_ps": "5", "load_pin": "Q",
    "load_ff": "5", "qcrit_fc": "7.101", "q_low_fc": "7.0939", "q_high_fc": "7.1083",
    "q_delivered_fc": "", "deck_sha": "",
}

CORNER     = replay.Corner("tt_025C_1v80", "tt", 25.0, 1.80)
CORNER_LOW = replay.Corner("tt_025C_1v28", "tt", 25.0, 1.28)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def cell():
    return common.read_cell(SUBCKT, CELL)


def row(**changes):
    return dict(ROW, **changes)


def write_table(path: Path, rows, columns=None) -> Path:
    columns = columns or list(ROW)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    return path


class Latch:
    """Stands in for ngspice: a node upsets above its true Qcrit, settled after a set stop."""

    def __init__(self, true_fc=None, settles_at=None, delivered_share=1.0, vdd=1.80):
        self.true_fc         = true_fc or {}
        self.settles_at      = settles_at or {}
        self.delivered_share = delivered_share
        self.vdd             = vdd
        self.calls           = []

    def __call__(self, runs, stop):
        self.calls.append((stop, [run.name for run in runs]))
        found = {}
        for run in runs:
            state  = run.replay.state
            true   = self.true_fc.get(run.replay.line, run.replay.qcrit * 1e15) * 1e-15
            upset  = run.charge > true
            starts = (state * self.vdd, (1 - state) * self.vdd)
            ends   = tuple(self.vdd - level for level in starts) if upset else starts
            if stop < self.settles_at.get(run.replay.line, 0):
                ends = (self.vdd / 2, self.vdd / 2)
            crossings = (0.3e-9, 0.35e-9) if upset else (None, None)
            found[run.name] = replay.Measured(run.charge * self.delivered_share, crossings, ends)
        return found


def measured(ends, crossings=(None, None)):
    return replay.Measured(7e-15, crossings, ends)


def outcome(verdict, charge_fc, delivered_fc):
    return replay.Outcome(verdict, charge_fc * 1e-15, delivered_fc * 1e-15, 2e-9)


# ----------------------------------------------------------------------------
# Delivered charge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share", [1.004, 0.996])
def test_delivery_within_half_percent_passes(share):
    assert replay.judge(outcome("held", 7.0, 7.0 * share), outcome("upset", 7.3, 7.3)) == ""
    assert replay.judge(outcome("held", 7.0, 7.0), outcome("upset", 7.3, 7.3 * share)) == ""


@pytest.mark.parametrize("share", [1.006, 0.994])
def test_delivery_beyond_half_percent_is_a_miss(share):
    reason = replay.judge(outcome("held", 7.0, 7.0 * share), outcome("upset", 7.3, 7.3))
    assert "0.60% off" in reason
    reason = replay.judge(outcome("held", 7.0, 7.0), outcome("upset", 7.3, 7.3 * share))
    assert "0.60% off" in reason


def test_delivery_miss_counts_in_the_table(tmp_path):
    table  = write_table(tmp_path / "table.csv", [row()])
    report = replay.replay_table(table, cell(), CORNER, "extracted", Latch(delivered_share=1.006))
    assert (report.rows, report.misses) == (1, 1)
    assert "off" in report.lines[0]["reason"]


# ----------------------------------------------------------------------------
# Verdict rule
# ----------------------------------------------------------------------------

def test_last_crossing_more_than_a_nanosecond_before_the_end_is_settled():
    found = measured((0.0, 1.8), crossings=(0.9e-9, 0.95e-9))
    assert replay.verdict(1, 1.8, 2e-9, found) == "upset"


def test_last_crossing_within_the_last_nanosecond_is_not_settled():
    found = measured((0.0, 1.8), crossings=(1.1e-9, 0.5e-9))
    assert replay.verdict(1, 1.8, 2e-9, found) is None
    found = measured((0.0, 1.8), crossings=(0.5e-9, 1.1e-9))
    assert replay.verdict(1, 1.8, 2e-9, found) is None


@pytest.mark.parametrize("state, ends, expected", [
    (1, (1.8, 0.0), "held"),
    (1, (0.0, 1.8), "upset"),
    (0, (0.0, 1.8), "held"),
    (0, (1.8, 0.0), "upset"),
    (1, (0.0, 0.0), None),
    (1, (1.8, 1.8), None),
    (1, (1.8, 0.9), None),
    (1, (1.5, 0.0), None),
    (1, (2.1, 0.0), None),
    (0, (-0.2, 1.8), None),
])
def test_verdict(state, ends, expected):
    assert replay.verdict(state, 1.8, 2e-9, measured(ends)) == expected


def test_end_within_ten_percent_of_a_rail_counts_as_railed():
    assert replay.verdict(1, 1.8, 2e-9, measured((1.63, 0.17))) == "held"


def test_held_run_that_upsets_and_upset_run_that_holds_are_misses():
    assert "upset at 0.98 x Qcrit" in replay.judge(outcome("upset", 7.0, 7.0), outcome("upset", 7.3, 7.3))
    assert "held at 1.02 x Qcrit" in replay.judge(outcome("held", 7.0, 7.0), outcome("held", 7.3, 7.3))
    assert "unsettled" in replay.judge(outcome("held", 7.0, 7.0), outcome("unsettled", 7.3, 7.3))


# ----------------------------------------------------------------------------
# Doubling the stop
# ----------------------------------------------------------------------------

def test_unsettled_runs_are_rerun_alone_with_doubled_stops(tmp_path):
    table = write_table(tmp_path / "table.csv", [row(), row(qcrit_fc="7.2")])
    latch = Latch(settles_at={3: 8e-9})
    report = replay.replay_table(table, cell(), CORNER, "extracted", latch)
    assert (report.rows, report.misses) == (2, 0)
    assert [stop for stop, _ in latch.calls] == pytest.approx([2e-9, 4e-9, 8e-9])
    assert latch.calls[1][1] == ["r1lo", "r1hi"]
    assert [line["held_stop_ns"] for line in report.lines] == ["2", "8"]


def test_run_still_unsettled_at_512_ns_is_a_miss(tmp_path):
    table = write_table(tmp_path / "table.csv", [row()])
    latch = Latch(settles_at={2: 1.0})
    report = replay.replay_table(table, cell(), CORNER, "extracted", latch)
    assert [stop for stop, _ in latch.calls] == pytest.approx([2e-9 * 2 ** k for k in range(9)])
    assert (report.rows, report.misses) == (1, 1)
    assert report.lines[0]["held_verdict"] == "unsettled"
    assert report.lines[0]["upset_stop_ns"] == "512"


def test_run_that_settles_at_512_ns_is_judged(tmp_path):
    table = write_table(tmp_path / "table.csv", [row()])
    latch = Latch(settles_at={2: 512e-9})
    report = replay.replay_table(table, cell(), CORNER, "extracted", latch)
    assert (report.rows, report.misses) == (1, 0)
    assert report.lines[0]["held_stop_ns"] == "512"


@pytest.mark.parametrize("late_first", [True, False])
def test_rows_settling_at_different_stops_in_either_order(tmp_path, late_first):
    late, early = row(qcrit_fc="5.0"), row(qcrit_fc="9.0")
    rows  = [late, early] if late_first else [early, late]
    table = write_table(tmp_path / "table.csv", rows)
    late_line = 2 if late_first else 3
    report = replay.replay_table(table, cell(), CORNER, "extracted", Latch(settles_at={late_line: 16e-9}))
    stops = {line["qcrit_fc"]: (line["held_stop_ns"], line["upset_stop_ns"]) for line in report.lines}
    assert stops == {"5.0": ("16", "16"), "9.0": ("2", "2")}
    assert report.misses == 0


@pytest.mark.parametrize("bad_first", [True, False])
def test_miss_stays_with_its_row_in_either_order(tmp_path, bad_first):
    good, bad = row(qcrit_fc="7.101"), row(qcrit_fc="8.521")
    rows  = [bad, good] if bad_first else [good, bad]
    table = write_table(tmp_path / "table.csv", rows)
    true  = {2: 7.101, 3: 7.101}
    report = replay.replay_table(table, cell(), CORNER, "extracted", Latch(true_fc=true))
    assert (report.rows, report.misses) == (2, 1)
    outcomes = {line["qcrit_fc"]: line["outcome"] for line in report.lines}
    assert outcomes == {"7.101": "pass", "8.521": "miss"}


# ----------------------------------------------------------------------------
# Table rows that are misses
# ----------------------------------------------------------------------------

def replay_rows(tmp_path, rows, columns=None, corner=CORNER, kind="extracted"):
    table = write_table(tmp_path / "table.csv", rows, columns)
    latch = Latch(vdd=corner.vdd)
    return replay.replay_table(table, cell(), corner, kind, latch), latch


def test_real_row_passes(tmp_path):
    report, latch = replay_rows(tmp_path, [row()])
    assert (report.rows, report.misses) == (1, 0)
    assert len(latch.calls) == 1


def test_plain_row_on_the_extracted_netlist_is_a_miss(tmp_path):
    report, latch = replay_rows(tmp_path, [row(netlist="plain")])
    assert (report.rows, report.misses) == (1, 1)
    assert "plain" in report.lines[0]["reason"]
    assert latch.calls == []


def test_plain_row_on_the_plain_netlist_is_replayed(tmp_path):
    report, _ = replay_rows(tmp_path, [row(netlist="plain")], kind="plain")
    assert (report.rows, report.misses) == (1, 0)


@pytest.mark.parametrize("column", ["qcrit_fc", "tau_f_ps", "partner_net", "vector", "load_pin"])
def test_missing_column_is_a_miss(tmp_path, column):
    columns = [name for name in ROW if name != column]
    report, _ = replay_rows(tmp_path, [row(), row(state="0", strike="pmos")], columns)
    assert (report.rows, report.misses) == (2, 2)
    assert column in report.lines[0]["reason"]


def test_missing_column_that_selects_rows_is_one_miss(tmp_path):
    columns = [name for name in ROW if name != "vdd_v"]
    report, _ = replay_rows(tmp_path, [row(), row()], columns)
    assert (report.rows, report.misses) == (0, 1)


@pytest.mark.parametrize("column, text", [
    ("qcrit_fc", "7.1x"), ("qcrit_fc", "nan"), ("qcrit_fc", "inf"), ("qcrit_fc", ""),
    ("qcrit_fc", "-7.1"), ("tau_r_ps", "abc"), ("tau_f_ps", "0.01"), ("load_ff", "nan"),
    ("state", "2"), ("state", "high"), ("strike", "both"), ("netlist", "rc"),
    ("vector", "CLK=0"), ("vector", "CLK=0 D=2"), ("vector", "CLK=0 D=0 E=1"), ("vector", "CLK=0 CLK=0 D=0"),
    ("load_pin", "D"), ("load_pin", "VPWR"), ("net", "a_1_1"), ("partner_net", "VGND"),
    ("partner_net", "a_891_413"), ("vdd_v", "1.8x"), ("temp_c", "nan"),
])
def test_unreadable_value_is_a_miss(tmp_path, column, text):
    report, latch = replay_rows(tmp_path, [row(**{column: text}), row()])
    assert (report.rows, report.misses) == (2, 1)
    assert report.lines[0]["outcome"] == "miss"
    assert report.lines[1]["outcome"] == "pass"
    assert [name for name in latch.calls[0][1]] == ["r0lo", "r0hi"]


@pytest.mark.parametrize("state, strike", [("1", "pmos"), ("0", "nmos")])
def test_state_and_strike_that_disagree_are_a_miss(tmp_path, state, strike):
    report, _ = replay_rows(tmp_path, [row(state=state, strike=strike)])
    assert (report.rows, report.misses) == (1, 1)
    assert "does not go with" in report.lines[0]["reason"]


def test_pmos_strike_on_a_node_at_zero_passes(tmp_path):
    report, _ = replay_rows(tmp_path, [row(state="0", strike="pmos", qcrit_fc="5.327", vdd_v="1.28")],
                            corner=CORNER_LOW)
    assert (report.rows, report.misses) == (1, 0)


def test_missing_table_file_is_one_miss(tmp_path):
    report = replay.replay_table(tmp_path / "absent.csv", cell(), CORNER, "extracted", Latch())
    assert (report.rows, report.misses) == (0, 1)


@pytest.mark.parametrize("text", ["", "\n\n", ",,,\n"])
def test_table_without_header_is_one_miss(tmp_path, text):
    table = tmp_path / "table.csv"
    table.write_text(text)
    report = replay.replay_table(table, cell(), CORNER, "extracted", Latch())
    assert (report.rows, report.misses) == (0, 1)


def test_binary_table_is_one_miss(tmp_path):
    table = tmp_path / "table.csv"
    table.write_bytes(b"\xff\xfe\x00\x81cell\x00")
    report = replay.replay_table(table, cell(), CORNER, "extracted", Latch())
    assert (report.rows, report.misses) == (0, 1)


def test_table_with_header_only_has_no_rows(tmp_path):
    report, latch = replay_rows(tmp_path, [])
    assert (report.rows, report.misses) == (0, 0)
    assert latch.calls == []


def test_columns_are_read_by_name(tmp_path):
    columns = list(reversed(list(ROW)))
    report, _ = replay_rows(tmp_path, [row()], columns)
    assert (report.rows, report.misses) == (1, 0)


# ----------------------------------------------------------------------------
# Selecting rows of the corner
# ----------------------------------------------------------------------------

def test_rows_of_other_supply_temperature_process_and_cell_are_not_counted(tmp_path):
    rows = [
        row(),
        row(vdd_v="1.28"),
        row(vdd_v="1.800002"),
        row(temp_c="125"),
        row(process="ss"),
        row(cell="sky130_fd_sc_hd__dfxtp_2"),
        row(cell="sky130_fd_sc_hd__dfxtp_2", qcrit_fc="7.1x"),
        row(vdd_v="1.8000005", temp_c="25.0"),
    ]
    report, latch = replay_rows(tmp_path, rows)
    assert (report.rows, report.misses) == (2, 0)
    assert [line["line"] for line in report.lines] == [2, 9]
    assert len(latch.calls[0][1]) == 4


def test_row_of_this_cell_with_unreadable_supply_is_counted_as_a_miss(tmp_path):
    report, _ = replay_rows(tmp_path, [row(vdd_v="1.8x"), row(vdd_v="1.8x", temp_c="125")])
    assert (report.rows, report.misses) == (1, 1)
    assert "vdd_v" in report.lines[0]["reason"]


# ----------------------------------------------------------------------------
# Rows left to another configuration
# ----------------------------------------------------------------------------

def test_rows_below_the_least_fall_time_are_left_out_and_the_rest_replayed(tmp_path, capsys):
    rows = [row(tau_f_ps="5"), row(tau_f_ps="9.999"), row(tau_f_ps="10"), row(tau_f_ps="50")]
    table = write_table(tmp_path / "table.csv", rows)
    report = replay.replay_table(table, cell(), CORNER, "extracted", Latch(vdd=CORNER.vdd), 10.0)
    assert (report.rows, report.misses) == (2, 0)
    assert [line["line"] for line in report.lines] == [4, 5]
    assert "2 rows below tau_f 10 ps are played back by another configuration" in capsys.readouterr().err


def test_row_whose_fall_time_cannot_be_read_is_kept_and_a_miss(tmp_path):
    table = write_table(tmp_path / "table.csv", [row(tau_f_ps="1x"), row(tau_f_ps="5")])
    report = replay.replay_table(table, cell(), CORNER, "extracted", Latch(vdd=CORNER.vdd), 10.0)
    assert (report.rows, report.misses) == (1, 1)
    assert "tau_f_ps" in report.lines[0]["reason"]


def test_without_a_least_fall_time_every_row_is_replayed(tmp_path):
    report, _ = replay_rows(tmp_path, [row(tau_f_ps="5"), row(tau_f_ps="10")])
    assert report.rows == 2


# ----------------------------------------------------------------------------
# Netlist and deck
# ----------------------------------------------------------------------------

def test_port_order_comes_from_the_subckt_line():
    assert cell().ports == ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
    latch = common.read_cell(LATCH, "sky130_fd_sc_hd__dlxtn_1")
    assert latch.ports == ("D", "GATE_N", "VGND", "VNB", "VPB", "VPWR", "Q")
    assert latch.signals == ("D", "GATE_N", "Q")
    assert {"a_560_47", "a_711_307", "q"} <= latch.nets


def test_netlist_without_the_cell_is_a_bench_error():
    with pytest.raises(replay.BenchError):
        common.read_cell(LATCH, CELL)


def test_forced_points():
    points   = replay.forced_points(5e-12)
    strike   = points[:-40]
    fine     = [strike[index + 1] - strike[index] for index in range(12)]
    coarse   = [strike[index + 1] - strike[index] for index in range(12, len(strike) - 1)]
    recovery = [b - a for a, b in zip(points[-41:], points[-40:])]
    assert points[0] == pytest.approx(0.1e-9)
    assert fine == pytest.approx([25e-15] * 12)
    assert coarse == pytest.approx([0.5e-12] * len(coarse))
    assert strike[-1] <= 0.1e-9 + 25e-12 < strike[-1] + 0.5e-12
    assert recovery == pytest.approx([5e-12] * 40)
    assert points[-1] == pytest.approx(strike[-1] + 200e-12)


def test_recovery_points_follow_a_long_fall_time():
    points = replay.forced_points(50e-12)
    assert points[-41] <= 0.1e-9 + 250e-12 < points[-41] + 5e-12
    assert points[-1] == pytest.approx(points[-41] + 200e-12)


def deck_for(share=0.98, **changes):
    bench = replay.Bench(CORNER, Path("header.spice"), Path("cells.spice"), Path("."))
    parsed = replay.parse_row(2, row(**changes), cell(), "extracted")
    return replay.render(replay.Run("r0lo", parsed, share), 2e-9, cell(), bench)


def test_deck_for_an_nmos_strike():
    deck = deck_for()
    source = re.search(r"Istrike strike 0 EXP\(0 (\S+) 1e-10 5e-14 1e-10 5e-12\)", deck)
    assert float(source.group(1)) == pytest.approx(0.98 * 7.101e-15 / (5e-12 - 0.05e-12), rel=1e-9)
    assert "Xdut clk d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_1" in deck
    assert "Vsense xdut.a_891_413 strike 0" in deck
    assert ".ic v(xdut.a_891_413)=1.8 v(xdut.a_1059_315)=0" in deck
    assert "Cload q 0 5e-15" in deck
    assert "tran 1e-11 2e-09" in deck
    assert "meas tran qdel integ i(vsense) from=0 to=2e-09" in deck
    assert "meas tran cross_b when v(xdut.a_1059_315)=0.9 cross=LAST" in deck
    assert deck.count("Xdut") == 1 and deck.count("Istrike") == 1


def test_held_and_upset_checks_are_separate_decks_with_their_own_charge():
    held, upset = deck_for(0.98), deck_for(1.02)
    amplitudes = [float(re.search(r"Istrike strike 0 EXP\(0 (\S+) ", deck).group(1)) for deck in (held, upset)]
    assert amplitudes[1] / amplitudes[0] == pytest.approx(1.02 / 0.98, rel=1e-9)


def test_step_ceiling_reaches_the_transient():
    bench  = replay.Bench(CORNER, Path("header.spice"), Path("cells.spice"), Path("."))
    parsed = replay.parse_row(2, row(), cell(), "extracted")
    deck   = replay.render(replay.Run("r0lo", parsed, 0.98), 2e-9, cell(), bench, max_step=1e-12)
    assert "tran 1e-11 2e-09 0 1e-12\n" in deck
    assert "tran 1e-11 2e-09\n" in deck_for()


@pytest.mark.parametrize("text", ["0", "-1", "nan", "fast"])
def test_step_ceiling_that_is_not_a_positive_number_is_refused(text, capsys):
    with pytest.raises(SystemExit):
        replay.arguments(["--cell", CELL, "--table", "t.csv", "--netlist-kind", "extracted", "--max-step", text])
    assert "--max-step" in capsys.readouterr().err


def test_deck_for_a_pmos_strike_on_the_output_port():
    deck = deck_for(net="Q", partner_net="a_1059_315", state="0", strike="pmos")
    assert "Vsense strike q 0" in deck
    assert "Istrike vpwr strike EXP(" in deck
    assert ".ic v(q)=0 v(xdut.a_1059_315)=1.8" in deck


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

OUTPUT = """\
replay_tend = 2.000000000000e-09
qdel                =  6.96156e-15 from=  0.00000e+00 to=  2.00000e-09
 meas tran cross_b when v(xdut.a_1059_315)=0.9 cross=last failed!
qdel = 6.961560000000e-15
cross_a = 2.921229000000e-10
cross_b = -1.00000000000e+00
end_a = 1.799754956116e+00
end_b = 3.584785720684e-06
replay: done
Error: measure  cross_b  when(WHEN) : out of interval
"""


def runs_of_one_row():
    parsed = replay.parse_row(2, row(), cell(), "extracted")
    return [replay.Run("r0lo", parsed, 0.98)]


def test_output_is_read():
    found = replay.parse_output(OUTPUT, 2e-9)
    assert found.delivered == pytest.approx(6.96156e-15)
    assert found.crossings == (pytest.approx(2.921229e-10), None)
    assert found.ends == (pytest.approx(1.799754956116), pytest.approx(3.584785720684e-06))
    assert replay.verdict(1, 1.8, 2e-9, found) == "held"


@pytest.mark.parametrize("change", [
    ("replay_tend = 2.000000000000e-09", "replay_tend = 1.400000000000e-09"),
    ("replay: done", ""),
    ("end_b = 3.584785720684e-06", ""),
    ("replay: done", "doAnalyses: TRAN:  Timestep too small; time = 1e-10\nreplay: done"),
    ("replay: done", "Error: no such vector xdut.a_1\nreplay: done"),
])
def test_failed_simulation_is_a_bench_error(change):
    with pytest.raises(replay.BenchError):
        replay.parse_output(OUTPUT.replace(*change), 2e-9)


def test_missing_ngspice_is_a_bench_error(tmp_path):
    bench = replay.Bench(CORNER, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    simulate = replay.Ngspice(cell(), bench, binary="no-such-ngspice-here")
    with pytest.raises(replay.BenchError):
        simulate(runs_of_one_row(), 2e-9)


FAKE_NGSPICE = """\
#!/bin/sh
# Stands in for ngspice: logs the deck it was given and prints a held run.
echo "$PWD $(grep -c '^Xdut ' "$2") $(grep -o 'EXP(0 [^ ]*' "$2")" >> "$CALLS"
cat <<'END'
replay_tend = 2.000000000000e-09
qdel = 6.9e-15
cross_a = -1
cross_b = -1
end_a = 1.8
end_b = 0.0
replay: done
END
"""


def test_every_check_is_a_deck_and_an_ngspice_run_of_its_own(tmp_path, monkeypatch):
    binary, calls = tmp_path / "ngspice", tmp_path / "calls.txt"
    binary.write_text(FAKE_NGSPICE)
    binary.chmod(0o755)
    monkeypatch.setenv("CALLS", str(calls))
    bench = replay.Bench(CORNER, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")
    parsed = [replay.parse_row(line, row(qcrit_fc=q), cell(), "extracted") for line, q in ((2, "7.1"), (3, "9.3"))]
    runs = [replay.Run(f"r{i}{end}", one, share) for i, one in enumerate(parsed)
            for end, share in (("lo", 0.98), ("hi", 1.02))]
    simulate = replay.Ngspice(cell(), bench, binary=str(binary), jobs=2)
    found = simulate(runs, 2e-9)

    logged = [line.split() for line in calls.read_text().splitlines()]
    assert sorted(found) == sorted(run.name for run in runs)
    assert simulate.decks == 4
    assert len({folder for folder, *_ in logged}) == 4
    assert all(copies == "1" for _, copies, _, _ in logged)
    amplitudes = sorted(float(amplitude) for *_, amplitude in logged)
    expected = sorted(run.charge / (5e-12 - 0.05e-12) for run in runs)
    assert amplitudes == pytest.approx(expected, rel=1e-8)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def signoff_environment(tmp_path, header_text=".temp 25\n", netlist_text=SUBCKT, vdd="1.8"):
    header, netlist, folder = tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run"
    header.write_text(header_text)
    netlist.write_text(netlist_text)
    return dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, SIGNOFF_TEMP="25", SIGNOFF_PROCESS="tt",
                SIGNOFF_CORNER=f"tt_025C_{vdd.replace('.', 'v')}")


def run_script(environment, table, kind="extracted"):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--cell", CELL, "--table", str(table), "--netlist-kind", kind],
        cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(stdout: str) -> dict[str, int]:
    found = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = int(value)
    return found


def test_missing_table_prints_one_miss_and_exits_zero(tmp_path):
    environment = signoff_environment(tmp_path)
    result = run_script(environment, tmp_path / "absent.csv")
    assert result.returncode == 0
    assert figures(result.stdout) == {"de_rows": 0, "de_misses": 1}
    assert "absent.csv" in result.stderr
    with open(tmp_path / "run" / "replay_de.csv") as handle:
        assert [line["outcome"] for line in csv.DictReader(handle)] == ["miss"]


def test_plain_row_prints_a_miss_without_simulating(tmp_path):
    environment = signoff_environment(tmp_path)
    table = write_table(tmp_path / "table.csv", [row(netlist="plain")])
    result = run_script(environment, table)
    assert result.returncode == 0
    assert figures(result.stdout) == {"de_rows": 1, "de_misses": 1}
    assert "line 2" in result.stderr
    assert not list((tmp_path / "run").glob("*.sp"))


def test_jobs_below_one_are_refused(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--cell", CELL, "--table", "t.csv", "--netlist-kind", "extracted",
         "--jobs", "0"], cwd=ROOT, env=signoff_environment(tmp_path), capture_output=True, text=True)
    assert result.returncode == 2
    assert "must be at least 1" in result.stderr


def test_missing_environment_exits_non_zero(tmp_path):
    environment = signoff_environment(tmp_path)
    del environment["SIGNOFF_HEADER"]
    result = run_script(environment, CASES / "replay_dfxtp_1.csv")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_HEADER" in result.stderr


@pytest.mark.ngspice
def test_simulation_that_fails_exits_non_zero(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    environment = signoff_environment(tmp_path)
    result = run_script(environment, CASES / "replay_dfxtp_1.csv")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ngspice" in result.stderr


# ----------------------------------------------------------------------------
# Replays in ngspice
# ----------------------------------------------------------------------------

def kit_environment(tmp_path):
    pdk = os.environ.get("PDK_ROOT", "")
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    extracted = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not pdk or not library.is_file():
        pytest.fail("the sky130A models are not under $PDK_ROOT")
    if not extracted.is_file():
        pytest.fail(f"no extracted netlist at build/extracted/{CELL}.spice; run make netlists")
    header = f'.lib "{library}" tt\n.temp 25\n.param vdd=1.8\n'
    return signoff_environment(tmp_path, header, extracted.read_text())


@pytest.mark.ngspice
def test_real_slave_row_replays_clean(tmp_path):
    environment = kit_environment(tmp_path)
    result = run_script(environment, CASES / "replay_dfxtp_1.csv")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"de_rows": 1, "de_misses": 0}
    with open(tmp_path / "run" / "replay_de.csv") as handle:
        lines = list(csv.DictReader(handle))
    assert [(line["held_verdict"], line["upset_verdict"]) for line in lines] == [("held", "upset")]
    assert float(lines[0]["held_delivered_fc"]) == pytest.approx(0.98 * 7.101, rel=5e-3)


@pytest.mark.ngspice
def test_qcrit_twenty_percent_high_is_a_miss(tmp_path):
    environment = kit_environment(tmp_path)
    table = write_table(tmp_path / "table.csv", [row(qcrit_fc=f"{7.101 * 1.2:.4f}")])
    result = run_script(environment, table)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"de_rows": 1, "de_misses": 1}
    assert "upset at 0.98 x Qcrit" in result.stderr


def plain_environment(tmp_path):
    """The kit's plain subcircuit of dfxtp_1 as signoff gives it without parasitics, nets ending in '#'."""
    pdk = Path(os.environ.get("PDK_ROOT", ""))
    library = pdk / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    spice = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if shutil.which("ngspice") is None or not library.is_file() or not spice.is_file():
        pytest.fail("ngspice or the sky130A models and plain SPICE under $PDK_ROOT are missing")
    lines, inside = [], False
    for line in spice.read_text().splitlines():
        inside = inside or line.startswith(f".subckt {CELL} ")
        if inside:
            lines.append(line)
            if line.startswith(".ends"):
                break
    assert any("a_891_413#" in line for line in lines)
    header = f'.lib "{library}" tt\n.temp 25\n.param vdd=1.8\n'
    return signoff_environment(tmp_path, header, "\n".join(lines) + "\n")


def test_table_net_resolves_to_the_kit_s_net_with_its_hash():
    cell = common.read_cell(".subckt c A Q VGND VNB VPB VPWR\nX0 Q a_1# VGND VNB n w=1 l=1\n"
                            "X1 a_1# A a_2# VNB n w=1 l=1\n.ends\n", "c")
    assert common.netlist_net("a_1", cell) == "a_1#"
    assert common.netlist_net("Q", cell) == "Q"
    assert common.netlist_net("a_3", cell) is None and common.netlist_net("", cell) is None


@pytest.mark.ngspice
def test_real_plain_row_replays_clean_on_the_kit_s_plain_spice(tmp_path):
    """dfxtp_1 slave.q (stored 1) at 1.80 V of results/qcrit_de_plain.csv, as `make plain` wrote it,
    copied unchanged into tests/cases/replay_plain_dfxtp_1.csv."""
    result = run_script(plain_environment(tmp_path), CASES / "replay_plain_dfxtp_1.csv", kind="plain")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"de_rows": 1, "de_misses": 0}, result.stderr
