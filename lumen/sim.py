"""Channel simulation through ngspice."""

import copy
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lumen import figures, kitfets, trim

ROOT = Path(__file__).resolve().parent.parent
PAD_SWEEP = (0.1, 0.7, 0.05)
STRATEGIES = ("continuation", "conditions", "stepping", "small-gmin", "power-up")
# Steps of supply and temperature from the start state's conditions to the
# deck's own, for the conditions strategy
CONDITION_STEPS = 4
APPROACH_STEPS = (0.01, 0.001)
RECOVERED = re.compile(r"^Error: \S+, \S+ out of range for \^$")
# Outside HSPICE compatibility mode the same overflow can end in another
# operator of the poly body's expression, which ngspice names on the next line
OVERFLOW = re.compile(r"^Error: \S+, \S+ out of range for [-+*/^]$")
POLY_BODY = re.compile(r"^\s+in line b\.\S*\.brbody$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
TIMEOUT_S = 600
# Block instances of rx, whose inner nets a flat extraction of rx names
# INSTANCE_NET rather than INSTANCE.NET
BLOCK_INSTANCES = ("xbias", "xfvf", "xmirror", "xtrim", "xload", "xfollower", "xpad", "xalc")
BLOCKS = ("bias", "fvf", "mirror", "trim_array", "load", "follower", "trim_pad", "alc")
# A dc sweep of the channel fails its plain Newton solve at every point that
# takes a state vector that no point has written yet, the second and third
# with ngspice's default maxord of 2, and each such point then costs about a
# hundred iterations of a fresh operating point. maxord bears only on a
# transient's integration, so a sweep deck without one sets it to 1 and
# loses one such point instead of two (doc/notes/alc-simulation-cost.md).
DC_ORDER = "\n.options maxord=1"
SWEEP_TOLERANCE = """* a sweep step moves the pad current by 0.1 nA, far under the default tolerance
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 itl2=20"""


# The last valid state of a sweep in this process. A new Simulator starts its
# first sweep from it, because the same part at another supply, temperature
# or code lies far nearer its solution than the harness's few nodesets, and
# a plain Newton solve from it takes a few iterations where gmin stepping
# from the harness's nodesets takes hundreds. Every point still passes the
# state check, and a start that fails falls through the same strategies.
_last_state = {}
_last_conditions = []


def recovered(line, after):
    """True for an overflow of the poly resistor model's expression that ngspice abandons and retries."""
    return bool(RECOVERED.search(line) or (OVERFLOW.match(line) and POLY_BODY.match(after)))


class SimulationError(RuntimeError):
    """An ngspice run that failed or gave no usable data."""


def _replace_line(text, pattern, line, what):
    text, count = re.subn(pattern, line, text, flags=re.M)
    if count != 1:
        raise SimulationError(f"corner header has {count} {what} lines, expected one")
    return text


def _subckt_body(text, cell):
    """Lines of one subcircuit's definition, or None when the text does not define it."""
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b", text, flags=re.M | re.S | re.I)
    return found.group(0).splitlines() if found else None


def flat_top(text):
    """True when the netlist defines rx as one flat extraction, with no block instances."""
    body = _subckt_body(text, "rx")
    if body is None:
        return False
    for line in body[1:]:
        fields = line.split()
        if fields and fields[0][0] in "xX" and any(field.lower() in BLOCKS for field in fields[1:]):
            return False
    return True


def drop_inert_devices(text):
    """The netlist without the MOSFETs whose four terminals lie on one net, and their count.

    An extraction keeps every dummy of the arrays, about 250 devices with
    gate, drain, source and well on vdd in the DAC alone. Such a device
    carries no current and puts no charge on any other node, but ngspice
    still evaluates it at every iteration, where it took a quarter of the
    load time of the whole macro.
    """
    lines, dropped = [], 0
    for line in text.splitlines():
        fields = line.split()
        positional = [field for field in fields[1:] if "=" not in field]
        if fields and fields[0][0] in "xX" and _fet(fields[1:]) and len(set(positional[:4])) == 1:
            dropped += 1
            continue
        lines.append(line)
    return "\n".join(lines) + "\n", dropped


def scale_poly_resistors(text):
    """The netlist with every plain res_xhigh_po length multiplied by rtc.

    Magic writes a drawn poly resistor with its drawn length, so it would miss
    the temperature scaling that the schematics get through l={L*rtc}. A length
    that is already an expression is left as it is.
    """
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX" and any(f.lower().startswith("sky130_fd_pr__res_xhigh_po") for f in fields):
            line, count = re.subn(r"(?<=\s)([lL]\s*=\s*)([-+0-9.eE]+)(?=\s|$)", r"\1{\2*rtc}", line)
            if count != 1 and "rtc" not in line:
                raise SimulationError(f"poly resistor without a plain length: {line.strip()}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def _fet(fields):
    """True for a kit MOSFET instance line split into fields."""
    positional = [field for field in fields if "=" not in field]
    return len(positional) == 5 and re.match(r"sky130_fd_pr__[np]fet", positional[4], flags=re.I) is not None


def open_top(text, spice=ROOT / "spice"):
    """rx as rx_open, with two loops cut for double injection.

    The g line is cut at the mirror's gates, which land on the new port gm
    while the FVF keeps driving g, and the follower's feedback is cut at its
    input, which lands on the new port inn. A flat extraction is cut at the
    gates of the MOSFETs on those nets; a netlist of blocks at the mirror's g
    and the follower's inn ports. The new ports follow rx's own, as g gm inn.
    """
    body = _subckt_body(text, "rx")
    if body is None:
        raise SimulationError("the netlist defines no rx")
    header = body[0].split()
    header[1] = "rx_open"
    lines = [" ".join(header + ["g", "gm", "inn"])]
    cuts = {"gm": 0, "inn": 0}
    flat = flat_top(text)
    for line in body[1:]:
        fields = line.split()
        if flat and fields and fields[0][0] in "xX" and _fet(fields[1:]):
            if fields[2] == "g":
                fields[2], line = "gm", None
                cuts["gm"] += 1
            elif fields[2] == "out":
                fields[2], line = "inn", None
                cuts["inn"] += 1
        elif not flat and fields and fields[0].lower() in ("xmirror", "xfollower"):
            block = fields[-1].lower()
            port = "g" if block == "mirror" else "inn"
            schematic = spice / f"{block}.spice"
            ports = _subckt_body(schematic.read_text(), block)[0].split()[2:] if schematic.is_file() else []
            if port not in ports or len(ports) != len(fields) - 2:
                raise SimulationError(f"cannot cut {fields[0]} at its {port} port")
            fields[1 + ports.index(port)] = "gm" if port == "g" else "inn"
            line = None
            cuts["gm" if port == "g" else "inn"] += 1
        lines.append(line if line is not None else " ".join(fields))
    missing = [name for name, count in cuts.items() if count == 0]
    if missing:
        raise SimulationError(f"rx has nothing to cut onto {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def inline_benches(text, folder=None, depth=0):
    """Deck text with every include of a file in benches/ replaced by that file's text.

    A flat rx renames the probes of block nets, and the includes of the
    channel harness hold such probes too, so they are renamed with the deck.
    A relative path is taken from the including file's folder, as ngspice
    does, and from the project's root for the deck itself.
    """
    if depth > 4:
        raise SimulationError("benches/ includes nest more than four deep")
    benches = ROOT / "benches"

    def expand(found):
        path = Path(found.group(1))
        if not path.is_absolute():
            path = (folder or ROOT) / path
        if path.parent != benches:
            return found.group(0)
        if not path.is_file():
            raise SimulationError(f"{path}: no such include")
        return inline_benches(path.read_text(), benches, depth + 1)

    return re.sub(r"^\.include\s+(\S+)\s*$", expand, text, flags=re.M | re.I)


def extracted_names(text):
    """Deck text with each probe of a block's inner net renamed for a flat rx."""
    blocks = "|".join(BLOCK_INSTANCES)
    return re.sub(rf"\bxrx\.({blocks})\.(?=[A-Za-z_])", r"xrx.\1_", text)


class Simulator:
    """Runs decks on the channel at the corner of a signoff header.

    vdd and temp, when given, replace the header's supply and temperature and
    keep its process, passives and mismatch seed. That is how a part is trimmed
    at the tester's conditions and judged at the corner's.
    """

    def __init__(self, header, netlist, folder, vdd=None, temp=None, top=True):
        self.folder = Path(folder)
        self.netlist = Path(netlist)
        text = Path(header).read_text()
        if vdd is not None:
            text = _replace_line(text, r"^\.param vdd=.*$", f".param vdd={vdd}", "supply")
        if temp is not None:
            text = _replace_line(text, r"^\.temp .*$", f".temp {temp}", "temperature")
        found = re.search(r"^\.temp\s+(\S+)", text, flags=re.M)
        if not found:
            raise SimulationError("corner header has no .temp line")
        self.temp = float(found.group(1))
        found = re.search(r"^\.param vdd=(\S+)", text, flags=re.M)
        if not found:
            raise SimulationError("corner header has no supply line")
        self.vdd = float(found.group(1))
        self.header = text
        self.runs = 0
        self.guess = dict(_last_state)
        # Supply and temperature of the guess, or None
        self.guess_conditions = _last_conditions[0] if _last_conditions and self.guess else None
        self._cells = None
        self._fast_cells = None
        kit = kitfets.kit_path(text)
        self.hoister = kitfets.Hoister(kit) if kit is not None else None
        self.flat = False
        self.defines_top = False
        self.top = top

    @classmethod
    def from_environment(cls, folder=None, **conditions):
        try:
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            folder = folder or os.environ["SIGNOFF_DIR"]
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None
        return cls(header, netlist, folder, **conditions)

    def cells(self):
        """Path of the run's copy of the netlist with its poly resistors scaled, written once."""
        if self._cells is None:
            if not self.netlist.is_file():
                raise SimulationError(f"{self.netlist}: no netlist")
            text = self.netlist.read_text()
            self.flat = flat_top(text)
            self.defines_top = _subckt_body(text, "rx") is not None
            self.folder.mkdir(parents=True, exist_ok=True)
            self._cells = self.folder / "cells_scaled.spice"
            text, dropped = drop_inert_devices(scale_poly_resistors(text))
            print(f"netlist: {dropped} devices with every terminal on one net left out", file=sys.stderr)
            self._cells.write_text(text)
        return self._cells

    def at(self, vdd, temp):
        """This simulator at another supply and temperature, with the same netlist and folder and no guess."""
        other = copy.copy(self)
        other.header = _replace_line(self.header, r"^\.param vdd=.*$", f".param vdd={vdd:.6g}", "supply")
        other.header = _replace_line(other.header, r"^\.temp .*$", f".temp {temp:.6g}", "temperature")
        other.vdd, other.temp = float(f"{vdd:.6g}"), float(f"{temp:.6g}")
        other.guess, other.guess_conditions = {}, None
        return other

    def fast_cells(self):
        """Path of the copy of cells() that ngspice reads, its kit MOSFETs on shared cards (lumen.kitfets)."""
        if self._fast_cells is None:
            text = self.cells().read_text()
            if self.hoister is not None:
                try:
                    text, used, _ = self.hoister.rewrite(text)
                    text = "* Written by lumen.kitfets from cells_scaled.spice\n" + self.hoister.cards(used) + text
                except kitfets.KitError as error:
                    raise SimulationError(f"{self.netlist}: {error}") from None
                self._cells_families = set(used)
                self._cells_sizes = {key: set(self.hoister.sizes[key]) for key in used}
            else:
                self._cells_families = set()
            self._fast_cells = self.folder / "cells_fast.spice"
            self._fast_cells.write_text(text)
        return self._fast_cells

    def _fast_body(self, body):
        """A deck body with the kit MOSFETs of its own subcircuits rewritten as in fast_cells()."""
        if self.hoister is None:
            return body
        try:
            body, used, _ = self.hoister.rewrite(body)
            missing = [key for key in used if key not in self._cells_families]
            grown = [key for key in used if key in self._cells_families and self.hoister.sizes[key] != self._cells_sizes[key]]
            if grown:
                # The cells hold only the bins of their own sizes
                raise SimulationError(f"deck body: a {grown[0][0]} of a size that the netlist lacks, whose bin "
                                      "the written cards leave out")
            return (self.hoister.cards(missing) if missing else "") + body
        except kitfets.KitError as error:
            raise SimulationError(f"deck body: {error}") from None

    def run(self, name, body, outputs, stepping=False, sweep_tolerance=True, temperature_scale=True):
        """Run one deck and return the wrdata tables it wrote, by file name.

        stepping True skips the first plain Newton solve of every point
        (noopiter), which a sweep otherwise continues from its last point.
        sweep_tolerance False keeps ngspice's default tolerances, which a
        transient record needs no tighter. temperature_scale False leaves the
        poly resistor scale to a body that includes benches/corner.inc.
        """
        self.runs += 1
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)

        # Write the deck, with rx from spice/ only where the netlist lacks it
        cells = self.fast_cells()
        if self.flat:
            body = extracted_names(inline_benches(body))
        body = self._fast_body(body)
        header = re.sub(r"^(\.option.*?)\s+noopiter\b", r"\1", self.header, flags=re.M)
        if stepping:
            header += "\n.options noopiter"
        deck = "\n".join([
            header,
            f".include {cells}",
            f".include {ROOT / 'spice' / 'rx.spice'}" if self.top and not self.defines_top else "",
            f".param tempc={self.temp:g}" if temperature_scale else "",
            f".include {ROOT / 'benches' / 'resistor_tc.inc'}" if temperature_scale else "",
            SWEEP_TOLERANCE if sweep_tolerance else "",
            body,
            ".end",
            "",
        ])
        (folder / "run.sp").write_text(deck)

        # Run ngspice and refuse any error
        try:
            completed = subprocess.run(
                ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S
            )
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{folder}: ngspice ran past {TIMEOUT_S} s") from None
        log = completed.stdout + completed.stderr
        (folder / "run.log").write_text(log)

        # An overflow in the poly resistor's expression is an iteration that
        # ngspice abandons and retries with gmin stepping. The caller's state
        # check on every point decides whether the retry found the circuit's
        # own state, so only that message is let through here.
        errors = [
            line for line, after in zip(log.splitlines(), log.splitlines()[1:] + [""])
            if "error" in line.lower() and not recovered(line, after) and not FIGURE.match(line)
        ]
        if completed.returncode != 0 or errors:
            detail = errors[0] if errors else f"exit {completed.returncode}"
            raise SimulationError(f"{folder}: ngspice failed: {detail}")
        return {output: figures.read_wrdata(folder / output) for output in outputs}


class PadBackend:
    """Tester in test mode: forces the pad at 1 uA of input and reads its current."""

    def __init__(self, simulator):
        self.simulator = simulator
        self._sweeps = {}

    def _sweep(self, code, voltages):
        """Pad currents at equally spaced voltages, from a full sweep when one exists."""
        if code in self._sweeps:
            return self._sweeps[code]
        steps = np.diff(voltages)
        if len(voltages) < 2 or np.ptp(steps) > trim.VOLTAGE_MATCH or steps[0] <= 0.0:
            raise SimulationError(f"pad voltages {list(voltages)} are not an increasing even sweep")
        start, stop, step = voltages[0], voltages[-1], float(steps[0])
        full = abs(start - PAD_SWEEP[0]) <= trim.VOLTAGE_MATCH and abs(stop - PAD_SWEEP[1]) <= trim.VOLTAGE_MATCH \
            and abs(step - PAD_SWEEP[2]) <= trim.VOLTAGE_MATCH
        # Force the pad through the probe's 1 kohm, as every other bench input
        source = "Vpad padd 0 dc 0.4\nRpad padd pad 1k"
        body = _sweep_body(f"Pad sweep, code {code}", code, 1, source, "i(vpad)")
        simulator = self.simulator
        name = f"pad_{simulator.vdd:g}V_{simulator.temp:g}C_code{code}" + ("" if full else f"_{len(voltages)}points")
        print(f"pad sweep of code {code}, {len(voltages)} points at {simulator.vdd:g} V and {simulator.temp:g} C",
              file=sys.stderr)
        data = checked_sweep(simulator, name, body, ("Vpad", start, stop, step))
        result = (_scale(data), np.array(data["i(vpad)"]))
        if full:
            self._sweeps[code] = result
        return result

    def measure(self, code, voltages):
        code = int(code)
        voltages = [float(voltage) for voltage in voltages]
        sweep_v, sweep_i = self._sweep(code, np.array(sorted(voltages)))
        currents = []
        for voltage in voltages:
            index = int(np.argmin(np.abs(sweep_v - voltage)))
            if abs(sweep_v[index] - voltage) > trim.VOLTAGE_MATCH:
                raise SimulationError(f"pad sweep has no point at {voltage:g} V")
            currents.append(float(sweep_i[index]))
        return currents


def _read_state(data, index=-1):
    """Node voltages at one point, by default the last, of a sweep written with 'wrdata all'."""
    return {
        name: float(values[index])
        for name, values in data.items()
        if "#" not in name and "(" not in name and "sweep" not in name and not name.endswith("_probe")
    }


def _nodesets(state):
    return "\n".join(f".nodeset v({node})={value:.9g}" for node, value in state.items())


def _sweep_body(title, code, test, source, vectors):
    """Deck body of one channel sweep, with the placeholders that checked_sweep fills."""
    return f"""* {title}
.param code={code} test={test} iin=1u
.include {ROOT / 'benches' / 'harness.inc'}
SUPPLY
GUESS
Ipd in 0 dc 1u
{source}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
POWER_UP
SWEEP
wrdata sweep.dc {vectors} v(out) v(xrx.xtrim.sense) v(in)
wrdata state.dc all
.endc"""


def _problems(simulator, data):
    points = zip(data["v(out)"], data["v(xrx.xtrim.sense)"], data["v(in)"])
    return [figures.state_problem(simulator.vdd, *point) for point in points]


def checked_sweep(simulator, name, body, sweep):
    """Run a DC sweep deck until every point is a valid state of the circuit.

    The kit's poly resistor has false roots hundreds of volts away. The deck
    starts from the last valid state of this part where there is one, as a
    full set of nodesets, and then tries plain continuation, a walk of the
    first point from that state's supply and temperature to the deck's
    (see _walk_conditions), stepping at every point, a smaller gmin, and a
    supply ramp that reaches the operating point through time. A point that still lands on a false root is solved
    again from its valid neighbour (see _approach). The body carries SUPPLY,
    GUESS, POWER_UP and SWEEP, which each run fills in. sweep is (source,
    start, stop, step).
    """
    source, start, stop, step = sweep
    unit = 1e-6 if source == "Ipd" else 1.0
    failures = []
    for strategy in STRATEGIES:
        supply, power_up = "Vdd vdd 0 dc {vdd}", ""
        if strategy == "power-up":
            supply, power_up = "Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})", "tran 100n 200u uic"
        options = "\n.options gmin=1e-15" if strategy == "small-gmin" else ""
        if strategy != "power-up":
            options += DC_ORDER
        template = body.replace("SUPPLY", supply).replace("POWER_UP", power_up)

        def run(tag, first, last, increment, state, strategy=strategy, options=options, template=template,
                at=simulator):
            line = f"dc {source} {first:.9g} {last + increment / 2:.9g} {increment:.9g}"
            deck = template.replace("GUESS", _nodesets(state) + options).replace("SWEEP", line)
            return at.run(f"{name}_{strategy}{tag}", deck, ["sweep.dc", "state.dc"], stepping=strategy == "stepping")

        try:
            start_state = simulator.guess
            if strategy == "conditions":
                start_state = _walk_conditions(simulator, run, start, step)
            outputs = run("", start, stop, step, start_state)
        except (SimulationError, figures.DataError) as error:
            failures.append(f"{strategy}: {error}")
            continue
        data = outputs["sweep.dc"]
        problems = _problems(simulator, data)

        # Solve each false point again from a valid neighbour
        scale = _scale(data)
        for index, problem in enumerate(problems):
            if problem is None:
                continue
            neighbours = [other for other in (index - 1, index + 1) if 0 <= other < len(problems) and problems[other] is None]
            if not neighbours:
                break
            origin = neighbours[0]
            row = _approach(simulator, run, f"_point{index}", scale[origin], scale[index],
                            _read_state(outputs["state.dc"], origin), unit)
            if row is None:
                break
            for column in data:
                data[column][index] = row[column]
            problems[index] = None
        bad = [problem for problem in problems if problem is not None]
        if not bad:
            state = _read_state(outputs["state.dc"])
            if state and figures.state_problem(simulator.vdd, state.get("out", -1.0), state.get("xrx.xtrim.sense", -1.0),
                                               state.get("in", -1.0)) is None:
                simulator.guess = state
                simulator.guess_conditions = (simulator.vdd, simulator.temp)
                _last_state.clear()
                _last_state.update(state)
                _last_conditions[:] = [simulator.guess_conditions]
            return data
        failures.append(f"{strategy}: {bad[0]}")
    raise SimulationError(f"{name}: no valid sweep ({'; '.join(failures)})")


def _walk_conditions(simulator, run, start, step):
    """A valid state at the sweep's first point, reached from the guess's supply and temperature.

    A part's state at the tester's 1.8 V and 27 C can lie too far from its
    state at a corner's supply and temperature for a plain Newton solve from
    it, and gmin stepping from it can land on the poly model's false root at
    every point. The first point is then solved alone at conditions that
    step from the guess's to the deck's, each from the state before.
    """
    if not simulator.guess or simulator.guess_conditions is None:
        raise SimulationError("no start state at other conditions")
    vdd_from, temp_from = simulator.guess_conditions
    if (vdd_from, temp_from) == (simulator.vdd, simulator.temp):
        raise SimulationError("the start state is at the deck's own conditions")
    state = simulator.guess
    for index in range(1, CONDITION_STEPS):
        share = index / CONDITION_STEPS
        vdd = vdd_from + (simulator.vdd - vdd_from) * share
        temp = temp_from + (simulator.temp - temp_from) * share
        print(f"first point at {vdd:.4g} V and {temp:.4g} C on the way to the deck's conditions", file=sys.stderr)
        between = simulator.at(vdd, temp)
        outputs = run(f"_step{index}", start, start, step, state, at=between)
        problem = _problems(between, outputs["sweep.dc"])[-1]
        if problem is not None:
            raise SimulationError(f"at {vdd:.4g} V and {temp:.4g} C: {problem}")
        state = _read_state(outputs["state.dc"])
    return state


def _approach(simulator, run, tag, origin, target, state, unit):
    """The row of a false point solved again from its valid neighbour, or None.

    Every try starts from the neighbour's full state as nodesets. The point is
    first solved alone, then reached from the neighbour in steps of 10 mV and
    at last 1 mV (10 nA and 1 nA on the photodiode current), because each
    step costs a Newton solve of the slow poly resistor model. A row is taken
    only when it passes the state check at the target itself.
    """
    direction = 1.0 if target > origin else -1.0
    coarse, fine = (step * unit for step in APPROACH_STEPS)
    tries = [
        ("alone", target, target, fine),
        ("coarse", origin, target, direction * coarse),
        ("fine", origin, target, direction * fine),
    ]
    for label, first, last, increment in tries:
        print(f"false point at {target:g} solved again from {origin:g} ({label})", file=sys.stderr)
        try:
            retry = run(f"{tag}_{label}", first, last, increment, state)["sweep.dc"]
        except (SimulationError, figures.DataError):
            continue
        if _problems(simulator, retry)[-1] is not None or abs(_scale(retry)[-1] - target) > abs(increment) / 100:
            continue
        return {column: values[-1] for column, values in retry.items()}
    return None


def _scale(data):
    """The sweep variable, which wrdata writes first."""
    return next(iter(data.values()))


def transfer(simulator, code, currents):
    """Output voltage against photodiode current in normal mode, at one code."""
    low, high, step = currents
    body = _sweep_body(f"Transfer sweep, code {code}", code, 0, "", "")
    data = checked_sweep(simulator, f"transfer_code{code}", body, ("Ipd", low, high, step))
    return _scale(data), data["v(out)"]
