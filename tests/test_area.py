"""Device area tests."""

import pytest

from lumen import area


def test_device_area_of_a_transistor_and_a_resistor():
    assert area.device_area("XM1 d g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9") == pytest.approx(200.0)
    assert area.device_area("XR1 a b vss sky130_fd_pr__res_xhigh_po w=2 l={80.2*rtc}") == pytest.approx(160.4)
    assert area.device_area("XC1 a b sky130_fd_pr__cap_mim_m3_1 w=20 l=20") == pytest.approx(400.0)


def test_other_lines_count_nothing():
    assert area.device_area("Cwire a b 40f") == 0.0
    assert area.device_area(".subckt load top vss en") == 0.0


def test_block_area_sums_the_devices(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text("* Block\n.subckt block a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=2\n"
                       "* XM3 a b a a sky130_fd_pr__nfet_01v8 w=9 l=9\nXM2 a b a a sky130_fd_pr__nfet_01v8 w=3 l=0.5\n.ends\n")
    assert area.block_area(netlist) == pytest.approx(3.5)


def test_device_without_size_fails():
    with pytest.raises(area.AreaError):
        area.device_area("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.block_area(tmp_path / "none.spice")
