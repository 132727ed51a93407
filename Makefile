PYTHON ?= /usr/bin/python3
VENV := .venv
CONFIG := signoff/homeward_rail.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all function test pytest signoff sim plots clean

all: function

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

function: $(VENV)/done
	signoff sim $(CONFIG) function --corner tt

test: pytest signoff

pytest: $(VENV)/done
	$(VENV)/bin/python -m pytest -q

signoff: $(VENV)/done
	signoff run $(CONFIG)

# make sim BENCH=stb CORNER=tt
sim: $(VENV)/done
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# Datasheet curves, from the schematic at every corner
plots: $(VENV)/done
	signoff sim $(CONFIG) stb --corner tt --at cdomain=0
	signoff sim $(CONFIG) loadstep --corner tt,slow_cold,fast_hot --at cdomain=0
	signoff sim $(CONFIG) wakeup --corner tt,slow_cold,fast_hot --at cdomain=0
	signoff sim $(CONFIG) psr --corner tt,slow_cold,fast_hot
	$(VENV)/bin/python -m homeward_rail.plots doc

clean:
	rm -rf build spec
