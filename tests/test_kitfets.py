"""Kit MOSFETs written as plain devices on shared cards."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lumen import kitfets  # noqa: E402

KIT = ROOT / "tests" / "cases" / "kit_fets.spice"

CELL = """.subckt cell a b vdd
X1 a b 0 0 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=10
X2 a b 0 0 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=1
X3 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
X4 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
R1 a b 1k
.ends cell
X9 a b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10
"""


def rewrite(text=CELL):
    hoister = kitfets.Hoister(KIT)
    out, used, new = hoister.rewrite(text)
    return hoister, out, used, new


def test_reads_each_kit_type():
    types = kitfets.read_kit(KIT)
    assert sorted(types) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"]
    nfet = types["sky130_fd_pr__nfet_01v8"]
    assert nfet.model == "nshort_model"
    assert nfet.card_params == ["swx_nrds"]
    assert [name for name, _ in nfet.device][-1] == "delvto"


def test_instances_inside_subcircuits_become_devices():
    _, out, used, new = rewrite()
    lines = out.splitlines()
    assert lines[1].startswith("Mfet_X1 a b 0 0 nshort_model_0 l=10 w=2 ad=0.5 as=0.5 pd=3 ps=3 nrd=0.07 nrs=0.07")
    # the threshold shift keeps the kit's expression, mismatch draw included, with the sizes put in
    assert "delvto={(sw_vth0_n+sw_mm_vth0_n*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt((10)*(2)*(1)))*(0.008*8/(10)+0.992)}" \
        in lines[1]
    assert lines[5] == "R1 a b 1k"
    # a top-level instance is left for the decks that probe it by its path
    assert lines[7] == "X9 a b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10"
    assert len(used) == 2 and new == used


def test_instances_of_one_width_share_a_family():
    hoister, out, used, _ = rewrite()
    families = [line.split()[5] for line in out.splitlines() if line.startswith("Mfet_")]
    assert families == ["nshort_model_0", "nshort_model_0", "plowvt_model_1", "plowvt_model_1"]
    other = hoister.device("X5 a b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10".split())
    assert other.split()[5] == "nshort_model_2"


def test_cards_take_the_family_value_and_only_used_bins():
    hoister, _, used, _ = rewrite()
    cards = hoister.cards(used)
    # 89.1/2 + 443.5 for the nfet family, 361/0.5 + 1489 for the pfet family
    assert "rdsw = 488.05" in cards and "rdsw = 2211" in cards
    assert "{swx_nrds}" not in cards
    # the nfets sit at l = 10 and 1 um, one in each bin; the pfets at 20 um only
    assert ".model nshort_model_0.1 nmos" in cards and ".model nshort_model_0.2 nmos" in cards
    assert ".model plowvt_model_1.1 pmos" in cards and ".model plowvt_model_1.2" not in cards
    # global expressions of the cards stay for ngspice
    assert "toxe = {4.1E-9/sw_ratio}" in cards


def test_body_reuses_the_families_of_the_cells():
    hoister, _, used, _ = rewrite()
    _, again, new = hoister.rewrite(".subckt copy a b\nX1 a b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10\n.ends copy\n")
    assert again == used[:1] and new == []


def test_refuses_parameters_the_kit_lacks():
    with pytest.raises(kitfets.KitError, match="not the kit's"):
        rewrite(".subckt c a\nX1 a a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 m=2\n.ends c\n")


def test_refuses_a_continued_instance_line():
    with pytest.raises(kitfets.KitError, match="continues"):
        rewrite(".subckt c a\nX1 a a 0 0 sky130_fd_pr__nfet_01v8 w=2\n+ l=10\n.ends c\n")


def test_refuses_a_size_outside_every_bin():
    hoister, _, used, _ = rewrite(".subckt c a\nX1 a a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=40\n.ends c\n")
    with pytest.raises(kitfets.KitError, match="no bin"):
        hoister.cards(used)


def test_refuses_a_size_that_is_not_a_number():
    with pytest.raises(kitfets.KitError, match="not a number"):
        rewrite(".subckt c a\nX1 a a 0 0 sky130_fd_pr__nfet_01v8 w={wide} l=10\n.ends c\n")


def test_missing_kit_fails():
    hoister = kitfets.Hoister(ROOT / "tests" / "cases" / "nokit_models_fet.spice")
    with pytest.raises(kitfets.KitError, match="no kit MOSFET models"):
        hoister.rewrite(CELL)


def test_finds_the_kit_in_a_corner_header():
    header = ".param vdd=1.8\n.include /pdk/nokit/models_fet.spice\n.include /pdk/nokit/models_bjt.spice\n"
    assert kitfets.kit_path(header) == Path("/pdk/nokit/models_fet.spice")
    assert kitfets.kit_path(".param vdd=1.8\n") is None
