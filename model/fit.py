"""The fit of the per-reference-cycle model: what the block benches measured at one corner."""

import bisect
import json
import math

import numpy as np
from scipy.interpolate import PchipInterpolator

FORMAT = 2


class FitError(ValueError):
    """A fit file that is missing, garbled or out of range."""


def _num(d, key, where, lo=None, hi=None):
    if key not in d:
        raise FitError(f"{where}: no '{key}'")
    x = d[key]
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise FitError(f"{where}.{key}: not a finite number ({x!r})")
    if lo is not None and x < lo:
        raise FitError(f"{where}.{key} = {x!r} is below {lo!r}")
    if hi is not None and x > hi:
        raise FitError(f"{where}.{key} = {x!r} is above {hi!r}")
    return float(x)


def _arr(d, key, where, shape_len=None):
    if key not in d:
        raise FitError(f"{where}: no '{key}'")
    try:
        a = np.asarray(d[key], dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{where}.{key}: not a numeric array") from None
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise FitError(f"{where}.{key}: empty or not finite")
    if shape_len is not None and a.ndim != shape_len:
        raise FitError(f"{where}.{key}: {a.ndim} dimensions, {shape_len} expected")
    return a


def _sect(d, key):
    if not isinstance(d.get(key), dict):
        raise FitError(f"no section '{key}'")
    return d[key]


class Fit:
    """One corner's fitted plant. Units: s, Hz, V, A, F."""

    def __init__(self, d):
        if not isinstance(d, dict):
            raise FitError("a fit is a JSON object")
        if d.get("format") != FORMAT:
            raise FitError(f"format {d.get('format')!r}, {FORMAT} expected")
        for key in ("corner", "generator", "source"):
            if not isinstance(d.get(key), str) or not d[key]:
                raise FitError(f"no '{key}' text")
        self.raw = d
        self.corner = d["corner"]
        self.vdd = _num(d, "vdd", "fit", 1.0, 2.5)

        b = _sect(d, "band")
        self.vctrl_v = _arr(b, "vctrl_v", "band", 1)
        self.ranges = [int(x) for x in _arr(b, "ranges", "band", 1)]
        self.codes = [int(x) for x in _arr(b, "codes", "band", 1)]
        self.f_hz = _arr(b, "f_hz", "band", 3)
        nr, nc, nv = len(self.ranges), len(self.codes), len(self.vctrl_v)
        if self.f_hz.shape != (nr, nc, nv):
            raise FitError(f"band.f_hz: shape {self.f_hz.shape}, ({nr}, {nc}, {nv}) expected")
        if self.ranges != list(range(nr)) or self.codes != list(range(nc)):
            raise FitError("band: ranges and codes must run 0, 1, 2, ...")
        if nv < 2 or not np.all(np.diff(self.vctrl_v) > 0):
            raise FitError("band.vctrl_v: two or more rising points needed")
        if not np.all(self.f_hz > 1e6):
            raise FitError("band.f_hz: a frequency at or below 1 MHz (a stalled ring)")
        # ln f(vctrl) of each band: the monotone cubic (PCHIP) through the swept points, kept as
        # its pieces' coefficients, ln f = c0 u^3 + c1 u^2 + c2 u + c3 with u = v - v_i
        self._vv = [float(x) for x in self.vctrl_v]
        self._pieces = {(r, c): PchipInterpolator(self.vctrl_v, np.log(self.f_hz[r, c])).c.T.tolist()
                        for r in self.ranges for c in self.codes}

        p = _sect(d, "pump")
        self.icp_up = _arr(p, "icp_up_a", "pump", 1)
        self.icp_dn = _arr(p, "icp_dn_a", "pump", 1)
        if self.icp_up.size != 8 or self.icp_dn.size != 8:
            raise FitError("pump: eight currents (ics 0..7) each way expected")
        if not (np.all(self.icp_up > 0) and np.all(self.icp_dn > 0)):
            raise FitError("pump: a current at or below zero")
        self.c_int = _num(p, "c_int_f", "pump", 1e-14, 1e-9)
        self.pump_offset_s = _num(p, "offset_s", "pump", -1e-9, 1e-9)
        self.pump_delay_s = _num(p, "delay_s", "pump", 0.0, 5e-9)

        s = _sect(d, "bias")
        self.tau_bias_s = _num(s, "tau_s", "bias", 0.0, 1e-7)
        self.t_start_s = _num(s, "start_s", "bias", 0.0, 1e-6)

        c = _sect(d, "code_line")
        self.tau_fast_s = _num(c, "tau_fast_s", "code_line", 0.0, 1e-6)
        self.t_slow_s = _num(c, "t_slow_s", "code_line", 1e-8, 1e-3)
        self.share_v = _arr(c, "share_v", "code_line", 1)
        self.share = _arr(c, "share", "code_line", 1)
        if self.share_v.size != self.share.size or self.share_v.size < 2:
            raise FitError("code_line: share_v and share differ in length")
        if not (np.all(np.diff(self.share_v) > 0) and np.all(np.diff(self.share) >= 0)):
            raise FitError("code_line: share must rise with the line's voltage")
        self._share_v, self._share = self.share_v.tolist(), self.share.tolist()

        w = _sect(d, "window")
        self.vlo = _num(w, "vlo_v", "window", 0.0, self.vdd)          # the ladder: preset ends
        self.vmid = _num(w, "vmid_v", "window", self.vlo, self.vdd)
        self.vhi = _num(w, "vhi_v", "window", self.vmid, self.vdd)
        self.lo_trip = _num(w, "lo_trip_v", "window", 0.0, self.vmid)  # vc_lo rises below this
        self.hi_trip = _num(w, "hi_trip_v", "window", self.vmid, self.vdd)  # vc_hi above this
        self.hyst_v = _num(w, "hyst_v", "window", 0.0, 0.5)
        self.tau_preset_s = _num(w, "tau_preset_s", "window", 0.0, 1e-6)

        q = _sect(d, "pfd")
        self.near_s = _num(q, "near_s", "pfd", 1e-12, 1e-9)
        self.sel_frac = _num(q, "sel_frac", "pfd", 0.0, 0.5)
        self.win_frac = _num(q, "win_frac", "pfd", 0.0, 0.5)

    # ---- the ring: f(range, code, vctrl) and alpha = d ln f / dV
    def _piece(self, rng, code, v):
        """(coefficients, u) of the piece that holds v, clamped to the swept points."""
        vv = self._vv
        x = min(max(v, vv[0]), vv[-1])
        i = min(max(bisect.bisect_right(vv, x) - 1, 0), len(vv) - 2)
        return self._pieces[(rng, code)][i], x - vv[i], x

    def ln_f(self, rng, code, v):
        """ln f at a whole code; vctrl beyond the swept points follows the end slope."""
        (c0, c1, c2, c3), u, x = self._piece(rng, code, v)
        y = ((c0 * u + c1) * u + c2) * u + c3
        if v != x:
            y += ((3 * c0 * u + 2 * c1) * u + c2) * (v - x)
        return y

    def f(self, rng, code, v):
        return math.exp(self.ln_f(rng, code, v))

    def alpha(self, rng, code, v):
        """Local fine gain d ln f / dV at vctrl v (the end slope outside the swept points)."""
        (c0, c1, c2, _), u, _ = self._piece(rng, code, v)
        return (3 * c0 * u + 2 * c1) * u + c2

    def period(self, rng, code_eff, v):
        """Ring period with the code lines part-way: the delay follows the capacitance, so 1/f is
        interpolated linearly between the whole codes on either side."""
        c0 = min(int(math.floor(code_eff)), self.codes[-1])
        c1 = min(c0 + 1, self.codes[-1])
        s = code_eff - c0
        return (1 - s) / self.f(rng, c0, v) + s / self.f(rng, c1, v)

    def icp(self, ics):
        return 0.5 * (self.icp_up[ics] + self.icp_dn[ics])

    def line_share(self, u):
        """Share of a unit's capacitance switched on at line position u (0 off .. 1 on)."""
        sv, sh = self._share_v, self._share
        if u <= sv[0]:
            return sh[0]
        if u >= sv[-1]:
            return sh[-1]
        i = bisect.bisect_right(sv, u) - 1
        return sh[i] + (sh[i + 1] - sh[i]) * (u - sv[i]) / (sv[i + 1] - sv[i])

    def preset_v(self, psel):
        k = min(int(psel), 8)
        return self.vlo + k * (self.vhi - self.vlo) / 8

    def bands(self):
        return [(r, c) for r in self.ranges for c in self.codes]


def load_fit(path):
    """Read a fit file; FitError when it is missing, not JSON or not a complete fit."""
    try:
        with open(path) as fh:
            d = json.load(fh)
    except FileNotFoundError:
        raise FitError(f"{path}: no such fit file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise FitError(f"{path}: not a readable JSON fit ({exc})") from None
    try:
        return Fit(d)
    except FitError as exc:
        raise FitError(f"{path}: {exc}") from None


def write_fit(path, d):
    Fit(d)
    with open(path, "w") as fh:
        json.dump(d, fh, indent=1, sort_keys=True)
        fh.write("\n")


def band_section(f, vdd):
    """The band table from a sweep {(range, code, vctrl as a fraction of vdd): Hz}. Codes the
    sweep left out are filled by the constant-step rule (f linear in code between swept codes)."""
    ranges = sorted({k[0] for k in f})
    xs = sorted({k[2] for k in f})
    table = []
    for r in ranges:
        swept = sorted({k[1] for k in f if k[0] == r})
        rows = []
        for c in range(9):
            rows.append([float(np.interp(c, swept, [f[(r, s, x)] for s in swept])) for x in xs])
        table.append(rows)
    return {"vctrl_v": [x * vdd for x in xs], "ranges": ranges, "codes": list(range(9)),
            "f_hz": table, "swept_codes": sorted({k[1] for k in f})}


def planned(vdd):
    """The architecture's planned values of the blocks that no bench has measured yet."""
    i_unit = 15e-6
    return {
        "pump": {"icp_up_a": [(n + 1) * i_unit for n in range(8)],
                 "icp_dn_a": [(n + 1) * i_unit for n in range(8)],
                 "c_int_f": 3e-12, "offset_s": 0.0, "delay_s": 0.3e-9},
        "bias": {"tau_s": 1e-9, "start_s": 5e-9},
        "code_line": {"tau_fast_s": 10e-9, "t_slow_s": 25e-6 / 0.45,
                      "share_v": [0.0, 0.3, 0.75, 1.0], "share": [0.0, 0.0, 1.0, 1.0]},
        "window": {"vlo_v": 0.3 * vdd, "vmid_v": 0.5 * vdd, "vhi_v": 0.7 * vdd,
                   "lo_trip_v": 0.3 * vdd, "hi_trip_v": 0.7 * vdd, "hyst_v": 0.01,
                   "tau_preset_s": 20e-9},
        "pfd": {"near_s": 50e-12, "sel_frac": 0.375, "win_frac": 0.5},
    }


if __name__ == "__main__":
    import sys
    try:
        for p in sys.argv[1:] or [None]:
            if p is None:
                raise FitError("usage: python3 -m model.fit FIT.json ...")
            f = load_fit(p)
            print(f"{p}: fit of corner {f.corner}, {len(f.bands())} bands")
    except FitError as exc:
        print(f"model.fit: {exc}", file=sys.stderr)
        sys.exit(1)
