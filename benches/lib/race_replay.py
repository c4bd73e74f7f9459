"""Band-search races replayed from measured fb edges: reference trains, the rule and the events."""
import re

import numpy as np

EDGES = 32                       # fb edge and reference edge of the race
FIRST = 16                       # the chain's first division after a release
RST_ASSERT = 10e-12              # race block's own reset, after the case's first events
RST_RELEASE = 500e-12
EVENT_CODES = {"rst": 0, "hold": 1, "ref": 2, "fb": 3, "case": 4}


class RaceError(RuntimeError):
    """Edges that cannot decide a race."""


def _times(name, values):
    x = np.asarray(values, float)
    if x.ndim != 1:
        raise RaceError(f"{name} is not a list of times")
    if not np.all(np.isfinite(x)):
        raise RaceError(f"{name}: {np.count_nonzero(~np.isfinite(x))} times are NaN or inf")
    if np.any(np.diff(x) <= 0):
        raise RaceError(f"{name}: times do not increase")
    return x


def divisions(n_int, count):
    """Tap periods of divisions 1..count after a release: the chain's first is FIRST whatever
    its word, the next n_int - FIRST are one longer (band_search's p_extra), then n_int."""
    if not FIRST <= n_int <= FIRST + 15 or count < 1:
        raise RaceError(f"ratio {n_int} or {count} divisions")
    return [FIRST] + [n_int + 1 if k <= n_int - FIRST + 1 else n_int for k in range(2, count + 1)]


def fb_after(fb_rise, release, count=EDGES + 1):
    """The rising fb edges after the release, numbered from 1; at least `count` of them."""
    rise = _times("fb edges", fb_rise)
    if not np.isfinite(release):
        raise RaceError(f"release at {release}")
    after = rise[rise > release]
    if len(after) < count:
        raise RaceError(f"{len(after)} fb edges after the release, {count} needed")
    return after


def offsets(fb_period, spans=(0.2e-9, 0.5e-9, 1e-9, 2e-9, 3e-9), periods=(1, 2)):
    """Leads of fb edge 32 on reference edge 32 (positive: fb first), each on both sides."""
    if not (np.isfinite(fb_period) and fb_period > 0):
        raise RaceError(f"fb period {fb_period}")
    one_side = list(spans) + [n * fb_period for n in periods]
    return [s * d for d in one_side for s in (1, -1)]


def reference(edges_fb, ref0, lead):
    """Period and edge 32 of a reference that starts at ref0 and reaches edge 32 `lead` after
    fb edge 32 (a positive lead: fb first), as a ring off the reference's ratio would race it."""
    ref32 = edges_fb[EDGES - 1] + lead
    if not ref32 > ref0:
        raise RaceError(f"reference edge 32 at {ref32:.6g} s before edge 0 at {ref0:.6g} s")
    return (ref32 - ref0) / EDGES, ref32


def rule_fast(edges_fb, ref32):
    """The race's rule: fast exactly when fb edge 32 after the release precedes reference
    edge 32."""
    return bool(edges_fb[EDGES - 1] < ref32)


def events(cases, fb_rise, fb_fall, hold_fall, record_end, ref0):
    """Events for the replay bench, each case in its own span: the race block's reset, hold
    high until its measured fall, every measured fb edge, and the reference from edge 0 to the
    falling edge after edge 34. cases = [(period, ref32), ...]. Returns the lines, in ps."""
    rise, fall = _times("fb rises", fb_rise), _times("fb falls", fb_fall)
    if not hold_fall > ref0 > RST_RELEASE:
        raise RaceError(f"hold falls at {hold_fall:.6g} s, reference edge 0 at {ref0:.6g} s")
    span = max(record_end, ref0 + max(p for p, _ in cases) * (EDGES + 3)) + 10e-9
    lines = []
    for k, (period, ref32) in enumerate(cases):
        if not ref32 + period / 2 < record_end:
            raise RaceError(f"case {k}: the decision's sample at {ref32 + period / 2:.6g} s "
                            f"lies past the record's end at {record_end:.6g} s")
        base = k * span
        out = [(0.0, "case", k), (0.0, "ref", 0), (0.0, "fb", 0), (RST_ASSERT, "rst", 1),
               (RST_ASSERT, "hold", 1), (RST_RELEASE, "rst", 0), (hold_fall, "hold", 0)]
        out += [(t, "fb", 1) for t in rise] + [(t, "fb", 0) for t in fall]
        for n in range(EDGES + 3):
            out += [(ref0 + n * period, "ref", 1), (ref0 + (n + 0.5) * period, "ref", 0)]
        out.sort(key=lambda e: e[0])
        lines += [f"{round((base + t) * 1e12)} {EVENT_CODES[name]} {value}"
                  for t, name, value in out]
    return lines


def decisions(log, count):
    """The replay's decisions, case by case; a case without exactly one decision raises."""
    found = re.findall(r"^DECISION case (-?\d+) fast ([01])$", log, re.MULTILINE)
    if "ERROR" in log or not re.search(r"^END lines \d+ decisions \d+$", log, re.MULTILINE):
        raise RaceError("the replay did not run to its end")
    fast = {}
    for k, value in found:
        k = int(k)
        if k in fast or not 0 <= k < count:
            raise RaceError(f"case {k} decided twice or is unknown")
        fast[k] = value == "1"
    if len(fast) != count:
        raise RaceError(f"{len(fast)} of {count} cases decided")
    return [fast[k] for k in range(count)]
