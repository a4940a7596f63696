#!/usr/bin/env python3
"""Fits the trim law VREF(code) = A + B g + (R3/R1) VT ln g to a code sweep of the nominal
circuit at one corner, to give the design values of the production trim."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.trim import make_design, r0, thermal_voltage  # noqa: E402
from tools.oppoint import BLOCKS, CORNERS, KIT  # noqa: E402

CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)


def deck(corner, pdk_root):
    mos, res, cap, hbt, vdd, temp = CORNERS[corner]
    models = f"{pdk_root}/{KIT}/libs.tech/ngspice/models"
    lines = [f"cockcrowref trim law {corner}",
             f".lib {models}/cornerMOShv.lib {mos}", f".lib {models}/cornerRES.lib {res}",
             f".lib {models}/cornerCAP.lib {cap}", f".lib {models}/cornerHBT.lib {hbt}",
             ".temp 27", ".param code=32"]
    lines += [f".include {ROOT}/ip/cockcrowref_{block}.spice" for block in BLOCKS]
    lines += [f".include {ROOT}/ip/cockcrowref.spice", f".include {ROOT}/benches/fixture.sp",
              "VSUP sup 0 1.8", "XSUP sup vdd bench_supply", "VRAIL rail 0 1.8",
              "VEN ens 0 PWL(0 0 1u 0 1.001u 1.8)", "XEN ens en bench_pin",
              "XCODE t0 t1 t2 t3 t4 t5 bench_code code={code} high=1.8",
              "XDUT vdd 0 en t0 t1 t2 t3 t4 t5 vref cockcrowref", "XLOAD vref rail bench_load",
              ".control", "set num_threads=1", "option method=gear reltol=1e-4"]
    for code in CODES:
        lines += [f"alterparam code={code}", "reset", "tran 10n 8u",
                  "let last = v(vref)[length(v(vref))-1]", f'echo "code {code} = $&last"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit(readings, design):
    """Least-squares A and B, with the VT ln g term fixed by R3/R1."""
    term = design.r3_over_r1 * thermal_voltage(27.0)
    points = [(r0(design, 32) / r0(design, code), volts) for code, volts in readings.items()]
    n = len(points)
    sum_g = sum(g for g, _ in points)
    sum_gg = sum(g * g for g, _ in points)
    targets = [(g, volts - term * math.log(g)) for g, volts in points]
    sum_y = sum(y for _, y in targets)
    sum_gy = sum(g * y for g, y in targets)
    b = (n * sum_gy - sum_g * sum_y) / (n * sum_gg - sum_g ** 2)
    a = (sum_y - b * sum_g) / n
    residue = max(abs(a + b * g + term * math.log(g) - volts) for g, volts in points)
    return a, b, residue


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(CORNERS), default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "trimlaw")
    arguments = parser.parse_args(argv)

    pdk_root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    folder = arguments.out / arguments.corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck(arguments.corner, pdk_root))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root)))
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    readings = {int(code): float(volts) for code, volts in re.findall(r"^code (\d+) = (\S+)$", log, re.M)}
    if result.returncode != 0 or sorted(readings) != sorted(CODES):
        print("trimlaw: ngspice failed or left codes unread, see ngspice.log", file=sys.stderr)
        return 1

    a, b, residue = fit(readings, make_design())
    for code in CODES:
        print(f"code {code:2d}: {readings[code] * 1e3:.3f} mV")
    print(f"a_nom = {a:.4f} V, b_nom = {b:.4f} V, largest residue {residue * 1e3:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
