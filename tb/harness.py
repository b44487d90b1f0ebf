"""rp_ctrl in Icarus closed around the per-reference-cycle model (model.plant.Plant)."""

import os

from cocotb.triggers import Timer

TRACE = bool(os.environ.get("RP_TRACE"))

PERIOD_PS = 10000
HIGH_PS = 1000
READ_PS = 500

STATES = ("RESET", "FREE", "RANGE", "CODE", "CAL", "PRESET", "ALIGN", "ACQ", "TRACK", "FAIL",
          "HOLD", "FPRESET")
CAUSES = ("none", "slow", "fast", "lock")

REG_CTRL, REG_FBAND, REG_FGAIN, REG_FWAIT = 0x0, 0x1, 0x2, 0x3
REG_STAT0, REG_STAT1, REG_BAND, REG_GAIN = 0x8, 0x9, 0xA, 0xB


def val(sig):
    return int(sig.value)


class Loop:
    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.k = 0
        self.div = 0
        self.ref_running = True
        self.ref_level = 0
        self.stall = False
        self.last = None
        self.writes = []
        self._trace = None
        self.last_edge_k = 0
        for name in ("near", "vc_lo", "vc_hi", "skip", "div128", "reg_we", "reg_addr",
                     "reg_wdata", "ref_clk"):
            getattr(dut, name).value = 0

    # ---- observation
    def state(self):
        n = val(self.dut.state)
        return STATES[n] if n < len(STATES) else str(n)

    def code(self):
        return val(self.dut.code)

    def cause(self):
        return CAUSES[val(self.dut.cause)]

    def ctrl(self):
        d = self.dut
        return dict(ring_en=val(d.ring_en), rng=val(d.rng), th=val(d.th), slow=val(d.slow),
                    open_n=val(d.open_n), inj_en=val(d.inj_en), cp_en=val(d.cp_en),
                    preset=val(d.preset), psel=val(d.psel), ics=val(d.ics))

    # ---- stimulus
    def write(self, addr, data):
        self.writes.append((addr, data))

    async def reset(self, cycles=3):
        d = self.dut
        d.rst_n.value = 0
        for _ in range(cycles):
            d.ref_clk.value = 1
            await Timer(PERIOD_PS // 2, unit="ps")
            d.ref_clk.value = 0
            await Timer(PERIOD_PS // 2, unit="ps")
        d.rst_n.value = 1
        await Timer(100, unit="ps")

    async def cycle(self):
        d, p = self.dut, self.plant
        if self.writes:
            addr, data = self.writes.pop(0)
            d.reg_we.value, d.reg_addr.value, d.reg_wdata.value = 1, addr, data
        else:
            d.reg_we.value = 0
        if self.ref_running:
            d.ref_clk.value = 1
            await Timer(HIGH_PS, unit="ps")
            d.ref_clk.value = 0
            await Timer(READ_PS, unit="ps")
        else:
            d.ref_clk.value = self.ref_level
            await Timer(HIGH_PS + READ_PS, unit="ps")
        self.k += 1
        if TRACE:
            st = (self.state(), val(d.rng), val(d.code), val(d.psel), val(d.ics), val(d.lock))
            if st != self._trace:
                print(f"k {self.k} state {st} f {p.f_hz / 1e6:.1f} MHz vctrl {p.vctrl:.3f} "
                      f"lo {val(d.lo)} hi {val(d.hi)} c_lo {val(d.c_lo)} c_hi {val(d.c_hi)} "
                      f"c8 {val(d.c8)} count {val(d.fc_count)} sub {val(d.sub)}")
                self._trace = st
        p.apply(self.ctrl())
        out = p.step()
        self.last = out
        t = HIGH_PS + READ_PS
        edges = [] if self.stall else out["div128"]
        for frac, level in edges:
            at = max(t + 100, min(PERIOD_PS - 600, int(frac * PERIOD_PS)))
            await Timer(at - t, unit="ps")
            t = at
            d.div128.value = level
            self.div = level
            if level:
                self.last_edge_k = self.k
        d.skip.value = int(out["skip"])
        await Timer(PERIOD_PS - 400 - t, unit="ps")
        d.near.value = int(out["near"])
        d.vc_lo.value = int(out["vc_lo"])
        d.vc_hi.value = int(out["vc_hi"])
        await Timer(400, unit="ps")
        return out

    async def run_until(self, cond, limit):
        """Cycles until cond(self) holds; the count, or None at the limit."""
        for n in range(1, limit + 1):
            await self.cycle()
            if cond(self):
                return n
        return None
