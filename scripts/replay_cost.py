# ----------------------------------------------------------------------------
# replay_cost.py: model read and transient time of replay decks
# ----------------------------------------------------------------------------
#
# Takes the first replay deck that the last `signoff run` of each named
# configuration left under build/signoff/NAME/spec/, and runs it whole and
# with its .control block emptied (the circuit and the kit's models read, no
# analysis), each RUNS times in turn in a folder of its own with the deck's own
# start-up file and one thread. The median of the emptied runs is the model
# read; the median of the whole runs less it is the transient. Run it on an
# idle core, for example `taskset -c 3 python3 scripts/replay_cost.py`.

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

CONFIGS = ("qcrit", "sample", "sc", "sweep", "model", "split")
RUNS    = 5
CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.I | re.M | re.S)


class CostError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def first_deck(root: Path, config: str) -> Path:
    """The first replay deck, in name order, of the configuration's last signoff run."""
    spec = root / "build" / "signoff" / config / "spec"
    decks = sorted(spec.glob("*/*/*/*/*.sp"))
    if not decks:
        raise CostError(f"{spec} holds no replay deck; run `signoff run signoff/{config}.toml` first")
    return decks[0]


def emptied(text: str) -> str:
    """The deck with its .control block emptied, so that ngspice reads the circuit and runs nothing.

    ngspice -b exits 1 on a deck that runs no analysis, so the block quits with 0.
    """
    found = CONTROL.findall(text)
    if len(found) != 1:
        raise CostError(f"deck has {len(found)} .control blocks, not one")
    return CONTROL.sub(".control\nquit 0\n.endc", text)


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def run_once(deck: Path, text: str) -> float:
    """Wall time of one ngspice run of the text, beside a copy of the deck's start-up file."""
    with tempfile.TemporaryDirectory(prefix="replay_cost_") as folder:
        startup = deck.parent / ".spiceinit"
        if not startup.is_file():
            raise CostError(f"{deck.parent} has no .spiceinit")
        shutil.copy(startup, Path(folder) / ".spiceinit")
        (Path(folder) / deck.name).write_text(text)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        start = time.perf_counter()
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, errors="replace")
        seconds = time.perf_counter() - start
    if result.returncode != 0:
        raise CostError(f"ngspice exited with {result.returncode} on {deck}")
    return seconds


def split(whole: list[float], read: list[float]) -> tuple[float, float, float]:
    """Median whole time, median read time, and the transient as their difference."""
    if not whole or not read:
        raise CostError("no timed run")
    whole_s, read_s = statistics.median(whole), statistics.median(read)
    return whole_s, read_s, whole_s - read_s


def measure(deck: Path, runs: int) -> tuple[float, float, float]:
    text = deck.read_text()
    reading = emptied(text)
    whole, read = [], []
    for _ in range(runs):
        whole.append(run_once(deck, text))
        read.append(run_once(deck, reading))
    return split(whole, read)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Model read and transient time of one replay deck a configuration.")
    parser.add_argument("configs", nargs="*", default=list(CONFIGS), help="configuration names (default: all)")
    parser.add_argument("--runs", type=int, default=RUNS, help=f"runs of each deck (default {RUNS})")
    parser.add_argument("--root", type=Path, default=Path("."), help="project root")
    args = parser.parse_args(argv)
    if args.runs < 1:
        parser.error(f"--runs must be at least 1, not {args.runs}")

    print("| configuration | deck | whole run | model read | transient |")
    print("|---|---|---|---|---|")
    try:
        for config in args.configs:
            deck = first_deck(args.root, config)
            whole, read, transient = measure(deck, args.runs)
            where = deck.relative_to(args.root / "build" / "signoff" / config / "spec")
            print(f"| `{config}.toml` | `{where}` | {whole:.2f} s | {read:.2f} s | {transient:.2f} s |")
    except CostError as error:
        print(f"replay_cost: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
