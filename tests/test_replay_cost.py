# ----------------------------------------------------------------------------
# test_replay_cost.py: split of a replay deck's time
# ----------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "replay_cost.py"

spec = importlib.util.spec_from_file_location("replay_cost", SCRIPT)
cost = importlib.util.module_from_spec(spec)
sys.modules["replay_cost"] = cost
spec.loader.exec_module(cost)

DECK = """\
* replay: one resistor
V1 a 0 1
R1 a 0 1k
.control
tran 1n 10n
print v(a)
.endc
.end
"""


def spec_folder(root: Path, config: str) -> Path:
    return root / "build" / "signoff" / config / "spec"


def write_deck(root: Path, config: str, bench: str, name: str = "replay.sp", text: str = DECK) -> Path:
    folder = spec_folder(root, config) / bench / "tt_025C_1v80" / "replay_de" / "r0lo_2000ps"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / name).write_text(text)
    return folder / name


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_emptied_deck_keeps_the_circuit_and_runs_no_analysis():
    text = cost.emptied(DECK)
    assert "R1 a 0 1k" in text and "tran" not in text and "print" not in text
    assert ".control\nquit 0\n.endc" in text


@pytest.mark.parametrize("text", [DECK.replace(".control\n", "").replace(".endc\n", ""),
                                  DECK.replace(".end\n", ".control\nop\n.endc\n.end\n")],
                         ids=["no block", "two blocks"])
def test_deck_without_exactly_one_control_block_fails(text):
    with pytest.raises(cost.CostError, match="control blocks, not one"):
        cost.emptied(text)


def test_first_deck_in_name_order_is_taken(tmp_path):
    write_deck(tmp_path, "qcrit", "replay_dlxtn_1")
    first = write_deck(tmp_path, "qcrit", "replay_dfxtp_1")
    assert cost.first_deck(tmp_path, "qcrit") == first


def test_configuration_without_a_signoff_run_fails(tmp_path):
    with pytest.raises(cost.CostError, match="holds no replay deck"):
        cost.first_deck(tmp_path, "sweep")
    assert cost.main(["sweep", "--root", str(tmp_path)]) == 2


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_split_takes_the_medians_and_their_difference_in_either_order(order):
    whole, read, transient = cost.split([0.50, 0.40, 0.62][::order], [0.30, 0.35, 0.20][::order])
    assert (whole, read) == (0.50, 0.30)
    assert transient == pytest.approx(0.20)


def test_split_without_runs_fails():
    with pytest.raises(cost.CostError, match="no timed run"):
        cost.split([], [0.3])


@pytest.mark.ngspice
def test_deck_is_timed_whole_and_emptied(tmp_path):
    deck = write_deck(tmp_path, "qcrit", "replay_dfxtp_1")
    whole, read, transient = cost.measure(deck, 1)
    assert whole > 0 and read > 0 and transient == pytest.approx(whole - read)


@pytest.mark.ngspice
def test_deck_that_ngspice_refuses_fails(tmp_path):
    deck = write_deck(tmp_path, "qcrit", "replay_dfxtp_1", text=DECK.replace("R1 a 0 1k", "R1 a 0 1k\nQ9 x"))
    with pytest.raises(cost.CostError, match="ngspice exited"):
        cost.measure(deck, 1)


def test_deck_without_its_start_up_file_fails(tmp_path):
    deck = write_deck(tmp_path, "qcrit", "replay_dfxtp_1")
    (deck.parent / ".spiceinit").unlink()
    with pytest.raises(cost.CostError, match="no .spiceinit"):
        cost.measure(deck, 1)
