"""Command benches."""

import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from lumen import blocks, figures, measure, model, poly, register, trim
from lumen.sim import PadBackend, SimulationError, Simulator, open_top, transfer

# Production trim conditions, at which every part is trimmed once
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
LINEARITY_SWEEP = (0.1e-6, 1.2e-6, 0.05e-6)
ROOT = Path(__file__).resolve().parent.parent

# Ways into a deck's operating point, tried in turn until its records hold
# the circuit's own state: gmin stepping, plain Newton, a smaller gmin and
# source stepping
STARTS = (
    ("stepping", True, ""),
    ("continuation", False, ""),
    ("small-gmin", True, ".options gmin=1e-13"),
    ("source", True, ".options gminsteps=0"),
)
DECKS = ("pulse", "ac", "startup", "psrr", "power", "window")
LOOPS = ("follower", "fvf_loop")

# Supply and temperature ends for the drift of the trimmed gout, at tt only
DRIFT_CORNER = "tt"
DRIFT_CONDITIONS = {
    "cold": (TRIM_VDD, 0.0),
    "hot": (TRIM_VDD, 70.0),
    "vlow": (1.62, TRIM_TEMP),
    "vhigh": (1.98, TRIM_TEMP),
}


def mismatch_sample():
    """True in a mismatch sample, False in the run without mismatch.

    signoff sets SIGNOFF_SEED to the sample's seed and leaves it empty in the
    run without mismatch.
    """
    if "SIGNOFF_SEED" not in os.environ:
        raise SimulationError("SIGNOFF_SEED is not set; run this bench through signoff")
    seed = os.environ["SIGNOFF_SEED"].strip()
    if seed == "":
        return False
    try:
        int(seed)
    except ValueError:
        raise SimulationError(f"SIGNOFF_SEED {seed!r} is neither empty nor a seed") from None
    return True


def _meets_flat(verification):
    return verification.flat_pct <= trim.FLAT_LIMIT_PCT and verification.gout > 0.0


def deck_body(name):
    """A bench deck of benches/ as the body of a channel run."""
    path = ROOT / "benches" / f"{name}.sp"
    lines = []
    for line in path.read_text().splitlines()[1:]:
        if line.strip() in (".include spice/rx.spice", ".end"):
            continue
        lines.append(re.sub(r"^\.include benches/", f".include {ROOT / 'benches'}/", line))
    return "\n".join(lines)


def solve(simulator, name, body, judge):
    """Run a body from one start after another until judge accepts its folder, and return judge's result."""
    failures = []
    for start, stepping, options in STARTS:
        folder = f"{name}_{start}"
        try:
            simulator.run(folder, f"{options}\n{body}", [], stepping=stepping, sweep_tolerance=False,
                          temperature_scale=False)
            return judge(simulator.folder / folder)
        except (SimulationError, figures.DataError) as error:
            failures.append(f"{start}: {error}")
            print(f"{name}: the {start} start gave no valid record, trying the next", file=sys.stderr)
    raise SimulationError(f"no valid {name} record ({'; '.join(failures)})")


def deck_bench(name):
    """Run a bench deck, from another start whenever its records hold a false root."""
    return solve(Simulator.from_environment(), name, deck_body(name), figures.BENCHES[name])


def loop_bench(name):
    """A loop deck on rx_open, which is rx with its g line and follower feedback cut."""
    simulator = Simulator.from_environment()
    text = simulator.cells().read_text()
    if not simulator.defines_top:
        text = (ROOT / "spice" / "rx.spice").read_text()
    return solve(simulator, name, open_top(text) + deck_body(name), figures.BENCHES[name])


def noise_bench():
    """The noise deck with the thermal noise of every poly resistor chain added."""
    pairs = poly.channel_pairs()
    elements, values = poly.deck_parts(pairs)
    body = deck_body("noise").replace("POLY_ELEMENTS", elements).replace("POLY_VALUES", values)
    return solve(Simulator.from_environment(), "noise", body, lambda folder: figures.noise(folder, pairs))


def step_bench():
    """The step deck at every code, each code from its own start, gathered for the figures."""
    simulator = Simulator.from_environment()
    body = deck_body("step")
    gathered = simulator.folder / "step"
    gathered.mkdir(parents=True, exist_ok=True)

    def checked(folder):
        path = folder / "step.tran"
        figures.check_state(figures.read_wrdata(path), path)
        return path

    for code in trim.CODES:
        coded = re.sub(r"^\.param code=\d+", f".param code={code}", body, count=1, flags=re.M)
        shutil.copy(solve(simulator, f"step_code{code}", coded, checked), gathered / f"step_{code}")
    return figures.step(gathered)


def trim_part():
    """Trim at the tester's conditions and return the result and the tester's backend."""
    tester = Simulator.from_environment(vdd=TRIM_VDD, temp=TRIM_TEMP)
    print(f"trimming at {TRIM_VDD} V and {TRIM_TEMP:g} C", file=sys.stderr)
    backend = PadBackend(tester)
    return trim.trim(backend, reset_sweep=False), backend


def corner_backend(tester):
    """A backend at the corner, the tester's own where the corner runs the very decks of the tester.

    At a corner whose supply and temperature are the tester's the corner's
    header is the tester's, so its pad sweeps would repeat the tester's to
    the last digit; the tester's backend keeps them.
    """
    corner = Simulator.from_environment()
    same = Simulator.from_environment(vdd=corner.vdd, temp=corner.temp)
    if same.header == tester.simulator.header:
        return tester
    return PadBackend(corner)


def judge(result, corner):
    """Figures of the frozen code and of the reset code at the corner.

    A part that the tester rejects still gets its figures, with flat_ok at 0
    whatever the corner shows, so that the yield row counts it as a failing
    sample rather than a crashed run.
    """
    print(f"judging code {result.code} and reset code {trim.RESET_CODE} at the corner", file=sys.stderr)
    judged = trim.verify(corner, result.code)
    untrimmed = trim.verify(corner, trim.RESET_CODE)
    return {
        "code": result.code,
        "flat_pct": judged.flat_pct,
        "gout_ns": judged.gout * 1e9,
        "gout_ls_ns": judged.gout_ls * 1e9,
        "flat_ok": int(result.flat_ok and _meets_flat(judged)),
        "flat_untrimmed_pct": untrimmed.flat_pct,
        "gout_untrimmed_ns": untrimmed.gout * 1e9,
        "untrimmed_ok": int(_meets_flat(untrimmed)),
        "trim_flat_pct": result.flat_pct,
        "trim_gout_ns": result.gout_ns,
        "predicted_code": result.predicted_code,
        "steps": result.steps,
    }


def drift(result, backends):
    """Change of gout at the frozen code from the trim conditions, in nS, by condition name."""
    figures = {}
    for name, backend in backends.items():
        print(f"gout drift of code {result.code} to {name}", file=sys.stderr)
        gout_ns = trim.verify(backend, result.code).gout * 1e9
        figures[f"drift_{name}_ns"] = gout_ns - result.gout_ns
    return figures


def trim_bench():
    result, tester = trim_part()
    if not result.flat_ok:
        print(f"tester rejects the part: {trim.reject_reason(result)}", file=sys.stderr)
    figures = judge(result, corner_backend(tester))

    # Drift costs four pad sweeps, so take it in the tt run without mismatch only
    if os.environ.get("SIGNOFF_CORNER") == DRIFT_CORNER and not mismatch_sample():
        backends = {
            name: PadBackend(Simulator.from_environment(vdd=vdd, temp=temp))
            for name, (vdd, temp) in DRIFT_CONDITIONS.items()
        }
        figures.update(drift(result, backends))
    return figures


def linearity_bench():
    result, _ = trim_part()
    simulator = Simulator.from_environment()
    current, voltage = transfer(simulator, result.code, LINEARITY_SWEEP)
    return {
        "dev_pct_fs": measure.deviation_pct_fs(current, voltage),
        "code": result.code,
        "out_low_v": float(voltage[0]),
        "out_high_v": float(voltage[-1]),
    }


def model_bench():
    """Model against transistors at the code that the transistor trim chose.

    Each side's pad sweep at that code gives the signed current change from
    0.1 to 0.7 V, and only their difference is taken as a magnitude. The
    model's own trim at the tester's conditions is printed apart.
    """
    result, _ = trim_part()
    corner = Simulator.from_environment()

    # Transistors at the corner
    print(f"transistor pad sweep of code {result.code} at the corner", file=sys.stderr)
    currents = PadBackend(corner).measure(result.code, trim.SWEEP)
    transistor_change = measure.current_change_pct(trim.SWEEP, currents, trim.V_LOW, trim.V_HIGH, trim.V_REF)

    # Model at the corner from its own block benches
    print("model parameters at the corner", file=sys.stderr)
    report = {}
    parameters = blocks.characterise(corner, result.code, report)
    model.save(parameters, corner.folder / "model_parameters.json")
    backend = model.ModelBackend(parameters)
    model_change = measure.current_change_pct(
        trim.SWEEP, backend.measure(result.code, trim.SWEEP), trim.V_LOW, trim.V_HIGH, trim.V_REF
    )

    # Model's own trim at the tester's conditions, from the reset code's state
    print("model parameters at the trim conditions", file=sys.stderr)
    tester = Simulator.from_environment(vdd=TRIM_VDD, temp=TRIM_TEMP)
    own = trim.trim(model.ModelBackend(blocks.characterise(tester, trim.RESET_CODE)), reset_sweep=False)

    return {
        "flat_error_pp": abs(model_change - transistor_change),
        "change_model_pct": model_change,
        "change_transistors_pct": transistor_change,
        "code": result.code,
        "model_code": own.code,
        "gout_model_ns": model.gout(parameters, result.code) * 1e9,
        "gout_transistors_ns": measure.gout_ls(trim.SWEEP, currents) * 1e9,
        "gout_local_transistors_ns": measure.gout_local_min(trim.SWEEP, currents) * 1e9,
        "go2_ns": parameters.go2 * 1e9,
        "gm_code_ns": parameters.gm[result.code] * 1e9,
        "mirror_gain": parameters.gain,
        "transimpedance_kohm": model.transimpedance(parameters, result.code) / 1e3,
        "gain_error_pct": model.gain_error(parameters, result.code) * 100.0,
        "bandwidth_khz": model.bandwidth(parameters, result.code) / 1e3,
        "loop_f0_khz": parameters.loop_f0 / 1e3,
        "loop_q": parameters.loop_q,
        "loop_pole_khz": parameters.loop_pole_f / 1e3,
        "follower_khz": parameters.follower_f / 1e3,
        "noise_pa": model.noise_rms(parameters, *figures.NOISE_BAND) * 1e12,
        "load_kohm": parameters.rl / 1e3,
        **alc_figures(parameters, result.code, corner),
        **report,
    }


def alc_figures(parameters, code, corner):
    """The model's figures of the ambient-light DAC and of the slew of g, and its code change against transistors.

    Both sides take the same 16-code change with the ambient light that the
    new code cancels and the same residual through the mirror, for 200 us.
    The DAC's own settling is that of its current alone, from its block bench.
    """
    from lumen import alc

    full = model.ALC_CODES - 1
    noise = model.alc_noise_rms(parameters, full, *figures.NOISE_BAND)
    shot = model.shot_noise_rms(parameters.alc_current[full], *figures.NOISE_BAND)
    change = model.code_change(parameters, code, *model.SETTLE_CODES)
    rise, fall = model.pulse_settling(parameters, code)
    dac_up, dac_down = model.alc_change_settling(parameters)

    # Code change on the model and on the whole channel
    low, high = alc.SETTLE_CODES
    modelled = model.code_change(parameters, code, low, high, residual=alc.SETTLE_RESIDUAL)
    photo = parameters.alc_current[high] + alc.SETTLE_RESIDUAL
    print(f"code {low} to {high} on transistors with the photodiode at {photo * 1e6:.4f} uA", file=sys.stderr)
    time, out, _ = alc.settle_run(corner, "model_alc_settle", low, high, photo)
    measured, _ = alc.settle_figures(time, out, "fall")
    after = time >= alc.SETTLE_AT
    track = np.interp(time[after] - alc.SETTLE_AT, modelled["time"], modelled["output"])
    return {
        "alc_settle_transistors_us": measured * 1e6,
        "alc_settle_model_us": modelled["settle_s"] * 1e6,
        "alc_settle_error_us": abs(modelled["settle_s"] - measured) * 1e6,
        "alc_track_mv": float(np.max(np.abs(track - out[after]))) * 1e3,
        "alc_full_scale_ua": parameters.alc_current[full] * 1e6,
        "alc_step_max_ua": float(np.max(model.alc_steps(parameters))) * 1e6,
        "alc_noise_pa": noise * 1e12,
        "alc_noise_shot_ratio": noise / shot,
        "gate_slew_up_v_per_us": parameters.gate_slew_up * 1e-6,
        "gate_slew_down_v_per_us": parameters.gate_slew_down * 1e-6,
        "alc_settle_us": change["settle_s"] * 1e6,
        "alc_dac_settle_up_us": dac_up * 1e6,
        "alc_dac_settle_down_us": dac_down * 1e6,
        "rise_settle_model_us": rise * 1e6,
        "fall_settle_model_us": fall * 1e6,
    }


def register_bench():
    """Trim code and test mode written through the trim register, from another start on a false root."""
    simulator = Simulator.from_environment()
    vvp = register.compile_rtl(simulator.folder)
    body = register.deck(deck_body("register"), vvp)
    return solve(simulator, "register", body, register.judge)


BENCHES = {"trim": trim_bench, "linearity": linearity_bench, "step": step_bench, "register": register_bench,
           "model": model_bench, "noise": noise_bench}
BENCHES.update({name: (lambda name=name: deck_bench(name)) for name in DECKS})
BENCHES.update({name: (lambda name=name: loop_bench(name)) for name in LOOPS})


def run_command(benches, program, argv):
    """Run the one bench that argv names and print its figures, as a command bench's main."""
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m lumen.{program} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        results = benches[argv[0]]()
    except (SimulationError, ValueError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    figures.print_figures(results)
    return 0


def main(argv=None):
    return run_command(BENCHES, "bench", sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
