PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

.PHONY: all rtl unit rtl-test test loop divider plots clean

all: rtl

rtl: $(BUILD)/rtl/mash_tb.vvp

$(BUILD)/rtl/mash_tb.vvp: rtl/mash.sv tb/mash_tb.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ rtl/mash.sv tb/mash_tb.sv

unit:
	$(PYTHON) -m pytest -q tests

rtl-test: $(BUILD)/rtl/mash_tb.vvp
	cd $(BUILD)/rtl && vvp -n mash_tb.vvp

# the whole sign-off, every configuration in signoff/
test: rtl unit rtl-test
	$(SIGNOFF) run signoff/soalo.toml

# closed loop on transistors at the typical corner, with its lock-transient plot
loop:
	$(SIGNOFF) sim signoff/soalo.toml loop --corner tt
	$(PYTHON) doc/plots/lock_transient.py $(BUILD)/signoff/soalo/spec/loop/tt/waves.txt doc/plots/lock_transient.png

divider:
	$(SIGNOFF) sim signoff/soalo.toml divider --corner tt

clean:
	rm -rf $(BUILD)
