"""Block benches that set the model's parameters."""

import re
import sys

import numpy as np

from lumen import figures, model, poly, trim
from lumen.sim import ROOT, SimulationError, _sweep_body, checked_sweep

LOOP_RANGE = (100.0, 2e6)

# Bounds of a block's own operating point. The poly resistor's false roots
# lie hundreds of volts or decades away, so loose bounds are enough.
LOAD_RANGE = (300e3, 800e3)
IN_RANGE = (0.6, 1.1)
OUTPUT_CURRENT_RANGE = trim.IPAD_RANGE
FOLLOWER_OFFSET = 0.005

# Gate sweep of M1 below its state, far enough for the largest ambient light
# with the DAC off, and the input edges of the slew run
GATE_SPAN = 0.45

# Photocurrent of the slew run above its 1 uA: up to 2.1 uA, down to 0.1 uA
# and up again, with 100 ns edges, and the falling and rising 2 uA edges
SLEW_RUN = ((0.0, 20e-6, 20.1e-6, 60e-6, 60.1e-6, 110e-6, 110.1e-6, 150e-6),
            (0.0, 0.0, 1.1e-6, 1.1e-6, -0.9e-6, -0.9e-6, 1.1e-6, 1.1e-6))
SLEW_EDGES = (SLEW_RUN[0][3], SLEW_RUN[0][5])

# Start of the DAC's output sweep, below the lowest v(in) at any corner, and
# the blocks of its deck on the deck's nets
ALC_SWEEP_FROM = 0.6
ALC_DECK = (("Xbias", "bias", ("vdd", "0", "pb", "pc", "nb", "nc", "vf", "vfr")),
            ("Xdut", "alc", ("vdd", "0", "in", "en", "a0", "a1", "a2", "a3", "a4", "a5", "a6", "pb")))

# Code change of the DAC's transient as benches/model_alc.sp sets it, at 5 us,
# with a 10 ns edge and 100 us at each code
ALC_CHANGE_AT = 5e-6
ALC_CHANGE_EDGE = 10e-9
ALC_CHANGE_HOLD = 100e-6
# Interval edges of the model's table, every 25 ns for 2 us and every 250 ns after
ALC_CHANGE_TIME = tuple(float(value) for value in np.round(np.concatenate(
    [np.arange(0.0, 2e-6, 25e-9), np.arange(2e-6, ALC_CHANGE_HOLD + 1e-9, 250e-9)]), 12))


def block_problem(name, values):
    """Reason why a block bench's operating point is not the block's own state, or None."""
    if name == "load":
        rl = values["rl"]
        if not LOAD_RANGE[0] <= rl <= LOAD_RANGE[1]:
            return f"load reads {rl:.4g} ohm, outside {LOAD_RANGE[0]:g} to {LOAD_RANGE[1]:g}"
    elif name == "input stage":
        in_node, out_i, rl = values["in"], values["out_i"], values["rl"]
        if not IN_RANGE[0] <= in_node <= IN_RANGE[1]:
            return f"in at {in_node:.4g} V lies outside {IN_RANGE[0]:g} to {IN_RANGE[1]:g} V"
        current = out_i / rl
        if not OUTPUT_CURRENT_RANGE[0] <= current <= OUTPUT_CURRENT_RANGE[1]:
            return f"out_i at {out_i:.4g} V gives {current * 1e6:.4g} uA in the load at 1 uA of input"
    elif name == "follower":
        offset = values["out"] - values["inp"]
        if abs(offset) > FOLLOWER_OFFSET:
            return f"follower output sits {offset * 1e3:.3g} mV from its input"
    else:
        raise ValueError(f"no state check for block {name!r}")
    return None


def _check(name, **values):
    problem = block_problem(name, values)
    if problem is not None:
        raise SimulationError(f"{name} block: false operating point: {problem}")


def deck(name, values):
    """A block deck of benches/ with its @name@ fields filled in."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    lines = [line for line in text.splitlines()[1:] if line.strip() != ".end"]
    body = "\n".join(lines)
    for key, value in values.items():
        body = body.replace(f"@{key}@", f"{value:.9g}" if isinstance(value, float) else str(value))
    left = re.findall(r"@\w+@", body)
    if left:
        raise SimulationError(f"{name}: fields {sorted(set(left))} were not filled in")
    return body


def _sweep_points(offset):
    """Block sweep over the pad range, shifted by the channel's offset from the pad."""
    return {
        "from": trim.V_LOW + offset,
        "to": trim.V_HIGH + offset + 0.001,
        "step": float(np.round(trim.SWEEP[1] - trim.SWEEP[0], 6)),
    }


def characterise(simulator, code, report=None):
    """Run every block bench at the simulator's corner and return the model's parameters.

    The mirror and the array are held at the channel's own node voltages in
    test mode at v_ref and the given code. The other blocks run in normal
    mode at 1 uA, and the DAC at full code and over a code change up and
    back. report, a dict, receives how far
    the model's large-signal loop lies from the input stage's own run of the
    same input edges.
    """
    vdd = simulator.vdd
    state = _state(simulator, code)

    # Keep each supply and temperature in its own folders, because the model
    # bench characterises the part at the corner and at the trim conditions
    conditions = f"{vdd:g}V_{simulator.temp:g}C"
    x = np.array(trim.SWEEP) - trim.V_REF

    # Mirror with g and in held, output over the pad range
    print("mirror block", file=sys.stderr)
    values = {"vg": state["xrx.g"], "vin": state["in"], "vout": state["xrx.out_i"],
              "vg_low": state["xrx.g"] - 0.001, "vg_high": state["xrx.g"] + 0.0015,
              "law_from": state["xrx.g"] - GATE_SPAN, "law_to": vdd + 0.001}
    values.update(_sweep_points(state["xrx.out_i"] - trim.V_REF))
    outputs = simulator.run(f"model_mirror_{conditions}", deck("model_mirror", values),
                            ["mirror_output.dc", "mirror_gain.dc", "mirror_law.dc"], sweep_tolerance=True)
    i2 = outputs["mirror_output.dc"]["i(vout)"]
    _check_points(i2, x, "mirror")
    _, go2, go2_bend = model.fit_quadratic(x, i2)
    gain = model.current_gain(outputs["mirror_gain.dc"]["i(vout)"], outputs["mirror_gain.dc"]["i(vin)"])
    mirror_gate, mirror_current = _mirror_law(outputs["mirror_law.dc"], state["xrx.g"], vdd)

    # Array with in and vr held, out over the pad range at every code
    print("trim array block, 16 codes", file=sys.stderr)
    values = {"vr": state["xrx.vr"], "vin": state["in"], "vout": state["out"],
              "vr_low": state["xrx.vr"] - 0.001, "vr_high": state["xrx.vr"] + 0.0015}
    values.update(_sweep_points(state["out"] - trim.V_REF))
    outputs = simulator.run(f"model_array_{conditions}", deck("model_array", values),
                            [f"array_{kind}{code_}" for kind in ("code", "rail") for code_ in trim.CODES],
                            sweep_tolerance=True)
    inject_ref, gm, gm_bend, rail_conductance = [], [], [], []
    for code_ in trim.CODES:
        data = outputs[f"array_code{code_}"]
        _check_points(data["i(vin)"], x, f"array code {code_}")
        ratio = np.polyfit(_scale(data), data["v(xdut.sense)"], 1)[0]
        if abs(ratio / figures.SENSE_RATIO - 1.0) > 0.02:
            raise SimulationError(f"array code {code_}: sense follows out by {ratio:.4f}, "
                                  f"not the divider's {figures.SENSE_RATIO:.4f}")
        value, slope, bend = model.fit_quadratic(x, data["i(vin)"])
        inject_ref.append(value)
        gm.append(slope / figures.SENSE_RATIO)
        gm_bend.append(bend / figures.SENSE_RATIO)
        rail = outputs[f"array_rail{code_}"]
        rail_conductance.append(float((rail["i(vin)"][-1] - rail["i(vin)"][0]) / (_scale(rail)[-1] - _scale(rail)[0])))

    # Load at the normal-mode output for 1 uA
    print("load block", file=sys.stderr)
    vout_normal = 0.06 + 0.5e6 * trim.I_INPUT
    outputs = simulator.run(f"model_load_{conditions}", deck("model_load", {"vout": vout_normal}), ["load.op"])
    rl = -float(outputs["load.op"]["v(top)"][0] / outputs["load.op"]["i(vtop)"][0])
    _check("load", rl=rl)

    # Input stage with the mirror and load, response and noise
    print("input stage response and noise", file=sys.stderr)
    rail = inject_ref[code]
    values = {"rail": rail, "rail_low": rail - 5e-9, "rail_high": rail + 5.001e-9,
              "slew_pwl": " ".join(f"{time:.9g} {current:.9g}" for time, current in zip(*SLEW_RUN)),
              "slew_end": SLEW_RUN[0][-1]}
    outputs = simulator.run(f"model_fvf_{conditions}", deck("model_fvf", values),
                            ["fvf.op", "fvf_rail.dc", "fvf_response.ac", "fvf_noise.spec", "fvf_slew.tran"],
                            sweep_tolerance=False)
    op = outputs["fvf.op"]
    _check("input stage", **{"in": float(op["v(in)"][0]), "out_i": float(op["v(out_i)"][0]), "rl": rl})
    data = outputs["fvf_rail.dc"]
    rail_resistance = -float((data["v(vr)"][-1] - data["v(vr)"][0]) / (_scale(data)[-1] - _scale(data)[0]))
    response = outputs["fvf_response.ac"]
    band = (response["frequency"] >= LOOP_RANGE[0]) & (response["frequency"] <= LOOP_RANGE[1])
    loop_f0, loop_q, loop_pole_f = model.fit_pole_pair(response["frequency"][band], response["v(out_i)"][band])

    # Split the response at g, whose sign is M1's, for the large-signal loop
    gate = -np.asarray(response["v(g)"])
    gate_f0, gate_q = model.fit_pair(response["frequency"][band], gate[band])
    chain = np.asarray(response["v(out_i)"]) / gate
    chain_f0, chain_q, chain_pole_f = model.fit_pole_pair(response["frequency"][band], chain[band])
    spectrum = outputs["fvf_noise.spec"]
    noise_white, noise_flicker = model.fit_noise(spectrum["frequency"], np.abs(spectrum["inoise_spectrum"]))
    slew = outputs["fvf_slew.tran"]
    time, gate = np.asarray(slew["time"]), np.asarray(slew["v(g)"])
    falling = time < SLEW_EDGES[1]
    gate_slew_up = model.gate_slew(time[falling], gate[falling], SLEW_EDGES[0], "up")
    gate_slew_down = model.gate_slew(time, gate, SLEW_EDGES[1], "down")
    print(f"input stage: g slews up at {gate_slew_up * 1e-6:.4g} V/us and down at {gate_slew_down * 1e-6:.4g} V/us",
          file=sys.stderr)

    # Follower with the ADC load and the divider
    print("follower block", file=sys.stderr)
    outputs = simulator.run(f"model_follower_{conditions}", deck("model_follower", {"vout": vout_normal}),
                            ["follower.op", "follower_response.ac"], sweep_tolerance=False)
    op = outputs["follower.op"]
    _check("follower", out=float(op["v(out)"][0]), inp=float(op["v(inp)"][0]))
    response = outputs["follower_response.ac"]
    follower_f = model.fit_single_pole(response["frequency"], response["v(out)"])

    # Ambient-light DAC at v(in), every code, its output curve, its noise and a code change
    low, high = model.ALC_CHANGE_CODES
    print(f"ambient-light DAC block, 128 codes and code {low} to {high} and back", file=sys.stderr)
    values = {"vin": state["in"], "from": ALC_SWEEP_FROM, "to": vdd + 0.001}
    values["poly_elements"], values["poly_control"] = poly.deck_parts(poly.block_pairs(ALC_DECK))
    outputs = simulator.run(f"model_alc_{conditions}", deck("model_alc", values),
                            ["alc.op", "alc_codes.dc", "alc_output.dc", "alc_noise.spec", "alc_change.tran"],
                            sweep_tolerance=True)
    alc_current = _alc_codes(outputs["alc_codes.dc"])
    alc_change_up, alc_change_down = alc_change_record(outputs["alc_change.tran"], alc_current)
    data = outputs["alc_output.dc"]
    alc_out_voltage, alc_out_current = tuple(float(v) for v in _scale(data)), tuple(float(i) for i in data["v(sense)"])
    spectrum = outputs["alc_noise.spec"]
    alc_noise_white, alc_noise_flicker = model.fit_noise(spectrum["frequency"], np.abs(spectrum["onoise_spectrum"]))
    print(f"ambient-light DAC: {alc_current[-1] * 1e6:.4g} uA at full code, "
          f"largest step {np.max(np.diff(alc_current)) * 1e9:.4g} nA", file=sys.stderr)

    parameters = model.Parameters(
        vdd=vdd, temp_c=simulator.temp, v_ref=trim.V_REF, sense_ratio=figures.SENSE_RATIO,
        gain=gain, go2=go2, go2_bend=go2_bend,
        code_ref=code, ipad_ref=state["ipad"],
        inject_ref=tuple(inject_ref), gm=tuple(gm), gm_bend=tuple(gm_bend),
        rail_conductance=tuple(rail_conductance), rail_resistance=rail_resistance,
        rl=rl, loop_f0=loop_f0, loop_q=loop_q, loop_pole_f=loop_pole_f, follower_f=follower_f,
        noise_white=noise_white, noise_flicker=noise_flicker,
        gate_f0=gate_f0, gate_q=gate_q, chain_f0=chain_f0, chain_q=chain_q, chain_pole_f=chain_pole_f,
        in_ref=state["in"], gate_ref=state["xrx.g"], mirror_gate=mirror_gate, mirror_current=mirror_current,
        gate_slew_up=gate_slew_up, gate_slew_down=gate_slew_down,
        alc_current=alc_current, alc_out_voltage=alc_out_voltage, alc_out_current=alc_out_current,
        alc_noise_white=alc_noise_white, alc_noise_flicker=alc_noise_flicker,
        alc_change_time=ALC_CHANGE_TIME, alc_change_up=alc_change_up, alc_change_down=alc_change_down,
    )

    up, down = model.alc_change_settling(parameters)
    print(f"ambient-light DAC: its current settles within {100 * model.SETTLE_BAND:g}% of the step "
          f"{up * 1e6:.3g} us after code {low} to {high} and {down * 1e6:.3g} us after the change back",
          file=sys.stderr)

    # Run the same input edges on the model's loop
    gate_error, in_error = slew_error(parameters, code, slew)
    print(f"input stage: model's g within {gate_error * 1e3:.3g} mV and in within {in_error * 1e3:.3g} mV "
          "of the transistors over the input edges", file=sys.stderr)
    if report is not None:
        report.update(slew_gate_error_mv=gate_error * 1e3, slew_in_error_mv=in_error * 1e3)
    return parameters


def slew_error(parameters, code, data):
    """Largest differences of g and of in between the model's loop and the slew run's transistors.

    The model starts from rest at 1 uA and sees the photocurrent of the
    slew run, with the DAC off.
    """
    time = np.asarray(data["time"], dtype=float)
    stage = model.InputStage(parameters, code)
    grid = np.arange(int(round(time[-1] / stage.time_step))) * stage.time_step
    photo = trim.I_INPUT + np.interp(grid, SLEW_RUN[0], SLEW_RUN[1])
    _, moves = stage.run(photo, np.zeros_like(grid), stage.steady(trim.I_INPUT, 0.0))
    gate = np.interp(grid, time, np.asarray(data["v(g)"], dtype=float)) - parameters.gate_ref
    in_node = np.interp(grid, time, np.asarray(data["v(in)"], dtype=float)) - parameters.in_ref
    return float(np.max(np.abs(moves[:, 1] - gate))), float(np.max(np.abs(moves[:, 0] - in_node)))


def _mirror_law(data, gate_ref, vdd):
    """M1's current against its gate, positive, from the gate sweep of the mirror bench."""
    gate = np.asarray(_scale(data), dtype=float)
    current = np.asarray(data["i(vin)"], dtype=float)
    if gate.size < 3 or not gate[0] < gate_ref < gate[-1] or gate[-1] < vdd - 0.002:
        raise SimulationError(f"mirror gate sweep covers {gate[0]:.4g} to {gate[-1]:.4g} V, "
                              f"not {gate_ref:.4g} V to the supply")
    current = current * np.sign(np.interp(gate_ref, gate, current))
    if not np.interp(gate_ref, gate, current) > 0.0:
        raise SimulationError("M1 carries no current at the state's gate voltage")
    return tuple(float(v) for v in gate), tuple(float(i) for i in current)


def _alc_codes(data):
    """Current into in at codes 0 to 127 from the DAC's code sweep."""
    codes = np.asarray(_scale(data), dtype=float)
    if codes.size != model.ALC_CODES or np.any(np.abs(codes - np.arange(model.ALC_CODES)) > 1e-6):
        raise SimulationError(f"DAC code sweep holds {codes.size} points, not codes 0 to {model.ALC_CODES - 1}")
    return tuple(float(i) for i in data["v(sense)"])


def alc_change_record(data, alc_current):
    """The DAC's current less its final value after the code change up and back down, in A.

    Each is the mean over every interval of ALC_CHANGE_TIME from the start of
    its change, so that the table keeps the charge of the first fast edge.
    The record must hold the change's first code until the change and reach
    the end of each hold within model.ALC_CHANGE_SETTLED of the step.
    """
    time = np.asarray(data.get("time", ()), dtype=float)
    current = np.asarray(data.get("v(sense)", ()), dtype=float)
    stop = ALC_CHANGE_AT + 2.0 * ALC_CHANGE_HOLD
    if time.size < 8 or current.shape != time.shape:
        raise SimulationError("DAC code change: the record holds no current against time")
    # wrdata's nine digits repeat the time of the shortest steps at an edge
    if np.any(np.diff(time) < 0.0) or time[0] > 0.0 or time[-1] < stop * (1.0 - 1e-6):
        raise SimulationError(f"DAC code change: the record runs from {time[0]:.4g} to {time[-1]:.4g} s, "
                              f"not forward from 0 to {stop:g} s")
    low, high = model.ALC_CHANGE_CODES
    step = alc_current[high] - alc_current[low]
    band = model.ALC_CHANGE_SETTLED * abs(step)

    # Check the rest before the change and the end of each hold
    starts = (ALC_CHANGE_AT, ALC_CHANGE_AT + ALC_CHANGE_HOLD)
    checks = ((0.0, starts[0], low), (starts[1] - 0.1 * ALC_CHANGE_HOLD, starts[1], high),
              (stop - 0.1 * ALC_CHANGE_HOLD, stop, low))
    for first, last, code in checks:
        inside = (time >= first) & (time <= last - ALC_CHANGE_EDGE)
        if not inside.any():
            raise SimulationError(f"DAC code change: the record holds no point from {first * 1e6:g} to "
                                  f"{last * 1e6:g} us")
        error = np.max(np.abs(current[inside] - alc_current[code]))
        if error > band:
            raise SimulationError(f"DAC code change: the current lies {error * 1e9:.3g} nA from its value at "
                                  f"code {code} from {first * 1e6:g} to {last * 1e6:g} us")

    # Average the excess over each interval of the table
    edges = np.asarray(ALC_CHANGE_TIME)
    records = []
    for start, code in zip(starts, (high, low)):
        excess = current - alc_current[code]
        charge = np.concatenate([[0.0], np.cumsum(0.5 * (excess[1:] + excess[:-1]) * np.diff(time))])
        at_edges = np.interp(start + edges, time, charge)
        records.append(tuple(float(value) for value in np.diff(at_edges) / np.diff(edges)))
    return records[0], records[1]


def _state(simulator, code):
    source = "Vpad padd 0 dc 0.4\nRpad padd pad 1k"
    body = _sweep_body(f"Channel state, code {code}", code, 1, source, "i(vpad) v(xrx.out_i) v(xrx.g) v(xrx.vr)")
    print(f"channel state at code {code}, {simulator.vdd:g} V and {simulator.temp:g} C", file=sys.stderr)
    data = checked_sweep(simulator, f"model_state_{simulator.vdd:g}V_{simulator.temp:g}C_code{code}", body,
                         ("Vpad", trim.V_REF, trim.V_REF, 0.05))
    state = {
        "ipad": float(data["i(vpad)"][0]),
        "xrx.out_i": float(data["v(xrx.out_i)"][0]),
        "xrx.g": float(data["v(xrx.g)"][0]),
        "xrx.vr": float(data["v(xrx.vr)"][0]),
        "in": float(data["v(in)"][0]),
        "out": float(data["v(out)"][0]),
    }
    print("channel state: " + ", ".join(f"{name} {value:.6g}" for name, value in state.items()), file=sys.stderr)
    return state


def _scale(data):
    return next(iter(data.values()))


def _check_points(values, x, what):
    if len(values) != len(x):
        raise SimulationError(f"{what}: {len(values)} sweep points, expected {len(x)}")
