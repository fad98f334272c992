"""Poly resistor chains and their thermal noise."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lumen import figures, poly  # noqa: E402

BLOCK = """* Divider
.subckt divider top bottom tap
XR1 top n1 bottom sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XR2 n1 n2 bottom sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XR3 n2 tap bottom sky130_fd_pr__res_xhigh_po w=0.35 l={45*rtc}
XR4 tap bottom bottom sky130_fd_pr__res_xhigh_po w=0.35 l={90*rtc}
XM1 x tap bottom bottom sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def test_chains_merge_through_bare_nets():
    print("merging a four-segment divider into its two chains")
    ports, lines = poly.subcircuits(BLOCK)["divider"]
    found = {(chain.a, chain.b): [segment.name for segment in chain.segments] for chain in poly.chains(ports, lines)}
    assert found == {("top", "tap"): ["XR1", "XR2", "XR3"], ("tap", "bottom"): ["XR4"]}


def test_chain_stops_at_a_tapped_net():
    ports, lines = poly.subcircuits(BLOCK.replace("XM1 x tap", "XM1 n1 tap"))["divider"]
    ends = sorted((chain.a, chain.b) for chain in poly.chains(ports, lines))
    assert ends == [("n1", "tap"), ("tap", "bottom"), ("top", "n1")]


def test_refuses_garbled_resistor():
    ports, lines = poly.subcircuits(BLOCK.replace("w=0.35 l={90*rtc}", "w=0.35"))["divider"]
    with pytest.raises(poly.NetlistError, match="w and l"):
        poly.chains(ports, lines)
    with pytest.raises(poly.NetlistError, match="no .ends"):
        poly.subcircuits(BLOCK.replace(".ends", ""))


def test_channel_pairs_name_every_poly_chain():
    pairs = {pair.name: pair for pair in poly.channel_pairs()}
    print("channel poly chains: " + ", ".join(sorted(pairs)))
    assert pairs["rpoly_xbias_rs_vss"].a == "xrx.xbias.rs" and pairs["rpoly_xbias_rs_vss"].b == "0"
    assert pairs["rpoly_xtrim_out_sense"].a == "out" and len(pairs["rpoly_xtrim_out_sense"].segments) == 7
    assert pairs["rpoly_xtrim_sense_vss"].a == "xrx.xtrim.sense"
    assert pairs["rpoly_xfvf_g_gz"].a == "xrx.g"
    assert poly.load_pair(pairs.values()).a == "xrx.out_i"
    assert pairs["rpoly_xalc_x_vss"].a == "xrx.xalc.x" and pairs["rpoly_xalc_x_vss"].b == "0"
    assert sum(len(pair.segments) for pair in pairs.values()) == sum(
        (ROOT / "spice" / f"{block}.spice").read_text().count("sky130_fd_pr__res_xhigh_po")
        for block in ("bias", "fvf", "trim_array", "load", "follower", "mirror", "trim_pad", "alc"))


def test_share_refuses_missing_totals():
    pairs = poly.channel_pairs()
    text = "\n".join(f"inoise_total_{pair.name} = 1e-11" for pair in pairs[1:])
    with pytest.raises(poly.NetlistError, match=pairs[0].name):
        poly.share(text, pairs)
    text += f"\ninoise_total_{pairs[0].name} = 1e-11\n"
    assert poly.share(text, pairs) == pytest.approx(1e-11 * math.sqrt(len(pairs)), rel=1e-9)


KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def run_resistor(tmp_path, with_pair):
    pair = poly.Pair("rpoly_alone_a_0", "a", "0", (poly.Segment("XR1", "a", "0", "0.35", "{60*rtc}"),))
    elements, values = poly.deck_parts([pair]) if with_pair else ("", "")
    deck = f"""* Kit resistor alone
.lib {KIT} tt
.temp 27
.param rtc=1
Iin 0 a dc 0.1u ac 1
XR1 a 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={{60*rtc}}
{elements}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let resistance = v(a)/0.1e-6
wrdata alone.op resistance
{values}
noise v(a) Iin lin 2 100 200 1
print all > alone.groups
.endc
.end
"""
    (tmp_path / "alone.sp").write_text(deck)
    completed = subprocess.run(["ngspice", "-b", "alone.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    resistance = float(figures.read_wrdata(tmp_path / "alone.op")["resistance"][0])
    totals = dict(line.split("=", 1) for line in (tmp_path / "alone.groups").read_text().splitlines() if "=" in line)
    return resistance, float(totals["onoise_total "].split()[0])


def test_kit_resistor_alone_against_4ktr(tmp_path):
    print("kit resistor alone in .noise, with and without its pair")
    if not KIT.is_file():
        pytest.fail(f"the kit's models are not at {KIT}")
    resistance, silent = run_resistor(tmp_path, False)
    _, counted = run_resistor(tmp_path, True)
    expected = math.sqrt(4.0 * 1.380649e-23 * (27.0 + 273.15) * resistance * 100.0)
    print(f"R {resistance / 1e3:.1f} kohm, kit alone {silent:.3e} V, with pair {counted:.3e} V, 4kTR {expected:.3e} V")
    assert silent < 0.1 * expected
    assert counted == pytest.approx(expected, rel=0.02)


def test_block_pairs_name_the_deck_nets(tmp_path):
    print("naming the poly chains of a block deck")
    (tmp_path / "divider.spice").write_text(BLOCK)
    pairs = {pair.name: pair for pair in poly.block_pairs([("Xdut", "divider", ("vdd", "0", "sense"))], tmp_path)}
    assert sorted(pairs) == ["rpoly_xdut_tap_bottom", "rpoly_xdut_top_tap"]
    assert (pairs["rpoly_xdut_top_tap"].a, pairs["rpoly_xdut_top_tap"].b) == ("vdd", "sense")
    assert len(pairs["rpoly_xdut_top_tap"].segments) == 3
    block = BLOCK.replace("XR4 tap bottom", "XR4 tap n3").replace(".ends", "XR5 n3 n4 bottom "
                                                                  "sky130_fd_pr__res_xhigh_po w=0.35 l=1\nXM2 n3 n3 n4 n4 "
                                                                  "sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends")
    (tmp_path / "divider.spice").write_text(block)
    inner = {pair.name: pair for pair in poly.block_pairs([("Xdut", "divider", ("vdd", "0", "sense"))], tmp_path)}
    assert (inner["rpoly_xdut_n3_n4"].a, inner["rpoly_xdut_n3_n4"].b) == ("xdut.n3", "xdut.n4")


def test_block_pairs_refuse_a_wrong_instance(tmp_path):
    (tmp_path / "divider.spice").write_text(BLOCK)
    with pytest.raises(poly.NetlistError, match="connects 2 nets"):
        poly.block_pairs([("Xdut", "divider", ("vdd", "0"))], tmp_path)
    with pytest.raises(poly.NetlistError, match="no schematic"):
        poly.block_pairs([("Xdut", "nokit", ("vdd", "0"))], tmp_path)


def test_dac_deck_counts_the_dac_reference_resistor():
    from lumen import blocks

    pairs = {pair.name: pair for pair in poly.block_pairs(blocks.ALC_DECK)}
    assert (pairs["rpoly_xdut_x_vss"].a, pairs["rpoly_xdut_x_vss"].b) == ("xdut.x", "0")
    assert sum(len(pair.segments) for pair in pairs.values()) == sum(
        (ROOT / "spice" / f"{block}.spice").read_text().count("sky130_fd_pr__res_xhigh_po") for block in ("bias", "alc"))
