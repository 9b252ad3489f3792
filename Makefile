# ---------------------------------------------------------------------------
#  Makefile : build, views and tests of the readout channel
# ---------------------------------------------------------------------------

SHELL   := bash
export TIMEFORMAT := took %R s
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
SIGNOFF ?= signoff
JOBS    ?= 2

.PHONY: all build venv tables netlist layout size sized adopt sized-sim sized-predict study predict \
        refine refined adopt-refined refine-sim test signoff extracted-time clean

# The main job ends with a refinement of the default counts; CI builds
# without it
all: build refined

build: tables netlist layout sized

# ---------------------------------------------------------------------------
#  Environment
# ---------------------------------------------------------------------------

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

venv: $(VENV)/.installed

# ---------------------------------------------------------------------------
#  Tables, netlists and layout
# ---------------------------------------------------------------------------

TABLES := build/tables/.built

$(TABLES): llampsizer/tables.py llampsizer/kit.py signoff/channel.limits.toml | venv
	$(PY) -m llampsizer.tables --jobs $(JOBS)
	touch $@

tables: $(TABLES)

predict: tables netlist
	$(PY) -m llampsizer predict --jobs $(JOBS)

netlist: venv
	$(PY) -m llampsizer netlist
	$(PY) -m llampsizer nodeset

layout: netlist
	$(PY) -m llampsizer layout

# ---------------------------------------------------------------------------
#  Sizing from the limits and the tables
# ---------------------------------------------------------------------------
# The sized design stays under build/size until `make adopt` copies it over
# design/channel.toml.

SIZED := build/size

size: tables
	$(PY) -m llampsizer size --out $(SIZED)

sized: size
	$(PY) -m llampsizer netlist --sizes $(SIZED)/channel.toml --out $(SIZED)/netlist
	$(PY) -m llampsizer layout --sizes $(SIZED)/channel.toml --netlist $(SIZED)/netlist \
	    --out $(SIZED)/layout

adopt: sized
	cp $(SIZED)/channel.toml design/channel.toml
	$(MAKE) --no-print-directory netlist layout

# every bench of the sized design on its schematic, at every corner and supply
sized-sim: sized
	$(SIGNOFF) sim signoff/channel.toml preamp response noise shaperdc offset timewalk cmpdelay \
	    --schematic -D netlist=$(SIZED)/netlist --out $(SIZED)/sim -j $(JOBS) | tee $(SIZED)/sim.txt

sized-predict: sized
	$(PY) -m llampsizer predict --sizes $(SIZED)/channel.toml --netlist $(SIZED)/netlist \
	    --runs $(SIZED)/predict --jobs $(JOBS)

# ---------------------------------------------------------------------------
#  Refinement over batch ngspice runs
# ---------------------------------------------------------------------------
# From the sized design by default, with the counts of the [refine] table in
# design/channel.toml; START, STORAGE and REFINE_FLAGS override them. An
# interrupted run resumes from its study under build/refine.

REFINED ?= build/refine
START   ?= $(SIZED)/channel.toml

refine: size
	$(PY) -m llampsizer refine --start $(START) --out $(REFINED) --jobs $(JOBS) \
	    $(if $(STORAGE),--storage $(STORAGE)) $(REFINE_FLAGS)

refined: refine
	$(PY) -m llampsizer netlist --sizes $(REFINED)/channel.toml --out $(REFINED)/netlist
	$(PY) -m llampsizer layout --sizes $(REFINED)/channel.toml --netlist $(REFINED)/netlist \
	    --out $(REFINED)/layout

adopt-refined:
	cp $(REFINED)/channel.toml design/channel.toml
	$(MAKE) --no-print-directory netlist layout

# every bench of the refined design on its schematic, at every corner and supply
refine-sim:
	$(SIGNOFF) sim signoff/channel.toml preamp response noise shaperdc offset timewalk cmpdelay \
	    --schematic -D netlist=$(REFINED)/netlist --out $(REFINED)/sim -j $(JOBS) | tee $(REFINED)/sim.txt

# the input-device study of the preamplifier notes
study: tables
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[doc]'
	$(PY) doc/study_input.py

# ---------------------------------------------------------------------------
#  Tests and sign-off
# ---------------------------------------------------------------------------

test: build
	time $(PY) -m pytest -q
	time $(MAKE) --no-print-directory signoff

# SIGNOFF OPEN and PASS exit 0, FAIL and ERROR do not
signoff:
	mkdir -p build
	set -o pipefail; $(SIGNOFF) run signoff/channel.toml | tee build/signoff.txt
	@echo "--- signoff/pending"
	@cat signoff/pending
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

# One transient of the extracted preamplifier at tt, for the CI budget
extracted-time: layout
	$(SIGNOFF) extract signoff/channel.toml preamp
	$(PY) -m llampsizer bench benches/preamp.sp build/extracted/preamp.spice \
	    --corner tt --vdd 3.3 --figure peak_mv_fc --figure peaking_ns --figure power_mw

clean:
	rm -rf build
