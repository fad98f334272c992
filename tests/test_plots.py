"""Datasheet plot readers and drawing tests."""

import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lumen import figures, plots  # noqa: E402
from lumen.figures import DataError  # noqa: E402

STEP_COLUMNS = ["time", "v(out)", "i(vpd)", "v(xrx.xtrim.sense)", "v(in)", "v(vdd)"]


def run_tree(tmp_path):
    """The cases laid out as signoff leaves its runs, with step records for every code."""
    out = tmp_path / "build" / "plots"
    for name in ("linearity", "trim", "noise"):
        shutil.copytree(CASES / name, plots.run_folder(out, name))
    shutil.copytree(CASES / "trim_extra", out / "trim" / "extra")
    step = plots.run_folder(out, "step")
    (step / "step").mkdir(parents=True)
    for code in range(16):
        step_record(step / "step" / f"step_{code}", 0.001 * code)
    shutil.copy(CASES / "linearity" / "header.spice", step)
    shutil.copy(CASES / "linearity" / "cells.spice", step)
    (step / "command.log").write_text("overshoot_pct = 15\nringing_pct = 15\nworst_code = 15\n")
    dac = plots.run_folder(out, "alc_dnl")
    dac.mkdir(parents=True)
    shutil.copy(CASES / "linearity" / "header.spice", dac)
    shutil.copy(CASES / "linearity" / "cells.spice", dac)
    (dac / "command.log").write_text("dnl_lsb = 0.0125\n")
    (dac / "alc_codes.csv").write_text("code,current_ua\n" + "".join(
        f"{code},{code * 0.0375 + (0.0005 if code == 64 else 0.0):.6f}\n" for code in range(128)))
    return out, {name: plots.Run(name, plots.signoff_command(name, out), plots.run_folder(out, name))
                 for name in plots.BENCHES}


def step_record(path, bump):
    """A 1.0 to 1.2 uA step through 500 kohm with a bump of bump V after the rising edge."""
    time = np.linspace(0.0, 120e-6, 2401)
    current = np.where((time >= 20e-6) & (time < 70e-6), 1.2e-6, 1.0e-6)
    out = 0.05 + 500e3 * current
    out[(time >= 21e-6) & (time < 22e-6)] += bump
    rows = np.column_stack([time, out, current, out * figures.SENSE_RATIO, np.full_like(time, 0.836),
                            np.full_like(time, 1.8)])
    lines = [" ".join(STEP_COLUMNS)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


# Bench logs

def test_bench_figures_skip_progress():
    found = plots.bench_figures(CASES / "trim" / "command.log")
    assert found == {"code": 5.0, "flat_pct": 0.218182, "gout_ns": 4.0, "flat_untrimmed_pct": 0.12}


@pytest.mark.parametrize("text, message", [
    ("trimming at 1.8 V and 27 C\n", "no figures"),
    ("code = five\n", "not a number"),
    ("code = nan\n", "is nan"),
])
def test_bench_figures_refuse_garbled(tmp_path, text, message):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(DataError, match=message):
        plots.bench_figures(path)


def test_bench_figures_refuse_missing(tmp_path):
    with pytest.raises(DataError, match="no such log"):
        plots.bench_figures(tmp_path / "command.log")


def test_integer_figure_refuses_fraction(tmp_path):
    with pytest.raises(DataError, match="not an integer"):
        plots.integer_figure({"code": 5.5}, "code", tmp_path)


# Run folders

def test_accepted_takes_the_last_start(tmp_path):
    for start in ("stepping", "continuation"):
        (tmp_path / f"noise_{start}").mkdir()
    assert plots.accepted(tmp_path, "noise", ("stepping", "continuation", "source")).name == "noise_continuation"
    with pytest.raises(DataError, match="no run pulse_"):
        plots.accepted(tmp_path, "pulse", ("stepping",))


def test_header_conditions():
    assert plots.header_conditions(CASES / "trim" / "header.spice") == (1.8, 27.0)


def test_header_without_supply_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.temp 27\n")
    with pytest.raises(DataError, match="no supply"):
        plots.header_conditions(path)


def test_netlist_sources():
    sources = plots.netlist_sources(CASES / "noise" / "cells.spice")
    assert sources == {"fvf": "extracted", "mirror": "extracted", "bias": "schematic"}
    assert plots.describe_sources(sources) == "2 extracted (fvf, mirror), 1 schematic (bias)"


def test_netlist_without_titles_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* bias\n.subckt bias vdd vss\n.ends\n.subckt load top vss en\n.ends\n")
    with pytest.raises(DataError, match="load has no title"):
        plots.netlist_sources(path)


# Sweeps

def test_read_sweep_takes_the_retry_of_a_false_point(tmp_path):
    folder = tmp_path / "transfer_code5_continuation"
    shutil.copytree(CASES / "linearity" / folder.name, folder)
    good = figures.read_wrdata(folder / "sweep.dc")
    lines = (folder / "sweep.dc").read_text().splitlines()
    false_row = lines[3].split()
    false_row[1] = "3.0e+02"
    (folder / "sweep.dc").write_text("\n".join(lines[:3] + [" ".join(false_row)] + lines[4:]) + "\n")
    with pytest.raises(DataError, match="point 2 .* no valid retry"):
        plots.read_sweep(folder, 1.8)

    # Retry from the neighbour, ending on the point itself
    retry = tmp_path / "transfer_code5_continuation_point2_coarse"
    retry.mkdir()
    (retry / "sweep.dc").write_text("\n".join([lines[0], lines[2], lines[3]]) + "\n")
    data = plots.read_sweep(folder, 1.8)
    assert np.array_equal(data["v(out)"], good["v(out)"])


def test_read_sweep_refuses_missing(tmp_path):
    with pytest.raises(DataError, match="no such data file"):
        plots.read_sweep(tmp_path, 1.8)


# Transfer

def test_transfer_known_deviation(tmp_path):
    _, runs = run_tree(tmp_path)
    data = plots.transfer_data(runs["linearity"])
    assert data["code"] == 5
    assert data["slope"] == pytest.approx(0.5e6, rel=1e-9)
    expected = np.array([-0.2, -0.2, 0.8, -0.2, -0.2]) / 550.0 * 100.0
    assert data["deviation"] == pytest.approx(expected, abs=1e-9)
    assert data["largest"] == pytest.approx(0.145455, rel=1e-5)


def test_transfer_refuses_a_log_that_disagrees(tmp_path):
    _, runs = run_tree(tmp_path)
    log = runs["linearity"].log
    log.write_text(log.read_text().replace("dev_pct_fs = 0.145455", "dev_pct_fs = 0.29091"))
    with pytest.raises(DataError, match="dev_pct_fs is 0.145455 from the tables but 0.29091"):
        plots.transfer_data(runs["linearity"])


def test_transfer_refuses_missing_table(tmp_path):
    _, runs = run_tree(tmp_path)
    (runs["linearity"].folder / "transfer_code5_continuation" / "sweep.dc").unlink()
    with pytest.raises(DataError, match="no such data file"):
        plots.transfer_data(runs["linearity"])


def test_deviation_needs_a_span():
    with pytest.raises(DataError, match="no span"):
        plots.deviation_pct_fs([1.0, 2.0, 3.0], [0.5, 0.5, 0.5])


# Pad current

def test_pad_known_change(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "PAD_CODES", (0, 8))
    out, runs = run_tree(tmp_path)
    data = plots.pad_data(runs["trim"], out / "trim" / "extra")
    assert data["code"] == 5 and sorted(data["curves"]) == [0, 5, 8]
    voltage, change = data["curves"][5]
    assert list(voltage) == pytest.approx([0.1, 0.4, 0.7])
    # Current falls as the pad rises, so the change is positive at 0.1 V
    assert change == pytest.approx([0.109091, 0.0, -0.109091], abs=1e-6)
    assert data["curves"][0][1] == pytest.approx([0.15, 0.0, -0.15], abs=1e-9)
    assert data["flat"] == pytest.approx(0.218182, rel=1e-5)


def test_pad_refuses_missing_code(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "PAD_CODES", (0, 4, 8))
    out, runs = run_tree(tmp_path)
    with pytest.raises(DataError, match="no run pad_1.8V_27C_code4_"):
        plots.pad_data(runs["trim"], out / "trim" / "extra")


def test_change_needs_the_reference_point():
    with pytest.raises(DataError, match="no single point at 0.4 V"):
        plots.change_pct([0.1, 0.7], [1e-6, 1e-6])


# Noise

def test_noise_known_integral(tmp_path):
    _, runs = run_tree(tmp_path)
    data = plots.noise_data(runs["noise"])
    assert data["resistance"] == pytest.approx(500e3, rel=1e-9)
    assert data["load"] == pytest.approx(1.820773e-13, rel=1e-6)
    assert data["total"] == pytest.approx(99.995e-12, rel=1e-5)
    assert data["density"] == pytest.approx(np.full(5, 1e-12))


def test_noise_refuses_garbled_spectrum(tmp_path):
    _, runs = run_tree(tmp_path)
    path = runs["noise"].folder / "noise_stepping" / "noise.spec"
    path.write_text(path.read_text().replace("1.0000000000e-12", "1.0e-1Z", 1))
    with pytest.raises(DataError, match="unreadable number"):
        plots.noise_data(runs["noise"])


# Step

def test_step_reads_the_codes_and_the_worst(tmp_path):
    _, runs = run_tree(tmp_path)
    data = plots.step_data(runs["step"], 5)
    assert sorted(data["records"]) == [0, 5, 8, 15]
    assert data["worst_code"] == 15
    assert data["overshoot"] == pytest.approx(15.0, rel=1e-9)
    time, out = data["records"][8]
    assert out[0] == pytest.approx(0.55, rel=1e-9) and time[-1] == pytest.approx(120e-6)


def test_step_refuses_a_missing_code(tmp_path):
    _, runs = run_tree(tmp_path)
    (runs["step"].folder / "step" / "step_8").unlink()
    with pytest.raises(DataError, match="found 15"):
        plots.step_data(runs["step"], 5)


# Whole script

def fake_runs(monkeypatch, runs):
    monkeypatch.setattr(plots, "run_bench", lambda name: runs[name])
    monkeypatch.setattr(plots, "pad_sweeps", lambda run, extra: [0])
    monkeypatch.setattr(plots, "commit", lambda: "1234567 plus uncommitted changes")
    monkeypatch.setattr(plots, "PAD_CODES", (0, 8))


def test_main_draws_and_records(tmp_path, monkeypatch):
    _, runs = run_tree(tmp_path)
    fake_runs(monkeypatch, runs)
    monkeypatch.setattr(plots, "DOC", tmp_path / "doc")
    monkeypatch.setattr(plots, "RECORD", tmp_path / "doc" / "plots.md")
    (tmp_path / "doc").mkdir()
    assert plots.main([]) == 0
    for name in ("transfer", "pad_current", "noise", "step", "alc"):
        assert png_size(tmp_path / "doc" / f"plot_{name}.png") == (600, 400)
    record = (tmp_path / "doc" / "plots.md").read_text().splitlines()
    assert record[0].startswith("<!-- Generated by lumen/plots.py")
    rows = [line for line in record if line.startswith("| `plot_")]
    assert len(rows) == 5
    assert "largest DNL 0.013 LSB" in rows[4]
    assert "trimmed code 5, 0.218 %" in rows[1] and "pad sweeps of codes 0" in rows[1]
    assert "100.0 pA rms" in rows[2]
    assert all("1234567 plus uncommitted changes" in row and "2 extracted (fvf, mirror), 1 schematic (bias)" in row
               for row in rows)


def test_main_draws_nothing_when_a_table_is_missing(tmp_path, monkeypatch):
    _, runs = run_tree(tmp_path)
    fake_runs(monkeypatch, runs)
    monkeypatch.setattr(plots, "DOC", tmp_path / "doc")
    monkeypatch.setattr(plots, "RECORD", tmp_path / "doc" / "plots.md")
    (tmp_path / "doc").mkdir()
    (runs["noise"].folder / "noise_stepping" / "noise.spec").unlink()
    assert plots.main([]) == 1
    assert list((tmp_path / "doc").iterdir()) == []


def test_drawing_repeats_exactly(tmp_path):
    _, runs = run_tree(tmp_path)
    data = plots.transfer_data(runs["linearity"])
    plots.draw_transfer(data, tmp_path / "first.png")
    plots.draw_transfer(data, tmp_path / "second.png")
    assert (tmp_path / "first.png").read_bytes() == (tmp_path / "second.png").read_bytes()


def test_failed_signoff_run_stops_the_script(tmp_path, monkeypatch):
    def failing(command, **options):
        return subprocess.CompletedProcess(command, 1, "noise tt: ngspice failed\n", "")
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    monkeypatch.setattr(plots.subprocess, "run", failing)
    with pytest.raises(plots.RunError, match="signoff exited with 1"):
        plots.run_bench("noise", Path("build/plots"))
    assert "ngspice failed" in (tmp_path / "build" / "plots" / "noise" / "signoff.log").read_text()


# DAC

def test_dac_known_dnl(tmp_path):
    _, runs = run_tree(tmp_path)
    data = plots.alc_data(runs["alc_dnl"])
    assert data["lsb"] == pytest.approx(0.0375e-0, rel=1e-6)
    assert np.max(np.abs(data["dnl"])) == pytest.approx(0.0005 / 0.0375, rel=1e-3)


def test_dac_refuses_a_short_table(tmp_path):
    _, runs = run_tree(tmp_path)
    path = runs["alc_dnl"].folder / "alc_codes.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:100]) + "\n")
    with pytest.raises(DataError, match="codes 0 to 127"):
        plots.alc_data(runs["alc_dnl"])
