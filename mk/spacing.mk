# Phase spacing and the spine, outside CI (CI runs the spacing bench through signoff).
#   make spacing-samples   the spacing bench on 20 fixed-seed mismatch samples at tt: each pair's sigma
#   make spine-mc          benches/spine.sp on 40 fixed-seed mismatch samples at tt: the chain's sigma
#   make spine-crossings   benches/spine.sp at the crossings: ss at -40 C; ff at 125 C and 1.71 V
# Sample k's header is build/hdr/tt.spice with the kit's mismatch switch on and seed k, the form
# signoff gives a sample's header.

SPACING_SAMPLES ?= 20
SPACING_JOBS    ?= 1
SPINE_SAMPLES   ?= 40
SPINE_RUN       := $(CURDIR)/build/run/spine
WIRE_NOM        := .param rw=0.157 cw=0.2

.PHONY: spacing-samples spine-mc spine-crossings

spacing-samples: netlist
	@test -s build/hdr/tt.spice || $(MAKE) hdr
	$(PYTHON) -m benches.spacing samples 1 $(SPACING_SAMPLES) $(SPACING_JOBS)
	$(PYTHON) -m benches.spacing sigmas $(SPACING_SAMPLES)

spine-mc: build/spice/rp_spbuf.spice
	@test -s build/hdr/tt.spice || $(MAKE) hdr
	@for k in $$(seq 1 $(SPINE_SAMPLES)); do \
	  d=$(SPINE_RUN)/mc_$$k; rm -rf $$d; mkdir -p $$d; \
	  sed 's/MC_MM_SWITCH=0/MC_MM_SWITCH=1/; s/^\.option seed=1\b/.option seed='$$k'/' build/hdr/tt.spice >$$d/corner.spice; \
	  grep -q "seed=$$k" $$d/corner.spice || { echo "spine-mc: no seed line in the header"; exit 1; }; \
	  echo '$(WIRE_NOM)' >$$d/wire.spice; \
	  (cd $$d && $(NGSPICE) -b $(CURDIR)/benches/spine.sp >spine.log 2>&1) \
	    || { cat $$d/spine.log; echo "spine-mc: sample $$k failed"; exit 1; }; \
	  grep -q '^RESULT lane4 delay_rise_ps = [0-9]' $$d/spine.log || { echo "spine-mc: sample $$k: no lane 4 delay"; exit 1; }; \
	done
	@cat $(SPINE_RUN)/mc_*/spine.log | awk '/^RESULT lane4/ { r[n] = $$5; f[n] = $$8; n++ } \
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
