"""Receiver model."""

import json
import math
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from lumen import ambient, measure, trim

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
ELECTRON = 1.602176634e-19

# Ambient-light DAC codes, and the most that it may draw out of in at code 0
ALC_CODES = 128
ALC_LEAKAGE = 1e-9

# Code change of the DAC's transient record, up and back down, and how near
# its final current the record must end, as a share of the step
ALC_CHANGE_CODES = (111, 127)
ALC_CHANGE_SETTLED = 0.002

# Parameters held as lists, and the length of those that have one per code
LISTS = ("inject_ref", "gm", "gm_bend", "rail_conductance", "mirror_gate", "mirror_current", "alc_current",
         "alc_out_voltage", "alc_out_current", "alc_change_time", "alc_change_up", "alc_change_down")
TABLES = {"inject_ref": len(trim.CODES), "gm": len(trim.CODES), "gm_bend": len(trim.CODES),
          "rail_conductance": len(trim.CODES), "alc_current": ALC_CODES}

# M1's current may rise this much from one gate step to the next, from
# the simulator's tolerance near cut-off
CURRENT_RESOLUTION = 1e-12


class ParameterError(ValueError):
    """A parameter set that is missing, garbled or unphysical."""


@dataclass(frozen=True)
class Parameters:
    """Model parameters of one part at one supply and temperature.

    Currents are in A, conductances in S, voltages in V and frequencies in
    Hz. x is the pad voltage less v_ref. The array's and the mirror's curves
    are quadratics in x, fitted to block benches held at the channel's own
    node voltages.
    """

    vdd: float
    temp_c: float
    v_ref: float
    sense_ratio: float

    # mirror M1:M2 with g held
    gain: float
    go2: float
    go2_bend: float

    # channel pad current at v_ref and the code it was taken at
    code_ref: int
    ipad_ref: float

    # error path M3 + M4, per code, referred to sense, and its rail vr
    inject_ref: tuple
    gm: tuple
    gm_bend: tuple
    rail_conductance: tuple
    rail_resistance: float

    # load, loop poles and noise
    rl: float
    loop_f0: float
    loop_q: float
    loop_pole_f: float
    follower_f: float
    noise_white: float
    noise_flicker: float

    # loop from the input current to g, and the chain from g to out_i, for
    # the large-signal input stage
    gate_f0: float
    gate_q: float
    chain_f0: float
    chain_q: float
    chain_pole_f: float

    # in and g at the state, M1's current against its gate, and the rates at
    # which g slews up and down
    in_ref: float
    gate_ref: float
    mirror_gate: tuple
    mirror_current: tuple
    gate_slew_up: float
    gate_slew_down: float

    # ambient-light DAC: current into in at every code, its full-code current
    # against v(in), and its noise at full code
    alc_current: tuple
    alc_out_voltage: tuple
    alc_out_current: tuple
    alc_noise_white: float
    alc_noise_flicker: float

    # the DAC's current less its final value after the recorded code change
    # up and after the change back, each the mean over an interval of
    # alc_change_time from the change
    alc_change_time: tuple
    alc_change_up: tuple
    alc_change_down: tuple

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            values = value if isinstance(value, tuple) else (value,)
            if item.name in TABLES and len(values) != TABLES[item.name]:
                raise ParameterError(f"{item.name} has {len(values)} codes, expected {TABLES[item.name]}")
            for number in values:
                if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                    raise ParameterError(f"{item.name} holds {number!r}, not a finite number")
        if self.code_ref not in trim.CODES:
            raise ParameterError(f"code_ref {self.code_ref} lies outside 0 to 15")
        for name in ("gain", "sense_ratio", "rl", "loop_f0", "loop_q", "loop_pole_f", "follower_f", "ipad_ref",
                     "gate_f0", "gate_q", "chain_f0", "chain_q", "chain_pole_f", "gate_slew_up", "gate_slew_down"):
            if not getattr(self, name) > 0.0:
                raise ParameterError(f"{name} must be positive, got {getattr(self, name)!r}")
        for name in ("noise_white", "noise_flicker", "rail_resistance", "alc_noise_white", "alc_noise_flicker"):
            if getattr(self, name) < 0.0:
                raise ParameterError(f"{name} must not be negative, got {getattr(self, name)!r}")
        for name in ("in_ref", "gate_ref"):
            if not 0.0 < getattr(self, name) < self.vdd:
                raise ParameterError(f"{name} = {getattr(self, name)!r} V lies outside the supply")
        self._check_curve("mirror_gate", "mirror_current", self.gate_ref)
        self._check_curve("alc_out_voltage", "alc_out_current", self.in_ref)
        if np.any(np.diff(self.mirror_current) > CURRENT_RESOLUTION):
            raise ParameterError("mirror_current rises with the gate voltage somewhere")
        if not np.interp(self.in_ref, self.alc_out_voltage, self.alc_out_current) > 0.0:
            raise ParameterError("alc_out_current is not positive at in_ref")
        low = min(self.alc_current)
        if low < -ALC_LEAKAGE:
            raise ParameterError(f"alc_current holds {low:.4g} A, out of in by more than {ALC_LEAKAGE:g} A")
        if not self.alc_current[-1] > ALC_LEAKAGE:
            raise ParameterError(f"alc_current at full code is {self.alc_current[-1]:.4g} A")
        self._check_change()

    def _check_change(self):
        edges = self.alc_change_time
        if len(edges) < 2 or edges[0] != 0.0 or np.any(np.diff(edges) <= 0.0):
            raise ParameterError("alc_change_time does not rise from 0 from point to point")
        low, high = (self.alc_current[code] for code in ALC_CHANGE_CODES)
        if not high > low > 0.0:
            raise ParameterError(f"alc_current at codes {ALC_CHANGE_CODES} is {low:.4g} and {high:.4g} A")
        for name in ("alc_change_up", "alc_change_down"):
            record = getattr(self, name)
            if len(record) != len(edges) - 1:
                raise ParameterError(f"{name} holds {len(record)} intervals, not the {len(edges) - 1} of "
                                     "alc_change_time")
            if abs(record[-1]) > ALC_CHANGE_SETTLED * (high - low):
                raise ParameterError(f"{name} ends {record[-1]:.4g} A from its final current, before the DAC settles")

    def _check_curve(self, x_name, y_name, point):
        x, y = getattr(self, x_name), getattr(self, y_name)
        if len(x) < 3 or len(x) != len(y):
            raise ParameterError(f"{x_name} and {y_name} hold {len(x)} and {len(y)} points")
        if np.any(np.diff(x) <= 0.0):
            raise ParameterError(f"{x_name} does not rise from point to point")
        if not x[0] <= point <= x[-1]:
            raise ParameterError(f"{x_name} runs from {x[0]:g} to {x[-1]:g} V, not over {point:g} V")


def save(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def load(path):
    """Read a parameter file, refusing a missing, garbled or incomplete one."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON: {error}") from None
    if not isinstance(values, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    names = {item.name for item in fields(Parameters)}
    missing = sorted(names - values.keys())
    unknown = sorted(values.keys() - names)
    if missing or unknown:
        raise ParameterError(f"{path}: missing {missing}, unknown {unknown}")
    for name in LISTS:
        if not isinstance(values[name], list):
            raise ParameterError(f"{path}: {name} is not a list")
        values[name] = tuple(values[name])
    try:
        return Parameters(**values)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


# Output conductance and pad current

def rail_share(parameters, code):
    """1 / (1 + g_vr R_vr), the part of the error current left after vr moves.

    The replica rail rises as the array draws less from it, and the array's
    conductance from vr gives back that share of the change.
    """
    p = parameters
    return 1.0 / (1.0 + p.rail_conductance[code] * p.rail_resistance)


def gout(parameters, code):
    """gout(code) = go2 - A r (gm3(code) + gm4) / (1 + g_vr R_vr)."""
    p = parameters
    return p.go2 - p.gain * p.sense_ratio * p.gm[code] * rail_share(p, code)


def gout_bend(parameters, code):
    """Rate of change of gout with the pad voltage."""
    p = parameters
    return p.go2_bend - p.gain * p.sense_ratio * p.gm_bend[code] * rail_share(p, code)


def pad_current(parameters, code, vpad):
    """Pad current at one code against pad voltage, at 1 uA of input.

    The array's current at v_ref differs from code to code and reaches M2
    through the mirror with the opposite sign, because the FVF passes every
    current into in to M1 less what the array injects.
    """
    p = parameters
    x = np.asarray(vpad, dtype=float) - p.v_ref
    i_ref = p.ipad_ref - p.gain * rail_share(p, code) * (p.inject_ref[code] - p.inject_ref[p.code_ref])
    return i_ref - gout(p, code) * x - 0.5 * gout_bend(p, code) * x * x


def signed_change_pct(parameters, code):
    """Pad current change from 0.1 to 0.7 V as a share of the current at 0.4 V."""
    low, high, ref = pad_current(parameters, code, [trim.V_LOW, trim.V_HIGH, trim.V_REF])
    return 100.0 * (high - low) / ref


class ModelBackend:
    """Trim back end that answers from the model in place of a tester."""

    def __init__(self, parameters):
        self.parameters = parameters

    def measure(self, code, voltages):
        return [float(current) for current in pad_current(self.parameters, int(code), voltages)]


# Transimpedance

def transimpedance(parameters, code):
    """Z(code) = A RL / (1 + gout(code) RL)."""
    p = parameters
    return p.gain * p.rl / (1.0 + gout(p, code) * p.rl)


def gain_error(parameters, code):
    """Transimpedance against the load alone, less one."""
    return transimpedance(parameters, code) / parameters.rl - 1.0


# Pulse response

def response(parameters, code):
    """Output voltage over input current, as a continuous-time system.

    The input stage up to out_i is a pole pair (f0, Q) and one more pole, as
    fitted together, and the follower adds one pole.
    """
    p = parameters
    w0 = 2.0 * math.pi * p.loop_f0
    wp = 2.0 * math.pi * p.loop_pole_f
    wf = 2.0 * math.pi * p.follower_f
    loop = np.array([1.0 / w0 ** 2, 1.0 / (p.loop_q * w0), 1.0])
    pole = np.array([1.0 / wp, 1.0])
    follower = np.array([1.0 / wf, 1.0])
    return signal.lti([transimpedance(p, code)], np.polymul(np.polymul(loop, pole), follower))


def bandwidth(parameters, code):
    """-3 dB frequency of the response."""
    system = response(parameters, code)
    frequency = np.logspace(2, 8, 2401)
    _, magnitude = signal.freqresp(system, 2.0 * math.pi * frequency)
    level = np.abs(magnitude) / abs(magnitude[0])
    below = np.nonzero(level < 1.0 / math.sqrt(2.0))[0]
    if below.size == 0:
        raise ValueError("the response does not fall 3 dB below 100 MHz")
    return float(frequency[below[0]])


# Starts of the pole fit: pair frequency and single pole over the -3 dB
# frequency, and Q
FIT_STARTS = tuple((pair, q, single) for pair in (1.0, 3.0) for q in (0.4, 0.8) for single in (1.0, 5.0))


def fit_pole_pair(frequency, response_values):
    """Fit H(f) = H0 / ((1 + s/(Q w0) + (s/w0)^2) (1 + s/wp)) to a measured response.

    Returns (f0, q, fp). Which of the poles the fit takes as the pair and
    which as the single one can change from run to run, so the three are
    only used together.
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(response_values, dtype=complex)
    if frequency.size < 8 or measured.shape != frequency.shape:
        raise ValueError("too few response points for a pole fit")
    level = abs(measured[0])
    s = 2j * math.pi * frequency

    def residual(logs):
        f0, q, ff = np.exp(logs)
        w0 = 2.0 * math.pi * f0
        model = level / ((1.0 + s / (q * w0) + (s / w0) ** 2) * (1.0 + s / (2.0 * math.pi * ff)))
        error = (model - measured) / np.maximum(abs(measured), level * 1e-3)
        return np.concatenate([error.real, error.imag])

    # Start from a fixed set of guesses about the -3 dB point of the
    # measurement and keep the closest fit, because a single start can settle
    # in a local minimum far from the measured bandwidth
    below = np.nonzero(abs(measured) < level / math.sqrt(2.0))[0]
    f3 = frequency[below[0]] if below.size else frequency[-1]
    best = None
    for pair, q, single in FIT_STARTS:
        fit = optimize.least_squares(residual, np.log([pair * f3, q, single * f3]), method="lm")
        if best is None or fit.cost < best.cost:
            best = fit
    f0, q, fp = (float(value) for value in np.exp(best.x))
    return f0, q, fp


def fit_pair(frequency, response_values):
    """Fit H(f) = H0 / (1 + s/(Q w0) + (s/w0)^2) to a measured response, returning (f0, q)."""
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(response_values, dtype=complex)
    if frequency.size < 8 or measured.shape != frequency.shape:
        raise ValueError("too few response points for a pole fit")
    if not np.all(np.isfinite(measured)) or abs(measured[0]) == 0.0:
        raise ValueError("the response holds a value that is not a finite number, or none at its start")
    level = measured[0].real
    if level <= 0.0:
        raise ValueError("the response is inverted at its start")
    s = 2j * math.pi * frequency

    def residual(logs):
        f0, q = np.exp(logs)
        w0 = 2.0 * math.pi * f0
        model = level / (1.0 + s / (q * w0) + (s / w0) ** 2)
        error = (model - measured) / np.maximum(abs(measured), level * 1e-3)
        return np.concatenate([error.real, error.imag])

    below = np.nonzero(abs(measured) < level / math.sqrt(2.0))[0]
    f3 = frequency[below[0]] if below.size else frequency[-1]
    best = None
    for pair, q in ((0.5, 0.3), (1.0, 0.5), (2.0, 0.7), (1.0, 1.0)):
        fit = optimize.least_squares(residual, np.log([pair * f3, q]), method="lm")
        if best is None or fit.cost < best.cost:
            best = fit
    f0, q = (float(value) for value in np.exp(best.x))
    return f0, q


def fit_single_pole(frequency, response_values):
    """-3 dB frequency of a follower's measured response, taken as one pole."""
    frequency = np.asarray(frequency, dtype=float)
    level = np.abs(np.asarray(response_values, dtype=complex))
    below = np.nonzero(level < level[0] / math.sqrt(2.0))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the follower's response does not fall 3 dB in the swept range")
    index = below[0]
    # interpolate on log frequency between the two points around -3 dB
    target = level[0] / math.sqrt(2.0)
    fraction = (level[index - 1] - target) / (level[index - 1] - level[index])
    return float(math.exp(math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1])))


# Noise

def load_noise_density(parameters):
    """Current noise density of the load, 4kT/RL, in A^2/Hz."""
    return 4.0 * BOLTZMANN * (parameters.temp_c + KELVIN) / parameters.rl


def noise_density(parameters, frequency):
    """Input-referred current noise density in A^2/Hz.

    The transistors give a white and a flicker group. The load's 4kT/RL
    reaches the output as a current, so it is referred to the input through
    the mirror's gain.
    """
    p = parameters
    frequency = np.asarray(frequency, dtype=float)
    return p.noise_white + p.noise_flicker / frequency + load_noise_density(p) / p.gain ** 2


def noise_rms(parameters, low, high):
    """Input-referred noise in A rms from low to high, integrated in closed form."""
    p = parameters
    power = (p.noise_white + load_noise_density(p) / p.gain ** 2) * (high - low) + p.noise_flicker * math.log(high / low)
    return math.sqrt(power)


def fit_noise(frequency, density):
    """Fit S(f) = white + flicker / f to an input-referred density in A/sqrt(Hz).

    Returns (white, flicker) in A^2/Hz and A^2. The fit weighs each point by
    its own level, so that the flicker corner and the white floor count alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 4 or power.shape != frequency.shape or np.any(frequency <= 0.0):
        raise ValueError("too few noise points for a fit")
    basis = np.column_stack([np.ones_like(frequency), 1.0 / frequency]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    return float(max(white, 0.0)), float(max(flicker, 0.0))


# Block fits

def fit_quadratic(x, current):
    """Current, slope and curvature of a quadratic fitted about x = 0.

    Returns (value, -slope, -2 * curvature), so that a current which falls
    with x gives a positive conductance.
    """
    x = np.asarray(x, dtype=float)
    current = np.asarray(current, dtype=float)
    if x.size < 3 or x.shape != current.shape:
        raise ValueError("a quadratic needs at least three points")
    c2, c1, c0 = np.polyfit(x, current, 2)
    return float(c0), float(-c1), float(-2.0 * c2)


def current_gain(i_out, i_in):
    """Small-signal current gain of the mirror from a gate step."""
    i_out = np.asarray(i_out, dtype=float)
    i_in = np.asarray(i_in, dtype=float)
    change_in = i_in[-1] - i_in[0]
    if i_out.size < 2 or change_in == 0.0:
        raise ValueError("the gate step moved no current")
    return float((i_out[-1] - i_out[0]) / change_in)


# Long pulse record

@dataclass(frozen=True)
class Record:
    duration_s: float = 4.0
    rate_hz: float = 100.0
    width_s: float = 50e-6
    pulse_a: float = 0.5e-6
    ambient_before_a: float = 0.1e-6
    ambient_after_a: float = 0.6e-6
    sample_s: float = 0.5e-6
    seed: int = 1


def photocurrent(record, time):
    """Pulse train on an ambient level that steps at half the record."""
    ambient = np.where(time < record.duration_s / 2.0, record.ambient_before_a, record.ambient_after_a)
    phase = np.mod(time, 1.0 / record.rate_hz)
    return ambient + np.where(phase < record.width_s, record.pulse_a, 0.0)


def noise_samples(parameters, record, count, generator):
    """Input-referred noise current in A with the model's density, one value a sample."""
    return _shaped_noise(lambda frequency: noise_density(parameters, frequency), record.sample_s, count, generator)


def _shaped_noise(density, sample_s, count, generator):
    """Noise with a one-sided density in A^2/Hz, one value a sample."""
    rate = 1.0 / sample_s
    frequency = np.fft.rfftfreq(count, sample_s)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(density(frequency[1:]) * rate / 2.0)
    spectrum = shape * (generator.standard_normal(frequency.size) + 1j * generator.standard_normal(frequency.size))
    return np.fft.irfft(spectrum, n=count) * math.sqrt(count / 2.0)


def _filter(sections, values, sample_s):
    """values through continuous-time sections, each (numerator, denominator, scale), from rest at their first value.

    A section whose frequency lies more than a thousand times above the
    sample rate passes its input as it is, because the bilinear map would
    put its pole at the Nyquist frequency.
    """
    filtered = np.asarray(values, dtype=float)
    for numerator, denominator, scale in sections:
        if sample_s * scale > 1e3:
            continue
        b, a, _ = signal.cont2discrete((numerator, denominator), sample_s * scale, method="bilinear")
        b = np.squeeze(b)
        filtered = signal.lfilter(b, a, filtered, zi=signal.lfilter_zi(b, a) * filtered[0])[0]
    return filtered


def _loop_sections(parameters):
    # in units of the pole frequencies, which keeps the sections well conditioned
    return (([1.0], [1.0, 1.0 / parameters.loop_q, 1.0], 2.0 * math.pi * parameters.loop_f0),)


def _output_sections(parameters):
    return (
        ([1.0], [1.0, 1.0], 2.0 * math.pi * parameters.loop_pole_f),
        ([1.0], [1.0, 1.0], 2.0 * math.pi * parameters.follower_f),
    )


def _chain_sections(parameters):
    p = parameters
    return (
        ([1.0], [1.0, 1.0 / p.chain_q, 1.0], 2.0 * math.pi * p.chain_f0),
        ([1.0], [1.0, 1.0], 2.0 * math.pi * p.chain_pole_f),
        ([1.0], [1.0, 1.0], 2.0 * math.pi * p.follower_f),
    )


def static_output(parameters, code, current):
    """Output voltage in normal mode against the input current, from the pad curve.

    The mirror's output current at out_i = v is the pad current at 1 uA plus
    A times the rest of the input, and the load closes v = RL Iout. With
    x = v - v_ref the balance is a quadratic, solved in the form that stays
    exact as the bend goes to zero.
    """
    p = parameters
    current = np.asarray(current, dtype=float)
    i_ref = pad_current(p, code, p.v_ref)
    a = 0.5 * gout_bend(p, code)
    b = gout(p, code) + 1.0 / p.rl
    c = p.v_ref / p.rl - i_ref - p.gain * (current - trim.I_INPUT)
    x = -2.0 * c / (b + np.sqrt(b * b - 4.0 * a * c))
    return p.v_ref + x


def run_record(parameters, code, record=Record(), window=(0.085, 0.86), noise=True):
    """Output of the long pulse record and the amplitude of every pulse.

    The input current with the model's noise passes the input stage's poles
    and the follower's, each as its own discrete section, then the static output curve,
    and is clipped to the follower window. noise False leaves the noise out.
    Returns a dict of arrays and figures.
    """
    count = int(round(record.duration_s / record.sample_s))
    time = np.arange(count) * record.sample_s
    generator = np.random.default_rng(record.seed)
    current = photocurrent(record, time)
    if noise:
        current = current + noise_samples(parameters, record, count, generator)

    # Filter through the poles and the output curve
    p = parameters
    filtered = _filter(_loop_sections(p) + _output_sections(p), current, record.sample_s)
    output = np.clip(static_output(p, code, filtered), *window)

    # Amplitude of each pulse, top late in the pulse against the base just
    # before it, so that the flicker noise's slow wander cancels. The pulses
    # next to the ambient step are left out of the figures.
    period = 1.0 / record.rate_hz
    starts = np.arange(period, record.duration_s - period / 2.0, period)
    amplitudes = []
    for start in starts:
        top = (time >= start + 0.8 * record.width_s) & (time < start + record.width_s)
        base = (time >= start - 4.0 * record.width_s) & (time < start - record.width_s)
        if not top.any() or not base.any():
            raise ValueError("pulse window holds no samples")
        amplitudes.append(output[top].mean() - output[base].mean())
    amplitudes = np.array(amplitudes)
    gain_kohm = amplitudes / record.pulse_a / 1e3
    before = starts < record.duration_s / 2.0 - period
    after = starts >= record.duration_s / 2.0 + period
    return {
        "time": time,
        "output": output,
        "starts": starts,
        "gain_kohm": gain_kohm,
        "gain_before_kohm": float(gain_kohm[before].mean()),
        "gain_after_kohm": float(gain_kohm[after].mean()),
        "gain_step_ppm": float(1e6 * (gain_kohm[after].mean() / gain_kohm[before].mean() - 1.0)),
        "gain_spread_pct": float(100.0 * np.concatenate([gain_kohm[before] / gain_kohm[before].mean(),
                                                         gain_kohm[after] / gain_kohm[after].mean()]).std()),
        "clipped_samples": int(np.count_nonzero((output <= window[0]) | (output >= window[1]))),
    }


# Slew of g

def gate_slew(time, gate, t_edge, direction):
    """Mean rate of g over the middle 60% of its swing after an input edge, in V/s.

    direction "up" takes the swing from g at t_edge to its highest value
    after it, "down" to its lowest. The mean over the middle of the swing
    leaves out the jump across the compensation zero at the edge and the
    turn at the end.
    """
    time = np.asarray(time, dtype=float)
    gate = np.asarray(gate, dtype=float)
    if time.size < 8 or gate.shape != time.shape or np.any(np.diff(time) <= 0.0):
        raise ValueError("g needs at least eight points at increasing times")
    if not np.all(np.isfinite(gate)):
        raise ValueError("g holds a value that is not a finite number")
    if direction not in ("up", "down"):
        raise ValueError(f"direction must be 'up' or 'down', got {direction!r}")
    if not time[0] <= t_edge < time[-1]:
        raise ValueError(f"edge at {t_edge:g} s lies outside the record")
    after = time >= t_edge
    t, v = time[after], gate[after]
    sign = 1.0 if direction == "up" else -1.0
    rise = sign * (v - v[0])
    swing = float(np.max(rise))
    if swing <= 0.0:
        raise ValueError(f"g does not move {direction} after the edge")
    peak = int(np.argmax(rise))
    times = []
    for share in (0.2, 0.8):
        index = int(np.nonzero(rise[:peak + 1] >= share * swing)[0][0])
        if index == 0:
            raise ValueError("g jumps past 20% of its swing at the edge")
        fraction = (share * swing - rise[index - 1]) / (rise[index] - rise[index - 1])
        times.append(t[index - 1] + fraction * (t[index] - t[index - 1]))
    return 0.6 * swing / (times[1] - times[0])


# Ambient-light DAC

def alc_noise_density(parameters, alc_code, frequency):
    """DAC current noise density into in at a code, in A^2/Hz.

    The full-code density is scaled by the code's share of the full-code
    current. That is the shot-noise law of the units' own noise and, for the
    reference noise that each unit copies, which falls with the square of
    that share, it errs high.
    """
    p = parameters
    share = max(p.alc_current[alc_code], 0.0) / p.alc_current[-1]
    return share * (p.alc_noise_white + p.alc_noise_flicker / np.asarray(frequency, dtype=float))


def alc_noise_rms(parameters, alc_code, low, high):
    """DAC current noise from low to high in A rms, in closed form."""
    p = parameters
    share = max(p.alc_current[alc_code], 0.0) / p.alc_current[-1]
    return math.sqrt(share * (p.alc_noise_white * (high - low) + p.alc_noise_flicker * math.log(high / low)))


def shot_noise_rms(current, low, high):
    """Shot noise of a DC current from low to high in A rms."""
    return math.sqrt(2.0 * ELECTRON * abs(current) * (high - low))


def alc_steps(parameters):
    """Current of each step of the DAC from one code to the next, in A."""
    return np.diff(np.asarray(parameters.alc_current, dtype=float))


def alc_change_current(parameters, alc_from, alc_to, time_step, count):
    """DAC current over each of count time steps from a code change, in A.

    A code change moves the gate charge of the units whose switches change
    onto pr, and every unit that is on then carries pr's error until the
    reference diode recovers it. The excess of the recorded change up is
    therefore taken per unit switched on and that of the change back per
    unit switched off, and each scales with the new code's current. Each
    step gets the mean of the table over its span, which keeps the charge of
    the fast edge at the change whatever the time step.
    """
    p = parameters
    low, high = ALC_CHANGE_CODES
    edges = np.asarray(p.alc_change_time, dtype=float)
    ends = np.arange(count + 1) * time_step
    current = np.full(count, float(p.alc_current[alc_to]))
    for switched, record, code in ((alc_to & ~alc_from, p.alc_change_up, high),
                                   (alc_from & ~alc_to, p.alc_change_down, low)):
        if switched == 0:
            continue
        charge = np.concatenate([[0.0], np.cumsum(np.asarray(record) * np.diff(edges))])
        scale = switched / (high & ~low) * p.alc_current[alc_to] / p.alc_current[code]
        current += scale * np.diff(np.interp(ends, edges, charge)) / time_step
    return current


def alc_change_settling(parameters):
    """Times for the DAC's current to settle within SETTLE_BAND of the step, in s.

    The first is after the recorded code change up and the second after the
    change back.
    """
    p = parameters
    low, high = ALC_CHANGE_CODES
    band = SETTLE_BAND * (p.alc_current[high] - p.alc_current[low])
    times = []
    for record in (p.alc_change_up, p.alc_change_down):
        outside = np.nonzero(np.abs(np.asarray(record)) > band)[0]
        times.append(float(p.alc_change_time[outside[-1] + 1]) if outside.size else 0.0)
    return tuple(times)


# Large-signal input stage

# Photodiode at in, which sets how far in moves while g slews
INPUT_CAPACITANCE = 20e-12

# Resolution of the tables that the time loop reads
GRID_V = 1e-3

# The 16-code change that the settling figure is taken at, the last codes,
# where the DAC carries the most ambient light
SETTLE_CODES = (111, 127)
SETTLE_BAND = 0.005


class _Curve:
    """y(x) on an even grid, straight beyond its ends, read one scalar at a time."""

    def __init__(self, x, y, flat=False):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        count = max(2, int(math.ceil((x[-1] - x[0]) / GRID_V)) + 1)
        self.start = float(x[0])
        self.step = (float(x[-1]) - self.start) / (count - 1)
        self.values = np.interp(self.start + self.step * np.arange(count), x, y).tolist()
        self.last = count - 1
        ends = (0.0, 0.0) if flat else ((y[1] - y[0]) / (x[1] - x[0]), (y[-1] - y[-2]) / (x[-1] - x[-2]))
        self.slopes = tuple(float(slope) for slope in ends)

    def __call__(self, x):
        position = (x - self.start) / self.step
        if position <= 0.0:
            return self.values[0] + self.slopes[0] * (x - self.start)
        if position >= self.last:
            return self.values[-1] + self.slopes[1] * (x - self.start - self.last * self.step)
        index = int(position)
        fraction = position - index
        return self.values[index] + fraction * (self.values[index + 1] - self.values[index])


class InputStage:
    """The input stage at one trim code as a loop with the slew of g.

    The states are the moves of in and of g from the part's state. M1's
    current follows g by its measured law and never goes negative, and the
    DAC's current falls as in rises by its measured curve at full code. The
    loop error is in's move, which drives g and loads in. Both saturate
    together where g reaches its measured slew, because the follower M1b then
    carries all of the sink's current and the fold device is off. Small
    moves at the state give the pole pair fitted to g's response. g and in
    stay between vss and vdd. The chain from g to out_i and the follower are
    linear sections after the loop.
    """

    def __init__(self, parameters, code, time_step=25e-9):
        p = parameters
        self.parameters = parameters
        self.code = code
        self.time_step = time_step
        w0 = 2.0 * math.pi * p.gate_f0

        # M1's law and its slope at the state
        gate = np.asarray(p.mirror_gate) - p.gate_ref
        self.mirror = _Curve(gate, np.maximum(np.asarray(p.mirror_current), 0.0))
        slope = np.gradient(np.asarray(p.mirror_current), np.asarray(p.mirror_gate))
        self.gm1 = -float(np.interp(p.gate_ref, p.mirror_gate, slope))
        if not self.gm1 > 0.0:
            raise ParameterError("M1's current does not fall as g rises at the state")
        self.pedestal = self.mirror(0.0) - trim.I_INPUT

        # Loop gain, damping and the points where they saturate
        self.gate_rate = w0 * w0 * INPUT_CAPACITANCE / self.gm1
        self.damping = INPUT_CAPACITANCE * w0 / p.gate_q
        self.error_high = p.gate_slew_up / self.gate_rate
        self.error_low = -p.gate_slew_down / self.gate_rate
        self.gate_range = (-p.gate_ref, p.vdd - p.gate_ref)
        self.in_range = (-p.in_ref, p.vdd - p.in_ref)

        # DAC current against in, as a share of its value at the state
        at_state = float(np.interp(p.in_ref, p.alc_out_voltage, p.alc_out_current))
        self.alc_share = _Curve(np.asarray(p.alc_out_voltage) - p.in_ref,
                                np.maximum(np.asarray(p.alc_out_current) / at_state, 0.0), flat=True)

    def _rates(self, error, gate, photo, alc):
        drive = min(max(error, self.error_low), self.error_high)
        supply = max(self.mirror(gate), 0.0) + alc * max(self.alc_share(error), 0.0)
        return (supply - self.pedestal - photo - self.damping * drive) / INPUT_CAPACITANCE, self.gate_rate * drive

    def _bounded(self, error, gate):
        return (min(max(error, self.in_range[0]), self.in_range[1]),
                min(max(gate, self.gate_range[0]), self.gate_range[1]))

    def steady(self, photo, alc):
        """Moves of in and g where the loop rests with a photocurrent and a DAC current, in A."""
        need = self.pedestal + photo - alc
        gate = _inverse(self.mirror, need, self.gate_range)
        if self.gate_range[0] < gate < self.gate_range[1]:
            return 0.0, gate

        # M1 is off or at its limit, so in moves until the currents meet
        def balance(error):
            return self._rates(error, gate, photo, alc)[0]

        low, high = (0.0, self.in_range[1]) if balance(0.0) > 0.0 else (self.in_range[0], 0.0)
        if balance(low) * balance(high) > 0.0:
            return (high if balance(high) > 0.0 else low), gate
        return float(optimize.brentq(balance, low, high, xtol=1e-7)), gate

    def run(self, photo, alc, start):
        """Equivalent input current at each step for photocurrents and DAC currents held over each step.

        start is the (in, g) moves at the first step. Returns the current
        that M1 carries less the pedestal, and the moves of in and g, each
        after its step.
        """
        error, gate = start
        step = self.time_step
        half = 0.5 * step
        count = len(photo)
        current = np.empty(count)
        moves = np.empty((count, 2))
        rates = self._rates
        for index in range(count):
            i_photo = float(photo[index])
            i_alc = float(alc[index])
            k1 = rates(error, gate, i_photo, i_alc)
            k2 = rates(error + half * k1[0], gate + half * k1[1], i_photo, i_alc)
            k3 = rates(error + half * k2[0], gate + half * k2[1], i_photo, i_alc)
            k4 = rates(error + step * k3[0], gate + step * k3[1], i_photo, i_alc)
            error, gate = self._bounded(error + step * (k1[0] + 2.0 * k2[0] + 2.0 * k3[0] + k4[0]) / 6.0,
                                        gate + step * (k1[1] + 2.0 * k2[1] + 2.0 * k3[1] + k4[1]) / 6.0)
            current[index] = max(self.mirror(gate), 0.0) - self.pedestal
            moves[index] = error, gate
        return current, moves

    def output(self, current, window=ambient.WINDOW):
        """Output voltage for the equivalent input current of every step, clipped to the window."""
        p = self.parameters
        filtered = _filter(_chain_sections(p), current, self.time_step)
        return clipped_output(p, self.code, filtered, window)


def _inverse(curve, value, bounds):
    """x in bounds where a falling curve meets value, or the bound nearer to it."""
    if curve(bounds[0]) <= value:
        return bounds[0]
    if curve(bounds[1]) >= value:
        return bounds[1]
    return float(optimize.brentq(lambda x: curve(x) - value, bounds[0], bounds[1], xtol=1e-9))


def clipped_output(parameters, code, current, window=ambient.WINDOW):
    """Static output for an equivalent input current, clipped to the window.

    Currents far beyond the window are first held to where the linear
    transimpedance puts the output 0.1 V outside it, because the output
    curve's quadratic has no root far away.
    """
    p = parameters
    z = transimpedance(p, code)
    centre = float(static_output(p, code, trim.I_INPUT))
    low = trim.I_INPUT + (window[0] - 0.1 - centre) / z
    high = trim.I_INPUT + (window[1] + 0.1 - centre) / z
    held = np.clip(np.asarray(current, dtype=float), low, high)
    return np.clip(static_output(p, code, held), *window)


def dark_current(parameters, code, voltage):
    """Input current that puts the settled output at a voltage."""
    p = parameters
    z = transimpedance(p, code)
    guess = trim.I_INPUT + (voltage - float(static_output(p, code, trim.I_INPUT))) / z
    return float(optimize.brentq(lambda current: float(static_output(p, code, current)) - voltage,
                                 guess - 0.2e-6, guess + 0.2e-6, xtol=1e-15))


def code_change(parameters, code, alc_from, alc_to, residual=None, duration_s=200e-6, lead_s=5e-6,
                time_step=25e-9):
    """Output after the DAC code steps from alc_from to alc_to with the ambient light that alc_to cancels.

    The ambient photocurrent is the DAC's current at alc_to plus a residual,
    by default the one that puts the output at the middle of the host's
    band. The channel rests at alc_from before the change, and the DAC's
    current then follows its recorded transient (alc_change_current).
    Returns the time from the change, the output, and the time for the
    output to settle within 0.5% of its step (measure.settling_time, with
    the final value taken over the last 10% of the record).
    """
    p = parameters
    for alc_code in (alc_from, alc_to):
        if isinstance(alc_code, bool) or not isinstance(alc_code, int) or not 0 <= alc_code < ALC_CODES:
            raise ValueError(f"DAC code {alc_code!r} is not an integer from 0 to {ALC_CODES - 1}")
    if alc_from == alc_to:
        raise ValueError("the DAC code does not change")
    if residual is None:
        residual = dark_current(p, code, ambient.BAND_CENTER)
    photo = p.alc_current[alc_to] + residual

    # Run from rest at the old code
    stage = InputStage(p, code, time_step)
    lead = int(round(lead_s / time_step))
    count = lead + int(round(duration_s / time_step)) + 1
    time = (np.arange(count) - lead) * time_step
    after = np.arange(count) >= lead
    alc = np.full(count, float(p.alc_current[alc_from]))
    alc[after] = alc_change_current(p, alc_from, alc_to, time_step, count - lead)
    current, moves = stage.run(np.full(count, photo), alc, stage.steady(photo, p.alc_current[alc_from]))
    output = stage.output(current)

    # Settle as a transistor bench would, then against the model's own final value
    direction = "fall" if alc_to > alc_from else "rise"
    settle = measure.settling_time(time, output, 0.0, direction, SETTLE_BAND)
    initial = float(output[lead - 1])
    final = float(clipped_output(p, code, residual))
    tail = output[time >= time[-1] - 0.1 * duration_s]
    if np.max(np.abs(tail - final)) > SETTLE_BAND * abs(final - initial):
        raise ValueError(f"the output does not settle within {duration_s * 1e6:g} us of the code change")
    return {
        "time": time[after],
        "output": output[after],
        "in": p.in_ref + moves[after, 0],
        "gate": p.gate_ref + moves[after, 1],
        "settle_s": settle,
        "initial_v": initial,
        "final_v": float(np.mean(tail)),
        "floor_s": float(np.count_nonzero(output[after] <= ambient.WINDOW[0]) * time_step),
    }


def pulse_settling(parameters, code, low=0.1e-6, high=1.2e-6, width_s=50e-6, time_step=25e-9):
    """Times for the output to settle within 0.5% of each edge of a pulse, rising and falling, in s.

    The pulse is the pulse bench's full-scale one, with the DAC off, so the
    large-signal loop can be set beside the transistors' settling rows.
    """
    stage = InputStage(parameters, code, time_step)
    lead = int(round(10e-6 / time_step))
    edge = int(round(width_s / time_step))
    count = lead + 2 * edge
    time = (np.arange(count) - lead) * time_step
    inside = (np.arange(count) >= lead) & (np.arange(count) < lead + edge)
    current, _ = stage.run(np.where(inside, high, low), np.zeros(count), stage.steady(low, 0.0))
    output = stage.output(current)
    first = np.arange(count) < lead + edge
    rise = measure.settling_time(time[first], output[first], 0.0, "rise", SETTLE_BAND)
    fall = measure.settling_time(time[~first], output[~first], width_s, "fall", SETTLE_BAND)
    return rise, fall


# Long pulse record with ambient-light steps

@dataclass(frozen=True)
class AmbientRecord:
    levels_a: tuple = (0.1e-6, 4.0e-6, 0.1e-6)
    level_s: float = 1.0
    rate_hz: float = 100.0
    dark_s: float = 50e-6
    width_s: float = 50e-6
    tail_s: float = 50e-6
    pulse_a: float = 1.0e-6
    read_s: float = 10e-6
    sample_s: float = 1e-6
    time_step: float = 25e-9
    gain_tolerance: float = 0.005
    seed: int = 1


def _period(stage, record, photo, alc_before, alc_after, sample):
    """Equivalent input current of one period at the record's samples, from rest with the old code.

    The host writes the new code at the start of the dark phase, so that
    the change settles through the dark phase before the reading. The DAC's
    current follows its recorded transient from there.
    """
    p = stage.parameters
    count = int(round((record.dark_s + record.width_s + record.tail_s) / stage.time_step))
    time = np.arange(count) * stage.time_step
    light = photo + np.where((time >= record.dark_s) & (time < record.dark_s + record.width_s), record.pulse_a, 0.0)
    current, _ = stage.run(light, alc_change_current(p, alc_before, alc_after, stage.time_step, count),
                           stage.steady(photo, p.alc_current[alc_before]))
    filtered = _filter(_chain_sections(p), current, stage.time_step)
    return filtered[::sample]


def run_ambient_record(parameters, code, record=AmbientRecord(), window=ambient.WINDOW, noise=True):
    """Pulse record on ambient levels that step, with the host's rule setting the DAC code.

    Each period is a dark phase and a pulse. The host reads the output over
    the last read_s of the dark phase and writes the code that
    ambient.next_code gives at the start of the next period. The ambient
    light changes between periods, and every period starts from rest,
    because the time between pulses is many times the slowest recovery.
    Noise from the model's density and the DAC's, at its code, passes the
    small-signal response and is added to each period's large-signal
    current. A pulse is lost when the output clips while it is read or when
    its gain is off by more than gain_tolerance from the settled gain of its
    ambient level, the median over the level's second half.
    """
    p = parameters
    if record.read_s > min(record.dark_s, record.width_s):
        raise ValueError("the reading is longer than the dark phase or the pulse")
    sample = int(round(record.sample_s / record.time_step))
    if sample < 1 or abs(sample * record.time_step - record.sample_s) > 1e-3 * record.sample_s:
        raise ValueError("the sample time is not a whole number of time steps")
    stage = InputStage(p, code, record.time_step)
    per_level = int(round(record.level_s * record.rate_hz))
    periods = per_level * len(record.levels_a)
    period_s = 1.0 / record.rate_hz
    window_count = int(round((record.dark_s + record.width_s + record.tail_s) / record.sample_s))
    offsets = np.arange(window_count) * record.sample_s
    dark = (offsets >= record.dark_s - record.read_s) & (offsets < record.dark_s)
    top = (offsets >= record.dark_s + record.width_s - record.read_s) & (offsets < record.dark_s + record.width_s)

    # Draw the noise of the whole record once, through the small-signal response
    count = int(round(periods * period_s / record.sample_s))
    generator = np.random.default_rng(record.seed)
    response = _loop_sections(p) + _output_sections(p)
    if noise:
        channel = _filter(response, noise_samples(p, record, count, generator), record.sample_s)
        full_code = _filter(response, _shaped_noise(lambda f: alc_noise_density(p, ALC_CODES - 1, f),
                                                    record.sample_s, count, generator), record.sample_s)
    per_period = int(round(period_s / record.sample_s))

    # Run every period with the host's rule between them
    cache = {}
    rows = []
    traces = {}
    alc_code = 0
    reading = None
    for index in range(periods):
        level = index // per_level
        photo = record.levels_a[level]
        before = alc_code
        out_of_range = False
        if reading is not None:
            decision = ambient.next_code(reading, alc_code, vdd=p.vdd)
            alc_code, out_of_range = decision.code, decision.out_of_range
        key = (photo, before, alc_code)
        if key not in cache:
            cache[key] = _period(stage, record, photo, before, alc_code, sample)
        current = cache[key]
        if noise:
            start = index * per_period
            share = max(p.alc_current[alc_code], 0.0) / p.alc_current[-1]
            current = current + channel[start:start + window_count] + math.sqrt(share) * full_code[start:start + window_count]
        output = clipped_output(p, code, current, window)
        reading = float(output[dark].mean())
        clipped = bool(np.any(output[dark | top] <= window[0]) or np.any(output[dark | top] >= window[1]))
        rows.append((index * period_s, level, photo, alc_code, reading, (output[top].mean() - reading) / record.pulse_a,
                     clipped, out_of_range))
        if index % per_level < 8 and level > 0:
            traces.setdefault(level, []).append(output)

    # Judge every pulse against its level's settled gain
    start, level, photo, codes, dark_v, gain, clipped, out_of_range = (np.array(column) for column in zip(*rows))
    lost = clipped.copy()
    settled = np.empty(len(record.levels_a))
    for number in range(len(record.levels_a)):
        own = level == number
        late = own & (np.arange(periods) % per_level >= per_level // 2) & ~clipped
        if not late.any():
            # every pulse of the level clips, so none is kept
            settled[number] = math.nan
            lost |= own
            continue
        settled[number] = float(np.median(gain[late]))
        lost |= own & (np.abs(gain / settled[number] - 1.0) > record.gain_tolerance)
    steps = []
    for number in range(1, len(record.levels_a)):
        own = np.nonzero(level == number)[0]
        lost_here = np.nonzero(lost[own])[0]
        steps.append({
            "from_a": record.levels_a[number - 1],
            "to_a": record.levels_a[number],
            "lost": int(lost_here.size),
            "last_lost": int(lost_here[-1]) + 1 if lost_here.size else 0,
            "gain_change_pct": 100.0 * (settled[number] / settled[number - 1] - 1.0),
            "code": int(codes[own[-1]]),
            "dark_v": float(dark_v[own[-1]]),
            "out_of_range": int(np.count_nonzero(out_of_range[own])),
        })
    kept = ~lost & (np.arange(periods) % per_level >= per_level // 2)
    spread = np.concatenate([gain[kept & (level == number)] / settled[number] for number in range(len(settled))
                             if math.isfinite(settled[number])])
    return {
        "start": start,
        "code": codes,
        "dark_v": dark_v,
        "gain_kohm": gain / 1e3,
        "lost": lost,
        "settled_gain_kohm": settled / 1e3,
        "steps": steps,
        "spread_pct": float(100.0 * spread.std()),
        "trace_time": offsets,
        "traces": traces,
    }


def main(argv=None):
    """Print the model's figures from a parameter file."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m lumen.model PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        parameters = load(argv[0])
    except ParameterError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 2
    result = trim.trim(ModelBackend(parameters), reset_sweep=False)
    print(f"code = {result.code}")
    print(f"gout_ns = {gout(parameters, result.code) * 1e9:.4f}")
    print(f"flat_pct = {result.flat_pct:.4f}")
    print(f"transimpedance_kohm = {transimpedance(parameters, result.code) / 1e3:.2f}")
    print(f"noise_pa = {noise_rms(parameters, 1.0, 10e3) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
