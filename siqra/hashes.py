# ----------------------------------------------------------------------------
# hashes.py: deck hashes of committed tables, rendered again
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from . import inject, model, ngspice, plain, sizing, split, strike, study, sweep
from .cells import PREFIX, STUDY_CELLS
from .inject import Switch
from .kit import Kit
from .report import read_records

SIZING_KEYS = ["cell", "role", "state", "strike", "vdd_v", "csn_ff", "switch_w_um", "switch_l_um", "w_pass_ps",
               "deck_sha"]
SC_KEYS     = ["cell", "role", "net", "state", "strike", "vdd_v", "csn_ff", "switch_w_um", "switch_l_um",
               "w_pass_ps", "deck_sha"]
NO_VALUE_KEYS = ["cell", "role", "state", "vdd_v", "reason"]
SWEEP_KEYS    = ["cell", "role", "net", "state", "strike", "vdd_v", "tau_f_ps", "deck_sha"]
POINT_KEYS    = ["cell", "role", "state", "strike", "vdd_v", "tau_f_ps"]
SPLIT_KEYS    = ["cell", "role", "net", "state", "strike", "vdd_v", "w_upset_ps", "q_upset_fc", "deck_sha"]
PLAIN_KEYS    = ["cell", "role", "net", "state", "strike", "netlist", "vdd_v", "deck_sha"]
HASHED_TABLES = ("injector_pass.csv", "sc_sizing.csv", "sc_unserved.csv", "qcrit_sc.csv", "sc_no_value.csv",
                 "qcrit_de.csv", "de_no_value.csv", "qcrit_sweep.csv", "sweep_no_value.csv", "model_training.csv",
                 "model_heldout.csv", "model_no_value.csv", "split_sc.csv", "split_no_value.csv",
                 plain.TABLE_FILE, plain.NO_VALUE_FILE)


class HashError(RuntimeError):
    pass


@dataclass
class Checked:
    table: str
    rows: int
    without: int = 0


def _read(path: Path, columns: list[str]) -> list[tuple[str, dict]]:
    return read_records(path, columns, HashError, what="committed table ")


def _key(where: str, row: dict) -> tuple:
    try:
        return sizing.record_key(where, row)
    except sizing.SizingError as problem:
        raise HashError(str(problem)) from None


def _compare(where: str, what: str, committed: str, deck: str) -> None:
    rendered = ngspice.deck_sha(deck)
    if (committed or "").strip() != rendered:
        raise HashError(f"{where} ({what}): deck hash {committed!r} differs from the deck rendered now, "
                        f"{rendered}; make the table again")


def _rows_by_key(records: list, items: dict, table: str, key=_key,
                 unknown: str = "no measurement that the node search finds now") -> dict:
    """Rows of the checked cells by key; a duplicate or an unknown measurement or point fails."""
    found, cells = {}, {name[0] for name in items}
    for where, row in records:
        found_key = key(where, row)
        if found_key[0] not in cells:
            continue
        if found_key not in items:
            raise HashError(f"{where}: {'/'.join(map(str, found_key))} is {unknown}")
        if found_key in found:
            raise HashError(f"{where}: {'/'.join(map(str, found_key))} is listed twice in {table} (first at "
                            f"{found[found_key][0]})")
        found[found_key] = (where, row)
    return found


def _every(items: dict, *tables: tuple[str, dict]) -> None:
    for key, item in items.items():
        if not any(key in rows for _, rows in tables):
            names = " or ".join(name for name, _ in tables)
            raise HashError(f"{item.label}: a measurement of the grid has no row in {names}")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def check_passes(kit: Kit, supplies, folder: Path, process: str = "tt") -> Checked:
    """Every W_pass row, listed candidate or refined width, rendered again; each candidate of the grid has one."""
    identity, models = ngspice.header_lines(kit, process), ngspice.model_lines(kit, process)
    try:
        passes = sizing.read_passes(folder)
    except sizing.SizingError as problem:
        raise HashError(str(problem)) from None
    path, grid = folder / "injector_pass.csv", {f"{vdd:.2f}": vdd for vdd in supplies}
    for (injection, vdd, width, length), found in passes.items():
        if vdd not in grid:
            raise HashError(f"{found.where}: {injection} {width:g}/{length:g} um at {vdd} V is off the supply grid")
    for vdd in supplies:
        for injection in ("nmos", "pmos"):
            for switch in inject.candidates(injection):
                if sizing.pass_key(injection, vdd, switch) not in passes:
                    raise HashError(f"{path}: W_pass of {injection} {switch.text} um at {vdd:.2f} V has no row")
    for (injection, vdd, width, length), found in passes.items():
        switch = Switch(injection, width, length)
        deck = inject.render_pass(switch, grid[vdd], identity, models, process)
        _compare(found.where, f"W_pass {injection} {switch.text} um {vdd} V", found.deck_sha, deck)
    return Checked(path.name, len(passes))


def committed_sizing(folder: Path) -> tuple[dict, dict]:
    try:
        return sizing.read_adopted(folder)
    except sizing.SizingError as problem:
        raise HashError(str(problem)) from None


def check_sizing(kit: Kit, items: dict, folder: Path, process: str = "tt") -> Checked:
    identity, models = ngspice.header_lines(kit, process), ngspice.model_lines(kit, process)
    adopted, unserved = committed_sizing(folder)
    path  = folder / "sc_sizing.csv"
    rows  = _rows_by_key(_read(path, SIZING_KEYS), items, path.name)
    other = {key: None for key in unserved if key in items}
    _every(items, (path.name, rows), ("sc_unserved.csv", other))
    fine_step = inject.T_STEP_PS * inject.RECOMPUTE_SHARE
    for key, (where, row) in rows.items():
        item, size = items[key], adopted[key]
        deck = inject.render_size(item.entry.netlist, item.entry.spec, item.one, strike.Conditions(vdd=item.vdd),
                                  identity, models, size.switch, size.csn_ff, size.w_pass_ps, fine_step)
        _compare(where, f"sizing recompute of {item.label}", row["deck_sha"], deck)
    return Checked(path.name, len(rows), len(other))


def check_table(kit: Kit, items: dict, folder: Path) -> Checked:
    adopted, _ = committed_sizing(folder)
    path      = folder / "qcrit_sc.csv"
    rows      = _rows_by_key(_read(path, SC_KEYS), items, path.name)
    no_value  = _rows_by_key(_read(folder / "sc_no_value.csv", NO_VALUE_KEYS), items, "sc_no_value.csv")
    both = sorted(set(rows) & set(no_value))
    if both:
        raise HashError(f"{no_value[both[0]][0]}: {'/'.join(map(str, both[0]))} has a row in qcrit_sc.csv too")
    _every(items, (path.name, rows), ("sc_no_value.csv", no_value))
    for key, (where, row) in rows.items():
        item, size = items[key], adopted.get(key)
        if size is None:
            raise HashError(f"{where}: {item.label} has no committed size in sc_sizing.csv")
        if (row["net"] or "").strip() != item.one.node.net:
            raise HashError(f"{where}: net {row['net']!r} of {item.label} is {item.one.node.net} in the node "
                            f"search")
        written = (row["csn_ff"], row["switch_w_um"], row["switch_l_um"], row["w_pass_ps"])
        if written != (f"{size.csn_ff:g}", f"{size.switch.width_um:g}", f"{size.switch.length_um:g}",
                       f"{size.w_pass_ps:.3f}"):
            raise HashError(f"{where}: C_SN, switch or W_pass of {item.label} differs from the committed sizing")
        deck = study.search_job(kit, item, size).deck
        _compare(where, f"switched-capacitor search of {item.label}", row["deck_sha"], deck)
    return Checked(path.name, len(rows), len(no_value))


def _on_grid(where: str, row: dict, column: str, grid, unit: str) -> float:
    try:
        value = float(row[column])
    except (TypeError, ValueError):
        raise HashError(f"{where}: {column} {row[column]!r} is not a number") from None
    for point in grid:
        if abs(value - point) < 1e-9:
            return point
    raise HashError(f"{where}: {column} {value:g} {unit} is not on the sweep grid")


def point_key(where: str, row: dict) -> tuple:
    """Measurement key of a sweep row with its supply and fall time on the sweep grid."""
    if (row.get("role") or "").strip() == "*":
        raise HashError(f"{where}: {row.get('cell')} has no sweep point: {row.get('reason')}")
    _on_grid(where, row, "vdd_v", sweep.SUPPLIES, "V")
    return _key(where, row) + (_on_grid(where, row, "tau_f_ps", sweep.FALL_TIMES_PS, "ps"),)


def check_sweep(kit: Kit, loops: dict, folder: Path) -> Checked:
    """Every sweep row's deck rendered again; the 5 ps rows are the supply table's own rows."""
    points = {}
    for item in sizing.measurements(loops, sweep.SUPPLIES):
        for tau in sweep.FALL_TIMES_PS:
            points[item.key + (tau,)] = (item, strike.Conditions(vdd=item.vdd, tau_f_ps=tau))
    path     = folder / sweep.SWEEP_FILE
    rows     = _rows_by_key(_read(path, study.DE_COLUMNS), points, path.name, point_key)
    no_value = _rows_by_key(_read(folder / sweep.NO_VALUE_FILE, POINT_KEYS + ["reason"]), points,
                            sweep.NO_VALUE_FILE, point_key)
    both = sorted(set(rows) & set(no_value))
    if both:
        raise HashError(f"{no_value[both[0]][0]}: {'/'.join(map(str, both[0]))} has a row in {path.name} too")
    for key, (item, _) in points.items():
        if key not in rows and key not in no_value:
            raise HashError(f"{item.label} at {key[4]:g} ps: a point of the sweep has no row in {path.name} or "
                            f"{sweep.NO_VALUE_FILE}")

    # supply table at the sweep's first fall time
    supply = _committed(folder / "qcrit_de.csv", study.DE_COLUMNS, _key)
    first  = sweep.FALL_TIMES_PS[0]
    for key, (where, row) in no_value.items():
        if key[4] == first and key[:4] in supply:
            raise HashError(f"{where}: the {first:g} ps point of {points[key][0].label} is listed without a value, "
                            f"but qcrit_de.csv has it ({supply[key[:4]][0]})")
    for key, (where, row) in rows.items():
        item, at = points[key]
        written = tuple((row[column] or "").strip() for column in ("net", "loop", "strike"))
        if written != (item.one.node.net, item.one.loop.name, item.one.strike):
            raise HashError(f"{where}: net, loop and strike {', '.join(written)} of {item.label} are "
                            f"{item.one.node.net}, {item.one.loop.name}, {item.one.strike} in the node search")
        deck = study.strike_job(kit, item.entry, item.one, at).deck
        _compare(where, f"sweep bisection of {item.label} at {key[4]:g} ps", row["deck_sha"], deck)
        if key[4] == first:
            other = supply.get(key[:4])
            if other is None or any(other[1][column] != row[column] for column in study.DE_COLUMNS):
                raise HashError(f"{where}: the {first:g} ps row of {item.label} differs from its row in "
                                f"qcrit_de.csv{f' ({other[0]})' if other else ''}")
    return Checked(path.name, len(rows), len(no_value))


# ----------------------------------------------------------------------------
# Training and held-out tables of the model
# ----------------------------------------------------------------------------

MEASURED = ["qcrit_fc", "q_low_fc", "q_high_fc", "q_delivered_fc", "v_extreme_v", "beyond_rail_v", "marked"]


def _number(where: str, row: dict, column: str) -> float:
    try:
        return model.number(where, row, column)
    except model.ModelError as problem:
        raise HashError(str(problem)) from None


def model_key(where: str, row: dict) -> tuple:
    """Key of a model row: family, role, state and the point (drive, load, supply, temperature, tau_f)."""
    family = (row.get("family") or "").strip()
    state  = (row.get("state") or "").strip()
    if state not in ("0", "1"):
        raise HashError(f"{where}: state {state!r} is neither 0 nor 1")
    drive = _number(where, row, "drive")
    if drive != int(drive):
        raise HashError(f"{where}: drive {row['drive']!r} is not a whole number")
    cell = (row.get("cell") or "").strip()
    if cell != f"{PREFIX}{family}_{int(drive)}":
        raise HashError(f"{where}: cell {cell!r} is not drive {int(drive)} of family {family!r}")
    return (family, (row.get("role") or "").strip(), int(state), int(drive), _number(where, row, "load_ff"),
            round(_number(where, row, "vdd_v"), 3), _number(where, row, "temp_c"), _number(where, row, "tau_f_ps"))


def point_of(item) -> tuple:
    return (item.family, item.one.node.role, item.one.state) + model.point_of(item.point)


def _text(key: tuple) -> str:
    family, role, state, drive, load, vdd, temp, tau = key
    return f"{family}_{drive} {role} state {state} at {load:g} fF, {vdd:.3f} V, {temp:g} C, {tau:g} ps"


def _by_sha(folder: Path) -> dict:
    """Measured columns of the supply table's and the sweep's rows, by deck hash."""
    found = {}
    for name in ("qcrit_de.csv", sweep.SWEEP_FILE):
        for where, row in _read(folder / name, study.DE_COLUMNS):
            found[(row["deck_sha"] or "").strip()] = (where, row)
    return found


def _unvalued(folder: Path) -> dict:
    """Measurements and sweep points that the supply table and the sweep list without a value."""
    found = {}
    for where, row in _read(folder / "de_no_value.csv", NO_VALUE_KEYS):
        if (row.get("role") or "").strip() != "*":
            found[("supply",) + _key(where, row)] = where
    for where, row in _read(folder / sweep.NO_VALUE_FILE, POINT_KEYS + ["reason"]):
        found[("sweep",) + point_key(where, row)] = where
    return found


def _on(value: float, grid) -> bool:
    return any(abs(value - one) < 1e-9 for one in grid)


def _same_deck(item, supplies) -> tuple | None:
    """The key of the supply-table or sweep point whose deck a model point shares, if it shares one."""
    point, cell = item.point, item.entry.spec.name
    if cell not in STUDY_CELLS or (point.load_ff, point.temp_c) != (strike.LOAD_FF, 25.0):
        return None
    measurement = (cell, item.one.node.role, item.one.state, f"{point.vdd:.2f}")
    if point.tau_f_ps == strike.TAU_F_PS:
        return ("supply",) + measurement if _on(point.vdd, supplies) else None
    on_grid = _on(point.vdd, sweep.SUPPLIES)
    return ("sweep",) + measurement + (point.tau_f_ps,) if on_grid and point.tau_f_ps in sweep.FALL_TIMES_PS else None


def check_model(kit: Kit, loops: dict, supplies, folder: Path, families) -> list[Checked]:
    """Every point of the families' designs in exactly one model table; each row's deck rendered again and held
    to its hash, and its measured columns held equal to any supply-table or sweep row of the same deck."""
    if not families:
        raise HashError("no family named for the model tables' check")
    planned  = {point_of(item): item for item in study.model_points(loops, families, supplies)}
    tables   = {}
    unknown  = "no point of the design of its family and node"
    for kind, name in study.MODEL_FILES.items():
        tables[kind] = _rows_by_key(_read(folder / name, study.MODEL_COLUMNS), planned, name, model_key, unknown)
    no_value = _rows_by_key(_read(folder / study.MODEL_NO_VALUE_FILE, study.MODEL_NO_VALUE_COLUMNS), planned,
                            study.MODEL_NO_VALUE_FILE, model_key, unknown)

    # one table a point, the table of its set
    owners = {}
    for name, rows in [(study.MODEL_FILES[kind], tables[kind]) for kind in tables] + \
            [(study.MODEL_NO_VALUE_FILE, no_value)]:
        for key, (where, _) in rows.items():
            if key in owners:
                raise HashError(f"{where}: {_text(key)} is in {owners[key]} too")
            owners[key] = name
    for key, item in planned.items():
        if key not in owners:
            raise HashError(f"{_text(key)}: a {item.kind} point of the design has no row in "
                            f"{study.MODEL_FILES[item.kind]} or {study.MODEL_NO_VALUE_FILE}")
        if owners[key] not in (study.MODEL_FILES[item.kind], study.MODEL_NO_VALUE_FILE):
            raise HashError(f"{_text(key)}: a {item.kind} point is written to {owners[key]}")
    for key, (where, row) in no_value.items():
        if (row["set"] or "").strip() != planned[key].kind:
            raise HashError(f"{where}: set {row['set']!r} of {_text(key)} is {planned[key].kind} in the design")

    # decks, and the rows that the supply table or the sweep also holds
    shared, unvalued = _by_sha(folder), _unvalued(folder)
    columns = ("net", "partner_net", "loop", "strike", "vector", "design")
    for kind, rows in tables.items():
        for key, (where, row) in rows.items():
            item    = planned[key]
            written = tuple((row[column] or "").strip() for column in columns)
            wanted  = (item.one.node.net, item.one.partner.net, item.one.loop.name, item.one.strike,
                       item.one.loop.vector_text, item.origin)
            if written != wanted:
                raise HashError(f"{where}: {', '.join(columns)} {' / '.join(written)} of {_text(key)} are "
                                f"{' / '.join(wanted)} in the node search and the design")
            try:
                model.check_measured(where, row)
            except model.ModelError as problem:
                raise HashError(str(problem)) from None
            other = unvalued.get(_same_deck(item, supplies))
            if other:
                raise HashError(f"{where}: {_text(key)} has a value, but {other} lists the same deck without one")
            deck = study.model_job(kit, item).deck
            _compare(where, f"model bisection of {_text(key)}", row["deck_sha"], deck)
            if row["deck_sha"].strip() in shared:
                other_where, other = shared[row["deck_sha"].strip()]
                differing = [column for column in MEASURED if other[column] != row[column]]
                if differing:
                    raise HashError(f"{where}: {', '.join(differing)} of {_text(key)} differ from {other_where}, "
                                    f"a row of the same deck")
    for key, (where, row) in no_value.items():
        sha = study.model_job(kit, planned[key]).sha
        if sha in shared:
            raise HashError(f"{where}: {_text(key)} is listed without a value, but {shared[sha][0]} holds a value "
                            f"from the same deck")
    return [Checked(study.MODEL_FILES[kind], len(rows), sum(planned[key].kind == kind for key in no_value))
            for kind, rows in tables.items()]


def _partition(planned: dict, rows: dict, no_value: dict, table: str, listed: str, name) -> None:
    """Each planned key stands in exactly one of the table and its list without a value."""
    both = sorted(set(rows) & set(no_value))
    if both:
        raise HashError(f"{no_value[both[0]][0]}: {'/'.join(map(str, both[0]))} has a row in {table} too")
    missing = sorted(set(planned) - set(rows) - set(no_value))
    if missing:
        raise HashError(f"{name(missing[0])} has no row in {table} or {listed}")


def check_split(kit: Kit, loops: dict, folder: Path) -> Checked:
    """Every split row's deck rendered again from its committed switched-capacitor row; each such row at the
    split's supplies is split or listed without factors."""
    try:
        planned = {one.item.key: one for one in split.plan(loops, folder)}
    except (split.SplitError, sizing.SizingError) as problem:
        raise HashError(str(problem)) from None
    path     = folder / split.SPLIT_FILE
    rows     = _rows_by_key(_read(path, SPLIT_KEYS), planned, path.name,
                            unknown="no switched-capacitor row with a value at the split's supplies")
    no_value = _rows_by_key(_read(folder / split.NO_VALUE_FILE, NO_VALUE_KEYS), planned, split.NO_VALUE_FILE,
                            unknown="no switched-capacitor row with a value at the split's supplies")
    _partition(planned, rows, no_value, path.name, split.NO_VALUE_FILE,
               lambda key: f"{planned[key].item.label}: a switched-capacitor row at the split's supplies")
    for key, (where, row) in rows.items():
        one = planned[key]
        for column in ("net", "w_upset_ps", "q_upset_fc"):
            if (row[column] or "").strip() != one.sc[column].strip():
                raise HashError(f"{where}: {column} {row[column]!r} of {one.item.label} differs from qcrit_sc.csv")
        deck = split.split_job(kit, one.item, one.size, one.sc).deck
        _compare(where, f"split of {one.item.label}", row["deck_sha"], deck)
    return Checked(path.name, len(rows), len(no_value))


def check_plain(kit: Kit, loops: dict, folder: Path) -> Checked:
    """Every row of the plain table rendered again from the plain netlists' node search; every node, state and
    supply of the plain scope stands in the table or among the rows without a value."""
    planned = {(spec.name, one.node.role, one.state, f"{at.vdd:.2f}"): (one, job)
               for spec, one, at, job in study.strike_jobs(kit, loops, plain.SUPPLIES)}
    path     = folder / plain.TABLE_FILE
    rows     = _rows_by_key(_read(path, PLAIN_KEYS), planned, path.name)
    no_value = _rows_by_key(_read(folder / plain.NO_VALUE_FILE, NO_VALUE_KEYS), planned, plain.NO_VALUE_FILE)
    _partition(planned, rows, no_value, path.name, plain.NO_VALUE_FILE,
               lambda key: f"{'/'.join(map(str, key))}: a node of the plain scope")
    for key, (where, row) in rows.items():
        one, job = planned[key]
        if (row["netlist"] or "").strip() != "plain":
            raise HashError(f"{where}: netlist {row['netlist']!r} in the plain table")
        if (row["net"] or "").strip() != one.node.net:
            raise HashError(f"{where}: net {row['net']!r} of {job.label} is {one.node.net} in the node search")
        _compare(where, f"plain bisection of {job.label}", row["deck_sha"], job.deck)
    return Checked(path.name, len(rows), len(no_value))


def require_tables(folder: Path) -> None:
    """Every committed table that the check reads is there; run before the node search."""
    for name in HASHED_TABLES:
        if not (folder / name).is_file():
            raise HashError(f"committed table {folder / name} is missing")


def check(kit: Kit, loops: dict, supplies, folder: Path, families) -> list[Checked]:
    """Every deck behind the committed whole-grid tables, rendered again and held to its row's hash.

    loops holds every drive of the named families; the supply-grid tables use the study cells among them.
    """
    cells = {name: entry for name, entry in loops.items() if name in STUDY_CELLS}
    items = {item.key: item for item in sizing.measurements(cells, supplies)}
    return [check_passes(kit, supplies, folder), check_sizing(kit, items, folder), check_table(kit, items, folder),
            check_sweep(kit, cells, folder), check_split(kit, cells, folder)] + \
        check_model(kit, loops, supplies, folder, families)


# ----------------------------------------------------------------------------
# Sample against the whole table
# ----------------------------------------------------------------------------

def _committed(path: Path, columns: list[str], key) -> dict:
    """Committed rows by key; a key written twice fails."""
    committed = {}
    for where, row in _read(path, columns):
        found = key(where, row)
        if found in committed:
            raise HashError(f"{where}: {'/'.join(map(str, found))} is written twice (first at {committed[found][0]})")
        committed[found] = (where, row)
    return committed


def _held_equal(where: str, row: dict, key: tuple, committed: dict, path: Path) -> None:
    if key not in committed:
        raise HashError(f"{where}: {'/'.join(map(str, key))} has no row in {path}")
    other_where, other = committed[key]
    if other != row:
        differing = [column for column in row if other.get(column) != row[column]]
        raise HashError(f"{where}: differs from {other_where} in {', '.join(differing)}")


def compare_sample(sample: Path, whole: Path) -> int:
    """Each rebuilt sample row, with or without a value, must equal the committed whole-table row."""
    counted = 0
    for name, columns in (("qcrit_sc.csv", SC_KEYS), ("sc_no_value.csv", NO_VALUE_KEYS)):
        committed = _committed(whole / name, columns, _key)
        for where, row in _read(sample / name, columns):
            _held_equal(where, row, _key(where, row), committed, whole / name)
            counted += 1
    return counted


def _compare_planned(sample: Path, whole: Path, points: tuple[str, list[str]], files: list, key, text) -> int:
    """Each point that a sample planned has one rebuilt row, equal to the committed row of its keys in the
    same file; points is the plan's file and columns, files the tables' names and columns."""
    planned = {}
    for where, row in _read(sample / points[0], points[1]):
        found = key(where, row)
        if found in planned:
            raise HashError(f"{where}: {text(found)} is planned twice (first at {planned[found]})")
        planned[found] = where
    if not planned:
        raise HashError(f"{sample / points[0]} plans no point")
    counted = {}
    for name, columns in files:
        committed = _committed(whole / name, columns, key)
        for where, row in _read(sample / name, columns):
            found = key(where, row)
            if found not in planned:
                raise HashError(f"{where}: {text(found)} is no point that the sample planned")
            if found in counted:
                raise HashError(f"{where}: {text(found)} is written twice (first at {counted[found]})")
            _held_equal(where, row, found, committed, whole / name)
            counted[found] = where
    left = sorted(set(planned) - set(counted))
    if left:
        raise HashError(f"{planned[left[0]]}: {text(left[0])} was planned but has no rebuilt row")
    return len(counted)


def compare_sweep(sample: Path, whole: Path) -> int:
    """Each point that the sweep sample planned has one rebuilt row, equal to the committed row of its keys."""
    files = [(sweep.SWEEP_FILE, study.DE_COLUMNS), (sweep.NO_VALUE_FILE, sweep.NO_VALUE_COLUMNS)]
    return _compare_planned(sample, whole, ("points.csv", POINT_KEYS), files, point_key,
                            lambda key: "/".join(map(str, key)))


def compare_model(sample: Path, whole: Path) -> int:
    """Each point that the model sample planned has one rebuilt row, equal to the committed row of its keys
    in the same file."""
    files = [(name, study.MODEL_COLUMNS) for name in study.MODEL_FILES.values()] + \
        [(study.MODEL_NO_VALUE_FILE, study.MODEL_NO_VALUE_COLUMNS)]
    return _compare_planned(sample, whole, (study.MODEL_POINTS_FILE, study.MODEL_POINT_COLUMNS), files,
                            model_key, _text)


def split_key(where: str, row: dict) -> tuple:
    """Measurement key of a split row, with its supply one of the split's."""
    _on_grid(where, row, "vdd_v", split.SUPPLIES, "V")
    return _key(where, row)


def compare_split(sample: Path, whole: Path) -> int:
    """Each row that the split sample planned has one rebuilt row, equal to the committed row of its keys."""
    files = [(split.SPLIT_FILE, split.SPLIT_COLUMNS), (split.NO_VALUE_FILE, NO_VALUE_KEYS)]
    return _compare_planned(sample, whole, (split.POINTS_FILE, split.POINT_COLUMNS), files, split_key,
                            lambda key: "/".join(map(str, key)))
