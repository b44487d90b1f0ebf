"""Phase noise by source at 800 MHz (doc/plots/phase_noise_CORNER.png), from the noise bench's own
output (noise_psd.json in its run folder)."""

import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import noise as nz  # noqa: E402

OUT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "plots")
LABELS = {"ring": "ring (delay cells)", "pump": "pump", "bias": "bias (rp_vbias, rp_ibias)",
          "spine": "tap and spine to lane 4", "refbuf": "reference buffer"}


def load(path):
    try:
        with open(path) as fh:
            d = json.load(fh)
        f = np.asarray(d["f_hz"], float)
        psd = {k: np.asarray(v, float) for k, v in d["psd_s2_per_hz"].items()}
        return d, f, psd, float(d["f0_hz"])
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise SystemExit(f"noise_plot: {path}: not the noise bench's output ({exc})")


def plot(path, out):
    d, f, psd, f0 = load(path)
    if not psd or any(p.shape != f.shape or not np.all(np.isfinite(p)) for p in psd.values()):
        raise SystemExit(f"noise_plot: {path}: a source's PSD does not match its frequencies")
    fig, ax = plt.subplots(figsize=(8.0, 3.8))
    for k, p in psd.items():
        ax.semilogx(f, nz.phase_noise_dbc(p, f0), lw=1.2,
                    label=f"{LABELS.get(k, k)}: {d['rj_ps'][k]:.3g} ps rms")
    ax.semilogx(f, nz.phase_noise_dbc(sum(psd.values()), f0), "k", lw=1.6,
                label=f"total: {d['total_ps']:.3g} ps rms")
    ax.set_xlabel("offset from 800 MHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    ax.set_title(f"Phase noise by source, {d.get('corner') or 'one corner'}, 10 kHz to 50 MHz\n"
                 "(noise bench, schematic; an estimate from kicks and .noise)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"noise_plot: wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m benches.noise_plot RUN_DIR/noise_psd.json CORNER")
    plot(sys.argv[1], os.path.join(OUT, f"phase_noise_{sys.argv[2]}.png"))
