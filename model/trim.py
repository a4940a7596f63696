#!/usr/bin/env python3
import argparse
import dataclasses
import math
import re
import sys
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

CODE_BITS = 6
CODE_MAX = (1 << CODE_BITS) - 1
CODE_MID = 1 << (CODE_BITS - 1)

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


# DESIGN VALUES

@dataclass(frozen=True)
class TrimDesign:
    r_fixed: float = 163.67e3          # ohm, R0 part outside the trim segments
    r_unit: float = 989.8              # ohm, LSB segment
    r3_over_r1: float = 0.5750
    a_nom: float = 0.3837              # V, CTAT part at mid-code, fitted to a code sweep at tt
    b_nom: float = 0.2163              # V, PTAT part at mid-code
    sigma_a: float = 0.003
    sigma_b: float = 0.010
    target: float = 0.600
    window: float = 0.0018
    temp_c: float = 27.0


@dataclass(frozen=True)
class TrimLaw:
    a: float
    b: float
    design: TrimDesign


def make_design(**overrides):
    names = {field.name for field in dataclasses.fields(TrimDesign)}
    unknown = sorted(set(overrides) - names)
    if unknown:
        raise ValueError(f"unknown design value {', '.join(unknown)}")

    values = {}
    for name, value in overrides.items():
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"design value {name} is not finite")
        values[name] = value
    design = TrimDesign(**values)

    if design.r_fixed <= 0 or design.r_unit <= 0 or design.r3_over_r1 <= 0:
        raise ValueError("resistances and R3/R1 must be positive")
    if design.sigma_a < 0 or design.sigma_b < 0 or design.sigma_a + design.sigma_b <= 0:
        raise ValueError("sigma_a and sigma_b must be non-negative and not both zero")
    if design.window <= 0:
        raise ValueError("window must be positive")
    if design.temp_c <= -KELVIN:
        raise ValueError("temperature below absolute zero")
    return design


# TRIM LAW

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_MAX:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to {CODE_MAX}")


def r0(design, code):
    check_code(code)
    return design.r_fixed + (CODE_MAX - code) * design.r_unit


def law_for(design, a, b):
    return TrimLaw(a=float(a), b=float(b), design=design)


def vref_at_ratio(law, g):
    if not g > 0:
        raise ValueError("resistor ratio must be positive")
    design = law.design
    vt = thermal_voltage(design.temp_c)
    return law.a + law.b * g + design.r3_over_r1 * vt * math.log(g)


def predict(law, code):
    g = r0(law.design, CODE_MID) / r0(law.design, code)
    return vref_at_ratio(law, g)


# PROCEDURE

def check_volts(value, what):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{what} is not a finite number")
    return value


def attribute(design, v_mid):
    v_mid = check_volts(v_mid, "mid-code reading")
    error = v_mid - (design.a_nom + design.b_nom)
    var_a = design.sigma_a ** 2
    var_b = design.sigma_b ** 2
    share_a = var_a / (var_a + var_b)
    return design.a_nom + share_a * error, design.b_nom + (1.0 - share_a) * error


def best_code(law):
    best = None
    best_error = math.inf
    for code in range(CODE_MAX + 1):
        error = abs(predict(law, code) - law.design.target)
        if error < best_error:  # on an exact tie the lower code, found first, is kept
            best, best_error = code, error
    return best


def compute_code(design, v_mid):
    a, b = attribute(design, v_mid)
    return best_code(law_for(design, a, b))


def verify(design, v_read):
    v_read = check_volts(v_read, "verification reading")

    # Allow 1 pV of slack so that a reading exactly on the window edge, given in mV,
    # survives the conversion to volts.
    return abs(v_read - design.target) <= design.window + 1e-12


# READINGS

def parse_number(text):
    text = text.strip()
    if text.lower().lstrip("+-") in ("nan", "inf", "infinity"):
        raise ValueError(f"reading {text!r} is not finite")
    if not NUMBER.fullmatch(text):
        raise ValueError(f"reading {text!r} is not a number")
    return float(text)


def read_reading(text, name, unit="V"):
    scales = {"V": 1.0, "mV": 1e-3}
    if unit not in scales:
        raise ValueError(f"unit {unit!r} is neither V nor mV")

    # ngspice folds vector names to lower case, so names are compared without case
    values = set()
    for line in text.splitlines():
        head, sep, value = line.partition("=")
        if sep and head.strip().lower() == name.lower():
            values.add(parse_number(value))

    if not values:
        raise ValueError(f"no reading named {name}")
    if len(values) > 1:
        raise ValueError(f"reading {name} has {len(values)} different values")
    return values.pop() * scales[unit]


# COMMAND LINE

def millivolts(text):
    try:
        return parse_number(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def override(text):
    name, sep, value = text.partition("=")
    if not sep:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    try:
        return name.strip(), parse_number(value)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--set", dest="overrides", action="append", type=override, default=[],
                        metavar="NAME=VALUE", help="design value from simulation (ohm, V or C)")

    parser = argparse.ArgumentParser(prog="trim.py", description="VREF trim code and verification")
    commands = parser.add_subparsers(dest="command", required=True)
    code_parser = commands.add_parser("code", parents=[common], help="trim code from the mid-code reading")
    code_parser.add_argument("v_mid_mv", type=millivolts, metavar="V_MID_MV")
    verify_parser = commands.add_parser("verify", parents=[common], help="judge a reading at the trimmed code")
    verify_parser.add_argument("v_mv", type=millivolts, metavar="V_MV")
    args = parser.parse_args(argv)

    try:
        design = make_design(**dict(args.overrides))
    except ValueError as error:
        parser.error(str(error))

    if args.command == "code":
        print(f"code = {compute_code(design, args.v_mid_mv * 1e-3)}")
        return 0

    low = (design.target - design.window) * 1e3
    high = (design.target + design.window) * 1e3
    if verify(design, args.v_mv * 1e-3):
        print(f"inside the window, {args.v_mv:g} mV in {low:g} to {high:g} mV")
        return 0
    print(f"outside the window, {args.v_mv:g} mV not in {low:g} to {high:g} mV")
    return 1


if __name__ == "__main__":
    sys.exit(main())
