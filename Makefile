# ----------------------------------------------------------------------------
# Makefile  build, test and sign-off of the lowpass channel
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
VENV     := .venv
PYTHON   := $(VENV)/bin/python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
PYTHON_EXE ?= python3
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export PDK_ROOT
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build setup arrays layout layout-plot test signoff check plots crossings slow-clock tone-long section-tone tone-reference wake-ramp mismatch-corners clean
all: build
	signoff sim signoff/lowpass.toml response --corner $(CORNER)

include flow/sequencer.mk

# ============================================================================
# Set-up
# ============================================================================
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ============================================================================
# Build
# ============================================================================
arrays: spice/caparray1.spice spice/caparray2.spice

spice/caparray1.spice spice/caparray2.spice &: hogback/design.py hogback/caparray.py | $(VENV)/.done
	$(PYTHON) -m hogback.caparray spice

layout: build/layout/amp.gds

build/layout/amp.gds: layout/amp.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/amp.tcl > amp.log 2>&1 || (tail -20 amp.log; exit 1)
	test -s $@

build: setup seq arrays layout

# ============================================================================
# Tests and sign-off
# ============================================================================
test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# ============================================================================
# Long runs outside CI, results recorded in the design notes
# ============================================================================
JOBS              ?= 4
CROSSING_BENCHES  := loop startup wake response

crossings: build
	corners=$$($(PYTHON) -m hogback.crossings build/outside.toml) && \
	signoff sim build/outside.toml $(CROSSING_BENCHES) --corner $$corners --samples 0 -j $(JOBS) --out build/crossings
	cat build/crossings/spec/table.md

slow-clock: build
	$(PYTHON) -m hogback.crossings build/outside.toml
	signoff sim build/outside.toml sequence_edge --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/slow_clock

RECORD ?= 12.2m
TONE_CORNERS ?= tt,ss_cold,ff_hot,ff_1v98_room
ACCURACY ?= 1

tone-long: build
	$(PYTHON) -m hogback.crossings build/outside.toml
	signoff sim build/outside.toml tone --corner $(TONE_CORNERS) --samples 0 --at record=$(RECORD) -j $(JOBS) --out build/tone_long

SECTION_CORNERS ?= ff_hot

section-tone: build
	$(PYTHON) -m hogback.crossings build/outside.toml
	signoff sim build/outside.toml section_tone --corner $(SECTION_CORNERS) --samples 0 --at record=$(RECORD) --at accuracy=$(ACCURACY) -j $(JOBS) --out build/section_tone_$(ACCURACY)

tone-reference: build
	$(PYTHON) -m hogback.crossings build/outside.toml
	signoff sim build/outside.toml tone --corner ss_cold --samples 0 --at record=$(RECORD) --at accuracy=2 --out build/tone_reference

# case 3 of the wake bench, a 2 ms supply ramp with en already high, 2.3 ms a
# corner
RAMP_CORNERS ?= tt,ss_cold,ff_hot

wake-ramp: build
	signoff sim signoff/lowpass.toml wake_ramp --corner $(RAMP_CORNERS) --at case=3 -j $(JOBS) --out build/wake_ramp

mismatch-corners: build
	signoff sim signoff/lowpass.toml dcgain --corner ss_cold,ff_hot --samples 8 -j $(JOBS) --out build/mismatch_corners
	cat build/mismatch_corners/spec/table.md

plots: setup
	$(PYTHON) -m pip install --quiet -r requirements-doc.txt
	$(PYTHON) -m hogback.plots doc/img

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/amp.gds doc/img/amp_layout.png

clean:
	rm -rf build spec
