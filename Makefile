# karlrx: the index of runs.
#   make netlists            xschem leaf cells -> build/netlists/*.spice
#   make lane                set-up, then the lane at tt (writes doc/eye_tt.png, doc/channel_loss.png)
#   make bench B=strobe CORNER=tt   one bench at one corner, while designing
#   make layout              the sampler's layout in Magic -> build/layout/sampler.gds (layout/sampler.tcl)
#   make layout-png          its picture, doc/sampler_layout.png (layout/render.py, KLayout)
#   make test                netlists, pytest, the layout, the whole signoff run and the sampler's
#   make clkduty-mc          outside CI: the clkduty bench's 30 mismatch samples -> doc/clkduty_mc.md
#   make offset              the offset bench: 30 mismatch samples of the sampler at tt (R9) -> doc/offset_tt.png
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV ?= .venv
PY := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
export PATH := $(abspath $(VENV))/bin:$(PATH)
CORNER ?= tt
B ?= lane

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlists/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup netlists channel lane bench test pytest signoff clean table clkduty-mc offset layout layout-png
all: netlists

setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

netlists: $(NETLISTS)
# A parent's netlist holds its unit cells' subcircuits, so it is remade when any
# schematic or symbol in cells/ changes (all of them take about a second).
build/netlists/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlists $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line: $@" >&2; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has a missing symbol: $@" >&2; rm -f $@; exit 1; }

# The channel ladder is generated; board/chan.spice is committed with model/channel.py.
channel: setup
	$(PY) model/channel.py --write board/chan.spice

bench: setup netlists layout
	signoff sim signoff/karlrx.toml $(B) --corner $(CORNER)

# The main job runs to its end and draws its plots when a row is missed: signoff sim
# exits 1 on a missed row as on a failed run, so the run counts as failed only when
# signoff printed no row, or a row that is neither met nor missed (no figure, a
# failed bench); the rows missed are listed at the end.
lane: setup netlists layout
	$(PY) model/channel.py --plot doc/channel_loss.png
	@mkdir -p build
	@set -o pipefail; st=0; signoff sim signoff/karlrx.toml lane --corner tt 2>&1 | tee build/lane_tt.log || st=$$?; \
	 rows=$$(grep -cE '^row [a-z0-9_]+, (met|missed) ' build/lane_tt.log); \
	 odd=$$(grep -E '^row ' build/lane_tt.log | grep -cvE '^row [a-z0-9_]+, (met|missed) '); \
	 if [ $$st -ne 0 ] && { [ $$rows -eq 0 ] || [ $$odd -ne 0 ]; }; then \
	   echo "make lane: the lane run failed (signoff sim exit $$st; build/lane_tt.log)" >&2; exit $$st; fi
	$(PY) benches/plots.py --corner tt
	@if grep -qE '^row [a-z0-9_]+, missed ' build/lane_tt.log; then \
	   echo "make lane: finished; rows missed at tt (listed with their reasons in signoff/pending):"; \
	   grep -E '^row [a-z0-9_]+, missed ' build/lane_tt.log | sed 's/^/  /'; \
	 else echo "make lane: finished; every row met at tt"; fi

pytest: setup
	$(PY) -m pytest -q tests

# The sampler's layout: Magic in batch runs the script, which places the kit's devices and
# paints the wires (about 20 s); it is drawn afresh each time, so that a patched copy (the
# layout fault of signoff/sampler.toml) is never judged on an old GDS.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: netlists
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sampler.tcl > build/layout.log 2>&1 < /dev/null
	@! grep -q 'Error' build/layout.log || { grep 'Error' build/layout.log >&2; exit 1; }
	@test -s build/layout/sampler.gds || { echo "no build/layout/sampler.gds; see build/layout.log" >&2; exit 1; }

# KLayout's Python module (PYTHON_EXE on these machines) draws the picture.
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/sampler.gds doc/sampler_layout.png

test: setup netlists pytest layout
	signoff run signoff/karlrx.toml
	signoff run signoff/sampler.toml

# Outside CI (an unmet, long own row: architecture, section 4, run time): the
# CKL duty under mismatch, every sample recorded in doc/clkduty_mc.md.
J ?= 4
clkduty-mc: setup netlists layout
	$(PY) benches/clkduty_mc.py -j $(J)

clean:
	rm -rf build

# The results table of README.md and doc/datasheet.md, from the last whole run.
RUN_NAME ?= signoff run signoff/karlrx.toml
table:
	$(PY) benches/table.py build/signoff/karlrx "$(RUN_NAME)" README.md doc/datasheet.md

# ---- The lane's runs outside CI, one run at a time (signoff/lane_runs.toml); each
# run's output is kept in build/lane_runs/BENCH_CORNER.log with the commit it ran
# on, and doc/lane_runs.md is regenerated from those logs by benches/lane_runs_note.py.
#   make lane-cm        the lane at 1.0 V and 1.4 V of host common mode, five corners
#                       (ten runs of about 16 CPU-minutes each)
#   make lane-startup   the start-up run from a static clock at tt (codes STB, DSK)
#   make lane-runs-note the note alone
LANE_CM_CORNERS ?= tt ss_hot ss_cold ff_hot ff_cold
LANE_CM_BENCHES ?= lane_cm10 lane_cm14
STB ?= 25
DSK ?= 17
.PHONY: lane-cm lane-startup lane-runs-note
# $(call lane_run,BENCH,CORNER,ENV): one run, its log kept with the commit it ran on
lane_run = mkdir -p build/lane_runs; \
	log=build/lane_runs/$(1)_$(2).log; \
	{ echo "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc/lane_runs.md' || echo ' (with uncommitted changes)')"; \
	  echo "run folder: build/signoff/lane_runs.sim.$(1)/spec/$(1)/$(2)"; } > $$log; \
	{ $(3) signoff sim signoff/lane_runs.toml $(1) --corner $(2); echo "exit status: $$?"; } >> $$log 2>&1; \
	tail -2 $$log

lane-cm: netlists layout
	@for c in $(LANE_CM_CORNERS); do for b in $(LANE_CM_BENCHES); do \
	  $(call lane_run,$${b},$${c},); done; done
	$(PY) benches/lane_runs_note.py

lane-startup: netlists layout
	@$(call lane_run,lane_startup,tt,KARLRX_STROBE=$(STB) KARLRX_DESKEW=$(DSK))
	$(PY) benches/lane_runs_note.py

lane-runs-note:
	$(PY) benches/lane_runs_note.py

# The offset bench's 30 mismatch samples at tt (design review R9), as the locked row `offset` and
# the split rows run them, on two cores; the per-sample figures are in each run folder's run.log,
# and doc/offset_tt.png is drawn from them.
offset: netlists layout
	signoff sim signoff/karlrx.toml offset --corner tt --samples 30 -j 2 --out build/offset
	$(PY) benches/offset_plot.py --run build/offset
