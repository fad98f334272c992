"""Receiver figure computations."""

import math
from typing import NamedTuple

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
HALF_POWER = 1.0 / math.sqrt(2.0)


class StepFigures(NamedTuple):
    overshoot_pct: float
    ringing_pct: float
    initial: float
    final: float


# Input checks

def _vector(name, values, min_length=1, allow_complex=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a numeric array: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.size < min_length:
        raise ValueError(f"{name} needs at least {min_length} points, got {array.size}")
    if array.dtype.kind not in "iufc":
        raise ValueError(f"{name} is not a numeric array (holds {array.dtype} values)")
    if array.dtype.kind == "c" and not allow_complex:
        raise ValueError(f"{name} must be real")
    array = array.astype(complex if array.dtype.kind == "c" else float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _scalar(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_, str, bytes)) or np.iscomplexobj(value):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a real number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def _same_length(name_x, x, name_y, y):
    if x.size != y.size:
        raise ValueError(f"{name_x} and {name_y} differ in length ({x.size} and {y.size})")


def _increasing(name, x):
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name} must increase strictly")


def _inside(name, value, x, axis):
    if not x[0] <= value <= x[-1]:
        raise ValueError(f"{name} = {value:g} lies outside the {axis} range {x[0]:g} to {x[-1]:g}")


def _sweep(v, i):
    v = _vector("v", v, 2)
    i = _vector("i", i, 2)
    _same_length("v", v, "i", i)
    _increasing("v", v)
    return v, i


def _reference(v, i, v_ref):
    v_ref = _scalar("v_ref", v_ref)
    _inside("v_ref", v_ref, v, "sweep")
    i_ref = float(np.interp(v_ref, v, i))
    if i_ref == 0.0:
        raise ValueError(f"current at v_ref = {v_ref:g} V is zero")
    return i_ref


def _line(x, y, names=("x", "y")):
    x = _vector(names[0], x, 2)
    y = _vector(names[1], y, 2)
    _same_length(names[0], x, names[1], y)
    if np.ptp(x) == 0.0:
        raise ValueError(f"{names[0]} holds a single value, no slope can be fitted")
    slope, intercept = np.polyfit(x, y, 1)
    return x, y, slope, intercept


# Output conductance and flatness

def flatness_pct(v, i, v_ref=0.4):
    """Peak-to-peak current over the sweep in % of the current at v_ref."""
    v, i = _sweep(v, i)
    i_ref = _reference(v, i, v_ref)
    return float(np.ptp(i) / abs(i_ref) * 100.0)


def gout_ls(v, i):
    """Output conductance -dI/dV from the least-squares slope, in S."""
    _, _, slope, _ = _line(v, i, ("v", "i"))
    return float(-slope)


def gout_local_min(v, i):
    """Smallest output conductance -dI/dV between neighbouring points, in S.

    Each slope is a plain difference between two neighbouring points of the
    sweep, so a negative stretch as short as one interval is caught.
    """
    v, i = _sweep(v, i)
    return float(np.min(-np.diff(i) / np.diff(v)))


def current_change_pct(v, i, v_low=0.1, v_high=0.7, v_ref=0.4):
    """Signed change i(v_high) - i(v_low) in % of the current at v_ref."""
    v, i = _sweep(v, i)
    v_low = _scalar("v_low", v_low)
    v_high = _scalar("v_high", v_high)
    if v_high <= v_low:
        raise ValueError(f"v_high = {v_high:g} V must lie above v_low = {v_low:g} V")
    _inside("v_low", v_low, v, "sweep")
    _inside("v_high", v_high, v, "sweep")
    i_ref = _reference(v, i, v_ref)
    change = np.interp(v_high, v, i) - np.interp(v_low, v, i)
    return float(change / abs(i_ref) * 100.0)


# Transfer

def deviation_pct_fs(x, y):
    """Largest deviation from the least-squares line in % of the fitted span."""
    x, y, slope, intercept = _line(x, y)
    span = abs(slope) * np.ptp(x)
    if span <= 1e-12 * np.max(np.abs(y)):
        raise ValueError("fitted span is zero, deviation has no scale")
    deviation = np.max(np.abs(y - (slope * x + intercept)))
    return float(deviation / span * 100.0)


def gain(x_low, y_low, x_high, y_high):
    """Ratio of output change to input change between two operating points."""
    x_low = _scalar("x_low", x_low)
    y_low = _scalar("y_low", y_low)
    x_high = _scalar("x_high", x_high)
    y_high = _scalar("y_high", y_high)
    if x_high == x_low:
        raise ValueError("x_low and x_high are equal, gain is undefined")
    return (y_high - y_low) / (x_high - x_low)


# Frequency response

def _frequencies(freq, min_length=2):
    freq = _vector("freq", freq, min_length)
    _increasing("freq", freq)
    if freq[0] <= 0.0:
        raise ValueError("freq must be positive for log interpolation")
    return freq


def _log_crossing(freq, level, k):
    """Frequency where level crosses zero between points k-1 and k, in log f."""
    log_f = np.log10(freq[k - 1 : k + 1])
    share = level[k - 1] / (level[k - 1] - level[k])
    return float(10.0 ** (log_f[0] + share * (log_f[1] - log_f[0]))), share


def f3db(freq, mag):
    """Half-power frequency relative to the lowest-frequency magnitude.

    mag is a linear amplitude (complex values are taken by magnitude). The
    level is 1/sqrt(2) of the reference, interpolated in dB against log f.
    """
    freq = _frequencies(freq)
    mag = np.abs(_vector("mag", mag, 2, allow_complex=True))
    _same_length("freq", freq, "mag", mag)
    if mag[0] == 0.0:
        raise ValueError("magnitude at the lowest frequency is zero")

    # Find the first point below the half-power level
    below = np.nonzero(mag < mag[0] * HALF_POWER)[0]
    if below.size == 0:
        raise ValueError(f"response never drops 3 dB up to {freq[-1]:g} Hz")
    k = below[0]

    # Interpolate in dB against log f
    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(mag / (mag[0] * HALF_POWER))
    # Clamp a zero magnitude so the log stays finite
    if not np.isfinite(level[k]):
        level[k] = -1e3
    crossing, _ = _log_crossing(freq, level, k)
    return crossing


def phase_margin(freq, loop):
    """Phase margin and crossover frequency of a complex loop gain.

    Returns (pm_deg, crossover_hz) with pm_deg = 180 + phase at the first
    unity-gain crossing, the phase unwrapped from the lowest frequency. The
    grid must be dense enough that the phase moves less than 180 degrees
    between neighbouring points, or the unwrap will slip a turn.
    """
    freq = _frequencies(freq)
    loop = _vector("loop", loop, 2, allow_complex=True)
    _same_length("freq", freq, "loop", loop)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1.0:
        raise ValueError("loop gain is not above unity at the lowest frequency, no crossing")

    # Find the first unity-gain crossing
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise ValueError(f"loop gain never falls to unity up to {freq[-1]:g} Hz")
    k = below[0]

    # Interpolate gain and phase in log f
    with np.errstate(divide="ignore"):
        level = np.log10(magnitude)
    # Clamp a zero magnitude so the log stays finite
    if not np.isfinite(level[k]):
        level[k] = -50.0
    crossover, share = _log_crossing(freq, level, k)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180.0 + phase_at), crossover


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's double injection.

    voltage_ratio is Tv = -v(driver side)/v(load side) with a series voltage
    source injecting, and current_ratio is Ti = i(into driver)/i(into load)
    with a shunt current source injecting at the same break. Both are complex
    arrays on one frequency grid. T = (Tv Ti - 1)/(Tv + Ti + 2), which needs no
    assumption about the impedances on either side of the break.
    """
    tv = _vector("voltage_ratio", voltage_ratio, 1, allow_complex=True)
    ti = _vector("current_ratio", current_ratio, 1, allow_complex=True)
    _same_length("voltage_ratio", tv, "current_ratio", ti)
    denominator = tv + ti + 2.0
    if np.any(denominator == 0.0):
        raise ValueError("double injection is singular where Tv + Ti = -2")
    return (tv * ti - 1.0) / denominator


# Step response

def _normalised_step(t, y, t_step, direction, tail):
    """Time after the step and the record scaled so that the edge runs from 0 to 1, with its ends."""
    t = _vector("t", t, 3)
    y = _vector("y", y, 3)
    _same_length("t", t, "y", y)
    _increasing("t", t)
    t_step = _scalar("t_step", t_step)
    tail = _scalar("tail", tail)
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")
    if not 0.0 < tail < 1.0:
        raise ValueError(f"tail must lie between 0 and 1, got {tail:g}")
    if not t[0] <= t_step < t[-1]:
        raise ValueError(f"t_step = {t_step:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")

    # Take initial and final values
    initial = float(np.interp(t_step, t, y))
    settled = t >= t[-1] - tail * (t[-1] - t_step)
    if np.count_nonzero(settled) < 2:
        raise ValueError("too few samples in the last part of the record for a final value")
    final = float(np.mean(y[settled]))
    size = final - initial
    if size == 0.0:
        raise ValueError("step size is zero")
    if (size > 0.0) != (direction == "rise"):
        sense = "up" if size > 0.0 else "down"
        raise ValueError(f"record steps {sense} but direction is {direction!r}")
    after = t >= t_step
    return t[after] - t_step, (y[after] - initial) / size, initial, final


def step_figures(t, y, t_step, direction, tail=0.1):
    """Overshoot and ringing of a step, in % of the step size.

    direction is "rise" or "fall". The initial value is y at t_step and the
    final value is the mean over the last `tail` share of the time after
    t_step. Ringing is the largest swing back past the final value after the
    first peak.
    """
    _, unit, initial, final = _normalised_step(t, y, t_step, direction, tail)
    overshoot = max(0.0, float(np.max(unit)) - 1.0)

    # Find the first peak at or past the final value
    reached = np.nonzero(unit >= 1.0)[0]
    if reached.size == 0:
        return StepFigures(overshoot * 100.0, 0.0, initial, final)
    peak = reached[0]
    while peak + 1 < unit.size and unit[peak + 1] >= unit[peak]:
        peak += 1
    ringing = max(0.0, 1.0 - float(np.min(unit[peak:])))
    return StepFigures(overshoot * 100.0, ringing * 100.0, initial, final)


def settling_time(t, y, t_step, direction, band=0.005, tail=0.1):
    """Time from t_step until y stays within band of its step around the final value, in s.

    The initial and final values are taken as in step_figures. The time is
    interpolated where the record last crosses into the band. A record that
    is still outside the band at its last sample has not settled and is
    refused.
    """
    band = _scalar("band", band)
    if not 0.0 < band < 1.0:
        raise ValueError(f"band must lie between 0 and 1 of the step, got {band:g}")
    elapsed, unit, _, _ = _normalised_step(t, y, t_step, direction, tail)
    outside = np.nonzero(np.abs(unit - 1.0) > band)[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == unit.size - 1:
        raise ValueError("the record does not settle within its band before it ends")
    edge = 1.0 + band if unit[last] > 1.0 else 1.0 - band
    share = (edge - unit[last]) / (unit[last + 1] - unit[last])
    return float(elapsed[last] + share * (elapsed[last + 1] - elapsed[last]))


# Supply rejection

def _complex_scalar(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_, str, bytes)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = complex(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def psrr_db(supply_ripple, output_ripple):
    """Supply rejection, 20 log10 of supply over output ripple amplitude."""
    supply = abs(_complex_scalar("supply_ripple", supply_ripple))
    output = abs(_complex_scalar("output_ripple", output_ripple))
    if supply == 0.0:
        raise ValueError("supply_ripple is zero")
    if output == 0.0:
        raise ValueError("output_ripple is zero, rejection is unbounded")
    return 20.0 * math.log10(supply / output)


# Noise

def rms_from_density(freq, density, f_low, f_high):
    """RMS over f_low to f_high from a one-sided amplitude density.

    density is in V/sqrt(Hz) or A/sqrt(Hz) and the result is in V or A. It is
    squared, interpolated at the band edges and integrated with the trapezoid
    rule on the given grid.
    """
    freq = _vector("freq", freq, 2)
    density = _vector("density", density, 2)
    _same_length("freq", freq, "density", density)
    _increasing("freq", freq)
    if freq[0] < 0.0:
        raise ValueError("freq must not be negative")
    if np.any(density < 0.0):
        raise ValueError("density must not be negative (give the amplitude density)")
    f_low = _scalar("f_low", f_low)
    f_high = _scalar("f_high", f_high)
    if f_high <= f_low:
        raise ValueError(f"f_high = {f_high:g} Hz must lie above f_low = {f_low:g} Hz")
    _inside("f_low", f_low, freq, "frequency")
    _inside("f_high", f_high, freq, "frequency")

    # Restrict the power density to the band
    power = density**2
    inner = (freq > f_low) & (freq < f_high)
    band_f = np.concatenate(([f_low], freq[inner], [f_high]))
    edges = np.interp([f_low, f_high], freq, power)
    band_p = np.concatenate(([edges[0]], power[inner], [edges[1]]))

    # Integrate in power
    area = np.sum(0.5 * (band_p[1:] + band_p[:-1]) * np.diff(band_f))
    return float(math.sqrt(area))


def resistor_noise_density(resistance, temp_c):
    """Thermal current-noise density sqrt(4kT/R) of a resistor, in A/sqrt(Hz)."""
    resistance = _scalar("resistance", resistance)
    temp_c = _scalar("temp_c", temp_c)
    if resistance <= 0.0:
        raise ValueError(f"resistance must be positive, got {resistance:g}")
    kelvin = temp_c + ZERO_CELSIUS
    if kelvin <= 0.0:
        raise ValueError(f"temp_c = {temp_c:g} lies below absolute zero")
    return math.sqrt(4.0 * BOLTZMANN * kelvin / resistance)


def add_in_power(*terms):
    """Root of the sum of squares of uncorrelated amplitudes."""
    if not terms:
        raise ValueError("no terms to add")
    values = [_scalar(f"term {index}", term) for index, term in enumerate(terms)]
    return math.sqrt(sum(value * value for value in values))


# Corner summary

def worst(values, sense):
    """Worst of several values, the largest for sense "max" or smallest for "min"."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', got {sense!r}")
    if values is None:
        raise ValueError("values is missing")
    if not isinstance(values, np.ndarray):
        try:
            values = list(values)
        except TypeError:
            raise ValueError(f"values must be a sequence, got {values!r}") from None
    values = _vector("values", values)
    return float(np.max(values) if sense == "max" else np.min(values))
