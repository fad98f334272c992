"""Bench data and simulation back-end tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lumen import figures, poly, sim  # noqa: E402

OP_NAMES = ["v(xrx.out_i)", "temp", "v(out)", "v(xrx.xtrim.sense)", "v(in)", "v(vdd)"]

HEADER = """* tt
.param MC_MM_SWITCH=0
.option seed=3
.temp 70
.param vdd=1.98
"""


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# Reading wrdata files

def test_read_pairs_complex_columns(tmp_path):
    path = write(tmp_path / "ac", ["frequency", "v(out)", "v(out)", "v(in)"], [[1e3, 1.0, -2.0, 0.5], [1e4, 0.5, -1.0, 0.25]])
    data = figures.read_wrdata(path)
    assert list(data) == ["frequency", "v(out)", "v(in)"]
    assert data["v(out)"][0] == complex(1.0, -2.0)
    assert data["v(in)"].dtype == float
    assert data["frequency"][1] == 1e4


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data rows"),
        ("time v(out)\n", "no data rows"),
        ("time v(out)\n1.0 abc\n", "unreadable number"),
        ("time v(out)\n1.0 2.0 3.0\n", "do not match"),
        ("time v(out)\n1.0 nan\n", "non-finite"),
    ],
)
def test_read_refuses_garbled(tmp_path, text, message):
    path = tmp_path / "bad"
    path.write_text(text)
    with pytest.raises(figures.DataError, match=message):
        figures.read_wrdata(path)


def test_read_refuses_missing(tmp_path):
    with pytest.raises(figures.DataError, match="no such data file"):
        figures.read_wrdata(tmp_path / "absent")


# Pulse gain from a record

def pulse_record(tmp_path, gain_ohm, rise, fall, sense_share=figures.SENSE_RATIO):
    time = np.linspace(0.0, 130e-6, 2601)
    current = np.full_like(time, 0.1e-6)
    current[(time >= rise) & (time < fall)] = 1.2e-6
    out = 0.05 + gain_ohm * current
    columns = [time, out, current, out * sense_share, np.full_like(time, 0.85), np.full_like(time, 1.8)]
    return write(tmp_path / "pulse.tran", ["time", "v(out)", "i(vpd)", "v(xrx.xtrim.sense)", "v(in)", "v(vdd)"],
                 np.column_stack(columns))


def test_pulse_gain_known(tmp_path):
    pulse_record(tmp_path, 512e3, 30e-6, 80e-6)
    assert figures.pulse(tmp_path)["gain_kohm"] == pytest.approx(512.0, rel=1e-9)


def test_pulse_edges_known(tmp_path):
    # A 10% bump after the rise and a 4% dip after the fall, unequal so a swapped edge shows
    time = np.linspace(0.0, 130e-6, 2601)
    current = np.where((time >= 30e-6) & (time < 80e-6), 1.2e-6, 0.1e-6)
    out = 0.05 + 500e3 * current
    step = 500e3 * 1.1e-6
    out[(time >= 31e-6) & (time < 32e-6)] += 0.10 * step
    out[(time >= 85e-6) & (time < 86e-6)] -= 0.04 * step
    write(tmp_path / "pulse.tran", ["time", "v(out)", "i(vpd)", "v(xrx.xtrim.sense)", "v(in)", "v(vdd)"],
          np.column_stack([time, out, current, out * figures.SENSE_RATIO, np.full_like(time, 0.85),
                           np.full_like(time, 1.8)]))
    result = figures.pulse(tmp_path)
    assert result["rise_overshoot_pct"] == pytest.approx(10.0, rel=1e-6)
    assert result["fall_undershoot_pct"] == pytest.approx(4.0, rel=1e-6)
    assert result["out_min_v"] == pytest.approx(0.1 - 0.04 * step, rel=1e-9)
    assert result["floor_margin_v"] == pytest.approx(0.1 - 0.04 * step - 0.085, rel=1e-9)


def test_pulse_refuses_flat_input(tmp_path):
    time = np.linspace(0.0, 1e-4, 100)
    flat = np.ones_like(time)
    write(tmp_path / "pulse.tran", ["time", "v(out)", "i(vpd)", "v(xrx.xtrim.sense)", "v(in)", "v(vdd)"],
          np.column_stack([time, 0.36 * flat, flat, 0.08 * flat, 0.85 * flat, 1.8 * flat]))
    with pytest.raises(figures.DataError, match="never changes"):
        figures.pulse(tmp_path)


def test_pulse_refuses_false_operating_point(tmp_path):
    # The divider on a false root of the poly resistor model
    pulse_record(tmp_path, 512e3, 30e-6, 80e-6, sense_share=2000.0)
    with pytest.raises(figures.DataError, match="false operating point"):
        figures.pulse(tmp_path)


@pytest.mark.parametrize(
    "out, sense, in_node, message",
    [
        (0.45, 0.1, 0.85, None),
        (0.5, 880.0, 0.85, "sense at 880"),
        (-0.96, -0.32, 0.85, "out at -0.96"),
        (0.45, 0.1, 2.5, "in at 2.5"),
        (0.45, 0.15, 0.85, "is not 0.2222 of out"),
    ],
)
def test_state_problem(out, sense, in_node, message):
    problem = figures.state_problem(1.8, out, sense, in_node)
    if message is None:
        assert problem is None
    else:
        assert message in problem


# Noise with the load term

PAIRS = [
    poly.Pair("rpoly_xload_top_bot", "xrx.out_i", "xrx.xload.bot", (poly.Segment("XRl1", "top", "bot", "2.85", "{100*rtc}"),)),
    poly.Pair("rpoly_xbias_rs_vss", "xrx.xbias.rs", "0", (poly.Segment("XRb", "rs", "vss", "0.35", "{60*rtc}"),)),
]


def write_noise_run(folder, groups):
    freq = np.logspace(0, 4, 81)
    density = np.full_like(freq, 1e-12)
    write(folder / "noise.spec", ["frequency", "inoise_spectrum"], np.column_stack([freq, density]))
    write(folder / "noise.op", OP_NAMES, [[0.5, 27.0, 0.45, 0.1, 0.85, 1.8]])
    write(folder / "poly.op", [pair.name for pair in PAIRS], [[495e3, 440e3]])
    (folder / "noise.groups").write_text(groups)


GROUPS = (
    "inoise_total = 1e-10\n"
    "inoise_total_rpoly_xload_top_bot = 3e-11\n"
    "inoise_total_rpoly_xload_top_bot_thermal = 3e-11\n"
    "inoise_total_rpoly_xbias_rs_vss = 4e-11\n"
    "inoise_total.m.xrx.xmirror.xm1a.msky130_fd_pr__pfet_01v8_lvt = 3e-11\n"
    "inoise_total.m.xrx.xmirror.xm1a.msky130_fd_pr__pfet_01v8_lvt.1overf = 2e-11\n"
    "inoise_total.m.xrx.xmirror.xm2a.msky130_fd_pr__pfet_01v8_lvt = 4e-11\n"
)


def test_noise_counts_poly_pairs(tmp_path):
    write_noise_run(tmp_path, GROUPS)
    result = figures.noise(tmp_path, PAIRS)
    total = 1e-12 * math.sqrt(1e4 - 1.0)
    assert result["in_rms_pa"] == pytest.approx(total * 1e12, rel=1e-6)
    assert result["poly_pa"] == pytest.approx(50.0, rel=1e-9)
    assert result["transistors_pa"] == pytest.approx(math.sqrt((total * 1e12) ** 2 - 50.0**2), rel=1e-6)
    assert result["load_kohm"] == pytest.approx(495.0, rel=1e-9)
    assert result["group_mirror_pa"] == pytest.approx(50.0, rel=1e-9)


def test_noise_refuses_missing_totals(tmp_path):
    write_noise_run(tmp_path, GROUPS.replace("inoise_total_rpoly_xbias_rs_vss = 4e-11\n", ""))
    with pytest.raises(figures.DataError, match="rpoly_xbias_rs_vss"):
        figures.noise(tmp_path, PAIRS)
    write_noise_run(tmp_path, "inoise_total = 1e-10\ninoise_total_rpoly_xload_top_bot = 3e-11\n"
                              "inoise_total_rpoly_xbias_rs_vss = 4e-11\n")
    with pytest.raises(figures.DataError, match="no device noise totals"):
        figures.noise(tmp_path, PAIRS)


# Simulation header

def test_simulator_replaces_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    simulator = sim.Simulator(header, tmp_path / "cells.spice", tmp_path, vdd=1.8, temp=27)
    assert ".param vdd=1.8\n" in simulator.header
    assert ".temp 27\n" in simulator.header
    assert ".option seed=3" in simulator.header
    assert simulator.temp == 27.0
    corner = sim.Simulator(header, tmp_path / "cells.spice", tmp_path)
    assert corner.temp == 70.0 and ".param vdd=1.98" in corner.header


def test_simulator_refuses_header_without_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".temp 70\n", ""))
    with pytest.raises(sim.SimulationError, match="temperature"):
        sim.Simulator(header, tmp_path / "cells.spice", tmp_path, temp=27)


def test_simulator_needs_signoff_environment(monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(variable, raising=False)
    with pytest.raises(sim.SimulationError, match="SIGNOFF_HEADER"):
        sim.Simulator.from_environment()


# Overflows of the poly resistor model that ngspice retries

def test_overflow_of_the_power_is_recovered_wherever_it_lies():
    assert sim.recovered("Error: 1.5857e+158, 2 out of range for ^", "")


def test_overflow_of_another_operator_is_recovered_in_a_poly_body():
    line = "Error: 0, -inf out of range for -"
    assert sim.recovered(line, "    in line b.xrx.x999.x0.brbody")
    assert not sim.recovered(line, "    in line b.xrx.bsense")
    assert not sim.recovered(line, "")


def test_other_errors_are_not_recovered():
    assert not sim.recovered("Error: no such vector v(out)", "    in line b.xrx.x999.x0.brbody")


# Start states walked from the guess's supply and temperature to the deck's

class WalkingSimulator:
    def __init__(self, vdd, temp, guess, conditions):
        self.vdd, self.temp, self.guess, self.guess_conditions = vdd, temp, guess, conditions

    def at(self, vdd, temp):
        return WalkingSimulator(vdd, temp, {}, None)


def test_conditions_walk_steps_from_the_guess_to_the_deck():
    visited = []

    def run(tag, first, last, increment, state, at):
        visited.append((tag, round(at.vdd, 4), round(at.temp, 4), state["n"]))
        row = {"v-sweep": np.array([first]), "v(out)": np.array([0.1]), "v(xrx.xtrim.sense)": np.array([0.1 * 2 / 9]),
               "v(in)": np.array([0.84])}
        return {"sweep.dc": row, "state.dc": {"n": np.array([state["n"] + 1]), "out": np.array([0.1])}}

    simulator = WalkingSimulator(1.62, 0.0, {"n": 0}, (1.8, 27.0))
    state = sim._walk_conditions(simulator, run, 0.1, 0.05)
    assert visited == [("_step1", 1.755, 20.25, 0), ("_step2", 1.71, 13.5, 1), ("_step3", 1.665, 6.75, 2)]
    assert state["n"] == 3


def test_conditions_walk_needs_a_guess_at_other_conditions():
    with pytest.raises(sim.SimulationError, match="no start state"):
        sim._walk_conditions(WalkingSimulator(1.62, 0.0, {}, None), None, 0.1, 0.05)
    with pytest.raises(sim.SimulationError, match="own conditions"):
        sim._walk_conditions(WalkingSimulator(1.8, 27.0, {"n": 0}, (1.8, 27.0)), None, 0.1, 0.05)
