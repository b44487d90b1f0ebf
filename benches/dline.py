"""Delay-line bench: the drawn rp_dline alone, free-running in its 800 MHz band."""

import os
import sys

from benches import measure as ms
from benches import spacing as sp
from benches.osc import BenchError as OscError, corner_vdd

TARGET = sp.TARGET
T = sp.T
SETTLE = sp.SETTLE
CYCLES = 16
# the search's short runs: the extracted line's slow bands need a longer window than the
# spacing bench's 8 ns (at 260 MHz it held two rising edges)
SEARCH_STOP = 30e-9
MEAS_SEARCH = 16e-9


def deck(header, netlist, band, vctrl, t_stop, out, tmax):
    """The delay line with rp_vbias and rp_ibias as in rp_ring and rp_core, two rp_spbuf taps on
    every node loaded as the spacing bench's search deck loads them, stage 1's injection inputs
    at the idle reference buffer's levels."""
    rng, code = band
    dl = sp.ports(netlist, "rp_dline")
    vb = sp.ports(netlist, "rp_vbias")
    for p in [f"ph{j}" for j in range(8)] + ["injp", "injn", "sel", "seln", "pbias", "vdd", "vss"]:
        if p not in dl:
            raise sp.BenchError(f"rp_dline has no port {p}")
    L = ["* Rockphase delay-line bench, filled by benches/dline.py",
         f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}",
         "* controller levels through 1 kohm: ring_en rises at 0.2 ns, the band held, slow low"]
    lv = {"rng0": rng & 1, "rng1": (rng >> 1) & 1, "slow": 0}
    lv.update({f"th{n}": int(n < code) for n in range(8)})
    for n, b in lv.items():
        L += [f"v{n} {n}_s 0 {'{vdd}' if b else 0}", f"r{n} {n}_s {n} 1k"]
    L += ["ven ring_en_s 0 pwl(0 0 0.2n 0 0.3n {vdd})", "ren ring_en_s ring_en 1k",
          "* stage 1's select held on the ring (free run: no injection)",
          "vsel sel_s 0 0", "rsel sel_s sel 1k", "vseln seln_s 0 {vdd}", "rseln seln_s seln 1k",
          f"vvc vctrl_s 0 {vctrl:.6f}", "rvc vctrl_s vctrl 1k",
          sp.inst("xibias", "rp_ibias", sp.ports(netlist, "rp_ibias"),
                  {"iref_vb": "iref", "iref_cp": "iref_cp", "vss": "0"}),
          "* rp_ibias's pump output into the pump's mirror input, as in the core",
          "xcpd iref_cp iref_cp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 "
          "nrs=0.0242 nrd=0.0242 sa=0 sb=0 sd=0 mult=1 m=1",
          sp.inst("xvb", "rp_vbias", vb, {"vss": "0"}),
          sp.inst("xdl", "rp_dline", dl, {"injp": "refp", "injn": "refn", "vss": "0"}),
          "vinjp refp_s 0 0", "rinjp refp_s refp 1k", "vinjn refn_s 0 {vdd}", "rinjn refn_s refn 1k",
          "* two identical rp_spbuf taps on every node (design review DR-7), loaded as in the core"]
    for j in range(8):
        L += [f"xtp{j} ph{j} a{j} vdd 0 rp_spbuf", f"xts{j} ph{j} t{j} vdd 0 rp_spbuf",
              f"cta{j} a{j} 0 4.2f", f"cts{j} t{j} 0 {sp.SEC_LOAD_FF[j]}f"]
    probes = [f"v(ph{j})" for j in range(8)]
    L += [".option method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set numdgt=12",
          f"tran 2p {t_stop:.4e} 0 {tmax:.3e}", f"wrdata {out} {' '.join(probes)}", "quit 0", ".endc", ".end"]
    return "\n".join(L) + "\n", probes


class Line(sp.Ring):
    """Short runs of the delay line: frequency at a band and vctrl (spacing.find_band's ring)."""

    prefix, stop, window = "line", SEARCH_STOP, MEAS_SEARCH

    def deck(self, band, vctrl, out):
        return deck(self.h, self.n, band, vctrl, self.stop, out, 10e-12)


def bench():
    try:
        header, netlist, work = sp.env("SIGNOFF_HEADER"), sp.env("SIGNOFF_NETLIST"), sp.env("SIGNOFF_DIR")
        work = os.path.abspath(work)
        vdd = corner_vdd(header)
        line = Line(header, netlist, work, vdd)
        band, f_mid = sp.find_band(line, vdd)
        vm = 0.5 * vdd
        x1 = vm + (0.05 if f_mid < TARGET else -0.05) * vdd
        vc, _ = sp.secant(lambda x: line.f(band, x), vm, f_mid, x1, sp.TOL_SEARCH, 0.0, vdd)
        out = os.path.join(work, "dline.dat")
        text, probes = deck(header, netlist, band, vc, SETTLE + (CYCLES + 1.5) * T, out, sp.TMAX_WHOLE)
        sp.run(text, os.path.join(work, "dline.sp"), out)
        t, v = ms.load_wrdata(out, probes)
        w = t >= SETTLE
        tw = t[w]
        f = ms.frequency(tw, v["v(ph0)"][w], vdd / 2, skip_edges=0)
        if abs(f / TARGET - 1) > sp.TOL_BAND:
            raise ms.MeasureError(f"the long run is at {f / 1e6:.1f} MHz, outside 800 MHz +-1%")
        node = [ms.edges(tw, v[f"v(ph{j})"][w], vdd / 2, True) for j in range(8)]
        err, e = ms.spacing_error([x[x >= tw[0] + T] for x in node])
    except (sp.BenchError, OscError, ms.MeasureError, OSError) as exc:
        print(f"dline: {exc}", file=sys.stderr)
        return 1
    figs = {"spacing_ps": err * 1e12}
    figs.update({f"e{k}_ps": e[k] * 1e12 for k in range(8)})
    figs.update({"f_mhz": f / 1e6, "vctrl_v": vc, "rng": band[0], "code": band[1], "search_runs": line.k})
    for k, x in figs.items():
        print(f"{k} = {x:.6g}" if isinstance(x, float) else f"{k} = {x}")
    return 0


def compare(corner, rng=None, code=None, vctrl=None):
    """Outside signoff: the extracted delay line (build/extracted/rp_dline.spice, from signoff
    extract) and the schematic ring (spice/rp_ring.spice on build/spice, its estimated wire loads
    included), each with the same bias cell, taps and loads, at one band and vctrl (with none
    given, the schematic ring's own 800 MHz band and vctrl, found as the spacing bench finds
    them); prints both frequencies and their ratio. Runs in build/run/dline/CORNER."""
    root = sp.ROOT
    work = os.path.join(root, "build", "run", "dline", corner)
    os.makedirs(work, exist_ok=True)
    header = os.path.join(root, "build", "hdr", f"{corner}.spice")
    ext = os.path.join(root, "build", "extracted", "rp_dline.spice")
    for f in (header, ext):
        if not os.path.exists(f):
            raise sp.BenchError(f"{f} is missing (make hdr; signoff extract signoff/rp_dline.toml rp_dline)")
    vdd = corner_vdd(header)
    cells = {}
    for c in ["rp_dstage", "rp_vararray", "rp_codedrv", "rp_vbias", "rp_ibias", "rp_refbuf", "rp_spbuf"]:
        with open(os.path.join(root, "build", "spice", f"{c}.spice")) as fh:
            cells[c] = fh.read()
    n_sch = os.path.join(work, "schematic.spice")
    n_ext = os.path.join(work, "extracted.spice")
    with open(n_sch, "w") as fh:
        fh.write("\n".join(cells.values()) + "\n")
    with open(n_ext, "w") as fh:
        fh.write(open(ext).read() + "\n" + "\n".join(cells[c] for c in ["rp_vbias", "rp_ibias", "rp_spbuf"]) + "\n")
    ring = sp.Ring(header, n_sch, work, vdd)
    if rng is None:
        band, f_mid = sp.find_band(ring, vdd)
        vm = 0.5 * vdd
        x1 = vm + (0.05 if f_mid < TARGET else -0.05) * vdd
        vctrl, f_s = sp.secant(lambda x: ring.f(band, x), vm, f_mid, x1, sp.TOL_SEARCH, 0.0, vdd)
        print(f"band = {band[0]} {band[1]}")
        print(f"vctrl_v = {vctrl:.6g}")
    else:
        band = (rng, code)
        f_s = ring.f(band, vctrl)
    f_e = Line(header, n_ext, work, vdd).f(band, vctrl)
    print(f"f_schematic_mhz = {f_s / 1e6:.6g}")
    print(f"f_extracted_mhz = {f_e / 1e6:.6g}")
    print(f"ratio = {f_e / f_s:.4g}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["compare"]:
        try:
            if len(sys.argv) == 3:
                sys.exit(compare(sys.argv[2]))
            c, r, k, v = sys.argv[2], int(sys.argv[3]), int(sys.argv[4]), float(sys.argv[5])
            sys.exit(compare(c, r, k, v))
        except (sp.BenchError, OscError, ms.MeasureError, OSError, IndexError, ValueError) as exc:
            print(f"dline compare: {exc}", file=sys.stderr)
            sys.exit(1)
    sys.exit(bench())
