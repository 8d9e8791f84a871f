# =============================================================================
# Makefile -- build, simulate and sign off the Hilweigh macro
# =============================================================================

PYTHON  ?= python3
BUILD   := build
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)
RTL     := rtl/hilweigh_sequencer.sv
VVP     := $(BUILD)/rtl/sequencer.vvp

.PHONY: all rtl layout test check sim clean

all: rtl layout

# -----------------------------------------------------------------------------
# Sequencer for the transistor runs
# -----------------------------------------------------------------------------

rtl: $(VVP)

$(VVP): $(RTL) benches/sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# -----------------------------------------------------------------------------
# Drawn DAC
# -----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := $(BUILD)/layout/hilweigh_cdac.gds

layout: $(LAYOUT)

$(LAYOUT): layout/hilweigh_cdac.tcl
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/magic.log 2>&1 < /dev/null
	@test -f $@ || { tail -20 $(BUILD)/layout/magic.log; exit 1; }

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check: rtl layout test
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# Converts the default sine at typical on transistors and prints its figures.
sim: rtl
	signoff sim signoff/hilweigh.toml sine_tt --corner tt

clean:
	rm -rf $(BUILD)
