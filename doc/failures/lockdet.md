# Design failures: rp_lockdet and rp_ibias

- **vlnggen wrote a shared object named `.so`.** ngspice's vlnggen script takes the output name
  from a source ending in `.v`; with `rp_lockdet.sv` it found no name and wrote `.so` and
  `_obj_dir`. Fix: mk/lockdet.mk copies the source to `rp_lockdet.v` in the build folder
  (Verilator still parses it as SystemVerilog) and vlnggen names its output `rp_lockdet.so`.
- **rp_ibias start-up pull-up stopped the ss corner.** A 0.42/20 pfet_01v8 (one long weak device)
  fails the BSIM4 parameter check at ss (Pclm negative: L = 20 um is outside the kit's bins), so
  the simulation aborts. Fix: two 0.42/8 pfets in series, inside the bins.
- **First rp_ibias sizing came up only above about 1.5 V and moved 3.9% over 1.71..1.89 V**
  (nfets 2/2, pfets 4/2 x4: Vgs 0.76 V, pfet Vsg 1.2 V, and the core's and outputs' drain
  voltages follow vdd). Fix: pfet mirror 4/2 x16 (W/L 32, least Vsg), nfets 4/4 (L = 4 for output
  resistance), R1 retuned to L 3.2 um: 2.3 to 3.4% over the supply range at each corner
  (benches/ibias.sp, schematic). Still open: no cascodes, so the outputs keep this supply term.
- **Open: rp_ibias current moves with temperature** from 6.6 uA (ss, -40 C) to 17.2 uA (ff,
  125 C, 1.71 V) on benches/ibias.sp, schematic. A constant-gm reference sets gm, not current:
  I ~ 1/(mu R^2), and mobility falls about 2.2x from -40 to 125 C (the T^-1.5 textbook estimate) while the xhigh poly stays
  within 0.4% (6.81 to 6.79 kohm, W 1 L 3.2, tt models, one operating-point run a temperature).
  So this is its nature, not a fault; the consumers' ranges must cover it. Not changed.
