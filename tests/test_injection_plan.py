# ----------------------------------------------------------------------------
# test_injection_plan.py: committed sizing against the sample's nodes
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import pytest

from siqra import study
from siqra.inject import Switch
from siqra.sizing import Adopted

SIZE = Adopted(200.0, Switch("nmos", 0.84, 0.6), 3.3, 60.592, 63.817)


@dataclass(frozen=True)
class Node:
    net: str
    role: str


@dataclass(frozen=True)
class Loop:
    name: str = "slave"


@dataclass(frozen=True)
class One:
    node: Node
    state: int
    strike: str
    loop: Loop = Loop()


@dataclass(frozen=True)
class Spec:
    name: str = "sky130_fd_sc_hd__dfxtp_1"


@dataclass(frozen=True)
class Entry:
    spec: Spec = Spec()


@dataclass(frozen=True)
class Item:
    one: One
    vdd: float
    entry: Entry = Entry()

    @property
    def key(self):
        return (self.entry.spec.name, self.one.node.role, self.one.state, f"{self.vdd:.2f}")

    @property
    def label(self):
        return f"dfxtp_1 {self.one.node.role} state {self.one.state} {self.vdd:.2f} V"


SLAVE_Q  = Item(One(Node("a_891_413", "slave.q"), 1, "nmos"), 1.80)
SLAVE_QB = Item(One(Node("a_1059_315", "slave.qb"), 1, "nmos"), 1.80)


def test_sized_and_unserved_measurements_are_planned():
    sized, no_value = study.plan_injection([SLAVE_Q, SLAVE_QB], {SLAVE_Q.key: SIZE},
                                           {SLAVE_QB.key: "served at no C_SN"}, Path("results"))
    assert sized == [(SLAVE_Q, SIZE)]
    assert [line["role"] for line in no_value] == ["slave.qb"]
    assert no_value[0]["reason"] == "no injector size serves it: served at no C_SN"


def test_measurement_missing_from_the_committed_sizing_fails():
    with pytest.raises(study.StudyError, match="neither sizes it nor lists it"):
        study.plan_injection([SLAVE_Q, SLAVE_QB], {SLAVE_Q.key: SIZE}, {}, Path("results"))


def test_least_on_time_inside_the_rule_gives_no_miss():
    assert study.rule_miss(1.5 * SIZE.on_pass_ps, SIZE) is None
    assert study.rule_miss(1000.0, SIZE) is None


def test_least_on_time_just_past_either_limit_is_a_miss():
    assert "is early" in study.rule_miss(1.5 * SIZE.on_pass_ps - 0.01, SIZE)
    assert "is late" in study.rule_miss(1000.01, SIZE)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_inject_without_a_committed_sizing_is_an_error(tmp_path, capsys):
    from siqra import cli
    assert cli.main(["inject", "--sizing", str(tmp_path), "--out", str(tmp_path / "study")]) == 2
    assert "missing" in capsys.readouterr().err


def test_ratios_of_a_study_folder_without_its_node_list_is_an_error(tmp_path, capsys):
    from siqra import cli
    assert cli.main(["ratios", "--study", str(tmp_path)]) == 2
    assert "error:" in capsys.readouterr().err


SAMPLE_CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtn_1")


def committed_ratios(tmp_path, sample: bool, cells=None) -> list:
    """The committed whole table, its sample part or the named cells' rows, with the node list and the
    measurements without a value."""
    import csv

    from conftest import ROOT

    def chosen(row):
        if cells is not None:
            return row["cell"] in cells
        return not sample or (row["cell"] in SAMPLE_CELLS and row["vdd_v"] in ("1.80", "1.28"))

    tables = {}
    for name in ("qcrit_sc.csv", "sc_no_value.csv"):
        with open(ROOT / "results" / name, newline="") as handle:
            reader = csv.DictReader(handle)
            tables[name] = (reader.fieldnames, [row for row in reader if chosen(row)])
    unvalued = [{**row, "loop": row["role"].split(".")[0]} for row in tables["sc_no_value.csv"][1]]
    tables["nodes.csv"] = (study.NODE_COLUMNS, tables["qcrit_sc.csv"][1] + unvalued)
    for name, (columns, rows) in tables.items():
        with open(tmp_path / name, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore", lineterminator="\n")
            writer.writeheader()
            writer.writerows(rows)
    return tables["qcrit_sc.csv"][1]


def test_ratios_of_the_committed_sample_pairs_every_node(tmp_path, capsys):
    from siqra import cli
    from conftest import ROOT
    committed_ratios(tmp_path, sample=True)
    assert cli.main(["ratios", "--study", str(tmp_path)]) == 0
    assert "wrote 24 pairs" in capsys.readouterr().out
    assert (tmp_path / "ratio_sc_de.csv").read_text() == (ROOT / "results" / "ci" / "ratio_sc_de.csv").read_text()


def test_ratios_of_one_cell_of_the_committed_table_are_its_committed_rows(tmp_path, capsys):
    """dlclkp_1 at all nine supplies, a cell outside the CI sample. `make sc-reports` in CI makes the reports
    of the whole table, and the [[rebuilt]] rows of signoff/sc.toml hold ratio_sc_de.csv and
    ratio_summary.csv equal to the committed ones."""
    from siqra import cli
    from conftest import ROOT
    cell = "sky130_fd_sc_hd__dlclkp_1"
    rows = committed_ratios(tmp_path, sample=False, cells=(cell,))
    assert cli.main(["ratios", "--study", str(tmp_path), "--title", "dlclkp_1"]) == 0
    assert f"wrote {len(rows)} pairs" in capsys.readouterr().out and len(rows) == 36
    header, *lines = (ROOT / "results" / "ratio_sc_de.csv").read_text().splitlines()
    assert (tmp_path / "ratio_sc_de.csv").read_text().splitlines() == [header] + \
        [line for line in lines if line.startswith(cell + ",")]
