# The ring's own runs outside CI: bias settling and the crossings (needs `make hdr`).
RING_RUN      := $(CURDIR)/build/run/ring
RING_CELLS    := rp_dstage rp_vararray rp_codedrv rp_vbias rp_ibias rp_refbuf rp_spbuf
RING_NETLISTS := $(patsubst %,build/spice/%.spice,$(RING_CELLS))

.PHONY: ring-vbias ring-cross

$(RING_RUN)/cells.spice: $(RING_NETLISTS)
	@mkdir -p $(RING_RUN)
	cat $^ >$@

ring-vbias: $(RING_RUN)/cells.spice
	@test -s build/hdr/tt.spice || { echo "ring-vbias: run make hdr first"; exit 1; }
	@for r in 0 3; do \
	  d=$(RING_RUN)/vbias_r$$r; rm -rf $$d; mkdir -p $$d; \
	  sed -e "s#@HEADER@#$(CURDIR)/build/hdr/tt.spice#; s#@NETLIST@#$(RING_RUN)/cells.spice#" \
	      -e "s#@RNG@#$$r#; s#@RNG0@#$$((r & 1))#; s#@RNG1@#$$((r >> 1))#" benches/osc_vbias.sp >$$d/vbias.sp; \
	  (cd $$d && $(NGSPICE) -b vbias.sp >vbias.log 2>&1) || { cat $$d/vbias.log; echo "ring-vbias: range $$r failed"; exit 1; }; \
	  grep -q '^i_stage_ua' $$d/vbias.log || { cat $$d/vbias.log; echo "ring-vbias: range $$r printed nothing"; exit 1; }; \
	  echo "== range $$r"; grep -E '^(i_stage_ua|en_n_ns|step_settle_ns|step_10_90_ns|alpha_per_v) ' $$d/vbias.log; \
	done

ring-cross: $(RING_RUN)/cells.spice
	@for c in ss ff; do test -s build/hdr/$$c.spice || { echo "ring-cross: run make hdr first"; exit 1; }; done
	@mkdir -p $(RING_RUN)/cross
	sed 's/^\.temp .*/.temp -40/' build/hdr/ss.spice >$(RING_RUN)/cross/ss_m40.spice
	sed 's/^\.temp .*/.temp 125/; s/^\.param vdd=.*/.param vdd=1.71/' build/hdr/ff.spice >$(RING_RUN)/cross/ff_125_1v71.spice
	@for c in ss_m40 ff_125_1v71; do \
	  echo "== $$c"; \
	  $(PYTHON) -m benches.osc cross $(RING_RUN)/cross/$$c.spice $(RING_RUN)/cells.spice $(RING_RUN)/cross/$$c \
	    || { echo "ring-cross: $$c failed"; exit 1; }; \
	done
