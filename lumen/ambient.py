"""Ambient-light code rule."""

import math
import numbers
from dataclasses import dataclass

CODE_MIN = 0
CODE_MAX = 127

# Follower window at the output
WINDOW = (0.085, 0.86)

# Highest supply, so a reading above it cannot come from the macro
SUPPLY_MAX = 1.98

# Dark output band. The top leaves a 1.0 uA pulse at the specification's
# highest transimpedance (625 kohm) 35 mV under the window's top. The floor
# sits 23 mV above the highest dark output at 0.1 uA through the mirror over
# the corners (0.117 V), which covers three sigma of the pedestal's mismatch.
BAND = (0.14, 0.20)
BAND_CENTER = 0.5 * (BAND[0] + BAND[1])

# Largest move per dark phase, 1 uA at the typical step, so that the channel
# settles before the next pulse
STEP_LIMIT = 16

# The largest step allowed at any corner (0.07 uA) at 625 kohm. Dividing by
# the largest slope keeps a move from carrying the output out of the band on
# the far side, and the band is wider than one step, so a code inside it exists.
VOLTS_PER_CODE = 0.07e-6 * 625e3


class AmbientError(ValueError):
    """A dark-phase reading or a code that the rule refuses."""


@dataclass(frozen=True)
class Decision:
    """The next code, the move that reaches it and why.

    state is one of "in band", "above band", "below band", "clipped high",
    "clipped low" and "lowest code". out_of_range is true when the DAC is at
    its last code and the dark output still lies above the band, so the
    ambient light is more than the DAC can cancel.
    """

    code: int
    change: int
    state: str
    out_of_range: bool


def _check_voltage(dark_v, vdd):
    if isinstance(dark_v, bool) or not isinstance(dark_v, numbers.Real):
        raise AmbientError(f"dark output {dark_v!r} is not a number")
    dark_v = float(dark_v)
    if not math.isfinite(dark_v):
        raise AmbientError(f"dark output {dark_v!r} is not a finite number")
    if not 0.0 <= dark_v <= vdd:
        raise AmbientError(f"dark output {dark_v:g} V lies outside the supply, 0 to {vdd:g} V")
    return dark_v


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise AmbientError(f"code {code!r} is not an integer")
    code = int(code)
    if not CODE_MIN <= code <= CODE_MAX:
        raise AmbientError(f"code {code} lies outside {CODE_MIN} to {CODE_MAX}")
    return code


def next_code(dark_v, code, vdd=SUPPLY_MAX):
    """The DAC code for the next period, from the output at the end of the dark phase.

    The rule aims the dark output at the middle of BAND and leaves the code
    alone while the output lies inside the band. It assumes that the output
    rises by at most VOLTS_PER_CODE when the code falls by one, that the
    reading was taken after the last change had settled, and that the
    ambient light holds still from one period to the next. A reading at
    either end of the window says only on which side the output lies, so the
    rule then takes the full STEP_LIMIT that way. dark_v is in volts and vdd
    is the supply that bounds a valid reading.
    """
    if isinstance(vdd, bool) or not isinstance(vdd, numbers.Real) or not 0.0 < vdd <= SUPPLY_MAX:
        raise AmbientError(f"supply {vdd!r} is not a voltage up to {SUPPLY_MAX:g} V")
    dark_v = _check_voltage(dark_v, float(vdd))
    code = _check_code(code)

    # Pick the move
    if dark_v >= WINDOW[1]:
        state, change = "clipped high", STEP_LIMIT
    elif dark_v <= WINDOW[0]:
        state, change = "clipped low", -STEP_LIMIT
    elif BAND[0] <= dark_v <= BAND[1]:
        state, change = "in band", 0
    else:
        codes = (dark_v - BAND_CENTER) / VOLTS_PER_CODE
        change = int(math.copysign(max(1, round(abs(codes))), codes))
        change = max(-STEP_LIMIT, min(STEP_LIMIT, change))
        state = "above band" if change > 0 else "below band"

    # Stay inside the code range
    target = max(CODE_MIN, min(CODE_MAX, code + change))
    if target == CODE_MIN and change < 0 and code == CODE_MIN:
        state = "lowest code"
    out_of_range = code == CODE_MAX and dark_v > BAND[1]
    return Decision(code=target, change=target - code, state=state, out_of_range=out_of_range)
