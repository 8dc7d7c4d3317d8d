# =============================================================================
# Makefile : environment, layouts, netlists and tests
# =============================================================================

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python

export PIP_NO_CACHE_DIR = 1
export PIP_DISABLE_PIP_VERSION_CHECK = 1

.PHONY: all build test signoff pending bench clean

all: build

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

build: $(VENV)/installed
	$(PY) -m inshape.build --out build

test: build
	$(PY) -m pytest -q tests
	signoff run signoff/ldo.toml
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: build
	signoff run signoff/ldo.toml

bench: build
	$(PY) benchmarks/build_time.py
	$(PY) benchmarks/gencell_area.py

clean:
	rm -rf build
