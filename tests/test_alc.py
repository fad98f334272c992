"""DAC bench figures."""

from pathlib import Path

import numpy as np
import pytest

from lumen import alc, figures

CASES = Path(__file__).resolve().parent / "cases"
STEP = 37.5e-9


def test_ideal_dac_has_no_dnl():
    print("ideal 7-bit DAC of 37.5 nA steps")
    result = alc.transfer_figures(np.arange(alc.CODES) * STEP)
    assert result["fs_ua"] == pytest.approx(127 * 0.0375)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["monotonic"] == 1


def test_short_msb_shows_at_its_carry():
    print("MSB of 32 units instead of 64")
    bits = [STEP * (1 << bit) for bit in range(alc.BITS)]
    bits[6] = STEP * 32
    result = alc.transfer_figures(alc.from_bits(0.0, bits))
    assert result["dnl_code"] == 64
    assert result["monotonic"] == 0
    assert result["step_min_ua"] < 0


def test_bits_build_every_code():
    currents = alc.from_bits(1e-12, [STEP * (1 << bit) for bit in range(alc.BITS)])
    assert currents[0] == pytest.approx(1e-12)
    assert currents[5] == pytest.approx(1e-12 + 5 * STEP)
    assert currents[127] == pytest.approx(1e-12 + 127 * STEP)


def test_select_codes():
    assert [alc.select_code(select) for select in alc.SELECTS] == [0, 1, 2, 4, 8, 16, 32, 64, 127]


@pytest.mark.parametrize("currents", [np.zeros(127), np.full(128, np.nan), np.zeros(128)])
def test_transfer_refuses_garbled_tables(currents):
    with pytest.raises(ValueError):
        alc.transfer_figures(currents)


def test_sweep_reads_every_setting():
    print("servoed sweep of Valc_select")
    points = alc.read_sweep(CASES / "alc_on.dc")
    assert sorted(points) == [0, 1, 2, 4, 8, 16, 32, 64, 127]
    photocurrent, supply = points[0]
    assert supply == pytest.approx(1.016e-5)
    assert photocurrent == pytest.approx(alc.SERVO_MID - alc.SERVO_SPAN * np.tanh(0.0098 / alc.SERVO_VOLTS)
                                         - 0.0098 / alc.NOMINAL_GAIN)


@pytest.mark.parametrize("case", ["alc_on_false_root.dc", "alc_on_short.dc", "alc_on_garbled.dc", "alc_missing.dc"])
def test_sweep_refuses_bad_records(case):
    print(f"refusing {case}")
    with pytest.raises(figures.DataError):
        alc.read_sweep(CASES / case)


def test_settle_figures_measure_the_code_change():
    time = np.linspace(0.0, 205e-6, 8201)
    out = np.where(time < alc.SETTLE_AT, 0.43, 0.13 + 0.30 * np.exp(-(time - alc.SETTLE_AT) / 4e-6))
    settle, excursion = alc.settle_figures(time, out, "fall")
    assert settle == pytest.approx(4e-6 * np.log(1 / 0.005), rel=0.02)
    assert excursion == 0.0
