#!/usr/bin/env python3
"""divchain: divider-chain bench for design review R4 (sabspread).

The four 2/3 cells chained as in the loop (xd1 div23_tspc, xd2..xd4 div23, cell 4 modin tied
high), 1 fF {cfac*wl} wire on o1-o3 and mo1-mo4, 2 fF on the clock (tap) net, mo1 loaded by the
retimer as in the loop. Clock: ideal full-swing pulse (0..vdd, 20 ps edges) at 1.2 x f_rail.
p = 0 (N = 16) and p = 15 (N = 31). rst is held high for 0.5 ns, then released. A run passes
when every output period (cell 1's modout, rising edges from the second after the release)
equals N clock periods (within 0.25), over >= 8 output periods.
f_rail: if $NETLIST holds `.subckt vco`, it is measured here (band 0, vtune = 0, tap loaded by
the chain and retimer as in the loop, ringp/ringn by their 2 fF wires only: without the CML
input the ring runs slightly faster, so the requirement errs high); otherwise $F_RAIL_GHZ,
default 4.6 GHz (the figure first stated for ff_cold), used at every corner.
Then the clock is raised in 15 % steps (p = 15, 4 output periods) to the first failure, at most
DIVCHAIN_STEPS (5) steps: `divchain_fmax_ghz` is the highest clock frequency that passed.
Optionally (DIVCHAIN_CELLS=1, default on) each cell alone is clocked by an ideal source as /2
(modin 0) and /3 (modin 1, p 1), from the rate it needs in the chain up in 15 % steps: the
highest passing frequency is that cell's toggle rate (a lower bound when the search stops at its
step limit or at the source's edge limit). Alone, a div23 cell's clock keeps running during rst,
so its output edges are counted only after the release.
Environment: HEADER (or SIGNOFF_HEADER), NETLIST (or SIGNOFF_NETLIST); work dir SIGNOFF_DIR, else
./divchain_run. One ngspice thread. Exits non-zero when a simulation fails.
"""
import os, sys, subprocess, re
import numpy as np

HEADER = os.environ.get('HEADER') or os.environ.get('SIGNOFF_HEADER')
NETLIST = os.environ.get('NETLIST') or os.environ.get('SIGNOFF_NETLIST')
WORK = os.environ.get('SIGNOFF_DIR') or os.path.join(os.getcwd(), 'divchain_run')
if not HEADER or not NETLIST or not os.path.isfile(HEADER) or not os.path.isfile(NETLIST):
    sys.exit('divchain: HEADER and NETLIST must name existing files')
HEADER = os.path.abspath(HEADER); NETLIST = os.path.abspath(NETLIST)
os.makedirs(WORK, exist_ok=True)
os.chdir(WORK)
if not (os.path.exists('.spiceinit') and 'osdi' in open('.spiceinit').read()
        and 'num_threads=1' in open('.spiceinit').read()):
    with open('.spiceinit', 'w') as f:
        f.write(f'osdi {os.environ["PDK_ROOT"]}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n')
hdr = open(HEADER).read()
VDD = float(re.search(r'\.param\s+vdd\s*=\s*([0-9.eE+-]+)', hdr).group(1))
CORNER = os.environ.get('SIGNOFF_CORNER', '')
NET = open(NETLIST).read().lower()
NOUT = 8              # output periods checked
NRUN = [0]


def spice(body, tstop, vecs, tag):
    """Run one transient; return time and columns. Any failure exits non-zero."""
    NRUN[0] += 1
    name = f'divchain_{tag}'
    deck = (f'* {name}\n.include {HEADER}\n.include {NETLIST}\n.options method=trap\n'
            f'{body}\n.tran 1p {tstop:.4g} 0 1p uic\n.control\nset wr_singlescale\n'
            f'run\nwrdata {name}.txt {" ".join(vecs)}\n.endc\n.end\n')
    open(f'{name}.cir', 'w').write(deck)
    if os.path.exists(f'{name}.txt'):
        os.remove(f'{name}.txt')
    r = subprocess.run(['ngspice', '-b', f'{name}.cir'], stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    open(f'{name}.log', 'w').write(r.stdout)
    bad = re.search(r'(?im)^.*(error|abort|timestep too small|singular matrix|no convergence).*$', r.stdout)
    if r.returncode != 0 or bad or not os.path.exists(f'{name}.txt'):
        print(f'divchain: simulation {name} failed: rc={r.returncode} '
              f'{bad.group(0) if bad else "no waveform"}')
        sys.exit(1)
    d = np.loadtxt(f'{name}.txt')
    if d.ndim != 2 or d[-1, 0] < 0.999 * tstop:
        print(f'divchain: simulation {name} stopped early at {d[-1,0] if d.ndim==2 else 0:.3g} s')
        sys.exit(1)
    return d[:, 0], d[:, 1:]


def rising(t, v, th):
    s = v > th
    i = np.where(~s[:-1] & s[1:])[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def period_ok(t, v, tin, n, nout=NOUT, trel=0.52e-9):
    """True when >= nout output periods, from the second edge after the reset release (trel) on,
    all equal n clock periods."""
    e = rising(t, v, VDD / 2)
    e = e[e > trel][1:]
    if len(e) < nout + 1:
        return False, len(e) - 1
    r = np.diff(e) / tin
    return bool(np.all(np.abs(r - n) < 0.25)), len(r)


CHAIN = """Vdd vdd 0 {{vdd}}
Vclk clk 0 PULSE(0 {{vdd}} 0 20p 20p {th:.5g} {tp:.5g})
Vrst rst 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.52n 0)
Vp0 p0 0 {p0}
Vp1 p1 0 {p1}
Vp2 p2 0 {p2}
Vp3 p3 0 {p3}
Vsel sel 0 0
xd1 clk mo2 p0 rst mo1 o1 vdd 0 div23_tspc
xd2 o1 mo3 p1 rst mo2 o2 vdd 0 div23
xd3 o2 mo4 p2 rst mo3 o3 vdd 0 div23
xd4 o3 vdd p3 rst mo4 o4 vdd 0 div23
xrt mo1 clk sel fb vdd 0 retime
Cclk clk 0 {{2f*cfac*wl}}
Co1 o1 0 {{1f*cfac*wl}}
Co2 o2 0 {{1f*cfac*wl}}
Co3 o3 0 {{1f*cfac*wl}}
Cm1 mo1 0 {{1f*cfac*wl}}
Cm2 mo2 0 {{1f*cfac*wl}}
Cm3 mo3 0 {{1f*cfac*wl}}
Cm4 mo4 0 {{1f*cfac*wl}}
Cfb fb 0 {{4f*cfac*wl}}
"""


def chain(f, pword, nout=NOUT):
    tp = 1.0 / f
    n = 16 + pword
    bits = [(VDD if (pword >> k) & 1 else 0) for k in range(4)]
    body = CHAIN.format(th=tp / 2 - 20e-12, tp=tp, p0=bits[0], p1=bits[1], p2=bits[2], p3=bits[3])
    tstop = 0.6e-9 + (nout + 3.5) * n * tp
    t, c = spice(body, tstop, ['v(mo1)'], f'p{pword}_{f/1e9:.2f}g')
    return period_ok(t, c[:, 0], tp, n, nout)


def f_rail_measured():
    """Fastest band (b = 0) at vtune = 0 with the ring in this netlist, tap loaded as in the loop."""
    body = """Vdd vdd 0 {vdd}
Vvt vtune 0 0
Vrst rst 0 0
Vsel sel 0 0
Vp p0 0 0
xvco vtune 0 0 0 0 0 ringp ringn tap vdd 0 vco
Ctap tap 0 {2f*cfac*wl}
Crp ringp 0 {2f*cfac*wl}
Crn ringn 0 {2f*cfac*wl}
xd1 tap mo2 p0 rst mo1 o1 vdd 0 div23_tspc
xd2 o1 mo3 p0 rst mo2 o2 vdd 0 div23
xd3 o2 mo4 p0 rst mo3 o3 vdd 0 div23
xd4 o3 vdd p0 rst mo4 o4 vdd 0 div23
xrt mo1 tap sel fb vdd 0 retime
Co1 o1 0 {1f*cfac*wl}
Cm1 mo1 0 {1f*cfac*wl}
Cm2 mo2 0 {1f*cfac*wl}
"""
    t, c = spice(body, 6e-9, ['v(tap)'], 'frail')
    e = rising(t, c[:, 0], VDD / 2)
    e = e[e > 2e-9]
    if len(e) < 5:
        print('divchain: the ring did not oscillate at band 0, vtune 0')
        sys.exit(1)
    return 1.0 / np.mean(np.diff(e))


CELL = """Vdd vdd 0 {{vdd}}
Vclk clk 0 PULSE(0 {{vdd}} 0 20p 20p {th:.5g} {tp:.5g})
Vrst rst 0 PWL(0 {{vdd}} 0.3n {{vdd}} 0.32n 0)
Vmi mi 0 {mi}
Vp p 0 {mi}
xd clk mi p rst mo o vdd 0 {cell}
Co o 0 {{1f*cfac*wl}}
Cm mo 0 {{1f*cfac*wl}}
Cnx o 0 {cload}
"""


def cell_ok(cell, f, div3):
    tp = 1.0 / f
    # the next cell's clock input is about 8 gate loads: 0.4 fF stands in for them
    body = CELL.format(th=tp / 2 - 20e-12, tp=tp, mi=VDD if div3 else 0, cell=cell,
                       cload='0.4f')
    n = 3 if div3 else 2
    t, c = spice(body, 0.4e-9 + 24 * n * tp, ['v(o)'], f'{cell}_{"d3" if div3 else "d2"}_{f/1e9:.2f}g')
    return period_ok(t, c[:, 0], tp, n, nout=16, trel=0.32e-9)[0]


def main():
    if '.subckt vco' in NET:
        frail = f_rail_measured(); src = 'measured: vco band 0, vtune 0'
    else:
        frail = float(os.environ.get('F_RAIL_GHZ', '4.6')) * 1e9
        src = 'assumed (no vco in the netlist)'
    freq = 1.2 * frail
    print(f'corner = {CORNER or HEADER}')
    print(f'f_rail_ghz = {frail/1e9:.3f}   ({src})')
    print(f'f_clk_required_ghz = {freq/1e9:.3f}')
    ok0, n0 = chain(freq, 0)
    ok15, n15 = chain(freq, 15)
    print(f'divchain_ok_p0 = {int(ok0)}    (output periods checked: {n0})')
    print(f'divchain_ok_p15 = {int(ok15)}    (output periods checked: {n15})')
    fmax = freq if (ok0 and ok15) else 0.0
    f = freq
    steps = int(os.environ.get('DIVCHAIN_STEPS', '5'))
    fail = None
    while ok0 and ok15 and steps > 0:
        f *= 1.15; steps -= 1
        if chain(f, 15, nout=4)[0]:
            fmax = f
        else:
            fail = f
            break
    print(f'divchain_fmax_ghz = {fmax/1e9:.3f}    (highest clock passing; above the required one: '
          f'p = 15 only, 4 output periods, x1.15 steps; '
          + (f'first failure at {fail/1e9:.3f} GHz)' if fail else 'no failure up to the step limit)'))
    if os.environ.get('DIVCHAIN_CELLS', '1') == '1':
        for cell, i in (('div23_tspc', 1), ('div23', 2)):
            req = freq / 2 ** (i - 1)
            best, f, why = 0.0, req, 'step limit (10 steps of 15 %)'
            for _ in range(10):
                if 1.0 / f / 2 - 20e-12 < 8e-12:
                    why = 'the 20 ps source edges need a longer period'
                    break
                if cell_ok(cell, f, False) and cell_ok(cell, f, True):
                    best = f; f *= 1.15
                else:
                    why = f'first failure at {f/1e9:.3f} GHz'
                    break
            print(f'cell_{cell}_fmax_ghz = {best/1e9:.3f}    (alone, /2 and /3, from {req/1e9:.3f} GHz '
                  f'(needed as cell {i}) up in 15 % steps; stopped by {why})')
    print(f'divchain_runs = {NRUN[0]}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
