CELLS := PGEN_DE DFFCD_1 DFFEPDCO_1 INV_1 TAP
BUILD := $(CURDIR)/build
MAGIC := magic -dnull -noconsole -rcfile $(CURDIR)/tech/flick.magicrc
export PDK := ihp-sg13g2

TECH := tech/flick.magicrc tech/template.tcl tech/devices.tcl
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)

.PHONY: all cells layouts extract lib views block signoff pgen-check test tests clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: signoff

cells:
	@start=$$(date +%s); $(MAKE) --no-print-directory layouts && \
	tclsh tech/pin_access.tcl $(CELLS:%=$(BUILD)/lef/%.lef) && \
	echo "step cells: $$(( $$(date +%s) - start )) s"

layouts: $(GDS) $(BUILD)/gds/TEMPLATE_PROBE.gds $(BUILD)/lef/flick_site.lef

# one run folder a cell, so parallel jobs never share one
$(GDS): $(BUILD)/gds/%.gds: cells/$$*/$$*.tcl $(TECH)
	@rm -rf $(BUILD)/cells/$* && mkdir -p $(BUILD)/cells/$* $(BUILD)/gds $(BUILD)/lef
	@cd $(BUILD)/cells/$* && FLICK_GDS=$(BUILD)/gds FLICK_LEF=$(BUILD)/lef \
	  $(MAGIC) $(CURDIR)/cells/$*/$*.tcl </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q "^layout written: $*$$" $(BUILD)/cells/$*/magic.log || { tail -20 $(BUILD)/cells/$*/magic.log; exit 1; }
	@echo "layout $*"

$(BUILD)/gds/TEMPLATE_PROBE.gds: tech/template_probe.tcl $(TECH)
	@rm -rf $(BUILD)/cells/TEMPLATE_PROBE && mkdir -p $(BUILD)/cells/TEMPLATE_PROBE $(BUILD)/gds
	@cd $(BUILD)/cells/TEMPLATE_PROBE && FLICK_GDS=$(BUILD)/gds \
	  $(MAGIC) $(CURDIR)/tech/template_probe.tcl </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q "^layout written: TEMPLATE_PROBE$$" $(BUILD)/cells/TEMPLATE_PROBE/magic.log || { tail -20 $(BUILD)/cells/TEMPLATE_PROBE/magic.log; exit 1; }
	@echo "layout TEMPLATE_PROBE"

$(BUILD)/lef/flick_site.lef: tech/site_lef.tcl tech/template.tcl
	@mkdir -p $(BUILD)/lef
	tclsh tech/site_lef.tcl $@

extract: cells
	@start=$$(date +%s); signoff extract signoff/flick.toml && \
	echo "step extract: $$(( $$(date +%s) - start )) s"

# Liberty at every corner of the specification, from the extracted netlists
lib: extract
	@start=$$(date +%s); rm -rf $(BUILD)/lib $(BUILD)/char && \
	tclsh char/char.tcl signoff/flick.limits.toml $(BUILD)/extracted lef $(BUILD)/lib $(BUILD)/char && \
	echo "step lib: $$(( $$(date +%s) - start )) s"

# Verilog models with specify blocks from the typical Liberty
views: lib
	@start=$$(date +%s); rm -rf $(BUILD)/verilog && \
	tclsh char/verilog.tcl $(BUILD)/lib/flick_typ_1p20V_25C.lib $(BUILD)/verilog && \
	echo "step views: $$(( $$(date +%s) - start )) s"

# the first routed block, from the committed LEF and Liberty and the cells' GDS
block: cells
	@start=$$(date +%s); rm -rf $(BUILD)/block && mkdir -p $(BUILD)/block && \
	{ openroad -exit -no_init block/flow.tcl >$(BUILD)/block/flow.log 2>&1 || { tail -30 $(BUILD)/block/flow.log; exit 1; }; } && \
	echo "step block: $$(( $$(date +%s) - start )) s"

# OpenSTA on the routed block, one corner a run, and the hold rule of every
# P-clocked D; the build fails on a path that the rule does not hold
CORNERS := typ_1p20V_25C slow_1p08V_125C
timing: block
	@start=$$(date +%s); rm -rf $(BUILD)/timing && mkdir -p $(BUILD)/timing && \
	for corner in $(CORNERS); do \
	  FLICK_CORNER=$$corner FLICK_BLOCK_NETLIST=$(BUILD)/block/flick_block.v \
	  FLICK_BLOCK_SPEF=$(BUILD)/block/flick_block.spef FLICK_TIMING_DIR=$(BUILD)/timing \
	  sta -no_init -exit block/timing.tcl >$(BUILD)/timing/sta.$$corner.log 2>&1 || \
	  { tail -20 $(BUILD)/timing/sta.$$corner.log; exit 1; }; \
	  grep -q "^timing reports for $$corner written" $(BUILD)/timing/sta.$$corner.log || \
	  { tail -20 $(BUILD)/timing/sta.$$corner.log; exit 1; }; \
	done && \
	tclsh block/hold_rule.tcl $(foreach c,$(CORNERS),$(c):$(BUILD)/timing/$(c).hold.json) >$(BUILD)/timing/hold_rule.txt; \
	status=$$?; grep "^least" $(BUILD)/timing/hold_rule.txt; \
	echo "step timing: $$(( $$(date +%s) - start )) s"; exit $$status

# the template probe is signed off for drc alone, in its own configuration
signoff: views timing
	@start=$$(date +%s); status=0; \
	signoff run signoff/template.toml --only drc || status=1; \
	signoff run signoff/flick.toml || status=1; \
	echo "step signoff: $$(( $$(date +%s) - start )) s"; exit $$status

tests:
	@start=$$(date +%s); tclsh tests/all.tcl && \
	echo "step tests: $$(( $$(date +%s) - start )) s"

# PGEN_DE's Liberty against what the pgen_de bench printed in the sign-off run
pgen-check:
	tclsh char/pgen_check.tcl $(BUILD)/lib $(BUILD)/signoff/flick/spec/pgen_de typ_1p20V_25C slow_1p08V_125C

test: tests
	$(MAKE) --no-print-directory all
	$(MAKE) --no-print-directory pgen-check

clean:
	rm -rf build
