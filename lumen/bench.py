"""Command benches: trim and linearity."""

import sys

from lumen import measure, trim
from lumen.sim import PadBackend, SimulationError, Simulator, transfer

# Production trim conditions, at which every part is trimmed once
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
LINEARITY_SWEEP = (0.1e-6, 1.2e-6, 0.05e-6)


def trim_part():
    """Trim at the tester's conditions and return the result."""
    tester = Simulator.from_environment(vdd=TRIM_VDD, temp=TRIM_TEMP)
    print(f"trimming at {TRIM_VDD} V and {TRIM_TEMP:g} C", file=sys.stderr)
    return trim.trim(PadBackend(tester), reset_sweep=False)


def trim_bench():
    result = trim_part()

    # Judge the frozen code at the corner's own supply and temperature
    corner = PadBackend(Simulator.from_environment())
    judged = trim.verify(corner, result.code)
    untrimmed = trim.verify(corner, trim.RESET_CODE)
    return {
        "code": result.code,
        "flat_pct": judged.flat_pct,
        "gout_ns": judged.gout * 1e9,
        "gout_ls_ns": judged.gout_ls * 1e9,
        "flat_ok": int(judged.flat_pct <= trim.FLAT_LIMIT_PCT and judged.gout > 0.0),
        "flat_untrimmed_pct": untrimmed.flat_pct,
        "gout_untrimmed_ns": untrimmed.gout * 1e9,
        "trim_flat_pct": result.flat_pct,
        "trim_gout_ns": result.gout_ns,
        "predicted_code": result.predicted_code,
        "steps": result.steps,
    }


def linearity_bench():
    result = trim_part()
    simulator = Simulator.from_environment()
    current, voltage = transfer(simulator, result.code, LINEARITY_SWEEP)
    return {
        "dev_pct_fs": measure.deviation_pct_fs(current, voltage),
        "code": result.code,
        "out_low_v": float(voltage[0]),
        "out_high_v": float(voltage[-1]),
    }


BENCHES = {"trim": trim_bench, "linearity": linearity_bench}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m lumen.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]]()
    except (SimulationError, ValueError) as error:
        print(f"bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
