# ----------------------------------------------------------------------------
# test_model_replay.py: held-out rows played back by the replay script
# ----------------------------------------------------------------------------

import csv
import re

import pytest

from conftest import ROOT, replay_row

pytestmark = pytest.mark.ngspice

HELDOUT = ROOT / "results" / "model_heldout.csv"


def held_out_rows() -> list[dict]:
    if not HELDOUT.is_file():
        pytest.fail("results/model_heldout.csv is missing; it is the committed held-out table")
    with open(HELDOUT, newline="") as handle:
        return list(csv.DictReader(handle))


def coldest_row() -> dict:
    """The first dfxtp_1 slave.q (stored 1) row at the least held-out temperature; no held-out point lies at
    -40 C, since the 2% exclusion keeps every point 3.3 C from it, so the box corners at -36.7 C are the
    coldest."""
    rows  = [row for row in held_out_rows() if (row["cell"], row["role"], row["state"]) ==
             ("sky130_fd_sc_hd__dfxtp_1", "slave.q", "1")]
    least = min(float(row["temp_c"]) for row in rows)
    return next(row for row in rows if float(row["temp_c"]) == least)


def drive_4_row() -> dict:
    """The first seed-2 held-out row of dlxtn_4 latch.q (stored 1), a variant whose nets differ from drive 1."""
    return next(row for row in held_out_rows() if (row["cell"], row["role"], row["state"], row["design"]) ==
                ("sky130_fd_sc_hd__dlxtn_4", "latch.q", "1", "held-out"))


@pytest.mark.parametrize("pick", [coldest_row, drive_4_row], ids=["coldest", "drive_4"])
def test_held_out_row_replays_at_0_98_and_1_02_of_its_qcrit(tmp_path, pick):
    row = pick()
    result, lines = replay_row(tmp_path, row)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["de_rows", "=", "1", "de_misses", "=", "0"], result.stderr
    decks = re.search(r"replay: (\d+) decks, each its own ngspice run", result.stderr)
    assert decks and int(decks.group(1)) >= 2, result.stderr
    [line] = lines
    qcrit = float(row["qcrit_fc"])
    assert (line["held_verdict"], line["upset_verdict"]) == ("held", "upset")
    assert float(line["held_delivered_fc"]) == pytest.approx(0.98 * qcrit, rel=5e-3)
    assert float(line["upset_delivered_fc"]) == pytest.approx(1.02 * qcrit, rel=5e-3)


def worst_miss(form: str, family: str, role: str, state: str) -> tuple[dict, dict]:
    """A node's row of a miss list and the held-out row at its worst point."""
    from siqra import fit
    miss = next(row for row in fit.read_misses(ROOT / "results" / fit.MISS_FILES[form])
                if (row["family"], row["role"], row["state"]) == (family, role, state))
    keys = ("cell", "role", "state", "load_ff", "vdd_v", "temp_c", "tau_f_ps")
    [row] = [row for row in held_out_rows()
             if all(float(row[key]) == float(miss[key]) if key.endswith(("_ff", "_v", "_c", "_ps")) else
                    row[key] == miss[key] for key in keys)]
    return miss, row


MISSES = [("single", "dfxtp", "slave.q", "1"), ("pairs", "dfxtp", "slave.q", "0")]


@pytest.mark.parametrize("form, family, role, state", MISSES, ids=[case[0] for case in MISSES])
def test_worst_error_of_a_miss_stands_on_a_replay_of_its_point(tmp_path, form, family, role, state):
    """The direct Qcrit that the worst error is measured against holds at 0.98 and upsets at 1.02 of it,
    and the error is the model's value less that Qcrit."""
    miss, row = worst_miss(form, family, role, state)
    assert float(miss["q_direct_fc"]) == float(row["qcrit_fc"])
    assert abs(float(miss["q_model_fc"]) - float(miss["q_direct_fc"])) == \
        pytest.approx(float(miss["worst_error_fc"]), abs=2e-3)
    result, lines = replay_row(tmp_path, row)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["de_rows", "=", "1", "de_misses", "=", "0"], result.stderr
    [line] = lines
    assert (line["held_verdict"], line["upset_verdict"]) == ("held", "upset")


def test_the_rows_played_back_are_the_ones_named():
    cold, strong = coldest_row(), drive_4_row()
    assert (cold["temp_c"], cold["vdd_v"], cold["load_ff"], cold["tau_f_ps"], cold["design"]) == \
        ("-36.7", "1.291", "1.98", "5.9", "box corner")
    assert (strong["drive"], strong["net"]) == ("4", "a_561_413")


def worst_written_third() -> tuple:
    """The third form's written entry of greatest worst ratio, its check there and the held-out row of it."""
    from siqra import fit, model
    _, models = fit.read_model_file(ROOT / "results" / fit.MODEL_FILES["third"])
    heldout = model.read_table(HELDOUT)
    judged  = [(fit.worst(fit.judge(one, heldout)), one) for one in models]
    check, entry = judged[0]
    for other, one in judged[1:]:
        if other.ratio > check.ratio:
            check, entry = other, one
    line = int(check.record.where.rsplit(":", 1)[1])
    return check, entry, held_out_rows()[line - 2]


def test_worst_written_point_of_the_third_form_against_a_second_simulation(tmp_path):
    """The model's value at its worst written point, played back as if it were the row's Qcrit: 0.98 of it must
    hold and 1.02 upset when the model lies within 2% of the direct Qcrit; where it lies more than 2% under,
    both hold, and more than 2% over, both upset. The measured error is the model over the committed direct
    Qcrit."""
    check, entry, row = worst_written_third()
    assert float(row["qcrit_fc"]) == check.record.qcrit_fc
    error = check.q_model / check.record.qcrit_fc - 1
    # the direct figure is known to its bracket, a ratio of 1.0012, so errors near 2% decide nothing
    assert abs(abs(error) - 0.02) > 1.5e-3, f"measured error {error:+.3%} lies too near 2% to decide"
    result, lines = replay_row(tmp_path, dict(row, qcrit_fc=f"{check.q_model:.6g}"))
    assert result.returncode == 0, result.stderr
    [line] = lines
    verdicts = (line["held_verdict"], line["upset_verdict"])
    wanted = ("held", "upset") if abs(error) < 0.02 else ("held", "held") if error < 0 else ("upset", "upset")
    assert verdicts == wanted, f"{entry.label}: measured error {error:+.3%}"


def test_worst_written_point_of_the_third_form_is_the_one_named():
    """dfxtp slave.q (stored 1) at the box corner dfxtp_4, 1.98 fF, 1.291 V, -36.7 C, 49.1 ps: the model gives
    5.881 fC against 5.617 fC direct, 4.70% over it, 0.940 of the limit; the second simulation above upsets at
    both 0.98 and 1.02 of the model's value, so the model lies above the direct figure by more than 2%."""
    check, entry, row = worst_written_third()
    assert (entry.family, entry.role, entry.state) == ("dfxtp", "slave.q", 1)
    assert (row["cell"], row["load_ff"], row["vdd_v"], row["temp_c"], row["tau_f_ps"], row["design"]) == \
        ("sky130_fd_sc_hd__dfxtp_4", "1.98", "1.291", "-36.7", "49.1", "box corner")
    assert check.q_model == pytest.approx(5.881, abs=5e-4) and check.record.qcrit_fc == 5.617
