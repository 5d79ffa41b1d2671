# ----------------------------------------------------------------------------
# test_replay_sc.py: tests of the switched-capacitor replay bench
# ----------------------------------------------------------------------------

import ast
import csv
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
BENCH  = ROOT / "replay"
SCRIPT = BENCH / "replay_sc.py"
CASES  = ROOT / "tests" / "cases"
TABLE  = CASES / "replay_sc_dfxtp_1.csv"
CELL   = "sky130_fd_sc_hd__dfxtp_1"

spec      = importlib.util.spec_from_file_location("replay_sc_bench", SCRIPT)
replay_sc = importlib.util.module_from_spec(spec)
sys.modules["replay_sc_bench"] = replay_sc
spec.loader.exec_module(replay_sc)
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

ROW = {
    "cell": CELL, "loop": "slave", "role": "slave.q", "net": "a_891_413", "partner_net": "a_1059_315",
    "state": "1", "strike": "nmos", "vector": "CLK=0 D=0", "netlist": "extracted", "process": "tt",
    "temp_c": "25", "vdd_v": "1.80", "load_pin": "Q", "load_ff": "5", "vcch_v": "3.3", "csn_ff": "200",
    "switch_w_um": "0.84", "switch_l_um": "0.6", "w_pass_ps": "60.590", "on_pass_ps": "63.81",
    "w_held_ps": "96.590", "on_held_ps": "110.671", "q_held_fc": "10.4503", "w_upset_ps": "97.590",
    "on_upset_ps": "111.839", "q_upset_fc": "10.5683", "qcrit_fc": "10.57", "steps": "20",
    "halvings": "1", "deck_sha": "0" * 64,
}

PMOS_ROW = dict(ROW, state="0", strike="pmos", switch_l_um="2", vdd_v="1.28", w_pass_ps="120.410",
                w_held_ps="250.125", q_held_fc="6.5020", w_upset_ps="251.125", q_upset_fc="6.5510",
                qcrit_fc="6.551")

CORNER     = replay_sc.Corner("tt_025C_1v80", "tt", 25.0, 1.80)
CORNER_LOW = replay_sc.Corner("tt_025C_1v28", "tt", 25.0, 1.28)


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


class Injector:
    """Stands in for ngspice: a node upsets above a set width, settled after a set window."""

    def __init__(self, upset_above_ps=None, settles_at=None, shares=None, vdd=1.80):
        self.upset_above_ps = upset_above_ps or {}
        self.settles_at     = settles_at or {}
        self.shares         = shares or {}
        self.vdd            = vdd
        self.calls          = []

    def __call__(self, runs, window):
        self.calls.append((window, [run.name for run in runs]))
        found = {}
        for run in runs:
            injection = run.injection
            middle    = (injection.w_held_fs + injection.w_upset_fs) / 2000
            upset     = run.width_fs / 1000 > self.upset_above_ps.get(injection.line, middle)
            starts    = (injection.state * self.vdd, (1 - injection.state) * self.vdd)
            ends      = tuple(self.vdd - level for level in starts) if upset else starts
            if window < self.settles_at.get(injection.line, 0):
                ends = (self.vdd / 2, self.vdd / 2)
            crossings = (1.7e-9, 1.9e-9) if upset else (None, None)
            charge    = run.written * self.shares.get(run.check, 1.0)
            found[run.name] = replay_sc.Injected(charge, 110e-12, crossings, ends)
        return found


def outcome(verdict, written_fc, injected_fc, width_ps=96.59):
    return replay_sc.Outcome(verdict, width_ps * 1e-12, written_fc * 1e-15, injected_fc * 1e-15,
                             110e-12, 3.6e-9)


def replay_rows(tmp_path, rows, columns=None, corner=CORNER, kind="extracted", **injector):
    table    = write_table(tmp_path / "table.csv", rows, columns)
    simulate = Injector(vdd=corner.vdd, **injector)
    return replay_sc.replay_table(table, cell(), corner, kind, simulate), simulate


# ----------------------------------------------------------------------------
# Injected charge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share", [1.009, 0.991])
def test_charge_within_one_percent_passes(share):
    assert replay_sc.judge(outcome("held", 10.45, 10.45 * share), outcome("upset", 10.57, 10.57)) == ""
    assert replay_sc.judge(outcome("held", 10.45, 10.45), outcome("upset", 10.57, 10.57 * share)) == ""


@pytest.mark.parametrize("share", [1.011, 0.989])
def test_charge_beyond_one_percent_is_a_miss(share):
    reason = replay_sc.judge(outcome("held", 10.45, 10.45 * share), outcome("upset", 10.57, 10.57))
    assert "at the held width" in reason and "1.10% off" in reason
    reason = replay_sc.judge(outcome("held", 10.45, 10.45), outcome("upset", 10.57, 10.57 * share))
    assert "at the upset width" in reason and "1.10% off" in reason


@pytest.mark.parametrize("check, other", [("held", "upset"), ("upset", "held")])
def test_charge_miss_stays_with_its_width(tmp_path, check, other):
    report, _ = replay_rows(tmp_path, [row()], shares={check: 0.98})
    assert (report.rows, report.misses) == (1, 1)
    reason = report.lines[0]["reason"]
    assert f"at the {check} width" in reason and f"at the {other} width" not in reason
    assert "2.00% off" in reason


def test_charge_off_at_both_widths_names_both(tmp_path):
    report, _ = replay_rows(tmp_path, [row()], shares={"held": 0.5, "upset": 1.5})
    reason = report.lines[0]["reason"]
    assert "50.00% off" in reason and "at the held width" in reason
    assert reason.index("at the held width") < reason.index("at the upset width")


def test_injected_charge_is_written_for_both_widths(tmp_path):
    report, _ = replay_rows(tmp_path, [row()], shares={"held": 1.004, "upset": 0.997})
    line = report.lines[0]
    assert (line["held_injected_fc"], line["upset_injected_fc"]) == ("10.4921", "10.5366")
    assert (line["held_verdict"], line["upset_verdict"], line["outcome"]) == ("held", "upset", "pass")


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def test_held_width_that_upsets_and_upset_width_that_holds_are_misses():
    reason = replay_sc.judge(outcome("upset", 10.45, 10.45), outcome("upset", 10.57, 10.57, 97.59))
    assert "upset at the held width 96.590 ps, expected held" in reason
    reason = replay_sc.judge(outcome("held", 10.45, 10.45), outcome("held", 10.57, 10.57, 97.59))
    assert "held at the upset width 97.590 ps, expected upset" in reason
    assert "unsettled" in replay_sc.judge(outcome("held", 10.45, 10.45), outcome("unsettled", 10.57, 10.57))


@pytest.mark.parametrize("upset_above_ps, expected", [
    (90.0, "upset at the held width"),
    (99.0, "held at the upset width"),
])
def test_node_whose_threshold_lies_outside_the_widths_is_a_miss(tmp_path, upset_above_ps, expected):
    report, _ = replay_rows(tmp_path, [row()], upset_above_ps={2: upset_above_ps})
    assert (report.rows, report.misses) == (1, 1)
    assert expected in report.lines[0]["reason"]


def test_held_and_upset_widths_swapped_is_a_miss(tmp_path):
    report, simulate = replay_rows(tmp_path, [row(w_held_ps="97.590", w_upset_ps="96.590")])
    assert (report.rows, report.misses) == (1, 1)
    assert "is not below w_upset_ps" in report.lines[0]["reason"]
    assert simulate.calls == []


def test_held_and_upset_charges_swapped_is_a_miss(tmp_path):
    report, _ = replay_rows(tmp_path, [row(q_held_fc="10.5683", q_upset_fc="10.4503", qcrit_fc="10.45")],
                            shares={"held": 10.4503 / 10.5683, "upset": 10.5683 / 10.4503})
    assert (report.rows, report.misses) == (1, 1)
    assert "at the held width" in report.lines[0]["reason"]
    assert "at the upset width" in report.lines[0]["reason"]


def test_verdict_is_taken_at_the_stop_after_the_pulse():
    parsed = replay_sc.parse_row(2, row(), cell(), "extracted", 1.8)
    run    = replay_sc.Run("r0upset", parsed, "upset")
    stop   = run.stop(2e-9)
    assert stop == pytest.approx(1.5e-9 + 97.59e-12 + 2e-9)
    settled = replay_sc.Injected(10.5e-15, 111e-12, (stop - 1.01e-9, stop - 1.2e-9), (0.0, 1.8))
    late    = replay_sc.Injected(10.5e-15, 111e-12, (stop - 0.99e-9, stop - 1.2e-9), (0.0, 1.8))
    assert replay_sc.verdict(1, 1.8, stop, settled) == "upset"
    assert replay_sc.verdict(1, 1.8, stop, late) is None


# ----------------------------------------------------------------------------
# Doubling the window
# ----------------------------------------------------------------------------

def test_unsettled_runs_are_rerun_alone_with_doubled_windows(tmp_path):
    report, simulate = replay_rows(tmp_path, [row(), row()], settles_at={3: 8e-9})
    assert (report.rows, report.misses) == (2, 0)
    assert [window for window, _ in simulate.calls] == pytest.approx([2e-9, 4e-9, 8e-9])
    assert simulate.calls[1][1] == ["r1held", "r1upset"]
    assert [line["held_stop_ns"] for line in report.lines] == ["3.59659", "9.59659"]
    assert [line["upset_stop_ns"] for line in report.lines] == ["3.59759", "9.59759"]


def test_run_still_unsettled_after_four_doublings_is_a_miss(tmp_path):
    report, simulate = replay_rows(tmp_path, [row()], settles_at={2: 1.0})
    assert [window for window, _ in simulate.calls] == pytest.approx([2e-9, 4e-9, 8e-9, 16e-9, 32e-9])
    assert (report.rows, report.misses) == (1, 1)
    assert report.lines[0]["held_verdict"] == "unsettled"
    assert report.lines[0]["upset_stop_ns"] == "33.5976"


@pytest.mark.parametrize("late_first", [True, False])
def test_rows_settling_at_different_windows_in_either_order(tmp_path, late_first):
    late, early = row(w_held_ps="96.590"), row(w_held_ps="90.000")
    rows = [late, early] if late_first else [early, late]
    late_line = 2 if late_first else 3
    report, _ = replay_rows(tmp_path, rows, settles_at={late_line: 16e-9})
    stops = {line["w_held_ps"]: line["held_stop_ns"] for line in report.lines}
    assert stops == {"96.590": "17.5966", "90.000": "3.59"}
    assert report.misses == 0


@pytest.mark.parametrize("bad_first", [True, False])
def test_miss_stays_with_its_row_in_either_order(tmp_path, bad_first):
    good, bad = row(), row(w_held_ps="97.500", w_upset_ps="98.500")
    rows = [bad, good] if bad_first else [good, bad]
    report, _ = replay_rows(tmp_path, rows, upset_above_ps={2: 97.09, 3: 97.09})
    assert (report.rows, report.misses) == (2, 1)
    outcomes = {line["w_held_ps"]: line["outcome"] for line in report.lines}
    assert outcomes == {"96.590": "pass", "97.500": "miss"}


# ----------------------------------------------------------------------------
# Table rows that are misses
# ----------------------------------------------------------------------------

def test_real_row_passes(tmp_path):
    report, simulate = replay_rows(tmp_path, [row()])
    assert (report.rows, report.misses) == (1, 0)
    assert simulate.calls == [(2e-9, ["r0held", "r0upset"])]


def test_pmos_row_at_the_low_supply_passes(tmp_path):
    report, _ = replay_rows(tmp_path, [PMOS_ROW], corner=CORNER_LOW)
    assert (report.rows, report.misses) == (1, 0)


def test_plain_row_on_the_extracted_netlist_is_a_miss(tmp_path):
    report, simulate = replay_rows(tmp_path, [row(netlist="plain")])
    assert (report.rows, report.misses) == (1, 1)
    assert "plain" in report.lines[0]["reason"]
    assert simulate.calls == []


def test_plain_row_on_the_plain_netlist_is_replayed(tmp_path):
    report, _ = replay_rows(tmp_path, [row(netlist="plain")], kind="plain")
    assert (report.rows, report.misses) == (1, 0)


@pytest.mark.parametrize("column", ["q_held_fc", "q_upset_fc", "w_held_ps", "w_upset_ps", "w_pass_ps",
                                    "csn_ff", "switch_w_um", "switch_l_um", "vcch_v", "qcrit_fc",
                                    "partner_net", "vector", "load_pin", "load_ff"])
def test_missing_column_is_a_miss(tmp_path, column):
    columns = [name for name in ROW if name != column]
    report, simulate = replay_rows(tmp_path, [row(), PMOS_ROW | {"vdd_v": "1.80"}], columns)
    assert (report.rows, report.misses) == (2, 2)
    assert column in report.lines[0]["reason"]
    assert simulate.calls == []


def test_missing_column_that_selects_rows_is_one_miss(tmp_path):
    columns = [name for name in ROW if name != "temp_c"]
    report, _ = replay_rows(tmp_path, [row(), row()], columns)
    assert (report.rows, report.misses) == (0, 1)


@pytest.mark.parametrize("column, text", [
    ("q_held_fc", "10.45x"), ("q_held_fc", "nan"), ("q_held_fc", ""), ("q_held_fc", "0"),
    ("q_upset_fc", "inf"), ("q_upset_fc", "-10.5683"), ("qcrit_fc", "abc"),
    ("w_held_ps", "96.5905"), ("w_held_ps", "nan"), ("w_upset_ps", ""), ("w_pass_ps", "60.5901"),
    ("w_pass_ps", "1.000"), ("csn_ff", "0"), ("csn_ff", "-200"), ("csn_ff", "inf"),
    ("switch_w_um", "0"), ("switch_l_um", "-0.6"), ("switch_l_um", "x"), ("vcch_v", "nan"),
    ("vcch_v", ""), ("load_ff", "-5"), ("state", "2"), ("strike", "both"), ("netlist", "rc"),
    ("vector", "CLK=0"), ("vector", "CLK=0 D=2"), ("load_pin", "D"), ("net", "a_1_1"),
    ("partner_net", "VGND"), ("partner_net", "a_891_413"), ("vdd_v", "1.8x"), ("temp_c", "nan"),
])
def test_unreadable_value_is_a_miss(tmp_path, column, text):
    report, simulate = replay_rows(tmp_path, [row(**{column: text}), row()])
    assert (report.rows, report.misses) == (2, 1)
    assert report.lines[0]["outcome"] == "miss"
    assert report.lines[1]["outcome"] == "pass"
    assert simulate.calls[0][1] == ["r0held", "r0upset"]


@pytest.mark.parametrize("w_held_ps, outcome", [
    ("60.590", "pass"), ("60.589", "miss"), ("97.589", "pass"), ("97.590", "miss"),
])
def test_held_width_between_w_pass_and_the_upsetting_width(tmp_path, w_held_ps, outcome):
    report, _ = replay_rows(tmp_path, [row(w_held_ps=w_held_ps)], upset_above_ps={2: 97.5895})
    assert report.lines[0]["outcome"] == outcome


@pytest.mark.parametrize("vcch_v, outcome", [("1.28", "miss"), ("1.2801", "pass"), ("1.0", "miss")])
def test_pmos_row_needs_vcch_above_the_supply(tmp_path, vcch_v, outcome):
    report, _ = replay_rows(tmp_path, [dict(PMOS_ROW, vcch_v=vcch_v)], corner=CORNER_LOW)
    assert report.lines[0]["outcome"] == outcome
    if outcome == "miss":
        assert "vcch_v" in report.lines[0]["reason"]


def test_nmos_row_takes_no_vcch_limit(tmp_path):
    report, _ = replay_rows(tmp_path, [row(vcch_v="1.0")])
    assert report.misses == 0


@pytest.mark.parametrize("qcrit_fc, outcome", [
    ("10.57", "pass"), ("10.56", "miss"), ("10.58", "miss"), ("1.057", "miss"), ("10570", "miss"),
])
def test_qcrit_is_the_upsetting_charge_to_four_digits(tmp_path, qcrit_fc, outcome):
    report, _ = replay_rows(tmp_path, [row(qcrit_fc=qcrit_fc)])
    assert report.lines[0]["outcome"] == outcome


@pytest.mark.parametrize("state, strike", [("1", "pmos"), ("0", "nmos")])
def test_state_and_strike_that_disagree_are_a_miss(tmp_path, state, strike):
    report, _ = replay_rows(tmp_path, [row(state=state, strike=strike)])
    assert (report.rows, report.misses) == (1, 1)
    assert "does not go with" in report.lines[0]["reason"]


def test_missing_table_file_is_one_miss(tmp_path):
    report = replay_sc.replay_table(tmp_path / "absent.csv", cell(), CORNER, "extracted", Injector())
    assert (report.rows, report.misses) == (0, 1)


@pytest.mark.parametrize("text", ["", "\n\n", ",,,\n"])
def test_table_without_header_is_one_miss(tmp_path, text):
    table = tmp_path / "table.csv"
    table.write_text(text)
    report = replay_sc.replay_table(table, cell(), CORNER, "extracted", Injector())
    assert (report.rows, report.misses) == (0, 1)


def test_binary_table_is_one_miss(tmp_path):
    table = tmp_path / "table.csv"
    table.write_bytes(b"\xff\xfe\x00\x81cell\x00")
    report = replay_sc.replay_table(table, cell(), CORNER, "extracted", Injector())
    assert (report.rows, report.misses) == (0, 1)


def test_table_with_header_only_has_no_rows(tmp_path):
    report, simulate = replay_rows(tmp_path, [])
    assert (report.rows, report.misses) == (0, 0)
    assert simulate.calls == []


def test_columns_are_read_by_name(tmp_path):
    report, _ = replay_rows(tmp_path, [row()], list(reversed(list(ROW))))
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
        row(cell="sky130_fd_sc_hd__dfxtp_2", q_held_fc="x"),
        row(vdd_v="1.8000005", temp_c="25.0"),
    ]
    report, simulate = replay_rows(tmp_path, rows)
    assert (report.rows, report.misses) == (2, 0)
    assert [line["line"] for line in report.lines] == [2, 9]
    assert len(simulate.calls[0][1]) == 4


def test_row_of_this_cell_with_unreadable_supply_is_counted_as_a_miss(tmp_path):
    report, _ = replay_rows(tmp_path, [row(vdd_v="1.8x"), row(vdd_v="1.8x", temp_c="125")])
    assert (report.rows, report.misses) == (1, 1)
    assert "vdd_v" in report.lines[0]["reason"]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_for(check="held", window=2e-9, corner=CORNER, **changes):
    bench  = replay_sc.Bench(corner, Path("header.spice"), Path("cells.spice"), Path("."))
    parsed = replay_sc.parse_row(2, row(**changes), cell(), "extracted", corner.vdd)
    return replay_sc.render(replay_sc.Run(f"r0{check}", parsed, check), window, cell(), bench)


def test_deck_for_an_nmos_row():
    deck = deck_for()
    for line in (
        '.include "header.spice"',
        '.include "cells.spice"',
        "Vsupply vpwr 0 1.8",
        "Vclk clk 0 0",
        "Vd d 0 0",
        "Xdut clk d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_1",
        "Cload q 0 5e-15",
        "Vpreset preset 0 PWL(0 1.8 2e-10 1.8 2.5e-10 0)",
        "XP_N1 sn preset 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15",
        "Vsn sn csn 0",
        "Csn csn 0 200f",
        "Vchain chain 0 1.8",
        "Vin in 0 PULSE(0 1.8 1.5e-09 1e-12 1e-12 9.559e-11 1)",
        "Xs1_p s1 in chain chain sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
        "Xs1_n s1 in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "Xs2_p s2 s1 chain chain sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
        "Xgb_n gb s2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "Xg_p g gb chain chain sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
        "Xg_n g gb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "Xswitch xdut.a_891_413 g sn 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 "
        "ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "Xdummy xdut.a_891_413 gb xdut.a_891_413 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 "
        "ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        ".ic v(xdut.a_891_413)=1.8 v(xdut.a_1059_315)=0 v(csn)=0",
        "tran 1e-11 3.59659e-09",
        "meas tran cross_on when v(g)=0.9 cross=1",
        "meas tran cross_off when v(g)=0.9 cross=2",
        "meas tran cross_extra when v(g)=0.9 cross=3",
        "  let t_from = cross_on - 1e-09",
        "  let t_to = cross_off + 1e-09",
        "  let q_running = integ(i(vsn))",
        "  let injected = q_to - q_from",
        "meas tran cross_a when v(xdut.a_891_413)=0.9 cross=LAST",
        "meas tran cross_b when v(xdut.a_1059_315)=0.9 cross=LAST",
    ):
        assert line in deck.splitlines(), line
    assert deck.count("Xdut ") == 1 and deck.count("Xswitch ") == 1
    assert "vcch" not in deck.lower()
    assert "g5v0d10v5" not in deck


def test_deck_for_a_pmos_row_on_the_output_port():
    deck = deck_for(corner=CORNER_LOW, **{**PMOS_ROW, "net": "Q", "partner_net": "a_1059_315"})
    for line in (
        "Vsupply vpwr 0 1.28",
        "VCCH vcch 0 3.3",
        "Vpreset preset 0 PWL(0 0 2e-10 0 2.5e-10 3.3)",
        "XP_N1 sn preset vcch vcch sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5",
        "Csn csn 0 200f",
        "Vchain chain 0 3.3",
        "Vin in 0 PULSE(3.3 0 1.5e-09 1e-12 1e-12 2.49125e-10 1)",
        "Xs1_p s1 in chain chain sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5",
        "Xs1_n s1 in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5",
        "Xg_n g gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5",
        "Xswitch q g sn vcch sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "Xdummy q gb q vcch sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        ".ic v(q)=0 v(xdut.a_1059_315)=1.28 v(csn)=3.3",
        "tran 1e-11 3.750125e-09",
        "meas tran cross_on when v(g)=1.65 cross=1",
        "  let injected = q_from - q_to",
        "meas tran cross_a when v(q)=0.64 cross=LAST",
    ):
        assert line in deck.splitlines(), line
    assert "sky130_fd_pr__nfet_01v8" not in deck and "sky130_fd_pr__pfet_01v8" not in deck


def test_held_and_upset_decks_differ_in_the_width_alone():
    held, upset = deck_for("held").splitlines(), deck_for("upset").splitlines()
    differing = [(one, other) for one, other in zip(held, upset) if one != other]
    assert len(held) == len(upset)
    assert [one.split()[0] for one, _ in differing] == ["*", "Vin", "tran"]
    assert "9.659e-11" in differing[1][1]


def test_doubled_window_lengthens_the_stop_alone():
    assert "tran 1e-11 9.59659e-09" in deck_for(window=8e-9)


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

OUTPUT = """\
replay_tend = 3.597590000000e-09
cross_on            =  1.593448e-09
cross_off           =  1.705287e-09
 meas tran cross_extra when v(g)=0.9 cross=3 failed!
q_from              =  -8.360825e-16
q_to                =  9.731923e-15
cross_a             =  1.659603e-09
cross_b             =  1.973336e-09
cross_on = 1.593448000000e-09
cross_off = 1.705287000000e-09
cross_extra = -1.00000000000e+00
injected = 1.056800550000e-14
cross_a = 1.659603000000e-09
cross_b = 1.973336000000e-09
end_a = 7.982835136264e-05
end_b = 1.799994247029e+00
replay: done
Note: Simulation executed from .control section
Error: measure  cross_extra  when(WHEN) : out of interval
"""

STOP = 3.59759e-9


def test_output_is_read():
    found = replay_sc.parse_output(OUTPUT, STOP)
    assert found.charge == pytest.approx(10.5680055e-15)
    assert found.on_time == pytest.approx(111.839e-12)
    assert found.crossings == (pytest.approx(1.659603e-9), pytest.approx(1.973336e-9))
    assert found.ends == (pytest.approx(7.982835136264e-05), pytest.approx(1.799994247029))
    assert replay_sc.verdict(1, 1.8, STOP, found) == "upset"


@pytest.mark.parametrize("change, message", [
    ("cross_on = 1.593448000000e-09", "never crossed"),
    ("cross_off = 1.705287000000e-09", "only once"),
    ("cross_extra = -1.00000000000e+00", "more than twice"),
])
def test_gate_that_does_not_cross_exactly_twice_is_a_bench_error(change, message):
    name, _, value = change.partition(" = ")
    replaced = "1.8e-09" if name == "cross_extra" else "-1.0"
    with pytest.raises(replay_sc.BenchError, match=message):
        replay_sc.parse_output(OUTPUT.replace(change, f"{name} = {replaced}"), STOP)


@pytest.mark.parametrize("change", [
    ("replay_tend = 3.597590000000e-09", "replay_tend = 3.100000000000e-09"),
    ("replay: done", ""),
    ("injected = 1.056800550000e-14", ""),
    ("injected = 1.056800550000e-14", "injected = nan"),
    ("replay: done", "doAnalyses: TRAN:  Timestep too small; time = 1e-10\nreplay: done"),
    ("replay: done", "Error: no such vector q_running\nreplay: done"),
])
def test_failed_simulation_is_a_bench_error(change):
    with pytest.raises(replay_sc.BenchError):
        replay_sc.parse_output(OUTPUT.replace(*change), STOP)


def test_missing_ngspice_is_a_bench_error(tmp_path):
    bench    = replay_sc.Bench(CORNER, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    simulate = replay_sc.Ngspice(cell(), bench, binary="no-such-ngspice-here")
    parsed   = replay_sc.parse_row(2, row(), cell(), "extracted", 1.8)
    with pytest.raises(replay_sc.BenchError):
        simulate([replay_sc.Run("r0held", parsed, "held")], 2e-9)


FAKE_NGSPICE = """\
#!/bin/sh
# Stands in for ngspice: logs the deck it was given and prints a held run.
echo "$PWD $(grep -c '^Xdut ' "$2") $(grep -o 'PULSE([^)]*' "$2" | cut -d' ' -f6)" >> "$CALLS"
cat <<'END'
replay_tend = 1.000000000000e-06
cross_on = 1.59e-09
cross_off = 1.70e-09
cross_extra = -1
injected = 1.045e-14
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
    bench  = replay_sc.Bench(CORNER, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run")
    parsed = [replay_sc.parse_row(line, row(w_held_ps=held), cell(), "extracted", 1.8)
              for line, held in ((2, "96.590"), (3, "80.250"))]
    runs = [replay_sc.Run(f"r{index}{check}", one, check) for index, one in enumerate(parsed)
            for check in ("held", "upset")]
    simulate = replay_sc.Ngspice(cell(), bench, binary=str(binary), jobs=2)
    found = simulate(runs, 2e-9)

    logged = [line.split() for line in calls.read_text().splitlines()]
    assert sorted(found) == sorted(run.name for run in runs)
    assert simulate.decks == 4
    assert len({folder for folder, *_ in logged}) == 4
    assert all(Path(folder).parent == tmp_path / "run" / "replay_sc" for folder, *_ in logged)
    assert all(copies == "1" for _, copies, _ in logged)
    assert sorted(float(width) for *_, width in logged) == pytest.approx(
        sorted((run.width_fs - 1000) * 1e-15 for run in runs), rel=1e-9)
    assert all(one.on_time == pytest.approx(0.11e-9) for one in found.values())


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def signoff_environment(tmp_path, header_text=".temp 25\n", netlist_text=SUBCKT, vdd="1.8", path=None):
    header, netlist, folder = tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run"
    header.write_text(header_text)
    netlist.write_text(netlist_text)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, SIGNOFF_TEMP="25", SIGNOFF_PROCESS="tt",
                       SIGNOFF_CORNER=f"tt_025C_{vdd.replace('.', 'v')}")
    if path is not None:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return environment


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


def outcome_lines(tmp_path) -> list[dict]:
    with open(tmp_path / "run" / "replay_sc.csv") as handle:
        return list(csv.DictReader(handle))


def test_missing_table_prints_one_miss_and_exits_zero(tmp_path):
    result = run_script(signoff_environment(tmp_path), tmp_path / "absent.csv")
    assert result.returncode == 0
    assert figures(result.stdout) == {"sc_rows": 0, "sc_misses": 1}
    assert "absent.csv" in result.stderr
    assert [line["outcome"] for line in outcome_lines(tmp_path)] == ["miss"]


def test_plain_row_prints_a_miss_without_simulating(tmp_path):
    table  = write_table(tmp_path / "table.csv", [row(netlist="plain")])
    result = run_script(signoff_environment(tmp_path), table)
    assert result.returncode == 0
    assert figures(result.stdout) == {"sc_rows": 1, "sc_misses": 1}
    assert "replay_sc: miss at line 2 (slave.q a_891_413 state 1)" in result.stderr
    assert not (tmp_path / "run" / "replay_sc").exists()


def test_jobs_below_one_are_refused(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--cell", CELL, "--table", "t.csv", "--netlist-kind", "extracted",
         "--jobs", "0"], cwd=ROOT, env=signoff_environment(tmp_path), capture_output=True, text=True)
    assert result.returncode == 2
    assert "must be at least 1" in result.stderr


def test_missing_environment_exits_non_zero(tmp_path):
    environment = signoff_environment(tmp_path)
    del environment["SIGNOFF_NETLIST"]
    result = run_script(environment, TABLE)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_NETLIST" in result.stderr


def test_simulation_that_fails_exits_non_zero(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\necho 'Error: unknown subckt: xdut'\nexit 1\n")
    (tools / "ngspice").chmod(0o755)
    result = run_script(signoff_environment(tmp_path, path=tools), TABLE)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ngspice exited with 1" in result.stderr


def test_benches_import_the_standard_library_and_each_other_alone():
    for script in ("common.py", "replay.py", "replay_sc.py"):
        tree = ast.parse((BENCH / script).read_text())
        names = {alias.name.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.Import)
                 for alias in node.names}
        names |= {node.module.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
        assert names - set(sys.stdlib_module_names) <= {"common"}, script
        assert "siqra" not in (BENCH / script).read_text(), script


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
    result = run_script(kit_environment(tmp_path), TABLE)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"sc_rows": 1, "sc_misses": 0}, result.stderr
    lines = outcome_lines(tmp_path)
    assert [(line["held_verdict"], line["upset_verdict"]) for line in lines] == [("held", "upset")]
    assert float(lines[0]["held_injected_fc"]) == pytest.approx(10.4503, rel=1e-3)
    assert float(lines[0]["upset_injected_fc"]) == pytest.approx(10.5683, rel=1e-3)


@pytest.mark.ngspice
def test_halved_charges_are_a_miss_on_the_charge(tmp_path):
    # qcrit_fc is halved with the charges, so that the row stays whole and
    # only the simulated charge can make it a miss.
    with open(TABLE, newline="") as handle:
        written = next(csv.DictReader(handle))
    halved = dict(written, q_held_fc="5.2252", q_upset_fc="5.2842", qcrit_fc="5.284")
    table  = write_table(tmp_path / "table.csv", [halved], list(written))
    result = run_script(kit_environment(tmp_path), table)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"sc_rows": 1, "sc_misses": 1}
    lines = outcome_lines(tmp_path)
    assert [(line["held_verdict"], line["upset_verdict"]) for line in lines] == [("held", "upset")]
    assert "at the held width 96.590 ps, 5.2252 fC written" in result.stderr
    assert "at the upset width 97.590 ps, 5.2842 fC written" in result.stderr
