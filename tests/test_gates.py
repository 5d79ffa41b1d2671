# ----------------------------------------------------------------------------
# test_gates.py: sg13g2 kit, gates, SET pulse decks and their reading
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from siqra import gates, ngspice
from siqra.gates import GateError
from siqra.pool import MeasureError
from siqra.kit import KitError, nom_voltage, open_kit, set_supply_grid, supply_grid

from conftest import ROOT

EXTRACTED = ROOT / "build" / "extracted"


# ----------------------------------------------------------------------------
# Kit and supplies
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def set_kit():
    return open_kit("ihp-sg13g2")


def test_set_supplies_run_from_the_nominal_down_with_1v14_added(set_kit):
    assert set_supply_grid(set_kit) == [1.2, 1.14, 1.08]


def test_made_up_kit_name_stops_with_the_kits_known():
    with pytest.raises(KitError, match="kit 'nokit' is not supported; Siqra measures sky130_fd_sc_hd of sky130A, "
                                       "sg13g2_stdcell of ihp-sg13g2"):
        open_kit("nokit")


def test_header_without_nom_voltage_stops(tmp_path):
    path = tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib"
    path.write_text("library (sg13g2_stdcell_typ_1p20V_25C) {\n  nom_temperature : 25;\n  cell (x) {\n")
    with pytest.raises(KitError, match="header has no nom_voltage"):
        nom_voltage(path)


def test_missing_liberty_folder_or_nominal_header_stops(tmp_path):
    with pytest.raises(KitError, match="Liberty folder not found"):
        supply_grid(tmp_path / "none", "sg13g2_stdcell", "sg13g2_stdcell_typ_1p20V_25C.lib", "{library}_*.lib")
    (tmp_path / "sg13g2_stdcell_slow_1p08V_125C.lib").write_text("library (x) {\n  nom_voltage : 1.08;\n")
    with pytest.raises(KitError, match="nominal Liberty file missing"):
        supply_grid(tmp_path, "sg13g2_stdcell", "sg13g2_stdcell_typ_1p20V_25C.lib", "{library}_*.lib")


def test_start_up_file_loads_both_compact_models_through_the_kit_link(set_kit):
    text = ngspice.startup_text(set_kit)
    assert text.splitlines()[-2:] == ["osdi kit/libs.tech/ngspice/osdi/psp103.osdi",
                                      "osdi kit/libs.tech/ngspice/osdi/psp103_nqs.osdi"]
    assert "osdi" not in ngspice.startup_text(open_kit())


def test_models_hash_covers_the_compact_models(set_kit, tmp_path):
    """A copy of the kit whose psp103_nqs.osdi differs by one byte gives another hash."""
    from siqra.kit import Kit, models_hash
    copy = tmp_path / "ihp-sg13g2"
    shutil.copytree(set_kit.root / "libs.tech" / "ngspice", copy / "libs.tech" / "ngspice")
    other = Kit("ihp-sg13g2", copy)
    own   = models_hash(other.model_library, "mos_tt", ngspice.startup_text(other), other.osdi_files)
    with open(other.osdi_files[1], "ab") as handle:
        handle.write(b"\0")
    assert models_hash(other.model_library, "mos_tt", ngspice.startup_text(other), other.osdi_files) != own


def test_model_lines_are_the_mos_tt_section(set_kit):
    text = ngspice.model_lines(set_kit, "tt")
    assert text.startswith("* .lib cornerMOSlv.lib mos_tt, written out\n")
    assert ".param sg13g2_lv_nmos_ctl    = 1.2080" in text
    assert '.include "kit/libs.tech/ngspice/models/sg13g2_moslv_mod.lib"' in text


# ----------------------------------------------------------------------------
# Gates, strikes and charge
# ----------------------------------------------------------------------------

def test_let_10_is_103_5_fc_over_one_micrometre():
    # 10 MeV cm2/mg x 10.35 fC/um per MeV cm2/mg x 1 um
    assert gates.charge_fc(10.0) == pytest.approx(103.5, abs=1e-12)


@pytest.mark.parametrize("gate, wanted", [
    ("inv",   [("A=0", 1), ("A=1", 0)]),
    ("nand2", [("A=0 B=0", 1), ("A=0 B=1", 1), ("A=1 B=0", 1), ("A=1 B=1", 0)]),
    ("nor2",  [("A=0 B=0", 1), ("A=0 B=1", 0), ("A=1 B=0", 0), ("A=1 B=1", 0)]),
])
def test_every_vector_that_sets_a_level_is_a_strike(gate, wanted):
    found = gates.gate_strikes(gate)
    assert [(one.vector_text, one.level) for one in found] == wanted
    assert [one.strike for one in found] == ["nmos" if level else "pmos" for _, level in wanted]


def test_unknown_gate_or_drive_fails():
    with pytest.raises(GateError, match="'xor2' is not a target gate"):
        gates.gate_strikes("xor2")
    with pytest.raises(GateError, match="no nand2 of drive 4"):
        gates.cell_name("nand2", 4)


def test_netlist_without_its_output_or_of_two_subcircuits_fails(tmp_path):
    (tmp_path / "a.spice").write_text(".subckt x Z A VDD VSS\n.ends\n")
    with pytest.raises(GateError, match="lack Y, VDD or VSS"):
        gates.read_gate(tmp_path / "a.spice")
    (tmp_path / "b.spice").write_text(".subckt x Y A VDD VSS\n.ends\n.subckt y Y A VDD VSS\n.ends\n")
    with pytest.raises(GateError, match="2 subcircuits, not one"):
        gates.read_gate(tmp_path / "b.spice")
    with pytest.raises(GateError, match="run make set-netlists"):
        gates.read_gate(tmp_path / "none.spice")


# ----------------------------------------------------------------------------
# Reading the printed runs
# ----------------------------------------------------------------------------

def run_line(step=0, charge=100.0, collected=100.0, delivered=100.0, stop=4e-9, crossings=2, first=1.0e-9,
             last=1.4e-9, verdict=1) -> str:
    return (f"siqra: run step {step} charge {charge} collected {collected} delivered {delivered} stop {stop} "
            f"crossings {crossings} first {first} last {last} back 0 end 1.2 extreme 0.001 verdict {verdict}")


def log(*lines: str) -> str:
    return "\n".join(lines + ("siqra: done",)) + "\n"


def test_no_crossing_is_no_pulse_of_width_zero():
    found = gates.parse_width("reservoir")(log(run_line(crossings=0, first=-1, last=-1, verdict=0)))
    assert (found.pulse, found.width_ps) == (False, 0.0)


def test_pulse_that_has_not_returned_doubles_the_stop_then_is_unsettled():
    runs = [run_line(stop=4e-9 * 2 ** tries, crossings=1, last=1.0e-9, verdict=-1) for tries in range(5)]
    found = gates.parse_width("reservoir")(log(*runs[:2], run_line(stop=16e-9)))
    assert [run.stop_s for run in found.runs] == [4e-9, 8e-9, 16e-9] and found.pulse
    with pytest.raises(GateError, match="unsettled at step 0"):
        gates.parse_width("reservoir")("\n".join(runs + ["siqra: error unsettled at step 0 charge 100 fC"]))


def test_four_crossings_give_the_first_to_the_last():
    found = gates.parse_width("reservoir")(log(run_line(crossings=4, first=1.002e-9, last=1.2545e-9)))
    assert found.width_ps == pytest.approx(252.5, abs=1e-6)


@pytest.mark.parametrize("collected, delivered, void", [
    (100.49, 100.0, False),   # collected 0.49% over
    (100.51, 100.0, True),    # 0.51% over
    (99.51, 100.0, False),
    (99.49, 100.0, True),
    (100.0, 100.51, True),    # delivered past the limit
    (100.0, 99.49, True),
])
def test_reservoir_charge_just_inside_and_just_past_half_a_percent(collected, delivered, void):
    text = log(run_line(collected=collected, delivered=delivered))
    if void:
        with pytest.raises(GateError, match="more than 0.5% off, so the run is void"):
            gates.parse_width("reservoir")(text)
    else:
        assert gates.parse_width("reservoir")(text).pulse


def test_double_exponential_source_is_held_to_its_delivered_charge_only():
    assert gates.parse_width("double-exponential")(log(run_line(collected=0.0, delivered=100.4))).pulse
    with pytest.raises(GateError, match="void"):
        gates.parse_width("double-exponential")(log(run_line(collected=0.0, delivered=100.6)))


def test_log_with_unknown_model_type_voids_the_run():
    text = "Error on line 40 :\n  xdut.x0 ... sg13_lv_nmos\nUnknown model type psp103va - ignored\n" + log(run_line())
    with pytest.raises(GateError, match="Unknown model type.*void"):
        gates.parse_width("reservoir")(text)


@pytest.mark.parametrize("text, message", [
    (run_line(), "did not reach its end line"),
    ("siqra: done\n", "printed no run"),
    (log(run_line().replace("charge 100.0", "charge 1x0")), "unparsed number"),
    (log(run_line().replace("last 1.4e-09", "last nan")), "not finite"),
])
def test_garbled_or_cut_log_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        gates.parse_width("reservoir")(text)


def test_run_that_gives_no_value_comes_back_from_the_pool_as_failed_and_uncached(tmp_path):
    """A void run is a failed outcome with its reason, as every measurement of the pool is."""
    from siqra import pool
    job = pool.Job("case", "* deck\n", "tt", gates.parse_width("reservoir"))
    cache = pool.Cache(tmp_path / "cache")
    text = log(run_line(collected=90.0))
    outcome = pool.finish(job, cache, 0, text, "see the log", 0.0)
    assert not outcome.ok and "so the run is void" in outcome.error
    assert cache.get(job.sha) is None


def test_threshold_needs_its_final_bracket():
    with pytest.raises(GateError, match="no final bracket"):
        gates.parse_threshold("reservoir")(log(run_line()))
    found = gates.parse_threshold("reservoir")(log(run_line(), "bracket_low = 6.0", "bracket_high = 6.005"))
    assert found.q_fc == pytest.approx((6.0 * 6.005) ** 0.5)


# ----------------------------------------------------------------------------
# Decks in ngspice
# ----------------------------------------------------------------------------

def deck(set_kit, gate="inv_1", strike=0, vdd=1.2, q_fc=103.5, source="reservoir", mode="width") -> str:
    path = EXTRACTED / f"sg13g2_{gate}.spice"
    if not path.is_file() or shutil.which("ngspice") is None:
        pytest.fail("ngspice or the extracted sg13g2 netlists are missing; run make set-netlists")
    one = gates.gate_strikes(gate.rsplit("_", 1)[0])[strike]
    return gates.render(gates.read_gate(path), gates.read_gate(EXTRACTED / "sg13g2_inv_1.spice"), one,
                        gates.Point(vdd, q_fc, source), mode, ngspice.header_lines(set_kit, "tt"),
                        ngspice.model_lines(set_kit, "tt"))


@pytest.mark.ngspice
def test_inverter_pulse_at_let_10_and_1v20(set_kit, tmp_path):
    """sg13g2_inv_1, output high, NMOS-drain strike of 103.5 fC at 1.20 V: the decks written outside the
    project for the design gave 407 ps at 100 fC and 830 ps at 200 fC, linear in the charge."""
    run = ngspice.run_deck(deck(set_kit), tmp_path / "run", set_kit)
    found = gates.parse_width("reservoir")(run.output)
    assert found.pulse and 400.0 < found.width_ps < 440.0
    assert found.final.collected_fc == pytest.approx(103.5, rel=1e-3)
    assert found.final.extreme_v > -0.05


UNFORCED = "Vforce force 0 PWL(0 0 1e-12 0)\n* "


@pytest.mark.ngspice
def test_stepped_deposition_fails_the_charge_check(set_kit, tmp_path):
    """Deliberate test bug, applied to the rendered deck only: the reservoir is filled by a deposition current
    that steps from zero at the strike time, integrated on a capacitor of its own, and the idle source's
    corners are taken out, so no time point lies at the step (review table, finding 6.7): it collects about
    85 fC of 100 fC and is void. The continuous form without those corners stays within the limit."""
    text = deck(set_kit, q_fc=100.0)
    continuous = "Bqr qr 0 V = (time > 1e-09) ? (v(qdep) * (1 - exp(-(time - 1e-09) / 5e-14)) - v(qc)) : 0"
    stepped = ("Bdep 0 qd I = (time > 1e-09) ? (v(qdep) / 5e-14 * exp(-(time - 1e-09) / 5e-14)) : 0\n"
               "Cqd qd 0 1\nBqr qr 0 V = v(qd) - v(qc)")
    assert continuous in text and "Vforce force 0 PWL(" in text
    unforced = text.replace("Vforce force 0 PWL(", UNFORCED)
    run = ngspice.run_deck(unforced.replace(continuous, stepped), tmp_path / "stepped", set_kit)
    with pytest.raises(GateError, match=r"collected 8\d\.\d+ fC .* more than 0.5% off, so the run is void"):
        gates.parse_width("reservoir")(run.output)
    run = ngspice.run_deck(unforced, tmp_path / "continuous", set_kit)
    assert gates.charge_error(gates.parse_width("reservoir")(run.output).final, "reservoir") < 0.005


@pytest.mark.ngspice
def test_start_up_file_without_the_compact_models_gives_unknown_model_type(set_kit, tmp_path, monkeypatch):
    # the deck first: its model hash is cached for the process and must be of the true start-up file
    text = deck(set_kit)
    monkeypatch.setattr(ngspice, "startup_text", lambda kit: ngspice.STARTUP)
    run = ngspice.run_deck(text, tmp_path / "run", set_kit)
    assert gates.VOID_TEXT in run.output
    with pytest.raises(GateError, match="void"):
        gates.parse_width("reservoir")(run.output)


@pytest.mark.ngspice
def test_small_charge_gives_no_pulse(set_kit, tmp_path):
    run = ngspice.run_deck(deck(set_kit, q_fc=5.0), tmp_path / "run", set_kit)
    found = gates.parse_width("reservoir")(run.output)
    assert (found.pulse, found.width_ps) == (False, 0.0)
