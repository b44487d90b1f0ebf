# rp_ctrl through the stock OpenROAD flow to routing in build/flow, then its violations and slack.

FLOW_CORES ?= 2

.PHONY: flow

flow:
	@test -n "$(FLOW_HOME)" || { echo "flow: FLOW_HOME is not set"; exit 1; }
	NUM_CORES=$(FLOW_CORES) $(PYTHON) flow/flow.py
