"""Block bench tests."""

import pytest

from lumen import blocks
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
