# Pump, PFD and window comparator benches at the corners and crossings (needs `make hdr`).
PUMP_BENCHES := pfd_cp preset vwin pfd_near
PUMP_CORNERS := tt ss ff ss_m40 ff_125_1v71

build/hdr/ss_m40.spice: build/hdr/ss.spice
	sed 's/^\.temp .*/.temp -40/' $< >$@

build/hdr/ff_125_1v71.spice: build/hdr/ff.spice
	sed 's/^\.temp .*/.temp 125/; s/^\.param vdd=.*/.param vdd=1.71/' $< >$@

build/hdr/tt.spice build/hdr/ss.spice build/hdr/ff.spice:
	$(MAKE) hdr

.PHONY: pump-bench
pump-bench: netlist build/hdr/tt.spice build/hdr/ss_m40.spice build/hdr/ff_125_1v71.spice
	@for b in $(PUMP_BENCHES); do benches/run_pump.sh $$b $(PUMP_CORNERS) || exit 1; done
