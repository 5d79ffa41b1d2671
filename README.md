# Siqra

Siqra measures the critical charge (Qcrit) of the storage nodes of sky130_fd_sc_hd registers with ngspice, from the nominal 1.80 V down to the lowest supply that the kit characterises. This release measures Qcrit with the double-exponential current source on every storage node of the six study cells, in both stored states, at the nine supplies of the kit's grid: 360 measurements, each played back in ngspice by the sign-off.

## 1. Set-up

Two commands do all set-up on a fresh machine, from the repository's root:

    make study    # runs the full study
    make test     # passes the tests

Each command installs ngspice and Magic with apt-get when they are missing, creates `.venv` with the Python packages, and extracts the cell netlists when `build/extracted/` has none. The project needs these tools:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; `signoff extract` writes the netlists and `signoff run signoff/qcrit.toml` plays every written row back |
| ngspice | every measurement and every replay |
| Magic | extraction, run by `signoff extract` |
| the sky130A kit under `$PDK_ROOT` | device models, layouts and the Liberty headers of the supply grid |
| Python 3.11 or newer | the `siqra` package and the replay script |

Only the last line `SIGNOFF PASS` of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which lists every part of the specification not built or not met yet.

## 2. Commands

The commands below run from the repository's root.

| command | does |
|---|---|
| `make netlists` | extracts the 16 cells of `signoff/qcrit.toml` with capacitance into `build/extracted/` |
| `make de-table` | the double-exponential table of the six cells over the supply grid into `build/study/full/`, then holds `signoff/pending` against its measurements without a value |
| `make study` | `make de-table`, then the node report `results/nodes.md` |
| `.venv/bin/python -m siqra strike --cell dfxtp_1 --role slave.q --state 1 --vdd 1.28` | one bisection, with its bracket and the struck node's extreme voltage |
| `.venv/bin/python -m siqra study --cells dfxtp_1` | the table of some cells only (the fault builds use it) |
| `.venv/bin/python -m siqra pending` | prints `signoff/pending` and checks it |
| `bash .ci/run` | CI: set-up, tests, netlists, the whole table, `signoff run`, the pending list |

`--workers N` (default 2) sets how many ngspice runs go at once; each run uses one thread. A progress bar shows jobs done, cached and failed. Results are cached in `build/cache/` under the SHA-256 of the deck text, so a study resumes where it stopped.

## 3. Method

The method is given in full in the architecture document; this section states what the code does.

1. **Supply grid.** Every distinct `nom_voltage` of the kit's hd Liberty headers from 1.80 V down: 1.80, 1.76, 1.65, 1.60, 1.56, 1.44, 1.40, 1.35 and 1.28 V. Only headers are read.
2. **Node search.** For each input vector, one operating point solves two copies of the cell for each net, one held low and one held high by `.nodeset`. Loops are the bistable nets on a cycle of conducting stages; followers and nets behind on pass gates are left out. The result is `results/nodes.md`.
3. **Stored state.** `.ic` sets the loop's two nodes at the hold vector, and every other node starts at its DC operating point. This stands for a state held long enough for the nodes between stacked off and on devices to reach leakage equilibrium (section 4.4 gives the difference to a state written just before the strike).
4. **Strike.** The current of eq. (1) of the switched-capacitor paper (tau_r 50 fs, tau_f 5 ps) is drawn out of a node at VDD (NMOS drains) or driven into a node at 0 V (PMOS drains), through a 0 V sense source. An idle PWL source forces time points every 25 fs for 0.3 ps and every tau_f/10 out to 5 tau_f. A run whose delivered charge is more than 0.5% off voids the measurement.
5. **Bisection.** In one ngspice process: 0.05 fC must hold, then 13 halvings in log space between 0.05 fC and 1000 fC. The upper end, 1000 fC, is simulated only when no halving upset, and must then upset; so the final bracket's upper end is always a simulated upset. The final bracket ratio is below 1.0012. Qcrit is the geometric mean of the final bracket, written to four significant digits with both bracket ends. A transient that stops short of its end is an error with its own message, never a verdict.
6. **Extreme voltage.** Each row carries the struck node's least voltage (NMOS-drain strike) or greatest voltage (PMOS-drain strike) over the run at the upsetting end of the final bracket, and how far that lies beyond the rail on the strike's side. A node that flips without leaving the rails has its flipped level as its extreme, so the distance reads 0. A row whose node went more than 0.6 V beyond a rail is marked, since no collected charge holds a drain junction that far in forward bias; the ideal source is least trustworthy there.
7. **Verdict.** From the last VDD/2 crossing of both loop nodes, which must lie 1 ns before the end with both nodes within 10% of VDD of a rail; otherwise the stop time doubles from 2 ns, four times at most, and then the run is unsettled, which gives no value.
8. **Load.** 5 fF on the data output.

Decks carry the lines of the kit's `.lib tt` section rather than the `.lib` line itself; in runs here on 2026-12-20, ngspice 45 took about 10 s to read the `.lib` form and about 0.5 s to read the same files included directly (design review, finding P.2).

## 4. Results

The figures of this section come from `make de-table` as run by `.ci/run` on a clean clone on 2026-12-20 at commit d8e2a6e, with an empty HOME and two workers. The committed tables are in `results/`, and `signoff run` holds each of them equal to the one that run rebuilt.

### 4.1 Least Qcrit of each cell

The least Qcrit over every node, state and strike type of each cell (`results/worst_node_de.csv`) is given in fC in the following table. Every measurement of the grid has a value, so no node is left out of the least.

| VDD (V) | dfxtp_1 | dfrtp_4 | dlxtn_1 | sdfxtp_1 | edfxtp_1 | dlclkp_1 |
|---|---|---|---|---|---|---|
| 1.80 | 7.101 | 7.889 | 7.007 | 6.990 | 7.041 | 7.170 |
| 1.76 | 6.940 | 7.663 | 6.840 | 6.823 | 6.873 | 7.007 |
| 1.65 | 6.478 | 7.058 | 6.384 | 6.369 | 6.408 | 6.556 |
| 1.60 | 6.262 | 6.790 | 6.172 | 6.164 | 6.194 | 6.354 |
| 1.56 | 6.098 | 6.572 | 6.010 | 5.995 | 6.024 | 6.187 |
| 1.44 | 5.589 | 5.923 | 5.502 | 5.489 | 5.509 | 5.692 |
| 1.40 | 5.416 | 5.712 | 5.332 | 5.326 | 5.338 | 5.522 |
| 1.35 | 5.205 | 5.449 | 5.123 | 5.117 | 5.123 | 5.313 |
| 1.28 | 4.905 | 5.080 | 4.829 | 4.823 | 4.823 | 5.025 |

The node that gives the least is the same at every supply for each cell, as the following table shows.

| cell | node | stored | strike |
|---|---|---|---|
| dfxtp_1 | slave.q (a_891_413) | 1 | nmos |
| dfrtp_4 | master.qb (a_543_47) | 0 | pmos |
| dlxtn_1 | latch.q (a_560_47) | 1 | nmos |
| sdfxtp_1 | slave.q (a_1349_413) | 1 | nmos |
| edfxtp_1 | master.qb (a_986_413) | 1 | nmos |
| dlclkp_1 | latch.qb (a_476_413) | 1 | nmos |

### 4.2 Least Qcrit of each strike type

The least Qcrit over the six cells for each supply and strike type (`results/least_qcrit_de.csv`) is given in the following table. Where two nodes give the same written value, both are named.

| VDD (V) | NMOS-drain strike | Qcrit (fC) | PMOS-drain strike | Qcrit (fC) |
|---|---|---|---|---|
| 1.80 | sdfxtp_1 slave.q | 6.990 | edfxtp_1 master.qb | 7.784 |
| 1.76 | sdfxtp_1 slave.q | 6.823 | edfxtp_1 master.qb | 7.580 |
| 1.65 | sdfxtp_1 slave.q | 6.369 | edfxtp_1 master.qb | 7.007 |
| 1.60 | sdfxtp_1 slave.q | 6.164 | edfxtp_1 master.qb | 6.741 |
| 1.56 | sdfxtp_1 slave.q | 5.995 | edfxtp_1 master.qb | 6.533 |
| 1.44 | sdfxtp_1 slave.q | 5.489 | dfxtp_1 and sdfxtp_1 master.qb | 5.895 |
| 1.40 | sdfxtp_1 slave.q | 5.326 | dfxtp_1 master.qb | 5.678 |
| 1.35 | sdfxtp_1 slave.q | 5.117 | dfxtp_1 and sdfxtp_1 master.qb | 5.410 |
| 1.28 | sdfxtp_1 slave.q and edfxtp_1 master.qb | 4.823 | dfxtp_1 and sdfxtp_1 master.qb | 5.037 |

### 4.3 Strikes beyond the rails

Of the 360 rows, 161 are marked: the struck node went more than 0.6 V beyond a rail at the upsetting charge (81 NMOS-drain and 80 PMOS-drain strikes), by 0.61 V to 8.69 V. The marked rows are, at every supply, both strikes on the nodes that a loop's strong forward stage drives (master.q and slave.qb of dfxtp_1 and sdfxtp_1, master.q of dfrtp_4 and edfxtp_1, latch.qb of dlxtn_1, latch.q of dlclkp_1), the NMOS-drain strike on edfxtp_1 slave.q, and the PMOS-drain strike on dfrtp_4 slave.q at eight supplies. Their Qcrit lies between 7.7 fC and 811 fC, the largest being dfrtp_4 master.q (stored 1, NMOS-drain strike), whose node reaches about -4.9 V. On these nodes the 5 ps source mostly drives the node beyond the rail while the weak feedback stage moves the partner, so their Qcrit says more about the ideal source than about a collected charge. The study's plot `build/study/full/qcrit_de.png` draws them with hollow markers.

### 4.4 Held state against a written state

The tables keep the held state of section 3. `tests/test_stored_state.py` measures dfxtp_1 slave.q (stored 1, NMOS-drain strike, 1.28 V) both ways; the figures below come from the tests of the same CI run (`build/stored_state.csv`); the difference is reported, not gated.

| state set by | Qcrit (fC) | stack node a_1017_47 before the strike (V) |
|---|---|---|
| `.ic` at the hold vector | 4.905 | 0.921 |
| a write through D and CLK, 1.7 ns before the strike | 4.771 | 0.663 |

The written state needs 2.74% less charge.

### 4.5 Plots

The study writes two plots under `build/study/full/`: `qcrit_de.png`, Qcrit against VDD with a panel a cell and a line a node, state and strike type; and `least_qcrit_de.png`, the least Qcrit of each cell against VDD.

## 5. Sign-off

`signoff/qcrit.toml` (kind `models`, kit `sky130`, no Liberty) replays the whole table at the nine corners `tt_025C_1v80` to `tt_025C_1v28` on signoff's own extraction, with one bench a cell, because signoff's netlist holds only the bench's cell. The bench `replay/replay.py` imports nothing from `siqra`; for every row at the corner it runs one strike at 0.98 Qcrit, which must hold, and one at 1.02 Qcrit, which must upset, each a deck and an ngspice run of its own, with its delivered charge within 0.5%. The spec rows are given in the following table.

| row | figure | limit |
|---|---|---|
| de_misses_CELL, for each of the six cells | replay_de_CELL.de_misses | at most 0 |
| de_rows_dfxtp_1, _dfrtp_4, _sdfxtp_1, _edfxtp_1 | replay_de_CELL.de_rows | at least 8 |
| de_rows_dlxtn_1, _dlclkp_1 | replay_de_CELL.de_rows | at least 4 |

The three faults of the double-exponential method are planted in copies of the project by patches in `tests/faults/`, as the following table shows.

| fault | patch | build | caught by |
|---|---|---|---|
| `picocoulomb` | the table writer gives every charge in pC | the dfxtp_1 study (cache hits) | de_misses_dfxtp_1: 8 misses at each corner |
| `strike_node` | the source strikes the loop's other node | none | its command, the strike step on dfxtp_1 slave.q at 1.80 V, exits 1 with "no upset up to 1000 fC" |
| `pulldown_length` | X21, slave.qb's pull-down in the extracted dfxtp_1, twice as long | the dfxtp_1 study on the patched netlist | de_misses_dfxtp_1: 5 or 6 misses at each corner |

`[[rebuilt]]` holds `results/qcrit_de.csv`, `results/de_no_value.csv`, `results/worst_node_de.csv` and `results/least_qcrit_de.csv` equal to the rebuilt tables. The miss counts of the faults come from `signoff run` in the same CI run.

## 6. Layout

The repository's folders are given in the following table.

| path | contents |
|---|---|
| `siqra/` | the package: kit, cells, netlist, nodes, strike, study, summary, pool, ngspice, pending, report, cli |
| `siqra/decks/` | Jinja2 deck templates: node search, bisection, and their shared parts |
| `replay/` | the replay bench |
| `signoff/` | `qcrit.toml` and `pending` |
| `scripts/` | `setup.sh` |
| `tests/` | unit and ngspice tests; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `results/` | `nodes.md`, the double-exponential table and its two summaries |
| `doc/` | `design_review.rst` |

## 7. Costs

The costs measured in the CI run of 2026-12-20 at commit d8e2a6e (`bash .ci/run` on a clean clone with an empty HOME, two workers, one thread a ngspice run, on a machine of 8 cores) are given in the following table. The bisection and transient figures come from `build/study/full/runs.csv` of that run, and the fault figures from the times of its logs.

| item | cost |
|---|---|
| one bisection, 14 to 38 transients in one deck (17.4 on average), with the model load | 3.78 s mean over 360, 15.7 s at most |
| one transient of an extracted cell, 2 ns or longer | 0.173 s mean |
| set-up and tests | 158 s |
| netlists | 13 s |
| double-exponential table (44 node-search decks, 360 bisections) | 914 s |
| `signoff run` in all | 248 s |
| replay benches (784 decks, of which 64 with a doubled stop, in 54 bench runs) | 79 s, with signoff running several benches at once; 592 s summed over the bench runs |
| fault `picocoulomb` | 5 s build, 29 s replay of dfxtp_1 |
| fault `pulldown_length` | 128 s build (72 bisections), 35 s replay of dfxtp_1 |
| fault `strike_node` | 3 s |
| CI in all | 1333 s |

signoff ran the replay benches several at a time and kept the 8 cores busy. On a machine of two cores the replay benches would take about four times as long, about 320 s, and the fault replays about 120 s, so CI there is estimated at about 28 minutes, within the 60 minutes that it must keep; this estimate was not run.
