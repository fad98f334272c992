"""Figure computation tests."""

import math
import os
import sys
from pathlib import Path

# Pin BLAS to one thread before numpy loads
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lumen import measure  # noqa: E402

SWEEP = np.linspace(0.1, 0.7, 13)
I0 = 1e-6


def linear_current(gout, v=SWEEP, i0=I0):
    return i0 - gout * (v - 0.4)


def one_pole(freq, corner, dc=1.0):
    return dc / np.sqrt(1.0 + (freq / corner) ** 2)


def second_order_step(t, zeta, omega):
    """Unit step response of a second-order low-pass, zeta below 1."""
    damped = omega * math.sqrt(1.0 - zeta**2)
    phase = math.acos(zeta)
    return 1.0 - np.exp(-zeta * omega * t) / math.sqrt(1.0 - zeta**2) * np.sin(damped * t + phase)


def step_record(zeta, direction, t_step=10e-6, base=0.9, size=0.2):
    t = np.linspace(0.0, 200e-6, 40001)
    unit = np.where(t >= t_step, second_order_step(np.maximum(t - t_step, 0.0), zeta, 2 * math.pi * 100e3), 0.0)
    sign = 1.0 if direction == "rise" else -1.0
    return t, base + sign * size * unit


# Flatness

def test_flatness_linear():
    assert measure.flatness_pct(SWEEP, linear_current(5e-9)) == pytest.approx(0.3, rel=1e-9)


def test_flatness_interpolates_reference():
    v = np.array([0.1, 0.22, 0.34, 0.46, 0.58, 0.7])
    i = I0 + I0 * (v - 0.4)
    assert measure.flatness_pct(v, i) == pytest.approx(60.0, rel=1e-9)
    assert measure.flatness_pct(v, i, v_ref=0.1) == pytest.approx(0.6 / 0.7 * 100.0, rel=1e-9)


def test_flatness_sign_free():
    assert measure.flatness_pct(SWEEP, linear_current(-5e-9)) == pytest.approx(0.3, rel=1e-9)


def test_flatness_refuses_reference_outside():
    with pytest.raises(ValueError, match="v_ref"):
        measure.flatness_pct(SWEEP, linear_current(5e-9), v_ref=0.8)


def test_flatness_refuses_zero_reference():
    with pytest.raises(ValueError, match="zero"):
        measure.flatness_pct(SWEEP, 1e-6 * (SWEEP - 0.4))


# Output conductance

def test_gout_ls_sign_and_size():
    assert measure.gout_ls(SWEEP, linear_current(2e-9)) == pytest.approx(2e-9, rel=1e-6)
    assert measure.gout_ls(SWEEP, linear_current(-2e-9)) == pytest.approx(-2e-9, rel=1e-6)


def test_gout_ls_order_free():
    order = np.random.default_rng(3).permutation(SWEEP.size)
    assert measure.gout_ls(SWEEP[order], linear_current(2e-9)[order]) == pytest.approx(2e-9, rel=1e-6)


def segment_current(slopes):
    """Current over SWEEP whose local -dI/dV per interval is given in S."""
    steps = -np.asarray(slopes) * np.diff(SWEEP)
    return I0 + np.concatenate(([0.0], np.cumsum(steps)))


@pytest.mark.parametrize("where", [0, 5, 11])
def test_gout_local_min_finds_negative_stretch(where):
    slopes = np.full(12, 3e-9)
    slopes[where] = -1e-9
    current = segment_current(slopes)
    assert measure.gout_ls(SWEEP, current) > 0.0
    assert measure.gout_local_min(SWEEP, current) == pytest.approx(-1e-9, rel=1e-6)


def test_gout_local_min_unequal_both_orders():
    rising = segment_current(np.linspace(1e-9, 4e-9, 12))
    falling = segment_current(np.linspace(4e-9, 1e-9, 12))
    assert measure.gout_local_min(SWEEP, rising) == pytest.approx(1e-9, rel=1e-6)
    assert measure.gout_local_min(SWEEP, falling) == pytest.approx(1e-9, rel=1e-6)


def test_gout_local_min_needs_sorted_sweep():
    with pytest.raises(ValueError, match="increase"):
        measure.gout_local_min(SWEEP[::-1], linear_current(2e-9)[::-1])


# Current change

def test_current_change_signed():
    assert measure.current_change_pct(SWEEP, linear_current(5e-9)) == pytest.approx(-0.3, rel=1e-9)
    assert measure.current_change_pct(SWEEP, linear_current(-5e-9)) == pytest.approx(0.3, rel=1e-9)


def test_current_change_model_against_transistors():
    model = measure.current_change_pct(SWEEP, linear_current(1e-9))
    transistors = measure.current_change_pct(SWEEP, linear_current(-1e-9))
    assert abs(model - transistors) == pytest.approx(0.12, rel=1e-9)


def test_current_change_interpolates_edges():
    v = np.array([0.0, 0.25, 0.5, 0.75, 1.0])
    i = I0 - 4e-9 * (v - 0.4)
    assert measure.current_change_pct(v, i) == pytest.approx(-0.24, rel=1e-9)


def test_current_change_refuses_swapped_edges():
    with pytest.raises(ValueError, match="v_high"):
        measure.current_change_pct(SWEEP, linear_current(5e-9), v_low=0.7, v_high=0.1)


# Linearity and gain

def test_deviation_from_best_fit():
    x = np.linspace(-1.0, 1.0, 11)
    bow = 0.01 * (x**2 - 0.4)
    assert measure.deviation_pct_fs(x, 2.0 * x + 0.5 + bow) == pytest.approx(0.15, rel=1e-9)
    assert measure.deviation_pct_fs(x, -2.0 * x + 0.5 + bow) == pytest.approx(0.15, rel=1e-9)


def test_deviation_of_a_line_is_zero():
    x = np.linspace(0.1e-6, 1.2e-6, 12)
    assert measure.deviation_pct_fs(x, 0.6 + 5e5 * x) == pytest.approx(0.0, abs=1e-9)


def test_deviation_refuses_flat_line():
    with pytest.raises(ValueError, match="span"):
        measure.deviation_pct_fs(np.arange(5.0), np.ones(5))


def test_gain_transimpedance():
    assert measure.gain(0.1e-6, 0.65, 1.2e-6, 1.2) / 1e3 == pytest.approx(500.0, rel=1e-9)
    assert measure.gain(1.2e-6, 1.2, 0.1e-6, 0.65) / 1e3 == pytest.approx(500.0, rel=1e-9)
    assert measure.gain(0.1e-6, 1.2, 1.2e-6, 0.65) / 1e3 == pytest.approx(-500.0, rel=1e-9)


def test_gain_refuses_equal_inputs():
    with pytest.raises(ValueError, match="equal"):
        measure.gain(1e-6, 0.6, 1e-6, 0.7)


# Bandwidth

FREQ = np.logspace(2, 7, 201)


def test_f3db_one_pole():
    assert measure.f3db(FREQ, one_pole(FREQ, 150e3)) == pytest.approx(150e3, rel=5e-3)


def test_f3db_scale_free():
    assert measure.f3db(FREQ, one_pole(FREQ, 150e3, dc=5e5)) == pytest.approx(150e3, rel=5e-3)


def test_f3db_complex_response():
    response = 1.0 / (1.0 + 1j * FREQ / 40e3)
    assert measure.f3db(FREQ, response) == pytest.approx(40e3, rel=5e-3)


def test_f3db_peaking_response():
    # Q = 1 falls to half power at u^2 = (1 + sqrt 5)/2 above its natural frequency
    u = FREQ / 100e3
    mag = 1.0 / np.sqrt((1.0 - u**2) ** 2 + u**2)
    assert measure.f3db(FREQ, mag) == pytest.approx(100e3 * math.sqrt((1.0 + math.sqrt(5.0)) / 2.0), rel=5e-3)


def test_f3db_refuses_flat_response():
    with pytest.raises(ValueError, match="never drops"):
        measure.f3db(FREQ, one_pole(FREQ, 1e9))


def test_f3db_refuses_zero_frequency():
    freq = np.linspace(0.0, 1e6, 101)
    with pytest.raises(ValueError, match="positive"):
        measure.f3db(freq, one_pole(freq, 1e5))


# Phase margin

def test_phase_margin_integrator_and_pole():
    pole = 2 * math.pi * 1e6
    s = 2j * math.pi * FREQ
    loop = pole * math.sqrt(2.0) / (s * (1.0 + s / pole))
    margin, crossover = measure.phase_margin(FREQ, loop)
    assert margin == pytest.approx(45.0, abs=0.1)
    assert crossover == pytest.approx(1e6, rel=5e-3)


def test_phase_margin_unwraps_past_180():
    # Three equal poles with dc gain 27 cross unity at sqrt 8 times the pole
    pole = 2 * math.pi * 10e3
    s = 2j * math.pi * FREQ
    loop = 27.0 / (1.0 + s / pole) ** 3
    margin, crossover = measure.phase_margin(FREQ, loop)
    assert margin == pytest.approx(180.0 - 3.0 * math.degrees(math.atan(math.sqrt(8.0))), abs=0.1)
    assert margin < 0.0
    assert crossover == pytest.approx(10e3 * math.sqrt(8.0), rel=5e-3)


def test_phase_margin_refuses_no_crossing():
    s = 2j * math.pi * FREQ
    with pytest.raises(ValueError, match="unity"):
        measure.phase_margin(FREQ, 0.5 / (1.0 + s / 1e4))
    with pytest.raises(ValueError, match="never falls"):
        measure.phase_margin(FREQ, 1e9 / (1.0 + s / 1e4))


def test_loop_gain_double_injection():
    # Transconductor into R||C with a finite load, so neither side is ideal
    gm, r_driver, c_driver, r_load = 1e-3, 10e3, 1e-9, 4e3
    s = 2j * math.pi * FREQ
    z_driver = r_driver / (1.0 + s * r_driver * c_driver)
    voltage_ratio = gm * z_driver + z_driver / r_load
    current_ratio = r_load / z_driver + gm * r_load
    expected = gm * z_driver * r_load / (z_driver + r_load)
    loop = measure.loop_gain(voltage_ratio, current_ratio)
    assert np.allclose(loop, expected, rtol=1e-9)
    assert abs(loop[0]) == pytest.approx(gm * r_driver * r_load / (r_driver + r_load), rel=1e-4)


def test_loop_gain_refuses_bad_input():
    with pytest.raises(ValueError, match="differ in length"):
        measure.loop_gain([1.0, 2.0], [1.0])
    with pytest.raises(ValueError, match="singular"):
        measure.loop_gain([-1.0], [-1.0])
    with pytest.raises(ValueError, match="missing"):
        measure.loop_gain(None, [1.0])


# Step response

@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_step_second_order(direction):
    zeta = 0.5
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1.0 - zeta**2))
    t, y = step_record(zeta, direction)
    figures = measure.step_figures(t, y, 10e-6, direction)
    assert figures.overshoot_pct == pytest.approx(overshoot * 100.0, abs=0.02)
    assert figures.ringing_pct == pytest.approx(overshoot**2 * 100.0, abs=0.02)
    assert figures.initial == pytest.approx(0.9, abs=1e-9)
    assert figures.final == pytest.approx(1.1 if direction == "rise" else 0.7, abs=1e-6)


def test_step_overdamped_has_no_overshoot():
    t = np.linspace(0.0, 100e-6, 10001)
    y = 0.5 + 0.1 * np.where(t >= 5e-6, 1.0 - np.exp(-(t - 5e-6) / 5e-6), 0.0)
    figures = measure.step_figures(t, y, 5e-6, "rise")
    assert figures.overshoot_pct == pytest.approx(0.0, abs=1e-4)
    assert figures.ringing_pct == pytest.approx(0.0, abs=1e-4)


def test_step_worse_edge_both_orders():
    t, rise = step_record(0.7, "rise")
    _, fall = step_record(0.4, "fall")
    soft = measure.step_figures(t, rise, 10e-6, "rise").overshoot_pct
    hard = measure.step_figures(t, fall, 10e-6, "fall").overshoot_pct
    assert hard > soft
    assert measure.worst([soft, hard], "max") == hard
    assert measure.worst([hard, soft], "max") == hard


def test_step_refuses_wrong_direction():
    t, y = step_record(0.5, "rise")
    with pytest.raises(ValueError, match="direction"):
        measure.step_figures(t, y, 10e-6, "fall")
    with pytest.raises(ValueError, match="direction"):
        measure.step_figures(t, y, 10e-6, "up")


# Settling time

def exponential_edge(tau, direction, slew=None):
    """A first-order edge at 10 us of 0.5 V, optionally slew-limited at slew V/s first."""
    t = np.linspace(0.0, 150e-6, 150001)
    sign = 1.0 if direction == "rise" else -1.0
    start = 0.3 if direction == "rise" else 0.8
    y = np.full(t.size, start)
    after = t >= 10e-6
    if slew is None:
        y[after] = start + sign * 0.5 * (1.0 - np.exp(-(t[after] - 10e-6) / tau))
    else:
        ramp_end = 10e-6 + 0.4 / slew
        ramping = after & (t < ramp_end)
        y[ramping] = start + sign * slew * (t[ramping] - 10e-6)
        tail = t >= ramp_end
        y[tail] = start + sign * (0.5 - 0.1 * np.exp(-(t[tail] - ramp_end) / tau))
    return t, y


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_settling_first_order(direction):
    t, y = exponential_edge(2e-6, direction)
    expected = 2e-6 * math.log(1.0 / 0.005)
    assert measure.settling_time(t, y, 10e-6, direction) == pytest.approx(expected, rel=2e-3)


def test_settling_slew_then_exponential():
    # 0.4 V at 0.1 V/us takes 4 us, then 0.1 V decays to 2.5 mV in tau ln 40
    t, y = exponential_edge(1e-6, "fall", slew=0.1e6)
    expected = 4e-6 + 1e-6 * math.log(0.1 / 0.0025)
    assert measure.settling_time(t, y, 10e-6, "fall") == pytest.approx(expected, rel=2e-3)


def test_settling_band_and_both_orders():
    t, fast = exponential_edge(1e-6, "rise")
    _, slow = exponential_edge(3e-6, "rise")
    quick = measure.settling_time(t, fast, 10e-6, "rise")
    late = measure.settling_time(t, slow, 10e-6, "rise")
    assert late == pytest.approx(3.0 * quick, rel=5e-3)
    assert measure.worst([quick, late], "max") == late
    assert measure.worst([late, quick], "max") == late
    wide = measure.settling_time(t, fast, 10e-6, "rise", band=0.05)
    assert wide == pytest.approx(1e-6 * math.log(20.0), rel=2e-3)


def test_settling_ringing_counts_last_exit():
    t, y = step_record(0.3, "rise")
    settle = measure.settling_time(t, y, 10e-6, "rise")
    unit = (y - 0.9) / 0.2
    outside = t[(t >= 10e-6) & (np.abs(unit - 1.0) > 0.005)]
    assert settle == pytest.approx(outside[-1] - 10e-6, abs=2 * (t[1] - t[0]))


def test_settling_refuses_unsettled_and_garbled():
    t = np.linspace(0.0, 100e-6, 1001)
    ramp = np.where(t >= 10e-6, (t - 10e-6) * 1e4, 0.0)
    with pytest.raises(ValueError, match="does not settle"):
        measure.settling_time(t, ramp, 10e-6, "rise")
    t, y = exponential_edge(2e-6, "rise")
    with pytest.raises(ValueError, match="direction"):
        measure.settling_time(t, y, 10e-6, "fall")
    with pytest.raises(ValueError, match="band"):
        measure.settling_time(t, y, 10e-6, "rise", band=0.0)
    garbled = y.copy()
    garbled[500] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        measure.settling_time(t, garbled, 10e-6, "rise")
    with pytest.raises(ValueError, match="missing"):
        measure.settling_time(t, None, 10e-6, "rise")


def test_step_refuses_flat_record():
    t = np.linspace(0.0, 1e-4, 101)
    with pytest.raises(ValueError, match="zero"):
        measure.step_figures(t, np.full(t.size, 0.6), 1e-5, "rise")


# Supply rejection

def test_psrr():
    assert measure.psrr_db(10e-3, 0.1e-3) == pytest.approx(40.0, abs=1e-9)
    assert measure.psrr_db(0.1e-3, 10e-3) == pytest.approx(-40.0, abs=1e-9)
    assert measure.psrr_db(10e-3, 0.06e-3 + 0.08e-3j) == pytest.approx(20.0 * math.log10(100.0), abs=1e-9)


def test_psrr_refuses_zero_output():
    with pytest.raises(ValueError, match="output_ripple"):
        measure.psrr_db(10e-3, 0.0)


# Noise

def test_rms_white_density():
    freq = np.logspace(0, 5, 101)
    rms = measure.rms_from_density(freq, np.full(freq.size, 100e-9), 1.0, 10e3)
    assert rms == pytest.approx(100e-9 * math.sqrt(9999.0), rel=1e-9)


def test_rms_integrates_power_with_interpolated_edges():
    # Power rising linearly with frequency integrates exactly with the trapezoid rule
    freq = np.linspace(0.5, 20e3, 400)
    density = np.sqrt(1e-20 * freq)
    expected = math.sqrt(1e-20 * (10e3**2 - 10.0**2) / 2.0)
    assert measure.rms_from_density(freq, density, 10.0, 10e3) == pytest.approx(expected, rel=1e-9)


def test_rms_refuses_band_outside_data():
    freq = np.logspace(1, 4, 31)
    with pytest.raises(ValueError, match="f_low"):
        measure.rms_from_density(freq, np.ones(freq.size), 1.0, 1e4)
    with pytest.raises(ValueError, match="f_high"):
        measure.rms_from_density(freq, np.ones(freq.size), 10.0, 1e5)


def test_rms_refuses_power_density():
    freq = np.logspace(0, 4, 5)
    with pytest.raises(ValueError, match="negative"):
        measure.rms_from_density(freq, [1.0, 1.0, -1.0, 1.0, 1.0], 1.0, 1e4)


def test_resistor_noise_500k():
    density = measure.resistor_noise_density(500e3, 27.0)
    assert density == pytest.approx(0.182e-12, rel=2e-3)
    rms = measure.rms_from_density([1.0, 10e3], [density, density], 1.0, 10e3)
    assert rms == pytest.approx(18.2e-12, rel=2e-3)


def test_resistor_noise_scales():
    cold = measure.resistor_noise_density(500e3, 0.0)
    hot = measure.resistor_noise_density(500e3, 70.0)
    assert hot / cold == pytest.approx(math.sqrt(343.15 / 273.15), rel=1e-12)
    quarter = measure.resistor_noise_density(2e6, 27.0)
    assert measure.resistor_noise_density(500e3, 27.0) / quarter == pytest.approx(2.0, rel=1e-12)


def test_add_in_power():
    assert measure.add_in_power(3.0, 4.0) == pytest.approx(5.0)
    assert measure.add_in_power(4.0, 3.0) == pytest.approx(5.0)
    total = measure.add_in_power(150e-12, measure.resistor_noise_density(500e3, 27.0) * 100.0)
    assert total == pytest.approx(math.hypot(150e-12, 18.207e-12), rel=1e-3)


def test_add_in_power_refuses_bad_terms():
    with pytest.raises(ValueError):
        measure.add_in_power()
    with pytest.raises(ValueError, match="finite"):
        measure.add_in_power(1.0, float("nan"))


# Worst value

def test_worst_both_orders():
    assert measure.worst([1.0, 3.0, 2.0], "max") == 3.0
    assert measure.worst([3.0, 1.0, 2.0], "max") == 3.0
    assert measure.worst([1.0, 3.0, 2.0], "min") == 1.0
    assert measure.worst([2.0, 3.0, 1.0], "min") == 1.0


def test_worst_refuses_bad_input():
    with pytest.raises(ValueError, match="sense"):
        measure.worst([1.0, 2.0], "mean")
    with pytest.raises(ValueError, match="empty"):
        measure.worst([], "max")
    with pytest.raises(ValueError, match="non-finite"):
        measure.worst([1.0, float("nan")], "max")


# Garbled input

SWEEP_FUNCTIONS = [
    measure.flatness_pct,
    measure.gout_ls,
    measure.gout_local_min,
    measure.current_change_pct,
    measure.deviation_pct_fs,
]

GARBLED_PAIRS = [
    (None, [1e-6, 1e-6], "missing"),
    ([], [], "empty"),
    ([0.4], [1e-6], "at least"),
    ([0.1, 0.4, 0.7], [1e-6, 1e-6], "length"),
    ([0.1, 0.4, 0.7], [1e-6, float("nan"), 1e-6], "non-finite"),
    ([0.1, 0.4, 0.7], [1e-6, float("inf"), 1e-6], "non-finite"),
    ([0.1, 0.4, 0.7], ["1e-6", "x", "1e-6"], "numeric"),
    ([0.1, 0.4, 0.7], [1e-6, None, 1e-6], "numeric"),
    ([[0.1, 0.4, 0.7]], [[1e-6, 1e-6, 1e-6]], "one-dimensional"),
]


@pytest.mark.parametrize("function", SWEEP_FUNCTIONS, ids=lambda function: function.__name__)
@pytest.mark.parametrize("v, i, message", GARBLED_PAIRS)
def test_sweep_functions_refuse_garbled(function, v, i, message):
    with pytest.raises(ValueError, match=message):
        function(v, i)


@pytest.mark.parametrize("function", [measure.flatness_pct, measure.gout_local_min, measure.current_change_pct])
def test_sweep_functions_refuse_unsorted(function):
    v = np.array([0.1, 0.4, 0.25, 0.55, 0.7])
    with pytest.raises(ValueError, match="increase"):
        function(v, linear_current(1e-9, v))


@pytest.mark.parametrize(
    "freq, values, message",
    [
        (None, [1.0, 0.5], "missing"),
        ([], [], "empty"),
        ([1e3, 1e4, 1e5], [1.0, 0.5], "length"),
        ([1e4, 1e3], [1.0, 0.5], "increase"),
        ([1e3, float("nan")], [1.0, 0.5], "non-finite"),
        ([1e3, 1e4], [1.0, float("nan")], "non-finite"),
    ],
)
def test_frequency_functions_refuse_garbled(freq, values, message):
    with pytest.raises(ValueError, match=message):
        measure.f3db(freq, values)
    with pytest.raises(ValueError, match=message):
        measure.phase_margin(freq, values)
    with pytest.raises(ValueError, match=message):
        measure.rms_from_density(freq, values, 1e3, 1e4)


@pytest.mark.parametrize(
    "arguments",
    [
        (None, 1.0, 2.0, 3.0),
        (1.0, "0.5", 2.0, 3.0),
        (1.0, 0.5, float("nan"), 3.0),
        (1.0, 0.5, 2.0, float("inf")),
    ],
)
def test_gain_refuses_garbled(arguments):
    with pytest.raises(ValueError):
        measure.gain(*arguments)


@pytest.mark.parametrize(
    "resistance, temp_c, message",
    [(None, 27.0, "missing"), (0.0, 27.0, "positive"), (-1e3, 27.0, "positive"), (1e3, -300.0, "absolute zero"), (1e3, float("nan"), "finite")],
)
def test_resistor_noise_refuses_garbled(resistance, temp_c, message):
    with pytest.raises(ValueError, match=message):
        measure.resistor_noise_density(resistance, temp_c)


def test_step_refuses_garbled():
    t = np.linspace(0.0, 1e-4, 101)
    y = np.where(t >= 1e-5, 1.0, 0.0)
    with pytest.raises(ValueError, match="length"):
        measure.step_figures(t, y[:-1], 1e-5, "rise")
    with pytest.raises(ValueError, match="outside"):
        measure.step_figures(t, y, 2e-4, "rise")
    with pytest.raises(ValueError, match="increase"):
        measure.step_figures(t[::-1], y, 1e-5, "rise")
    with pytest.raises(ValueError, match="missing"):
        measure.step_figures(t, None, 1e-5, "rise")
    with pytest.raises(ValueError, match="t_step"):
        measure.step_figures(t, y, None, "rise")
