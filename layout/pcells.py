import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
sys.path[:0] = [str(KIT / "libs.tech/klayout/python"),
                str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
import pya

# the kit's library writes and deletes fixed file names in the temporary folder while it loads, so
# two builds at once (signoff builds its planted faults side by side) must each have a folder of their own
tempfile.tempdir = tempfile.mkdtemp(prefix="pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: F401, registers the library SG13_dev

OUT = devices.ROOT / "build/layout/pcells"


def write_pcell(name, pcell, params):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"pcells: SG13_dev has no {pcell}")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    options = pya.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(OUT / f"{name}.gds"), options)


# FIXED NPN
# The generated npn13G2 fails the kit's DRC deck, so the kit's own fixed cell is copied.
def write_npn():
    layout = pya.Layout()
    layout.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    options = pya.SaveLayoutOptions()
    options.add_cell(layout.cell("npn13G2").cell_index())
    layout.write(str(OUT / "npn13G2.gds"), options)


OUT.mkdir(parents=True, exist_ok=True)
for name, spec in sorted(devices.all_cells().items()):
    if spec is None:
        write_npn()
    else:
        write_pcell(name, *spec)
    print(f"pcells: {name}")
