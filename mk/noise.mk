# The noise bench at each corner (signoff sim) and its phase-noise plot at tt.
NOISE_CORNERS ?= tt ss ff
NOISE_RUN     := build/signoff/rockphase.sim.noise/spec/noise

.PHONY: noise noise-plot
noise: netlist
	@mkdir -p build/noise
	@set -e; for c in $(NOISE_CORNERS); do \
	  echo "== noise bench at $$c"; \
	  rm -f $(NOISE_RUN)/$$c/noise/noise_psd.json; \
	  signoff sim signoff/rockphase.toml noise --corner $$c >build/noise/$$c.log 2>&1 || true; \
	  test -s $(NOISE_RUN)/$$c/noise/noise_psd.json \
	    || { tail -20 build/noise/$$c.log; echo "noise: the bench wrote no budget at $$c"; exit 1; }; \
	  grep -E '^ *(noise\.)?rj_[a-z]*_?ps' build/noise/$$c.log || true; \
	done
	@$(MAKE) --no-print-directory noise-plot

noise-plot:
	@test -s $(NOISE_RUN)/tt/noise/noise_psd.json || { echo "noise-plot: run make noise first"; exit 1; }
	$(PYTHON) -m benches.noise_plot $(NOISE_RUN)/tt/noise/noise_psd.json tt
