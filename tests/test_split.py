# ----------------------------------------------------------------------------
# test_split.py: split deck, its reading and its table
# ----------------------------------------------------------------------------

import csv
import math
import shutil
from pathlib import Path

import pytest

from siqra import hashes, ngspice, pending, split, strike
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
             f"siqra: capture captured {captured_fc * 1e-15:.6E} kept 164 integral {kept_fc * 1e-15:.6E} points "
             f"{points} thinned {thinned_fc * 1e-15:.6E} returned {returned_fc * 1e-15:.6E} end 2.91075E-09",
             "siqra: done"]
    return "\n".join(lines)


def bisection_text(q_fc: float) -> str:
    """Printed steps of a bisection whose every halving upsets, closing on q_fc from above."""
    lines, lo, hi = [], strike.Q_LOW_FC, strike.Q_HIGH_FC
    lines.append(f"siqra: run step 0 charge {lo * 1e-15:.6E} delivered {lo * 1e-15:.6E} stop 6E-09 last -1 -1 "
                 f"end 1.8 0 extreme 1.7 verdict 0")
    for k in range(1, strike.HALVINGS + 1):
        charge = math.sqrt(lo * hi)
        verdict = int(charge >= q_fc)
        lines.append(f"siqra: run step {k} charge {charge * 1e-15:.6E} delivered {charge * 1e-15:.6E} stop 6E-09 "
                     f"last 1E-09 1E-09 end 0 1.8 extreme 0.5 verdict {verdict}")
        charge = float(f"{charge * 1e-15:.6E}") * 1e15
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
    found = split.parse_split(10.4958)(deck_output(capture_text(), bisection_text(10.35), bisection_text(7.879)))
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


def test_output_ending_before_the_wave_bisection_fails():
    with pytest.raises(MeasureError, match="before the wave bisection"):
        split.parse_split(10.4958)(deck_output(capture_text(), bisection_text(10.35), None))


def test_failed_wave_bisection_keeps_what_is_known():
    wave = "siqra: run step 0 charge 5E-17 delivered 5E-17 stop 6E-09 last -1 -1 end 1.8 0 extreme 1.7 verdict 0\n" \
           "siqra: error no upset at the upper bracket end"
    output = deck_output(capture_text(returned_fc=1.2), bisection_text(12.05), wave)
    with pytest.raises(MeasureError, match=r"wave bisection: the waveform held the node at every one of the 1 "
                                           r"steps that the bisection ran \(0\.05 fC\), so it closed on no "
                                           r"bracket; the waveform returns 11\.4% of its charge into C_SN, "
                                           r"Q_load 12\.0. fC"):
        split.parse_split(10.4958)(output)


def test_bisection_that_stops_for_another_reason_keeps_its_own():
    wave = "siqra: error transient stopped at 1E-09 s of 6E-09 s at step 4 charge 5E-13 C"
    output = deck_output(capture_text(), bisection_text(12.05), wave)
    with pytest.raises(MeasureError, match="wave bisection: transient stopped at 1E-09 s"):
        split.parse_split(10.4958)(output)


# ----------------------------------------------------------------------------
# Table from outcomes
# ----------------------------------------------------------------------------

def fake_split(q_load: float, q_wave: float) -> split.Split:
    def bisection(q):
        step = strike.Step(13, q * 1.0006, q * 1.0006, 6.0, 0.25, 1)
        return strike.Bisection((step,), q / 1.0006, q * 1.0006)
    run = split.read_capture(capture_text(), 10.4958).run
    return split.Split(split.Capture(run, 10.4957, 164, 10.4957, 166, 10.4959, 0.5, 2.9), bisection(q_load),
                       bisection(q_wave))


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
    assert row["q_wave_fc"] == "7.879" and row["q_load_fc"] == "10.35"
    assert float(row["shape_factor"]) == pytest.approx(7.879 / q_de, rel=5e-4)
    assert float(row["load_factor"]) == pytest.approx(10.35 / 7.879, rel=5e-4)
    assert float(row["switching_factor"]) == pytest.approx(q_sc / 10.35, rel=5e-4)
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


def test_split_no_value_rows_stand_on_the_pending_list():
    records = pending.read_no_value(RESULTS / split.NO_VALUE_FILE, "split")
    rows = pending.read_rows((ROOT / "signoff" / "pending").read_text())
    covered = pending.covered_pairs(RESULTS, "split")
    assert pending.check_no_value(records, rows, covered, "split") == []
    assert pending.check_no_value(records, [row for row in rows if not row.key.startswith("siqra:split:")],
                                  covered, "split")


@pytest.mark.xdist_group("ngspice")
def test_bare_node_that_no_step_upset_upsets_between_the_steps(tmp_path, kit, extracted, committed_loops):
    """dfxtp_1 slave.q (stored 0) at 1.28 V: the bisection of 0.05 fC to 1000 fC held at every step, 84.09 fC
    and above among them, yet the same waveform upsets the bare node within 10 fC to 40 fC.

    The deck's load section is cut and its wave bisection runs on that bracket; the committed split lists
    the row without factors, since the bisection's premise, one verdict change over the bracket, fails here.
    """
    planned = next(one for one in split.plan(committed_loops([DFXTP_1]), RESULTS, (1.28,))
                   if one.item.one.node.role == "slave.q" and one.item.one.state == 0)
    deck  = split.split_job(kit, planned.item, planned.size, planned.sc).deck
    start = deck.index("echo siqra: section load")
    wave  = deck.index("echo siqra: section wave")
    steps = deck.index("let lo      = q_low", wave)
    deck  = deck[:start] + deck[wave:steps] + "let q_low  = 10e-15\nlet q_high = 40e-15\n" + deck[steps:]
    run   = ngspice.run_deck(deck, tmp_path / "run", kit)
    assert run.returncode == 0, run.output[-2000:]
    found = strike.parse(split.sections(run.output)["wave"])
    assert 10.0 < found.q_low_fc < found.q_high_fc < 40.0

    with open(RESULTS / split.NO_VALUE_FILE, newline="") as handle:
        listed = [row for row in csv.DictReader(handle) if row["cell"] == DFXTP_1 and row["role"] == "slave.q"
                  and row["state"] == "0" and row["vdd_v"] == "1.28"]
    assert len(listed) == 1 and "held the node at every one of the" in listed[0]["reason"]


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
    steps = deck.index("let lo      = q_low", wave)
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
