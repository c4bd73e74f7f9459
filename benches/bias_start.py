#!/usr/bin/env python3
"""bias_start: bias start-up time, output currents and voltages, shut-down.

Usage: HEADER=corner_header.sp [NETLIST=netlist_with_bias.sp] python3 benches/bias_start.py
       (or --header/--netlist, or --corner NAME for the dev header). Runs benches/bias_start.sp
       (ngspice, one thread) and computes from its wrdata output: the time from en's rise until
       iref_cp, iref_dac (currents through the consumer diodes) and vbn stay within 2 % of their
       final values; vmid, vcm; the off current after en falls. Exits 1 when a
       simulation fails or start-up takes more than 200 ns or the block does not turn off.
"""
import argparse, os, sys
import numpy as np
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cp_match import setup, ngspice, fail  # shared runner (header/netlist/.spiceinit handling)

HERE = os.path.dirname(os.path.abspath(__file__))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--header'); ap.add_argument('--netlist'); ap.add_argument('--corner')
    ap.add_argument('--dir')
    args = ap.parse_args()
    run, vdd = setup(args, ['bias'], 'bias_start')
    open(os.path.join(run, 'bias_start.sp'), 'w').write(open(os.path.join(HERE, 'bias_start.sp')).read())
    ngspice(run, 'bias_start.sp')
    fn = os.path.join(run, 'bias_start.txt')
    if not os.path.isfile(fn):
        fail('no waveform')
    x = np.loadtxt(fn)
    if x.ndim != 2 or x[-1, 0] < 399e-9 or not np.all(np.isfinite(x)):
        fail('short or broken run')
    t = x[:, 0]
    en, icp, idac, vbn, vmid, vcm, idd = (x[:, 2 * k + 1] for k in range(7))
    t_en = t[np.argmax(en > vdd / 2)]
    on = (t > 290e-9) & (t < 309e-9)
    off = t > 390e-9
    worst = 0.0
    for name, v, rel in (('iref_cp', icp, True), ('iref_dac', idac, True), ('vbn', vbn, False),
                         ('vmid', vmid, False), ('vcm', vcm, False)):
        final = v[on].mean()
        tol = 0.02 * abs(final)
        bad = np.where((t > t_en) & (t < 309e-9) & (np.abs(v - final) > tol))[0]
        ts = (t[bad[-1]] - t_en) if len(bad) else 0.0
        unit = (f'{final*1e6:.2f} uA' if rel else f'{final:.4f} V')
        print(f'{name:9s} final {unit:>10s}  within 2 % from {ts*1e9:6.1f} ns after en rises')
        if name in ('iref_cp', 'iref_dac', 'vbn'):
            worst = max(worst, ts)
    print(f'iref_cp after en falls: {icp[off].mean()*1e9:.2f} nA; supply current on '
          f'{-idd[on].mean()*1e6:.1f} uA, off {-idd[off].mean()*1e6:.1f} uA (dividers stay on)')
    print(f'startup_ns {worst*1e9:.1f}  (limit 200)')
    if not np.isfinite(worst) or worst > 200e-9:
        fail('start-up above 200 ns')
    if abs(icp[off].mean()) > 0.01 * abs(icp[on].mean()):
        fail('does not turn off')
    print('PASS')


if __name__ == '__main__':
    main()
