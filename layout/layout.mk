# DRAWN BLOCKS
LAYOUT_BLOCKS := sense_ring tdc
LAYOUT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
sense_ring_LEAVES := sense_nand2 sense_inv nor2 nand2 inv
tdc_LEAVES := tdc_cell tdc_tap inv sa_latch

.PHONY: layout extract

layout: $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_BLOCKS)))

extract: layout
	@for block in $(LAYOUT_BLOCKS); do \
	  echo "signoff extract signoff/$$block.toml"; signoff extract signoff/$$block.toml || exit 1; \
	done

# The wire capacitors of a block file are estimates for the undrawn block and are ideal
# elements to LVS, so the schematic of a drawn block is its subcircuit without them.
define layout_block
build/layout/$(1).spice: blocks/$(1).spice $(addprefix build/cells/,$(addsuffix .spice,$($(1)_LEAVES)))
	@mkdir -p build/layout
	grep -v '^[cC]' $$< >$$@
	cat $$(filter build/cells/%,$$^) >>$$@

build/layout/$(1).gds: layout/draw_core.tcl build/layout/$(1).spice
	rm -rf build/layout/work_$(1) && mkdir -p build/layout/work_$(1)
	cd build/layout/work_$(1) && ROOT=$(CURDIR) BLOCK=$(1) magic -dnull -noconsole \
	  -rcfile $(LAYOUT_MAGICRC) $(CURDIR)/layout/draw_core.tcl </dev/null >magic.log 2>&1
	@grep '^magic drc' build/layout/work_$(1)/magic.log
	cp build/layout/work_$(1)/$(1).gds $$@
endef
$(foreach block,$(LAYOUT_BLOCKS),$(eval $(call layout_block,$(block))))

# PICTURE OF THE CORE
doc/core_layout.png: layout/core_picture.py $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_BLOCKS)))
	klayout -zz -r layout/core_picture.py -rd output=$@ \
	  -rd gds="$(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_BLOCKS)))"
