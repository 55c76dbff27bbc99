# Jetra: characterisation, tests and sign-off

export PDK_ROOT ?= /opt/pdk
JOBS ?= $(shell nproc)
LIBRARY := build/lib/jetra_sky130_tt_025C_1v80.lib
SIDE_TABLE := build/lib/jetra_sky130_tt_025C_1v80.slew_10_90.tcl
SOURCES := $(wildcard char/*.tcl char/templates/*) $(wildcard cells/*.spice)
VERILOG := $(patsubst cells/%.spice,build/verilog/%.v,$(wildcard cells/*.spice))

.PHONY: run lib test study signoff map cases peer peer-test bench clean

run: lib

lib: $(LIBRARY) $(SIDE_TABLE) $(VERILOG)

$(LIBRARY) $(SIDE_TABLE) $(VERILOG) &: $(SOURCES) build/setup
	tclsh char/characterise.tcl -jobs $(JOBS)

# Check the tools, and add tcllib's compiled SHA-256, which hashes cache keys
# about 200 times faster than plain Tcl
build/setup:
	@for tool in tclsh ngspice sta yosys stdbuf; do \
		command -v $$tool > /dev/null || { echo "setup: $$tool is not installed"; exit 1; }; done
	@test -d $(PDK_ROOT)/sky130A || { echo "setup: PDK_ROOT=$(PDK_ROOT) holds no sky130A"; exit 1; }
	@echo 'package require sha256; exit [expr {!$$::sha2::accel(critcl)}]' | tclsh || \
		apt-get install -y -qq tcllib-critcl || \
		echo "setup: tcllib-critcl is not installed, so cache keys are hashed in plain Tcl, which is slower"
	@mkdir -p build && touch $@

# Run the reference runs of the CI sample, which the tests read, and its
# ideal-source study, then the tests
test: lib
	tclsh study/reference.tcl -jobs $(JOBS) -list study/ci_cases.txt
	tclsh study/ideal.tcl -list study/ci_cases.txt -out build/study/ideal_ci.md
	tclsh tests/all.tcl

# Run the ngspice reference runs of every committed case and of the fit
# set, and write the ideal-source study's and the playback's reports
study: build/setup
	tclsh study/reference.tcl -jobs $(JOBS)
	tclsh study/reference.tcl -jobs $(JOBS) -cases tests/cases/fit -out build/study/fit
	tclsh study/ideal.tcl -out doc/ideal_source.md
	tclsh study/playback.tcl -jobs $(JOBS) -fit tests/cases/fit -out doc/playback.md

signoff: lib
	signoff run signoff/jetra.toml

# Map the comparator onto the committed Liberty
map:
	tclsh designs/mapping.tcl

# Write the committed test cases and the fit set again from their seed lists,
# and the comparator's parasitics and port constraints from its seed
cases:
	tclsh study/generate.tcl
	tclsh study/generate.tcl -seeds study/fit_seeds.txt -out tests/cases/fit
	tclsh study/generate.tcl -design designs/comparator/comparator.mapped.v -top comparator -seed 4181 -out designs/comparator

# Time EDM against ngspice on the routed fixture's nets and every committed
# case, and write doc/bench.md. The ngspice runs go one at a time, not over
# JOBS, so that no run shares the machine with another or with Jetra's.
bench: build/setup
	tclsh study/bench.tcl

# Characterise the cells with CharLib and with Jetra from an empty cache,
# and compare the two libraries
PEER := $(CURDIR)/build/peer
PEER_PYTHON := $(PEER)/venv/bin/python

peer: build/setup peer-test
	rm -rf $(PEER)/jetra $(PEER)/charlib
	tclsh peer/peer.tcl config $(PEER)
	$(PEER_PYTHON) peer/timed.py $(PEER)/jetra.time $(PEER)/jetra.log \
		tclsh char/characterise.tcl -jobs $(JOBS) -out $(PEER)/jetra/$(notdir $(LIBRARY)) \
		-verilog $(PEER)/jetra/verilog -cache $(PEER)/jetra/cache -runs $(PEER)/jetra/runs
	cd $(PEER)/charlib && PYTHONUNBUFFERED=1 $(PEER_PYTHON) $(CURDIR)/peer/timed.py $(PEER)/charlib.time $(PEER)/charlib.log \
		$(PEER_PYTHON) $(CURDIR)/peer/run_charlib.py run . --multithreaded
	tclsh peer/peer.tcl report $(PEER)

# Test the CharLib launcher in the peer's environment
peer-test: $(PEER)/venv/installed
	$(PEER_PYTHON) tests/peer_launcher.py

$(PEER)/venv/installed:
	python3 -m venv $(PEER)/venv
	$(PEER_PYTHON) -m pip install -q charlib==1.0.0 PySpice==1.5
	touch $@

clean:
	rm -rf build
