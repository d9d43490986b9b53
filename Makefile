# Phase shifter IP: tables, benches and sign-off.

CONFIG := signoff/vmps.toml
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
CORNER ?= tt

.PHONY: all phase tables test unit signoff blocks function p1db layout clean

all: phase

# The state table is printed even where a row is missed, and signoff's status is kept.
phase: tables
	@signoff sim $(CONFIG) phase --corner $(CORNER) --samples 0 --out build/sim/phase_$(CORNER); \
	status=$$?; \
	grep -E '^(state|band) ' build/sim/phase_$(CORNER)/spec/phase/$(CORNER)/command.log; \
	exit $$status

function: tables
	signoff sim $(CONFIG) function --corner $(CORNER) --samples 0 --out build/sim/function_$(CORNER)

p1db: tables
	signoff sim $(CONFIG) p1db --corner tt --out build/sim/p1db_tt

tables: codes/vmps_codes.csv benches/p1db_codes.spice cells/vmps_steer.spice

cells/vmps_steer.spice: cells/gen/vmps_steer.py
	$(PYTHON) cells/gen/vmps_steer.py

codes/vmps_codes.csv: vmps/codes.py
	$(PYTHON) -m vmps.codes

benches/p1db_codes.spice: vmps/stimulus.py vmps/bench.py codes/vmps_codes.csv cells/vmps.spice
	$(PYTHON) -m vmps.stimulus

test: tables layout unit signoff

unit:
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON_EXE) layout/vmps_steer.py

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

BLOCKS := benches/blocks/blocks.toml

blocks:
	signoff sim $(BLOCKS) qaf_trim --corner $(CORNER) --out build/blocks/qaf_trim
	signoff sim $(BLOCKS) vga --corner $(CORNER) --out build/blocks/vga
	signoff sim $(BLOCKS) unit_sigma --corner tt --samples 6 --out build/blocks/unit_sigma
	signoff sim $(BLOCKS) buf --corner $(CORNER) --out build/blocks/buf
	signoff sim $(BLOCKS) det_slope --corner $(CORNER) --out build/blocks/det_slope
	signoff sim $(BLOCKS) cmp_offset --corner tt --samples 8 --out build/blocks/cmp_offset

clean:
	rm -rf build
