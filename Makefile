# ----------------------------------------------------------------------------
# Makefile: set-up, netlists, study and tests of Siqra
# ----------------------------------------------------------------------------

PYTHON   := .venv/bin/python
WORKERS  ?= 2
STAMP    := build/extracted/.extracted

.PHONY: setup netlists study ci-sample test

# set-up
setup:
	bash scripts/setup.sh

# netlists, extracted with capacitance by signoff
netlists: setup
	signoff extract signoff/qcrit.toml
	touch $(STAMP)

$(STAMP):
	$(MAKE) netlists

# full study of the built methods
study: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(WORKERS) nodes
	$(PYTHON) -m siqra --workers $(WORKERS) study --scope full
	$(PYTHON) -m siqra pending --study build/study/full

# fixed CI sample, held against the pending list
ci-sample: setup $(STAMP)
	$(PYTHON) -m siqra --workers $(WORKERS) study --scope ci
	$(PYTHON) -m siqra pending --study build/study/ci

# tests
test: setup $(STAMP)
	$(PYTHON) -m pytest -q
