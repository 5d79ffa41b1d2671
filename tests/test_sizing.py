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
    assert len(adopted) + len(unserved) == 24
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
