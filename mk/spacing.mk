# Phase spacing samples and the spine, outside CI.

SPACING_SAMPLES ?= 20
SPACING_JOBS    ?= 1
# a starting band and vctrl ("range,code,vctrl") spares the band search; the bench still
# steps vctrl and checks the whole deck's 800 MHz +-1% (empty: the full search)
SPACING_START   ?=
SPINE_SAMPLES   ?= 40
SPINE_RUN       := $(CURDIR)/build/run/spine
WIRE_NOM        := .param rw=0.157 cw=0.2

.PHONY: spacing-samples spine-mc spine-crossings

spacing-samples: netlist
	@test -s build/hdr/tt.spice || $(MAKE) hdr
	SPACING_START=$(SPACING_START) $(PYTHON) -m benches.spacing samples 1 $(SPACING_SAMPLES) $(SPACING_JOBS)
	$(PYTHON) -m benches.spacing sigmas $(SPACING_SAMPLES)

spine-mc: build/spice/rp_spbuf.spice
	@test -s build/hdr/tt.spice || $(MAKE) hdr
	@rm -rf $(SPINE_RUN)/mc_*
	@for k in $$(seq 1 $(SPINE_SAMPLES)); do \
	  d=$(SPINE_RUN)/mc_$$k; rm -rf $$d; mkdir -p $$d; \
	  sed 's/MC_MM_SWITCH=0/MC_MM_SWITCH=1/; s/^\.option seed=1\b/.option seed='$$k'/' build/hdr/tt.spice >$$d/corner.spice; \
	  grep -q "seed=$$k" $$d/corner.spice || { echo "spine-mc: no seed line in the header"; exit 1; }; \
	  echo '$(WIRE_NOM)' >$$d/wire.spice; \
	  (cd $$d && $(NGSPICE) -b $(CURDIR)/benches/spine.sp >spine.log 2>&1) \
	    || { cat $$d/spine.log; echo "spine-mc: sample $$k failed"; exit 1; }; \
	  grep -q '^RESULT lane4 delay_rise_ps = [0-9]' $$d/spine.log || { echo "spine-mc: sample $$k: no lane 4 delay"; exit 1; }; \
	done
	@cat $(SPINE_RUN)/mc_*/spine.log | awk 'BEGIN { n = 0 } /^RESULT lane4/ { r[n] = $$5; f[n] = $$8; n++ } \
	  END { if (n < 2) { print "spine-mc: fewer than 2 samples"; exit 1 } \
	        for (i = 0; i < n; i++) { mr += r[i] / n; mf += f[i] / n } \
	        for (i = 0; i < n; i++) { sr += (r[i] - mr) ^ 2; sf += (f[i] - mf) ^ 2 } \
	        printf "samples = %d\nchain_sigma_rise_ps = %.3f\nchain_sigma_fall_ps = %.3f\nchain_delay_rise_ps = %.1f\nchain_delay_fall_ps = %.1f\n", \
	          n, sqrt(sr / (n - 1)), sqrt(sf / (n - 1)), mr, mf }'

# Crossings: the met3 sheet resistance follows the process (high at ss, low at ff), as in the
# spine's header.
spine-crossings: build/spice/rp_spbuf.spice
	@test -s build/hdr/ss.spice -a -s build/hdr/ff.spice || $(MAKE) hdr
	@for c in ss_m40 ff_125_1v71; do \
	  d=$(SPINE_RUN)/$$c; rm -rf $$d; mkdir -p $$d; \
	  case $$c in \
	    ss_m40)      sed 's/^\.temp .*/.temp -40/' build/hdr/ss.spice >$$d/corner.spice; \
	                 echo '.param rw=0.187 cw=0.2' >$$d/wire.spice ;; \
	    ff_125_1v71) sed 's/^\.temp .*/.temp 125/; s/^\.param vdd=.*/.param vdd=1.71/' build/hdr/ff.spice >$$d/corner.spice; \
	                 echo '.param rw=0.127 cw=0.2' >$$d/wire.spice ;; \
	  esac; \
	  (cd $$d && $(NGSPICE) -b $(CURDIR)/benches/spine.sp >spine.log 2>&1) \
	    || { cat $$d/spine.log; echo "spine-crossings: $$c failed"; exit 1; }; \
	  grep -q '^RESULT dcd_lane4_ps = [-0-9]' $$d/spine.log || { cat $$d/spine.log; echo "spine-crossings: $$c no result"; exit 1; }; \
	  echo "== $$c"; grep '^RESULT' $$d/spine.log; \
	done
