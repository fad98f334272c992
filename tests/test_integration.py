"""Integration bench report parsing."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lumen import integration  # noqa: E402
from lumen.flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


def test_clean_pins():
    origin, pins = integration.read_pins(read("integration_pins_clean.rpt"))
    assert origin == (38.64, 40.8)
    assert len(pins) == 18
    assert pins["vdd"] == {"sig_type": "POWER", "io_type": "INOUT", "net": "VDD", "shapes": 2, "reached": 2,
                           "cell_pins": 7852}
    assert integration.pin_figures(pins) == {"unconnected_pins": 0, "analog_cell_pins": 0, "lef_type_errors": 0}


def test_faulty_pins():
    # test and t2 unrouted, vss on VDD, one vdd stripe without a via, cells on
    # in and pad, pad and out with the wrong types
    origin, pins = integration.read_pins(read("integration_pins_faults.rpt"))
    assert origin == (38.64, 54.4)
    assert integration.pin_figures(pins) == {"unconnected_pins": 4, "analog_cell_pins": 3, "lef_type_errors": 2}


def test_missing_and_extra_pins_are_type_errors():
    _, pins = integration.read_pins(read("integration_pins_clean.rpt"))
    pins["en"] = dict(pins.pop("t3"))
    assert integration.pin_figures(pins)["lef_type_errors"] == 2


@pytest.mark.parametrize("text, message", [
    (read("integration_pins_garbled.rpt"), "line 5"),
    (read("integration_pins_truncated.rpt"), "pin count"),
    (read("integration_pins_clean.rpt").replace("pins 18", "pins 19"), "counts 19"),
    (read("integration_pins_clean.rpt").replace("pin t1 SIGNAL INPUT trim\\[1\\] 1 1", "pin t0 SIGNAL INPUT x 1 1"),
     "t0 twice"),
    (read("integration_pins_clean.rpt").replace("VDD 2 2", "VDD 2 3"), "3 shapes reached of 2"),
    (read("integration_pins_clean.rpt").replace(" R0", " MX"), "MX"),
    (read("integration_pins_clean.rpt").split("\n", 1)[1], "line 1"),
    ("", "empty"),
])
def test_bad_pin_reports_are_refused(text, message):
    with pytest.raises(FlowError, match=message):
        integration.read_pins(text)


def low_and_high():
    low = {"route_drc": 0, "antenna_nets": 2, "klayout_drc": 10, "unconnected_pins": 1, "analog_cell_pins": 0,
           "lef_type_errors": 3}
    high = {"route_drc": 4, "antenna_nets": 0, "klayout_drc": 10, "unconnected_pins": 0, "analog_cell_pins": 5,
            "lef_type_errors": 3}
    return low, high


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_both_positions(order):
    worst = integration.worst(list(low_and_high())[::order])
    assert worst == {"route_drc": 4, "antenna_nets": 2, "klayout_drc": 10, "unconnected_pins": 1,
                     "analog_cell_pins": 5, "lef_type_errors": 3}


def test_moved_macro_is_refused():
    integration.check_origin((38.64, 54.4), (38.64, 54.4))
    with pytest.raises(FlowError, match="instead of 38.64 40.8"):
        integration.check_origin((38.64, 40.12), (38.64, 40.8))


def work_area(folder, pins="integration_pins_clean.rpt"):
    """A finished position's reports, laid out as the flow leaves them."""
    reports = folder / "reports" / "sky130hd" / "rx_chip" / "base"
    logs = folder / "logs" / "sky130hd" / "rx_chip" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "integration_route_metrics_clean.json", logs / "5_2_route.json")
    shutil.copy(CASES / "integration_drc_macro_3.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / pins, reports / "6_rx_pins.rpt")
    return reports


def test_figures_of_a_position(tmp_path):
    work_area(tmp_path)
    origin, result = integration.position_figures(tmp_path)
    assert origin == (38.64, 40.8)
    assert result == {"route_drc": 0, "antenna_nets": 0, "klayout_drc": 3, "unconnected_pins": 0,
                      "analog_cell_pins": 0, "lef_type_errors": 0}


@pytest.mark.parametrize("report", ["6_rx_pins.rpt", "6_drc.lyrdb", "5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, report):
    reports = work_area(tmp_path)
    (reports / report).unlink()
    with pytest.raises(FlowError, match=report):
        integration.position_figures(tmp_path)


def fake_runs(monkeypatch, high_pins):
    """Replace the two flow runs by finished work areas."""
    def run_positions(work):
        folders = [work / name for name, _ in integration.POSITIONS]
        work_area(folders[0])
        work_area(folders[1], high_pins)
        return folders
    monkeypatch.setattr(integration, "run_positions", run_positions)


def test_bench_prints_each_position_and_the_worst(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, "integration_pins_faults.rpt")
    assert integration.main([str(tmp_path)]) == 0
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert "unconnected_pins_low = 0" in lines
    assert "unconnected_pins_high = 4" in lines
    assert "unconnected_pins = 4" in lines
    assert "klayout_drc = 3" in lines
    assert "lef_type_errors = 2" in lines
    assert len(lines) == 3 * len(integration.FIGURES)
    assert "share one net" in captured.err


def test_bench_refuses_a_macro_at_the_wrong_place(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, "integration_pins_clean.rpt")
    assert integration.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "instead of 38.64 54.4" in captured.err
    assert captured.out == ""


def test_bench_with_a_garbled_report_prints_nothing(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, "integration_pins_garbled.rpt")
    assert integration.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_views_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(integration, "VIEWS", tmp_path / "layout")
    with pytest.raises(FlowError, match="rx.lef"):
        integration.copy_views([tmp_path / "low"])


def test_failed_flow_prints_no_figures(tmp_path, monkeypatch, capsys):
    views = tmp_path / "layout"
    views.mkdir()
    (views / "rx.lef").write_text("MACRO rx\n")
    (views / "rx.gds").write_bytes(b"\0")
    script = tmp_path / "run.sh"
    script.write_text("echo 'flow: synthesis' >&2\nexit 1\n")
    monkeypatch.setattr(integration, "VIEWS", views)
    monkeypatch.setattr(integration.flow, "RUN_SCRIPT", script)
    monkeypatch.setattr(integration.flow, "ROOT", tmp_path)
    assert integration.main([str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert "integration: low: flow: synthesis" in captured.err
    assert "run.sh exited with 1" in captured.err
    assert captured.out == ""
    assert (tmp_path / "work" / "high" / "rx.lef").read_text() == "MACRO rx\n"
