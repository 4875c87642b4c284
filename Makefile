# scgain build and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SEQ := build/seq/seq.spice

.PHONY: all seq flow layout extraction rules check test signoff tables crossings mismatch codes hd3 clean

# the command benches run python3 from PATH, so the environment goes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

# stage at typical, with its output
all: $(SEQ) $(EXTRACTED) $(VENV)/installed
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

# sequencer through the ORFS flow, from an empty folder each time
flow: $(VENV)/installed
	rm -rf build/flow/seq
	$(PYTHON) -m scgain.flowbench build/flow/seq

# core layout from the kit PCells, and its picture
# The kit's PCell library writes and deletes a fixed file name in TMPDIR while it loads, so two KLayout
# processes that load it at once can break each other: the layout gets a TMPDIR of its own.
LAYOUT := build/layout/core.gds
layout: $(LAYOUT)
$(LAYOUT): layout/core.py layout/amp.py layout/capnet.py layout/drawing.py layout/pcells.py $(VENV)/installed
	@mkdir -p build/tmp/layout
	TMPDIR=$(CURDIR)/build/tmp/layout $(PYTHON) layout/core.py

# Magic's extraction of the core, with its parallel fingers merged for simulation speed
EXTRACTED := build/extracted/core_merged.spice
extraction: $(EXTRACTED)
$(EXTRACTED): $(LAYOUT) scgain/extraction.py
	$(SIGNOFF) extract signoff/core.toml core -D core_netlist=
	$(PYTHON) -m scgain.extraction build/extracted/core.spice $@

# the project's own LU.b and wide-line spacing check on the drawn core
rules: $(LAYOUT)
	$(PYTHON) -m scgain.rules $(LAYOUT)

doc/core_layout.png: $(LAYOUT) layout/plot.py
	$(PYTHON) layout/plot.py $(LAYOUT) core $@

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# every configuration side by side, so the one-thread layout checks overlap the simulations
signoff: $(SEQ) $(EXTRACTED)
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config (log build/logs/$$name.log)"; \
	  $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; for entry in $$pids; do \
	  pid=$${entry%%:*}; name=$${entry#*:}; \
	  wait $$pid || status=1; \
	  echo "== $$name"; cat build/logs/$$name.log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# what CI runs
check: $(SEQ) test rules signoff

# device and delay tables for sizing, outside CI
tables: $(VENV)/installed
	$(PYTHON) tools/sizing.py
	$(PYTHON) tools/delay_table.py

# crossings of the corners and the input common mode, outside CI
CROSS := ss_1v32_0c,ss_1v08_85c,ff_1v08_85c,ff_1v32_0c,sf_1v08_85c,sf_1v32_0c,fs_1v08_85c,fs_1v32_0c,ss_fastpass,ff_slowpass
CROSS_HOT := ss_1v08_85c,ff_1v08_85c,sf_1v08_85c,fs_1v08_85c,ff_slowpass
CROSS_JOBS ?= 4
crossings: $(SEQ) $(EXTRACTED) $(VENV)/installed
	mkdir -p build/crossings
	$(SIGNOFF) sim signoff/crossings/crossings.toml startup loop amplify settle --corner $(CROSS) \
	  --samples 0 -j $(CROSS_JOBS) --out build/crossings/corners | tee build/crossings/corners.log
	$(SIGNOFF) sim signoff/crossings/crossings.toml powerdown --corner $(CROSS_HOT) \
	  --samples 0 -j $(CROSS_JOBS) --out build/crossings/powerdown | tee build/crossings/powerdown.log
	$(SIGNOFF) sim signoff/scgain.toml amplify settle --corner ss_cold --samples 0 --at vicmoff=0.1,-0.1 \
	  -j $(CROSS_JOBS) --out build/crossings/vicm | tee build/crossings/vicm.log

# trim over 8 samples at each corner and offset over 48 at tt, outside CI
MISMATCH_JOBS ?= 6
mismatch: $(SEQ) $(EXTRACTED) $(VENV)/installed
	mkdir -p build/mismatch
	-$(SIGNOFF) sim signoff/scgain.toml trim --corner tt,ss_cold,ff_hot --samples 8 \
	  -j $(MISMATCH_JOBS) --out build/mismatch/trim > build/mismatch/trim.log
	-$(SIGNOFF) sim signoff/scgain.toml offset --corner tt --samples 48 \
	  -j $(MISMATCH_JOBS) --out build/mismatch/offset > build/mismatch/offset.log
	$(PYTHON) -m scgain.mismatch build/mismatch/trim/spec/trim gain_error_pct % | tee build/mismatch/trim.md
	$(PYTHON) -m scgain.mismatch build/mismatch/offset/spec/offset offset_mv mV | tee build/mismatch/offset.md

# gain at the trim codes 0, 7, 8 and 15, tt, outside CI
codes: $(SEQ) $(EXTRACTED)
	mkdir -p build/codes
	$(SIGNOFF) sim signoff/scgain.toml amplify --corner tt --samples 0 --at code=0,7,8,15 --out build/codes/signoff \
	  | tee build/codes/amplify.log
	$(PYTHON) tools/plot_codes.py build/codes/amplify.log doc/trim_codes.png

# third harmonic of the whole stage at tt against the model's, outside CI
hd3: $(SEQ) $(EXTRACTED) $(VENV)/installed
	mkdir -p build/hd3
	$(SIGNOFF) sim signoff/hd3/hd3.toml sine --corner tt --samples 0 --out build/hd3/sine | tee build/hd3/sine.log
	$(SIGNOFF) sim signoff/scgain.toml model_sfdr --corner tt --samples 0 --out build/hd3/model | tee build/hd3/model.log
	$(PYTHON) tools/compare_hd3.py build/hd3/sine.log build/hd3/model.log

clean:
	rm -rf build/seq build/signoff build/flow
