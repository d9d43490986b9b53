# Phase shifter IP: tables, benches and sign-off.

SHELL := /bin/bash
CONFIG := signoff/vmps.toml
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
CORNER ?= tt

.PHONY: all phase tables test unit signoff blocks function p1db model flow layout crossings reach r16 calrecord calcross drift datasheet logic logic_sweep cases clean icarus

all: phase

# ICARUS
# The model, the logic bench and the function bench's d_cosim need Icarus Verilog 13 or newer,
# and d_cosim loads the runtime of the Icarus it was built with. A distribution may put an older
# one first on PATH, so the first iverilog of version 13 or newer is linked into build/tools with
# its own vvp, and build/tools goes first on PATH for every recipe.
ICARUS := $(shell for candidate in $$(type -ap iverilog); do \
  version=$$("$$candidate" -V 2>/dev/null | sed -n 's/^Icarus Verilog version \([0-9]*\)\..*/\1/p' | head -n 1); \
  if [ -n "$$version" ] && [ "$$version" -ge 13 ]; then echo "$$candidate"; break; fi; done)
export PATH := $(CURDIR)/build/tools:$(PATH)

icarus:
	@if [ -z "$(ICARUS)" ]; then \
	  echo "error: no Icarus Verilog 13 or newer on PATH; the model, the logic bench and the function bench need it" >&2; \
	  exit 1; fi
	@mkdir -p build/tools
	@ln -sf "$(ICARUS)" build/tools/iverilog
	@ln -sf "$$(dirname "$(ICARUS)")/vvp" build/tools/vvp
	@echo "Icarus Verilog: $(ICARUS)"

# The state table is printed even where a row is missed, and signoff's status is kept.
phase: tables layout icarus
	@signoff sim $(CONFIG) phase --corner $(CORNER) --samples 0 --out build/sim/phase_$(CORNER); \
	status=$$?; \
	grep -E '^(state|band) ' build/sim/phase_$(CORNER)/spec/phase/$(CORNER)/command.log; \
	exit $$status

function: tables layout icarus
	signoff sim $(CONFIG) function --corner $(CORNER) --samples 0 --out build/sim/function_$(CORNER)

model: tables layout icarus
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/sim/model_$(CORNER)

p1db: tables layout
	signoff sim $(CONFIG) p1db --corner tt --out build/sim/p1db_tt

flow: tables icarus
	signoff sim $(CONFIG) flow --out build/sim/flow

tables: codes/vmps_codes.csv rtl/vmps_codes.sv benches/p1db_codes.spice cells/vmps_steer.spice

cells/vmps_steer.spice: cells/gen/vmps_steer.py
	$(PYTHON) cells/gen/vmps_steer.py

codes/vmps_codes.csv rtl/vmps_codes.sv &: vmps/codes.py
	$(PYTHON) -m vmps.codes

benches/p1db_codes.spice: vmps/stimulus.py vmps/bench.py codes/vmps_codes.csv cells/vmps.spice | icarus
	$(PYTHON) -m vmps.stimulus

# LOGIC BENCH
# The cases' parameter files come from ideal blocks written out by vmps/cases.py.
cases:
	$(PYTHON) -m vmps.cases

logic: cases icarus
	$(PYTHON) benches/logic/run.py --work build/logic

# Clock counts and outcomes over a grid of nulls, outside CI.
logic_sweep: icarus
	$(PYTHON) benches/logic/sweep.py --work build/logic_sweep

test: tables layout icarus unit signoff

unit:
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON_EXE) layout/vmps_steer.py

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

BLOCKS := benches/blocks/blocks.toml

# The vga and unit_sigma benches probe steering devices by their schematic names.
blocks: tables layout
	signoff sim $(BLOCKS) qaf_trim --corner $(CORNER) --samples 0 --out build/blocks/qaf_trim
	signoff sim $(BLOCKS) reach --corner $(CORNER) --samples 0 --out build/blocks/reach
	signoff sim $(BLOCKS) vga_b0 --corner $(CORNER) --samples 0 --out build/blocks/vga_b0
	signoff sim $(BLOCKS) vga --corner $(CORNER) --samples 0 --schematic --out build/blocks/vga
	signoff sim $(BLOCKS) unit_sigma --corner tt --samples 6 -j 3 --schematic --out build/blocks/unit_sigma
	signoff sim $(BLOCKS) buf --corner $(CORNER) --samples 0 --out build/blocks/buf
	signoff sim $(BLOCKS) det_slope --corner $(CORNER) --samples 0 --out build/blocks/det_slope
	signoff sim $(BLOCKS) cmp_offset --corner $(CORNER) --samples 8 -j 3 --out build/blocks/cmp_offset
	signoff sim $(BLOCKS) cmp_decision --corner $(CORNER) --samples 0 --out build/blocks/cmp_decision
	signoff sim $(BLOCKS) powerup --corner $(CORNER) --samples 0 --out build/blocks/powerup

# RECORDS OUTSIDE CI
# Each block's shortest bench at the crossings, and the cost of the steering feeds'
# resistance, which capacitance-only extraction cannot see. Both write their tables to doc/.
# The vga bench probes steering devices by their schematic names, so it runs on the
# schematic array; its figures are DC levels and margins.
CROSSING_BENCHES := qaf_trim vga_b0 vga buf det_slope cmp_decision cmp_range dnl phase
CROSSING_CORNERS := ss_cold_lowres ss_hot_highres ff_hot_lowv ff_hot_lowv_lowres ff_cold_highres
JOBS ?= 3

crossings: tables layout icarus
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  echo "$$bench $$corner"; done; done | xargs -P $(JOBS) -n 2 sh -c \
	  'if [ $$0 = vga ]; then view=--schematic; else view=; fi; \
	   signoff sim benches/crossings/crossings.toml $$0 --corner $$1 --samples 0 $$view \
	   --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	$(PYTHON) -m vmps.records crossings build/crossings --commit "$$(git rev-parse --short HEAD)" \
	  > build/crossings/table.rst && mv build/crossings/table.rst doc/crossings.rst

# The QAF trims' reach and tables at the locked corners, the crossings and the coil corners
REACH_LOCKED := tt ss_hot ss_cold ff_cold
REACH_CROSSINGS := $(CROSSING_CORNERS) coil_low_ff_hot_lowv coil_high_ss_cold_lowres

reach: tables layout icarus
	@mkdir -p build/reach
	@{ for bench in reach qaf_trim; do \
	    for corner in $(REACH_LOCKED); do echo "$(BLOCKS) $$bench $$corner"; done; \
	    for corner in $(REACH_CROSSINGS); do echo "benches/crossings/crossings.toml $$bench $$corner"; done; \
	  done; } | xargs -P 2 -n 3 sh -c \
	  'signoff sim $$0 $$1 --corner $$2 --samples 0 --out build/reach/$$1_$$2 \
	   > build/reach/$$1_$$2.log 2>&1; echo "$$1 $$2 exit $$?"'

r16: tables layout icarus
	@mkdir -p build/r16
	$(PYTHON_EXE) layout/vmps_steer.py --feeds build/r16/vmps_steer.spice > build/r16/feeds.txt
	signoff sim signoff/steer.toml dnl --schematic --corner tt --samples 0 --out build/r16/dnl_without > build/r16/dnl_without.log 2>&1
	signoff sim benches/r16/steer_feeds.toml dnl --corner tt --samples 0 --out build/r16/dnl_with > build/r16/dnl_with.log 2>&1
	-signoff sim signoff/vmps.toml phase --schematic --corner tt --samples 0 --out build/r16/phase_without > build/r16/phase_without.log 2>&1
	-signoff sim benches/r16/vmps_feeds.toml phase --corner tt --samples 0 --out build/r16/phase_with > build/r16/phase_with.log 2>&1
	$(PYTHON) -m vmps.records r16 build/r16 > build/r16/table.rst && mv build/r16/table.rst doc/feed_resistance.rst

# The model's calibration on 100 mismatch samples at every locked corner. A run that
# fails or misses a row is kept and listed, so signoff's status is not checked here.
CAL_CORNERS ?= tt ss_hot ss_cold ff_cold
CAL_SAMPLES ?= 100
CAL_RECORD ?= doc/calibration_record.rst

calrecord: tables layout icarus
	@mkdir -p build/calrecord
	@for corner in $(CAL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples $(CAL_SAMPLES) -j $(JOBS) \
	  --out build/calrecord/$$corner > build/calrecord/$$corner.log 2>&1; \
	  echo "$$corner exit $$?"; done
	$(PYTHON) -m vmps.records cal build/calrecord --commit "$$(git rev-parse --short HEAD)" --samples $(CAL_SAMPLES) \
	  > build/calrecord/table.rst && mv build/calrecord/table.rst $(CAL_RECORD)

# The same calibration on 20 seeded samples at every crossing and coil corner, in one run
# whose jobs are the samples of all the corners.
CALCROSS_CORNERS ?= $(REACH_CROSSINGS)
CALCROSS_SAMPLES ?= 20
comma := ,
empty :=
space := $(empty) $(empty)

calcross: tables layout icarus
	@mkdir -p build/calcross
	-signoff sim benches/crossings/crossings.toml model --corner $(subst $(space),$(comma),$(strip $(CALCROSS_CORNERS))) \
	  --samples $(CALCROSS_SAMPLES) -j $(JOBS) --out build/calcross/run > build/calcross/run.log 2>&1
	$(PYTHON) -m vmps.records calcross build/calcross --commit "$$(git rev-parse --short HEAD)" --samples $(CALCROSS_SAMPLES) \
	  > build/calcross/table.rst && mv build/calcross/table.rst doc/crossing_calibration.rst

# The model calibrates at one temperature and the transistors run at another, at 1.7 V,
# for each process: the trims' drift with temperature, into doc/drift_record.rst.
DRIFT_CORNERS := tt_m40 tt_27 tt_125 ss_m40 ss_27 ss_125 ff_m40 ff_27 ff_125

drift: tables layout icarus
	@mkdir -p build/drift
	@for corner in $(DRIFT_CORNERS); do echo $$corner; done | xargs -P $(JOBS) -I{} sh -c \
	  'signoff sim benches/drift/drift.toml drift --corner {} --samples 0 --out build/drift/{} \
	   > build/drift/{}.log 2>&1; echo "{} exit $$?"'
	$(PYTHON) -m vmps.records drift build/drift --commit "$$(git rev-parse --short HEAD)" \
	  > build/drift/table.rst && mv build/drift/table.rst doc/drift_record.rst

# DATASHEET
# The results table and curves of doc/datasheet.md from a finished signoff run of
# signoff/vmps.toml, for example RUN=build/signoff/vmps RUN_NAME="CI run of commit abc1234".
RUN ?= build/signoff/vmps

datasheet:
	$(PYTHON) -m vmps.datasheet $(RUN) --name "$(RUN_NAME)"

clean:
	rm -rf build
