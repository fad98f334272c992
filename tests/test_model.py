"""Receiver model tests."""

import json
import math
from dataclasses import asdict, replace

import numpy as np
import pytest
from scipy import signal

from lumen import measure, model, trim


def mirror_law(gate):
    """M1 through 1.2 uA at g = 1.1 V, near weak inversion, off at the supply."""
    def shape(value):
        return math.log1p(math.exp((1.8 - value - 0.45) / 0.0725)) ** 2
    return 1.2e-6 * shape(gate) / shape(1.1)


# M1's law from 0.65 V to the supply, and a DAC of 45 nA steps that falls
# from v(in) = 1.19 to 1.34 V and has no transient of its own
GATE = tuple(float(value) for value in np.round(np.arange(0.65, 1.8001, 0.002), 6))
IN_SWEEP = tuple(float(value) for value in np.round(np.arange(0.6, 1.8001, 0.01), 6))
DAC = dict(
    gate_f0=300e3, gate_q=0.45, chain_f0=1e6, chain_q=0.6, chain_pole_f=1e7, in_ref=0.84, gate_ref=1.1, mirror_gate=GATE, mirror_current=tuple(mirror_law(gate) for gate in GATE),
    gate_slew_up=5e4, gate_slew_down=1e5,
    alc_current=tuple(45e-9 * code for code in range(128)), alc_out_voltage=IN_SWEEP,
    alc_out_current=tuple(5.715e-6 * min(1.0, max(0.0, (1.34 - volts) / 0.15)) for volts in IN_SWEEP),
    alc_noise_white=2e-26, alc_noise_flicker=1e-23,
    alc_change_time=(0.0, 1e-6), alc_change_up=(0.0,), alc_change_down=(0.0,),
)

# A part worked by hand: gm(code) = 45 + 2 code nS, g_vr = 100 nS, R_vr = 100 kohm
HAND = model.Parameters(
    vdd=1.8, temp_c=27.0, v_ref=0.4, sense_ratio=2.0 / 9.0,
    gain=1.0, go2=15e-9, go2_bend=0.0,
    code_ref=8, ipad_ref=1.2e-6,
    inject_ref=tuple([10e-9] * 16), gm=tuple((45.0 + 2.0 * code) * 1e-9 for code in range(16)),
    gm_bend=tuple([0.0] * 16), rail_conductance=tuple([100e-9] * 16), rail_resistance=100e3,
    rl=500e3, loop_f0=400e3, loop_q=0.5, loop_pole_f=2e6, follower_f=500e3,
    noise_white=1e-26, noise_flicker=1e-22, **DAC,
)


def test_rail_share_by_hand():
    assert model.rail_share(HAND, 0) == pytest.approx(1.0 / 1.01, rel=1e-12)


@pytest.mark.parametrize("code, expected_ns", [(0, 5.0990099), (11, 0.2585259), (12, -0.1815182), (15, -1.5016502)])
def test_gout_by_hand(code, expected_ns):
    # 15 - (2/9) (45 + 2 code) / 1.01
    assert model.gout(HAND, code) * 1e9 == pytest.approx(expected_ns, abs=1e-6)


def test_null_lies_between_codes_11_and_12():
    signs = [model.gout(HAND, code) > 0.0 for code in trim.CODES]
    assert signs == [True] * 12 + [False] * 4


def test_pad_current_falls_with_positive_gout():
    currents = model.pad_current(HAND, 0, [0.1, 0.4, 0.7])
    assert currents[1] == pytest.approx(1.2e-6, rel=1e-12)
    assert currents[0] - currents[2] == pytest.approx(0.6 * 5.0990099e-9, rel=1e-6)
    assert model.signed_change_pct(HAND, 0) == pytest.approx(-100.0 * 0.6 * 5.0990099e-9 / 1.2e-6, rel=1e-6)
    assert model.signed_change_pct(HAND, 15) > 0.0


def test_pad_current_at_v_ref_moves_with_the_array_current():
    # 2 nA more into in at this code leaves M1, and so M2, 2 nA / 1.01 short
    changed = replace(HAND, inject_ref=tuple([10e-9] * 15 + [12e-9]))
    assert model.pad_current(changed, 15, [0.4])[0] == pytest.approx(1.2e-6 - 2e-9 / 1.01, rel=1e-12)


def test_backend_agrees_with_measure_on_signed_change():
    backend = model.ModelBackend(HAND)
    change = measure.current_change_pct(trim.SWEEP, backend.measure(11, trim.SWEEP))
    assert change == pytest.approx(model.signed_change_pct(HAND, 11), rel=1e-9)


def test_trim_procedure_runs_on_the_model():
    result = trim.trim(model.ModelBackend(HAND), reset_sweep=False)
    assert result.flat_ok
    assert model.gout(HAND, result.code) > 0.0
    assert result.gout_ls_ns == pytest.approx(model.gout(HAND, result.code) * 1e9, rel=1e-6)


def test_transimpedance_by_hand():
    # A RL / (1 + gout RL) at code 0: 500 k / (1 + 5.0990099e-9 * 500 k)
    assert model.transimpedance(HAND, 0) == pytest.approx(500e3 / 1.00254950495, rel=1e-9)
    assert model.gain_error(HAND, 0) == pytest.approx(1.0 / 1.00254950495 - 1.0, rel=1e-9)


def test_noise_integral_by_hand():
    # (1e-26 + 4 k 300.15 / 500 k) 9999 + 1e-22 ln(1e4), square root
    load = 4.0 * 1.380649e-23 * 300.15 / 500e3
    assert model.load_noise_density(HAND) == pytest.approx(load, rel=1e-12)
    expected = math.sqrt((1e-26 + load) * 9999.0 + 1e-22 * math.log(1e4))
    assert model.noise_rms(HAND, 1.0, 10e3) == pytest.approx(expected, rel=1e-12)
    assert model.noise_rms(HAND, 1.0, 10e3) * 1e12 == pytest.approx(36.78, abs=0.01)


def test_noise_integral_matches_the_density():
    frequency = np.logspace(0, 4, 4001)
    density = np.sqrt(model.noise_density(HAND, frequency))
    assert measure.rms_from_density(frequency, density, 1.0, 10e3) == pytest.approx(
        model.noise_rms(HAND, 1.0, 10e3), rel=1e-3)


def test_noise_refers_the_load_through_the_gain():
    doubled = replace(HAND, gain=2.0, noise_white=0.0, noise_flicker=0.0)
    assert model.noise_density(doubled, 100.0) == pytest.approx(model.load_noise_density(HAND) / 4.0, rel=1e-12)


def test_fit_noise_recovers_white_and_flicker():
    frequency = np.logspace(0, 4, 41)
    density = np.sqrt(3e-26 + 2e-22 / frequency)
    white, flicker = model.fit_noise(frequency, density)
    assert white == pytest.approx(3e-26, rel=1e-6)
    assert flicker == pytest.approx(2e-22, rel=1e-6)


def test_fit_quadratic_signs():
    x = np.linspace(-0.3, 0.3, 13)
    current = 1e-6 - 4e-9 * x + 0.5 * 2e-9 * x * x
    value, conductance, bend = model.fit_quadratic(x, current)
    assert value == pytest.approx(1e-6, rel=1e-12)
    assert conductance == pytest.approx(4e-9, rel=1e-9)
    assert bend == pytest.approx(-2e-9, rel=1e-9)


def test_current_gain_of_a_gate_step():
    assert model.current_gain([1.0e-6, 1.02e-6], [1.0e-6, 1.01e-6]) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(ValueError):
        model.current_gain([1e-6, 1e-6], [1e-6, 1e-6])


def test_fit_pole_pair_recovers_the_poles():
    # a complex pair (Q above 0.5) and a real pole split only one way
    frequency = np.logspace(2, 6.3, 120)
    s = 2j * math.pi * frequency
    w0, wf = 2 * math.pi * 350e3, 2 * math.pi * 2e6
    values = 5e5 / ((1 + s / (0.9 * w0) + (s / w0) ** 2) * (1 + s / wf))
    f0, q, ff = model.fit_pole_pair(frequency, values)
    assert f0 == pytest.approx(350e3, rel=1e-3)
    assert q == pytest.approx(0.9, rel=1e-3)
    assert ff == pytest.approx(2e6, rel=1e-2)


def test_fit_single_pole():
    frequency = np.logspace(3, 8, 201)
    values = 1.0 / (1.0 + 1j * frequency / 300e3)
    assert model.fit_single_pole(frequency, values) == pytest.approx(300e3, rel=0.01)


def test_bandwidth_of_a_known_system():
    # a pole pair at Q = 1/sqrt(2) and a follower far above: -3 dB at f0
    butterworth = replace(HAND, loop_f0=100e3, loop_q=1.0 / math.sqrt(2.0), loop_pole_f=1e9, follower_f=1e9)
    assert model.bandwidth(butterworth, 0) == pytest.approx(100e3, rel=0.01)


def test_record_gain_without_noise():
    quiet = replace(HAND, noise_white=0.0, noise_flicker=0.0, loop_q=0.5)
    record = model.Record(duration_s=0.1, ambient_after_a=0.1e-6)
    result = model.run_record(quiet, 0, record, window=(-10.0, 10.0), noise=False)
    assert result["gain_before_kohm"] == pytest.approx(model.transimpedance(quiet, 0) / 1e3, rel=1e-3)
    assert abs(result["gain_step_ppm"]) < 10.0
    assert result["clipped_samples"] == 0


def test_record_clips_at_the_window():
    quiet = replace(HAND, noise_white=0.0, noise_flicker=0.0)
    record = model.Record(duration_s=0.1, ambient_after_a=2.0e-6)
    result = model.run_record(quiet, 0, record, window=(0.0, 0.86), noise=False)
    assert result["clipped_samples"] > 0
    assert result["gain_after_kohm"] < 0.5 * result["gain_before_kohm"]


def test_record_noise_has_the_model_power():
    white = replace(HAND, noise_white=1e-24, noise_flicker=0.0, rl=1e12)
    record = model.Record(sample_s=1e-5)
    samples = model.noise_samples(white, record, 200000, np.random.default_rng(3))
    expected = math.sqrt(model.noise_density(white, 1.0) * 0.5 / record.sample_s)
    assert samples.std() == pytest.approx(expected, rel=0.02)


# Parameter files

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(HAND, path)
    assert model.load(path) == HAND


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", "not json"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(model.ParameterError):
        model.load(path)


@pytest.mark.parametrize("change", [
    {"go2": None},
    {"go2": "15n"},
    {"gm": [1e-9] * 15},
    {"rl": -5e5},
    {"gain": 0.0},
    {"code_ref": 16},
    {"extra": 1.0},
])
def test_bad_parameter_value_fails(tmp_path, change):
    values = asdict(HAND)
    values.update(change)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ParameterError):
        model.load(path)


def test_missing_parameter_fails(tmp_path):
    values = asdict(HAND)
    del values["go2"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ParameterError, match="go2"):
        model.load(path)


def test_nan_parameter_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(asdict(HAND)).replace('"go2": 1.5e-08', '"go2": NaN'))
    with pytest.raises(model.ParameterError):
        model.load(path)


def test_response_is_stable_and_settles_to_the_transimpedance():
    time, step = signal.step(model.response(HAND, 0), T=np.linspace(0, 50e-6, 2000))
    assert step[-1] == pytest.approx(model.transimpedance(HAND, 0), rel=1e-3)


def test_static_output_by_hand():
    # linear part: v = RL (1.2 uA + A (I - 1 uA) - gout (v - 0.4)), solved for v
    z = 500e3 / (1.0 + model.gout(HAND, 0) * 500e3)
    i_ref = 1.2e-6 - (10e-9 - 10e-9)
    expected = (500e3 * (i_ref + 0.2e-6 + model.gout(HAND, 0) * 0.4)) / (1.0 + model.gout(HAND, 0) * 500e3)
    assert model.static_output(HAND, 0, 1.2e-6) == pytest.approx(expected, rel=1e-9)
    slope = (model.static_output(HAND, 0, 1.3e-6) - model.static_output(HAND, 0, 1.1e-6)) / 0.2e-6
    assert slope == pytest.approx(z, rel=1e-9)


def test_fitted_response_keeps_the_measured_bandwidth():
    # three real poles, which the fit may split into a pair and a single pole either way
    frequency = np.logspace(2, 6.3, 120)
    s = 2j * math.pi * frequency
    values = 5e5 / ((1 + s / (2 * math.pi * 140e3)) * (1 + s / (2 * math.pi * 900e3)) * (1 + s / (2 * math.pi * 1.5e6)))
    f0, q, fp = model.fit_pole_pair(frequency, values)
    fitted = replace(HAND, loop_f0=f0, loop_q=q, loop_pole_f=fp, follower_f=1e12)
    level = abs(values) / abs(values[0])
    measured = measure.f3db(frequency, level)
    assert model.bandwidth(fitted, 0) == pytest.approx(measured, rel=0.01)
