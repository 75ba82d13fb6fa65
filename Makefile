# ============================================================================
# Makefile  build, netlist and sign-off of cbsram16x16
# ============================================================================

XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM    := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
BUILD     := build
SCHEMATIC := $(wildcard schematics/*.sch)
NETLISTS  := $(patsubst schematics/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATIC))
RTL       := $(wildcard rtl/*.sv)
PROGRAMS  := $(wildcard benches/programs/*.txt)
STIMULI   := $(patsubst benches/programs/%.txt,$(BUILD)/stimulus/%.spice,$(PROGRAMS))

.PHONY: all netlists logic flow stimulus macro layout plot-layout check rules write-read march test signoff sweep clean

all: netlists logic flow stimulus macro layout

# ---------------------------------------------------------------------------
# Leaf netlists from the xschem schematics
# ---------------------------------------------------------------------------

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: schematics/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd $(@D) && $(XSCHEM) -o . -N $*.spice $(abspath $<) > $*.log 2>&1
	@grep -q '^\*\*\.subckt $*' $@ || { echo "xschem gave no netlist for $*"; exit 1; }

# ---------------------------------------------------------------------------
# Sequencer and input register, synthesised to sg13g2 cells
# ---------------------------------------------------------------------------

logic: $(BUILD)/logic/cb_logic.spice $(BUILD)/logic/cb_inreg.spice

$(BUILD)/logic/cb_logic.v $(BUILD)/logic/cb_inreg.v &: $(RTL) synth/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(BUILD)/logic/yosys.log -c synth/synth.tcl

$(BUILD)/logic/%.spice: $(BUILD)/logic/%.v synth/to_spice.tcl
	tclsh synth/to_spice.tcl $* $< $@

# ---------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------

# ORFS places and routes the Yosys netlist of cb_logic, one stage at a time
# on FLOW_CORES threads. Each run starts from an empty work folder, as ORFS
# does not see a change of its configuration. The macro takes cb_logic from
# the routed netlist with the cells that the flow added; the fill cells have
# no devices and are left out of it.
FLOW_WORK    := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/cb_logic/base
FLOW_CORES   ?= 2
FLOW_INPUTS  := flow/config.mk flow/cb_logic.sdc flow/tracks.tcl flow/clock.tcl flow/corners.tcl

flow: $(FLOW_RESULTS)/6_final.v

$(FLOW_RESULTS)/6_final.v: $(BUILD)/logic/cb_logic.v $(FLOW_INPUTS)
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK)) \
	    NUM_CORES=$(FLOW_CORES) > $(FLOW_WORK)/flow.log 2>&1 || { tail -20 $(FLOW_WORK)/flow.log; exit 1; }
	@test -s $@ || { echo "the flow wrote no $@: see $(FLOW_WORK)/flow.log"; exit 1; }

$(BUILD)/logic/cb_logic.spice: $(FLOW_RESULTS)/6_final.v synth/to_spice.tcl
	tclsh synth/to_spice.tcl cb_logic $< $@

# ---------------------------------------------------------------------------
# Bench stimulus and the generated top level
# ---------------------------------------------------------------------------

stimulus: $(STIMULI)

$(BUILD)/stimulus/%.spice: benches/programs/%.txt scripts/stimulus.tcl
	@mkdir -p $(@D)
	tclsh scripts/stimulus.tcl $< $@

# The typed-out levels are committed beside their generators; this fails
# when a committed copy differs from what its generator writes.
macro: $(BUILD)/macro/cbsram16x16.spice $(BUILD)/column/cb_column.spice
	cmp $(BUILD)/macro/cbsram16x16.spice spice/cbsram16x16.spice || { echo "spice/cbsram16x16.spice is stale: rerun scripts/macro.tcl"; exit 1; }
	cmp $(BUILD)/column/cb_column.spice spice/cb_column.spice || { echo "spice/cb_column.spice is stale: rerun scripts/column.tcl"; exit 1; }
	cmp $(BUILD)/column/cb_column_conv.spice spice/cb_column_conv.spice || { echo "spice/cb_column_conv.spice is stale: rerun scripts/column.tcl"; exit 1; }

$(BUILD)/column/cb_column.spice: scripts/column.tcl
	@mkdir -p $(@D)
	tclsh scripts/column.tcl $(@D)

$(BUILD)/macro/cbsram16x16.spice: scripts/macro.tcl
	@mkdir -p $(@D)
	tclsh scripts/macro.tcl $@

# ---------------------------------------------------------------------------
# Drawn column and its own rule check
# ---------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/cb_column.gds $(BUILD)/layout/cb_railgen.gds

# Magic leaves an old GDS in place when the script stops, so it is removed first.
$(BUILD)/layout/cb_column.gds $(BUILD)/layout/cb_railgen.gds &: layout/cb_column.tcl
	@mkdir -p $(@D)
	rm -f $(BUILD)/layout/cb_column.gds $(BUILD)/layout/cb_railgen.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/magic.log 2>&1
	@for gds in $(BUILD)/layout/cb_column.gds $(BUILD)/layout/cb_railgen.gds; do \
	    test -s $$gds || { echo "magic wrote no $$gds: see $(@D)/magic.log"; exit 1; }; done

# The picture is committed, so it is remade by hand after a layout change.
plot-layout: $(BUILD)/layout/cb_column.gds $(BUILD)/layout/cb_railgen.gds
	$(PYTHON_EXE) layout/plot.py

rules: $(BUILD)/layout/cb_column.gds $(BUILD)/layout/cb_railgen.gds layout/rules.tcl layout/rules.drc
	tclsh layout/rules.tcl $(BUILD)/layout/cb_column.gds $(BUILD)/layout/rules.txt
	tclsh layout/rules.tcl $(BUILD)/layout/cb_railgen.gds $(BUILD)/layout/rules_railgen.txt

# ---------------------------------------------------------------------------
# Sign-off and longer sweeps
# ---------------------------------------------------------------------------

check: stimulus
	tclsh tests/stimulus.test
	tclsh tests/butterfly.test
	tclsh tests/rules.test
	tclsh tests/flow.test

# A few words through the whole macro at tt in a few minutes; the march at
# tt alone takes most of an hour.
write-read: all
	signoff sim tests/words.toml words --corner tt --samples 0

march: all
	signoff sim signoff/sram.toml march --corner tt --samples 0

# The build runs on every core. The unit tests then run beside the sign-off,
# since the rule check's known answers take minutes of KLayout on one core.
JOBS := $(shell nproc)

test:
	$(MAKE) -j$(JOBS) all
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	$(MAKE) -j3 check rules signoff

signoff: all
	signoff run signoff/column.toml
	signoff run signoff/sram.toml

sweep: all
	tclsh scripts/sweep.tcl

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------------------
# Conventional variant and datasheet plots, outside CI
# ---------------------------------------------------------------------------

.PHONY: conventional plots

CONVENTIONAL_OUT ?= $(BUILD)/signoff/conventional
ACCESS_VALUES    ?= $(BUILD)/signoff/sram/spec/values.csv
SLEEP_OUT        ?= $(BUILD)/sleep_temperature

$(BUILD)/macro/cbsram16x16_conv.spice: scripts/macro.tcl
	@mkdir -p $(@D)
	tclsh scripts/macro.tcl -conventional $@

conventional: netlists logic stimulus macro $(BUILD)/macro/cbsram16x16_conv.spice
	tclsh scripts/conventional.tcl $(BUILD)/conventional
	signoff sim -j 3 --out $(CONVENTIONAL_OUT) --samples 0 --corner tt,ss_cold,ff_hot,sf_cold,fs_hot \
	    tests/conventional.toml access power

# The model bench at every corner on the product and on a copy whose
# wordline drivers are slowed by a test patch; the table compares how the
# model's access and the macro's move.
WORDLINE_OUT := $(abspath $(BUILD)/wordline)

.PHONY: wordline-check

wordline-check: all
	rm -rf $(WORDLINE_OUT)
	@mkdir -p $(WORDLINE_OUT)/copy
	rsync -a --exclude build --exclude .git ./ $(WORDLINE_OUT)/copy/
	cd $(WORDLINE_OUT)/copy && patch -p1 < tests/cases/wordline_slow.patch
	$(MAKE) -C $(WORDLINE_OUT)/copy -j$(JOBS) all > $(WORDLINE_OUT)/copy.log 2>&1 || { tail -20 $(WORDLINE_OUT)/copy.log; exit 1; }
	signoff sim -j 5 --out $(WORDLINE_OUT)/base --samples 0 --corner tt,ss_cold,ff_hot,sf_cold,fs_hot \
	    signoff/sram.toml model
	cd $(WORDLINE_OUT)/copy && signoff sim -j 5 --out $(WORDLINE_OUT)/slow --samples 0 \
	    --corner tt,ss_cold,ff_hot,sf_cold,fs_hot signoff/sram.toml model
	tclsh scripts/wordline_check.tcl $(WORDLINE_OUT)/base $(WORDLINE_OUT)/slow

# ACCESS_RUN names the run that left ACCESS_VALUES and its netlist, for the
# plot's title; it has no default.
plots: sweep
	tclsh scripts/plot_access.tcl $(ACCESS_VALUES) "$(ACCESS_RUN)"
	tclsh scripts/plot_sleep.tcl $(SLEEP_OUT)
