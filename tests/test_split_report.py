# ----------------------------------------------------------------------------
# test_split_report.py: factor summary, on-time table and their checks
# ----------------------------------------------------------------------------

import csv
import shutil
from pathlib import Path

import pytest

from siqra import split, split_report
from siqra.split_report import SplitReportError

ROOT    = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "results"


def committed_rows() -> list[dict]:
    with open(RESULTS / split.SPLIT_FILE, newline="") as handle:
        return list(csv.DictReader(handle))


def write_rows(path: Path, rows: list[dict]) -> Path:
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=split.SPLIT_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return path


def results_copy(tmp_path: Path) -> Path:
    folder = tmp_path / "results"
    shutil.copytree(RESULTS, folder)
    return folder


def row_of(charges: dict, **keys) -> dict:
    """A split row whose factors are written from its charges."""
    row = dict(committed_rows()[0], **keys)
    row.update({name: f"{value:g}" for name, value in charges.items()})
    for name, (top, bottom) in split_report.QUOTIENTS.items():
        row[name] = f"{float(row[top]) / float(row[bottom]):.4g}"
    return row


# ----------------------------------------------------------------------------
# Factors against their charges (finding 6.3)
# ----------------------------------------------------------------------------

def test_a_committed_row_whose_factors_differ_is_recomputed_from_its_charges():
    row = next(row for row in committed_rows()
               if row["cell"].endswith("dfxtp_1") and row["role"] == "slave.q" and row["state"] == "1"
               and row["vdd_v"] == "1.80")
    shape, load, switching = (float(row[name]) for name in split_report.FACTORS)
    assert len({round(shape, 2), round(load, 2), round(switching, 2)}) == 3
    q_de, q_wave, q_load, q_sc = (float(row[name]) for name in ("qcrit_de_fc", "q_wave_fc", "q_load_fc",
                                                                "qcrit_sc_fc"))
    assert shape == pytest.approx(q_wave / q_de, rel=6e-4)
    assert load == pytest.approx(q_load / q_wave, rel=6e-4)
    assert switching == pytest.approx(q_sc / q_load, rel=6e-4)
    assert 1.05 < shape < 1.2 and 1.25 < load < 1.4 and 1.0 < switching < 1.05


def test_two_swapped_factors_fail_the_report(tmp_path):
    rows = committed_rows()
    row = next(row for row in rows if row["cell"].endswith("dfxtp_1") and row["role"] == "slave.q"
               and row["state"] == "1" and row["vdd_v"] == "1.80")
    row["shape_factor"], row["load_factor"] = row["load_factor"], row["shape_factor"]
    path = write_rows(tmp_path / split.SPLIT_FILE, rows)
    with pytest.raises(SplitReportError, match="shape_factor .* is not q_wave_fc / qcrit_de_fc"):
        split_report.read_split(path)


def test_ratio_written_off_its_charges_fails_before_the_product(tmp_path):
    row = row_of({"qcrit_de_fc": 8.0, "q_wave_fc": 10.0, "q_load_fc": 12.0, "qcrit_sc_fc": 13.0})
    split_report.read_split(write_rows(tmp_path / split.SPLIT_FILE, [row]))
    row["ratio"] = f"{float(row['ratio']) * 1.002:.4g}"
    with pytest.raises(SplitReportError, match="ratio"):
        split_report.read_split(write_rows(tmp_path / split.SPLIT_FILE, [row]))


@pytest.mark.parametrize("share, fails", [(1.0049, False), (1.0051, True), (0.9949, True)])
def test_product_check_just_past_its_limit(monkeypatch, share, fails):
    values = {"q_wave_fc": 10.0, "q_load_fc": 12.0, "qcrit_de_fc": 8.0, "qcrit_sc_fc": 13.0,
              "shape_factor": 1.25, "load_factor": 1.2, "switching_factor": 13.0 / 12.0 * share,
              "ratio": 13.0 / 8.0}
    row = split_report.Row("case:2", "c", "slave.q", 1, "nmos", "1.80", 100.0, 0, values, {})

    # the quotient check would catch the factor first, so it is widened in this test alone
    monkeypatch.setattr(split_report, "QUOTIENT_LIMIT", 1.0)
    if fails:
        with pytest.raises(SplitReportError, match="product"):
            split_report.check_row(row)
    else:
        split_report.check_row(row)


# ----------------------------------------------------------------------------
# Rows missing, written twice or garbled
# ----------------------------------------------------------------------------

def test_committed_split_reports_build(tmp_path):
    written = split_report.write_reports(RESULTS, tmp_path / "reports", "the committed split")
    names = {path.name for path in written}
    assert {split_report.SUMMARY_FILE, split_report.ON_TIME_FILE, "split_factors_nmos.png",
            "split_factors_pmos.png", "split_matching.png"} <= names


def test_missing_split_row_fails(tmp_path):
    folder = results_copy(tmp_path)
    write_rows(folder / split.SPLIT_FILE, committed_rows()[1:])
    with pytest.raises(SplitReportError, match="neither split nor listed"):
        split_report.write_reports(folder, tmp_path / "reports", "a copy")


def test_duplicated_split_row_fails(tmp_path):
    rows = committed_rows()
    path = write_rows(tmp_path / split.SPLIT_FILE, rows + [rows[3]])
    with pytest.raises(SplitReportError, match="written twice"):
        split_report.read_split(path)


def test_garbled_split_row_fails(tmp_path):
    rows = committed_rows()
    rows[2]["q_load_fc"] = "1O.35"
    with pytest.raises(SplitReportError, match="q_load_fc"):
        split_report.read_split(write_rows(tmp_path / split.SPLIT_FILE, rows))
    rows = committed_rows()
    rows[2]["marked"] = "yes"
    with pytest.raises(SplitReportError, match="marked"):
        split_report.read_split(write_rows(tmp_path / split.SPLIT_FILE, rows))


def test_missing_split_table_or_column_fails(tmp_path):
    with pytest.raises(SplitReportError, match="missing"):
        split_report.read_split(tmp_path / split.SPLIT_FILE)
    (tmp_path / split.SPLIT_FILE).write_text("cell,role,state\nx,y,1\n")
    with pytest.raises(SplitReportError, match="header lacks"):
        split_report.read_split(tmp_path / split.SPLIT_FILE)


def test_split_row_without_a_switched_capacitor_row_fails(tmp_path):
    folder = results_copy(tmp_path)
    first = committed_rows()[0]
    lines = (folder / "qcrit_sc.csv").read_text().splitlines()
    kept = [line for line in lines if not line.startswith(f"{first['cell']},{first['loop']},{first['role']},"
                                                          f"{first['net']},{first['partner_net']},{first['state']},")
            or f",{first['vdd_v']}," not in line]
    assert len(kept) == len(lines) - 1
    (folder / "qcrit_sc.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(SplitReportError, match="has no switched-capacitor row"):
        split_report.write_reports(folder, tmp_path / "reports", "a copy")


def test_split_row_at_a_supply_outside_the_three_fails(tmp_path):
    rows = committed_rows()
    rows[0]["vdd_v"] = "1.44"
    with pytest.raises(SplitReportError, match="1.44 V is not one of the split's"):
        split_report.read_split(write_rows(tmp_path / split.SPLIT_FILE, rows))


def test_row_both_split_and_listed_without_factors_fails(tmp_path):
    folder = results_copy(tmp_path)
    first = committed_rows()[0]
    with open(folder / split.NO_VALUE_FILE, "a", newline="") as handle:
        handle.write(f"{first['cell']},{first['role']},{first['net']},{first['state']},{first['strike']},"
                     f"{first['vdd_v']},a reason\n")
    with pytest.raises(SplitReportError, match="also listed without factors"):
        split_report.write_reports(folder, tmp_path / "reports", "a copy")


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def summary_case(order) -> list[split_report.Row]:
    made = []
    for index, (shape, load, switching) in enumerate(order):
        values = {"shape_factor": shape, "load_factor": load, "switching_factor": switching,
                  "ratio": shape * load * switching, "q_wave_fc": 1, "q_load_fc": 1, "qcrit_de_fc": 1,
                  "qcrit_sc_fc": 1}
        made.append(split_report.Row(f"case:{index}", "c", f"n{index}", 1, "nmos", "1.80", 100.0, 0, values, {}))
    return made


@pytest.mark.parametrize("reverse", [False, True])
def test_summary_least_median_greatest_and_most_in_both_orders(reverse):
    order = [(1.10, 1.30, 1.02), (2.00, 1.05, 1.01), (0.50, 1.10, 1.20)]
    rows = summary_case(order[::-1] if reverse else order)
    line = next(one for one in split_report.summary_rows(rows)
                if (one["vdd_v"], one["strike"], one["rows"]) == ("1.80", "nmos", "unmarked"))
    assert (line["shape_least"], line["shape_median"], line["shape_greatest"]) == ("0.5000", "1.100", "2.000")
    assert (line["load_least"], line["load_greatest"]) == ("1.050", "1.300")
    assert (line["most_shape"], line["most_load"], line["most_switching"]) == (2, 1, 0)
    assert line["count"] == 3


def test_most_contributing_factor_reads_a_factor_below_one_by_its_size():
    [row] = summary_case([(0.80, 1.30, 1.02)])
    assert row.most == "load_factor"
    [row] = summary_case([(0.70, 1.30, 1.02)])
    assert row.most == "shape_factor"


def test_summary_of_the_committed_split_by_hand():
    rows = [row for row in committed_rows() if row["vdd_v"] == "1.80" and row["strike"] == "nmos"
            and row["marked"] == "0"]
    loads = sorted(float(row["load_factor"]) for row in rows)
    middle = loads[len(loads) // 2] if len(loads) % 2 else (loads[len(loads) // 2 - 1] + loads[len(loads) // 2]) / 2
    line = next(one for one in split_report.summary_rows(split_report.read_split(RESULTS / split.SPLIT_FILE))
                if (one["vdd_v"], one["strike"], one["rows"]) == ("1.80", "nmos", "unmarked"))
    assert line["count"] == len(rows)
    assert float(line["load_median"]) == pytest.approx(middle, rel=1e-3)
    assert float(line["load_greatest"]) == loads[-1]


# ----------------------------------------------------------------------------
# Least on-time of each chain
# ----------------------------------------------------------------------------

PASS_HEADER = "injection,vdd_v,chain_supply_v,switch_w_um,switch_l_um,w_pass_ps,on_pass_ps,peak_v,deck_sha\n"


@pytest.mark.parametrize("reverse", [False, True])
def test_fastest_listed_switch_in_both_orders_and_a_refined_width_left_out(tmp_path, reverse):
    lines = ["nmos,1.80,1.80,0.84,0.6,60.592,63.817,1.76,x", "nmos,1.80,1.80,0.84,0.15,41.597,36.504,1.76,x",
             "nmos,1.80,1.80,1.2,0.15,30.000,20.000,1.76,x"]
    path = tmp_path / "injector_pass.csv"
    path.write_text(PASS_HEADER + "\n".join(lines[::-1] if reverse else lines) + "\n")
    [line] = split_report.on_time_rows(path, [])
    assert (line["switch_w_um"], line["switch_l_um"], line["on_pass_ps"]) == ("0.84", "0.15", "36.504")
    assert (line["paper_least_ps"], line["paper_greatest_ps"], line["rows"]) == ("10", "40", 0)


def test_committed_least_on_time_at_one_supply_by_hand():
    rows = split_report.on_time_rows(RESULTS / "injector_pass.csv", [])
    found = next(line for line in rows if (line["injection"], line["vdd_v"]) == ("nmos", "1.28"))
    with open(RESULTS / "injector_pass.csv", newline="") as handle:
        listed = [row for row in csv.DictReader(handle) if row["injection"] == "nmos" and row["vdd_v"] == "1.28"
                  and float(row["switch_w_um"]) in (0.84, 1.68, 3.36)]
    assert float(found["on_pass_ps"]) == min(float(row["on_pass_ps"]) for row in listed)


def test_garbled_injector_pass_row_fails(tmp_path):
    path = tmp_path / "injector_pass.csv"
    path.write_text(PASS_HEADER + "nokit,1.80,1.80,0.84,0.6,60.592,63.817,1.76,x\n")
    with pytest.raises(SplitReportError, match="neither nmos nor pmos"):
        split_report.on_time_rows(path, [])
    path.write_text(PASS_HEADER + "nmos,1.80,1.80,0.84,0.6,60.592,nan,1.76,x\n")
    with pytest.raises(SplitReportError, match="on_pass_ps"):
        split_report.on_time_rows(path, [])


# ----------------------------------------------------------------------------
# Holds above the first upset
# ----------------------------------------------------------------------------

def ladder_row(role: str, q_wave: float, held: str, steps: str = "26") -> dict:
    return row_of({"q_wave_fc": q_wave, "q_load_fc": 12.0, "qcrit_de_fc": 8.0, "qcrit_sc_fc": 13.0}, role=role,
                  wave_held_above_fc=held, wave_ladder_steps=steps, load_held_above_fc="none",
                  load_ladder_steps="27", vdd_v="1.80", state="1", strike="nmos")


def test_least_held_ratio_of_two_unequal_rows_in_both_orders(tmp_path):
    pair = [ladder_row("slave.q", 10.0, "80"), ladder_row("slave.qb", 10.0, "40", steps="30")]
    for rows in (pair, pair[::-1]):
        found = split_report.read_split(write_rows(tmp_path / split.SPLIT_FILE, rows))
        [line] = [one for one in split_report.ladder_rows(found)
                  if (one["vdd_v"], one["strike"], one["charge"]) == ("1.80", "nmos", "q_wave")]
        assert (line["rows"], line["held_above_rows"], line["held_ratio_least"]) == (2, 2, "4.000")
        assert (line["steps_least"], line["steps_greatest"]) == (26, 30)


def test_row_without_a_hold_is_counted_but_gives_no_ratio(tmp_path):
    rows = [ladder_row("slave.q", 10.0, "none"), ladder_row("slave.qb", 10.0, "25")]
    found = split_report.read_split(write_rows(tmp_path / split.SPLIT_FILE, rows))
    [line] = [one for one in split_report.ladder_rows(found)
              if (one["vdd_v"], one["strike"], one["charge"]) == ("1.80", "nmos", "q_wave")]
    assert (line["rows"], line["held_above_rows"], line["held_ratio_median"]) == (2, 1, "2.500")


@pytest.mark.parametrize("column, text, message", [
    ("wave_held_above_fc", "9.9",  "is not above"),
    ("wave_held_above_fc", "",     "not a number"),
    ("wave_held_above_fc", "n0ne", "not a number"),
    ("wave_ladder_steps",  "1",    "two rungs or more"),
    ("wave_ladder_steps",  "2.5",  "two rungs or more"),
])
def test_garbled_ladder_column_fails(tmp_path, column, text, message):
    row = dict(ladder_row("slave.q", 10.0, "none"), **{column: text})
    with pytest.raises(SplitReportError, match=message):
        split_report.read_split(write_rows(tmp_path / split.SPLIT_FILE, [row]))
