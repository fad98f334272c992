"""Ambient-light code rule tests."""

import math

import numpy as np
import pytest

from lumen import ambient


# Known answers, with 43.75 mV a code and the band's centre at 0.17 V

@pytest.mark.parametrize("dark_v, code, expected, change, state", [
    (0.17, 40, 40, 0, "in band"),
    (0.14, 40, 40, 0, "in band"),
    (0.20, 40, 40, 0, "in band"),
    (0.30, 40, 43, 3, "above band"),
    (0.21, 40, 41, 1, "above band"),
    (0.12, 40, 39, -1, "below band"),
    (0.80, 40, 54, 14, "above band"),
    (0.85, 40, 56, 16, "above band"),
    (0.30, 126, 127, 1, "above band"),
    (0.10, 1, 0, -1, "below band"),
])
def test_known_answers(dark_v, code, expected, change, state):
    decision = ambient.next_code(dark_v, code)
    assert (decision.code, decision.change, decision.state) == (expected, change, state)
    assert not decision.out_of_range


def test_band_leaves_room_for_the_pulse_and_the_residual():
    # 1.0 uA at 625 kohm on the band's top, and the highest dark output at 0.1 uA
    assert ambient.BAND[1] + 1.0e-6 * 625e3 < ambient.WINDOW[1]
    assert ambient.BAND[0] > 0.117
    assert ambient.BAND[1] - ambient.BAND[0] > ambient.VOLTS_PER_CODE


def test_numpy_numbers_are_taken():
    decision = ambient.next_code(np.float64(0.30), np.int64(40))
    assert decision.code == 43


# Clipped readings

@pytest.mark.parametrize("dark_v", [0.86, 0.9, 1.5, 1.98])
def test_clipped_high_takes_the_step_limit_up(dark_v):
    decision = ambient.next_code(dark_v, 40)
    assert (decision.code, decision.change, decision.state) == (56, ambient.STEP_LIMIT, "clipped high")


@pytest.mark.parametrize("dark_v", [0.0, 0.014, 0.085])
def test_clipped_low_takes_the_step_limit_down(dark_v):
    decision = ambient.next_code(dark_v, 40)
    assert (decision.code, decision.change, decision.state) == (24, -ambient.STEP_LIMIT, "clipped low")


def test_clipped_low_stops_at_code_0():
    decision = ambient.next_code(0.02, 10)
    assert (decision.code, decision.change, decision.state) == (0, -10, "clipped low")


def test_below_band_at_code_0_holds():
    decision = ambient.next_code(0.112, 0)
    assert (decision.code, decision.change, decision.state) == (0, 0, "lowest code")
    assert not decision.out_of_range


def test_clipped_high_stops_at_the_last_code():
    decision = ambient.next_code(1.2, 120)
    assert (decision.code, decision.change) == (127, 7)
    assert not decision.out_of_range


# Ambient light beyond the DAC's range

@pytest.mark.parametrize("dark_v, state", [(0.25, "above band"), (0.86, "clipped high")])
def test_last_code_above_band_is_out_of_range(dark_v, state):
    decision = ambient.next_code(dark_v, 127)
    assert (decision.code, decision.change, decision.state) == (127, 0, state)
    assert decision.out_of_range


@pytest.mark.parametrize("dark_v", [0.17, 0.12])
def test_last_code_inside_or_below_band_is_in_range(dark_v):
    assert not ambient.next_code(dark_v, 127).out_of_range


def test_rule_holds_ambient_beyond_the_last_code():
    # 7 uA of ambient against 127 codes of 45 nA on a 500 kohm channel
    code = 0
    for _ in range(20):
        dark_v = min(0.86, 0.112 + 500e3 * max(0.0, 7e-6 - 45e-9 * code))
        decision = ambient.next_code(dark_v, code)
        code = decision.code
    assert code == 127
    assert decision.out_of_range


# Convergence over the spread of steps and transimpedances

@pytest.mark.parametrize("lsb, transimpedance", [(0.0315e-6, 375e3), (0.045e-6, 500e3), (0.07e-6, 375e3),
                                                  (0.07e-6, 625e3)])
@pytest.mark.parametrize("ambient_a", [0.3e-6, 1.7e-6, 3.95e-6])
def test_rule_lands_in_band_without_crossing_it(lsb, transimpedance, ambient_a):
    # A linear channel whose dark output at 0.1 uA through the mirror is 0.112 V
    code = 0
    history = []
    for _ in range(40):
        dark_v = float(np.clip(0.112 + transimpedance * (ambient_a - lsb * code - 0.1e-6), 0.0, 0.86))
        decision = ambient.next_code(dark_v, code)
        history.append(dark_v)
        code = decision.code
        if decision.state == "in band":
            break
    assert decision.state == "in band"
    assert all(value > ambient.BAND[0] for value in history)
    assert all(abs(later - earlier) <= ambient.STEP_LIMIT * lsb * transimpedance + 1e-12
               for earlier, later in zip(history, history[1:]))


# Garbled input

@pytest.mark.parametrize("dark_v", [None, "0.2", b"0.2", True, math.nan, math.inf, -math.inf, -0.001, 1.99, 5.0,
                                    [0.2], 0.2j])
def test_garbled_voltage_fails(dark_v):
    with pytest.raises(ambient.AmbientError):
        ambient.next_code(dark_v, 40)


@pytest.mark.parametrize("code", [None, "40", 40.0, 40.5, True, -1, 128, 1000, math.nan, [40]])
def test_garbled_code_fails(code):
    with pytest.raises(ambient.AmbientError):
        ambient.next_code(0.3, code)


def test_reading_above_a_lower_supply_fails():
    with pytest.raises(ambient.AmbientError, match="supply"):
        ambient.next_code(1.7, 40, vdd=1.62)


@pytest.mark.parametrize("vdd", [0.0, -1.8, 2.5, math.nan, "1.8", None])
def test_garbled_supply_fails(vdd):
    with pytest.raises(ambient.AmbientError):
        ambient.next_code(0.3, 40, vdd=vdd)
