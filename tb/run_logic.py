#!/usr/bin/env python3
import os
import pathlib
import sys
import xml.etree.ElementTree as ET

import cocotb_tools.runner as runner_lib

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / f"{name}.sv" for name in (
    "mash111", "residue", "regs", "seq", "race", "band_search", "lock_det", "tri_gen", "lms",
    "sabspread_logic")]
DIV_LAT = 2

# (top, test module, RTL files, cases)
BENCHES = [
    ("lms", "test_lms", [ROOT / "rtl" / "lms.sv"], ["lms_gating"]),
    ("lock_det", "test_lock_det", [ROOT / "rtl" / "lock_det.sv"], ["lock_detector"]),
    ("tri_gen", "test_tri_gen", [ROOT / "rtl" / "tri_gen.sv"], ["triangle"]),
    ("sabspread_logic", "test_logic", RTL,
     ["cold_20_0", "cold_24_0", "cold_26_4", "cold_spread", "search_sweep", "lms_from_low",
      "lms_from_high", "lock_loss", "cal_fail", "edge_fall", "edge_rise", "edge_unsettled",
      "retry_override", "acq_fail"]),
]


def run(sim, work, only):
    """Failed checks plus cases stopped on an error, or None when a bench could not run."""
    runner_lib.MAX_PARALLEL_BUILD_JOBS = 1
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    checks = work / "checks.txt"
    checks.write_text("")
    errors = 0
    for top, module, sources, cases in BENCHES:
        cases = [c for c in cases if not only or c in only]
        if not cases:
            continue
        build = work / f"build_{top}"
        runner = runner_lib.get_runner(sim)
        parameters = {"DIV_LAT": DIV_LAT} if top == "sabspread_logic" else {}
        build_args = ["-Wno-fatal"] if sim == "verilator" else []
        runner.build(sources=[str(s) for s in sources], hdl_toplevel=top, build_dir=build,
                     parameters=parameters, build_args=build_args, always=True,
                     timescale=("1ps", "1ps"), log_file=work / f"build_{top}.log")
        results = work / f"results_{top}.xml"
        env = {
            "LOGIC_CHECKS": str(checks),
            "LOGIC_DIV_LAT": str(DIV_LAT),
            "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT / "tb"),
                                                        os.environ.get("PYTHONPATH", "")])),
        }
        runner.test(test_module=module, hdl_toplevel=top, build_dir=build, test_dir=work,
                    testcase=cases, extra_env=env, results_xml=str(results),
                    parameters=parameters, log_file=work / f"sim_{top}.log")
        if not results.is_file():
            print(f"{top}: no results file")
            return None
        seen = {}
        for case in ET.parse(results).getroot().iter("testcase"):
            failed = case.find("failure") is not None or case.find("error") is not None
            seen[case.get("name")] = failed
        for name in cases:
            if name not in seen:
                print(f"{top}: case {name} did not run")
                return None
            if seen[name]:
                print(f"CASE {name} stopped on an error (see sim_{top}.log)")
                errors += 1
    failed = 0
    missed = 0
    listed = listed_misses()
    lines = checks.read_text().splitlines()
    for line in lines:
        print(line)
        words = line.split(" ", 4)
        if words[3] == "FAIL":
            if (words[1], words[2]) in listed:
                missed += 1
            else:
                failed += 1
    if not lines:
        print("no checks were written")
        return None
    print(f"cocotb_listed_misses = {missed}")
    return failed + errors


def listed_misses():
    """Checks that fail today and stay in the bench, each with its reason (tb/listed_misses.txt).
    They are counted apart from the failures; a listed check that passes is a plain pass."""
    listed = set()
    path = pathlib.Path(__file__).with_name("listed_misses.txt")
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            case, check, reason = line.split(None, 2)
            if len(reason.split()) < 3:
                raise ValueError(f"{path}: a listed miss needs a reason: {line}")
            listed.add((case, check))
    return listed


def main(argv):
    if len(argv) < 3 or argv[1] not in ("icarus", "verilator"):
        print("usage: run_logic.py icarus|verilator WORKDIR [CASE ...]")
        return 2
    n = run(argv[1], argv[2], set(argv[3:]))
    if n is None:
        return 1
    print(f"cocotb_failures = {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
