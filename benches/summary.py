"""Worst figure of every judged row at every corner, from one signoff run's spec/values.csv.

Usage: summary.py RUN_DIR [LIMITS_TOML ...]. Prints a Markdown table for the README: for each
row the value nearest its limit at each corner (wire loads x1 and, where the run has them, x2),
and the limit. Rows are read from the locked limits and the project's configuration.
"""
import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def rows_of(paths):
    rows = {}
    for path in paths:
        data = tomllib.loads(pathlib.Path(path).read_text())
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def worst(values, spec):
    """The value nearest the limit: the least for a lower limit, the largest for an upper one;
    a two-sided row shows its range."""
    if "min" in spec and "max" in spec:
        return f"{min(values):.4g}..{max(values):.4g}" if len(values) > 1 else f"{values[0]:.4g}"
    if "min" in spec:
        return f"{min(values):.4g}"
    return f"{max(values):.4g}"


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f">= {spec['min']:g} {unit}".strip()
    return f"<= {spec['max']:g} {unit}".strip()


def main(argv):
    if len(argv) < 2:
        print(__doc__.split("\n")[2], file=sys.stderr)
        return 2
    run = pathlib.Path(argv[1])
    limits = argv[2:] or [ROOT / "signoff" / "sabspread.limits.toml",
                          ROOT / "signoff" / "sabspread.toml"]
    rows = rows_of(limits)
    table = {}
    with open(run / "spec" / "values.csv") as fh:
        for r in csv.DictReader(fh):
            value = float(r["value"])
            if value != value:
                raise ValueError(f"{r['row']} at {r['where']}: not a number")
            table.setdefault(r["row"], {}).setdefault(r["where"], []).append(value)
    print("| row | limit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for name, spec in rows.items():
        if name not in table or spec.get("stretch") and name.endswith("_wl2"):
            continue
        cells = []
        for corner in CORNERS:
            values = table[name].get(corner)
            twin = table.get(name + "_wl2", {}).get(corner + " wl=2")
            text = worst(values, spec) if values else ""
            if twin:
                text += f" ({worst(twin, spec)})"
            cells.append(text)
        print(f"| {name} | {limit_text(spec)} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
