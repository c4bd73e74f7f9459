#!/usr/bin/env python3
"""pfd_deadzone: PFD + charge pump net charge against phase offset; reset delay; pulse widths.

Usage: HEADER=corner_header.sp [NETLIST=netlist_with_pfd_and_cp.sp] python3 benches/pfd_deadzone.py
       (or --header/--netlist, or --corner NAME for the dev header). Runs benches/pfd_deadzone.sp
       (ngspice, one thread) for offsets -5..+5 ps (1 ps steps) and +-10, +-20, +-50, +-100 ps, and
       computes from the wrdata output: the measured ref-to-fb offset, the net charge into node A
       over the comparison, the up/dn pulse widths, the win pulse. Exits 1 when a simulation fails,
       when the net charge is not strictly monotonic over the offsets, or when the local gain at
       any 1 ps step in -5..+5 ps is below half the gain over +-100 ps (a dead zone), or when the
       pulse width at zero offset is outside 40-80 ps.
"""
import argparse, os, sys
import numpy as np
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cp_match import setup, ngspice, fail

HERE = os.path.dirname(os.path.abspath(__file__))
OFFS = [-100, -50, -20, -10, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 10, 20, 50, 100]


def cross(t, x, th, t0, t1, rise):
    m = (t >= t0) & (t <= t1)
    tt, xx = t[m], x[m]
    s = (xx[:-1] < th) & (xx[1:] >= th) if rise else (xx[:-1] > th) & (xx[1:] <= th)
    i = np.where(s)[0]
    if len(i) == 0:
        return None
    i = i[0]
    return tt[i] + (th - xx[i]) * (tt[i + 1] - tt[i]) / (xx[i + 1] - xx[i])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--header'); ap.add_argument('--netlist'); ap.add_argument('--corner')
    ap.add_argument('--dir')
    args = ap.parse_args()
    run, vdd = setup(args, ['pfd', 'cp'], 'pfd_deadzone')
    deck = open(os.path.join(HERE, 'pfd_deadzone.sp')).read().replace('OLIST', ' '.join(map(str, OFFS)))
    open(os.path.join(run, 'pfd_deadzone.sp'), 'w').write(deck)
    ngspice(run, 'pfd_deadzone.sp')
    rows = []
    print(' set_ps  fb-ref_ps  up_ps   dn_ps   win_ps  net_charge_fC')
    for o in OFFS:
        fn = os.path.join(run, f'dz_{o}.txt')
        if not os.path.isfile(fn):
            fail('missing ' + fn)
        x = np.loadtxt(fn)
        if x.ndim != 2 or x[-1, 0] < 3.49e-9 or not np.all(np.isfinite(x)):
            fail('short or broken run ' + fn)
        t = x[:, 0]
        ref, fb, up, upb, dn, dnb, win, ia = (x[:, 2 * k + 1] for k in range(8))
        h = vdd / 2
        tr = cross(t, ref, h, 1.5e-9, 2.5e-9, True)
        tf = cross(t, fb, h, 1.5e-9, 2.5e-9, True)
        w = {}
        for n, v in (('up', up), ('dn', dn), ('win', win)):
            r = cross(t, v, h, 1.8e-9, 3.0e-9, True)
            f = cross(t, v, h, r, 3.4e-9, False) if r is not None else None
            w[n] = (f - r) if (r is not None and f is not None) else 0.0
        m0 = (t >= 1.5e-9) & (t <= 1.9e-9)
        base = np.trapezoid(ia[m0], t[m0]) / (t[m0][-1] - t[m0][0])
        m = (t >= 1.9e-9) & (t <= 3.4e-9)
        q = np.trapezoid(ia[m] - base, t[m])      # > 0: charge sourced into A (dn)
        rows.append(((tf - tr) * 1e12, q * 1e15, w))
        print(f'{o:6d}  {(tf-tr)*1e12:8.2f}  {w["up"]*1e12:6.1f}  {w["dn"]*1e12:6.1f}  {w["win"]*1e12:6.1f}  {q*1e15:+9.3f}')
    dt = np.array([r[0] for r in rows]); q = np.array([r[1] for r in rows])
    # ref leading (dt > 0) -> up -> the pump sinks: q must fall strictly as dt grows
    dq = np.diff(q) / np.diff(dt)
    gain_wide = (q[-1] - q[0]) / (dt[-1] - dt[0])          # fC/ps over +-100 ps (~ -Icp)
    small = [i for i in range(len(OFFS) - 1) if -5 <= OFFS[i] and OFFS[i + 1] <= 5]
    gmin = min(dq[i] / gain_wide for i in small)
    wu = np.array([r[2]['up'] for r in rows]); wd = np.array([r[2]['dn'] for r in rows])
    zero = {'up': np.interp(0.0, dt, wu), 'dn': np.interp(0.0, dt, wd)}  # at measured fb - ref = 0
    q0 = np.interp(0.0, dt, q)
    # offset where the net charge crosses zero (the loop's lock point)
    z = np.interp(0.0, -q, dt)
    print(f'gain over +-100 ps {gain_wide*1e3:.2f} uA-equivalent (fC/ps x 1000);'
          f' smallest 1 ps step gain in -5..5 ps / wide gain: {gmin:.2f}')
    print(f'pulse_zero_offset_ps up {zero["up"]*1e12:.1f} dn {zero["dn"]*1e12:.1f}'
          f' (measured fb - ref = 0: the reset delay); min pulse width '
          f'{min(r[2]["up"] for r in rows if r[2]["up"] > 0)*1e12:.1f} ps (up) '
          f'{min(r[2]["dn"] for r in rows if r[2]["dn"] > 0)*1e12:.1f} ps (dn)')
    print(f'net_charge_at_zero_fC {q0:+.3f}; zero-charge offset (fb-ref) {z:+.2f} ps')
    ok = True
    if not np.all(dq < 0):
        print('FAIL: net charge not strictly monotonic'); ok = False
    if gmin < 0.5:
        print('FAIL: dead zone (local gain below half)'); ok = False
    for n in ('up', 'dn'):
        if not 40e-12 <= zero[n] <= 80e-12:
            print(f'FAIL: {n} pulse at zero offset outside 40-80 ps'); ok = False
    if not ok:
        sys.exit(1)
    print('PASS')


if __name__ == '__main__':
    main()
