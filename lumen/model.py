"""Receiver model."""

import json
import math
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from lumen import trim

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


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

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            values = value if isinstance(value, tuple) else (value,)
            if item.name in ("inject_ref", "gm", "gm_bend", "rail_conductance") and len(values) != len(trim.CODES):
                raise ParameterError(f"{item.name} has {len(values)} codes, expected {len(trim.CODES)}")
            for number in values:
                if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                    raise ParameterError(f"{item.name} holds {number!r}, not a finite number")
        if self.code_ref not in trim.CODES:
            raise ParameterError(f"code_ref {self.code_ref} lies outside 0 to 15")
        for name in ("gain", "sense_ratio", "rl", "loop_f0", "loop_q", "loop_pole_f", "follower_f", "ipad_ref"):
            if not getattr(self, name) > 0.0:
                raise ParameterError(f"{name} must be positive, got {getattr(self, name)!r}")
        for name in ("noise_white", "noise_flicker", "rail_resistance"):
            if getattr(self, name) < 0.0:
                raise ParameterError(f"{name} must not be negative, got {getattr(self, name)!r}")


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
    for name in ("inject_ref", "gm", "gm_bend", "rail_conductance"):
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
    rate = 1.0 / record.sample_s
    frequency = np.fft.rfftfreq(count, record.sample_s)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(noise_density(parameters, frequency[1:]) * rate / 2.0)
    spectrum = shape * (generator.standard_normal(frequency.size) + 1j * generator.standard_normal(frequency.size))
    return np.fft.irfft(spectrum, n=count) * math.sqrt(count / 2.0)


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

    # Filter in units of the pole frequencies, which keeps the sections well conditioned
    p = parameters
    w0 = 2.0 * math.pi * p.loop_f0
    wf = 2.0 * math.pi * p.follower_f
    sections = (
        ([1.0], [1.0, 1.0 / p.loop_q, 1.0], w0),
        ([1.0], [1.0, 1.0], 2.0 * math.pi * p.loop_pole_f),
        ([1.0], [1.0, 1.0], wf),
    )
    filtered = current
    for numerator, denominator, scale in sections:
        b, a, _ = signal.cont2discrete((numerator, denominator), record.sample_s * scale, method="bilinear")
        b = np.squeeze(b)
        filtered = signal.lfilter(b, a, filtered, zi=signal.lfilter_zi(b, a) * filtered[0])[0]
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
