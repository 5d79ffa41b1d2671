# ----------------------------------------------------------------------------
# test_split.py: split deck, its reading and its table
# ----------------------------------------------------------------------------

import csv
import math
import shutil
import tomllib
from pathlib import Path

import pytest

from siqra import hashes, ngspice, pending, split, strike
from siqra.decks import environment
from siqra.pool import MeasureError, Outcome

ROOT    = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "results"
DFXTP_1 = "sky130_fd_sc_hd__dfxtp_1"

RUN_LINE = ("siqra: run capture 0 width 9.8592E-11 on 1.12941E-10 first 1.59347E-09 last 1.70641E-09 initial "
            "5.93469E-10 -0.0055563 final 2.70641E-09 0.0644154 step 0.0699718 charge 1.04958E-14 stop 3.59859E-09 "
            "extreme 0.000115917 verdict {verdict}")


def capture_text(captured_fc=10.4957, kept_fc=10.4957, thinned_fc=10.4959, points=166, returned_fc=0.01,
                 verdict=1, extra=()) -> str:
    lines = [RUN_LINE.format(verdict=verdict), "w_fs = 9.859200000000e+04", *extra,
             f"siqra: capture captured {captured_fc * 1e-15:.6E} from 1.50030E-09 kept 164 integral {kept_fc * 1e-15:.6E} points "
             f"{points} thinned {thinned_fc * 1e-15:.6E} returned {returned_fc * 1e-15:.6E} end 2.91075E-09",
             "siqra: done"]
    return "\n".join(lines)


def run_line(tag: str, index: int, charge_fc: float, verdict: int) -> str:
    ends = "end 0 1.8 extreme 0.5" if verdict else "end 1.8 0 extreme 1.7"
    return (f"siqra: run {tag} {index} charge {charge_fc * 1e-15:.6E} delivered {charge_fc * 1e-15:.6E} "
            f"stop 6E-09 last 1E-09 1E-09 {ends} verdict {verdict}")


def ladder_text(q_fc: float, held_above=(), upset_below=()) -> str:
    """Printed rungs, halvings and bracket of a ladder that upsets from q_fc on.

    Rungs whose index is in held_above hold although they lie above q_fc; those in upset_below upset below it.
    """
    lines, first, lo, hi, held = [], None, None, None, 0.0
    for index in range(split.RUNGS + 1):
        charge  = float(f"{split.rung_charge(index) * 1e-15:.6E}") * 1e15
        verdict = int((charge >= q_fc and index not in held_above) or index in upset_below)
        lines.append(run_line("rung", index, charge, verdict))
        if first is None:
            if verdict:
                first, hi = index, charge
            else:
                lo = charge
        elif not verdict and not held:
            held = charge
    lines.append(f"siqra: ladder first {first} held above {held * 1e-15:.6E}")
    for index in range(1, split.LADDER_HALVINGS + 1):
        charge  = float(f"{math.sqrt(lo * hi) * 1e-15:.6E}") * 1e15
        verdict = int(charge >= q_fc)
        lines.append(run_line("step", index, charge, verdict))
        lo, hi = (lo, charge) if verdict else (charge, hi)
    lines += ["siqra: bracket", f"bracket_low = {lo * 1e-15:.12e}", f"bracket_high = {hi * 1e-15:.12e}",
              "siqra: done"]
    return "\n".join(lines)


def deck_output(capture: str, load: str | None, wave: str | None) -> str:
    parts = ["ngspice banner", "siqra: section capture", capture]
    if load is not None:
        parts += ["siqra: section load", load]
    if wave is not None:
        parts += ["siqra: section wave", wave]
    return "\n".join(parts)


# ----------------------------------------------------------------------------
# Capture limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share, fails", [(1.0099, False), (1.0101, True), (0.9901, False), (0.9899, True)])
def test_capture_charge_limit_on_both_sides(share, fails):
    text = capture_text(captured_fc=10.4958 * share)
    if fails:
        with pytest.raises(split.CaptureMiss, match="limit 1%"):
            split.read_capture(text, 10.4958)
    else:
        assert split.read_capture(text, 10.4958).captured_fc == pytest.approx(10.4958 * share, rel=1e-5)


@pytest.mark.parametrize("share, fails", [(1.00099, False), (1.00101, True), (0.99899, True)])
def test_thinning_limit(share, fails):
    text = capture_text(kept_fc=10.0, thinned_fc=10.0 * share)
    if fails:
        with pytest.raises(split.CaptureMiss, match="limit 0.1%"):
            split.read_capture(text, 10.4958)
    else:
        split.read_capture(text, 10.4958)


def test_waveform_of_more_points_than_the_limit_fails():
    split.read_capture(capture_text(points=split.WAVE_POINTS_MAX), 10.4958)
    with pytest.raises(MeasureError, match="more than 4000"):
        split.read_capture(capture_text(points=split.WAVE_POINTS_MAX + 1), 10.4958)


def test_capture_that_holds_is_a_verdict_with_its_reason():
    text = "\n".join([RUN_LINE.format(verdict=0), "w_fs = 9.859200000000e+04", split.HELD_LINE, "siqra: done"])
    with pytest.raises(split.CaptureMiss, match="held at the upsetting width"):
        split.read_capture(text, 10.4958)


def test_capture_undecided_after_its_doublings_fails_with_its_reason():
    text = "\n".join([RUN_LINE.format(verdict=-1), "siqra: error unsettled at width 9.8592E-11 s"])
    with pytest.raises(MeasureError, match="unsettled at width"):
        split.read_capture(text, 10.4958)


def test_garbled_capture_summary_fails():
    text = capture_text().replace("thinned 1.049590E-14", "thinned 1.0495xE-14")
    with pytest.raises(MeasureError):
        split.read_capture(text, 10.4958)
    with pytest.raises(MeasureError, match="summary"):
        split.read_capture("\n".join(capture_text().splitlines()[:2] + ["siqra: done"]), 10.4958)


# ----------------------------------------------------------------------------
# Sections of the output
# ----------------------------------------------------------------------------

def test_parse_reads_the_three_sections():
    found = split.parse_split(10.4958)(deck_output(capture_text(), ladder_text(10.35), ladder_text(7.879)))
    assert found.load.qcrit_fc == pytest.approx(10.35, rel=2e-3)
    assert found.wave.qcrit_fc == pytest.approx(7.879, rel=2e-3)
    assert found.capture.returned_share == pytest.approx(0.01 / 10.4957, rel=1e-4)


def test_sections_out_of_order_or_twice_fail():
    with pytest.raises(MeasureError, match="order"):
        split.sections("siqra: section load\nx\nsiqra: section capture\ny")
    with pytest.raises(MeasureError, match="unexpected section"):
        split.sections("siqra: section capture\nx\nsiqra: section capture\ny")
    with pytest.raises(MeasureError, match="unexpected section"):
        split.sections("siqra: section nokit\nx")


def test_output_ending_before_the_wave_ladder_fails():
    with pytest.raises(MeasureError, match="before the wave ladder"):
        split.parse_split(10.4958)(deck_output(capture_text(), ladder_text(10.35), None))


def test_ladder_without_an_upset_is_listed_with_what_is_known():
    lines = [run_line("rung", index, split.rung_charge(index), 0) for index in range(split.RUNGS + 1)]
    wave  = "\n".join(lines + ["siqra: error no upset on the ladder"])
    output = deck_output(capture_text(returned_fc=1.2), ladder_text(12.05), wave)
    with pytest.raises(MeasureError, match=r"wave ladder: no upset on the ladder: the waveform held the node at "
                                           r"all 46 rungs from 0\.05 fC to 1000 fC \(0\.05, 0\.06231, 0\.07765, "
                                           r"\.\.\. 1000 fC\); the waveform returns 11\.4% of its charge into "
                                           r"C_SN, Q_load 12\.0. fC"):
        split.parse_split(10.4958)(output)


def test_ladder_whose_first_rung_upsets_fails_with_no_value():
    wave = "\n".join([run_line("rung", 0, 0.05, 1), "siqra: error upset at the lower bracket end"])
    with pytest.raises(MeasureError, match=r"wave ladder: upset at 0\.05 fC, the ladder's first rung"):
        split.parse_split(10.4958)(deck_output(capture_text(), ladder_text(12.05), wave))


def test_ladder_that_stops_for_another_reason_keeps_its_own():
    wave = "siqra: error transient stopped at 1E-09 s of 6E-09 s at rung 4 charge 5E-13 C"
    output = deck_output(capture_text(), ladder_text(12.05), wave)
    with pytest.raises(MeasureError, match="wave ladder: transient stopped at 1E-09 s"):
        split.parse_split(10.4958)(output)


def test_hold_above_the_first_upset_is_the_least_held_charge_above_it():
    monotonic = split.parse_ladder(ladder_text(12.05))
    assert monotonic.held_above_fc is None and split.held_text(monotonic) == "none"
    assert monotonic.climbed == 26 and monotonic.qcrit_fc == pytest.approx(12.05, rel=1e-3)

    # rungs 30 and 28 hold above the first upset, given in both orders
    for held in ((30, 28), (28, 30)):
        found = split.parse_ladder(ladder_text(12.05, held_above=held))
        assert found.held_above_fc == pytest.approx(split.rung_charge(28), rel=1e-5)
        assert split.held_text(found) == "23.72"
        assert found.qcrit_fc == pytest.approx(12.05, rel=1e-3)


def test_upset_below_a_hold_closes_on_the_first_upset_of_the_ladder():
    found = split.parse_ladder(ladder_text(40.0, upset_below=(20,)))
    assert found.first_upset.index == 20 and found.held_above_fc is not None
    assert split.rung_charge(19) < found.q_low_fc < found.q_high_fc
    assert found.q_high_fc == pytest.approx(split.rung_charge(20), rel=1e-6)


def test_ladder_with_a_missing_or_misplaced_rung_fails():
    lines = ladder_text(12.05).splitlines()
    with pytest.raises(MeasureError, match="settled rungs"):
        split.parse_ladder("\n".join(line for line in lines if not line.startswith("siqra: run rung 7 ")))
    moved = [run_line("rung", 7, split.rung_charge(7) * 1.001, 0) if line.startswith("siqra: run rung 7 ") else line
             for line in lines]
    with pytest.raises(MeasureError, match="rung 7 ran at"):
        split.parse_ladder("\n".join(moved))
    with pytest.raises(MeasureError, match="unparsed rung line"):
        split.parse_ladder("\n".join(line.replace(" delivered ", " deliver ") if " rung 3 " in line else line
                                      for line in lines))
    with pytest.raises(MeasureError, match="ladder line"):
        split.parse_ladder("\n".join(line.replace("first 25", "first 24") for line in lines))


@pytest.mark.parametrize("share, fails", [(1.0049, False), (1.0051, True), (0.9951, False), (0.9949, True)])
def test_delivered_charge_of_a_rung_just_inside_and_past_its_limit(share, fails):
    lines = ladder_text(12.05).splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith("siqra: run rung 30 "))
    charge = float(lines[index].split()[5])
    lines[index] = lines[index].replace(f"delivered {lines[index].split()[7]}", f"delivered {charge * share:.6E}")
    if fails:
        with pytest.raises(MeasureError, match="limit 0.5%"):
            split.parse_ladder("\n".join(lines))
    else:
        split.parse_ladder("\n".join(lines))


def test_printed_bracket_that_no_run_simulated_fails():
    lines = ladder_text(12.05).splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith("bracket_high"))
    high  = float(lines[index].split("=")[1])
    lines[index] = f"bracket_high = {high * 1.0001:.12e}"
    with pytest.raises(MeasureError, match="not the simulated"):
        split.parse_ladder("\n".join(lines))


def test_reason_shows_four_charges_whole_and_more_cut():
    assert split.shown([1.0, 2.0, 3.0, 4.0]) == "1, 2, 3, 4"
    assert split.shown([1.0, 2.0, 3.0, 4.0, 5.0]) == "1, 2, 3, ... 5"


# ----------------------------------------------------------------------------
# Table from outcomes
# ----------------------------------------------------------------------------

def fake_split(q_load: float, q_wave: float) -> split.Split:
    run = split.read_capture(capture_text(), 10.4958).run
    return split.Split(split.Capture(run, 10.4957, 1.5003, 164, 10.4957, 166, 10.4959, 0.5, 2.9),
                       split.parse_ladder(ladder_text(q_load)), split.parse_ladder(ladder_text(q_wave)))


def test_rows_without_factors_are_listed_with_their_reasons(tmp_path, monkeypatch, kit, extracted, committed_loops):
    loops = committed_loops([DFXTP_1])

    def outcomes(jobs, *_, **__):
        found = []
        for index, job in enumerate(jobs):
            if index == 0:
                found.append(Outcome(job, error="the capture held at the upsetting width", failure="CaptureMiss"))
            elif index == 1:
                found.append(Outcome(job, error="unsettled at width 2.46819E-10 s", failure="MeasureError"))
            else:
                found.append(Outcome(job, fake_split(10.0, 8.0)))
        return found
    monkeypatch.setattr(split, "run_jobs", outcomes)

    result = split.run_split(kit, loops, RESULTS, tmp_path, scope="sample")
    assert len(result.planned) == 16 and len(result.rows) == 14
    with open(tmp_path / "sample" / split.NO_VALUE_FILE, newline="") as handle:
        listed = list(csv.DictReader(handle))
    assert [row["reason"] for row in listed] == ["the capture held at the upsetting width",
                                                 "unsettled at width 2.46819E-10 s"]
    first = result.planned[0].item
    assert (listed[0]["cell"], listed[0]["role"], int(listed[0]["state"])) == \
           (DFXTP_1, first.one.node.role, first.one.state)
    assert pending.no_value_key(listed[0], "split").startswith("siqra:split:dfxtp_1/")


def test_factors_of_a_row_are_quotients_of_its_written_charges(tmp_path, monkeypatch, kit, extracted,
                                                               committed_loops):
    monkeypatch.setattr(split, "run_jobs", lambda jobs, *_, **__: [Outcome(job, fake_split(10.35, 7.879))
                                                                   for job in jobs])
    result = split.run_split(kit, committed_loops([DFXTP_1]), RESULTS, tmp_path, scope="sample")
    row = next(row for row in result.rows if row["role"] == "slave.q" and row["state"] == "1"
               and row["vdd_v"] == "1.80")
    q_de, q_sc = float(row["qcrit_de_fc"]), float(row["qcrit_sc_fc"])
    q_wave, q_load = float(row["q_wave_fc"]), float(row["q_load_fc"])
    assert q_wave == pytest.approx(7.879, rel=1e-3) and q_load == pytest.approx(10.35, rel=1e-3)
    assert float(row["shape_factor"]) == pytest.approx(q_wave / q_de, rel=5e-4)
    assert float(row["load_factor"]) == pytest.approx(q_load / q_wave, rel=5e-4)
    assert float(row["switching_factor"]) == pytest.approx(q_sc / q_load, rel=5e-4)
    assert float(row["ratio"]) == pytest.approx(q_sc / q_de, rel=5e-4)


def test_scope_outside_the_split_fails(kit, committed_loops):
    with pytest.raises(split.SplitError, match="nokit"):
        split.run_split(kit, committed_loops([DFXTP_1]), RESULTS, Path("build/none"), scope="nokit")


def test_switched_capacitor_row_without_a_double_exponential_row_fails(tmp_path, committed_loops, extracted):
    folder = tmp_path / "results"
    shutil.copytree(RESULTS, folder)
    with open(folder / "qcrit_de.csv", newline="") as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines if not (line.startswith(f"{DFXTP_1},slave,slave.q,") and ",1.80," in line
                                           and ",1,nmos," in line)]
    assert len(kept) == len(lines) - 1
    (folder / "qcrit_de.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(split.SplitError, match="no double-exponential row"):
        split.plan(committed_loops([DFXTP_1]), folder, (1.80,))


# ----------------------------------------------------------------------------
# One row in ngspice
# ----------------------------------------------------------------------------

@pytest.mark.xdist_group("ngspice")
def test_capture_figures_against_a_second_reading_of_its_waveform(tmp_path, kit, extracted, committed_loops):
    """dfxtp_1 slave.q (stored 0) at 1.28 V, a PMOS injection whose current partly flows back.

    The deck is cut after its capture and prints its kept points, which are integrated here again.
    """
    planned = next(one for one in split.plan(committed_loops([DFXTP_1]), RESULTS, (1.28,))
                   if one.item.one.node.role == "slave.q" and one.item.one.state == 0)
    job  = split.split_job(kit, planned.item, planned.size, planned.sc)
    mark = "echo siqra: done\n\n* ---"
    assert mark in job.deck
    deck = job.deck.replace(mark, "print kept_t kept_i > kept.txt\necho siqra: done\nquit\n\n* ---", 1)
    run  = ngspice.run_deck(deck, tmp_path / "run", kit)
    assert run.returncode == 0, run.output[-2000:]
    found = split.read_capture(split.sections(run.output)["capture"], float(planned.sc["q_upset_fc"]))

    points = []
    for line in (tmp_path / "run" / "kept.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].isdigit():
            points.append((float(words[1]), float(words[2])))
    assert len(points) == found.kept_points > 10
    pieces   = [(t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:])]
    integral = sum(pieces) * 1e15
    assert found.kept_fc == pytest.approx(integral, rel=1e-4)
    assert found.returned_fc == pytest.approx(-sum(min(piece, 0) for piece in pieces) * 1e15, rel=1e-3)
    assert 0.05 < found.returned_share < 0.2
    assert found.points == found.kept_points + 2
    assert found.thinned_fc == pytest.approx(integral, rel=1e-3)
    assert found.captured_fc == pytest.approx(float(planned.sc["q_upset_fc"]), rel=0.01)
    assert found.run.on_ps == pytest.approx(float(planned.sc["on_upset_ps"]), rel=1e-3)


DEPARTURE_DECK = """\
* departure of a current from rest: a small pulse at 0.5 ns, the main one at 1.0 ns
Isource 0 a PWL(0 0 0.5n 0 0.501n {small} 0.6n {small} 0.601n 0 1n 0 1.001n 100u 1.1n 100u 1.101n 0)
Vsn a b 0
Rload b 0 1k
.control
tran 10p 2n
let t_rest    = 0.2e-9
let t_keep_to = 1.8e-9
let depart    = {depart}
{{{{ parts.departure() }}}}
let t_from = time[i_first]
print t_from
.endc
.end
"""


def departure_time(tmp_path, kit, small_share: float) -> float:
    """The departure found by the deck's own lines when the small pulse carries small_share of the whole."""
    main  = 100e-6 * 0.1e-9
    small = small_share / (1 - small_share) * main / 0.1e-9
    text  = DEPARTURE_DECK.format(small=f"{small:.9g}", depart=f"{split.DEPART_SHARE:g}")
    deck  = environment().from_string('{% import "parts.sp.j2" as parts %}' + text).render()
    run   = ngspice.run_deck(deck, tmp_path / f"run_{small_share:g}", kit)
    assert run.returncode == 0, run.output[-2000:]
    [found] = [float(line.split("=")[1]) for line in run.output.splitlines() if line.startswith("t_from =")]
    return found


@pytest.mark.xdist_group("ngspice")
def test_departure_on_either_side_of_its_threshold(tmp_path, kit):
    """A small pulse that carries 0.99 of the threshold's share of the charge is rest; 1.01 of it departs."""
    below = departure_time(tmp_path, kit, 0.99 * split.DEPART_SHARE)
    above = departure_time(tmp_path, kit, 1.01 * split.DEPART_SHARE)
    assert 0.98e-9 <= below < 1.0e-9 + 1e-15
    assert 0.5e-9 <= above < 0.601e-9


def test_split_row_of_a_wide_switch_captures_within_one_percent():
    """dfxtp_1 master.q (stored 0) at 1.56 V, P2 of 6.72 by 1.0 um: 1.28% short with the 0.1 ns window."""
    with open(RESULTS / split.SPLIT_FILE, newline="") as handle:
        [row] = [row for row in csv.DictReader(handle) if row["cell"] == DFXTP_1 and row["role"] == "master.q"
                 and row["state"] == "0" and row["vdd_v"] == "1.56"]
    assert (row["switch_w_um"], row["switch_l_um"]) == ("6.72", "1")
    assert split.capture_error(float(row["captured_fc"]), float(row["q_upset_fc"])) < split.CAPTURE_LIMIT


# ----------------------------------------------------------------------------
# Deck hashes and the sample
# ----------------------------------------------------------------------------

def test_committed_split_hashes_equal_the_decks_rendered_now(kit, extracted, committed_loops):
    from siqra.cells import STUDY_CELLS
    checked = hashes.check_split(kit, committed_loops(STUDY_CELLS), RESULTS)
    with open(RESULTS / split.SPLIT_FILE, newline="") as handle:
        rows = sum(1 for _ in csv.DictReader(handle))
    assert (checked.rows, checked.rows + checked.without) == (rows, 120)


def test_split_row_missing_from_both_tables_fails(tmp_path, kit, extracted, committed_loops):
    folder = tmp_path / "results"
    shutil.copytree(RESULTS, folder)
    lines = (folder / split.SPLIT_FILE).read_text().splitlines()
    dropped = next(index for index, line in enumerate(lines) if line.startswith(DFXTP_1))
    (folder / split.SPLIT_FILE).write_text("\n".join(lines[:dropped] + lines[dropped + 1:]) + "\n")
    with pytest.raises(hashes.HashError, match="no row in split_sc.csv or split_no_value.csv"):
        hashes.check_split(kit, committed_loops([DFXTP_1]), folder)


def test_split_row_whose_width_differs_from_its_switched_capacitor_row_fails(tmp_path, kit, extracted,
                                                                            committed_loops):
    folder = tmp_path / "results"
    shutil.copytree(RESULTS, folder)
    with open(folder / split.SPLIT_FILE, newline="") as handle:
        rows = list(csv.DictReader(handle))
    first = next(row for row in rows if row["cell"] == DFXTP_1)
    first["w_upset_ps"] = f"{float(first['w_upset_ps']) + 2:.3f}"
    with open(folder / split.SPLIT_FILE, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=split.SPLIT_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    with pytest.raises(hashes.HashError, match="w_upset_ps"):
        hashes.check_split(kit, committed_loops([DFXTP_1]), folder)


def sample_folder(tmp_path: Path) -> Path:
    """The committed rows of the split sample, with its plan, as make split-sample writes them."""
    folder = tmp_path / "sample"
    folder.mkdir()
    for name, columns in ((split.SPLIT_FILE, split.SPLIT_COLUMNS), (split.NO_VALUE_FILE, pending.NO_VALUE_COLUMNS)):
        with open(RESULTS / name, newline="") as handle:
            rows = [row for row in csv.DictReader(handle)
                    if row["cell"] == DFXTP_1 and row["vdd_v"] in ("1.80", "1.28")]
        with open(folder / name, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
            writer.writeheader()
            writer.writerows(rows)
    points = []
    for name in (split.SPLIT_FILE, split.NO_VALUE_FILE):
        with open(folder / name, newline="") as handle:
            points += [{column: row[column] for column in split.POINT_COLUMNS} for row in csv.DictReader(handle)]
    with open(folder / split.POINTS_FILE, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=split.POINT_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(points)
    return folder


def test_split_sample_equal_to_the_committed_rows_passes_and_a_changed_one_fails(tmp_path):
    folder = sample_folder(tmp_path)
    assert hashes.compare_split(folder, RESULTS) == 16
    text = (folder / split.SPLIT_FILE).read_text()
    lines = text.splitlines()
    row = lines[1].split(",")
    q_wave = split.SPLIT_COLUMNS.index("q_wave_fc")
    row[q_wave] = f"{float(row[q_wave]) * 1.001:.4g}"
    (folder / split.SPLIT_FILE).write_text("\n".join([lines[0], ",".join(row)] + lines[2:]) + "\n")
    with pytest.raises(hashes.HashError, match="q_wave_fc"):
        hashes.compare_split(folder, RESULTS)


def test_split_sample_row_at_a_supply_outside_the_split_fails(tmp_path):
    folder = sample_folder(tmp_path)
    text = (folder / split.POINTS_FILE).read_text().replace(",1.28\n", ",1.44\n", 1)
    (folder / split.POINTS_FILE).write_text(text)
    with pytest.raises(hashes.HashError, match="not on the sweep grid|1.44"):
        hashes.compare_split(folder, RESULTS)


def test_split_rows_without_factors_and_only_they_stand_on_the_pending_list():
    records = pending.read_no_value(RESULTS / split.NO_VALUE_FILE, "split")
    rows = pending.read_rows((ROOT / "signoff" / "pending").read_text())
    covered = pending.covered_pairs(RESULTS, "split")
    assert pending.check_no_value(records, rows, covered, "split") == []
    stale = pending.Row("siqra:split:dfxtp_1/slave.q/pmos/1v28", "no upset on the ladder")
    assert any("gave it a value" in problem
               for problem in pending.check_no_value(records, rows + [stale], covered, "split"))
    listed = dict(records[0]) if records else {"cell": DFXTP_1, "role": "slave.q", "net": "a_891_413",
                                                "state": "0", "strike": "pmos", "vdd_v": "1.28",
                                                "reason": "no upset on the ladder"}
    assert pending.check_no_value([listed], rows, covered, "split")


def committed_row(role: str, state: str, vdd: str) -> dict:
    with open(RESULTS / split.SPLIT_FILE, newline="") as handle:
        [row] = [row for row in csv.DictReader(handle) if row["cell"] == DFXTP_1 and row["role"] == role
                 and row["state"] == state and row["vdd_v"] == vdd]
    return row


def test_bare_node_that_holds_above_its_upsets_is_split_from_the_ladder():
    """dfxtp_1 slave.q (stored 0) at 1.28 V: the bisection of 0.05 fC to 1000 fC held at every step, 84.09 fC
    and above among them, and listed no factors; the ladder finds the first upset between 10 fC and 40 fC.

    The replay bench plays the row at 0.98 and 1.02 of Q_wave in a deck of its own (test_replay_split.py).
    """
    row = committed_row("slave.q", "0", "1.28")
    assert 10.0 < float(row["q_wave_low_fc"]) < float(row["q_wave_high_fc"]) < 40.0
    assert float(row["wave_held_above_fc"]) > 84.0
    assert float(row["q_wave_high_fc"]) / float(row["q_wave_low_fc"]) < split.RUNG_FACTOR ** (1 / 2 ** 8) * 1.00001


def test_row_floors_of_split_toml_are_the_committed_rows_of_each_cell():
    config = tomllib.loads((ROOT / "signoff" / "split.toml").read_text())
    with open(RESULTS / split.SPLIT_FILE, newline="") as handle:
        rows = list(csv.DictReader(handle))
    floors = {spec["name"]: spec for spec in config["spec"]}
    for name in config["library"]["cells"]:
        short  = name.removeprefix("sky130_fd_sc_hd__")
        counts = {vdd: sum(1 for row in rows if row["cell"] == name and row["vdd_v"] == f"{vdd:.2f}")
                  for vdd in split.SUPPLIES}
        assert len(set(counts.values())) == 1, (short, counts)
        floor = floors[f"split_rows_{short}"]
        assert "corners" not in floor and floor["min"] == counts[1.80] > 0
        assert floors[f"split_misses_{short}"]["max"] == 0


@pytest.mark.xdist_group("ngspice")
def test_ladder_closes_where_the_bisection_closes_on_a_monotonic_row(tmp_path, kit, extracted, committed_loops):
    """dfxtp_1 slave.qb (stored 1) at 1.80 V, whose ladder holds at no rung above its first upset: the same
    deck's waveform into the bare cell, found once by the ladder and once by the bisection of section 4.2
    from 0.05 fC to 1000 fC, in two runs of ngspice.

    The two agree within half of each final bracket; the load section is cut from both decks.
    """
    planned = next(one for one in split.plan(committed_loops([DFXTP_1]), RESULTS, (1.80,))
                   if one.item.one.node.role == "slave.qb" and one.item.one.state == 1)
    identity, models = ngspice.header_lines(kit, "tt"), ngspice.model_lines(kit, "tt")
    values = split.deck_values(planned.item, planned.size, float(planned.sc["w_upset_ps"]), identity, models)
    deck   = split.split_job(kit, planned.item, planned.size, planned.sc).deck
    start  = deck.index("echo siqra: section load")
    wave   = deck.index("echo siqra: section wave")
    ladder = deck.index("let rung       = ln(q_high / q_low)", wave)
    halved = environment().from_string(
        '{% import "parts.sp.j2" as parts with context %}'
        '{{ parts.bisection_steps(source=("  let wave_now = wave * (wave_time + wave_value * charge)", '
        '"    alter @iwave[pwl] = wave_now"), first_stop="first_stop", halving_count=13, doubling_count=8) }}'
    ).render(**values)

    found = {}
    for name, text in (("ladder", deck[:start] + deck[wave:]),
                       ("bisection", deck[:start] + deck[wave:ladder] + halved + "\n.endc\n.end\n")):
        run = ngspice.run_deck(text, tmp_path / name, kit)
        assert run.returncode == 0, run.output[-2000:]
        section = split.sections(run.output)["wave"]
        found[name] = split.parse_ladder(section) if name == "ladder" else strike.parse(section)
    assert found["ladder"].held_above_fc is None
    tolerance = (math.log(split.RUNG_FACTOR) / 2 ** 8 + math.log(20000) / 2 ** 13) / 2
    assert abs(math.log(found["ladder"].qcrit_fc / found["bisection"].qcrit_fc)) <= tolerance
    assert float(committed_row("slave.qb", "1", "1.80")["q_wave_fc"]) == \
        pytest.approx(found["ladder"].qcrit_fc, rel=5e-4)


@pytest.mark.xdist_group("ngspice")
def test_extreme_voltage_of_a_row_against_a_second_simulation(tmp_path, kit, extracted, committed_loops):
    """dfxtp_1 slave.qb (stored 1) at 1.28 V, whose bare node the waveform drives below ground.

    The deck is cut after the bare circuit is built; one transient at the upper end of Q_wave's
    bracket reads the node's least voltage with lines of this test's own.
    """
    planned = next(one for one in split.plan(committed_loops([DFXTP_1]), RESULTS, (1.28,))
                   if one.item.one.node.role == "slave.qb" and one.item.one.state == 1)
    with open(RESULTS / split.SPLIT_FILE, newline="") as handle:
        row = next(row for row in csv.DictReader(handle) if row["cell"] == DFXTP_1 and row["role"] == "slave.qb"
                   and row["state"] == "1" and row["vdd_v"] == "1.28")
    assert float(row["wave_extreme_v"]) < -0.01

    deck  = split.split_job(kit, planned.item, planned.size, planned.sc).deck
    start = deck.index("echo siqra: section load")
    wave  = deck.index("echo siqra: section wave")
    steps = deck.index("let rung       = ln(q_high / q_low)", wave)
    probe = planned.item.one.node.net.lower()
    own   = "\n".join([
        f"let charge = {float(row['q_wave_high_fc']) * 1e-15:.9e}",
        "let wave_now = wave * (wave_time + wave_value * charge)",
        "alter @iwave[pwl] = wave_now",
        "tran 1e-11 $&first_stop",
        f"let lowest = vecmin(v(xdut.{probe}))",
        "print lowest",
        "quit",
        ".endc",
        ".end",
    ])
    run = ngspice.run_deck(deck[:start] + deck[wave:steps] + own + "\n", tmp_path / "run", kit)
    assert run.returncode == 0, run.output[-2000:]
    [lowest] = [float(line.split("=")[1]) for line in run.output.splitlines() if line.startswith("lowest =")]
    assert lowest == pytest.approx(float(row["wave_extreme_v"]), abs=0.002)
