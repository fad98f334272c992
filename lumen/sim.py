"""Channel simulation through ngspice."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from lumen import figures, trim

ROOT = Path(__file__).resolve().parent.parent
PAD_SWEEP = (0.1, 0.7, 0.05)
TIMEOUT_S = 600


class SimulationError(RuntimeError):
    """An ngspice run that failed or gave no usable data."""


def _replace_line(text, pattern, line, what):
    text, count = re.subn(pattern, line, text, flags=re.M)
    if count != 1:
        raise SimulationError(f"corner header has {count} {what} lines, expected one")
    return text


class Simulator:
    """Runs decks on the channel at the corner of a signoff header.

    vdd and temp, when given, replace the header's supply and temperature and
    keep its process, passives and mismatch seed. That is how a part is trimmed
    at the tester's conditions and judged at the corner's.
    """

    def __init__(self, header, netlist, folder, vdd=None, temp=None):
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

    @classmethod
    def from_environment(cls, folder=None, **conditions):
        try:
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            folder = folder or os.environ["SIGNOFF_DIR"]
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None
        return cls(header, netlist, folder, **conditions)

    def run(self, name, body, outputs):
        """Run one deck and return the wrdata tables it wrote, by file name."""
        self.runs += 1
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)

        # Write the deck
        rtc = 1.0 - 2.5e-3 * (self.temp - 27.0)
        deck = "\n".join([
            self.header,
            f".include {self.netlist}",
            f".include {ROOT / 'spice' / 'rx.spice'}",
            "* res_xhigh_po length scale for the temperature coefficient the model drops",
            f".param rtc={rtc:.6f}",
            "* a sweep step moves the pad current by 0.1 nA, far under the default tolerance",
            ".options reltol=1e-5 abstol=1e-14 vntol=1e-8 itl2=20",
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
        errors = [line for line in log.splitlines() if "error" in line.lower()]
        if completed.returncode != 0 or errors:
            detail = errors[0] if errors else f"exit {completed.returncode}"
            raise SimulationError(f"{folder}: ngspice failed: {detail}")
        return {output: figures.read_wrdata(folder / output) for output in outputs}


class PadBackend:
    """Tester in test mode: forces the pad at 1 uA of input and reads its current."""

    def __init__(self, simulator):
        self.simulator = simulator
        self._sweeps = {}

    def _run(self, code, start, stop, step, tag, extra=""):
        body = f"""* Pad sweep, code {code}
.param code={code} test=1
.include {ROOT / 'benches' / 'harness.inc'}
{extra}
Vdd vdd 0 dc {{vdd}}
Ipd in 0 dc 1u
Vpad pad 0 dc 0.4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vpad {start} {stop + step / 2} {step}
wrdata pad.dc i(vpad) v(out) v(xrx.xtrim.sense) v(in)
.endc"""
        name = f"pad_{self.simulator.temp:g}C_code{code}{tag}"
        return self.simulator.run(name, body, ["pad.dc"])["pad.dc"]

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
        data = self._run(code, start, stop, step, "" if full else f"_{len(voltages)}points")
        swept = _scale(data)
        currents = np.array(data["i(vpad)"])
        vdd = self.simulator.vdd

        # Approach any point on a false root again from 20 mV below, in small steps
        for index, voltage in enumerate(swept):
            if figures.state_problem(vdd, data["v(out)"][index], data["v(xrx.xtrim.sense)"][index],
                                     data["v(in)"][index]) is None:
                continue
            retry = self._run(code, voltage - 0.02, voltage, 0.001, f"_retry{index}")
            problem = figures.state_problem(vdd, retry["v(out)"][-1], retry["v(xrx.xtrim.sense)"][-1], retry["v(in)"][-1])
            if problem is not None or abs(_scale(retry)[-1] - voltage) > trim.VOLTAGE_MATCH:
                raise SimulationError(f"code {code} at {voltage:g} V: no valid operating point ({problem})")
            currents[index] = retry["i(vpad)"][-1]
        if full:
            self._sweeps[code] = (swept, currents)
        return swept, currents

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


def _scale(data):
    """The sweep variable, which wrdata writes first."""
    return next(iter(data.values()))


def transfer(simulator, code, currents):
    """Output voltage against photodiode current in normal mode, at one code."""
    low, high, step = currents
    body = f"""* Transfer sweep, code {code}
.param code={code} test=0
.include {ROOT / 'benches' / 'harness.inc'}
Vdd vdd 0 dc {{vdd}}
Ipd in 0 dc 1u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Ipd {low} {high + step / 2} {step}
wrdata transfer.dc v(out) v(xrx.xtrim.sense) v(in)
.endc"""
    data = simulator.run(f"transfer_code{code}", body, ["transfer.dc"])["transfer.dc"]
    for index, current in enumerate(_scale(data)):
        problem = figures.state_problem(simulator.vdd, data["v(out)"][index], data["v(xrx.xtrim.sense)"][index], data["v(in)"][index])
        if problem is not None:
            raise SimulationError(f"transfer at {current:g} A: {problem}")
    return _scale(data), data["v(out)"]
