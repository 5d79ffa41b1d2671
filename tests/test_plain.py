# ----------------------------------------------------------------------------
# test_plain.py: Qcrit table on the kit's plain SPICE and its ratio
# ----------------------------------------------------------------------------

import csv
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from siqra import hashes, pending, plain, study
from siqra.netlist import NetlistError, read_plain
from siqra.study import StudyError

ROOT    = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "results"
DFXTP_1 = "sky130_fd_sc_hd__dfxtp_1"


def table_row(name: str, role: str, state: str, vdd: str) -> dict:
    with open(RESULTS / name, newline="") as handle:
        [row] = [row for row in csv.DictReader(handle) if row["cell"] == DFXTP_1 and row["role"] == role
                 and row["state"] == state and row["vdd_v"] == vdd]
    return row


# ----------------------------------------------------------------------------
# Plain netlist
# ----------------------------------------------------------------------------

def test_plain_netlist_writes_the_kit_s_nets_without_their_hash(kit):
    netlist = read_plain(kit.root, DFXTP_1)
    assert netlist.kind == "plain" and len(netlist.transistors) == 24
    assert "a_891_413" in netlist.nets and not any("#" in net for net in netlist.nets)
    assert "#" not in netlist.text and netlist.text.startswith(f".subckt {DFXTP_1} ")


def test_cell_missing_from_the_plain_spice_or_a_missing_file_fails(kit, tmp_path):
    with pytest.raises(NetlistError, match="no .subckt sky130_fd_sc_hd__nokit_1"):
        read_plain(kit.root, "sky130_fd_sc_hd__nokit_1")
    with pytest.raises(NetlistError, match="no plain SPICE of the kit"):
        read_plain(tmp_path, DFXTP_1)


@pytest.mark.parametrize("change, message", [("drop", "matches no net"), ("twice", "matches 2 nets")])
def test_role_that_matches_no_net_or_two_stops_with_the_cell_s_name(kit, monkeypatch, committed_loops, change,
                                                                   message):
    """The plain search stands in: it finds no slave loop, or a slave loop that names slave.q twice."""
    extracted = committed_loops([DFXTP_1])[DFXTP_1]

    def searched(kit, cells, workers, cache):
        spec, netlist = cells[0]
        if netlist.kind != "plain":
            return {spec.name: extracted}
        entry = study.CellLoops(spec, netlist)
        loops = list(extracted.loops)
        slave = next(index for index, loop in enumerate(loops) if loop.name == "slave")
        if change == "drop":
            loops.pop(slave)
        else:
            first, second = loops[slave].nodes
            loops[slave] = replace(loops[slave], nodes=(first, replace(second, role=first.role)))
        entry.loops = loops
        return {spec.name: entry}
    monkeypatch.setattr(plain, "search_cells", searched)
    with pytest.raises(StudyError, match=f"dfxtp_1 \\(plain\\): role slave.q of loop slave {message}"):
        plain.plain_loops(kit, 1, None, names=(DFXTP_1,))


# ----------------------------------------------------------------------------
# Committed table and its ratio
# ----------------------------------------------------------------------------

def test_ratio_at_one_node_is_plain_over_extracted_from_the_two_tables():
    """dfxtp_1 slave.q (stored 1) at 1.80 V; an inverted quotient would read about 1.49."""
    plain_q     = float(table_row(plain.TABLE_FILE, "slave.q", "1", "1.80")["qcrit_fc"])
    extracted_q = float(table_row("qcrit_de.csv", "slave.q", "1", "1.80")["qcrit_fc"])
    with open(RESULTS / plain.RATIO_FILE, newline="") as handle:
        [line] = [line for line in csv.DictReader(handle) if line["cell"] == DFXTP_1 and line["role"] == "slave.q"
                  and line["state"] == "1" and line["vdd_v"] == "1.80"]
    assert (plain_q, extracted_q) == (4.777, 7.110)
    assert float(line["ratio"]) == pytest.approx(4.777 / 7.110, rel=5e-4)
    assert float(line["ratio"]) != pytest.approx(7.110 / 4.777, rel=0.1)


def test_committed_ratio_file_is_the_one_made_now(tmp_path):
    written = plain.write_reports(RESULTS, tmp_path, "the committed tables")
    assert written[0].read_bytes() == (RESULTS / plain.RATIO_FILE).read_bytes()
    assert written[1].is_file()


def copy_tables(tmp_path: Path) -> Path:
    for name in (plain.TABLE_FILE, plain.NO_VALUE_FILE, "qcrit_de.csv"):
        shutil.copy(RESULTS / name, tmp_path / name)
    return tmp_path


def rewrite(path: Path, keep) -> None:
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [line for line in lines[1:] if keep(line)]) + "\n")


def test_plain_row_without_its_extracted_row_fails(tmp_path):
    folder = copy_tables(tmp_path)
    rewrite(folder / "qcrit_de.csv", lambda line: not (line.startswith(f"{DFXTP_1},slave,slave.q,") and
                                                      ",1,nmos," in line and ",1.80," in line))
    with pytest.raises(plain.PlainError, match="has no row in"):
        plain.write_reports(folder, tmp_path / "out", "a copy")


def test_extracted_row_neither_in_the_plain_table_nor_listed_fails(tmp_path):
    folder = copy_tables(tmp_path)
    rewrite(folder / plain.TABLE_FILE, lambda line: not (line.startswith(f"{DFXTP_1},slave,slave.q,") and
                                                        ",1,nmos," in line and ",1.80," in line))
    with pytest.raises(plain.PlainError, match="neither in"):
        plain.write_reports(folder, tmp_path / "out", "a copy")


@pytest.mark.parametrize("old, new, message", [
    (",plain,", ",extracted,", "in a table of the plain netlist"),
    (",4.777,", ",-4.777,", "not a positive number"),
    (",4.777,", ",4.7x7,", "cannot be read"),
])
def test_garbled_plain_row_fails(tmp_path, old, new, message):
    folder = copy_tables(tmp_path)
    path   = folder / plain.TABLE_FILE
    lines  = path.read_text().splitlines()
    index  = next(index for index, line in enumerate(lines) if line.startswith(f"{DFXTP_1},slave,slave.q,")
                  and ",1,nmos," in line and ",1.80," in line)
    lines[index] = lines[index].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plain.PlainError, match=message):
        plain.write_reports(folder, tmp_path / "out", "a copy")


def test_plain_rows_without_a_value_stand_on_the_pending_list():
    records = pending.read_no_value(RESULTS / plain.NO_VALUE_FILE, "plain")
    rows    = pending.read_rows((ROOT / "signoff" / "pending").read_text())
    covered = pending.covered_pairs(RESULTS, "plain")
    assert pending.check_no_value(records, rows, covered, "plain") == []
    assert pending.check_no_value(records, [row for row in rows if not row.key.startswith("siqra:plain:")],
                                  covered, "plain")


@pytest.mark.xdist_group("ngspice")
def test_committed_plain_hashes_of_dfxtp_1_equal_the_decks_rendered_now(kit):
    loops   = plain.plain_loops(kit, 2, None, names=(DFXTP_1,))
    checked = hashes.check_plain(kit, loops, RESULTS)
    assert (checked.table, checked.rows, checked.without) == (plain.TABLE_FILE, 24, 0)
