PYTHON ?= python3

.PHONY: tables
tables:
	$(PYTHON) tools/gmid_tables.py --out tables
