# The whole transistor loop in one run (make loop-whole: lock from the align step and the phase step),
# and the review's cases DR-3 and R2-4 on it, outside CI (make loop-dr3 loop-r24).
LOOP_CORNER ?= tt
LOOP_RUN    := $(CURDIR)/build/run/loop/$(LOOP_CORNER)

.PHONY: loop-whole loop-dr3 loop-r24 loop-dr3-early loop-dr3-late loop-r24-low loop-r24-high
loop-dr3:
	$(MAKE) -j2 loop-dr3-early loop-dr3-late
loop-r24:
	$(MAKE) -j2 loop-r24-low loop-r24-high

loop-whole loop-dr3-early loop-dr3-late loop-r24-low loop-r24-high: loop-%: netlist lockdet ctrl-cosim
	@test -s build/hdr/$(LOOP_CORNER).spice || { echo "$@: no build/hdr/$(LOOP_CORNER).spice: make hdr"; exit 1; }
	@rm -rf $(LOOP_RUN)/$* && mkdir -p $(LOOP_RUN)/$*/kit
	@cat $(filter-out build/spice/rp_dline.spice,$(wildcard build/spice/*.spice)) >$(LOOP_RUN)/$*/own.spice
	@# the kit cells that the cells use, ahead of them, as signoff's netlist has them
	@$(PYTHON) -c 'import sys; from benches.loop import kit_cells; kit_cells(*sys.argv[1:])' \
	  $(LOOP_RUN)/$*/own.spice $(LOOP_RUN)/$*/kit >/dev/null
	@cat $(LOOP_RUN)/$*/kit/kit_cells.spice $(LOOP_RUN)/$*/own.spice >$(LOOP_RUN)/$*/cells.spice
	SIGNOFF_HEADER=$(CURDIR)/build/hdr/$(LOOP_CORNER).spice SIGNOFF_NETLIST=$(LOOP_RUN)/$*/cells.spice \
	  SIGNOFF_DIR=$(LOOP_RUN)/$* SIGNOFF_CORNER=$(LOOP_CORNER) \
	  $(PYTHON) -m benches.loop $* >$(LOOP_RUN)/$*/run.log 2>&1 \
	  || { tail -5 $(LOOP_RUN)/$*/run.log; echo "$@: failed"; exit 1; }
	@echo "== $* at $(LOOP_CORNER)"; grep -E '^[a-z_0-9]+ = ' $(LOOP_RUN)/$*/run.log
