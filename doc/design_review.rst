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
     - Not built yet: ``siqra:model-bench``.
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
     - Not built yet: ``siqra:fault:strike-node``. The command it will use,
       ``python -m siqra strike``, exits 1 and prints "no upset up to 200 fC" on such a node.
   * - 1.5
     - Re-extraction in the study would erase the patched netlist of the pull-down fault.
     - medium
     - Only ``make netlists`` extracts; the study reads ``build/extracted/`` and stops with the
       cell's name when a file is missing.
     - ``test_study.py::test_missing_netlist_stops_with_the_cell_name``; the fault itself is not
       built yet: ``siqra:fault:pulldown-length``.
   * - 1.6
     - The pulse chain swallows pulses under about 70 ps, so the switched-capacitor threshold was
       never resolved, and the replay could pass by construction.
     - high
     - Injector characterised first (W_pass), sized to the on-time rule, refined to 0.98, replayed
       at the held and the upsetting widths.
     - Not built yet: ``siqra:sc-sizing``, ``siqra:sc-injection``, ``siqra:sc-bench``.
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
       case is a listed miss, finding 3.4.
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
     - ``.ci/run`` prints the time of each part; the measured total, 157 s, is in the README, section 7.
   * - 1.12
     - A sum of one-parameter terms cannot meet the held-out bound at the corners of the VDD and
       tau_f box.
     - high
     - Both the one-parameter form and a form with three pair terms, each with its own miss list;
       held-out corners at tt_n35C_1v30 and tt_120C_1v75.
     - Not built yet: ``siqra:superposition-single``, ``siqra:superposition-pairs``,
       ``siqra:model-bench``.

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
   * - 3.1
     - An NMOS-drain strike on the node driven by the loop's strong forward inverter (dfxtp_1
       master.q and slave.qb, dlxtn_1 latch.qb) finds no upset up to 200 fC at 1.80 V and 1.28 V.
       The node is driven below ground and the forward inverter's gate-drain capacitance drags the
       partner down with it, so the weak feedback stage cannot raise the partner within the 5 ps
       strike at any charge.
     - high
     - No value is written; each node stands on ``signoff/pending`` by name with its reason, and
       ``python -m siqra pending`` fails CI when the study's list and the pending list differ. The
       replay's row counts are the rows written (6 and 3 a corner).
     - ``make ci-sample`` writes ``build/study/ci/de_no_value.csv``; ``[[rebuilt]]`` holds the
       committed copy equal to it; ``test_pending.py``. The fall-time sweep will show the tau_f at
       which these nodes upset: ``siqra:fall-time-sweep``.
   * - 3.2
     - ngspice 45 read ``.lib sky130.lib.spice tt`` in about 10 s and the same section's files,
       included one by one, in about 0.5 s; one bisection of dfxtp_1 slave.q at 1.80 V took 10.6 s and then 2.3 s (runs here on 2026-12-20).
     - medium
     - Decks carry the section's own lines, with file names through a ``kit`` link in the run
       folder, which also keeps the deck text equal on every machine. The model hash still covers
       every file that the section reaches.
     - ``test_kit.py::test_section_text_names_files_from_the_run_folder``; the same Qcrit
       (7.101 fC on dfxtp_1 slave.q at 1.80 V) came from both forms.
   * - 3.3
     - When the operating point of a node-search deck did not converge directly, ngspice fell back
       to gmin stepping, which drops ``.nodeset``; both copies then settled in one state and the
       loop was not seen under that vector (dfxtp_1 at CLK=1 D=1).
     - medium
     - ``itl1`` raised to 500; an operating point that still needs stepping leaves its vector
       unsolved, and the search fails unless every unsolved vector has more non-clock inputs at 1
       than the hold vector of its clock level. ``results/nodes.md`` lists the unsolved vectors.
     - ``test_nodes.py``: a stepped operating point fails to parse; an unsolved vector that could
       hold the loop fails the search, one that could not is allowed.
   * - 3.4
     - At ss, -40 C and 1.28 V the slave loop of dfxtp_1 stays metastable past 32 ns at step 11 of
       the bisection of slave.q under an NMOS-drain strike, so the verdict rule reports the step
       unsettled and the node has no value.
     - medium
     - None yet; the rule is kept, and the miss is listed.
     - ``test_study.py::test_slave_node_at_ss_minus_40_1v28_settles``, a strict expected failure;
       ``siqra:verdict:dfxtp_1/slave.q/nmos/ss_n40C_1v28``.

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
     - Not built yet; the rule stands in ``siqra:sc-sizing``.
   * - 4.2
     - Tables of the full study that CI neither rebuilds nor replays could ship stale Qcrit.
     - high
     - ``make study`` ends by playing back every row it wrote and commits a record with the hashes
       of its tables and decks; CI fails when the record is missing or out of date. Until then no
       table beyond the CI sample is committed.
     - Not built yet: ``siqra:de-grid:committed``.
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
