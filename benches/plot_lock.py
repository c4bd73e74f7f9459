"""doc/plots/lock.png: the lock transient of the loop and frac benches."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    *inputs, out = sys.argv[1:]
    if not inputs:
        sys.exit("usage: plot_lock.py CYCLES.csv [...] OUT.png")
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=100)
    for path in inputs:
        d = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
        parts = path.split("/")
        label = parts[-2] + " " + parts[-1].replace("_cycles.csv", "")
        ax1.plot(d[:, 0] * 1e6, d[:, 1] * 1e12, ".-", ms=3, lw=0.8, label=label)
        ax2.plot(d[:, 0] * 1e6, d[:, 2], ".-", ms=3, lw=0.8, label=label)
    ax1.set_ylabel("fb - ref edge (ps)")
    ax2.set_ylabel("vtune (V)")
    ax2.set_xlabel("time (us)")
    ax1.grid(alpha=0.3)
    ax2.grid(alpha=0.3)
    ax1.legend(fontsize=8)
    fig.suptitle("sabspread loop, settling runs of the two-run form (benches/plot_lock.py)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
