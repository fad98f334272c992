"""Datasheet plots."""

import datetime
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lumen import bench, figures, measure, poly, sim, trim  # noqa: E402
from lumen.figures import DataError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/receiver.toml"
CORNER = "tt"
OUT = Path("build/plots")
DOC = ROOT / "doc"
RECORD = DOC / "plots.md"
GENERATOR = "lumen/plots.py"

# The step bench is the longest, so it starts first and the others share the second slot
BENCHES = ("step", "trim", "linearity", "noise", "alc_dnl")
WORKERS = 2

PAD_CODES = (0, 4, 8, 12, 15)
STEP_CODES = (0, 8, 15)
FIGURE_SIZE = (6.0, 4.0)
DPI = 100
STYLE = {
    "font.size": 9,
    "axes.titlesize": 9,
    "axes.labelsize": 9,
    "legend.fontsize": 8,
    "legend.title_fontsize": 8,
    "legend.frameon": False,
    "axes.spines.top": False,
    "axes.spines.right": False,
    "lines.linewidth": 1.2,
}

# Printed figures carry six significant digits
AGREEMENT = 1e-4

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
CELL_TITLE = re.compile(r"^\*\s+(\w+)(, extracted\b.*)?$")


class RunError(RuntimeError):
    """A sign-off run that failed or left no usable folder."""


def log(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


# Reading a run's folder

def bench_figures(path):
    """Figures that a command bench printed into its command.log, by name."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such log")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise DataError(f"{path}: figure {name} reads {text!r}, not a number") from None
        if not np.isfinite(value):
            raise DataError(f"{path}: figure {name} is {text}")
        found[name] = value
    if not found:
        raise DataError(f"{path}: no figures printed")
    return found


def column(data, name, path):
    if name not in data:
        raise DataError(f"{path}: no column {name}")
    return data[name]


def printed(found, name, path):
    if name not in found:
        raise DataError(f"{path}: no figure {name}")
    return found[name]


def integer_figure(found, name, path):
    value = printed(found, name, path)
    if not value.is_integer():
        raise DataError(f"{path}: figure {name} = {value:g} is not an integer")
    return int(value)


def agree(mine, logged, what):
    """Refuse a figure recomputed from the tables that differs from the bench's own."""
    if abs(mine - logged) > AGREEMENT * max(abs(logged), 1e-12):
        raise DataError(f"{what} is {mine:.6g} from the tables but {logged:.6g} in the bench's log")


def accepted(folder, name, starts):
    """Folder of the start that a bench accepted, the last one that it tried.

    Benches try their starts in a fixed order and stop at the first whose
    records hold the circuit's own state, so the last folder present is the
    accepted one.
    """
    folder = Path(folder)
    present = [folder / f"{name}_{start}" for start in starts if (folder / f"{name}_{start}").is_dir()]
    if not present:
        raise DataError(f"{folder}: no run {name}_{{{','.join(starts)}}}")
    return present[-1]


def _state_problems(vdd, data, path):
    columns = [column(data, name, path) for name in ("v(out)", "v(xrx.xtrim.sense)", "v(in)")]
    return [figures.state_problem(vdd, *point) for point in zip(*columns)]


def read_sweep(folder, vdd):
    """A DC sweep as checked_sweep accepted it, with every false point taken from its retry.

    A point that landed on a false root is solved again in a folder named
    after its index (see lumen.sim._approach). The first retry whose last row
    is a valid state at the point's own sweep value replaces it. A false
    point without one is refused.
    """
    folder = Path(folder)
    path = folder / "sweep.dc"
    data = figures.read_wrdata(path)
    scale = next(iter(data.values()))
    if scale.size < 2:
        raise DataError(f"{path}: a sweep needs two points or more")
    tolerance = 1e-3 * abs(scale[1] - scale[0])
    for index, problem in enumerate(_state_problems(vdd, data, path)):
        if problem is None:
            continue
        row = None
        for label in ("alone", "coarse", "fine"):
            retry_path = folder.parent / f"{folder.name}_point{index}_{label}" / "sweep.dc"
            if not retry_path.is_file():
                continue
            retry = figures.read_wrdata(retry_path)
            if list(retry) != list(data):
                raise DataError(f"{retry_path}: columns differ from {path}")
            reached = next(iter(retry.values()))[-1]
            if _state_problems(vdd, retry, retry_path)[-1] is None and abs(reached - scale[index]) <= tolerance:
                row = {name: values[-1] for name, values in retry.items()}
                break
        if row is None:
            raise DataError(f"{path}: point {index} is not the circuit's own state ({problem}) and has no valid retry")
        for name in data:
            data[name][index] = row[name]
    return data


def header_conditions(path):
    """Supply and temperature of a signoff corner header."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no corner header")
    text = path.read_text()
    supply = re.search(r"^\.param vdd=(\S+)", text, flags=re.M)
    temperature = re.search(r"^\.temp\s+(\S+)", text, flags=re.M)
    if not supply or not temperature:
        raise DataError(f"{path}: no supply or temperature line")
    try:
        return float(supply.group(1)), float(temperature.group(1))
    except ValueError:
        raise DataError(f"{path}: unreadable supply or temperature") from None


def netlist_sources(path):
    """Each block of a signoff netlist with 'extracted' or 'schematic', from the title above its subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no netlist")
    sources = {}
    previous = ""
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise DataError(f"{path}: .subckt line without a name")
            title = CELL_TITLE.match(previous.strip())
            if not title or title.group(1) != words[1]:
                raise DataError(f"{path}: subcircuit {words[1]} has no title line naming it")
            sources[words[1]] = "extracted" if title.group(2) else "schematic"
        if line.strip():
            previous = line
    if not sources:
        raise DataError(f"{path}: no subcircuits")
    return sources


def describe_sources(sources):
    """Words for the table, for example '4 extracted (fvf, mirror), 3 schematic (bias)'."""
    parts = []
    for kind in ("extracted", "schematic"):
        blocks = sorted(block for block, source in sources.items() if source == kind)
        if blocks:
            parts.append(f"{len(blocks)} {kind} ({', '.join(blocks)})")
    return ", ".join(parts)


# Small computations

def deviation_pct_fs(x, y):
    """Deviation of every point from the least-squares line, in % of the fitted span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise DataError("a transfer curve needs at least three points of x and y")
    slope, intercept = np.polyfit(x, y, 1)
    span = abs(slope) * np.ptp(x)
    if span <= 1e-12 * np.max(np.abs(y)):
        raise DataError("the transfer curve has no span")
    return (y - (slope * x + intercept)) / span * 100.0, slope, intercept


def change_pct(v, i, v_ref=trim.V_REF):
    """Current change from its value at v_ref, in % of that value."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    reference = np.nonzero(np.abs(v - v_ref) <= trim.VOLTAGE_MATCH)[0]
    if reference.size != 1:
        raise DataError(f"the pad sweep has no single point at {v_ref:g} V")
    return (i / i[reference[0]] - 1.0) * 100.0


def noise_spectrum(folder):
    """Input-referred density in A/sqrt(Hz), its integral over the noise band in A, and the load.

    Returns (frequency, density, load density, total rms, load resistance).
    The density holds every poly resistor's thermal noise, which the bench
    adds as pairs, and the load's 4kT/RL is returned apart for reference.
    """
    folder = Path(folder)
    path = folder / "noise.spec"
    data = figures.read_wrdata(path)
    frequency = column(data, "frequency", path)
    density = np.abs(column(data, "inoise_spectrum", path))
    path = folder / "noise.op"
    op = figures.read_wrdata(path)
    figures.check_state(op, path)
    temp_c = float(column(op, "temp", path)[0])
    path = folder / "poly.op"
    values = figures.read_wrdata(path)
    resistance = float(column(values, poly.load_pair(poly.channel_pairs()).name, path)[0])
    try:
        load = measure.resistor_noise_density(resistance, temp_c)
        total = measure.rms_from_density(frequency, density, *figures.NOISE_BAND)
    except ValueError as error:
        raise DataError(f"{folder}: {error}") from None
    return frequency, density, load, total, resistance


def step_record(path):
    """Time and output of a step record, refused unless it holds the circuit's own state."""
    data = figures.read_wrdata(path)
    figures.check_state(data, path)
    return column(data, "time", path), column(data, "v(out)", path)


# Data of each plot

@dataclass
class Run:
    bench: str
    command: list
    folder: Path

    @property
    def corner(self):
        return self.folder / "header.spice"

    @property
    def netlist(self):
        return self.folder / "cells.spice"

    @property
    def log(self):
        return self.folder / "command.log"


def run_folder(out, bench_name):
    return Path(out) / bench_name / "spec" / bench_name / CORNER


def transfer_data(run):
    found = bench_figures(run.log)
    code = integer_figure(found, "code", run.log)
    vdd, _ = header_conditions(run.corner)
    folder = accepted(run.folder, f"transfer_code{code}", sim.STRATEGIES)
    data = read_sweep(folder, vdd)
    current = next(iter(data.values()))
    voltage = column(data, "v(out)", folder / "sweep.dc")
    deviation, slope, intercept = deviation_pct_fs(current, voltage)
    agree(float(np.max(np.abs(deviation))), printed(found, "dev_pct_fs", run.log), "dev_pct_fs")
    return {"code": code, "current": current, "voltage": voltage, "deviation": deviation,
            "slope": slope, "intercept": intercept, "largest": float(np.max(np.abs(deviation)))}


def pad_folder(run, extra, code):
    """Folder of the trim run's full pad sweep at one code, or the extra sweep's."""
    vdd, temp = header_conditions(run.corner)
    name = f"pad_{vdd:g}V_{temp:g}C_code{code}"
    try:
        return accepted(run.folder, name, sim.STRATEGIES)
    except DataError:
        return accepted(extra, name, sim.STRATEGIES)


def pad_codes(trimmed):
    return tuple(sorted(set(PAD_CODES) | {trimmed}))


def pad_data(run, extra):
    found = bench_figures(run.log)
    trimmed = integer_figure(found, "code", run.log)
    vdd, _ = header_conditions(run.corner)
    curves = {}
    for code in pad_codes(trimmed):
        folder = pad_folder(run, extra, code)
        data = read_sweep(folder, vdd)
        voltage = next(iter(data.values()))
        current = column(data, "i(vpad)", folder / "sweep.dc")
        if voltage[0] > trim.V_LOW + trim.VOLTAGE_MATCH or voltage[-1] < trim.V_HIGH - trim.VOLTAGE_MATCH:
            raise DataError(f"{folder}: the sweep does not cover {trim.V_LOW:g} to {trim.V_HIGH:g} V")
        curves[code] = (voltage, change_pct(voltage, current))
    flat = float(np.ptp(curves[trimmed][1]))
    agree(flat, printed(found, "flat_pct", run.log), "flat_pct of the trimmed code")
    if trim.RESET_CODE in curves:
        agree(float(np.ptp(curves[trim.RESET_CODE][1])), printed(found, "flat_untrimmed_pct", run.log),
              "flat_untrimmed_pct")
    return {"code": trimmed, "curves": curves, "flat": flat}


def noise_data(run):
    found = bench_figures(run.log)
    folder = accepted(run.folder, "noise", [start for start, _, _ in bench.STARTS])
    frequency, density, load, total, resistance = noise_spectrum(folder)
    agree(total * 1e12, printed(found, "in_rms_pa", run.log), "in_rms_pa")
    return {"frequency": frequency, "density": density, "load": load, "total": total,
            "resistance": resistance}


def step_data(run, trimmed):
    found = bench_figures(run.log)
    gathered = run.folder / "step"
    worst = figures.step(gathered)
    agree(worst["overshoot_pct"], printed(found, "overshoot_pct", run.log), "overshoot_pct")
    codes = tuple(sorted(set(STEP_CODES) | {trimmed}))
    records = {code: step_record(gathered / f"step_{code}") for code in codes}
    return {"records": records, "trimmed": trimmed, "overshoot": worst["overshoot_pct"],
            "worst_code": worst["worst_code"], "ringing": worst["ringing_pct"]}


# Drawing

def alc_data(run):
    """The DAC's current at every code, its step and DNL, from the alc_dnl run's code table."""
    path = run.folder / "alc_codes.csv"
    if not path.is_file():
        raise DataError(f"{path}: the DAC run left no code table")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "code,current_ua":
        raise DataError(f"{path}: no code,current_ua header")
    try:
        rows = [[float(field) for field in line.split(",")] for line in lines[1:]]
    except ValueError as error:
        raise DataError(f"{path}: unreadable number: {error}") from None
    table = np.array(rows)
    if table.shape != (128, 2) or not np.array_equal(table[:, 0], np.arange(128)):
        raise DataError(f"{path}: expected codes 0 to 127 in order")
    current = table[:, 1]
    lsb = (current[-1] - current[0]) / 127
    return {"code": table[:, 0], "current": current, "dnl": np.diff(current) / lsb - 1.0, "lsb": lsb}


def draw_alc(data, path):
    fig, (top, bottom) = _figure(nrows=2, sharex=True)
    top.plot(data["code"], data["current"], ".", markersize=2)
    top.set_ylabel("DAC current (uA)")
    bottom.plot(data["code"][1:], data["dnl"], ".", markersize=2)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    _save(fig, path)


def _figure(**layout):
    plt.rcdefaults()
    plt.rcParams.update(STYLE)
    return plt.subplots(figsize=FIGURE_SIZE, dpi=DPI, **layout)


def _save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    log(f"wrote {os.path.relpath(path, ROOT)}")


def draw_transfer(data, path):
    fig, (top, bottom) = _figure(nrows=2, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    current_ua = data["current"] * 1e6
    top.plot(current_ua, data["voltage"], "o", markersize=3, color="C0", label=f"code {data['code']} (trimmed)")
    fit = data["slope"] * data["current"] + data["intercept"]
    top.plot(current_ua, fit, "--", color="0.5", linewidth=0.8,
             label=f"best-fit line, {data['slope'] / 1e3:.1f} kohm")
    top.set_ylabel("Output voltage (V)")
    top.legend(loc="upper left")
    bottom.plot(current_ua, data["deviation"], "o-", markersize=3, color="C0",
                label=f"largest {data['largest']:.3f} % of full scale")
    bottom.axhline(0.0, color="0.7", linewidth=0.6)
    bottom.set_xlabel("Photodiode current (uA)")
    bottom.set_ylabel("Deviation (% FS)")
    bottom.legend(loc="best")
    _save(fig, path)


def draw_pad_current(data, path):
    fig, axes = _figure()
    others = [code for code in data["curves"] if code != data["code"]]
    for index, code in enumerate(others):
        voltage, change = data["curves"][code]
        label = f"code {code}" + (" (reset)" if code == trim.RESET_CODE else "")
        axes.plot(voltage, change, color=f"C{index}", linewidth=1.0, label=label)
    voltage, change = data["curves"][data["code"]]
    axes.plot(voltage, change, color="black", linewidth=2.4,
              label=f"code {data['code']} (trimmed), {data['flat']:.2f} % peak to peak")
    axes.axhline(0.0, color="0.7", linewidth=0.6)
    axes.set_xlabel("Pad voltage (V)")
    axes.set_ylabel("Pad current change from 0.4 V (%)")
    axes.legend(loc="best")
    _save(fig, path)


def draw_noise(data, path):
    fig, axes = _figure()
    frequency = data["frequency"]
    low, high = figures.NOISE_BAND
    axes.loglog(frequency, data["density"], color="black", linewidth=1.8,
                label=f"total, {data['total'] * 1e12:.1f} pA rms from {low:g} Hz to {high / 1e3:g} kHz")
    axes.loglog(frequency, np.full_like(frequency, data["load"]), "--", color="C1",
                label=f"of which the load's 4kT/RL, RL = {data['resistance'] / 1e3:.0f} kohm")
    axes.set_xlim(low, high)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(r"Input-referred noise (A/$\sqrt{\mathrm{Hz}}$)")
    axes.legend(loc="upper right")
    _save(fig, path)


def draw_step(data, path, window=20e-6):
    fig, (rise, fall) = _figure(ncols=2, sharey=True)
    for index, (code, (time_s, out)) in enumerate(data["records"].items()):
        trimmed = code == data["trimmed"]
        label = f"code {code}" + (" (trimmed)" if trimmed else "") + (" (reset)" if code == trim.RESET_CODE else "")
        for axes, start in ((rise, 18e-6), (fall, 68e-6)):
            inside = (time_s >= start) & (time_s <= start + window)
            axes.plot(time_s[inside] * 1e6, out[inside], linewidth=1.8 if trimmed else 1.0,
                      color="black" if trimmed else f"C{index}", label=label)
    rise.set_title("Input 1.0 to 1.2 uA")
    fall.set_title("Input 1.2 to 1.0 uA")
    for axes in (rise, fall):
        axes.set_xlabel("Time (us)")
    rise.set_ylabel("Output voltage (V)")
    rise.legend(loc="lower right", title=f"worst overshoot of 16 codes\n{data['overshoot']:.2g} %")
    _save(fig, path)


# Runs

def commit():
    """Short commit of the tree, marked when the tree holds changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise RunError(f"git cannot name the commit: {(head.stderr or status.stderr).strip()}")
    return head.stdout.strip() + (" plus uncommitted changes" if status.stdout.strip() else "")


def signoff_command(bench_name, out=OUT):
    return ["signoff", "sim", CONFIG, bench_name, "--corner", CORNER, "--samples", "0", "-j", "1",
            "--out", str(out / bench_name)]


def run_bench(bench_name, out=OUT):
    """Run one bench at the corner through signoff and return its run."""
    command = signoff_command(bench_name, out)
    log(f"{bench_name}: {' '.join(command)}")
    start = time.monotonic()
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / out / bench_name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise RunError(f"{bench_name}: signoff exited with {completed.returncode}, see {out / bench_name / 'signoff.log'}")
    run = Run(bench_name, command, ROOT / run_folder(out, bench_name))
    if not run.log.is_file():
        raise RunError(f"{bench_name}: signoff left no {run.log}")
    log(f"{bench_name}: done in {time.monotonic() - start:.0f} s")
    return run


def pad_sweeps(run, extra):
    """Full pad sweeps of the codes that the trim run did not sweep, from its header and netlist.

    ngspice must start from the same start-up file as the trim run's own
    sweeps, so the folder that signoff wrote it to is handed on.
    """
    found = bench_figures(run.log)
    trimmed = integer_figure(found, "code", run.log)
    vdd, temp = header_conditions(run.corner)
    missing = []
    for code in pad_codes(trimmed):
        try:
            accepted(run.folder, f"pad_{vdd:g}V_{temp:g}C_code{code}", sim.STRATEGIES)
        except DataError:
            missing.append(code)
    shutil.rmtree(extra, ignore_errors=True)
    startup = run.folder.parents[2] / "spice"
    if not (startup / ".spiceinit").is_file():
        raise RunError(f"{startup}: the trim run left no ngspice start-up file")
    os.environ["SPICE_USERINIT_DIR"] = str(startup)
    tester = sim.PadBackend(sim.Simulator(run.corner, run.netlist, extra))
    for code in missing:
        try:
            tester.measure(code, trim.SWEEP)
        except (sim.SimulationError, ValueError) as error:
            raise RunError(f"pad sweep of code {code}: {error}") from None
    return missing


def record(path, rows, revision, date):
    lines = [
        f"<!-- Generated by {GENERATOR} (make plots) from the runs below. Edit the generator, not this file. -->",
        "",
        "# Datasheet plots",
        "",
        "Each plot was drawn by `make plots` from a run that it started itself, and the runs are kept in "
        "`build/plots/`, one folder a bench. The last column names the blocks that each run "
        "simulated from their extracted layouts (capacitance only) and those it simulated from their schematics.",
        "",
        "| Plot | Figure | Command | Corner | Commit | Date | Blocks |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| `{row['plot']}` | {row['figure']} | {row['command']} | {row['corner']} | {revision} | "
                     f"{date} | {row['blocks']} |")
    Path(path).write_text("\n".join(lines) + "\n")
    log(f"wrote {os.path.relpath(path, ROOT)}")


def main(argv=None):
    if argv:
        print("usage: python3 -m lumen.plots", file=sys.stderr)
        return 2
    started = time.monotonic()
    revision = commit()
    date = datetime.date.today().isoformat()

    # Keep numpy in every bench on one core
    for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ.setdefault(variable, "1")

    # Run the benches, two at a time, and the extra pad sweeps after the trim run
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            runs = dict(zip(BENCHES, pool.map(run_bench, BENCHES)))
        extra = runs["trim"].folder.parents[2] / "extra"
        log(f"pad sweeps in {os.path.relpath(extra, ROOT)}")
        swept = pad_sweeps(runs["trim"], extra)
    except RunError as error:
        log(f"error: {error}")
        return 1

    # Read every table before a picture is drawn
    try:
        transfer = transfer_data(runs["linearity"])
        pad = pad_data(runs["trim"], extra)
        noise = noise_data(runs["noise"])
        step = step_data(runs["step"], pad["code"])
        dac = alc_data(runs["alc_dnl"])
        sources = {name: describe_sources(netlist_sources(run.netlist)) for name, run in runs.items()}
        corners = {name: "{} ({:g} V, {:g} C)".format(CORNER, *header_conditions(run.corner))
                   for name, run in runs.items()}
    except DataError as error:
        log(f"error: {error}")
        return 1

    # Draw the plots
    draw_transfer(transfer, DOC / "plot_transfer.png")
    draw_pad_current(pad, DOC / "plot_pad_current.png")
    draw_noise(noise, DOC / "plot_noise.png")
    draw_step(step, DOC / "plot_step.png")
    draw_alc(dac, DOC / "plot_alc.png")

    # Record the runs
    def command(name):
        return f"`{' '.join(runs[name].command)}`"

    extra_words = ", ".join(str(code) for code in swept)
    rows = [
        {"plot": "plot_transfer.png", "run": "linearity",
         "figure": f"code {transfer['code']}, largest deviation {transfer['largest']:.3f} % of full scale"},
        {"plot": "plot_pad_current.png", "run": "trim",
         "figure": f"trimmed code {pad['code']}, {pad['flat']:.3f} % over 0.1 to 0.7 V"},
        {"plot": "plot_noise.png", "run": "noise",
         "figure": f"{noise['total'] * 1e12:.1f} pA rms from 1 Hz to 10 kHz, load {noise['resistance'] / 1e3:.0f} kohm"},
        {"plot": "plot_step.png", "run": "step",
         "figure": f"worst overshoot {step['overshoot']:.3g} % (code {step['worst_code']} of 16)"},
        {"plot": "plot_alc.png", "run": "alc_dnl",
         "figure": f"DAC step {dac['lsb'] * 1e3:.2f} nA, largest DNL {np.max(np.abs(dac['dnl'])):.3f} LSB"},
    ]
    for row in rows:
        row["command"] = command(row["run"])
        row["corner"] = corners[row["run"]]
        row["blocks"] = sources[row["run"]]
    if swept:
        rows[1]["command"] += (f", then pad sweeps of codes {extra_words} from its header and netlist "
                               f"in `{os.path.relpath(extra, ROOT)}`")
    record(RECORD, rows, revision, date)
    log(f"done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
