# ----------------------------------------------------------------------------
# test_fit.py: fit, evaluation, judgement and files of the superposition model
# ----------------------------------------------------------------------------

import copy
import csv
import importlib.util
import json
import math
import shutil
import sys
import tomllib
from dataclasses import replace

import pytest

from siqra import cli, design, fit, model, pending, study
from siqra.fit import FitError, Model, Term

from conftest import ROOT

RESULTS  = ROOT / "results"
SUPPLIES = (1.80, 1.76, 1.65, 1.60, 1.56, 1.44, 1.40, 1.35, 1.28)
NOMINAL  = {"drive": 1.0, "load": 5.0, "vdd": 1.8, "temp": 25.0, "tau_f": 5.0}
RANGES   = {"drive": (1.0, 4.0), "load": (1.0, 50.0), "vdd": (1.28, 1.8), "temp": (-40.0, 125.0),
            "tau_f": (5.0, 50.0)}

spec  = importlib.util.spec_from_file_location("heldout_bench", ROOT / "replay" / "heldout.py")
bench = importlib.util.module_from_spec(spec)
sys.modules["heldout_bench"] = bench
spec.loader.exec_module(bench)


def constant(q_fc: float, terms=(), form: str = "single") -> Model:
    return Model("dfxtp", "slave.q", 1, "nmos", form, NOMINAL, RANGES, q_fc, tuple(terms), False, 52)


def held(q_fc: float, drive=1, load=12.0, vdd=1.5, temp=60.0, tau=15.0, role="slave.q") -> model.Record:
    return model.Record("case:1", "dfxtp", drive, ("held-out",), role, 1, "nmos", load, vdd, temp, tau, q_fc, False)


def point(**changed) -> dict:
    return {**NOMINAL, **changed}


@pytest.fixture(scope="module")
def plan():
    return design.design("dfxtp", SUPPLIES)


def truth(plan, form: str, pair_scale: float = 1.0) -> Model:
    """A model of the form whose free values all differ, on the design's own knots."""
    terms, count = [], 0
    for parameters, knots in fit.term_layout(plan, fit.FORM_PAIRS[form]):
        free = set(fit.free_cells(parameters, knots, NOMINAL))
        def value(cell):
            nonlocal count
            if cell not in free:
                return 0.0
            count += 1
            return round(0.0137 * count * (-1) ** count, 4)
        if len(parameters) == 1:
            own = tuple(value((index,)) for index in range(len(knots[0])))
        else:
            own = tuple(tuple(round(pair_scale * value((row, column)), 4) for column in range(len(knots[1])))
                        for row in range(len(knots[0])))
        terms.append(Term(parameters, knots, own))
    return Model("dfxtp", "slave.q", 1, "nmos", form, NOMINAL, RANGES, 7.1, tuple(terms), False, 0)


def training_of(plan, source: Model, skip=()) -> list[model.Record]:
    rows = []
    for index, (where, labels) in enumerate(plan.training):
        if where in skip:
            continue
        at = {name: float(where.value(name)) for name in design.PARAMETERS}
        rows.append(model.Record(f"case:{index}", "dfxtp", where.drive, labels, "slave.q", 1, "nmos", where.load_ff,
                                 round(where.vdd, 3), where.temp_c, where.tau_f_ps, fit.evaluate(source, at), False))
    return rows


# ----------------------------------------------------------------------------
# Evaluation, against hand calculations
# ----------------------------------------------------------------------------

TAU_TERM  = Term(("tau_f",), ((5.0, 10.0, 20.0, 35.0, 50.0),), (0.0, 1.0, 3.0, 6.0, 10.0))
PAIR_TERM = Term(("vdd", "tau_f"), ((1.28, 1.56, 1.80), (5.0, 10.0, 20.0, 50.0)),
                 ((1.0, 2.0, 3.0, 4.0), (5.0, 6.0, 7.0, 8.0), (9.0, 10.0, 11.0, 12.0)))


@pytest.mark.parametrize("tau, expected", [
    (7.5, 0.5),          # first interval, halfway
    (12.5, 1.5),         # off the knots between 10 and 20 ps
    (42.5, 8.0),         # last interval: 6 + 0.5 * 4
    (50.0, 10.0),        # last knot
])
def test_piecewise_linear_term_off_the_knots_and_in_the_last_interval(tau, expected):
    assert fit.term_value(TAU_TERM, point(tau_f=tau)) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("vdd, tau, expected", [
    # first VDD interval at a quarter (1.35 V), last tau_f interval at 0.8 (44 ps):
    # 0.75 * 0.2 * 3 + 0.75 * 0.8 * 4 + 0.25 * 0.2 * 7 + 0.25 * 0.8 * 8 = 4.8
    (1.35, 44.0, 4.8),
    # last VDD interval halfway (1.68 V), first tau_f interval at 0.4 (7 ps):
    # 0.5 * 0.6 * 5 + 0.5 * 0.4 * 6 + 0.5 * 0.6 * 9 + 0.5 * 0.4 * 10 = 7.4
    (1.68, 7.0, 7.4),
    # last interval of both axes: 1.74 V at 0.75, 35 ps at 0.5:
    # 0.25 * 0.5 * 7 + 0.25 * 0.5 * 8 + 0.75 * 0.5 * 11 + 0.75 * 0.5 * 12 = 10.5
    (1.74, 35.0, 10.5),
])
def test_bilinear_term_off_the_knots_on_both_axes(vdd, tau, expected):
    assert fit.term_value(PAIR_TERM, point(vdd=vdd, tau_f=tau)) == pytest.approx(expected, abs=1e-12)


def test_bilinear_term_with_its_axes_swapped_gives_another_value():
    swapped = Term(("tau_f", "vdd"), PAIR_TERM.knots[::-1], tuple(zip(*PAIR_TERM.values)))
    assert fit.term_value(swapped, point(vdd=1.35, tau_f=44.0)) == pytest.approx(4.8, abs=1e-12)
    garbled = Term(("vdd", "tau_f"), PAIR_TERM.knots, tuple(row[::-1] for row in PAIR_TERM.values))
    assert fit.term_value(garbled, point(vdd=1.35, tau_f=44.0)) != pytest.approx(4.8, abs=1e-3)


@pytest.mark.parametrize("parameter, side", [(name, side) for name in RANGES for side in (0, 1)])
def test_evaluation_just_outside_a_range_fails(parameter, side):
    edge  = RANGES[parameter][side]
    value = edge - 1e-9 if side == 0 else edge + 1e-9
    with pytest.raises(FitError, match=f"{parameter} .* outside the model's range"):
        fit.evaluate(constant(7.0, [TAU_TERM]), point(**{parameter: value}))


@pytest.mark.parametrize("parameter, side", [(name, side) for name in RANGES for side in (0, 1)])
def test_evaluation_at_the_ends_of_a_range_is_taken(parameter, side):
    assert math.isfinite(fit.evaluate(constant(7.0, [TAU_TERM]), point(**{parameter: RANGES[parameter][side]})))


def test_weights_outside_the_knots_fail():
    with pytest.raises(FitError, match="outside the knots"):
        fit.weights((5.0, 10.0), 4.99)


# ----------------------------------------------------------------------------
# Least squares and the fit
# ----------------------------------------------------------------------------

def test_least_squares_against_a_hand_solution():
    # y = a + b x through (0, 1), (1, 2), (2, 4): b = 1.5, a = 5/6 by the normal equations
    found = fit.least_squares([[1.0, 0.0], [1.0, 1.0], [1.0, 2.0]], [1.0, 2.0, 4.0], ["a", "b"], "case")
    assert found == pytest.approx([5 / 6, 1.5], abs=1e-12)


@pytest.mark.parametrize("form", ["single", "pairs"])
def test_fit_gives_back_the_values_of_a_model_of_its_form(plan, form):
    source = truth(plan, form)
    fitted = fit.fit_node(plan, ("slave.q", 1, "nmos"), training_of(plan, source), form)
    assert fitted.nominal_value == source.nominal_value
    assert fitted.terms == source.terms
    assert fitted.training_rows == len(plan.training)


def test_pair_form_has_the_three_pair_terms_on_their_own_knots(plan):
    layout = dict(fit.term_layout(plan, fit.PAIR_ORDER))
    assert layout[("vdd", "tau_f")] == ((1.28, 1.56, 1.8), (5.0, 10.0, 20.0, 50.0))
    assert layout[("vdd", "temp")] == ((1.28, 1.56, 1.8), (-40.0, 25.0, 125.0))
    assert layout[("temp", "tau_f")] == ((-40.0, 25.0, 125.0), (5.0, 10.0, 20.0, 50.0))
    assert len(fit.column_names(list(layout.items()), NOMINAL)) == 1 + 2 + 3 + 8 + 3 + 4 + 6 + 4 + 6


def test_family_without_drives_has_no_drive_term():
    plan = design.design("edfxtp", SUPPLIES)
    assert all(parameters != ("drive",) for parameters, _ in fit.term_layout(plan, ()))


def test_rank_deficient_training_set_stops_with_the_node_and_form(plan):
    rows = [row for row in training_of(plan, truth(plan, "single")) if row.tau_f_ps == 5.0]
    with pytest.raises(FitError, match=r"dfxtp slave.q \(stored 1, nmos\), single form: rank-deficient.*tau_f"):
        fit.fit_node(plan, ("slave.q", 1, "nmos"), rows, "single")


def test_pair_knot_that_no_training_row_reaches_stops_the_pair_fit(plan):
    """Without its pair-grid point and the Latin-hypercube points, nothing sets the pair term at (1.28 V, 10 ps)."""
    corner = [where for where, labels in plan.training if labels == (design.LHS_LABEL,) or
              (where.vdd, where.tau_f_ps, where.temp_c, where.drive, where.load_ff) == (1.28, 10.0, 25.0, 1, 5.0)]
    rows = training_of(plan, truth(plan, "pairs"), skip=corner)
    fit.fit_node(plan, ("slave.q", 1, "nmos"), rows, "single")
    with pytest.raises(FitError, match=r"dfxtp slave.q \(stored 1, nmos\), pairs form: rank-deficient"):
        fit.fit_node(plan, ("slave.q", 1, "nmos"), rows, "pairs")


def test_training_set_without_its_nominal_row_fails(plan):
    rows = [row for row in training_of(plan, truth(plan, "single")) if design.NOMINAL_LABEL not in row.design]
    with pytest.raises(FitError, match="0 nominal training rows"):
        fit.fit_node(plan, ("slave.q", 1, "nmos"), rows, "single")


def test_nominal_mark_is_kept_in_the_entry(plan):
    rows = [row if design.NOMINAL_LABEL not in row.design else model.Record(**{**row.__dict__, "marked": True})
            for row in training_of(plan, truth(plan, "single"))]
    fitted = fit.fit_node(plan, ("slave.q", 1, "nmos"), rows, "single")
    assert fitted.nominal_marked is True
    assert fit.entry(fit.Outcome(fitted, [fit.Check(held(7.0), 7.0)], (7.0, NOMINAL)))["nominal_marked"] is True


# ----------------------------------------------------------------------------
# Third form: leave-one-out choice
# ----------------------------------------------------------------------------

def candidate(score, space="ln_q", pairs=fit.PAIR_ORDER) -> fit.Candidate:
    return fit.Candidate(space, pairs, 37, score, "case")


def test_choice_takes_the_least_score_given_in_either_order():
    low, high = candidate(0.61, "q_per_vdd"), candidate(0.83, "ln_q")
    assert fit.choose([low, high], "case") == 0
    assert fit.choose([high, low], "case") == 1


def test_choice_on_equal_scores_takes_the_first_and_simpler_candidate():
    simple, larger = candidate(0.7123), candidate(0.71234, "ln_q", fit.PAIR_ORDER + fit.DRIVE_PAIR_ORDER)
    assert fit.choose([simple, larger], "case") == 0
    assert fit.choose([candidate(0.7124), larger], "case") == 1


def test_choice_passes_over_a_refused_candidate_and_fails_when_all_are():
    assert fit.choose([candidate(None), candidate(3.2)], "case") == 1
    with pytest.raises(FitError, match="dfxtp slave.q .*: every candidate of the third form is refused"):
        fit.choose([candidate(None), candidate(None)], "dfxtp slave.q (stored 1, nmos), third form")


def test_candidates_list_the_simpler_first_and_a_one_drive_family_gets_two():
    assert [len(pairs) for _, pairs in fit.CANDIDATES] == [3, 3, 5, 5]
    assert [space for space, _ in fit.CANDIDATES] == ["ln_q", "q_per_vdd", "ln_q", "q_per_vdd"]
    assert fit.offered(design.design("edfxtp", SUPPLIES)) == fit.CANDIDATES[:2]


def test_leave_one_out_prediction_against_refits_without_each_row():
    """The leverage shortcut against a least-squares fit run again without the row, for a line through
    four points: the predictions must agree to rounding."""
    rows   = [[1.0, 0.0], [1.0, 1.0], [1.0, 2.0], [1.0, 4.0]]
    target = [1.0, 2.2, 2.9, 5.3]
    work, right = fit.triangular(rows, target, ["a", "b"], "case")
    solution = fit.back_substitute(work, right, 2)
    for index, row in enumerate(rows):
        free     = 1 - fit.leverage(work, row, 2)
        shortcut = target[index] - (target[index] - sum(w * v for w, v in zip(row, solution))) / free
        others   = [one for other, one in enumerate(rows) if other != index]
        again    = fit.least_squares(others, [v for other, v in enumerate(target) if other != index], ["a", "b"],
                                     "case")
        assert shortcut == pytest.approx(sum(w * v for w, v in zip(row, again)), abs=1e-12)


def test_third_form_fit_in_q_per_vdd_gives_back_a_model_of_its_space(plan):
    source = replace(truth(plan, "pairs"), space="q_per_vdd", nominal_value=4.1)
    fitted = fit.fit_node(plan, ("slave.q", 1, "nmos"), training_of(plan, source), "third", "q_per_vdd",
                          fit.PAIR_ORDER)
    assert fitted.nominal_value == 4.1 and fitted.terms == source.terms


def test_third_form_chooses_the_space_that_holds_the_training_rows(plan):
    """Rows made by a sum in Q / VDD are held exactly by that candidate, so it scores zero and is chosen."""
    source = replace(truth(plan, "pairs", pair_scale=0.2), space="q_per_vdd", nominal_value=4.1)
    third  = fit.fit_third(plan, ("slave.q", 1, "nmos"), training_of(plan, source))
    chosen = third.choice[third.chosen]
    assert (third.space, chosen.space, chosen.pairs) == ("q_per_vdd", "q_per_vdd", fit.PAIR_ORDER)
    assert chosen.score < 1e-6 and third.choice[0].score > chosen.score
    assert [one.values for one in third.choice] == [37, 37, 47, 47]


def test_drive_pair_knot_that_no_training_row_reaches_stops_the_third_fit(plan):
    """Without the training points of drive 4 beyond 20 ps (its pair-grid point at 50 ps, the four corner points
    and one Latin-hypercube point), nothing sets the drive with tau_f term at (4, 50 ps)."""
    skip = [where for where, _ in plan.training if where.drive == 4 and where.tau_f_ps > 20.0]
    assert len(skip) == 6
    rows = training_of(plan, truth(plan, "pairs"), skip=skip)
    fit.fit_node(plan, ("slave.q", 1, "nmos"), rows, "pairs")
    with pytest.raises(FitError, match=r"dfxtp slave.q \(stored 1, nmos\), third form: rank-deficient.*drive with "
                                       r"tau_f at drive 4, tau_f 50"):
        fit.fit_third(plan, ("slave.q", 1, "nmos"), rows)


@pytest.mark.parametrize("qcrit", [0.0, -1.2])
def test_non_positive_training_qcrit_stops_the_ln_q_fit(plan, qcrit):
    rows = training_of(plan, truth(plan, "pairs"))
    rows[5] = replace(rows[5], qcrit_fc=qcrit)
    with pytest.raises(FitError, match=r"third form: training Qcrit .* fC at .* \(case:5\) is not positive, so "
                                       r"ln Q cannot be fitted"):
        fit.fit_third(plan, ("slave.q", 1, "nmos"), rows)


def test_q_per_vdd_model_that_reaches_zero_on_its_knot_grid_is_rejected():
    """Q / VDD of 1 at nominal, less 1 at 50 ps: zero there, whatever VDD multiplies it by."""
    reaching = replace(constant(1.0, [Term(("tau_f",), TAU_TERM.knots, (0.0, 0.0, 0.0, 0.0, -1.0))]),
                       form="third", space="q_per_vdd")
    outcome = fit.decide(reaching, [held(1.8, tau=15.0)])
    assert not outcome.written and outcome.reasons[0].startswith("gives 0 fC at")


def test_q_per_vdd_candidate_negative_off_its_training_rows_is_refused(plan):
    """Q / VDD falls by 2.6 at 1 fF and by 2.6 at -40 C from 5 at nominal: positive at every training row,
    which never puts 1 fF with -40 C, and negative at that corner of the knot grid."""
    terms = [Term(("load",), ((1.0, 5.0, 20.0, 50.0),), (-2.6, 0.0, 0.0, 0.0)),
             Term(("temp",), ((-40.0, 25.0, 85.0, 125.0),), (-2.6, 0.0, 0.0, 0.0))]
    source = replace(constant(5.0, terms), space="q_per_vdd")
    rows   = training_of(plan, source)
    assert not any((row.load_ff, row.temp_c) == (1.0, -40.0) for row in rows)
    found  = fit.cross_validate(rows, fit.reduce(plan, ("slave.q", 1, "nmos"), rows, "q_per_vdd", fit.PAIR_ORDER),
                                set())
    assert found.score is None and found.at.startswith("refused: gives -")


def test_third_form_worst_point_from_unequal_errors_in_both_orders():
    third = replace(constant(2.0), form="third", space="ln_q")
    near, far = held(7.5, tau=20.0), held(7.0, tau=30.0)
    for order in ([near, far], [far, near]):
        outcome = fit.decide(third, order)
        assert outcome.worst.record is far and not outcome.written


# ----------------------------------------------------------------------------
# Rejection on the knot grid
# ----------------------------------------------------------------------------

def test_model_that_reaches_zero_at_one_knot_grid_point_is_rejected():
    reaching = constant(1.0, [Term(("tau_f",), TAU_TERM.knots, (0.0, 0.0, 0.0, 0.0, -1.0))])
    outcome = fit.decide(reaching, [held(1.0, tau=15.0)])
    assert outcome.least[0] == 0.0 and outcome.least[1]["tau_f"] == 50.0
    assert not outcome.written
    assert outcome.reasons == ["gives 0 fC at drive 1, 5 fF, 1.800 V, 25 C, 50 ps of its knot grid"]


def test_model_just_above_zero_on_its_knot_grid_is_kept():
    above = constant(1.0, [Term(("tau_f",), TAU_TERM.knots, (0.0, 0.0, 0.0, 0.0, -0.9999))])
    outcome = fit.decide(above, [held(1.0, tau=15.0)])
    assert outcome.least[0] == pytest.approx(1e-4) and outcome.written


def test_knot_grid_covers_every_knot_of_every_term():
    grid = fit.knot_grid(constant(7.0, [TAU_TERM, PAIR_TERM]))
    assert len(grid) == 5 * 3
    assert {where["vdd"] for where in grid} == {1.28, 1.56, 1.8}


# ----------------------------------------------------------------------------
# Held-out judgement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("q_model, q_direct, written", [
    (10.5005, 10.0, False),   # 5% branch, just past 0.5 fC
    (10.4995, 10.0, True),    # 5% branch, just inside
    (9.4995, 10.0, False),    # 5% branch, below
    (2.2002, 2.0, False),     # 0.2 fC branch, just past
    (2.1998, 2.0, True),      # 0.2 fC branch, just inside
    (1.7998, 2.0, False),     # 0.2 fC branch, below
])
def test_held_out_judgement_at_both_branches_of_the_limit(q_model, q_direct, written):
    outcome = fit.decide(constant(q_model), [held(q_direct)])
    assert outcome.written is written
    assert bench.error_ratio(q_model, q_direct) == pytest.approx(fit.error_ratio(q_model, q_direct), abs=1e-15)


def test_worst_error_is_picked_from_unequal_errors_in_both_orders():
    small, large = fit.Check(held(10.0), 10.2), fit.Check(held(10.0, tau=20.0), 9.7)
    assert fit.worst([small, large]) is large
    assert fit.worst([large, small]) is large


def test_worst_is_the_greatest_ratio_not_the_greatest_error():
    # 0.25 fC off 2 fC is 1.25 limits; 0.4 fC off 10 fC is 0.8 limits
    floor, share = fit.Check(held(2.0), 2.25), fit.Check(held(10.0, tau=20.0), 10.4)
    assert fit.worst([share, floor]) is floor
    assert fit.worst([floor, share]) is floor


def test_node_without_held_out_rows_fails():
    with pytest.raises(FitError, match="no held-out row"):
        fit.judge(constant(7.0), [held(7.0, role="slave.qb")])


# ----------------------------------------------------------------------------
# Model files and miss lists
# ----------------------------------------------------------------------------

@pytest.fixture
def written(tmp_path, plan):
    """Files of one node whose pair and third forms are written and whose one-parameter form misses: with pair
    terms three times those of truth(), the sum misses the held-out point (1.35 V, -30 C, 44 ps) by 1.7 fC."""
    source  = truth(plan, "pairs", pair_scale=3.0)
    at      = point(vdd=1.35, temp=-30.0, tau_f=44.0)
    heldout = [held(fit.evaluate(source, at), load=5.0, vdd=1.35, temp=-30.0, tau=44.0)]
    found   = fit.fit_all(training_of(plan, source), heldout, {"dfxtp": plan})
    assert [outcome.written for form in fit.FORMS for outcome in found[form]] == [False, True, True]
    fit.write_files(found, tmp_path)
    return tmp_path, found


def test_files_read_back_to_the_models_written(written):
    folder, found = written
    form, [entry] = fit.read_model_file(folder / fit.MODEL_FILES["pairs"])
    assert form == "pairs" and entry == found["pairs"][0].model
    assert fit.read_model_file(folder / fit.MODEL_FILES["single"])[1] == []
    [miss] = fit.read_misses(folder / fit.MISS_FILES["single"])
    assert fit.miss_key(miss) == "siqra:model-single:dfxtp/slave.q/nmos"
    assert (folder / fit.MISS_FILES["single"]).read_text().startswith("# generated by `python -m siqra model`")
    assert "python -m siqra model" in json.loads((folder / fit.MODEL_FILES["pairs"]).read_text())["generated_by"]


def garble(document: dict, change) -> dict:
    changed = copy.deepcopy(document)
    change(changed["entries"][0])
    return changed


GARBLED = {
    "no q_nominal":          (lambda item: item.pop("nominal_value"), "nominal_value is missing"),
    "text for a number":     (lambda item: item.update(nominal_value="7.1"), "not a finite number"),
    "not finite":            (lambda item: item.update(nominal_value=float("nan")), "not a finite number"),
    "state as text":         (lambda item: item.update(state="1"), "state '1' is not a int"),
    "strike of other state": (lambda item: item.update(strike="pmos"), "do not go together"),
    "unknown family":        (lambda item: item.update(family="nokit_dff"), "not one of the study's"),
    "other form":            (lambda item: item.update(form="single"), "form 'single' in the file"),
    "knots descend":         (lambda item: item["terms"][0]["knots"][0].reverse(), "do not ascend"),
    "short values":          (lambda item: item["terms"][0]["values"].pop(), "do not match its knots"),
    "value at nominal":      (lambda item: item["terms"][0]["values"].__setitem__(0, 0.5), "where a coordinate is nominal"),
    "unknown parameter":     (lambda item: item["terms"][0].update(parameters=["width"]), "are not one or two of"),
    "knots short of range":  (lambda item: item["ranges"].update(drive=[1.0, 8.0]), "do not span its range"),
    "nominal out of range":  (lambda item: item["nominal"].update(vdd=1.9), "lies outside its range"),
    "no terms":              (lambda item: item.pop("terms"), "terms is missing"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_model_entry_fails(tmp_path, written, case):
    folder, _ = written
    change, message = GARBLED[case]
    document = json.loads((folder / fit.MODEL_FILES["pairs"]).read_text())
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(garble(document, change)))
    with pytest.raises(FitError, match=message):
        fit.read_model_file(path)


GARBLED_THIRD = {
    "knots out of order":    (lambda item: item["terms"][-1]["knots"][1].__setitem__(1, 60.0), "do not ascend"),
    "space of another form": (lambda item: item.update(space="q"), "space 'q' is not a space of the third form"),
    "unknown space":         (lambda item: item.update(space="log_q"), "is not a space of the third form"),
    "no choice":             (lambda item: item.pop("cross_validation"), "cross_validation is missing"),
    "chosen out of range":   (lambda item: item["cross_validation"].update(chosen=9), "not one of the 4 listed"),
    "chosen of other space": (lambda item: item["cross_validation"]["candidates"][item["cross_validation"]["chosen"]
                                                                                 - 1].update(space="q_per_vdd"),
                              "is not the entry's space and pairs"),
    "chosen refused":        (lambda item: item["cross_validation"]["candidates"][item["cross_validation"]["chosen"]
                                                                                 - 1].update(worst_ratio=None),
                              "is not the entry's space and pairs, or is refused"),
}


@pytest.mark.parametrize("case", list(GARBLED_THIRD))
def test_garbled_committed_third_form_entry_fails(tmp_path, case):
    """The sample node's entry, ln Q with the five pairs, garbled one way at a time."""
    change, message = GARBLED_THIRD[case]
    document = json.loads((RESULTS / fit.MODEL_FILES["third"]).read_text())
    index = next(at for at, one in enumerate(document["entries"]) if (one["family"], one["role"], one["state"]) ==
                 ("dfxtp", "slave.q", 1))
    change(document["entries"][index])
    path = tmp_path / fit.MODEL_FILES["third"]
    path.write_text(json.dumps(document))
    with pytest.raises(FitError, match=message):
        fit.read_model_file(path)


def test_model_file_missing_unreadable_or_written_twice_fails(tmp_path, written):
    folder, _ = written
    with pytest.raises(FitError, match="missing"):
        fit.read_model_file(tmp_path / "none.json")
    (tmp_path / "cut.json").write_text((folder / fit.MODEL_FILES["pairs"]).read_text()[:200])
    with pytest.raises(FitError, match="cannot be read"):
        fit.read_model_file(tmp_path / "cut.json")
    document = json.loads((folder / fit.MODEL_FILES["pairs"]).read_text())
    document["entries"] *= 2
    (tmp_path / "twice.json").write_text(json.dumps(document))
    with pytest.raises(FitError, match="written twice"):
        fit.read_model_file(tmp_path / "twice.json")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "generated-by line"),
    (lambda lines: [lines[0], lines[1].replace("worst_ratio", "ratio")] + lines[2:], "header lacks"),
    (lambda lines: lines[:2] + [lines[2].replace(",nmos,", ",,")], "a field is empty"),
    (lambda lines: lines[:2] + [lines[2].replace(",single,q,none,", ",single,q,none,x")], "not a finite number"),
])
def test_garbled_miss_list_fails(tmp_path, written, change, message):
    folder, _ = written
    lines = (folder / fit.MISS_FILES["single"]).read_text().splitlines(keepends=True)
    path = tmp_path / "miss.csv"
    path.write_text("".join(change(lines)))
    with pytest.raises(FitError, match=message):
        fit.read_misses(path)


# ----------------------------------------------------------------------------
# Committed model files
# ----------------------------------------------------------------------------

def committed() -> dict[str, tuple[list[Model], list[dict]]]:
    return {form: (fit.read_model_file(RESULTS / fit.MODEL_FILES[form])[1],
                   fit.read_misses(RESULTS / fit.MISS_FILES[form])) for form in fit.FORMS}


def test_every_node_state_of_each_form_is_written_or_missed():
    training = model.read_table(RESULTS / model.TRAINING_FILE)
    nodes    = {(family, node[0], node[1]) for family, node in fit.nodes_of(training)}
    assert len(nodes) == 40
    for form, (models, misses) in committed().items():
        kept   = [(one.family, one.role, one.state) for one in models]
        missed = [(row["family"], row["role"], int(row["state"])) for row in misses]
        assert sorted(kept + missed) == sorted(nodes), form


def test_held_out_gate_fails_on_a_committed_file_with_one_value_changed(tmp_path):
    document = json.loads((RESULTS / fit.MODEL_FILES["pairs"]).read_text())
    target = next(item for item in document["entries"] if (item["family"], item["role"]) == ("dfxtp", "master.qb"))
    vdd = next(term for term in target["terms"] if term["parameters"] == ["vdd"])
    vdd["values"][0] += 0.5
    for form in fit.FORMS:
        shutil.copy(RESULTS / fit.MODEL_FILES[form], tmp_path)
    shutil.copy(RESULTS / model.HELD_OUT_FILE, tmp_path)
    (tmp_path / fit.MODEL_FILES["pairs"]).write_text(json.dumps(document))

    _, models = fit.read_model_file(tmp_path / fit.MODEL_FILES["pairs"])
    problems, _ = fit.gate(models, model.read_table(tmp_path / model.HELD_OUT_FILE))
    assert len(problems) == 1 and problems[0].startswith("dfxtp master.qb (stored 1, nmos), pairs form")
    assert cli.main(["model-gate", "--results", str(tmp_path)]) == 1


def test_committed_entry_at_an_off_knot_point_against_a_hand_calculation():
    """dfxtp master.qb (stored 1), pair form, at drive 2, 12 fF, 1.50 V, 60 C and 15 ps, term by term."""
    document = json.loads((RESULTS / fit.MODEL_FILES["pairs"]).read_text())
    item  = next(one for one in document["entries"] if (one["family"], one["role"], one["state"]) ==
                 ("dfxtp", "master.qb", 1))
    terms = {tuple(term["parameters"]): term["values"] for term in item["terms"]}
    drive, load, vdd, temp, tau = (terms[(name,)] for name in ("drive", "load", "vdd", "temp", "tau_f"))
    vdd_tau, vdd_temp, temp_tau = terms[("vdd", "tau_f")], terms[("vdd", "temp")], terms[("temp", "tau_f")]

    hand = item["nominal_value"]
    hand += drive[1]                                          # drive 2 is its knot
    hand += load[1] + (12 - 5) / (20 - 5) * (load[2] - load[1])
    hand += vdd[3] + (1.50 - 1.44) / (1.56 - 1.44) * (vdd[4] - vdd[3])
    hand += temp[1] + (60 - 25) / (85 - 25) * (temp[2] - temp[1])
    hand += tau[1] + (15 - 10) / (20 - 10) * (tau[2] - tau[1])
    v, t, c = (1.50 - 1.28) / (1.56 - 1.28), (15 - 10) / (20 - 10), (60 - 25) / (125 - 25)
    hand += ((1 - v) * (1 - t) * vdd_tau[0][1] + (1 - v) * t * vdd_tau[0][2]
             + v * (1 - t) * vdd_tau[1][1] + v * t * vdd_tau[1][2])
    hand += ((1 - v) * (1 - c) * vdd_temp[0][1] + (1 - v) * c * vdd_temp[0][2]
             + v * (1 - c) * vdd_temp[1][1] + v * c * vdd_temp[1][2])
    hand += (1 - c) * (1 - t) * temp_tau[1][1] + (1 - c) * t * temp_tau[1][2] + c * (1 - t) * temp_tau[2][1] \
        + c * t * temp_tau[2][2]

    at = {"drive": 2.0, "load": 12.0, "vdd": 1.50, "temp": 60.0, "tau_f": 15.0}
    _, models = fit.read_model_file(RESULTS / fit.MODEL_FILES["pairs"])
    found = next(one for one in models if (one.family, one.role, one.state) == ("dfxtp", "master.qb", 1))
    assert fit.evaluate(found, at) == pytest.approx(hand, abs=1e-9)
    _, entries = bench.read_models(RESULTS / fit.MODEL_FILES["pairs"])
    other = next(one for one in entries if (one.family, one.role, one.state) == ("dfxtp", "master.qb", 1))
    assert bench.model_value(other, at) == pytest.approx(hand, abs=1e-9)
    # a fraction of a femtocoulomb of terms, on a node of about 6.6 fC
    assert 5.5 < hand < 7.5


def linear(knots: list, values: list, at: float) -> float:
    """Straight line between the two knots around at, written out apart from the package's weights()."""
    for left, right in zip(range(len(knots) - 1), range(1, len(knots))):
        if knots[left] <= at <= knots[right]:
            return values[left] + (at - knots[left]) / (knots[right] - knots[left]) * (values[right] - values[left])
    raise AssertionError(f"{at} lies outside {knots}")


def third_form_file(tmp_path, family: str, role: str, state: int, strike: str):
    """The committed third-form file where it writes the node state; otherwise a file of the node state's entry
    alone, fitted here to the committed training rows with its misses set aside, since the committed file
    holds no entry in the Q / VDD space."""
    committed = RESULTS / fit.MODEL_FILES["third"]
    _, models = fit.read_model_file(committed)
    if any((one.family, one.role, one.state) == (family, role, state) for one in models):
        return committed
    node     = (role, state, strike)
    training = [record for record in model.read_table(RESULTS / model.TRAINING_FILE)
                if (record.family, record.node) == (family, node)]
    heldout  = model.read_table(RESULTS / model.HELD_OUT_FILE)
    outcome  = fit.decide(fit.fit_third(design.design(family, SUPPLIES), node, training), heldout)
    outcome.reasons.clear()
    path = tmp_path / fit.MODEL_FILES["third"]
    path.write_text(fit.model_text("third", [outcome]))
    return path


@pytest.mark.parametrize("family, role, state, strike, space", [("dfxtp", "slave.q", 1, "nmos", "ln_q"),
                                                                ("dlxtn", "latch.qb", 0, "pmos", "q_per_vdd")])
def test_third_form_entry_off_every_knot_against_a_hand_calculation(tmp_path, family, role, state, strike, space):
    """Drive 3, 30 fF, 1.50 V, 100 C and 42 ps: off the knots of every parameter, and in the last interval of
    tau_f on both its own knots (35 to 50 ps) and the pair knots (20 to 50 ps). Each term is a line or a line
    of lines on its knots; the sum is ln Q, or Q / VDD, which the test takes back to fC with its own exp() or
    product."""
    source   = third_form_file(tmp_path, family, role, state, strike)
    document = json.loads(source.read_text())
    item = next(one for one in document["entries"] if (one["family"], one["role"], one["state"]) ==
                (family, role, state))
    assert item["space"] == space
    assert {tuple(term["parameters"]) for term in item["terms"]} >= {("drive", "vdd"), ("drive", "tau_f")}
    at = {"drive": 3.0, "load": 30.0, "vdd": 1.50, "temp": 100.0, "tau_f": 42.0}

    total = item["nominal_value"]
    for term in item["terms"]:
        names, knots, values = term["parameters"], term["knots"], term["values"]
        if len(names) == 1:
            total += linear(knots[0], values, at[names[0]])
        else:
            total += linear(knots[0], [linear(knots[1], row, at[names[1]]) for row in values], at[names[0]])
    hand = math.exp(total) if space == "ln_q" else total * 1.50

    _, models = fit.read_model_file(source)
    found = next(one for one in models if (one.family, one.role, one.state) == (family, role, state))
    assert fit.evaluate(found, at) == pytest.approx(hand, rel=1e-12)
    _, entries = bench.read_models(source)
    other = next(one for one in entries if (one.family, one.role, one.state) == (family, role, state))
    assert bench.model_value(other, at) == pytest.approx(hand, rel=1e-12)
    # both nodes lie between 4.7 fC and 30 fC over the box, so a sum left in its space would fail here
    assert 4.0 < hand < 30.0


def test_model_toml_asks_six_bench_points_a_corner_for_each_written_node_of_the_bench_family():
    config = tomllib.loads((ROOT / "signoff" / "model.toml").read_text())
    rows   = {row["name"]: row for row in config["spec"]}
    asked  = {}
    for form, (models, _) in committed().items():
        held_nodes = [one for one in models if one.family == "dfxtp"]
        for drive in (1, 2, 4):
            if held_nodes:
                asked[f"model_rows_{form}_dfxtp_{drive}"] = ("min", 6 * len(held_nodes))
                asked[f"model_worst_ratio_{form}_dfxtp_{drive}"] = ("max", 1)
    assert {name: ("min", row["min"]) if "min" in row else ("max", row["max"]) for name, row in rows.items()} == asked
    assert [corner["name"] for corner in config["corner"]] == [name for name, _, _ in design.BENCH_CORNERS]


# ----------------------------------------------------------------------------
# Sample model and commands
# ----------------------------------------------------------------------------

def sample_tables(folder, qcrit_change=None, table=model.TRAINING_FILE):
    """The committed training and held-out rows of the sample node, dfxtp slave.q (stored 1)."""
    [(role, state)] = study.MODEL_SCOPES["sample"]["nodes"]
    folder.mkdir(parents=True, exist_ok=True)
    for name in (model.TRAINING_FILE, model.HELD_OUT_FILE):
        with open(RESULTS / name, newline="") as handle:
            reader = csv.DictReader(handle)
            rows = [row for row in reader if (row["family"], row["role"], row["state"]) == ("dfxtp", role, str(state))]
            columns = reader.fieldnames
        if qcrit_change and name == table:
            qcrit_change(rows[0])
        with open(folder / name, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
            writer.writeheader()
            writer.writerows(rows)
    return folder


def test_sample_node_fitted_afresh_equals_its_committed_rows(tmp_path):
    folder = sample_tables(tmp_path / "sample")
    assert cli.main(["model", "--results", str(folder), "--out", str(tmp_path / "out"), "--hold", str(RESULTS)]) == 0


def test_sample_node_held_to_a_miss_list_that_differs_fails(tmp_path):
    folder = sample_tables(tmp_path / "sample")
    for form in fit.FORMS:
        shutil.copy(RESULTS / fit.MODEL_FILES[form], tmp_path)
        text = (RESULTS / fit.MISS_FILES[form]).read_text()
        (tmp_path / fit.MISS_FILES[form]).write_text(text.replace(",0.8457,", ",0.8458,") if form == "single"
                                                     else text)
    training = model.read_table(folder / model.TRAINING_FILE)
    heldout  = model.read_table(folder / model.HELD_OUT_FILE)
    found    = fit.fit_all(training, heldout, {"dfxtp": design.design("dfxtp", SUPPLIES)})
    with pytest.raises(FitError, match=r"dfxtp slave.q \(stored 1, nmos\), single form: the miss fitted here differs"):
        fit.hold_to_committed(found, tmp_path)


def test_sample_node_held_to_a_third_form_entry_that_differs_fails(tmp_path):
    """The third form's entry of the sample node with its chosen candidate's score moved in the last digit."""
    folder = sample_tables(tmp_path / "sample")
    for form in fit.FORMS:
        shutil.copy(RESULTS / fit.MODEL_FILES[form], tmp_path)
        shutil.copy(RESULTS / fit.MISS_FILES[form], tmp_path)
    document = json.loads((RESULTS / fit.MODEL_FILES["third"]).read_text())
    item = next(one for one in document["entries"] if (one["family"], one["role"], one["state"]) ==
                ("dfxtp", "slave.q", 1))
    block = item["cross_validation"]
    block["candidates"][block["chosen"] - 1]["worst_ratio"] += 1e-4
    (tmp_path / fit.MODEL_FILES["third"]).write_text(json.dumps(document))
    training = model.read_table(folder / model.TRAINING_FILE)
    heldout  = model.read_table(folder / model.HELD_OUT_FILE)
    found    = fit.fit_all(training, heldout, {"dfxtp": design.design("dfxtp", SUPPLIES)})
    with pytest.raises(FitError, match=r"dfxtp slave.q \(stored 1, nmos\), third form: the entry fitted here differs"):
        fit.hold_to_committed(found, tmp_path)


def test_model_command_fails_on_a_garbled_training_row(tmp_path, capsys):
    folder = sample_tables(tmp_path / "sample", qcrit_change=lambda row: row.update(qcrit_fc="7.1x"))
    assert cli.main(["model", "--results", str(folder), "--out", str(tmp_path / "out")]) == 2
    assert "qcrit_fc '7.1x' is not a number" in capsys.readouterr().err


def test_model_command_fails_on_a_garbled_held_out_row(tmp_path, capsys):
    folder = sample_tables(tmp_path / "sample", qcrit_change=lambda row: row.update(vdd_v="1.3OO"),
                           table=model.HELD_OUT_FILE)
    assert cli.main(["model", "--results", str(folder), "--out", str(tmp_path / "out")]) == 2
    assert "vdd_v '1.3OO' is not a number" in capsys.readouterr().err


def test_model_command_fails_without_a_held_out_table(tmp_path, capsys):
    folder = sample_tables(tmp_path / "sample")
    (folder / model.HELD_OUT_FILE).unlink()
    assert cli.main(["model", "--results", str(folder), "--out", str(tmp_path / "out")]) == 2
    assert "model_heldout.csv is missing" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Pending rows of the misses
# ----------------------------------------------------------------------------

KEY    = "siqra:model-pairs:dfxtp/slave.q/nmos"
REASON = "worst held-out error 0.4102 fC, 1.445 times the limit, at dfxtp_4 43.17 fF 1.300 V -35 C 48.41 ps"


def rows_of(*lines: str) -> list[pending.Row]:
    return pending.read_rows("\n".join(lines))


def test_listed_miss_passes():
    rows = rows_of(f"{KEY} {REASON}", f"{pending.BENCH_KEY} the sample node is missed by both forms")
    assert pending.check_misses({KEY: REASON}, rows, True) == []


def test_miss_missing_from_the_list_fails():
    assert "is not on the pending list" in pending.check_misses({KEY: REASON}, rows_of("siqra:other one two three"),
                                                                False)[0]


def test_listed_row_of_a_written_node_fails():
    assert "remove the row" in pending.check_misses({}, rows_of(f"{KEY} {REASON}"), False)[0]


def test_listed_reason_that_differs_fails():
    problems = pending.check_misses({KEY: REASON}, rows_of(f"{KEY} {REASON.replace('0.4102', '0.4103')}"), False)
    assert problems and "the list gives" in problems[0]


def test_third_form_rows_are_held_like_the_others():
    third = "siqra:model-third:dfrtp/slave.qb/pmos"
    assert pending.check_misses({third: "worst"}, rows_of(f"{third} worst held-out error"), False) == []
    assert "remove the row" in pending.check_misses({}, rows_of(f"{third} worst held-out error"), False)[0]
    assert "is not on the pending list" in pending.check_misses({third: "worst"}, rows_of("siqra:x one two three"),
                                                                False)[0]


@pytest.mark.parametrize("listed, missed, message", [
    (False, True, "must stand"),
    (True, False, "remove the row"),
])
def test_bench_row_stands_exactly_while_both_forms_miss_the_sample_node(listed, missed, message):
    lines = [f"{pending.BENCH_KEY} the sample node is missed by both forms"] if listed else ["siqra:x one two three"]
    problems = pending.check_misses({}, rows_of(*lines), missed)
    assert len(problems) == 1 and message in problems[0]


def test_committed_list_holds_every_committed_miss():
    assert cli.main(["pending", "--method", "fit", "--study", str(RESULTS)]) == 0


# ----------------------------------------------------------------------------
# Probe points (review table, finding 7.6)
# ----------------------------------------------------------------------------

PROBED = [("third", "dlclkp", "latch.q", 0, "pmos"), ("pairs", "dfrtp", "master.qb", 0, "pmos"),
          ("single", "edfxtp", "slave.qb", 1, "nmos")]


@pytest.mark.parametrize("form, family, role, state, strike", PROBED, ids=[case[0] for case in PROBED])
def test_probe_point_alone_moves_its_node_state_off_its_form(form, family, role, state, strike):
    """The node state's form, fitted to the committed training rows, misses its probe point, and the node state
    stands on the form's miss list and not in its model file."""
    training = [record for record in model.read_table(RESULTS / model.TRAINING_FILE)
                if (record.family, record.node) == (family, (role, state, strike))]
    probes   = [record for record in model.read_table(RESULTS / model.HELD_OUT_FILE)
                if (record.family, record.node) == (family, (role, state, strike)) and "probe" in record.design]
    plan     = design.design(family, SUPPLIES)
    node     = (role, state, strike)
    fitted   = fit.fit_third(plan, node, training) if form == "third" else fit.fit_node(plan, node, training, form)
    [check]  = fit.judge(fitted, probes)
    assert check.ratio > 1, f"{form} {family} {role} ({state}) meets the limit at its probe point"

    missed = {(row["family"], row["role"], row["state"]) for row in fit.read_misses(RESULTS / fit.MISS_FILES[form])}
    assert (family, role, str(state)) in missed
    _, entries = fit.read_model_file(RESULTS / fit.MODEL_FILES[form])
    assert (family, role, state) not in {(one.family, one.role, one.state) for one in entries}
