# ----------------------------------------------------------------------------
# ngspice.py: run one deck in batch mode in its folder
# ----------------------------------------------------------------------------

import functools
import hashlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .kit import Kit, models_hash, section_text

STARTUP = """\
* siqra start-up file
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

VERSION_LINES = re.compile(r"(ngspice-\S+|Compiled with .*|Creation Date: .*)")
HEADER_LINE   = re.compile(r"^\*\s*(ngspice|models):\s*(.*?)\s*$")


class SimulationError(RuntimeError):
    pass


class DeckRefused(SimulationError):
    pass


@functools.cache
def version(binary: str = "ngspice") -> str:
    path = shutil.which(binary)
    if not path:
        raise SimulationError(f"{binary} not found on PATH; install ngspice (apt-get install ngspice)")
    result = subprocess.run([path, "--version"], capture_output=True, text=True)
    found = VERSION_LINES.findall(result.stdout)
    if not found:
        raise SimulationError(f"{binary} --version printed no version line")
    return "; ".join(part.strip() for part in found)


def startup_text(kit: Kit) -> str:
    """The start-up file of a run folder: the common settings, then the kit's compact models, named
    through the kit link so that the text is the same on every machine. The kit's model cards need
    them loaded before the deck is read, or ngspice reports "Unknown model type" and simulates nothing."""
    lines = [f"osdi {KIT_LINK}/{path.relative_to(kit.root)}\n" for path in kit.osdi_files]
    return STARTUP + "".join(lines)


@functools.cache
def deck_models_hash(kit: Kit, process: str) -> str:
    return models_hash(kit.model_library, kit.section(process), startup_text(kit), kit.osdi_files)


def header_lines(kit: Kit, process: str) -> str:
    """The deck's identity lines, which a worker checks before running it."""
    return f"* ngspice: {version()}\n* models: {deck_models_hash(kit, process)}\n"


def deck_sha(deck: str) -> str:
    return hashlib.sha256(deck.encode()).hexdigest()


def read_identity(deck: str) -> dict[str, str]:
    found = {}
    for line in deck.splitlines()[:6]:
        match = HEADER_LINE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def check_identity(deck: str, kit: Kit, process: str) -> None:
    stated = read_identity(deck)
    own    = {"ngspice": version(), "models": deck_models_hash(kit, process)}
    for key, value in own.items():
        if key not in stated:
            raise DeckRefused(f"deck states no {key} line")
        if stated[key] != value:
            raise DeckRefused(f"deck was written for {key} {stated[key]!r}, this worker has {value!r}")


@dataclass
class Run:
    folder: Path
    output: str
    returncode: int


KIT_LINK = "kit"


@functools.cache
def model_lines(kit: Kit, process: str) -> str:
    """The lines of the library's process section, with files named through a link in the run folder.

    ngspice 45 takes about 10 s to read '.lib sky130.lib.spice tt' and about 0.5 s to read the same
    section's lines written into the deck, so decks carry the section's lines. The link keeps the
    deck text equal on every machine.
    """
    folder = kit.model_library.parent.relative_to(kit.root)
    text   = section_text(kit.model_library, kit.section(process), f"{KIT_LINK}/{folder}")
    return f"* .lib {kit.model_library.name} {kit.section(process)}, written out\n{text}\n"


def run_deck(deck: str, folder: Path, kit: Kit, binary: str = "ngspice") -> Run:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(startup_text(kit))
    (folder / "deck.sp").write_text(deck)
    link = folder / KIT_LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(kit.root.resolve(), target_is_directory=True)

    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder.resolve()))
    result = subprocess.run(
        [binary, "-b", "deck.sp"], cwd=folder, env=env,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
    )
    (folder / "ngspice.log").write_text(result.stdout)
    return Run(folder, result.stdout, result.returncode)
