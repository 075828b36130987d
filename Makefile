CORNER ?= tt
VDD ?=
TEMP ?=
JOBS ?= 5
PYTHON ?= python3
CONFIG := signoff/tcam.toml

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

.PHONY: all build levels check-levels sim mc cell crossings unit test clean

all: build

build: $(COSIM) levels

$(COSIM): rtl/tcam_ctrl.sv benches/bank_host.sv $(wildcard tests/cases/*)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -DCASES_DIR=\"$(CURDIR)/tests/cases\" -s bank_host rtl/tcam_ctrl.sv benches/bank_host.sv

levels:
	$(PYTHON) -m tcam.netlist

check-levels: levels
	git diff --exit-code -- $(LEVELS)

sim: build
	signoff sim $(CONFIG) bank --corner $(CORNER) $(AT) --out build/signoff/sim-$(CORNER)

mc: build
	signoff sim $(CONFIG) critical_row --corner $(CORNER) --out build/signoff/mc-$(CORNER)

cell:
	signoff sim $(CONFIG) cell --corner $(CORNER) --out build/signoff/cell-$(CORNER)

CROSSINGS := ss,ff_low_supply,sf,fs,ss_passives_low,ff_passives_high

crossings:
	signoff sim benches/crossings.toml cell critical_row --corner $(CROSSINGS) --samples 0 -j 3 --out build/signoff/crossings

unit:
	$(PYTHON) -m pytest -q tests

test: build check-levels unit
	signoff run $(CONFIG) -j $(JOBS)
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build
