"""Benches of the ambient-light DAC in the whole channel."""

import re
import sys
from pathlib import Path

import numpy as np

from lumen import ambient as ambient_rule
from lumen import figures, measure, poly
from lumen.bench import deck_body, mismatch_sample, run_command, solve
from lumen.sim import DC_ORDER, SimulationError, Simulator, open_top

ROOT = Path(__file__).resolve().parent.parent
BITS = 7
CODES = 1 << BITS
FULL_CODE = CODES - 1
# Servo of benches/alc.sp, whose photocurrent is SERVO_MID - SERVO_SPAN tanh((out - ref)/SERVO_VOLTS)
SERVO_MID = 3.5e-6
SERVO_SPAN = 15e-6
SERVO_VOLTS = 0.005
# Transimpedance that turns the servo's small output offset into the change
# of the mirror's current, which the DAC's current is corrected by
NOMINAL_GAIN = 500e3
VECTORS = "v(out) v(servo_ref) i(vdd) v(in) v(xrx.g)"
# The channel's own operating point, which a false root of the poly model leaves
IN_RANGE = (0.6, 1.1)
OUT_RANGE = (0.1, 0.3)
# Settings of one dc sweep of Valc_select: code 0, each bit alone and every bit
SELECTS = range(BITS + 2)


def select_code(select):
    """The code that a value of Valc_select sets, with alc_code at 0."""
    return 0 if select == 0 else FULL_CODE if select == BITS + 1 else 1 << (select - 1)


def read_sweep(path):
    """Servoed points of one sweep of Valc_select, by code: corrected photocurrent and supply current, in A."""
    data = figures.read_wrdata(path)
    selects = figures._vector(data, "v(alc_select)", path)
    if sorted(int(round(value)) for value in selects) != list(SELECTS):
        raise figures.DataError(f"{path}: the sweep misses settings of Valc_select")
    columns = [figures._vector(data, name, path) for name in ("v(out)", "v(servo_ref)", "i(vdd)", "v(in)")]
    points = {}
    for select, out, reference, supply, voltage_in in zip(selects, *columns):
        code = select_code(int(round(select)))
        if not IN_RANGE[0] <= voltage_in <= IN_RANGE[1] or not OUT_RANGE[0] <= out <= OUT_RANGE[1]:
            raise figures.DataError(f"{path}: code {code} holds in at {voltage_in:.4g} V and out at {out:.4g} V, "
                                    "not the channel's own state")
        photocurrent = SERVO_MID - SERVO_SPAN * np.tanh((out - reference) / SERVO_VOLTS)
        points[code] = (photocurrent - (out - reference) / NOMINAL_GAIN, -supply)
    return points


def run_sweeps(simulator, name):
    """Servoed points with the DAC disabled and enabled, each at code 0, each bit alone and every bit, by code."""
    lines = []
    for label, enable in (("off", False), ("on", True)):
        lines += [f"alter valc_en dc={simulator.vdd if enable else 0.0:g}",
                  f"dc valc_select 0 {BITS + 1} 1", f"wrdata {label}.dc v(alc_select) {VECTORS}"]
    body = deck_body("alc").replace("SWEEPS", "\n".join(lines)) + DC_ORDER

    def judge(folder):
        return read_sweep(folder / "off.dc"), read_sweep(folder / "on.dc")

    return solve(simulator, name, body, judge)


def transfer_figures(currents):
    """Step, DNL and monotonicity of a DAC's currents at every code, in A."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise ValueError(f"expected {CODES} finite currents")
    steps = np.diff(currents)
    lsb = (currents[-1] - currents[0]) / FULL_CODE
    if lsb <= 0.0:
        raise ValueError("the DAC's full-scale current is not above its code-0 current")
    dnl = steps / lsb - 1.0
    return {
        "fs_ua": currents[-1] * 1e6,
        "lsb_ua": lsb * 1e6,
        "step_max_ua": steps.max() * 1e6,
        "step_min_ua": steps.min() * 1e6,
        "dnl_lsb": float(np.abs(dnl).max()),
        "dnl_code": int(np.argmax(np.abs(dnl))) + 1,
        "monotonic": int(np.all(steps > 0.0)),
    }


def from_bits(zero, bits):
    """Currents at every code from the code-0 current and each bit's own added current."""
    return np.array([zero + sum(bits[bit] for bit in range(BITS) if code >> bit & 1) for code in range(CODES)])


def current_bench():
    """DAC current into in at every code, its enable and its standing current, through the whole channel.

    Each point of the whole channel costs about 8 s, so the bench takes code
    0, each bit alone and full code, in one sweep that continues from point
    to point, and builds every other code from the bit currents. Full code
    checks that superposition.
    The DAC's own configuration and the alc_dnl bench sweep every code.
    """
    simulator = Simulator.from_environment()
    print("servoed channel at code 0, each bit alone and full code, DAC disabled and enabled", file=sys.stderr)
    off, on = run_sweeps(simulator, "alc_current")
    missing = [code for code in [0, FULL_CODE] + [1 << bit for bit in range(BITS)] if code not in on]
    if missing or FULL_CODE not in off or 0 not in off:
        raise figures.DataError(f"no servoed point at codes {missing}")

    # Current that the DAC adds to in against the disabled DAC
    def added(code):
        return on[code][0] - off[0][0]

    zero = added(0)
    bits = [added(1 << bit) - zero for bit in range(BITS)]
    currents = from_bits(zero, bits)
    results = transfer_figures(currents)

    # Standing current beyond what the DAC delivers, at code 0 and full code
    def standing(code):
        return on[code][1] - off[0][1] - added(code)

    results.update({
        "code0_na": abs(zero) * 1e9,
        "off_na": abs(off[FULL_CODE][0] - off[0][0]) * 1e9,
        "standing_code0_ua": standing(0) * 1e6,
        "standing_full_ua": standing(FULL_CODE) * 1e6,
        "superposition_na": abs(added(FULL_CODE) - currents[FULL_CODE]) * 1e9,
    })
    return results


def dnl_bench():
    """DAC current at every code on the channel's bias, with in held at 0.84 V by a source of its own.

    The run without mismatch sweeps every code, and also each bit alone, to
    print how far the codes built from the bit currents lie from the swept
    ones. A mismatch sample takes only code 0, each bit alone and full code,
    and builds every other code from the bit currents.
    """
    simulator = Simulator.from_environment()
    sample = mismatch_sample()
    vdd = simulator.vdd
    lines = [f"alter valc_en dc={vdd:g}", f"dc valc_select 0 {BITS + 1} 1", "wrdata alc_bits.dc v(alc_select) i(vin)"]
    if not sample:
        lines += [f"dc valc_code 0 {FULL_CODE} 1", "wrdata alc_codes.dc v(alc_code_v) i(vin)"]
    lines += ["alter valc_en dc=0", f"dc valc_code 0 {FULL_CODE} {FULL_CODE}", "wrdata alc_off.dc v(alc_code_v) i(vin)"]
    body = deck_body("alc_dnl").replace("SWEEPS", "\n".join(lines)) + DC_ORDER

    def table(folder, name, scale, expected):
        path = folder / f"{name}.dc"
        data = figures.read_wrdata(path)
        keys = np.rint(figures._vector(data, scale, path)).astype(int)
        if sorted(keys) != list(expected):
            raise figures.DataError(f"{path}: the sweep misses settings")
        return dict(zip(keys, figures._vector(data, "i(vin)", path)))

    def judge(folder):
        tables = {"bits": table(folder, "alc_bits", "v(alc_select)", SELECTS),
                  "off": table(folder, "alc_off", "v(alc_code_v)", (0, FULL_CODE))}
        if not sample:
            tables["codes"] = table(folder, "alc_codes", "v(alc_code_v)", range(CODES))
        return tables

    tables = solve(simulator, "alc_dnl", body, judge)
    off = tables["off"]

    # Current into in against the disabled DAC, which delivers exactly off[0]
    bits = {select_code(select): value - off[0] for select, value in tables["bits"].items()}
    built = from_bits(bits[0], [bits[1 << bit] - bits[0] for bit in range(BITS)])
    currents = built if sample else np.array([tables["codes"][code] - off[0] for code in range(CODES)])
    results = transfer_figures(currents)
    results.update({
        "code0_na": abs(currents[0]) * 1e9,
        "off_na": max(abs(off[0]), abs(off[FULL_CODE])) * 1e9,
        "superposition_na": float(np.abs(built - currents).max()) * 1e9,
    })
    if not sample:
        path = simulator.folder / "alc_codes.csv"
        path.write_text("code,current_ua\n" + "".join(f"{code},{value * 1e6:.6f}\n"
                                                      for code, value in enumerate(currents)))
        print(f"code table in {path}", file=sys.stderr)
    return results


# Photodiode's base current, under any ambient light, and the LED pulse
BASE_CURRENT = 0.1e-6
PULSE_CURRENT = 1.0e-6
WINDOW_AMBIENTS = (0.0, 2e-6, 4e-6)
# Dark phases that the host may take from its start
PHASE_LIMIT = 12
# Output of a typical channel with no current through the mirror
TYPICAL_OFFSET = 0.06


def window_point(simulator, dark, code, currents):
    """Dark and pulse outputs of the whole channel with the DAC enabled at a code, in V."""
    body = deck_body("alc_window") + DC_ORDER
    body = re.sub(r"^\.param alc_en=1 alc_code=0$", f".param alc_en=1 alc_code={code}", body, count=1, flags=re.M)
    body = body.replace("$&pulse_value $&dark_value", f"{dark + PULSE_CURRENT:.6g} {dark:.6g}")
    # Start the search from the channel's state at the residual that the DAC's own current leaves
    guess = min(max(dark - currents[code], BASE_CURRENT), 1.2e-6)
    body = re.sub(r"iin=0.1u dark=0.1u", f"iin={guess:.6g} dark={dark:.6g}", body, count=1)

    def judge(folder):
        path = folder / "alc_window.dc"
        data = figures.read_wrdata(path)
        voltage_in = figures._vector(data, "v(in)", path)
        out = figures._vector(data, "v(out)", path)
        sweep = next((data[name] for name in ("i-sweep", "v-sweep") if name in data), None)
        if len(out) < 2 or sweep is None or abs(sweep[0] - sweep[-1] - PULSE_CURRENT) > 1e-12:
            raise figures.DataError(f"{path}: expected the pulse point first and the dark point last")
        for index in range(len(out)):
            figures.check_state(data, path, index)
        return float(out[-1]), float(out[0])

    return solve(simulator, f"alc_window_{dark * 1e9:.0f}nA_code{code}", body, judge)


def dac_currents(simulator):
    """The DAC's current at every code on the channel's bias, built from its bit currents, in A."""
    lines = [f"alter valc_en dc={simulator.vdd:g}", f"dc valc_select 0 {BITS + 1} 1",
             "wrdata alc_bits.dc v(alc_select) i(vin)", "alter valc_en dc=0", "op", "wrdata alc_off.dc i(vin)"]
    body = deck_body("alc_dnl").replace("SWEEPS", "\n".join(lines)) + DC_ORDER

    def judge(folder):
        path = folder / "alc_bits.dc"
        data = figures.read_wrdata(path)
        selects = np.rint(figures._vector(data, "v(alc_select)", path)).astype(int)
        if sorted(selects) != list(SELECTS):
            raise figures.DataError(f"{path}: the sweep misses settings")
        off = figures._vector(figures.read_wrdata(folder / "alc_off.dc"), "i(vin)", folder / "alc_off.dc")[-1]
        bits = {select_code(s): value - off for s, value in zip(selects, figures._vector(data, "i(vin)", path))}
        return from_bits(bits[0], [bits[1 << bit] - bits[0] for bit in range(BITS)])

    return solve(simulator, "alc_bits", body, judge)


def start_code(currents, dark):
    """The code whose current leaves the residual that puts a typical channel at the middle of the host's band."""
    residual = (ambient_rule.BAND_CENTER - TYPICAL_OFFSET) / NOMINAL_GAIN
    return int(np.argmin(np.abs(dark - currents - residual)))


def cancel(simulator, ambient, currents):
    """Code that the host rule settles on for an ambient current, with its dark and pulse outputs.

    The host's search from code 0 takes up to a dozen dark phases of about a
    minute each on the whole channel, and the long pulse record follows it on
    the model. The bench starts from the code that the DAC's own currents
    predict and lets the rule move on from there until it holds the code.
    """
    dark = BASE_CURRENT + ambient
    code = start_code(currents, dark)
    for phase in range(PHASE_LIMIT):
        dark_v, pulse_v = window_point(simulator, dark, code, currents)
        decision = ambient_rule.next_code(dark_v, code, simulator.vdd)
        print(f"ambient {ambient * 1e6:g} uA, phase {phase}: code {code}, dark {dark_v:.4f} V, "
              f"pulse {pulse_v:.4f} V, {decision.state}", file=sys.stderr)
        if decision.change == 0:
            return code, dark_v, pulse_v, phase + 1, decision
        code = decision.code
    raise SimulationError(f"the host rule did not settle on a code for {ambient * 1e6:g} uA in {PHASE_LIMIT} phases")


def window_bench():
    """Output window and pulse gain with ambient light cancelled by the host rule, on the whole channel."""
    simulator = Simulator.from_environment()
    currents = dac_currents(simulator)
    results, gains = {}, {}
    for ambient in WINDOW_AMBIENTS:
        code, dark_v, pulse_v, phases, decision = cancel(simulator, ambient, currents)
        tag = f"{ambient * 1e6:g}ua"
        if decision.out_of_range:
            raise SimulationError(f"the host rule calls {ambient * 1e6:g} uA out of range")
        gains[ambient] = (pulse_v - dark_v) / PULSE_CURRENT
        results.update({
            f"code_{tag}": code,
            f"phases_{tag}": phases,
            f"dark_{tag}_v": dark_v,
            f"pulse_{tag}_v": pulse_v,
            f"gain_{tag}_kohm": gains[ambient] / 1e3,
        })
    darks = [results[f"dark_{ambient * 1e6:g}ua_v"] for ambient in WINDOW_AMBIENTS]
    pulses = [results[f"pulse_{ambient * 1e6:g}ua_v"] for ambient in WINDOW_AMBIENTS]
    results.update({
        "out_low_margin_v": min(darks) - ambient_rule.WINDOW[0],
        "out_high_margin_v": ambient_rule.WINDOW[1] - max(pulses),
        "gain_change_pct": 100.0 * abs(gains[WINDOW_AMBIENTS[-1]] / gains[0.0] - 1.0),
    })
    return results


# Residual through the mirror in the noise runs, as in the noise bench
NOISE_RESIDUAL = 1e-6
SHOT_CHARGE = 1.602176634e-19


def full_scale(simulator):
    """The DAC's full-scale current on the channel's bias, with in held at 0.84 V, in A."""
    lines = [f"alter valc_en dc={simulator.vdd:g}", f"dc valc_code {FULL_CODE} {FULL_CODE} 1",
             "wrdata alc_full.dc i(vin)", "alter valc_en dc=0", "op", "wrdata alc_off.dc i(vin)"]
    body = deck_body("alc_dnl").replace("SWEEPS", "\n".join(lines)) + DC_ORDER

    def judge(folder):
        values = []
        for name in ("alc_full", "alc_off"):
            path = folder / f"{name}.dc"
            data = figures.read_wrdata(path)
            values.append(figures._vector(data, "i(vin)", path))
        return float(values[0][-1] - values[1][-1])

    return solve(simulator, "alc_full_scale", body, judge)


def noise_run(simulator, name, code, current):
    """Input-referred noise figures of the channel with the DAC enabled at a code and the photodiode at a current."""
    pairs = poly.channel_pairs()
    elements, values = poly.deck_parts(pairs)
    body = deck_body("noise").replace("POLY_ELEMENTS", elements).replace("POLY_VALUES", values)
    body = re.sub(r"^\.param code=8 test=0 iin=1u$", f".param code=8 test=0 iin={current:.6g}", body,
                  count=1, flags=re.M)
    body = re.sub(r"^(\.include \S*benches/harness\.inc)$", rf"\1\n.param alc_en=1 alc_code={code}", body,
                  count=1, flags=re.M)
    if f"alc_code={code}" not in body or f"iin={current:.6g}" not in body:
        raise SimulationError("the noise deck has no parameter line or harness include to set")
    return solve(simulator, name, body, lambda folder: figures.noise(folder, pairs))


def noise_bench():
    """The DAC's share of the input noise at full code, and the channel's noise with the DAC enabled at code 0.

    A flat extraction of the macro keeps no block names on its devices, so
    the DAC's share is taken as the difference in power between the two
    runs, both with 1 uA through the mirror. At code 0 every switch is open
    and the DAC's own devices reach in through nothing but the cascodes'
    leakage, 0.1 pA on the schematic.
    """
    simulator = Simulator.from_environment()
    full = full_scale(simulator)
    print(f"full scale {full * 1e6:.4f} uA; noise at full code with the photodiode at {full * 1e6 + 1:.4f} uA",
          file=sys.stderr)
    at_full = noise_run(simulator, "alc_noise_full", FULL_CODE, full + NOISE_RESIDUAL)
    print("noise at code 0 with the photodiode at 1 uA", file=sys.stderr)
    at_zero = noise_run(simulator, "alc_noise_zero", 0, NOISE_RESIDUAL)
    band = figures.NOISE_BAND[1] - figures.NOISE_BAND[0]
    shot = np.sqrt(2.0 * SHOT_CHARGE * full * band)
    power = at_full["in_rms_pa"] ** 2 - at_zero["in_rms_pa"] ** 2
    if power <= 0.0:
        raise figures.DataError("the channel's noise at full code is not above its noise at code 0")
    dac = float(np.sqrt(power))
    return {
        "full_scale_ua": full * 1e6,
        "dac_full_pa": dac,
        "shot_full_pa": shot * 1e12,
        "dac_shot_ratio": dac / (shot * 1e12),
        "total_full_pa": at_full["in_rms_pa"],
        "total_code0_pa": at_zero["in_rms_pa"],
    }


# Code change of the settling bench, as the model's, and the residual left
# through the mirror at the new code
SETTLE_CODES = (111, 127)
SETTLE_RESIDUAL = 0.2e-6
SETTLE_AT = 5e-6


def settle_run(simulator, name, start, stop, photo):
    """Time, output and in of the whole channel over a code change from start to stop, in s and V."""
    body = deck_body("alc_settle")
    line = f".param alc_en=1 alc_code={start} alc_change={stop - start} photo={photo:.6g}"
    body, count = re.subn(r"^\.param alc_en=1 alc_code=111 alc_change=16 photo=5u$", line, body, flags=re.M)
    if count != 1:
        raise SimulationError("the settling deck has no parameter line to set")

    def judge(folder):
        path = folder / "alc_settle.tran"
        data = figures.read_wrdata(path)
        figures.check_state(data, path)
        return (figures._vector(data, "time", path), figures._vector(data, "v(out)", path),
                figures._vector(data, "v(in)", path))

    return solve(simulator, name, body, judge)


def settle_figures(time, out, direction):
    """Settling time after the change, and the output's worst distance outside the window once settled."""
    settle = measure.settling_time(time, out, SETTLE_AT, direction)
    after = out[time >= SETTLE_AT + settle]
    excursion = max(ambient_rule.WINDOW[0] - float(after.min()), float(after.max()) - ambient_rule.WINDOW[1], 0.0)
    return settle, excursion


def settle_bench():
    """Output of the whole channel after a 16-code change of the DAC, both ways, with the ambient it cancels."""
    simulator = Simulator.from_environment()
    full = full_scale(simulator)
    low, high = SETTLE_CODES
    photo = full + SETTLE_RESIDUAL
    results = {}
    for direction, start, stop in (("fall", low, high), ("rise", high, low)):
        print(f"code {start} to {stop} with the photodiode at {photo * 1e6:.4f} uA", file=sys.stderr)
        time, out, voltage_in = settle_run(simulator, f"alc_settle_{direction}", start, stop, photo)
        settle, excursion = settle_figures(time, out, direction)
        before = out[time < SETTLE_AT]
        results.update({
            f"{direction}_settle_us": settle * 1e6,
            f"{direction}_excursion_v": excursion,
            f"{direction}_step_v": float(out[-1] - before[-1]),
            f"{direction}_in_swing_mv": float(np.ptp(voltage_in[time >= SETTLE_AT])) * 1e3,
            f"{direction}_floor_margin_v": float(out.min()) - ambient_rule.WINDOW[0],
        })
    results["settle_us"] = max(results["fall_settle_us"], results["rise_settle_us"])
    results["excursion_v"] = max(results["fall_excursion_v"], results["rise_excursion_v"])
    return results


def loop_bench():
    """FVF loop gain with the DAC at full code and the ambient light that it cancels."""
    simulator = Simulator.from_environment()
    full = full_scale(simulator)
    print(f"full scale {full * 1e6:.4f} uA, the ambient of the loop run", file=sys.stderr)
    text = simulator.cells().read_text()
    if not simulator.defines_top:
        text = (ROOT / "spice" / "rx.spice").read_text()
    body = deck_body("fvf_loop")
    body, count = re.subn(r"^(\.include \S*benches/open_channel\.inc)$",
                          rf"\1\n.param alc_en=1 alc_code={FULL_CODE}\nIambient in 0 dc {full:.6g}", body, flags=re.M)
    if count != 1:
        raise SimulationError("the loop deck has no channel include to follow")
    results = solve(simulator, "alc_fvf_loop", open_top(text) + body, figures.BENCHES["fvf_loop"])
    results["ambient_ua"] = full * 1e6
    return results


BENCHES = {"current": current_bench, "loop": loop_bench, "dnl": dnl_bench, "window": window_bench, "noise": noise_bench,
           "settle": settle_bench}


def main(argv=None):
    return run_command(BENCHES, "alc", sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
