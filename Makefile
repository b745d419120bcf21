PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/osarel.toml

COILS = build/coils/coils.sp
COSIM = build/logic/peak_search_cosim.vvp
MODEL = build/model/osarel.osdi
GMID = build/gmid/sg13_lv_nmos_tt.csv
LAYOUT = build/gds/lna_core.gds build/gds/bias_mirror.gds

.PHONY: help all deps coils logic model gmid layout test typical signoff corners crossings convergence convergence_decks flow clean

help:  ## this list
	@grep -E '^[a-z_]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/^([a-z_]+):.*## /\1\t/' | expand -t 18

all: coils logic model gmid layout  ## the coil models, the logic, the compiled model, gm/ID tables and both layouts

deps:  ## the Python packages of requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore --no-cache-dir -r requirements.txt

coils: $(COILS)  ## coil models from coils/coils.toml
logic: $(COSIM)  ## the search logic compiled for d_cosim
model: $(MODEL)  ## the Verilog-A model compiled by OpenVAF
gmid: $(GMID)  ## gm/ID tables of sg13_lv devices
layout: $(LAYOUT)  ## lna_core and bias_mirror drawn by tools/draw_core.py

$(COILS): tools/coilgen.py coils/coils.toml
	$(PYTHON) tools/coilgen.py coils/coils.toml -o $@

LOGIC_RTL = rtl/peak_search_cosim.sv rtl/osarel_logic.sv rtl/reset_synchroniser.sv rtl/peak_search.sv

$(COSIM): $(LOGIC_RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(LOGIC_RTL)

$(MODEL): model/osarel.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

$(GMID): tools/gmid.py
	$(PYTHON) tools/gmid.py

build/gds/%.gds: tools/draw_core.py
	$(PYTHON) tools/draw_core.py $*

test: deps all  ## the project's tests, as CI runs them
	$(PYTHON) -m pytest -q tests

# The amplifier at typical: the start-up search with its figures
typical: deps all  ## the start-up bench at tt, the main job
	$(SIGNOFF) sim $(CONFIG) startup --corner tt

signoff: all  ## signoff run on both configurations, as CI does
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/core.toml

# Every bench at every corner, outside CI
corners: all  ## every bench at every corner, outside CI
	for bench in stage bank bias detector comparator tuning power startup; do \
	  for corner in tt ss_hot ss_cold ff_cold; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# Each block's shortest bench at the crossings of the supply and temperature ranges, outside
# CI. A failing run is logged and the loop goes on, so every result is recorded.
CROSSING_BENCHES = stage bias bank hold hold_search offset comparator tuning power
CROSSING_CORNERS = ss_cold ff_hot_low ss_passive_bcs ff_passive_wcs

crossings: all  ## each block's shortest bench at the range crossings, outside CI
	mkdir -p build/crossings
	rm -f build/crossings/failed.txt
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner \
	      --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1 \
	      || echo "$$bench $$corner failed" >> build/crossings/failed.txt; \
	  done; \
	done
	cat build/crossings/*.log
	if test -s build/crossings/failed.txt; then cat build/crossings/failed.txt; exit 1; fi

# The start-up search deck at the sign-off header's numerics (Gear, reltol 1e-4) against the
# setting that the bench runs, at every corner, outside CI. The reference takes about 35 minutes.
CONVERGENCE_CORNERS = tt:1.2 ss_hot:1.08 ss_cold:1.08 ff_cold:1.32

convergence: all  ## the search deck against the header's numerics at every corner, outside CI
	mkdir -p build/convergence
	for entry in $(CONVERGENCE_CORNERS); do \
	  corner=$${entry%%:*}; \
	  for bench in search_reference search_bench; do \
	    $(SIGNOFF) sim convergence/convergence.toml $$bench --corner $$corner \
	      --out build/convergence/$$bench.$$corner > build/convergence/$$bench.$$corner.log 2>&1 || exit 1; \
	  done; \
	done
	for entry in $(CONVERGENCE_CORNERS); do \
	  corner=$${entry%%:*}; \
	  $(PYTHON) benches/startup/convergence.py compare --vdd $${entry##*:} \
	    build/convergence/search_reference.$$corner/spec/search_reference/$$corner/search_trace.txt \
	    build/convergence/search_bench.$$corner/spec/search_bench/$$corner/search_trace.txt || exit 1; \
	done

# The hold, hold search and offset decks at the header's numerics against their own setting, at
# tt and ff_cold, outside CI. Every voltage figure must stay within 0.1 mV of the reference.
CONVERGENCE_DECKS = hold hold_search offset

convergence_decks: all  ## the hold, hold search and offset decks against the header's numerics, outside CI
	mkdir -p build/convergence
	rm -f build/convergence/decks_failed.txt
	for corner in tt ff_cold; do \
	  for deck in $(CONVERGENCE_DECKS); do \
	    for run in reference bench; do \
	      $(SIGNOFF) sim convergence/convergence.toml $${deck}_$$run --corner $$corner \
	        --out build/convergence/$${deck}_$$run.$$corner > build/convergence/$${deck}_$$run.$$corner.log 2>&1 || exit 1; \
	    done; \
	    $(PYTHON) convergence/figures.py \
	      build/convergence/$${deck}_reference.$$corner/spec/$${deck}_reference/$$corner/command.log \
	      build/convergence/$${deck}_bench.$$corner/spec/$${deck}_bench/$$corner/command.log \
	      || echo "$$deck $$corner outside 0.1 mV" >> build/convergence/decks_failed.txt; \
	  done; \
	done
	if test -s build/convergence/decks_failed.txt; then cat build/convergence/decks_failed.txt; exit 1; fi

# The search logic through the stock OpenROAD flow, outside sign-off
flow:  ## the search logic through the OpenROAD flow into build/flow
	$(PYTHON) flow/run.py build/flow

clean:  ## remove build/
	rm -rf build

# LAYOUT RULES AND PICTURE
.PHONY: rules png

rules:  ## own layout rule scripts on both layouts
	$(PYTHON) tools/layout_rules.py $(LAYOUT)

png:  ## layout pictures for the docs
	$(PYTHON) tools/plot_layout.py build/gds/lna_core.gds -o doc/lna_core_layout.png
	$(PYTHON) tools/plot_layout.py build/gds/bias_mirror.gds -o doc/bias_mirror_layout.png --top bias_mirror

# DATASHEET
# The calibrated codes come from a finished sign-off run of signoff/osarel.toml. The sweeps run
# one corner at a time and are kept in build/datasheet/sim until an input changes.
DATASHEET_RUN ?= build/signoff/osarel
.PHONY: touchstone datasheet datasheet_model

touchstone: deps coils layout  ## an .s2p file of each corner at its calibrated code
	$(PYTHON) tools/datasheet.py --run $(DATASHEET_RUN) touchstone

datasheet: deps coils layout png  ## datasheet plots and tables from a finished sign-off run
	$(PYTHON) tools/datasheet.py --run $(DATASHEET_RUN) datasheet

datasheet_model: deps  ## datasheet's model plots from a finished sign-off run
	$(PYTHON) tools/datasheet.py --run $(DATASHEET_RUN) model
