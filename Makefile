# batteryref: build, main job and tests.
#   make sim       the whole circuit at the typical corner, sc_amp as drawn and extracted: held VREF,
#                  ready time, supply current (make sim-schematic: every block on its schematic)
#   make test      the project's tests (Python measurements, the sequencer's logic benches)
#   make signoff   the sign-off, whole (minutes; CI runs it)
#   make crossings each block's shortest bench at the crossings of the corners (outside CI)
#   make layout    the drawn blocks' GDS and .mag from their Magic scripts (build/layout/)
CORNER ?= tt
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python3
# The benches that the sign-off runs call python3: the environment's comes first on PATH.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all sim sim-schematic test signoff crossings rtl venv layout clean

all: rtl venv

# Python with what the project imports, in build/venv.
venv: $(VENV)/done

$(VENV)/done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check pytest numpy matplotlib
	touch $@

rtl: $(BUILD)/rtl/sequencer.vvp

# The sequencer compiled for ngspice's d_cosim (Icarus through ivlng).
$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# The sign-off's own deck of the held bench, at one corner and with no mismatch samples.
sim: rtl venv layout
	signoff sim signoff/batteryref.toml held --corner $(CORNER) --samples 0 -j 1 --out $(BUILD)/sim/held_$(CORNER)

sim-schematic: rtl venv
	$(PYTHON) -m batteryref.sim held --corner $(CORNER)

test: rtl venv
	$(PYTHON) -m pytest -q tests
	sh scripts/logic_reset.sh

signoff: rtl venv
	signoff run signoff/batteryref.toml

# Each block's shortest bench at the crossings; writes doc/crossings.md.
crossings: rtl venv
	$(PYTHON) -m batteryref.crossings

# Layouts, one Magic Tcl script a block from the kit's generators; cap_array reads its map from the netlist.
layout: build/layout/opamp.gds build/layout/sc_switches.gds build/layout/cap_array.gds build/layout/sc_amp.gds

build/layout/%.gds: layout/%.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null

build/layout/cap_array.gds: spice/cap_array.spice

# sc_amp places the three leaves as their GDS holds them.
build/layout/sc_amp.gds: build/layout/opamp.gds build/layout/sc_switches.gds build/layout/cap_array.gds

# Generated test input: the raw files of tests/cases/held_wave.sp.
tests/cases/held_wave.raw: tests/cases/held_wave.sp
	cd tests/cases && ngspice -b held_wave.sp >/dev/null

clean:
	rm -rf $(BUILD)
