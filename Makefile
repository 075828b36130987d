CORNER ?= tt
VDD ?=
TEMP ?=
# simulations at once: one a core, and no more than the free memory holds with the three bank runs at 5.6 GB each
# and every other run under 1.5 GB
BANK_RUN_MB := 5600
OTHER_RUN_MB := 1500
JOBS ?= $(shell awk -v cores=$$(nproc) -v bank=$(BANK_RUN_MB) -v other=$(OTHER_RUN_MB) \
	'/^MemAvailable/ { free = $$2 / 1024; jobs = free >= 3 * bank ? 3 + int((free - 3 * bank) / other) : int(free / bank); \
	print (jobs > cores ? cores : jobs < 1 ? 1 : jobs) }' /proc/meminfo)
PYTHON ?= python3
CONFIG := signoff/tcam.toml
SEGMENT_CONFIG := signoff/ml_segment.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_LAYOUT ?= $(or $(PYTHON_EXE),python3)

ifeq ($(CORNER),tt)
VDD_DEFAULT := 1.8
TEMP_DEFAULT := 27
else ifeq ($(CORNER),ss)
VDD_DEFAULT := 1.62
TEMP_DEFAULT := -40
else ifeq ($(CORNER),ff)
VDD_DEFAULT := 1.98
TEMP_DEFAULT := 85
endif
AT := --at vdd=$(or $(VDD),$(VDD_DEFAULT)) --at temp=$(or $(TEMP),$(TEMP_DEFAULT))

COSIM := build/cosim/bank_host.vvp
LEVELS := cells/tcam_row.sp cells/tcam_array.sp cells/tcam_bank.sp benches/bank_start.inc benches/bank_io.inc benches/critical_row_rows.inc

LAYOUT := build/layout/ml_segment.gds
TILE := build/layout/ml_tile.gds

.PHONY: all build levels check-levels layout drc lvs pex segment layout-png sim mc cell latch-hold model crossings output-window logic flow unit test datasheet clean

all: build

build: $(COSIM) levels layout

$(COSIM): rtl/tcam_ctrl.sv benches/bank_host.sv $(wildcard tests/cases/*)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -DCASES_DIR=\"$(CURDIR)/tests/cases\" -s bank_host rtl/tcam_ctrl.sv benches/bank_host.sv

levels:
	$(PYTHON) -m tcam.netlist

check-levels: levels
	git diff --exit-code -- $(LEVELS)

layout: $(LAYOUT) $(TILE)

$(LAYOUT): layout/ml_segment.tcl layout/tcam_cell.tcl layout/paint.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ml_segment.tcl </dev/null

$(TILE): $(LAYOUT) layout/ml_tile.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ml_tile.tcl </dev/null

drc: layout
	signoff run $(SEGMENT_CONFIG) --only drc

lvs: layout
	signoff run $(SEGMENT_CONFIG) --only lvs

pex: layout
	signoff run $(SEGMENT_CONFIG) --only pex
	signoff extract $(SEGMENT_CONFIG) ml_segment

segment: layout
	signoff sim $(SEGMENT_CONFIG) segment --corner $(CORNER) --out build/signoff/segment-$(CORNER)

layout-png: layout
	$(PYTHON_LAYOUT) doc/plot_layout.py $(LAYOUT) ml_segment doc/ml_segment_layout.png
	$(PYTHON_LAYOUT) doc/plot_layout.py $(TILE) ml_tile doc/ml_tile_layout.png

sim: build
	signoff sim $(CONFIG) bank --corner $(CORNER) $(AT) --out build/signoff/sim-$(CORNER)

mc: build
	signoff sim $(CONFIG) critical_row --corner $(CORNER) --out build/signoff/mc-$(CORNER)

cell:
	signoff sim $(CONFIG) cell --corner $(CORNER) --out build/signoff/cell-$(CORNER)

latch-hold:
	signoff sim $(CONFIG) latch_hold --corner $(CORNER) --out build/signoff/latch-hold-$(CORNER)

model: layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model-$(CORNER)

CROSSINGS := ss,ff_low_supply,sf,fs,ss_passives_low,ff_passives_high

crossings: layout
	signoff sim benches/crossings.toml cell critical_row latch_hold --corner $(CROSSINGS) --samples 0 -j 3 --out build/signoff/crossings
	signoff sim benches/segment_crossings.toml segment --corner $(CROSSINGS) -j 3 --out build/signoff/segment-crossings
	signoff sim benches/crossings.toml model --corner $(CROSSINGS) -j 3 --out build/signoff/model-crossings

# the logic's hold is timed at its fast and cold library, where the bank's outputs also change soonest
output-window: build
	signoff sim $(CONFIG) bank --corner ff --at vdd=1.98 --at temp=-40 --out build/signoff/output-window

logic:
	$(PYTHON) -m tcam.logic_bench build/logic

flow:
	bash flow/run.sh build/flow

unit:
	$(PYTHON) -m pytest -q tests

test: build check-levels unit
	@echo "simulations at once: $(JOBS)"
	signoff run $(SEGMENT_CONFIG) -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending

datasheet:
	$(PYTHON) doc/make_datasheet.py build/signoff doc

clean:
	rm -rf build
