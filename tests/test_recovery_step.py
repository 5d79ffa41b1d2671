# ----------------------------------------------------------------------------
# test_recovery_step.py: marked rows replayed at a finer step
# ----------------------------------------------------------------------------

import csv

import pytest

from conftest import ROOT, replay_row

pytestmark = pytest.mark.ngspice

TABLE    = ROOT / "results" / "qcrit_de.csv"
CEILING  = "1"
SUPPLIES = ("1.80", "1.28")


def supply_row(cell: str, role: str, state: str, vdd: str) -> dict:
    with open(TABLE, newline="") as handle:
        [row] = [row for row in csv.DictReader(handle)
                 if (row["cell"], row["role"], row["state"], row["vdd_v"]) == (cell, role, state, vdd)]
    return row


# A master.q strike drives its node nearly 3 V below ground, and the loop
# decides while the node recovers; the verdict then rides on the steps
# taken after the strike's own forced points.
@pytest.mark.parametrize("vdd", SUPPLIES)
def test_dfxtp_1_master_q_stored_1_upsets_at_1_02_of_its_qcrit_with_a_1_ps_ceiling(tmp_path, vdd):
    row = supply_row("sky130_fd_sc_hd__dfxtp_1", "master.q", "1", vdd)
    assert row["marked"] == "1"
    result, lines = replay_row(tmp_path, row, ("--max-step", CEILING))
    assert result.returncode == 0, result.stderr
    [line] = lines
    assert line["upset_verdict"] == "upset", line
    assert line["held_verdict"] == "held", line

