import numpy as np

from model.plant import SAMPLE_DELAY


class LinearLoop:
    """Small-signal loop at one lock point, in time units (output phase as a delay in s).

    Two forms of the same loop: the exact per-reference-cycle map of the sample-hold filter
    (charge at the cycle start, sharing onto C3 at ts, hold to the next sample), and the
    continuous open-loop paths. A noise source takes its continuous path to the output and the
    loop's correction 1 - H from the exact map, which repeats every f_ref as a sampled loop's
    does.
    """

    def __init__(self, params, band, vtune, f0=None):
        p = self.p = params
        self.band = band
        self.vtune = vtune
        self.kvco = p.kvco(band, vtune)
        self.f0 = p.band_freq(band, vtune) if f0 is None else f0
        self.period = 1.0 / p.f_ref
        self.ts = p.cdac_pulse + SAMPLE_DELAY
        self.icp = p.cp_gain

    # FILTER

    def z_node(self, s):
        """Impedance at node A: C2 against R1 in series with C1."""
        p = self.p
        return 1.0 / (s * p.c2 + 1.0 / (p.r1 + 1.0 / (s * p.c1)))

    def hold(self, s):
        """Sample-hold from node A to vtune: sharing pole, hold and sample delay."""
        p = self.p
        share = p.c2 / (p.c2 + p.c3)
        z = np.exp(s * self.period)
        pole = share / (1 - (1 - share) / z)
        zoh = (1 - 1 / z) / (s * self.period)
        return pole * zoh * np.exp(-s * self.ts)

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (self.icp * self.p.f_ref * self.z_node(s) * self.hold(s)
                * abs(self.kvco) / (self.f0 * s))

    # CLOSED-LOOP TRANSFERS (CONTINUOUS)

    def h_ref(self, f):
        g = self.open_loop(f)
        return g / (1 + g)

    def correction(self, f):
        """1 - H from the exact map: what of an output disturbance the loop leaves."""
        return 1 - self.h_ref_exact(f)

    def h_ring(self, f):
        return self.correction(f)

    def h_current(self, f):
        """Node-A current (A) to output delay (s)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (self.z_node(s) * self.hold(s) * abs(self.kvco) / (self.f0 * s)
                * self.correction(f))

    def h_resistor(self, f):
        """Noise voltage in series with R1 to output delay (s)."""
        p = self.p
        s = 2j * np.pi * np.asarray(f, dtype=float)
        divider = (1 / (s * p.c2)) / (1 / (s * p.c2) + p.r1 + 1 / (s * p.c1))
        return divider * self.hold(s) * abs(self.kvco) / (self.f0 * s) * self.correction(f)

    def h_vtune(self, f):
        """Held vtune noise to output delay (s)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return abs(self.kvco) / (self.f0 * s) * self.correction(f)

    # EXACT PER-CYCLE MAP

    def cycle_map(self):
        """x[n+1] = A x[n] + B u[n], x = (vA, v1, vtune, output delay) at ref edge n, u = ref delay."""
        p, T, ts = self.p, self.period, self.ts
        ctot = p.c1 + p.c2
        tau = p.r1 * p.c1 * p.c2 / ctot

        def network(dt):
            # node A and C1 with no current: the mean holds, the difference decays
            m = np.eye(4)
            d = np.exp(-dt / tau)
            a = p.c2 / ctot
            b = p.c1 / ctot
            m[0, 0], m[0, 1] = a + b * d, b - b * d
            m[1, 0], m[1, 1] = a - a * d, b + a * d
            return m

        charge = np.eye(4)
        charge[0, 3] = -self.icp / p.c2            # q = -Icp e, e = delay - ref delay
        share = np.eye(4)
        k = p.c2 / (p.c2 + p.c3)
        share[0, 0] = share[2, 0] = k
        share[0, 2] = share[2, 2] = 1 - k
        a = network(T - ts) @ share @ network(ts) @ charge
        # ring phase over the cycle: old vtune until ts, new vtune after it
        ring = np.zeros(4)
        ring[2] = self.kvco * ts / self.f0
        ring_new = np.zeros(4)
        ring_new[2] = self.kvco * (T - ts) / self.f0
        row = np.zeros(4)
        row[3] = 1.0
        after_share = share @ network(ts) @ charge
        a[3] = row - ring - ring_new @ after_share
        b_in = np.zeros(4)
        b_in[0] = self.icp / p.c2
        b_ref = (network(T - ts) @ share @ network(ts)) @ b_in
        b_ref[3] = -ring_new @ (share @ network(ts) @ b_in)
        return a, b_ref

    def h_ref_exact(self, f):
        """Reference delay to output delay from the per-cycle map, at z = exp(j 2 pi f T)."""
        a, b = self.cycle_map()
        z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float)) * self.period)
        systems = z[:, None, None] * np.eye(4) - a
        rhs = np.broadcast_to(b.astype(complex), (z.size, 4))[..., None]
        return np.linalg.solve(systems, rhs)[:, 3, 0]
