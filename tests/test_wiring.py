"""Top-cell wiring capacitance."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lumen import wiring  # noqa: E402
from lumen.poly import NetlistError  # noqa: E402

SCHEMATIC = """* top
.subckt rx vdd vss in out g out_i
Xa vdd in g a_block
Xb vdd g out_i out b_block
.ends
"""

NETLIST = """* a_block, extracted
.subckt a_block vdd in g
X0 in g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20
Cw0 g in 2e-15
Cw1 g vdd 3e-15
.ends a_block
* b_block, extracted
.subckt b_block vdd gate drain out
X0 drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20
Cw0 gate vdd 4e-15
Cw1 out vss 10e-15
.ends b_block
* rx, extracted
.subckt rx vdd vss in out g out_i
X0 in g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20
X1 out_i g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=20
Cw0 g in 2.5e-15
Cw1 g vdd 12e-15
Cw2 out vss 15e-15
Cw3 out_i vss 6e-15
Cw4 in vss 40e-15
.ends rx
"""


def test_top_wiring_subtracts_the_blocks_own():
    print("wiring of a two-block top cell")
    figures = wiring.top_wiring(NETLIST, SCHEMATIC)
    # g: 14.5 fF in rx, 5 fF in a_block and 4 fF in b_block
    assert figures["g_total_ff"] == pytest.approx(14.5)
    assert figures["g_ff"] == pytest.approx(5.5)
    assert figures["in_ff"] == pytest.approx(40.5)
    assert figures["out_ff"] == pytest.approx(5.0)
    assert figures["out_i_ff"] == pytest.approx(6.0)


def test_refuses_schematic_netlist_and_garbled_values():
    schematic_only = NETLIST.replace("Cw", "* Cw")
    with pytest.raises(NetlistError, match="no wiring capacitance"):
        wiring.top_wiring(schematic_only, SCHEMATIC)
    with pytest.raises(NetlistError, match="not a number"):
        wiring.top_wiring(NETLIST.replace("40e-15", "40f"), SCHEMATIC)
    with pytest.raises(NetlistError, match="no extraction of b_block"):
        wiring.top_wiring(NETLIST.split("* b_block")[0] + "* rx" + NETLIST.split("* rx")[1], SCHEMATIC)
    with pytest.raises(NetlistError, match="no wiring on net out_i"):
        wiring.top_wiring(NETLIST.replace("Cw3 out_i vss 6e-15", ""), SCHEMATIC)
