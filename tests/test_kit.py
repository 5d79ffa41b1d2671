# ----------------------------------------------------------------------------
# test_kit.py: supply grid, model section and model hash
# ----------------------------------------------------------------------------

import re
import shutil

import pytest

from siqra import kit as kits
from siqra.kit import KitError

from conftest import CASES

LIBERTY = CASES / "liberty"


# ----------------------------------------------------------------------------
# Supply grid
# ----------------------------------------------------------------------------

def test_grid_of_the_kit_matches_the_file_names(kit):
    grid = kits.supply_grid(kit.liberty_dir)
    named = set()
    for path in kit.liberty_dir.glob("sky130_fd_sc_hd__*.lib"):
        match = re.search(r"_(\d)v(\d\d)", path.name)
        named.add(float(f"{match.group(1)}.{match.group(2)}"))
    assert grid == sorted((v for v in named if v <= 1.80), reverse=True)
    assert grid[0] == 1.80 and grid[-1] == 1.28
    assert len(grid) == 9


def test_grid_of_written_headers_is_distinct_and_stops_at_nominal():
    assert kits.supply_grid(LIBERTY / "good") == [1.80, 1.40, 1.28]


@pytest.mark.parametrize("case, words", [
    ("no_nom_voltage", "no nom_voltage"),
    ("garbled",        "not a number"),
    ("in_cell",        "no nom_voltage"),
])
def test_bad_header_fails_with_the_file_name(case, words):
    with pytest.raises(KitError, match=words) as raised:
        kits.supply_grid(LIBERTY / case)
    assert "sky130_fd_sc_hd__ss_n40C_1v28.lib" in str(raised.value)


@pytest.mark.parametrize("text, fails", [
    ("0.1",     True),
    ("0.10001", False),
    ("10.0",    True),
    ("9.9999",  False),
])
def test_nom_voltage_at_either_end_of_its_range_fails(tmp_path, text, fails):
    header = (LIBERTY / "good" / "sky130_fd_sc_hd__ss_n40C_1v28.lib").read_text()
    path = tmp_path / "sky130_fd_sc_hd__ss_n40C_1v28.lib"
    path.write_text(re.sub(r"nom_voltage : [^;]*;", f"nom_voltage : {text};", header))
    if fails:
        with pytest.raises(KitError, match=r"outside 0\.1 V to 10 V"):
            kits.nom_voltage(path)
    else:
        assert kits.nom_voltage(path) == float(text)


def test_missing_liberty_folder_fails(tmp_path):
    with pytest.raises(KitError, match="Liberty folder not found"):
        kits.supply_grid(tmp_path / "lib")


def test_folder_without_the_nominal_file_fails(tmp_path):
    shutil.copy(LIBERTY / "good" / "sky130_fd_sc_hd__ss_n40C_1v28.lib", tmp_path)
    with pytest.raises(KitError, match="nominal Liberty file missing"):
        kits.supply_grid(tmp_path)


def test_unknown_kit_fails_clearly():
    with pytest.raises(KitError, match="'nokit'"):
        kits.open_kit("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kits.open_kit()


# ----------------------------------------------------------------------------
# Model section and hash
# ----------------------------------------------------------------------------

def small_library(folder):
    (folder / "corner").mkdir(parents=True)
    (folder / "models.lib.spice").write_text(
        "* library\n.lib tt\n.param corner_factor=1\n.include corner/fet.spice\n.endl tt\n"
        ".lib ss\n.include corner/slow.spice\n.endl ss\n")
    (folder / "corner" / "fet.spice").write_text(".include diode.spice\n.model n1 nmos\n")
    (folder / "corner" / "diode.spice").write_text(".model d1 d\n")
    (folder / "corner" / "slow.spice").write_text(".model n1 nmos level=1\n")
    return folder / "models.lib.spice"


def test_section_reaches_nested_includes(tmp_path):
    library = small_library(tmp_path)
    names = [path.name for path in kits.model_files(library, "tt")]
    assert names == ["models.lib.spice", "fet.spice", "diode.spice"]


def test_hash_changes_with_one_model_file_of_a_copied_library(tmp_path):
    library = small_library(tmp_path / "a")
    before = kits.models_hash(library, "tt", "set num_threads=1\n")
    (tmp_path / "a" / "corner" / "diode.spice").write_text(".model d1 d is=1e-15\n")
    assert kits.models_hash(library, "tt", "set num_threads=1\n") != before


def test_hash_ignores_other_sections_files_and_follows_the_startup_file(tmp_path):
    library = small_library(tmp_path / "a")
    before = kits.models_hash(library, "tt", "set num_threads=1\n")
    (tmp_path / "a" / "corner" / "slow.spice").write_text(".model n1 nmos level=3\n")
    assert kits.models_hash(library, "tt", "set num_threads=1\n") == before
    assert kits.models_hash(library, "tt", "set num_threads=2\n") != before


def test_missing_section_and_missing_file_fail(tmp_path):
    library = small_library(tmp_path)
    with pytest.raises(KitError, match="no .lib section 'ff'"):
        kits.model_files(library, "ff")
    (tmp_path / "corner" / "diode.spice").unlink()
    with pytest.raises(KitError, match="model file missing"):
        kits.model_files(library, "tt")


def test_section_text_names_files_from_the_run_folder(tmp_path):
    library = small_library(tmp_path)
    text = kits.section_text(library, "tt", "kit/models")
    assert text.splitlines() == [".param corner_factor=1", '.include "kit/models/corner/fet.spice"']
