PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/osarel.toml

COILS = build/coils/coils.sp
COSIM = build/logic/peak_search_cosim.vvp
GMID = build/gmid/sg13_lv_nmos_tt.csv
LAYOUT = build/gds/lna_core.gds

.PHONY: all deps coils logic gmid layout test typical signoff corners clean

all: coils logic gmid layout

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore --no-cache-dir -r requirements.txt

coils: $(COILS)
logic: $(COSIM)
gmid: $(GMID)
layout: $(LAYOUT)

$(COILS): tools/coilgen.py coils/coils.toml
	$(PYTHON) tools/coilgen.py coils/coils.toml -o $@

$(COSIM): rtl/peak_search.sv rtl/peak_search_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/peak_search_cosim.sv rtl/peak_search.sv

$(GMID): tools/gmid.py
	$(PYTHON) tools/gmid.py

$(LAYOUT): tools/draw_core.py
	$(PYTHON) tools/draw_core.py

test: deps all
	$(PYTHON) -m pytest -q tests

# The amplifier at typical: the start-up search with its figures
typical: deps all
	$(SIGNOFF) sim $(CONFIG) startup --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

# Every bench at every corner, outside CI
corners: all
	for bench in stage bank bias detector comparator tuning power startup; do \
	  for corner in tt ss_hot ss_cold ff_cold; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

clean:
	rm -rf build
