"""Bench starts."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lumen import bench, figures, sim  # noqa: E402

COLUMNS = ["time", "v(out)", "i(vpd)", "v(xrx.xtrim.sense)", "v(in)", "v(vdd)"]


def write_record(path, time, current, out, sense_share):
    rows = np.column_stack([time, out, current, out * sense_share, np.full_like(time, 0.85), np.full_like(time, 1.8)])
    lines = [" ".join(COLUMNS)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def pulse_record(path, sense_share):
    time = np.linspace(0.0, 130e-6, 2601)
    current = np.where((time >= 30e-6) & (time < 80e-6), 1.2e-6, 0.1e-6)
    write_record(path, time, current, 0.05 + 500e3 * current, sense_share)


class FakeSimulator:
    """Records the runs it is asked for and writes each one's record through write."""

    def __init__(self, folder, write):
        self.folder = folder
        self.write = write
        self.names = []

    def run(self, name, body, outputs, stepping=False, sweep_tolerance=True, temperature_scale=True):
        assert "harness.inc" in body and not sweep_tolerance and not temperature_scale
        self.names.append(name)
        folder = self.folder / name
        folder.mkdir()
        self.write(name, body, folder)
        return {}


def pulse_writer(good_from):
    """Pulse records on the false root until the start named good_from."""
    def write(name, body, folder):
        pulse_record(folder / "pulse.tran", figures.SENSE_RATIO if name.endswith(good_from) else 1000.0)
    return write


def test_pulse_tries_the_next_start(tmp_path, monkeypatch):
    fake = FakeSimulator(tmp_path, pulse_writer("continuation"))
    monkeypatch.setattr(bench.Simulator, "from_environment", classmethod(lambda cls, **kw: fake))
    result = bench.deck_bench("pulse")
    assert fake.names == ["pulse_stepping", "pulse_continuation"]
    assert result["gain_kohm"] == pytest.approx(500.0, rel=1e-9)


def test_pulse_fails_when_every_start_is_false(tmp_path, monkeypatch):
    fake = FakeSimulator(tmp_path, pulse_writer("never"))
    monkeypatch.setattr(bench.Simulator, "from_environment", classmethod(lambda cls, **kw: fake))
    with pytest.raises(sim.SimulationError, match="no valid pulse record .*source: .*false operating point"):
        bench.deck_bench("pulse")
    assert len(fake.names) == len(bench.STARTS)


def test_deck_body_reads_the_bench_deck():
    body = bench.deck_body("ac")
    assert ".include spice/rx.spice" not in body and ".end" not in body.split()
    assert f".include {ROOT / 'benches'}/harness.inc" in body
    assert body.splitlines()[0].startswith(".param")


def step_writer(name, body, folder):
    """Step records whose bump grows with the code, false from the first start at code 3."""
    code = int(body.split(".param code=")[1].split()[0])
    time = np.linspace(0.0, 120e-6, 2401)
    current = np.where((time >= 20e-6) & (time < 70e-6), 1.2e-6, 1.0e-6)
    out = 0.05 + 500e3 * current
    out[(time >= 21e-6) & (time < 22e-6)] += 0.001 * (code + 1)
    share = 1000.0 if name == "step_code3_stepping" else figures.SENSE_RATIO
    write_record(folder / "step.tran", time, current, out, share)


def test_step_solves_each_code_alone(tmp_path, monkeypatch):
    fake = FakeSimulator(tmp_path, step_writer)
    monkeypatch.setattr(bench.Simulator, "from_environment", classmethod(lambda cls, **kw: fake))
    result = bench.step_bench()
    assert "step_code3_continuation" in fake.names and "step_code4_continuation" not in fake.names
    assert len(fake.names) == 17
    # The bump grows with the code, so code 15 is the worst
    assert result["worst_code"] == 15
    assert result["overshoot_pct"] == pytest.approx(0.016 / 0.1 * 100.0, rel=1e-6)
