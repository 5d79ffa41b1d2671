# ----------------------------------------------------------------------------
# test_sweep_probe.py: matching fall time against a bisection at it
# ----------------------------------------------------------------------------

import pytest

from siqra import study, sweep
from siqra.pool import Cache, run_jobs
from siqra.report import read_records
from siqra.strike import Conditions, strikes

from conftest import ROOT

MATCHES = ROOT / "results" / sweep.MATCH_FILE

# The first node of the CI cell at the study's lowest sweep supply that has a
# matching fall time, in the committed file's order.
CELL, VDD = "sky130_fd_sc_hd__dfxtp_1", "1.28"
BOUND     = 0.10


def first_match() -> dict:
    rows = [row for _, row in read_records(MATCHES, sweep.MATCH_COLUMNS, AssertionError)
            if row["cell"] == CELL and row["vdd_v"] == VDD and row["tau_match_ps"]]
    assert rows, f"{MATCHES} has no matching fall time for {CELL} at {VDD} V"
    return rows[0]


@pytest.mark.ngspice
def test_bisection_at_the_matching_fall_time_gives_the_switched_capacitor_qcrit(kit, extracted, tmp_path):
    row   = first_match()
    cache = Cache(tmp_path / "cache")
    entry = study.find_loops(kit, [CELL], 1, cache)[CELL]
    assert not entry.error, entry.error
    [one] = [one for loop in entry.loops for one in strikes(loop)
             if one.node.role == row["role"] and str(one.state) == row["state"]]

    at = Conditions(vdd=float(VDD), tau_f_ps=float(row["tau_match_ps"]))
    [outcome] = run_jobs([study.strike_job(kit, entry, one, at)], kit, 1, cache, runs=tmp_path)
    assert outcome.ok, outcome.error

    switched = float(row["qcrit_sc_fc"])
    error    = abs(outcome.value.qcrit_fc - switched) / switched
    assert error <= BOUND, (f"{row['role']} state {row['state']} at {row['tau_match_ps']} ps: bisection gives "
                            f"{outcome.value.qcrit_fc:.4g} fC against {switched:.4g} fC switched-capacitor, "
                            f"{100 * error:.1f}% off")
