PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

.PHONY: all setup rtl unit rtl-test test loop loop-whole divider logic logic-synth clean

all: rtl

# python packages that the benches, plots and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

rtl: $(BUILD)/rtl/mash_tb.vvp

$(BUILD)/rtl/mash_tb.vvp: rtl/mash.sv tb/mash_tb.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ rtl/mash.sv tb/mash_tb.sv

unit: setup
	$(PYTHON) -m pytest -q tests

rtl-test: $(BUILD)/rtl/mash_tb.vvp
	cd $(BUILD)/rtl && vvp -n mash_tb.vvp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the whole sign-off, every configuration in signoff/; a failed one fails the target after the others ran
test: setup rtl logic-synth unit rtl-test
	@failed=""; for config in $(CONFIGS); do $(SIGNOFF) run $$config || failed="$$failed $$config"; done; \
	if [ -n "$$failed" ]; then echo "sign-off failed:$$failed"; exit 1; fi

# the loop bench at the typical corner: the settling run (fitted oscillator and divider, transistor pfd, pump,
# filter and bias) and ten reference cycles of the whole transistor loop in lock, with the lock transient
loop: setup
	$(SIGNOFF) sim signoff/soalo.toml loop --corner tt
	$(PYTHON) doc/plots/lock_transient.py $(BUILD)/signoff/soalo.sim.loop/spec/loop/tt/settle.txt $(BUILD)/lock_transient.png

# the single transistor run through settling and the window, about 3 CPU-hours at tt; its printout is recorded
loop-whole:
	mkdir -p benches/results
	$(SIGNOFF) sim signoff/soalo.toml loop_whole --corner tt | tee benches/results/loop_whole_tt.txt
	$(PYTHON) doc/plots/lock_transient.py $(BUILD)/signoff/soalo.sim.loop_whole/spec/loop_whole/tt/loop.txt doc/plots/lock_transient.png

SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_RTL := rtl/mash.sv rtl/divider_counter.sv rtl/band_search.sv rtl/gain_trim.sv rtl/lock_detect.sv \
             rtl/registers.sv rtl/sequencer.sv rtl/soalo_logic.sv

# synthesis of the logic top on the typical Liberty, with its cell count and area
logic-synth:
	mkdir -p $(BUILD)/logic/synth
	yosys -q -p "read_slang $(LOGIC_RTL) --top soalo_logic; synth -top soalo_logic; dfflibmap -liberty $(SKY130_HD_LIB); abc -liberty $(SKY130_HD_LIB); opt_clean; tee -o $(BUILD)/logic/synth/stat.txt stat -liberty $(SKY130_HD_LIB)"
	grep -E "cells|Chip area" $(BUILD)/logic/synth/stat.txt

logic:
	$(SIGNOFF) sim signoff/soalo.toml logic --corner tt

divider:
	$(SIGNOFF) sim signoff/soalo.toml divider --corner tt

clean:
	rm -rf $(BUILD)
