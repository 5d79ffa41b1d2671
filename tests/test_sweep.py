# ----------------------------------------------------------------------------
# test_sweep.py: matching fall time, sweep reader and derived reports
# ----------------------------------------------------------------------------

import pytest

from siqra import pending, sweep
from siqra.sweep import Point, SweepError

from conftest import ROOT, write_table

DFF   = "sky130_fd_sc_hd__dfxtp_1"
LATCH = "sky130_fd_sc_hd__dlxtn_1"
TAUS  = sweep.FALL_TIMES_PS

# A falling curve whose values all differ, crossed once by any value inside it.
FALLING = (100.0, 70.0, 55.0, 40.0, 28.0, 20.0, 10.0)


def curve(values, taus=TAUS):
    return [Point(tau, value, 0) for tau, value in zip(taus, values)]


def sweep_row(tau, qcrit, role="slave.q", state=1, vdd="1.28", cell=DFF, marked="0"):
    return {"cell": cell, "loop": role.split(".")[0], "role": role, "net": f"net_{role}", "state": str(state),
            "strike": "nmos" if state == 1 else "pmos", "vdd_v": vdd, "tau_f_ps": f"{tau:g}",
            "qcrit_fc": qcrit, "marked": marked}


def sc_row(qcrit, role="slave.q", state=1, vdd="1.28", cell=DFF):
    return {"cell": cell, "role": role, "net": f"net_{role}", "state": str(state),
            "strike": "nmos" if state == 1 else "pmos", "vdd_v": vdd, "qcrit_fc": qcrit}


@pytest.fixture
def tables(tmp_path):
    """A sweep of one node with the falling curve, and a switched-capacitor value of 15 fC."""
    def make(rows=None, no_value=(), sc=None, sc_no_value=()):
        rows = [sweep_row(tau, f"{value:g}") for tau, value in zip(TAUS, FALLING)] if rows is None else rows
        write_table(tmp_path / sweep.SWEEP_FILE, sweep.SWEEP_COLUMNS, rows)
        write_table(tmp_path / sweep.NO_VALUE_FILE, sweep.NO_VALUE_COLUMNS, list(no_value))
        write_table(tmp_path / "qcrit_sc.csv", sweep.SC_COLUMNS, [sc_row("15")] if sc is None else sc)
        write_table(tmp_path / "sc_no_value.csv", pending.NO_VALUE_COLUMNS, list(sc_no_value))
        curves   = sweep.read_curves(tmp_path / sweep.SWEEP_FILE, tmp_path / sweep.NO_VALUE_FILE)
        switched = sweep.read_switched(tmp_path / "qcrit_sc.csv", tmp_path / "sc_no_value.csv")
        return sweep.paired(curves, switched)
    return make


# ----------------------------------------------------------------------------
# Interpolation, against hand calculations
# ----------------------------------------------------------------------------

def test_match_in_the_last_interval_is_log_linear():
    # 40 ps * 1.25 ** (ln 0.75 / ln 0.5) = 43.88 ps; linear in tau it would be 45 ps
    found = sweep.match(curve(FALLING), 15.0)
    assert found.tau_ps == pytest.approx(43.881, abs=0.002)
    assert (found.low.tau_f_ps, found.high.tau_f_ps) == (40.0, 50.0)
    assert found.reason == ""


def test_match_in_an_inner_interval_off_the_grid_on_both_axes():
    # 10 ps * 1.5 ** (ln(60/70) / ln(55/70)) = 12.959 ps
    found = sweep.match(curve(FALLING), 60.0)
    assert found.tau_ps == pytest.approx(12.9587, abs=0.001)
    assert (found.low.qcrit_fc, found.high.qcrit_fc) == (70.0, 55.0)


def test_match_on_a_rising_curve_keeps_the_bracket_in_tau_order():
    # 5 ps * 2 ** (ln(8/6) / ln(10/6)) = 7.388 ps
    found = sweep.match(curve((6.0, 10.0, 13.0, 17.0, 22.0, 26.0, 31.0)), 8.0)
    assert found.tau_ps == pytest.approx(7.3876, abs=0.001)
    assert (found.low.tau_f_ps, found.high.tau_f_ps) == (5.0, 10.0)


def test_match_at_a_sweep_point_is_that_point():
    found = sweep.match(curve(FALLING), 40.0)
    assert found.tau_ps == 20.0
    assert found.low == found.high == Point(20.0, 40.0, 0)


def test_match_does_not_depend_on_the_order_of_the_points():
    points = curve(FALLING)
    assert sweep.match(points[::-1], 15.0) == sweep.match(points, 15.0)


def test_curve_of_two_points_matches_and_of_one_point_fails():
    found = sweep.match(curve((40.0, 10.0), (5.0, 50.0)), 20.0)
    assert found.tau_ps == pytest.approx(5.0 * 10 ** 0.5)
    with pytest.raises(sweep.SweepError, match="a curve of 1 points has no interval"):
        sweep.match(curve((40.0,), (5.0,)), 20.0)


def test_curve_crossed_twice_has_no_match():
    found = sweep.match(curve((30.0, 20.0, 12.0, 8.0, 9.0, 14.0, 25.0)), 10.0)
    assert found.tau_ps is None
    assert found.reason.startswith("crossed 2 times over 5 ps to 50 ps, at ")


def test_flat_stretch_at_the_value_counts_as_crossed_twice():
    found = sweep.match(curve((30.0, 20.0, 12.0, 12.0, 9.0, 8.0, 7.0)), 12.0)
    assert found.tau_ps is None
    assert "crossed 2 times" in found.reason


def test_value_below_the_curve_names_its_least_point():
    found = sweep.match(curve((30.0, 20.0, 12.0, 8.0, 9.0, 14.0, 25.0)), 5.0)
    assert found.tau_ps is None
    assert found.reason == ("outside the range: 5 fC lies below the double-exponential Qcrit over 5 ps to 50 ps, "
                            "whose least is 8 fC at 20 ps")


def test_value_above_the_curve_names_its_greatest_point():
    found = sweep.match(curve((30.0, 20.0, 12.0, 8.0, 9.0, 14.0, 25.0)), 40.0)
    assert "lies above" in found.reason and "greatest is 30 fC at 5 ps" in found.reason


def test_value_just_past_the_end_of_the_curve_has_no_match():
    assert sweep.match(curve(FALLING), 9.999).tau_ps is None
    assert sweep.match(curve(FALLING), 10.0).tau_ps == 50.0


def test_curve_that_touches_the_value_at_its_least_point_matches_there_only():
    points = curve((10.0, 8.0, 6.0, 5.0, 6.0, 8.0, 10.0))
    assert sweep.match(points, 5.0).tau_ps == 20.0
    assert "crossed 2 times" in sweep.match(points, 5.001).reason
    assert "lies below" in sweep.match(points, 4.999).reason


def test_curve_of_one_point_fails():
    with pytest.raises(SweepError, match="no interval"):
        sweep.match(curve((10.0,)), 10.0)


# ----------------------------------------------------------------------------
# Bound of the second simulation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bisected, missed", [
    (22.0, False), (18.0, False), (22.01, True), (17.99, True),
], ids=["10%-high", "10%-low", "just-past-high", "just-past-low"])
def test_second_simulation_bound_on_both_sides(bisected, missed):
    assert (sweep.match_miss(bisected, 20.0) is not None) == missed


def test_second_simulation_names_the_sense_of_its_miss():
    assert "-50.0%, beyond 10%" in sweep.match_miss(10.0, 20.0)
    assert "+100.0%, beyond 10%" in sweep.match_miss(40.0, 20.0)


@pytest.mark.parametrize("bisected", [float("nan"), 0.0, -3.0])
def test_second_simulation_without_a_number_fails(bisected):
    with pytest.raises(SweepError, match="not a positive number"):
        sweep.match_miss(bisected, 20.0)


# ----------------------------------------------------------------------------
# Least and greatest
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("points", [
    [Point(5.0, 12.0, 0), Point(50.0, 7.0, 0)],
    [Point(50.0, 7.0, 0), Point(5.0, 12.0, 0)],
], ids=["rising-order", "falling-order"])
def test_least_and_greatest_in_both_orders(points):
    assert sweep.least(points).qcrit_fc == 7.0
    assert sweep.greatest(points).qcrit_fc == 12.0


def test_tie_goes_to_the_shorter_fall_time():
    points = [Point(30.0, 7.0, 0), Point(10.0, 7.0, 0)]
    assert sweep.least(points).tau_f_ps == sweep.greatest(points).tau_f_ps == 10.0


# ----------------------------------------------------------------------------
# Reading the sweep
# ----------------------------------------------------------------------------

def test_whole_tables_give_one_curve_with_its_match(tables):
    [(found, switched)] = tables()
    assert switched == 15.0 and found.whole
    assert [point.qcrit_fc for point in found.ordered()] == list(FALLING)


def test_missing_sweep_row_fails(tables):
    rows = [sweep_row(tau, f"{value:g}") for tau, value in zip(TAUS, FALLING)][:-1]
    with pytest.raises(SweepError, match="slave.q state 1 nmos 1.28 V has no row and no listed reason at 50 ps"):
        tables(rows)


@pytest.mark.parametrize("column, text, message", [
    ("qcrit_fc", "1.2.3",  "qcrit_fc '1.2.3' is not a number"),
    ("qcrit_fc", "-4",     "qcrit_fc '-4' is not a positive number"),
    ("qcrit_fc", "nan",    "qcrit_fc 'nan' is not a positive number"),
    ("tau_f_ps", "25",     "tau_f 25 ps is not on the sweep grid"),
    ("marked",   "yes",    "marked 'yes' is neither 0 nor 1"),
    ("state",    "0",      "state '0' does not go with a nmos strike"),
    ("role",     "",       "role is empty"),
], ids=["qcrit-garbled", "qcrit-negative", "qcrit-nan", "tau-off-grid", "marked", "state", "role"])
def test_garbled_sweep_row_fails(tables, column, text, message):
    rows = [sweep_row(tau, f"{value:g}") for tau, value in zip(TAUS, FALLING)]
    rows[3][column] = text
    with pytest.raises(SweepError, match=message):
        tables(rows)


def test_duplicated_sweep_row_fails(tables):
    rows = [sweep_row(tau, f"{value:g}") for tau, value in zip(TAUS, FALLING)]
    with pytest.raises(SweepError, match="at 20 ps is listed twice"):
        tables(rows + [dict(rows[3])])


def test_missing_sweep_table_fails(tables, tmp_path):
    tables()
    (tmp_path / sweep.SWEEP_FILE).unlink()
    with pytest.raises(SweepError, match="qcrit_sweep.csv is missing"):
        sweep.read_curves(tmp_path / sweep.SWEEP_FILE, tmp_path / sweep.NO_VALUE_FILE)


def test_empty_sweep_fails(tables):
    with pytest.raises(SweepError, match="hold no point of the sweep"):
        tables([])


def test_cell_missing_from_the_sweep_fails(tables):
    with pytest.raises(SweepError, match="dlxtn_1/latch.q/1/1.28: the switched-capacitor table has it, the sweep "
                                         "has no curve"):
        tables(sc=[sc_row("15"), sc_row("15", role="latch.q", cell=LATCH)])


def test_supply_off_the_sweep_fails(tables):
    rows = [sweep_row(tau, f"{value:g}", vdd="1.804") for tau, value in zip(TAUS, FALLING)]
    with pytest.raises(SweepError, match="VDD 1.804 V is not a supply of the sweep"):
        tables(rows)


def test_net_that_differs_between_the_tables_fails(tables):
    with pytest.raises(SweepError, match="net net_slave.q in the sweep is a_1 in the switched-capacitor table"):
        tables(sc=[{**sc_row("15"), "net": "a_1"}])


def test_point_listed_without_a_value_gives_no_match_with_its_reason(tables):
    rows = [sweep_row(tau, f"{value:g}") for tau, value in zip(TAUS, FALLING)]
    listed = {**rows[4], "reason": "no upset up to 1000 fC"}
    [(found, switched)] = tables(rows[:4] + rows[5:], no_value=[listed])
    assert sweep.curve_match(found, switched).reason == "no double-exponential value at 30 ps: no upset up to 1000 fC"
    assert len(sweep.ratio_rows([(found, switched)])) == 6


def test_point_with_a_row_and_a_listed_reason_fails(tables):
    rows = [sweep_row(tau, f"{value:g}") for tau, value in zip(TAUS, FALLING)]
    with pytest.raises(SweepError, match="listed without a value, but .* holds it"):
        tables(rows, no_value=[{**rows[4], "reason": "no upset up to 1000 fC"}])


def test_switched_capacitor_row_without_a_curve_fails(tables):
    with pytest.raises(SweepError, match="the sweep has no curve"):
        tables(sc=[sc_row("15"), sc_row("12", role="slave.qb")])


def test_curve_without_a_switched_capacitor_row_fails(tables):
    with pytest.raises(SweepError, match="has no row and no listed reason"):
        tables(sc=[sc_row("15", vdd="1.76")])


def test_measurement_without_a_switched_capacitor_value_gives_no_match(tables):
    listed = {**sc_row("15"), "reason": "no injector size serves it"}
    del listed["qcrit_fc"]
    pairs = tables(sc=[], sc_no_value=[listed])
    assert sweep.match_rows(pairs)[0]["reason"] == "no switched-capacitor value: no injector size serves it"
    assert sweep.ratio_rows(pairs) == []


# ----------------------------------------------------------------------------
# Derived rows
# ----------------------------------------------------------------------------

def test_ratio_is_switched_capacitor_over_double_exponential(tables):
    rows = sweep.ratio_rows(tables())
    assert [row["tau_f_ps"] for row in rows] == ["5", "10", "15", "20", "30", "40", "50"]
    assert rows[-1]["ratio"] == "1.500"
    assert rows[0]["ratio"] == "0.1500"


def test_match_row_carries_its_bracketing_points(tables):
    [row] = sweep.match_rows(tables())
    assert (row["tau_match_ps"], row["tau_low_ps"], row["qcrit_low_fc"], row["tau_high_ps"], row["qcrit_high_fc"]) \
        == ("43.88", "40", "20.00", "50", "10.00")


@pytest.mark.parametrize("first, second", [((4.0, 8.0), (8.0, 2.0)), ((8.0, 2.0), (4.0, 8.0))],
                         ids=["small-first", "large-first"])
def test_summary_takes_least_and_greatest_in_both_orders(tmp_path, first, second):
    def member(role, state, at_five, at_fifty):
        values = [at_five, 5.0, 5.0, 5.0, 5.0, 5.0, at_fifty]
        found  = sweep.Curve(DFF, role, f"net_{role}", state, "nmos" if state else "pmos", "1.28")
        found.points = {tau: Point(tau, value, 0) for tau, value in zip(TAUS, values)}
        return found, 16.0
    pairs = [member("slave.q", 1, *first), member("slave.qb", 1, *second)]
    [row] = sweep.summary_rows(pairs)
    assert (row["ratio_5ps_least"], row["ratio_5ps_greatest"]) == ("2.00", "4.00")
    assert (row["ratio_50ps_least"], row["ratio_50ps_greatest"]) == ("2.00", "8.00")
    assert row["node_states"] == 2 and row["matched"] == 0


def test_summary_of_matching_fall_times(tables):
    [row] = sweep.summary_rows(tables())
    assert (row["matched"], row["tau_match_least_ps"], row["tau_match_greatest_ps"]) == (1, "43.9", "43.9")


def test_plots_one_file_a_cell_and_supply_and_name_latches(tables, tmp_path):
    rows = [sweep_row(tau, f"{value:g}") for tau, value in zip(TAUS, FALLING)]
    rows += [sweep_row(tau, f"{value:g}", role="latch.q", cell=LATCH) for tau, value in zip(TAUS, FALLING)]
    pairs = tables(rows, sc=[sc_row("15"), sc_row("15", role="latch.q", cell=LATCH)])
    paths = sweep.plot_curves(pairs, tmp_path / "plots", "ratio") + sweep.plot_curves(pairs, tmp_path / "plots", "qcrit")
    assert sorted(path.name for path in paths) == [
        "qcrit_tau_f_dfxtp_1_1v28.png", "qcrit_tau_f_dlxtn_1_1v28.png",
        "ratio_tau_f_dfxtp_1_1v28.png", "ratio_tau_f_dlxtn_1_1v28.png"]
    assert sweep.figure_title(LATCH, "1.28", "ratio").startswith("dlxtn_1 (latch) at 1.28 V")
    assert sweep.figure_title(DFF, "1.28", "qcrit").startswith("dfxtp_1 (flip-flop) at 1.28 V")


def test_unknown_plot_quantity_fails(tables, tmp_path):
    with pytest.raises(SweepError, match="unknown quantity"):
        sweep.plot_curves(tables(), tmp_path, "slope")


# ----------------------------------------------------------------------------
# Pending keys of the sweep
# ----------------------------------------------------------------------------

def test_sweep_point_without_a_value_has_a_key_with_its_fall_time():
    record = {**sweep_row(30.0, "", vdd="1.8"), "tau_f_ps": "30.0", "reason": "no upset up to 1000 fC"}
    assert pending.no_value_key(record, "sweep") == "siqra:sweep:dfxtp_1/slave.q/nmos/1v80/30ps"


def test_sweep_row_on_the_list_without_its_fall_time_fails():
    rows = pending.read_rows("siqra:sweep:dfxtp_1/slave.q/nmos/1v28   no upset up to 1000 fC\n")
    assert pending.check_no_value([], rows, {("dfxtp_1", "1v28")}, "sweep") == [
        "siqra:sweep:dfxtp_1/slave.q/nmos/1v28 has 4 fields, not the 5 of a sweep point"]


def test_sweep_point_without_a_value_must_stand_on_the_list():
    record = {**sweep_row(30.0, ""), "reason": "no upset up to 1000 fC"}
    covered = {("dfxtp_1", "1v28")}
    rows = pending.read_rows("siqra:sweep:dfxtp_1/slave.q/nmos/1v28/30ps   no upset up to 1000 fC\n")
    assert pending.check_no_value([record], rows, covered, "sweep") == []
    assert pending.check_no_value([record], [], covered, "sweep")[0].startswith(
        "siqra:sweep:dfxtp_1/slave.q/nmos/1v28/30ps has no value")
    assert "remove the row" in pending.check_no_value([], rows, covered, "sweep")[0]



# ----------------------------------------------------------------------------
# Committed reports
# ----------------------------------------------------------------------------

def test_committed_reports_are_made_again_from_the_committed_tables(tmp_path):
    results  = ROOT / "results"
    curves   = sweep.read_curves(results / sweep.SWEEP_FILE, results / sweep.NO_VALUE_FILE)
    switched = sweep.read_switched(results / "qcrit_sc.csv", results / "sc_no_value.csv")
    written  = sweep.write_reports(sweep.paired(curves, switched), tmp_path)
    assert len(curves) == 120
    for path in written:
        assert path.read_text() == (results / path.name).read_text(), path.name
