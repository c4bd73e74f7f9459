import json
import math
import pathlib

import numpy as np

SCALARS = (
    "vdd", "temp", "rfac", "cfac", "wl", "f_ref",
    "vmid", "v_lo", "v_hi", "v_quarter",
    "icp_up", "icp_dn", "cp_gain_up", "cp_gain_dn", "cp_gain_span", "cp_q0",
    "pfd_reset",
    "cdac_lsb", "cdac_zero", "cdac_gain_lo", "cdac_gain_hi",
    "r1", "c1", "c2", "c3",
    "sampler_offset", "fb_width", "div_delay", "first_division",
    "cdac_pulse", "bias_settle",
)
ARRAYS = ("ring_vtune", "noise_f", "ring_l_dbc", "pump_in2", "cdac_in2")
CDAC_TABLE = ("cdac_codes", "cdac_table", "cdac_table_word", "cdac_table_level")
BANDS = 32
TABLE_CODES_MIN = 9
LOCAL_GAP = 0.005         # a window point this close to a local point gives way to it


class ParamsError(ValueError):
    pass


class Params:
    """One corner's fitted loop parameters, SI units, as the fit writes them."""

    def __init__(self, record):
        if not isinstance(record, dict):
            raise ParamsError("parameters must be a JSON object")
        missing = [k for k in ("corner",) + SCALARS + ARRAYS + ("ring_f",) + CDAC_TABLE
                   if k not in record]
        if missing:
            raise ParamsError("missing keys: " + ", ".join(missing))
        self.record = record
        self.corner = str(record["corner"])

        for key in SCALARS:
            value = record[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParamsError(f"{key} is not a number: {value!r}")
            if not math.isfinite(value):
                raise ParamsError(f"{key} is not finite: {value!r}")
            setattr(self, key, float(value))
        self.first_division = int(round(self.first_division))

        for key in ARRAYS:
            setattr(self, key, self._array(key, record[key]))
        self.ring_f = self._array("ring_f", record["ring_f"])

        # A fit may measure only some bands (the step bench measures the band it runs in);
        # asking for another band then fails rather than reading a neighbour's curve.
        bands = record.get("ring_bands", list(range(BANDS)))
        if (not isinstance(bands, list) or not bands
                or any(isinstance(b, bool) or not isinstance(b, int) or not 0 <= b < BANDS
                       for b in bands) or len(set(bands)) != len(bands)):
            raise ParamsError(f"ring_bands must list distinct bands 0..{BANDS - 1}")
        self.ring_bands = list(bands)
        self._band_row = {b: i for i, b in enumerate(bands)}

        self._check()
        self._read_cdac_table(record)
        self.ring_local = self._local(record.get("ring_local", []))
        self._curves = {b: self._merge(b) for b in self.ring_bands}

    def _read_cdac_table(self, record):
        codes, table = record["cdac_codes"], record["cdac_table"]
        word, level = record["cdac_table_word"], record["cdac_table_level"]
        if (not isinstance(codes, list) or len(codes) < TABLE_CODES_MIN
                or any(isinstance(c, bool) or not isinstance(c, int) for c in codes)):
            raise ParamsError(f"cdac_codes must list {TABLE_CODES_MIN} or more integer codes")
        if codes[0] != 0 or codes[-1] != 63 or any(b <= a for a, b in zip(codes, codes[1:])):
            raise ParamsError("cdac_codes must rise from 0 to 63")
        q = self._array("cdac_table", table)
        if q.shape != (len(codes),):
            raise ParamsError("cdac_table must hold one charge per code")
        if not q[-1] > q[0]:
            raise ParamsError("cdac_table: the charge at code 63 must be above that at 0")
        if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word <= 63:
            raise ParamsError(f"cdac_table_word must be a gain word 0..63: {word!r}")
        if (isinstance(level, bool) or not isinstance(level, (int, float))
                or not self.v_lo <= level <= self.v_hi):
            raise ParamsError(f"cdac_table_level must lie in the control window: {level!r}")
        self.cdac_codes = np.array(codes, dtype=float)
        self.cdac_table = q
        self.cdac_table_word = word
        self.cdac_table_level = float(level)

    @staticmethod
    def _array(key, value):
        try:
            arr = np.asarray(value, dtype=float)
        except (TypeError, ValueError) as exc:
            raise ParamsError(f"{key} is not numeric") from exc
        if arr.size == 0 or not np.all(np.isfinite(arr)):
            raise ParamsError(f"{key} is empty or holds a NaN or infinity")
        return arr

    def _local(self, spans):
        """Pairs of ring points measured on a band around a lock point."""
        if not isinstance(spans, list):
            raise ParamsError("ring_local must be a list")
        out = []
        for span in spans:
            if not isinstance(span, dict) or set(span) != {"band", "vtune", "f"}:
                raise ParamsError("a ring_local entry needs exactly band, vtune and f")
            band = span["band"]
            if isinstance(band, bool) or not isinstance(band, int) or band not in self._band_row:
                raise ParamsError(f"ring_local: band {band!r} was not measured by the fit")
            v = self._array("ring_local vtune", span["vtune"])
            f = self._array("ring_local f", span["f"])
            if v.ndim != 1 or v.size < 2 or v.shape != f.shape or np.any(np.diff(v) <= 0):
                raise ParamsError("ring_local: vtune must ascend, one frequency a point")
            if np.any(f <= 0):
                raise ParamsError("ring_local holds a frequency <= 0")
            out.append((band, v, f))
        return out

    def _merge(self, band):
        """The band's curve: the window points with the local points added. A window point
        inside a local span or within LOCAL_GAP of a local point is left out, so the segment
        across a lock point is the measured local one."""
        local = [(v, f) for b, v, f in self.ring_local if b == band]
        if not local:
            return self.ring_vtune, self.ring_f[self.band_row(band)]
        lv = np.concatenate([v for v, _ in local])
        lf = np.concatenate([f for _, f in local])
        keep = [(v, f) for v, f in zip(self.ring_vtune, self.ring_f[self.band_row(band)])
                if np.min(np.abs(lv - v)) > LOCAL_GAP
                and not any(sv[0] < v < sv[-1] for sv, _ in local)]
        v = np.concatenate([lv, [x for x, _ in keep]])
        f = np.concatenate([lf, [y for _, y in keep]])
        order = np.argsort(v)
        v, f = v[order], f[order]
        if np.any(np.diff(v) <= 0):
            raise ParamsError(f"ring_local: band {band} has two points at one vtune")
        if np.any(np.diff(f) >= 0):
            raise ParamsError(f"band {band} does not slow down as vtune rises")
        return v, f

    def _check(self):
        k = self.ring_vtune.size
        if self.ring_vtune.ndim != 1 or k < 3 or np.any(np.diff(self.ring_vtune) <= 0):
            raise ParamsError("ring_vtune must hold K >= 3 ascending points")
        if self.ring_f.shape != (len(self.ring_bands), k):
            raise ParamsError(f"ring_f must be {len(self.ring_bands)} lists of {k} frequencies")
        if np.any(self.ring_f <= 0):
            raise ParamsError("ring_f holds a frequency <= 0")
        n = self.noise_f.size
        for key in ("ring_l_dbc", "pump_in2", "cdac_in2"):
            if getattr(self, key).shape != (n,):
                raise ParamsError(f"{key} must have one value per noise_f point")
        if np.any(np.diff(self.noise_f) <= 0) or self.noise_f[0] <= 0:
            raise ParamsError("noise_f must be positive and ascending")
        positive = ("f_ref", "icp_up", "icp_dn", "cp_gain_up", "cp_gain_dn", "cp_gain_span",
                    "cdac_lsb", "cdac_gain_lo", "cdac_gain_hi",
                    "r1", "c1", "c2", "c3", "cdac_pulse", "pfd_reset", "vdd", "fb_width")
        for key in positive:
            if getattr(self, key) <= 0:
                raise ParamsError(f"{key} must be positive")
        if not self.v_lo < self.vmid < self.v_hi:
            raise ParamsError("vmid must lie inside the control window")
        if self.first_division < 2:
            raise ParamsError("first_division must be at least 2")

    # DERIVED QUANTITIES

    def band_freq(self, band, vtune):
        """Ring frequency of a band, linear between the fitted points, extended at the ends."""
        self.band_row(band)
        v, f = self._curves[band]
        if vtune <= v[0]:
            slope = (f[1] - f[0]) / (v[1] - v[0])
            return f[0] + slope * (vtune - v[0])
        if vtune >= v[-1]:
            slope = (f[-1] - f[-2]) / (v[-1] - v[-2])
            return f[-1] + slope * (vtune - v[-1])
        return float(np.interp(vtune, v, f))

    def kvco(self, band, vtune):
        """dF/dV of a band (Hz/V, negative: vtune up slows the ring) over the segment of its
        curve that holds vtune: the local slope where the fit measured one."""
        self.band_row(band)
        return self._slope(*self._curves[band], vtune)

    def kvco_chord(self, band, vtune):
        """The same from the window points alone, without the local points."""
        return self._slope(self.ring_vtune, self.ring_f[self.band_row(band)], vtune)

    def local_span(self, band, vtune):
        """The local span of the band that holds vtune farthest from its nearer end, as
        (low, high), or None. Spans measured in later rounds overlap the earlier ones, and a
        lock point near the end of one can sit well inside another."""
        self.band_row(band)
        if isinstance(vtune, bool) or not isinstance(vtune, (int, float)) or not math.isfinite(vtune):
            raise ParamsError(f"local_span: vtune is not a finite number: {vtune!r}")
        spans = [(float(v[0]), float(v[-1])) for b, v, _ in self.ring_local
                 if b == band and v[0] <= vtune <= v[-1]]
        return max(spans, key=lambda s: min(vtune - s[0], s[1] - vtune)) if spans else None

    @staticmethod
    def _slope(v, f, vtune):
        i = int(np.clip(np.searchsorted(v, vtune) - 1, 0, v.size - 2))
        return (f[i + 1] - f[i]) / (v[i + 1] - v[i])

    def band_row(self, band):
        if band not in self._band_row:
            raise ParamsError(f"band {band} was not measured by the fit")
        return self._band_row[band]

    def gain_factor(self, word):
        """CDAC charge at gain word `word` relative to word 16, linear in each half."""
        if word <= 16:
            return self.cdac_gain_lo + (1.0 - self.cdac_gain_lo) * word / 16.0
        return 1.0 + (self.cdac_gain_hi - 1.0) * (word - 16) / 47.0

    def cdac_charge(self, code, word):
        """CDAC charge at a code and gain word: the measured table, linear between its codes,
        scaled from the table's gain word by the gain curve."""
        q = np.interp(code, self.cdac_codes, self.cdac_table)
        return q * self.gain_factor(word) / self.gain_factor(self.cdac_table_word)

    def cdac_end_points(self):
        """Offset and slope (C a code) of the table's end-point line."""
        slope = (self.cdac_table[-1] - self.cdac_table[0]) / 63.0
        return self.cdac_table[0], slope

    def cdac_inl_lsb(self):
        """Largest distance of the table from its end-point line, in LSB of that line."""
        offset, slope = self.cdac_end_points()
        return float(np.max(np.abs(self.cdac_table - offset - slope * self.cdac_codes)) / slope)

    @property
    def cp_gain(self):
        """Mean charge per second of fb - ref of the PFD and pump from short pulses (A)."""
        return 0.5 * (self.cp_gain_up + self.cp_gain_dn)


def straight_cdac(record):
    """The record with the CDAC table replaced by the straight line through its code 32 with
    the end-point slope, the DAC as the model took it before the table."""
    p = load_params(record)
    _, slope = p.cdac_end_points()
    zero = np.interp(32, p.cdac_codes, p.cdac_table)
    out = dict(p.record)
    out["cdac_table"] = [float(zero + (c - 32) * slope) for c in p.cdac_codes]
    return out


def load_params(source):
    """Params from a path to the fit's JSON file, a JSON text already read, or a dict."""
    if isinstance(source, Params):
        return source
    if isinstance(source, dict):
        return Params(source)
    path = pathlib.Path(source)
    if not path.is_file():
        raise ParamsError(f"no parameter file {path}")
    try:
        record = json.loads(path.read_text(), parse_constant=_refuse_constant)
    except json.JSONDecodeError as exc:
        raise ParamsError(f"{path}: not JSON ({exc})") from exc
    return Params(record)


def _refuse_constant(name):
    raise ParamsError(f"parameter file holds {name}")
