import sys

import matplotlib
import numpy as np

from model.figures import JITTER_RATIO, jitter
from model.params import load_params

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def plot(params, out):
    """Output phase noise by source at ratio 24.1 into out; returns the jitter by source (s)."""
    params = load_params(params)
    rms, loop, f, spectra = jitter(params)
    f0 = JITTER_RATIO * params.f_ref
    to_dbc = (2 * np.pi * f0) ** 2 / 2

    fig, ax = plt.subplots(figsize=(7, 4.5))
    for name, s in spectra.items():
        ax.semilogx(f, 10 * np.log10(s * to_dbc + 1e-30),
                    label=f"{name} {rms[name] * 1e12:.2f} ps")
    total = sum(spectra.values())
    ax.semilogx(f, 10 * np.log10(total * to_dbc), "k", lw=2,
                label=f"total {rms['total'] * 1e12:.2f} ps")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(-170, -70)
    ax.grid(True, which="both", alpha=0.3)
    ax.set_title(f"model, {params.corner} parameters, {f0 / 1e9:.4f} GHz, "
                 f"band {loop.plant.band}, LMS word {loop.logic.lms.word}")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return rms


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m model.plot_noise PARAMS.json OUT.png")
    plot(argv[1], argv[2])


if __name__ == "__main__":
    main(sys.argv)
