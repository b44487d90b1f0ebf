"""Cold start of rp_ctrl around the model from the fit and reference in RP_FIT and RP_FREF."""

import json
import os

import cocotb

from model.fit import load_fit
from model.plant import Plant
from tb.harness import Loop

LIMIT = 5000   # reference cycles from reset release


@cocotb.test()
async def coldstart(dut):
    fit = load_fit(os.environ["RP_FIT"])
    fref = float(os.environ["RP_FREF"])
    lp = Loop(dut, Plant(fit, fref, seed=1))
    await lp.reset()
    n = await lp.run_until(lambda l: int(l.dut.lock.value) == 1 or int(l.dut.cal_fail.value) == 1,
                           LIMIT)
    locked = n is not None and int(dut.lock.value) == 1
    rec = dict(case="coldstart", locked=locked, cycles=n, fref=fref, state=lp.state(),
               cause=lp.cause(), band=[int(dut.rng.value), int(dut.code.value)],
               ics=int(dut.ics.value), psel=int(dut.psel.value))
    with open(os.environ["RP_RESULTS"], "a") as fh:
        fh.write(json.dumps(rec) + "\n")
