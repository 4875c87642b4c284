# scgain build and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SEQ := build/seq/seq.spice

.PHONY: all seq check test signoff tables crossings codes clean

# the command benches run python3 from PATH, so the environment goes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

# stage at typical, with its output
all: $(SEQ) $(VENV)/installed
	$(SIGNOFF) sim signoff/scgain.toml amplify --corner tt --samples 0

# python environment
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# sequencer netlist from RTL, kit cells
seq: $(SEQ)
$(SEQ): rtl/seq.sv tools/synth_seq.sh tools/seq_spice.py $(VENV)/installed
	sh tools/synth_seq.sh rtl/seq.sv build/seq
	$(PYTHON) tools/seq_spice.py build/seq/seq.json $@

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

signoff: $(SEQ)
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# what CI runs
check: $(SEQ) test signoff

# device and delay tables for sizing, outside CI
tables: $(VENV)/installed
	$(PYTHON) tools/sizing.py
	$(PYTHON) tools/delay_table.py

# input common mode at vcm +- 0.1 V, ss_cold, outside CI
crossings: $(SEQ)
	mkdir -p build/crossings
	for bench in amplify settle; do \
	  $(SIGNOFF) sim signoff/scgain.toml $$bench --corner ss_cold --samples 0 --at vicmoff=0.1,-0.1 \
	    | tee build/crossings/$$bench.log; \
	done

# gain at the trim codes 0, 7, 8 and 15, tt, outside CI
codes: $(SEQ)
	mkdir -p build/codes
	$(SIGNOFF) sim signoff/scgain.toml amplify --corner tt --samples 0 --at code=0,7,8,15 --out build/codes/signoff \
	  | tee build/codes/amplify.log
	$(PYTHON) tools/plot_codes.py build/codes/amplify.log doc/trim_codes.png

clean:
	rm -rf build/seq build/signoff
