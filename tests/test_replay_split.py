# ----------------------------------------------------------------------------
# test_replay_split.py: tests of the split replay bench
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
SCRIPT = BENCH / "replay_split.py"
CASES  = ROOT / "tests" / "cases"
TABLE  = CASES / "replay_split_dfxtp_1.csv"
CELL   = "sky130_fd_sc_hd__dfxtp_1"

spec         = importlib.util.spec_from_file_location("replay_split_bench", SCRIPT)
replay_split = importlib.util.module_from_spec(spec)
sys.modules["replay_split_bench"] = replay_split
spec.loader.exec_module(replay_split)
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

with open(TABLE, newline="") as handle:
    ROW = next(csv.DictReader(handle))

PMOS_ROW = dict(ROW, state="0", strike="pmos", switch_l_um="2", vdd_v="1.28", w_upset_ps="251.125")

CORNER     = replay_split.Corner("tt_025C_1v80", "tt", 25.0, 1.80)
CORNER_LOW = replay_split.Corner("tt_025C_1v28", "tt", 25.0, 1.28)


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


def triangle(charge: float, start=1.6e-9, peak=1.65e-9, end=1.7e-9, stop=3.6e-9, step=10e-12):
    """A current on a 10 ps grid, zero but for a triangle that integrates to charge."""
    count    = round(stop / step) + 1
    times    = [index * step for index in range(count)]
    height   = 2 * charge / (end - start)
    currents = []
    for time in times:
        if start < time <= peak:
            currents.append(height * (time - start) / (peak - start))
        elif peak < time < end:
            currents.append(height * (end - time) / (end - peak))
        else:
            currents.append(0.0)
    return times, currents


class Injector:
    """Stands in for ngspice: a capture of a set share of captured_fc, ideal sources that upset above Q."""

    def __init__(self, capture_share=1.0, capture_upsets=True, upset_above=1.0, delivery=1.0,
                 settles_at=1.0, vdd=1.80):
        self.capture_share  = capture_share
        self.capture_upsets = capture_upsets
        self.upset_above    = upset_above
        self.delivery       = delivery
        self.settles_at     = settles_at
        self.vdd            = vdd
        self.calls          = []

    def ends(self, state: int, upset: bool) -> tuple[float, float]:
        starts = (state * self.vdd, (1 - state) * self.vdd)
        return tuple(self.vdd - level for level in starts) if upset else starts

    def __call__(self, runs, window):
        self.calls.append((window, [run.name for run in runs]))
        found = {}
        for run in runs:
            state = run.split.state
            if isinstance(run, replay_split.Capture):
                times, currents = triangle(run.split.captured * self.capture_share, stop=run.stop(window))
                upset = self.capture_upsets
                found[run.name] = replay_split.Captured(
                    110e-12, (1.59e-9, 1.70e-9), (1.7e-9, 1.9e-9) if upset else (None, None),
                    self.ends(state, upset), tuple(times), tuple(currents))
                continue
            upset = run.share > self.upset_above
            ends  = self.ends(state, upset) if window >= self.settles_at else (self.vdd / 2, self.vdd / 2)
            found[run.name] = replay_split.Played(run.charge * self.delivery,
                                                  (2.0e-9, 2.2e-9) if upset else (None, None), ends)
        return found


def replay_rows(tmp_path, rows, columns=None, corner=CORNER, **injector):
    table    = write_table(tmp_path / "table.csv", rows, columns)
    simulate = Injector(vdd=corner.vdd, **injector)
    return replay_split.replay_table(table, cell(), corner, "extracted", simulate), simulate


def wave(charge=10.4957e-15):
    return replay_split.waveform(*replay_split.kept_window(*triangle(charge), 1.49e-9, 2.9e-9))


def play_outcome(form, check, delivered_share=1.0, verdict=None, charge_fc=7.879):
    share = replay_split.SHARES[check]
    return replay_split.PlayOutcome(f"{form} {share:g}", check, verdict or check, share * charge_fc * 1e-15,
                                    share * charge_fc * 1e-15 * delivered_share, 5e-9)


def all_plays(**changes):
    outcomes = {f"{form} {check}": play_outcome(form, check) for form, check in replay_split.PLAYS}
    outcomes.update(changes)
    return list(outcomes.values())


# ----------------------------------------------------------------------------
# Captured charge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share", [1.0099, 0.9901])
def test_captured_charge_within_one_percent_passes(share):
    assert replay_split.judge_capture(10.4957e-15 * share, 10.4957e-15) == ""


@pytest.mark.parametrize("share", [1.0101, 0.9899])
def test_captured_charge_past_one_percent_is_a_miss(share):
    reason = replay_split.judge_capture(10.4957e-15 * share, 10.4957e-15)
    assert "10.4957 fC written (1.01% off, limit 1%)" in reason


def test_captured_charge_off_is_a_miss_without_ideal_decks(tmp_path):
    report, simulate = replay_rows(tmp_path, [row()], capture_share=0.98)
    assert (report.rows, report.misses) == (1, 1)
    assert "captured 10.2858 fC over the kept window" in report.lines[0]["reason"]
    assert [names for _, names in simulate.calls] == [["r0capture"]]


def test_capture_that_holds_is_a_miss(tmp_path):
    report, simulate = replay_rows(tmp_path, [row()], capture_upsets=False)
    assert (report.rows, report.misses) == (1, 1)
    assert "held at the upsetting width 98.592 ps in the capture deck" in report.lines[0]["reason"]
    assert len(simulate.calls) == 1


def test_kept_window_interpolates_its_ends():
    times, currents = replay_split.kept_window((0.0, 1e-9, 2e-9, 3e-9), (0.0, 2.0, 4.0, 0.0), 0.5e-9, 2.75e-9)
    assert times == pytest.approx([0.5e-9, 1e-9, 2e-9, 2.75e-9])
    assert currents == pytest.approx([1.0, 2.0, 4.0, 1.0])
    with pytest.raises(replay_split.RowError, match="outside the run"):
        replay_split.kept_window((0.0, 1e-9), (0.0, 1.0), 0.5e-9, 1.5e-9)


def two_pulses(small_share: float, step=1e-12):
    """Zero but for a small pulse at 0.5 ns and a main one at 1.0 ns, the small carrying small_share."""
    main  = 100e-6
    small = small_share / (1 - small_share) * main
    times = [index * step for index in range(round(2e-9 / step) + 1)]
    currents = [small if 0.5e-9 < time <= 0.6e-9 else main if 1.0e-9 < time <= 1.1e-9 else 0.0 for time in times]
    return times, currents


def test_departure_on_either_side_of_its_threshold():
    below = replay_split.departure(*two_pulses(0.99 * replay_split.DEPART_SHARE), 0.2e-9, 1.8e-9)
    above = replay_split.departure(*two_pulses(1.01 * replay_split.DEPART_SHARE), 0.2e-9, 1.8e-9)
    assert 0.99e-9 <= below <= 1.0e-9
    assert 0.5e-9 <= above <= 0.6e-9


def test_departure_of_a_current_that_rings_at_rest_waits_for_the_pulse():
    """The trapezoidal rule rings C_SN's point currents at rest; their steps' charges cancel."""
    times, currents = two_pulses(0.0)
    rung = [current + (2e-7 if index % 2 else -2e-7) for index, current in enumerate(currents)]
    assert 0.99e-9 <= replay_split.departure(times, rung, 0.2e-9, 1.8e-9) <= 1.0e-9


def test_current_that_never_departs_is_a_row_error():
    with pytest.raises(replay_split.RowError, match="never departed"):
        replay_split.departure([0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0], 0.2e-9, 1.8e-9)
    with pytest.raises(replay_split.RowError, match="outside the run"):
        replay_split.departure([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0], 0.2e-9, 2.5e-9)


# ----------------------------------------------------------------------------
# Thinning
# ----------------------------------------------------------------------------

def spiked(spike: float):
    """7993 points a picosecond apart, 1 A but for a spike that a stride of 2 steps over.

    Kept, the integral is 7991 + spike A ps; thinned, 7992 A ps and 1 A ps
    more on the two guard ramps.
    """
    times    = [index * 1e-12 for index in range(7993)]
    currents = [1.0] * 7993
    currents[1001] = spike
    return times, currents


def spike_for(thinning: float) -> float:
    return (2 + thinning * 7991) / (1 - thinning)


def test_thinning_just_inside_a_tenth_of_a_percent_passes():
    found = replay_split.waveform(*spiked(spike_for(0.00099)))
    assert (found.kept_points, found.points) == (7993, 3999)
    assert found.thinning == pytest.approx(0.00099)
    assert replay_split.judge_thinning(found) == ""


def test_thinning_just_past_a_tenth_of_a_percent_is_a_miss():
    found = replay_split.waveform(*spiked(spike_for(0.00101)))
    assert replay_split.judge_thinning(found) == (
        "thinning 7993 kept points to 3999 moved the waveform's integral by 0.101% (limit 0.1%)")


def test_thinned_waveform_has_zero_corners_and_integrates_to_one():
    times    = [index * 1e-13 for index in range(10_001)]
    currents = [1.0 + (index % 7) for index in range(10_001)]
    found    = replay_split.waveform(times, currents)
    assert found.points <= replay_split.WAVE_POINTS_MAX
    assert (found.shape[0], found.shape[-1]) == (0.0, 0.0)
    assert found.times[0] == pytest.approx(-1e-12) and found.times[-1] == pytest.approx(1e-9 + 1e-12)
    assert found.times[-2] == times[-1]
    assert replay_split.trapezoid(found.times, found.shape) == pytest.approx(1, rel=1e-12)


def test_short_waveform_keeps_every_point():
    found = wave()
    assert found.points == found.kept_points + 2
    assert found.thinning < 1e-3


# ----------------------------------------------------------------------------
# Ideal-source decks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share", [1.0049, 0.9951])
def test_delivered_charge_within_half_a_percent_passes(share):
    assert replay_split.judge_plays(all_plays(**{"loaded upset": play_outcome("loaded", "upset", share)})) == ""


@pytest.mark.parametrize("share", [1.0051, 0.9949])
def test_delivered_charge_past_half_a_percent_is_a_miss(share):
    reason = replay_split.judge_plays(all_plays(**{"loaded upset": play_outcome("loaded", "upset", share)}))
    assert "in the loaded 1.02 deck (0.51% off, limit 0.5%)" in reason
    assert reason.count("deck") == 1


@pytest.mark.parametrize("form, check, verdict, expected", [
    ("bare", "held", "upset", "upset in the bare 0.98 deck (7.7214 fC), expected held"),
    ("bare", "upset", "held", "held in the bare 1.02 deck (8.0366 fC), expected upset"),
    ("loaded", "held", "upset", "upset in the loaded 0.98 deck (7.7214 fC), expected held"),
    ("loaded", "upset", "unsettled", "unsettled in the loaded 1.02 deck (8.0366 fC), expected upset"),
])
def test_wrong_verdict_names_its_deck(form, check, verdict, expected):
    outcome = play_outcome(form, check, verdict=verdict)
    assert replay_split.judge_plays(all_plays(**{f"{form} {check}": outcome})) == expected


def test_captures_run_first_then_every_ideal_deck(tmp_path):
    report, simulate = replay_rows(tmp_path, [row(), row()])
    assert (report.rows, report.misses) == (2, 0)
    assert simulate.calls == [
        (2e-9, ["r0capture", "r1capture"]),
        (1.0, ["r0bareheld", "r0bareupset", "r0loadedheld", "r0loadedupset",
               "r1bareheld", "r1bareupset", "r1loadedheld", "r1loadedupset"]),
    ]
    line = report.lines[0]
    assert (line["bare_held_fc"], line["bare_upset_fc"]) == ("7.72142", "8.03658")
    assert (line["loaded_held_fc"], line["loaded_upset_fc"]) == ("10.143", "10.557")
    assert line["capture_fc"] == "10.4957" and line["bare_held_stop_ns"] == "5"


def test_unsettled_ideal_decks_double_their_stop_eight_times(tmp_path):
    report, simulate = replay_rows(tmp_path, [row()], settles_at=1e9)
    assert [window for window, _ in simulate.calls[1:]] == [2.0 ** power for power in range(9)]
    assert (report.rows, report.misses) == (1, 1)
    assert "unsettled in the bare 0.98 deck" in report.lines[0]["reason"]
    assert report.lines[0]["bare_held_stop_ns"] == "1280"


def test_first_stop_is_a_whole_nanosecond_two_after_the_waveform():
    parsed = replay_split.parse_row(2, row(), cell(), "extracted", 1.8)
    found  = wave()
    play   = replay_split.Play("r0bareheld", parsed, "bare", "held", found)
    assert found.end == pytest.approx(2.9e-9 + 1e-12)
    assert play.first_stop == pytest.approx(5e-9)
    assert play.stop(4.0) == pytest.approx(20e-9)


# ----------------------------------------------------------------------------
# Table rows that are misses
# ----------------------------------------------------------------------------

def test_missing_table_file_is_one_miss(tmp_path):
    report = replay_split.replay_table(tmp_path / "absent.csv", cell(), CORNER, "extracted", Injector())
    assert (report.rows, report.misses) == (0, 1)
    assert report.lines[0]["outcome"] == "miss"


@pytest.mark.parametrize("column", ["q_wave_fc", "q_load_fc", "captured_fc", "w_upset_ps", "csn_ff",
                                    "switch_w_um", "switch_l_um", "vcch_v", "vector", "load_ff"])
def test_missing_column_is_a_miss(tmp_path, column):
    columns = [name for name in ROW if name != column]
    report, simulate = replay_rows(tmp_path, [row()], columns)
    assert (report.rows, report.misses) == (1, 1)
    assert column in report.lines[0]["reason"]
    assert simulate.calls == []


def test_missing_column_that_selects_rows_is_one_miss(tmp_path):
    columns = [name for name in ROW if name != "vdd_v"]
    report, simulate = replay_rows(tmp_path, [row(), row()], columns)
    assert (report.rows, report.misses) == (0, 1)
    assert simulate.calls == []


@pytest.mark.parametrize("column, text", [
    ("q_wave_fc", "7.879x"), ("q_wave_fc", "nan"), ("q_wave_fc", "0"), ("q_load_fc", "-10.35"),
    ("q_load_fc", "inf"), ("captured_fc", ""), ("captured_fc", "0"), ("w_upset_ps", "98.5925"),
    ("csn_ff", "-150"), ("switch_l_um", "x"), ("vcch_v", "nan"), ("strike", "both"), ("state", "2"),
    ("netlist", "plain"), ("vdd_v", "1.8x"),
])
def test_unreadable_value_is_a_miss(tmp_path, column, text):
    report, simulate = replay_rows(tmp_path, [row(**{column: text}), row()])
    assert (report.rows, report.misses) == (2, 1)
    assert [line["outcome"] for line in report.lines] == ["miss", "pass"]
    assert simulate.calls[0][1] == ["r0capture"]


def test_rows_of_other_corners_and_cells_are_not_counted(tmp_path):
    rows = [row(), row(vdd_v="1.28"), row(temp_c="125"), row(process="ss"), row(cell="sky130_fd_sc_hd__dfxtp_2")]
    report, _ = replay_rows(tmp_path, rows)
    assert (report.rows, report.misses) == (1, 0)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def bench_for(corner=CORNER):
    return replay_split.Bench(corner, Path("header.spice"), Path("cells.spice"), Path("."))


def play_deck(form, check="held", corner=CORNER, **changes):
    parsed = replay_split.parse_row(2, row(**changes), cell(), "extracted", corner.vdd)
    play   = replay_split.Play(f"r0{form}{check}", parsed, form, check, wave())
    return replay_split.render_play(play, 1.0, cell(), bench_for(corner))


INJECTOR_WORDS = ("Xswitch", "Xdummy", "Vsn", "Csn", "Vin", "Vpreset", "XP_N1", "Vchain", "VCCH", "Xg_")


def test_bare_deck_has_no_injector():
    deck = play_deck("bare")
    assert not [line for line in deck.splitlines() if line.startswith(INJECTOR_WORDS)]
    for line in ("Xdut clk d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_1", "Cload q 0 5e-15",
                 "Vsense xdut.a_891_413 strike 0", "Iwave strike 0 PWL(",
                 ".ic v(xdut.a_891_413)=1.8 v(xdut.a_1059_315)=0", "tran 1e-11 5e-09",
                 "let q_running = integ(i(vsense))"):
        assert line in deck.splitlines(), line
    assert "csn" not in deck.lower()


def test_loaded_deck_has_the_injector_at_rest():
    deck = play_deck("loaded").splitlines()
    for line in (
        "Vpreset preset 0 PWL(0 1.8 2e-10 1.8 2.5e-10 0)",
        "XP_N1 sn preset 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15",
        "Vsn sn csn 0",
        "Csn csn 0 150f",
        "Vchain chain 0 1.8",
        "Vin in 0 0",
        "Xg_n g gb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "Xswitch xdut.a_891_413 g sn 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "Xdummy xdut.a_891_413 gb xdut.a_891_413 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 "
        "ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        ".ic v(xdut.a_891_413)=1.8 v(xdut.a_1059_315)=0 v(csn)=0",
    ):
        assert line in deck, line
    assert not [line for line in deck if "PULSE" in line]


def test_loaded_pmos_deck_holds_the_chain_at_the_high_supply():
    deck = play_deck("loaded", corner=CORNER_LOW, **PMOS_ROW).splitlines()
    for line in ("VCCH vcch 0 3.3", "Vchain chain 0 3.3", "Vin in 0 3.3", "Csn csn 0 150f",
                 "Vpreset preset 0 PWL(0 0 2e-10 0 2.5e-10 3.3)",
                 "Xswitch xdut.a_891_413 g sn vcch sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 "
                 "ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
                 "Vsense strike xdut.a_891_413 0", "Iwave vpwr strike PWL(",
                 ".ic v(xdut.a_891_413)=0 v(xdut.a_1059_315)=1.28 v(csn)=3.3"):
        assert line in deck, line


def test_source_keeps_the_captured_times_on_short_continuation_lines():
    found = wave()
    deck  = play_deck("bare", "upset").splitlines()
    start = deck.index("Iwave strike 0 PWL(") + 1
    body  = deck[start:deck.index("+ )")]
    assert all(line.startswith("+ ") and len(line) < 200 for line in body)
    pairs = " ".join(line[2:] for line in body).split()
    assert len(pairs) == 2 * found.points
    assert float(pairs[0]) == pytest.approx(found.times[0])
    assert float(pairs[-2]) == pytest.approx(found.times[-1])
    charge = replay_split.trapezoid([float(time) for time in pairs[0::2]], [float(value) for value in pairs[1::2]])
    assert charge == pytest.approx(1.02 * 7.879e-15, rel=1e-6)


def test_capture_deck_pulses_the_upsetting_width_and_writes_the_current():
    parsed  = replay_split.parse_row(2, row(), cell(), "extracted", 1.8)
    capture = replay_split.Capture("r0capture", parsed)
    deck    = replay_split.render_capture(capture, 2e-9, cell(), bench_for()).splitlines()
    for line in ("Vin in 0 PULSE(0 1.8 1.5e-09 1e-12 1e-12 9.7592e-11 1)", "Csn csn 0 150f",
                 ".ic v(xdut.a_891_413)=1.8 v(xdut.a_1059_315)=0 v(csn)=0", "tran 1e-11 3.598592e-09",
                 "meas tran cross_on when v(g)=0.9 cross=1", "meas tran cross_extra when v(g)=0.9 cross=3",
                 "wrdata capture.data i(vsn)"):
        assert line in deck, line
    assert sum(line.startswith(("Xswitch ", "Xdummy ")) for line in deck) == 2


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

OUTPUT = """\
replay_tend = 3.598592000000e-09
cross_on = 1.593448000000e-09
cross_off = 1.706389000000e-09
cross_extra = -1.00000000000e+00
cross_a = 1.659603000000e-09
cross_b = 1.973336000000e-09
end_a = 7.982835136264e-05
end_b = 1.799994247029e+00
replay: done
"""

STOP = 3.598592e-9


def capture_file(path: Path, lines=None) -> Path:
    lines = lines or [" time                i(vsn)", " 0.000000000000e+00  1.0e-14",
                      " 1.800000000000e-09  2.0e-05", " 3.598592000000e-09  -1.0e-07"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_capture_is_read_with_the_sign_of_the_strike(tmp_path):
    data  = capture_file(tmp_path / "capture.data")
    found = replay_split.parse_capture(OUTPUT, STOP, data, "nmos")
    assert found.gate == (pytest.approx(1.593448e-9), pytest.approx(1.706389e-9))
    assert found.on_time == pytest.approx(112.941e-12)
    assert found.currents == (1.0e-14, 2.0e-05, -1.0e-07)
    assert replay_split.parse_capture(OUTPUT, STOP, data, "pmos").currents == (-1.0e-14, -2.0e-05, 1.0e-07)
    assert replay_split.verdict(1, 1.8, STOP, found) == "upset"


@pytest.mark.parametrize("lines", [
    [" time i(vsn)", " 0.0 1e-14", " 1.8e-09 2e-05 7", " 3.598592e-09 0"],
    [" time i(vsn)", " 0.0 1e-14", " 1.8e-09 2e-05x", " 3.598592e-09 0"],
    [" time i(vsn)", " 0.0 1e-14", " 1.8e-09 nan", " 3.598592e-09 0"],
    [" time i(vsn)", " 0.0 1e-14", " 1.8e-09", " 3.598592e-09 0"],
    [" time v(g)", " 0.0 1e-14", " 1.8e-09 2e-05", " 3.598592e-09 0"],
    [" 0.0 1e-14", " 1.8e-09 2e-05", " 3.598592e-09 0"],
    [" time i(vsn)", " 0.0 1e-14", " 1.8e-09 2e-05"],
    [" time i(vsn)", " 0.0 1e-14", " 1.8e-09 2e-05", " 1.7e-09 2e-05", " 3.598592e-09 0"],
    [" time i(vsn)", " 1e-12 1e-14", " 1.8e-09 2e-05", " 3.598592e-09 0"],
])
def test_garbled_capture_file_is_a_bench_error(tmp_path, lines):
    data = capture_file(tmp_path / "capture.data", lines)
    with pytest.raises(replay_split.BenchError):
        replay_split.parse_capture(OUTPUT, STOP, data, "nmos")


def test_missing_capture_file_is_a_bench_error(tmp_path):
    with pytest.raises(replay_split.BenchError, match="capture.data"):
        replay_split.parse_capture(OUTPUT, STOP, tmp_path / "capture.data", "nmos")


@pytest.mark.parametrize("change, message", [
    ("cross_on = 1.593448000000e-09", "never crossed"),
    ("cross_off = 1.706389000000e-09", "only once"),
    ("cross_extra = -1.00000000000e+00", "more than twice"),
])
def test_gate_that_does_not_cross_exactly_twice_is_a_bench_error(tmp_path, change, message):
    name, _, _ = change.partition(" = ")
    replaced   = "1.8e-09" if name == "cross_extra" else "-1.0"
    with pytest.raises(replay_split.BenchError, match=message):
        replay_split.parse_capture(OUTPUT.replace(change, f"{name} = {replaced}"), STOP,
                                   capture_file(tmp_path / "capture.data"), "nmos")


def test_ideal_deck_output_is_read():
    output = ("replay_tend = 5.000000000000e-09\ndelivered = 7.721420000065e-15\ncross_a = 1.898676e-09\n"
              "cross_b = -1.0\nend_a = 1.799878855741e+00\nend_b = 1.701456771274e-06\nreplay: done\n")
    found = replay_split.parse_play(output, 5e-9)
    assert found.delivered == pytest.approx(7.72142e-15)
    assert replay_split.verdict(1, 1.8, 5e-9, found) == "held"
    with pytest.raises(replay_split.BenchError):
        replay_split.parse_play(output.replace("replay: done", ""), 5e-9)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def signoff_environment(tmp_path, header_text=".temp 25\n", netlist_text=SUBCKT, vdd="1.8"):
    header, netlist, folder = tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run"
    header.write_text(header_text)
    netlist.write_text(netlist_text)
    return dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                SIGNOFF_VDD=vdd, SIGNOFF_TEMP="25", SIGNOFF_PROCESS="tt",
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


def outcome_lines(tmp_path) -> list[dict]:
    with open(tmp_path / "run" / "replay_split.csv") as handle:
        return list(csv.DictReader(handle))


def test_missing_table_prints_one_miss_and_exits_zero(tmp_path):
    result = run_script(signoff_environment(tmp_path), tmp_path / "absent.csv")
    assert result.returncode == 0
    assert figures(result.stdout) == {"split_rows": 0, "split_misses": 1}
    assert "absent.csv" in result.stderr
    assert [line["outcome"] for line in outcome_lines(tmp_path)] == ["miss"]


def test_garbled_number_prints_a_miss_without_simulating(tmp_path):
    table  = write_table(tmp_path / "table.csv", [row(q_load_fc="10.3.5")])
    result = run_script(signoff_environment(tmp_path), table)
    assert result.returncode == 0
    assert figures(result.stdout) == {"split_rows": 1, "split_misses": 1}
    assert "replay_split: miss at line 2 (slave.q a_891_413 state 1): q_load_fc '10.3.5'" in result.stderr
    assert not (tmp_path / "run" / "replay_split").exists()


def test_simulation_that_fails_exits_two(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\necho 'Error: unknown subckt: xdut'\nexit 1\n")
    (tools / "ngspice").chmod(0o755)
    environment = signoff_environment(tmp_path)
    environment["PATH"] = f"{tools}{os.pathsep}{environment['PATH']}"
    result = run_script(environment, TABLE)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "ngspice exited with 1" in result.stderr


def test_bench_imports_the_standard_library_and_common_alone():
    tree  = ast.parse(SCRIPT.read_text())
    names = {alias.name.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.Import)
             for alias in node.names}
    names |= {node.module.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    assert names - set(sys.stdlib_module_names) == {"common"}
    assert "siqra" not in SCRIPT.read_text()


# ----------------------------------------------------------------------------
# Replays in ngspice
# ----------------------------------------------------------------------------

def kit_environment(tmp_path, vdd="1.8"):
    pdk = os.environ.get("PDK_ROOT", "")
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    extracted = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not pdk or not library.is_file():
        pytest.fail("the sky130A models are not under $PDK_ROOT")
    if not extracted.is_file():
        pytest.fail(f"no extracted netlist at build/extracted/{CELL}.spice; run make netlists")
    header = f'.lib "{library}" tt\n.temp 25\n.param vdd={vdd}\n'
    return signoff_environment(tmp_path, header, extracted.read_text(), vdd)


@pytest.mark.ngspice
def test_real_slave_row_replays_clean(tmp_path):
    """The dfxtp_1 slave.q row at state 1 and 1.80 V, replayed from tests/cases/replay_split_dfxtp_1.csv.

    The case file holds the header and that row of results/split_sc.csv as
    committed at 0ca0c81, copied unchanged.
    """
    result = run_script(kit_environment(tmp_path), TABLE)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"split_rows": 1, "split_misses": 0}, result.stderr
    lines = outcome_lines(tmp_path)
    verdicts = [lines[0][f"{form}_{check}_verdict"] for form, check in replay_split.PLAYS]
    assert (lines[0]["capture_verdict"], verdicts) == ("upset", ["held", "upset", "held", "upset"])
    assert float(lines[0]["capture_fc"]) == pytest.approx(10.4957, rel=1e-3)
    assert float(lines[0]["capture_on_ps"]) == pytest.approx(112.941, abs=0.01)
    assert float(lines[0]["bare_held_delivered_fc"]) == pytest.approx(0.98 * 7.879, rel=1e-4)


@pytest.mark.ngspice
def test_row_that_holds_above_its_first_upset_replays_clean(tmp_path):
    """dfxtp_1 slave.q (stored 0) at 1.28 V, whose ladder held again at 88.85 fC above its upsets.

    tests/cases/replay_split_dfxtp_1_slave_q0_1v28.csv holds the header and that row of
    results/split_sc.csv as `make split` wrote it for the ladder, copied unchanged. The bench's own decks
    hold the bare and the loaded node at 0.98 of Q_wave and Q_load and upset them at 1.02.
    """
    table  = CASES / "replay_split_dfxtp_1_slave_q0_1v28.csv"
    result = run_script(kit_environment(tmp_path, "1.28"), table)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"split_rows": 1, "split_misses": 0}, result.stderr
    lines = outcome_lines(tmp_path)
    verdicts = [lines[0][f"{form}_{check}_verdict"] for form, check in replay_split.PLAYS]
    assert (lines[0]["capture_verdict"], verdicts) == ("upset", ["held", "upset", "held", "upset"])
    assert 10.0 < float(lines[0]["q_wave_fc"]) < 40.0


@pytest.mark.ngspice
def test_doubled_q_wave_is_a_miss(tmp_path):
    table  = write_table(tmp_path / "table.csv", [row(q_wave_fc=f"{2 * float(ROW['q_wave_fc']):g}")])
    result = run_script(kit_environment(tmp_path), table)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"split_rows": 1, "split_misses": 1}
    assert "upset in the bare 0.98 deck (15.4428 fC), expected held" in result.stderr
    assert "loaded" not in outcome_lines(tmp_path)[0]["reason"]
