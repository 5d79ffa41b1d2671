# ----------------------------------------------------------------------------
# test_sizing.py: adoption of C_SN and the committed sizing files
# ----------------------------------------------------------------------------

import csv
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from siqra import inject, sizing
from siqra.inject import EARLY, LATE, Switch
from siqra.pool import Outcome

ROOT    = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "results"

# ----------------------------------------------------------------------------
# Adoption
# ----------------------------------------------------------------------------

def test_least_c_sn_that_serves_every_servable_measurement_is_adopted():
    served = {10: {"a"}, 20: {"a", "b"}, 30: {"a", "b"}}
    assert sizing.adopt(served) == 20


def test_adoption_does_not_depend_on_the_order_given():
    assert sizing.adopt({30: {"a", "b"}, 20: {"a", "b"}, 10: {"a"}}) == 20
    assert sizing.adopt({20: {"a", "b"}, 10: {"a"}, 30: {"a", "b"}}) == 20


def test_measurement_that_no_c_sn_serves_does_not_block_adoption():
    assert sizing.adopt({10: {"a"}, 20: {"a", "b"}}) == 20
    assert sizing.adopt({10: set(), 20: {"b"}}) == 20


def test_no_c_sn_serves_every_servable_measurement():
    assert sizing.adopt({10: {"a"}, 20: {"b"}}) is None
    assert sizing.adopt({10: set(), 20: set()}) is None
    assert sizing.adopt({}) is None


def test_recompute_moves_an_early_node_weaker_and_a_late_one_stronger():
    assert sizing.move(3, EARLY, 9) == 2
    assert sizing.move(3, LATE, 9) == 4


def test_recompute_cannot_move_past_either_end_of_the_list():
    assert sizing.move(0, EARLY, 9) is None
    assert sizing.move(8, LATE, 9) is None


# ----------------------------------------------------------------------------
# Fake simulation
# ----------------------------------------------------------------------------

ON_PASS_PS = 60.0
SERVED_PS, EARLY_PS, LATE_PS = 200.0, 80.0, 1000.5
COARSE, FINE = sizing.COARSE_STEP_PS, sizing.FINE_STEP_PS


@dataclass(frozen=True)
class One:
    strike: str


@dataclass(frozen=True)
class Item:
    name: str
    one: One = One("nmos")
    vdd: float = 1.80

    @property
    def key(self):
        return self.name

    @property
    def label(self):
        return f"node {self.name}"


def listed(on_times: list):
    """A rule by candidate index; a refined width holds."""
    def rule(switch):
        found = inject.candidates(switch.injection)
        return on_times[found.index(switch)] if switch in found else None
    return rule


class Fake:
    """Simulation stand-in: table[(name, C_SN, step)] or table[(name, C_SN)] gives each switch's least
    upsetting on-time, None for a hold and "error" for a failed run; a list is read by candidate index."""

    def __init__(self, table: dict):
        self.table, self.calls, self.pass_calls = table, [], []

    def passes(self, wanted, title):
        self.pass_calls.extend(wanted)
        return {sizing.pass_key(injection, vdd, switch): sizing.Pass(50.0, ON_PASS_PS, 1.8, "")
                for injection, vdd, switch in wanted}

    def trials(self, trials, passes, title):
        for trial in trials:
            name = trial.measurement.name
            self.calls.append((name, trial.csn_ff, trial.t_step_ps, trial.switch))
            rule = self.table.get((name, trial.csn_ff, trial.t_step_ps), self.table.get((name, trial.csn_ff)))
            rule = listed(rule) if isinstance(rule, list) else rule or (lambda switch: None)
            on_ps = rule(trial.switch)
            if on_ps == "error":
                trial.result = sizing.Result(sizing.FAILED, None, error=f"stopped at step {trial.t_step_ps:g} ps")
                continue
            trial.result = (sizing.Result(sizing.HELD, 1050.0) if on_ps is None
                            else sizing.Result(sizing.UPSET, on_ps))

    def indices(self, step=None):
        return [inject.candidates(switch.injection).index(switch) for _, _, at, switch in self.calls
                if step is None or at == step]


def sizer(table: dict) -> tuple:
    """A sizer on the fake, with every listed candidate characterised first as the sizing does."""
    fake = Fake(table)
    found = sizing.Sizing(sizing.characterise(fake, [1.80]), None)
    fake.pass_calls.clear()
    return sizing.Sizer(fake, found), fake, found


# ----------------------------------------------------------------------------
# Candidate choice at one C_SN
# ----------------------------------------------------------------------------

def choose(least_on_ps: dict[str, list]) -> tuple[dict, list]:
    """size_at over made-up items whose candidates upset first at the given on-times (None: no upset)."""
    one, fake, _ = sizer({(name, 200.0): on_times for name, on_times in least_on_ps.items()})
    served = one.size_at([Item(name) for name in least_on_ps], 200.0)
    chosen = {key: inject.candidates("nmos").index(found.tried.trial.switch) for key, found in served.items()}
    return chosen, [(name, inject.candidates("nmos").index(switch)) for name, _, _, switch in fake.calls]


def test_first_candidate_that_meets_the_rule_is_taken_for_unequal_on_times_in_both_orders():
    early, served = 80.0, 200.0
    rest = [None] * 7
    chosen, log = choose({"a": [early, served] + rest, "b": [served, early] + rest})
    assert chosen == {"a": 1, "b": 0}
    assert log == [("a", 0), ("b", 0), ("a", 1)]


def test_late_candidates_are_passed_over_until_one_serves():
    chosen, log = choose({"a": [None, 1000.01, 89.9, 999.0] + [150.0] * 5})
    assert chosen == {"a": 3}
    assert [index for _, index in log] == [0, 1, 2, 3]


def test_measurement_that_no_candidate_serves_is_left_out():
    chosen, log = choose({"a": [89.99] * 9})
    assert chosen == {}
    assert len(log) == 9


def test_pmos_measurement_served_only_by_its_last_candidate_is_sized():
    count = len(inject.candidates("pmos"))
    assert count > len(inject.candidates("nmos"))
    one, fake, _ = sizer({("p", 200.0): [None] * (count - 1) + [SERVED_PS]})
    served = one.size_at([Item("p", One("pmos"))], 200.0)
    assert served["p"].tried.trial.switch == inject.candidates("pmos")[-1]


# ----------------------------------------------------------------------------
# Refinement between bracketing widths
# ----------------------------------------------------------------------------

def pmos_rule(length_um: float, on_ps_of_width):
    """Listed PMOS widths of one length follow on_ps_of_width; every other size holds."""
    def rule(switch):
        if switch.length_um != length_um:
            return None
        return on_ps_of_width(switch.width_um)
    return rule


def threshold(late_below: float, served: tuple = ()):
    """Late under the width, early at or above it, served at the widths given."""
    def on_ps(width):
        if width in served:
            return SERVED_PS
        return LATE_PS if width < late_below else EARLY_PS
    return on_ps


def refined_widths(fake: Fake, length_um: float = 0.5) -> list[float]:
    return [switch.width_um for *_, switch in fake.calls
            if switch.length_um == length_um and switch not in inject.candidates("pmos")]


def test_bracket_served_at_its_second_halving_takes_the_width_rounded_to_a_hundredth():
    one, fake, found = sizer({("p", 500.0): pmos_rule(0.5, threshold(2.5, served=(2.83,)))})
    served = one.size_at([Item("p", One("pmos"))], 500.0)
    switch = served["p"].tried.trial.switch
    assert (switch.width_um, switch.length_um) == (2.83, 0.5)
    assert refined_widths(fake) == [2.38, 2.83]
    assert served["p"].bracket == sizing.Bracket(Switch("pmos", 1.68, 0.5), Switch("pmos", 3.36, 0.5))
    assert [switch.width_um for _, _, switch in fake.pass_calls] == [2.38, 2.83]


def test_bracket_whose_six_halvings_all_miss_stops_without_a_seventh():
    one, fake, found = sizer({("p", 500.0): pmos_rule(0.5, threshold(2.5))})
    found.csn_ff = 500.0
    assert one.size_at([Item("p", One("pmos"))], 500.0) == {}
    assert refined_widths(fake) == [2.38, 2.83, 2.6, 2.49, 2.54, 2.51]
    reason = sizing.unserved_reason("p", found)
    assert "2.51/0.5 um refined: least upsetting on-time 80.0 ps" in reason
    assert "2.5/0.5" not in reason


def test_two_lengths_that_bracket_refine_the_longer_first():
    def rule(switch):
        if switch.length_um in (2.0, 0.5):
            return threshold(2.5, served=(2.38,) if switch.length_um == 0.5 else ())(switch.width_um)
        return None
    one, fake, _ = sizer({("p", 500.0): rule})
    served = one.size_at([Item("p", One("pmos"))], 500.0)
    assert served["p"].tried.trial.switch == Switch("pmos", 2.38, 0.5)
    assert refined_widths(fake, 2.0) == [2.38, 2.83, 2.6, 2.49, 2.54, 2.51]
    first_long  = next(i for i, call in enumerate(fake.calls) if call[3] == Switch("pmos", 2.38, 2.0))
    first_short = next(i for i, call in enumerate(fake.calls) if call[3] == Switch("pmos", 2.38, 0.5))
    assert first_long < first_short


@pytest.mark.parametrize("narrow", [sizing.LATE, "upsets past 1 ns"], ids=["holds", "upsets late"])
def test_narrower_width_that_holds_or_upsets_late_brackets_and_the_reverse_order_does_not(narrow):
    narrow_verdict = inject.on_time_rule(None if narrow == sizing.LATE else LATE_PS, ON_PASS_PS)
    early = inject.on_time_rule(EARLY_PS, ON_PASS_PS)
    small, large = Switch("nmos", 0.84, 0.6), Switch("nmos", 1.68, 0.6)
    assert sizing.brackets({small: narrow_verdict, large: early}, "nmos") == [sizing.Bracket(small, large)]
    assert sizing.brackets({small: early, large: narrow_verdict}, "nmos") == []


def test_failed_w_pass_run_at_a_refined_width_fails_and_names_the_width(kit, monkeypatch):
    def failing(jobs, *args, **kwargs):
        return [Outcome(job, error="ngspice exited with 1") for job in jobs]
    monkeypatch.setattr(sizing, "run_jobs", failing)
    simulation = sizing.Ngspice(kit, 1, None)
    with pytest.raises(sizing.SizingError, match=r"W_pass pmos 2\.38/0\.5 um 1\.76 V: ngspice exited with 1"):
        simulation.passes([("pmos", 1.76, Switch("pmos", 2.38, 0.5))], "W_pass of refined widths")


def test_recorded_simulation_without_a_w_pass_row_fails_and_names_the_width():
    recorded = sizing.Recorded({}, {})
    with pytest.raises(sizing.SizingError, match=r"W_pass of pmos 2\.38/0\.5 um at 1\.76 V is not in"):
        recorded.passes([("pmos", 1.76, Switch("pmos", 2.38, 0.5))], "refined")


def test_midpoint_is_the_geometric_mean_at_a_hundredth_and_none_when_no_width_lies_between():
    assert sizing.midpoint(0.84, 1.68) == 1.19
    assert sizing.midpoint(2.49, 2.51) == 2.5
    assert sizing.midpoint(2.5, 2.51) is None


def test_width_on_the_refinement_grid():
    assert inject.listed(Switch("pmos", 3.36, 0.5)) and not inject.listed(Switch("pmos", 2.38, 0.5))
    assert inject.on_grid(Switch("pmos", 2.38, 0.5))
    assert inject.on_grid(Switch("pmos", 3.36, 0.5))
    assert not inject.on_grid(Switch("pmos", 2.385, 0.5))
    assert not inject.on_grid(Switch("pmos", 2.38, 0.7))
    assert not inject.on_grid(Switch("pmos", 7.0, 0.5))
    assert not inject.on_grid(Switch("nmos", 0.8, 0.6))


# ----------------------------------------------------------------------------
# Recompute: both decks, moves and refinement again
# ----------------------------------------------------------------------------

def test_recompute_refines_again_between_the_same_pair():
    def fine(width):
        return {2.38: LATE_PS, 2.83: SERVED_PS}.get(width, threshold(2.5)(width))
    table = {("p", 500.0, COARSE): pmos_rule(0.5, threshold(2.5, served=(2.38, 2.83))),
             ("p", 500.0, FINE):   pmos_rule(0.5, fine)}
    one, fake, found = sizer(table)
    sized = one.size_at([Item("p", One("pmos"))], 500.0)
    chosen, unserved = one.recompute({"p": Item("p", One("pmos"))}, 500.0, sized)
    assert unserved == {}
    assert chosen["p"].switch == Switch("pmos", 2.83, 0.5)
    assert chosen["p"].bracket == sizing.Bracket(Switch("pmos", 1.68, 0.5), Switch("pmos", 3.36, 0.5))
    assert [kind for kind, trial in found.log if kind.startswith("recompute")] == \
        ["recompute", "recompute-refine", "recompute-refine"]


def test_recompute_move_that_meets_the_rule_at_one_step_only_does_not_serve():
    table = {("a", 10, COARSE): [LATE_PS, SERVED_PS, LATE_PS] + [None] * 6,
             ("a", 10, FINE):   [None, LATE_PS, SERVED_PS] + [None] * 6}
    one, fake, found = sizer(table)
    sized = one.size_at([Item("a")], 10)
    chosen, unserved = one.recompute({"a": Item("a")}, 10, sized)
    assert "a" not in chosen
    assert "in both decks" in unserved["a"]
    assert (2, COARSE) in [(inject.candidates("nmos").index(trial.switch), trial.t_step_ps)
                           for kind, trial in found.log if kind == "confirm"]


def test_recompute_keeps_the_stepping_deck_trial_of_its_own_c_sn():
    table = {("a", 10): [SERVED_PS] * 9, ("a", 20): [300.0] * 9}
    one, fake, found = sizer(table)
    for csn in (20, 10):
        one.size_at([Item("a")], csn)
    chosen, _ = one.recompute({"a": Item("a")}, 10, one.size_at([Item("a")], 10))
    assert chosen["a"].coarse.csn_ff == 10
    assert chosen["a"].coarse.least_on_ps == SERVED_PS


def test_failed_recompute_names_the_deck_that_failed_in_either_deck():
    # the fine deck fails on the stepping deck's choice
    table = {("a", 10, COARSE): [SERVED_PS] * 9, ("a", 10, FINE): ["error"] + [SERVED_PS] * 8}
    one, _, _ = sizer(table)
    _, unserved = one.recompute({"a": Item("a")}, 10, one.size_at([Item("a")], 10))
    assert unserved["a"].endswith("failed: stopped at step 1 ps")

    # the stepping deck fails on the size that the recompute moved to
    table = {("a", 10, COARSE): [LATE_PS, SERVED_PS, "error"] + [None] * 6,
             ("a", 10, FINE):   [None, LATE_PS, SERVED_PS] + [None] * 6}
    one, _, _ = sizer(table)
    _, unserved = one.recompute({"a": Item("a")}, 10, one.size_at([Item("a")], 10))
    assert unserved["a"].endswith("failed: stopped at step 10 ps")


# ----------------------------------------------------------------------------
# Committed sizing files
# ----------------------------------------------------------------------------

def copy_results(tmp_path) -> Path:
    for name in ("injector_pass.csv", "sc_sizing.csv", "sc_unserved.csv"):
        shutil.copy(RESULTS / name, tmp_path / name)
    return tmp_path


def test_committed_sizing_is_read():
    adopted, unserved = sizing.read_adopted(RESULTS)
    assert len(adopted) + len(unserved) == 360
    assert len({size.csn_ff for size in adopted.values()}) == 1
    for (cell, role, state, vdd), size in adopted.items():
        assert size.switch.injection == ("nmos" if state == 1 else "pmos") and inject.on_grid(size.switch)
        assert size.vcch_v == inject.VCC_H_V
    with open(RESULTS / "sc_sizing.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            switch = Switch(row["strike"], float(row["switch_w_um"]), float(row["switch_l_um"]))
            assert (switch not in inject.candidates(row["strike"])) == bool(row["refined_between"])


@pytest.mark.parametrize("name", ["injector_pass.csv", "sc_sizing.csv", "sc_unserved.csv"])
def test_missing_sizing_file_fails(tmp_path, name):
    folder = copy_results(tmp_path)
    (folder / name).unlink()
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.read_adopted(folder)


@pytest.mark.parametrize("name, column", [("injector_pass.csv", "w_pass_ps"), ("sc_sizing.csv", "switch_w_um"),
                                          ("sc_sizing.csv", "csn_ff")])
def test_sizing_file_without_a_column_fails(tmp_path, name, column):
    folder = copy_results(tmp_path)
    text = (folder / name).read_text()
    (folder / name).write_text(text.replace(column, "renamed", 1))
    with pytest.raises(sizing.SizingError, match="header lacks column"):
        sizing.read_adopted(folder)


@pytest.mark.parametrize("column, value, message", [
    ("csn_ff", "abc", "not a number"),
    ("csn_ff", "-200", "positive"),
    ("switch_w_um", "0.5", "neither a nmos candidate|neither a pmos candidate"),
    ("w_pass_ps", "61.000", "differ from injector_pass"),
    ("strike", "pmos", "does not go with state"),
])
def test_garbled_sizing_row_fails(tmp_path, column, value, message):
    folder = copy_results(tmp_path)
    lines = (folder / "sc_sizing.csv").read_text().splitlines()
    header = lines[0].split(",")
    fields = lines[1].split(",")
    if column == "strike" and fields[header.index("strike")] == "pmos":
        value = "nmos"
    fields[header.index(column)] = value
    lines[1] = ",".join(fields)
    (folder / "sc_sizing.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_adopted(folder)


def test_sizing_with_two_c_sn_fails(tmp_path):
    folder = copy_results(tmp_path)
    lines = (folder / "sc_sizing.csv").read_text().splitlines()
    header = lines[0].split(",")
    fields = lines[1].split(",")
    fields[header.index("csn_ff")] = str(float(fields[header.index("csn_ff")]) + 10)
    lines[1] = ",".join(fields)
    (folder / "sc_sizing.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(sizing.SizingError, match="more than one C_SN"):
        sizing.read_adopted(folder)


def test_sizing_row_listed_twice_fails(tmp_path):
    folder = copy_results(tmp_path)
    lines = (folder / "sc_sizing.csv").read_text().splitlines()
    (folder / "sc_sizing.csv").write_text("\n".join(lines + [lines[1]]) + "\n")
    with pytest.raises(sizing.SizingError, match="twice"):
        sizing.read_adopted(folder)


def test_binary_sizing_file_fails(tmp_path):
    folder = copy_results(tmp_path)
    (folder / "injector_pass.csv").write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(sizing.SizingError):
        sizing.read_adopted(folder)


def test_unserved_row_with_a_garbled_state_fails(tmp_path):
    folder = copy_results(tmp_path)
    (folder / "sc_unserved.csv").write_text("cell,role,net,state,strike,vdd_v,reason\n"
                                            "sky130_fd_sc_hd__dfxtp_1,slave.q,a_891_413,x,nmos,1.80,late\n")
    with pytest.raises(sizing.SizingError, match="state 'x' is neither 0 nor 1"):
        sizing.read_adopted(folder)


# ----------------------------------------------------------------------------
# Whole-grid order, pruning, recompute and fallback
# ----------------------------------------------------------------------------

CSNS = inject.CSN_FF + inject.CSN_EXTRA_FF


def test_measurements_are_sized_in_descending_double_exponential_qcrit_in_both_orders():
    items = [Item("a"), Item("b")]
    assert [one.name for one in sizing.descending(items, {"a": 5.0, "b": 50.0})] == ["b", "a"]
    assert [one.name for one in sizing.descending(items, {"a": 50.0, "b": 5.0})] == ["a", "b"]


def test_measurement_without_a_double_exponential_qcrit_cannot_be_ordered():
    with pytest.raises(sizing.SizingError, match="node b"):
        sizing.descending([Item("a"), Item("b")], {"a": 5.0})


def test_c_sn_is_abandoned_at_its_first_unserved_measurement_with_no_trial_of_the_rest():
    ordered = [Item("strong"), Item("middle"), Item("weak")]
    one, fake, _ = sizer({("strong", 10): [None] * 9, ("middle", 10): [SERVED_PS] * 9,
                          ("weak", 10): [SERVED_PS] * 9})
    served, first = one.size_ordered(ordered, 10, window=1)
    assert (served, first) == ({}, "strong")
    assert {name for name, *_ in fake.calls} == {"strong"}
    assert len(fake.calls) == 9


def test_c_sn_is_abandoned_after_the_window_that_holds_the_unserved_measurement():
    ordered = [Item("a"), Item("b"), Item("c"), Item("d")]
    table = {(name, 10): [SERVED_PS] * 9 for name in "abcd"}
    table[("b", 10)] = [EARLY_PS] * 9
    one, fake, _ = sizer(table)
    served, first = one.size_ordered(ordered, 10, window=2)
    assert (set(served), first) == ({"a"}, "b")
    assert {name for name, *_ in fake.calls} == {"a", "b"}


def test_window_of_no_measurement_is_refused():
    one, _, _ = sizer({})
    with pytest.raises(ValueError, match="window 0 must be at least 1"):
        one.size_ordered([Item("a")], 10, window=0)


def whole(table: dict, names: str, window: int = 1):
    _, fake, found = sizer(table)
    sizing.choose([Item(name) for name in names], fake, found, window)
    return found, fake


def test_least_c_sn_that_serves_all_after_its_recompute_is_adopted():
    table = {("a", csn): [SERVED_PS] * 9 for csn in (10, 20)}
    table[("b", 10)] = [None] * 9
    table[("b", 20)] = [SERVED_PS] * 9
    found, fake = whole(table, "ab")
    assert found.csn_ff == 20
    assert set(found.chosen) == {"a", "b"}
    assert found.abandoned == {10: "b", 20: None}
    assert not [call for call in fake.calls if call[1] > 20]


def test_fallback_when_no_c_sn_serves_every_measurement():
    table = {("a", csn): [SERVED_PS] * 9 for csn in CSNS}
    table.update({("b", csn): [None] * 9 for csn in CSNS})
    table[("c", 20)] = [SERVED_PS] * 9
    found, fake = whole(table, "abc")
    assert found.csn_ff == 20
    assert set(found.chosen) == {"a", "c"}
    assert all(found.abandoned[csn] is not None for csn in CSNS)
    assert {name for name, csn, *_ in fake.calls if csn == 1000} == {"a", "b", "c"}


def test_recompute_that_runs_out_of_neighbours_sizes_the_node_again_at_the_fine_step():
    table = {("a", 10): [SERVED_PS] * 9,
             ("a", 10, FINE): [EARLY_PS, SERVED_PS] + [None] * 7}
    found, fake = whole(table, "a")
    choice = found.chosen["a"]
    assert found.csn_ff == 10
    assert (inject.candidates("nmos").index(choice.switch), choice.resized) == (1, True)
    assert fake.indices(FINE) == [0, 0, 1]


def test_recompute_that_no_candidate_serves_moves_adoption_to_the_next_c_sn():
    table = {("a", csn): [SERVED_PS] * 9 for csn in (10, 20)}
    table[("a", 10, FINE)] = [EARLY_PS] * 9
    found, _ = whole(table, "a")
    assert found.csn_ff == 20
    assert "a" in found.recomputed[10][1]
    assert found.chosen["a"].resized is False


def test_c_sn_that_serves_the_most_is_adopted_when_none_serves_every_servable_measurement():
    table = {(name, csn): [None] * 9 for name in "acd" for csn in CSNS}
    table[("a", 10)] = [SERVED_PS] * 9
    table[("c", 20)] = table[("d", 20)] = [SERVED_PS] * 9
    found, _ = whole(table, "acd")
    assert (found.csn_ff, set(found.chosen)) == (20, {"c", "d"})

    table[("d", 20)] = [None] * 9
    found, _ = whole(table, "acd")
    assert (found.csn_ff, set(found.chosen)) == (10, {"a"})


@pytest.mark.parametrize("best, next_", [(20, 30), (30, 20)], ids=["smaller best", "larger best"])
def test_adoption_on_recomputed_counts_when_the_best_stepping_count_loses_below_the_next(best, next_):
    """best serves a, b, c in the stepping deck and loses b and c at its recompute; next_ serves d, e."""
    table = {(name, csn): [None] * 9 for name in "abcdef" for csn in CSNS}
    for name in "abc":
        table[(name, best)] = [SERVED_PS] * 9
    for name in "de":
        table[(name, next_)] = [SERVED_PS] * 9
    for name in "bc":
        table[(name, best, FINE)] = [EARLY_PS] * 9
    found, _ = whole(table, "abcdef")
    assert (found.csn_ff, set(found.chosen)) == (next_, {"d", "e"})
    assert set(found.recomputed) == {best, next_}
    assert found.served_by_csn[best] == {"a"}


def test_ascending_c_sn_that_loses_a_measurement_at_its_recompute_does_not_end_the_pass():
    table = {("a", csn): [SERVED_PS] * 9 for csn in CSNS}
    table[("a", 10, FINE)] = [EARLY_PS] * 9
    found, fake = whole(table, "a")
    assert found.abandoned[10] is None and "a" in found.recomputed[10][1]
    assert found.csn_ff == 20


def test_decide_recomputes_while_the_best_recomputed_count_falls_below_the_next_stepping_count():
    served = {20: {"a", "b", "c"}, 30: {"d", "e"}, 50: {"f"}}
    recomputed, settled = {}, []

    def settle(csn):
        settled.append(csn)
        served[csn] = {20: {"a"}, 30: {"d", "e"}, 50: {"f"}}[csn]
        recomputed[csn] = ({}, {})

    assert sizing.decide(served, recomputed, settle) == 30
    assert settled == [20, 30]


# ----------------------------------------------------------------------------
# Reason of an unserved measurement
# ----------------------------------------------------------------------------

def test_unserved_reason_names_only_its_own_trials_at_the_adopted_c_sn():
    table = {("a", 10): [None] * 9, ("a", 20): [EARLY_PS] * 9,
             ("b", 10): [LATE_PS] * 9, ("b", 20): [SERVED_PS] * 9}
    one, fake, found = sizer(table)
    for csn in (10, 20):
        for name in "ab":
            one.size_at([Item(name)], csn)
    found.csn_ff, found.served_by_csn = 20, {10: set(), 20: {"b"}}
    reason = sizing.unserved_reason("a", found)
    assert reason.startswith("served at no C_SN; at the adopted 20 fF: ")
    assert reason.count("least upsetting on-time 80.0 ps") == 9
    assert "held" not in reason and "1000.5" not in reason and "200.0" not in reason


# ----------------------------------------------------------------------------
# Double-exponential Qcrit that orders the sizing
# ----------------------------------------------------------------------------

DE_HEADER = "cell,role,state,vdd_v,qcrit_fc\n"
DE_LINE   = "sky130_fd_sc_hd__dfxtp_1,slave.q,1,1.80,7.101\n"


def test_double_exponential_qcrit_is_read_by_measurement(tmp_path):
    path = tmp_path / "qcrit_de.csv"
    path.write_text(DE_HEADER + DE_LINE)
    assert sizing.read_de_qcrit(path) == {("sky130_fd_sc_hd__dfxtp_1", "slave.q", 1, "1.80"): 7.101}


@pytest.mark.parametrize("text, message", [
    ("cell,role,state,vdd_v\n" + DE_LINE,                                  "header lacks column qcrit_fc"),
    (DE_HEADER + DE_LINE + DE_LINE,                                        "listed twice"),
    (DE_HEADER + DE_LINE.replace("7.101", "nan"),                          "not a finite number"),
    (DE_HEADER + DE_LINE.replace("7.101", "-7.101"),                       "not a positive number"),
    (DE_HEADER + DE_LINE.replace(",1,1.80", ",x,1.80"),                    "state 'x' is neither 0 nor 1"),
], ids=["no column", "twice", "nan", "negative", "state"])
def test_garbled_double_exponential_table_fails(tmp_path, text, message):
    path = tmp_path / "qcrit_de.csv"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_de_qcrit(path)


def test_missing_double_exponential_table_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="is missing; run python -m siqra study --scope full"):
        sizing.read_de_qcrit(tmp_path / "qcrit_de.csv")
