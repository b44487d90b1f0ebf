# The delay line's layout (Magic in batch), into build/layout/
MAGIC        ?= magic
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR   := build/layout
LAYOUT_CELLS := rp_dstage rp_vararray rp_codedrv

.PHONY: layout layout-plot dline-compare

layout: $(LAYOUT_DIR)/rp_dline.gds

$(LAYOUT_DIR)/rp_dline.gds: $(wildcard layout/*.tcl) mk/layout.mk
	@command -v $(MAGIC) >/dev/null || { echo "layout: $(MAGIC) not found"; exit 1; }
	@test -s layout/rp_codedrv.tcl || { echo "layout: no layout/rp_codedrv.tcl"; exit 1; }
	rm -rf $(LAYOUT_DIR) && mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/rp_dline.tcl \
	  </dev/null >magic.log 2>&1 || { tail -20 magic.log; echo "layout: magic failed"; exit 1; }
	@grep -q '^rp_dline: done' $(LAYOUT_DIR)/magic.log || { tail -20 $(LAYOUT_DIR)/magic.log; echo "layout: the script did not finish"; exit 1; }
	@for c in $(LAYOUT_CELLS); do \
	  (cd $(LAYOUT_DIR) && printf 'load %s\ngds write %s.gds\nquit -noprompt\n' $$c $$c | \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) >gds_$$c.log 2>&1) || { echo "layout: gds of $$c failed"; exit 1; }; \
	done
	@for c in $(LAYOUT_CELLS) rp_dline; do test -s $(LAYOUT_DIR)/$$c.gds || { echo "layout: no $$c.gds"; exit 1; }; done
	@grep -E '^(rp_[a-z]+:|drc )' $(LAYOUT_DIR)/magic.log

# doc/plots/layout.png from the GDS (KLayout's Python module, in $PYTHON_EXE)
PYTHON_EXE ?= python3
layout-plot: $(LAYOUT_DIR)/rp_dline.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/plots/layout.png

# the extracted delay line against the schematic ring at tt, at the schematic's own 800 MHz
# band and vctrl (needs make hdr and signoff extract signoff/rp_dline.toml rp_dline)
dline-compare:
	$(PYTHON) -m benches.dline compare tt

# area estimate of the blocks not drawn: their devices' footprint scaled by the drawn line's
.PHONY: area
area: netlist
	$(PYTHON) -m benches.area
