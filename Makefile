# ============================================================================
# Makefile   CICRO build, benches and sign-off
# ============================================================================

PYTHON    ?= python3
SIGNOFF   ?= signoff
CONFIG    := signoff/cicro.toml
BUILD     := build
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

LEAVES    := cicro_bias cicro_ota cicro_divider cicro_trim cicro_pdsw cicro_uvlo
NETLISTS  := $(LEAVES:%=$(BUILD)/netlist/%.spice)

# each drawn block's own sign-off configuration
BLOCK_CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/cicro_*.toml)))

.PHONY: all build netlists layout layout-png seq seq-bench flow fits sizing powerup-slow crossings model-sweeps datasheet-tables datasheet-plots test pending clean

# ----------------------------------------------------------------------------
# Main bench
# ----------------------------------------------------------------------------

all: build
	$(SIGNOFF) sim $(CONFIG) wake --corner tt

build: netlists seq layout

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
# Layouts
# ----------------------------------------------------------------------------
# One Magic script a drawn block under layout/, each writing the GDS that
# LAYOUT_GDS names (OTA_GDS for the OTA's script).

MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN     := $(patsubst layout/%.tcl,%,$(wildcard layout/cicro_*.tcl))
GDS       := $(DRAWN:%=$(BUILD)/layout/%.gds)

layout: $(GDS)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	@rm -f $@
	OTA_GDS=$@ LAYOUT_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/$*.log 2>&1 \
	    || { tail -20 $(BUILD)/layout/$*.log; exit 1; }
	@test -s $@ || { echo "no GDS written, see $(BUILD)/layout/$*.log"; exit 1; }

# The picture in doc/ is committed, so it is remade on request only. Its
# name carries the revision that drew it, and it replaces the one before.
PICTURED  := $(filter $(DRAWN),cicro_ota cicro_bias cicro_divider cicro_trim cicro_pdsw cicro_uvlo)
LAYOUT_REV = $(shell git rev-parse --short HEAD)

layout-png: $(PICTURED:%=$(BUILD)/layout/%.gds) tools/plot_layout.py
	rm -f doc/cicro_layout_*.png
	$${PYTHON_EXE:-$(PYTHON)} tools/plot_layout.py $(PICTURED:%=$(BUILD)/layout/%.gds) doc/cicro_layout_$(LAYOUT_REV).png

# ----------------------------------------------------------------------------
# Sequencer, routed on sky130_fd_sc_hd
# ----------------------------------------------------------------------------
# The transistor-level benches simulate the routed block, clock tree and
# buffers included, so `seq` runs the stock flow once (about a minute and a
# half). Its netlist is kept under build/seq, because every flow run starts
# by clearing build/flow.

ROUTED    := $(BUILD)/flow/results/sky130hd/cicro_seq/base/6_final.v
SEQ_DEPS  := rtl/cicro_seq.sv syn/cicro_seq.tcl flow/config.mk flow/constraint.sdc \
             flow/run_flow.sh tools/seq_to_spice.py

seq: $(BUILD)/netlist/cicro_seq.spice

$(BUILD)/netlist/cicro_seq.spice: $(SEQ_DEPS)
	flow/run_flow.sh
	@mkdir -p $(BUILD)/seq $(BUILD)/netlist
	cp $(ROUTED) $(BUILD)/seq/cicro_seq_routed.v
	$(PYTHON) tools/seq_to_spice.py $(BUILD)/seq/cicro_seq_routed.v $@

seq-bench:
	$(PYTHON) tools/run_seq_bench.py

flow:
	flow/run_flow.sh

# ----------------------------------------------------------------------------
# Device fits and OTA sizing
# ----------------------------------------------------------------------------

fits:
	$(PYTHON) tools/fit_devices.py

sizing:
	$(PYTHON) tools/size_ota.py tests/cases/ota_spec.json -o sizing/ota_sizes.json

# ----------------------------------------------------------------------------
# Long runs, all corners
# ----------------------------------------------------------------------------

powerup-slow: build
	$(SIGNOFF) sim $(CONFIG) powerup_slow --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out $(BUILD)/powerup_slow

# Passives against transistors, and fast and hot at 1.62 V. The corners are
# in benches/crossings.toml, beside the configuration that they extend.
CROSSINGS := ss_cold_rclow,ss_hot_rclow,ff_cold_rchigh,ff_hot_rchigh,ff_hot_lowvdd

crossings: build
	$(SIGNOFF) sim benches/crossings.toml noise loop error psrr psrr_wide supply_step_core startup wake supply powerdown \
	    --corner $(CROSSINGS) -j 6 --out $(BUILD)/crossings
	$(SIGNOFF) sim benches/crossings.toml bias_iref pdsw_leakage uvlo_trip \
	    --corner $(CROSSINGS),sf_cold_rclow,fs_cold_rclow -j 6 --out $(BUILD)/crossings_blocks

# The model at every corner: its noise spectrum against the buffer's, its
# output error before and after trim from 100 mismatch samples of the
# blocks against 30 seeds of the error and trim benches, and its phase
# margin over RC loads. The plots in doc/plots/ are committed, so they are
# remade on request only.
SWEEPS    := $(BUILD)/model_sweeps
SAMPLES   := 100

model-sweeps: build
	@mkdir -p $(SWEEPS)
	for corner in tt ss_cold ss_hot ff_hot; do \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner -j 1 --out $(SWEEPS)/model_$$corner > $(SWEEPS)/model_$$corner.log || exit 1; \
	    $(SIGNOFF) sim $(CONFIG) model_blocks --corner $$corner --samples $(SAMPLES) -j 2 \
	        --out $(SWEEPS)/blocks_$$corner > $(SWEEPS)/blocks_$$corner.log || exit 1; \
	    $(SIGNOFF) sim $(CONFIG) error --corner $$corner --samples 30 -j 2 \
	        --out $(SWEEPS)/error_$$corner > $(SWEEPS)/error_$$corner.log || exit 1; \
	    $(SIGNOFF) sim $(CONFIG) trim --corner $$corner --samples 30 -j 2 \
	        --out $(SWEEPS)/trim_$$corner > $(SWEEPS)/trim_$$corner.log || exit 1; \
	done
	$(PYTHON) model/sweeps.py $(SWEEPS) --plots doc/plots --run-name "make model-sweeps, $(SAMPLES) block samples a corner"

# ----------------------------------------------------------------------------
# Datasheet tables
# ----------------------------------------------------------------------------
# From the values of a whole `signoff run` of both configurations, for
# example make datasheet-tables REVISION=$$(git rev-parse --short HEAD)

BLOCK_NAMES      := $(patsubst signoff/%.toml,%,$(BLOCK_CONFIGS))
DATASHEET_VALUES := $(BUILD)/signoff/cicro/spec/values.csv $(BLOCK_NAMES:%=$(BUILD)/signoff/%/spec/values.csv)
DATASHEET_REPORT := $(BLOCK_NAMES:%=--report $(BUILD)/signoff/%/report.json)

datasheet-tables:
	@test -n "$(REVISION)" || { echo "give the revision of the sign-off run: make datasheet-tables REVISION=..."; exit 1; }
	$(PYTHON) tools/datasheet_tables.py $(DATASHEET_VALUES) --revision $(REVISION) $(DATASHEET_REPORT) \
	    --readme README.md

# The curves, each from its own run of this revision (about 15 minutes)
DS_REVISION = $(shell git rev-parse --short HEAD)
DS_CORNERS  := tt,ss_cold,ss_hot,ff_hot
DS_PLOT      = $(PYTHON) tools/plot_datasheet.py

datasheet-plots: build
	$(SIGNOFF) sim $(CONFIG) noise psrr_wide --corner $(DS_CORNERS) -j 6 --out $(BUILD)/ds_small
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --at cload=2p,10p -j 2 --out $(BUILD)/ds_loop_tt
	$(SIGNOFF) sim $(CONFIG) error --corner tt --samples 30 -j 6 --out $(BUILD)/ds_error_tt
	$(SIGNOFF) sim $(CONFIG) wake wake_pd supply_step --corner tt -j 3 --out $(BUILD)/ds_tran_tt
	$(SIGNOFF) sim $(CONFIG) brownout --corner tt -j 1 --out $(BUILD)/ds_brownout_tt
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 30 --at drift=1 -j 6 --out $(BUILD)/ds_trim_tt
	$(DS_PLOT) noise $(BUILD)/ds_small $(DS_REVISION) doc/plots/noise.png
	$(DS_PLOT) psrr $(BUILD)/ds_small $(DS_REVISION) doc/plots/psrr.png
	$(DS_PLOT) loop $(BUILD)/ds_loop_tt $(DS_REVISION) doc/plots/loop.png
	$(DS_PLOT) error $(BUILD)/ds_error_tt $(DS_REVISION) doc/plots/error.png
	$(DS_PLOT) wake $(BUILD)/ds_tran_tt $(DS_REVISION) doc/plots/wake.png
	$(DS_PLOT) wake_pd $(BUILD)/ds_tran_tt $(DS_REVISION) doc/plots/wake_pd.png
	$(DS_PLOT) brownout $(BUILD)/ds_brownout_tt $(DS_REVISION) doc/plots/brownout.png
	$(DS_PLOT) supply_step $(BUILD)/ds_tran_tt $(DS_REVISION) doc/plots/supply_step.png
	$(DS_PLOT) trim $(BUILD)/ds_trim_tt $(DS_REVISION) doc/plots/trim.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
# Each drawn block's own configuration first, then the buffer's.

test: build
	$(PYTHON) -m pytest -q tests
	for config in $(BLOCK_CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	$(SIGNOFF) run $(CONFIG)
	@echo "---- signoff/pending ----"
	@cat signoff/pending

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
