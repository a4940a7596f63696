import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from ip.netlist import read_instance, size
from model.trim import BOLTZMANN, CHARGE, CODE_MAX, KELVIN, check_code, thermal_voltage

ROOT = Path(__file__).resolve().parent.parent
CURRENT_RANGE = (1e-9, 20e-6)   # A, bracket of the Q1 array current
SOLVE_STEPS = 200
SENSITIVITY_STEP = 1e-4         # relative or volts, for the noise gains
UNIT_LENGTH = 79.6e-6           # m, the core's matched rppd unit, 1 um wide


# CORNER PARAMETERS

@dataclass(frozen=True)
class Parameters:
    """One corner, from its block simulations; curves are given at TEMPERATURES of model.blocks."""
    temps: tuple
    vbe1: tuple                  # V, Q1 array (4 units) at the reference current
    vbe1_double: tuple           # V, Q1 array at twice that current
    vbe2: tuple                  # V, Q2 array (32 units) at the reference current
    reference_current: float     # A
    r_unit: tuple                # ohm, one matched rppd unit
    r_trim_all: tuple            # ohm, trim block at code 0
    r_trim_none: tuple           # ohm, trim block at code 63
    units: dict                  # unit counts of R1A, R1B, R2A, R2B, R0 and R3
    offsets: tuple               # V, amplifier input offset at the working point
    buffer_offset: float         # V


@dataclass(frozen=True)
class Errors:
    """Departures of one circuit from the nominal; zero is the nominal circuit."""
    area1: float = 0.0           # relative saturation-current error of the Q1 array
    area2: float = 0.0           # of the Q2 array
    dvbe1: float = 0.0           # V, added to the Q1 array's VBE at every temperature
    dvbe2: float = 0.0           # V, added in the Q2 branch (VBE or in series with R0)
    resistors: dict = field(default_factory=dict)   # relative, by name R1A R1B R2A R2B R0 R3
    trim: tuple = (0.0,) * 6     # relative error of each trim segment, LSB first
    copy_a: float = 0.0          # relative current error of each copy against the master
    copy_b: float = 0.0
    copy_c: float = 0.0
    amp_offset: float = 0.0      # V, random part of the amplifier's input offset
    buffer_offset: float = 0.0   # V, random part of the buffer's offset


def interpolate(temps, values, temp):
    if not temps[0] - 1e-9 <= temp <= temps[-1] + 1e-9:
        raise ValueError(f"temperature {temp} C is outside {temps[0]} to {temps[-1]} C")
    for index in range(len(temps) - 1):
        low, high = temps[index], temps[index + 1]
        if temp <= high:
            fraction = (temp - low) / (high - low)
            return values[index] + fraction * (values[index + 1] - values[index])
    return values[-1]


# RESISTOR UNITS FROM THE SCHEMATIC

def unit_counts(netlist=ROOT / "ip" / "cockcrowref_core.spice", unit_length=UNIT_LENGTH):
    """R1A, R1B, R2A, R2B, R0 and R3 as whole numbers of the core's matched unit."""
    counts = {}
    for name in ("R1A", "R1B", "R2A", "R2B", "R0", "R3"):
        units = size(read_instance(netlist, f"X{name}"), "l") / unit_length
        if abs(units - round(units)) > 1e-6 or round(units) < 1:
            raise ValueError(f"X{name} is {units * unit_length * 1e6:g} um, not a whole number of "
                             f"{unit_length * 1e6:g} um units")
        counts[name] = round(units)
    return counts


# DEVICE LAWS

def ideality(parameters, temp):
    """Q1's emission coefficient from its two currents."""
    step = interpolate(parameters.temps, parameters.vbe1_double, temp) - interpolate(parameters.temps,
                                                                                     parameters.vbe1, temp)
    return step / (thermal_voltage(temp) * math.log(2.0))


def vbe(parameters, curve, temp, current):
    """VBE(T, I) = VBE(T, I0) + n VT ln(I / I0)."""
    if current <= 0:
        raise ValueError("an npn array carries no current")
    base = interpolate(parameters.temps, curve, temp)
    return base + ideality(parameters, temp) * thermal_voltage(temp) * math.log(current / parameters.reference_current)


def resistances(parameters, temp, code, errors):
    check_code(code)
    unit = interpolate(parameters.temps, parameters.r_unit, temp)
    values = {name: count * unit * (1.0 + errors.resistors.get(name, 0.0))
              for name, count in parameters.units.items()}
    unknown = set(errors.resistors) - set(values)
    if unknown:
        raise ValueError(f"no resistor named {', '.join(sorted(unknown))}")

    # the six segments are binary, 1 on a pin shorts its segment
    none = interpolate(parameters.temps, parameters.r_trim_none, temp)
    lsb = (interpolate(parameters.temps, parameters.r_trim_all, temp) - none) / CODE_MAX
    trim = none + sum((1 << bit) * lsb * (1.0 + errors.trim[bit]) for bit in range(6) if not code >> bit & 1)
    values["R0"] += trim
    return values


def amplifier_offset(parameters, temp, errors):
    """The built-in n VT ln(r) from the block simulations; the random part is taken as constant."""
    return interpolate(parameters.temps, parameters.offsets, temp) + errors.amp_offset


# OPERATING POINT

@dataclass(frozen=True)
class Point:
    vref: float
    current: float      # A, master current
    q1: float           # A
    q2: float           # A
    va: float
    vb: float


def solve(parameters, temp, code, errors=Errors()):
    """The core's balance: Q1 sets A, the amplifier holds TB = TA + offset, and the copies carry the master's
    current into A, B and VC."""
    r = resistances(parameters, temp, code, errors)
    r1, r2 = r["R1A"] + r["R1B"], r["R2A"] + r["R2B"]
    tap_a, tap_b = r["R1B"] / r1, r["R2B"] / r2
    offset = amplifier_offset(parameters, temp, errors)

    # a saturation-current error moves VBE by n VT ln(1 + error), which is PTAT
    slope = ideality(parameters, temp) * thermal_voltage(temp)
    shift1 = errors.dvbe1 - slope * math.log1p(errors.area1)
    shift2 = errors.dvbe2 - slope * math.log1p(errors.area2)

    def branch(q1):
        va = vbe(parameters, parameters.vbe1, temp, q1) + shift1
        vb = (tap_a * va + offset) / tap_b
        master = (va / r1 + q1) / (1.0 + errors.copy_a)
        q2 = master * (1.0 + errors.copy_b) - vb / r2
        return va, vb, master, q2

    def residue(q1):
        va, vb, master, q2 = branch(q1)
        if q2 <= 0:  # below the current at which Q2 starts to conduct
            return math.inf
        return vb - vbe(parameters, parameters.vbe2, temp, q2) - shift2 - q2 * r["R0"]

    low, high = CURRENT_RANGE
    if not residue(low) > 0 > residue(high):
        raise ValueError(f"no balance of the core between {low} and {high} A at {temp} C, code {code}")
    for _ in range(SOLVE_STEPS):
        middle = math.sqrt(low * high)
        if residue(middle) > 0:
            low = middle
        else:
            high = middle
    q1 = math.sqrt(low * high)
    va, vb, master, q2 = branch(q1)
    vc = r["R3"] * master * (1.0 + errors.copy_c)
    return Point(vref=vc + parameters.buffer_offset + errors.buffer_offset, current=master, q1=q1, q2=q2,
                 va=va, vb=vb)


def vref(parameters, temp, code, errors=Errors()):
    return solve(parameters, temp, code, errors).vref


def sweep(parameters, code, errors=Errors(), temps=None):
    return [vref(parameters, temp, code, errors) for temp in (temps or parameters.temps)]


# NOISE AT ONE FREQUENCY

@dataclass(frozen=True)
class NoiseSources:
    amp_at_b: float       # V/rtHz, amplifier with its dividers, referred to node B
    copy: float           # A/rtHz, one degenerated copy
    buffer: float         # V/rtHz, buffer referred to its input


def gain(parameters, temp, code, name, step):
    base = vref(parameters, temp, code)
    shifted = vref(parameters, temp, code, replace(Errors(), **{name: step}))
    return (shifted - base) / step


def noise_contributions(parameters, sources, temp, code):
    """Each source's density at VREF, in V/rtHz."""
    point = solve(parameters, temp, code)
    r = resistances(parameters, temp, code, Errors())
    four_kt = 4 * BOLTZMANN * (temp + KELVIN)
    tap_b = r["R2B"] / (r["R2A"] + r["R2B"])
    current = point.current

    per_offset = gain(parameters, temp, code, "amp_offset", SENSITIVITY_STEP)
    per_vbe1 = gain(parameters, temp, code, "dvbe1", SENSITIVITY_STEP)
    per_vbe2 = gain(parameters, temp, code, "dvbe2", SENSITIVITY_STEP)
    per_copy = {name: gain(parameters, temp, code, name, SENSITIVITY_STEP) / current
                for name in ("copy_a", "copy_b", "copy_c")}
    shot = ideality(parameters, temp) * thermal_voltage(temp) * math.sqrt(2 * CHARGE)

    return {
        "amplifier and dividers": per_offset * tap_b * sources.amp_at_b,
        "Q1 shot": per_vbe1 * shot / math.sqrt(point.q1),
        "Q2 shot": per_vbe2 * shot / math.sqrt(point.q2),
        "R0 thermal": per_vbe2 * math.sqrt(four_kt * r["R0"]),
        "R1 thermal": per_copy["copy_a"] * math.sqrt(four_kt / (r["R1A"] + r["R1B"])),
        "R2 thermal": per_copy["copy_b"] * math.sqrt(four_kt / (r["R2A"] + r["R2B"])),
        "R3 thermal": math.sqrt(four_kt * r["R3"]),
        "copies": sources.copy * math.sqrt(sum(value ** 2 for value in per_copy.values())),
        "buffer": sources.buffer,
    }


def noise_density(parameters, sources, temp, code):
    return math.sqrt(sum(value ** 2 for value in noise_contributions(parameters, sources, temp, code).values()))
