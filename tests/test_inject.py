# ----------------------------------------------------------------------------
# test_inject.py: injector rule, candidates and deck output
# ----------------------------------------------------------------------------

import pytest

from siqra import inject
from siqra.inject import EARLY, LATE, SERVED, Switch
from siqra.pool import MeasureError

# ----------------------------------------------------------------------------
# On-time rule
# ----------------------------------------------------------------------------

def test_on_time_just_at_one_and_a_half_times_w_pass_is_served():
    assert inject.on_time_rule(150.0, 100.0) == SERVED


def test_on_time_just_under_one_and_a_half_times_w_pass_is_early():
    assert inject.on_time_rule(149.99, 100.0) == EARLY


def test_on_time_at_one_nanosecond_is_served():
    assert inject.on_time_rule(1000.0, 100.0) == SERVED


def test_on_time_just_past_one_nanosecond_is_late():
    assert inject.on_time_rule(1000.01, 100.0) == LATE


def test_no_upset_is_late():
    assert inject.on_time_rule(None, 100.0) == LATE


@pytest.mark.parametrize("least, on_pass", [(float("nan"), 100.0), (-5.0, 100.0), (120.0, 0.0),
                                            (120.0, float("inf"))])
def test_garbled_on_times_are_refused(least, on_pass):
    with pytest.raises(ValueError):
        inject.on_time_rule(least, on_pass)


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

def test_candidates_run_weakest_first():
    for injection in ("nmos", "pmos"):
        ratios = [switch.ratio for switch in inject.candidates(injection)]
        assert ratios == sorted(ratios)
    first, last = inject.candidates("nmos")[0], inject.candidates("nmos")[-1]
    assert (first.width_um, first.length_um) == (0.84, 0.60)
    assert (last.width_um, last.length_um) == (3.36, 0.15)
    assert len(inject.candidates("nmos")) == 9 and len(inject.candidates("pmos")) == 12


def test_equal_ratios_put_the_narrower_switch_first():
    order = [(switch.width_um, switch.length_um) for switch in inject.candidates("nmos")]
    assert order.index((0.84, 0.30)) < order.index((1.68, 0.60))


def test_unknown_injection_is_refused():
    with pytest.raises(ValueError):
        inject.candidates("nokit")


# ----------------------------------------------------------------------------
# Widths and decks
# ----------------------------------------------------------------------------

def test_widths_are_whole_femtoseconds():
    assert inject.femtoseconds(60.59) == 60590
    with pytest.raises(ValueError):
        inject.femtoseconds(60.5901)


def test_voltage_step_in_the_sense_of_each_injection():
    assert 200 * inject.voltage_step("nmos", -0.004, 0.046) == pytest.approx(10.0)
    assert 200 * inject.voltage_step("pmos", 3.3, 3.25) == pytest.approx(10.0)
    assert 200 * inject.voltage_step("pmos", -0.004, 0.046) == pytest.approx(-10.0)


def test_injector_values_of_each_injection():
    nmos = inject.injector_values(Switch("nmos", 0.84, 0.6), 1.28, 200, 60.59)
    assert (nmos["chain_supply"], nmos["idle"], nmos["active"], nmos["vcch"]) == ("1.28", "0", "1.28", None)
    assert nmos["switch_device"] == "sky130_fd_pr__nfet_01v8" and nmos["dummy_w"] == "0.42"
    assert nmos["w_pass_fs"] == 60590 and nmos["csn"] == "200f"
    pmos = inject.injector_values(Switch("pmos", 6.72, 0.5), 1.28, 150, 196.043)
    assert (pmos["chain_supply"], pmos["idle"], pmos["active"], pmos["vcch"]) == ("3.3", "3.3", "0", "3.3")
    assert pmos["switch_body"] == "vcch" and pmos["preset_level"] == "3.3"
    assert pmos["chain_nfet"] == "sky130_fd_pr__nfet_g5v0d10v5" and pmos["dummy_w"] == "3.36"


def test_pass_deck_names_the_switch_and_its_dummy():
    deck = inject.render_pass(Switch("nmos", 1.68, 0.3), 1.8, "* ngspice: x\n* models: y\n", "* models\n")
    assert "Xswitch node g sn 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.3" in deck
    assert "Xdummy node gb node 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3" in deck
    assert "Vnode node 0 1.8" in deck
    assert "let hi        = 800000" in deck


# ----------------------------------------------------------------------------
# Reading the characterisation deck
# ----------------------------------------------------------------------------

def pass_output(reached_at=41.6, low=1.0, high=800.0, drop=None, extra="", lag_ps=5.0):
    lines, lo, hi = [], low * 1000, high * 1000
    for k in range(inject.PASS_HALVINGS + 2):
        w_fs = hi if k == 0 else lo if k == 1 else (lo + hi) // 2
        reached = int(w_fs >= reached_at * 1000)
        on = (w_fs / 1000 - lag_ps) * 1e-12 if reached else -1
        if k != drop:
            lines.append(f"siqra: pass step {k} width {w_fs * 1e-15:g} peak 1.77 start 0 end 0 on {on:g} "
                         f"reached {reached}")
            lines.append(f"w_fs = {w_fs:.12e}")
        if k >= 2:
            hi, lo = (w_fs, lo) if reached else (hi, w_fs)
    lines.append(f"w_pass_fs = {hi:.12e}")
    lines.append(extra)
    lines.append("siqra: done")
    return "\n".join(lines), hi / 1000


def test_pass_output_is_read():
    text, expected = pass_output()
    result = inject.parse_pass(text)
    assert result.w_pass_ps == pytest.approx(expected)
    assert expected - 0.025 < 41.6 <= expected
    assert result.on_pass_ps == pytest.approx(expected - 5, rel=1e-5)


def test_on_time_at_w_pass_of_exactly_zero_fails_and_just_above_is_read():
    _, w_pass = pass_output()
    with pytest.raises(MeasureError, match="on-time at W_pass 0 ps is not positive"):
        inject.parse_pass(pass_output(lag_ps=w_pass)[0])
    assert inject.parse_pass(pass_output(lag_ps=w_pass - 0.001)[0]).on_pass_ps == pytest.approx(0.001)


def test_pass_output_with_a_step_missing_fails():
    text, _ = pass_output(drop=5)
    with pytest.raises(MeasureError):
        inject.parse_pass(text)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("siqra: done", ""),
    lambda text: text.replace("reached 1", "reached x", 1),
    lambda text: text.replace("siqra: pass step 3", "siqra: pass stop 3"),
    lambda text: text + "\nsiqra: error the widest input does not reach the rail",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("w_pass_fs")),
])
def test_garbled_pass_output_fails(change):
    text, _ = pass_output()
    with pytest.raises(MeasureError):
        inject.parse_pass(change(text))


# ----------------------------------------------------------------------------
# Reading the sizing and stepping decks
# ----------------------------------------------------------------------------

def run_line(tag, k, w_fs, verdict, v_initial=0.0, v_final=0.05, csn_ff=200.0):
    on = w_fs * 1e-15 + 14e-12
    step = v_final - v_initial
    charge = csn_ff * 1e-15 * step
    return (f"siqra: run {tag} {k} width {w_fs * 1e-15:g} on {on:g} first 1.55e-09 last {1.55e-9 + on:g} "
            f"initial 5.5e-10 {v_initial:g} final {2.55e-9 + on:g} {v_final:g} step {step:g} charge {charge:g} "
            f"stop 4e-09 extreme 0.5 verdict {verdict}\nw_fs = {w_fs:.12e}")


def size_output(threshold_fs=100000, w_pass_fs=60590, high_fs=1050000):
    lines, lo, hi = [], w_pass_fs, high_fs
    for k in range(inject.SIZE_HALVINGS + 2):
        w_fs = w_pass_fs if k == 0 else high_fs if k == 1 else (lo + hi) // 2
        verdict = int(w_fs >= threshold_fs)
        lines.append(run_line("size", k, w_fs, verdict))
        if k == 0 and verdict:
            lines.append("siqra: upset at W_pass")
            break
        if k == 1 and not verdict:
            lines.append("siqra: held at the widest width")
            break
        if k >= 2:
            hi, lo = (w_fs, lo) if verdict else (hi, w_fs)
    lines += [f"lo = {lo:.12e}", f"hi = {hi:.12e}", "siqra: done"]
    return "\n".join(lines)


def test_size_output_gives_the_least_upsetting_on_time():
    result = inject.parse_size(size_output())
    assert result.least_width_ps >= 100.0
    assert result.least_width_ps - 100.0 < 1.0
    assert result.least_on_ps == pytest.approx(result.least_width_ps + 14, rel=1e-5)


def test_run_line_times_and_charge_are_read_in_their_units():
    run = inject.parse_size(size_output()).runs[0]
    w_ps, on_ns = 60.59, (60.59 + 14) / 1000
    assert (run.width_ps, run.on_ps) == (pytest.approx(w_ps), pytest.approx(on_ns * 1000))
    assert (run.t_first_ns, run.t_last_ns) == (pytest.approx(1.55), pytest.approx(1.55 + on_ns))
    assert (run.t_initial_ns, run.t_final_ns) == (pytest.approx(0.55), pytest.approx(2.55 + on_ns))
    assert (run.v_initial, run.v_final, run.v_step) == (0.0, 0.05, 0.05)
    assert run.charge_fc == pytest.approx(200 * 0.05)
    assert run.stop_ns == pytest.approx(4.0)


def test_size_output_upset_at_w_pass():
    result = inject.parse_size(size_output(threshold_fs=50000))
    assert result.upset_at_pass and len(result.runs) == 1


def test_size_output_held_at_the_widest_width_is_late():
    result = inject.parse_size(size_output(threshold_fs=2000000))
    assert result.least_on_ps is None
    assert inject.on_time_rule(result.least_on_ps, 60.0) == LATE


def test_size_output_held_under_one_nanosecond_of_on_time_fails():
    text = size_output(threshold_fs=2000000, high_fs=900000)
    with pytest.raises(MeasureError, match="does not prove"):
        inject.parse_size(text)


def test_size_output_cut_short_fails():
    text = size_output()
    with pytest.raises(MeasureError):
        inject.parse_size(text.replace("siqra: done", ""))
    cut = "\n".join(text.splitlines()[:10] + ["siqra: done"])
    with pytest.raises(MeasureError):
        inject.parse_size(cut)


def search_output(threshold_fs=96000, w_pass_fs=60590, charge_at=None, halvings_to=None):
    """Stepping in 2 ps steps, then halving, with a charge that grows with the width."""
    charge_at = charge_at or (lambda w_fs: 0.05 * w_fs / 97000)
    lines, k, w_fs, held, upset = [], 0, w_pass_fs, None, None
    while upset is None:
        verdict = int(w_fs >= threshold_fs)
        lines.append(run_line("step", k, w_fs, verdict, v_final=charge_at(w_fs)))
        if verdict:
            upset = w_fs
        else:
            held = w_fs
            w_fs += 2000
        k += 1
    while charge_at(held) < 0.98 * charge_at(upset):
        w_fs = (held + upset) // 2
        verdict = int(w_fs >= threshold_fs)
        lines.append(run_line("step", k, w_fs, verdict, v_final=charge_at(w_fs)))
        held, upset = (held, w_fs) if verdict else (w_fs, upset)
        k += 1
    lines += [f"w_held = {held:.12e}", f"q_held = 1", f"w_upset = {upset:.12e}", "q_upset = 1", "siqra: done"]
    return "\n".join(lines), held, upset


def test_search_output_gives_both_widths_and_qcrit():
    text, held, upset = search_output()
    result = inject.parse_search(200.0, "nmos")(text)
    assert result.held.width_ps == held / 1000 and result.upset.width_ps == upset / 1000
    assert result.qcrit_fc == pytest.approx(200.0 * 0.05 * upset / 97000, rel=1e-5)
    assert result.steps == 19 and result.halvings == 1


def test_search_output_with_a_charge_that_does_not_match_c_sn_fails():
    text, _, _ = search_output()
    with pytest.raises(MeasureError, match="differs from C_SN"):
        inject.parse_search(100.0, "nmos")(text)


def test_search_output_read_in_the_wrong_sense_fails():
    text, _, _ = search_output()
    with pytest.raises(MeasureError, match="in the sense of pmos"):
        inject.parse_search(200.0, "pmos")(text)


def test_pmos_search_near_the_high_rail_is_read_to_the_printed_digits():
    text, held, upset = search_output()
    lines = []
    for line in text.splitlines():
        if line.startswith("siqra: run step"):
            words = line.split()
            final = float(words[words.index("final") + 2])
            words[words.index("initial") + 2] = "3.3"
            words[words.index("final") + 2] = f"{3.3 - final:.6g}"
            line = " ".join(words)
        lines.append(line)
    result = inject.parse_search(200.0, "pmos")("\n".join(lines))
    assert result.qcrit_fc == pytest.approx(200.0 * 0.05 * upset / 97000, rel=1e-5)


def test_search_output_whose_held_charge_is_under_the_share_fails():
    text, held, upset = search_output()
    lines = [line for line in text.splitlines() if not line.startswith("siqra: run step 18 ")]
    with pytest.raises(MeasureError):
        inject.parse_search(200.0, "nmos")("\n".join(lines))


def test_search_output_whose_held_charge_is_exactly_the_share_is_read():
    lines = [run_line("step", 0, 60590, 0, v_final=0.049), run_line("step", 1, 62590, 1, v_final=0.05),
             f"w_held = {60590:.12e}", "q_held = 1", f"w_upset = {62590:.12e}", "q_upset = 1", "siqra: done"]
    result = inject.parse_search(200.0, "nmos")("\n".join(lines))
    held, upset = inject.injected_fc(200.0, result.held), inject.injected_fc(200.0, result.upset)
    assert held == inject.CHARGE_SHARE * upset


def test_search_run_with_no_voltage_step_on_c_sn_is_read():
    text, held, upset = search_output(charge_at=lambda w_fs: 0.0 if w_fs == 60590 else 0.05 * w_fs / 97000)
    result = inject.parse_search(200.0, "nmos")(text)
    assert result.runs[0].v_step == 0.0 and result.runs[0].charge_fc == 0.0


def test_search_output_with_an_error_fails():
    text, _, _ = search_output()
    with pytest.raises(MeasureError, match="upset at the first width"):
        inject.parse_search(200.0, "nmos")(text + "\nsiqra: error upset at the first width")


def test_search_output_with_a_fractional_width_fails():
    text, _, _ = search_output()
    with pytest.raises(MeasureError, match="not whole"):
        inject.parse_search(200.0, "nmos")(text.replace("w_fs = 6.059000000000e+04", "w_fs = 6.059050000000e+04"))


def test_unsettled_run_before_its_settled_rerun_is_passed_over():
    text = size_output()
    lines = text.splitlines()
    settled = lines[2]
    assert settled.startswith("siqra: run size 1 ")
    lines.insert(2, settled.replace("stop 4e-09", "stop 2e-09").rsplit(" verdict ", 1)[0] + " verdict -1")
    result = inject.parse_size("\n".join(lines))
    assert [run.index for run in result.runs] == list(range(inject.SIZE_HALVINGS + 2))
    assert result.runs[1].stop_ns == 4.0


def test_unsettled_run_that_is_never_settled_fails():
    text = size_output()
    lines = text.splitlines()
    lines[2] = lines[2].rsplit(" verdict ", 1)[0] + " verdict -1"
    with pytest.raises(MeasureError):
        inject.parse_size("\n".join(lines))


# ----------------------------------------------------------------------------
# Supplies of the injector
# ----------------------------------------------------------------------------

def driven_and_bodies(deck: str) -> tuple[set, set]:
    driven, bodies, inside = {"0"}, set(), False
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            inside = words[0].lower() == ".subckt"
            continue
        if inside or not words or words[0].startswith(("*", ".")):
            continue
        if words[0][0] in "Vv" and words[2] == "0":
            driven.add(words[1].lower())
        if words[0][0] in "Xx" and words[0].lower() != "xdut":
            bodies.add(words[4].lower())
    return driven, bodies


@pytest.mark.parametrize("switch", [Switch("nmos", 0.84, 0.6), Switch("pmos", 6.72, 2.0)], ids=lambda s: s.injection)
def test_every_body_of_the_pass_deck_is_driven(switch):
    deck = inject.render_pass(switch, 1.28, "* ngspice: x\n* models: y\n", "* models\n")
    driven, bodies = driven_and_bodies(deck)
    assert bodies <= driven, f"bodies {sorted(bodies - driven)} have no source"


@pytest.mark.parametrize("role, state", [("slave.q", 1), ("slave.q", 0)])
def test_every_body_of_the_search_deck_is_driven(kit, extracted, searched, role, state):
    from siqra import ngspice, strike
    entry = searched(["dfxtp_1"])["sky130_fd_sc_hd__dfxtp_1"]
    [one] = [one for loop in entry.loops for one in strike.strikes(loop)
             if one.node.role == role and one.state == state]
    switch = inject.candidates(one.strike)[0]
    deck = inject.render_search(entry.netlist, entry.spec, one, strike.Conditions(vdd=1.28),
                                ngspice.header_lines(kit, "tt"), "* models\n", switch, 200, 100.0)
    driven, bodies = driven_and_bodies(deck)
    assert bodies <= driven, f"bodies {sorted(bodies - driven)} have no source"
