PYTHON ?= /usr/bin/python3
VENV := .venv
CONFIG := signoff/homeward_rail.toml
CORE := signoff/core.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(filter-out layout/common.tcl,$(wildcard layout/*.tcl))))

.PHONY: all function test pytest signoff sim plots crossings records layout layout_plot rules clean

all: function

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

function: $(VENV)/done layout build/model.osdi
	signoff sim $(CONFIG) function --corner tt

test: pytest rules signoff

pytest: $(VENV)/done build/model.osdi
	$(VENV)/bin/python -m pytest -q

# Both configurations run even when the first fails, so one report never hides the other.
signoff: $(VENV)/done layout build/model.osdi
	status=0; \
	signoff run $(CORE) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# make sim BENCH=stb CORNER=tt
sim: $(VENV)/done layout build/model.osdi
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# Datasheet curves, from the extracted core at three corners
plots: $(VENV)/done layout build/model.osdi
	signoff sim $(CONFIG) stb --corner tt --at cdomain=0
	signoff sim $(CONFIG) loadstep --corner tt,slow_cold,fast_hot --at cdomain=0
	signoff sim $(CONFIG) wakeup --corner tt,slow_cold,fast_hot --at cdomain=0
	signoff sim $(CONFIG) psr --corner tt,slow_cold,fast_hot
	$(VENV)/bin/python -m homeward_rail.plots doc

# Each block's shortest bench at crossed corners, outside CI, into doc/crossings.md
crossings: $(VENV)/done layout build/model.osdi
	$(VENV)/bin/python -m homeward_rail.crossings $(or $(WORKERS),8) doc/crossings.md

# Long records on the model, outside CI: the model bench fits each corner, then the duty-cycle and
# load-step records run on those fits into doc/records.md and two plots.
records: $(VENV)/done layout build/model.osdi
	signoff sim $(CONFIG) model --corner tt,slow_cold,slow_hot,fast_hot -j 4
	$(VENV)/bin/python -m homeward_rail.records $(or $(WORKERS),4) doc

# VERILOG-A MODEL
# Every simulation loads it through [spice] osdi, so each target that simulates depends on it.
build/model.osdi: model/homeward_rail.va
	mkdir -p build
	openvaf $< -o $@

# DRAWN CORE
# Each cell is drawn in its own folder, since Magic leaves its generated subcells beside the script's output.
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/common.tcl layout/finish_gds.py
	rm -rf build/layout/$*
	mkdir -p build/layout/$* build/gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s build/layout/$*/$*.gds
	$(KLAYOUT_PYTHON) layout/finish_gds.py build/layout/$*/$*.gds $@

# The drawn cells side by side, from the GDS, for doc/
layout_plot: layout
	$(KLAYOUT_PYTHON) layout/plot_core.py build/gds doc/layout.png

# LU.b and the wide-metal spacing measured on the drawn cells, as a table for the datasheet
rules: layout
	@$(KLAYOUT_PYTHON) layout/rules.py $(DRAWN:%=build/gds/%.gds)

clean:
	rm -rf build spec
