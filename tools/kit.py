import argparse
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
BLOCKS = ("enable", "amp", "core", "trim", "buffer")

# CORNERS
CORNERS = {  # name: (mos, res, cap, hbt sections, vdd, temp)
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", 1.8, 27),
    "slow_cold": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 1.62, -20),
    "fast_hot": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", 1.98, 85),
}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def model_lines(corner):
    """Model libraries of a corner and the netlists of every block."""
    lines = library_lines(corner) + [f".include {ROOT}/ip/cockcrowref_{block}.spice" for block in BLOCKS]
    return lines + [f".include {ROOT}/ip/cockcrowref.spice", f".include {ROOT}/benches/fixture.sp"]


def library_lines(corner, mismatch=False):
    """The four model libraries of a corner, with the kit's mismatch sections when asked."""
    suffix = "_mismatch" if mismatch else ""
    models = f"{pdk_root()}/{KIT}/libs.tech/ngspice/models"
    files = ("cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT")
    return [f".lib {models}/{name}.lib {section}{suffix}" for name, section in zip(files, CORNERS[corner][:4])]


def run_deck(folder, text, name="deck"):
    """Runs one deck in its own folder and returns ngspice's log; raises when ngspice reports an error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root())))
    log = result.stdout + result.stderr
    log_name = "ngspice.log" if name == "deck" else f"{name}.log"
    (folder / log_name).write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I):
        raise RuntimeError(f"ngspice failed, see {folder / log_name}")
    return log


def signoff_runner(folder):
    """Runs decks in `folder` with the ngspice set-up of the caller's environment (signoff's own, for a command
    bench); each deck NAME.sp leaves NAME.log, and an ngspice error raises."""
    folder = Path(folder)

    def run(name, text):
        (folder / f"{name}.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or "Error" in log:
            raise RuntimeError(f"ngspice failed on {name}.sp, see {folder / name}.log")
        return log
    return run


def corner_parser(description, name):
    """Arguments of a tool that runs one deck at one corner: --corner, and --out under build/NAME."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", choices=list(CORNERS), default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / name)
    return parser
