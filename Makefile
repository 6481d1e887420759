PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python

.PHONY: all test convert tables layout plots power-up-check

all: test

$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/stamp
	$(VPY) -m pytest -q tests

# drawn blocks: the integrator core, the leaves that have a script, and the two tops
LAYOUT := build/gds/integrator.gds
LEAVES := $(filter $(addprefix layout/,bias.py comparator.py srlatch.py clockgen.py dacdrive.py inmux.py),$(wildcard layout/*.py))
DRAWN := $(LAYOUT) $(patsubst layout/%.py,build/gds/%.gds,$(LEAVES) $(wildcard layout/cahlux.py layout/cahlux4.py))

layout: $(DRAWN)

$(LAYOUT): $(VENV)/stamp $(wildcard layout/*.py)
	$(VPY) layout/integrator.py --out $@

build/gds/%.gds: layout/%.py layout/devices.py $(VENV)/stamp
	$(VPY) layout/$*.py

build/gds/cahlux.gds build/gds/cahlux4.gds: $(wildcard layout/*.py)

plots: $(DRAWN)
	$(VPY) tools/plot_layout.py $(LAYOUT) integrator doc/integrator_layout.png
	$(VPY) tools/plot_layout.py build/gds/cahlux.gds cahlux doc/cahlux_layout.png
	$(VPY) tools/plot_layout.py build/gds/cahlux4.gds cahlux4 doc/cahlux4_layout.png

# datasheet curves from the last `signoff run signoff/cahlux.toml` in build/signoff
RUN := build/signoff/cahlux/spec

.PHONY: datasheet
datasheet: $(VENV)/stamp
	PYTHONPATH=$(CURDIR) $(VPY) tools/plot_transfer.py $(RUN) doc/transfer.png
	PYTHONPATH=$(CURDIR) $(VPY) tools/plot_spectrum.py $(RUN)/model/tt doc/spectrum.png

# model SNDR against full scale at the typical parameters, for the trim target
SWEEP := build/sweep/sndr_full_scale.csv

.PHONY: sweep
sweep: $(VENV)/stamp
	$(VPY) -m cahlux.sweep $(SWEEP)
	PYTHONPATH=$(CURDIR) $(VPY) tools/plot_sndr.py $(SWEEP) doc/sndr_full_scale.png

# whole circuit on transistors at typical: ones-density at five photocurrents
# The bench's level lines land in its command.log, not on the terminal, so they
# are printed from there after the run. A missing log or level line fails the target.
CONVERT := build/convert
CONVERT_LOG := $(CONVERT)/spec/modulator_dc/tt/command.log

convert: $(VENV)/stamp $(LAYOUT)
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/cahlux.toml modulator_dc --corner tt --out $(CONVERT); \
	status=$$?; \
	if ! grep -qs '^level ' $(CONVERT_LOG); then echo "convert: no level lines in $(CONVERT_LOG)" >&2; exit 1; fi; \
	echo; cat $(CONVERT_LOG); exit $$status

tables: $(VENV)/stamp
	$(VPY) tools/gmid_tables.py --out tables

# block and whole-circuit benches at the crossings of the supply, temperature
# and passive ranges, once outside CI, seven runs side by side
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_passives_low ff_passives_high
CROSSING_BENCHES := ota_loop dac_settle dac_packet comparator modulator_dc power_up

.PHONY: crossings
crossings: $(VENV)/stamp layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH xargs -P 7 -n 2 sh -c \
	  'signoff sim sweeps/crossings.toml $$0 --corner $$1 --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; grep -h "^$$0 " build/crossings/$$0_$$1.log'

# every row of the whole-circuit configuration with every leaf drawn and extracted, at the
# three corners, once outside CI; the sign-off verdict and table land in build/extracted_rows
EXTRACTED_ROWS := build/extracted_rows

.PHONY: extracted
extracted: $(VENV)/stamp layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/cahlux.toml -D 'leaves=build/gds/{cell}.gds' --out $(EXTRACTED_ROWS) \
	  > $(EXTRACTED_ROWS).log 2>&1; status=$$?; tail -n 60 $(EXTRACTED_ROWS).log; exit $$status

# decimator through the stock ORFS flow, timed at the slow and fast corners
.PHONY: flow
flow:
	SIGNOFF_DIR=build/flow sh flow/run.sh

# comparator trip-point spread over 30 mismatch samples at each corner, once outside CI
OFFSETS := build/offsets
OFFSET_CORNERS := tt slow fast

.PHONY: offsets
offsets: $(VENV)/stamp $(LAYOUT)
	mkdir -p $(OFFSETS)
	printf '%s\n' $(OFFSET_CORNERS) | PATH=$(CURDIR)/$(VENV)/bin:$$PATH xargs -P 3 -n 1 sh -c \
	  'signoff sim sweeps/offsets.toml comparator_ramp --corner $$0 --samples 30 -j 2 --out $(OFFSETS)/$$0 > $(OFFSETS)/$$0.log 2>&1; status=$$?; grep -h "comparator_offset_sigma" $(OFFSETS)/$$0.log; exit $$status'

# trim codes from bit counts against the residual charge, on transistors at
# three corners side by side, once outside CI
TRIM_COUNT := build/trim_count

.PHONY: trim-count
trim-count: $(VENV)/stamp $(LAYOUT)
	mkdir -p $(TRIM_COUNT)
	printf '%s\n' tt slow fast | PATH=$(CURDIR)/$(VENV)/bin:$$PATH xargs -P 3 -n 1 sh -c \
	  'signoff sim sweeps/trim_count.toml trim_count --corner $$0 --out $(TRIM_COUNT)/$$0 > $(TRIM_COUNT)/$$0.log 2>&1; status=$$?; echo "== $$0"; cat $(TRIM_COUNT)/$$0/spec/trim_count/$$0/command.log || status=1; exit $$status'

# start-up bound against one record from the ramp to regulation at slow, and the
# bound under KLU at three corners, once outside CI
POWER_UP := build/power_up

power-up-check: $(VENV)/stamp $(LAYOUT)
	mkdir -p $(POWER_UP)
	printf '%s\n' "power_up_full slow" "power_up_klu tt" "power_up_klu slow" "power_up_klu fast" | \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH xargs -P 4 -L 1 sh -c \
	  'signoff sim sweeps/power_up.toml $$0 --corner $$1 --out $(POWER_UP)/$$0_$$1 > $(POWER_UP)/$$0_$$1.log 2>&1; status=$$?; echo "== $$0 $$1"; cat $(POWER_UP)/$$0_$$1/spec/$$0/$$1/command.log || status=1; exit $$status'

# channel switch sequence on transistors against the model: M = 1 at slow and fast
# (CI runs typical) and M = 8 at the three corners, once outside CI
SEQUENCE := build/sequence

.PHONY: sequence
sequence: $(VENV)/stamp $(LAYOUT)
	mkdir -p $(SEQUENCE)
	printf '%s\n' "sequence_m1 slow" "sequence_m1 fast" "sequence_m8 tt" "sequence_m8 slow" "sequence_m8 fast" | \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH xargs -P 5 -L 1 sh -c \
	  'signoff sim sweeps/sequence.toml $$0 --corner $$1 --out $(SEQUENCE)/$$0_$$1 > $(SEQUENCE)/$$0_$$1.log 2>&1; status=$$?; echo "== $$0 $$1"; cat $(SEQUENCE)/$$0_$$1/spec/$$0/$$1/command.log || status=1; exit $$status'

# the switch sequence plot, from the M = 8 run at typical of make sequence
.PHONY: sequence-plot
sequence-plot: $(VENV)/stamp
	$(VPY) tools/plot_sequence.py $(SEQUENCE)/sequence_m8_tt/spec/sequence_m8/tt/command.log doc/sequence.png

# lowest SNDR of the trimmed window on the model bench's grid and on twice its full
# scales and phases, from the last sign-off run's model parameters, once outside CI
.PHONY: sndr-grid
sndr-grid: $(VENV)/stamp
	PYTHONPATH=$(CURDIR) $(VPY) -m cahlux.gridcheck $(RUN)/model/tt $(RUN)/model/slow $(RUN)/model/fast

# cost of a whole-circuit cycle: the drawn top's two 42-cycle runs on schematic leaves,
# on extracted leaves and on the top extracted flat, one after another, once outside CI.
# The top's row holds at typical alone, so its slow run reports a miss and only a run
# that prints no full scale fails the target.
CYCLE_COST := build/cycle_cost
CYCLES := 84

.PHONY: cycle-cost
cycle-cost: $(VENV)/stamp layout
	rm -rf $(CYCLE_COST) && mkdir -p $(CYCLE_COST)
	for corner in tt slow; do \
	  for netlist in schematic extracted top; do \
	    case $$netlist in \
	      schematic) args="sweeps/cycle_cost.toml" ;; \
	      extracted) args="sweeps/cycle_cost.toml -D leaves=build/gds/{cell}.gds" ;; \
	      top) args="signoff/top.toml" ;; \
	    esac; \
	    PATH=$(CURDIR)/$(VENV)/bin:$$PATH /usr/bin/time -f "$$netlist $$corner %e %U" -a -o $(CYCLE_COST)/times.txt \
	      signoff sim $$args top --corner $$corner --out $(CYCLE_COST)/$${netlist}_$$corner > $(CYCLE_COST)/$${netlist}_$$corner.log 2>&1; \
	    grep -h "full_scale_ua" $(CYCLE_COST)/$${netlist}_$$corner.log || exit 1; \
	  done; \
	done
	awk 'NF == 4 { printf "%-10s %-5s %7.1f s wall %7.1f CPU-s %.3f CPU-s a cycle\n", $$1, $$2, $$3, $$4, $$4 / $(CYCLES) }' $(CYCLE_COST)/times.txt
