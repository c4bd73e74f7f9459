"""Minutes of every bench run of one signoff run, from its folders' file times."""
import pathlib
import sys

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]


def minutes(folder):
    start = folder / "command.log.cmd"
    if not start.exists():
        raise SystemExit(f"runtimes: {start} is missing")
    last = max(p.stat().st_mtime for p in folder.rglob("*") if p.is_file())
    return (last - start.stat().st_mtime) / 60


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: runtimes.py RUN_DIR")
    spec = pathlib.Path(argv[1]) / "spec"
    benches = sorted(p for p in spec.glob("*") if p.is_dir()) if spec.is_dir() else []
    if not benches:
        raise SystemExit(f"runtimes: no bench folders under {spec}")
    print("| bench | " + " | ".join(CORNERS) + " |")
    print("|---" * (len(CORNERS) + 1) + "|")
    for bench in benches:
        cells = []
        for corner in CORNERS:
            runs = [bench / corner] + sorted(bench.glob(f"{corner}_wl_*"))
            found = [f"{minutes(run):.0f}" for run in runs if run.is_dir()]
            cells.append(" / ".join(found))
        print(f"| {bench.name} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv)
