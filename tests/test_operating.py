# ----------------------------------------------------------------------------
# test_operating.py: operating point, strike and qcrit commands
# ----------------------------------------------------------------------------

import csv
import json
import math
from pathlib import Path

import pytest

from siqra import cli, fit, operating, query, strike, study
from siqra.pool import Outcome, run_jobs

ROOT    = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "results"
DFXTP_1 = "sky130_fd_sc_hd__dfxtp_1"


def committed_qcrit(role: str, state: int, vdd: str) -> dict:
    with open(RESULTS / "qcrit_de.csv", newline="") as handle:
        [row] = [row for row in csv.DictReader(handle) if row["cell"] == DFXTP_1 and row["role"] == role
                 and row["state"] == str(state) and row["vdd_v"] == vdd]
    return row


# ----------------------------------------------------------------------------
# Ranges, refused before ngspice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("option, inside, outside", [
    ("vdd",      1.28,  1.279),
    ("vdd",      1.80,  1.801),
    ("temp_c",   -40.0, -40.1),
    ("temp_c",   125.0, 125.1),
    ("load_ff",  1.0,   0.99),
    ("load_ff",  50.0,  50.1),
    ("tau_f_ps", 5.0,   4.99),
    ("tau_f_ps", 50.0,  50.01),
])
def test_each_option_just_inside_and_just_past_each_end(kit, option, inside, outside):
    point = operating.operating_point(kit, "dfxtp", **{option: inside})
    assert getattr(point.conditions, option) == inside
    with pytest.raises(operating.PointError, match="lies outside"):
        operating.operating_point(kit, "dfxtp", **{option: outside})


@pytest.mark.parametrize("cell, drive, message", [
    ("edfxtp",   2,    "edfxtp has no drive 2 in the kit"),
    ("dfxtp",    3,    "dfxtp has no drive 3 in the kit"),
    ("dfxtp_1",  2,    "has drive 1, not the --drive 2"),
    ("nokit",    None, "no family or cell of the study"),
    ("dfxtp_x",  None, "no family or cell of the study"),
])
def test_unknown_cell_or_drive_is_refused_with_the_names(kit, cell, drive, message):
    with pytest.raises(operating.PointError, match=message):
        operating.operating_point(kit, cell, drive)


def test_drive_by_family_or_by_cell_and_the_study_drive_by_default(kit):
    assert operating.operating_point(kit, "dfxtp", 2).spec.name == "sky130_fd_sc_hd__dfxtp_2"
    assert operating.operating_point(kit, "sky130_fd_sc_hd__dfxtp_4").drive == 4
    assert operating.operating_point(kit, "dfrtp").spec.name == "sky130_fd_sc_hd__dfrtp_4"


def test_made_up_corner_is_refused_with_the_kit_corners(kit):
    for process in operating.PROCESSES:
        assert operating.operating_point(kit, "dfxtp", process=process).conditions.process == process
    with pytest.raises(operating.PointError, match="tt, ss, ff, sf, fs"):
        operating.operating_point(kit, "dfxtp", process="nokit")


@pytest.mark.parametrize("options", [
    ["--vdd", "1.279"], ["--temp", "125.1"], ["--load", "0.99"], ["--tau-f", "50.01"], ["--process", "nokit"],
    ["--drive", "3"],
])
def test_strike_refuses_before_any_node_search_or_simulation(monkeypatch, capsys, options):
    def never(*_, **__):
        raise AssertionError("ngspice was asked for")
    monkeypatch.setattr(study, "find_loops", never)
    monkeypatch.setattr(cli, "run_jobs", never)
    assert cli.main(["strike", "--cell", "dfxtp", "--role", "slave.q", "--state", "1", *options]) == 2
    assert "error:" in capsys.readouterr().err


def test_strike_needs_a_node_or_all(capsys):
    assert cli.main(["strike", "--cell", "dfxtp", "--role", "slave.q"]) == 2
    assert cli.main(["strike", "--cell", "dfxtp", "--all", "--state", "1"]) == 2
    assert capsys.readouterr().err.count("give --role and --state, or --all") == 2


# ----------------------------------------------------------------------------
# Direct bisection at a point
# ----------------------------------------------------------------------------

def point_job(kit, committed_loops, role: str, state: int, **values):
    point = operating.operating_point(kit, "dfxtp_1", **values)
    entry = committed_loops([DFXTP_1])[DFXTP_1]
    one   = study.variant_strike(entry, role, state)
    return study.strike_job(kit, entry, one, point.conditions)


@pytest.mark.xdist_group("ngspice")
def test_nominal_point_is_the_committed_table_deck_and_value(kit, extracted, committed_loops, cache):
    """dfxtp_1 slave.q (stored 1) at 1.80 V, 25 C, 5 fF, 5 ps and tt: the committed row by a second route."""
    job = point_job(kit, committed_loops, "slave.q", 1, vdd=1.80)
    row = committed_qcrit("slave.q", 1, "1.80")
    assert job.sha == row["deck_sha"]
    [outcome] = run_jobs([job], kit, 1, cache)
    assert outcome.ok, outcome.error
    assert study.significant(outcome.value.qcrit_fc, 4) == row["qcrit_fc"]


@pytest.mark.xdist_group("ngspice")
def test_supply_between_the_grid_values_lies_between_their_qcrit(kit, extracted, committed_loops, cache):
    """dfxtp_1 slave.q (stored 1) at 1.50 V, between the grid's 1.44 V and 1.56 V."""
    [outcome] = run_jobs([point_job(kit, committed_loops, "slave.q", 1, vdd=1.50)], kit, 1, cache)
    assert outcome.ok, outcome.error
    low, high = (float(committed_qcrit("slave.q", 1, vdd)["qcrit_fc"]) for vdd in ("1.44", "1.56"))
    assert low < outcome.value.qcrit_fc < high


def test_point_other_than_nominal_reaches_the_deck(kit, committed_loops):
    deck = point_job(kit, committed_loops, "slave.q", 1, vdd=1.5, temp_c=-12.5, load_ff=17.0, tau_f_ps=23.0,
                     process="ss").deck
    assert ".temp -12.5" in deck and "Cload q 0 17f" in deck and "VPWR vpwr 0 1.5" in deck
    assert "* .lib sky130.lib.spice ss, written out" in deck
    assert "23p" in deck or "2.3e-11" in deck


# ----------------------------------------------------------------------------
# Model query
# ----------------------------------------------------------------------------

def pairs_entry(family: str, role: str, state: int, form: str = "pairs") -> dict:
    document = json.loads((RESULTS / fit.MODEL_FILES[form]).read_text())
    [item] = [item for item in document["entries"] if (item["family"], item["role"], item["state"]) ==
              (family, role, state)]
    return item


def by_hand(knots: list[float], values: list[float], at: float) -> float:
    """Linear interpolation between the two knots around at, written out for the test."""
    for left in range(len(knots) - 1):
        if knots[left] <= at <= knots[left + 1]:
            share = (at - knots[left]) / (knots[left + 1] - knots[left])
            return values[left] + share * (values[left + 1] - values[left])
    raise AssertionError(f"{at} lies outside {knots}")


def hand_value(item: dict, point: dict) -> float:
    """The entry's sum at the point, taken back to Q from ln Q or Q / VDD where the entry's space is one of those."""
    total = item["nominal_value"]
    for term in item["terms"]:
        names = term["parameters"]
        if len(names) == 1:
            total += by_hand(term["knots"][0], term["values"], point[names[0]])
            continue
        rows = [by_hand(term["knots"][1], row, point[names[1]]) for row in term["values"]]
        total += by_hand(term["knots"][0], rows, point[names[0]])
    return {"q": total, "ln_q": math.exp(total), "q_per_vdd": total * point["vdd"]}[item["space"]]


def asked(kit, family="dfxtp", role="master.qb", state=1, **values) -> list[query.Answer]:
    point = operating.operating_point(kit, family, **values)
    return query.answers(query.read_forms(RESULTS), point, role, state)


def test_query_at_the_nominal_knots_is_the_stored_nominal_value(kit):
    """The third form of dfxtp master.qb (stored 1) adds in ln Q, so its nominal value is the log of Qcrit."""
    [third, pairs, single] = asked(kit)
    assert (third.form, pairs.form, single.form) == ("third", "pairs", "single")
    assert single.value_fc is None and single.miss is not None
    assert pairs.value_fc == pytest.approx(pairs_entry("dfxtp", "master.qb", 1)["nominal_value"], abs=1e-9)
    assert pairs.worst_ratio == pytest.approx(0.3818)
    item = pairs_entry("dfxtp", "master.qb", 1, "third")
    assert item["space"] == "ln_q"
    assert third.value_fc == pytest.approx(math.exp(item["nominal_value"]), abs=1e-9)
    assert third.worst_ratio == pytest.approx(0.3493)
    assert query.first_written([third, pairs, single]) is third


def test_query_off_the_knots_and_in_the_last_intervals_against_a_hand_calculation(kit):
    """Drive 2 (a knot), load 30 fF, 1.50 V, 100 C and 42 ps: the last three in their last intervals or
    between knots whose term values all differ, on the pair form's dfxtp master.qb (stored 1)."""
    point = {"drive": 2.0, "load": 30.0, "vdd": 1.50, "temp": 100.0, "tau_f": 42.0}
    [third, pairs, _] = asked(kit, drive=2, load_ff=30.0, vdd=1.50, temp_c=100.0, tau_f_ps=42.0)
    assert pairs.value_fc == pytest.approx(hand_value(pairs_entry("dfxtp", "master.qb", 1), point), abs=1e-9)
    assert third.value_fc == pytest.approx(hand_value(pairs_entry("dfxtp", "master.qb", 1, "third"), point),
                                           abs=1e-9)


def test_missed_node_prints_its_error_and_no_value(kit, monkeypatch, capsys):
    assert cli.main(["qcrit", "--cell", "dfxtp", "--role", "master.q", "--state", "0", "--vdd", "1.5"]) == 0
    printed = capsys.readouterr().out
    assert "answer: none, every form misses this node state" in printed
    assert "third form: missed, worst held-out error 3.333 fC, 3.372 times the limit" in printed
    assert "one-parameter form: missed, worst held-out error" in printed
    assert "pair form: missed, worst held-out error" in printed
    assert " fC, worst held-out ratio" not in printed


def test_query_answers_from_the_third_form_first_and_says_so(kit, capsys):
    """dfxtp slave.q (stored 1): the third and pair forms write it, the one-parameter form misses it."""
    assert cli.main(["qcrit", "--cell", "dfxtp", "--role", "slave.q", "--state", "1", "--vdd", "1.5"]) == 0
    printed = capsys.readouterr().out.splitlines()
    [third, pairs, _] = asked(kit, role="slave.q", vdd=1.5)
    at = printed.index("  slave.q (stored 1, nmos strike)")
    assert printed[at + 1] == (f"    answer: {third.value_fc:.4g} fC from the third form, worst held-out ratio "
                               f"{third.worst_ratio:.3g} of the limit for this node state")
    assert [line.split(":")[0].strip() for line in printed[at + 2:at + 5]] == \
        ["third form", "pair form", "one-parameter form"]


def test_first_written_answer_passes_over_missed_forms_in_the_query_order():
    def one(form, value):
        return query.Answer(form, "dfxtp", "slave.q", 1, "nmos", value, 0.5, None if value else {"x": 1})
    assert query.first_written([one("third", None), one("pairs", 6.0), one("single", 5.0)]).form == "pairs"
    assert query.first_written([one("third", 7.0), one("pairs", 6.0)]).form == "third"
    assert query.first_written([one("third", None), one("pairs", None)]) is None


@pytest.mark.parametrize("values", [{"vdd": 1.801}, {"vdd": 1.279}, {"temp_c": 125.1}, {"load_ff": 50.1},
                                    {"tau_f_ps": 4.99}])
def test_point_just_outside_the_box_is_refused(kit, values):
    with pytest.raises(operating.PointError, match="lies outside"):
        asked(kit, **values)


def test_check_prints_the_difference_to_a_direct_bisection(kit, monkeypatch, capsys):
    class Found:
        error = None
    monkeypatch.setattr(study, "find_loops", lambda *_, **__: {"sky130_fd_sc_hd__dfxtp_2": Found()})
    monkeypatch.setattr(study, "variant_strike", lambda entry, role, state: (role, state))
    monkeypatch.setattr(study, "strike_job", lambda kit, entry, one, at: one)
    bisection = strike.Bisection((), 6.4, 6.44)
    monkeypatch.setattr(cli, "run_jobs", lambda jobs, *_, **__: [Outcome(job, bisection) for job in jobs])
    arguments = ["qcrit", "--cell", "dfxtp", "--drive", "2", "--role", "master.qb", "--state", "1", "--vdd", "1.5",
                 "--tau-f", "20", "--check"]
    assert cli.main(arguments) == 0
    [third, pairs] = [answer.value_fc for answer in asked(kit, drive=2, vdd=1.5, tau_f_ps=20.0) if answer.value_fc]
    printed = capsys.readouterr().out
    assert f"direct bisection: {study.significant(bisection.qcrit_fc, 4)} fC" in printed
    shares = [f"{form} {100 * (value / bisection.qcrit_fc - 1):+.2f}%" for form, value in (("third", third),
                                                                                       ("pairs", pairs))]
    assert ", ".join(shares) in printed


def test_node_both_written_and_missed_fails(tmp_path):
    for form in fit.FORMS:
        for name in (fit.MODEL_FILES[form], fit.MISS_FILES[form]):
            (tmp_path / name).write_text((RESULTS / name).read_text())
    lines = (tmp_path / fit.MISS_FILES["pairs"]).read_text().splitlines()
    lines.append(lines[2].replace("master.q,0,pmos", "master.qb,1,nmos"))
    (tmp_path / fit.MISS_FILES["pairs"]).write_text("\n".join(lines) + "\n")
    with pytest.raises(query.QueryError, match="both written and missed"):
        query.read_forms(tmp_path)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        query.read_forms(tmp_path)



def test_all_writes_every_node_state_and_lists_a_failed_one(tmp_path, monkeypatch, capsys, committed_loops):
    """dlxtn_1 at 1.30 V and 70 C with made-up bisections: three values, one failure, one marked row."""
    loops = committed_loops(["sky130_fd_sc_hd__dlxtn_1"])
    monkeypatch.setattr(study, "find_loops", lambda *_, **__: loops)
    values = iter([strike.Bisection((strike.Step(13, 5.0, 5.0, 2.0, 0.0, 1),), 4.99, 5.01), None,
                   strike.Bisection((strike.Step(13, 210.0, 210.0, 2.0, -5.3, 1),), 209.9, 210.1),
                   strike.Bisection((strike.Step(13, 13.2, 13.2, 2.0, 1.5, 1),), 13.1, 13.3)])

    def outcomes(jobs, *_, **__):
        found = []
        for job in jobs:
            value = next(values)
            found.append(Outcome(job, value) if value else Outcome(job, error="unsettled at step 4"))
        return found
    monkeypatch.setattr(cli, "run_jobs", outcomes)
    out = tmp_path / "point.csv"
    assert cli.main(["strike", "--cell", "dlxtn", "--all", "--vdd", "1.3", "--temp", "70", "--out", str(out)]) == 1
    with open(out, newline="") as handle:
        rows = list(csv.DictReader(handle))
    with open(tmp_path / "point_no_value.csv", newline="") as handle:
        [listed] = list(csv.DictReader(handle))
    assert [row["qcrit_fc"] for row in rows] == ["5.000", "210.0", "13.20"]
    assert {row["vdd_v"] for row in rows} == {"1.300"} and {row["temp_c"] for row in rows} == {"70"}
    assert [row["marked"] for row in rows] == ["0", "1", "0"]
    assert listed["reason"] == "unsettled at step 4" and listed["vdd_v"] == "1.300"
    printed = capsys.readouterr().out
    assert printed.count("(marked)") == 1 and "dlxtn_1 at 1.300 V, 70 C, tt, load 5 fF, tau_f 5 ps:" in printed
