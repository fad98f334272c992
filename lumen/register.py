"""Trim register bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lumen import figures, trim
from lumen.sim import SimulationError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_reg.sv"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COMPILE_TIMEOUT_S = 60

# ngspice runs on with the register's outputs at 0 when d_cosim, the Icarus
# shim or the .vvp fails to load, and says so only in its log
LOAD_FAILURE = re.compile(r"fail|unable|cannot", re.IGNORECASE)

# Code 11 arrives as 13 when the register reverses its bit order
CODE = 11
BITS = 4

# DAC code 10 (0001010) arrives as 40 with its bits reversed, and as 20, 5
# or 69 with its field one place off in the word. At 0.07 uA a step it
# takes at most 0.7 uA of the photodiode's 1 uA.
ALC_CODE = 10
ALC_BITS = 7

# Tester timing in s, clock at 10 MHz
PERIOD = 100e-9
EDGE = 3e-9

# rst_n idles high and pulses low, because the register starts unknown and
# Icarus resets it only on a falling edge of rst_n. Each write is (time,
# trim code, test, DAC code, DAC enable).
RESET = (0.2e-6, 0.7e-6)
WRITES = (
    (10e-6, CODE, 1, 0, 0),
    (130e-6, CODE, 0, 0, 0),
    (200e-6, CODE, 0, ALC_CODE, 1),
    (210e-6, CODE, 0, ALC_CODE, 0),
)
RAMP = (60e-6, 80e-6)
RELEASE = 135e-6
END = 220e-6

# Pad force in V
V_LOW = trim.V_LOW
V_HIGH = trim.V_HIGH

# Settled windows in s, each ending at the next tester step
BEFORE = (8e-6, 10e-6)
LOW = (55e-6, 60e-6)
HIGH = (125e-6, 130e-6)
AFTER = (195e-6, 200e-6)
ENABLED = (205e-6, 210e-6)
DISABLED = (215e-6, 220e-6)
WINDOWS = (BEFORE, LOW, HIGH, AFTER, ENABLED, DISABLED)

# Register pins of the channel
TRIM_PINS = tuple(f"t{bit}" for bit in range(BITS))
ALC_PINS = tuple(f"a{bit}" for bit in range(ALC_BITS))
PINS = TRIM_PINS + ("test", "alc_en") + ALC_PINS

# The output moves by about 1 mV between normal mode before and after the
# test mode, because the code changes from 8 to 11
LOAD_MATCH_V = 0.005


def shift_order(code, test, alc=0, alc_en=0):
    """Serial bits of the word {alc_en, alc[6:0], test, trim[3:0]}, alc_en first and t0 last."""
    if not (0 <= code < 2 ** BITS and 0 <= alc < 2 ** ALC_BITS and test in (0, 1) and alc_en in (0, 1)):
        raise ValueError(f"no register word for code {code}, test {test}, DAC code {alc} and enable {alc_en}")
    return ([alc_en] + [(alc >> bit) & 1 for bit in reversed(range(ALC_BITS))] + [test]
            + [(code >> bit) & 1 for bit in reversed(range(BITS))])


def _steps(changes, initial):
    """PWL points of a tester pin from its (time, level) changes, with EDGE ramps."""
    points = [(0.0, initial)]
    level = initial
    for time, new in sorted(changes):
        if new == level:
            continue
        if time < points[-1][0] + EDGE:
            raise ValueError(f"tester change at {time:g} s overlaps the edge before it")
        points += [(time, level), (time + EDGE, new)]
        level = new
    return points


def program():
    """Tester pins as PWL points, logic levels in units of the supply.

    A write is fourteen clock cycles that idle low. sdi moves at each falling
    edge and half a period before the first rising edge, latch rises after
    the thirteenth rising edge and falls after the fourteenth, which copies
    the word.
    """
    clock, data, latch = [], [], []
    for start, *word in WRITES:
        bits = shift_order(*word)
        for index, bit in enumerate(bits):
            data.append((start + index * PERIOD, bit))
        data.append((start + len(bits) * PERIOD, 0))
        latch += [(start + len(bits) * PERIOD, 1), (start + (len(bits) + 1) * PERIOD, 0)]
        for cycle in range(len(bits) + 1):
            clock += [(start + (cycle + 0.5) * PERIOD, 1), (start + (cycle + 1) * PERIOD, 0)]
    return {
        "clk": _steps(clock, 0),
        "rst": _steps([(RESET[0], 0), (RESET[1], 1)], 1),
        "sdi": _steps(data, 0),
        "latch": _steps(latch, 0),
    }


def _pwl(name, node, points, logic):
    values = [("{vdd}" if level else "0") if logic else f"{level:g}" for _, level in points]
    pairs = [f"{time:.9g} {value}" for (time, _), value in zip(points, values)]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[first:first + 8]))
    lines[-1] += ")"
    return "\n".join(lines)


def tester():
    """SPICE sources of the tester: logic pins, pad force and pad relay."""
    pins = program()
    force = [(0.0, V_LOW), (RAMP[0], V_LOW), (RAMP[1], V_HIGH)]
    relay = _steps([(RELEASE, 0)], 1)
    return "\n".join([
        _pwl("Vclk", "clkd", pins["clk"], True),
        _pwl("Vrst", "rstd", pins["rst"], True),
        _pwl("Vsdi", "sdid", pins["sdi"], True),
        _pwl("Vlatch", "latchd", pins["latch"], True),
        _pwl("Vforce", "forced", force, False),
        _pwl("Vrelay", "relay", relay, False),
    ])


def compile_rtl(folder):
    """Compile the register for Icarus into folder and return the .vvp path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "trim_reg.vvp"
    print(f"compiling {RTL.name} with Icarus into {folder}", file=sys.stderr)
    try:
        completed = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(RTL)],
                                   capture_output=True, text=True, timeout=COMPILE_TIMEOUT_S)
    except FileNotFoundError:
        raise SimulationError("iverilog is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"iverilog ran past {COMPILE_TIMEOUT_S} s") from None
    if completed.returncode != 0 or not target.is_file():
        raise SimulationError(f"iverilog failed on {RTL}: {completed.stderr.strip()}")
    return target


def deck(body, vvp):
    """The register deck body with the kit's cells, the compiled register and the tester."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells = Path(pdk_root) / KIT_CELLS
    if not cells.is_file():
        raise SimulationError(f"no kit cell netlist at {cells}")
    for placeholder in ("$PDK_ROOT", "REGISTER_VVP", "TESTER"):
        if body.count(placeholder) != 1:
            raise SimulationError(f"register deck holds {placeholder} {body.count(placeholder)} times, expected once")
    return body.replace("$PDK_ROOT", pdk_root).replace("REGISTER_VVP", str(vvp)).replace("TESTER", tester())


# Figures

def check_log(path):
    """Refuse a run whose log shows that the register never ran."""
    path = Path(path)
    if not path.is_file():
        raise figures.DataError(f"{path}: no ngspice log")
    for line in path.read_text().splitlines():
        if LOAD_FAILURE.search(line):
            raise figures.DataError(f"{path}: the register did not load: {line.strip()}")


def _mean(time, values, window, path):
    """Time average over a window, because the time step is adaptive."""
    start, end = window
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise figures.DataError(f"{path}: too few samples between {start:g} and {end:g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def read_pins(data, window, path):
    """Logic level of each register pin of the channel, against half the supply."""
    time = figures._vector(data, "time", path)
    half = _mean(time, figures._vector(data, "v(vdd)", path), window, path) / 2.0
    return {pin: int(_mean(time, figures._vector(data, f"v({pin})", path), window, path) > half) for pin in PINS}


def pin_code(levels, pins):
    """Code on a group of pins, least significant pin first."""
    return sum(levels[pin] << bit for bit, pin in enumerate(pins))


def register(folder):
    """Figures of the record register.tran in folder."""
    path = Path(folder) / "register.tran"
    data = figures.read_wrdata(path)
    time = figures._vector(data, "time", path)
    if time[-1] < END * (1.0 - 1e-9):
        raise figures.DataError(f"{path}: record stops at {time[-1]:g} s, before {END:g} s")

    # Refuse a false root of the poly resistor at the end of every window
    for window in WINDOWS:
        figures.check_state(data, path, int(np.searchsorted(time, window[1], side="right")) - 1)

    test_levels = read_pins(data, LOW, path)
    normal_levels = read_pins(data, AFTER, path)
    enabled_levels = read_pins(data, ENABLED, path)
    disabled_levels = read_pins(data, DISABLED, path)
    code_test = pin_code(test_levels, TRIM_PINS)
    code_normal = pin_code(normal_levels, TRIM_PINS)
    test_high = test_levels["test"]
    test_after = normal_levels["test"]
    current = figures._vector(data, "i(vforce)", path)
    out = figures._vector(data, "v(out)", path)
    ipad_low = _mean(time, current, LOW, path)
    ipad_high = _mean(time, current, HIGH, path)
    out_before = _mean(time, out, BEFORE, path)
    out_after = _mean(time, out, AFTER, path)

    # The DAC stays off at code 0 through the test mode, then takes its code
    # with the enable high and keeps it with the enable low
    alc_written = {LOW: 0, AFTER: 0, ENABLED: ALC_CODE, DISABLED: ALC_CODE}
    alc_levels = {LOW: test_levels, AFTER: normal_levels, ENABLED: enabled_levels, DISABLED: disabled_levels}
    alc_arrived = {window: pin_code(alc_levels[window], ALC_PINS) for window in alc_written}
    alc_code_error = max(abs(alc_arrived[window] - alc_written[window]) for window in alc_written)
    alc_enabled = int(enabled_levels["alc_en"] == 1)
    alc_disabled = int(disabled_levels["alc_en"] == 0)

    # In test mode the load is off, so the mirror's whole current leaves
    # through the pad at both voltages. After it the load holds out again.
    band = trim.IPAD_RANGE
    entered = int(test_high == 1 and all(band[0] <= value <= band[1] for value in (ipad_low, ipad_high)))
    left = int(test_after == 0 and abs(out_after - out_before) <= LOAD_MATCH_V)
    result = {
        "code_written": CODE,
        "code_arrived": code_test,
        "code_arrived_normal": code_normal,
        "code_error": max(abs(code_test - CODE), abs(code_normal - CODE)),
        "test_entered": entered,
        "test_left": left,
        "mode_error": (1 - entered) + (1 - left),
        "ipad_low_ua": ipad_low * 1e6,
        "ipad_high_ua": ipad_high * 1e6,
        "out_before_v": out_before,
        "out_after_v": out_after,
        "alc_code_written": ALC_CODE,
        "alc_code_arrived": alc_arrived[ENABLED],
        "alc_code_arrived_disabled": alc_arrived[DISABLED],
        "alc_code_error": alc_code_error,
        "alc_enabled": alc_enabled,
        "alc_disabled": alc_disabled,
        "alc_enable_error": (1 - alc_enabled) + (1 - alc_disabled),
    }

    # The change is a share of the current at 0.1 V, which is only there in test mode
    if entered:
        result["pad_change_pct"] = (ipad_high - ipad_low) / ipad_low * 100.0
    return result


def judge(folder):
    """Figures of a register run, refused when its log shows a load failure."""
    check_log(Path(folder) / "run.log")
    return register(folder)
