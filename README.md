# Siqra

Siqra measures the critical charge (Qcrit) of the storage nodes of sky130_fd_sc_hd registers with ngspice, from the nominal 1.80 V down to the lowest supply that the kit characterises. This release measures Qcrit by two methods on every storage node of the six study cells, in both stored states, at the nine supplies of the kit's grid: 360 measurements. The double-exponential current source and switched-capacitor injection after the switched-capacitor paper each give a value for all 360, with the ratio of the two methods for each. A sweep of the double-exponential strike's fall time from 5 ps to 50 ps at 1.80, 1.56 and 1.28 V gives the ratio against tau_f and the fall time at which the two methods agree. The third method, the superposition model after eq. (1) of the SET-generation paper, is fitted in three forms on the double-exponential Qcrit of every storage node of the six families over drive, load, VDD, temperature and tau_f (2630 training rows), the third chosen for each node state by cross-validation inside the training table, and judged on 768 held-out rows: a node state is written to a form's model file only where every held-out point lies within 5% or 0.2 fC, and the others stand on the miss lists with their measured error. The 120 switched-capacitor rows at 1.80, 1.56 and 1.28 V are split by an ideal source that carries the injector's own current into the pulse's shape, the injector's load on the node and its switching (section 4.11 answers which estimate to trust). The sign-off plays every written row of the supply table, the switched-capacitor table, the sweep and the split back in ngspice, and the model files against direct bisections at two held-out corners.

## 1. Set-up

Two commands do all set-up on a fresh machine, from the repository's root:

    make study    # runs the full study
    make test     # passes the tests

Each command installs ngspice and Magic with apt-get when they are missing, creates `.venv` with the Python packages, and extracts the cell netlists when `build/extracted/` has none. The project needs these tools:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; `signoff extract` writes the netlists, and `signoff run` on `signoff/qcrit.toml`, `signoff/sample.toml`, `signoff/sc.toml`, `signoff/sweep.toml`, `signoff/model.toml`, `signoff/split.toml` and `signoff/qcrit-plain.toml` plays every written row and model file back |
| ngspice | every measurement and every replay |
| Magic | extraction, run by `signoff extract` |
| the sky130A kit under `$PDK_ROOT` | device models, layouts and the Liberty headers of the supply grid |
| Python 3.11 or newer | the `siqra` package and the replay script |
| dask.distributed (the package's `cluster` extra, which set-up installs) | the `--executor dask://HOST:PORT` route of the job pool and its tests |

Only the last line `SIGNOFF PASS` of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which lists every part of the specification not built or not met yet.

## 2. Commands

The commands below run from the repository's root.

| command | does |
|---|---|
| `make netlists` | extracts the 16 cells of `signoff/qcrit.toml` with capacitance into `build/extracted/` |
| `make de-table` | the double-exponential table of the six cells over the supply grid into `build/study/full/`, then holds `signoff/pending` against its measurements without a value |
| `make sizing` | characterises the injector and sizes it over the whole grid into `build/sizing/`, and copies the adopted sizing and the outcome of every trial into `results/`; hours of ngspice, and not part of `make study` |
| `make derive` | runs the sizing loop again on the committed outcomes of its trials and W_pass runs instead of ngspice, into `build/derived/`, and fails unless every sizing file it writes equals the committed one |
| `make sc-table` | the switched-capacitor table of the whole grid with the committed sizing into `build/study/full/`, copied into `results/`, and the pending check of its measurements without a value |
| `make hashes` | renders every deck behind the committed whole-grid, sweep and model tables again without simulating, fails on the first row whose hash differs, and holds `signoff/pending` against the committed table's measurements without a value |
| `make sc-sample` | the switched-capacitor table of the CI sample with the committed sizing into `build/study/sample/`, held row by row to the committed whole table, with its ratio histograms and the pending check |
| `make sc-reports` | the ratio reports of the committed whole-grid tables into `build/reports/sc/`, without ngspice: 18 histograms (printed and `ratio_sc_de.png`), `ratio_sc_de.csv`, `ratio_summary.csv`, `ratio_on_time.png` and one `qcrit_vdd_CELL.png` a cell |
| `make sweep` | the fall-time sweep of the six cells into `build/sweep/full/`, copied into `results/` with the pending check of its points without a value, then `make sweep-reports`, whose three tables are copied into `results/` |
| `make sweep-reports` | from the committed sweep and switched-capacitor tables, without ngspice, into `build/reports/sweep/`: `ratio_sweep.csv`, `matching_fall_time.csv`, `sweep_summary.csv`, and for each cell and supply `ratio_tau_f_CELL_SUPPLY.png` and `qcrit_tau_f_CELL_SUPPLY.png` |
| `make sweep-sample` | the sweep points of dfxtp_1 at 20 ps and 1.28 V (8 bisections) into `build/sweep/sample/`, each held equal to the committed sweep row with the same keys (`python -m siqra compare --table sweep`) |
| `make split` | the split of every switched-capacitor row with a value at 1.80, 1.56 and 1.28 V (120 rows) into `build/split/full/` on as many workers as the machine has cores less one (`SPLIT_WORKERS`), copied into `results/` with the pending check of the rows without factors, then `make split-reports`, whose two tables are copied into `results/` |
| `make split-reports` | from the committed split, switched-capacitor, W_pass and matching-fall-time tables, without ngspice, into `build/reports/split/`: `split_summary.csv`, `split_on_time.csv`, `split_ladder.csv`, `split_factors_nmos.png`, `split_factors_pmos.png` and `split_matching.png` |
| `make split-sample` | the split of dfxtp_1 at 1.80 V and 1.28 V (16 rows) into `build/split/sample/`, each held equal to the committed split row or row without factors with the same keys (`python -m siqra compare --table split`) |
| `make plain` | the double-exponential Qcrit of the six cells on the kit's plain SPICE at 1.80, 1.56 and 1.28 V (120 measurements, section 4.13) into `build/plain/` on as many workers as the machine has cores less one, copied into `results/` with its pending check and ratio report |
| `make plain-reports` | from the committed plain and extracted tables, without ngspice, into `build/reports/plain/`: `ratio_plain_extracted.csv` and `ratio_plain_extracted.png`, then the pending check of the plain rows without a value |
| `make set-netlists` | extracts the eight sg13g2 target gates of `signoff/set.toml` with capacitance into `build/extracted/` (`make netlists` does too) |
| `make set-table` | the SET widths and thresholds of the whole design with both sources (2048 runs, item 43) into `build/set/full/` on as many workers as the machine has cores less one, copied into `results/` with the pending check of the points without a value, then `make set-reports`, whose two tables are copied into `results/`, and `signoff run signoff/set.toml` on the whole committed table |
| `make set-reports` | from the committed SET tables, without ngspice, into `build/reports/set/`: `set_width_ratio.csv`, `set_threshold_let.csv`, `set_summary.md` and one `set_width_GATE.png` a gate |
| `make set-sample` | the rows of sg13g2_inv_1 at 1.08 V (48 runs) into `build/set/sample/`, each held equal to its committed row, every deck of the committed SET tables rendered again and held to its hash, and the pending check of the points without a value |
| `make set-model` | both forms of eq. (2) fitted on the committed SET training and threshold tables and judged at the held-out table, without ngspice, into `build/set-model/`: the two model files and two miss lists, copied into `results/`, `set_model_points.csv` (every held-out point in both forms), `set_model_summary.md` and `set_model_heldout.png`; then the held-out gate on the committed files, the pending check of the misses and `signoff run signoff/set_model.toml` |
| `make set-model-check` | the SET model files and miss lists made again into `build/set-model/`, the held-out gate on the committed files (`python -m siqra set-model-gate`) and the pending check of the misses; CI runs it, and `signoff/set_model.toml` holds the made files equal to the committed ones |
| `make nodes` | the node search of all 16 cells, with each drive variant's roles matched to its family's study cell, into `build/reports/nodes.md` |
| `make model-runs` | the training and held-out runs of the model (2824 bisections) into `build/model/full/`, copied into `results/` with the pending check of the points without a value, then `make model-reports`, whose `model_one_at_a_time.csv` is copied into `results/`, and `make model` |
| `make model-reports` | from the committed model tables, without ngspice, into `build/reports/model/`: `model_one_at_a_time.csv`, the tables of section 4.9 (`one_at_a_time.md`) and one `qcrit_temp_load_FAMILY.png` a family |
| `make model-sample` | the training and held-out points of the dfxtp family's slave.q stored 1 (186 bisections over the three drives) into `build/model/sample/`, each held equal to the committed row with the same keys (`python -m siqra compare --table model`), then the three forms fitted afresh on them and held equal to the committed entry or miss row (`python -m siqra model --hold results`) |
| `make model` | the three forms of the superposition model fitted on the committed training table and judged on the held-out table, without ngspice, into `build/reports/model/`: the three model files and three miss lists, copied into `results/`, `model_fit.md` (the tables of section 4.10) and one `model_heldout_FAMILY.png` a family; then the pending check of the misses |
| `make model-check` | the model files and miss lists made again into `build/reports/model/`, the held-out gate on the committed files (`python -m siqra model-gate`) and the pending check of the misses; CI runs it, and `signoff/model.toml` holds the made files equal to the committed ones |
| `make study` | `make de-table`, `make sc-table` with the committed sizing, `make sc-reports`, `make sc-sample`, `make sweep`, `make model-runs` (with `make model`), `make split`, then the node report `results/nodes.md` |
| `.venv/bin/python -m siqra strike --cell dfxtp --drive 2 --role slave.q --state 1 --vdd 1.50 --temp 70 --load 10 --tau-f 5 --process tt` | one double-exponential bisection at an operating point (section 4.12), with its bracket and the struck node's extreme voltage; `--all` measures every node and state of the cell into a CSV file (`--out`, `build/strike/` by default) |
| `.venv/bin/python -m siqra qcrit --cell dfxtp --drive 2 --role master.qb --state 1 --vdd 1.50 --temp 70 --load 10 --tau-f 20` | the three forms of the committed superposition model at the same point, without ngspice, the answer from the first form that writes the node state (third, pair, one-parameter) and then each form with the node state's worst held-out ratio or, where the form misses the node state, its measured error and no value; `--check` adds a direct bisection and the difference |
| `.venv/bin/python -m siqra study --cells dfxtp_1` | the table of some cells only (the fault builds use it) |
| `.venv/bin/python -m siqra inject --cells dfxtp_1` | the switched-capacitor table of some sample cells only (the sampling fault's build uses it) |
| `.venv/bin/python -m siqra ratios` | pairs `build/study/sample/qcrit_sc.csv` (or `--sc-table`) with the double-exponential table over the study folder's node list, prints the histograms and the summary, and writes the reports (`--out`) |
| `.venv/bin/python -m siqra pending` | prints `signoff/pending` and checks it (`--study build/study/sample --method sc` for the switched-capacitor sample) |
| `.venv/bin/python -m siqra model-gate` | every entry of the committed model files at every held-out row of its node, without ngspice; fails naming the node when a point lies past the limit |
| `make test` | the tests, on two pytest-xdist processes (section 7.2) |
| `.venv/bin/python scripts/replay_cost.py` | times one replay deck of each configuration's last signoff run whole and without its analyses (section 7.3) |
| `bash .ci/run` | CI: set-up, tests, netlists, the whole double-exponential table, the deck hashes, the sizing derived again, the switched-capacitor sample, the ratio reports, the sweep sample, the sweep reports, the split sample, the split reports, the plain-netlist reports, the node report of all 16 cells, the model sample with its fit, the model reports, the model files made again with the held-out gate, the SET sample, the SET reports, the SET model files made again with their held-out gate, `signoff run` on the nine configurations, the pending list |

`--workers N` (default 2) sets how many ngspice runs go at once; each run uses one thread. On two workers `make study` takes about 140 minutes and `make sizing` about 83 minutes from an empty cache (section 7.5). A progress bar shows jobs done, cached and failed. Results are cached in `build/cache/` under the SHA-256 of the deck text, so a study resumes where it stopped.

A study that outgrows one machine can send its jobs to a dask.distributed cluster with `--executor dask://HOST:PORT` before the command (for example `python -m siqra --executor dask://10.0.0.5:8786 sweep --scope full`); the default, `local`, is the pool above. The cluster is started apart from Siqra:

    dask scheduler                                              # on one machine; it prints tcp://HOST:PORT
    dask worker tcp://HOST:PORT --nthreads 1 --nworkers N       # on each machine, N runs at once

Each worker machine needs ngspice of the same version, the sky130A kit at its own `$PDK_ROOT` with model files equal to the submitting machine's, and this package installed with its `cluster` extra (`pip install -e ".[cluster]"`). A job carries the deck text alone; the worker checks the deck's ngspice and model-hash lines against its own and refuses a deck written for others, runs it in a temporary folder of its own, and returns ngspice's output, which the submitting process parses and caches, so the cache needs no shared storage. A refused job, a job whose workers were all lost (after the scheduler's own retries, "lost worker"), and the outstanding jobs of a cluster that showed no worker at ten polls six seconds apart ("no dask worker") come back failed with their reason, are never cached, and run again on the next study run. The progress bar and the failure report are those of the local pool; the measured limits stay counts inside the decks, and the polls are the only limit in seconds.

## 3. Method

This section states the method as the code runs it; every rule and figure that is needed to read a table is given here once.

1. **Supply grid.** Every distinct `nom_voltage` of the kit's hd Liberty headers from 1.80 V down: 1.80, 1.76, 1.65, 1.60, 1.56, 1.44, 1.40, 1.35 and 1.28 V. Only headers are read.
2. **Node search.** For each input vector, one operating point solves two copies of the cell for each net, one held low and one held high by `.nodeset`. Loops are the bistable nets on a cycle of conducting stages; followers and nets behind on pass gates are left out. The search runs on all 16 cells of the six families, and the result is `results/nodes.md`.
3. **Stored state.** `.ic` sets the loop's two nodes at the hold vector, and every other node starts at its DC operating point. This stands for a state held long enough for the nodes between stacked off and on devices to reach leakage equilibrium (section 4.4 gives the difference to a state written just before the strike).
4. **Strike.** The current of eq. (1) of the switched-capacitor paper (tau_r 50 fs, tau_f 5 ps) is drawn out of a node at VDD (NMOS drains) or driven into a node at 0 V (PMOS drains), through a 0 V sense source. An idle PWL source forces time points every 25 fs for 0.3 ps, every tau_f/10 out to 5 tau_f, and then every 5 ps for 200 ps, through the recovery of a node driven beyond a rail, during which its loop decides (review table, finding P.29); between and after them the step ceiling is the 10 ps print step. A run whose delivered charge is more than 0.5% off voids the measurement.
5. **Bisection.** In one ngspice process: 0.05 fC must hold, then 13 halvings in log space between 0.05 fC and 1000 fC. The upper end, 1000 fC, is simulated only when no halving upset, and must then upset; so the final bracket's upper end is always a simulated upset. The final bracket ratio is below 1.0012. Qcrit is the geometric mean of the final bracket, written to four significant digits with both bracket ends. A transient that stops short of its end is an error with its own message, never a verdict.
6. **Extreme voltage.** Each row carries the struck node's least voltage (NMOS-drain strike) or greatest voltage (PMOS-drain strike) over the run at the upsetting end of the final bracket, and how far that lies beyond the rail on the strike's side. A node that flips without leaving the rails has its flipped level as its extreme, so the distance reads 0. A row whose node went more than 0.6 V beyond a rail is marked, since no collected charge holds a drain junction that far in forward bias; the ideal source is least trustworthy there.
7. **Verdict.** From the last VDD/2 crossing of both loop nodes, which must lie 1 ns before the end with both nodes within 10% of VDD of a rail; otherwise the stop time doubles from 2 ns, eight times at most (512 ns), and then the run is unsettled, which gives no value. Near Qcrit a loop at -40 C and 1.28 V can take 64 ns (tt) to 256 ns (ss) to decide, which the limit covers (review table, finding P.4); a halving within 0.1% of the flip point can balance longer, as dfxtp_1 slave.q stored 1 at ss, -40 C and 1.28 V does, which has no value and stands on `signoff/pending`. The switched-capacitor decks allow four doublings (32 ns), the double-exponential decks and their replay eight.
8. **Load.** 5 fF on the data output.

The switched-capacitor method follows the switched-capacitor paper (sections II and III), as items 9 to 15 state it.

9. **Injector.** An ideal linear C_SN sits behind a 0 V sense source. For NMOS injection (a node stored at 1) the preset switch N1 (nfet_01v8, 0.84 by 0.15 um) discharges C_SN to 0 V until 0.25 ns, and the injection switch N2 (nfet_01v8) joins C_SN to the node. For PMOS injection (a node stored at 0) P1 (pfet_g5v0d10v5, 0.84 by 0.5 um) charges C_SN to VCC_H = 3.3 V, and P2 (pfet_g5v0d10v5, body at VCC_H) joins it to the node. Each switch has a half-dummy of half its width, drain and source on the node, on the inverted pulse. An ideal edge pair of width W (50% to 50%, 1 ps edges, from 1.5 ns) drives the switch's gate through four inverters: nfet_01v8 0.42 um and pfet_01v8 0.84 um at 0.15 um and VDD for N2, and the g5v0d10v5 pair at 0.5 um and VCC_H, active low, for P2. Switch and dummy carry drain and source areas of a 0.29 um diffusion. The cell holds its hold vector throughout, and its state is set as in item 3.
10. **W_pass.** For each switch candidate and supply, a bisection of W (1 ps to 800 ps, 15 halvings) with the node held at its stored level finds the least width whose output at the switch's gate reaches the other rail within 2% of the chain's supply and returns. The on-time is the time between the 50% crossings at the gate.
11. **Sizing.** Candidates are ordered by W/L, weakest first: N2 0.84, 1.68 and 3.36 um wide at 0.60, 0.30 and 0.15 um; P2 0.84 to 6.72 um wide at 2.0, 1.0 and 0.5 um. A sizing deck runs W_pass and 1050 ps first: an upset at W_pass makes the size too early, and a hold at 1050 ps (an on-time past 1 ns) too late. Otherwise it bisects the least upsetting width between them (10 halvings, about 1 ps). A size serves the measurement when its least upsetting on-time is at least 1.5 times the on-time at W_pass of its own chain and at most 1 ns; on-times are read at the 1 fs that the files write.
    - *Refinement.* When no listed candidate serves, every pair of neighbouring widths of one length whose narrower is late and wider early brackets the rule's window, longest length first. The width is bisected between the pair on a log scale, rounded to 0.01 um, at most six halvings a pair; each new width has its own W_pass run, and the first that serves is taken.
    - *C_SN.* The values 10 fF to 300 fF, then 500 fF and 1000 fF, are taken in ascending order. At each, the 360 measurements are sized in descending order of their double-exponential Qcrit, 14 at a time, and the C_SN is abandoned after the first group that holds a measurement that neither a listed nor a refined width serves. The first C_SN that serves every measurement, after its recompute, is adopted. When none does, every C_SN is sized in full; the least C_SN that serves every measurement that any C_SN serves is adopted, or else the one that serves the most, the smaller on a tie. Counts are compared after the recompute: the choice falls on the best count, a C_SN not yet recomputed is recomputed, which replaces its count, and the choice is made again until it falls on a recomputed C_SN. The measurements that the adopted C_SN leaves are listed by name with what every width reached in `results/sc_unserved.csv`.
    - *Recompute.* Every chosen size runs again at a 1 ps step ceiling instead of 10 ps. A size taken there, by a move, a refinement or a re-size, is kept only when it serves in both decks. A listed size that misses moves to its weaker neighbour when early and its stronger one when late, each candidate at most once; a refined width that misses is refined again between the same pair; a measurement with no untried neighbour is sized again over the whole list, refinement included. One that none of these serves is unserved at that C_SN.
    - *Files.* `results/injector_pass.csv` holds W_pass of every listed and refined width that the sizing ran, `results/sc_sizing.csv` the adopted size of each measurement, `results/sc_sizing_csn.csv` the count of each C_SN and `results/sc_unserved.csv` the rest. `results/sc_trials.csv` holds how every distinct sizing deck ended (the least upsetting on-time, an upset at W_pass, a hold at the widest width, or an error), which is all that the sizing's decisions read. The CI sample and the whole table use the same files.
    - *Derivation.* `make derive` runs the same sizing loop with a simulation that reads `results/injector_pass.csv` and `results/sc_trials.csv` instead of ngspice, and holds every one of these five files equal to the committed one; a trial or W_pass run that the tables lack stops it with the trial's name. As it reads each trial, it renders the trial's deck again and holds it to the hash committed with the outcome, so a changed template, netlist, node search or kit fails it until the sizing is run again. A deck renders in about 0.6 ms, so the whole grid's trials cost CI seconds. CI does not simulate a sizing deck again: each outcome is taken as the sizing run wrote it, and only the adopted sizes are simulated again in CI, through the sample's searches and the replay of every table row.
12. **Search.** In one ngspice process, W steps from W_pass in 2 ps steps until the node upsets, then halves between the last held and the first upsetting width until the charge at the held width is at least 0.98 of the charge at the upsetting one, at most 12 halvings. An upset at W_pass is an error. Widths are whole femtoseconds, because ngspice places source edges no finer.
13. **Charge.** C_SN's voltage is sampled 1 ns before the first gate crossing (V_initial) and 1 ns after the last (V_final). The charge is C_SN (V_final - V_initial) for NMOS injection and C_SN (V_initial - V_final) for PMOS injection, eq. (2) of the paper; Qcrit is the charge at the least upsetting width. Each row carries both widths with their on-times and charges, C_SN, the switch's width and length, VCC_H and W_pass. A row whose least upsetting on-time breaks the rule under the committed size gets no value.
14. **Ratio.** The switched-capacitor Qcrit over the double-exponential Qcrit of the same node, state and supply, paired over the node list of the node search (`nodes.csv` of the study folder). A measurement missing from either table, or a ratio that cannot be read, fails the report. The summary gives the least, median and greatest ratio of each supply and strike type, over all rows and apart over the unmarked and the marked double-exponential rows. No ratio bound is a pass mark.
15. **Deck hashes.** Every row of the committed whole-grid tables (`injector_pass.csv` with its refined widths, `sc_sizing.csv`, `qcrit_sc.csv`, `qcrit_sweep.csv`) carries the SHA-256 of the deck that made it. `python -m siqra hashes` renders each deck again from the current code, netlists, node search and committed sizing, without simulating, and fails on the first row whose hash differs, naming it; a missing table or column, a duplicated row, a row whose measurement the node search no longer finds and a measurement of the grid with no row fail too. Python that runs after the cache changes no hash, so CI also rebuilds the sample's rows and holds each equal to the committed whole-table row (`python -m siqra compare`), and makes the ratio reports again from the committed tables and holds them equal to the committed files.

The fall-time sweep and its reports are items 16 to 19.

16. **Sweep.** The bisection of items 4 to 8 at tau_f of 5, 10, 15, 20, 30, 40 and 50 ps (tau_r 50 fs) and at 1.80, 1.56 and 1.28 V, on every node and state of the six cells: 840 points, 720 of them beyond the supply table. The 5 ps points are made by the supply table's own decks, and the hash check holds every column of each 5 ps row equal to the supply table's row. The rows are ordered by cell, supply, node, state and tau_f, so that each curve is whole; each carries its deck hash, the struck node's extreme voltage and its mark. A point without a value is listed in `sweep_no_value.csv` and stands on `signoff/pending` as `siqra:sweep:CELL/ROLE/STRIKE/SUPPLY/TAUps`.
17. **Ratio against tau_f.** The switched-capacitor Qcrit of the node, state and supply over the double-exponential Qcrit at each tau_f (`ratio_sweep.csv`). A measurement that one table has and the other lacks, a curve with a point neither written nor listed, a duplicated point and a value that is not a positive number stop the report.
18. **Matching fall time.** The tau_f at which the double-exponential Qcrit equals the switched-capacitor Qcrit, by linear interpolation of log Qcrit in log tau_f between neighbouring sweep points, written with the two sweep points that bracket it (`matching_fall_time.csv`). A point equal to the value is the match itself, also where the curve only touches the value there, so a value a hair above such a minimum is crossed twice and one a hair below lies outside. A curve that meets the value more than once, a value outside the curve over 5 ps to 50 ps (with the curve's least or greatest point, the shorter tau_f on a tie), a curve with a point without a value, and a measurement without a switched-capacitor value give none, with the reason.
19. **Summary.** For each cell and supply, the least and greatest ratio at 5 ps and at 50 ps, the count of node states with a matching fall time, and the least and greatest of those (`sweep_summary.csv`).

The data of the superposition model are items 20 to 23.

20. **Drive variants.** Every drive of the six families that the kit has: dfxtp, dfrtp, dlxtn, sdfxtp and dlclkp in _1, _2 and _4, and edfxtp in _1 only. Each variant's loops and roles must equal those of its family's study cell (dfrtp_4 for dfrtp, drive 1 for the rest), matched by loop name and by the node's level against the stored bit, never by net name; a role that matches no net or two nets, a loop that the study cell lacks, or a missing netlist stops the run with the cell's name. The nets of each role in each drive are given in section 2 of `results/nodes.md`.
21. **Design table.** For each family, node role and stored state (40 node states), with the nominal point at drive 1, 5 fF, 1.80 V, 25 C and 5 ps, and these training values (drive 1, 2, 4; load 1, 5, 20, 50 fF; the nine supplies; -40, 25, 85, 125 C; tau_f 5, 10, 20, 35, 50 ps):
    - *One at a time.* Each parameter through the nominal point over its training values: 21 points with the nominal one (19 for edfxtp, which has no drive axis).
    - *Latin hypercube.* 16 points drawn with seed 1 over the training values. Each axis takes its values in a shuffled order, repeated to 16 entries and shuffled again, so each value of an axis is used equally often, to within one where the count of values does not divide 16.
    - *Pair grids.* The pair terms' own knots: VDD 1.28, 1.56 and 1.80 V (the grid's ends and the grid value nearest its middle), temperature -40, 25 and 125 C, tau_f 5, 10, 20 and 50 ps; 3 by 4 for VDD with tau_f and for temperature with tau_f, 3 by 3 for VDD with temperature.
    - *Held out.* 48 points drawn with seed 2 uniformly in the box, drive from the family's set, load, VDD, temperature and tau_f rounded to 0.01 fF, 1 mV, 0.1 C and 0.01 ps, each at least 2% of its range away from every training value of its axis (0.98 fF, 10.4 mV, 3.3 C, 0.9 ps). A coordinate is drawn again until it clears, at most 10000 times.
    - *Box corners.* Every corner of the box just inside that clearance, at the family's least and greatest drive: load 1.98 and 49.02 fF, VDD 1.291 and 1.789 V, -36.7 and 121.7 C, tau_f 5.9 and 49.1 ps, each end moved inwards by the clearance and rounded inwards; 32 points a node state, 16 for edfxtp. They are held out, where drive, supply, temperature and fall time act together (review table, finding 7.6).
    - *Probe points.* Three held-out points of one node state each, where direct bisections found a written entry over the limit between the seeded points: dlclkp latch.q stored 0 at drive 4, 18.5 fF, 1.700 V, 104.8 C and 6.73 ps; dfrtp master.qb stored 0 at drive 4, 48.5 fF, 1.291 V, -36.5 C and 48.5 ps; edfxtp slave.qb stored 1 at drive 1 and the same load, supply, temperature and fall time. Each clears every training value like the seeded points, and they stay.
    - *Drive grids.* For the five families with three drives, drive 1, 2 and 4 with VDD 1.28, 1.56 and 1.80 V and with tau_f 5, 10, 20 and 50 ps on the pair knots, the other parameters nominal (10 new points), and a corner grid of drive 2 and 4 with VDD 1.28 and 1.40 V and tau_f 35 and 50 ps at nominal load and temperature (8 points), where the worst held-out points of the earlier forms lay and the table had none. They set the drive pair terms of the third form (item 24).
    - *Bench points.* For the dfxtp family, six points a drive at each of `tt_n35C_1v30` and `tt_120C_1v78`, load and tau_f drawn with seed 3 under the same exclusion; they belong to the held-out set (review table, finding 4.7).
    - *Points.* A point asked for by several designs is run once and carries every design's name. Each family draws its points afresh with these seeds, so every node state of a family shares them, and the five families with three drives draw the same Latin-hypercube and held-out points: 70 training and 80 held-out points a node state (49 and 64 for edfxtp), 36 more held-out points for dfxtp and the three probe points, 5995 in all.
22. **Model runs.** Every point is one bisection of items 4 to 8 with the supply table's deck, the load on the data output, `.temp` and tau_f set by the point. A point of the supply table or of the fall-time sweep is the same deck and comes from the cache. `results/model_training.csv` and `results/model_heldout.csv` hold the rows with the family, drive and design in front of the supply table's columns, VDD in volts to the millivolt. A point without a value is listed in `results/model_no_value.csv` with its set and reason and stands on `signoff/pending` as `siqra:model:CELL/ROLE/STRIKE/SUPPLY/TEMPC/LOADff/TAUps`.
23. **Checks of the model tables.** `python -m siqra hashes` renders the deck of every row again and holds it to its hash; every point of the design must stand in the table of its set or in the list without a value, and in no other; net, loop, strike and design must equal the node search's and the design's; and a row whose deck is also a row of the supply table or the sweep must give the same Qcrit, bracket, delivered charge, extreme voltage and mark. `make model-sample` rebuilds the 186 points of dfxtp slave.q stored 1 and holds each row equal to the committed row with the same keys.

The superposition model, items 24 to 28, follows eq. (1) of the SET-generation paper.

24. **Forms.** For each family, node role and stored state (40 node states), Qcrit = Q_nominal plus a sum of terms, in three forms:
    - *One-parameter form* (`single`): one term a parameter, piecewise linear on that parameter's training values (drive 1, 2, 4; load 1, 5, 20, 50 fF; the nine supplies; -40, 25, 85, 125 C; tau_f 5, 10, 20, 35, 50 ps) and zero at its nominal value. edfxtp, whose family has one drive, has no drive term.
    - *Pair form* (`pairs`): the same sum with three bilinear terms, VDD with tau_f, VDD with temperature and temperature with tau_f, on the knots of the pair grids (VDD 1.28, 1.56, 1.80 V; temperature -40, 25, 125 C; tau_f 5, 10, 20, 50 ps), each zero where either coordinate is nominal. It keeps these three pairs on the enlarged table; the drive pairs belong to the third form only, so the pair form stays the form of the design's section 5.1.
    - *Third form* (`third`): the terms of the pair form, alone or with two more bilinear terms, drive with VDD and drive with tau_f (drive knots 1, 2, 4), added in ln Q (ln Q = ln Q_nominal + the sum) or in Q / VDD (Q / VDD = q_nominal + the sum). That gives four candidates, listed simplest first: ln Q with three pairs, Q / VDD with three pairs, ln Q with five pairs, Q / VDD with five pairs. edfxtp, which has no drive axis, is offered the first two. One candidate is chosen for each node state by the rule of item 25.
25. **Fit.** Q_nominal and every free value of every term are fitted together by least squares on the node's rows of `results/model_training.csv` alone (70 rows, 49 for edfxtp, 68 for dfrtp master.q stored 1, whose two listed points are missing); the third form fits ln Qcrit or Qcrit / VDD of each row, and a training Qcrit that is not positive stops the ln Q fit with the row. The solver is a Householder QR in plain Python floats, so the same table gives the same bits on any machine; values are written to 0.1 aC (four decimals of a fC) and every later step uses the written values. A column that the training rows do not set apart from the columns before it makes the matrix rank-deficient, and the fit stops with the node, the form and the knot of that column.
    - *Choice of the third form*, fixed before the fit: each candidate is fitted to all the node state's training rows, and each row is predicted by the fit to the other rows (leave-one-out, from the one reduction as y_i - e_i / (1 - h_i), with h_i the row's leverage). A candidate's score is its worst ratio |Q_predicted - Q| / max(0.05 Q, 0.2 fC) over the rows. A row that alone sets a free value of some candidate (leverage 1, so its fold is rank-deficient) is left out of every candidate's score and listed in the entry; on this table that is one row of each edfxtp node state, the pair grid's point at -40 C and 10 ps, and none elsewhere. A candidate whose fit to all rows gives zero or less on its knot grid is refused. The candidate of least score, compared at four significant digits, is chosen; of equal scores, the first in the list of item 24. The held-out rows are read only to judge the chosen candidate (item 26).
26. **Rejection and judgement.** A fitted model is evaluated at every point of its knot grid (every knot of every parameter, 2160 points with a drive term), and one that gives zero or less at any of them is rejected. It is then evaluated at every held-out row of its node in `results/model_heldout.csv`, the bench's seed-3 points of the dfxtp family included, and the error ratio is |Q_model - Q_direct| / max(0.05 Q_direct, 0.2 fC). A node state is written to its form's model file when it is not rejected and its worst ratio is at most 1; otherwise it goes to its form's miss list with its worst error in fC, the ratio, the point and the reason, and stands on `signoff/pending` as `siqra:model-single:FAMILY/ROLE/STRIKE`, `siqra:model-pairs:FAMILY/ROLE/STRIKE` or `siqra:model-third:FAMILY/ROLE/STRIKE` with that reason. In the Q / VDD space the knot grid is judged on Qcrit, which has the sign of the sum. The worst point is the one of greatest ratio; of equal ratios, the first in the table.
27. **Files.** `python -m siqra model` (`make model`) writes, without ngspice, `results/model_single.json`, `results/model_pairs.json` and `results/model_third.json` (one entry a node state: family, role, state, strike type, form, the space in which the terms add (`q`, `ln_q` or `q_per_vdd`), nominal point, whether the nominal row is marked beyond a rail, the range of every parameter, the nominal value in that space, the knots and values of every term, the training rows used, the held-out points and the worst ratio; the third form's entries also carry every candidate with its score or the reason it was refused, the chosen one and the rows left out, and its file the rule of item 25) and `results/model_miss_single.csv`, `results/model_miss_pairs.csv` and `results/model_miss_third.csv`, whose rows name the space and the pairs. Each file names the command that generated it. Evaluation outside a parameter's range is an error, not an extrapolation.
28. **Checks.** `python -m siqra model-gate` evaluates every entry of the three committed model files at every held-out row of its node and fails, naming the node, when one point lies past the limit; it is an accuracy gate and never stands on `signoff/pending`. `python -m siqra pending --method fit --study results` holds the list to the three miss lists, and holds `siqra:model-bench` on it exactly while every form misses the sample node. `make model-sample` fits the rebuilt rows of dfxtp slave.q stored 1 afresh (`--hold results`) and holds each form's entry or miss row equal to the committed one.

The split of the switched-capacitor ratio takes each switched-capacitor row with a value at 1.80, 1.56 and 1.28 V apart (120 rows), in one ngspice process a row (`siqra/decks/split_sc.sp.j2`).

29. **Capture.** The row's injector as committed (C_SN, switch, VCC_H, W_pass) runs once at the row's upsetting width with the search's own 10 ps step and verdict rule (four doublings), so it repeats the search's last run. It must upset. The current through C_SN's sense source is kept from its first departure from rest to 1.2 ns after the last gate crossing, and its integral (ngspice's running trapezoidal `integ()`) must equal the row's charge at the upsetting width within 1%. The departure is the point before the first one, after the rest point 1 ns before the first gate crossing (where item 13 samples V_initial), at which C_SN's charge since the rest point has moved by more than 1e-4 of its charge from the rest point to the window's end. The rule reads the charge and not the current, because the trapezoidal rule makes C_SN's point currents ring at rest, by about 2e-7 A from point to point on dfxtp_1 master.q stored 0 at 1.56 V (7e-4 of the pulse's peak), while the charge rings by about 3e-20 C. A capture that holds, or whose charge is further off, is a verdict without factors and is cached as such.
30. **Waveform.** The kept points are thinned to at most 4000 (every k-th point and the last; no captured waveform here needed it, the most had 241 points in the split run of section 4.11), a zero corner is set 1 ps before the first and after the last, since a PWL source holds its end values, and the trapezoidal integral must move by at most 0.1%. The waveform is normalised to a total of 1 and keeps the times at which it was captured. The share of the kept charge that flows back into C_SN is written as `returned_share`, summed over the steps whose charge falls: the trapezoidal rule makes C_SN's current ring from point to point, but each step's trapezoid is its exact change of charge (review table, finding S.4). On dfxtp_1 slave.q stored 0 at 1.28 V, the row examined, the charge flows back in one lobe as the switch turns off. The ringing stays in the waveform, as in the current it was captured from.
31. **Q_load and Q_wave.** The waveform scaled by Q drives the node through a 0 V sense source as the double-exponential strike does (item 4), each in a circuit of its own that the same process builds with `circbyline`: first the cell with the injector at rest (the chain's input held idle, so the switch is off and the half-dummy on, C_SN preset), which gives Q_load, then the bare cell, which gives Q_wave. Each is a ladder and then a bisection, with the verdict of item 7 (eight doublings) and the delivered charge within 0.5%. From 0.05 fC the charge climbs 45 rungs, each 1.246 times the last (20000^(1/45)), to 1000 fC, and every rung runs, so that a hold above the first upset is seen. A first rung that upsets, or a ladder with no upset, gives no value, and the reason names the rungs that held. Then 8 halvings in log space run between the last held rung below the first upset and that upset, both already simulated, which leaves a bracket ratio below 1.00087 (1.246^(1/256)); the figure is the geometric mean of the final bracket. The search asks more than the bisection of item 5 because a long waveform's verdict need not be monotonic in its charge (review table, finding 7.1), and it still assumes one thing: an upset window lying wholly between two rungs, narrower than a factor of 1.246 (24.6% of its charge), below the first upset that the ladder finds, is missed. The first stop is the waveform's end plus 2 ns rounded up to a whole nanosecond, because ngspice writes a stop to six digits and the bisection holds each transient's end to the stop it asked for.
32. **Factors.** The shape factor is Q_wave over the double-exponential Qcrit of the row, the load factor Q_load over Q_wave, and the switching factor the switched-capacitor Qcrit over Q_load, each from the charges as written to four digits; their product is the ratio of item 14. `results/split_sc.csv` holds each row's keys, injector, upsetting width and capture's on-time, the row's charge, the start of the kept window and the captured charge, the waveform's points and returned share, Q_wave and Q_load with their bracket ends, the rungs run to the first upset, the least held charge above the first upset (`none` where every rung above it upset) and the struck node's extreme voltage, the two Qcrit with the double-exponential row's mark, the three factors, the ratio and the deck hash. A row whose capture or ladder fails is written to `results/split_no_value.csv` with its reason and stands on `signoff/pending` as `siqra:split:CELL/ROLE/STRIKE/SUPPLY`.
33. **Reports.** `python -m siqra split-reports` fails on a missing, duplicated or garbled row, on a split row without its switched-capacitor row or at another supply, on a switched-capacitor row at the three supplies that is neither split nor listed, on a factor that is not the quotient of its row's written charges within 0.1% (which catches two factors swapped, finding 6.3 of the review table), and on a product of the factors more than 0.5% from the ratio. `split_summary.csv` gives, for each supply and strike type, over the unmarked and the marked rows apart, the least, median and greatest of each factor and of the ratio, and how many rows each factor moves most (the factor whose logarithm is largest in size). `split_on_time.csv` gives the on-time at W_pass of the fastest listed switch of each injection and supply, beside the 10 ps to 40 ps of the switched-capacitor paper (section III) and the least on-time of the split's rows there. `split_ladder.csv` gives, for each supply, strike type and charge (Q_wave, Q_load), the rows whose ladder held again above the first upset, the least and median of that held charge over the row's figure, and the least and greatest count of rungs to the first upset; it fails on a held charge that is not above the figure and on a count that is not a whole number of two or more.
34. **Checks.** `python -m siqra hashes` renders the deck of every split row again from its committed switched-capacitor row and sizing and holds it to its hash; every switched-capacitor row at the three supplies must stand in one of the two split files, with the net, upsetting width and charge of its switched-capacitor row. `make split-sample` rebuilds the 16 rows of dfxtp_1 at 1.80 V and 1.28 V and holds each equal to the committed one.

The plain-netlist table measures how far the kit's plain SPICE, which has no diffusion areas and no wire capacitance, moves each node's double-exponential Qcrit.

35. **Plain netlist.** Each of the six study cells is read from the kit's `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, whose internal nets end in `#`; the decks and the table write them without it, as the extracted netlists do. The plain cells get a node search of their own, and every role must match the extracted cell's role by loop name and level, never by net name; a role that matches no net, or two, stops the run with the cell's name.
36. **Plain table.** The bisection of items 4 to 8 on every node and state at 1.80, 1.56 and 1.28 V (120 measurements) into `results/qcrit_de_plain.csv`, with the supply table's columns, `netlist` = `plain` and the deck hash. A measurement without a value is listed in `results/plain_no_value.csv` and stands on `signoff/pending` as `siqra:plain:CELL/ROLE/STRIKE/SUPPLY`. `python -m siqra hashes` renders every plain deck again from the plain node search.
37. **Ratio.** `python -m siqra plain-reports` writes `ratio_plain_extracted.csv`: the plain over the extracted Qcrit of every node, state and supply that both tables hold, with both nets and both marks, and `ratio_plain_extracted.png`. A plain row without its extracted row, an extracted row at the three supplies that is neither in the plain table nor listed, a row of another netlist kind and a Qcrit that is not a positive number fail the report.

Decks carry the lines of the kit's `.lib tt` section rather than the `.lib` line itself; in runs here on 2026-12-20, ngspice 45 took about 10 s to read the `.lib` form and about 0.5 s to read the same files included directly (review table, finding P.2).

The SET release measures the width of the single-event transient at the output of sg13g2_stdcell gates after eq. (2) of the SET-generation paper, items 38 to 45. This issue builds its data and sign-off; the fit of eq. (2) and its held-out bench follow.

38. **Kit.** The ihp-sg13g2 kit under `$PDK_ROOT`. Decks carry the lines of the `mos_tt` section of `libs.tech/ngspice/models/cornerMOSlv.lib`, and the run folder's start-up file loads `psp103.osdi` and `psp103_nqs.osdi` from `libs.tech/ngspice/osdi/` through the kit link, since the model cards use both PSP types and a card read before its compact model gives "Unknown model type" and simulates nothing. A log that holds that message voids the run. The deck's model hash covers the start-up file, every model file that the section reaches and both OSDI files, so the cache misses when any of them changes. The supplies are the `nom_voltage` values of the sg13g2_stdcell Liberty headers from the nominal 1.20 V of `typ_1p20V_25C` down, that is 1.20 V and 1.08 V, with 1.14 V added; a missing folder or header, or a header without `nom_voltage`, stops with an error, and a kit name other than sky130A or ihp-sg13g2 is refused with the known names.
39. **Gates and strikes.** sg13g2_inv_1, _2, _4, _8, sg13g2_nand2_1, _2 and sg13g2_nor2_1, _2, extracted with capacitance by `make set-netlists` (`signoff extract signoff/set.toml`). Each drives one sg13g2_inv_1 with 1 fF on its output. An output at VDD is struck at its NMOS drains (current drawn from the node) and one at 0 V at its PMOS drains (current driven into it from VDD), under every input vector that sets that level, with the inputs held: two strikes for the inverter and four for each two-input gate, ten in all, at 25 C and tt.
40. **Sources.** The bias-dependent source: the reservoir Q_r = Q_dep (1 - exp(-t / tau_r)) - Q_c from the strike time at 1 ns, held at 0 or above, is collected at (Q_r / tau_c) tanh(V_j / V_k) with tau_r 50 fs, tau_c 5 ps and V_k 0.1 V, where V_j is the struck drain's reverse bias (the output's voltage for an NMOS drain, VDD less it for a PMOS drain, 0 when negative). A 1 F capacitor integrates the collected current, so its voltage is Q_c in fC, and the same current flows through a 0 V sense source at the output. The double-exponential source is eq. (1) of the switched-capacitor paper with tau_r 50 fs and tau_f 5 ps at the same charge. An idle PWL source forces time points every 25 fs for 0.3 ps and every 0.5 ps out to 25 ps from the strike, and the step ceiling is 0.1 ps. A run whose collected charge (reservoir) or delivered charge (either source) is more than 0.5% off Q_dep is void. LET is converted at 10.35 fC a micrometre for 1 MeV cm2/mg over a collection depth of 1 um, and every table carries LET, the depth and Q_dep.
41. **Width.** T_SET is the time between the output's first VDD/2 crossing and its last crossing, with the output within 10% of VDD of its rail 1 ns before the end and at the end, and an even count of crossings; otherwise the stop doubles from 4 ns, at most four times, and the run is unsettled, which gives no value. No crossing is a result: width 0, `pulse` 0.
42. **Threshold.** The least Q_dep whose output crosses VDD/2, by the bisection of item 5 (0.05 fC must not cross, 13 halvings in log space up to 1000 fC, the upper end run only when no halving crossed), for each gate, strike, vector, drive and supply with both sources. A crossing is decided at once; a run without one must settle at its rail by the rule of item 41. The threshold is the geometric mean of the final bracket, written with both ends and as a LET.
43. **Design.** Training: LET 1, 1.5, 2, 3, 5, 7, 10, 14, 20, 28 and 40 MeV cm2/mg, every drive and the three supplies, for each gate, strike and vector (792 points). Held-out: 8 points for each gate, strike and vector drawn with seed 5 (LET uniform in log from 1 to 40, VDD uniform from 1.08 V to 1.20 V to 0.1 mV, drive from the gate's set), and the bench points of `set_model.toml`, 4 for each gate, strike and vector at each of 1.11 V and 1.17 V, drawn with seed 6; every held-out LET lies at least 2% of its range in log from every training LET, the coordinate it is drawn in (7.7% of the value), and every held-out VDD at least 2% of its range from every training supply (2.4 mV). Every point runs with both sources, and the 72 thresholds with both: 2048 runs.
44. **Tables.** `python -m siqra set-runs` (`make set-table`) writes `results/set_training.csv`, `results/set_heldout.csv` and `results/set_threshold.csv`, each row with its deck hash. A point without a value is listed in `results/set_no_value.csv` with its reason and stands on `signoff/pending` as `siqra:set:CELL/STRIKE/VECTOR/SUPPLY/LET/SOURCE` (LET is `threshold` for a threshold; the source is named because each point runs with both). `python -m siqra set-hashes` renders every deck of the three tables again and holds it to its hash, and every planned point must stand in one table or in the list without a value, once. `make set-sample` rebuilds the rows of sg13g2_inv_1 at 1.08 V (every LET, both strikes and sources, and their four thresholds) and holds each equal to its committed row in every column.
45. **Reports.** `python -m siqra set-reports` writes, without ngspice, `set_width_ratio.csv` (the double-exponential over the bias-dependent width at every training point where both give a pulse), `set_threshold_let.csv` (the threshold LET and charge of each gate, strike, vector, drive and supply with both sources), `set_summary.md` and one plot a gate of T_SET against LET.
46. **Paper's form.** For each gate, strike and vector, T_SET = f_a(LET / S_T) + f_b(VDD) is fitted by least squares to the training points of the bias-dependent source that give a pulse, with S_T the drive: f_a piecewise linear with one knot at every LET / S_T where a training point gives a pulse, and f_b = b (VDD - 1.20 V). A fit whose matrix is rank-deficient stops with the gate's name. Below the lowest knot, or where f_a + f_b is 0 or less, the form says "no pulse".
47. **Table form.** For each gate, strike, vector and drive, the threshold LET of item 42 and the width at each training LET above it are interpolated linearly in VDD between the two supplies around the point (a supply without a pulse at that LET counts 0); the width is then interpolated linearly in LET from 0 at the interpolated threshold through those LETs. Below the threshold the form says "no pulse", and at a training supply it gives that supply's rows back.
48. **Judgement and files.** An entry of either form passes when at every held-out point of its gate, strike and vector (16: the 8 of seed 5 and the bench's 8) with a pulse |T_model - T_direct| is at most max(0.05 T_direct, 2 ps), and it says "no pulse" exactly where the direct run has none. `python -m siqra set-model` writes the entries that pass into `results/set_model_paper.json` and `results/set_model_table.json` (with their ranges: LET 1 to 40, VDD 1.08 V to 1.20 V, the gate's drives; an evaluation outside them is an error) and the others into `results/set_miss_paper.csv` and `results/set_miss_table.csv` with the worst error, its point and the ratio to the bound; each miss stands on `signoff/pending` as `siqra:set-model-FORM:GATE/STRIKE/VECTOR` (the vector's inputs joined by commas). A missing, duplicated or garbled row of the three tables, a held-out point within its clearance of a training value, and a point that the design does not hold stop the fit. `python -m siqra set-model-gate` evaluates every committed entry at its held-out points without ngspice and fails when one misses or when an entry stands in both or neither of its form's files.
49. **Held-out bench.** `replay/heldout_set.py` runs a fresh direct deck of the bias-dependent source at each bench point of its gate and corner, with the deck of the SET replay bench and its step ceiling raised to 0.5 ps, and evaluates the committed table-form entry by its own reading of the JSON file. A point whose error passes 1.2 times the bound, or that has a pulse on one side only, is a miss; a direct width more than 1 ps or 1% from its held-out row is a miss of its own.

## 4. Results

The figures of sections 4.1 to 4.3 come from `python -m siqra --workers 6 study --scope full` (the command of `make de-table`), run on 2026-12-23 with the decks of 334eab6 in 302 s on 6 workers, with no bisection from the cache. The committed tables are in `results/`, and `signoff run` holds each of them equal to the one that CI rebuilt.

### 4.1 Least Qcrit of each cell

The least Qcrit over every node, state and strike type of each cell (`results/worst_node_de.csv`) is given in fC in the following table. Every measurement of the grid has a value, so no node is left out of the least.

| VDD (V) | dfxtp_1 | dfrtp_4 | dlxtn_1 | sdfxtp_1 | edfxtp_1 | dlclkp_1 |
|---|---|---|---|---|---|---|
| 1.80 | 7.110 | 7.889 | 7.007 | 6.999 | 7.050 | 7.179 |
| 1.76 | 6.940 | 7.663 | 6.848 | 6.832 | 6.881 | 7.016 |
| 1.65 | 6.478 | 7.058 | 6.384 | 6.377 | 6.408 | 6.564 |
| 1.60 | 6.270 | 6.790 | 6.179 | 6.164 | 6.194 | 6.354 |
| 1.56 | 6.098 | 6.572 | 6.010 | 5.995 | 6.024 | 6.187 |
| 1.44 | 5.589 | 5.923 | 5.502 | 5.496 | 5.516 | 5.692 |
| 1.40 | 5.416 | 5.712 | 5.338 | 5.326 | 5.338 | 5.522 |
| 1.35 | 5.205 | 5.449 | 5.123 | 5.117 | 5.130 | 5.319 |
| 1.28 | 4.911 | 5.080 | 4.835 | 4.823 | 4.829 | 5.025 |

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
| 1.80 | sdfxtp_1 slave.q | 6.999 | edfxtp_1 master.qb | 7.784 |
| 1.76 | sdfxtp_1 slave.q | 6.832 | edfxtp_1 master.qb | 7.580 |
| 1.65 | sdfxtp_1 slave.q | 6.377 | edfxtp_1 master.qb | 7.007 |
| 1.60 | sdfxtp_1 slave.q | 6.164 | edfxtp_1 master.qb | 6.749 |
| 1.56 | sdfxtp_1 slave.q | 5.995 | edfxtp_1 master.qb | 6.533 |
| 1.44 | sdfxtp_1 slave.q | 5.496 | dfxtp_1 master.qb | 5.895 |
| 1.40 | sdfxtp_1 slave.q | 5.326 | dfxtp_1 master.qb | 5.678 |
| 1.35 | sdfxtp_1 slave.q | 5.117 | dfxtp_1 and sdfxtp_1 master.qb | 5.410 |
| 1.28 | sdfxtp_1 slave.q | 4.823 | dfxtp_1 and sdfxtp_1 master.qb | 5.037 |

### 4.3 Strikes beyond the rails

Of the 360 rows, 161 are marked: the struck node went more than 0.6 V beyond a rail at the upsetting charge (81 NMOS-drain and 80 PMOS-drain strikes), by 0.61 V to 8.69 V. The marked rows are, at every supply, both strikes on the nodes that a loop's strong forward stage drives (master.q and slave.qb of dfxtp_1 and sdfxtp_1, master.q of dfrtp_4 and edfxtp_1, latch.qb of dlxtn_1, latch.q of dlclkp_1), the NMOS-drain strike on edfxtp_1 slave.q, and the PMOS-drain strike on dfrtp_4 slave.q at eight supplies. Their Qcrit lies between 7.7 fC and 815 fC, the largest being dfrtp_4 master.q (stored 1, NMOS-drain strike), whose node reaches about -4.9 V. On these nodes the 5 ps source mostly drives the node beyond the rail while the weak feedback stage moves the partner, so their Qcrit says more about the ideal source than about a collected charge. The study's plot `build/study/full/qcrit_de.png` draws them with hollow markers. With the forced points of section 3, item 4, no figure of the table moves with a finer step: `replay/replay.py --max-step 1`, with a 1 ps step ceiling on every transient, held all 360 rows at 0.98 of their Qcrit and upset them at 1.02 in a run of 2026-12-23 with the decks of 334eab6 (720 runs, 530 s on two cores).

### 4.4 Held state against a written state

The tables keep the held state of section 3. `tests/test_stored_state.py` measures dfxtp_1 slave.q (stored 1, NMOS-drain strike, 1.28 V) both ways; the figures below come from a run of that test on 2026-12-23 with the decks of 334eab6 (`build/stored_state.csv`); the difference is reported, not gated.

| state set by | Qcrit (fC) | stack node a_1017_47 before the strike (V) |
|---|---|---|
| `.ic` at the hold vector | 4.911 | 0.921 |
| a write through D and CLK, 1.7 ns before the strike | 4.771 | 0.663 |

A strike 1.7 ns after the write needs 2.86% less charge. Only that delay was measured; a strike later, before the stack node reaches its held level, can need more than 2.86% less.

### 4.5 Plots

The study writes two plots under `build/study/full/`: `qcrit_de.png`, Qcrit against VDD with a panel a cell and a line a node, state and strike type; and `least_qcrit_de.png`, the least Qcrit of each cell against VDD. `make sc-reports` writes under `build/reports/sc/` the histograms of the ratio for each supply and strike type (`ratio_sc_de.png`, 18 panels), the ratio against the on-time at the least upsetting width (`ratio_on_time.png`), and for each cell Qcrit against VDD by both methods on a log scale, with the marked rows drawn hollow (`qcrit_vdd_CELL.png`). `make sc-sample` writes the same plots of the CI sample under `build/study/sample/`.

### 4.6 Injector sizing

The sizing of the whole grid was run on 2026-12-21 with the code of commit 85d267b (`python -m siqra --workers 7 size --scope full`, the command of `make sizing`) and took 1410 s on 7 workers. The cache held 1355 of its 2888 trials from a partial run of the sizing of commit ea0bc7c, whose sizing decks are the same. Its files were written again from the cache with the code of bcac204, which adds every trial's deck hash to the outcome table, and the committed files are those (42 s; every trial but two failed runs, which are never cached, came from the cache). The number of measurements that each C_SN served before it was abandoned, and the measurement that ended it, are given in the following table (`results/sc_sizing_csn.csv`).

| C_SN (fF) | 10 | 20 | 30 | 50 | 70 | 100 | 150 |
|---|---|---|---|---|---|---|---|
| measurements tried | 14 | 14 | 14 | 14 | 14 | 14 | 360 |
| measurements served | 0 | 0 | 0 | 0 | 7 | 11 | 360 |
| first unserved | dfrtp_4 master.q, 1, 1.76 V | the same | the same | the same | dfrtp_4 master.q, 1, 1.44 V | dfrtp_4 master.q, 1, 1.40 V | none |

C_SN 150 fF is the first in ascending order that serves every measurement, in the stepping deck and after its recompute, so it is adopted and no larger C_SN is tried. The C_SN below it are ended by dfrtp_4 master.q stored 1, the strong-driver node whose double-exponential Qcrit is the grid's largest: every N2 held it past 1 ns at 1.76 V from 10 fF to 50 fF, at 1.44 V at 70 fF and at 1.40 V at 100 fF. The sizing takes the measurements in descending order of the double-exponential Qcrit of section 4.1, so the first unserved measurement is the one that `make derive` finds on the committed tables; the counts and sizes are those of the run. The adopted sizing is the first with no measurement unserved; the landed sizing at 500 fF left ten. Of the ten, nine take a listed candidate at 150 fF, and dlclkp_1 latch.q (stored 0, 1.76 V) a refined width.

The run's decks are given in the following table, by the pass of the sizing that ran them (`build/sizing/sc_sizing_log.csv`, not committed).

| pass | decks | from the cache | ngspice time, summed over the rest |
|---|---|---|---|
| sizing at the 10 ps step | 2108 | 981 | 1395 s (1.24 s mean) |
| refinement at the 10 ps step | 30 | 0 | 42 s |
| recompute at the 1 ps step | 361 | 0 | 6515 s (18.0 s mean) |
| stepping-deck trials of the recompute's sizes | 375 | 372 | 5 s |
| re-size and its refinement at the 1 ps step | 14 | 2 | 51 s |

Twenty measurements take a refined width, every one a PMOS injection: P2 2.83 by 0.5 um (11 measurements, at 1.80 V and 1.76 V), 2.38 by 2.0 um (8, at 1.65 V, 1.44 V and 1.40 V) and 2.0 by 2.0 um (1, at 1.40 V). Each refined width has W_pass rows of its own in `results/injector_pass.csv` (8 rows beside the 189 of the listed candidates). The recompute moved one measurement, dlclkp_1 latch.q (stored 0, 1.76 V), which was sized again over the whole list and took P2 2.83 by 0.5 um in both decks; every other chosen size met the rule in both decks.

At 150 fF the NMOS injections take N2 0.84 by 0.60 um (110 measurements), 0.84 by 0.30 um (47), 0.84 by 0.15 um (19), 1.68 by 0.30 um (2) and 1.68 by 0.15 um (2). The PMOS injections take P2 from 0.84 by 2.0 um to 6.72 by 2.0 um, most often 0.84 by 0.5 um (61), 0.84 by 1.0 um (31), 1.68 by 0.5 um (29) and 6.72 by 1.0 um (27). The recomputed on-times run from 113 ps to 976 ps for NMOS and from 124 ps to 902 ps for PMOS injection.

The derivation of `make derive` reads the 2514 distinct trial outcomes of `results/sc_trials.csv` (every deck of the run, once) and the 197 W_pass rows, runs the same sizing loop and holds `injector_pass.csv`, `sc_sizing.csv`, `sc_sizing_csn.csv`, `sc_unserved.csv` and `sc_trials.csv` equal to the committed files, rendering each trial's deck against its hash as it goes.

### 4.7 Switched-capacitor Qcrit of the whole grid

The switched-capacitor table of the whole grid, `results/qcrit_sc.csv`, was made on 2026-12-21 with the code of commit 52e60d6 and the committed sizing of section 4.6 (`python -m siqra --workers 7 inject --scope full`, the command of `make sc-table`) in 802 s on 7 workers, with no search from the cache. All 360 measurements have a value, and `results/sc_no_value.csv` is empty. The least switched-capacitor Qcrit of each cell is given in fC in the following table, with the least double-exponential Qcrit of section 4.1 in brackets.

| VDD (V) | dfxtp_1 | dfrtp_4 | dlxtn_1 | sdfxtp_1 | edfxtp_1 | dlclkp_1 |
|---|---|---|---|---|---|---|
| 1.80 | 10.50 (7.110) | 11.74 (7.889) | 10.48 (7.007) | 10.47 (6.999) | 10.66 (7.050) | 10.53 (7.179) |
| 1.76 | 10.45 (6.940) | 11.43 (7.663) | 10.23 (6.848) | 10.23 (6.832) | 10.41 (6.881) | 10.29 (7.016) |
| 1.65 | 9.680 (6.478) | 10.79 (7.058) | 9.660 (6.384) | 9.658 (6.377) | 9.638 (6.408) | 9.724 (6.564) |
| 1.60 | 9.440 (6.270) | 10.44 (6.790) | 9.418 (6.179) | 9.416 (6.164) | 9.396 (6.194) | 9.487 (6.354) |
| 1.56 | 9.271 (6.098) | 10.18 (6.572) | 9.115 (6.010) | 9.112 (5.995) | 9.225 (6.024) | 9.322 (6.187) |
| 1.44 | 8.558 (5.589) | 9.345 (5.923) | 8.434 (5.502) | 8.432 (5.496) | 8.511 (5.516) | 8.612 (5.692) |
| 1.40 | 8.342 (5.416) | 9.052 (5.712) | 8.230 (5.338) | 8.227 (5.326) | 8.209 (5.338) | 8.400 (5.522) |
| 1.35 | 8.064 (5.205) | 8.746 (5.449) | 7.964 (5.123) | 7.961 (5.117) | 7.942 (5.130) | 8.124 (5.319) |
| 1.28 | 7.613 (4.911) | 8.272 (5.080) | 7.527 (4.835) | 7.524 (4.823) | 7.507 (4.829) | 7.736 (5.025) |

The least switched-capacitor Qcrit of every cell and supply is an NMOS injection, on the node that gives the double-exponential least in five cells. In dfrtp_4 it is master.qb stored 1, where the double-exponential least is master.qb stored 0. Against the table of the landed 500 fF sizing, the least values moved by 1.5% at most (edfxtp_1 at 1.80 V, 10.50 fC to 10.66 fC).

The ratio of the switched-capacitor Qcrit to the double-exponential Qcrit of the same node, state and supply is summarised in the following table (`results/ratio_summary.csv`, made by `make sc-reports` on 2026-12-23 from the committed tables). The marked rows are those whose struck node went more than 0.6 V beyond a rail under the double-exponential source (section 4.3).

| VDD (V) | strike | pairs | least | median | greatest | unmarked: pairs, median | marked: pairs, median |
|---|---|---|---|---|---|---|---|
| 1.80 | nmos | 20 | 0.05419 | 1.407 | 1.616 | 11, 1.496 | 9, 0.1547 |
| 1.80 | pmos | 20 | 0.4773 | 2.887 | 3.765 | 11, 2.811 | 9, 3.271 |
| 1.76 | nmos | 20 | 0.05489 | 1.411 | 1.623 | 11, 1.497 | 9, 0.1637 |
| 1.76 | pmos | 20 | 0.4461 | 2.621 | 7.370 | 11, 2.569 | 9, 3.101 |
| 1.65 | nmos | 20 | 0.05804 | 1.434 | 1.640 | 11, 1.504 | 9, 0.1674 |
| 1.65 | pmos | 20 | 0.7932 | 2.196 | 5.937 | 11, 2.168 | 9, 5.775 |
| 1.60 | nmos | 20 | 0.06064 | 1.449 | 1.653 | 11, 1.517 | 9, 0.1572 |
| 1.60 | pmos | 20 | 0.6933 | 2.049 | 5.511 | 11, 2.034 | 9, 5.290 |
| 1.56 | nmos | 20 | 0.06411 | 1.461 | 1.658 | 11, 1.520 | 9, 0.1620 |
| 1.56 | pmos | 20 | 0.6291 | 1.953 | 5.231 | 11, 1.948 | 9, 4.979 |
| 1.44 | nmos | 20 | 0.04509 | 1.471 | 1.676 | 11, 1.534 | 9, 0.1310 |
| 1.44 | pmos | 20 | 0.3567 | 3.161 | 5.938 | 11, 3.201 | 9, 3.013 |
| 1.40 | nmos | 20 | 0.04601 | 1.477 | 1.681 | 11, 1.542 | 9, 0.1325 |
| 1.40 | pmos | 20 | 0.3001 | 2.706 | 4.808 | 11, 4.581 | 9, 2.635 |
| 1.35 | nmos | 20 | 0.04819 | 1.481 | 1.685 | 11, 1.555 | 9, 0.1358 |
| 1.35 | pmos | 20 | 0.2520 | 2.472 | 3.478 | 11, 3.149 | 9, 2.327 |
| 1.28 | nmos | 20 | 0.04084 | 1.341 | 1.692 | 11, 1.555 | 9, 0.1365 |
| 1.28 | pmos | 20 | 0.2028 | 2.472 | 3.876 | 12, 2.408 | 8, 3.453 |

The ratios fall into the groups of the following table, over all supplies (`results/ratio_sc_de.csv`, of the same run).

| group | pairs | ratio | on-time (ps) | cause |
|---|---|---|---|---|
| NMOS injection, unmarked | 99 | 1.24 to 1.69 | 113 to 885 | the injection lasts far longer than the 5 ps source, and the restoring stage returns part of the charge meanwhile; the switch's drain and the on half-dummy add capacitance to the node (review table, finding 4.10) |
| NMOS injection, marked | 81 | 0.041 to 0.231 | 315 to 974 | the double-exponential source drives the node far below ground, while N2 cannot pull the node below C_SN's voltage, which starts at 0 V |
| PMOS injection, unmarked | 100 | 1.49 to 5.94 | 125 to 904 | the least W_pass of the g5v0d10v5 chain is 107 ps, and the rule gives long on-times |
| PMOS injection, marked | 80 | 0.20 to 7.37 | 139 to 747 | as above; below 1 only on dfrtp_4 master.q (stored 0), at every supply, where the double-exponential source needs 122 fC to 143 fC |

The ratio follows the on-time more than the supply, as `ratio_on_time.png` of `make sc-reports` shows (copied in `doc/figures/`, from the run of 2026-12-23 above). On the PMOS side the switched-capacitor Qcrit of one node steps where its sizing changes switch from one supply to the next, as `doc/figures/qcrit_vdd_dfxtp_1.png` shows for dfxtp_1: a slower switch gives a longer on-time and a larger Qcrit. No ratio bound is a pass mark: the ratios are reported, not judged. The switched-capacitor paper reports ratios within 25% for its 65 nm cells at C_SN of 30 fF to 70 fF and on-times of 10 ps to 40 ps; here the chains of kit devices and the on-time rule give on-times several times as long, and Qcrit from a slow injection is the larger.

![Ratio against the on-time](doc/figures/ratio_on_time.png)

![Qcrit against VDD, dfxtp_1](doc/figures/qcrit_vdd_dfxtp_1.png)

The CI sample (dfxtp_1 and dlxtn_1 at 1.80 V and 1.28 V, 24 measurements, all with a value) is rebuilt in CI with the same sizing, and `python -m siqra compare` holds each of its rows equal to the committed whole-table row.

### 4.8 Fall-time sweep

The sweep table, `results/qcrit_sweep.csv`, was made on 2026-12-23 by `python -m siqra --workers 6 sweep --scope full` (the command of `make sweep`) with the decks of 334eab6, in 475 s on 6 workers; 120 of its 840 bisections, the points at 5 ps, came from the cache of the supply table's run. All 840 points have a value, and `results/sweep_no_value.csv` is empty. The reports below were made on 2026-12-23 by the recipe of `make sweep-reports` from the same tables.

The largest Qcrit of the sweep is that of the supply table, dfrtp_4 master.q stored 1 at 5 ps (809.8 fC to 814.7 fC); at 10 ps it needs 176.3 fC at 1.80 V, and no point beyond 5 ps needs more than 350.8 fC (dlclkp_1 latch.q stored 1, 1.28 V, 15 ps). The strong-driver nodes are not monotonic in tau_f: dfxtp_1 slave.qb stored 1 at 1.28 V needs 223.7 fC at 5 ps, 312.0 fC at 10 ps, 105.7 fC at 20 ps and 21.52 fC at 50 ps. Of the 840 rows, 182 are marked as driven more than 0.6 V beyond a rail.

The ratio of the switched-capacitor Qcrit to the double-exponential Qcrit at 5 ps and at 50 ps, and the matching fall times in ps by node (stored state in brackets), are given for each cell and supply in the following table (`results/sweep_summary.csv` and `results/matching_fall_time.csv`).

| cell | VDD (V) | ratio at 5 ps | ratio at 50 ps | matching fall time (ps) |
|---|---|---|---|---|
| dfxtp_1 | 1.80 | 0.147 to 3.34 | 1.19 to 2.19 | master.q (1) 9.492; slave.qb (1) 27.32 |
| dfxtp_1 | 1.56 | 0.0909 to 5.00 | 1.12 to 2.91 | master.q (1) 12.07; slave.qb (1) 24.76 |
| dfxtp_1 | 1.28 | 0.0957 to 3.47 | 1.38 to 2.20 | master.q (1) 12.36; slave.qb (1) 34.83 |
| dfrtp_4 | 1.80 | 0.0542 to 3.77 | 1.15 to 2.73 | master.q (1) 16.16; master.q (0) 7.341 |
| dfrtp_4 | 1.56 | 0.0641 to 3.20 | 1.28 to 2.75 | master.q (1) 13.83; master.q (0) 6.276 |
| dfrtp_4 | 1.28 | 0.0408 to 3.88 | 1.17 to 2.71 | master.q (1) 14.90; master.q (0) 11.89 |
| dlxtn_1 | 1.80 | 0.176 to 3.36 | 1.20 to 1.88 | latch.qb (1) 26.89 |
| dlxtn_1 | 1.56 | 0.211 to 4.98 | 1.12 to 2.90 | latch.qb (1) 24.54 |
| dlxtn_1 | 1.28 | 0.169 to 3.45 | 1.38 to 2.18 | latch.qb (1) 29.58 |
| sdfxtp_1 | 1.80 | 0.151 to 3.36 | 1.20 to 2.16 | master.q (1) 9.419; slave.qb (1) 26.74 |
| sdfxtp_1 | 1.56 | 0.0946 to 5.04 | 1.12 to 2.90 | master.q (1) 11.84; slave.qb (1) 24.19 |
| sdfxtp_1 | 1.28 | 0.0995 to 3.50 | 1.38 to 2.19 | master.q (1) 12.17; slave.qb (1) 29.15 |
| edfxtp_1 | 1.80 | 0.144 to 3.29 | 1.19 to 1.85 | master.q (1) 18.64; slave.q (1) 22.40 |
| edfxtp_1 | 1.56 | 0.133 to 5.23 | 1.12 to 2.93 | master.q (1) 23.91; slave.q (1) 19.84 |
| edfxtp_1 | 1.28 | 0.107 to 3.52 | 1.32 to 2.14 | master.q (1) 24.68; slave.q (1) 25.15 |
| dlclkp_1 | 1.80 | 0.155 to 3.27 | 1.18 to 1.87 | latch.q (1) 29.72 |
| dlclkp_1 | 1.56 | 0.183 to 5.07 | 1.14 to 2.98 | latch.q (1) 28.00 |
| dlclkp_1 | 1.28 | 0.146 to 3.45 | 1.37 to 2.19 | latch.q (1) 35.23 |

At 50 ps every ratio lies between 1.12 and 2.98, so the switched-capacitor Qcrit stays above the double-exponential one on every node even at the longest strike. The longer strike closes most of the gap on the weak nodes: dfxtp_1 slave.q stored 1 at 1.80 V goes from 1.48 at 5 ps to 1.19 at 50 ps. The 30 node states with a matching fall time are exactly those whose ratio at 5 ps lies below 1, and every one of them is a strong-driver node whose 5 ps row is marked as driven beyond a rail; their double-exponential Qcrit falls steeply with tau_f and crosses the switched-capacitor Qcrit once, between 6.28 ps and 35.2 ps. The other 90 node states have none, each because the switched-capacitor Qcrit lies above the whole curve from 5 ps to 50 ps; none is crossed twice. A double-exponential strike therefore stands in for the switched-capacitor injection only on the strong-driver nodes, at the fall time that the file gives for each; on every other node the two methods differ by more than the fall time can explain over this range.

Every matching fall time is checked by a second simulation, `tests/test_sweep_probe.py`: a bisection at the interpolated fall time must give the switched-capacitor Qcrit within 10%. In the run of that test on 2026-12-23 with the decks of 334eab6, the 30 bisections gave errors from -8.7% (dfrtp_4 master.q stored 0 at 1.80 V, 7.341 ps) to +5.0% (the same node at 1.56 V, 6.276 ps); 29 of the 30 are low, because the curves are convex between their bracketing points and the interpolation overestimates the fall time a little. For dfxtp_1 master.q stored 1 at 1.28 V, the bisection at 12.36 ps gives 25.67 fC against 27.30 fC (6.0% low), between 36.89 fC at 10 ps and 20.75 fC at 15 ps.

The figures below are `qcrit_tau_f_dfxtp_1_1v28.png` and `ratio_tau_f_dlxtn_1_1v28.png` of `make sweep-reports` of 2026-12-23, copied into `doc/figures/`. The dotted lines in the first are the switched-capacitor Qcrit of each node, and the crosses the matching fall times.

![Qcrit against tau_f, dfxtp_1 at 1.28 V](doc/figures/qcrit_tau_f_dfxtp_1_1v28.png)

![Ratio against tau_f, dlxtn_1 at 1.28 V](doc/figures/ratio_tau_f_dlxtn_1_1v28.png)

### 4.9 Data of the superposition model

The training and held-out tables, `results/model_training.csv` and `results/model_heldout.csv`, were made on 2026-12-23 by `python -m siqra --workers 6 model-runs --scope full` (the command of `make model-runs`) with the decks of 334eab6, in 1887 s on 6 workers: 2597 bisections ran, the two points without a value among them, and 3398 came from the cache, each a point of the earlier model run that has a value. A bisection took 4.3 s on average and 65.6 s at most.

The drive grids of item 21 give 576 of the training points, on the 32 node states of the five families with more than one drive; all have a value, and 86 of them are marked. Of the 5995 points, 5993 have a value: 2630 training rows and 3363 held-out rows, of which 1920 are seeded points, 1152 box corners, 288 the bench's points of the dfxtp family and 3 probe points. 662 training rows and 590 held-out rows are marked as driven more than 0.6 V beyond a rail; Qcrit spans 4.731 fC to 904.0 fC.

The two points without a value are given in the following table; each stands on `signoff/pending` by name.

| point | reason |
|---|---|
| dfrtp_1 master.q stored 1, 1.80 V, 85 C, 5 fF, 5 ps (one at a time) | the transient stopped at 0.100 ns of 2 ns at bisection step 4, 538.5 fC, which drives the node near -5 V |
| dfrtp_1 master.q stored 1, 1.80 V, 125 C, 5 fF, 5 ps (one at a time and both pair grids on temperature) | the same, at 125 C |

The same node gives 834.7 fC at the nominal point, and 729.8 fC at 125 C and 1.28 V and 731.6 fC at 125 C and 1.56 V, with the node near -4.5 V; it is a strong-driver node of the kind that item 6 marks, whose rows are least trustworthy.

The tables below give the Qcrit of the least-Qcrit node of each family (the node state of least Qcrit at the nominal point; stored state in brackets) against each parameter, through the nominal point. They were made on 2026-12-23 by `make model-reports` from these tables (`results/model_one_at_a_time.csv` holds every node state); a value marked * was driven beyond a rail, and '-' is a drive that the kit lacks.

Qcrit in fC against drive, the other parameters nominal, is given in the following table.

| family | node | 1 | 2 | 4 |
|---|---|---|---|---|
| dfxtp | slave.q (1) | 7.110 | 7.453 | 7.860 |
| dfrtp | slave.q (1) | 7.444 | 7.927 | 8.763 |
| dlxtn | latch.q (1) | 7.007 | 7.390 | 7.927 |
| sdfxtp | slave.q (1) | 6.999 | 7.337 | 7.889 |
| edfxtp | master.qb (1) | 7.050 | - | - |
| dlclkp | latch.qb (1) | 7.179 | 7.179 | 7.067 |

Qcrit in fC against load (fF), the other parameters nominal, is given in the following table.

| family | node | 1 | 5 | 20 | 50 |
|---|---|---|---|---|---|
| dfxtp | slave.q (1) | 7.110 | 7.110 | 7.110 | 7.110 |
| dfrtp | slave.q (1) | 7.453 | 7.444 | 7.444 | 7.444 |
| dlxtn | latch.q (1) | 7.016 | 7.007 | 7.007 | 7.007 |
| sdfxtp | slave.q (1) | 6.999 | 6.999 | 6.999 | 6.999 |
| edfxtp | master.qb (1) | 7.050 | 7.050 | 7.050 | 7.050 |
| dlclkp | latch.qb (1) | 7.179 | 7.179 | 7.179 | 7.179 |

Qcrit in fC against VDD (V), the other parameters nominal, is given in the following table.

| family | node | 1.28 | 1.35 | 1.40 | 1.44 | 1.56 | 1.60 | 1.65 | 1.76 | 1.80 |
|---|---|---|---|---|---|---|---|---|---|---|
| dfxtp | slave.q (1) | 4.911 | 5.205 | 5.416 | 5.589 | 6.098 | 6.270 | 6.478 | 6.940 | 7.110 |
| dfrtp | slave.q (1) | 4.923 | 5.255 | 5.502 | 5.692 | 6.277 | 6.470 | 6.717 | 7.248 | 7.444 |
| dlxtn | latch.q (1) | 4.835 | 5.123 | 5.338 | 5.502 | 6.010 | 6.179 | 6.384 | 6.848 | 7.007 |
| sdfxtp | slave.q (1) | 4.823 | 5.117 | 5.326 | 5.496 | 5.995 | 6.164 | 6.377 | 6.832 | 6.999 |
| edfxtp | master.qb (1) | 4.829 | 5.130 | 5.338 | 5.516 | 6.024 | 6.194 | 6.408 | 6.881 | 7.050 |
| dlclkp | latch.qb (1) | 5.025 | 5.319 | 5.522 | 5.692 | 6.187 | 6.354 | 6.564 | 7.016 | 7.179 |

Qcrit in fC against temperature (C), the other parameters nominal, is given in the following table.

| family | node | -40 | 25 | 85 | 125 |
|---|---|---|---|---|---|
| dfxtp | slave.q (1) | 7.092 | 7.110 | 7.135 | 7.144 |
| dfrtp | slave.q (1) | 7.284 | 7.444 | 7.589 | 7.654 |
| dlxtn | latch.q (1) | 6.999 | 7.007 | 7.041 | 7.041 |
| sdfxtp | slave.q (1) | 6.982 | 6.999 | 7.024 | 7.033 |
| edfxtp | master.qb (1) | 7.007 | 7.050 | 7.101 | 7.118 |
| dlclkp | latch.qb (1) | 7.187 | 7.179 | 7.196 | 7.187 |

Qcrit in fC against tau_f (ps), the other parameters nominal, is given in the following table.

| family | node | 5 | 10 | 20 | 35 | 50 |
|---|---|---|---|---|---|---|
| dfxtp | slave.q (1) | 7.110 | 7.301 | 7.682 | 8.259 | 8.817 |
| dfrtp | slave.q (1) | 7.444 | 7.645 | 8.023 | 8.596 | 9.142 |
| dlxtn | latch.q (1) | 7.007 | 7.205 | 7.589 | 8.170 | 8.732 |
| sdfxtp | slave.q (1) | 6.999 | 7.187 | 7.571 | 8.150 | 8.711 |
| edfxtp | master.qb (1) | 7.050 | 7.231 | 7.608 | 8.170 | 8.721 |
| dlclkp | latch.qb (1) | 7.179 | 7.372 | 7.756 | 8.340 | 8.902 |

On these weak nodes the load on the data output moves Qcrit by 0.13% at most, since the output buffer stands between the loop and the pin. From 25 C, temperature moves it by 2.8% at most (dfrtp slave.q, 7.284 fC at -40 C to 7.654 fC at 125 C). Drive 4 raises it by 10.5% to 17.7%, except in dlclkp, whose latch.qb falls by 1.6%. From 1.80 V to 1.28 V it falls by 30.0% to 33.9%, and from 5 ps to 50 ps it rises by 22.8% to 24.6%.

The figures below give, for each family, Qcrit of every node state against temperature and against load at drive 1 and the other parameters nominal (`qcrit_temp_load_FAMILY.png` of `make model-reports` of 2026-12-23, copied into `doc/figures/`). Hollow markers were driven beyond a rail, and a point without a value is named in its panel. Over -40 C to 125 C, the 19 node states whose Qcrit lies below 10 fC at the nominal point move by 7.2% at most, while the other 21 move by 0.6% (dfrtp slave.qb stored 0, 10.8 fC) to 61% (dfxtp master.q stored 0, 20.4 fC).

![Qcrit against temperature and load, dfxtp](doc/figures/qcrit_temp_load_dfxtp.png)

![Qcrit against temperature and load, dfrtp](doc/figures/qcrit_temp_load_dfrtp.png)

![Qcrit against temperature and load, dlxtn](doc/figures/qcrit_temp_load_dlxtn.png)

![Qcrit against temperature and load, sdfxtp](doc/figures/qcrit_temp_load_sdfxtp.png)

![Qcrit against temperature and load, edfxtp](doc/figures/qcrit_temp_load_edfxtp.png)

![Qcrit against temperature and load, dlclkp](doc/figures/qcrit_temp_load_dlclkp.png)

Two held-out rows were played back by the replay script run directly, outside signoff (`tests/test_model_replay.py`, run on 2026-12-23 with the decks of 334eab6), each at 0.98 and 1.02 of its Qcrit in ngspice runs of their own, with the lines of the kit's tt section and the row's `.temp` in the header, as signoff's header has them. The results are given in the following table. No held-out point lies at -40 C, since the 2% exclusion keeps every point 3.3 C from it, so the coldest held-out rows, the box corners at -36.7 C, stand in for it.

| row | Qcrit | at 0.98 | at 1.02 |
|---|---|---|---|
| dfxtp_1 slave.q stored 1, box corner: 1.291 V, -36.7 C, 1.98 fF, 5.9 ps | 4.953 fC | held (4.854 fC delivered, settled by 4 ns) | upset (5.053 fC delivered) |
| dlxtn_4 latch.q stored 1 (net a_561_413), seed 2: 1.309 V, -26 C, 47.44 fF, 42.6 ps | 5.782 fC | held (5.667 fC delivered, settled by 4 ns) | upset (5.898 fC delivered) |

### 4.10 Superposition model

The model files and miss lists in `results/` were made on 2026-12-23 by `make model` (`python -m siqra model --results results --out build/reports/model`) from the training and held-out tables of section 4.9, without ngspice; the tables below are its `model_fit.md`. CI makes the six files again and holds them equal to the committed ones. The three forms side by side over the 40 node states are given in the following table; the worst ratio of a form is over the node states that it writes ('-' where it writes none), and the median is over all 40 node states, written or missed.

| form | written within the rails (of 22) | written marked (of 18) | written in all | worst held-out ratio written | median worst ratio |
|---|---|---|---|---|---|
| one-parameter | 0 | 0 | 0 | - | 4.02 |
| pair | 9 | 0 | 9 | 0.863 | 2.00 |
| third | 20 | 0 | 20 | 0.940 | 1.07 |

Among the 20 node states that the third form writes is the sample node, dfxtp slave.q stored 1. The node states that each form writes and misses are given for each family in the following table.

| family | node states | one-parameter: written | missed | pair: written | missed | third: written | missed |
|---|---|---|---|---|---|---|---|
| dfxtp | 8 | 0 | 8 | 1 | 7 | 4 | 4 |
| dfrtp | 8 | 0 | 8 | 1 | 7 | 3 | 5 |
| dlxtn | 4 | 0 | 4 | 0 | 4 | 2 | 2 |
| sdfxtp | 8 | 0 | 8 | 1 | 7 | 4 | 4 |
| edfxtp | 8 | 0 | 8 | 5 | 3 | 5 | 3 |
| dlclkp | 4 | 0 | 4 | 1 | 3 | 2 | 2 |

The third form's choice by the rule of item 25 is given in the following table. Ln Q is chosen for 37 of the 40 node states; Q / VDD wins only on three PMOS-drain states of the marked kind (dfxtp slave.qb, dlxtn latch.qb and sdfxtp slave.qb, each stored 0). Twelve Q / VDD candidates were refused for going to zero or less on their knot grid, and no chosen candidate was. The leave-one-out score of the chosen candidate lies within the limit on 21 node states, and 20 are written on the held-out points; the probe of finding 7.5, on the table without drive grids, had found 16 and 15 within the limit for ln Q and Q / VDD with three pairs.

| chosen candidate | node states | written |
|---|---|---|
| ln Q, three pairs | 17 | 9 |
| ln Q, five pairs | 20 | 11 |
| Q / VDD, five pairs | 3 | 0 |

The worst held-out error ratio of every node state in every form, with its error and the third form's choice and leave-one-out score, is given in the following table.

| family | node (stored) | one-parameter: ratio | error (fC) | pair: ratio | error (fC) | third: ratio | error (fC) | third form's choice | its leave-one-out ratio |
|---|---|---|---|---|---|---|---|---|---|
| dfxtp | master.q (0) | 5.63* | 4.72 | 3.94* | 3.71 | 3.37* | 3.33 | ln Q, 3 pairs | 1.73 |
| dfxtp | master.q (1) | 97.1* | 82.9 | 79.9* | 76.5 | 9.09* | 52.8 | ln Q, 3 pairs | 11.0 |
| dfxtp | master.qb (0) | 3.38* | 0.931 | 1.31* | 0.548 | 0.317 | 0.133 | ln Q, 3 pairs | 0.301 |
| dfxtp | master.qb (1) | 2.24* | 0.616 | 0.382 | 0.105 | 0.349 | 0.103 | ln Q, 3 pairs | 0.201 |
| dfxtp | slave.q (0) | 3.96* | 1.72 | 2.00* | 0.867 | 0.743 | 0.323 | ln Q, 5 pairs | 0.394 |
| dfxtp | slave.q (1) | 3.01* | 0.846 | 1.07* | 0.300 | 0.940 | 0.264 | ln Q, 5 pairs | 0.762 |
| dfxtp | slave.qb (0) | 4.10* | 2.69 | 4.50* | 4.30 | 2.60* | 3.47 | Q / VDD, 5 pairs | 1.89 |
| dfxtp | slave.qb (1) | 77.7* | 97.1 | 137* | 173 | 21.1* | 39.4 | ln Q, 5 pairs | 30.5 |
| dfrtp | master.q (0) | 18.3* | 49.8 | 10.4* | 11.4 | 7.24* | 19.7 | ln Q, 5 pairs | 6.61 |
| dfrtp | master.q (1) | 54.2* | 62.8 | 26.8* | 147 | 8.83* | 246 | ln Q, 5 pairs | 6.52 |
| dfrtp | master.qb (0) | 2.68* | 0.995 | 1.46* | 0.544 | 0.496 | 0.184 | ln Q, 3 pairs | 0.418 |
| dfrtp | master.qb (1) | 2.09* | 0.613 | 0.393 | 0.115 | 0.330 | 0.0964 | ln Q, 3 pairs | 0.312 |
| dfrtp | slave.q (0) | 9.75* | 11.0 | 10.1* | 11.4 | 9.02* | 10.2 | ln Q, 5 pairs | 1.11 |
| dfrtp | slave.q (1) | 3.51* | 0.990 | 1.45* | 0.376 | 0.907 | 0.256 | ln Q, 5 pairs | 0.753 |
| dfrtp | slave.qb (0) | 4.87* | 1.83 | 3.33* | 1.71 | 1.38* | 1.17 | ln Q, 5 pairs | 0.730 |
| dfrtp | slave.qb (1) | 2.30* | 1.07 | 4.82* | 2.56 | 3.42* | 3.76 | ln Q, 3 pairs | 2.56 |
| dlxtn | latch.q (0) | 3.81* | 1.69 | 1.86* | 0.825 | 0.682 | 0.302 | ln Q, 5 pairs | 0.348 |
| dlxtn | latch.q (1) | 2.98* | 0.847 | 1.04* | 0.270 | 0.872 | 0.248 | ln Q, 5 pairs | 0.691 |
| dlxtn | latch.qb (0) | 4.06* | 2.67 | 4.50* | 4.28 | 2.47* | 3.29 | Q / VDD, 5 pairs | 1.89 |
| dlxtn | latch.qb (1) | 75.6* | 93.1 | 133* | 166 | 21.9* | 27.3 | ln Q, 5 pairs | 31.1 |
| sdfxtp | master.q (0) | 5.68* | 4.78 | 3.66* | 3.45 | 2.72* | 3.28 | ln Q, 3 pairs | 1.73 |
| sdfxtp | master.q (1) | 90.9* | 77.8 | 85.9* | 82.2 | 8.57* | 48.6 | ln Q, 3 pairs | 9.88 |
| sdfxtp | master.qb (0) | 3.45* | 0.948 | 1.30* | 0.545 | 0.328 | 0.137 | ln Q, 5 pairs | 0.307 |
| sdfxtp | master.qb (1) | 2.25* | 0.615 | 0.406 | 0.111 | 0.378 | 0.103 | ln Q, 5 pairs | 0.217 |
| sdfxtp | slave.q (0) | 3.98* | 1.73 | 2.00* | 0.872 | 0.747 | 0.325 | ln Q, 5 pairs | 0.382 |
| sdfxtp | slave.q (1) | 3.02* | 0.851 | 1.05* | 0.270 | 0.883 | 0.249 | ln Q, 5 pairs | 0.692 |
| sdfxtp | slave.qb (0) | 4.37* | 2.82 | 4.22* | 4.00 | 2.24* | 2.99 | Q / VDD, 5 pairs | 1.56 |
| sdfxtp | slave.qb (1) | 77.5* | 96.3 | 137* | 172 | 20.7* | 25.8 | ln Q, 5 pairs | 31.8 |
| edfxtp | master.q (0) | 4.09* | 2.63 | 1.71* | 1.04 | 1.20* | 1.09 | ln Q, 3 pairs | 1.80 |
| edfxtp | master.q (1) | 24.7* | 18.0 | 22.2* | 44.4 | 6.10* | 6.25 | ln Q, 3 pairs | 9.66 |
| edfxtp | master.qb (0) | 4.44* | 1.21 | 0.863 | 0.361 | 0.291 | 0.122 | ln Q, 3 pairs | 0.532 |
| edfxtp | master.qb (1) | 1.61* | 0.431 | 0.262 | 0.0702 | 0.272 | 0.0729 | ln Q, 3 pairs | 0.630 |
| edfxtp | slave.q (0) | 3.23* | 1.75 | 0.752 | 0.583 | 0.319 | 0.247 | ln Q, 3 pairs | 0.788 |
| edfxtp | slave.q (1) | 50.1* | 83.5 | 42.4* | 70.7 | 13.2* | 80.5 | ln Q, 3 pairs | 6.62 |
| edfxtp | slave.qb (0) | 3.32* | 1.30 | 0.809 | 0.429 | 0.342 | 0.181 | ln Q, 3 pairs | 0.450 |
| edfxtp | slave.qb (1) | 1.48* | 0.525 | 0.498 | 0.177 | 0.414 | 0.147 | ln Q, 3 pairs | 0.483 |
| dlclkp | latch.q (0) | 4.72* | 4.33 | 5.77* | 5.69 | 4.70* | 4.64 | ln Q, 5 pairs | 3.44 |
| dlclkp | latch.q (1) | 28.9* | 29.0 | 27.6* | 26.8 | 5.86* | 13.3 | ln Q, 5 pairs | 2.52 |
| dlclkp | latch.qb (0) | 3.82* | 1.11 | 1.80* | 0.777 | 0.462 | 0.200 | ln Q, 5 pairs | 0.360 |
| dlclkp | latch.qb (1) | 2.19* | 0.597 | 0.599 | 0.163 | 0.536 | 0.146 | ln Q, 5 pairs | 0.257 |

A ratio marked * belongs to a node state that the form misses. A model that gives zero or less on its knot grid is missed whatever its ratio. A ratio of 1 is an error of 5% of the direct Qcrit, or 0.2 fC below 4 fC; no held-out Qcrit lies below 4.8 fC, so every point here was judged on its 5%.

The worst point of a node state is a box corner for 35 of the 40 node states in the one-parameter form, 37 in the pair form and 35 in the third; the others are seeded points (5, 3 and 4) and, for dfxtp master.q stored 0 in the third form, a bench point. No worst point is a probe point, and every node state that a form writes has its worst point at a box corner. At the probe points of item 21, dlclkp latch.q stored 0 lies over the limit in the third form by 2.347 fC (2.623 times the limit; 20.25 fC against 17.90 fC), dfrtp master.qb stored 0 in the pair form by 0.5170 fC (1.397 times) and edfxtp slave.qb stored 1 in the one-parameter form by 0.3940 fC (1.125 times), so each of these forms misses its node state; the third form writes the last two, at 0.470 and 0.120 of the limit at their probe points.

The misses fall into two groups.

- *Node states within the rails.* Of the 22 node states whose nominal row lies within the rails, the third form writes 20. The two it misses, dfrtp slave.q stored 0 and dfrtp slave.qb stored 0, fail at 5 and 3 of their 80 held-out points, each worst at a box corner of dfrtp_4: at 1.98 fF, 1.789 V, 121.7 C and 5.9 ps by 9.017 times the limit (12.42 fC against 22.61 fC, where the strike drives the node 1.459 V beyond a rail), and at 49.02 fF, 1.291 V, -36.7 C and 49.1 ps by 1.383 times. The pair form misses 13 of the 22, each worst at a box corner; 69 of their 99 failing points have VDD below 1.45 V and tau_f above 25 ps, 44 of them with drive 2 or 4, where the effects of drive, supply and fall time multiply, which only the third form's space and drive pairs follow (review table, finding 7.5). The one-parameter form misses all 22.
- *Node states marked beyond a rail.* Of the 18 node states whose nominal row is marked, no form writes one. The eight PMOS-drain states (stored 0) come nearest in the third form, at 1.204 (edfxtp master.q) to 7.236 (dfrtp master.q) times the limit, with the worst point at a box corner for seven of them and at a bench point for dfxtp master.q. The ten NMOS-drain states miss by up to 245.7 fC (dfrtp master.q stored 1, third form), and 14 of the 80 fits of the other two forms give zero or less on their knot grid, all on those states (finding 4.11). Their double-exponential Qcrit falls by an order of magnitude from 5 ps to 20 ps, which no sum of these terms follows in any of the three spaces.

So the model stands in for a direct run on the node states of its files within 5% at their held-out points, 80 a node state (64 for edfxtp and 116 for dfxtp, whose bench adds 36, and one more for each probed node state); between them it is not bounded, and `python -m siqra qcrit --check` or `python -m siqra strike` measures a point directly. `python -m siqra qcrit` answers from the third form first (section 4.12); for every other node state, `python -m siqra strike` is the answer.

The figures below give, for each family, the model over the direct Qcrit at every held-out point in the three forms, with the band of the limit (`model_heldout_FAMILY.png` of `make model` of 2026-12-23, copied into `doc/figures/`). Filled markers belong to node states that the form writes, hollow ones to node states that it misses, and points beyond the axis are drawn as triangles at its edge.

![Model against direct Qcrit, dfxtp](doc/figures/model_heldout_dfxtp.png)

![Model against direct Qcrit, dfrtp](doc/figures/model_heldout_dfrtp.png)

![Model against direct Qcrit, dlxtn](doc/figures/model_heldout_dlxtn.png)

![Model against direct Qcrit, sdfxtp](doc/figures/model_heldout_sdfxtp.png)

![Model against direct Qcrit, edfxtp](doc/figures/model_heldout_edfxtp.png)

![Model against direct Qcrit, dlclkp](doc/figures/model_heldout_dlclkp.png)

Figures that signoff does not play back are checked by a second calculation. The error of the worst point of one node state on each of two miss lists, and the worst written point of the third form, are checked by the replay script run directly (`tests/test_model_replay.py`, run on 2026-12-23 with the decks of 334eab6), each as two ngspice runs of their own. A miss-list row is struck at 0.98 and 1.02 of its committed direct Qcrit; the third form's worst written point is struck at 0.98 and 1.02 of the model's value, where both upset when the model lies more than 2% over the direct figure. All three points are the same box corner. The results are given in the following table.

| check | node state | point | direct Qcrit | model | at 0.98 | at 1.02 |
|---|---|---|---|---|---|---|
| one-parameter miss list | dfxtp slave.q stored 1 | dfxtp_4, 1.98 fF, 1.291 V, -36.7 C, 49.1 ps | 5.617 fC | 6.463 fC | held | upset |
| pair miss list | dfxtp slave.q stored 0 | dfxtp_4, 1.98 fF, 1.291 V, -36.7 C, 49.1 ps | 8.690 fC | 9.557 fC | held | upset |
| third form, worst written | dfxtp slave.q stored 1 | dfxtp_4, 1.98 fF, 1.291 V, -36.7 C, 49.1 ps | 5.617 fC | 5.881 fC (4.70% over) | upset (of the model's value) | upset (of the model's value) |

The value of an entry at a point off every knot is computed term by term from its JSON file in `tests/test_fit.py`: dfxtp master.qb stored 1 in the pair form gives 6.377 fC at drive 2, 12 fF, 1.50 V, 60 C and 15 ps; in the third form, dfxtp slave.q stored 1 (ln Q, five pairs) gives 7.140 fC and dlxtn latch.qb stored 0 (Q / VDD, five pairs) 28.04 fC at drive 3, 30 fF, 1.50 V, 100 C and 42 ps, off the knots of every parameter and in the last interval of tau_f. The third form writes no Q / VDD entry, so the test fits dlxtn latch.qb stored 0 to the committed training rows and writes its entry alone to a file of its own; the other two entries are read from the committed files. The package's evaluation and the held-out bench's own reading of each file give the same values to 1e-12 of them.

### 4.11 Which estimate to trust

The split table, `results/split_sc.csv`, was made on 2026-12-23 by `python -m siqra --workers 6 split --scope full --results results --out build/split` (the command of `make split`) with the deck of b0a97ed, which keeps the capture from its first departure (item 29) and finds Q_wave and Q_load by the ladder of item 31, in 856 s on 6 workers, with no row from the cache. Each row's double-exponential Qcrit is read from `results/qcrit_de.csv`, the supply table of sections 4.1 to 4.3, made on 2026-12-23 with the decks of 334eab6. All 120 rows have factors. The first table, with the deck of 0ca0c81, kept the capture from 0.1 ns before the gate crossing and bisected from 0.05 fC to 1000 fC; it left 18 rows without factors (review table, findings S.1, S.2, 7.1 and 7.2), and on the 102 rows that both tables split the two agree within 0.2% in Q_wave and Q_load, the new window and the ladder together. The summary below is `results/split_summary.csv`, made by `make split-reports` on 2026-12-23 from this table. The least, median and greatest of each factor over the unmarked rows, those whose double-exponential strike kept the node within 0.6 V of the rails, are given in the following table.

| VDD (V) | strike | rows | shape factor | load factor | switching factor | ratio | rows that each factor moves most (shape, load, switching) |
|---|---|---|---|---|---|---|---|
| 1.80 | nmos | 11 | 1.107, 1.114, 1.289 | 1.091, 1.317, 1.348 | 1.001, 1.019, 1.030 | 1.406, 1.496, 1.616 | 1, 10, 0 |
| 1.56 | nmos | 11 | 1.110, 1.114, 1.373 | 1.091, 1.336, 1.371 | 1.006, 1.021, 1.034 | 1.416, 1.520, 1.658 | 1, 10, 0 |
| 1.28 | nmos | 11 | 1.098, 1.102, 1.150 | 1.083, 1.379, 1.415 | 1.005, 1.025, 1.039 | 1.244, 1.555, 1.692 | 1, 10, 0 |
| 1.80 | pmos | 11 | 1.610, 2.652, 3.724 | 1.010, 1.039, 1.080 | 1.001, 1.021, 1.048 | 1.822, 2.811, 3.765 | 11, 0, 0 |
| 1.56 | pmos | 11 | 1.684, 1.710, 2.999 | 1.028, 1.083, 1.109 | 1.011, 1.048, 1.097 | 1.876, 1.948, 3.200 | 11, 0, 0 |
| 1.28 | pmos | 12 | 1.875, 2.105, 3.396 | 1.022, 1.070, 1.081 | 1.013, 1.067, 1.083 | 2.070, 2.407, 3.876 | 12, 0, 0 |

The same figures over the marked rows, those whose double-exponential strike drove the node more than 0.6 V beyond a rail, are given in the following table.

| VDD (V) | strike | rows | shape factor | load factor | switching factor | ratio |
|---|---|---|---|---|---|---|
| 1.80 | nmos | 9 | 0.05111, 0.1439, 0.1809 | 1.052, 1.072, 1.109 | 0.9969, 1.002, 1.004 | 0.05419, 0.1547, 0.1967 |
| 1.56 | nmos | 9 | 0.06104, 0.1464, 0.2000 | 1.046, 1.069, 1.120 | 1.003, 1.004, 1.013 | 0.06411, 0.1620, 0.2130 |
| 1.28 | nmos | 9 | 0.03450, 0.1109, 0.1369 | 1.075, 1.130, 1.197 | 1.010, 1.018, 1.034 | 0.04084, 0.1365, 0.1695 |
| 1.80 | pmos | 9 | 0.4210, 2.977, 3.113 | 1.039, 1.056, 1.095 | 1.006, 1.030, 1.038 | 0.4773, 3.271, 3.365 |
| 1.56 | pmos | 9 | 0.5079, 4.048, 4.194 | 1.086, 1.110, 1.121 | 1.019, 1.113, 1.117 | 0.6291, 4.979, 5.231 |
| 1.28 | pmos | 8 | 0.1844, 2.862, 2.910 | 1.078, 1.093, 1.108 | 1.021, 1.104, 1.112 | 0.2028, 3.453, 3.521 |

The answer for each strike type follows from these factors.

1. **What each figure stands for.** The double-exponential Qcrit is the cell's own figure for a 5 ps strike with nothing attached to the node. The switched-capacitor Qcrit is the cell's figure for the injector's pulse, which lasts 113 ps to 974 ps here, with the switch and its half-dummy on the node. The shape factor is what the pulse's length and form alone make of the difference, the load factor what the injector's devices at rest add, and the switching factor what the switch's own turning on and off moves.
2. **NMOS-drain strikes (a node stored at 1).** On the unmarked rows the switched-capacitor figure is 1.24 to 1.69 times the double-exponential one at all three supplies, and most of that is the injector's load: the load factor is 1.08 to 1.42 (median 1.32 to 1.38) and moves the ratio most on 30 of the 33 rows, the shape factor 1.10 to 1.37, the switching factor 1.00 to 1.04. The load grows as the supply falls. For a register struck by a particle, where nothing is attached to the node, the double-exponential figure is the one to trust; the switched-capacitor figure overstates it by the capacitance that the test structure adds, 30% to 40%, and by a further 10% for the long pulse.
3. **PMOS-drain strikes (a node stored at 0).** On the unmarked rows the ratio is 1.82 to 3.88, and on every one of the 34 rows the pulse's shape moves it most: the shape factor is 1.61 to 3.72, the load factor 1.01 to 1.11, the switching factor 1.00 to 1.10. The g5v0d10v5 chain passes nothing shorter than an on-time of 79.8 ps at W_pass at any supply (`results/split_on_time.csv`), against 10 ps to 40 ps in the switched-capacitor paper, and the rule of item 11 gives on-times of 125 ps to 762 ps; during so long a pulse the restoring stage returns much of the charge. The double-exponential figure is again the one for a particle strike, and the switched-capacitor figure is that of a pulse two to four times as costly, not of a heavier load.
4. **Marked rows.** Where the double-exponential source drove the node more than 0.6 V beyond a rail, the shape factor is 0.035 to 0.20 on the NMOS side: the injector's waveform upsets the bare node with a thirtieth to a fifth of the double-exponential charge. On the PMOS side the marked rows follow the unmarked ones, except dfrtp_4 master.q (stored 0), whose shape factor is 0.42 at 1.80 V, 0.51 at 1.56 V and 0.18 at 1.28 V. These are the strong-driver nodes, on which the ideal 5 ps source pushes the node far below ground while its stage restores it (item 6); the double-exponential figure there is least trustworthy, and the switched-capacitor one, whose switch cannot drive the node below C_SN's voltage, is nearer a collected charge. The matching fall times of section 4.8, which exist only on such nodes, lie at 6.3 ps to 35 ps against on-times of 168 ps to 974 ps on the 30 split rows that have one, as `split_matching.png` shows.
5. **Switching.** The switching factor stays within 0.997 to 1.117, so the charge that the switch's gate edges move is a small part of every ratio.
6. **Holds above the least upsetting charge.** The ladder runs every rung to 1000 fC, and 170 of the 240 ladders (Q_wave and Q_load of each row) held again at some rung above the first upset, at 3.3 to 41 times the row's figure (`results/split_ladder.csv`). Every rung between the first upset and 3.3 times its charge upset, so each figure is the least upsetting charge of its waveform at the ladder's resolution, and the holds far above it do not move the answer. Their cause was not examined (review table, finding S.5).

The answer at each supply is given in the following table, from the same split run and summary: the estimate to trust for a particle strike, and how far the other lies from it (the median ratio of the switched-capacitor to the double-exponential Qcrit, with the factor that moves it most on the most rows).

| VDD (V) | strike | unmarked rows | estimate to trust | median ratio, factor | marked rows | estimate to trust | median ratio, factor |
|---|---|---|---|---|---|---|---|
| 1.80 | nmos | 11 | double-exponential | 1.50, load (10 of 11) | 9 | switched-capacitor, nearer a collected charge | 0.155, shape (9 of 9) |
| 1.56 | nmos | 11 | double-exponential | 1.52, load (10 of 11) | 9 | switched-capacitor, nearer a collected charge | 0.162, shape (9 of 9) |
| 1.28 | nmos | 11 | double-exponential | 1.55, load (10 of 11) | 9 | switched-capacitor, nearer a collected charge | 0.137, shape (9 of 9) |
| 1.80 | pmos | 11 | double-exponential | 2.81, shape (11 of 11) | 9 | double-exponential, but for dfrtp_4 master.q | 3.27, shape (9 of 9) |
| 1.56 | pmos | 11 | double-exponential | 1.95, shape (11 of 11) | 9 | double-exponential, but for dfrtp_4 master.q | 4.98, shape (9 of 9) |
| 1.28 | pmos | 12 | double-exponential | 2.41, shape (12 of 12) | 8 | double-exponential, but for dfrtp_4 master.q | 3.45, shape (8 of 8) |

The factors do not cover process corners (the split runs at tt only), temperatures other than 25 C, loads other than 5 fF, or the strike's timing against the clock: every row holds its state with the inputs at the hold vector, as item 3 sets it. Each node and supply has its own injector (section 4.6), so a row's load factor belongs to its own switch.

![Factors against the on-time, PMOS-drain strikes](doc/figures/split_factors_pmos.png)

![Factors against the on-time, NMOS-drain strikes](doc/figures/split_factors_nmos.png)

The figures above are `split_factors_pmos.png` and `split_factors_nmos.png` of `make split-reports` of 2026-12-23 from this table, copied into `doc/figures/`.

### 4.12 Qcrit at an operating point

Our user's registers run at their own supply, temperature and load, so the study's grid points are not enough. Two commands answer at any point of the study's box.

1. **Direct bisection.** `python -m siqra strike` takes the cell as a family with `--drive` (for example `--cell dfxtp --drive 2`) or as one of its cells, and the point as `--vdd` from the grid's lowest to its highest supply (1.28 V to 1.80 V, item 1), `--temp` from -40 C to 125 C, `--load` from 1 fF to 50 fF on the data output, `--tau-f` from 5 ps to 50 ps and `--process` of tt, ss, ff, sf and fs. A value outside its range, a drive that the family lacks (edfxtp has drive 1 only) or another corner is refused with the range or the names before any node search or simulation. The node search runs at the nominal point, as everywhere in the study, and the bisection of items 4 to 8 runs at the asked point; its deck is the supply table's deck with the point's values, so at 1.80 V, 25 C, 5 fF, 5 ps and tt it is the committed row's own deck, with the same hash. The output names the point and marks a node driven more than 0.6 V beyond a rail (item 6). `--all` measures every node and state of the cell into a CSV file with the supply table's columns, the supply to the millivolt, and lists a node without a value, with its reason, in a file beside it.
2. **Model query.** `python -m siqra qcrit` evaluates the three committed model files (section 4.10) at the same options without `--process`, since the model is fitted at tt. For each node state it tries the third form first, then the pair form, then the one-parameter form, and prints the answer of the first that writes the node state, naming that form and the node state's worst held-out ratio in it, or says that every form misses it. Below that it prints each form's value with its worst held-out ratio, or, where the form's miss list holds the node state, the worst held-out error and its ratio to the limit and no value. A point outside the box is refused. The evaluation takes milliseconds; `--check` adds the direct bisection at the point and prints each value's difference from it.

One worked case of each command is given in the following table; both ran on 2026-12-23 with the decks of 334eab6, the second with the model files of section 4.10.

| command | node | point | output |
|---|---|---|---|
| `python -m siqra strike --cell dfxtp_1 --role slave.q --state 1 --vdd 1.30 --temp 70 --load 10` | dfxtp_1 slave.q (stored 1, NMOS-drain strike) | 1.30 V, 70 C, tt, 10 fF, 5 ps | Qcrit 5.013 fC, bracket 5.01016 fC to 5.01623 fC, struck node reached 0.000 V |
| `python -m siqra qcrit --cell dfxtp --drive 2 --role master.qb --state 1 --vdd 1.30 --temp 70 --load 10 --tau-f 20 --check` | dfxtp_2 master.qb (stored 1, NMOS-drain strike) | 1.30 V, 70 C, 10 fF, 20 ps | answer 5.408 fC from the third form, worst held-out ratio 0.349; pair form 5.420 fC, worst held-out ratio 0.382; one-parameter form missed (worst held-out error 0.6158 fC, 2.241 times the limit); direct bisection 5.436 fC, the third form 0.53% and the pair form 0.30% under it |

The model answers only for the node states of its files. The third form now writes the sample node, dfxtp slave.q stored 1, and 19 others; for the 20 node states that every form misses (section 4.10), `strike` is the answer.

### 4.13 Plain netlist against extracted

The plain table, `results/qcrit_de_plain.csv`, was made on 2026-12-23 by `python -m siqra --workers 6 plain --out build/plain` (the command of `make plain`) with the decks of 334eab6, in 100 s on 6 workers: 119 of the 120 measurements have a value. The ratio of the plain to the extracted Qcrit, from `results/ratio_plain_extracted.csv` made by `make plain-reports` on 2026-12-23 from the committed tables, is given in the following table as its least, median and greatest over the rows whose double-exponential strike kept the node within 0.6 V of the rails on both netlists, and over the rest.

| VDD (V) | strike | unmarked rows | ratio, unmarked | rows beyond a rail | ratio, beyond a rail |
|---|---|---|---|---|---|
| 1.80 | nmos | 11 | 0.6033, 0.6549, 0.7213 | 8 | 0.1733, 0.7966, 0.8495 |
| 1.56 | nmos | 11 | 0.5947, 0.6447, 0.7205 | 9 | 0.1818, 0.8179, 0.8486 |
| 1.28 | nmos | 11 | 0.5672, 0.6257, 0.7161 | 9 | 0.2533, 0.7042, 0.8243 |
| 1.80 | pmos | 10 | 0.6439, 0.6788, 0.7485 | 10 | 0.2739, 0.689, 1.367 |
| 1.56 | pmos | 10 | 0.6348, 0.6674, 0.7420 | 10 | 0.2848, 0.6851, 0.9540 |
| 1.28 | pmos | 11 | 0.5585, 0.6486, 0.7287 | 9 | 0.3775, 0.6627, 0.7134 |

For a user who simulates the cells from the kit's plain SPICE without extraction, the plain figure is about two thirds of the extracted one on every node that stays within the rails: 0.56 to 0.75, falling slightly with the supply. The missing drain and wire capacitance is what the strike has to charge, so a plain simulation understates the charge that flips a node by a quarter to nearly a half, and the extracted table is the one to trust. On dfxtp_1 slave.q (stored 1) at 1.80 V the plain netlist gives 4.777 fC against 7.110 fC. The strong-driver nodes that a 5 ps strike drives far beyond a rail (item 6) spread from 0.17 to 1.37 and carry the caveat of item 6 on both netlists.

The one measurement without a value is edfxtp_1 slave.q (stored 1) at 1.80 V: the bisection's halving at 290 fC stops ngspice ("transient stopped") on the plain netlist, where the extracted row needs 261.2 fC with the node driven to -8.7 V; its plain rows at 1.56 V and 1.28 V have values. It stands on `signoff/pending`.

![Plain over extracted Qcrit of every node](doc/figures/ratio_plain_extracted.png)

The figure above is `ratio_plain_extracted.png` of `make plain-reports` of 2026-12-23 from the committed tables, copied into `doc/figures/`.

### 4.14 SET release on sg13g2 gates

This section is the datasheet of the SET release: the pulse width T_SET at the output of the eight sg13g2 target gates against LET at the three supplies, the threshold of each gate, strike and vector, the two sources side by side, the two forms of eq. (2) of the SET-generation paper with their held-out errors, and what the release does not cover. Every figure comes from the project's own ngspice runs of items 38 to 49 of section 3.

#### 4.14.1 Tables and their runs

The SET tables, `results/set_training.csv`, `results/set_heldout.csv` and `results/set_threshold.csv`, were made on 2026-12-23 by `python -m siqra --workers 6 set-runs --scope full` (the command of `make set-table`) at 7a6aa3c: 2048 runs in 2256 s on 6 workers, while CI took the machine's other two cores. Every point has a value, so `results/set_no_value.csv` is empty. The tables were then written again from the cache by the same command at 9bb31b7, which added the `process` and `temp_c` columns that the replay bench selects its rows by; the decks and their hashes are those of the first run. The held-out table was drawn again under the clearance of item 43 (review table, finding S.1) and made by `python -m siqra --workers 4 set-runs --scope full` at 6724c01: its 320 runs direct in 327 s on 4 workers, none without a value, with the training and threshold rows read from the cache and equal byte for byte. The width ratio, threshold LET and plots below were made by `make set-reports` from the committed tables.

#### 4.14.2 Widths against LET

The widths of sg13g2_inv_1 with its output high (NMOS-drain strike) are given in the following table for both sources, with the least voltage that the struck output reached.

| supply | LET | Q_dep | bias-dependent source | double-exponential source |
|---|---|---|---|---|
| 1.20 V | 1 | 10.35 fC | 26.54 ps (output down to 0.057 V) | 26.22 ps (-0.087 V) |
| 1.20 V | 10 | 103.5 fC | 420.98 ps (0.001 V) | 55.36 ps (-1.185 V) |
| 1.20 V | 40 | 414 fC | 1732.86 ps (0.000 V) | 62.40 ps (-1.965 V) |
| 1.08 V | 1 | 10.35 fC | 38.76 ps (0.030 V) | 37.76 ps (-0.298 V) |
| 1.08 V | 10 | 103.5 fC | 576.05 ps (0.001 V) | 64.61 ps (-1.188 V) |
| 1.08 V | 40 | 414 fC | 2364.15 ps (0.000 V) | 71.64 ps (-1.969 V) |

With the bias-dependent source the width grows linearly in the charge once the output is held at the far rail, as eq. (2) of the SET-generation paper assumes, and from 1.20 V to 1.08 V it grows by 12 ps at LET 1 and by 631 ps at LET 40. The widest pulse is 5134 ps (sg13g2_nor2_1, A=0 B=0, 1.08 V, LET 40), which needed one doubling of the stop to 8 ns. The figures below give T_SET against LET for each gate, one line a drive and supply, solid for the bias-dependent source and dashed for the double-exponential one; each panel shows the first input vector of its strike type, and the tables hold every vector (`set_width_GATE.png` of `make set-reports` at 9bb31b7, copied into `doc/figures/`).

![SET width against LET, inverters](doc/figures/set_width_inv.png)

![SET width against LET, NAND2](doc/figures/set_width_nand2.png)

![SET width against LET, NOR2](doc/figures/set_width_nor2.png)

#### 4.14.3 Thresholds

The threshold LET of each gate, strike, vector and drive at each supply, with its charge in brackets, is given in the following table (`results/set_threshold_let.csv`). The two sources give the same bisection bracket at every one of the 72 thresholds, to the last written digit: at the threshold the output just reaches VDD/2, so the struck junction stays reverse-biased by 0.54 V or more, tanh(V_j / V_k) is 1 to within 5e-5, and the bias-dependent source is the double-exponential one there.

| cell | strike | vector | 1.20 V | 1.14 V | 1.08 V |
|---|---|---|---|---|---|
| sg13g2_inv_1 | NMOS | A=0 | 0.5183 (5.364 fC) | 0.4762 (4.929 fC) | 0.4350 (4.502 fC) |
| sg13g2_inv_2 | NMOS | A=0 | 0.7613 (7.879 fC) | 0.6961 (7.205 fC) | 0.6319 (6.541 fC) |
| sg13g2_inv_4 | NMOS | A=0 | 1.291 (13.36 fC) | 1.176 (12.18 fC) | 1.065 (11.03 fC) |
| sg13g2_inv_8 | NMOS | A=0 | 2.312 (23.93 fC) | 2.104 (21.78 fC) | 1.901 (19.68 fC) |
| sg13g2_inv_1 | PMOS | A=1 | 0.5709 (5.909 fC) | 0.5208 (5.390 fC) | 0.4722 (4.888 fC) |
| sg13g2_inv_2 | PMOS | A=1 | 0.8601 (8.902 fC) | 0.7799 (8.072 fC) | 0.7020 (7.266 fC) |
| sg13g2_inv_4 | PMOS | A=1 | 1.484 (15.36 fC) | 1.340 (13.87 fC) | 1.201 (12.43 fC) |
| sg13g2_inv_8 | PMOS | A=1 | 2.689 (27.84 fC) | 2.424 (25.09 fC) | 2.166 (22.42 fC) |
| sg13g2_nand2_1 | NMOS | A=0 B=0 | 0.7368 (7.626 fC) | 0.6729 (6.965 fC) | 0.6102 (6.315 fC) |
| sg13g2_nand2_2 | NMOS | A=0 B=0 | 1.179 (12.20 fC) | 1.073 (11.11 fC) | 0.9683 (10.02 fC) |
| sg13g2_nand2_1 | NMOS | A=0 B=1 | 0.5682 (5.881 fC) | 0.5233 (5.416 fC) | 0.4791 (4.959 fC) |
| sg13g2_nand2_2 | NMOS | A=0 B=1 | 0.8674 (8.978 fC) | 0.7961 (8.240 fC) | 0.7253 (7.507 fC) |
| sg13g2_nand2_1 | NMOS | A=1 B=0 | 0.5737 (5.938 fC) | 0.5278 (5.463 fC) | 0.4826 (4.995 fC) |
| sg13g2_nand2_2 | NMOS | A=1 B=0 | 0.8759 (9.065 fC) | 0.8029 (8.310 fC) | 0.7306 (7.562 fC) |
| sg13g2_nand2_1 | PMOS | A=1 B=1 | 0.5291 (5.476 fC) | 0.4867 (5.037 fC) | 0.4445 (4.601 fC) |
| sg13g2_nand2_2 | PMOS | A=1 B=1 | 0.7903 (8.180 fC) | 0.7227 (7.480 fC) | 0.6577 (6.807 fC) |
| sg13g2_nor2_1 | NMOS | A=0 B=0 | 0.4814 (4.983 fC) | 0.4461 (4.618 fC) | 0.4109 (4.253 fC) |
| sg13g2_nor2_2 | NMOS | A=0 B=0 | 0.7149 (7.399 fC) | 0.6601 (6.832 fC) | 0.6058 (6.270 fC) |
| sg13g2_nor2_1 | PMOS | A=0 B=1 | 0.6124 (6.338 fC) | 0.5600 (5.796 fC) | 0.5084 (5.262 fC) |
| sg13g2_nor2_2 | PMOS | A=0 B=1 | 0.9567 (9.902 fC) | 0.8706 (9.011 fC) | 0.7865 (8.140 fC) |
| sg13g2_nor2_1 | PMOS | A=1 B=0 | 0.6198 (6.415 fC) | 0.5661 (5.859 fC) | 0.5139 (5.319 fC) |
| sg13g2_nor2_2 | PMOS | A=1 B=0 | 0.9707 (10.05 fC) | 0.8822 (9.131 fC) | 0.7951 (8.230 fC) |
| sg13g2_nor2_1 | PMOS | A=1 B=1 | 0.8245 (8.533 fC) | 0.7467 (7.728 fC) | 0.6697 (6.931 fC) |
| sg13g2_nor2_2 | PMOS | A=1 B=1 | 1.352 (13.99 fC) | 1.218 (12.61 fC) | 1.086 (11.24 fC) |

The threshold rises with the drive, roughly in proportion to it on the inverters (5.36 fC to 23.93 fC from _1 to _8 at 1.20 V, NMOS), and falls by 15% to 20% from 1.20 V to 1.08 V. At 1.08 V every gate of drive 1 gives a pulse from LET 0.67 MeV cm2/mg up in every vector, and the least threshold is that of sg13g2_nor2_1 with both inputs low (0.411, 4.253 fC).

#### 4.14.4 The two sources side by side

The double-exponential width over the bias-dependent width at the training points where both give a pulse is given for each LET in the following table (`results/set_width_ratio.csv`; 72 points a LET, over every gate, strike, vector, drive and supply).

| LET | points with both pulses | least | median | greatest |
|---|---|---|---|---|
| 1 | 55 of 72 | 0.974 | 0.999 | 1 |
| 1.5 | 66 of 72 | 0.707 | 0.983 | 1 |
| 2 | 67 of 72 | 0.499 | 0.873 | 1 |
| 3 | 72 of 72 | 0.315 | 0.599 | 1 |
| 5 | 72 of 72 | 0.183 | 0.352 | 1 |
| 7 | 72 of 72 | 0.13 | 0.255 | 0.836 |
| 10 | 72 of 72 | 0.0906 | 0.183 | 0.601 |
| 14 | 72 of 72 | 0.065 | 0.134 | 0.445 |
| 20 | 72 of 72 | 0.0458 | 0.0967 | 0.325 |
| 28 | 72 of 72 | 0.033 | 0.0711 | 0.243 |
| 40 | 72 of 72 | 0.0234 | 0.0514 | 0.178 |

The two sources agree near the threshold: at LET 1 the double-exponential width lies within 2.6% of the bias-dependent one at every point with both pulses. They part as the charge grows. The double-exponential source drives the output beyond the far rail (to -1.97 V at LET 40 on sg13g2_inv_1) and returns it within 55 ps to 72 ps on sg13g2_inv_1 from LET 10 to LET 40, so its width hardly grows with the charge, while the bias-dependent source stops collecting at the rail and holds the output there until the reservoir empties. From LET 3 up the double-exponential width is at most 0.6 times the other at the median point, and at LET 40 it is 0.023 to 0.178 times it. A width model built on the double-exponential source would understate the widths at LET 40 by a factor of 5.6 to 43.

#### 4.14.5 Replay of the tables

`signoff run signoff/set.toml`, the last step of `make set-table`, played the whole committed table back on 2026-12-23 with the bench of 9bb31b7: SIGNOFF PASS, 1180 checks at the three corners and none missed, in 675 s on the machine's eight cores. A first run with the bench as first written counted 5 misses on the longest pulses (sg13g2_nand2_1 and sg13g2_nor2_1 at LET 28 and 40, 3149 ps to 5134 ps), because it judged the collected charge of a run cut off at 4 ns, before the pulse and its collection had ended; the bench now judges the charge of the settled run only, as the deck does (review table, finding T.1). With the bench as mended since (review table, finding S.3: each run held to its stop and to ngspice's fatal words, the integrator node given a DC path), `signoff run signoff/set.toml` played the whole table again at 4c6f774: SIGNOFF PASS, the same 1180 checks and none missed, in 924 s on six cores (`taskset -c 0-5`).

#### 4.14.6 Width models

Both forms of eq. (2) (items 46 and 47) were fitted on the training table and thresholds only, and judged at the 160 held-out points of the table of 4b87f2d, by `make set-model` at 9154dd1; the model files and miss lists are those of f8f5d85, which the later commit gives back byte for byte. The table form writes 9 of the 10 gates, strikes and vectors and the paper's form none. The worst held-out ratio to the bound max(5% of T_direct, 2 ps) of each entry in each form, with the points past it, is given in the following table (`set_model_summary.md` of `make set-model`).

| gate | strike | vector | table form | worst ratio | points missed | paper's form | worst ratio | points missed |
|---|---|---|---|---|---|---|---|---|
| inv | NMOS | A=0 | written | 0.962 | 0 of 16 | missed | 9.14 | 9 of 16 (1 with a pulse on one side only) |
| inv | PMOS | A=1 | written | 0.334 | 0 of 16 | missed | 12.5 | 11 of 16 (1 with a pulse on one side only) |
| nand2 | NMOS | A=0 B=0 | missed | 1.59 | 1 of 16 | missed | 8.78 | 8 of 16 |
| nand2 | NMOS | A=0 B=1 | written | 0.383 | 0 of 16 | missed | 27.5 | 11 of 16 (2 with a pulse on one side only) |
| nand2 | NMOS | A=1 B=0 | written | 0.114 | 0 of 16 | missed | 16.5 | 11 of 16 |
| nand2 | PMOS | A=1 B=1 | written | 0.148 | 0 of 16 | missed | 16.4 | 11 of 16 (1 with a pulse on one side only) |
| nor2 | NMOS | A=0 B=0 | written | 0.532 | 0 of 16 | missed | 51.2 | 10 of 16 |
| nor2 | PMOS | A=0 B=1 | written | 0.563 | 0 of 16 | missed | 14.7 | 10 of 16 (1 with a pulse on one side only) |
| nor2 | PMOS | A=1 B=0 | written | 0.339 | 0 of 16 | missed | 14.6 | 11 of 16 |
| nor2 | PMOS | A=1 B=1 | written | 0.152 | 0 of 16 | missed | 8.33 | 13 of 16 (1 with a pulse on one side only) |

The table form meets the bound at every point of nine entries, with a worst ratio of 0.962: sg13g2_inv_8 with its output high at 1.17 V and LET 2.663, 6.34 ps against 8.26 ps direct, a point 0.5 MeV cm2/mg above the threshold. It misses sg13g2_nand2 with the NMOS-drain strike under A=0 B=0 at one point, sg13g2_nand2_2 at 1.1017 V and LET 1.188, 0.2 MeV cm2/mg above its threshold: 5.03 ps against 8.21 ps, 1.59 times the bound. Near the threshold the width rises faster than the straight line from 0 at the threshold to the next training LET, which is where the form is weakest; that entry is left out of `results/set_model_table.json` and stands on `signoff/pending`. From LET 3 up the form lies within -1.7% and +0.8% of the direct width at all 123 such points (median +0.5%); below LET 3 the errors are larger and mostly low, down to -39% at the missed point and -23% at the worst written one, where the floor of 2 ps holds them. The one held-out point without a pulse (sg13g2_inv_8 at 1.1541 V and LET 1.668) is "no pulse" in the table form too.

The paper's form misses every entry, as finding 6.5 of the review table expects: with one supply term for all LETs it is 8.3 to 51 times the bound at its worst point, and below the lowest LET / S_T that gave a training pulse it says "no pulse" where eight held-out points have one. Its fitted supply slope is negative in every entry (-509 ps/V to -2590 ps/V): the width grows as the supply falls. The errors of both forms at each held-out point are drawn in the following figure against LET (`set_model_heldout.png` of `make set-model` at 9154dd1, copied into `doc/figures/`).

![SET width models at the held-out points](doc/figures/set_model_heldout.png)

#### 4.14.7 Held-out bench

`signoff run signoff/set_model.toml` at f8f5d85 ran the 72 bench points of the nine written entries direct on signoff's netlists at 1.11 V and 1.17 V, a quarter of the range from every training supply: SIGNOFF PASS in 44 s on two cores (`taskset -c 2,3`), with no point past 1.2 times the bound, a worst ratio of 0.964 and every direct width within 0.02 ps of its held-out row. A query of a written entry at a point inside its ranges is therefore known to within max(5%, 2 ps) at every held-out point; outside LET 1 to 40 MeV cm2/mg, 1.08 V to 1.20 V or the gate's drives, the form refuses to answer.

#### 4.14.8 What the release does not cover

The release covers the typical process at 25 C, the three supplies from 1.08 V to 1.20 V, the eight target cells each driving one sg13g2_inv_1 with a 1 fF wire, strikes on the output's drains only, and LET from 1 to 40 MeV cm2/mg over a collection depth of 1 um. It does not cover the process corners, other temperatures, wires longer than 1 fF or other loads, strikes on internal nodes of the two-input gates, or the propagation of a pulse through the gates that follow; none of these is measured, so no model file answers for them.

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

`[[rebuilt]]` holds `results/qcrit_de.csv`, `results/de_no_value.csv`, `results/worst_node_de.csv` and `results/least_qcrit_de.csv` equal to the rebuilt tables, `results/nodes.md` equal to the node report of all 16 cells that `make nodes` writes, and `results/model_one_at_a_time.csv` equal to the file that `make model-reports` makes again from the committed model tables. The miss counts of the faults come from `signoff run` in the same CI run.

`signoff/sample.toml` (kind `models`, kit `sky130`, no Liberty) replays the switched-capacitor table at the sample's two corners, `tt_025C_1v80` and `tt_025C_1v28`, with one bench for each of dfxtp_1 and dlxtn_1. The bench `replay/replay_sc.py` imports nothing from `siqra` and builds its own injector decks from the row alone. For every row at the corner it runs the held width, which must hold, and the upsetting width, which must upset, each a deck and an ngspice run of its own, and in each the integral of C_SN's current from 1 ns before the first gate crossing to 1 ns after the last must lie within 1% of the charge written for it. It integrates with ngspice's trapezoidal `integ()`, because `meas ... integ` takes Simpson's rule on equal steps and read 1.16% low on the ringing current of C_SN (review table, finding P.11). The spec rows are given in the following table.

| row | figure | limit |
|---|---|---|
| sc_misses_dfxtp_1, sc_misses_dlxtn_1 | replay_sc_CELL.sc_misses | at most 0 |
| sc_rows_dfxtp_1 | replay_sc_dfxtp_1.sc_rows | at least 8 |
| sc_rows_dlxtn_1 | replay_sc_dlxtn_1.sc_rows | at least 4 |

The fault of the switched-capacitor method is given in the following table.

| fault | patch | build | caught by |
|---|---|---|---|
| `sampling` | V_initial is sampled halfway through the pulse instead of 1 ns before the first gate crossing | the switched-capacitor table of dfxtp_1 (16 searches) | sc_misses_dfxtp_1: 8 misses at each corner |

`[[rebuilt]]` holds `results/ci/ratio_sc_de.csv` equal to the rebuilt one, and `python -m siqra compare` holds each rebuilt sample row, with or without a value, equal to the committed whole-table row with the same cell, node, state and supply. CI takes the sizing from the committed `results/sc_sizing.csv` and `results/injector_pass.csv` and runs no sizing deck; `make derive` runs the sizing loop again on the committed outcomes and holds the sizing files to it; `python -m siqra inject` gives no value to a row whose least upsetting on-time breaks the rule under that sizing, and the pending check then fails CI unless the row stands on `signoff/pending`.

`signoff/sc.toml` (kind `models`, kit `sky130`, no Liberty) replays the committed whole table, `results/qcrit_sc.csv`, at the nine supply corners, with the same bench `replay/replay_sc.py`, one bench a cell. The spec rows are given in the following table; each row floor is the cell's node states, which every supply must hold.

| row | figure | limit |
|---|---|---|
| sc_misses_CELL, for each of the six cells | replay_sc_CELL.sc_misses | at most 0 |
| sc_rows_dfxtp_1, _dfrtp_4, _sdfxtp_1, _edfxtp_1 | replay_sc_CELL.sc_rows | at least 8 |
| sc_rows_dlxtn_1, _dlclkp_1 | replay_sc_CELL.sc_rows | at least 4 |

`[[rebuilt]]` of `signoff/sc.toml` holds `results/ratio_sc_de.csv` and `results/ratio_summary.csv` equal to the reports that `make sc-reports` makes again from the committed tables in the same CI run.

`signoff/sweep.toml` (kind `models`, kit `sky130`, no Liberty) replays the committed sweep table, `results/qcrit_sweep.csv`, at `tt_025C_1v80`, `tt_025C_1v56` and `tt_025C_1v28`, with the bench `replay/replay.py` of the supply table, one bench a cell. The bench reads tau_r and tau_f from each row, so every sweep point is struck at 0.98 and 1.02 of its Qcrit with its own fall time. It replays the rows from 10 ps to 50 ps (`--least-tau-f 10`): 720 rows and 1440 decks over the three corners. The 120 rows at 5 ps are the supply table's own decks, equal to their rows of `results/qcrit_de.csv` in every column (the hash check holds them so), and `signoff/qcrit.toml` plays those rows back at the same three corners. `tests/test_replay_partition.py` holds that every committed sweep row is replayed by exactly one configuration, and names each row that is replayed twice or not at all. The spec rows are given in the following table; each row floor is the cell's node states times the six fall times from 10 ps to 50 ps.

| row | figure | limit |
|---|---|---|
| de_misses_sweep_CELL, for each of the six cells | replay_sweep_CELL.de_misses | at most 0 |
| de_rows_sweep_dfxtp_1, _dfrtp_4, _sdfxtp_1, _edfxtp_1 | replay_sweep_CELL.de_rows | at least 48 |
| de_rows_sweep_dlxtn_1, _dlclkp_1 | replay_sweep_CELL.de_rows | at least 24 |

`[[rebuilt]]` of `signoff/sweep.toml` holds `results/ratio_sweep.csv`, `results/matching_fall_time.csv` and `results/sweep_summary.csv` equal to the files that `make sweep-reports` makes again from the committed tables in the same CI run, and `make sweep-sample` rebuilds the 8 sweep points of dfxtp_1 at 20 ps and 1.28 V and holds each equal to the committed row. In the CI run at 5bfc50b (section 7.1), `signoff run signoff/sweep.toml` passed every spec row in 342 s, with 0 misses in the 720 rows.

`signoff/model.toml` (kind `models`, kit `sky130`, no Liberty) plays the committed model files back at `tt_n35C_1v30` and `tt_120C_1v78`, the corners of the bench points (item 21), with one bench for each of dfxtp_1, dfxtp_2 and dfxtp_4. The bench `replay/heldout.py` imports nothing from `siqra`. It takes the bench rows of the committed held-out table for its cell at the corner (six a corner, load and tau_f drawn with seed 3 off the training values), keeps those whose node state a model file writes, measures each afresh by a bisection whose final bracket is no wider than that of section 3, item 5, with every step a deck and an ngspice run of its own on signoff's header and netlist: it starts from 1/1.01 and 1.01 times the row's committed Qcrit, two fresh runs that must hold and upset, and halves five times; a row whose value does not bracket the direct Qcrit, or cannot be read, falls back to the full bisection (0.05 fC to 1000 fC, 13 halvings, the upper end last), so a wrong table cannot pass. Each run of a row starts at the stop that the row's last run settled at, since a settled latch stays settled after the strike; the stop still doubles to 512 ns at most, and the verdict is that of the first run that settles. Local runs of `signoff run signoff/model.toml` on two cores (`taskset -c 6,7`, other work on the remaining cores) gave 524 s for the bench of a5af00a and 322 s for this one, with 2889 decks cut to 1370, every worst ratio within 0.007 of the full bisection's and every direct Qcrit within 0.081% of it (the full bisection's bracket is 0.12%). It evaluates each form that writes the node by its own reading of the JSON file, in the entry's own space (Q, ln Q or Q / VDD). A row or a run without a value stops the bench with exit 2. It prints `model_rows_FORM` and `model_worst_ratio_FORM`, the worst |Q_model - Q_direct| / max(0.05 Q_direct, 0.2 fC). The spec rows are given in the following table; a form has rows only where its committed file writes a node state of the dfxtp family, six points a corner for each.

| row | figure | limit |
|---|---|---|
| model_worst_ratio_pairs_dfxtp_1, _2, _4 | heldout_dfxtp_N.model_worst_ratio_pairs | at most 1 |
| model_rows_pairs_dfxtp_1, _2, _4 | heldout_dfxtp_N.model_rows_pairs | at least 6 |
| model_worst_ratio_third_dfxtp_1, _2, _4 | heldout_dfxtp_N.model_worst_ratio_third | at most 1 |
| model_rows_third_dfxtp_1, _2, _4 | heldout_dfxtp_N.model_rows_third | at least 24 |

The third form writes four node states of the dfxtp family (master.qb and slave.q, each stored 0 and 1) and the pair form one (master.qb stored 1), so the bench measures 24 rows a drive and corner, 144 in all, and checks the third form at all of them and the pair form at 36. The one-parameter form writes none, so it has no rows; its eight misses stand on `signoff/pending`. The sample node, dfxtp slave.q stored 1, is written by the third form, so the bench checks it, and `siqra:model-bench` has left the list. `[[rebuilt]]` holds the three model files and the three miss lists equal to the files that `make model-check` makes again from the committed tables in the same CI run. Before signoff, CI runs the held-out gate on the committed files, and `make model-sample` rebuilds the 186 points of dfxtp slave.q stored 1, holds each equal to the committed row and fits the three forms on them afresh.

`signoff/split.toml` (kind `models`, kit `sky130`, no Liberty) replays the committed split at `tt_025C_1v80`, `tt_025C_1v56` and `tt_025C_1v28`, with one bench a cell. The bench `replay/replay_split.py` imports nothing from `siqra` and builds its decks from the split row alone. For every row at the corner it runs the row's injector at the upsetting width, keeps the current through C_SN from its first departure from rest, by the rule of item 29 with code of its own, to 1.2 ns after the last gate crossing, and holds its charge within 1% of the row's captured charge; it then thins and normalises the waveform in Python and runs it as a PWL source at 0.98 and 1.02 of Q_wave on the bare cell and of Q_load on the cell with the injector at rest, each a deck and an ngspice run of its own, with the delivered charge within 0.5%. 0.98 must hold and 1.02 must upset in both pairs. The spec rows are given in the following table; since every split row has factors, each cell's floor is every node and state of the cell at each corner, and a test holds the floors to the committed table.

| row | figure | limit |
|---|---|---|
| split_misses_CELL, for each of the six cells | replay_split_CELL.split_misses | at most 0 |
| split_rows_CELL, for each of the six cells | replay_split_CELL.split_rows | at least the cell's rows at each corner: 8, or 4 for dlxtn_1 and dlclkp_1 |

`[[rebuilt]]` holds `results/split_summary.csv`, `results/split_on_time.csv` and `results/split_ladder.csv` equal to the files that `make split-reports` makes again from the committed tables in the same CI run, and `make split-sample` rebuilds the 16 rows of dfxtp_1 at 1.80 V and 1.28 V and holds each equal to the committed one. In the CI run at 987abb8 (section 7.1), `signoff run signoff/split.toml` passed every spec row in 145 s, with 0 misses in the 102 rows.

`signoff/qcrit-plain.toml` (kind `models`, kit `sky130`, no Liberty and no `parasitics` key, so signoff gives each bench the kit's plain SPICE of its cell) replays the plain table at `tt_025C_1v80`, `tt_025C_1v56` and `tt_025C_1v28` with `replay/replay.py --netlist-kind plain`, one bench a cell; the bench finds a table's net in the kit's netlist with or without its trailing `#`, and counts a row of another netlist kind as a miss. The spec rows are given in the following table.

| row | figure | limit |
|---|---|---|
| plain_misses_CELL, for each of the six cells | replay_plain_CELL.de_misses | at most 0 |
| plain_rows_CELL, for each cell but edfxtp_1 | replay_plain_CELL.de_rows | at least the cell's rows at each corner: 8, or 4 for dlxtn_1 and dlclkp_1 |
| plain_rows_edfxtp_1_1v80 and plain_rows_edfxtp_1 | replay_plain_edfxtp_1.de_rows | at least 7 at 1.80 V, less the listed slave.q (stored 1), and 8 at 1.56 V and 1.28 V |

`[[rebuilt]]` holds `results/ratio_plain_extracted.csv` equal to the file that `make plain-reports` makes again from the committed tables in the same CI run.

`signoff/set.toml` (kind `models`, kit `ihp-sg13g2`, no Liberty, `parasitics = "c"`) replays the committed SET tables at `tt_025C_1v20`, `tt_025C_1v14` and `tt_025C_1v08`, with one bench for each of the eight target gates that names the gate and its sg13g2_inv_1 load, because signoff's netlist holds only the cells that a bench names (review table, finding 6.6). The tables are the `[vars]` entries `table` and `thresholds`. The bench `replay/replay_set.py` imports nothing from `siqra` and writes its decks from the row alone, with its own form of both sources, its own start-up file loading both OSDI models, and signoff's header and netlist. For the gate's rows at the corner it plays back every width of the bias-dependent source, which must agree within 1 ps or 1% (the greater), the double-exponential width at LET 10 of each strike and vector, every row without a pulse, which must not cross VDD/2, and each threshold at 0.98 (no crossing) and 1.02 (a crossing) of its charge, with both sources. Each run is a deck and an ngspice run of its own, with the stop doubled from 4 ns at most four times and the charge within 0.5%. The spec rows are given in the following table. `make set-table` ends with `signoff run signoff/set.toml` on the whole committed table (section 4.14).

| row | figure | limit |
|---|---|---|
| set_misses_GATE, for each of the eight gates | replay_GATE.set_misses | at most 0 |
| set_rows_GATE | replay_GATE.set_rows | at least 16 for each strike and vector of the gate at each corner: 32 for the inverters, 64 for the NAND2 and NOR2 gates |

`signoff/set-sample.toml` plays back the rows of sg13g2_inv_1 at 1.08 V that `make set-sample` rebuilds in CI, at `tt_025C_1v08`, with the same bench (set_misses_inv_1 at most 0, set_rows_inv_1 at least 32), and `[[rebuilt]]` holds `results/set_width_ratio.csv` and `results/set_threshold_let.csv` equal to the files that `make set-reports` makes again from the committed tables. It is a configuration of its own because signoff runs a bench at every corner of its configuration, and the sample holds one corner of one gate. Its bench is the SET replay bench as mended after that run (review table, finding S.3): each run must reach its stop with no fatal word from ngspice.

`signoff/set_model.toml` (kind `models`, kit `ihp-sg13g2`, no Liberty, `parasitics = "c"`) holds the held-out bench of item 49 at `tt_025C_1v11` and `tt_025C_1v17`, with one bench for each target gate (inverter, NAND2, NOR2) that names every cell of the gate and the sg13g2_inv_1 load, since the bench points draw their drive from the gate's set. The held-out table and the table-form file are its `[vars]` entries `table` and `model`. The spec rows are given in the following table; the NAND2 floor leaves out the four points a corner of the missed entry (A=0 B=0, NMOS-drain strike), which stands on `signoff/pending`.

| row | figure | limit |
|---|---|---|
| set_model_misses_GATE, for inv, nand2 and nor2 | heldout_GATE.set_model_misses | at most 0 |
| set_model_table_misses_GATE | heldout_GATE.set_model_table_misses | at most 0 |
| set_model_points_inv, _nand2, _nor2 | heldout_GATE.set_model_points | at least 8, 12 and 16 at each corner |

`[[rebuilt]]` holds the two SET model files and the two miss lists equal to the files that `make set-model-check` makes again from the committed tables in the same CI run, and before signoff CI runs the held-out gate on the committed files. The paper's form writes no entry, so the bench has nothing of it to play; its ten misses stand on `signoff/pending`.

## 6. Layout

The repository's folders are given in the following table.

| path | contents |
|---|---|
| `siqra/` | the package: kit, cells, netlist, nodes, strike, inject, sizing, study, summary, ratios, sweep, design (the model's training and held-out points), model (the model tables' readers and reports), fit (the three forms of the model, the third form's choice, their judgement and files), split (the split deck, its reading and table), split_report (its summary, on-time table and plots), and for the SET release gates (the sg13g2 gates, their strikes and the pulse deck's reading), set_design (its points), set_study (its runs, tables, hashes and sample), set_report (its ratio, threshold LET and plots) and set_model (the two forms of eq. (2), their judgement, files and gate); hashes, pool, ngspice, pending, report, cli |
| `siqra/decks/` | Jinja2 deck templates: node search, bisection, injector characterisation, sizing, switched-capacitor search, split, the SET pulse and threshold deck, and their shared parts |
| `replay/` | the replay benches of the two methods and of the split, the held-out bench of the model files, the SET replay bench, the held-out bench of the SET table form, and their shared parts |
| `signoff/` | `qcrit.toml`, `sample.toml`, `sc.toml`, `sweep.toml`, `model.toml`, `split.toml`, `qcrit-plain.toml`, `set.toml`, `set-sample.toml`, `set_model.toml` and `pending` |
| `scripts/` | `setup.sh`, and `replay_cost.py`, which splits a replay deck's time (section 7.3) |
| `tests/` | unit and ngspice tests; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `results/` | `nodes.md`, the double-exponential table and its two summaries, the injector's W_pass, the adopted sizing of the whole grid with the outcome of each of its trials, the whole switched-capacitor table and its ratio reports, the fall-time sweep with its ratio against tau_f, matching fall times and summary, the model's training and held-out tables with their points without a value and the one-at-a-time file, the three model files and their miss lists, the split with its rows without factors, summary, on-time and ladder tables, the plain-netlist table with its rows without a value and its ratio to the extracted table, the SET training, held-out and threshold tables with their points without a value, width ratio and threshold LET, and the two SET model files and their miss lists; `results/ci/` the ratios of the CI sample |
| `doc/` | `design_review.rst`, and the figures of sections 4.7 to 4.11 and 4.14 in `figures/` |

## 7. Costs

### 7.1 CI budget

CI must end within the specification's 60 minutes on two cores, the smallest machine that CI may get. The costs measured in the CI runs of 2026-12-22 at commits 5bfc50b, 987abb8, a5462b4 and 5c49ff5 (`bash .ci/run` on a clean clone with an empty HOME, limited to two cores with `taskset -c 0,1`, two workers, one thread a ngspice run, nothing else heavy on the machine) are given in the following table, followed by an estimate for the configuration still to come, from the replay and bisection costs of sections 7.3 and 7.4. All four runs passed, with SIGNOFF PASS on every configuration: 985 tests and five configurations at 5bfc50b, 1113 tests and six at 987abb8, which added the split, 1136 tests and six at a5462b4, whose split runs the ladder of section 3, item 31, and 1207 tests and seven at 5c49ff5, which adds the plain-netlist table, the operating point and the dask route.

| part | run at 5bfc50b | run at 987abb8 | run at a5462b4 | run at 5c49ff5 |
|---|---|---|---|---|
| set-up and tests (on two pytest-xdist processes) | 230 s | 197 s | 200 s | 210 s |
| netlists | 10 s | 11 s | 8 s | 8 s |
| double-exponential table (node search of the six cells, 360 bisections) | 531 s | 434 s | 436 s | 364 s |
| deck hashes (node search of the ten drive variants; 197 W_pass, 360 sizing, 360 search, 840 sweep, 2822 model and, from 987abb8, the split decks rendered (102, then 120); at 5c49ff5 also the plain node search and 119 plain decks) | 176 s | 129 s | 118 s | 194 s |
| sizing derived again (node search read from the cache, 2514 trial outcomes read and their decks rendered) | 8 s | 5 s | 5 s | 7 s |
| switched-capacitor sample (24 searches, comparison with the whole table, ratios, pending check) | 200 s | 158 s | 131 s | 130 s |
| ratio reports of the whole grid | 16 s | 10 s | 11 s | 14 s |
| fall-time sweep sample (8 bisections, comparison with the committed sweep, pending check) | 20 s | 15 s | 15 s | 16 s |
| sweep reports (three tables and 36 plots) | 38 s | 27 s | 28 s | 27 s |
| split sample (16 split decks, comparison with the committed split, pending check) | - | 57 s | 180 s | 176 s |
| split reports (two tables and three plots; three tables from a5462b4) | - | 8 s | 5 s | 6 s |
| node report of the 16 cells (node search read whole from the cache) | 6 s | 6 s | 4 s | 4 s |
| model sample (100 bisections, comparison with the committed tables, pending check, both forms fitted afresh and held to the committed files) | 145 s | 99 s | 104 s | 102 s |
| model reports (one-at-a-time file, six plots) | 9 s | 6 s | 6 s | 8 s |
| model files and miss lists made again, held-out gate, pending check of the misses | 13 s | 9 s | 10 s | 10 s |
| `signoff run signoff/qcrit.toml` (720 replay runs) | 326 s | 246 s | 241 s | 227 s |
| `signoff run signoff/sample.toml` (48 replay runs) | 158 s | 114 s | 107 s | 108 s |
| `signoff run signoff/sc.toml` (720 replay runs) | 297 s | 265 s | 220 s | 223 s |
| `signoff run signoff/sweep.toml` (1440 replay runs) | 342 s | 270 s | 257 s | 270 s |
| `signoff run signoff/model.toml` (36 bisections) | 200 s | 140 s | 143 s | 148 s |
| `signoff run signoff/split.toml` (at 987abb8, 583 replay runs: 102 captures and 408 ideal-source decks, and the runs again at doubled stops; at a5462b4, 120 rows) | - | 145 s | 154 s | 158 s |
| plain reports (ratio table and plot, pending check) | - | - | - | 5 s |
| `signoff run signoff/qcrit-plain.toml` (119 rows, two replay runs each) | - | - | - | 41 s |
| CI in all, measured | 2725 s (45.4 minutes) | 2351 s (39.2 minutes) | 2383 s (39.7 minutes) | 2456 s (40.9 minutes) |
| `set.toml` and `set_model.toml` on the rebuilt sample (estimate, one for the two) | 3 minutes | 3 minutes | 3 minutes | 3 minutes |

The CI run of 2026-12-23 at 6ef1b27, which holds the third form of the model (sections 4.9 and 4.10) and not yet the SET release, passed in 2864 s (47.7 minutes) with 1242 tests and SIGNOFF PASS on all seven configurations, on the same terms except that the SET runs of section 4.14 used the machine's other six cores meanwhile. Its parts took: set-up and tests 238 s, netlists 8 s, double-exponential table 383 s, deck hashes 183 s, sizing derived again 6 s, switched-capacitor sample 122 s, ratio reports 10 s, sweep sample 14 s, sweep reports 23 s, split sample 170 s, split reports 6 s, plain reports 5 s, node report 5 s, model sample 119 s, model reports 7 s, model files and held-out gate 19 s, and `signoff run` of qcrit.toml 247 s, sample.toml 127 s, sc.toml 225 s, sweep.toml 261 s, model.toml 493 s, split.toml 153 s and qcrit-plain.toml 40 s. `model.toml` grew from 148 s to 493 s because the bench now measures the 24 rows of four dfxtp node states a drive and corner, against six of one before. The CI run of 2026-12-23 at 1d428dc, which adds the SET release, passed in 3294 s (54.9 minutes) with 1331 tests and SIGNOFF PASS on all eight configurations, with nothing else running on the machine. Its SET parts took: `make set-sample` 121 s (48 runs rebuilt and held equal, 2048 decks rendered and held to their hashes), `make set-reports` 8 s and `signoff run signoff/set-sample.toml` 36 s, 165 s in all against the 3 minutes estimated. The other parts ran slower than at 6ef1b27, most of all `sweep.toml` (339 s against 261 s), `model.toml` (592 s against 493 s) and `split.toml` (206 s against 153 s): 3129 s against 2864 s for the same work, the spread between runs that the table below shows. So CI keeps 5.1 minutes to the bound on such a day, and the second part of the SET release (`set_model.toml` and the model files made again) must bring its own saving or fit into that.

The CI run of 2026-12-23 at 14799a0, which adds the second part of the SET release and the cheaper start of the model bench (section 5), passed in 3192 s (53.2 minutes) with 1445 tests and SIGNOFF PASS on all nine configurations, on the same terms, with nothing else running on the machine. Its parts are given in the following table beside the run at a5af00a, the last before this part.

| part | run at a5af00a | run at 14799a0 |
|---|---|---|
| set-up and tests | 279 s | 297 s |
| netlists | 16 s | 12 s |
| double-exponential table | 443 s | 454 s |
| deck hashes | 221 s | 218 s |
| sizing derived again | 9 s | 8 s |
| switched-capacitor sample | 176 s | 129 s |
| ratio reports | 17 s | 14 s |
| fall-time sweep sample | 22 s | 15 s |
| sweep reports | 35 s | 24 s |
| split sample | 214 s | 194 s |
| split reports | 7 s | 10 s |
| plain reports | 7 s | 9 s |
| node report | 6 s | 8 s |
| model sample | 132 s | 140 s |
| model reports | 10 s | 8 s |
| model files and held-out gate | 24 s | 20 s |
| SET sample | 117 s | 110 s |
| SET reports | 7 s | 7 s |
| SET model files and held-out gate (`make set-model-check`) | - | 9 s |
| `signoff run signoff/qcrit.toml` | 296 s | 252 s |
| `signoff run signoff/sample.toml` | 127 s | 119 s |
| `signoff run signoff/sc.toml` | 249 s | 254 s |
| `signoff run signoff/sweep.toml` | 279 s | 284 s |
| `signoff run signoff/model.toml` | 486 s | 336 s |
| `signoff run signoff/split.toml` | 160 s | 146 s |
| `signoff run signoff/qcrit-plain.toml` | 40 s | 41 s |
| `signoff run signoff/set-sample.toml` | 33 s | 37 s |
| `signoff run signoff/set_model.toml` (72 bench points direct) | - | 37 s |
| CI in all | 3412 s (56.9 minutes) | 3192 s (53.2 minutes) |

The second part of the SET release costs 46 s of CI and its tests about 18 s more; the model bench gave back 150 s. CI keeps 6.8 minutes to the bound in this run, and about 4 minutes on a day as slow as that of a5af00a.

The split's three parts took 210 s (3.5 minutes) at 987abb8, under the estimate of 6 to 9 minutes, and 339 s (5.7 minutes) at a5462b4, where the ladder runs 46 rungs and 8 halvings for each of Q_wave and Q_load: the split sample rose from 57 s to 180 s, and `split.toml` from 145 s to 154 s with 18 more rows. Every part of that run but the netlists (10 s and 11 s) was quicker than at 5bfc50b, so the machine was quieter than in either earlier run; the parts that the split did not change took 2141 s against 2725 s.

The same CI on the same terms varies from run to run on this machine. Its times in the run at 5bfc50b and in a second run on 2026-12-22 at c166757, whose commits after 5bfc50b change only the README and the review table, are given in the following table for the parts that moved most.

| part | run at 5bfc50b | run at c166757 |
|---|---|---|
| set-up and tests | 230 s | 218 s |
| double-exponential table | 531 s | 663 s |
| deck hashes | 176 s | 222 s |
| `signoff run signoff/sweep.toml` | 342 s | 420 s |
| `signoff run signoff/model.toml` | 200 s | 264 s |
| CI in all | 2725 s (45.4 minutes) | 3010 s (50.2 minutes) |

Both runs lie within the bound. A third run at 8f625c3, README and review table only after c166757, took 3044 s (50.7 minutes), the slowest seen. With the two estimates still to come, the run at a5462b4, which holds the split with its ladder, projects to 45.7 minutes. The run at 8f625c3 with the split's 339 s added projects to 62.4 minutes, 2.4 minutes over the bound, and the split's parts would themselves run slower on such a day. So on a slow day the two configurations still to come have no room, and a saving of at least 2.4 minutes must come before or with them.

The repair of this step came from four changes, none of which drops a replayed row, a test case or a fault:

1. The tests run on two pytest-xdist processes, each test with its own cache and run folders (section 7.2).
2. The node search's refusals of a vector whose operating point needed gmin stepping are cached with their output (`pool.Verdict`), so the node search of the 16 cells runs once: `make de-table` searches the six study cells, `make hashes` the ten drive variants, and `make derive` and `make nodes` read every deck from the cache. Before, each of those commands ran the refused decks again (16 s to 24 s each), and the node report took 74 s in the CI run at a965fa5.
3. `signoff/sweep.toml` replays the 720 sweep rows from 10 ps to 50 ps; the 120 rows at 5 ps are played back by `signoff/qcrit.toml` (section 5).
4. The derive and hashes commands read their committed inputs before any node search, so a missing file fails at once.

Before this step the tests ran the node search of the six cells into the product's cache, which `make de-table` then read; the tests now keep their own cache, so `make de-table` carries its own node search, which is why it took 531 s here against 465 s at a965fa5.

### 7.2 Tests

The suite is run by `make test` as `pytest -q -n 2 --dist loadgroup`. Each test has its own cache and run folders (`own_folders` in `tests/conftest.py`), so no test reads what another wrote and none reads the product's `build/cache`. The tests that need loops of the dfxtp or dlxtn family read one node search of those six cells, run from an empty cache once a session behind a lock that the two processes share (`node_cache`), and `--dist loadgroup` sends them to one process. The derivation tests and the sweep probe take the six study cells' loops as `results/qcrit_de.csv` names them, and `test_nodes.py::test_committed_loops_equal_the_node_search` holds that reading equal to the node search on dfxtp_1 and dlxtn_1; the derivation test with the kit renders every trial deck from those loops equal to its committed hash. The suite's times on two cores are given in the following table.

| run | tests | processes | time |
|---|---|---|---|
| `taskset -c 2,3 pytest -q` on a clean clone at a965fa5 (2026-12-22) | 925 | 1 | 592 s (995 s of CPU) |
| `taskset -c 4,5 pytest -q -n 2 --dist loadgroup` at 5bfc50b (2026-12-22) | 985 | 2 | 221 s (419 s of CPU) |
| the same inside the CI run at 5bfc50b | 985 | 2 | 171 s |
| the same inside the CI run at 987abb8, with the split's tests | 1113 | 2 | 162 s |

At a965fa5 three items took 730 s of 996 s on one core: the setup of the derivation tests (a node search of the six cells), the sweep probe (30 bisections and its own node search of the six cells) and the derive command's test (a node search before it read its inputs). Now the sweep probe takes about 80 s for its 30 bisections, which are its own runs, and the two others take seconds. One test shrank: the ratio reports of the whole table became those of dlclkp_1's 36 rows (`test_injection_plan.py::test_ratios_of_one_cell_of_the_committed_table_are_its_committed_rows`), since `make sc-reports` and the `[[rebuilt]]` rows of `signoff/sc.toml` hold the whole; with the ratio inverted in a copy of the package (DE over SC), the shrunk test fails.

### 7.3 Replay decks

Each replay run is one verdict in one deck, and reading the kit's models takes 37% to 84% of its time. `scripts/replay_cost.py` takes the first replay deck of each configuration's last signoff run and runs it whole and with its `.control` block emptied, each seven times on an idle core; the median of the emptied runs is the model read, and the rest is the transient. The figures from the signoff runs of the CI run at 5bfc50b are given in the following table.

| configuration | deck | whole run | model read | transient |
|---|---|---|---|---|
| `qcrit.toml` | `replay_de_dfrtp_4/tt_025C_1v28/replay_de/r0hi_2000ps/replay.sp` | 0.43 s | 0.30 s | 0.13 s |
| `sample.toml` | `replay_sc_dfxtp_1/tt_025C_1v28/replay_sc/r0held_16000ps/replay.sp` | 0.76 s | 0.32 s | 0.44 s |
| `sc.toml` | `replay_sc_dfrtp_4/tt_025C_1v28/replay_sc/r0held_16000ps/replay.sp` | 0.89 s | 0.33 s | 0.56 s |
| `sweep.toml` | `replay_sweep_dfrtp_4/tt_025C_1v28/replay_de/r0hi_16000ps/replay.sp` | 0.67 s | 0.29 s | 0.38 s |
| `model.toml` | `heldout_dfxtp_1/tt_120C_1v78/heldout/p0k0_2000ps/replay.sp` | 0.32 s | 0.27 s | 0.05 s |

The first deck of `split.toml` from the signoff run of the CI run at 987abb8, timed the same way on 2026-12-22, is given in the following table; in that timing the five decks above, taken from the same CI run, took 0.27 s to 0.65 s whole, so the machine was quicker than in the timing above.

| configuration | deck | whole run | model read | transient |
|---|---|---|---|---|
| `split.toml` | `replay_split_dfrtp_4/tt_025C_1v28/replay_split/r0bareheld_6000ps/replay.sp` | 0.49 s | 0.29 s | 0.20 s |

### 7.4 Sizing, the whole table, the sweep and the model runs

The sizing, the whole switched-capacitor table, the fall-time sweep, the model runs and the whole split are not run in CI. Their costs on this machine of 8 cores, with one thread a ngspice run, are given in the following table.

| run | workers | time | decks |
|---|---|---|---|
| sizing of the whole grid (`make sizing`, 2026-12-21, code of 85d267b) | 7 | 1410 s (8054 s of CPU) | 189 W_pass and 8 refined W_pass, 2888 trials of which 1355 from the cache of a partial run (section 4.6) |
| whole switched-capacitor table (`make sc-table`, 2026-12-21, code of 52e60d6) | 7 | 802 s | 360 searches, 14.4 s mean (1.7 s to 64.1 s), 17 to 495 transients (111 on average) |
| fall-time sweep (`python -m siqra sweep --scope full`, 2026-12-21, code of 5166a75) | 7 | 321 s (2072 s of CPU) | 840 bisections, 8 of them from the cache |
| fall-time sweep again with the 512 ns window (the same command, 2026-12-21, code of 6e3c715) | 7 | 287 s (1838 s of CPU) | 840 bisections, 120 of them from the cache |
| model runs (`python -m siqra model-runs --scope full`, 2026-12-21, code of 64c4d04) | 7 | 826 s (5439 s of CPU) | 2824 bisections, 584 of them from the cache; 5603 s of ngspice, 2.5 s mean, 29.3 s at most |
| model runs again after the draws moved to `random()` (the same command, 2026-12-21, code of 5e60014) | 6 | 466 s (2583 s of CPU) | 2824 bisections, 1758 of them from the cache; 2627 s of ngspice, 2.5 s mean, 54.3 s at most |
| split (`python -m siqra --workers 7 split --scope full`, 2026-12-22, deck of 0ca0c81) | 7 | 157 s | 120 rows, none from the cache; 1072 s of ngspice, 8.9 s a row on average |
| split again with the returned share summed over steps (the same command, 2026-12-22, deck of a73d353) | 7 | 152 s | 120 rows, none from the cache |
| split again with the capture from its first departure and the ladder (`make split`, 2026-12-22, deck of b0a97ed) | 7 | 401 s | 120 rows, none from the cache; 46 rungs and 8 halvings a charge, against 14 or 15 steps of the bisection |

### 7.5 Targets on two workers

The make targets were run on 2026-12-21 at commit 8ece6ad, each on a clean clone with an empty HOME and an empty cache, limited to two cores with `taskset` and run with two workers (`WORKERS=2`), while a CI run held two other cores. Their times are given in the following table, in the order that `make study` runs them; each target after the first finds the cache that the ones before it left.

| target | time on two workers | note |
|---|---|---|
| `make netlists` | 42 s | set-up of `.venv` included |
| `make de-table` | 554 s | |
| `make sc-table` | 2785 s | the 360 searches; the table written equals the committed `results/qcrit_sc.csv` byte for byte |
| `make sc-reports` | 16 s | |
| `make sc-sample` | 12 s | the sample's 24 searches come from the cache of `make sc-table` |
| `make sweep` | 1093 s | run on 2026-12-21 at 1c52009 on a clean clone with an empty HOME and an empty cache, two cores and two workers; the 840 bisections, the pending check and the sweep reports; all five sweep files written equal the committed ones byte for byte |
| `make model-runs` | 3772 s | run on 2026-12-21 at 296c021 on a clean clone with an empty HOME and an empty cache, two cores and two workers, after `make netlists` (48 s) and beside a CI run; all 2824 bisections, the pending check and the model reports; the four model files written equal the committed ones byte for byte |
| `make study` | about 140 minutes | the sum of the seven rows above, each run as its own target and `make model-runs` from an empty cache; after the supply table and the sweep, `make model-runs` finds 584 of its decks in the cache |
| `make sizing` | 4990 s (83 minutes, 9343 s of ngspice) | a clone of its own with an empty cache; all five sizing files written equal the committed ones byte for byte, so the trials do not depend on the worker count (review table, finding P.18) |
