"""Block bench tests."""

import numpy as np
import pytest

from lumen import blocks, model, poly
from lumen.sim import SimulationError


def test_deck_fills_every_field():
    body = blocks.deck("model_load", {"vout": 0.56})
    assert "Vtop top 0 dc 0.56" in body
    assert "@" not in body


def test_deck_refuses_a_field_left_open():
    with pytest.raises(SimulationError, match="vg"):
        blocks.deck("model_mirror", {"vin": 0.84})


def test_load_state():
    assert blocks.block_problem("load", {"rl": 496e3}) is None
    assert "outside" in blocks.block_problem("load", {"rl": 4.96e6})


def test_input_stage_state():
    good = {"in": 0.84, "out_i": 0.56, "rl": 496e3}
    assert blocks.block_problem("input stage", good) is None
    assert "in at" in blocks.block_problem("input stage", dict(good, **{"in": 1.6}))
    # 280 V across the load is a false root of the poly model
    assert "uA in the load" in blocks.block_problem("input stage", dict(good, out_i=280.0))
    assert "uA in the load" in blocks.block_problem("input stage", dict(good, out_i=0.2))


def test_follower_state():
    assert blocks.block_problem("follower", {"out": 0.5601, "inp": 0.56}) is None
    assert "mV" in blocks.block_problem("follower", {"out": 0.60, "inp": 0.56})
    assert "mV" in blocks.block_problem("follower", {"out": 0.52, "inp": 0.56})


def test_unknown_block_fails():
    with pytest.raises(ValueError):
        blocks.block_problem("nokit", {})


# Large-signal and DAC parts of the model's block benches

def test_alc_deck_fills_every_field():
    elements, control = poly.deck_parts(poly.block_pairs(blocks.ALC_DECK))
    body = blocks.deck("model_alc", {"vin": 0.84, "from": blocks.ALC_SWEEP_FROM, "to": 1.801,
                                     "poly_elements": elements, "poly_control": control})
    assert "Vin in 0 dc 0.84 ac 1" in body
    assert "dc vin 0.6 1.801 10m" in body
    assert "rpoly_xdut_x_vss xdut.x 0 1meg" in body
    assert "rpoly_xbias_rs_vss xbias.rs 0 1meg" in body
    assert "@" not in body


def test_fvf_deck_carries_the_slew_run():
    body = blocks.deck("model_fvf", {"rail": 1e-8, "rail_low": 5e-9, "rail_high": 1.5e-8,
                                     "slew_pwl": "0 0 1e-05 1e-06", "slew_end": 1e-05})
    assert "Islew in 0 dc 0 pwl(0 0 1e-05 1e-06)" in body
    assert "tran 20n 1e-05 0 20n" in body


def test_mirror_law_takes_the_sign_of_the_current_at_the_state():
    gate = np.round(np.arange(0.65, 1.8005, 0.002), 6)
    current = -1e-6 * np.exp((1.1 - gate) / 0.05)
    law_gate, law_current = blocks._mirror_law({"v-sweep": gate, "i(vin)": current}, 1.1, 1.8)
    assert law_gate[0] == 0.65 and law_gate[-1] == 1.8
    assert np.interp(1.1, law_gate, law_current) == pytest.approx(1e-6, rel=1e-6)


@pytest.mark.parametrize("gate_ref, top", [(0.6, 1.8), (1.1, 1.5)])
def test_mirror_law_that_misses_the_state_or_the_supply_fails(gate_ref, top):
    gate = np.round(np.arange(0.65, top + 0.0005, 0.002), 6)
    with pytest.raises(SimulationError, match="gate sweep"):
        blocks._mirror_law({"v-sweep": gate, "i(vin)": 1e-6 * np.exp((1.1 - gate) / 0.05)}, gate_ref, 1.8)


def test_mirror_law_without_current_fails():
    gate = np.round(np.arange(0.65, 1.8005, 0.002), 6)
    with pytest.raises(SimulationError, match="no current"):
        blocks._mirror_law({"v-sweep": gate, "i(vin)": np.zeros_like(gate)}, 1.1, 1.8)


def test_alc_codes_by_code():
    codes = np.arange(128.0)
    assert blocks._alc_codes({"v-sweep": codes, "v(sense)": 45e-9 * codes})[5] == pytest.approx(225e-9)


@pytest.mark.parametrize("codes", [np.arange(127.0), np.arange(129.0), np.arange(128.0) * 1.01,
                                   np.arange(128.0)[::-1]])
def test_alc_code_sweep_that_misses_codes_fails(codes):
    with pytest.raises(SimulationError, match="code sweep"):
        blocks._alc_codes({"v-sweep": codes, "v(sense)": 45e-9 * codes})


def test_slew_error_of_the_model_against_itself_is_zero():
    # The model's own run of the slew edges, read back as the transistors' data
    from test_model import HAND

    stage = model.InputStage(HAND, 0)
    grid = np.arange(int(round(blocks.SLEW_RUN[0][-1] / stage.time_step))) * stage.time_step
    photo = 1e-6 + np.interp(grid, *blocks.SLEW_RUN)
    _, moves = stage.run(photo, np.zeros_like(grid), stage.steady(1e-6, 0.0))
    data = {"time": grid, "v(g)": HAND.gate_ref + moves[:, 1], "v(in)": HAND.in_ref + moves[:, 0]}
    assert blocks.slew_error(HAND, 0, data) == pytest.approx((0.0, 0.0), abs=1e-12)
    data["v(g)"] = data["v(g)"] + np.where(grid > 100e-6, 0.01, 0.0)
    assert blocks.slew_error(HAND, 0, data)[0] == pytest.approx(0.01, rel=1e-6)
