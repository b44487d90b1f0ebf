SHELL      := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the folder holding the sky130A kit)
endif
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# the project's venv (bash .ci/run builds it) when it is there
PYTHON     ?= $(if $(wildcard $(CURDIR)/build/venv/bin/python3),$(CURDIR)/build/venv/bin/python3,python3)
SCH        := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,build/spice/%.spice,$(SCH))

.PHONY: all netlist lock check test plots hdr clean
all: netlist lockdet ctrl-cosim

CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The tests of the project's own code (measurement, model, logic).
test: netlist lockdet ctrl-cosim
	$(PYTHON) -m pytest -q tests

# The README's test command: the tests, then signoff on every configuration, whole.
check: test layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# The whole closed loop on transistors in one run at the typical corner, its figures and plot.
lock: hdr
	$(MAKE) loop-whole LOOP_CORNER=tt
	$(PYTHON) -m benches.plots lock build/run/loop/tt/whole

plots: lock

# Corner headers for the block benches in benches/ (build/hdr/tt.spice, ss.spice, ff.spice),
# written by signoff itself so that they load the kit exactly as the sign-off runs do.
hdr: build/spice/rp_ibias.spice
	@for c in tt ss ff; do signoff sim mk/hdr.toml osc --corner $$c >/dev/null 2>&1; \
	  test -s build/hdr/$$c.spice || { echo "hdr: no header for $$c"; exit 1; }; done
	@ls build/hdr

netlist: $(NETLISTS)

# xschem needs a ~/.xschem folder; undo in memory keeps parallel runs apart.
build/spice/%.spice: cells/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/spice $< >build/spice/$*.log 2>&1 || { cat build/spice/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<"; cat build/spice/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

-include mk/*.mk

clean:
	rm -rf build
