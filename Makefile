# ---------------------------------------------------------------------------
# Makefile   builds layouts, netlists and runs tests and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= .venv/bin/python
KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

export PDK = ihp-sg13g2

SOURCES := potwell/sizing.toml $(wildcard potwell/*.py potwell/*/*.py potwell/views/templates/*.j2)

.PHONY: all gds netlists test signoff loop-bench clean

all: gds netlists

# ----------------------------------------------------------------- layouts --

gds: build/gds/.stamp

build/gds/.stamp: $(SOURCES)
	rm -rf build/gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r potwell/layout.py -rd out=build/gds
	touch $@

# ---------------------------------------------------------------- netlists --

# The committed schematics under cells/ are held to these by [[rebuilt]].
netlists: build/cells/.stamp

build/cells/.stamp: $(SOURCES)
	rm -rf build/cells
	$(PYTHON) -m potwell.views.netlist --out build/cells
	touch $@

cells: netlists
	cp build/cells/*.spice cells/

# ------------------------------------------------------------------- tests --

test:
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- sign-off --

signoff: gds netlists
	signoff run signoff/ccia.toml

# The loop's first measurement, on its extracted netlist.
loop-bench: gds
	signoff extract signoff/ccia.toml cccii_loop
	$(PYTHON) -m potwell.analysis.loop_bench --netlist build/extracted/cccii_loop.spice --out build/loop_bench

clean:
	rm -rf build
