# the model bench's fit at each corner becomes tests/cases/fit_CORNER.json (the logic bench's plant)

FIT_CORNERS := tt ss ff
FIT_RUN     := build/signoff/rockphase.sim.model/spec/model

.PHONY: fits
fits: netlist
	@mkdir -p build/fits
	@set -e; for c in $(FIT_CORNERS); do \
	  echo "== model bench at $$c"; \
	  rm -f $(FIT_RUN)/$$c/model/fit.json; \
	  signoff sim signoff/rockphase.toml model --corner $$c >build/fits/$$c.log 2>&1 || true; \
	  test -s $(FIT_RUN)/$$c/model/fit.json \
	    || { tail -20 build/fits/$$c.log; echo "fits: the model bench wrote no fit at $$c"; exit 1; }; \
	  $(PYTHON) -m model.fit $(FIT_RUN)/$$c/model/fit.json \
	    || { echo "fits: no usable fit from the model bench at $$c"; exit 1; }; \
	  cp $(FIT_RUN)/$$c/model/fit.json tests/cases/fit_$$c.json; \
	done
