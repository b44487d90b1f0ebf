"""Datasheet plots of Rockphase (small PNGs in doc/plots/), drawn from a bench's run folder."""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import measure as ms  # noqa: E402

OUT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "plots")


def lock(run_dir, corner="tt"):
    """vctrl, the per-cycle phase error and the lock flag of the loop bench."""
    from benches.loop import PROBES, release
    t, w = ms.load_wrdata(os.path.join(run_dir, "loop.dat"), PROBES)
    vdd = float(np.max(w["v(ref)"]))
    half = vdd / 2
    ref_e = ms.edges(t, w["v(xcore.ref_t)"], half)
    fb_e = ms.edges(t, w["v(xcore.t3)"], half)
    ref_e = ref_e[ref_e > release(t, w, vdd)]     # from the first edge after the align step
    err = np.array([fb_e[np.argmin(abs(fb_e - r))] - r for r in ref_e])
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    ax[0].plot(t * 1e9, w["v(xcore.vctrl)"], lw=1)
    ax[0].set_ylabel("vctrl (V)")
    ax[1].plot(ref_e * 1e9, err * 1e12, ".-", ms=3, lw=0.8)
    ax[1].axhline(0, color="k", lw=0.5)
    ax[1].set_ylabel("ring edge - ref (ps)")
    ax[2].plot(t * 1e9, w["v(lock)"], lw=1, label="lock")
    ax[2].plot(t * 1e9, w["v(near)"], lw=0.6, alpha=0.6, label="near")
    ax[2].set_ylabel("V")
    ax[2].set_xlabel("time (ns)")
    ax[2].legend(loc="center right", fontsize=7)
    fig.suptitle(f"Lock and a 60 ps reference step at 800 MHz, {corner} (loop bench, schematic, "
                 "rp_ctrl co-simulated)",
                 fontsize=9)
    fig.tight_layout()
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, f"lock_{corner}.png")
    fig.savefig(path, dpi=80)
    print(f"wrote {path}")


def tuning(run_dir, corner="tt"):
    """Frequency against code for each current range at vlo, vmid and vhi."""
    rows = list(csv.DictReader(open(os.path.join(run_dir, "osc.csv"))))
    if not rows:
        raise SystemExit(f"{run_dir}/osc.csv holds no rows")
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    styles = {0.3: ":", 0.5: "-", 0.7: "--"}
    for rng in sorted({int(r["range"]) for r in rows}):
        for x, ls in styles.items():
            pts = sorted((int(r["code"]), float(r["f_hz"]) / 1e6) for r in rows
                         if int(r["range"]) == rng and abs(float(r["vctrl_frac"]) - x) < 1e-6)
            if pts:
                c, f = zip(*pts)
                ax.plot(c, f, ls, color=f"C{rng}", lw=1,
                        label=f"range {rng}" if x == 0.5 else None)
    ax.axhspan(400, 800, color="0.9", zorder=0)
    ax.set_xlabel("varactor code (units on)")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title(f"Ring tuning, {corner} (osc bench, schematic): vlo dotted, vmid solid, "
                 "vhi dashed", fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, f"tuning_{corner}.png")
    fig.savefig(path, dpi=80)
    print(f"wrote {path}")



def jtx(fit_path, corner="tt"):
    """The reference-to-edge jitter transfer of the eight output edges at the operating point of
    greatest peaking (the model, on a fit of the model bench)."""
    from model import loop
    from benches.fits import FREFS
    from model.fit import load_fit
    fit = load_fit(fit_path)
    pts = loop.operating_points(fit, FREFS)
    fref, band, v, ics, g = max(pts, key=lambda p: loop.jtx_peaking_db(p[4], loop.shares(fit, p[0])))
    a = loop.shares(fit, fref)
    w = loop._grid()
    z = np.exp(1j * w)
    h = loop.closed_loop(g, a, w)
    f = w / (2 * np.pi) * fref
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for j in range(1, loop.N_TAPS + 1):
        ax.semilogx(f / 1e6, 20 * np.log10(np.abs(1 + (j / loop.N_TAPS) * (z - 1) * h)), lw=0.9,
                    label=f"edge {j}")
    ax.axhline(1, color="k", lw=0.5, ls="--")
    ax.set_xlabel("jitter frequency (MHz)")
    ax.set_ylabel("reference to edge (dB)")
    ax.legend(fontsize=6, ncol=4)
    ax.set_title(f"Jitter transfer, {corner}: {fref / 1e6:.0f} MHz, range {band[0]} code {band[1]}, "
                 f"ics {ics}, g {g:.3f} (model)", fontsize=8)
    fig.tight_layout()
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, f"jtx_{corner}.png")
    fig.savefig(path, dpi=80)
    print(f"wrote {path}")

def main(argv):
    if len(argv) < 3 or argv[1] not in ("lock", "tuning", "jtx"):
        raise SystemExit(__doc__)
    corner = argv[3] if len(argv) > 3 else "tt"
    {"lock": lock, "tuning": tuning, "jtx": jtx}[argv[1]](argv[2], corner)


if __name__ == "__main__":
    main(sys.argv)
