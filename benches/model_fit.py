#!/usr/bin/env python3
import json
import os
import resource
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import bench  # noqa: E402
import fit  # noqa: E402


def main():
    corner = bench.Corner()

    # block measurements
    start = time.time()
    params = fit.fit(corner)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: fit at {corner.name} took {time.time() - start:.0f} s, ngspice "
          f"{(cpu.ru_utime + cpu.ru_stime) / 60:.2f} min of one core", file=sys.stderr, flush=True)
    path = corner.dir / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")

    # phase-domain model
    sys.path.insert(0, str(bench.ROOT))
    from model.figures import all_figures
    figures = all_figures(params, seed=1)
    if not figures:
        raise bench.BenchError("the model gave no figure")
    for name, value in figures:
        bench.emit(name, value)


if __name__ == "__main__":
    bench.main_guard(main)
