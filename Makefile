# ----------------------------------------------------------------------------
# Makefile: set-up, netlists, study and tests of Siqra
# ----------------------------------------------------------------------------

PYTHON   := .venv/bin/python
WORKERS  ?= 2
STAMP    := build/extracted/.extracted

.PHONY: setup netlists study de-table test

# set-up
setup:
	bash scripts/setup.sh

# netlists, extracted with capacitance by signoff
netlists: setup
	signoff extract signoff/qcrit.toml
	touch $(STAMP)

$(STAMP):
	$(MAKE) netlists

# full study of the built methods, with the node report
study: de-table
	$(PYTHON) -m siqra --workers $(WORKERS) nodes

# double-exponential table over the supply grid, held against the pending list
de-table: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(WORKERS) study --scope full
	$(PYTHON) -m siqra pending --study build/study/full

# tests
test: setup $(STAMP)
	$(PYTHON) -m pytest -q
