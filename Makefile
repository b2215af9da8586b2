# ============================================================================
# Makefile   CICRO build, benches and sign-off
# ============================================================================

PYTHON    ?= python3
SIGNOFF   ?= signoff
CONFIG    := signoff/cicro.toml
BUILD     := build
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

LEAVES    := cicro_bias cicro_ota cicro_divider cicro_pdsw
NETLISTS  := $(LEAVES:%=$(BUILD)/netlist/%.spice)

.PHONY: all build netlists seq fits sizing test signoff pending clean

# ----------------------------------------------------------------------------
# Main bench
# ----------------------------------------------------------------------------

all: build
	$(SIGNOFF) sim $(CONFIG) wake --corner tt

build: netlists seq

# ----------------------------------------------------------------------------
# Netlists from the xschem leaves
# ----------------------------------------------------------------------------
# xschem wants a writable ~/.xschem, so it gets a home of its own under build/.

netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/netlist $(BUILD)/home/.xschem
	HOME=$(CURDIR)/$(BUILD)/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/netlist $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	@echo "---- signoff/pending ----"
	@cat signoff/pending

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
