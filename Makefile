# ============================================================================
# Makefile                  DIGSOS simulation, tests and sign-off
# ============================================================================

export PATH := $(CURDIR)/build/venv/bin:$(PATH)

CORNER  ?= tt
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac500 ac2k ac8k thd2k tone8k noise8k offset500 power8k step8k startup \
           ota_char bias_char

.PHONY: setup sim netlists layout test pytest signoff $(BENCHES)

# environment
setup:
	bash .ci/setup

# main job: the whole section at one corner
sim: ac500 ac8k tone8k

# leaf netlists typed out from their sizes
netlists:
	python3 spice/cells.py

# drawn core, build/layout/CELL.gds
layout:
	$(PYTHON_EXE) layout/draw_core.py

# one bench at one corner, for example: make ac500 CORNER=fast_hot
$(BENCHES): layout
	signoff sim signoff/digsos.toml $@ --corner $(CORNER)

# measurement tests
pytest:
	python3 -m pytest -q tests

# every configuration, whole, then the open list
signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; \
	cat signoff/pending; \
	exit $$status

test: pytest signoff
