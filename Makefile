# ---------------------------------------------------------------------------
# Makefile   builds layouts, netlists and runs tests and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= .venv/bin/python
KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

export PDK = ihp-sg13g2

# supplies of the studies outside the binding 3.3 V
STUDY_VDD = 3.0 3.6

# cores of the 500-sample study and its ngspice runs at a time, two unless set
MISMATCH_CORES ?= 0,1
MISMATCH_JOBS  ?= 2

SOURCES := potwell/sizing.toml $(wildcard potwell/*.py potwell/*/*.py potwell/views/templates/*.j2)

.PHONY: all gds netlists cells rtl lef test checks check-centroid check-rings check-rules signoff loop-bench \
        fit loop-sizing sweeps analysis blocks cmrr-corners power noise crossings extraction loop-extraction \
        codes-check rows model model-check datasheet mismatch-500 clean

all: gds netlists rtl

# ----------------------------------------------------------------- layouts --

gds: build/gds/.stamp

# The kit's PCell library writes fixed file names under the temporary
# folder, so two KLayout runs at once (the faults check builds its copies side
# by side) would remove each other's files; each run gets a folder of its own.
build/gds/.stamp: $(SOURCES)
	rm -rf build/gds
	tmp=$$(mktemp -d) && KLAYOUT_PATH=$(KIT_KLAYOUT) TMPDIR=$$tmp $(KLAYOUT) -zz -r potwell/layout.py -rd out=build/gds; \
	    status=$$?; rm -rf $$tmp; exit $$status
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

# -------------------------------------------------------------- register --

# The gain register as a shared object for d_cosim, built by Verilator
# through ngspice's vlnggen. vlnggen writes into its working folder and quits
# with status 0 when Verilator or the compiler fails, so the target tests for
# the shared object itself.
rtl: build/rtl/gain_reg.so

build/rtl/gain_reg.so: rtl/gain_reg.v
	rm -rf build/rtl
	mkdir -p build/rtl
	cd build/rtl && ngspice -b vlnggen ../../rtl/gain_reg.v > vlnggen.log 2>&1
	test -f $@ || { tail -n 20 build/rtl/vlnggen.log; echo "rtl: vlnggen built no $@, see build/rtl/vlnggen.log" >&2; exit 1; }

# --------------------------------------------------------------------- lef --

# The committed lef/ccia.lef is held to this build by [[rebuilt]].
build/lef/ccia.lef: build/gds/.stamp
	$(PYTHON) -m potwell.views.lef --gds build/gds/ccia.gds --cell ccia --out $@

lef: build/lef/ccia.lef
	mkdir -p lef
	cp build/lef/ccia.lef lef/ccia.lef

# ------------------------------------------------------------------- tests --

test:
	$(PYTHON) -m pytest -q -rx tests

# -------------------------------------------------------------- own checks --

# Centroids of the matched groups, guard rings, LU.b and wide-metal spacing,
# on the GDS of every cell of the sizing file.
checks: check-centroid check-rings check-rules

check-centroid: gds
	$(PYTHON) -m potwell.checks.centroid --gds build/gds

check-rings: gds
	$(PYTHON) -m potwell.checks.guard_ring --gds build/gds

check-rules: gds
	$(PYTHON) -m potwell.checks.rules --gds build/gds

# ---------------------------------------------------------------- sign-off --

# The codes bench loads the register's shared object, so it is built
# first, and the rebuilt LEF is held to the committed one.
signoff: gds netlists rtl build/lef/ccia.lef
	signoff run signoff/ccia.toml

# The extracted loop at every corner, and at ss_cold across the supply range
loop-bench: gds
	signoff extract signoff/ccia.toml cccii_loop
	$(PYTHON) -m potwell.analysis.loop_bench --netlist build/extracted/cccii_loop.spice --out build/loop_bench/corners
	for vdd in $(STUDY_VDD); do \
	    $(PYTHON) -m potwell.analysis.loop_bench --netlist build/extracted/cccii_loop.spice \
	        --corners ss_cold --vdd $$vdd --out build/loop_bench/ss_cold_$$vdd || exit 1; \
	done

# The extracted loop with C only beside R and C; the C-only copy of the
# configuration differs in its parasitics line alone
loop-extraction: gds
	mkdir -p build/extraction
	sed '/^parasitics/d' signoff/ccia.toml > build/extraction/ccia_c.toml
	signoff extract build/extraction/ccia_c.toml cccii_loop
	cp build/extracted/cccii_loop.spice build/extraction/cccii_loop_c.spice
	signoff extract signoff/ccia.toml cccii_loop
	cp build/extracted/cccii_loop.spice build/extraction/cccii_loop_rc.spice
	$(PYTHON) -m potwell.analysis.loop_bench --netlist build/extraction/cccii_loop_c.spice --out build/extraction/c
	$(PYTHON) -m potwell.analysis.loop_bench --netlist build/extraction/cccii_loop_rc.spice --out build/extraction/rc

# ----------------------------------------------------------- hand analysis --

# The device table is fitted afresh and held to the committed one.
fit:
	$(PYTHON) -m potwell.analysis.fit --out build/analysis/devices.toml --work build/analysis/fit
	cmp build/analysis/devices.toml potwell/analysis/devices.toml

# Fails when the sizing file does not hold the derived loop sizes; the sizes
# are written with $(PYTHON) -m potwell.analysis.loop_sizing --write.
loop-sizing:
	$(PYTHON) -m potwell.analysis.loop_sizing

sweeps:
	$(PYTHON) -m potwell.analysis.sweeps --out build/sweeps

analysis: gds loop-sizing
	signoff extract signoff/ccia.toml cccii_loop
	$(PYTHON) -m potwell.analysis.hand_report --out build/analysis

# The blocks' benches on their schematics, RA/RB and the gain per corner
blocks:
	$(PYTHON) -m potwell.analysis.blocks_report --out build/blocks

# The K1 - K2 hand form at the worst cmrr sample of tt and of all corners,
# taken from the schematic cmrr run of make extraction
# (build/extraction/cmrr_schematic); one probe deck run for each, so make
# extraction must run first
cmrr-corners:
	$(PYTHON) -m potwell.analysis.cmrr_study --run build/extraction/cmrr_schematic --out build/cmrr

# Each row's worst figure, its corner or sample and its range, read from the
# run of make signoff, as a table for the documents
rows:
	$(PYTHON) -m potwell.analysis.rows_table --out build/rows/table.rst

# The gain per code written through the register against the per-code AC
# deck at 1 kHz, at tt
codes-check: rtl
	$(PYTHON) -m potwell.analysis.codes_check --out build/codes

# Shutdown, start-up and PSRR of the amplifier beside their second
# simulations and hand estimates
power:
	$(PYTHON) -m potwell.analysis.power_report --out build/power

# The noise and thd benches at every corner on the schematic, each device's
# noise at tt by matched group beside the hand sum, the triode pair's
# 4kT/R, HD3 of the DC transfer beside the thd bench, and the input bias
# current per corner
noise:
	$(PYTHON) -m potwell.analysis.noise_report --out build/noise

# The amplifier's and blocks' benches at 3.0 V and 3.6 V at tt, ss_cold and
# ff_hot on the extracted cells, cmrr in its rows' samples, and the mid
# code's gain and bandwidth over VC; a study outside CI (build/crossings)
crossings: gds rtl
	$(PYTHON) -m potwell.analysis.crossings --out build/crossings

# The cmrr, ac and codes benches in 500 mismatch samples at tt on the
# extracted amplifier, pinned to two cores; a study outside CI of about 4.4 h
# (build/mismatch_500/report.md)
mismatch-500: gds rtl
	taskset -c $(MISMATCH_CORES) $(PYTHON) -m potwell.analysis.mismatch_500 --jobs $(MISMATCH_JOBS) --out build/mismatch_500

# The drawn blocks' bench figures on the schematic, extracted with C alone
# and with R and C, and the amplifier's rows per corner on the schematic and
# extracted; the extracted CMRR samples are read from the run of make
# signoff, so make signoff must run first
extraction: gds
	$(PYTHON) -m potwell.analysis.extraction_report --out build/extraction

# ------------------------------------------------------------------- model --

model: build/models/ccia.osdi

build/models/ccia.osdi: models/ccia.va
	mkdir -p build/models
	openvaf models/ccia.va -o $@

# The model's figures at tt beside the extracted amplifier's in the run of
# make signoff, so make signoff must run first (build/model/report.md)
model-check: model
	$(PYTHON) -m potwell.analysis.model_check --osdi build/models/ccia.osdi --run build/signoff/ccia --out build/model

# --------------------------------------------------------------- datasheet --

# The datasheet's plots and its HTML, drawn from the run of make signoff, so
# make signoff must run first (build/datasheet/datasheet.html)
datasheet:
	$(PYTHON) -m potwell.views.datasheet --run build/signoff/ccia --out build/datasheet

clean:
	rm -rf build
