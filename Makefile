# =============================================================================
# Makefile : environment, layouts, netlists and tests
# =============================================================================

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python

export PIP_NO_CACHE_DIR = 1
export PIP_DISABLE_PIP_VERSION_CHECK = 1

# numpy's small eigenvalue problems run no faster on more threads
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1

.PHONY: all build test signoff pending bench sizing clean

all: build

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

build: $(VENV)/installed build/sequencer_yosys.log build/sequencer.so
	$(PY) -m inshape.build --out build
	$(PY) -m inshape.regulator.ldo --out build
	@cat doc/sizing_report.rst

# sequencer synthesis, every yosys warning an error
# abc can hang when TERM is unset and TMPDIR is long, so TMPDIR is set to /tmp.
build/sequencer_yosys.log: rtl/sequencer.v rtl/sequencer.ys
	@mkdir -p build
	TMPDIR=/tmp yosys -q -e '.*' -l $@.part -s rtl/sequencer.ys rtl/sequencer.v
	@mv $@.part $@

# Verilated sequencer for d_cosim, built by ngspice's vlnggen script. The
# flags of the caller's environment and make command line are kept from the
# inner build, because gcc 12 miscompiles the model under -march=native.
NGSPICE := $(shell command -v ngspice 2>/dev/null)
VLNGGEN ?= $(if $(NGSPICE),$(wildcard $(dir $(NGSPICE))../share/ngspice/scripts/vlnggen))

build/sequencer.so: rtl/sequencer.v
	@command -v verilator >/dev/null || { echo "verilator is not on PATH, and $@ needs it" >&2; exit 1; }
	@test -n "$(NGSPICE)" || { echo "ngspice is not on PATH, and $@ needs its vlnggen script" >&2; exit 1; }
	@test -n "$(VLNGGEN)" || { echo "vlnggen is not in ngspice's share/ngspice/scripts, and $@ needs it" >&2; exit 1; }
	rm -rf build/sequencer $@
	mkdir -p build/sequencer
	cd build/sequencer && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u MAKEFLAGS -u MFLAGS \
		ngspice -b $(VLNGGEN) ../../rtl/sequencer.v > vlnggen.log 2>&1
	@test -f build/sequencer/sequencer.so || { tail -n 20 build/sequencer/vlnggen.log >&2; \
		echo "vlnggen wrote no library, see build/sequencer/vlnggen.log" >&2; exit 1; }
	@if grep -q -e '-march=native' build/sequencer/vlnggen.log; then \
		echo "the sequencer was compiled with -march=native, see build/sequencer/vlnggen.log" >&2; exit 1; fi
	cp build/sequencer/sequencer.so $@

test: build
	$(PY) -m inshape.sizing --check
	$(PY) -m pytest -q tests
	signoff run signoff/ldo.toml
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: build
	signoff run signoff/ldo.toml

bench: build
	$(PY) benchmarks/build_time.py
	$(PY) benchmarks/gencell_area.py
	$(PY) benchmarks/sizing_time.py

sizing: $(VENV)/installed
	$(PY) -m inshape.sizing --write

clean:
	rm -rf build
