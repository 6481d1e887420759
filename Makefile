PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python

.PHONY: all test convert tables

all: test

$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/stamp
	$(VPY) -m pytest -q tests

# whole circuit on transistors at typical: ones-density at five photocurrents
convert: $(VENV)/stamp
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/cahlux.toml modulator_dc --corner tt

tables: $(VENV)/stamp
	$(VPY) tools/gmid_tables.py --out tables
