# ----------------------------------------------------------------------------
# conftest.py: shared fixtures of the Siqra tests
# ----------------------------------------------------------------------------

import csv
import fcntl
import os
import shutil
import subprocess
import sys
from pathlib import Path

import jinja2
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

SEARCHED = ("dfxtp_1", "dfxtp_2", "dfxtp_4", "dlxtn_1", "dlxtn_2", "dlxtn_4")


def pytest_collection_modifyitems(items):
    """Tests on the shared node search go to one pytest-xdist process, under --dist loadgroup."""
    for item in items:
        if "node_cache" in getattr(item, "fixturenames", ()):
            item.add_marker(pytest.mark.xdist_group("node_search"))


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(autouse=True)
def own_folders(tmp_path, monkeypatch):
    """The default cache and run folders of the pool in the test's own folder, never the product's build/."""
    from siqra import pool
    monkeypatch.setattr(pool, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(pool, "RUNS", tmp_path / "runs")


@pytest.fixture(scope="session")
def node_cache(tmp_path_factory) -> Path:
    """A cache that holds the node search of the SEARCHED cells, run from empty once for the whole session.

    Under pytest-xdist the first process to get here runs the search while the
    others wait on the lock; they then read every deck from the same cache.
    """
    from siqra import study
    from siqra.kit import open_kit
    from siqra.pool import Cache

    shared = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        shared = shared.parent
    folder = shared / "node_search"
    for name in SEARCHED:
        if not (ROOT / "build" / "extracted" / f"sky130_fd_sc_hd__{name}.spice").is_file():
            pytest.fail(f"build/extracted has no {name} netlist; run make netlists")

    with open(shared / "node_search.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        found = study.find_loops(open_kit(), SEARCHED, 2, Cache(folder / "cache"), runs=folder / "runs")
    failed = [f"{cell}: {entry.error}" for cell, entry in found.items() if entry.error]
    if failed:
        pytest.fail("node search of the shared cache failed: " + "; ".join(failed))
    return folder / "cache"


@pytest.fixture(scope="session")
def committed_loops():
    """Loops of the named study cells as the committed supply table names them, without a node search.

    In CI the node search finds them in make de-table and make nodes;
    test_nodes.py holds this reading equal to the search on the SEARCHED cells.
    """
    from siqra.cells import library_cell
    from siqra.netlist import read_extracted
    from siqra.nodes import Loop, StorageNode
    from siqra.study import CellLoops

    found = {}
    with open(ROOT / "results" / "qcrit_de.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            vector = tuple((pin, int(level)) for pin, level in (one.split("=") for one in row["vector"].split()))
            entry = found.setdefault(row["cell"], {}).setdefault(row["loop"], [vector, {}])
            assert entry[0] == vector, f"{row['cell']} loop {row['loop']} has two hold vectors"
            entry[1][row["role"]] = row["net"]

    def loops(names):
        result = {}
        for name in names:
            spec  = library_cell(name)
            built = []
            for loop, (vector, roles) in found[spec.name].items():
                nodes = tuple(StorageNode(role, net) for role, net in sorted(roles.items()))
                built.append(Loop(spec.name, loop, vector, nodes))
            built.sort(key=lambda one: spec.loops.index(one.name))
            result[spec.name] = CellLoops(spec, read_extracted(spec.name), built)
        return result
    return loops


@pytest.fixture
def searched(node_cache):
    """Loops of the named SEARCHED cells, fresh objects read from the session's node-search cache."""
    from siqra import study
    from siqra.kit import open_kit
    from siqra.pool import Cache

    def loops(names):
        missing = [name for name in names if name.removeprefix("sky130_fd_sc_hd__") not in SEARCHED]
        assert not missing, f"{missing} are not in the shared node search"
        return study.find_loops(open_kit(), names, 1, Cache(node_cache))
    return loops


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


def replay_row(tmp_path: Path, row: dict, options=()) -> tuple[subprocess.CompletedProcess, list[dict]]:
    """The replay script on one table row, with the tt section's own lines and the row's .temp as the header,
    as signoff writes it; the .lib line of the combined library takes about 10 s a run."""
    from siqra.kit import open_kit, section_text
    library = open_kit().model_library
    netlist = ROOT / "build" / "extracted" / f"{row['cell']}.spice"
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist at {netlist}; run make netlists")

    table  = tmp_path / "row.csv"
    header = tmp_path / "header.spice"
    write_table(table, list(row), [row])
    header.write_text(section_text(library, "tt", str(library.parent)) + f'\n.temp {row["temp_c"]}\n')
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD=row["vdd_v"], SIGNOFF_TEMP=row["temp_c"],
                       SIGNOFF_PROCESS="tt", SIGNOFF_CORNER="one row")
    result = subprocess.run([sys.executable, str(ROOT / "replay" / "replay.py"), "--cell", row["cell"],
                             "--table", str(table), "--netlist-kind", "extracted", *options],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    with open(tmp_path / "run" / "replay_de.csv", newline="") as handle:
        return result, list(csv.DictReader(handle))
