# ----------------------------------------------------------------------------
# netlist.py: extracted cell netlists and their transistors
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from .cells import SUPPLIES

EXTRACTED = Path("build/extracted")
PLAIN     = Path("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str

    @property
    def polarity(self) -> str:
        if "pfet" in self.model:
            return "p"
        if "nfet" in self.model:
            return "n"
        raise NetlistError(f"{self.name}: model {self.model} is neither nfet nor pfet")


@dataclass(frozen=True)
class Netlist:
    cell: str
    kind: str
    ports: tuple[str, ...]
    transistors: tuple[Transistor, ...]
    text: str

    @property
    def nets(self) -> set[str]:
        found = set()
        for device in self.transistors:
            found.update((device.drain, device.gate, device.source))
        return found


def parse_subckt(text: str, cell: str, kind: str = "extracted") -> Netlist:
    lines, ports, inside, closed = [], None, False, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)

    devices = []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1] != cell:
                continue
            inside, ports = True, tuple(words[2:])
            continue
        if not inside:
            continue
        if head == ".ends":
            closed = True
            break
        if head.startswith("x") or head.startswith("m"):
            if len(words) < 6:
                raise NetlistError(f"{cell}: device line cut short: {line}")
            drain, gate, source, body, model = words[1:6]
            devices.append(Transistor(words[0], drain, gate, source, body, model))

    if ports is None:
        raise NetlistError(f"{cell}: no .subckt {cell} in the netlist")
    if not closed:
        raise NetlistError(f"{cell}: .subckt has no .ends")
    if not devices:
        raise NetlistError(f"{cell}: .subckt holds no transistor")
    missing = [pin for pin in SUPPLIES if pin not in ports]
    if missing:
        raise NetlistError(f"{cell}: supply ports missing: {', '.join(missing)}")
    return Netlist(cell, kind, ports, tuple(devices), text)


def read_extracted(cell: str, folder: Path = EXTRACTED) -> Netlist:
    path = folder / f"{cell}.spice"
    if not path.is_file():
        raise NetlistError(f"{cell}: no extracted netlist at {path}; run 'make netlists'")
    return parse_subckt(path.read_text(), cell, "extracted")


def read_plain(kit_root: Path, cell: str) -> Netlist:
    """The cell's subcircuit in the kit's plain SPICE, its internal nets written without their '#'."""
    path = kit_root / PLAIN
    if not path.is_file():
        raise NetlistError(f"{cell}: no plain SPICE of the kit at {path}")
    block, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        if inside:
            block.append(line)
            if words[:1] == [".ends"]:
                break
    if not block:
        raise NetlistError(f"{cell}: no .subckt {cell} in {path}")

    # The kit ends internal net names with '#'; the tables and decks write
    # them without it, as the extracted netlists do.
    return parse_subckt("\n".join(block).replace("#", "") + "\n", cell, "plain")


def subckt_text(netlist: Netlist) -> str:
    """The .subckt block alone, as written in the netlist file."""
    keep, inside = [], False
    for line in netlist.text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", netlist.cell]:
            inside = True
        if inside:
            keep.append(line)
            if words and words[0].lower() == ".ends":
                break
    return "\n".join(keep)
