"""Long pulse record on the model."""

import argparse
import datetime
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from lumen import ambient, model

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
RECORD = model.Record(sample_s=1e-6)
AMBIENT = model.AmbientRecord()


def parameter_file(runs, corner):
    path = Path(runs) / corner / "spec" / "model" / corner / "model_parameters.json"
    if not path.is_file():
        raise model.ParameterError(f"{path}: no parameter file; run the model bench at {corner} first")
    return path


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"git could not name the commit: {error}") from None
    return head + (" plus uncommitted changes" if dirty else "")


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 1, figsize=(6.0, 4.0), dpi=100)
    for corner, result in results.items():
        gain = result["gain_kohm"]
        axes[0].plot(result["starts"], 100.0 * (gain / gain.mean() - 1.0), ".", markersize=2, label=corner)
        middle = RECORD.duration_s / 2.0
        near = (result["time"] >= middle - 0.025) & (result["time"] < middle + 0.035)
        axes[1].plot(1e3 * (result["time"][near] - middle), result["output"][near], linewidth=0.7, label=corner)
    axes[0].set_ylabel("pulse gain\nfrom its mean (%)")
    axes[0].set_xlabel("time (s)")
    axes[0].legend(loc="lower left", fontsize=7, markerscale=4, ncol=3)
    axes[1].set_ylabel("out (V)")
    axes[1].set_xlabel("time from the ambient step (ms)")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_ambient(results, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(3, 1, figsize=(6.0, 6.0), dpi=100)
    for corner, result in results.items():
        ambient_part = result["ambient"]
        start = ambient_part["start"]
        axes[0].step(start, ambient_part["code"], where="post", linewidth=0.8, label=corner)
        axes[1].plot(start, ambient_part["dark_v"], ".", markersize=2, label=corner)
        traces = ambient_part["traces"].get(1, [])
        for number, trace in enumerate(traces):
            axes[2].plot(1e6 * ambient_part["trace_time"], trace, linewidth=0.7,
                         color=axes[0].lines[-1].get_color(), label=corner if number == 0 else None)
    for edge in ambient.BAND:
        axes[1].axhline(edge, color="grey", linewidth=0.5)
    axes[0].set_ylabel("DAC code")
    axes[0].set_xlabel("time (s)")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[1].set_ylabel("dark output (V)")
    axes[1].set_xlabel("time (s)")
    axes[2].set_ylabel("out (V)")
    axes[2].set_xlabel(f"time in each of the first periods after the step to "
                       f"{AMBIENT.levels_a[1] * 1e6:g} uA (us)")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def ambient_lines(results, failures):
    record = AMBIENT
    levels = ", ".join(f"{level * 1e6:g}" for level in record.levels_a)
    lines = [
        "## Ambient-light steps",
        "",
        f"The model ran a {len(record.levels_a) * record.level_s:g} s record at {record.rate_hz:g} Hz, each period "
        f"a {record.dark_s * 1e6:g} us dark phase and a {record.pulse_a * 1e6:g} uA pulse of "
        f"{record.width_s * 1e6:g} us. The ambient photocurrent holds {levels} uA for {record.level_s:g} s each "
        f"and changes between periods. The host rule of `lumen/ambient.py` reads the output over the last "
        f"{record.read_s * 1e6:g} us of each dark phase and writes its code at the start of the next period, "
        f"so that the change settles through that period's dark phase. The input stage is the model's "
        f"large-signal loop, with the slew of `g`, M1's law, the DAC's current per code and its output curve, "
        f"and every period starts from rest. Noise from the model's density and the DAC's at its code is "
        f"drawn with seed {record.seed}. A pulse is lost when the output clips at the window while it is read, "
        f"or when its gain is more than {100 * record.gain_tolerance:g}% from the settled gain of its ambient "
        f"level (the median over the level's second half). The spread is over the settled pulses.",
        "",
        "The settling time is that of the output after the DAC code steps from "
        f"{model.SETTLE_CODES[0]} to {model.SETTLE_CODES[1]} with the ambient light that code "
        f"{model.SETTLE_CODES[1]} cancels and the dark output at the middle of the band, to "
        f"{100 * model.SETTLE_BAND:g}% of its step (`model.code_change`).",
        "",
        "| Corner | Ambient step (uA) | Pulses lost | Last lost pulse | Gain change (%) | Code after | "
        "Dark output after (V) | Periods out of range |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        for step in result["ambient"]["steps"]:
            change = step["gain_change_pct"]
            change = f"{change:.4f}" if math.isfinite(change) else "every pulse clips"
            lines.append(
                f"| {corner} | {step['from_a'] * 1e6:g} to {step['to_a'] * 1e6:g} | {step['lost']} | "
                f"{step['last_lost']} | {change} | {step['code']} | {step['dark_v']:.4f} | "
                f"{step['out_of_range']} |"
            )
    lines += [
        "",
        "| Corner | DAC full scale (uA) | Largest DAC step (uA) | Slew of g up, down (V/us) | "
        "Settling after 16 codes (us) | Pulse-to-pulse spread (%) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        parameters = result["parameters"]
        lines.append(
            f"| {corner} | {parameters.alc_current[-1] * 1e6:.3f} | "
            f"{float(max(model.alc_steps(parameters))) * 1e6:.4f} | "
            f"{parameters.gate_slew_up * 1e-6:.4f}, {parameters.gate_slew_down * 1e-6:.4f} | "
            f"{result['settle_us']:.2f} | {result['ambient']['spread_pct']:.3f} |"
        )
    for corner, reason in failures.items():
        lines.append(f"| {corner} | failed: {reason} | | | | |")
    lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="record", description="Run the long pulse record on the model.")
    parser.add_argument("--runs", required=True, help="folder with one signoff run of the model bench per corner")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the record")
    args = parser.parse_args(argv)

    # Run the record at each corner
    results = {}
    failures = {}
    for corner in CORNERS:
        print(f"record: {corner}", file=sys.stderr)
        try:
            parameters = model.load(parameter_file(args.runs, corner))
            result = model.run_record(parameters, parameters.code_ref, RECORD)
            result["code"] = parameters.code_ref
            result["transimpedance_kohm"] = model.transimpedance(parameters, parameters.code_ref) / 1e3
            quiet = model.run_record(parameters, parameters.code_ref, RECORD, noise=False)
            result["quiet_step_ppm"] = quiet["gain_step_ppm"]
            print(f"record: {corner}, ambient-light steps", file=sys.stderr)
            result["parameters"] = parameters
            result["ambient"] = model.run_ambient_record(parameters, parameters.code_ref, AMBIENT)
            change = model.code_change(parameters, parameters.code_ref, *model.SETTLE_CODES)
            result["settle_us"] = change["settle_s"] * 1e6
            for step in result["ambient"]["steps"]:
                print(f"record: {corner}, {step['from_a'] * 1e6:g} to {step['to_a'] * 1e6:g} uA, "
                      f"{step['lost']} pulses lost", file=sys.stderr)
            results[corner] = result
        except (model.ParameterError, ValueError) as error:
            failures[corner] = str(error)
            print(f"record: {corner} failed: {error}", file=sys.stderr)

    # Write the table and the plot
    lines = [
        "<!-- Generated by `make record` (lumen/record.py); do not edit. -->",
        "",
        "# Long pulse record",
        "",
        f"The model ran a {RECORD.duration_s:g} s record of {RECORD.width_s * 1e6:g} us pulses of "
        f"{RECORD.pulse_a * 1e6:g} uA at {RECORD.rate_hz:g} Hz. The ambient photocurrent steps from "
        f"{RECORD.ambient_before_a * 1e6:g} to {RECORD.ambient_after_a * 1e6:g} uA at "
        f"{RECORD.duration_s / 2:g} s. The noise is drawn from the model's density with seed {RECORD.seed}, "
        f"and the output is clipped to the follower window of 0.085 to 0.86 V. Each pulse's gain is its "
        f"settled top against the base just before it, over the pulse current. The same record "
        f"without noise gives the change that the bend of the output conductance alone makes.",
        "",
        f"The parameters come from `{args.command}` on commit {commit()}, {datetime.date.today().isoformat()}, "
        "with every block of the channel, the DAC included, from its own extraction. "
        "The code is the one that the transistor trim chose in the same run.",
        "",
        "| Corner | Code | Model transimpedance (kohm) | Gain before the step (kohm) | Gain after (kohm) | "
        "Change (ppm) | Change without noise (ppm) | Pulse-to-pulse spread (%) | Clipped samples |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        lines.append(
            f"| {corner} | {result['code']} | {result['transimpedance_kohm']:.2f} | {result['gain_before_kohm']:.2f} | "
            f"{result['gain_after_kohm']:.2f} | {result['gain_step_ppm']:.0f} | {result['quiet_step_ppm']:.0f} | "
            f"{result['gain_spread_pct']:.3f} | "
            f"{result['clipped_samples']} |"
        )
    for corner, reason in failures.items():
        lines.append(f"| {corner} | failed: {reason} | | | | | | | |")
    lines.append("")
    lines.append("![Long pulse record on the model](plot_pulse_record.png)")
    lines.append("")
    lines += ambient_lines(results, failures)
    lines.append("![Ambient-light steps on the model](plot_ambient_record.png)")
    lines.append("")
    (ROOT / "doc" / "pulse_record.md").write_text("\n".join(lines))
    if results:
        plot(results, ROOT / "doc" / "plot_pulse_record.png")
        plot_ambient(results, ROOT / "doc" / "plot_ambient_record.png")
    print("record: wrote doc/pulse_record.md" + (" and its two plots" if results else ""), file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
