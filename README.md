# Siqra

Siqra measures the critical charge (Qcrit) of the storage nodes of sky130_fd_sc_hd registers with ngspice, from the nominal 1.80 V down to the lowest supply that the kit characterises. This release measures Qcrit with the double-exponential current source on sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__dlxtn_1, and finds the storage loops of all six study cells.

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
| `make ci-sample` | the fixed CI sample study, then holds `signoff/pending` against its nodes without a value |
| `make study` | node search on the six study cells (`results/nodes.md`), the full study into `build/study/full/`, then the pending list held against it |
| `.venv/bin/python -m siqra strike --cell dfxtp_1 --role slave.q --state 1 --vdd 1.28` | one bisection |
| `.venv/bin/python -m siqra pending` | prints `signoff/pending` and checks it |
| `bash .ci/run` | CI: set-up, tests, netlists, CI sample, `signoff run`, the pending list |

`--workers N` (default 2) sets how many ngspice runs go at once; each run uses one thread. A progress bar shows jobs done, cached and failed. Results are cached in `build/cache/` under the SHA-256 of the deck text, so a study resumes where it stopped.

## 3. Method

The method is given in full in the architecture document; this section states what the code does.

1. **Supply grid.** Every distinct `nom_voltage` of the kit's hd Liberty headers from 1.80 V down: 1.80, 1.76, 1.65, 1.60, 1.56, 1.44, 1.40, 1.35 and 1.28 V. Only headers are read.
2. **Node search.** For each input vector, one operating point solves two copies of the cell for each net, one held low and one held high by `.nodeset`. Loops are the bistable nets on a cycle of conducting stages; followers and nets behind on pass gates are left out. The result is `results/nodes.md`.
3. **Strike.** The current of eq. (1) of the switched-capacitor paper (tau_r 50 fs, tau_f 5 ps) is drawn out of a node at VDD (NMOS drains) or driven into a node at 0 V (PMOS drains), through a 0 V sense source. An idle PWL source forces time points every 25 fs for 0.3 ps and every tau_f/10 out to 5 tau_f. A run whose delivered charge is more than 0.5% off voids the measurement.
4. **Bisection.** In one ngspice process: 0.05 fC must hold, 200 fC must upset, then 12 halvings in log space. Qcrit is the geometric mean of the final bracket, written to four significant digits with both bracket ends.
5. **Verdict.** From the last VDD/2 crossing of both loop nodes, which must lie 1 ns before the end with both nodes within 10% of VDD of a rail; otherwise the stop time doubles from 2 ns, four times at most, and then the run is unsettled, which gives no value.
6. **Load.** 5 fF on the data output.

Decks carry the lines of the kit's `.lib tt` section rather than the `.lib` line itself: ngspice 45 took about 10 s to read the `.lib` form and about 0.5 s to read the same files included directly.

## 4. Results of the CI sample

The table below gives every measurement of the CI sample (tt, 25 C, tau_f 5 ps, 5 fF load), from `make ci-sample` as run by `.ci/run` on 2026-12-20; the committed copy is `results/ci/qcrit_de.csv` and `signoff run` checks that it equals the rebuilt one.

| cell | node | net | stored | strike | Qcrit at 1.80 V (fC) | Qcrit at 1.28 V (fC) |
|---|---|---|---|---|---|---|
| dfxtp_1 | master.q | a_634_159 | 1 | nmos | no upset up to 200 fC | no upset up to 200 fC |
| dfxtp_1 | master.q | a_634_159 | 0 | pmos | 20.39 | 11.64 |
| dfxtp_1 | master.qb | a_466_413 | 1 | nmos | 7.515 | 5.043 |
| dfxtp_1 | master.qb | a_466_413 | 0 | pmos | 7.842 | 5.033 |
| dfxtp_1 | slave.q | a_891_413 | 1 | nmos | 7.101 | 4.912 |
| dfxtp_1 | slave.q | a_891_413 | 0 | pmos | 8.333 | 5.327 |
| dfxtp_1 | slave.qb | a_1059_315 | 1 | nmos | no upset up to 200 fC | no upset up to 200 fC |
| dfxtp_1 | slave.qb | a_1059_315 | 0 | pmos | 18.73 | 12.67 |
| dlxtn_1 | latch.q | a_560_47 | 1 | nmos | 7.001 | 4.833 |
| dlxtn_1 | latch.q | a_560_47 | 0 | pmos | 8.299 | 5.316 |
| dlxtn_1 | latch.qb | a_715_21 | 1 | nmos | no upset up to 200 fC | no upset up to 200 fC |
| dlxtn_1 | latch.qb | a_715_21 | 0 | pmos | 18.66 | 12.65 |

The nodes without a value are each driven by the loop's strong forward inverter. The strike drives such a node below ground, and the forward inverter's gate-drain capacitance drags the partner node down with it, so the weak feedback stage cannot raise the partner within the 5 ps strike at any charge up to 200 fC. They stand on `signoff/pending` by name. The study also writes `build/study/ci/qcrit_de.png`, a bar chart of the same table.

## 5. Sign-off

`signoff/qcrit.toml` (kind `models`, kit `sky130`, no Liberty) replays the CI sample at `tt_025C_1v80` and `tt_025C_1v28` on signoff's own extraction. The bench `replay/replay.py` imports nothing from `siqra`; for every row it runs one fresh strike at 0.98 Qcrit, which must hold, and one at 1.02 Qcrit, which must upset, each with its delivered charge within 0.5%. The spec rows are given in the following table.

| row | figure | limit |
|---|---|---|
| de_misses_dfxtp_1 | replay_de_dfxtp_1.de_misses | at most 0 |
| de_rows_dfxtp_1 | replay_de_dfxtp_1.de_rows | at least 6 |
| de_misses_dlxtn_1 | replay_de_dlxtn_1.de_misses | at most 0 |
| de_rows_dlxtn_1 | replay_de_dlxtn_1.de_rows | at least 3 |

`[[rebuilt]]` holds `results/ci/qcrit_de.csv` and `results/ci/de_no_value.csv` equal to the rebuilt tables.

## 6. Layout

The repository's folders are given in the following table.

| path | contents |
|---|---|
| `siqra/` | the package: kit, cells, netlist, nodes, strike, study, pool, ngspice, pending, report, cli |
| `siqra/decks/` | Jinja2 deck templates: node search, bisection, and their shared parts |
| `replay/` | the replay bench |
| `signoff/` | `qcrit.toml` and `pending` |
| `scripts/` | `setup.sh` |
| `tests/` | unit and ngspice tests; `tests/cases/` holds inputs written here |
| `results/` | `nodes.md`, and the CI sample's tables in `results/ci/` |
| `doc/` | `design_review.rst` |

## 7. Costs

The costs measured in the first CI run of 2026-12-20 (`bash .ci/run` on a clean clone with an empty HOME, two workers, one thread a ngspice run; two later runs that day took 160 s and 144 s in all) are given in the following table; the bisection and transient figures come from `build/study/ci/runs.csv` of that run.

| item | cost |
|---|---|
| one bisection, 14 to 20 transients in one deck, with the model load | 2.49 s mean over 18 bisections |
| one transient of an extracted flip-flop, 2 ns | 0.114 s mean over 308 transients |
| set-up and tests | 97 s |
| netlists | 10 s |
| CI sample study (8 node-search decks, 24 bisections) | 44 s |
| `signoff run` | 6 s |
| CI in all | 157 s |
