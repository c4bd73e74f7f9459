#!/usr/bin/env python3
"""Co-simulation smoke bench: the fractional path's RTL (rtl/frac_top.sv = mash111 + residue)
running inside ngspice through XSPICE d_cosim with Icarus Verilog (simulation="ivlng").

Run:  python3 benches/cosim_smoke.py [--engine icarus|verilator] [--tstop NS] [WORKDIR]
      (WORKDIR defaults to $SIGNOFF_DIR, else a temp folder; engine icarus, tstop 200)

It compiles the RTL with iverilog into WORKDIR/build/frac_top.vvp (or, with --engine
verilator, through ngspice's vlnggen script into WORKDIR/build/frac_top_vl.so), writes the deck
WORKDIR/cosim_smoke.sp (the subcircuit `frac_cosim` below, clocked by ideal pulses: fb and ref
at 125 MHz, fb 300 ps after ref; rst high for 30 ns), runs ngspice for 200 ns, and checks from
the waveform (wrdata), decoded at every fb and ref edge:
  - every p word after reset equals the Python MASH (model/mash.py) at ratio 24.1, and p spans
    at least 4 distinct values inside 8 - 3 .. 8 + 4 (the -3..+4 swing around n_int = 24);
  - every reference-cycle d word equals the model's code of that fb edge (DIV_LAT = 1), and d
    moves both above and below 32;
  - the ngspice log has no error and the run reached 200 ns.
Prints cosim_failures = N and the wall time; exits non-zero on a failed check or a failed run.

How the loop deck instantiates it
-----------------------------------
Compile once (rtl/Makefile target `cosim`, or as here):
    iverilog -g2012 -s frac_top -o build/frac_top.vvp \
        [-Pfrac_top.N_INT=24 -Pfrac_top.FRAC=1677722 -Pfrac_top.DIV_LAT=1] \
        rtl/mash111.sv rtl/residue.sv rtl/frac_top.sv
then put the text of frac_subckt() (printed by `cosim_smoke.py --subckt PATH_TO_VVP`) in the
deck and instantiate
    xfrac fb ref rst p0 p1 p2 p3 d0 d1 d2 d3 d4 d5 frac_cosim
with the loop nets of the same names (the loop subcircuit's ports p0..p3, d0..d5, fb, ref,
rst). The vvp path is resolved from ngspice's working directory; give it absolute. Hold rst
high over at least one fb edge and one ref falling edge before release (the reference-domain
code is X until then, bridged as vdd/2). Only one d_cosim Icarus instance per ngspice run.

Verilator instead of Icarus: build/frac_top_vl.so from a generated adaptor (one input vector
{fb, ref, rst}, one output vector {p, d}, as vlnggen needs), the same A-device lines, and
frac_subckt(SO_PATH, engine="verilator") (rtl/Makefile target `cosim_vl`).

Speed, measured with this script on this machine (one thread, tran step 5 ps, ideal clocks):
200 ns in 3.1-3.8 s wall with Icarus and 1.6 s with Verilator; --tstop 2000: 27.0 s (Icarus)
and 13.0 s (Verilator) for 409173 time points, i.e. about 66 and 32 us a time point including
the analog solve. The co-simulation costs per time point, not per clock edge; against the
transistor loop's ~30 us per device per time point it is a small addition.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import mash  # noqa: E402

RTL = [os.path.join(ROOT, "rtl", f) for f in ("mash111.sv", "residue.sv", "frac_top.sv")]
VDD = 0.7
N_INT, FRAC = mash.frac_word(24.1)          # 24, 1677722
T_REF = 8e-9
T_FB0 = 4.3e-9                              # first fb rising edge (ref rises at 4.0 ns)
T_RST = 30e-9                               # rst falls
T_STOP = 200e-9


def frac_subckt(path, vdd="vdd", delay="20p", engine="icarus"):
    """The subcircuit frac_cosim: analog fb/ref/rst in, analog p0..p3, d0..d5 out (0/vdd).

    path: the Icarus .vvp (engine "icarus", simulation="ivlng") or the vlnggen shared object
    (engine "verilator").

    Input bridges switch at vdd/2 with 1 ps delay; d_cosim's output delay is `delay` (a flop's
    clock-to-q; XSPICE defaults to 1 ns); output bridges swing 0..vdd with 20 ps edges.
    d_cosim connects the Verilog ports in declaration order, inputs then outputs, each vector
    MSB first: [fb ref_clk rst] [p3 p2 p1 p0 d5 .. d0].
    """
    sim = (f'simulation="ivlng" sim_args=["{path}"]' if engine == "icarus"
           else f'simulation="{path}"')
    return f"""\
.subckt frac_cosim fb ref rst p0 p1 p2 p3 d0 d1 d2 d3 d4 d5
afrac_in  [fb ref rst] [fb_d ref_d rst_d] frac_a2d
afrac_rtl [fb_d ref_d rst_d] [p3_d p2_d p1_d p0_d d5_d d4_d d3_d d2_d d1_d d0_d] frac_rtl
afrac_out [p0_d p1_d p2_d p3_d d0_d d1_d d2_d d3_d d4_d d5_d]
+         [p0 p1 p2 p3 d0 d1 d2 d3 d4 d5] frac_d2a
.model frac_a2d adc_bridge in_low={{{vdd}/2}} in_high={{{vdd}/2}} rise_delay=1p fall_delay=1p
.model frac_rtl d_cosim {sim} delay={delay}
.model frac_d2a dac_bridge out_low=0 out_high={{{vdd}}} out_undef={{{vdd}/2}}
+                          t_rise=20p t_fall=20p
.ends frac_cosim
"""


def deck(path, engine, t_stop):
    """The smoke deck: ideal clocks, the subcircuit, a transient to t_stop and wrdata."""
    per = T_REF * 1e9
    return f"""\
* cosim_smoke: fractional-path RTL in d_cosim ({engine}), ideal clocks, ratio 24.1
.param vdd={VDD}
{frac_subckt(path, engine=engine)}
Vref ref 0 pulse(0 {{vdd}} 4n 20p 20p {per / 2 - 0.02:.2f}n {per:.0f}n)
Vfb  fb  0 pulse(0 {{vdd}} {T_FB0 * 1e9:.1f}n 20p 20p {per / 2 - 0.02:.2f}n {per:.0f}n)
Vrst rst 0 pwl(0 {{vdd}} {T_RST * 1e9:.0f}n {{vdd}} {T_RST * 1e9 + 0.02:.2f}n 0)
xfrac fb ref rst p0 p1 p2 p3 d0 d1 d2 d3 d4 d5 frac_cosim
* 20 fF logic-bit wire load on each output, as in the loop
Cp0 p0 0 20f
Cp1 p1 0 20f
Cp2 p2 0 20f
Cp3 p3 0 20f
Cd0 d0 0 20f
Cd1 d1 0 20f
Cd2 d2 0 20f
Cd3 d3 0 20f
Cd4 d4 0 20f
Cd5 d5 0 20f
.control
set num_threads=1
tran 5p {t_stop * 1e9:.0f}n
wrdata cosim_smoke.dat v(fb) v(ref) v(rst) v(p0) v(p1) v(p2) v(p3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
quit
.endc
.end
"""


ADAPTOR = """\
`timescale 1ps/1ps
// Generated by benches/cosim_smoke.py: adaptor for ngspice's vlnggen (Verilator), which needs
// one input vector and one output vector. Bits MSB first in the A-device lists, as with ivlng.
module frac_top_vl #(parameter N_INT = 24, parameter FRAC = 1677722, parameter DIV_LAT = 1) (
    input  wire [2:0] vin,      // {fb, ref, rst}
    output wire [9:0] vout      // {p[3:0], d[5:0]}
);
    frac_top #(.N_INT(N_INT), .FRAC(FRAC), .DIV_LAT(DIV_LAT)) u_top (
        .fb(vin[2]), .ref_clk(vin[1]), .rst(vin[0]), .p(vout[9:6]), .d(vout[5:0]));
endmodule
"""


def build(work, engine="icarus"):
    """Compile the RTL for d_cosim; returns the .vvp (Icarus) or .so (Verilator) path."""
    bdir = os.path.join(work, "build")
    os.makedirs(bdir, exist_ok=True)
    if engine == "icarus":
        vvp = os.path.join(bdir, "frac_top.vvp")
        cmd = ["iverilog", "-g2012", "-s", "frac_top", f"-Pfrac_top.N_INT={N_INT}",
               f"-Pfrac_top.FRAC={FRAC}", "-Pfrac_top.DIV_LAT=1", "-o", vvp] + RTL
        subprocess.run(cmd, check=True)
        return vvp
    with open(os.path.join(bdir, "frac_top_vl.v"), "w") as fh:
        fh.write(ADAPTOR)
    cmd = ["ngspice", "vlnggen", "--", "--top-module", "frac_top_vl", f"-GN_INT={N_INT}",
           f"-GFRAC={FRAC}", "-GDIV_LAT=1", "frac_top_vl.v"] + RTL
    with open(os.path.join(bdir, "vlnggen.log"), "w") as log:
        subprocess.run(cmd, cwd=bdir, stdout=log, stderr=subprocess.STDOUT, check=True)
    so = os.path.join(bdir, "frac_top_vl.so")
    if not os.path.isfile(so):
        raise RuntimeError(f"vlnggen made no {so}; see {bdir}/vlnggen.log")
    return so


def sample(t, v, times):
    """Values of v just before each time in times (the waveform is piecewise linear)."""
    return np.interp(times, t, v)


def check(work, t_stop=T_STOP):
    """Decode the waveform and compare with the model; returns the number of failed checks."""
    a = np.loadtxt(os.path.join(work, "cosim_smoke.dat"))
    t = a[:, 0]
    cols = a[:, 1::2]
    fails = 0
    if t[-1] < t_stop * 0.999:
        print(f"run ended at {t[-1] * 1e9:.1f} ns")
        return 1
    bits = lambda j, times: (sample(t, cols[:, j], times) > VDD / 2).astype(int)  # noqa: E731
    # fb edges m = 0, 1, ...: the first rising fb edge after rst falls is m = 0
    edges = np.arange(T_FB0, t_stop - 1.5e-9, T_REF)
    edges = edges[edges > T_RST]
    n_edges = len(edges)
    ref_model = mash.run(N_INT, np.full(n_edges, FRAC))
    # p after fb edge m (read 1 ns later) = model p[m-1]
    tp = edges[1:] + 1e-9
    p = sum(bits(3 + i, tp) << i for i in range(4))
    p_exp = ref_model["p"][: len(tp)]
    bad_p = int((p != p_exp).sum())
    # d in the reference cycle of fb edge n (read 0.5 ns after ref rises) = model d[n-2]
    n = np.arange(2, n_edges)
    td = edges[n] - 0.3e-9 + 0.5e-9
    d = sum(bits(7 + i, td) << i for i in range(6))
    d_exp = ref_model["d"][n - 2]
    bad_d = int((d != d_exp).sum())
    print(f"p words {len(p)}: {p[:40].tolist()}{' ...' if len(p) > 40 else ''}")
    print(f"d words {len(d)}: {d[:40].tolist()}{' ...' if len(d) > 40 else ''}")
    print(f"p mismatches {bad_p}, d mismatches {bad_d}")
    fails += (bad_p > 0) + (bad_d > 0)
    swing = set(p.tolist())
    if len(swing) < 4 or min(swing) < N_INT - 16 - 3 or max(swing) > N_INT - 16 + 4:
        print(f"p swing {sorted(swing)} not a MASH swing around {N_INT - 16}")
        fails += 1
    if not (d.min() < 32 < d.max()):
        print(f"d range {d.min()}..{d.max()} does not move around 32")
        fails += 1
    return fails


def main(argv):
    if "--subckt" in argv:
        print(frac_subckt(argv[argv.index("--subckt") + 1]), end="")
        return 0
    for tool in ("iverilog", "ngspice"):
        if not shutil.which(tool):
            print(f"missing tool: {tool}", file=sys.stderr)
            return 1
    engine, t_stop = "icarus", T_STOP
    args = list(argv)
    if "--engine" in args:
        i = args.index("--engine")
        engine = args[i + 1]
        del args[i:i + 2]
    if "--tstop" in args:
        i = args.index("--tstop")
        t_stop = float(args[i + 1]) * 1e-9
        del args[i:i + 2]
    if engine not in ("icarus", "verilator"):
        print(f"unknown engine {engine}", file=sys.stderr)
        return 1
    if engine == "verilator" and not shutil.which("verilator"):
        print("missing tool: verilator", file=sys.stderr)
        return 1
    work = args[0] if args else os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(
        prefix="cosim_smoke_")
    work = os.path.abspath(work)        # d_cosim resolves the .vvp / .so from ngspice's cwd
    os.makedirs(work, exist_ok=True)
    path = build(work, engine)
    if not os.path.isfile(path):            # a missing file can even hang ngspice (seen here)
        print(f"no co-simulation binary {path}", file=sys.stderr)
        return 1
    with open(os.path.join(work, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
    with open(os.path.join(work, "cosim_smoke.sp"), "w") as fh:
        fh.write(deck(path, engine, t_stop))
    t0 = time.time()
    with open(os.path.join(work, "cosim_smoke.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "cosim_smoke.sp"], cwd=work, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    wall = time.time() - t0
    text = open(os.path.join(work, "cosim_smoke.log")).read()
    # A missing or wrong .vvp / .so does NOT fail the ngspice run: it exits 0 with the outputs
    # stuck at 0 after "Unable to open input file" (ivlng), "failed to load simulation binary"
    # (d_cosim) or "mismatched XSPICE/co-simulator ... counts". Every such line fails here.
    bad = re.search(r"(?im)^.*(error|abort|shim failed|interrupted|not found|unable to open|"
                    r"cannot open|failed to load|mismatched).*$", text)
    if rc != 0 or bad or not os.path.isfile(os.path.join(work, "cosim_smoke.dat")):
        print(f"ngspice run failed (rc {rc}): {bad.group(0) if bad else 'no data'}")
        return 1
    print(f"work folder {work}; engine {engine}; ngspice wall time {wall:.1f} s for"
          f" {t_stop * 1e9:.0f} ns")
    fails = check(work, t_stop)
    print(f"cosim_failures = {fails}")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
