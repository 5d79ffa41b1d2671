# ----------------------------------------------------------------------------
# kit.py: process kit paths, supply grid and model hash
# ----------------------------------------------------------------------------

import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT_NAME        = "sky130A"
LIBRARY         = "sky130_fd_sc_hd"
NOMINAL_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# Kit of the SET release (architecture, section 10.1)
SET_KIT_NAME        = "ihp-sg13g2"
SET_LIBRARY         = "sg13g2_stdcell"
SET_NOMINAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
SET_MODEL_LIBRARY   = "cornerMOSlv.lib"
SET_OSDI            = ("psp103.osdi", "psp103_nqs.osdi")
SET_ADDED_SUPPLIES  = (1.14,)

KITS = {KIT_NAME: LIBRARY, SET_KIT_NAME: SET_LIBRARY}


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def library(self) -> str:
        return KITS[self.name]

    @property
    def model_library(self) -> Path:
        if self.name == SET_KIT_NAME:
            return self.root / "libs.tech" / "ngspice" / "models" / SET_MODEL_LIBRARY
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def liberty_dir(self) -> Path:
        return self.root / "libs.ref" / self.library / "lib"

    @property
    def osdi_files(self) -> tuple[Path, ...]:
        """Compact models that the start-up file loads; the sky130 models need none."""
        if self.name == SET_KIT_NAME:
            return tuple(self.root / "libs.tech" / "ngspice" / "osdi" / name for name in SET_OSDI)
        return ()

    def section(self, process: str) -> str:
        """The model library's .lib section of a process corner."""
        return f"mos_{process}" if self.name == SET_KIT_NAME else process


def open_kit(name: str = KIT_NAME, pdk_root: str | None = None) -> Kit:
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the process kits")
    if name not in KITS:
        known = ", ".join(f"{library} of {kit}" for kit, library in KITS.items())
        raise KitError(f"kit {name!r} is not supported; Siqra measures {known}")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name!r} not found at {root}")
    kit = Kit(name, root)
    if not kit.model_library.is_file():
        raise KitError(f"model library missing: {kit.model_library}")
    for path in kit.osdi_files:
        if not path.is_file():
            raise KitError(f"compact model missing: {path}")
    return kit


# ----------------------------------------------------------------------------
# Supply grid
# ----------------------------------------------------------------------------

NOM_VOLTAGE = re.compile(r"^\s*nom_voltage\s*:\s*([^;]*);", re.M)
CELL_START  = re.compile(r"^\s*cell\s*\(", re.M)
HEADER_READ = 1 << 16


def liberty_header(path: Path) -> str:
    with open(path, "r", errors="replace") as handle:
        text = handle.read(HEADER_READ)
    start = CELL_START.search(text)
    return text[: start.start()] if start else text


def nom_voltage(path: Path) -> float:
    match = NOM_VOLTAGE.search(liberty_header(path))
    if not match:
        raise KitError(f"{path.name}: header has no nom_voltage")
    text = match.group(1).strip().strip('"')
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"{path.name}: nom_voltage {text!r} is not a number") from None
    if not 0.1 < value < 10.0:
        raise KitError(f"{path.name}: nom_voltage {value} V is outside 0.1 V to 10 V")
    return value


def supply_grid(liberty_dir: Path, library: str = LIBRARY, nominal_name: str = NOMINAL_LIBERTY,
                pattern: str = "{library}__*.lib") -> list[float]:
    """Distinct nom_voltage values from the nominal corner down to the lowest, highest first."""
    if not liberty_dir.is_dir():
        raise KitError(f"Liberty folder not found: {liberty_dir}")
    files = sorted(liberty_dir.glob(pattern.format(library=library)))
    if not files:
        raise KitError(f"no {library} Liberty files in {liberty_dir}")
    nominal_file = liberty_dir / nominal_name
    if not nominal_file.is_file():
        raise KitError(f"nominal Liberty file missing: {nominal_file}")

    nominal = nom_voltage(nominal_file)
    values  = {round(nom_voltage(path), 4) for path in files}
    return sorted((v for v in values if v <= nominal), reverse=True)


# ----------------------------------------------------------------------------
# Model files and their hash
# ----------------------------------------------------------------------------

LIB_LINE     = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.I)
ENDL_LINE    = re.compile(r"^\s*\.endl\b", re.I)
INCLUDE_LINE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.I)
LIBCALL_LINE = re.compile(r"^\s*\.lib\s+\"?([^\"\s]+)\"?\s+(\S+)\s*$", re.I)


def _section_lines(path: Path, section: str) -> list[str]:
    lines, inside, found = [], False, False
    for line in path.read_text(errors="replace").splitlines():
        if not inside:
            match = LIB_LINE.match(line)
            if match and match.group(1).lower() == section.lower():
                inside, found = True, True
            continue
        if ENDL_LINE.match(line):
            break
        lines.append(line)
    if not found:
        raise KitError(f"{path}: no .lib section {section!r}")
    return lines


def _reach(lines: list[str], folder: Path, seen: list[Path]) -> None:
    for line in lines:
        call = LIBCALL_LINE.match(line)
        if call:
            target = (folder / call.group(1)).resolve()
            if not target.is_file():
                raise KitError(f"model file missing: {target}")
            seen.append(target)
            _reach(_section_lines(target, call.group(2)), target.parent, seen)
            continue
        include = INCLUDE_LINE.match(line)
        if include:
            target = (folder / include.group(1)).resolve()
            if not target.is_file():
                raise KitError(f"model file missing: {target}")
            if target in seen:
                continue
            seen.append(target)
            _reach(target.read_text(errors="replace").splitlines(), target.parent, seen)


def section_text(library: Path, section: str, prefix: str) -> str:
    """The lines of one .lib section, with file names prefixed so that they resolve from a run folder."""
    keep = []
    for line in _section_lines(library, section):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        include = INCLUDE_LINE.match(line)
        call    = LIBCALL_LINE.match(line)
        if include:
            keep.append(f'.include "{prefix}/{include.group(1)}"')
        elif call:
            keep.append(f'.lib "{prefix}/{call.group(1)}" {call.group(2)}')
        else:
            keep.append(stripped)
    return "\n".join(keep)


def model_files(library: Path, section: str) -> list[Path]:
    """Every file that '.lib library section' reaches, the library itself first."""
    seen = [library.resolve()]
    _reach(_section_lines(library, section), library.parent, seen)
    return seen


def models_hash(library: Path, section: str, startup: str, compiled: tuple[Path, ...] = ()) -> str:
    """SHA-256 over the start-up file, every model file that the section reaches and the compact models
    that the start-up file loads."""
    digest = hashlib.sha256()
    digest.update(startup.encode())
    base = library.resolve().parent
    for path in model_files(library, section):
        name = path.relative_to(base) if path.is_relative_to(base) else path.name
        digest.update(str(name).encode())
        digest.update(path.read_bytes())
    for path in compiled:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def set_supply_grid(kit: Kit) -> list[float]:
    """The SET release's supplies: the sg13g2_stdcell headers from the nominal 1.20 V down, and 1.14 V."""
    found = supply_grid(kit.liberty_dir, SET_LIBRARY, SET_NOMINAL_LIBERTY, "{library}_*.lib")
    return sorted({*found, *SET_ADDED_SUPPLIES}, reverse=True)
