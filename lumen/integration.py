"""Integration bench of the receiver macro and its trim register."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lumen import flow
from lumen.flow import FlowError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "chip" / "config.mk"
VIEWS = ROOT / "build" / "layout"
DESIGN = "rx_chip"
TIMEOUT_S = 840

# Macro origins in um, half a metal5 strap pitch (13.6 um) apart in y
POSITIONS = (("low", (38.64, 40.8)), ("high", (38.64, 54.4)))

# LEF signal type and direction of each macro pin, and the nets of the supplies
PIN_TYPES = {
    "vdd": ("POWER", "INOUT"),
    "vss": ("GROUND", "INOUT"),
    "in": ("ANALOG", "INPUT"),
    "out": ("ANALOG", "OUTPUT"),
    "pad": ("ANALOG", "INOUT"),
    "t0": ("SIGNAL", "INPUT"),
    "t1": ("SIGNAL", "INPUT"),
    "t2": ("SIGNAL", "INPUT"),
    "t3": ("SIGNAL", "INPUT"),
    "test": ("SIGNAL", "INPUT"),
    "alc_en": ("SIGNAL", "INPUT"),
    "a0": ("SIGNAL", "INPUT"),
    "a1": ("SIGNAL", "INPUT"),
    "a2": ("SIGNAL", "INPUT"),
    "a3": ("SIGNAL", "INPUT"),
    "a4": ("SIGNAL", "INPUT"),
    "a5": ("SIGNAL", "INPUT"),
    "a6": ("SIGNAL", "INPUT"),
}
SUPPLY_NETS = {"vdd": "VDD", "vss": "VSS"}

FIGURES = ("route_drc", "antenna_nets", "klayout_drc", "unconnected_pins", "analog_cell_pins", "lef_type_errors")

SHARED_SUPPLY = ("the analog and digital supplies share one net in this run, because the macro's vdd and vss "
                 "join the standard cells' VDD and VSS. A chip would give the macro its own supply.")

# Lines of the pin report written by flow/chip/pins.tcl
MACRO_LINE = re.compile(r"macro u_rx rx (-?\d+\.\d+) (-?\d+\.\d+) (\S+)")
PIN_LINE = re.compile(r"pin (\S+) (\S+) (\S+) (\S+) (\d+) (\d+) (\d+)")
COUNT_LINE = re.compile(r"pins (\d+)")


def read_pins(text):
    """Origin and pins of the macro from the pin report (6_rx_pins.rpt).

    Each pin is a dict of its LEF types, net, shape count, shapes reached by
    the net's wiring and standard-cell pins on the net.
    """
    lines = text.splitlines()
    if not lines:
        raise FlowError("pin report is empty")
    found = MACRO_LINE.fullmatch(lines[0])
    if not found:
        raise FlowError(f"pin report line 1 is not understood: {lines[0]!r}")
    origin = (float(found.group(1)), float(found.group(2)))
    if found.group(3) != "R0":
        raise FlowError(f"the macro is placed in {found.group(3)}, expected R0")

    pins = {}
    for number, line in enumerate(lines[1:-1], 2):
        found = PIN_LINE.fullmatch(line)
        if not found:
            raise FlowError(f"pin report line {number} is not understood: {line!r}")
        name, sig_type, io_type, net, shapes, reached, cell_pins = found.groups()
        if name in pins:
            raise FlowError(f"pin report lists {name} twice")
        if int(reached) > int(shapes):
            raise FlowError(f"pin report gives {name} {reached} shapes reached of {shapes}")
        pins[name] = {"sig_type": sig_type, "io_type": io_type, "net": None if net == "-" else net,
                      "shapes": int(shapes), "reached": int(reached), "cell_pins": int(cell_pins)}

    found = COUNT_LINE.fullmatch(lines[-1]) if len(lines) > 1 else None
    if not found:
        raise FlowError(f"pin report does not end with its pin count: {lines[-1]!r}")
    if int(found.group(1)) != len(pins):
        raise FlowError(f"pin report lists {len(pins)} pins and counts {found.group(1)}")
    return origin, pins


def pin_figures(pins):
    """Unconnected pins, standard-cell pins on analog nets and LEF type errors of the macro."""
    lef_type_errors = sum(1 for name in set(pins) | set(PIN_TYPES)
                          if name not in pins or (pins[name]["sig_type"], pins[name]["io_type"]) != PIN_TYPES.get(name))

    unconnected = 0
    for name, pin in pins.items():
        wanted = SUPPLY_NETS.get(name)
        if pin["net"] is None or (wanted and pin["net"] != wanted) or not 0 < pin["reached"] == pin["shapes"]:
            unconnected += 1

    # Take a pin as analog by its LEF use or by the table, so that a LEF that
    # drops the use cannot hide a cell on the net
    analog = {name for name, pin in pins.items()
              if pin["sig_type"] == "ANALOG" or PIN_TYPES.get(name, ("",))[0] == "ANALOG"}
    analog_cell_pins = sum(pins[name]["cell_pins"] for name in analog if pins[name]["net"] is not None)
    return {"unconnected_pins": unconnected, "analog_cell_pins": analog_cell_pins, "lef_type_errors": lef_type_errors}


def position_figures(work):
    """Figures of one finished position in the folder work, with the macro's origin."""
    reports, _ = flow.folders(work, DESIGN)
    result = flow.layout_figures(work, DESIGN)
    origin, pins = read_pins(flow.read_report(reports / "6_rx_pins.rpt"))
    result.update(pin_figures(pins))
    return origin, result


def check_origin(origin, wanted):
    """Refuse a macro that did not land at its position."""
    if any(abs(got - want) > 5e-4 for got, want in zip(origin, wanted)):
        raise FlowError(f"the macro landed at {origin[0]} {origin[1]} um instead of {wanted[0]} {wanted[1]} um")


def worst(results):
    """Largest value of each figure over the positions."""
    return {figure: max(result[figure] for result in results) for figure in FIGURES}


def copy_views(folders):
    """Copy the macro's LEF and GDS into each run folder, read once for all."""
    for name in ("rx.lef", "rx.gds"):
        source = VIEWS / name
        try:
            data = source.read_bytes()
        except OSError as error:
            raise FlowError(f"cannot read {source}: {error.strerror}, run make layout first") from None
        if not data:
            raise FlowError(f"{source} is empty")
        for folder in folders:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / name).write_bytes(data)


def run_positions(work):
    """Run the flow at both positions at once, each in its own folder."""
    folders = [work / name for name, _ in POSITIONS]
    copy_views(folders)

    def one(position, folder):
        name, (x, y) = position
        flow.run(folder, CONFIG, [f"RX_ORIGIN={x} {y}"], label=f"integration: {name}", timeout=TIMEOUT_S)

    with ThreadPoolExecutor(max_workers=len(POSITIONS)) as pool:
        runs = [pool.submit(one, position, folder) for position, folder in zip(POSITIONS, folders)]
    errors = [f"{name}: {run.exception()}" for (name, _), run in zip(POSITIONS, runs) if run.exception()]
    if errors:
        raise FlowError("; ".join(errors))
    return folders


def main(argv=None):
    work = flow.work_folder(argv, "integration", "build/chip")
    if work is None:
        return 2
    print(f"integration: {SHARED_SUPPLY}", file=sys.stderr)
    try:
        folders = run_positions(work)
        results = []
        for (name, wanted), folder in zip(POSITIONS, folders):
            print(f"integration: reading the reports of the {name} position", file=sys.stderr)
            origin, result = position_figures(folder)
            check_origin(origin, wanted)
            print(f"integration: {name} position, macro origin {origin[0]:.3f} {origin[1]:.3f} um", file=sys.stderr)
            results.append(result)
    except FlowError as error:
        print(f"integration: error: {error}", file=sys.stderr)
        return 1

    for (name, _), result in zip(POSITIONS, results):
        for figure in FIGURES:
            print(f"{figure}_{name} = {result[figure]}")
    for figure, value in worst(results).items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
