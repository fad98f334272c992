"""Block testbenches on extracted netlists."""

import re
import sys

from lumen.figures import print_figures
from lumen.sim import FIGURE, ROOT, SimulationError, Simulator


def deck_body(name):
    """A block deck of benches/ without its title and end, with its includes made absolute."""
    path = ROOT / "benches" / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"{path}: no such deck")
    lines = []
    for line in path.read_text().splitlines()[1:]:
        if line.strip().lower() == ".end":
            continue
        lines.append(re.sub(r"^\.include\s+(benches|spice)/", lambda m: f".include {ROOT / m.group(1)}/", line))
    return "\n".join(lines)


def figures_from_log(text):
    """Figures that a deck printed as 'name = value', in order, refusing a name printed twice."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        name, value = found.group(1), float(found.group(2))
        if name in figures:
            raise SimulationError(f"figure {name} printed twice")
        figures[name] = value
    if not figures:
        raise SimulationError("the deck printed no figures")
    return figures


def run(name):
    """Run a block deck on the signoff netlist, whose poly resistors get the schematics' temperature scaling."""
    simulator = Simulator.from_environment(top=False)
    simulator.run(name, deck_body(name), [], sweep_tolerance=False, temperature_scale=False)
    return figures_from_log((simulator.folder / name / "run.log").read_text())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or not re.fullmatch(r"\w+", argv[0]):
        print("usage: python3 -m lumen.block DECK", file=sys.stderr)
        return 2
    try:
        figures = run(argv[0])
    except SimulationError as error:
        print(f"block: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
