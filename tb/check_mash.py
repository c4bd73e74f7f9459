#!/usr/bin/env python3
"""Compare tb_mash traces of the RTL with the Python MASH."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import mash  # noqa: E402

WORDS_DIV = ("y", "p", "p_sat", "dith", "r", "d")
WORDS_REF = ("d", "sgn", "small")


def read_trace(path):
    """List of (header dict, int array of D rows) per input set."""
    sets = []
    with open(path) as fh:
        for line in fh:
            tok = line.split()
            if not tok:
                continue
            if tok[0] == "S":
                keys = ("id", "n_int", "frac0", "fstep", "enable", "dither", "ncyc", "div_lat")
                sets.append((dict(zip(keys, map(int, tok[1:9]))), []))
            elif tok[0] == "D":
                sets[-1][1].append([int(t) for t in tok[1:] if t != "|"])
    return [(h, np.array(rows, dtype=np.int64).reshape(-1, 11)) for h, rows in sets]


def compare_set(head, rows):
    """Mismatching words of one set."""
    n = head["ncyc"]
    k = np.arange(n, dtype=np.int64)
    frac = head["frac0"] + k * head["fstep"]
    ref = mash.run(head["n_int"], frac, dither=bool(head["dither"]), enable=bool(head["enable"]))
    expect_div = np.stack([ref["y"], ref["p"], ref["p_sat"].astype(np.int64), ref["dith"],
                           ref["r"], ref["d"]], axis=1)
    src = np.arange(1, n + 1) - 1 - head["div_lat"]
    ok = src >= 0
    srcc = np.clip(src, 0, None)
    expect_ref = np.stack([np.where(ok, ref["d"][srcc], 32),
                           np.where(ok, ref["sgn"][srcc], 0),
                           np.where(ok, ref["small"][srcc].astype(np.int64), 1)], axis=1)
    words = len(WORDS_DIV) + len(WORDS_REF)
    missing = max(0, n - len(rows)) * words + max(0, len(rows) - n) * words
    rows = rows[:n]
    m = len(rows)
    bad = 0
    if m:
        if not (np.array_equal(rows[:, 0], k[:m]) and np.array_equal(rows[:, 7], k[:m] + 1)):
            return missing + m * words
        got_div = rows[:, 1:7]
        got_ref = rows[:, 8:11]
        bad_div = got_div != expect_div[:m]
        bad_ref = got_ref != expect_ref[:m]
        bad = int(bad_div.sum() + bad_ref.sum())
        for j, name in enumerate(WORDS_DIV):
            if bad_div[:, j].any():
                first = int(np.argmax(bad_div[:, j]))
                print(f"  set {head['id']}: {name} differs in {int(bad_div[:, j].sum())} words,"
                      f" first at k={first}: rtl {got_div[first, j]} model {expect_div[first, j]}")
        for j, name in enumerate(WORDS_REF):
            if bad_ref[:, j].any():
                first = int(np.argmax(bad_ref[:, j]))
                print(f"  set {head['id']}: ref {name} differs in {int(bad_ref[:, j].sum())}"
                      f" words, first at n={first + 1}")
    return bad + missing


def main(paths):
    if not paths:
        print("usage: check_mash.py TRACE [TRACE ...]", file=sys.stderr)
        return 2
    total = 0
    for path in paths:
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            print(f"{path}: missing or empty trace")
            return 2
        sets = read_trace(path)
        if not sets:
            print(f"{path}: no input sets")
            return 2
        n_words = 0
        bad = 0
        for head, rows in sets:
            bad += compare_set(head, rows)
            n_words += head["ncyc"] * (len(WORDS_DIV) + len(WORDS_REF))
        print(f"{path}: {len(sets)} sets, {n_words} words compared, mash_mismatches = {bad}")
        total += bad
    print(f"mash_mismatches = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
