"""The README's table: the worst figure of every row at every corner."""
import csv
import pathlib
import re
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
    if "max" in spec:
        return f"<= {spec['max']:g} {unit}".strip()
    return f"printed ({unit})" if unit else "printed"


LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$")
FOLDER = re.compile(r"^(tt|ss_hot|ss_cold|ff_cold|ff_hot)(?:_wl_([0-9.]+))?$")


def from_values(run):
    table = {}
    with open(run / "spec" / "values.csv") as fh:
        for r in csv.DictReader(fh):
            # a `signoff sim --at wl=1` run names its corner "ss_hot wl=1.0"
            where = r["where"].replace(" wl=1.0", "").replace(" wl=2.0", " wl=2")
            table.setdefault(r["row"], {}).setdefault(where, []).append(float(r["value"]))
    return table


def from_logs(run, rows):
    """The figures each row reads, from the command.log of every bench folder of the run."""
    table = {}
    for name, spec in rows.items():
        bench, quantity = spec["figure"].split(".", 1)
        twin = spec.get("at", {}).get("wl") == 2
        for folder in sorted((run / "spec" / bench).glob("*")):
            match = FOLDER.match(folder.name)
            log = folder / "command.log"
            if not match or not log.exists():
                continue
            wl = float(match.group(2) or 1)
            if (wl == 2) != twin or match.group(1) not in spec.get("corners", CORNERS):
                continue
            values = [float(m.group(2)) for m in map(LINE.match, log.read_text().splitlines())
                      if m and m.group(1) == quantity]
            if values:
                where = match.group(1) + (" wl=2" if twin else "")
                table.setdefault(name, {})[where] = values
    return table


def main(argv):
    if len(argv) < 2:
        print("usage: summary.py RUN_DIR [RUN_DIR ...]", file=sys.stderr)
        return 2
    rows = rows_of([ROOT / "signoff" / "sabspread.limits.toml", ROOT / "signoff" / "sabspread.toml"])
    table = {}
    for run in map(pathlib.Path, argv[1:]):
        if not (run / "spec").is_dir():
            raise SystemExit(f"summary: {run} holds no spec folder")
        found = from_values(run) if (run / "spec" / "values.csv").exists() else from_logs(run, rows)
        for name, cells in found.items():
            for where, values in cells.items():
                table.setdefault(name, {}).setdefault(where, values)
    for name, cells in table.items():
        for where, values in cells.items():
            if any(v != v for v in values):
                raise ValueError(f"{name} at {where}: not a number")
    print("| row | limit | " + " | ".join(CORNERS) + " | worst x1 | worst x2 |")
    print("|---|---|" + "---|" * (len(CORNERS) + 2))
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
        twins = {k.replace(" wl=2", ""): v for k, v in table.get(name + "_wl2", {}).items()}
        cells += [worst_corner(table[name], spec), worst_corner(twins, spec)]
        print(f"| {name} | {limit_text(spec)} | " + " | ".join(cells) + " |")
    return 0


def margin(values, spec):
    """Distance from the nearest value to the limit, in the row's unit; negative when missed."""
    gaps = []
    if "min" in spec:
        gaps.append(min(values) - spec["min"])
    if "max" in spec:
        gaps.append(spec["max"] - max(values))
    if not gaps:
        raise ValueError("a row without a limit has no margin")
    return min(gaps)


def worst_corner(cells, spec):
    """The corner whose value lies nearest the limit, named; blank for a row without one."""
    if not cells or not ("min" in spec or "max" in spec):
        return ""
    corner = min(cells, key=lambda c: margin(cells[c], spec))
    return f"{corner}: {worst(cells[corner], spec)}"


if __name__ == "__main__":
    sys.exit(main(sys.argv))
