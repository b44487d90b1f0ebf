# Transistor loop runs outside CI: the review's cases DR-3 (reference 0.45 T early and late after
# lock: no runt, narrowest pulse, pump sign) and R2-4 (reference stopped low and high after lock:
# the ring free-runs, div128 toggles).
#   make loop-dr3 loop-r24      at LOOP_CORNER (tt), two runs at a time
# Each run uses the corner header of `make hdr` and the netlists of `make netlist`, and works in
# build/run/loop/CORNER/CASE; its figures are in run.log there.

LOOP_CORNER ?= tt
LOOP_RUN    := $(CURDIR)/build/run/loop/$(LOOP_CORNER)

.PHONY: loop-dr3 loop-r24 loop-dr3-early loop-dr3-late loop-r24-low loop-r24-high
loop-dr3:
	$(MAKE) -j2 loop-dr3-early loop-dr3-late
loop-r24:
	$(MAKE) -j2 loop-r24-low loop-r24-high

loop-dr3-early loop-dr3-late loop-r24-low loop-r24-high: loop-%: netlist lockdet ctrl-cosim
	@test -s build/hdr/$(LOOP_CORNER).spice || { echo "$@: no build/hdr/$(LOOP_CORNER).spice: make hdr"; exit 1; }
	@rm -rf $(LOOP_RUN)/$* && mkdir -p $(LOOP_RUN)/$*
	@cat build/spice/*.spice >$(LOOP_RUN)/$*/cells.spice
	SIGNOFF_HEADER=$(CURDIR)/build/hdr/$(LOOP_CORNER).spice SIGNOFF_NETLIST=$(LOOP_RUN)/$*/cells.spice \
	  SIGNOFF_DIR=$(LOOP_RUN)/$* SIGNOFF_CORNER=$(LOOP_CORNER) \
	  $(PYTHON) -m benches.loop $* >$(LOOP_RUN)/$*/run.log 2>&1 \
	  || { tail -5 $(LOOP_RUN)/$*/run.log; echo "$@: failed"; exit 1; }
	@echo "== $* at $(LOOP_CORNER)"; grep -E '^[a-z_0-9]+ = ' $(LOOP_RUN)/$*/run.log
