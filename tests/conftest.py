# ----------------------------------------------------------------------------
# conftest.py: shared fixtures of the Siqra tests
# ----------------------------------------------------------------------------

import csv
import shutil
from pathlib import Path

import jinja2
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture
def kit():
    from siqra.kit import open_kit
    return open_kit()


@pytest.fixture
def extracted():
    """The study's netlists; they come from make netlists, and their absence fails the test."""
    folder = ROOT / "build" / "extracted"
    if not (folder / "sky130_fd_sc_hd__dfxtp_1.spice").is_file():
        pytest.fail("build/extracted has no dfxtp_1 netlist; run make netlists")
    return folder


@pytest.fixture
def cache(tmp_path):
    from siqra.pool import Cache
    return Cache(tmp_path / "cache")


def changed_templates(tmp_path: Path, name: str):
    """A Jinja2 environment over a copy of the deck templates with one character added to one template."""
    decks = tmp_path / "decks"
    shutil.copytree(ROOT / "siqra" / "decks", decks)
    template = decks / name
    template.write_text(template.read_text() + "*")
    return jinja2.Environment(loader=jinja2.FileSystemLoader(decks), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=False)


def write_table(path: Path, columns: list[str], records) -> Path:
    """A CSV table of the given columns; keys of a record outside them are left out."""
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n", extrasaction="ignore")
        writer.writeheader()
        writer.writerows(records)
    return path
