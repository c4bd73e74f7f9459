import os

import cocotb
from cocotb.triggers import Timer

PERIOD = 8000                    # ps


class Clocks:
    def __init__(self, dut):
        self.dut = dut
        self.now = 0
        self.n_ref = 0
        self.fb_next = None
        self.fb_period = PERIOD
        self.fb_wander = 0
        self.locked_log = []
        self.n_fb = 0
        self.ref_high = False

    async def until(self, t):
        step = max(t - self.now, 1)
        await Timer(step, unit="ps")
        self.now += step

    async def run(self, cycles):
        """Reference rising and falling edges and fb edges in time order, `cycles` periods."""
        dut = self.dut
        end = self.n_ref + cycles
        while self.n_ref < end:
            t_rise = (self.n_ref + 1) * PERIOD
            t_fall = t_rise - PERIOD // 2
            t_fb = None
            if self.fb_next is not None:
                t_fb = self.fb_next + (1000 if self.fb_wander and self.n_fb % 2 else 0)
            if t_fb is not None and t_fb < min(t_rise, t_fall if self.ref_high else t_rise):
                await self.until(t_fb)
                dut.clk_div.value = 1
                await self.until(self.now + 300)
                dut.clk_div.value = 0
                self.fb_next += self.fb_period
                self.n_fb += 1
            elif self.ref_high:
                await self.until(t_fall)
                dut.clk_ref.value = 0
                self.ref_high = False
            else:
                await self.until(t_rise)
                dut.clk_ref.value = 1
                self.ref_high = True
                await self.until(self.now + 1)
                self.n_ref += 1
                self.locked_log.append(int(dut.locked.value))


@cocotb.test()
async def lock_detector(dut):
    lines = []

    def check(name, ok, detail):
        lines.append(f"CHECK lock_detector {name} {'PASS' if ok else 'FAIL'} {detail}")

    dut.clk_ref.value = 0
    dut.clk_div.value = 0
    dut.rst.value = 1
    dut.div_hold.value = 1
    dut.en.value = 0
    clocks = Clocks(dut)
    await clocks.until(1000)
    dut.rst.value = 0
    await clocks.run(4)

    # released: fb 700 ps after each reference edge, wandering by 1 ns every other cycle
    dut.div_hold.value = 0
    dut.en.value = 1
    clocks.fb_next = (clocks.n_ref + 1) * PERIOD + 700 - 1000
    clocks.fb_wander = 1
    start = clocks.n_ref
    await clocks.run(300)
    log = clocks.locked_log[start:]
    first = log.index(1) if 1 in log else None
    check("lock", first is not None and 96 <= first + 1 <= 100,
          f"locked on reference edge {first + 1} after release" if first is not None
          else "no lock")
    check("held", first is not None and all(log[first:]),
          f"held over {len(log) - first if first is not None else 0} cycles of +-1 ns wander")

    # fb 2 % slow: A moves by one edge every 50 cycles
    clocks.fb_period = PERIOD * 102 // 100
    start = clocks.n_ref
    await clocks.run(200)
    log = clocks.locked_log[start:]
    loss = log.index(0) if 0 in log else None
    check("loss_2pct", loss is not None and loss <= 150,
          f"lost {loss} cycles after fb went 2 % slow" if loss is not None else "held at 2 %")

    # detector cleared with en low
    dut.en.value = 0
    await clocks.run(2)
    check("cleared", int(dut.locked.value) == 0 and int(dut.accum.value) == 0,
          f"locked {int(dut.locked.value)} accum {int(dut.accum.value)} with en low")

    with open(os.environ["LOGIC_CHECKS"], "a") as fh:
        for line in lines:
            fh.write(line + "\n")
            dut._log.info(line)
