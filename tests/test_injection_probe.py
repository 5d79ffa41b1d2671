# ----------------------------------------------------------------------------
# test_injection_probe.py: W_pass and Qcrit against a second simulation
# ----------------------------------------------------------------------------
#
# The probe deck is written here from the committed rows alone, and its
# waveforms are read in Python: crossings by interpolation, C_SN's voltage
# sampled 1 ns before the first gate crossing and 1 ns after the last. The
# row's charges are probed with a 1 ps step ceiling instead of the study's
# 10 ps. W_pass is probed at the study's 10 ps: a 1 ps ceiling moves the
# chain's threshold by about 1 ps, more than the 0.5 ps held here, and a
# chain with floating bodies moved it by 2 ps (design review, P.13).

import csv
import math

import jinja2
import pytest

from siqra import ngspice
from siqra.cells import SUPPLIES, supply_net
from siqra.netlist import read_extracted, subckt_text

from conftest import CASES, ROOT

pytestmark = pytest.mark.ngspice

PASS_TABLE   = ROOT / "results" / "injector_pass.csv"
SC_TABLE     = ROOT / "results" / "qcrit_sc.csv"
VCC_H_V      = 3.3
REACH_SHARE  = 0.02
WIDTH_MARGIN = 0.5
ON_LIMIT_PS  = 1.0
PASS_STEP    = "10p"
ROW_STEP     = "1p"
CHARGE_SHARE = 0.005
LEAD_S       = 1e-9


def rows(path, **match) -> list[dict]:
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; it is committed with the study")
    with open(path, newline="") as handle:
        return [row for row in csv.DictReader(handle) if all(row[key] == value for key, value in match.items())]


def probe(kit, tmp_path, name: str, values: dict) -> dict[str, list[tuple[float, float]]]:
    template = jinja2.Environment(undefined=jinja2.StrictUndefined).from_string(
        (CASES / "injection_probe.sp.j2").read_text())
    names = ["gate", "cap"] + (["node", "partner"] if values.get("subckt") else [])
    deck = template.render(models=ngspice.model_lines(kit, "tt"), out="waves.txt", title=name, **values)
    run = ngspice.run_deck(deck, tmp_path / name, kit)
    assert run.returncode == 0, run.output[-2000:]
    waves = {key: [] for key in names}
    for line in (tmp_path / name / "waves.txt").read_text().splitlines():
        numbers = [float(text) for text in line.split()]
        if len(numbers) != 2 * len(names):
            continue
        for index, key in enumerate(names):
            waves[key].append((numbers[2 * index], numbers[2 * index + 1]))
    assert waves["gate"], f"probe {name} wrote no waveforms"
    return waves


def crossings(wave, level: float) -> list[float]:
    found = []
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def sample(wave, at: float) -> float:
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if t0 <= at <= t1:
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0) if t1 > t0 else v1
    raise AssertionError(f"no sample at {at:g} s")


# ----------------------------------------------------------------------------
# W_pass
# ----------------------------------------------------------------------------

def chain_values(row: dict, width_ps: float) -> dict:
    injection = row["injection"]
    vdd = float(row["vdd_v"])
    return dict(subckt="", injection=injection, vdd=vdd, vcch=VCC_H_V, node="held",
                node_level=vdd if injection == "nmos" else 0, csn_ff=10,
                w=float(row["switch_w_um"]), sl=float(row["switch_l_um"]),
                flat=f"{(width_ps - 1) * 1e-12:.9g}", stop=f"{(1.5 + width_ps * 1e-3 + 1):.6g}n", step=PASS_STEP)


def reaches(waves, row) -> bool:
    supply = float(row["chain_supply_v"])
    values = [v for _, v in waves["gate"]]
    if row["injection"] == "nmos":
        return max(values) >= (1 - REACH_SHARE) * supply
    return min(values) <= REACH_SHARE * supply


@pytest.mark.parametrize("injection, vdd, width", [("nmos", "1.28", None), ("pmos", "1.80", None),
                                                   ("pmos", "1.80", "2.83")],
                         ids=["nmos", "pmos", "pmos refined"])
def test_w_pass_against_a_second_simulation(kit, tmp_path, injection, vdd, width):
    match = dict(injection=injection, vdd_v=vdd) if width is None else \
        dict(injection=injection, vdd_v=vdd, switch_w_um=width)
    chosen = rows(PASS_TABLE, **match)
    assert chosen, f"no W_pass row of {injection} injection at {vdd} V for width {width}"
    row = chosen[len(chosen) // 2]
    w_pass = float(row["w_pass_ps"])

    above = probe(kit, tmp_path, "above", chain_values(row, w_pass + WIDTH_MARGIN))
    below = probe(kit, tmp_path, "below", chain_values(row, w_pass - WIDTH_MARGIN))
    assert reaches(above, row), f"{WIDTH_MARGIN} ps over W_pass {w_pass} ps does not reach the rail"
    assert not reaches(below, row), f"{WIDTH_MARGIN} ps under W_pass {w_pass} ps already reaches the rail"

    at_pass = probe(kit, tmp_path, "at", chain_values(row, w_pass))
    times = crossings(at_pass["gate"], float(row["chain_supply_v"]) / 2)
    assert len(times) == 2
    assert abs((times[1] - times[0]) * 1e12 - float(row["on_pass_ps"])) < ON_LIMIT_PS


# ----------------------------------------------------------------------------
# Qcrit of one row
# ----------------------------------------------------------------------------

def row_values(row: dict, width_ps: float) -> dict:
    netlist = read_extracted(row["cell"])
    vdd     = float(row["vdd_v"])
    state   = int(row["state"])
    levels  = dict(pair.split("=") for pair in row["vector"].split())

    def net(name):
        return name.lower() if name in netlist.ports else f"xcell.{name}".lower()

    ports = ["vdd" if pin in SUPPLIES and supply_net(pin) == "vpwr" else "0" if pin in SUPPLIES else pin.lower()
             for pin in netlist.ports]
    return dict(subckt=subckt_text(netlist), cell=row["cell"], ports=" ".join(ports),
                inputs=[(pin.lower(), int(level) * vdd) for pin, level in levels.items()],
                load_pin=row["load_pin"].lower(), injection=row["strike"], vdd=vdd, vcch=float(row["vcch_v"]),
                node=net(row["net"]), partner=net(row["partner_net"]), node_start=state * vdd,
                partner_start=(1 - state) * vdd, csn_ff=float(row["csn_ff"]),
                w=float(row["switch_w_um"]), sl=float(row["switch_l_um"]),
                flat=f"{(width_ps - 1) * 1e-12:.9g}", stop=f"{(1.5 + width_ps * 1e-3 + 3):.6g}n", step=ROW_STEP)


def injected(waves, row) -> float:
    supply = float(row["vdd_v"]) if row["strike"] == "nmos" else float(row["vcch_v"])
    times = crossings(waves["gate"], supply / 2)
    assert len(times) == 2, f"gate crossed {len(times)} times"
    before = sample(waves["cap"], times[0] - LEAD_S)
    after  = sample(waves["cap"], times[1] + LEAD_S)
    step = after - before if row["strike"] == "nmos" else before - after
    return float(row["csn_ff"]) * step


def flipped(waves, row) -> bool:
    vdd = float(row["vdd_v"])
    start = int(row["state"])
    return (waves["node"][-1][1] > vdd / 2) != bool(start)


@pytest.mark.parametrize("role, state, vdd", [("slave.q", "1", "1.28"), ("master.qb", "0", "1.80")])
def test_row_qcrit_against_a_second_simulation(kit, extracted, tmp_path, role, state, vdd):
    [row] = rows(SC_TABLE, cell="sky130_fd_sc_hd__dfxtp_1", role=role, state=state, vdd_v=vdd)
    held, upset = float(row["w_held_ps"]), float(row["w_upset_ps"])

    for name, width, written in (("held", held, float(row["q_held_fc"])),
                                 ("upset", upset, float(row["q_upset_fc"]))):
        waves = probe(kit, tmp_path, name, row_values(row, width))
        charge = injected(waves, row)
        assert math.isclose(charge, written, rel_tol=CHARGE_SHARE), \
            f"{name} width {width} ps: probe {charge:.4f} fC, table {written:.4f} fC"

    assert not flipped(probe(kit, tmp_path, "under", row_values(row, held - 2)), row)
    assert flipped(probe(kit, tmp_path, "over", row_values(row, upset + 2)), row)
    assert float(row["qcrit_fc"]) == pytest.approx(float(row["q_upset_fc"]), rel=5e-4)
