#!/usr/bin/env python3
import math
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from model.trim import CODE_MID, compute_code, make_design  # noqa: E402
from tools.kit import signoff_runner  # noqa: E402
from benches.measure import box_tc_ppm, read_wrdata, settle_time  # noqa: E402

TRIM_TEMP = 27.0
TRIM_SUPPLY = 1.8
TEMPERATURES = (-20.0, -5.0, 10.0, 27.0, 45.0, 65.0, 85.0)
ENABLE = 1e-6
BAND = (0.3, 0.9)
SAME_STATE = 100e-6   # V, an operating point and the settled transient of the same state agree this well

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
.nodeset v(xdut.ao)=0.9 v(xdut.mirg)={{supply-1.15}} v(xdut.vc)=0.6 v(vref)=0.6

.control
option method=gear reltol=1e-4
save v(vref)
{readings}
{points}
.endc
.end
"""

# reset returns the temperature to the deck's, so the temperature is set after it. Steps of up to 50 ns: only
# the settled value at 6 us is read, and settle_time checks that the last 10 % of the record is flat
READING = """alterparam supply={supply}
alterparam code={code}
reset
option temp={temp}
tran 10n 6u 0 50n
wrdata {name}.dat v(vref)
"""

# the temperature sweep is read from operating points. Two come first, in the last reading's supply and
# temperature: one at that reading's code, checked against its settled transient, and one at mid-code, checked
# against the first deck's mid-code reading, which shows that this deck holds the same sample. EN is held high
# for them, since a PWL source gives its value at time zero
POINTS = """alter @ven[pwl] = [ 0 {trim_supply} 1e-6 {trim_supply} ]
option temp={trim_temp}
op
print v(vref)
alterparam code={code_mid}
reset
alter @ven[pwl] = [ 0 {trim_supply} 1e-6 {trim_supply} ]
option temp={trim_temp}
op
print v(vref)
alterparam code={code}
alterparam supply={supply}
reset
alter @ven[pwl] = [ 0 {supply} 1e-6 {supply} ]
{sweep}"""
POINT = """option temp={temp}
op
print v(vref)
"""


def simulate(folder, name, readings, supply=None, temperatures=()):
    """Runs one ngspice deck holding several readings of the same sample; returns VREF of each reading,
    then VREF from operating points in the last reading's conditions (at its code, then at mid-code) and
    from one at each temperature at the given supply, at the last reading's code."""
    environment = os.environ
    text = DECK.format(header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"], root=ROOT,
                       supply=readings[0]["supply"], code=readings[0]["code"],
                       readings="\n".join(READING.format(**reading) for reading in readings),
                       points=POINTS.format(trim_supply=readings[-1]["supply"], trim_temp=readings[-1]["temp"],
                                            code_mid=CODE_MID, code=readings[-1]["code"], supply=supply,
                                            sweep="".join(POINT.format(temp=temp) for temp in temperatures))
                       if temperatures else "")
    log = signoff_runner(folder)(name, text)

    volts = []
    for reading in readings:
        rows = read_wrdata(os.path.join(folder, f"{reading['name']}.dat"), 1)
        t = [row[0] for row in rows]
        v = [row[1] for row in rows]
        settle_time(t, v, ENABLE, band=BAND)
        volts.append(v[-1])
    return volts, operating_points(log, len(temperatures) + 2 if temperatures else 0, name)


def operating_points(log, count, name):
    """VREF of each operating point, in the order of the deck; each must lie in the band."""
    found = re.findall(r"^v\(vref\)\s*=\s*(\S+)", log, re.M)
    if len(found) != count:
        raise RuntimeError(f"{len(found)} operating points in {name}.log, {count} expected")
    points = []
    for text in found:
        value = float(text)
        if not math.isfinite(value) or not BAND[0] <= value <= BAND[1]:
            raise RuntimeError(f"an operating point of {name}.sp has VREF at {text} V, outside the working band")
        points.append(value)
    return points


def reading(name, code, temp, supply):
    return {"name": name, "code": code, "temp": temp, "supply": supply}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    design = make_design()

    # MID-CODE READING
    (v_mid,), _ = simulate(folder, "mid", [reading("mid", CODE_MID, TRIM_TEMP, TRIM_SUPPLY)])
    code = compute_code(design, v_mid)

    # VERIFICATION AND SWEEP
    # an operating point beside the verification reading shows that the operating points are the settled state,
    # and one at mid-code, against the first deck's reading, shows that this deck holds the same sample
    (v_trimmed,), points = simulate(folder, "trimmed", [reading("verify", code, TRIM_TEMP, TRIM_SUPPLY)], supply,
                                    TEMPERATURES)
    if abs(points[0] - v_trimmed) > SAME_STATE:
        raise RuntimeError(f"the operating point at 27 C gives {points[0]:.6f} V against {v_trimmed:.6f} V settled after "
                           f"enable, so the sweep is not in the working state")
    if abs(points[1] - v_mid) > SAME_STATE:
        raise RuntimeError(f"the mid-code operating point gives {points[1]:.6f} V against {v_mid:.6f} V read in the first "
                           f"deck, so the sample changed or the operating point is not the settled state")
    sweep = points[2:]

    tc = box_tc_ppm(TEMPERATURES, sweep)
    print(f"vref_mid_mv = {v_mid * 1e3:.4f}")
    print(f"code = {code}")
    print(f"vref_mv = {v_trimmed * 1e3:.4f}")
    print(f"tc_ppm = {tc:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        sys.stderr.write(f"trim.py: {error}\n")
        sys.exit(1)
