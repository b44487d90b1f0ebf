"""The logic bench's cases: rp_ctrl closed around the model, each check counted."""

import json
import math
import os

import cocotb

from model.fit import load_fit
from model.plant import Plant
from model import loop as mloop
from tb.harness import Loop, PERIOD_PS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T_HOLDOFF = 8192          # rp_ctrl's hold-off after a re-centring step
T_STOP = 64               # rp_ctrl's ring watchdog
COLD_LIMIT = 3000         # reference cycles from reset release to lock, bound of a cold start
RELOCK_LIMIT = 3000
HOLD_CYCLES = 300         # lock must hold this long once reached


def fit_path(corner):
    return os.path.join(ROOT, "tests", "cases", f"fit_{corner}.json")


class Book:
    def __init__(self, name):
        self.name = name
        self.checks = []

    def check(self, what, ok, detail=""):
        self.checks.append(dict(check=what, ok=bool(ok), detail=str(detail)))
        return bool(ok)

    def close(self):
        path = os.environ.get("RP_RESULTS")
        if path:
            with open(path, "a") as fh:
                fh.write(json.dumps(dict(case=self.name, checks=self.checks)) + "\n")
        bad = [c for c in self.checks if not c["ok"]]
        assert not bad, f"{self.name}: " + "; ".join(f"{c['check']} ({c['detail']})" for c in bad)


def rel_err(f, fref):
    return f / (8 * fref) - 1


async def cold_start(dut, book, corner, fref, limit=COLD_LIMIT):
    """Reset, release, run to lock. The Loop at lock (or None) and the cycles it took."""
    path = fit_path(corner)
    if not book.check("fit file present", os.path.exists(path), path.rsplit("/", 1)[-1]):
        return None, None, None
    fit = load_fit(path)
    lp = Loop(dut, Plant(fit, fref, seed=1))
    await lp.reset()
    seen = set()
    f_preset = [None]

    def cond(l):
        s = l.state()
        if s == "ALIGN" and "ALIGN" not in seen:
            f_preset[0] = l.last["f_hz"]
        seen.add(s)
        return int(dut.lock.value) == 1 or int(dut.cal_fail.value) == 1

    n = await lp.run_until(cond, limit)
    lp.seen, lp.f_preset = seen, f_preset[0]
    return lp, fit, n


async def hold_lock(lp, book, cycles=HOLD_CYCLES):
    drops = 0
    for _ in range(cycles):
        await lp.cycle()
        drops += int(lp.dut.lock.value) == 0
    return book.check(f"lock held {cycles} cycles", drops == 0, f"{drops} cycles unlocked")


def cold_case(corner, fref_mhz):
    async def case(dut):
        book = Book(f"cold_{fref_mhz}mhz_{corner}")
        fref = fref_mhz * 1e6
        lp, fit, n = await cold_start(dut, book, corner, fref)
        if lp is not None:
            locked = n is not None and int(dut.lock.value) == 1
            book.check("locks from reset release", locked,
                       f"{n} cycles" if locked else f"state {lp.state()} cause {lp.cause()}")
            book.check("no cal_fail", int(dut.cal_fail.value) == 0, lp.cause())
            book.check("one search, no retry", int(dut.retried.value) == 0 and
                       "FAIL" not in lp.seen)
            want = mloop.search_band(fit, fref)
            got = (int(dut.rng.value), int(dut.code.value))
            book.check("band as the search rule picks it from the fit", got == tuple(want or ()),
                       f"got {got}, rule {want}")
            if want:
                ics_w, k_w = mloop.calibrate(fit, want, fref)
                book.check("ics within one of the calibration rule", abs(int(dut.ics.value) - ics_w) <= 1,
                           f"got {int(dut.ics.value)}, rule {ics_w}")
            if lp.f_preset:
                r = rel_err(lp.f_preset, fref)
                book.check("preset residual under 3 %", abs(r) < 0.03, f"{100 * r:.2f} %")
            else:
                book.check("preset reached", False, "no ALIGN step seen")
            if fref_mhz == 50 and locked:
                us = n / fref * 1e6
                book.check("lock within 15 us at 50 MHz", us <= 15, f"{us:.2f} us")
            if locked:
                await hold_lock(lp, book)
        book.close()
    case.__name__ = f"cold_{fref_mhz}mhz_{corner}"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


for _c in ("tt", "ss", "ff"):
    for _f in (50, 75, 100):
        globals()[f"cold_{_f}mhz_{_c}"] = cold_case(_c, _f)


def fail_case(fref_mhz, cause):
    async def case(dut):
        book = Book(f"fail_{fref_mhz}mhz_tt")
        lp, fit, n = await cold_start(dut, book, "tt", fref_mhz * 1e6)
        if lp is not None:
            book.check("ends in cal_fail", int(dut.cal_fail.value) == 1,
                       f"state {lp.state()}, band {int(dut.rng.value)},{int(dut.code.value)}, "
                       f"lock {int(dut.lock.value)}")
            book.check(f"cause {cause}", lp.cause() == cause, lp.cause())
            book.check("no lock", int(dut.lock.value) == 0)
        book.close()
    case.__name__ = f"fail_{fref_mhz}mhz_tt"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


fail_45mhz_tt = fail_case(45, "slow")
fail_110mhz_tt = fail_case(110, "fast")


async def relock(lp, book, what, limit=RELOCK_LIMIT):
    seen = set()

    def cond(l):
        seen.add(l.state())
        return int(l.dut.lock.value) == 1 or int(l.dut.cal_fail.value) == 1

    n = await lp.run_until(cond, limit)
    book.check(f"{what}: search rerun", "RANGE" in seen, sorted(seen))
    ok = n is not None and int(lp.dut.lock.value) == 1
    book.check(f"{what}: locks again", ok, f"{n} cycles" if ok else f"state {lp.state()}")
    return ok


def lor_case(level):
    async def case(dut):
        name = f"lor_ref_stopped_{'high' if level else 'low'}"
        book = Book(name)
        fref = 100e6
        lp, fit, n = await cold_start(dut, book, "tt", fref)
        if lp is not None and book.check("locked before the stop", int(dut.lock.value) == 1):
            lp.ref_running, lp.ref_level = False, level
            rise, forced = None, True
            for i in range(1, 201):
                await lp.cycle()
                if rise is None and int(dut.lor.value):
                    rise = i
                if int(dut.lor.value) and (int(dut.inj_en.value) or int(dut.cp_en.value)):
                    forced = False
            per = 128 * fref / lp.plant.f_hz / 1 if lp.plant.f_hz else 16
            book.check("lor within three div128 periods", rise is not None and rise <= 3 * per + 3,
                       f"{rise} cycles, div128 period {per:.1f}")
            book.check("inj_en and cp_en low while lor", forced)
            book.check("ring free-runs (ring_en high)", int(dut.ring_en.value) == 1)
            lp.ref_running = True
            clear = await lp.run_until(lambda l: int(l.dut.lor.value) == 0, 200)
            book.check("lor clears within three div128 periods of ref's return",
                       clear is not None and clear <= 3 * per + 3, f"{clear} cycles")
            if await relock(lp, book, "after lor"):
                await hold_lock(lp, book)
        book.close()
    case.__name__ = f"lor_ref_stopped_{'high' if level else 'low'}"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


lor_ref_stopped_high = lor_case(1)
lor_ref_stopped_low = lor_case(0)


@cocotb.test()
async def ring_stalled(dut):
    book = Book("ring_stalled")
    lp, fit, n = await cold_start(dut, book, "tt", 75e6)
    if lp is not None and book.check("locked before the stall", int(dut.lock.value) == 1):
        lp.stall = True
        rise, forced = None, True
        for i in range(1, 121):
            await lp.cycle()
            if rise is None and int(dut.ring_stop.value):
                rise = lp.k - lp.last_edge_k     # cycles since div128 last rose
                forced = int(dut.inj_en.value) == 0 and int(dut.cp_en.value) == 0
            if not int(dut.ring_en.value):
                break
        book.check("ring_stop 64 to 68 cycles after div128's last rise", rise is not None and
                   T_STOP <= rise <= T_STOP + 4, f"{rise} cycles")
        book.check("inj_en and cp_en low with ring_stop", forced)
        book.check("ring restarted (ring_en low)", int(dut.ring_en.value) == 0)
        lp.stall = False
        if await relock(lp, book, "after the stall"):
            await hold_lock(lp, book)
    book.close()


@cocotb.test()
async def lock_lost_while_tracking(dut):
    book = Book("lock_lost_while_tracking")
    lp, fit, n = await cold_start(dut, book, "tt", 75e6)
    if lp is not None and book.check("locked", int(dut.lock.value) == 1):
        await hold_lock(lp, book, 50)
        lp.plant.f_scale = 0.9      # the ring 10 % slow at once
        preset = False
        lost = await lp.run_until(lambda l: int(l.dut.lock.value) == 0, 100)
        book.check("lock falls", lost is not None, f"{lost} cycles")
        for _ in range(4):
            await lp.cycle()
            preset |= int(dut.preset.value) == 1 and int(dut.psel.value) == 4
        book.check("vctrl preset to vmid", preset)
        if await relock(lp, book, "after the loss"):
            await hold_lock(lp, book)
    book.close()


def drift_case(fref_mhz, direction):
    async def case(dut):
        name = f"drift_{'down' if direction < 0 else 'up'}_{fref_mhz}mhz_tt"
        book = Book(name)
        lp, fit, n = await cold_start(dut, book, "tt", fref_mhz * 1e6)
        if lp is not None and book.check("locked", int(dut.lock.value) == 1):
            code0, rng0 = int(dut.code.value), int(dut.rng.value)
            steps, drops, last_step, min_gap = [], 0, None, None
            cycles = 5 * T_HOLDOFF
            # the ring's own frequency drifts over one hold-off to 10 % past the comparator's
            # trip on its side of the window, then holds: about two code steps to re-centre
            fref = fref_mhz * 1e6
            v0 = mloop.lock_v(fit, (rng0, code0), fref) or fit.vmid
            trip = fit.lo_trip if direction > 0 else fit.hi_trip
            reach = fit.f(rng0, code0, v0) / fit.f(rng0, code0, trip)
            end = reach * (1.10 if direction > 0 else 1 / 1.10)
            code = code0
            lim = 0
            for i in range(cycles):
                lp.plant.f_scale = 1 + (end - 1) * min(1.0, i / T_HOLDOFF)
                await lp.cycle()
                drops += int(dut.lock.value) == 0
                lim |= int(dut.range_limit.value)
                c = int(dut.code.value)
                if c != code:
                    steps.append((i, c - code))
                    if last_step is not None:
                        gap = i - last_step
                        min_gap = gap if min_gap is None else min(min_gap, gap)
                    last_step, code = i, c
            want = 1 if direction > 0 else -1   # ring fast: a slower code; slow: a faster one
            book.check("lock held through the drift", drops == 0, f"{drops} cycles unlocked")
            book.check("at least two re-centring steps", len(steps) >= 2, f"{len(steps)} steps")
            book.check("every step one code the right way",
                       all(d == want for _, d in steps) if steps else False,
                       [d for _, d in steps])
            book.check("one step per hold-off", min_gap is None or min_gap >= T_HOLDOFF,
                       f"least gap {min_gap} cycles")
            book.check("range unchanged", int(dut.rng.value) == rng0)
        book.close()
    case.__name__ = f"drift_{'down' if direction < 0 else 'up'}_{fref_mhz}mhz_tt"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


drift_down_50mhz_tt = drift_case(50, -1)
drift_up_50mhz_tt = drift_case(50, +1)


def residual_case(c, sign):
    async def case(dut):
        name = f"residual_r1_c{c}{'p' if sign > 0 else 'm'}_tt"
        book = Book(name)
        fit = load_fit(fit_path("tt"))
        f_a, f_b = fit.f(1, c, fit.vmid), fit.f(1, c + 1, fit.vmid)
        target = 0.5 * (f_a + f_b) * (1 + sign * 0.003)
        fref = target / 8
        lp, fit, n = await cold_start(dut, book, "tt", fref)
        if lp is not None:
            r, k = int(dut.rng.value), int(dut.code.value)
            f_k = fit.f(r, k, fit.vmid)
            nb = [fit.f(r, j, fit.vmid) for j in (k - 1, k + 1) if 0 <= j <= 8]
            step = max(abs(f_k - x) for x in nb)
            res = f_k / target - 1
            book.check("search residual within half a step plus 1/64",
                       abs(f_k - target) <= 0.5 * step + target / 64,
                       f"band {r},{k}: {100 * res:+.2f} %, step {100 * step / target:.2f} %")
            if lp.f_preset:
                rr = rel_err(lp.f_preset, fref)
                book.check("preset residual under 3 %", abs(rr) < 0.03, f"{100 * rr:+.2f} %")
            ok = n is not None and int(dut.lock.value) == 1
            book.check("locks", ok, f"{n} cycles" if ok else lp.state())
        book.close()
    case.__name__ = f"residual_r1_c{c}{'p' if sign > 0 else 'm'}_tt"
    case.__qualname__ = case.__name__
    return cocotb.test()(case)


for _c in range(8):
    for _s in (+1, -1):
        _case = residual_case(_c, _s)
        globals()[f"residual_r1_c{_c}{'p' if _s > 0 else 'm'}_tt"] = _case
del _case


@cocotb.test()
async def force_band(dut):
    """The loop bench's start: force band, psel and ics over the register bus."""
    book = Book("force_band")
    fref = 100e6
    fit = load_fit(fit_path("tt"))
    band = mloop.search_band(fit, fref)
    ics, k = mloop.calibrate(fit, band, fref)
    lp = Loop(dut, Plant(fit, fref, seed=2))
    await lp.reset()
    lp.write(0x1, band[0] | band[1] << 2)
    lp.write(0x2, k | ics << 4)
    lp.write(0x0, 0x03)
    seen = set()

    def cond(l):
        seen.add(l.state())
        return int(l.dut.lock.value) == 1

    n = await lp.run_until(cond, 400)
    book.check("no search or calibration", not seen & {"RANGE", "CODE", "CAL"}, sorted(seen))
    book.check("forced band and gain on the outputs",
               (int(dut.rng.value), int(dut.code.value), int(dut.ics.value)) ==
               (band[0], band[1], ics), (int(dut.rng.value), int(dut.code.value),
                                         int(dut.ics.value)))
    book.check("locks within 400 cycles", n is not None, f"{n} cycles")
    book.close()


@cocotb.test()
async def drift_range_end(dut):
    """Drift past a range's fastest code: range_limit, no range crossing, the fine path holds."""
    book = Book("drift_range_end_tt")
    fit = load_fit(fit_path("tt"))
    band = (1, 1)
    fref = fit.f(1, 1, fit.vmid) / 8
    ics, k = mloop.calibrate(fit, band, fref)
    lp = Loop(dut, Plant(fit, fref, seed=3))
    await lp.reset()
    lp.write(0x1, band[0] | band[1] << 2)
    lp.write(0x2, k | ics << 4)
    lp.write(0x0, 0x03)
    n = await lp.run_until(lambda l: int(l.dut.lock.value) == 1, 400)
    if book.check("locked from the forced band", n is not None, f"{n} cycles"):
        drops, limit_at, crossed = 0, None, False
        # the ring slows over three hold-offs to 12 % past vc_hi's trip: one step to code 0,
        # then range_limit
        v0 = mloop.lock_v(fit, band, fref) or fit.vmid
        floor = fit.f(1, 1, v0) / fit.f(1, 1, fit.hi_trip) / 1.12
        for i in range(5 * T_HOLDOFF):
            lp.plant.f_scale = max(floor, 1 - (1 - floor) * i / (3 * T_HOLDOFF))
            await lp.cycle()
            drops += int(dut.lock.value) == 0
            crossed |= int(dut.rng.value) != band[0]
            if limit_at is None and int(dut.range_limit.value):
                limit_at = i
                break
        book.check("range_limit at the range's fastest code", limit_at is not None and
                   int(dut.code.value) == 0, f"code {int(dut.code.value)}, at {limit_at}")
        book.check("no range crossing", not crossed)
        book.check("lock held", drops == 0, f"{drops} cycles unlocked")
        if limit_at is not None:
            await hold_lock(lp, book, 1000)
            book.check("still range 1 at code 0", (int(dut.rng.value), int(dut.code.value)) ==
                       (1, 0))
    book.close()


@cocotb.test()
async def skip_realign(dut):
    """A forced start far from lock: a skipped injection repeats the align step, keeping vctrl."""
    book = Book("skip_realign_tt")
    fit = load_fit(fit_path("tt"))
    fref = 75e6
    band = mloop.search_band(fit, fref)
    ics, k = mloop.calibrate(fit, band, fref)
    psel = 0 if k >= 4 else 8                  # the far end of the window
    lp = Loop(dut, Plant(fit, fref, seed=4))
    await lp.reset()
    lp.write(0x1, band[0] | band[1] << 2)
    lp.write(0x2, psel | ics << 4)
    lp.write(0x0, 0x03)
    realigns, preset_in_realign, prev = 0, False, None
    n = None
    for i in range(1, 601):
        await lp.cycle()
        s = lp.state()
        if prev == "ACQ" and s == "ALIGN":
            realigns += 1
        if realigns and s == "ALIGN" and int(dut.preset.value):
            preset_in_realign = True
        prev = s
        if int(dut.lock.value):
            n = i
            break
    book.check("skips seen and the align step repeated", realigns >= 1, f"{realigns} repeats")
    book.check("vctrl kept (no preset) in the repeats", not preset_in_realign)
    book.check("locks", n is not None, f"{n} cycles, start {100 * rel_err(fit.f(band[0], band[1], fit.preset_v(psel)), fref):+.1f} %")
    book.close()
