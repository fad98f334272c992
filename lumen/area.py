"""Device area of a block netlist."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZE = re.compile(r"\b([wl])=\{?([0-9.eE+-]+)(?:\*rtc)?\}?")


class AreaError(ValueError):
    """A device line whose size cannot be read."""


def device_area(line):
    """W times L of one kit device line in um2, or 0 for a line that is not a device."""
    fields = line.split()
    if not fields or not fields[0][:1].upper() == "X" or not any("sky130_fd_pr__" in field for field in fields):
        return 0.0
    sizes = {}
    for name, value in SIZE.findall(line):
        try:
            sizes[name] = float(value)
        except ValueError:
            raise AreaError(f"unreadable {name} in {line!r}") from None
    if set(sizes) != {"w", "l"}:
        raise AreaError(f"no w and l in {line!r}")
    return sizes["w"] * sizes["l"]


def block_area(path):
    """Sum of W times L over the kit devices of a netlist, in um2."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no such netlist")
    total = 0.0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            total += 0.0 if line.lstrip().startswith("*") else device_area(line)
        except AreaError as error:
            raise AreaError(f"{path} line {number}: {error}") from None
    return total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m lumen.area BLOCK...", file=sys.stderr)
        return 2
    try:
        for block in argv:
            print(f"{block}_device_um2 = {block_area(ROOT / 'spice' / f'{block}.spice'):.0f}")
    except AreaError as error:
        print(f"area: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
