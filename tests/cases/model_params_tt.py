"""Writes tests/cases/model_params_tt.json, the model's example parameter file."""
import json
import pathlib

import numpy as np

VDD = 0.7
V_LO, V_HI = 0.15, VDD - 0.20
VMID = 0.5 * (V_LO + V_HI)

# RING CURVES
# A separable fit f = F(b) s(v) through the tt figures of the loop bench: band 10 near 3.0 GHz
# at 0.31 V with Kvco -1.7 GHz/V, |Kvco| 0.8 .. 2.4 GHz/V over the window.
VTUNE = np.linspace(V_LO, V_HI, 8)
F0, BAND_STEP = 4.8e9, 0.048
SLOPE, CURVE = 0.535, 0.757


def shape(v):
    dv = v - VMID
    return 1.0 - SLOPE * dv + CURVE * dv ** 2


RING_F = [[F0 * np.exp(-BAND_STEP * b) * shape(v) for v in VTUNE] for b in range(32)]

# NOISE SPECTRA
NOISE_F = np.logspace(3, 9, 61)
RING_L = -92.0 - 20 * np.log10(NOISE_F / 1e6) + 10 * np.log10(1 + 3e5 / NOISE_F)
RING_L = np.maximum(RING_L, -160.0)
PUMP_IN2 = 1.6e-23 * (1 + 1e6 / NOISE_F)
CDAC_IN2 = 2.0e-23 * (1 + 1e6 / NOISE_F)

# CDAC TABLE
CDAC_LSB, CDAC_ZERO = 1.5625e-15, 0.83e-15
CDAC_CODES = [0, 8, 16, 24, 31, 32, 33, 40, 48, 56, 63]

record = {
    "about": ("Example input for tests, not a measurement: ring curves shaped to the project's "
              "tt figures (loop bench band 10 near 3.0 GHz at 0.31 V, Kvco -1.7 GHz/V, range "
              "of the osc bench), loop filter and pump from the block design values, and round "
              "placeholder values for the noise spectra, offsets, delays and pulse widths. The "
              "CDAC table is the straight line of cdac_zero and cdac_lsb, with no curvature. "
              "Written by tests/cases/model_params_tt.py; the fit writes the real file per "
              "corner."),
    "corner": "tt", "vdd": VDD, "temp": 25.0, "rfac": 1.0, "cfac": 1.0, "wl": 1.0,
    "f_ref": 125e6,
    "vmid": VMID, "v_lo": V_LO, "v_hi": V_HI, "v_quarter": V_LO + 0.25 * (V_HI - V_LO),
    "ring_vtune": [round(v, 6) for v in VTUNE],
    "ring_f": [[round(f, 1) for f in row] for row in RING_F],
    "icp_up": 60.75e-6, "icp_dn": 59.25e-6,
    "cp_gain_up": 60.75e-6, "cp_gain_dn": 59.25e-6, "cp_gain_span": 40e-12,
    "cp_q0": -0.09e-15,
    "pfd_reset": 60e-12,
    "cdac_lsb": CDAC_LSB, "cdac_zero": CDAC_ZERO,
    "cdac_gain_lo": 0.5, "cdac_gain_hi": 2.0,
    "r1": 4.2e3, "c1": 50e-12, "c2": 3.2e-12, "c3": 1.0e-12,
    "sampler_offset": 2.0e-12, "fb_width": 330e-12, "div_delay": 45e-12, "first_division": 16,
    "noise_f": [float(f"{f:.6g}") for f in NOISE_F],
    "ring_l_dbc": [round(x, 3) for x in RING_L],
    "pump_in2": [float(f"{x:.6g}") for x in PUMP_IN2],
    "cdac_in2": [float(f"{x:.6g}") for x in CDAC_IN2],
    "cdac_pulse": 1.2e-9, "bias_settle": 150e-9,
    "cdac_codes": CDAC_CODES,
    "cdac_table": [float(f"{CDAC_ZERO + (c - 32) * CDAC_LSB:.6g}") for c in CDAC_CODES],
    "cdac_table_word": 16, "cdac_table_level": 0.31,
}

path = pathlib.Path(__file__).with_suffix(".json")
path.write_text(json.dumps(record, indent=1) + "\n")
