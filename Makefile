# ---------------------------------------------------------------------------
# Makefile   Ascrel build, tests, simulation and sign-off
# ---------------------------------------------------------------------------

CONFIG  := signoff/ascrel.toml
CORNER  ?= tt
TOOLS   := tclsh ngspice openvaf magic netgen klayout signoff
PYTHON  ?= python3

# make sim leaves out the mismatch samples unless SAMPLES is given
ifdef SAMPLES
SAMPLE_FLAG := --samples $(SAMPLES)
else
SAMPLE_FLAG := --samples 0
endif

.PHONY: all setup build model test layout nodesets centroid pictures plots sim bench signoff \
        crossings records record-runs pending clean

all: build test

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------
# The packages that the project installs itself. The simulators, the kit
# and signoff come with the machine and are only checked by make build.
setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl8.6 make > /dev/null
	$(PYTHON) -m pip install --quiet matplotlib

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
# Nothing is compiled yet. The target fails when a tool that the benches and
# the sign-off need is missing, and checks the configuration.
build:
	@for tool in $(TOOLS); do \
	    command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	signoff validate $(CONFIG)

# ---------------------------------------------------------------------------
# Behavioural model of the stages
# ---------------------------------------------------------------------------
MODELS := coarse_stage fine_stage

model: $(MODELS:%=build/model/%.osdi)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# ---------------------------------------------------------------------------
# Tests of the project's own measurements
# ---------------------------------------------------------------------------
# tests/nodeset_bench.test runs the gain bench with and without the
# nodesets, so the tests need the drawn networks and a current start.
test: setup nodesets
	tclsh tests/all.tcl

# ---------------------------------------------------------------------------
# Layout of the fine division networks
# ---------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := transconductor_p3 transconductor_n3

# Each drawn cell is extracted as its own configuration signs it off, and
# its parallel fingers are merged into build/layout/CELL.spice, the netlist
# that the macro benches simulate. The merge keeps every net and
# capacitance.
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/transconductor.tcl > /dev/null
	@for cell in $(DRAWN); do \
	    test -s build/layout/$$cell.mag || { echo "missing build/layout/$$cell.mag"; exit 1; }; \
	    signoff extract signoff/$$cell.toml $$cell > /dev/null || exit 1; \
	    tclsh tcl/fingers.tcl build/extracted/$$cell.spice build/layout/$$cell.spice || exit 1; \
	done

# ---------------------------------------------------------------------------
# Operating-point start of the benches
# ---------------------------------------------------------------------------
# Writes benches/nodesets.sp and benches/nodesets_stability.sp from the
# macro solved at ss_cold (benches/nodesets.tcl), in about 15 s. Both files
# are committed, and the simulation and test targets write them again, so
# that a netlist or layout change never leaves them stale.
nodesets: layout
	signoff sim benches/nodesets.toml nodesets --corner ss_cold --out build/nodesets

centroid:
	@for cell in $(DRAWN); do \
	    tclsh tcl/centroid.tcl build/layout/$$cell.mag xm3 xm2 xm1 xm0 || exit 1; \
	done

# The pictures need KLayout's Python module, which the machine's
# $$PYTHON_EXE carries.
pictures: layout
	@$(PYTHON_EXE) -c "import klayout.lay" || \
	    { echo "make pictures needs PYTHON_EXE with the klayout module"; exit 1; }
	@for cell in $(DRAWN); do \
	    signoff extract signoff/$$cell.toml $$cell || exit 1; \
	done
	$(PYTHON_EXE) layout/draw_pictures.py

# ---------------------------------------------------------------------------
# Datasheet plots
# ---------------------------------------------------------------------------
# doc/plots.py imports matplotlib, which is installed from PyPI when it is
# missing. RUN names the sign-off folder that the plots are drawn from.
RUN ?= build/signoff/ascrel

plots:
	@$(PYTHON) -c "import matplotlib" 2> /dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py $(RUN)

# ---------------------------------------------------------------------------
# Whole circuit at one corner: gain and bandwidth of every word
# ---------------------------------------------------------------------------
# Both targets simulate the drawn networks' extraction, so they draw the
# layout first. Mismatch samples run only with SAMPLES set (SAMPLES=30).
sim: setup build model nodesets
	signoff sim $(CONFIG) gain trim --corner $(CORNER) $(SAMPLE_FLAG)

# One bench at one corner, e.g. make bench BENCH=stability CORNER=ss_cold
bench: build model nodesets
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(SAMPLE_FLAG)

# ---------------------------------------------------------------------------
# Crossings of the operating ranges, outside CI
# ---------------------------------------------------------------------------
# Each block's shortest bench once at every crossing corner of
# benches/crossings.toml. Every run is logged, misses too, and the target
# fails when a run fails.
CROSSING_CORNERS := ss_cold ss_cold_hi ff_hot_lo ss_bcs ss_hot_bcs ff_wcs
CROSSING_BENCHES := transconductor power gain tone startup wakeup trim

crossings: build model layout
	@mkdir -p build/crossings
	@status=0; \
	for corner in $(CROSSING_CORNERS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner \
	            > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	        grep -E "^(row|$$bench) " build/crossings/$$bench.$$corner.log; \
	    done; \
	done; \
	exit $$status

# ---------------------------------------------------------------------------
# Records on the models, outside CI
# ---------------------------------------------------------------------------
# The model bench runs at every locked corner and at tt with each trim code
# of the THD record, then the record benches of benches/records.toml run at
# tt on their parameters. Every run keeps its log and exit status under
# build/records, so that a failed run is written into the records, and the
# target fails after writing them. The sub-make runs two at a time, each
# with one ngspice.
RECORDS        := build/records
RECORD_CORNERS := tt ss_cold ss_hot ff_hot
RECORD_TRIMS   := 0 8 15
RECORD_BENCHES := transfer spectrum agc thd

records: model layout
	rm -rf $(RECORDS)
	mkdir -p $(RECORDS)
	date +%s > $(RECORDS)/started
	$(MAKE) -j2 record-runs
	date +%s > $(RECORDS)/finished
	tclsh benches/records_doc.tcl $(RECORDS) doc/records

record-runs: $(RECORDS)/model.tt.status $(RECORD_TRIMS:%=$(RECORDS)/trim.%.status) \
             $(RECORD_BENCHES:%=$(RECORDS)/records_%.status) \
             $(filter-out $(RECORDS)/model.tt.status,$(RECORD_CORNERS:%=$(RECORDS)/model.%.status))

$(RECORDS)/model.%.status:
	signoff sim $(CONFIG) model --corner $* --out $(RECORDS)/model.$* \
	    > $(RECORDS)/model.$*.log 2>&1; echo $$? > $@

$(RECORDS)/trim.%.status:
	MODEL_TRIM=$* signoff sim $(CONFIG) model --corner tt --out $(RECORDS)/trim.$* \
	    > $(RECORDS)/trim.$*.log 2>&1; echo $$? > $@

$(RECORDS)/records_thd.status: $(RECORD_TRIMS:%=$(RECORDS)/trim.%.status)

$(RECORDS)/records_%.status: $(RECORDS)/model.tt.status
	signoff sim benches/records.toml records_$* --corner tt --out $(RECORDS)/records_$* \
	    > $(RECORDS)/records_$*.log 2>&1; echo $$? > $@

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
