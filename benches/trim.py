#!/usr/bin/env python3
import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from model.trim import CODE_MID, compute_code, make_design  # noqa: E402
from tools.measure import box_tc_ppm, read_wrdata, settle_time  # noqa: E402

TRIM_TEMP = 27.0
TRIM_SUPPLY = 1.8
TEMPERATURES = (-20.0, -5.0, 10.0, 27.0, 45.0, 65.0, 85.0)
ENABLE = 1e-6
BAND = (0.3, 0.9)
SAME_SAMPLE = 50e-6   # V, the two mid-code readings of one sample agree far closer than this

DECK = """* cockcrowref trim readings
.include {header}
.include {netlist}
.include {root}/benches/fixture.sp
.include {root}/ip/cockcrowref.spice
.param supply={supply} code={code}

VSUP sup 0 {{supply}}
XSUP sup vdd bench_supply
VRAIL rail 0 {{supply}}
VEN ens 0 PWL(0 0 1u 0 1.001u {{supply}})
XEN ens en bench_pin
XCODE t0 t1 t2 t3 t4 t5 bench_code code={{code}} high={{supply}}
XDUT vdd 0 en t0 t1 t2 t3 t4 t5 vref cockcrowref
XLOAD vref rail bench_load

.control
option method=gear reltol=1e-4
save v(vref)
{readings}
.endc
.end
"""

# reset returns the temperature to the deck's, so the temperature is set after it
READING = """alterparam supply={supply}
alterparam code={code}
reset
option temp={temp}
tran 10n 8u
wrdata {name}.dat v(vref)
"""


def simulate(folder, name, readings):
    """Runs one ngspice deck holding several readings of the same sample; returns VREF of each."""
    environment = os.environ
    text = DECK.format(header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"], root=ROOT,
                       supply=readings[0]["supply"], code=readings[0]["code"],
                       readings="\n".join(READING.format(**reading) for reading in readings))
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise RuntimeError(f"ngspice failed on {name}.sp, see {name}.log")

    volts = []
    for reading in readings:
        rows = read_wrdata(os.path.join(folder, f"{reading['name']}.dat"), 1)
        t = [row[0] for row in rows]
        v = [row[1] for row in rows]
        settle_time(t, v, ENABLE, band=BAND)
        volts.append(v[-1])
    return volts


def reading(name, code, temp, supply):
    return {"name": name, "code": code, "temp": temp, "supply": supply}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    design = make_design()

    # MID-CODE READING
    (v_mid,) = simulate(folder, "mid", [reading("mid", CODE_MID, TRIM_TEMP, TRIM_SUPPLY)])
    code = compute_code(design, v_mid)

    # VERIFICATION AND SWEEP
    # the mid-code reading is repeated first, to show that this deck holds the same sample
    readings = [reading("mid_again", CODE_MID, TRIM_TEMP, TRIM_SUPPLY), reading("verify", code, TRIM_TEMP, TRIM_SUPPLY)]
    readings += [reading(f"sweep_{index}", code, temp, supply) for index, temp in enumerate(TEMPERATURES)]
    volts = simulate(folder, "trimmed", readings)
    if abs(volts[0] - v_mid) > SAME_SAMPLE:
        raise RuntimeError(f"mid-code readings differ, {v_mid:.6f} V and {volts[0]:.6f} V, so the sample changed")

    tc = box_tc_ppm(TEMPERATURES, volts[2:])
    print(f"vref_mid_mv = {v_mid * 1e3:.4f}")
    print(f"code = {code}")
    print(f"vref_mv = {volts[1] * 1e3:.4f}")
    print(f"tc_ppm = {tc:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        sys.stderr.write(f"trim.py: {error}\n")
        sys.exit(1)
