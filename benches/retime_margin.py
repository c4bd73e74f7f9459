#!/usr/bin/env python3
"""retime_margin: retiming margin bench for design review R6 (sabspread).

The divider chain as in the loop (xd1 div23_tspc, xd2..xd4 div23, p = 0, 1 fF {cfac*wl} on
o1-o3 and mo1-mo4, 2 fF on tap) and the retimer (xrt retime, d = mo1, clk = tap, fb loaded by
4 fF {cfac*wl} wire + 2 fF of gates + 1 fF for the logic input), clocked by an ideal
full-swing tap (0..vdd, 20 ps edges) at both band ends, 2.3 and 3.6 GHz.
Per run: the delay from the rising tap edge to cell 1's modout edges (50 % crossings at the
retimer's d pin, rising and falling), and the margin from those edges to the retimer's
sampling edge (its internal clock c rising, 50 %), in % of a tap period:
margin = min over modout edges of the distance to the nearest c rising edge (50 % at most).
Each run also checks that fb rises exactly once a division cycle (16 tap periods).
sel = 0 and sel = 1 are separate runs. Wire loads: wl from the header (x1) and twice it (x2).
A sel is safe when its margin is >= 25 % (design review R6) and fb is correct.
Environment: HEADER (or SIGNOFF_HEADER), NETLIST (or SIGNOFF_NETLIST); work dir SIGNOFF_DIR, else
./retime_margin_run. One ngspice thread. Exits non-zero when a simulation fails.
"""
import os, sys, subprocess, re
import numpy as np

HEADER = os.environ.get('HEADER') or os.environ.get('SIGNOFF_HEADER')
NETLIST = os.environ.get('NETLIST') or os.environ.get('SIGNOFF_NETLIST')
WORK = os.environ.get('SIGNOFF_DIR') or os.path.join(os.getcwd(), 'retime_margin_run')
if not HEADER or not NETLIST or not os.path.isfile(HEADER) or not os.path.isfile(NETLIST):
    sys.exit('retime_margin: HEADER and NETLIST must name existing files')
HEADER = os.path.abspath(HEADER); NETLIST = os.path.abspath(NETLIST)
os.makedirs(WORK, exist_ok=True)
os.chdir(WORK)
if not (os.path.exists('.spiceinit') and 'osdi' in open('.spiceinit').read()
        and 'num_threads=1' in open('.spiceinit').read()):
    with open('.spiceinit', 'w') as f:
        f.write(f'osdi {os.environ["PDK_ROOT"]}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n')
HDR = open(HEADER).read()
VDD = float(re.search(r'\.param\s+vdd\s*=\s*([0-9.eE+-]+)', HDR).group(1))
WL = float(re.search(r'\.param\s+wl\s*=\s*([0-9.eE+-]+)', HDR).group(1))
CORNER = os.environ.get('SIGNOFF_CORNER', '')
N = 16

BODY = """Vdd vdd 0 {{vdd}}
Vclk tap 0 PULSE(0 {{vdd}} 0 20p 20p {th:.5g} {tp:.5g})
Vrst rst 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.52n 0)
Vsel sel 0 {sel}
xd1 tap mo2 0 rst mo1 o1 vdd 0 div23_tspc
xd2 o1 mo3 0 rst mo2 o2 vdd 0 div23
xd3 o2 mo4 0 rst mo3 o3 vdd 0 div23
xd4 o3 vdd 0 rst mo4 o4 vdd 0 div23
xrt mo1 tap sel fb vdd 0 retime
Ctap tap 0 {{2f*cfac*wl}}
Co1 o1 0 {{1f*cfac*wl}}
Co2 o2 0 {{1f*cfac*wl}}
Co3 o3 0 {{1f*cfac*wl}}
Cm1 mo1 0 {{1f*cfac*wl}}
Cm2 mo2 0 {{1f*cfac*wl}}
Cm3 mo3 0 {{1f*cfac*wl}}
Cm4 mo4 0 {{1f*cfac*wl}}
Cfbw fb 0 {{4f*cfac*wl}}
Cfbg fb 0 {{3f*cfac}}
"""


def crossings(t, v, th):
    s = v > th
    r = np.where(~s[:-1] & s[1:])[0]
    f = np.where(s[:-1] & ~s[1:])[0]
    x = lambda i: t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return x(r), x(f)


def run(f, sel, wlx, header):
    tp = 1.0 / f
    tag = f'rtm_{f/1e9:.1f}g_sel{sel}_wl{wlx}'
    tstop = 0.6e-9 + 40 * tp + 16 * tp
    deck = (f'* {tag}\n.include {header}\n.include {NETLIST}\n.options method=trap\n'
            + BODY.format(th=tp / 2 - 20e-12, tp=tp, sel=VDD * sel)
            + f'.tran 1p {tstop:.4g} 0 1p uic\n.control\nset wr_singlescale\nrun\n'
            f'wrdata {tag}.txt v(tap) v(mo1) v(xrt.c) v(fb)\n.endc\n.end\n')
    open(f'{tag}.cir', 'w').write(deck)
    if os.path.exists(f'{tag}.txt'):
        os.remove(f'{tag}.txt')
    r = subprocess.run(['ngspice', '-b', f'{tag}.cir'], stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    open(f'{tag}.log', 'w').write(r.stdout)
    bad = re.search(r'(?im)^.*(error|abort|timestep too small|singular matrix|no convergence).*$', r.stdout)
    if r.returncode != 0 or bad or not os.path.exists(f'{tag}.txt'):
        print(f'retime_margin: simulation {tag} failed: rc={r.returncode} {bad.group(0) if bad else "no waveform"}')
        sys.exit(1)
    d = np.loadtxt(f'{tag}.txt')
    if d.ndim != 2 or d[-1, 0] < 0.999 * tstop:
        print(f'retime_margin: simulation {tag} stopped early'); sys.exit(1)
    t = d[:, 0]; th = VDD / 2
    tap_r, _ = crossings(t, d[:, 1], th)
    mo_r, mo_f = crossings(t, d[:, 2], th)
    c_r, _ = crossings(t, d[:, 3], th)
    fb_r, _ = crossings(t, d[:, 4], th)
    if len(mo_r) < 2 or len(mo_f) < 2 or len(fb_r) < 2:
        print(f'retime_margin: {tag}: chain or retimer produced too few edges '
              f'(mo1 {len(mo_r)}, fb {len(fb_r)})')
        return None
    # delay from the rising tap edge that launches each modout edge
    def delay(te):
        prev = tap_r[tap_r < te]
        return te - prev[-1]
    d_r = np.mean([delay(x) for x in mo_r]); d_f = np.mean([delay(x) for x in mo_f])
    marg = min(np.min(np.abs(c_r - te)) for te in np.concatenate([mo_r, mo_f])) / tp * 100
    fb_r = fb_r[fb_r > mo_r[0]]        # edges before the first modout pulse are start-up
    fbp = np.diff(fb_r) / tp
    fb_ok = bool(len(fbp) >= 1 and np.all(np.abs(fbp - N) < 0.25))
    return d_r, d_f, marg, fb_ok


def main():
    print(f'corner = {CORNER or HEADER}   wl (header) = {WL:g}')
    res = {}
    for wlx in (1, 2):
        if wlx == 1:
            header = HEADER
        else:
            header = os.path.abspath(f'retime_margin_header_wlx2.sp')
            open(header, 'w').write(re.sub(r'(\.param\s+wl\s*=\s*)([0-9.eE+-]+)',
                                           lambda m: f'{m.group(1)}{2*WL:g}', HDR))
        sfx = '' if wlx == 1 else '_wlx2'
        for f, fn in ((2.3e9, '2p3'), (3.6e9, '3p6')):
            safe = []
            for sel in (0, 1):
                r = run(f, sel, wlx, header)
                if r is None:
                    print(f'retime_margin_pct_sel{sel}_{fn}{sfx} = 0    (chain/retimer failed)')
                    continue
                d_r, d_f, m, ok = r
                if sel == 0:
                    print(f'modout_delay_ps_{fn}{sfx} = {d_r*1e12:.1f}    (tap rise to mo1 rise; '
                          f'to mo1 fall {d_f*1e12:.1f} ps; period {1e12/f:.1f} ps)')
                print(f'retime_margin_pct_sel{sel}_{fn}{sfx} = {m:.1f}    (fb once per cycle: {int(ok)})')
                if m >= 25 and ok:
                    safe.append(sel)
            print(f'retime_safe_sel_{fn}{sfx} = {",".join(map(str, safe)) if safe else "none"}')
            res[(fn, wlx)] = safe
    return 0


if __name__ == '__main__':
    sys.exit(main())
