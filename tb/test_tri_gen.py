import os

import cocotb
from cocotb.triggers import Timer

import loop_driver  # noqa: F401  (puts the model on the path)
from model.logic import Registers, triangle_words

TOP, BOTTOM, STEP = 16696685, 14884732, 913


@cocotb.test()
async def triangle(dut):
    """The spread's words against model/logic.py, word by word over two and a half triangles."""
    lines = []
    dut.clk.value = 0
    dut.rst.value = 1
    dut.ssc_en.value = 1
    dut.run.value = 0
    dut.frac.value = 1677722
    dut.top.value = TOP
    dut.bottom.value = BOTTOM
    dut.step.value = STEP
    await Timer(1000, unit="ps")
    dut.rst.value = 0

    async def tick():
        dut.clk.value = 1
        await Timer(2000, unit="ps")
        dut.clk.value = 0
        await Timer(2000, unit="ps")
        return int(dut.k.value)

    for _ in range(4):
        parked = await tick()
    mid = (TOP + BOTTOM) // 2
    lines.append(("parked", parked == mid, f"parked at {parked}, mid-profile {mid}"))

    dut.run.value = 1
    words = []
    for _ in range(10000):
        words.append(await tick())
    start = words.index(mid - STEP) if mid - STEP in words else None
    regs = Registers(n_int=23, frac=mid, ssc_en=True, ssc_top=TOP, ssc_bottom=BOTTOM,
                     ssc_step=STEP)
    if start is None:
        lines.append(("words", False, "the triangle never left the parked word"))
    else:
        got = words[start:]
        expect = [int(v) for v in triangle_words(regs, mid, len(got) + 1)[1:]]
        bad = sum(a != b for a, b in zip(got, expect))
        lines.append(("words", bad == 0 and start <= 2,
                      f"{bad} of {len(got)} words differ from model/logic.py, "
                      f"first step {start + 1} edges after run"))
    lines.append(("range", min(words) >= BOTTOM and max(words) <= TOP,
                  f"words {min(words)}..{max(words)}"))

    dut.ssc_en.value = 0
    await tick()
    lines.append(("spread_off", await tick() == 1677722, "FRAC with the spread off"))

    with open(os.environ["LOGIC_CHECKS"], "a") as fh:
        for name, ok, detail in lines:
            line = f"CHECK triangle {name} {'PASS' if ok else 'FAIL'} {detail}"
            fh.write(line + "\n")
            dut._log.info(line)
