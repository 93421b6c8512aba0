# Husvel build and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python

.PHONY: all venv layouts netlists primitives driver test signoff clean

all: layouts

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# Each configuration has its own layout target, so that a planted fault rebuilds one configuration alone
primitives: venv
	$(PY) -m sg13layout.library build/primitives

driver: venv
	$(PY) -m adiabatic.build build/driver

layouts: primitives driver

# Netlists are written with their layouts
netlists: layouts

test: venv
	$(PY) -m pytest

signoff: layouts
	status=0; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/driver.toml || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
