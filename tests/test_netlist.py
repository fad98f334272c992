"""Netlist handling for extracted blocks and the flat top cell."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lumen import block, figures, sim  # noqa: E402

EXTRACTED = """* rx, extracted by Magic
.subckt rx vdd vss in out pad t0 t1 t2 t3 test
X0 out_i g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=20
X16 xfvf_gz g vss sky130_fd_pr__res_xhigh_po_0p35 l=10
X17 out xtrim_dv1 vss sky130_fd_pr__res_xhigh_po_0p35 l=45.5
X18 top xload_l1 vss sky130_fd_pr__res_xhigh_po_2p85 l=1.2e2
Cw0 g in 7.0e-15
.ends rx
"""

HIERARCHICAL = """* rx
.subckt rx vdd vss in out pad t0 t1 t2 t3 test
Xbias vdd vss pb pc nb nc vf vfr bias
Xfvf vdd vss in g vr pb pc nb nc vf vfr fvf
.ends
"""


def test_scales_extracted_poly_resistors():
    print("scaling the drawn lengths of three extracted poly resistors")
    scaled = sim.scale_poly_resistors(EXTRACTED)
    assert "X16 xfvf_gz g vss sky130_fd_pr__res_xhigh_po_0p35 l={10*rtc}" in scaled
    assert "l={45.5*rtc}" in scaled and "l={1.2e2*rtc}" in scaled
    assert "w=10 l=20\n" in scaled and "l={20*rtc}" not in scaled
    assert scaled.count("rtc") == 3


def test_keeps_schematic_expressions():
    line = "XRl1 top l1 vss sky130_fd_pr__res_xhigh_po w=2.85 l={118*rtc}"
    assert sim.scale_poly_resistors(line) == line + "\n"


def test_refuses_resistor_without_length():
    with pytest.raises(sim.SimulationError, match="plain length"):
        sim.scale_poly_resistors("X1 a b vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35")


def test_flat_top_only_for_one_extraction():
    assert sim.flat_top(EXTRACTED)
    assert not sim.flat_top(HIERARCHICAL)
    assert not sim.flat_top(".subckt fvf vdd vss\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")


def test_probe_names_for_flat_top():
    text = ".nodeset v(xrx.xfvf.d)=0.43 v(xrx.g)=1\nwrdata a v(xrx.xtrim.sense) v(xrx.out_i)"
    renamed = sim.extracted_names(text)
    assert "v(xrx.xfvf_d)=0.43" in renamed and "v(xrx.xtrim_sense)" in renamed
    assert "v(xrx.g)=1" in renamed and "v(xrx.out_i)" in renamed


def test_wrdata_reads_flat_names_as_schematic_names(tmp_path):
    path = tmp_path / "record"
    path.write_text("time v(xrx.xtrim_sense) v(xrx.out_i) v(xrx.xfvf_d)\n0 0.1 0.45 0.43\n1 0.1 0.45 0.43\n")
    data = figures.read_wrdata(path)
    assert set(data) == {"time", "v(xrx.xtrim.sense)", "v(xrx.out_i)", "v(xrx.xfvf.d)"}


def test_block_figures_from_log():
    log = "Circuit: bias\nNo. of Data Rows : 1\nunit_ua = 0.1523\noffset_mv = -1.5e+01\nv(out) = 3\n"
    assert block.figures_from_log(log) == {"unit_ua": 0.1523, "offset_mv": -15.0}


def test_block_refuses_repeated_or_missing_figures():
    with pytest.raises(sim.SimulationError, match="twice"):
        block.figures_from_log("unit_ua = 0.15\nunit_ua = 0.16\n")
    with pytest.raises(sim.SimulationError, match="no figures"):
        block.figures_from_log("Circuit: bias\nerror: timestep too small\n")


FLAT_LOOPS = """* rx, extracted by Magic
.subckt rx vdd vss in out pad t0 t1 t2 t3 test
X0 in g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20
X1 out_i g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20
X2 g nc xfvf_d vss sky130_fd_pr__nfet_01v8 w=8 l=1
X3 xfollower_f1 out xfollower_tail xfollower_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4
X4 out xfollower_o1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
X5 g xfvf_gz vss sky130_fd_pr__res_xhigh_po_0p35 l=10
Cw0 g out_i 7e-15
.ends rx
"""


def test_open_top_cuts_flat_gates():
    print("cutting the g line and the follower feedback of a flat rx")
    opened = sim.open_top(FLAT_LOOPS).splitlines()
    assert opened[0] == ".subckt rx_open vdd vss in out pad t0 t1 t2 t3 test g gm inn"
    assert "X0 in gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20" in opened
    assert "X1 out_i gm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20" in opened
    assert "X3 xfollower_f1 inn xfollower_tail xfollower_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4" in opened
    assert "X2 g nc xfvf_d vss sky130_fd_pr__nfet_01v8 w=8 l=1" in opened
    assert "X4 out xfollower_o1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4" in opened
    assert "Cw0 g out_i 7e-15" in opened and opened[-1].startswith(".ends")


def test_open_top_cuts_block_ports():
    opened = sim.open_top((ROOT / "spice" / "rx.spice").read_text()).splitlines()
    assert "Xmirror vdd in gm out_i mirror" in opened
    assert "Xfollower vdd vss out_i inn out pb follower" in opened
    assert "Xfvf vdd vss in g vr pb pc nb nc vf vfr fvf" in opened


def test_open_top_refuses_nothing_to_cut():
    with pytest.raises(sim.SimulationError, match="inn"):
        sim.open_top(FLAT_LOOPS.replace("X3 xfollower_f1 out", "X3 xfollower_f1 xfollower_x"))
    with pytest.raises(sim.SimulationError, match="defines no rx"):
        sim.open_top(".subckt fvf a b\n.ends\n")


def test_inlines_bench_includes_for_renaming():
    body = f".include {ROOT / 'benches' / 'harness.inc'}\n.include /opt/elsewhere.inc\nVdd vdd 0 1.8\n"
    inlined = sim.inline_benches(body)
    assert "Rtest testd test 1k" in inlined and "Xrx vdd 0 in out pad" in inlined
    assert ".include /opt/elsewhere.inc" in inlined
    assert "v(xrx.xfvf_d)" in sim.extracted_names(inlined)
    with pytest.raises(sim.SimulationError, match="no such include"):
        sim.inline_benches(f".include {ROOT / 'benches' / 'missing.inc'}\n")


def test_decks_include_schematics_before_the_corner():
    print("checking that no deck sets rtc=1 again after benches/corner.inc")
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        lines = [line.strip() for line in deck.read_text().splitlines()]
        includes = [line for line in lines if line.startswith(".include ")]
        if ".include benches/corner.inc" not in includes:
            continue
        corner = includes.index(".include benches/corner.inc")
        late = [line for line in includes[corner:] if line.startswith(".include spice/") and "rx.spice" not in line]
        assert not late, f"{deck.name} includes {late} after benches/corner.inc"


def test_inert_devices_are_left_out():
    print("dropping devices with every terminal on one net")
    text = "\n".join([
        ".subckt rx vdd vss in",
        "X0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=259.5 ps=2262 w=0.5 l=20",
        "X1 in g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20",
        "X2 tail tail tail tail sky130_fd_pr__nfet_01v8 w=1 l=1",
        "X3 vdd vdd vdd vdd sky130_fd_pr__res_xhigh_po w=0.35 l=10",
        "C0 vdd vss 1f",
        ".ends",
    ])
    lean, dropped = sim.drop_inert_devices(text)
    assert dropped == 2
    assert "X1 in g" in lean and "X3 vdd" in lean and "C0 vdd" in lean
    assert "X0 " not in lean and "X2 " not in lean
