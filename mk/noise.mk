# The noise bench at each corner (signoff sim) and its phase-noise plot at tt.
NOISE_CORNERS ?= tt ss ff
NOISE_CONFIG  ?= signoff/rockphase.toml
NOISE_RUN      = build/signoff/$(basename $(notdir $(NOISE_CONFIG))).sim.noise/spec/noise

.PHONY: noise noise-plot
noise: netlist
	@mkdir -p build/noise
	@set -e; for c in $(NOISE_CORNERS); do \
	  echo "== noise bench at $$c"; \
	  rm -f $(NOISE_RUN)/$$c/noise/noise_psd.json; \
	  signoff sim $(NOISE_CONFIG) noise --corner $$c >build/noise/$$c.log 2>&1 || true; \
	  test -s $(NOISE_RUN)/$$c/noise/noise_psd.json \
	    || { tail -20 build/noise/$$c.log; echo "noise: the bench wrote no budget at $$c"; exit 1; }; \
	  grep -E '^(noise |row jitter)' build/noise/$$c.log; \
	  cp $(NOISE_RUN)/$$c/noise/noise_psd.json build/noise/noise_psd_$$c.json; \
	done
	@$(MAKE) --no-print-directory noise-plot

# doc/plots/phase_noise_tt.png, drawn from the tt run's own output
noise-plot:
	@test -s build/noise/noise_psd_tt.json || { echo "noise-plot: run make noise first"; exit 1; }
	$(PYTHON) -m benches.noise_plot build/noise/noise_psd_tt.json tt
