"""Trim register bench tests."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lumen import bench, figures, register, sim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def record(tmp_path, case):
    shutil.copy(CASES / f"register_{case}.tran", tmp_path / "register.tran")
    return tmp_path


def edited(folder, case, times, columns):
    """A case record with some columns set to new values at the given rows."""
    data = figures.read_wrdata(CASES / f"register_{case}.tran")
    rows = np.isin(data["time"], times)
    for column, value in columns.items():
        data[column][rows] = value
    lines = [" ".join(data)] + [" ".join(f"{number:.8e}" for number in row) for row in zip(*data.values())]
    (folder / "register.tran").write_text("\n".join(lines) + "\n")
    return folder


# Tester program

def level(points, time):
    return float(np.interp(time, [point[0] for point in points], [point[1] for point in points]))


def rising_edges(points):
    return [first[0] + register.EDGE / 2 for first, second in zip(points, points[1:])
            if first[1] == 0 and second[1] == 1]


def changes(points):
    return [first[0] for first, second in zip(points, points[1:]) if first[1] != second[1]]


def test_shift_order_sends_alc_en_first_and_t0_last():
    assert register.shift_order(11, 1) == [0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 1, 1]
    assert register.shift_order(11, 0) == [0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 1, 1]
    assert register.shift_order(13, 1) == [0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 1]
    assert register.shift_order(11, 0, 10, 1) == [1, 0, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 1]
    assert register.shift_order(0, 0, 64, 0) == [0, 1] + [0] * 11
    for word in [(16, 0), (11, 2), (11, 0, 128, 0), (11, 0, 10, 2), (11, 0, -1, 0)]:
        with pytest.raises(ValueError, match="no register word"):
            register.shift_order(*word)


def test_dac_code_differs_when_reversed_or_shifted():
    code = register.ALC_CODE
    reversed_code = int(format(code, "07b")[::-1], 2)
    shifted = {(code << 1) & 0x7F, (code << 1 | 1) & 0x7F, code >> 1, code >> 1 | 0x40}
    assert reversed_code != code and code not in shifted
    assert code not in (0, register.CODE)


def test_program_latches_the_four_words():
    """A model of the register clocked by the program receives every word."""
    pins = register.program()
    assert level(pins["rst"], 0.45e-6) == 0 and level(pins["rst"], 1e-6) == 1
    shift = register.shift_order(8, 0)
    latched = []
    for edge in rising_edges(pins["clk"]):
        assert edge > register.RESET[1]
        if level(pins["latch"], edge) > 0.5:
            word = int("".join(str(bit) for bit in shift), 2)
            latched.append((word & 0xF, word >> 4 & 1, word >> 5 & 0x7F, word >> 12))
        else:
            shift = shift[1:] + [int(level(pins["sdi"], edge) > 0.5)]
    assert latched == [(11, 1, 0, 0), (11, 0, 0, 0), (11, 0, 10, 1), (11, 0, 10, 0)]


def test_program_moves_data_on_falling_edges_at_10_mhz():
    pins = register.program()
    edges = rising_edges(pins["clk"])
    assert len(edges) == 4 * 14
    for first in range(0, len(edges), 14):
        assert np.allclose(np.diff(edges[first:first + 14]), register.PERIOD)
    falling = [time for time in changes(pins["clk"]) if level(pins["clk"], time) == 1]
    for pin in ("sdi", "latch"):
        for time in changes(pins[pin]):
            assert min(abs(edge - time) for edge in edges) >= register.PERIOD / 2 - register.EDGE
            assert any(abs(time - edge) < 1e-15 for edge in falling) or level(pins["clk"], time) == 0
    for points in pins.values():
        for first, second in zip(points, points[1:]):
            assert first[1] == second[1] or second[0] - first[0] == pytest.approx(register.EDGE)


def test_each_window_lies_between_its_write_and_the_next():
    starts = [start for start, *_ in register.WRITES]
    windows = [register.LOW, register.AFTER, register.ENABLED, register.DISABLED]
    for write, (first, last), following in zip(starts, windows, [*starts[1:], register.END]):
        assert write + 14 * register.PERIOD < first < last <= following


def test_tester_sources():
    text = register.tester()
    names = [line.split()[0] for line in text.splitlines() if not line.startswith("+")]
    assert names == ["Vclk", "Vrst", "Vsdi", "Vlatch", "Vforce", "Vrelay"]
    assert text.count("(") == text.count(")") == 6
    assert "{vdd}" in text


# Deck and Icarus

def test_deck_fills_the_placeholders(tmp_path, monkeypatch):
    cells = tmp_path / register.KIT_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = register.deck(bench.deck_body("register"), Path("/run/trim_reg.vvp"))
    assert f".include {cells}" in text
    assert 'sim_args=["/run/trim_reg.vvp"]' in text
    assert "TESTER" not in text and "REGISTER_VVP" not in text and "$PDK_ROOT" not in text
    assert "Vforce forced 0 pwl(" in text


def test_deck_refuses_a_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sim.SimulationError, match="no kit cell netlist"):
        register.deck(bench.deck_body("register"), Path("/run/trim_reg.vvp"))


def test_compile_writes_the_vvp(tmp_path):
    assert register.compile_rtl(tmp_path / "run").is_file()


def test_compile_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sim.SimulationError, match="iverilog is not installed"):
        register.compile_rtl(tmp_path / "run")


# Figures from a record

def test_code_11_known(tmp_path):
    result = register.register(record(tmp_path, "code11"))
    assert result["code_arrived"] == 11 and result["code_arrived_normal"] == 11
    assert result["code_error"] == 0
    assert (result["test_entered"], result["test_left"], result["mode_error"]) == (1, 1, 0)
    assert result["ipad_low_ua"] == pytest.approx(1.0, rel=1e-9)
    assert result["ipad_high_ua"] == pytest.approx(0.997, rel=1e-9)
    assert result["pad_change_pct"] == pytest.approx(-0.3, rel=1e-6)
    assert result["out_before_v"] == pytest.approx(0.560) and result["out_after_v"] == pytest.approx(0.561)
    assert result["alc_code_arrived"] == 10 and result["alc_code_arrived_disabled"] == 10
    assert result["alc_code_error"] == 0
    assert (result["alc_enabled"], result["alc_disabled"], result["alc_enable_error"]) == (1, 1, 0)


def test_reversed_bits_arrive_as_13(tmp_path):
    result = register.register(record(tmp_path, "code13"))
    assert (result["code_arrived"], result["code_error"]) == (13, 2)
    assert result["mode_error"] == 0 and result["alc_code_error"] == 0


# DAC pins after the enable and after the disable
DAC_ROWS = [205e-6, 210e-6, 215e-6, 220e-6]


def dac_code(code):
    return {f"v(a{bit})": 1.8 * ((code >> bit) & 1) for bit in range(register.ALC_BITS)}


def test_dac_bits_reversed(tmp_path):
    result = register.register(edited(tmp_path, "code11", DAC_ROWS, dac_code(40)))
    assert (result["alc_code_arrived"], result["alc_code_arrived_disabled"], result["alc_code_error"]) == (40, 40, 30)
    assert result["alc_enable_error"] == 0 and result["code_error"] == 0


def test_dac_field_one_place_low(tmp_path):
    """The test bit reaches a0 in test mode, and code 10 arrives as 20."""
    folder = edited(tmp_path, "code11", [55e-6, 60e-6], {"v(a0)": 1.8})
    result = register.register(edited(folder, "code11", DAC_ROWS, dac_code(20)))
    assert result["alc_code_arrived"] == 20 and result["alc_code_error"] == 10


def test_dac_code_read_while_off(tmp_path):
    result = register.register(edited(tmp_path, "code11", [195e-6, 200e-6], {"v(a6)": 1.8}))
    assert result["alc_code_arrived"] == 10 and result["alc_code_error"] == 64


@pytest.mark.parametrize(
    "rows, level, counts",
    [([205e-6, 210e-6], 0.0, (0, 1, 1)), ([215e-6, 220e-6], 1.8, (1, 0, 1)), ([215e-6, 220e-6], 0.95, (1, 0, 1))],
)
def test_dac_enable_events(tmp_path, rows, level, counts):
    result = register.register(edited(tmp_path, "code11", rows, {"v(alc_en)": level}))
    assert (result["alc_enabled"], result["alc_disabled"], result["alc_enable_error"]) == counts
    assert result["alc_code_error"] == 0


def test_test_mode_not_entered(tmp_path):
    result = register.register(record(tmp_path, "no_test"))
    assert (result["test_entered"], result["test_left"], result["mode_error"]) == (0, 1, 1)
    assert result["code_error"] == 0
    assert "pad_change_pct" not in result


def test_test_mode_not_left(tmp_path):
    result = register.register(edited(tmp_path, "code11", [195e-6, 200e-6], {"v(test)": 1.8}))
    assert (result["test_entered"], result["test_left"], result["mode_error"]) == (1, 0, 1)


def test_load_not_back(tmp_path):
    out = 0.567
    folder = edited(tmp_path, "code11", [195e-6, 200e-6], {"v(out)": out, "v(xrx.xtrim.sense)": out * figures.SENSE_RATIO})
    assert register.register(folder)["test_left"] == 0


def test_pin_read_against_half_the_supply(tmp_path):
    folder = edited(tmp_path, "code11", [55e-6, 60e-6], {"v(t2)": 0.95})
    assert register.register(folder)["code_arrived"] == 15
    folder = edited(tmp_path, "code11", [55e-6, 60e-6], {"v(t0)": 0.85})
    assert register.register(folder)["code_arrived"] == 10


@pytest.mark.parametrize(
    "case, message",
    [("short", "record stops"), ("garbled", "unreadable number"), ("absent", "no such data file")],
)
def test_refuses_bad_records(tmp_path, case, message):
    path = CASES / f"register_{case}.tran"
    if path.is_file():
        shutil.copy(path, tmp_path / "register.tran")
    with pytest.raises(figures.DataError, match=message):
        register.register(tmp_path)


def test_refuses_a_false_root(tmp_path):
    folder = edited(tmp_path, "code11", [125e-6, 130e-6], {"v(xrx.xtrim.sense)": 0.5})
    with pytest.raises(figures.DataError, match="false operating point"):
        register.register(folder)


@pytest.mark.parametrize(
    "line",
    [
        "trim_reg.vvp: Unable to open input file.",
        "Instance: aregister   Message: d_cosim failed to load simulation binary ivlng.",
        "Cannot open shared library ivlng: no such file",
    ],
)
def test_judge_refuses_a_register_that_never_ran(tmp_path, line):
    record(tmp_path, "code11")
    (tmp_path / "run.log").write_text(f"Circuit: * tt\n{line}\nInitial Transient Solution\n")
    with pytest.raises(figures.DataError, match="the register did not load"):
        register.judge(tmp_path)


def test_judge_needs_the_log(tmp_path):
    with pytest.raises(figures.DataError, match="no ngspice log"):
        register.judge(record(tmp_path, "code11"))
    (tmp_path / "run.log").write_text("Circuit: * tt\nInitial Transient Solution\n")
    assert register.judge(tmp_path)["code_arrived"] == 11


# Bench restarts

class FakeSimulator:
    def __init__(self, folder, good_from):
        self.folder = folder
        self.good_from = good_from
        self.names = []

    def run(self, name, body, outputs, stepping=False, sweep_tolerance=True, temperature_scale=True):
        assert "aregister" in body and "sim_args=" in body and not temperature_scale
        self.names.append(name)
        folder = self.folder / name
        folder.mkdir()
        (folder / "run.log").write_text("Circuit: * tt\n")
        if name.endswith(self.good_from):
            shutil.copy(CASES / "register_code11.tran", folder / "register.tran")
        else:
            edited(folder, "code11", [8e-6, 10e-6], {"v(xrx.xtrim.sense)": 0.5})
        return {}


def test_register_bench_tries_the_next_start(tmp_path, monkeypatch):
    cells = tmp_path / "kit" / register.KIT_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    fake = FakeSimulator(tmp_path, "continuation")
    monkeypatch.setattr(bench.Simulator, "from_environment", classmethod(lambda cls, **kw: fake))
    monkeypatch.setattr(register, "compile_rtl", lambda folder: Path(folder) / "trim_reg.vvp")
    result = bench.register_bench()
    assert fake.names == ["register_stepping", "register_continuation"]
    assert result["code_arrived"] == 11
