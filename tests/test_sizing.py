# ----------------------------------------------------------------------------
# test_sizing.py: adoption of C_SN and the committed sizing files
# ----------------------------------------------------------------------------

import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from siqra import inject, sizing
from siqra.inject import EARLY, LATE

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
# Candidate choice at one C_SN
# ----------------------------------------------------------------------------

ON_PASS_PS = 60.0


@dataclass(frozen=True)
class One:
    strike: str


@dataclass(frozen=True)
class Item:
    name: str
    one: One = One("nmos")

    @property
    def key(self):
        return self.name


def choose(least_on_ps: dict[str, list]) -> tuple[dict, list]:
    """size_at over made-up items whose candidates upset first at the given on-times (None: no upset)."""
    def run(trials, title):
        for trial in trials:
            index = inject.candidates("nmos").index(trial.switch)
            trial.verdict = inject.on_time_rule(least_on_ps[trial.measurement.name][index], ON_PASS_PS)

    log = []
    served = sizing.size_at([Item(name) for name in least_on_ps], 200.0, run, log)
    return served, [(trial.measurement.name, inject.candidates("nmos").index(trial.switch)) for _, trial in log]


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
        assert size.switch in inject.candidates("nmos" if state == 1 else "pmos")
        assert size.vcch_v == inject.VCC_H_V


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
    ("switch_w_um", "0.5", "no nmos candidate|no pmos candidate"),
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

SERVED_PS, EARLY_PS = 200.0, 80.0


def fake_run(table: dict, calls: list):
    """Simulation stand-in: table[(name, C_SN, step)] lists the least on-time of each candidate."""
    def run(trials, title):
        for trial in trials:
            calls.append((trial.measurement.name, trial.csn_ff, trial.t_step_ps,
                          inject.candidates("nmos").index(trial.switch)))
            on_times = table.get((trial.measurement.name, trial.csn_ff, trial.t_step_ps))
            if on_times is None:
                on_times = table.get((trial.measurement.name, trial.csn_ff), [None] * 9)
            trial.verdict = inject.on_time_rule(on_times[calls[-1][3]], ON_PASS_PS)
    return run


def test_measurements_are_sized_in_descending_double_exponential_qcrit_in_both_orders():
    items = [Item("a"), Item("b")]
    assert [one.name for one in sizing.descending(items, {"a": 5.0, "b": 50.0})] == ["b", "a"]
    assert [one.name for one in sizing.descending(items, {"a": 50.0, "b": 5.0})] == ["a", "b"]


def test_measurement_without_a_double_exponential_qcrit_cannot_be_ordered():
    Labelled = type("Labelled", (Item,), {"label": property(lambda self: f"node {self.name}")})
    with pytest.raises(sizing.SizingError, match="node b"):
        sizing.descending([Labelled("a"), Labelled("b")], {"a": 5.0})


def test_c_sn_is_abandoned_at_its_first_unserved_measurement_with_no_trial_of_the_rest():
    ordered = [Item("strong"), Item("middle"), Item("weak")]
    table = {("strong", 10): [None] * 9, ("middle", 10): [SERVED_PS] * 9, ("weak", 10): [SERVED_PS] * 9}
    calls = []
    served, first = sizing.size_ordered(ordered, 10, fake_run(table, calls), [], window=1)
    assert (served, first) == ({}, "strong")
    assert {name for name, *_ in calls} == {"strong"}
    assert len(calls) == 9


def test_c_sn_is_abandoned_after_the_window_that_holds_the_unserved_measurement():
    ordered = [Item("a"), Item("b"), Item("c"), Item("d")]
    table = {(name, 10): [SERVED_PS] * 9 for name in "abcd"}
    table[("b", 10)] = [EARLY_PS] * 9
    calls = []
    served, first = sizing.size_ordered(ordered, 10, fake_run(table, calls), [], window=2)
    assert (served, first) == ({"a": 0}, "b")
    assert {name for name, *_ in calls} == {"a", "b"}


def whole(table: dict, names: str, window: int = 1):
    calls, found = [], sizing.Sizing({}, None)
    sizing.choose([Item(name) for name in names], fake_run(table, calls), found, window)
    return found, calls


def test_least_c_sn_that_serves_all_after_its_recompute_is_adopted():
    table = {("a", csn): [SERVED_PS] * 9 for csn in (10, 20)}
    table[("b", 10)] = [None] * 9
    table[("b", 20)] = [SERVED_PS] * 9
    found, calls = whole(table, "ab")
    assert found.csn_ff == 20
    assert set(found.chosen) == {"a", "b"}
    assert found.abandoned == {10: "b", 20: None}
    assert not [call for call in calls if call[1] > 20]


def test_fallback_when_no_c_sn_serves_every_measurement():
    csns = inject.CSN_FF + inject.CSN_EXTRA_FF
    table = {("a", csn): [SERVED_PS] * 9 for csn in csns}
    table.update({("b", csn): [None] * 9 for csn in csns})
    table[("c", 20)] = [SERVED_PS] * 9
    found, calls = whole(table, "abc")
    assert found.csn_ff == 20
    assert set(found.chosen) == {"a", "c"}
    assert all(found.abandoned[csn] is not None for csn in csns)
    assert {name for name, csn, *_ in calls if csn == 1000} == {"a", "b", "c"}


def test_recompute_that_runs_out_of_neighbours_sizes_the_node_again_at_the_fine_step():
    fine = inject.T_STEP_PS * inject.RECOMPUTE_SHARE
    table = {("a", 10): [SERVED_PS] * 9,
             ("a", 10, fine): [EARLY_PS, SERVED_PS] + [None] * 7}
    found, calls = whole(table, "a")
    choice = found.chosen["a"]
    assert found.csn_ff == 10
    assert (inject.candidates("nmos").index(choice.switch), choice.resized) == (1, True)
    assert [call[3] for call in calls if call[2] == fine] == [0, 0, 1]


def test_recompute_that_no_candidate_serves_moves_adoption_to_the_next_c_sn():
    fine = inject.T_STEP_PS * inject.RECOMPUTE_SHARE
    table = {("a", csn): [SERVED_PS] * 9 for csn in (10, 20)}
    table[("a", 10, fine)] = [EARLY_PS] * 9
    found, calls = whole(table, "a")
    assert found.csn_ff == 20
    assert "a" in found.recomputed[10][1]
    assert found.chosen["a"].resized is False


def test_c_sn_that_serves_the_most_is_adopted_when_none_serves_every_servable_measurement():
    csns = inject.CSN_FF + inject.CSN_EXTRA_FF
    table = {(name, csn): [None] * 9 for name in "acd" for csn in csns}
    table[("a", 10)] = [SERVED_PS] * 9
    table[("c", 20)] = table[("d", 20)] = [SERVED_PS] * 9
    found, _ = whole(table, "acd")
    assert (found.csn_ff, set(found.chosen)) == (20, {"c", "d"})

    table[("d", 20)] = [None] * 9
    found, _ = whole(table, "acd")
    assert (found.csn_ff, set(found.chosen)) == (10, {"a"})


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
    (DE_HEADER + DE_LINE.replace("7.101", "nan"),                          "not a positive number"),
    (DE_HEADER + DE_LINE.replace(",1,1.80", ",x,1.80"),                    "state 'x' is neither 0 nor 1"),
], ids=["no column", "twice", "nan", "state"])
def test_garbled_double_exponential_table_fails(tmp_path, text, message):
    path = tmp_path / "qcrit_de.csv"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_de_qcrit(path)


def test_missing_double_exponential_table_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="is missing; run python -m siqra study --scope full"):
        sizing.read_de_qcrit(tmp_path / "qcrit_de.csv")


def test_window_of_no_measurement_is_refused():
    with pytest.raises(ValueError, match="window 0 must be at least 1"):
        sizing.size_ordered([Item("a")], 10, fake_run({}, []), [], window=0)
