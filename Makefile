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

build: $(VENV)/installed build/sequencer_yosys.log
	$(PY) -m inshape.build --out build
	$(PY) -m inshape.regulator.ldo --out build
	@cat doc/sizing_report.rst

# sequencer synthesis, every yosys warning an error
# abc can hang when TERM is unset and TMPDIR is long, so TMPDIR is set to /tmp.
build/sequencer_yosys.log: rtl/sequencer.v rtl/sequencer.ys
	@mkdir -p build
	TMPDIR=/tmp yosys -q -e '.*' -l $@.part -s rtl/sequencer.ys rtl/sequencer.v
	@mv $@.part $@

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
