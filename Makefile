# ----------------------------------------------------------------------------
# Makefile: set-up, netlists, study and tests of Siqra
# ----------------------------------------------------------------------------

PYTHON        := .venv/bin/python
WORKERS       ?= 2
STAMP         := build/extracted/.extracted
DE_TABLE      ?= build/study/full/qcrit_de.csv

SIZING_FILES  := injector_pass.csv sc_sizing.csv sc_sizing_csn.csv sc_unserved.csv sc_trials.csv
SC_FILES      := qcrit_sc.csv sc_no_value.csv
SWEEP_FILES   := qcrit_sweep.csv sweep_no_value.csv
SWEEP_DERIVED := ratio_sweep.csv matching_fall_time.csv sweep_summary.csv
MODEL_FILES   := model_training.csv model_heldout.csv model_no_value.csv
MODEL_DERIVED := model_one_at_a_time.csv
FIT_FILES     := model_single.json model_pairs.json model_third.json model_miss_single.csv model_miss_pairs.csv \
                 model_miss_third.csv
REPORTS       := build/reports/sc
SWEEP_REPORTS := build/reports/sweep
MODEL_REPORTS := build/reports/model
MODEL_RUN     ?= the committed results/model_training.csv
SPLIT_WORKERS ?= $(shell echo $$(( $$(nproc) - 1 )))
SPLIT_FILES   := split_sc.csv split_no_value.csv
SPLIT_DERIVED := split_summary.csv split_on_time.csv split_ladder.csv
SPLIT_REPORTS := build/reports/split
PLAIN_FILES   := qcrit_de_plain.csv plain_no_value.csv
PLAIN_REPORTS := build/reports/plain
SET_FILES     := set_training.csv set_heldout.csv set_threshold.csv set_no_value.csv
SET_REPORTS   := build/reports/set
SET_RUN       ?= the committed results/set_training.csv
SET_MODEL     := build/set-model
SET_FITS      := set_model_paper.json set_model_table.json set_miss_paper.csv set_miss_table.csv

.PHONY: setup netlists study de-table sizing derive sc-table sc-reports hashes sc-sample sweep sweep-reports \
        sweep-sample nodes model-runs model-reports model-sample model model-check split split-reports \
        split-sample plain plain-reports set-netlists set-table set-reports set-sample set-model \
        set-model-check test

# set-up
setup:
	bash scripts/setup.sh

# netlists, extracted with capacitance by signoff
netlists: setup
	signoff extract signoff/qcrit.toml
	signoff extract signoff/set.toml
	touch $(STAMP)

$(STAMP):
	$(MAKE) netlists

# full study of the built methods with the committed sizing, with the node report
study: de-table sc-table sc-reports sc-sample sweep model-runs split
	$(PYTHON) -m siqra --workers $(WORKERS) nodes

# double-exponential table over the supply grid, held against the pending list
de-table: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(WORKERS) study --scope full
	$(PYTHON) -m siqra pending --study build/study/full

# injector characterisation and sizing of the whole grid, committed in results/
sizing: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(WORKERS) size --scope full --out build/sizing
	cp $(addprefix build/sizing/,$(SIZING_FILES)) results/

# sizing derived again from the committed trial outcomes, without ngspice, held equal to the committed files
derive: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(WORKERS) derive --results results --out build/derived

# switched-capacitor table of the whole grid with the committed sizing, committed in results/
sc-table: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(WORKERS) inject --scope full --sizing results
	cp $(addprefix build/study/full/,$(SC_FILES)) results/
	$(PYTHON) -m siqra pending --study results --method sc

# ratio reports of the committed whole-grid tables, without ngspice
sc-reports: setup
	$(PYTHON) -m siqra ratios --study build/study/full --sc-table results/qcrit_sc.csv \
	    --de-table $(DE_TABLE) --out $(REPORTS) --title "whole grid"

# deck hashes of the committed whole-grid tables, rendered again without simulating
hashes: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(WORKERS) hashes --results results
	$(PYTHON) -m siqra pending --study results --method sc

# switched-capacitor table of the sample, held to the committed whole table, and its ratios
sc-sample: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(WORKERS) inject --sizing results
	$(PYTHON) -m siqra compare --sample build/study/sample --results results
	$(PYTHON) -m siqra ratios --study build/study/sample --de-table $(DE_TABLE)
	$(PYTHON) -m siqra pending --study build/study/sample --method sc

# fall-time sweep of the whole grid, committed in results/ with its derived files
sweep: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(WORKERS) sweep --scope full
	cp $(addprefix build/sweep/full/,$(SWEEP_FILES)) results/
	$(PYTHON) -m siqra pending --study results --method sweep
	$(MAKE) sweep-reports
	cp $(addprefix $(SWEEP_REPORTS)/,$(SWEEP_DERIVED)) results/

# ratio against tau_f and matching fall times of the committed tables, without ngspice
sweep-reports: setup
	$(PYTHON) -m siqra sweep-reports --sweep results/qcrit_sweep.csv --sc-table results/qcrit_sc.csv \
	    --out $(SWEEP_REPORTS)

# sweep points of dfxtp_1 at 20 ps and 1.28 V, held to the committed sweep table
sweep-sample: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(WORKERS) sweep --scope sample
	$(PYTHON) -m siqra compare --table sweep --sample build/sweep/sample --results results
	$(PYTHON) -m siqra pending --study results --method sweep


# split of every switched-capacitor row at the sweep's supplies, committed in results/ with its reports
split: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(SPLIT_WORKERS) split --scope full --results results --out build/split
	cp $(addprefix build/split/full/,$(SPLIT_FILES)) results/
	$(PYTHON) -m siqra pending --study results --method split
	$(MAKE) split-reports
	cp $(addprefix $(SPLIT_REPORTS)/,$(SPLIT_DERIVED)) results/

# factor summary, plots and least on-times of the committed split, without ngspice
split-reports: setup
	$(PYTHON) -m siqra split-reports --results results --out $(SPLIT_REPORTS)

# split of dfxtp_1 at 1.80 V and 1.28 V, held to the committed split
split-sample: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(WORKERS) split --scope sample --results results --out build/split
	$(PYTHON) -m siqra compare --table split --sample build/split/sample --results results
	$(PYTHON) -m siqra pending --study results --method split

# double-exponential Qcrit of the six cells on the kit's plain SPICE, committed in results/ with its ratio
plain: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(SPLIT_WORKERS) plain --out build/plain
	cp $(addprefix build/plain/,$(PLAIN_FILES)) results/
	$(PYTHON) -m siqra pending --study results --method plain
	$(MAKE) plain-reports
	cp $(PLAIN_REPORTS)/ratio_plain_extracted.csv results/

# plain over extracted Qcrit of every node, from the committed tables, without ngspice
plain-reports: setup
	$(PYTHON) -m siqra plain-reports --results results --out $(PLAIN_REPORTS)
	$(PYTHON) -m siqra pending --study results --method plain

# node search of every drive of the study families, into build/reports/nodes.md
nodes: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(WORKERS) nodes --out build/reports/nodes.md

# training and held-out runs of the model over the six families, committed in results/ with the reports
model-runs: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(WORKERS) model-runs --scope full
	cp $(addprefix build/model/full/,$(MODEL_FILES)) results/
	$(PYTHON) -m siqra pending --study results --method model
	$(MAKE) model-reports
	cp $(addprefix $(MODEL_REPORTS)/,$(MODEL_DERIVED)) results/
	$(MAKE) model

# one-at-a-time tables and plots of the committed model tables, without ngspice
model-reports: setup
	$(PYTHON) -m siqra model-reports --results results --out $(MODEL_REPORTS) --run "$(MODEL_RUN)"

# model runs of the dfxtp family's slave.q (stored 1), held to the committed tables, and fitted afresh
model-sample: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(WORKERS) model-runs --scope sample
	$(PYTHON) -m siqra compare --table model --sample build/model/sample --results results
	$(PYTHON) -m siqra pending --study results --method model
	$(PYTHON) -m siqra model --results build/model/sample --out build/model/sample/fit --hold results \
	    --run "the CI sample in build/model/sample"

# both forms of the superposition model fitted on the committed tables, without ngspice, committed in results/
model: setup
	$(PYTHON) -m siqra model --results results --out $(MODEL_REPORTS) --run "$(MODEL_RUN)"
	cp $(addprefix $(MODEL_REPORTS)/,$(FIT_FILES)) results/
	$(PYTHON) -m siqra pending --study results --method fit

# model files and miss lists made again into build/, the held-out gate on the committed files, the pending check
model-check: setup
	$(PYTHON) -m siqra model --results results --out $(MODEL_REPORTS) --run "$(MODEL_RUN)"
	$(PYTHON) -m siqra model-gate --results results
	$(PYTHON) -m siqra pending --study results --method fit

# tests
test: setup $(STAMP)
	$(PYTHON) -m pytest -q -n 2 --dist loadgroup

# ----------------------------------------------------------------------------
# SET release on the sg13g2 gates
# ----------------------------------------------------------------------------

# the eight target gates, extracted with capacitance by signoff
set-netlists: setup
	signoff extract signoff/set.toml

# widths and thresholds of the whole design with both sources, committed in results/, then signoff on them
set-table: setup set-netlists
	$(PYTHON) -m siqra --workers $(SPLIT_WORKERS) set-runs --scope full
	cp $(addprefix build/set/full/,$(SET_FILES)) results/
	$(PYTHON) -m siqra pending --study results --method set
	$(MAKE) set-reports
	cp $(SET_REPORTS)/set_width_ratio.csv $(SET_REPORTS)/set_threshold_let.csv results/
	signoff run signoff/set.toml

# width ratio, threshold LET and plots of the committed SET tables, without ngspice
set-reports: setup
	$(PYTHON) -m siqra set-reports --results results --out $(SET_REPORTS) --run "$(SET_RUN)"

# sg13g2_inv_1 at 1.08 V rebuilt and held to the committed rows, and every committed deck rendered again
set-sample: setup set-netlists
	$(PYTHON) -m siqra --workers $(WORKERS) set-runs --scope sample
	$(PYTHON) -m siqra set-compare --sample build/set/sample --results results
	$(PYTHON) -m siqra set-hashes --results results
	$(PYTHON) -m siqra pending --study results --method set

# both forms of eq. (2) fitted on the committed tables, committed in results/, then the held-out bench
set-model: setup set-netlists
	$(PYTHON) -m siqra set-model --results results --out $(SET_MODEL) --run "$(SET_RUN)"
	cp $(addprefix $(SET_MODEL)/,$(SET_FITS)) results/
	$(PYTHON) -m siqra set-model-gate --results results
	$(PYTHON) -m siqra pending --study results --method set-model
	signoff run signoff/set_model.toml

# both forms made again for set_model.toml to hold equal, and every committed entry at its held-out points
set-model-check: setup
	$(PYTHON) -m siqra set-model --results results --out $(SET_MODEL) --run "$(SET_RUN)"
	$(PYTHON) -m siqra set-model-gate --results results
	$(PYTHON) -m siqra pending --study results --method set-model
