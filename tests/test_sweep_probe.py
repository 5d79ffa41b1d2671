# ----------------------------------------------------------------------------
# test_sweep_probe.py: matching fall times against bisections at them
# ----------------------------------------------------------------------------

import pytest

from siqra import study, sweep
from siqra.pool import Cache, run_jobs
from siqra.report import read_records
from siqra.strike import Conditions, strikes

from conftest import ROOT

MATCHES = ROOT / "results" / sweep.MATCH_FILE


def matched_rows() -> list[dict]:
    rows = [row for _, row in read_records(MATCHES, sweep.MATCH_COLUMNS, AssertionError) if row["tau_match_ps"]]
    assert rows, f"{MATCHES} has no matching fall time"
    return rows


@pytest.mark.ngspice
def test_bisection_at_every_matching_fall_time_gives_the_switched_capacitor_qcrit(kit, extracted, committed_loops,
                                                                                   tmp_path):
    rows  = matched_rows()
    cache = Cache(tmp_path / "cache")
    loops = committed_loops(sorted({row["cell"] for row in rows}))

    # one bisection a match, at its interpolated fall time
    jobs = []
    for row in rows:
        entry = loops[row["cell"]]
        assert not entry.error, entry.error
        [one] = [one for loop in entry.loops for one in strikes(loop)
                 if one.node.role == row["role"] and str(one.state) == row["state"]]
        at = Conditions(vdd=float(row["vdd_v"]), tau_f_ps=float(row["tau_match_ps"]))
        jobs.append(study.strike_job(kit, entry, one, at))
    outcomes = run_jobs(jobs, kit, 2, cache, runs=tmp_path)

    misses = []
    for row, outcome in zip(rows, outcomes):
        name = f"{row['cell']} {row['role']} state {row['state']} {row['vdd_v']} V at {row['tau_match_ps']} ps"
        if not outcome.ok:
            misses.append(f"{name}: {outcome.error}")
            continue
        miss = sweep.match_miss(outcome.value.qcrit_fc, float(row["qcrit_sc_fc"]))
        if miss:
            misses.append(f"{name}: {miss}")
    assert not misses, "\n".join(misses)
