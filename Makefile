# boundary-slice: `make` builds the generator and writes every cell's views to build/lib/;
# `make test` runs all tests; `make bench` prints the speed figures (flow/bench.py). All
# install what is missing (Debian packages, a pinned venv).
SHELL := /bin/bash
export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
NPROC := $(shell nproc)

.PHONY: all views deps venv generator test bench clean
all: views

# System packages the build, the flow and the tests need (patch: the tests apply tests/damage/
# to copies of src/); installed only when missing.
DEB_PKGS := cmake g++ libboost-dev patch
deps:
	@missing=""; for p in $(DEB_PKGS); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then echo "installing:$$missing"; apt-get update -qq && apt-get install -y -qq $$missing; fi

venv: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# OR-Tools C++ (CP-SAT), as the chip machine ships it; no Debian or PyPI package carries its headers.
ORTOOLS_ROOT ?= /opt/or-tools
generator: deps venv
	@test -f $(ORTOOLS_ROOT)/include/ortools/sat/cp_model.h || { echo "no OR-Tools C++ at $(ORTOOLS_ROOT) (set ORTOOLS_ROOT)"; exit 1; }
	cmake -S . -B $(BUILD)/cmake -DCMAKE_PREFIX_PATH=$(ORTOOLS_ROOT) -Wno-dev >/dev/null
	cmake --build $(BUILD)/cmake -j $(NPROC)
	mkdir -p $(BUILD)/bin && cp $(BUILD)/cmake/bin/bslice $(BUILD)/bin/bslice

views: generator
	$(PY) -m flow.make_views

# Two pytest workers, one test module each (--dist loadfile: a module's fixtures and run
# folders stay in one process). Each module runs at most 2 ngspice or kit runs at once; two
# modules at once fill the core a module leaves idle while one long ngspice run goes on
# (one worker: 35 min of CPU in 24 min 26 s of wall time on 2 cores; README, "The two commands").
TEST_WORKERS ?= 2
test: views
	$(PY) -m pytest -p no:cacheprovider -q -n $(TEST_WORKERS) --dist loadfile --durations=25 tests

# Solver figures and CPU seconds per cell, characterisation seconds per corner; the table also
# goes to reports/bench.md. BENCH_ARGS="--no-char" or "--cells ls_up_x1" narrows it.
bench: views
	$(PY) -m flow.bench $(BENCH_ARGS)

clean:
	rm -rf $(BUILD) runs
