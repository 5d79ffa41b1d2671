==============================
Siqra design review: findings
==============================

1. Scope
========

This table keeps every finding of the design reviews of the Siqra architecture, and every finding
that a measurement of this project added since. Each row gives the failing case, its severity, the
fix now in the design or the code, and the test or run that covers it. A finding whose part is not
built yet names its row on ``signoff/pending`` instead.

2. First review
===============

The findings of the first review are given in the following table, numbered as in the design
review document.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1.1
     - At the master hold vector of dfxtp_1 the slave's pass gate is on, so slave nets follow the
       master and one was taken as a master node; every strike on it found no upset.
     - high
     - A loop is the set of bistable nets on a closed cycle of conducting stages; followers belong
       to no loop; nets joined by an on pass gate are one node (``siqra/nodes.py``).
     - ``test_nodes.py``: the written latch with a follower behind an on pass gate, and dfxtp_1
       with two loops of two nodes and no slave net in the master loop; ``results/nodes.md``.
   * - 1.2
     - Held-out points drawn over the whole box never fall on a sign-off corner, and drives 2 and 4
       had no netlist.
     - high
     - Points at the corner's supply and temperature; the bench names dfxtp_1, _2 and _4.
     - The ``heldout_dfxtp_N`` benches of ``signoff/model.toml`` at ``tt_n35C_1v30`` and
       ``tt_120C_1v78``: six bench points a drive and corner, each measured afresh on signoff's
       netlist of that drive (section 9, finding 4.7). The sample node is on both miss lists, so
       the bench checks the one dfxtp node state that a form writes; ``siqra:model-bench`` stands
       for the sample node.
   * - 1.3
     - Only the two sample cells were extracted, so the full study and the drive axis had no
       netlist.
     - high
     - All 16 cells are in ``[library]`` of ``signoff/qcrit.toml``; ``make netlists`` extracts
       them.
     - ``make netlists`` in ``.ci/run`` writes all 16; the node search of ``make study`` reads the
       six study cells.
   * - 1.4
     - The strike-node fault rebuilt a study that must fail, so it could never count as caught.
     - high
     - The fault has no build; its command runs the strike step on one node and must exit non-zero
       with "no upset".
     - The ``strike_node`` fault of ``signoff/qcrit.toml``: with the source moved to the other
       node, ``python -m siqra strike`` on dfxtp_1 slave.q exits 1 with "no upset up to 1000 fC".
   * - 1.5
     - Re-extraction in the study would erase the patched netlist of the pull-down fault.
     - medium
     - Only ``make netlists`` extracts; the study reads ``build/extracted/`` and stops with the
       cell's name when a file is missing.
     - ``test_study.py::test_missing_netlist_stops_with_the_cell_name``; the ``pulldown_length``
       fault of ``signoff/qcrit.toml``, whose build reruns the dfxtp_1 study on the patched netlist
       and is caught by ``de_misses_dfxtp_1``.
   * - 1.6
     - The pulse chain swallows pulses under about 70 ps, so the switched-capacitor threshold was
       never resolved, and the replay could pass by construction.
     - high
     - Injector characterised first (W_pass), sized to the on-time rule, refined to 0.98, replayed
       at the held and the upsetting widths.
     - ``results/injector_pass.csv`` (W_pass of every switch candidate at the nine supplies,
       from the sizing run of 2026-12-21 with the code of 215ad3c);
       ``test_injection_probe.py::test_w_pass_against_a_second_simulation``; every row of
       ``results/qcrit_sc.csv`` holds at its held width and upsets at its upsetting one with the
       charges within 1% in the ``replay_sc`` benches of ``signoff/sc.toml`` and
       ``signoff/sample.toml``.
   * - 1.7
     - The cache key hashed only the index file of the models, left out the start-up file, and a
       worker could run another ngspice under the client's key.
     - medium
     - The deck's first lines give the ngspice version and one SHA-256 over the start-up file and
       every model file that the section reaches; a worker refuses a deck whose lines differ from
       its own.
     - ``test_kit.py::test_hash_changes_with_one_model_file_of_a_copied_library``;
       ``test_pool.py::test_worker_with_another_ngspice_refuses_the_job`` and
       ``test_worker_with_other_models_refuses_the_job``.
   * - 1.8
     - Fixed verdict times at slow corners count a late flip as held.
     - medium
     - Verdict from the last VDD/2 crossing, 1 ns before the end, with the stop time doubled at
       most four times before "unsettled".
     - ``test_deck_rules.py``: last crossings 1.1 ns and 0.9 ns before the end. The slow-corner
       case is a listed miss, finding P.4.
   * - 1.9
     - A plain-netlist table replayed on the extracted netlist misses on every row.
     - medium
     - Every table names its netlist kind; the replay counts a row of another kind as a miss.
     - ``test_replay.py``: a ``plain`` row is a miss. The plain table itself is not built yet:
       ``siqra:plain-netlist``.
   * - 1.10
     - ngspice integrates the EXP source on its own time points: 6.88 fC delivered of 7.00 fC.
     - medium
     - Forced time points around the strike; a run with its delivered charge more than 0.5% off
       gives no value, in the study and in the replay.
     - ``test_deck_rules.py``: 5 fC into a lone 10 fF capacitor steps it by Q/C within 0.5% in
       both directions; ``test_strike.py``: delivered charge 0.4% and 0.6% off on each side.
   * - 1.11
     - CI estimated at 46 to 103 minutes on two cores.
     - high
     - Committed sizing, faults that rebuild only their step, single-thread costs.
     - ``.ci/run`` prints the time of each part; the measured times are in the README, section 7.
   * - 1.12
     - A sum of one-parameter terms cannot meet the held-out bound at the corners of the VDD and
       tau_f box.
     - high
     - Both the one-parameter form and a form with three pair terms, each with its own miss list;
       held-out corners at tt_n35C_1v30 and tt_120C_1v75.
     - ``results/model_single.json`` and ``results/model_pairs.json`` with their miss lists
       (section 9, findings 4.8 and P.23); the held-out gate ``python -m siqra model-gate`` in
       ``.ci/run``; corners ``tt_n35C_1v30`` and ``tt_120C_1v78`` (finding 3.7).

3. Findings from this project's runs
====================================

The findings that the project's own ngspice runs added are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - P.1
     - An NMOS-drain strike on the node driven by the loop's strong forward inverter (dfxtp_1
       master.q and slave.qb, dlxtn_1 latch.qb) finds no upset up to 200 fC at 1.80 V and 1.28 V.
       The node is driven below ground and the forward inverter's gate-drain capacitance drags the
       partner down with it, so the weak feedback stage needs far more charge within the 5 ps
       strike than on the other nodes.
     - high
     - The bracket's upper end was raised by the revision (section 5, finding 3.1) and again by
       finding P.5; every such node now has a value at every supply, marked when its node went
       more than 0.6 V beyond a rail.
     - ``results/qcrit_de.csv``, rebuilt whole by ``make de-table`` in ``.ci/run`` and held equal
       to the committed copy by ``[[rebuilt]]``; ``python -m siqra pending`` fails CI when a
       measurement without a value is not on the list.
   * - P.2
     - ngspice 45 read ``.lib sky130.lib.spice tt`` in about 10 s and the same section's files,
       included one by one, in about 0.5 s; one bisection of dfxtp_1 slave.q at 1.80 V took 10.6 s and then 2.3 s (runs here on 2026-12-20).
     - medium
     - Decks carry the section's own lines, with file names through a ``kit`` link in the run
       folder, which also keeps the deck text equal on every machine. The model hash still covers
       every file that the section reaches.
     - ``test_kit.py::test_section_text_names_files_from_the_run_folder``; the same Qcrit
       (7.101 fC on dfxtp_1 slave.q at 1.80 V) came from both forms.
   * - P.3
     - When the operating point of a node-search deck did not converge directly, ngspice fell back
       to gmin stepping, which drops ``.nodeset``; both copies then settled in one state and the
       loop was not seen under that vector (dfxtp_1 at CLK=1 D=1).
     - medium
     - ``itl1`` raised to 500; an operating point that still needs stepping leaves its vector
       unsolved, and the search fails unless every unsolved vector has more non-clock inputs at 1
       than the hold vector of its clock level. ``results/nodes.md`` lists the unsolved vectors.
     - ``test_nodes.py``: a stepped operating point fails to parse; an unsolved vector that could
       hold the loop fails the search, one that could not is allowed.
   * - P.4
     - At ss, -40 C and 1.28 V the slave loop of dfxtp_1 stays metastable past 32 ns at step 11 of
       the bisection of slave.q under an NMOS-drain strike, so the verdict rule reports the step
       unsettled and the node has no value. The model's design table met the same at tt: in its
       first sample run, 17 of the 100 points of dfxtp slave.q (stored 1) were unsettled: 15 of
       the 18 bench points at -35 C and 1.30 V, and two training points at -40 C (1.28 V, 5 ps and
       1.35 V, 50 ps). Decks of the same node run with more
       doublings decided after up to 64 ns at tt, -40 C, 1.28 V and at tt, -35 C, 1.30 V, and
       after up to 256 ns at ss, -40 C, 1.28 V, always in the last halvings of the bracket.
     - medium
     - The double-exponential rule doubles the stop time up to eight times (512 ns from a 2 ns
       window); the replay of the double-exponential rows uses the same limit. The verdict itself
       is unchanged, and the switched-capacitor decks and their replay keep four doublings. The
       values of every row of the supply table and the fall-time sweep came out equal under the
       new decks; only their deck hashes changed.
     - ``test_study.py::test_slave_node_at_ss_minus_40_1v28_settles`` (4.753 fC, a step stopped
       past 32 ns); ``test_replay.py::test_run_still_unsettled_at_512_ns_is_a_miss`` and
       ``test_run_that_settles_at_512_ns_is_judged``; the supply table and the sweep made again
       with the new decks, equal in every column but the deck hash.
   * - P.5
     - With the revision's upper end of 800 fC, the NMOS-drain strike on dfrtp_4 master.q
       (a_761_289, stored 1) found no upset at any of the nine supplies (full study, run here on
       2026-12-20). Runs with a 1600 fC end upset it at 810.1 fC at 1.80 V and 806.5 fC at 1.28 V,
       with the node near -4.9 V.
     - high
     - Upper end 1000 fC, with 13 halvings, which leave a bracket ratio of 1.0012.
     - ``test_strike.py::test_bracket_resolution_from_the_ends_and_halvings``; the dfrtp_4 rows of
       ``results/qcrit_de.csv`` at every supply, replayed by ``replay_de_dfrtp_4`` at nine corners.
   * - P.6
     - With the upper end simulated first, the transient stopped at 800 fC ("timestep too small"
       at 0.108 ns) on dfrtp_4 slave.q (a_1108_47, stored 0, PMOS-drain strike) at 1.65 V and
       below, a node of a few hundred attofarads whose Qcrit is 7 to 13 fC. With a 1600 fC end,
       the wrong-state strikes of the strike-node fault stopped at 1.16 pC and 1.48 pC on dfxtp_1
       (runs here on 2026-12-20).
     - high
     - The upper end is simulated only when no halving upset. The halvings take the same midpoints
       as before, and the bracket's upper end is always a simulated upset. At 1000 fC all 16
       wrong-state strikes of dfxtp_1 at 1.80 V and 1.28 V ended in "no upset up to 1000 fC" (a
       run here on 2026-12-20).
     - ``test_strike.py``: the upper end is not run when a halving upset, a node above every
       halving closes on the upper end, and an upper end run after an upsetting halving fails to
       parse; the ``strike_node`` fault of ``signoff run``.
   * - P.7
     - The picocoulomb patch was made against the table writer before its voltage columns changed,
       so in the first CI run of this step it no longer applied and the fault check failed.
     - medium
     - The patch was made again against the writer as it is, and every patch is applied to the
       tree by a test before sign-off.
     - ``test_faults.py``: each patch of ``signoff/qcrit.toml`` and ``signoff/sample.toml``
       applies with ``patch --dry-run`` and says in its first line that it is a deliberate test
       bug.
   * - P.8
     - ngspice 45 places the edges of a PULSE source at whole femtoseconds: input widths of
       304.9446 ps and 304.94449 ps gave 305.945 ps and 305.944 ps between the 50% crossings. Its
       ``$&`` substitution also writes six significant digits, so a width altered from a vector
       lost its last digits (probe decks run here on 2026-12-20).
     - medium
     - Widths are whole femtoseconds in every injector deck and stay under a nanosecond in the
       stepping search, where six digits hold them exactly. A halving whose midpoint would fall on
       the held width ends the search with an error.
     - ``test_inject.py::test_widths_are_whole_femtoseconds`` and
       ``test_search_output_with_a_fractional_width_fails``; the widths of
       ``results/qcrit_sc.csv`` are written to 1 fs.
   * - P.9
     - The chain that drives P2 of 6.72 by 2.0 um did not reach 0 V at the gate within an input
       width of 400 ps, so the characterisation stopped with "the widest input does not reach the
       rail" (first sizing run here on 2026-12-20).
     - medium
     - The W_pass bisection runs from 1 ps to 800 ps with 15 halvings, 24 fs apart at the end.
     - ``results/injector_pass.csv``: W_pass of all 21 candidates at both supplies.
   * - P.10
     - A run whose verdict did not settle prints its line and runs again with a doubled window,
       so a sizing deck printed more run lines than widths and 10 trials at 10 fF and 20 fF were
       read as failures (first sizing run here on 2026-12-20).
     - medium
     - The reader passes over run lines with verdict -1 and pairs each settled line with its
       printed width; the sizing run was repeated.
     - ``test_inject.py::test_unsettled_run_before_its_settled_rerun_is_passed_over`` and
       ``test_unsettled_run_that_is_never_settled_fails``.
   * - P.11
     - ngspice's ``meas ... integ`` takes Simpson's rule wherever successive time steps are
       equal, and on the current of C_SN, which rings from step to step, it gave 10.3291 fC where
       C_SN times the voltage step gave 10.4503 fC (1.16% low) on dfxtp_1 slave.q at 1.80 V. A
       trapezoidal sum over the same points gave 10.4500 fC (replay probe run here on
       2026-12-20).
     - medium
     - The switched-capacitor replay integrates with ``integ()`` (trapezoidal) and reads the
       running integral at the two ends of the window. The double-exponential study and replay
       still measure the delivered charge with ``meas ... integ`` against their 0.5% limit; that
       is left as it is: on the 16 replay decks of dfxtp_1 at 1.80 V the two integrals of the
       strike current differed by 0.005% to 0.020%, and both lay 0.034% to 0.054% above the
       commanded charge (probe run here on 2026-12-20). The strike current is smooth between its
       forced time points, where C_SN's current rings.
     - ``test_replay_sc.py``: the real row replays with its charges within 1%, and with them
       halved it is a miss on the charge.
   * - P.12
     - The stepping deck printed C_SN's voltages to six digits, which near 3.3 V leaves about
       1e-5 V, so the reader's check of the printed charge against C_SN times the printed
       voltages failed on all six PMOS-injection rows of dfxtp_1 (first injection run here on
       2026-12-20).
     - medium
     - The deck prints C_SN's voltage step in the sense of the injection, and the reader takes
       the charge from it, after checking its sign and size against the printed voltages.
     - ``test_inject.py::test_pmos_search_near_the_high_rail_is_read_to_the_printed_digits`` and
       ``test_search_output_read_in_the_wrong_sense_fails``.

   * - P.13
     - The W_pass deck of PMOS injection had no source on ``vcch``, so P1's source and the bodies
       of P1, P2 and the half-dummy floated, and W_pass came out short: a second simulation of the
       1.68 by 0.5 um chain with its bodies at 3.3 V reached only 0.128 V at the gate at the
       committed W_pass, against 0.066 V, 2% of VCC_H (test run here on 2026-12-20).
     - high
     - The injector macro drives ``vcch`` itself, so no deck that uses it can leave it out; the
       sizing and the sample table were run again.
     - ``test_inject.py::test_every_body_of_the_pass_deck_is_driven``, which fails on the old
       deck; ``test_injection_probe.py::test_w_pass_against_a_second_simulation``.
   * - P.14
     - On the whole grid no C_SN serves every measurement that some C_SN serves: 300 fF served 347
       and 500 fF 352 of the 360, each some that the other did not. The adoption rule of
       architecture section 4.3 then names no C_SN, and the architecture gives no rule for it.
     - medium
     - The sizing adopts the C_SN that serves the most measurements, the smaller on a tie, and
       lists the rest by name; finding 5.2 of the later review makes it the design's rule, with
       counts compared after the recompute.
     - ``test_sizing.py::test_c_sn_that_serves_the_most_is_adopted_when_none_serves_every_servable_measurement``:
       on incomparable sets the C_SN with the most served is adopted, and on a tie the smaller;
       the sizing run of 2026-12-21 with the code of 215ad3c adopted 500 fF. The sizing run with
       the code of 85d267b, with refinement, found 150 fF to serve all 360 measurements and did
       not reach this rule (``results/sc_sizing_csn.csv``).
   * - P.15
     - Eight PMOS injections at 1.76 V and 1.65 V have no on-time window at 500 fF: every P2 up
       to 6.72 by 2.0 um held past 1 ns, and the three stronger ones upset under 1.5 times their
       on-time at W_pass; 6.72 by 1.0 um missed its early limit of 453.7 ps by under 1% at
       1.76 V (450 ps to 452 ps) and by about 9% at 1.65 V (sizing run of 2026-12-21).
     - medium
     - The refinement of finding 5.1. In the sizing run with the code of 85d267b the adopted
       150 fF serves all eight: seven with a listed P2 (6.72 by 1.0 um) and dlclkp_1 latch.q
       (stored 0, 1.76 V) with a refined 2.83 by 0.5 um.
     - ``results/sc_sizing.csv``; ``results/sc_unserved.csv`` and ``results/sc_no_value.csv``
       are empty, held so by ``make hashes`` and ``make derive`` in CI.
   * - P.16
     - The recompute of dfrtp_4 slave.q (stored 1, 1.28 V) with N2 0.84 by 0.6 um at 500 fF and a
       1 ps step ceiling stayed unsettled at an input width of 256.8 ps after four doublings of the
       stop time, so the measurement has no sizing (sizing run of 2026-12-21).
     - low
     - None; an unsettled run gives no value. At the 150 fF of the sizing run with the code of
       85d267b its recompute with N2 0.84 by 0.6 um settles and serves (366.5 ps).
     - ``results/sc_sizing.csv``; the row of dfrtp_4 slave.q (stored 1, 1.28 V) in
       ``results/qcrit_sc.csv``, replayed by ``signoff/sc.toml``.
   * - P.29
     - Master.q of dfxtp_1 and sdfxtp_1, stored 1, driven 2.3 V to 2.8 V below ground: 10 ps steps
       after the forced points put Qcrit 2% to 3% low.
     - high
     - Forced points every 5 ps for 200 ps more.
     - ``test_recovery_step.py``

4. Second review
================

The cases of the second review of the plan were found by reasoning, not simulation. Each case that
held for the plan is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 4.1
     - A PMOS-injection switch that upsets a node within 400 ps at 1.80 V moves the charge too fast
       at 1.28 V, because its drive comes from VCC_H at both supplies, so one sizing for every node
       and supply meets the on-time rule nowhere.
     - high
     - Sizing chosen for each node, strike type and supply under the same rule, committed, with
       C_SN and the switch size written in every table row for the bench.
     - ``results/sc_sizing.csv`` from the sizing run of 2026-12-21 with the code of 215ad3c: P2
       is chosen per node and supply, from 0.84 by 2.0 um to 6.72 by 2.0 um, and every row of
       ``results/qcrit_sc.csv`` carries C_SN, the switch's width and length and VCC_H.
   * - 4.2
     - Tables of the full study that CI neither rebuilds nor replays could ship stale Qcrit.
     - high
     - The double-exponential table is rebuilt whole and replayed at all nine supplies in CI, so
       its committed copy cannot go stale. Tables that CI does not rebuild wait for the record of
       architecture section 7.3.
     - ``[[rebuilt]]`` of ``signoff/qcrit.toml`` on ``results/qcrit_de.csv`` and the three other
       committed tables; the tables that CI does not rebuild: finding 4.2 of section 6.
   * - 4.3
     - The cache held parsed values, so a corrected parser kept serving old values from the cache.
     - high
     - The cache holds ngspice's printed output, parsed again on every read; an entry that no
       longer parses runs again.
     - ``test_pool.py::test_cache_holds_the_printed_output_and_parses_it_again`` and
       ``test_cached_entry_that_no_longer_parses_runs_again``.
   * - 4.4
     - The set-up commands installed only Python packages, so a fresh machine without ngspice or
       Magic failed.
     - high
     - ``scripts/setup.sh`` installs ngspice and Magic with apt-get when missing and stops only if
       the installation fails; ``make test``, ``make study`` and ``.ci/run`` call it.
     - ``test_setup.py``: a machine without both tools installs them, one with both calls no
       apt-get, a failed installation stops the set-up.

5. Review of the revision for step 2
====================================

The findings of the review of the plan's revision for step 2 are given in the following table,
numbered as in section 3 of the design review document. Finding 3.8 came from measurements and is
covered here by a test; 3.2, 3.4 and 3.9 are covered by the switched-capacitor steps on the CI
sample and on the whole grid.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 3.1
     - The first landing left 27 NMOS-drain strikes on strong-driver nodes without a value; a
       separate deck upset a_634_159 of dfxtp_1 at about 375 fC with the node near -2.7 V, and at
       2 pC the transient stopped.
     - high
     - Upper end raised (1000 fC after finding P.5), a transient that stops short of its end is an
       error with its own message, and every row carries the struck node's extreme voltage at the
       upsetting end of the bracket, with rows more than 0.6 V beyond a rail marked.
     - ``test_study.py::test_transient_that_stops_is_an_error_and_never_a_verdict`` (20 pC on
       a_634_159); ``test_extreme_voltage.py``, a separate deck at the row's charge, within 1% plus
       5 mV at two rows; ``test_study.py``: rows marked just past 0.6 V on each side;
       ``results/qcrit_de.csv`` holds 360 rows with a value, 161 of them marked (the CI run of
       2026-12-20 at commit d8e2a6e).
   * - 3.2
     - With nine corners in ``qcrit.toml``, a switched-capacitor bench would run at seven corners
       without rows, and the ratio report would ask for 336 rows outside the sample.
     - high
     - The switched-capacitor replay and its fault live in ``signoff/sample.toml`` at the sample's
       two corners; the histograms pair rows over the sample's node list.
     - ``signoff/sample.toml`` at ``tt_025C_1v80`` and ``tt_025C_1v28``: sc_rows 8 and 4 per
       corner; ``test_ratios.py``: a sample row missing from either table, two rows for one node or
       an unreadable Qcrit fails, and rows outside the node list are not asked for; the four
       histograms printed by ``make sc-sample`` in CI; ``signoff/sc.toml`` replays the whole
       table at the nine corners, with each corner's row floor the rows it must hold.
   * - 3.3
     - One replay over all cells would make each double-exponential fault replay 720 decks, about
       24 minutes of fault trials.
     - high
     - One replay bench a cell; the picocoulomb and pull-down faults are caught by the dfxtp_1
       bench, and the pull-down fault rebuilds only the 72 bisections of dfxtp_1.
     - The ``faults`` check of ``signoff run``, three of three caught; the cost of each trial is in
       the README, section 7.
   * - 3.4
     - The sizing recompute would hit the cache, the candidate list was unordered, and a node no
       size serves left no C_SN.
     - medium
     - Candidates ordered by W/L, every node sized at each C_SN, the least serving C_SN adopted,
       the recompute run with a tenth of the step ceiling.
     - ``test_inject.py``: candidates weakest first; ``test_sizing.py``: the sizing loop takes
       the first candidate that meets the rule for unequal on-times in both orders and leaves out
       a measurement that none serves, adoption in any order, a measurement no C_SN serves, the
       move after a recompute at both ends of the list, and a missing or garbled sizing file;
       the recompute of the sizing run of 2026-12-21 with the code of 215ad3c ran 354
       measurements at a 1 ps step ceiling against 10 ps (finding 4.5 of section 6).
   * - 3.5
     - Python that runs after the cache changes no deck hash, so a record of deck hashes alone
       would not see stale tables.
     - medium
     - The record also holds a SHA-256 over the package's source, and CI holds each rebuilt sample
       row equal to the committed full-study row.
     - The package hash was dropped by finding 4.2 of section 6, which takes its place: deck hashes
       rendered again in CI, the sample's rows held to the committed whole table, and the replay of
       every committed row. The double-exponential table needs none of these: CI rebuilds it
       whole.
   * - 3.6
     - On the strong-driver nodes the VDD by tau_f second difference is at least 112 fC, so a
       one-parameter sum goes negative and a pair term without a knot at 10 ps cannot follow it.
     - medium
     - tau_f knots at 5, 10, 20 and 50 ps; a model at or below zero on its knot grid is rejected
       for that node; a marked nominal row keeps its mark in the model entry.
     - ``test_fit.py::test_model_that_reaches_zero_at_one_knot_grid_point_is_rejected`` and
       ``::test_model_just_above_zero_on_its_knot_grid_is_kept``; ``::test_nominal_mark_is_kept_in_the_entry``.
       In the fit of section 9, 15 node states are rejected on their knot grid (finding 4.11).
   * - 3.7
     - tt_120C_1v75 lies 1.9% of the supply range from a training supply, and one row floor for
       model_rows could never be met or pass at zero.
     - low
     - Corner tt_120C_1v78; model_rows held per cell to the points drawn for it.
     - ``signoff/model.toml``: model_rows of each form held to six points for each node state
       that the form writes in the dfxtp family, at each corner and drive;
       ``test_fit.py::test_model_toml_asks_six_bench_points_a_corner_for_each_written_node_of_the_bench_family``.
   * - 3.8
     - The state set by ``.ic`` leaves the stack node a_1017_47 of dfxtp_1 at its leakage
       equilibrium, while a clocked write 1.7 ns before the strike leaves it lower, and slave.q
       (stored 1, 1.28 V) then needs less charge.
     - low
     - None to the method, whose state is the held one; the difference is measured at one node
       and reported, not gated.
     - ``test_stored_state.py`` measures both: 4.911 fC with a_1017_47 at 0.921 V held, 4.771 fC
       with it at 0.663 V written, 2.86% lower, in its run of 2026-12-23 with the decks of 334eab6;
       README, section 4.4.
   * - 3.9
     - The sizing range could not serve the strong-driver nodes, and a large C_SN makes the weak
       nodes upset almost at the least on-time.
     - high
     - C_SN up to 300 fF, weaker and stronger switch candidates, an on-time limit of 1 ns, and
       the on-time in every row.
     - The sizing run of 2026-12-21 with the code of 215ad3c: C_SN of 10 fF to 1000 fF served
       52 to 352 of the 360 measurements, 500 fF was adopted with N2 of 0.84 by 0.60 um or 0.84
       by 0.30 um and P2 from 0.84 by 2.0 um to 6.72 by 2.0 um, and ten measurements stay
       unserved (findings P.14 to P.16, ``results/sc_sizing_csn.csv``,
       ``results/sc_sizing.csv``); every row of ``results/qcrit_sc.csv`` carries its on-times,
       and ``python -m siqra inject`` gives no value to a row whose least upsetting on-time breaks
       the rule (``test_injection_plan.py``).

6. Review of the revision for steps 4 to 7
==========================================

The findings of the review of the plan's revision for steps 4 to 7 that bear on the
switched-capacitor table of the whole grid are given in the following table, numbered as in
section 4 of the design review document ("Review of the revision for steps 4 to 7"). These numbers
are not those of section 4 above, which keeps the numbering of the second review. Findings 4.1
and 4.3 as they bear on the fall-time sweep are given in section 8; 4.6 to 4.8, 4.10 and 4.11
bear on later steps and stand on ``signoff/pending`` with them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 4.2
     - A record of one SHA-256 over the package's source would fail CI on any edit, even to a
       comment, until hours of whole-grid tables were made again.
     - high
     - Each committed row carries its deck hash; ``python -m siqra hashes`` renders every deck
       again without simulating and fails on the first differing row; CI rebuilds the sample's
       rows and holds each to the committed whole-table row; ``signoff/sc.toml`` replays every
       committed row.
     - ``test_hashes.py``: the committed tables pass, and a one-character change to a template,
       a garbled hash, a missing column, a missing, duplicated or unknown row and a missing W_pass
       row each fail; ``make hashes`` and ``python -m siqra compare`` in ``.ci/run``.
   * - 4.3
     - With the package hash gone, a change to Python that runs after the cache (the ratio or the
       summary) alters no deck, yet decides what the committed reports say.
     - medium
     - CI makes the ratio reports again from the committed tables without ngspice and holds them
       equal to the committed files.
     - ``[[rebuilt]]`` of ``signoff/sc.toml`` on ``results/ratio_sc_de.csv`` and
       ``results/ratio_summary.csv``;
       ``test_injection_plan.py::test_ratios_of_the_whole_committed_table_are_the_committed_reports``.
   * - 4.4
     - Sizing all 360 measurements at every C_SN as on the sample would take about 9 core-hours.
     - medium
     - Measurements in descending order of their double-exponential Qcrit; a C_SN is abandoned at
       its first measurement that no candidate serves; 500 fF and 1000 fF follow 300 fF.
     - ``test_sizing.py``: the order for unequal Qcrit given in both orders, and a C_SN abandoned
       at its first unserved measurement with no trial of the rest. In the sizing run of
       2026-12-21 with the code of 215ad3c no C_SN served every measurement, so the pruning saved
       nothing and the fallback sized every C_SN in full: 21,475 sizing decks in 108 minutes on
       7 workers (``results/sc_sizing_csn.csv``, README section 4.6).
   * - 4.5
     - The recompute at a tenth of the step ceiling can move a node back and forth between two
       candidates, or find no weaker candidate at all.
     - medium
     - Each candidate at most once; a node with no untried neighbour is sized again over the whole
       list at the recompute's step; a node that none serves there is unserved at that C_SN and
       the adoption is made again without it.
     - ``test_sizing.py``: the recompute that runs out of neighbours, the one that no candidate
       serves, and the fallback when no C_SN serves every measurement. In the sizing run of
       2026-12-21, 354 recomputes at the 1 ps step moved one measurement once and sized it again
       (edfxtp_1 slave.q, stored 0, 1.65 V), and left two unserved (finding P.16 and edfxtp_1
       master.qb, stored 0, 1.56 V).
   * - 4.9
     - Candidates taken strongest first gave shorter NMOS on-times without closer ratios, and a
       P2 whose chain passes nothing under 521 ps on the weak PMOS nodes.
     - low
     - None; the weakest-first order stays, and every row carries its on-time.
     - ``test_inject.py``: candidates weakest first; the plot of the ratio against the on-time,
       ``build/reports/sc/ratio_on_time.png`` of ``make sc-reports``; every row of
       ``results/qcrit_sc.csv`` carries its on-times, and README section 4.7 gives the ratio's
       groups with their on-times.

7. Review of the whole-grid switched-capacitor table and the sizing's revision
==============================================================================

The findings of the review of the whole-grid sizing and table, and of the revised sizing rule,
are given in the following table, numbered as in the design review document. The sizing run
named below is ``make sizing`` with the code of 85d267b on 7 workers, whose files were written
again from the cache with the code of bcac204.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 5.1
     - The listed switch widths double from one to the next, and the on-time window of the rule
       can fall between two of them: at 500 fF eight PMOS injections at 1.76 V and 1.65 V had a
       P2 that held past 1 ns beside one that upset too early.
     - high
     - A measurement that no listed candidate serves is refined between neighbouring widths of
       one length whose narrower is late and wider early, longest length first: log-scale
       bisection to 0.01 um, at most six halvings, each width with its own W_pass run
       (``siqra/sizing.py``, ``Sizer.refine``).
     - ``test_sizing.py``: a bracket served at its second halving at 2.83 um, six halvings that
       all miss with no seventh, two bracketing lengths with the longer refined first, a narrower
       width that holds or upsets late in both orders of the pair, and a failed W_pass run at a
       refined width. In the sizing run, 20 of the 360 measurements took a refined width at
       150 fF (P2 2.83 by 0.5 um, 2.38 by 2.0 um and 2.0 by 2.0 um).
   * - 5.2
     - No rule named a C_SN when none serves every servable measurement, and the counts compared
       came from the stepping deck for one C_SN and from the recompute for another.
     - medium
     - The C_SN that serves the most, the smaller on a tie, with counts compared after the
       recompute: a C_SN not yet recomputed is recomputed, which replaces its count, until the
       choice falls on a recomputed one (``sizing.decide``). A C_SN that loses measurements at
       its recompute does not end the ascending pass.
     - ``test_sizing.py``: adoption on recomputed counts with the best stepping count losing below
       the next, in both orders of the two C_SN; ``decide`` recomputing while the best recomputed
       count falls below the next stepping count; the ascending pass going on past a C_SN that
       loses a measurement at its recompute. The sizing run did not reach the fallback: 150 fF
       served all 360 measurements after its recompute.
   * - 5.3
     - A size taken at the recompute (a move, a re-size or a refinement) was adopted on the fine
       deck alone, though the stepping deck had usually rejected it.
     - medium
     - Every size taken at the recompute runs in both decks and serves only when both meet the
       rule; a miss in the stepping deck alone gives the direction of the next move.
     - ``test_sizing.py``: a move that meets the rule at one step ceiling only does not serve;
       the recompute that refines again between the same pair. In the sizing run one measurement
       (dlclkp_1 latch.q, stored 0, 1.76 V) moved once and was sized again to a refined width
       that serves in both decks.
   * - 5.4
     - The sizing's decisions were not derived again in CI: a change to the bracket test, the
       midpoint, the rounding or the adoption rule would alter no deck and no sample row.
     - medium
     - ``results/sc_trials.csv`` holds how each of the 2514 distinct sizing decks ended, with its
       deck hash; ``make derive`` runs the sizing loop on it and on ``results/injector_pass.csv``
       instead of ngspice, holds the five sizing files equal to the committed ones, and renders
       every trial's deck again against its hash (finding P.17).
     - ``test_derive.py``: the derivation equal on the committed files; a removed trial row, an
       on-time moved across the early limit, an extra row, a garbled hash, a one-character change
       to the sizing template and garbled rows each fail. ``make derive`` in CI.
   * - 5.5
     - The plan did not say how row floors, the sample's comparison and the ratio reports count a
       measurement without a value.
     - low
     - Each counts only the measurements with a value and names the rest, which stand on
       ``signoff/pending`` by name.
     - ``test_ratios.py``: a listed measurement left out of the pairs. After the sizing run no
       measurement lacks a switched-capacitor value, so every row floor of ``signoff/sc.toml``
       is the cell's node states.
   * - 5.6
     - CI after step 4 took 2788 s and 2110 s on two cores, too near the 60 minutes that the plan
       allowed for the steps to come.
     - medium
     - CI must end within 80 minutes on two cores, and each issue states its parts' times.
     - README section 7, with the CI run of this issue.
   * - P.17
     - The architecture leaves the sizing decks unhashed because rendering about 20,000 of them
       would cost CI some 25 minutes; a deck of the sizing template renders and hashes in about
       0.6 ms on this machine (210 decks of dfxtp_1), so the whole grid's trials take seconds.
     - low
     - The outcome table keeps every trial's deck hash, and ``make derive`` renders each trial's
       deck again as it reads it. The outcomes themselves are not simulated again in CI; only the
       adopted sizes are, through the sample's searches and the replay of every table row.
     - ``test_derive.py::test_one_character_change_to_the_sizing_template_fails_and_names_a_trial``
       and ``::test_garbled_trial_hash_fails_and_names_its_row``.
   * - P.18
     - The sizing sized measurements in groups of twice the worker count, so the trials that a run
       made, and with them the outcome table, depended on the machine, and a derivation on
       another worker count could ask for a trial that the table lacks.
     - low
     - The group is a fixed count of 14 measurements (``sizing.SIZING_WINDOW``).
     - ``make derive`` on two workers in CI against the table that the sizing run wrote on 7.

8. Fall-time sweep
==================

The findings of the review of the plan's revision for steps 4 to 7 that bear on the fall-time
sweep are given in the following table, numbered as in section 4 of the design review document.
The sweep run named below is ``python -m siqra --workers 7 sweep --scope full`` of 2026-12-21,
whose 840 deck hashes equal the decks that 5166a75 renders; the replay is ``signoff run
signoff/sweep.toml`` at 0a1a006 on two cores.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 4.1
     - With an upper bracket end of 800 fC, dfrtp_4 master.q (stored 1) had no value at any
       supply, and simulating the end first stopped the transient on dfrtp_4 slave.q at 1.65 V
       and below.
     - high
     - The bracket runs to 1000 fC with 13 halvings, and the end is simulated only when no
       halving upset.
     - ``test_strike.py``: the upper end not run after an upsetting halving, a node above every
       halving closed on the upper end, and an upper end run after an upsetting halving failing.
       In the sweep run all 840 points have a value; the largest is the supply table's 810.8 fC
       at 5 ps (dfrtp_4 master.q, stored 1), and no point beyond 5 ps needs more than 350.0 fC.
       The replay of ``signoff/sweep.toml`` played every row back with no miss.
   * - 4.3
     - A change to the matching fall time's interpolation, or to the ratio or summary of the
       sweep, alters no deck and no sample row, yet decides what the committed files say.
     - medium
     - CI makes ``ratio_sweep.csv``, ``matching_fall_time.csv`` and ``sweep_summary.csv`` again
       from the committed tables without ngspice (``make sweep-reports``) and holds each equal to
       its committed file.
     - ``[[rebuilt]]`` of ``signoff/sweep.toml`` on the three files;
       ``test_sweep.py::test_committed_reports_are_made_again_from_the_committed_tables``; the
       interpolation against hand calculations in the first, an inner and the last interval, on
       a falling and a rising curve whose values all differ; ``test_sweep_probe.py``, a
       bisection at each of the 30 matching fall times, which gave the switched-capacitor Qcrit
       within -8.6% to +5.9%, inside the 10% of architecture section 4.4.

9. Superposition model: data and fit
====================================

The findings of the review of the plan's revision for steps 4 to 7 that bear on the model are
given in the following table, numbered as in section 4 of the design review document, followed by
the findings of the project's own runs. The model run named below is
``python -m siqra --workers 6 model-runs --scope full`` of 2026-12-21, whose deck hashes equal the
decks that 5e60014 renders; its tables are ``results/model_training.csv`` and
``results/model_heldout.csv``. The fit named below is ``make model`` of 2026-12-21 at 8c32e8b,
which wrote the committed model files and miss lists from those tables.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 4.6
     - A pair term on tau_f knots 5, 10, 20 and 50 ps and three knots on the other axis has six
       free values; a 3 by 3 grid through the nominal point would leave the 10 ps values to the
       few Latin-hypercube points that land there.
     - medium
     - The pair grids are 3 by 4 on the term's own knots (VDD 1.28, 1.56 and 1.80 V, temperature
       -40, 25 and 125 C, tau_f 5, 10, 20 and 50 ps), and 3 by 3 for VDD with temperature. The
       rank check that stops a fit with the node's name comes with the fit.
     - ``test_design.py::test_pair_grids_cover_every_pair_of_knots``; the model run wrote every
       pair point of every node state but two: dfrtp_1 master.q (stored 1) at 1.80 V, 125 C and
       5 ps, a knot of both temperature pairs, and the same at 85 C, both listed (finding P.19).
       The rank check: ``test_fit.py::test_rank_deficient_training_set_stops_with_the_node_and_form``
       and ``::test_pair_knot_that_no_training_row_reaches_stops_the_pair_fit``; the fit set every
       free value of both forms of all 40 node states, dfrtp master.q (stored 1) included.
   * - 4.7
     - A node written because its 12 seed-2 points pass could miss at a seed-3 point of the
       held-out bench, and the gate, which may not stand on the pending list, would then fail
       every landing.
     - medium
     - The bench's points (six a drive of dfxtp at each of ``tt_n35C_1v30`` and
       ``tt_120C_1v78``, load and tau_f drawn with seed 3 off the training values) belong to the
       held-out set, so membership is decided on every point that a gate checks.
     - ``test_design.py::test_bench_points_sit_at_their_corners_six_a_drive`` and
       ``::test_held_out_points_lie_clear_of_every_training_value``; ``model_heldout.csv``
       holds all 288 bench rows of the eight dfxtp node states with a value, and the hash check
       holds each point to its set. The fit judged every dfxtp node state on its 48 held-out
       rows, the 36 bench rows among them; the bench of ``signoff/model.toml`` gave a worst
       ratio of 0.335 for dfxtp master.qb (stored 1) in the pair form, against 0.336 at the same
       point from the committed table (``signoff run signoff/model.toml`` in the CI run at 400894b).
   * - 4.8
     - A sum of one-parameter terms misses the interaction of VDD with tau_f even on a weak node.
     - medium
     - None to the form, which the specification defines; its misses are listed with their error
       when the fit lands, and the pair form is the one expected to pass.
     - The data of the miss: in ``model_training.csv``, dfxtp_1 slave.q (stored 1) needs
       7.101 fC at the nominal point, 4.905 fC at 1.28 V, 8.817 fC at 50 ps and 5.522 fC at
       1.28 V and 50 ps together, where the one-parameter sum gives 4.905 + 8.817 - 7.101 =
       6.621 fC, 19.9% high. The fit: the one-parameter form misses 39 of the 40 node states and
       writes only edfxtp slave.qb (stored 1), worst ratio 0.849. All 22 node states whose nominal
       row lies within the rails have their worst held-out point at VDD below 1.45 V and tau_f
       above 25 ps; dfxtp slave.q (stored 1) misses by 0.999 fC, 3.52 times the limit,
       at dfxtp_4, 1.300 V, -35 C, 48.41 ps (``results/model_miss_single.csv``). The pair form
       cuts that error to 0.410 fC, 1.44 times the limit, at the same point, and misses too
       (finding P.23). ``test_model_replay.py::test_worst_error_of_a_miss_stands_on_a_replay_of_its_point``
       plays that held-out row back at 0.98 and 1.02 of its Qcrit.
   * - 4.11
     - On the strong-driver nodes, whose Qcrit falls from hundreds of fC at 5 ps to tens at
       20 ps, the pair form misses by many times the limit between 5 ps and 20 ps.
     - low
     - None; such nodes are marked beyond the rails at short fall times and are expected on the
       miss lists of both forms with their measured error.
     - The fit: of the 18 node states whose nominal row is marked beyond a rail, the pair form
       writes one (edfxtp master.q, stored 0, worst ratio 0.783) and the one-parameter form none.
       The ten marked NMOS-drain states miss both forms, in the pair form by 1.20 fC (dfrtp
       slave.qb) to 174.6 fC (dfxtp slave.qb), and 14 of the 80 fits give zero or less on their
       knot grid, all on marked NMOS-drain states (dfxtp slave.qb stored 1 in
       the pair form: -162.7 fC at drive 4, 50 fF, 1.35 V, -40 C, 50 ps; worst held-out error
       174.6 fC, 137 times the limit). Each stands on ``signoff/pending`` with its error.
   * - P.19
     - The bisection of dfrtp_1 master.q (stored 1) at 1.80 V and 5 ps stopped its transient at
       0.100 ns, the strike's start, at step 4 (538.5 fC) at 85 C and at 125 C. The same node
       gives 830.6 fC at 25 C and 729.0 fC at 125 C and 1.28 V, with the node near -4.5 V to
       -5 V.
     - low
     - None; a transient that stops is an error and never a verdict (architecture section 4.2).
       Both points are listed in ``results/model_no_value.csv`` and stand on
       ``signoff/pending`` by name.
     - ``python -m siqra pending --study results --method model``, run by ``make model-runs``
       and ``make model-sample``; ``hashes.check_model`` fails a listed point whose deck the
       supply table or the sweep holds with a value.
   * - P.20
     - The model's node search and design need every drive of a family; a variant whose roles
       were matched by net name would pair the wrong nodes, since the nets of a role differ
       between drives (dlxtn latch.q is a_560_47, a_565_413 and a_561_413 in drives 1, 2 and 4).
     - medium
     - Roles are matched by loop name and level against the family's study cell; a role that
       matches no net or two, a loop that the study cell lacks, or a missing netlist stops the
       run with the cell's name.
     - ``test_nodes.py``: matched across differing net names, a role on two nets, a role on
       none, an extra loop, a missing variant netlist and a variant that lost a loop;
       ``results/nodes.md`` section 2, made again in CI and held equal by ``[[rebuilt]]``.
   * - P.21
     - The design drew its Latin-hypercube orders with ``shuffle`` and its held-out drives with
       ``choice``, which Python builds on ``getrandbits`` and does not promise to keep across
       versions; a new Python could move the points and void the tables. The 2% exclusion was
       compared in binary fractions, so a value exactly 2% from a training value was taken on one
       side (10.9 ps) and refused on the other (19.1 ps).
     - medium
     - Every draw comes from ``random()``, whose sequence Python keeps for a seed, and the
       exclusion is compared in the coordinate's own rounding unit. The changed draws moved the
       Latin-hypercube and seed-2 points, and the tables were made again (1066 new bisections).
     - ``test_design.py::test_every_draw_of_the_design_comes_from_random_alone``, with a generator
       that refuses ``getrandbits``; ``::test_held_out_coordinate_exactly_at_the_exclusion_is_taken_on_both_sides``.
   * - P.22
     - The readers of the model tables held only the keys, net, design and deck hash of a row, so a
       garbled bracket, delivered charge, extreme voltage, mark, hold vector or partner net passed
       on every row whose deck the supply table and the sweep do not share, and a one-at-a-time
       point missing from the table showed as '-' in the report.
     - medium
     - Every row is held to its own bisection: a final bracket no wider than 20000^(1/8192), Qcrit
       the geometric mean of it to four digits, the delivered charge within the delivery limit
       and the bracket, the distance beyond the rail and the mark following from the extreme
       voltage, and tt, extracted, tau_r 50 fs and the family's data output; the hash check also
       holds vector and partner net to the node search, and a model row with a value whose deck
       the supply table or the sweep lists without one fails. The report asks every one-at-a-time
       point of the design for a row or a listing, and shows a listed point as n/v.
     - ``test_model_data.py``: each column garbled, each bound just past and just inside;
       ``test_hashes.py``: a garbled bracket, another hold vector, and a supply-table listing of a
       model row's deck; a missing one-at-a-time point, and a listed one.
   * - P.23
     - The pair form misses 12 of the 22 node states whose nominal row lies within the rails.
       Their failing held-out points gather where drive, supply and fall time are all away from
       nominal: of the 29 failing points of those 12 states, 24 have drive 2 or 4 with VDD below
       1.45 V and tau_f above 25 ps. No term of either form couples drive with VDD or tau_f; on
       dfxtp slave.q (stored 1) the pair form gives 6.088 fC at dfxtp_4, 43.17 fF, 1.300 V,
       -35 C, 48.41 ps, where the direct run needs 5.678 fC.
     - medium
     - None in this step, since the forms are the specification's. Every such node state stands
       on its form's miss list and on ``signoff/pending`` with its worst error. A drive term
       paired with VDD and with tau_f would need pair grids on the drive axis, which the
       training design lacks.
     - The fit; ``results/model_miss_pairs.csv``; the plots ``model_heldout_FAMILY.png`` of
       ``make model`` (``doc/figures/model_heldout_dfxtp.png``).
   * - P.24
     - The sample node of the model, dfxtp slave.q (stored 1), is missed by both forms, so the
       held-out bench of ``signoff/model.toml`` would have no entry of it to check.
     - medium
     - The bench checks every node state of the dfxtp family that a committed model file writes,
       which holds the sample node whenever a form writes it; today that is master.qb (stored 1)
       of the pair form, at 36 points. ``siqra:model-bench`` stands on the list while both forms
       miss the sample node, and ``python -m siqra pending --method fit`` fails when it stands
       otherwise. ``make model-sample`` still fits the sample afresh and holds each form's miss
       row of it equal to the committed one.
     - ``signoff run signoff/model.toml`` in ``.ci/run``;
       ``test_fit.py::test_bench_row_stands_exactly_while_both_forms_miss_the_sample_node``,
       ``::test_sample_node_fitted_afresh_equals_its_committed_rows`` and
       ``::test_sample_node_held_to_a_miss_list_that_differs_fails``.

10. CI time
===========

The finding of the review of the plan for steps 8 to 10 on CI time is given in the following
table, numbered as in section 6 of the design review document, followed by the findings of this
project's runs while CI was repaired. The CI run named below is ``bash .ci/run`` on a clean clone
of main at 5bfc50b with an empty HOME, limited to two cores with ``taskset -c 0,1``, on
2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 6.1
     - CI had been allowed 80 minutes on two cores, which is not the specification's 60 minutes;
       at e76803f set-up and tests alone took 586 s, and the split, plain-netlist and SET
       configurations still to come add about 12 to 15 minutes.
     - high
     - The bound is the specification's 60 minutes on two cores. The tests run on two
       pytest-xdist processes, each test in its own cache and run folders, with one node search
       of the dfxtp and dlxtn families from an empty cache a session, and the derivation tests
       and the sweep probe take the study cells' loops from the committed supply table
       (finding P.26); ``signoff/sweep.toml`` leaves its 5 ps rows to
       ``signoff/qcrit.toml``, which plays the same decks back at the same corners; the node
       search of the 16 cells runs once in CI, since its gmin-stepping verdicts are now cached
       (finding P.25). No replayed row, test case or fault was dropped.
     - The CI run: 2725 s in all (45.4 minutes), against 3304 s at a965fa5, with SIGNOFF PASS
       on all five configurations; a second run at c166757 took 3010 s (50.2 minutes). The
       configurations still to come bring the projection to 57.4 to 60.4 minutes from the first
       run and 62.2 to 65.2 minutes from the second, over the bound (README section 7.1). ``test_replay_partition.py::test_every_committed_sweep_row_is_replayed_by_exactly_one_configuration``
       and the cases that break the partition.
   * - P.25
     - The node search refuses a vector whose operating point needed gmin stepping, and that
       refusal was never cached, so every node search ran those decks again: one vector of each
       sdfxtp drive and two of each edfxtp drive, 16 s to 24 s each. A node report read "from the
       cache" took 60 s to 74 s in CI, and ``make derive`` 41 s to 46 s.
     - medium
     - A run that ends cleanly and whose output reads as a verdict without a value
       (``pool.Verdict``; the node search's gmin stepping is one) is cached with its output and
       read back as the same verdict. A run that exits non-zero, is refused or parses to any
       other failure is still never cached.
     - ``test_pool.py::test_verdict_is_cached_and_read_back_as_the_same_verdict`` and
       ``::test_verdict_of_a_run_that_exits_non_zero_is_not_cached``; in the CI run the node
       report of the 16 cells took 6 s and ``make derive`` 8 s.
   * - P.26
     - The tests shared the product's cache: the derivation tests ran the node search of the six
       cells into ``build/cache``, which the derive command's test, ``test_inject.py`` and, in CI,
       ``make de-table`` then read. A test's result could rest on another test's entries, and
       ``make de-table`` looked about 70 s cheaper than it is.
     - medium
     - Every test gets its own cache and run folders (``own_folders`` in ``tests/conftest.py``);
       the tests that need loops of the dfxtp or dlxtn family read one node search run from an
       empty cache once a session (``node_cache``), behind a lock that the pytest-xdist
       processes share, and those tests go to one process (``--dist loadgroup``). The derivation
       tests and the sweep probe read the six study cells' loops from ``results/qcrit_de.csv``
       (``committed_loops``). The derive and hashes commands read their committed inputs before
       any node search.
     - ``test_derive.py::test_derive_command_fails_on_a_missing_committed_file_before_any_node_search``,
       ``test_hashes.py::test_hashes_command_fails_on_a_missing_table_before_any_node_search``;
       ``test_nodes.py::test_committed_loops_equal_the_node_search`` and the derivation test
       with the kit, which renders every trial deck from the committed loops equal to its hash;
       in the CI run the tests took 171 s on two processes and ``make de-table`` 531 s.
   * - P.27
     - A model point at 5 ps, 5 fF and 25 C was matched to the supply-table row whose supply has
       the same two decimals, without a check that its supply lies on the grid: a point at
       1.281 V would have been held to the row at 1.28 V. No committed point is such a point,
       so no result changed.
     - low
     - The supply-table branch checks the supply grid as the sweep branch checks the sweep's
       supplies.
     - ``test_hashes.py::test_model_point_shares_a_deck_only_on_the_grid_of_the_other_table``.
   * - P.28
     - A mutation score of the package against its own tests (24 operator swaps) left nine swaps
       alive.
     - medium
     - Eight are killed by short tests; the ninth, ``<`` to ``<=`` in the supply-grid match of
       ``siqra/study.py``, cannot change a result, since no difference of two doubles above
       2^-4 equals the double nearest 1e-9, and stands on ``signoff/pending`` as
       ``siqra:mutant:siqra/study.py:261``.
     - ``test_kit.py::test_nom_voltage_at_either_end_of_its_range_fails``,
       ``test_inject.py::test_on_time_at_w_pass_of_exactly_zero_fails_and_just_above_is_read``
       and ``::test_run_line_times_and_charge_are_read_in_their_units``,
       ``test_pool.py::test_jobs_without_a_cache_use_the_default_one``,
       ``test_sweep.py::test_curve_of_two_points_matches_and_of_one_point_fails``,
       ``test_nodes.py::test_device_whose_far_side_reaches_a_rail_only_through_its_own_drain_closes_no_loop``,
       ``test_model_data.py::test_garbled_row_fails`` (equal bracket ends, a zero low end),
       ``test_hashes.py::test_model_point_shares_a_deck_only_on_the_grid_of_the_other_table``,
       ``test_study.py::test_no_supply_lies_exactly_1e_9_from_a_grid_value`` for the ninth. Each
       of the eight swaps was applied to a copy of the package, and its test failed there.

11. Split of the switched-capacitor ratio
=========================================

The findings of the design reviews that bear on the split are given in the following table,
numbered as in the design review document, followed by the findings of this project's split runs
(S.1 to S.4). The split run named below is ``python -m siqra --workers 7 split --scope full`` of
2026-12-22 with the deck of a73d353; the first run, with the deck of 0ca0c81, gave the same
charges and factors.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 4.10
     - The switched-capacitor Qcrit of the weak nodes is about 1.5 times the double-exponential
       one on the NMOS side; an ideal source carrying the injector's current, in a deck written
       outside the project, needed 7.84 fC on the bare dfxtp_1 slave.q (stored 1, 1.80 V) and
       10.35 fC with the injector attached at rest, against 10.51 fC through the injector.
     - medium
     - None to the method. Every switched-capacitor row at 1.80, 1.56 and 1.28 V is split by
       the injector's own waveform into the shape, load and switching factors
       (``siqra/decks/split_sc.sp.j2``, ``siqra/split.py``); the README's section 4.11 answers
       which estimate to trust for each strike type.
     - The split run: dfxtp_1 slave.q (stored 1, 1.80 V) gives Q_wave 7.879 fC and Q_load
       10.35 fC, a shape factor of 1.110, a load factor of 1.314 and a switching factor of
       1.014; ``make split-sample`` in CI and ``signoff/split.toml``.
   * - 6.2
     - Splitting all 360 rows would leave the 240 rows at six supplies without a replay, since
       ``split.toml`` runs at three corners.
     - medium
     - The split covers the 120 rows at 1.80, 1.56 and 1.28 V, and ``signoff/split.toml``
       replays every split row at those corners, with a row floor a cell and corner.
     - ``test_split.py::test_committed_split_hashes_equal_the_decks_rendered_now`` (120 rows,
       split or listed); ``test_split_report.py::test_split_row_at_a_supply_outside_the_three_fails``;
       the split_rows rows of ``signoff/split.toml``.
   * - 6.3
     - The product of the three factors equals the ratio whichever two are swapped.
     - medium
     - The report holds each factor to the quotient of its row's written charges within 0.1%, as
       well as the product to the ratio within 0.5%, and a test recomputes the factors of one
       committed row whose factors differ.
     - ``test_split_report.py::test_a_committed_row_whose_factors_differ_is_recomputed_from_its_charges``
       and ``::test_two_swapped_factors_fail_the_report``; ``::test_product_check_just_past_its_limit``.
   * - 6.10
     - A capture of dfxtp_1 slave.q (stored 1) at 1.28 V left both loop nodes near VDD/2
       1.2 ns after the pulse.
     - low
     - The capture takes its verdict by the rule of the switched-capacitor decks, with their four
       stop-time doublings, and a capture that holds or stays undecided gives no factors.
     - ``test_split.py::test_capture_that_holds_is_a_verdict_with_its_reason`` and
       ``::test_capture_undecided_after_its_doublings_fails_with_its_reason``; in the split run,
       the capture of dfxtp_1 slave.q (stored 0, 1.28 V) settled after one doubling.
   * - S.1
     - On the eight PMOS rows at 1.56 V whose switch is P2 of 6.72 by 1.0 um, the capture lies
       1.20% to 1.32% under the row's charge, 0.98 fC in each. On dfxtp_1 master.q the switch's
       gate has fallen 0.61 V by 0.1 ns before its half-supply crossing, and the 0.98 fC that
       moves through C_SN between 1 ns and 0.1 ns before that crossing lies outside the kept
       window but inside the row's charge, which is sampled 1 ns before.
     - medium
     - First left open, since the window of 0.1 ns was the design's; fixed with finding 7.2 of
       section 12: the capture now keeps the current from its first departure from rest.
     - ``test_split.py::test_split_row_of_a_wide_switch_captures_within_one_percent``; the split
       run of section 12, in which all eight rows have factors.
   * - S.2
     - The bare-node bisection of nine rows (seven PMOS rows at 1.28 V and dfrtp_4 slave.q stored
       1 at 1.80 V and 1.56 V) held at every step it ran, 0.05 fC, 7.071 fC and 84.09 fC to
       1000 fC, and so did the loaded-node bisection of dfrtp_4 master.qb (stored 0, 1.28 V).
       The verdict is not monotonic in the waveform's charge: on dfxtp_1 slave.q (stored 0,
       1.28 V), whose waveform returns 10.7% of its charge into C_SN in one lobe as the switch
       turns off, the same waveform upsets the bare node within 10 fC to 40 fC. The reason first
       written, "no upset up to 1000 fC", said more than the runs showed.
     - medium
     - First the reason named the steps that held, and the rows stood on ``signoff/pending``;
       fixed with finding 7.1 of section 12: a ladder from 0.05 fC to the first upset, then the
       halvings.
     - ``test_split.py::test_bare_node_that_holds_above_its_upsets_is_split_from_the_ladder``;
       the split run of section 12, in which all ten rows have factors.
   * - S.3
     - The first split run stopped edfxtp_1 slave.q (stored 1, 1.28 V) with "transient stopped
       at 2.29291E-08 s of 2.29291E-08 s": the stop, the waveform's end plus 2 ns and doubled,
       had more than the six digits that ngspice writes for it, and the bisection holds each
       transient's end to the stop it asked for within 1e-6.
     - low
     - The first stop of both bisections is the waveform's end plus 2 ns rounded up to a whole
       nanosecond, so every doubled stop has at most four digits.
     - The split run: the same row closes at 21.45 fC to 21.48 fC after one doubling.
   * - S.4
     - The first ``returned_share`` summed the negative points of C_SN's current, and the
       trapezoidal rule makes that current change sign at almost every 10 ps step of the tail: on
       the NMOS rows the column read up to 0.32, of which the replay bench's author found most to
       be ringing (a 1-2-1 average of neighbouring points cut 0.227 to 0.090 on one row). The
       ringing is also in the waveform that the ideal source plays, at about 0.04% of the peak
       current on dfxtp_1 slave.q (stored 1, 1.80 V), with a net charge of about zero.
     - medium
     - The returned charge is summed over the steps whose trapezoid, the step's exact change of
       charge, is negative; it now reads 0.009 to 0.121. The waveform keeps the captured points,
       ringing included, since the design plays C_SN's current as captured; the replay, which
       thins and plays the same points, holds every row.
     - ``test_split.py::test_capture_figures_against_a_second_reading_of_its_waveform``, which
       sums the negative steps of the printed kept points again; the split run, whose other
       columns equal those of the run with the deck of 0ca0c81.

12. Sixth review: the split made whole
======================================

The findings of the sixth review that bear on the split and on the mutation score are given in
the following table, numbered as in the design review document, followed by the finding of the
split run with the ladder (S.5). That run is ``python -m siqra --workers 7 split --scope full``
(the command of ``make split``) of 2026-12-22 with the deck of b0a97ed; it split all 120 rows in
401 s.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 7.1
     - A long waveform's verdict is not monotonic in its charge: the bare dfxtp_1 slave.q (stored
       0, 1.28 V) holds at 84 fC to 1000 fC and upsets within 10 fC to 40 fC, so the bisection
       of 0.05 fC to 1000 fC held at every step on ten rows (finding S.2).
     - high
     - Q_wave and Q_load are found by a ladder of 45 rungs from 0.05 fC to 1000 fC, each 1.246
       times the last, run in full, then 8 halvings between the last held rung below the first
       upset and that upset. The table writes the rungs run to the first upset and the least
       held charge above it. The double-exponential decks keep their bisection.
     - ``test_split.py::test_hold_above_the_first_upset_is_the_least_held_charge_above_it``,
       ``::test_ladder_without_an_upset_is_listed_with_what_is_known``,
       ``::test_ladder_whose_first_rung_upsets_fails_with_no_value`` and
       ``::test_ladder_closes_where_the_bisection_closes_on_a_monotonic_row`` (one deck's
       waveform, both searches in ngspice); ``test_replay_split.py::test_row_that_holds_above_its_first_upset_replays_clean``
       (Q_wave 11.26 fC of the row above, held at 0.98 and upset at 1.02 by the bench's own
       decks); ``signoff/split.toml`` on every row.
   * - 7.2
     - The capture window, from 0.1 ns before the first gate crossing, left 0.98 fC of eight
       PMOS rows at 1.56 V outside (finding S.1).
     - medium
     - The kept window starts at the point before the first at which the charge through C_SN,
       counted from 1 ns before the first gate crossing (where the row's V_initial is sampled),
       has moved by more than 1e-4 of its charge to the window's end. The rule reads the charge,
       not the current: C_SN's point currents ring at rest by about 2e-7 A from point to point
       under the trapezoidal rule, 7e-4 of the pulse's peak on dfxtp_1 master.q (stored 0,
       1.56 V), while the charge rings by about 3e-20 C. The replay bench keeps its window by the
       same rule with its own code.
     - ``test_split.py::test_departure_on_either_side_of_its_threshold`` (the deck's own lines
       in ngspice on a pulse of 0.99 and 1.01 of the threshold),
       ``test_replay_split.py::test_departure_on_either_side_of_its_threshold`` and
       ``::test_departure_of_a_current_that_rings_at_rest_waits_for_the_pulse``; in the split
       run every capture lies within 0.021% of its row's charge, and every window starts
       between 1.5003 ns and 1.597 ns, after the chain's input edge at 1.5 ns.
   * - 7.3
     - At 1.28 V, the supply nearest the user's operating region, the README's PMOS answer
       rested on 4 unmarked rows of 20.
     - medium
     - Fixed by 7.1 and 7.2; the README's section 4.11 now answers at each supply over 20 rows.
     - ``results/split_summary.csv`` of the split run: 12 unmarked and 8 marked PMOS rows at
       1.28 V.
   * - 7.4
     - Three swaps of a mutation score of the package (seed 61222, 16 swaps) survived the whole
       suite: ``strike.py:134`` (``<=`` to ``<`` at the last forced time point),
       ``sizing.py:452`` (``==`` to ``!=`` in the outcome that a failed recompute reports) and
       ``split.py:197`` (``<=`` to ``<`` in the steps that a reason shows).
     - low
     - ``sizing.py:452`` is killed by a test; the line of ``split.py:197`` went with the
       bisection's reason, and the ladder's reason shows its rungs through ``shown()``, whose
       test kills the same swap in either of its two comparisons; ``strike.py:134`` cannot
       change a committed deck, since the loop's bound is the limit times (1 + 1e-12) and no
       committed fall time puts a summed time within 1e-6 of it, and it stands on
       ``signoff/pending`` as ``siqra:mutant:siqra/strike.py:134``.
     - ``test_sizing.py::test_failed_recompute_names_the_deck_that_failed_in_either_deck``,
       ``test_split.py::test_reason_shows_four_charges_whole_and_more_cut``,
       ``test_strike.py::test_no_committed_fall_time_puts_a_forced_point_on_its_bound``. Each
       swap was applied to a copy of the package, and its test failed there.
   * - S.5
     - The ladder runs every rung to 1000 fC, and 170 of the 240 ladders held again at some rung
       above their first upset: the least held charge lies 3.3 to 41 times above the least
       upsetting charge (``results/split_ladder.csv``), the least at PMOS rows at 1.28 V. Between
       the first upset and 3.3 times its charge every rung of every row upset.
     - low
     - None to the method: the split's figure is the least upsetting charge, which the holds
       above it leave unchanged. The rows are written with the least held charge above the
       first upset, and the cause of the holds at many times the least upsetting charge was
       not examined.
     - ``test_split_report.py::test_least_held_ratio_of_two_unequal_rows_in_both_orders``;
       ``results/split_ladder.csv`` of the split run.

13. Job control
===============

The finding of the design reviews that bears on the dask route of the job pool is given in the
following table, numbered as in the design review document.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 6.4
     - A dask scheduler runs a lost worker's job again on another worker and fails it only after
       its limit of lost workers, and with no worker left it holds every job without end, so a
       study sent to a cluster that goes down would never end and would report nothing.
     - medium
     - A job that exhausts the scheduler's limit comes back failed as "lost worker"; the
       submitting process polls the scheduler's workers and fails every outstanding job with
       "no dask worker" after ten successive polls six seconds apart that find none. Neither is
       cached. A worker checks the deck's ngspice and model-hash lines against its own and
       refuses a deck written for others; the refusal comes back failed and uncached.
     - ``test_dask.py::test_cluster_whose_workers_are_all_closed_fails_the_jobs_after_its_polls``
       (a real cluster scaled to no worker, the polls shortened),
       ``::test_worker_with_another_kit_hash_refuses_and_nothing_is_cached`` (a worker whose
       ``PDK_ROOT`` holds an edited library), ``::test_lost_worker_and_other_failures_are_named``
       (the scheduler's ``KilledWorker`` mapped to "lost worker"; no worker is killed in a test)
       and ``::test_cluster_of_two_workers_gives_the_local_pool_s_results_byte_for_byte``.

14. Plain netlist
=================

The part of finding 6.3 that bears on the plain-netlist table is given in the following table,
numbered as in the design review document, followed by the finding of the plain run (N.1). That
run is ``make plain`` of 2026-12-22 (``python -m siqra --workers 6 plain``), 119 of 120
measurements in 76 s.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 6.3
     - The plain-to-extracted ratio had no check, so a quotient taken the wrong way round (about
       1.5 instead of about 0.67) would pass every check.
     - medium
     - A test recomputes the ratio of one node from the two committed tables; the report fails on
       a plain row without its extracted row, an extracted row neither in the plain table nor
       listed, a row of the other netlist kind and a Qcrit that is not positive.
     - ``test_plain.py::test_ratio_at_one_node_is_plain_over_extracted_from_the_two_tables``
       (dfxtp_1 slave.q stored 1 at 1.80 V, 4.777 fC over 7.101 fC), and the failing cases of
       ``test_plain.py``.
   * - N.1
     - The plain bisection of edfxtp_1 slave.q (stored 1, 1.80 V) stopped with "transient
       stopped at 1.00224E-10 s of 2E-09 s" at its 290 fC halving; the extracted row needs
       261.2 fC with the node driven to -8.7 V.
     - low
     - None to the method: a transient that stops is an error, never a verdict. The measurement
       stands on ``signoff/pending`` as ``siqra:plain:edfxtp_1/slave.q/nmos/1v80``, and the row
       floor of edfxtp_1 at 1.80 V in ``signoff/qcrit-plain.toml`` leaves it out by name.
     - ``test_plain.py::test_plain_rows_without_a_value_stand_on_the_pending_list``.

15. Sixth review: the third form of the superposition model
===========================================================

Finding 7.5 of the sixth review is given in the following table, numbered as in the design review
document, followed by the finding of the fit on the enlarged table (M.1). The data run is
``python -m siqra --workers 7 model-runs --scope full`` of 2026-12-23 at 8572c3b, 3400 points in
953 s with an empty cache; the fit is ``make model`` at aee504b.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 7.5
     - The model's terms add where the effects of drive, supply and fall time multiply: 24 of
       the 29 failing held-out points of the pair form's missed within-rail node states had
       drive 2 or 4, VDD under 1.45 V and tau_f over 25 ps, and the pair form wrote 11 of 40
       node states. Drive pair terms could not be fitted, since the design had no drive pair
       grid.
     - high
     - Drive pair grids (drive with VDD and with tau_f) and a corner grid of drive 2 and 4 at
       1.28 and 1.40 V and 35 and 50 ps, 18 points a node state with a drive axis, with the
       held-out table unchanged; a third form whose terms add in ln Q or in Q / VDD, with or
       without the drive pairs, chosen for each node state by leave-one-out cross-validation
       inside the training table under a rule fixed before the fit. The third form writes 26
       node states (21 of the 22 within the rails), the pair form 16, the one-parameter form 1;
       every miss stands on ``signoff/pending`` with its worst error, and the query answers from
       the third form first.
     - The data run and the fit above; ``test_design.py::test_drive_grids_add_ten_pair_points_and_eight_corner_points_a_node_state``;
       ``test_fit.py::test_choice_takes_the_least_score_given_in_either_order``,
       ``::test_choice_on_equal_scores_takes_the_first_and_simpler_candidate``,
       ``::test_drive_pair_knot_that_no_training_row_reaches_stops_the_third_fit``,
       ``::test_third_form_entry_off_every_knot_against_a_hand_calculation`` (ln Q and
       Q / VDD); ``test_model_replay.py::test_worst_written_point_of_the_third_form_against_a_second_simulation``;
       ``signoff run signoff/model.toml`` in ``.ci/run``, which plays the third form's four dfxtp
       entries back at 144 bench points.
   * - 7.6
     - Written node states missed the limit between their 12 seeded held-out points, at hot,
       short-tau_f points and at the box's corners (dlclkp latch.q stored 0, third form, 2.62 times).
     - high
     - 48 seeded points, 32 box corners and three probe points held out.
     - ``test_fit.py::test_probe_point_alone_moves_its_node_state_off_its_form``;
       ``test_design.py::test_box_corners_take_both_inner_ends_of_every_axis_at_the_least_and_greatest_drive``.
   * - M.1
     - The first statement of the choice rule refused a candidate with a rank-deficient fold.
       On edfxtp, which has no drive axis and so no drive grids, the pair grid's point at
       -40 C and 10 ps alone sets the pair term of temperature with tau_f there, so every
       candidate of all eight edfxtp node states was refused and the fit stopped at the first of
       them, before any score was written or read.
     - medium
     - A row whose fold is rank-deficient under any candidate (leverage 1) is left out of every
       candidate's score, so all candidates are compared on the same rows, and the entry lists
       it. On this table that is that one row for each edfxtp node state and none elsewhere. Such
       a row is never cross-validated; the held-out points still judge the chosen form there.
     - ``test_fit.py::test_leave_one_out_prediction_against_refits_without_each_row``; the
       ``rows_left_out`` lists of ``results/model_third.json``.

16. SET release, first part
===========================

The findings of the review of the SET plan that bear on its data and sign-off are given in the
following table, numbered as in the design review document, followed by the finding of the
first sign-off run on the whole table (T.1). Finding 6.5 bears on the fit of eq. (2) and stands
on ``signoff/pending`` with it (``siqra:set-model``). The data run is
``python -m siqra --workers 6 set-runs --scope full`` of 2026-12-23 at 7a6aa3c.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 6.6
     - signoff gives a command bench only the cells that it names, so a bench of sg13g2_nand2_1
       had no sg13g2_inv_1 for its load and every deck failed.
     - high
     - One bench a target gate in ``signoff/set.toml``, naming the gate and its load; the bench
       finds both subcircuits in signoff's netlist and stops when one is missing.
     - ``test_replay_set.py::test_each_bench_names_its_gate_and_the_load_gate``;
       ``signoff run signoff/set.toml`` (``make set-table``) and ``signoff/set-sample.toml`` in
       ``.ci/run``.
   * - 6.7
     - A deposition current that steps from zero at the strike time gets no time point at the
       step, and a deck built so collected 172 fC of a commanded 100 fC.
     - medium
     - The reservoir is the continuous Q_dep (1 - exp(-t / tau_r)) less the collected charge,
       and every run whose collected or delivered charge is more than 0.5% off is void. Here a
       stepped deposition current collected 85 fC of 100 fC once the forced time points at the
       strike were taken out; with them, it collected within 0.1%.
     - ``test_gates.py::test_stepped_deposition_fails_the_charge_check`` and
       ``::test_reservoir_charge_just_inside_and_just_past_half_a_percent``.
   * - 6.8
     - The replay played back only the widths of the bias-dependent source, so a
       double-exponential template with its current reversed, or a threshold off by a factor of
       two, would pass.
     - medium
     - The bench also plays the double-exponential width at LET 10 of each strike and vector,
       every row without a pulse, and each threshold at 0.98 (no crossing) and 1.02 (a
       crossing) of its charge, with both sources.
     - ``test_replay_set.py::test_committed_row_replays_and_its_doubled_width_is_a_miss`` and
       ``::test_committed_threshold_replays_and_a_factor_of_two_off_is_a_miss``.
   * - 6.9
     - The cache key covered the model files but not the kit's OSDI files, and the bench points
       of ``set_model.toml`` were not among the points that decide a model file's membership.
     - low
     - The deck's model hash covers the start-up file and both OSDI files with the model files;
       the held-out table holds the bench's seed-6 points at 1.11 V and 1.17 V beside the seed-5
       points.
     - ``test_gates.py::test_models_hash_covers_the_compact_models``;
       ``test_set_design.py::test_held_out_points_are_eight_a_gate_strike_and_vector_and_four_a_bench_corner``.
   * - T.1
     - The first ``signoff run signoff/set.toml`` on the whole table counted 5 misses: the replay
       bench held the collected charge of every run to 0.5%, also of a run cut off at 4 ns while
       a pulse of 3149 ps to 5134 ps (sg13g2_nand2_1 and sg13g2_nor2_1 at LET 28 and 40) was
       still collecting, which then had 247 fC to 398 fC of 290 fC to 414 fC.
     - medium
     - The bench judges the charge of the settled run only, as the study's deck does; a settled
       run whose charge is off is still a miss.
     - ``test_replay_set.py::test_long_pulse_is_judged_on_its_charge_only_once_settled``; the
       second ``signoff run signoff/set.toml``, 1180 checks and SIGNOFF PASS.

17. SET release, second part
============================

Findings 6.5, 6.8 and 6.9 of the review of the SET plan, as they bear on the fit of eq. (2) and
its held-out bench, are given in the following table, numbered as in the design review document,
followed by the findings of this part's own runs and probes (S.1 to S.4). The held-out table is
``python -m siqra --workers 4 set-runs --scope full`` of 2026-12-23 at 6724c01; the fit is
``make set-model`` at f8f5d85 and the bench ``signoff run signoff/set_model.toml`` at the same
commit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 6.5
     - On sg13g2_inv_1 (NMOS-drain strike) the width grows from 1.20 V to 1.08 V by 12 ps at LET
       1 and by 631 ps at LET 40, so no additive supply term holds both within max(5%, 2 ps);
       a knot at a LET / S_T without a pulse made the review's fit rank-deficient.
     - high
     - The paper's form is fitted with knots only where training points give a pulse, and its
       misses are results: it writes none of the 10 entries, and each stands on
       ``signoff/pending`` as ``siqra:set-model-paper:GATE/STRIKE/VECTOR`` with its worst error
       (8.3 to 51 times the bound). The table form per drive is the one built to pass; it writes
       9 of 10.
     - ``test_set_model.py::test_paper_form_recovers_a_piecewise_linear_f_a_and_its_supply_slope``,
       ``::test_committed_paper_miss_is_its_fit_evaluated_by_hand`` and
       ``::test_rank_deficient_paper_fit_stops_with_the_gate_s_name``; ``make set-model-check``
       and the pending check in ``.ci/run``.
   * - 6.8
     - A double-exponential template with its current reversed, or a threshold off by a factor of
       two, would pass a replay of the bias-dependent widths alone.
     - medium
     - Besides the replay of section 16, a held-out width of each source is simulated a second
       time by the bench's own deck, and a strike at the other drains is shown to fall outside
       the same tolerance.
     - ``test_heldout_set.py::test_held_out_width_of_each_source_against_a_second_simulation``.
   * - 6.9
     - The bench points of ``set_model.toml`` were not among the points that decide a model
       file's membership.
     - low
     - The fit reads the held-out table against the design's seed-5 and seed-6 points and fails
       on a missing, extra or duplicated one; an entry is written only if it meets the bound at
       all 16 points of its gate, strike and vector, the bench's 8 among them.
     - ``test_set_model.py::test_missing_duplicated_garbled_or_misplaced_row_fails``;
       ``signoff run signoff/set_model.toml``, 72 bench points and none missed.
   * - S.1
     - The held-out LET, drawn uniformly in log, was cleared by 2% of its linear range
       (0.78 MeV cm2/mg) from every training LET. The training LETs from 1 to 5 lie closer than
       1.56 apart, so no held-out LET fell below 3.78, nor within 0.78 of a higher training
       LET: the region between the threshold and the first training LETs, where the table form
       is weakest, was never judged. A first version of the table form met the bound at all
       160 points of that table.
     - high
     - The clearance is 2% of the log range (7.7% of the value). The 320 held-out runs were
       made again: 49 of the 160 points lie below LET 3.78, and the table form now misses
       sg13g2_nand2_2 (A=0 B=0) at 1.1017 V and LET 1.188, 5.03 ps against 8.21 ps.
     - ``test_set_design.py::test_let_exclusion_is_two_percent_of_the_log_range_on_both_sides``
       and ``::test_held_out_lets_reach_below_the_third_training_value``.
   * - S.2
     - That first table form took each supply's width, 0 below its own threshold, and
       interpolated those in VDD. Between two supplies whose thresholds differ, the width just
       above the interpolated threshold was not 0 but the share of the lower-threshold supply's
       width: 1.25 ps on a case table, and on the committed entries up to 2.26 ps
       (sg13g2_inv_8, NMOS-drain strike, between 1.08 V and 1.14 V), more than the 2 ps floor.
     - medium
     - The threshold and the widths at the training LETs above it are interpolated in VDD first
       (a supply without a pulse at that LET counts 0), then the width in LET from 0 at the
       threshold, so the width rises from 0 there and each training supply's own rows are
       given back.
     - ``test_set_model.py::test_threshold_is_interpolated_in_vdd_and_below_it_there_is_no_pulse``
       and ``::test_training_let_with_a_pulse_at_one_supply_only_counts_as_zero_at_the_other``.
   * - S.3
     - The SET replay bench did not hold a run to its stop or to ngspice's fatal words, so a run
       that aborted within its last nanosecond could pass as settled; its integrator node had no
       DC path, and the operating point warned of a singular matrix at every reservoir run.
     - medium
     - Each run prints its end time, which must reach the stop, and a fatal word fails it, with
       the failed crossing measurements of a run without a pulse let through; the node has a
       1 TOhm path to ground, which leaks 1e-19 of the charge in 100 ns.
     - ``test_replay_set.py::test_run_that_stopped_within_its_last_nanosecond_fails``,
       ``::test_fatal_word_fails_the_run`` and
       ``::test_failed_crossing_measurements_of_a_run_without_a_pulse_are_no_fault``.
   * - S.4
     - The held-out bench at the study's 0.1 ps step ceiling took 190 s on two cores for its 80
       runs, which CI could not spare.
     - low
     - The bench's decks cap the step at 0.5 ps, and each direct width is also held to its
       held-out row within 1 ps or 1% (``set_model_table_misses``); on the 72 points played the
       largest difference is 0.02 ps, and the bench takes 44 s.
     - ``test_heldout_set.py::test_committed_entry_passes_and_its_copy_with_doubled_widths_is_a_miss``;
       ``signoff run signoff/set_model.toml``.
