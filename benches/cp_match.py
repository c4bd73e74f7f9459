#!/usr/bin/env python3
"""cp_match: charge-pump up/dn currents and mismatch over node A's window plus swing.

Usage: HEADER=corner_header.sp [NETLIST=netlist_with_cp.sp] python3 benches/cp_match.py
       (or --header FILE --netlist FILE; --corner tt|ss_hot|ss_cold|ff_cold|ff_hot writes the
       dev header of that corner). Runs ngspice (one thread) on benches/cp_match.sp in a fresh
       folder, computes the currents from the wrdata output and exits 1 when a simulation fails
       or the mismatch exceeds 3 %: settled (matching loop at node A's voltage) over
       0.09 .. vdd-0.14 V, and held (loop at va0 in 0.15 .. vdd-0.20 V, node A at va0 +-60 mV).
"""
import argparse, os, re, shutil, subprocess, sys, tempfile
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CORNERS = {  # process, vdd, temp, rfac, cfac (project rules)
    'tt': ('TT', 0.700, 25, 1.0, 1.0), 'ss_hot': ('SS', 0.665, 125, 1.2, 1.2),
    'ss_cold': ('SS', 0.665, -40, 0.8, 1.2), 'ff_cold': ('FF', 0.735, -40, 0.8, 0.8),
    'ff_hot': ('FF', 0.735, 125, 1.2, 0.8)}
LIMIT_PCT = 3.0


def fail(msg):
    print('FAIL:', msg)
    sys.exit(1)


def setup(args, blocks, deck):
    run = args.dir or tempfile.mkdtemp(prefix=os.path.splitext(deck)[0] + '_')
    os.makedirs(run, exist_ok=True)
    header = args.header or os.environ.get('HEADER')
    if not header and args.corner:
        p, v, t, rf, cf = CORNERS[args.corner]
        header = os.path.join(run, 'corner_header.sp')
        with open(header, 'w') as f:
            f.write(f'.include {os.environ["PDK_ROOT"]}/asap7/models/ngspice/7nm_{p}.pm\n.temp {t}\n'
                    f'.param vdd={v}\n.param rfac={rf}\n.param cfac={cf}\n.param wl=1\n')
    if not header or not os.path.isfile(header):
        fail('no corner header (HEADER, --header or --corner)')
    netlist = args.netlist or os.environ.get('NETLIST')
    if not netlist:
        netlist = os.path.join(run, 'blocks_netlist.sp')
        with open(netlist, 'w') as f:
            for b in blocks:
                f.write(open(os.path.join(ROOT, 'blocks', b + '.sp')).read() + '\n')
    if not os.path.isfile(netlist):
        fail('netlist not found: ' + netlist)
    shutil.copy(header, os.path.join(run, 'header.sp'))
    shutil.copy(netlist, os.path.join(run, 'netlist.sp'))
    with open(os.path.join(run, '.spiceinit'), 'w') as f:
        f.write(f'osdi {os.environ["PDK_ROOT"]}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n')
    vdd = None
    for line in open(header):
        m = re.match(r'\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)', line)
        if m:
            vdd = float(m.group(1))
    if vdd is None:
        fail('header has no .param vdd')
    return run, vdd


def ngspice(run, deckfile):
    r = subprocess.run(['ngspice', '-b', deckfile], cwd=run, capture_output=True, text=True)
    log = r.stdout + r.stderr
    open(os.path.join(run, deckfile + '.log'), 'w').write(log)
    bad = [l for l in log.splitlines()
           if re.search(r'(?i)(^error|fatal|abort|timestep too small|singular matrix|no such)', l)]
    if r.returncode != 0 or bad:
        fail(f'ngspice rc={r.returncode}: ' + '; '.join(bad[:5]))
    return log


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--header'); ap.add_argument('--netlist'); ap.add_argument('--corner')
    ap.add_argument('--dir')
    args = ap.parse_args()
    run, vdd = setup(args, ['cp'], 'cp_match')
    lo, hi = 0.15, vdd - 0.20
    vlist = [round(x, 3) for x in np.linspace(lo, hi, 8)]
    edges = [round(lo - 0.06, 3), round(hi + 0.06, 3)]  # swing extremes, matching loop settled there
    deck = open(os.path.join(HERE, 'cp_match.sp')).read().replace('ELIST', ' '.join(map(str, edges))).replace('VLIST', ' '.join(map(str, vlist)))
    open(os.path.join(run, 'cp_match.sp'), 'w').write(deck)
    ngspice(run, 'cp_match.sp')
    print(f'corner header vdd={vdd}; window {lo:.3f} .. {hi:.3f} V, swing +-60 mV; run dir {run}')
    print('settled: matching loop settled at va (dv = 0); held: loop settled at va0, node A stepped')
    print('by dv 0.1 ns before the pulses (the in-cycle swing, which the loop does not follow).')
    print(' va0    dv     va     I_up(sink)  I_dn(source)  mismatch  both-on net  case')
    worst_set, worst_held, icp = 0.0, 0.0, []
    for v in edges + vlist:
        for d in ((0,) if v in edges else (-0.06, 0, 0.06)):
            fn = os.path.join(run, f'cpm_{v}_{d if d else 0}.txt')
            if not os.path.isfile(fn):
                fail('missing ' + fn)
            x = np.loadtxt(fn)
            if x.ndim != 2 or x.shape[0] < 100 or x[-1, 0] < 4.99e-9 or not np.all(np.isfinite(x)):
                fail('short or broken run ' + fn)
            t, i = x[:, 0], x[:, 1]
            def avg(t0, t1):
                m = (t >= t0) & (t <= t1)
                return np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0])
            base = avg(1.5e-9, 1.88e-9)  # idle (leakage), removed from the pulse windows
            iup = -(avg(2.3e-9, 2.6e-9) - base)   # up sinks: current out of node a
            idn = avg(3.3e-9, 3.6e-9) - base      # dn sources
            both = avg(4.3e-9, 4.6e-9) - base
            mis = 200 * (idn - iup) / (idn + iup)
            case = 'settled' if d == 0 else 'held'
            if d == 0:
                worst_set = max(worst_set, abs(mis))
                icp += [iup, idn]
            else:
                worst_held = max(worst_held, abs(mis))
            print(f'{v:.3f} {d:+.2f} {v+d:.3f}  {iup*1e6:8.2f} uA  {idn*1e6:8.2f} uA  {mis:+7.2f} %  {both*1e6:+7.2f} uA  {case}')
    print(f'icp_min_ua {min(icp)*1e6:.2f}  icp_max_ua {max(icp)*1e6:.2f}  (settled, {edges[0]} .. {edges[1]} V)')
    print(f'mismatch_settled_pct {worst_set:.2f}  ({edges[0]} .. {edges[1]} V, limit {LIMIT_PCT})')
    print(f'mismatch_held_swing_pct {worst_held:.2f}  ({lo:.3f} .. {hi:.3f} V +-60 mV, limit {LIMIT_PCT})')
    if not (np.isfinite(worst_set) and np.isfinite(worst_held)):
        fail('no figure')
    if worst_set > LIMIT_PCT or worst_held > LIMIT_PCT:
        fail('mismatch above limit')
    print('PASS')


if __name__ == '__main__':
    main()
