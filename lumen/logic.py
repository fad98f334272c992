"""Logic bench of the trim register."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "trim_reg.sv"
BENCH_FOLDER = ROOT / "benches" / "logic"
TIMEOUT_S = 300

# Testbench top and the figure it prints
BENCHES = (
    ("trim_reg_tb", "failures"),
    ("trim_reg_reset_tb", "x_outputs"),
)


class LogicError(RuntimeError):
    """A testbench that did not compile, run or report."""


def parse_count(text, name):
    """The count printed as 'name = N', which must appear exactly once."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"{name} ")]
    if len(lines) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(lines)}")
    found = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not found:
        raise LogicError(f"unreadable line {lines[0]!r}")
    return int(found.group(1))


def _call(command, log, what):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=TIMEOUT_S, check=False)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what} took more than {TIMEOUT_S} s") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout)
        raise LogicError(f"{what} exited with {result.returncode}, log in {log}")
    return result.stdout


def run_bench(top, folder, extra_sources=(), extra_tops=()):
    """Compile and run one testbench with Icarus, returning what it printed.

    extra_sources and extra_tops add modules beside the testbench, such as
    one that ends the simulation early.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    sources = [DESIGN, BENCH_FOLDER / f"{top}.sv", *extra_sources]

    print(f"logic: compiling {top}", file=sys.stderr)
    tops = [option for name in (top, *extra_tops) for option in ("-s", name)]
    _call(["iverilog", "-g2012", "-Wall", "-o", str(image), *tops, *map(str, sources)],
          folder / f"{top}.compile.log", f"iverilog on {top}")

    print(f"logic: running {top}", file=sys.stderr)
    return _call(["vvp", "-n", str(image)], folder / f"{top}.log", f"vvp on {top}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m lumen.logic [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "build/logic"))
    figures = {}
    try:
        for top, name in BENCHES:
            output = run_bench(top, folder)
            figures[name] = parse_count(output, name)
            if figures[name] != 0:
                sys.stderr.write(output)
            print(f"logic: {top} gives {name} = {figures[name]}", file=sys.stderr)
    except LogicError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
