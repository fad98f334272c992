"""Temperature scaling of the extracted load against its schematic."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lumen import figures, sim  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


@pytest.fixture(scope="module")
def extracted_load():
    """The drawn load as Magic extracts it, from the layout that make layout drew."""
    if not (ROOT / "build" / "layout" / "load.gds").is_file():
        pytest.fail("build/layout/load.gds is missing; run make layout first")
    print("extracting the drawn load")
    completed = subprocess.run(["signoff", "extract", "signoff/load.toml", "load"], cwd=ROOT,
                               capture_output=True, text=True, timeout=300)
    path = ROOT / "build" / "extracted" / "load.spice"
    assert completed.returncode == 0 and path.is_file(), completed.stdout + completed.stderr
    return path.read_text()


def resistances(folder, extracted, temp_c, scale):
    """Schematic and extracted load from top to vss at temp_c, both with the switch on."""
    schematic = (ROOT / "spice" / "load.spice").read_text().replace(".subckt load ", ".subckt load_schematic ")
    drawn = sim.scale_poly_resistors(extracted) if scale else extracted
    drawn = drawn.replace(".subckt load ", ".subckt load_drawn ")
    (folder / "schematic.spice").write_text(schematic)
    (folder / "drawn.spice").write_text(drawn)
    deck = f"""* Load at {temp_c:g} C
.lib {KIT} tt
.temp {temp_c:g}
.include schematic.spice
.include drawn.spice
.param tempc={temp_c:g}
.include {ROOT / 'benches' / 'resistor_tc.inc'}
Ven en 0 dc 1.8
Vs s 0 dc 0.5
Xs s 0 en load_schematic
Vd d 0 dc 0.5
Xd d 0 en load_drawn
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let schematic = 0.5/abs(i(vs))
let drawn = 0.5/abs(i(vd))
wrdata load.op schematic drawn
.endc
.end
"""
    (folder / "load.sp").write_text(deck)
    completed = subprocess.run(["ngspice", "-b", "load.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    data = figures.read_wrdata(folder / "load.op")
    return float(data["schematic"][0]), float(data["drawn"][0])


@pytest.mark.parametrize("temp_c", [0.0, 70.0])
def test_extracted_load_follows_schematic(tmp_path, extracted_load, temp_c):
    if not KIT.is_file():
        pytest.fail(f"the kit's models are not at {KIT}")
    schematic, drawn = resistances(tmp_path, extracted_load, temp_c, scale=True)
    _, unscaled = resistances(tmp_path, extracted_load, temp_c, scale=False)
    print(f"{temp_c:g} C: schematic {schematic / 1e3:.2f}, extracted {drawn / 1e3:.2f}, "
          f"unscaled {unscaled / 1e3:.2f} kohm")
    assert drawn == pytest.approx(schematic, rel=0.005)
    assert abs(unscaled / schematic - 1.0) > 0.02
