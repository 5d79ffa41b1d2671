# ----------------------------------------------------------------------------
# test_extreme_voltage.py: table extreme voltage against a lone strike
# ----------------------------------------------------------------------------

import csv
import re

import pytest

from siqra import ngspice, strike, study
from siqra.cells import SUPPLIES, supply_net
from siqra.decks import environment
from siqra.netlist import read_extracted, subckt_text

from conftest import CASES, ROOT

pytestmark = pytest.mark.ngspice

TABLE    = ROOT / "results" / "qcrit_de.csv"
CELL     = "sky130_fd_sc_hd__dfxtp_1"
SHARE    = 0.01
FLOOR_V  = 0.005
STOP_S   = 32e-9

MEASURE_LINE = re.compile(r"^(probe_extreme|partner_extreme|probe_end|delivered)\s*=\s*(\S+)", re.M)


def table_row(role: str, state: int, kind: str, vdd: str) -> dict:
    if not TABLE.is_file():
        pytest.fail(f"{TABLE.relative_to(ROOT)} is missing; it is the committed full-study table")
    with open(TABLE, newline="") as handle:
        rows = [row for row in csv.DictReader(handle)
                if (row["cell"], row["role"], row["state"], row["strike"], row["vdd_v"])
                == (CELL, role, str(state), kind, vdd)]
    assert len(rows) == 1, f"{len(rows)} rows of {CELL} {role} state {state} {kind} at {vdd} V"
    return rows[0]


def bound(table_v: float) -> float:
    return SHARE * abs(table_v) + FLOOR_V


# ----------------------------------------------------------------------------
# Probe deck
# ----------------------------------------------------------------------------

def probe_deck(kit, row: dict) -> str:
    at       = study.NOMINAL
    vdd      = float(row["vdd_v"])
    state    = int(row["state"])
    netlist  = read_extracted(row["cell"])
    ports    = [supply_net(pin) if pin in SUPPLIES else pin.lower() for pin in netlist.ports]
    inputs   = [pair.split("=") for pair in row["vector"].split()]
    t_strike = strike.T_STRIKE_NS * 1e-9
    tau_r    = float(row["tau_r_ps"]) * 1e-12
    tau_f    = float(row["tau_f_ps"]) * 1e-12
    charge   = float(row["q_high_fc"]) * 1e-15
    stop     = STOP_S
    points   = [0.0] + strike.forced_points(t_strike, tau_f, recovery=True)

    values = dict(
        cell=row["cell"], role=row["role"], net=row["net"], state=state, strike=row["strike"],
        vdd=f"{vdd:g}", charge=f"{charge:g}", identity=ngspice.header_lines(kit, at.process),
        models=ngspice.model_lines(kit, at.process), temp_c=f"{at.temp_c:g}",
        subckt=subckt_text(netlist), inputs=[(pin, f"{int(level) * vdd:g}") for pin, level in inputs],
        ports=" ".join(ports), output=row["load_pin"], load_ff=row["load_ff"],
        probe=strike.probe(row["net"], netlist.ports),
        partner_probe=strike.probe(row["partner_net"], netlist.ports),
        node_level=f"{state * vdd:g}", partner_level=f"{(1 - state) * vdd:g}",
        amp=f"{charge / (tau_f - tau_r):.12g}", t_strike=f"{t_strike:g}", tau_r=f"{tau_r:g}",
        tau_f=f"{tau_f:g}", forced=" ".join(f"{t:.6e} {i % 2}" for i, t in enumerate(points)),
        t_step=f"{strike.T_STEP_PS * 1e-12:g}", stop=f"{stop:g}",
    )
    return environment().from_string((CASES / "extreme_probe.sp.j2").read_text()).render(**values)


def measured(output: str) -> dict[str, float]:
    found = dict(MEASURE_LINE.findall(output))
    assert set(found) == {"probe_extreme", "partner_extreme", "probe_end", "delivered"}, output[-3000:]
    return {name: float(text) for name, text in found.items()}


# ----------------------------------------------------------------------------
# Table against probe
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("role, state, kind, vdd", [
    ("master.q", 1, "nmos", "1.80"),
    ("slave.q",  1, "nmos", "1.80"),
])
def test_table_extreme_matches_a_lone_strike(kit, extracted, tmp_path, role, state, kind, vdd):
    row    = table_row(role, state, kind, vdd)
    result = ngspice.run_deck(probe_deck(kit, row), tmp_path, kit)
    assert result.returncode == 0, result.output[-3000:]
    found  = measured(result.output)

    table_v, probe_v = float(row["v_extreme_v"]), found["probe_extreme"]
    limit  = bound(table_v)
    charge = float(row["q_high_fc"])

    print()
    print(f"{row['role']} ({row['net']}) state {state} {kind} {vdd} V at {charge:g} fC "
          f"(delivered {found['delivered'] * 1e15:.4g} fC)")
    print(f"  table {table_v:+.4g} V, probe {probe_v:+.4g} V, difference {1e3 * (probe_v - table_v):+.2f} mV, "
          f"bound {1e3 * limit:.1f} mV")
    print(f"  partner ({row['partner_net']}) extreme {found['partner_extreme']:+.4g} V, "
          f"struck node at the end {found['probe_end']:+.4g} V")
    assert abs(probe_v - table_v) <= limit
