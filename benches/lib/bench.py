"""Common plumbing of the command benches."""
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
OSDI = pathlib.Path(os.environ["PDK_ROOT"]) / "asap7/models/osdi/bsimcmg.osdi"


class BenchError(RuntimeError):
    """A simulation that failed or cannot be read."""


# Decks whose every edge comes from a PWL source (the pump, CDAC and sampler-timing decks): the
# source's corners are breakpoints, at which ngspice restarts the step small, and a charge
# tolerance of 1e-17 C, under the charge of the smallest nodes (ngspice's default is 1e-14 C),
# lets the truncation-error control hold it small across the edge. The largest step then bounds
# only the quiet part of a cycle. A deck that stops on a time step is run again at the step it
# had before, with ngspice's default tolerance.
PWL_OPTIONS = "chgtol=1e-17"
PWL_MAXSTEP = "5p"


def stopped_on_step(exc):
    """Whether a BenchError is a transient that stopped with "timestep too small"."""
    return "timestep too small" in str(exc).lower()


def failed_operating_point(exc):
    """Whether a BenchError is a transient whose first time point failed: ngspice's
    "Timestep too small; initial timepoint", which follows an operating point that did not
    converge."""
    return "initial timepoint" in str(exc).lower()


class Corner:
    """The corner of this run, from signoff's environment."""

    def __init__(self):
        env = os.environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not env.get(k)]
        if missing:
            raise BenchError("not started by signoff: " + ", ".join(missing) + " unset")
        self.header = pathlib.Path(env["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(env["SIGNOFF_NETLIST"])
        self.dir = pathlib.Path(env["SIGNOFF_DIR"])
        self.name = env.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.rfac = float(env.get("SIGNOFF_RFAC", "1"))
        self.cfac = float(env.get("SIGNOFF_CFAC", "1"))
        self.wl = float(env.get("SIGNOFF_WL", "1"))
        for p in (self.header, self.netlist):
            p.read_text()  # a header or netlist that cannot be read fails the bench here
        self.dir.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.dir)


def write_spiceinit(folder):
    """ngspice start-up for a run folder: the BSIM-CMG OSDI model and one thread.

    Written whole to a file of its own and moved into place, because runs side by side in one
    folder (the fit's two ring-curve runs) each write it while the other's ngspice may be
    reading it: a file truncated in place once gave an ngspice without the OSDI model."""
    folder = pathlib.Path(folder)
    fd, tmp = tempfile.mkstemp(dir=folder, prefix=".spiceinit.")
    with os.fdopen(fd, "w") as fh:
        fh.write(f"osdi {OSDI}\nset num_threads=1\n")
    os.replace(tmp, folder / ".spiceinit")


_ERR = re.compile(r"(^Error|error:|aborted|Timestep too small|"
                  r"simulation interrupted|doAnalyses|run simulation\(s\) aborted|"
                  r"could not find|unknown subckt|no such vector|Unable to find definition)",
                  re.IGNORECASE | re.MULTILINE)


def run_ngspice(folder, deck_name, log_name=None, outputs=()):
    """Run `ngspice -b deck` in folder with one thread; raise BenchError on any failure.

    A failed run can still exit 0, so the log is read for errors and each expected output file
    must exist and be non-empty."""
    folder = pathlib.Path(folder)
    log_name = log_name or deck_name.rsplit(".", 1)[0] + ".log"
    log = folder / log_name
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=fh,
                            stderr=subprocess.STDOUT, env=env).returncode
    text = log.read_text(errors="replace")
    bad = _ERR.search(text)
    if rc != 0 or bad:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice {deck_name} failed (exit {rc}"
                         f"{', ' + bad.group(0) if bad else ''}); log {log}:\n{tail}")
    for out in outputs:
        p = folder / out
        if not p.exists() or p.stat().st_size == 0:
            raise BenchError(f"ngspice {deck_name} wrote no {out}; log {log}")
    return text


def emit(name, value, fmt="{:.6g}"):
    """Print one figure as signoff reads it: `name = number`."""
    print(f"{name} = {fmt.format(value)}", flush=True)


def main_guard(fn):
    """Run a bench's main; any failure prints its reason and exits 1."""
    try:
        fn()
    except Exception as exc:  # noqa: BLE001 - every failure fails the bench
        print(f"bench failed: {type(exc).__name__}: {exc}", file=sys.stderr, flush=True)
        sys.exit(1)
