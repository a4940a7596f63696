import math
from dataclasses import dataclass
from pathlib import Path

from ip.netlist import read_instance, size
from model.reference import UNIT_LENGTH, Errors, thermal_voltage, vref
from model.trim import CODE_MID
from tools.budget import mos_sigma, npn_sigma, read_kit_mismatch, rppd_sigma

ROOT = Path(__file__).resolve().parent.parent
UNIT = (1e-6, UNIT_LENGTH)     # m, the core's matched rppd unit


def device_size(block, name):
    """Drawn W and L of one instance of a block's schematic, in metres."""
    instance = read_instance(ROOT / "ip" / f"cockcrowref_{block}.spice", name)
    return size(instance, "w"), size(instance, "l")


@dataclass(frozen=True)
class Sigmas:
    """One sigma of each error that the model holds (volts or relative)."""
    area1: float
    area2: float
    resistors: dict
    trim: tuple
    copy: float
    amp_offset: float
    buffer_offset: float


def threshold(kit, polarity, block, name):
    w, l = device_size(block, name)
    return mos_sigma(kit, polarity, w, l)[0] * 1e-3


def sigmas(corner, temp, kit=None):
    """From the kit's mismatch data, with the copies' degenerated transconductance and the loads' weight against
    their pairs from the block simulations. The pair's gate length enters through W/L alone (n VT dL/L in weak
    inversion), and current-factor terms are left out."""
    kit = kit or read_kit_mismatch()
    p = corner.reference
    unit = rppd_sigma(kit, *UNIT) / 100
    resistors = {name: unit / math.sqrt(count) for name, count in p.units.items()}
    trim_unit = rppd_sigma(kit, *device_size("trim", "XR5_0")) / 100
    trim = tuple(trim_unit / math.sqrt(1 << bit) for bit in range(6))

    # copies: threshold through the degenerated gm, and the degeneration resistor itself
    degeneration = corner.figures["copy_degeneration_units"]
    gm = corner.figures["copy_gm_us"] * 1e-6
    current = corner.figures["copy_current_ua"] * 1e-6
    r_source = degeneration * sum(p.r_unit) / len(p.r_unit)
    copy = math.hypot(gm * threshold(kit, "pmos", "core", "XMA") / current,
                      gm * r_source * unit / math.sqrt(degeneration))

    # amplifier: pair and load thresholds, and the pair's lengths
    length_sigma = mos_sigma(kit, "pmos", 1e-6, 1e-6)[2] * 1e-9
    slope = corner.figures["amp_slope_factor"] * thermal_voltage(temp)
    pair = [threshold(kit, "pmos", "amp", name) for name in ("XM1", "XM2")]
    load = [corner.figures["amp_load_weight"] * threshold(kit, "nmos", "amp", name) for name in ("XMN1", "XMN2")]
    lengths = [slope * length_sigma / device_size("amp", name)[1] for name in ("XM1", "XM2")]
    amp = math.sqrt(sum(value ** 2 for value in pair + load + lengths))

    weight = corner.figures["buffer_load_weight"]
    buffer = math.sqrt(sum(threshold(kit, "pmos", "buffer", name) ** 2 for name in ("XMI", "XMF"))
                       + sum((weight * threshold(kit, "nmos", "buffer", name)) ** 2 for name in ("XMN1", "XMN2")))
    return Sigmas(area1=npn_sigma(kit, 4) / 100, area2=npn_sigma(kit, 32) / 100, resistors=resistors,
                  trim=trim, copy=copy, amp_offset=amp, buffer_offset=buffer)


def scaled(s, numbers):
    """Errors from one normal number per error, in the order of `names`."""
    values = iter(numbers)
    return Errors(area1=s.area1 * next(values), area2=s.area2 * next(values),
                  resistors={name: sigma * next(values) for name, sigma in s.resistors.items()},
                  trim=tuple(sigma * next(values) for sigma in s.trim),
                  copy_a=s.copy * next(values), copy_b=s.copy * next(values), copy_c=s.copy * next(values),
                  amp_offset=s.amp_offset * next(values), buffer_offset=s.buffer_offset * next(values))


def count(s):
    return 2 + len(s.resistors) + len(s.trim) + 3 + 2


def draw(s, rng):
    return scaled(s, [rng.gauss(0.0, 1.0) for _ in range(count(s))])


def untrimmed_sigma(corner, temp, kit=None):
    """One sigma of VREF at mid-code from every error at one sigma, each alone, summed as variances."""
    s = sigmas(corner, temp, kit)
    p = corner.reference
    nominal = vref(p, temp, CODE_MID)
    total = 0.0
    for index in range(count(s)):
        numbers = [0.0] * count(s)
        numbers[index] = 1.0
        total += (vref(p, temp, CODE_MID, scaled(s, numbers)) - nominal) ** 2
    return math.sqrt(total)
