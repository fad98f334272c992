"""Model tests of the ambient-light DAC, the slew of g and the output clip."""

import json
import math
from dataclasses import asdict, replace

import numpy as np
import pytest
from scipy import signal

from lumen import ambient, blocks, figures, measure, model
from lumen.sim import SimulationError
from test_model import HAND, mirror_law

# The hand part with a 500 kohm channel, a loop near 150 kHz and no noise
PART = replace(HAND, go2=0.0, gm=tuple([0.0] * 16), loop_f0=150e3, loop_q=0.6, loop_pole_f=1.5e6,
               follower_f=500e3, noise_white=0.0, noise_flicker=0.0, alc_noise_white=0.0, alc_noise_flicker=0.0)
CODE = 0


# Slew of g from a transient

def test_gate_slew_of_a_ramp():
    # 0.05 V/us from 1.0 to 1.3 V after an edge at 10 us, with a jump of 30 mV at the edge
    time = np.linspace(0.0, 40e-6, 4001)
    gate = np.where(time < 10e-6, 1.0, np.minimum(1.03 + 0.05e6 * (time - 10e-6), 1.3))
    assert model.gate_slew(time, gate, 10e-6, "up") == pytest.approx(0.05e6, rel=1e-3)


def test_gate_slew_down_is_positive():
    time = np.linspace(0.0, 40e-6, 4001)
    gate = np.where(time < 10e-6, 1.3, np.maximum(1.3 - 0.1e6 * (time - 10e-6), 1.0))
    assert model.gate_slew(time, gate, 10e-6, "down") == pytest.approx(0.1e6, rel=1e-3)


@pytest.mark.parametrize("direction", ["down", "rise", None])
def test_gate_slew_of_the_wrong_direction_fails(direction):
    time = np.linspace(0.0, 40e-6, 4001)
    gate = np.minimum(1.0 + 0.05e6 * time, 1.3)
    with pytest.raises(ValueError):
        model.gate_slew(time, gate, 10e-6, direction)


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "late edge", "step"])
def test_garbled_gate_record_fails(change):
    time = np.linspace(0.0, 40e-6, 4001)
    gate = np.minimum(1.0 + 0.05e6 * time, 1.3)
    t_edge = 10e-6
    if change == "short":
        time, gate = time[:5], gate[:5]
    elif change == "nan":
        gate = gate.copy()
        gate[2000] = math.nan
    elif change == "backwards":
        time = time[::-1]
    elif change == "late edge":
        t_edge = 50e-6
    elif change == "step":
        gate = np.where(time < 10e-6, 1.0, 1.3)
    with pytest.raises(ValueError):
        model.gate_slew(time, gate, t_edge, "up")


# Slew of g in the input stage

def test_large_falling_edge_slews_g_at_its_rate():
    # 40 codes more with the ambient that they cancel is a falling edge of 1.8 uA
    result = model.code_change(PART, CODE, 60, 100)
    rate = np.diff(result["gate"]) / np.diff(result["time"])
    assert rate.max() == pytest.approx(PART.gate_slew_up, rel=1e-6)
    assert np.count_nonzero(rate > 0.99 * PART.gate_slew_up) * 25e-9 > 2e-6


def _halfway(result):
    middle = 0.5 * (result["initial_v"] + result["final_v"])
    return result["time"][np.nonzero(result["output"] <= middle)[0][0]]


def test_slower_slew_crosses_the_middle_of_the_step_later():
    # At half the rate g takes about twice as long over the 0.14 V of a 1.8 uA edge
    fast = model.code_change(PART, CODE, 60, 100)
    slow = model.code_change(replace(PART, gate_slew_up=PART.gate_slew_up / 2.0), CODE, 60, 100)
    assert _halfway(slow) > 1.5 * _halfway(fast)


def _large_signal_response(part):
    # pair at g, pair and pole from g to out_i, follower, at the transimpedance
    def section(frequency, q=None):
        w = 2.0 * math.pi * frequency
        return [1.0 / w ** 2, 1.0 / (q * w), 1.0] if q else [1.0 / w, 1.0]
    denominator = [1.0]
    for factor in (section(part.gate_f0, part.gate_q), section(part.chain_f0, part.chain_q),
                   section(part.chain_pole_f), section(part.follower_f)):
        denominator = np.polymul(denominator, factor)
    return signal.lti([model.transimpedance(part, CODE)], denominator)


def test_small_change_at_1_ua_follows_the_fitted_response():
    # One code (45 nA) never reaches the slew, and at 1 uA through the mirror
    # M1's slope is the one the pole pairs were fitted at
    result = model.code_change(PART, CODE, 60, 61, residual=1e-6, duration_s=60e-6)
    time, step = signal.step(_large_signal_response(PART), T=result["time"])
    expected = result["initial_v"] - 45e-9 * step
    assert np.max(np.abs(result["output"] - expected)) < 0.02 * 45e-9 * model.transimpedance(PART, CODE)
    linear = measure.settling_time(time, expected, 0.0, "fall", 0.005)
    assert result["settle_s"] == pytest.approx(linear, abs=0.1e-6)


def test_loop_slows_at_low_current():
    # M1's slope falls with its current, so the same code settles later with a small residual
    low = model.code_change(PART, CODE, 60, 61, duration_s=60e-6)
    high = model.code_change(PART, CODE, 60, 61, residual=1e-6, duration_s=60e-6)
    assert low["settle_s"] > 1.3 * high["settle_s"]


def test_steady_state_of_the_loop():
    stage = model.InputStage(PART, CODE)
    error, gate = stage.steady(1.0e-6, 0.0)
    assert error == 0.0
    assert gate == pytest.approx(0.0, abs=1e-6)
    error, gate = stage.steady(2.0e-6, 1.0e-6)
    assert error == 0.0
    assert gate == pytest.approx(0.0, abs=1e-6)
    error, gate = stage.steady(2.0e-6, 0.9e-6)
    assert error == 0.0
    assert mirror_law(PART.gate_ref + gate) == pytest.approx(1.3e-6, rel=1e-4)


# Clipping of the output window

def test_code_beyond_the_ambient_clips_the_output_at_the_floor():
    # The DAC at code 80 while code 40 cancels the ambient: M1 is off, g sits
    # at the supply, M1b takes what it can, and in rises until the DAC's
    # current falls to the rest
    stage = model.InputStage(PART, CODE)
    residual = model.dark_current(PART, CODE, ambient.BAND_CENTER)
    photo = PART.alc_current[40] + residual
    error, gate = stage.steady(photo, PART.alc_current[80])
    assert gate == pytest.approx(PART.vdd - PART.gate_ref)
    assert 0.3 < error < 0.5
    share = np.interp(PART.in_ref + error, PART.alc_out_voltage, PART.alc_out_current) / 5.715e-6
    pedestal = mirror_law(PART.gate_ref) - 1e-6
    follower = stage.damping * stage.error_high
    assert PART.alc_current[80] * share == pytest.approx(photo + pedestal + follower - mirror_law(PART.vdd),
                                                         rel=1e-3)
    assert model.clipped_output(PART, CODE, mirror_law(PART.vdd) - pedestal) == ambient.WINDOW[0]


def test_small_excess_moves_in_a_little():
    # 15 codes over the ambient is less than M1b can take, so in moves by excess / damping
    stage = model.InputStage(PART, CODE)
    residual = model.dark_current(PART, CODE, ambient.BAND_CENTER)
    photo = PART.alc_current[40] + residual
    error, gate = stage.steady(photo, PART.alc_current[55])
    pedestal = mirror_law(PART.gate_ref) - 1e-6
    excess = PART.alc_current[55] - photo - pedestal + mirror_law(PART.vdd)
    assert 0.0 < error < stage.error_high
    assert error == pytest.approx(excess / stage.damping, rel=1e-3)


def test_floor_lasts_until_the_mirror_recovers():
    # Code 80 for 100 us on the ambient of code 40, then back
    stage = model.InputStage(PART, CODE)
    residual = model.dark_current(PART, CODE, ambient.BAND_CENTER)
    photo = PART.alc_current[40] + residual
    count = 12000
    time = np.arange(count) * 25e-9
    alc = np.where((time >= 20e-6) & (time < 120e-6), PART.alc_current[80], PART.alc_current[40])
    current, moves = stage.run(np.full(count, photo), alc, stage.steady(photo, PART.alc_current[40]))
    output = stage.output(current)
    floor = output <= ambient.WINDOW[0]
    assert output[0] == pytest.approx(ambient.BAND_CENTER, abs=1e-6)
    assert floor[(time > 30e-6) & (time < 120e-6)].all()
    assert moves[:, 0].max() > 0.3
    assert floor[time >= 120e-6].any()
    assert output[-1] == pytest.approx(ambient.BAND_CENTER, abs=1e-4)


def test_output_clips_at_both_ends_of_the_window():
    # no input leaves the pedestal's 0.2 uA, 0.1 V at 500 kohm
    currents = np.array([-5e-6, -0.1e-6, 1e-6, 3e-6, 20e-6])
    output = model.clipped_output(PART, CODE, currents)
    assert output[0] == output[1] == ambient.WINDOW[0]
    assert output[2] == pytest.approx(float(model.static_output(PART, CODE, 1e-6)), rel=1e-12)
    assert output[3] == output[4] == ambient.WINDOW[1]


def test_large_code_change_undershoots_to_the_floor():
    # 60 codes with the ambient that they cancel, 2.7 uA, against 16 codes, 0.72 uA
    assert model.code_change(PART, CODE, 0, 60)["floor_s"] > 1e-6
    assert model.code_change(PART, CODE, 111, 127)["floor_s"] == 0.0


# Settling figure

def test_settling_figure_of_16_codes():
    result = model.code_change(PART, CODE, 111, 127)
    assert result["time"][0] == 0.0
    assert result["time"][-1] == pytest.approx(200e-6, rel=1e-3)
    assert result["final_v"] == pytest.approx(ambient.BAND_CENTER, abs=1e-5)
    step = result["initial_v"] - result["final_v"]
    assert step == pytest.approx(16 * 45e-9 * model.transimpedance(PART, CODE), rel=0.01)
    assert result["settle_s"] == pytest.approx(
        measure.settling_time(result["time"], result["output"], 0.0, "fall", 0.005), rel=1e-9)
    assert 5e-6 < result["settle_s"] < 50e-6


def test_code_change_that_never_settles_fails():
    with pytest.raises(ValueError, match="settle"):
        model.code_change(replace(PART, gate_slew_up=1e3), CODE, 111, 127)


@pytest.mark.parametrize("codes", [(5, 5), (-1, 15), (120, 128), (1.0, 17), (True, 16)])
def test_bad_codes_fail(codes):
    with pytest.raises(ValueError):
        model.code_change(PART, CODE, *codes)


# DAC noise

def test_dac_noise_by_hand():
    noisy = replace(PART, alc_noise_white=2e-26, alc_noise_flicker=1e-23)
    expected = math.sqrt(2e-26 * 9999.0 + 1e-23 * math.log(1e4))
    assert model.alc_noise_rms(noisy, 127, 1.0, 10e3) == pytest.approx(expected, rel=1e-12)
    assert model.alc_noise_rms(noisy, 0, 1.0, 10e3) == 0.0
    assert model.alc_noise_rms(noisy, 63, 1.0, 10e3) == pytest.approx(expected * math.sqrt(63 / 127), rel=1e-12)
    assert model.alc_noise_density(noisy, 127, 100.0) == pytest.approx(2e-26 + 1e-25, rel=1e-12)


def test_shot_noise_of_4_ua():
    assert model.shot_noise_rms(4e-6, 1.0, 10e3) * 1e12 == pytest.approx(113.2, abs=0.1)


# Garbled DAC tables

@pytest.mark.parametrize("table", [
    tuple([45e-9] * 127),
    tuple([45e-9] * 129),
    tuple([math.nan] + [45e-9] * 127),
    tuple(["45n"] + [45e-9] * 127),
    tuple([None] + [45e-9] * 127),
    tuple([-2e-9] + [45e-9 * code for code in range(1, 128)]),
    tuple([0.0] * 128),
])
def test_garbled_dac_table_fails(table):
    with pytest.raises(model.ParameterError):
        replace(PART, alc_current=table)


@pytest.mark.parametrize("change", [
    {"alc_current": 45e-9},
    {"alc_current": [45e-9] * 100},
    {"alc_out_voltage": [0.6, 0.7]},
    {"alc_out_current": [1e-6] * 3},
    {"mirror_current": list(reversed(HAND.mirror_current))},
    {"mirror_gate": [1.2 + 0.002 * index for index in range(len(HAND.mirror_gate))]},
    {"gate_slew_up": 0.0},
    {"gate_slew_down": -1e5},
    {"in_ref": 2.5},
])
def test_garbled_parameter_file_fails(tmp_path, change):
    values = asdict(PART)
    values.update(change)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ParameterError):
        model.load(path)


def test_dac_at_code_0_may_leak_a_little():
    leaky = replace(PART, alc_current=(-0.5e-9,) + PART.alc_current[1:])
    assert leaky.alc_current[0] == -0.5e-9


# Long record with ambient steps

def test_ambient_record_without_noise():
    record = model.AmbientRecord(level_s=0.3)
    result = model.run_ambient_record(PART, CODE, record, noise=False)
    up, down = result["steps"]
    assert up["lost"] >= 5 and down["lost"] >= 5
    assert up["last_lost"] == up["lost"] and down["last_lost"] == down["lost"]
    assert not result["lost"][:30].any()
    assert ambient.BAND[0] <= up["dark_v"] <= ambient.BAND[1]
    assert up["code"] > 80 and down["code"] == 0
    assert abs(up["gain_change_pct"]) < 0.05
    assert result["spread_pct"] < 1e-3
    assert up["out_of_range"] == 0


def test_ambient_beyond_the_dac_is_out_of_range():
    record = model.AmbientRecord(levels_a=(0.1e-6, 7e-6), level_s=0.3)
    result = model.run_ambient_record(PART, CODE, record, noise=False)
    assert result["code"][-1] == 127
    assert result["steps"][0]["out_of_range"] > 0


def test_full_scale_pulse_falls_slower_than_it_rises():
    # g slews up on the fold source at half the rate at which it falls
    rise, fall = model.pulse_settling(PART, CODE)
    assert 2e-6 < rise < fall < 50e-6
    slow_rise, slow_fall = model.pulse_settling(replace(PART, gate_slew_up=PART.gate_slew_up / 2.0), CODE)
    assert slow_rise == pytest.approx(rise, rel=1e-9)
    assert slow_fall > 1.8 * fall


# DAC transient after a code change

# The part's DAC with an overshoot of 60% of the step that decays at 5 us
# after the change up, and an undershoot of 40% at 4 us after the change back
OVERSHOOT = ((0.6, 5e-6), (0.4, 4e-6))
STEP = PART.alc_current[127] - PART.alc_current[111]


def _bin_means(share, tau):
    edges = np.asarray(blocks.ALC_CHANGE_TIME)
    return share * tau * (np.exp(-edges[:-1] / tau) - np.exp(-edges[1:] / tau)) / np.diff(edges)


SWINGING = replace(PART, alc_change_time=blocks.ALC_CHANGE_TIME,
                   alc_change_up=tuple(STEP * _bin_means(*OVERSHOOT[0])),
                   alc_change_down=tuple(-STEP * _bin_means(*OVERSHOOT[1])))


def test_dac_without_a_transient_steps_at_once():
    current = model.alc_change_current(PART, 111, 127, 25e-9, 400)
    assert np.all(current == PART.alc_current[127])


def test_recorded_change_up_comes_back_as_recorded():
    current = model.alc_change_current(SWINGING, 111, 127, 25e-9, 80)
    assert current - PART.alc_current[127] == pytest.approx(np.array(SWINGING.alc_change_up[:80]), rel=1e-9)
    time = 1e-6 + 25e-9 * np.arange(40)
    expected = STEP * 0.6 * np.exp(-time / 5e-6)
    current = model.alc_change_current(SWINGING, 111, 127, 25e-9, 80)[40:]
    assert current - PART.alc_current[127] == pytest.approx(expected, rel=0.01)


def test_recorded_change_back_comes_back_as_recorded():
    current = model.alc_change_current(SWINGING, 127, 111, 25e-9, 80)
    assert current - PART.alc_current[111] == pytest.approx(np.array(SWINGING.alc_change_down[:80]), rel=1e-9)


@pytest.mark.parametrize("time_step", [10e-9, 40e-9, 1e-6])
def test_transient_keeps_its_charge_at_any_time_step(time_step):
    count = int(round(120e-6 / time_step))
    excess = model.alc_change_current(SWINGING, 111, 127, time_step, count) - PART.alc_current[127]
    charge = float(np.sum(np.array(SWINGING.alc_change_up) * np.diff(blocks.ALC_CHANGE_TIME)))
    assert np.sum(excess) * time_step == pytest.approx(charge, rel=1e-9)
    assert charge == pytest.approx(STEP * 0.6 * 5e-6, rel=1e-6)


def test_carry_switches_units_both_ways():
    # 63 to 64 switches 64 units on and 63 off, and the 64 units on carry pr's error
    count = 80
    current = model.alc_change_current(SWINGING, 63, 64, 25e-9, count)
    up = np.array(SWINGING.alc_change_up[:count]) * 64 / 16 * PART.alc_current[64] / PART.alc_current[127]
    down = np.array(SWINGING.alc_change_down[:count]) * 63 / 16 * PART.alc_current[64] / PART.alc_current[111]
    assert current - PART.alc_current[64] == pytest.approx(up + down, rel=1e-9)


def test_change_within_the_low_bits_scales_with_the_units_switched():
    # 100 to 101 switches one unit on with 101 units on
    current = model.alc_change_current(SWINGING, 100, 101, 25e-9, 80) - PART.alc_current[101]
    expected = np.array(SWINGING.alc_change_up[:80]) / 16 * PART.alc_current[101] / PART.alc_current[127]
    assert current == pytest.approx(expected, rel=1e-9)


def test_dac_settling_of_an_exponential():
    # 0.6 exp(-t / 5 us) falls to 0.5% at 23.9 us, and 0.4 exp(-t / 4 us) at 17.5 us
    up, down = model.alc_change_settling(SWINGING)
    assert up == pytest.approx(5e-6 * math.log(0.6 / 0.005), abs=0.3e-6)
    assert down == pytest.approx(4e-6 * math.log(0.4 / 0.005), abs=0.3e-6)
    assert model.alc_change_settling(PART) == (0.0, 0.0)


def test_dac_transient_delays_the_settling_of_the_output():
    ideal = model.code_change(PART, CODE, 111, 127)
    swinging = model.code_change(SWINGING, CODE, 111, 127)
    assert swinging["settle_s"] > ideal["settle_s"] + 5e-6
    assert swinging["settle_s"] > model.alc_change_settling(SWINGING)[0]
    assert swinging["final_v"] == pytest.approx(ideal["final_v"], abs=1e-5)
    # the overshoot carries the output further below its final value
    assert swinging["output"].min() < ideal["output"].min() - 0.01


def test_ambient_record_with_a_dac_transient_that_settles_before_the_reading():
    record = model.AmbientRecord(level_s=0.3)
    ideal = model.run_ambient_record(PART, CODE, record, noise=False)
    swinging = model.run_ambient_record(SWINGING, CODE, record, noise=False)
    assert [step["lost"] for step in swinging["steps"]] == [step["lost"] for step in ideal["steps"]]
    assert np.max(np.abs(swinging["dark_v"] - ideal["dark_v"])) < 1e-3
    assert np.any(swinging["dark_v"] != ideal["dark_v"])


# Garbled DAC transients

@pytest.mark.parametrize("change", [
    {"alc_change_time": (1e-9, 1e-6)},
    {"alc_change_time": (0.0,), "alc_change_up": (), "alc_change_down": ()},
    {"alc_change_time": (0.0, 1e-6, 1e-6), "alc_change_up": (0.0, 0.0), "alc_change_down": (0.0, 0.0)},
    {"alc_change_time": (0.0, 2e-6, 1e-6), "alc_change_up": (0.0, 0.0), "alc_change_down": (0.0, 0.0)},
    {"alc_change_up": (0.0, 0.0)},
    {"alc_change_down": ()},
    {"alc_change_up": (math.nan,)},
    {"alc_change_down": ("0",)},
    # a record that ends while the DAC is still 10% of its step away
    {"alc_change_up": (0.1 * STEP,)},
    {"alc_change_down": (-0.1 * STEP,)},
    {"alc_current": tuple(45e-9 * min(code, 111) for code in range(128))},
])
def test_garbled_dac_transient_fails(change):
    with pytest.raises(model.ParameterError):
        replace(PART, **change)


@pytest.mark.parametrize("name", ["alc_change_time", "alc_change_up", "alc_change_down"])
def test_parameter_file_without_a_dac_transient_fails(tmp_path, name):
    values = asdict(SWINGING)
    del values[name]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ParameterError, match=name):
        model.load(path)


def test_parameter_file_with_a_dac_transient_reads_back(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(SWINGING, path)
    assert model.load(path) == SWINGING


def test_parameter_file_with_a_single_value_for_a_transient_fails(tmp_path):
    values = asdict(SWINGING)
    values["alc_change_up"] = 0.0
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ParameterError, match="alc_change_up"):
        model.load(path)


# DAC transient record of the block bench

def test_dac_deck_steps_the_codes_of_the_record():
    low, high = model.ALC_CHANGE_CODES
    body = blocks.deck("model_alc", {"vin": 0.84, "from": blocks.ALC_SWEEP_FROM, "to": 1.801,
                                     "poly_elements": "", "poly_control": ""})
    at, edge, hold = (f"{value * 1e6:g}u" for value in
                      (blocks.ALC_CHANGE_AT, blocks.ALC_CHANGE_AT + blocks.ALC_CHANGE_EDGE,
                       blocks.ALC_CHANGE_AT + blocks.ALC_CHANGE_HOLD))
    back = f"{(blocks.ALC_CHANGE_AT + blocks.ALC_CHANGE_HOLD + blocks.ALC_CHANGE_EDGE) * 1e6:g}u"
    assert f"pwl(0 0 {at} 0 {edge} {high - low} {hold} {high - low} {back} 0)" in body
    assert f"alter vcode dc={low}\n" in body
    assert f"tran 25n {(blocks.ALC_CHANGE_AT + 2 * blocks.ALC_CHANGE_HOLD) * 1e6:g}u\n" in body
    # the transient comes last, so that the noise and the output sweep keep full code
    assert body.index("alter vcode") > max(body.index("noise v(sense)"), body.index("dc vin 0.6 1.801 10m"))
    assert body.index("option method=gear") < body.index("tran 25n")
    assert "wrdata alc_change.tran v(sense)" in body


def _dac_record(change=None):
    """The part's DAC over the bench's code change and back, at 10 ns and finer at the edges."""
    at, hold = blocks.ALC_CHANGE_AT, blocks.ALC_CHANGE_HOLD
    back = at + hold
    time = np.union1d(np.linspace(0.0, at + 2 * hold, 20501),
                      np.concatenate([edge + np.linspace(0.0, 50e-9, 501) for edge in (at, back)]))
    current = np.where(time <= at, PART.alc_current[111], PART.alc_current[127])
    current = np.where(time > at, current + STEP * 0.6 * np.exp(-(time - at) / 5e-6), current)
    current = np.where(time > back, PART.alc_current[111] - STEP * 0.4 * np.exp(-(time - back) / 4e-6), current)
    if change == "short":
        keep = time < at + 1.5 * hold
        time, current = time[keep], current[keep]
    elif change == "backwards":
        time = time.copy()
        time[5000], time[5001] = time[5001], time[5000]
    elif change == "unsettled":
        current = np.where(time >= back, current + 0.01 * STEP, current)
    elif change == "wrong code":
        current = np.where(time < at, PART.alc_current[110], current)
    elif change == "slow":
        current = np.where((time >= at) & (time < back), current + STEP * 0.6 * np.exp(-(time - at) / 30e-6), current)
    elif change == "no current":
        return {"time": time, "v(in)": current}
    return {"time": time, "v(sense)": current}


def test_dac_record_gives_the_mean_of_every_interval():
    up, down = blocks.alc_change_record(_dac_record(), PART.alc_current)
    assert len(up) == len(down) == len(blocks.ALC_CHANGE_TIME) - 1
    assert up == pytest.approx(STEP * _bin_means(*OVERSHOOT[0]), rel=1e-3, abs=1e-4 * STEP)
    assert down == pytest.approx(-STEP * _bin_means(*OVERSHOOT[1]), rel=1e-3, abs=1e-4 * STEP)
    part = replace(PART, alc_change_time=blocks.ALC_CHANGE_TIME, alc_change_up=up, alc_change_down=down)
    assert model.alc_change_settling(part)[0] == pytest.approx(model.alc_change_settling(SWINGING)[0], abs=0.3e-6)


@pytest.mark.parametrize("change", ["short", "backwards", "unsettled", "wrong code", "slow", "no current"])
def test_garbled_dac_record_fails(change):
    with pytest.raises(SimulationError, match="DAC code change"):
        blocks.alc_change_record(_dac_record(change), PART.alc_current)


def test_dac_record_with_repeated_times_reads():
    # wrdata's nine digits can print two steps at an edge at one time
    data = _dac_record()
    data["time"][20600] = data["time"][20599]
    up, _ = blocks.alc_change_record(data, PART.alc_current)
    assert up == pytest.approx(blocks.alc_change_record(_dac_record(), PART.alc_current)[0], rel=1e-3, abs=1e-4 * STEP)


def _write_record(path, data):
    rows = "".join(f" {time:.9e} {current:.9e}\n" for time, current in zip(data["time"], data["v(sense)"]))
    path.write_text(" time v(sense)\n" + rows)


def test_dac_record_file_reads(tmp_path):
    path = tmp_path / "alc_change.tran"
    _write_record(path, _dac_record())
    up, down = blocks.alc_change_record(figures.read_wrdata(path), PART.alc_current)
    assert up == pytest.approx(STEP * _bin_means(*OVERSHOOT[0]), rel=1e-3, abs=1e-4 * STEP)


@pytest.mark.parametrize("change", ["missing", "empty", "garbled", "nan", "ragged"])
def test_missing_or_garbled_dac_record_file_fails(tmp_path, change):
    path = tmp_path / "alc_change.tran"
    if change != "missing":
        _write_record(path, _dac_record())
        lines = path.read_text().splitlines()
        if change == "empty":
            lines = lines[:1]
        elif change == "garbled":
            lines[300] = " 2.99e-06 4.99500000e-06x"
        elif change == "nan":
            lines[300] = " 2.99e-06 nan"
        elif change == "ragged":
            lines[300] = " 2.99e-06"
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises((figures.DataError, SimulationError)):
        blocks.alc_change_record(figures.read_wrdata(path), PART.alc_current)


# Pole pair at g

def test_fit_pair_recovers_an_overdamped_pair():
    frequency = np.logspace(2, 6.3, 120)
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * 280e3
    values = 1.06e5 / (1 + s / (0.43 * w0) + (s / w0) ** 2)
    f0, q = model.fit_pair(frequency, values)
    assert f0 == pytest.approx(280e3, rel=1e-4)
    assert q == pytest.approx(0.43, rel=1e-4)


@pytest.mark.parametrize("change", ["inverted", "short", "nan"])
def test_fit_pair_refuses_a_bad_response(change):
    frequency = np.logspace(2, 6.3, 120)
    s = 2j * math.pi * frequency
    values = 1.0 / (1 + s / (0.5 * 2e6) + (s / 2e6) ** 2)
    if change == "inverted":
        values = -values
    elif change == "short":
        frequency, values = frequency[:5], values[:5]
    else:
        values[3] = math.nan
    with pytest.raises(ValueError):
        model.fit_pair(frequency, values)
