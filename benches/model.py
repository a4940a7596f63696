#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks, mismatch, reference, startup  # noqa: E402
from model.parameters import from_environment  # noqa: E402
from model.trim import CODE_MID, compute_code, make_design  # noqa: E402
from benches.measure import box_tc_ppm, read_wrdata, settle_time  # noqa: E402

ENABLE = 1e-6
BAND = (0.3, 0.9)
TOLERANCE = 1e-3
SAME_STATE = 100e-6      # V, operating point against the settled transient
CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
TRIM_TEMP = 27.0

DECK = """* cockcrowref model bench: start-up after enable and operating points of the whole reference
.include {header}
.include {netlist}
.include {root}/benches/fixture.sp
.include {root}/ip/cockcrowref.spice
.param code={code_mid}

VSUP sup 0 {supply}
XSUP sup vdd bench_supply
VRAIL rail 0 {supply}
VEN ens 0 PWL(0 0 1u 0 1.001u {supply})
XEN ens en bench_pin
XCODE t0 t1 t2 t3 t4 t5 bench_code code={{code}} high={supply}
XDUT vdd 0 en t0 t1 t2 t3 t4 t5 vref cockcrowref
XLOAD vref rail bench_load
.nodeset v(xdut.ao)=0.9 v(xdut.mirg)={mirg_guess} v(xdut.vc)=0.6 v(vref)=0.6

* the transient as in the startup bench, from a settled power-down, then operating points with EN held high
.control
option method=gear reltol=1e-3
save v(vref) v(xdut.ao) v(xdut.enb) v(en)
tran 10n 12u
wrdata model_startup.dat v(vref) v(xdut.ao) v(xdut.enb) v(en)
option reltol=1e-4
{points}.endc
.end
"""

POINT = """alterparam code={code}
reset
alter @ven[pwl] = [ 0 {supply} 1e-6 {supply} ]
option temp={temp}
op
echo "point_{name} = $&v(vref)"
"""


def points(corner_temp, model_code):
    """Name, code and temperature of every operating point of the whole reference."""
    rows = [(f"code_{code}", code, corner_temp) for code in CODES]
    rows += [(f"mid_{blocks.tag(temp)}", CODE_MID, temp) for temp in blocks.TEMPERATURES]
    rows += [(f"trimmed_{blocks.tag(temp)}", model_code, temp) for temp in blocks.TEMPERATURES]
    return rows


# TRANSISTOR START-UP

def transistor_startup(folder, supply, tail_on):
    rows = read_wrdata(Path(folder) / "model_startup.dat", 4)
    t = [row[0] for row in rows]
    vref, ao, enb, en = ([row[index] for row in rows] for index in range(1, 5))
    start = next((time for time, value in zip(t, en) if value >= supply / 2), None)
    if start is None or start < 0.5 * ENABLE:
        raise ValueError("EN never rises in the start-up record")
    settle = settle_time(t, vref, start, TOLERANCE, band=BAND)

    def first(values, level, after):
        for time, value in zip(t, values):
            if time >= after and value >= level:
                return time - start
        raise ValueError(f"the record never reaches {level:.4f} V")

    tail = next((time for time, value in zip(t, enb) if time >= start and value <= tail_on), None)
    if tail is None:
        raise ValueError("ENB never reaches the tail switch's level")
    return {"settle": settle, "vref": vref[-1], "ao": first(ao, ao[-1], start), "rise": first(vref, vref[-1], start),
            "tail": tail - start}


def read_points(log, rows):
    found = dict(re.findall(r"^point_(\w+) = (\S+)$", log, re.M))
    values = {}
    for name, _, _ in rows:
        if name not in found:
            raise ValueError(f"operating point {name} is missing from the log")
        value = float(found[name])
        if not math.isfinite(value) or not BAND[0] <= value <= BAND[1]:
            raise ValueError(f"operating point {name} has VREF at {found[name]} V, outside the working band")
        values[name] = value
    return values


# FIGURES

def error_pct(model_time, transistor_time):
    """The model's start-up time against the transistors', in percent of the latter, either side."""
    if transistor_time <= 0:
        raise ValueError("the transistors' start-up time is not positive")
    return 100 * abs(model_time - transistor_time) / transistor_time


def main():
    environment = os.environ
    folder = environment["SIGNOFF_DIR"]
    supply = float(environment["SIGNOFF_VDD"])
    corner_temp = float(environment["SIGNOFF_TEMP"])
    corner = from_environment()
    p = corner.reference

    # MODEL
    model_stages = startup.stages(corner.startup)
    model_time = sum(model_stages.values())
    design = make_design()
    model_code = compute_code(design, reference.vref(p, TRIM_TEMP, CODE_MID))
    model_mid = reference.sweep(p, CODE_MID, temps=blocks.TEMPERATURES)
    model_trimmed = reference.sweep(p, model_code, temps=blocks.TEMPERATURES)
    spread = mismatch.untrimmed_sigma(corner, TRIM_TEMP)

    # TRANSISTORS
    rows = points(corner_temp, model_code)
    text = DECK.format(header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"], root=ROOT,
                       code_mid=CODE_MID, supply=supply, mirg_guess=supply - 1.15,
                       points="".join(POINT.format(name=name, code=code, temp=temp, supply=supply)
                                      for name, code, temp in rows))
    log = corner.run("model_whole", text)
    measured = transistor_startup(folder, supply, corner.figures["tail_on_v"])
    values = read_points(log, rows)
    if abs(values[f"code_{CODE_MID}"] - measured["vref"]) > SAME_STATE:
        raise ValueError(f"the mid-code operating point gives {values[f'code_{CODE_MID}']:.6f} V against "
                         f"{measured['vref']:.6f} V settled after enable, so the points are not the working state")

    transistor_mid = [values[f"mid_{blocks.tag(temp)}"] for temp in blocks.TEMPERATURES]
    transistor_trimmed = [values[f"trimmed_{blocks.tag(temp)}"] for temp in blocks.TEMPERATURES]
    code_errors = [reference.vref(p, corner_temp, code) - values[f"code_{code}"] for code in CODES]
    with open(Path(folder) / "model_codes.dat", "w") as handle:
        handle.write("code transistor_mv model_mv\n")
        for code in CODES:
            model_mv = reference.vref(p, corner_temp, code) * 1e3
            handle.write(f"{code} {values[f'code_{code}'] * 1e3:.4f} {model_mv:.4f}\n")

    figures = [
        ("startup_error_pct", error_pct(model_time, measured["settle"])),
        ("startup_signed_error_pct", 100 * (model_time - measured["settle"]) / measured["settle"]),
        ("model_startup_us", model_time * 1e6),
        ("transistor_startup_us", measured["settle"] * 1e6),
        ("model_tail_on_ns", model_stages["tail on"] * 1e9),
        ("transistor_tail_on_ns", measured["tail"] * 1e9),
        ("model_ao_slew_us", model_stages["AO slew"] * 1e6),
        ("model_ao_arrival_us", (model_stages["tail on"] + model_stages["AO slew"]) * 1e6),
        ("transistor_ao_arrival_us", measured["ao"] * 1e6),
        ("model_soft_start_us", model_stages["soft start"] * 1e6),
        ("model_release_us", startup.release_time(corner.startup.soft_tau, corner.startup.supply,
                                                   corner.startup.release_v) * 1e6),
        ("model_follow_us", model_stages["follow"] * 1e6),
        ("model_vref_arrival_us", (model_time - model_stages["loop settling"]) * 1e6),
        ("transistor_vref_arrival_us", measured["rise"] * 1e6),
        ("model_loop_settling_us", model_stages["loop settling"] * 1e6),
        ("model_vref_mid_mv", reference.vref(p, corner_temp, CODE_MID) * 1e3),
        ("transistor_vref_mid_mv", measured["vref"] * 1e3),
        ("model_code_error_mv", max(abs(value) for value in code_errors) * 1e3),
        ("model_tc_mid_ppm", box_tc_ppm(blocks.TEMPERATURES, model_mid)),
        ("transistor_tc_mid_ppm", box_tc_ppm(blocks.TEMPERATURES, transistor_mid)),
        ("model_code", model_code),
        ("model_tc_trimmed_ppm", box_tc_ppm(blocks.TEMPERATURES, model_trimmed)),
        ("transistor_tc_at_model_code_ppm", box_tc_ppm(blocks.TEMPERATURES, transistor_trimmed)),
        ("model_untrimmed_3sigma_mv", 3 * spread * 1e3),
        ("model_noise_10k_uv", reference.noise_density(p, corner.noise, corner_temp, CODE_MID) * 1e6),
    ]
    figures += sorted(corner.figures.items())
    for name, value in figures:
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        sys.stderr.write(f"model.py: {error}\n")
        sys.exit(1)
