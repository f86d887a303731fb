# ---------------------------------------------------------------------------
# Makefile   Ascrel build, tests, simulation and sign-off
# ---------------------------------------------------------------------------

CONFIG  := signoff/ascrel.toml
CORNER  ?= tt
TOOLS   := tclsh ngspice signoff

.PHONY: all build test sim bench signoff pending clean

all: build test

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
# Tests of the project's own measurements
# ---------------------------------------------------------------------------
test:
	tclsh tests/all.tcl

# ---------------------------------------------------------------------------
# Whole circuit at one corner: gain and bandwidth of every word
# ---------------------------------------------------------------------------
sim:
	signoff sim $(CONFIG) gain --corner $(CORNER)
	signoff sim $(CONFIG) trim --corner $(CORNER)

# One bench at one corner, e.g. make bench BENCH=stability CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
