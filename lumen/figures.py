"""Bench figures from ngspice data."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lumen import measure, poly

NOISE_BAND = (1.0, 10e3)
PSRR_FREQUENCY = 1e3
OUTPUT_WINDOW = (0.085, 0.86)
# Full-scale settling, to 0.5% of the step
SETTLING_BAND = 0.005
# Sense tap of the trim array's divider, two of its nine segments
SENSE_RATIO = 2.0 / 9.0
# A flat extraction of rx names a block's inner net INSTANCE_NET
FLAT_NAME = re.compile(r"\bxrx\.(xbias|xfvf|xmirror|xtrim|xload|xfollower|xpad)_(?=[A-Za-z_])")


class DataError(ValueError):
    """A data file that is missing, empty or garbled."""


# Reading wrdata files

def read_wrdata(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames.

    Returns a dict of vectors keyed by name, with the scale under its own name.
    A name repeated in two neighbouring columns is a complex vector.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such data file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    # Read a flat extraction's inner nets under their schematic names
    names = [FLAT_NAME.sub(r"xrx.\1.", name) for name in lines[0].split()]
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: unreadable number: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise DataError(f"{path}: rows do not match the {len(names)} columns of the header")
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: holds non-finite values")

    # Pair repeated names into complex vectors
    vectors = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors


def _vector(data, name, path):
    if name not in data:
        raise DataError(f"{path}: no vector {name}")
    return data[name]


def _edges(time, current):
    """Times where the input current starts to change, with the new level's sign."""
    change = np.diff(current)
    threshold = 1e-3 * (np.max(current) - np.min(current))
    if threshold <= 0.0:
        raise DataError("the input current never changes")
    moving = np.abs(change) > threshold
    starts = np.nonzero(moving & ~np.concatenate(([False], moving[:-1])))[0]
    return [(time[k], 1 if change[k] > 0 else -1) for k in starts]


def _settled(time, value, t_end, window=2e-6):
    inside = (time >= t_end - window) & (time <= t_end)
    if np.count_nonzero(inside) < 2:
        raise DataError(f"too few samples before {t_end:g} s to take a settled value")
    return float(np.mean(value[inside]))


def state_problem(vdd, out, sense, in_node):
    """Reason why a solution is not the circuit's own state, or None.

    The kit's res_xhigh_po model has false roots hundreds of volts away, and
    ngspice lands on one now and then. The divider must hold sense at its tap
    of out, and every node must lie between the rails.
    """
    for name, value in (("out", out), ("sense", sense), ("in", in_node)):
        if not -0.05 <= value <= vdd + 0.05:
            return f"{name} at {value:.4g} V lies outside the rails"
    if abs(sense - SENSE_RATIO * out) > 0.007:
        return f"sense at {sense:.4g} V is not {SENSE_RATIO:.4g} of out at {out:.4g} V"
    return None


def check_state(data, path, index=0):
    """Refuse a record whose operating point is not the circuit's own state."""
    # Loop benches build the channel from its blocks, so sense sits one level up
    sense_name = "v(xrx.xtrim.sense)" if "v(xrx.xtrim.sense)" in data else "v(xtrim.sense)"
    out, sense, in_node, vdd = (
        float(_vector(data, name, path)[index]) for name in ("v(out)", sense_name, "v(in)", "v(vdd)")
    )
    problem = state_problem(vdd, out, sense, in_node)
    if problem is not None:
        raise DataError(f"{path}: false operating point: {problem}")


# Bench figures

def pulse(folder):
    path = folder / "pulse.tran"
    data = read_wrdata(path)
    check_state(data, path)
    time = _vector(data, "time", path)
    out = _vector(data, "v(out)", path)
    current = _vector(data, "i(vpd)", path)
    edges = _edges(time, current)
    if len(edges) != 2 or [sign for _, sign in edges] != [1, -1]:
        raise DataError(f"{path}: expected one rising and one falling input edge, found {len(edges)}")
    (t_rise, _), (t_fall, _) = edges
    low = _settled(time, out, t_rise)
    high = _settled(time, out, t_fall)
    i_low = _settled(time, current, t_rise)
    i_high = _settled(time, current, t_fall)

    # Judge each full-scale edge on its own part of the record
    first = time < t_fall
    rise = measure.step_figures(time[first], out[first], t_rise, "rise")
    fall = measure.step_figures(time[~first], out[~first], t_fall, "fall")
    rise_settle = measure.settling_time(time[first], out[first], t_rise, "rise", SETTLING_BAND)
    fall_settle = measure.settling_time(time[~first], out[~first], t_fall, "fall", SETTLING_BAND)
    lowest = float(np.min(out))
    return {
        "gain_kohm": measure.gain(i_low, low, i_high, high) / 1e3,
        "rise_overshoot_pct": rise.overshoot_pct,
        "fall_undershoot_pct": fall.overshoot_pct,
        "rise_settle_us": rise_settle * 1e6,
        "fall_settle_us": fall_settle * 1e6,
        "out_min_v": lowest,
        "floor_margin_v": lowest - OUTPUT_WINDOW[0],
    }


def ac(folder):
    check_state(read_wrdata(folder / "ac.op"), folder / "ac.op")
    path = folder / "ac.ac"
    data = read_wrdata(path)
    return {"f3db_khz": measure.f3db(_vector(data, "frequency", path), _vector(data, "v(out)", path)) / 1e3}


def step(folder):
    files = sorted(folder.glob("step_*"), key=lambda p: int(p.name.split("_")[1]))
    if len(files) != 16:
        raise DataError(f"{folder}: expected step records for 16 codes, found {len(files)}")
    overshoot, ringing = [], []
    for path in files:
        data = read_wrdata(path)
        check_state(data, path)
        time = _vector(data, "time", path)
        out = _vector(data, "v(out)", path)
        edges = _edges(time, _vector(data, "i(vpd)", path))
        if [sign for _, sign in edges] != [1, -1]:
            raise DataError(f"{path}: expected one rising and one falling input edge")
        (t_rise, _), (t_fall, _) = edges

        # Judge each edge on its own part of the record
        first = time <= t_fall
        rise = measure.step_figures(time[first], out[first], t_rise, "rise")
        fall = measure.step_figures(time[~first], out[~first], time[~first][0], "fall")
        overshoot.append(max(rise.overshoot_pct, fall.overshoot_pct))
        ringing.append(max(rise.ringing_pct, fall.ringing_pct))
    worst = int(np.argmax(overshoot))
    return {
        "overshoot_pct": measure.worst(overshoot, "max"),
        "ringing_pct": measure.worst(ringing, "max"),
        "worst_code": worst,
    }


def noise(folder, pairs):
    """Input-referred noise with the poly resistors' thermal noise, which the deck adds as pairs."""
    path = folder / "noise.spec"
    data = read_wrdata(path)
    freq = _vector(data, "frequency", path)
    density = np.abs(_vector(data, "inoise_spectrum", path))
    total = measure.rms_from_density(freq, density, *NOISE_BAND)
    path = folder / "noise.op"
    check_state(read_wrdata(path), path)

    # Poly chains, from the values the deck gave them and their totals
    path = folder / "poly.op"
    values = read_wrdata(path)
    load = poly.load_pair(pairs)
    path = folder / "noise.groups"
    if not path.is_file():
        raise DataError(f"{path}: no noise totals")
    groups_text = path.read_text()
    try:
        resistors = poly.share(groups_text, pairs)
    except poly.NetlistError as error:
        raise DataError(f"{path}: {error}") from None
    figures = {
        "in_rms_pa": total * 1e12,
        "poly_pa": resistors * 1e12,
        "transistors_pa": math.sqrt(max(total * total - resistors * resistors, 0.0)) * 1e12,
        "load_kohm": float(_vector(values, load.name, folder / "poly.op")[0]) / 1e3,
    }

    # Report device groups from ngspice's input-referred totals per device
    groups = {}
    for line in groups_text.splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        # a kit MOSFET is msky130_... inside its kit subcircuit, or mfet_... as lumen.kitfets writes it
        if not name.startswith("inoise_total.") or not name.split(".")[-1].startswith(("msky130", "mfet_")):
            continue
        try:
            device_total = float(value.split()[0])
        except (ValueError, IndexError):
            raise DataError(f"{path}: unreadable line {line!r}") from None
        group = _group(name)
        groups[group] = groups.get(group, 0.0) + device_total * device_total
    if not groups:
        raise DataError(f"{path}: no device noise totals")
    for group, power in sorted(groups.items()):
        figures[f"group_{group}_pa"] = math.sqrt(power) * 1e12
    return figures


def _group(device):
    """Noise group of a device, from its instance path."""
    for block in ("xmirror", "xfvf", "xbias", "xfollower", "xtrim", "xload", "xpad", "xalc"):
        if f".{block}." in device:
            return block[1:]
    return "other"


def psrr(folder):
    check_state(read_wrdata(folder / "psrr.op"), folder / "psrr.op")
    path = folder / "psrr.ac"
    data = read_wrdata(path)
    freq = _vector(data, "frequency", path)
    out = np.abs(_vector(data, "v(out)", path))
    supply = np.abs(_vector(data, "v(vdd)", path))
    if not freq[0] <= PSRR_FREQUENCY <= freq[-1]:
        raise DataError(f"{path}: the sweep does not reach {PSRR_FREQUENCY:g} Hz")
    log_f = np.log10(freq)
    ripple_out = 10.0 ** np.interp(math.log10(PSRR_FREQUENCY), log_f, np.log10(out))
    ripple_in = 10.0 ** np.interp(math.log10(PSRR_FREQUENCY), log_f, np.log10(supply))
    return {"psrr_db": measure.psrr_db(ripple_in, ripple_out), "ripple_mv_per_v": ripple_out / ripple_in * 1e3}


def power(folder, window=20e-6):
    path = folder / "power.tran"
    data = read_wrdata(path)
    check_state(data, path, -1)
    time = _vector(data, "time", path)
    supply = -_vector(data, "i(vdd)", path)
    inside = time >= time[-1] - window
    if np.count_nonzero(inside) < 2:
        raise DataError(f"{path}: too few samples in the last {window:g} s")

    # Average over time, not over samples, because the step is adaptive
    average = np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return {"idd_ua": float(average) * 1e6}


def startup(folder):
    currents = {}
    for name in ("fast", "slow", "forced"):
        path = folder / f"startup_{name}.tran"
        data = read_wrdata(path)
        check_state(data, path, -1)
        time = _vector(data, "time", path)

        # Average over the last 5% of each record, whose time step differs
        currents[name] = _settled(time, _vector(data, "v(xrx.xbias.rs)", path), time[-1], 0.05 * time[-1])
    if currents["forced"] <= 0.0:
        raise DataError("the forced run shows no bias current")
    started = [currents[name] / currents["forced"] * 100.0 for name in ("fast", "slow")]
    return {
        "started_pct": measure.worst(started, "min"),
        "fast_pct": started[0],
        "slow_pct": started[1],
    }


def _double_injection(folder, tag, driver, load):
    check_state(read_wrdata(folder / f"state_{tag}"), folder / f"state_{tag}")
    path_v = folder / f"loop_v_{tag}"
    path_i = folder / f"loop_i_{tag}"
    voltage = read_wrdata(path_v)
    current = read_wrdata(path_i)
    freq = _vector(voltage, "frequency", path_v)
    if not np.array_equal(freq, _vector(current, "frequency", path_i)):
        raise DataError(f"{path_v} and {path_i} differ in frequency grid")
    injected = _vector(current, "i(vinj)", path_i)
    voltage_ratio = -_vector(voltage, f"v({driver})", path_v) / _vector(voltage, f"v({load})", path_v)
    current_ratio = injected / (1.0 - injected)
    return measure.phase_margin(freq, measure.loop_gain(voltage_ratio, current_ratio))


def _loop_figures(folder, driver, load):
    figures = {}
    margins = []
    for tag, level in (("low", "0.1u"), ("high", "1.2u")):
        margin, crossover = _double_injection(folder, level, driver, load)
        figures[f"pm_{tag}_deg"] = margin
        figures[f"crossover_{tag}_khz"] = crossover / 1e3
        margins.append(margin)
    figures["pm_deg"] = measure.worst(margins, "min")
    return figures


def fvf_loop(folder):
    return _loop_figures(folder, "gf", "gm")


def follower(folder):
    return _loop_figures(folder, "out", "inn")


def window(folder):
    """Margins of the operating-point window, in V unless named otherwise.

    Thresholds and saturation voltages come from kit devices that the deck
    holds at the channel's node voltages, and go1 and go2 from a copy of the
    mirror block, because a drawn block's devices lose their names.
    """
    points = {}
    for level in ("0.1u", "1u", "1.2u"):
        path = folder / f"window_{level}"
        data = read_wrdata(path)
        check_state(data, path)
        points[level] = {name: float(_vector(data, name, path)[0]) for name in data}
    low, mid, high = points["0.1u"], points["1u"], points["1.2u"]

    # Output conductance of each mirror half at 1 uA
    conductance = {}
    for half, source in (("go1", "i(vmin)"), ("go2", "i(vmout)")):
        path = folder / f"{half}_1u"
        data = read_wrdata(path)
        conductance[half] = measure.gout_ls(_vector(data, "v-sweep", path), _vector(data, source, path))

    # Error path stays in triode at the top of the range, with 70 mV to spare
    def triode(point, vth):
        return point["v(in)"] - point["v(xrx.xtrim.sense)"] - point[vth] - 0.07

    errors = [abs(point["v(out)"] - point["v(xrx.out_i)"]) for point in (low, high)]
    return {
        "out_low_v": low["v(xrx.out_i)"],
        "out_high_v": high["v(xrx.out_i)"],
        "out_low_margin_v": low["v(xrx.out_i)"] - OUTPUT_WINDOW[0],
        "out_high_margin_v": OUTPUT_WINDOW[1] - high["v(xrx.out_i)"],
        "follower_error_mv": measure.worst(errors, "max") * 1e3,
        "triode_margin_v": measure.worst([triode(high, "vth3"), triode(high, "vth4")], "min"),
        "go_difference_ns": abs(conductance["go1"] - conductance["go2"]) * 1e9,
        "go1_ns": conductance["go1"] * 1e9,
        "go2_ns": conductance["go2"] * 1e9,
        "sink_margin_v": high["sink_vds"] - high["sink_vdsat"],
        "fold_margin_v": high["v(xrx.g)"] - high["v(xrx.xfvf.d)"] - high["fold_vdsat"],
        "in_v": mid["v(in)"],
        "vsd1_v": mid["v(vdd)"] - mid["v(in)"],
    }


def print_figures(figures):
    """Print figures as signoff reads them, one 'name = value' a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


BENCHES = {
    "pulse": pulse,
    "ac": ac,
    "step": step,
    "psrr": psrr,
    "power": power,
    "startup": startup,
    "fvf_loop": fvf_loop,
    "follower": follower,
    "window": window,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m lumen.figures {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except ValueError as error:
        print(f"figures: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
