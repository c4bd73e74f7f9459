"""Simulation speed of the closed transistor loop (`speed`, design review R10)."""
import pathlib
import re
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "lib"))
import closedloop  # noqa: E402
from bench import Corner, emit, main_guard  # noqa: E402

T_RUN = 100e-9


def transistors(netlist, loop_netlist):
    """Transistors of the loop: each block's N devices times its instances in the loop."""
    per, block = {}, None
    for line in pathlib.Path(netlist).read_text().splitlines():
        m = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if m:
            block = m.group(1).lower()
            per[block] = 0
        elif re.match(r"\s*\.ends", line, re.I):
            block = None
        elif block and re.match(r"\s*N", line):
            per[block] += 1
    total = 0
    for line in pathlib.Path(loop_netlist).read_text().splitlines():
        if line.lower().startswith("x"):
            total += per.get(line.split()[-1].lower(), 0)
    return total


def main():
    c = Corner()
    band, vt, _, _ = closedloop.pick(c, 24 * closedloop.F_REF)
    t0 = time.time()
    w, _ = closedloop.one_run(c, "speed", band=band, vt0=vt, ratio_p=8, d=32, extra=(),
                              t_stop=T_RUN)
    wall = time.time() - t0
    points = len(w["time"])
    emit("wall_s_100ns", wall)
    emit("time_points_100ns", points)
    emit("ms_per_point", 1e3 * wall / points)
    emit("loop_transistors", transistors(c.netlist, closedloop.loopdeck.LOOP_NETLIST))
    emit("projected_loop_min", wall * 7 / 60)
    emit("projected_frac_min", wall * 10 / 60)


if __name__ == "__main__":
    main_guard(main)
