"""doc/datasheet.md and its plots from one whole sign-off run."""
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import summary
import margins

ROOT = summary.ROOT
sys.path.insert(0, str(ROOT))

CORNERS = summary.CORNERS

# The design plan's allocation of the integrated jitter (ps), and the RSS budget it states.
PLAN = {
    "ring (ISF and .noise)": 1.5,
    "PFD, CP, BB, bias": 0.8,
    "CDAC thermal": 0.8,
    "6-bit requantisation": 0.5,
    "loop-filter resistors": 0.5,
    "residual quantization noise": 1.0,
    "pump mismatch folding": 0.9,
}
PLAN_TOTAL = 2.5

# model bench figure, model source, plan lines it answers for, remark
SOURCES = [
    ("jitter_ring_ps", "ring", ["ring (ISF and .noise)"], ""),
    ("jitter_pump_ps", "pump and bias", ["PFD, CP, BB, bias"],
     "the PFD and the BB sampler have no noise source in the model"),
    ("jitter_cdac_ps", "CDAC", ["CDAC thermal"],
     ".noise of the DAC held in its pulse state, weighted by the pulse's duty; the latch and "
     "timer that set the pulse are not in it"),
    ("jitter_resistor_ps", "R1", ["loop-filter resistors"], ""),
    ("jitter_quantization_ps", "quantization",
     ["6-bit requantisation", "residual quantization noise", "pump mismatch folding"],
     "one charge-error sequence carries all three lines and the DAC's curvature"),
    ("jitter_dac_inl_ps", "of which DAC curvature", [],
     "a part of the quantization charge, not added again in the RSS. It exceeds the whole "
     "term where the rest of that charge partly cancels it. Row r18_dac_inl_jitter holds it "
     "to 1 ps"),
    ("jitter_sampler_ps", "sample switch kT/C", [], "no line in the plan"),
]
TOTAL = "jitter_ps"
INSIDE = {"jitter_dac_inl_ps"}        # a part of another source, left out of the RSS

# Pins of the loop as drawn, with the logic port that drives or reads each.
PINS = {
    "ref": ("", "reference clock, 125 MHz"),
    "outp": ("", "CML output to the serializer, 3.0 GHz"),
    "outn": ("", "CML output to the serializer, 3.0 GHz"),
    "fb": ("clk_div", "retimed divider output"),
    "early": ("early", "bang-bang sampler, fb led ref"),
    "cap": ("cap", "retimer capture, the edge with margin"),
    "en": ("bias_en", "bias and ring on"),
    "pump_en": ("pump_en", "0 holds the PFD in reset"),
    "preset": ("preset", "node A and vtune held at the preset level"),
    "preset_sel": ("preset_sel", "preset level, 0 vmid, 1 quarter point"),
    "rst": ("div_hold", "divider chain reset"),
    "sel": ("sel", "retimer edge, 1 = falling"),
    "b": ("band", "ring band, higher is slower"),
    "p": ("p", "divider word, N = 16 + p"),
    "d": ("cdac_code", "CDAC code, offset binary"),
    "g": ("cdac_gain", "CDAC gain word, 16 = x1"),
    "vdd": ("", "supply, 0.7 V"),
    "vss": ("", "ground"),
}
STATUS_FIELDS = {
    "state": "sequencer state: 0 bias, 1 search, 2 acquire, 3 locked",
    "sel_fail": "the retimer edge could not be chosen",
    "acq_fail": "four acquisitions timed out",
}


class ReadError(RuntimeError):
    """A run folder that lacks a log, a figure or a file the datasheet reads."""


# READING THE RUN

def read_log(folder):
    """Every `name = value` figure of a bench folder's command.log, as lists of floats."""
    log = pathlib.Path(folder) / "command.log"
    if not log.exists():
        raise ReadError(f"{folder}: no command.log")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = summary.LINE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def bench_stop(folder):
    """The line with which a bench stopped, with the run's own path taken out; None if it
    did not stop."""
    log = pathlib.Path(folder) / "command.log"
    if not log.exists():
        raise ReadError(f"{folder}: no command.log")
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("bench failed: "):
            return re.sub(r"\S*/spec/", "spec/", line[len("bench failed: "):]).strip()
    return None


def figure(found, name, where):
    values = found.get(name)
    if not values:
        raise ReadError(f"{where}: no {name}")
    if any(math.isnan(v) or math.isinf(v) for v in values):
        raise ReadError(f"{where}: {name} is not a number")
    return values[-1]


def read_report(run):
    path = pathlib.Path(run) / "report.json"
    if not path.exists():
        raise ReadError(f"{run}: no report.json")
    report = json.loads(path.read_text())
    if "verdict" not in report or "spec" not in report.get("checks", {}):
        raise ReadError(f"{path}: no verdict or no spec section")
    return report


def jitter_table(run, corners=CORNERS):
    """Every model jitter figure at each corner (ps); the sources must add up to jitter_ps."""
    table = {}
    for corner in corners:
        folder = pathlib.Path(run) / "spec" / "model" / corner
        found = read_log(folder)
        names = [name for name, *_ in SOURCES] + [TOTAL]
        table[corner] = {name: figure(found, name, folder) for name in names}
        rss = math.sqrt(sum(table[corner][name] ** 2 for name, *_ in SOURCES
                            if name not in INSIDE))
        if abs(rss - table[corner][TOTAL]) > 1e-3 * table[corner][TOTAL] + 1e-5:
            raise ReadError(f"{folder}: the sources add to {rss:.4g} ps against "
                            f"{TOTAL} {table[corner][TOTAL]:.4g}")
    return table


def worst_jitter_corner(table):
    return max(table, key=lambda corner: table[corner][TOTAL])


def plan_share(lines):
    return math.sqrt(sum(PLAN[line] ** 2 for line in lines))


def read_bands(path):
    """osc_bands.txt: (control voltages, frequency in GHz per band at each)."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ReadError(f"{path}: missing")
    text = path.read_text()
    vtunes = [float(v) for v in re.findall(r"f\(vtune=([0-9.]+)\)", text)]
    if len(vtunes) != 2:
        raise ReadError(f"{path}: no header with the two control voltages")
    bands = []
    for line in text.splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        try:
            band, f_a, f_b = int(fields[0]), float(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise ReadError(f"{path}: cannot read '{line}'") from None
        if band != len(bands) or not (f_a > 0 and f_b > 0):
            raise ReadError(f"{path}: band {band} out of order or without a frequency")
        bands.append((f_a, f_b))
    if len(bands) < 2:
        raise ReadError(f"{path}: fewer than two bands")
    return vtunes, bands


def read_pending(path):
    rows = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def short(reason, limit=240):
    """The first clause of a pending reason, cut at a word near `limit` characters."""
    text = reason.split("; ")[0]
    if len(text) <= limit:
        return text
    return text[:text.rfind(" ", 0, limit)] + " ..."


# ROWS

def benches_of(config):
    return {bench["name"] for bench in tomllib.loads(pathlib.Path(config).read_text())
            .get("bench", [])}


def row_cells(run, rows, benches):
    """Every row at every corner it names, as (name, spec, cells) with each cell (corner,
    x1, margin x1, x2, margin x2), then the stopped benches and the figures read from logs.

    signoff records no value for a row one of whose corners stopped, so such figures are read
    from the bench's log. A corner whose bench stopped reads 'stopped', a row whose bench is
    not in the run 'not measured'; a bench folder without its log, or a log that went through
    without the figure, raises."""
    found = summary.from_values(run)
    read_from_logs = []
    for name, cells in summary.from_logs(run, rows).items():
        for where, values in cells.items():
            if where not in found.get(name, {}):
                found.setdefault(name, {})[where] = values
                read_from_logs.append(f"{name.removesuffix('_wl2')} at {where.replace(' wl=2', ' x2')}")
    stops = {}
    out = []
    for name, spec in rows.items():
        if name.endswith("_wl2"):
            continue
        bench = spec["figure"].split(".")[0]
        twin = rows.get(name + "_wl2")
        cells = []
        for corner, one, two, runs in margins.corner_values(found, name, spec, twin):
            texts = []
            for values, folder, wanted in ((one, corner, True), (two, corner + "_wl_2", runs)):
                if not wanted:
                    texts += ["-", ""]
                    continue
                if bench not in benches:
                    texts += ["not measured", ""]
                    continue
                if values is None:
                    path = pathlib.Path(run) / "spec" / bench / folder
                    stop = bench_stop(path)
                    if stop is None:
                        raise ReadError(f"{path}: the bench ran through without {spec['figure']}")
                    stops[f"{bench} at {folder.replace('_wl_2', ' with wire loads x2')}"] = stop
                    texts += ["stopped", ""]
                    continue
                if "min" in spec or "max" in spec:
                    gap = summary.margin(values, spec)
                    texts += [summary.worst(values, spec),
                              f"{gap:.4g} {margins.margin_unit(spec)}".strip()]
                else:
                    texts += [f"{max(values):.4g}", "no limit"]
            cells.append((corner, *texts))
        out.append((name, spec, cells))
    return out, stops, read_from_logs


# PORTS AND REGISTERS

def declarations(text):
    """name -> (direction or '', width, signed) for every logic declaration in SystemVerilog."""
    found = {}
    pattern = re.compile(r"^\s*(?:(input|output)\s+)?logic\s+(signed\s+)?(?:\[(\d+):(\d+)\]\s*)?"
                         r"([A-Za-z_][\w\s,]*?)\s*[,;)]?\s*$")
    for line in text.splitlines():
        match = pattern.match(line.split("//")[0])
        if not match:
            continue
        width = int(match.group(3)) - int(match.group(4)) + 1 if match.group(3) else 1
        for name in match.group(5).split(","):
            if name.strip():
                found[name.strip()] = (match.group(1) or "", width, bool(match.group(2)))
    return found


def table_rows(markdown, heading):
    """The body rows of the first table after a heading, as lists of cells."""
    lines = markdown.splitlines()
    try:
        start = lines.index(heading)
    except ValueError:
        raise ReadError(f"no section '{heading}'") from None
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("|"):
            cells = [c.strip() for c in line.strip("|").split("|")]
            if not set(cells[0]) <= set("-: "):
                rows.append(cells)
        elif rows:
            break
    return rows[1:]


def logic_ports(rtl, notes):
    """Ports of the logic from its module header, each with its meaning from the logic's
    notes; a port without one raises."""
    header = rtl.split(");", 1)[0]
    ports = {name: d for name, d in declarations(header).items() if d[0]}
    meaning = {}
    for cells in table_rows(notes, "## Ports"):
        for name in cells[0].split(","):
            meaning[name.strip()] = cells[3]
    missing = [name for name in ports if name not in meaning]
    if missing:
        raise ReadError("logic ports without a meaning in the logic notes: " + ", ".join(missing))
    return [(name, direction, width, signed, meaning[name])
            for name, (direction, width, signed) in ports.items()]


def registers(regs_sv, notes):
    """(address, name, bits, reset, meaning) from the register file's address map, its reset
    branch and write decoder; the meaning from the logic's notes."""
    addresses = re.findall(r"localparam logic \[3:0\] A_(\w+)\s*=\s*4'h([0-9a-fA-F]+);", regs_sv)
    resets = {name: str(int(value, {"b": 2, "d": 10, "h": 16}[base]))
              for name, base, value in re.findall(r"^\s*(\w+)\s*<=\s*\d+'([bdh])([0-9a-fA-F]+);",
                                                  regs_sv, re.M)}
    fields = {}
    for reg, target, hi, lo in re.findall(
            r"A_(\w+):\s*(\{[^}]*\}|\w+)\s*<=\s*wdata(?:\[(\d+)(?::(\d+))?\])?;", regs_sv):
        if not hi:
            hi, lo = 23, 0
        elif not lo:
            lo = hi
        fields[reg] = (target.strip("{}").replace(" ", "").split(","), int(hi), int(lo))
    meaning = {cells[1]: cells[4] for cells in table_rows(notes, "## Register map")}
    out = []
    for name, address in addresses:
        if name not in meaning:
            raise ReadError(f"register {name} has no meaning in the logic notes")
        if name in fields:
            targets, hi, lo = fields[name]
            bits = f"{hi}:{lo}" if hi != lo else f"{hi}"
            reset = ", ".join(resets.get(t, "") for t in targets)
            if "" in reset.split(", "):
                raise ReadError(f"register {name}: no reset value")
            access = "rw"
        else:
            bits, reset, access = "23:0", "", "ro"
        out.append((f"0x{int(address, 16):x}", name, bits, access, reset, meaning[name]))
    return out


def status_bits(rtl, ports):
    """STATUS fields from the logic's concatenation, lowest bit first."""
    match = re.search(r"assign status = \{([^}]*)\};", rtl)
    if not match:
        raise ReadError("no STATUS concatenation in the logic")
    widths = declarations(rtl)
    meaning = {name: text for name, _, _, _, text in ports} | STATUS_FIELDS
    out, low = [], 0
    for name in reversed([n.strip() for n in match.group(1).split(",")]):
        if name not in widths or name not in meaning:
            raise ReadError(f"STATUS field {name}: no width or no meaning")
        width = widths[name][1]
        bits = f"{low + width - 1}:{low}" if width > 1 else f"{low}"
        out.append((bits, name, meaning[name]))
        low += width
    if low != 24:
        raise ReadError(f"STATUS fields take {low} bits, not 24")
    return out


def analog_pins(schematic):
    """Pins of the drawn loop, buses gathered: (pin, direction, width, logic port, meaning)."""
    pins = re.findall(r"devices/(ipin|opin|iopin)\.sym\}.*\blab=(\w+)\}", schematic)
    if not pins:
        raise ReadError("no pins in the schematic")
    kinds = {"ipin": "in", "opin": "out", "iopin": "supply"}
    groups = {}
    for kind, label in pins:
        match = re.fullmatch(r"([a-z])(\d)", label)
        stem = match.group(1) if match else label
        if stem not in PINS:
            raise ReadError(f"schematic pin {label} has no meaning here")
        groups.setdefault(stem, (kinds[kind], []))[1].append(int(match.group(2)) if match else 0)
    out = []
    for stem, (direction, bits) in groups.items():
        name = f"{stem}[{max(bits)}:0]" if len(bits) > 1 else stem
        port, meaning = PINS[stem]
        out.append((name, direction, len(bits), port, meaning))
    return out


# PLOTS

def plot_tuning(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(2, 3, figsize=(9, 5.6), sharex=True, sharey=True)
    for ax, corner in zip(axes.flat, CORNERS):
        vtunes, bands = read_bands(pathlib.Path(run) / "spec" / "osc" / corner / "osc_bands.txt")
        cmap = plt.get_cmap("viridis")
        for band, freqs in enumerate(bands):
            ax.plot(vtunes, freqs, lw=0.8, color=cmap(band / (len(bands) - 1)))
        ax.axhspan(2.5, 3.3, color="0.85", zorder=0)
        ax.set_title(corner, fontsize=9)
        ax.grid(lw=0.3)
    axes.flat[-1].axis("off")
    axes.flat[-1].text(0.05, 0.5, f"{len(bands)} bands, band 0 fastest\nends of the control window\n"
                       "grey: output range 2.5-3.3 GHz\nosc bench, wire loads x1",
                       fontsize=8, va="center")
    for ax in axes[1]:
        ax.set_xlabel("vtune (V)")
    for ax in axes[:, 0]:
        ax.set_ylabel("ring (GHz)")
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def plot_noise(run, corner, out, logged):
    from model import plot_noise
    params = pathlib.Path(run) / "spec" / "model" / corner / "params.json"
    if not params.exists():
        raise ReadError(f"{params}: missing")
    rms = plot_noise.plot(str(params), out)
    total = rms["total"] * 1e12
    if abs(total - logged) > 1e-3 * logged:
        raise ReadError(f"the model gives {total:.4g} ps at {corner} from the run's parameters, "
                        f"the run printed {logged:.4g} ps")


def plot_spread(run, corner, out, logged):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from model import figures, measure
    from model.params import load_params

    path = pathlib.Path(run) / "spec" / "model" / corner / "params.json"
    if not path.exists():
        raise ReadError(f"{path}: missing")
    params = load_params(str(path))
    t, spread, plain = figures.spread_records(params)
    f_nominal = 24.0 * params.f_ref
    curves = {}
    for label, record in (("spread", spread), ("unspread", plain)):
        curves[label] = measure.rbw_spectrum(t, record.phase - record.phase[0], f_nominal,
                                             figures.RBW)
    reduction = curves["unspread"][1].max() - curves["spread"][1].max()
    if abs(reduction - logged) > 1e-3 * abs(logged):
        raise ReadError(f"the model's spread run gives {reduction:.4g} dB at {corner}, "
                        f"the run printed {logged:.4g} dB")

    fig, ax = plt.subplots(figsize=(6.4, 3.8))
    for label, (offsets, power) in curves.items():
        keep = (offsets > -20e6) & (offsets < 5e6)
        ax.plot((f_nominal + offsets[keep]) / 1e9, power[keep], lw=0.9, label=label)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("power in 100 kHz (dB to the carrier)")
    ax.set_ylim(-80, 3)
    ax.set_title(f"model, {corner} parameters: peak reduction {reduction:.2f} dB", fontsize=9)
    ax.grid(lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)
    return reduction


def plot_lock(run, out):
    spec = pathlib.Path(run) / "spec"
    records = [spec / "loop" / "tt" / "integer_settle_cycles.csv",
               spec / "frac" / "tt" / "frac_settle_cycles.csv",
               spec / "frac" / "tt" / "frac_settle_cdac_off_cycles.csv"]
    for path in records:
        if not path.exists():
            raise ReadError(f"{path}: missing")
    subprocess.run([sys.executable, str(ROOT / "benches" / "plot_lock.py"), *map(str, records),
                    str(out)], check=True)


# THE DATASHEET

def fmt(value):
    return f"{value:.3g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return lines


def opening(readme):
    """The README's first paragraph, on one line."""
    body = readme.split("\n## ")[0].split("\n\n")
    return " ".join(body[1].split())


def write(run, label, plots):
    run, plots = pathlib.Path(run).resolve(), pathlib.Path(plots)
    report = read_report(run)
    clone = run.parents[2]
    pending_path = clone / "signoff" / "pending"
    if not pending_path.exists():
        raise ReadError(f"{pending_path}: missing")
    pending = read_pending(pending_path)
    rows = summary.rows_of([ROOT / "signoff" / "sabspread.limits.toml",
                            ROOT / "signoff" / "sabspread.toml"])
    limits = tomllib.loads((ROOT / "signoff" / "sabspread.limits.toml").read_text())
    benches = benches_of(ROOT / "signoff" / "sabspread.toml")
    cells, stops, read_from_logs = row_cells(run, rows, benches)
    jitter = jitter_table(run)
    worst = worst_jitter_corner(jitter)
    rtl = (ROOT / "rtl" / "sabspread_logic.sv").read_text()
    notes = (ROOT / "doc" / "logic.md").read_text()
    ports = logic_ports(rtl, notes)

    out = ["# sabspread datasheet", ""]
    out += [f"Generated by benches/datasheet.py (`make datasheet`) from {label.rstrip('.')}. "
            f"The run's verdict in its report.json is SIGNOFF {report['verdict']}.", ""]
    out += [opening((ROOT / "README.md").read_text()), ""]
    out += ["The loop as drawn in xschem is shown below. The logic (SystemVerilog) drives its "
            "pins and reads fb, early and cap.", "",
            "![sabspread loop](plots/sabspread_sch.png)", ""]

    out += ["## Operating conditions", ""]
    out += table(["corner", "process", "vdd (V)", "temperature (C)", "R scale", "C scale",
                  "wire loads"],
                 [(c["name"], c["process"], c["vdd"], c["temp"], c["params"]["rfac"],
                   c["params"]["cfac"], f"x{c['params']['wl']:g}")
                  for c in limits["corner"]])
    out += ["", "Every row with a doubled-wire twin is also run with every wire load doubled "
            "(x2). The reference is 125 MHz and the output 2.5-3.3 GHz, 3.0 GHz at ratio 24.", ""]

    out += ["## Ports", "", "### Analog (the drawn loop)", ""]
    pins = analog_pins((ROOT / "xschem" / "sabspread.sch").read_text())
    out += table(["pin", "dir", "width", "logic port", "function"], pins)
    wired = {port for *_, port, _ in pins}
    unwired = [name for name, direction, *_ in ports
               if direction == "output" and name not in wired and not name.startswith("reg_")
               and name not in ("locked", "cal_fail", "bb_trim")]
    if unwired:
        out += ["", "Logic outputs with no pin on the drawn loop: " + ", ".join(unwired) + "."]
    out += ["", "### Logic (rtl/sabspread_logic.sv)", ""]
    out += table(["port", "dir", "width", "function"],
                 [(name, direction.replace("put", ""), f"{width}{' signed' if signed else ''}",
                   meaning) for name, direction, width, signed, meaning in ports])

    out += ["", "## Registers", "",
            "Registers are written and read on the reference clock through reg_we, reg_addr and "
            "reg_wdata; reg_rdata follows reg_addr by one cycle.", ""]
    out += table(["address", "name", "bits", "access", "reset", "function"],
                 registers((ROOT / "rtl" / "regs.sv").read_text(), notes))
    out += ["", "STATUS fields:", ""]
    out += table(["bits", "field", "meaning"], status_bits(rtl, ports))

    out += ["", "## Performance", "",
            "Each row of the specification is given at every corner it names, with the value "
            "nearest its limit and the margin to it (negative where missed), at wire loads x1 "
            "and x2. A dash marks a corner where the row has no doubled-wire twin. The judged "
            "column is the run's own verdict on the row at x1, and a row that the run reports "
            "without judging it (a stretch goal) reads stretch. The doubled-wire twins are "
            "reported, not judged.", ""]
    modelled = [name for name, spec, _ in cells if spec["figure"].startswith("model.")]
    out += ["Rows " + ", ".join(modelled[:-1]) + " and " + modelled[-1] + " come from the phase-domain model fitted at each "
            "corner (model bench), the others from the transistor schematics and the logic's "
            "own benches.", ""]
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    lines = []
    for name, spec, row in cells:
        item = items.get(name)
        judged = item["status"] if item else "stretch"
        for corner, x1, m1, x2, m2 in row:
            lines.append((name, summary.limit_text(spec) if ("min" in spec or "max" in spec)
                          else "no limit", corner, x1, m1, x2, m2, judged))
    out += table(["row", "limit", "corner", "x1", "margin x1", "x2", "margin x2", "judged"],
                 lines)
    if stops:
        out += ["", "Benches that stopped in this run, so their rows have no figure there:", ""]
        out += [f"- {where}: {text}" for where, text in stops.items()]
    if read_from_logs:
        out += ["", "signoff records no value for a row with a stopped corner, so these figures "
                "are read from the bench's own log: " + ", ".join(read_from_logs) + "."]

    faults = report["checks"].get("faults", {}).get("items", [])
    if faults:
        out += ["", "Planted faults, each a patch applied to a copy of the design in this run:", ""]
        out += table(["fault", "status", "result"],
                     [(item["name"], item["status"], item["text"]) for item in faults])
    out += ["", "## Not met", "",
            "The rows below failed in this run, each with the first clause of its reason on "
            "the pending list (signoff/pending holds the whole text).", ""]
    failed = [(name, item["text"], short(item.get("pending", "")) or "not on the pending list")
              for name, item in items.items() if item["status"] != "pass"]
    out += table(["row", "in this run", "reason"], failed)
    own = [(key, short(reason)) for key, reason in pending.items() if ":" not in key]
    out += ["", "Parts not yet built or not yet met that no row judges:", ""]
    out += table(["item", "reason"], own)

    out += ["", "## Jitter budget", "",
            f"The model bench splits the integrated jitter (10 kHz-100 MHz at 3.0125 GHz) by "
            f"source. Each source is set against its share of the design plan's {PLAN_TOTAL} ps "
            f"RSS budget (limit 5 ps, stretch 4 ps). A source that answers for several plan "
            f"lines is held to their RSS. The worst corner is {worst}.", ""]
    out += budget_worst(jitter[worst], worst)
    out += ["", "All corners, wire loads x1 (ps):", ""]
    out += budget_all(jitter)

    out += ["", "## Plots", ""]
    plots.mkdir(parents=True, exist_ok=True)
    plot_tuning(run, plots / "datasheet_tuning.png")
    out += ["Tuning curves at each corner (osc bench, every band at both ends of the control "
            "window):", "", "![tuning](plots/datasheet_tuning.png)", ""]
    plot_noise(run, worst, plots / "datasheet_noise.png", jitter[worst][TOTAL])
    out += [f"Phase noise by source at {worst}, from the model with that corner's fitted "
            "parameters (model/plot_noise.py):", "", "![noise](plots/datasheet_noise.png)", ""]
    reduction_row = summary.from_values(run).get("ssc_peak_reduction", {})
    if not reduction_row:
        raise ReadError("no ssc_peak_reduction in the run")
    spread_corner = min((c for c in reduction_row if c in CORNERS),
                        key=lambda c: min(reduction_row[c]))
    plot_spread(run, spread_corner, plots / "datasheet_spread.png",
                min(reduction_row[spread_corner]))
    out += [f"Spread spectrum against the unspread carrier at {spread_corner}, the corner "
            "with the least peak reduction, from the model's spread run in a 100 kHz "
            "resolution bandwidth:", "", "![spread](plots/datasheet_spread.png)", ""]
    plot_lock(run, plots / "lock.png")
    out += ["Lock transient, the settling runs of the loop and frac benches at tt "
            "(benches/plot_lock.py):", "", "![lock](plots/lock.png)", ""]
    if (ROOT / "doc" / "plots" / "logic_layout.png").exists():
        out += ["Layout of the routed logic:", "", "![layout](plots/logic_layout.png)", ""]
    else:
        print("datasheet: doc/plots/logic_layout.png is missing", file=sys.stderr)
        out += ["Layout of the routed logic: doc/plots/logic_layout.png is missing from this "
                "tree, so it is not shown.", ""]
    return "\n".join(out).rstrip() + "\n"


def budget_worst(values, corner):
    rows = []
    for name, source, lines, remark in SOURCES:
        share = plan_share(lines) if lines else None
        used = f"{100 * values[name] / share:.0f} %" if share else "-"
        rows.append((source, name, ", ".join(lines) or "none", fmt(share) if share else "-",
                     fmt(values[name]), used, remark))
    rows.append(("total (RSS)", TOTAL, "all", fmt(PLAN_TOTAL), fmt(values[TOTAL]),
                 f"{100 * values[TOTAL] / PLAN_TOTAL:.0f} %", ""))
    return table(["source", "figure", "plan lines", "share (ps)", f"{corner} (ps)",
                  "of share", "note"], rows)


def budget_all(jitter):
    corners = list(jitter)
    rows = []
    for name, source, lines, _ in SOURCES + [(TOTAL, "total (RSS)", list(PLAN), "")]:
        share = PLAN_TOTAL if name == TOTAL else (plan_share(lines) if lines else None)
        rows.append([source, fmt(share) if share else "-"]
                    + [fmt(jitter[c][name]) for c in corners])
    return table(["source", "share"] + corners, rows)


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: datasheet.py RUN_DIR LABEL [PLOT_DIR]", file=sys.stderr)
        return 2
    plots = argv[3] if len(argv) == 4 else ROOT / "doc" / "plots"
    sys.stdout.write(write(argv[1], argv[2], plots))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
