"""Wiring capacitance of the macro's top cell."""

import os
import sys
from pathlib import Path

from lumen.figures import print_figures
from lumen.poly import NetlistError, subcircuits

ROOT = Path(__file__).resolve().parent.parent
# Nets of the top cell with a wiring budget, in fF
BUDGETS = {"in": 100.0, "g": 50.0, "out_i": 50.0, "out": 100.0}


def net_capacitance(lines):
    """Sum of the capacitors on each net of a subcircuit's lines, in F."""
    totals = {}
    for line in lines:
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError(f"capacitor without two nets and a value: {line!r}")
        try:
            value = float(fields[3])
        except ValueError:
            raise NetlistError(f"capacitor value is not a number: {line!r}") from None
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def top_wiring(netlist_text, schematic_text):
    """Capacitance of each budgeted net in the flat rx, and the part that the blocks alone do not hold.

    The blocks' own extractions give what each block adds to the nets on its
    ports. What the flat extraction of rx holds beyond their sum is the top
    cell's wiring, with the coupling between blocks that sit side by side.
    """
    cells = subcircuits(netlist_text)
    if "rx" not in cells:
        raise NetlistError("the netlist holds no rx")
    _, rx_lines = cells["rx"]
    totals = net_capacitance(rx_lines)
    if not totals:
        raise NetlistError("rx holds no wiring capacitance; is it extracted?")
    top = subcircuits(schematic_text).get("rx")
    if top is None:
        raise NetlistError("the schematic defines no rx")
    own = {}
    for line in top[1]:
        if line[0] not in "xX":
            continue
        fields = [field for field in line.split()[1:] if "=" not in field]
        nets, block = fields[:-1], fields[-1].lower()
        if block not in cells:
            raise NetlistError(f"the netlist holds no extraction of {block}")
        ports, lines = cells[block]
        if len(ports) != len(nets):
            raise NetlistError(f"{block} has {len(ports)} ports, its instance {len(nets)} nets")
        block_totals = net_capacitance(lines)
        for port, net in zip(ports, nets):
            own[net] = own.get(net, 0.0) + block_totals.get(port, 0.0)
    figures = {}
    for net in BUDGETS:
        if net not in totals:
            raise NetlistError(f"rx has no wiring on net {net}")
        figures[f"{net}_ff"] = (totals[net] - own.get(net, 0.0)) * 1e15
        figures[f"{net}_total_ff"] = totals[net] * 1e15
    return figures


def main():
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError:
        print("wiring: error: SIGNOFF_NETLIST is not set; run this bench through signoff", file=sys.stderr)
        return 1
    try:
        print(f"wiring: reading {netlist}", file=sys.stderr)
        figures = top_wiring(netlist.read_text(), (ROOT / "spice" / "rx.spice").read_text())
    except (OSError, NetlistError) as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
