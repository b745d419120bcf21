PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/osarel.toml

COILS = build/coils/coils.sp
COSIM = build/logic/peak_search_cosim.vvp
MODEL = build/model/osarel.osdi
GMID = build/gmid/sg13_lv_nmos_tt.csv
LAYOUT = build/gds/lna_core.gds build/gds/bias_mirror.gds

.PHONY: all deps coils logic model gmid layout test typical signoff corners crossings flow clean

all: coils logic model gmid layout

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore --no-cache-dir -r requirements.txt

coils: $(COILS)
logic: $(COSIM)
model: $(MODEL)
gmid: $(GMID)
layout: $(LAYOUT)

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

test: deps all
	$(PYTHON) -m pytest -q tests

# The amplifier at typical: the start-up search with its figures
typical: deps all
	$(SIGNOFF) sim $(CONFIG) startup --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/core.toml

# Every bench at every corner, outside CI
corners: all
	for bench in stage bank bias detector comparator tuning power startup; do \
	  for corner in tt ss_hot ss_cold ff_cold; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# Each block's shortest bench at the crossings of the supply and temperature ranges, outside
# CI. A failing run is logged and the loop goes on, so every result is recorded.
CROSSING_BENCHES = stage bias bank hold hold_search offset comparator tuning power
CROSSING_CORNERS = ss_cold ff_hot_low ss_passive_bcs ff_passive_wcs

crossings: all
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
	! test -s build/crossings/failed.txt || cat build/crossings/failed.txt

# The search logic through the stock OpenROAD flow, outside sign-off
flow:
	$(PYTHON) flow/run.py build/flow

clean:
	rm -rf build

# LAYOUT RULES AND PICTURE
.PHONY: rules png

rules:
	$(PYTHON) tools/layout_rules.py $(LAYOUT)

png:
	$(PYTHON) tools/plot_layout.py build/gds/lna_core.gds -o doc/lna_core_layout.png
	$(PYTHON) tools/plot_layout.py build/gds/bias_mirror.gds -o doc/bias_mirror_layout.png --top bias_mirror

# DATASHEET
# The calibrated codes come from a finished sign-off run of signoff/osarel.toml. The sweeps run
# one corner at a time and are kept in build/datasheet/sim until an input changes.
DATASHEET_RUN ?= build/signoff/osarel
.PHONY: touchstone datasheet datasheet_model

touchstone: deps coils layout
	$(PYTHON) tools/datasheet.py --run $(DATASHEET_RUN) touchstone

datasheet: deps coils layout png
	$(PYTHON) tools/datasheet.py --run $(DATASHEET_RUN) datasheet

datasheet_model: deps
	$(PYTHON) tools/datasheet.py --run $(DATASHEET_RUN) model
