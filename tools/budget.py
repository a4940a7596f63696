#!/usr/bin/env python3
import argparse
import hashlib
import json
import math
import random
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.measure import box_tc_ppm, read_wrdata  # noqa: E402
from benches.trim import BAND, TEMPERATURES, TRIM_SUPPLY, TRIM_TEMP  # noqa: E402
from ip.netlist import TOP, leaves, parse_netlist, read_cells, read_ports, size, spice_number  # noqa: E402
from model.trim import (BOLTZMANN, CHARGE, CODE_BITS, CODE_MAX, CODE_MID, KELVIN, attribute,  # noqa: E402
                        compute_code, law_for, make_design, read_reading, vref_at_ratio)
from tools.kit import BLOCKS, CORNERS, KIT, ROOT, library_lines, pdk_root, run_deck  # noqa: E402

BUDGET_CELLS = ("cockcrowref_core", "cockcrowref_amp", "cockcrowref_buffer")
MOS_MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
NO_DC_MODELS = ("cap_cmim", "cparasitic")
NO_DRAW_MODELS = ("cparasitic",)
INNER = {"sg13_hv_nmos": "n.{path}.nsg13_hv_nmos", "sg13_hv_pmos": "n.{path}.nsg13_hv_pmos",
         "npn13G2": "q.{path}.qnpn13g2", "rppd": "n.{path}.nr1"}
PARAMETERS = {  # shift, unit, run folder suffix
    "threshold": (1.0, "mV", "vt"),
    "current factor": (1.0, "%", "beta"),
    "gate length": (1.0, "nm", "dl"),
    "gate width": (1.0, "nm", "dw"),
    "length": (1.0, "%", "length"),
    "saturation current": (1.0, "%", "area"),
}
STEP_KEY = "trim_step"
CORNER_ORDER = ("tt", "slow_cold", "fast_hot")
SAME_READING = 1e-6     # V, two DC readings of one circuit
SWEEP_JUMP = 2e-3       # V between sweep points 1 C apart, some 50 times the normal step
WORKING = 0.05          # relative, a swept VREF at 27 C must lie this close to the target
MIRG_FROM_VDD = -0.95   # V, nodeset of the mirror gate below the supply
CROSSCHECK = 0.05       # relative; PSP applies delvto to the channel alone and a gate source to its edge too
DRAWS = 20000
DRAW_SEED = 1
SAMPLES = 20
RPPD_SAMPLES = 300
RPPD_SHAPES = ((0.5e-6, 100e-6), (1e-6, 50e-6), (2e-6, 25e-6))
RPPD_AGREEMENT = 0.2    # relative, five standard errors of a sigma drawn 300 times
BUILD = ROOT / "build" / "budget"
DOC = ROOT / "doc" / "error_budget.rst"
LIMITS = ROOT / "signoff" / "cockcrowref.limits.toml"


# DEVICES

@dataclass(frozen=True)
class Item:
    key: str
    block: str
    device: str
    parameter: str
    sigma: float
    devices: tuple

    @property
    def shift(self):
        return PARAMETERS[self.parameter][0]

    @property
    def unit(self):
        return PARAMETERS[self.parameter][1]


def net_vector(cells, ports, path, node):
    """ngspice's name of a net seen from the subcircuit instance at path, such as xdut.xcore."""
    chain = path.split(".")[1:]
    cell, owners = TOP, []
    for name in chain:
        instance = next((item for item in cells[cell] if item.name.lower() == name), None)
        if instance is None:
            raise ValueError(f"{path} is not a subcircuit instance")
        owners.append((cell, instance))
        cell = instance.model
    for depth in range(len(chain), 0, -1):
        if node not in ports.get(cell, []):
            return ".".join(["xdut", *chain[:depth], node.lower()])
        parent, instance = owners[depth - 1]
        node, cell = instance.nodes[ports[cell].index(node)], parent
    if node in ports.get(TOP, []):
        raise ValueError(f"{node} is a port of {TOP}, outside the budget's reach")
    return f"xdut.{node.lower()}"


def budget_devices(cells):
    """Kit devices of the budgeted cells, and the parts there that carry no DC mismatch."""
    for cell in (TOP, *BUDGET_CELLS):
        if cell not in cells:
            raise ValueError(f"the netlists define no {cell}")
    everything = list(leaves(cells, TOP, "xdut"))
    for cell in BUDGET_CELLS:
        places = {device.path.rsplit(".", 1)[0] for device in everything if device.cell == cell}
        if len(places) != 1:
            raise ValueError(f"{cell} is placed {len(places)} times, and a shift in its netlist needs exactly one")

    devices, passive = [], []
    for device in everything:
        if device.cell not in BUDGET_CELLS:
            continue
        model = device.instance.model
        if model in MOS_MODELS or model in ("rppd", "npn13G2"):
            devices.append(device)
        elif model in NO_DC_MODELS:
            passive.append(device)
        else:
            raise ValueError(f"{device.instance.where}: {device.instance.name} is a {model}, which has no mismatch "
                             "rule in the budget")
    return devices, passive


def group_name(names):
    stems = {re.sub(r"_\d+$", "", name) for name in names}
    return stems.pop() if len(stems) == 1 else "+".join(names)


# KIT MISMATCH DATA

@dataclass(frozen=True)
class KitMismatch:
    mos: dict
    rppd: dict
    npn_area: float


def subcircuit_text(text, name):
    match = re.search(rf"^\s*\.subckt\s+{name}\s(.*?)^\s*\.ends\s+{name}\b", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"the kit's library has no {name} subcircuit")
    return match.group(1)


def parse_mos_mismatch(parameters, model_text):
    flat = re.sub(r"\s", "", model_text)
    rules = {}
    for polarity in ("nmos", "pmos"):
        rules[polarity] = {}
        for name in ("delvto", "factuo", "dw", "dl"):
            match = re.search(rf"^\s*\.param\s+sg13g2_hv_{polarity}_{name}_mm\s*=\s*(\S+)", parameters, re.M | re.I)
            if not match:
                raise ValueError(f"the kit gives no sg13g2_hv_{polarity}_{name}_mm")
            rules[polarity][name] = spice_number(match.group(1))
        for pattern in (f"delvto='agauss(0,sg13g2_hv_{polarity}_delvto_mm/sqrt(m*l*w*1e12)",
                        f"factuo='agauss(1,sg13g2_hv_{polarity}_factuo_mm/sqrt(m*l*w*1e12)",
                        f"w='agauss(w,sg13g2_hv_{polarity}_dw_mm", f"l='agauss(l,sg13g2_hv_{polarity}_dl_mm"):
            if pattern not in flat:
                raise ValueError(f"the kit's hv MOS mismatch rule has changed, {pattern} is not found")
    return rules


def parse_rppd_mismatch(text):
    body = subcircuit_text(text, "rppd")
    flat = re.sub(r"[ \t]", "", body)
    for needed in ("sw_mman=1", "nsmm_rsh='gauss(1,1,", "nsmm_w='gauss(1,1,", "nsmm_l='gauss(1,1,"):
        if needed not in flat:
            raise ValueError(f"the kit's rppd mismatch rule has changed, {needed} is not found")
    values = {}
    for key, pattern in (("smm_rsh", r"^\+smm_rsh=([^;\s]+)"), ("smm_w", r"^\+smm_w=([^;\s]+)"),
                         ("smm_l", r"^\+smm_l=([^;\s]+)"), ("w_offset", r"^\+weff=w\+([^;\s]+)"),
                         ("xw", r"^\+xw=([^;\s]+)")):
        match = re.search(pattern, flat, re.M)
        if not match:
            raise ValueError(f"the kit's rppd gives no {key}")
        values[key] = spice_number(match.group(1))
    values["w_offset"] *= 1e6
    return values


def parse_npn_mismatch(text):
    flat = re.sub(r"\s", "", subcircuit_text(text, "npn13G2"))
    match = re.search(r"qarea='agauss\(1,([^,]+),", flat)
    if not match or "area=qarea" not in flat:
        raise ValueError("the kit's npn13G2 mismatch rule has changed, qarea is not found")
    return spice_number(match.group(1))


def read_kit_mismatch():
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    try:
        mos = parse_mos_mismatch((models / "sg13g2_moshv_mismatch.lib").read_text(errors="replace"),
                                 (models / "sg13g2_moshv_mod_mismatch.lib").read_text(errors="replace"))
        rppd = parse_rppd_mismatch((models / "resistors_mod_mismatch.lib").read_text(errors="replace"))
        npn = parse_npn_mismatch((models / "sg13g2_hbt_mod_mismatch.lib").read_text(errors="replace"))
    except OSError as error:
        raise ValueError(f"cannot read the kit's mismatch data: {error}") from None
    return KitMismatch(mos, rppd, npn)


def mos_sigma(kit, polarity, w, l, m=1.0):
    """One sigma of threshold (mV), current factor (percent), gate length and gate width (nm) of one MOS."""
    rules = kit.mos[polarity]
    root_area = math.sqrt(m * w * l * 1e12)
    return (rules["delvto"] / root_area * 1e3, rules["factuo"] / root_area * 100, rules["dl"] * 1e9,
            rules["dw"] * 1e9)


def rppd_terms(kit, w, l, m=1.0):
    """Sheet, width and length parts of one sigma of an rppd body, in percent."""
    rules = kit.rppd
    width = w * 1e6 + rules["w_offset"]
    length = l * 1e6
    effective = width + rules["xw"]
    sheet = rules["smm_rsh"] / math.sqrt(m * length * width)
    across = 100 * rules["smm_w"] / math.sqrt(m * length) / effective
    along = 100 * rules["smm_l"] / math.sqrt(m * width) / length
    return sheet, across, along


def rppd_sigma(kit, w, l, m=1.0):
    return math.sqrt(sum(term ** 2 for term in rppd_terms(kit, w, l, m)))


def npn_sigma(kit, units):
    """One sigma of an array's saturation current in percent, with one draw per unit."""
    return 100 * kit.npn_area / math.sqrt(units)


def budget_items(devices, kit):
    items, groups = [], {}
    for device in devices:
        instance = device.instance
        block = device.cell.removeprefix(f"{TOP}_")
        if instance.model in MOS_MODELS:
            w, l, m = size(instance, "w"), size(instance, "l"), size(instance, "m", 1.0)
            sigmas = mos_sigma(kit, MOS_MODELS[instance.model], w, l, m)
            for parameter, sigma in zip(("threshold", "current factor", "gate length", "gate width"), sigmas):
                items.append(Item(f"{block}_{instance.name}_{PARAMETERS[parameter][2]}", block, instance.name,
                                  parameter, sigma, (device,)))
        elif instance.model == "rppd":
            if "b" in instance.params and spice_number(instance.params["b"]) != 0:
                raise ValueError(f"{instance.where}: {instance.name} has bends, which the budget does not handle")
            sigma = rppd_sigma(kit, size(instance, "w"), size(instance, "l"), size(instance, "m", 1.0))
            items.append(Item(f"{block}_{instance.name}_length", block, instance.name, "length", sigma, (device,)))
        else:
            if size(instance, "m", 1.0) != 1.0:
                raise ValueError(f"{instance.where}: {instance.name} uses m, whose copies share one draw")
            key = (device.path.rsplit(".", 1)[0], instance.nodes, tuple(sorted(instance.params.items())))
            groups.setdefault(key, []).append(device)
    for members in groups.values():
        block = members[0].cell.removeprefix(f"{TOP}_")
        name = group_name([member.instance.name for member in members])
        label = f"{name} ({len(members)} units)" if len(members) > 1 else name
        items.append(Item(f"{block}_{name}_area", block, label, "saturation current", npn_sigma(kit, len(members)),
                          tuple(members)))
    keys = [item.key for item in items]
    if len(set(keys)) != len(keys):
        raise ValueError("two budget rows share a name")
    return items


# SHIFTS AND DRAWS

def shifted_text(text, instance, new_lines):
    lines = text.splitlines()
    if instance.last > len(lines):
        raise ValueError(f"{instance.file} is shorter than when it was read")
    return "\n".join(lines[:instance.first - 1] + new_lines + lines[instance.last:]) + "\n"


def threshold_lines(instance, shift_mv):
    """The instance behind a series gate source that raises its threshold magnitude by shift_mv.

    NMOS: the device's gate sits shift_mv below the net. PMOS: it sits shift_mv above the net.
    """
    if len(instance.nodes) != 4:
        raise ValueError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, a MOS has d g s b")
    sign = 1.0 if MOS_MODELS[instance.model] == "pmos" else -1.0
    words = [instance.name, instance.nodes[0], "budget_gate", *instance.nodes[2:], instance.model]
    words += [f"{name}={value}" for name, value in instance.params.items()]
    return [" ".join(words), f"VBUDGET budget_gate {instance.nodes[1]} DC {sign * shift_mv * 1e-3:.9g}"]


def resized_lines(instance, name, value):
    words = [instance.name, *instance.nodes, instance.model]
    words += [f"{key}={f'{value:.9g}' if key == name else text}" for key, text in instance.params.items()]
    return [" ".join(words)]


def edited_file(item):
    """(netlist file, replacement lines) for a shift made in the netlist, or None."""
    instance = item.devices[0].instance
    if item.parameter == "threshold":
        return instance.file, threshold_lines(instance, item.shift)
    if item.parameter == "length":
        return instance.file, resized_lines(instance, "l", size(instance, "l") * (1 + item.shift / 100))
    if item.parameter == "gate length":
        return instance.file, resized_lines(instance, "l", size(instance, "l") + item.shift * 1e-9)
    if item.parameter == "gate width":
        return instance.file, resized_lines(instance, "w", size(instance, "w") + item.shift * 1e-9)
    return None


def inner(device):
    return INNER[device.instance.model].format(path=device.path)


def drain_current(item):
    return f"@{inner(item.devices[0])}[ids]"


def alters(item):
    """ngspice alters for a shift of a kit instance parameter, with the values to read back."""
    factor = 1 + item.shift / 100
    if item.parameter == "current factor":
        names = [f"@{inner(item.devices[0])}[factuo]"]
    elif item.parameter == "saturation current":
        names = [f"@{inner(device)}[area]" for device in item.devices]
    else:
        return []
    return [(name, factor) for name in names]


def draw_vectors(item):
    """ngspice vectors that hold the drawn mismatch behind a row."""
    if item.parameter == "threshold":
        names = ("delvto",)
    elif item.parameter == "current factor":
        names = ("factuo",)
    elif item.parameter == "gate length":
        names = ("l",)
    elif item.parameter == "gate width":
        names = ("w",)
    elif item.parameter == "length":
        names = ("nsmm_rsh", "nsmm_w", "nsmm_l")
    else:
        names = ("area",)
    return [f"@{inner(device)}[{name}]" for device in item.devices for name in names]


def drawn_shift(item, values, kit):
    """A row's drawn shift in its own unit, from the values of its draw vectors."""
    instance = item.devices[0].instance
    if item.parameter == "threshold":
        return values[0] * 1e3
    if item.parameter == "current factor":
        return (values[0] - 1) * 100
    if item.parameter == "gate length":
        return (values[0] - size(instance, "l")) * 1e9
    if item.parameter == "gate width":
        return (values[0] - size(instance, "w")) * 1e9
    if item.parameter == "length":
        sheet, across, along = rppd_terms(kit, size(instance, "w"), size(instance, "l"), size(instance, "m", 1.0))
        return values[0] * sheet - values[1] * across + values[2] * along
    return (sum(values) / len(values) - 1) * 100


def loop_vectors(cells, ports, items):
    """Vectors behind the core's first-order terms: tap ratio, R0, R3 and the currents through them.

    Returns an empty map where the core has no such nets, which leaves the document without that check.
    """
    core = [item for item in items if item.block == "core"]
    copies = {node: [item for item in core if item.parameter == "current factor"
                     and item.devices[0].instance.model == "sg13_hv_pmos" and item.devices[0].instance.nodes[0] == node]
              for node in ("A", "VC")}
    arrays = {name: [item for item in core if item.parameter == "saturation current"
                     and item.devices[0].instance.nodes[index] == node]
              for name, index, node in (("q1", 0, "A"), ("q2", 2, "EQ2"))}
    if any(len(found) != 1 for found in (*copies.values(), *arrays.values())):
        return {}
    path = copies["VC"][0].devices[0].path.rsplit(".", 1)[0]
    try:
        vectors = {f"v_{node.lower()}": f"v({net_vector(cells, ports, path, node)})"
                   for node in ("A", "TA", "EQ2", "VC")}
    except ValueError:
        return {}
    vectors["i_a"], vectors["i_c"] = drain_current(copies["A"][0]), drain_current(copies["VC"][0])
    for name, (item,) in arrays.items():
        vectors.update({f"{name}_{index}": f"@{inner(device)}[ic]" for index, device in enumerate(item.devices)})
    return vectors


# DECKS

BENCH = """VSUP sup 0 {supply}
XSUP sup vdd bench_supply
VRAIL rail 0 {supply}
VEN ens 0 {supply}
XEN ens en bench_pin
XCODE t0 t1 t2 t3 t4 t5 bench_code code={code} high={supply}
XDUT vdd 0 en t0 t1 t2 t3 t4 t5 vref cockcrowref
XLOAD vref rail bench_load
.nodeset v(xdut.ao)=0.9 v(xdut.mirg)={mirg} v(xdut.vc)=0.6 v(vref)=0.6"""


def deck(title, libraries, ip, fixture, supply, code, control):
    """A deck at one supply and code, its nodeset set for that supply."""
    check_code(code)
    # the bench lines keep the trim bench's order, so that a seeded sample draws as the bench's sample does
    lines = [f"* {title}", *libraries]
    lines += [f".include {ip}/{TOP}_{block}.spice" for block in BLOCKS]
    lines += [f".include {fixture}", f".include {ip}/{TOP}.spice", f".temp {TRIM_TEMP:g}"]
    lines += BENCH.format(supply=f"{supply:g}", code=code, mirg=f"{supply + MIRG_FROM_VDD:.3f}").splitlines()
    lines += [".control", "set num_threads=1", "set numdgt=10", "option reltol=1e-6 vntol=1e-9", *control,
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_MAX:
        raise ValueError(f"trim code {code!r} is out of range")


def mid_lines():
    return ["op", "let vref_mid = v(vref)", "print vref_mid"]


def sweep_lines(name):
    # Sweep out from the trim temperature in both directions. A sweep that starts at -20 C lost the
    # working state on some slow_cold samples, where a sweep from 27 C and single points agree.
    return [f"dc temp {TRIM_TEMP:g} {max(TEMPERATURES):g} 1", f"wrdata {name}_up.dat v(vref)",
            f"dc temp {TRIM_TEMP:g} {min(TEMPERATURES):g} -1", f"wrdata {name}_down.dat v(vref)"]


def code_lines(code, supply):
    """Alters that move the trim pins to another code at the same supply."""
    check_code(code)
    return [f"alter v.xcode.v{bit} dc={supply * ((code >> bit) & 1):g}" for bit in range(CODE_BITS)]


def check_band(volts, what):
    if not BAND[0] <= volts <= BAND[1]:
        raise RuntimeError(f"{what}: VREF is {volts * 1e3:.1f} mV, outside {BAND[0]:g} to {BAND[1]:g} V, "
                           "so the operating point is not the working one")
    return volts


def reading(log, name, what):
    try:
        return read_reading(log, name)
    except ValueError as error:
        raise RuntimeError(f"{what}: {error}") from None


def read_mid(log, what):
    return check_band(reading(log, "vref_mid", what), what)


def read_sweep(path, what, target):
    """VREF at the box temperatures from the two halves of a sweep written under one name."""
    rows = []
    for half in ("up", "down"):
        try:
            part = read_wrdata(f"{path}_{half}.dat", 1)
        except ValueError as error:
            raise RuntimeError(f"{what}: {error}") from None
        for temp, value in part:
            check_band(value, f"{what} at {temp:g} C")
        for (_, before), (temp, after) in zip(part, part[1:]):
            if abs(after - before) > SWEEP_JUMP:
                raise RuntimeError(f"{what}: VREF jumps {abs(after - before) * 1e3:.1f} mV at {temp:g} C, so the "
                                   "sweep left the working state")
        if half == "down" and (not rows or abs(part[0][1] - rows[0][1]) > SAME_READING):
            raise RuntimeError(f"{what}: the two halves of the sweep start from different readings")
        rows += part if half == "up" else part[1:]
    volts = []
    for temp in TEMPERATURES:
        found = [row[1] for row in rows if abs(row[0] - temp) < 1e-6]
        if len(found) != 1:
            raise RuntimeError(f"{what}: the sweep holds {len(found)} points at {temp:g} C")
        volts.append(found[0])
    at_trim = volts[TEMPERATURES.index(TRIM_TEMP)]
    if abs(at_trim - target) > WORKING * target:
        raise RuntimeError(f"{what}: VREF is {at_trim * 1e3:.1f} mV at {TRIM_TEMP:g} C after trim, so the sweep "
                           "is not in the working state")
    return volts


def simulate(folder, text):
    log = run_deck(folder, text)
    if re.search(r"error|not available", log, re.I):
        raise RuntimeError(f"ngspice reported a problem, see {folder / 'ngspice.log'}")
    return log


# TRIM ARITHMETIC

def resistance(design, code):
    """R0 at a code taken as a real number, as in the trim law."""
    return design.r_fixed + (CODE_MAX - code) * design.r_unit


def continuous_code(design, v_mid):
    """The real code at which the trim law of this reading meets the target exactly."""
    a, b = attribute(design, v_mid)
    law = law_for(design, a, b)

    def miss(code):
        return vref_at_ratio(law, resistance(design, CODE_MID) / resistance(design, code)) - design.target

    low, high = -CODE_MAX, 2 * CODE_MAX
    if resistance(design, high) <= 0 or miss(low) > 0 or miss(high) < 0:
        raise ValueError(f"the trim law of {v_mid * 1e3:.2f} mV does not reach the target")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if miss(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def code_step(below, above):
    """VREF per code at each temperature, from sweeps one code either side."""
    return [(high - low) / 2 for low, high in zip(below, above)]


def trimmed_error(design, mid, sweep, nominal_mid, nominal_sweep, step):
    """The trimmed curve of a shifted circuit minus the unshifted one, each at its continuous code.

    Both sweeps are taken at one integer code, and the step curve carries each to its own code.
    """
    codes = continuous_code(design, mid) - continuous_code(design, nominal_mid)
    error = [shifted - nominal + codes * per_code for shifted, nominal, per_code in zip(sweep, nominal_sweep, step)]
    return error, codes


def span_ppm(curve, nominal, temps=TEMPERATURES):
    return (max(curve) - min(curve)) / (nominal * (max(temps) - min(temps))) * 1e6


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def rms(values):
    values = list(values)
    if not values:
        raise ValueError("no values")
    return rss(values) / math.sqrt(len(values))


def spread_curve(curves):
    """One sigma at each temperature, from the summed variances of independent curves."""
    curves = list(curves)
    if not curves:
        raise ValueError("no contributions to sum")
    if len({len(curve) for curve in curves}) != 1:
        raise ValueError("the curves have different lengths")
    return [rss(values) for values in zip(*curves)]


def pinned(spread, temps=TEMPERATURES, trim_temp=TRIM_TEMP):
    """One sigma with the sign of its side of the trim temperature."""
    return [math.copysign(value, temp - trim_temp) if temp != trim_temp else 0.0 for value, temp in zip(spread, temps)]


def band_ppm(base, spread, temps=TEMPERATURES, trim_temp=TRIM_TEMP):
    """Box coefficient of the trimmed curve moved one sigma up on one side of the trim point and down on the other."""
    edge = pinned(spread, temps, trim_temp)
    return max(box_tc_ppm(temps, [b + sign * e for b, e in zip(base, edge)]) for sign in (1.0, -1.0))


def linear_draw(base, curves, step, count=DRAWS, seed=DRAW_SEED, limit=None):
    """Box coefficients of seeded draws of the linear model.

    Each curve is taken times a normal draw, and the trim step times a uniform one.
    """
    generator = random.Random(seed)
    figures = []
    for _ in range(count):
        curve = list(base)
        for errors in curves:
            z = generator.gauss(0.0, 1.0)
            curve = [value + z * error for value, error in zip(curve, errors)]
        residue = generator.uniform(-0.5, 0.5)
        curve = [value + residue * per_code for value, per_code in zip(curve, step)]
        figures.append(box_tc_ppm(TEMPERATURES, curve))
    figures.sort()
    result = {"rms": rms(figures), "p95": figures[int(0.95 * count)]}
    if limit is not None:
        result["over_limit"] = sum(figure > limit for figure in figures) / count
    return result


def largest(rows, count=None, key="tc_ppm"):
    """Rows by falling contribution, the untrimmed one breaking ties."""
    return sorted(rows, key=lambda row: (-abs(row[key]), -abs(row.get("mid_mv") or 0.0), row["key"]))[:count]


# FRESHNESS

def inputs_digest(ip_folder, fixture, trim_model):
    digest = hashlib.sha256()
    paths = sorted(Path(ip_folder).glob(f"{TOP}*.spice"))
    if not paths:
        raise ValueError(f"no netlists in {ip_folder}")
    for path in [*paths, Path(fixture), Path(trim_model)]:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def current_digest():
    return inputs_digest(ROOT / "ip", ROOT / "benches" / "fixture.sp", ROOT / "model" / "trim.py")


def commit():
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", f"ip/{TOP}*.spice", "benches/fixture.sp", "model/trim.py")
    return f"{head} with uncommitted changes to the netlists" if changed else head


def spec_limit():
    limits = tomllib.loads(LIMITS.read_text())
    for row in limits.get("spec", []):
        if row.get("name") == "tc_trimmed":
            return float(row["max"])
    raise ValueError(f"{LIMITS.name} has no tc_trimmed row")


# RUNS

class Run:
    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder
        self.design = make_design()
        self.supply = CORNERS[corner][4]
        self.ip = folder / "ip"
        self.fixture = folder / "fixture.sp"

    def freeze(self):
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        # the netlists without their reader
        shutil.copytree(ROOT / "ip", self.ip, ignore=shutil.ignore_patterns("*.py", "__pycache__"))
        shutil.copy(ROOT / "benches" / "fixture.sp", self.fixture)
        shutil.copy(ROOT / "model" / "trim.py", self.folder / "trim.py")
        self.digest = inputs_digest(self.ip, self.fixture, self.folder / "trim.py")
        if self.digest != current_digest():
            raise RuntimeError("the netlists changed while they were copied; run again")

    def nominal(self, items, vectors):
        libraries = library_lines(self.corner)
        self.currents = [drain_current(item) for item in items if item.parameter == "current factor"]
        wanted = list(dict.fromkeys(self.currents + vectors))
        prints = [f"print {name}" for name in wanted]
        log = simulate(self.folder / "nominal" / "mid", deck("nominal at mid-code", libraries, self.ip, self.fixture,
                                                             TRIM_SUPPLY, CODE_MID, mid_lines() + prints))
        self.mid = read_mid(log, "nominal")
        self.operating = {name: reading(log, name, "nominal") for name in wanted}
        self.code = compute_code(self.design, self.mid)
        self.continuous = continuous_code(self.design, self.mid)
        self.reference = min(max(self.code, 1), CODE_MAX - 1)

        folder = self.folder / "nominal" / "sweep"
        control = []
        for index, code in enumerate((self.reference - 1, self.reference, self.reference + 1)):
            control += code_lines(code, self.supply) + sweep_lines(f"sweep_{index}")
        simulate(folder, deck("nominal sweeps", libraries, self.ip, self.fixture, self.supply, self.reference, control))
        target = self.design.target
        below, self.sweep, above = (read_sweep(folder / f"sweep_{index}", "nominal sweep", target)
                                    for index in range(3))
        self.step = code_step(below, above)
        self.base = [value + (self.continuous - self.reference) * per_code
                     for value, per_code in zip(self.sweep, self.step)]
        self.nominal_27 = self.base[TEMPERATURES.index(TRIM_TEMP)]

    def shift(self, item, delvto=False):
        folder = self.folder / "shifts" / (item.key + ("_delvto" if delvto else ""))
        if folder.exists():
            shutil.rmtree(folder)
        ip, checks = self.ip, alters(item)
        if delvto:
            checks = [(f"@{inner(item.devices[0])}[delvto]", item.shift * 1e-3)]
        elif edited_file(item):
            name, lines = edited_file(item)
            ip = folder / "ip"
            shutil.copytree(self.ip, ip)
            path = ip / name
            path.write_text(shifted_text(path.read_text(), item.devices[0].instance, lines))
        setup = [f"alter {name}={value:.9g}" for name, value in checks]
        readback = [f"print {name}" for name, _ in checks]
        currents = [f"print {name}" for name in self.currents]
        libraries = library_lines(self.corner)
        logs = [simulate(folder / "mid", deck(f"{item.key} at mid-code", libraries, ip, self.fixture, TRIM_SUPPLY,
                                              CODE_MID, setup + mid_lines() + readback + currents))]
        if delvto:
            return read_mid(logs[0], item.key), None, None
        logs.append(simulate(folder / "sweep", deck(f"{item.key} swept", libraries, ip, self.fixture, self.supply,
                                                    self.reference, setup + sweep_lines("sweep") + readback)))
        for log in logs:
            for name, value in checks:
                applied = reading(log, name, item.key)
                if not math.isclose(applied, value, rel_tol=1e-6, abs_tol=1e-12):
                    raise RuntimeError(f"{item.key}: {name} is {applied:g}, not {value:g}")
        drains = {name: reading(logs[0], name, item.key) for name in self.currents}
        return (read_mid(logs[0], item.key), read_sweep(folder / "sweep" / "sweep", item.key, self.design.target),
                drains)

    def sample(self, seed, items, kit):
        folder = self.folder / "samples" / f"seed_{seed}"
        libraries = library_lines(self.corner, mismatch=True) + [f".option seed={seed}"]
        what = f"sample {seed}"
        vectors = [name for item in items for name in draw_vectors(item)]
        prints = [f"print {name}" for name in vectors]
        log = simulate(folder / "mid", deck(f"sample {seed} at mid-code", libraries, self.ip, self.fixture,
                                            TRIM_SUPPLY, CODE_MID, mid_lines() + prints))
        mid = read_mid(log, what)
        code = compute_code(self.design, mid)
        drawn = {name: reading(log, name, what) for name in vectors}

        log = simulate(folder / "sweep", deck(f"sample {seed} trimmed", libraries, self.ip, self.fixture, self.supply,
                                              code, sweep_lines("sweep") + prints))
        if any(reading(log, name, what) != value for name, value in drawn.items()):
            raise RuntimeError(f"{what}: its two decks drew different values")
        sweep = read_sweep(folder / "sweep" / "sweep", what, self.design.target)
        draws = {item.key: drawn_shift(item, [drawn[name] for name in draw_vectors(item)], kit) for item in items}
        nsmm = [drawn[draw_vectors(item)[0]] for item in items if item.parameter == "length"]
        return {"seed": seed, "mid_mv": mid * 1e3, "code": code, "tc_ppm": box_tc_ppm(TEMPERATURES, sweep),
                "v27_mv": sweep[TEMPERATURES.index(TRIM_TEMP)] * 1e3, "draws": draws, "nsmm_rsh": nsmm}

    def rppd_scaling(self, devices, kit):
        """Relative sigma of rppd bodies from a seeded draw of many instances, against the kit's rule."""
        shapes = sorted({(size(d.instance, "w"), size(d.instance, "l")) for d in devices if d.instance.model == "rppd"})
        shapes += [shape for shape in RPPD_SHAPES if shape not in shapes]
        libraries = [line for line in library_lines(self.corner, mismatch=True) if "cornerRES" in line]
        lines = ["* rppd mismatch against size", *libraries, ".option seed=1"]
        for index, (w, l) in enumerate(shapes):
            for copy in range(RPPD_SAMPLES):
                lines += [f"VR{index}_{copy} r{index}_{copy} 0 0.1",
                          f"XR{index}_{copy} r{index}_{copy} 0 0 rppd w={w:.9g} l={l:.9g}"]
            for tag, length in (("a", l), ("b", l * 1.01)):
                lines += [f"VN{index}{tag} n{index}{tag} 0 0.1",
                          f"XN{index}{tag} n{index}{tag} 0 0 rppd w={w:.9g} l={length:.9g} mm_ok=0"]
        names = [f"i(vr{index}_{copy})" for index in range(len(shapes)) for copy in range(RPPD_SAMPLES)]
        names += [f"i(vn{index}{tag})" for index in range(len(shapes)) for tag in "ab"]
        lines += [".control", "set num_threads=1", "set numdgt=10", "op"]
        lines += [f"print {' '.join(names[start:start + 20])}" for start in range(0, len(names), 20)]
        log = simulate(self.folder / "rppd", "\n".join(lines + [".endc", ".end"]) + "\n")

        def ohms(name):
            return 0.1 / -reading(log, name, "rppd draw")

        rows = []
        for index, (w, l) in enumerate(shapes):
            values = [ohms(f"i(vr{index}_{copy})") for copy in range(RPPD_SAMPLES)]
            mean = sum(values) / len(values)
            drawn = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) / mean * 100
            plain, longer = ohms(f"i(vn{index}a)"), ohms(f"i(vn{index}b)")
            body = (longer - plain) / (0.01 * plain)
            rows.append({"w_um": w * 1e6, "l_um": l * 1e6, "ohms": plain, "body": body, "drawn_pct": drawn,
                         "body_pct": drawn / body, "rule_pct": rppd_sigma(kit, w, l),
                         "sheet_pct": rppd_terms(kit, w, l)[0]})
        for row in rows:
            if abs(row["body_pct"] / row["rule_pct"] - 1) > RPPD_AGREEMENT:
                raise RuntimeError(f"rppd {row['w_um']:g}/{row['l_um']:g} um draws {row['body_pct']:.3f} % of its "
                                   f"body against {row['rule_pct']:.3f} % by the kit's rule")
        return rows


# FIGURES

def evaluate(run, items, results):
    """Rows of the budget from the shifted readings, each scaled to one sigma of its device, and their totals."""
    rows = []
    for item in items:
        mid, sweep, drains = results[item.key]
        scale = item.sigma / item.shift
        error, codes = trimmed_error(run.design, mid, sweep, run.mid, run.sweep, run.step)
        moved = (mid - run.mid) * 1e3
        rows.append({"key": item.key, "block": item.block, "device": item.device, "parameter": item.parameter,
                     "model": item.devices[0].instance.model, "nodes": list(item.devices[0].instance.nodes),
                     "path": item.devices[0].path,
                     "unit": item.unit, "shift": item.shift, "sigma": item.sigma,
                     "sensitivity": moved / item.shift, "mid_mv": moved * scale, "codes": codes * scale,
                     "drains_pct": {name: (value / run.operating[name] - 1) * 100 / item.shift
                                    for name, value in drains.items() if run.operating[name]},
                     "fixed_mv": [(shifted - nominal) * 1e3 * scale for shifted, nominal in zip(sweep, run.sweep)],
                     "ppm_per_mv": span_ppm(error, run.nominal_27) / abs(moved) if moved else None,
                     "curve_mv": [value * 1e3 * scale for value in error],
                     "tc_ppm": span_ppm([value * scale for value in error], run.nominal_27)})
    step = [per_code / math.sqrt(12) for per_code in run.step]
    rows.append({"key": STEP_KEY, "block": "trim", "device": "code", "parameter": "trim step", "model": None,
                 "nodes": [], "unit": "code",
                 "shift": 1.0, "sigma": 1 / math.sqrt(12), "sensitivity": None, "mid_mv": None, "codes": None,
                 "drains_pct": {},
                 "fixed_mv": None,
                 "ppm_per_mv": None, "curve_mv": [value * 1e3 for value in step],
                 "tc_ppm": span_ppm(step, run.nominal_27)})
    rows = largest(rows)

    mismatch = [row for row in rows if row["key"] != STEP_KEY]
    curves = [[value * 1e-3 for value in row["curve_mv"]] for row in mismatch]
    spread = spread_curve(curves)
    totals = {"mid_mv": rss(row["mid_mv"] for row in mismatch),
              "spread_mv": [value * 1e3 for value in spread],
              "band_ppm": band_ppm(run.base, spread),
              "band_step_ppm": band_ppm(run.base, spread_curve(curves + [step])),
              "error_ppm": span_ppm(pinned(spread), run.nominal_27),
              "rss_ppm": rss(row["tc_ppm"] for row in mismatch),
              "draw": linear_draw(run.base, curves, run.step, limit=spec_limit())}
    nominal = {"mid_mv": run.mid * 1e3, "code": run.code, "continuous_code": run.continuous,
               "operating": run.operating,
               "reference_code": run.reference, "v27_mv": run.nominal_27 * 1e3,
               "base_ppm": box_tc_ppm(TEMPERATURES, run.base), "base_mv": [value * 1e3 for value in run.base],
               "step_mv": [value * 1e3 for value in run.step],
               "integer_ppm": box_tc_ppm(TEMPERATURES, [value + (run.code - run.reference) * per_code
                                                         for value, per_code in zip(run.sweep, run.step)])}
    return rows, totals, nominal


def predict_sample(sample, rows, nominal):
    """Untrimmed shift and trimmed coefficient of a sample from its own draws and the budget's rows."""
    weights = {row["key"]: sample["draws"][row["key"]] / row["sigma"] for row in rows if row["key"] != STEP_KEY}
    by_key = {row["key"]: row for row in rows}
    mid = sum(weight * by_key[key]["mid_mv"] for key, weight in weights.items())
    curve = list(nominal["base_mv"])
    for key, weight in weights.items():
        curve = [value + weight * error for value, error in zip(curve, by_key[key]["curve_mv"])]
    codes = nominal["continuous_code"] + sum(weight * by_key[key]["codes"] for key, weight in weights.items())
    curve = [value + (sample["code"] - codes) * per_code for value, per_code in zip(curve, nominal["step_mv"])]
    return mid, box_tc_ppm(TEMPERATURES, curve)


def sample_check(samples, rows, nominal, limit):
    if not samples:
        return None
    for sample in samples:
        sample["predicted_mid_mv"], sample["predicted_tc_ppm"] = predict_sample(sample, rows, nominal)
    moved = [sample["mid_mv"] - nominal["mid_mv"] for sample in samples]
    mean = sum(moved) / len(moved)
    nsmm = [value for sample in samples for value in sample["nsmm_rsh"]]
    realized = {}
    for row in rows:
        if row["key"] != STEP_KEY:
            realized.setdefault(row["parameter"], []).extend(sample["draws"][row["key"]] / row["sigma"]
                                                             for sample in samples)
    return {"count": len(samples),
            "mid_rms_mv": rms(moved),
            "mid_std_mv": rss(value - mean for value in moved) / math.sqrt(max(len(moved) - 1, 1)),
            "mid_predicted_rms_mv": rms(sample["predicted_mid_mv"] for sample in samples),
            "mid_residue_mv": rms(sample["mid_mv"] - nominal["mid_mv"] - sample["predicted_mid_mv"]
                                  for sample in samples),
            "tc_rms_ppm": rms(sample["tc_ppm"] for sample in samples),
            "tc_predicted_rms_ppm": rms(sample["predicted_tc_ppm"] for sample in samples),
            "tc_residue_ppm": rms(sample["tc_ppm"] - sample["predicted_tc_ppm"] for sample in samples),
            "tc_max_ppm": max(sample["tc_ppm"] for sample in samples),
            "over_limit": sum(sample["tc_ppm"] > limit for sample in samples),
            "realized_sigma": {name: rms(values) for name, values in realized.items()},
            "nsmm_mean": sum(nsmm) / len(nsmm) if nsmm else None}


# TRIM BENCH SAMPLES

BENCH_FIGURES = ("vref_mid_mv", "code", "tc_ppm")


def parse_bench_figures(text, where):
    figures = {}
    for name in BENCH_FIGURES:
        try:
            figures[name] = read_reading(text, name)
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None
    if figures["code"] != int(figures["code"]):
        raise ValueError(f"{where}: code {figures['code']:g} is not an integer")
    return figures


def same_cells(folder, cells):
    """Whether the netlists that signoff sim simulated hold this run's instances, wire loads aside.

    A wire load draws no random number and carries no DC current, so it changes neither the draw nor the figures.
    """
    def kept(instances):
        return [(i.name, i.nodes, i.model, i.params) for i in instances if i.model not in NO_DRAW_MODELS]

    paths = sorted(Path(folder).glob(f"{TOP}_*.schematic.spice"))
    if not paths:
        raise ValueError(f"{folder} holds no netlists")
    for path in paths:
        for cell, instances in parse_netlist(path.read_text(), path.name).items():
            if cell not in cells or kept(cells[cell]) != kept(instances):
                return False
    return True


def compare_bench(folder, corner, samples, cells):
    """The trim bench's own figures for the seeds drawn here, from the run folders of signoff sim."""
    if not same_cells(Path(folder) / "netlists", cells):
        raise ValueError(f"the trim bench in {folder} ran on other netlists than this run; run it again")
    runs = Path(folder) / "spec" / "trim"
    rows = []
    for sample in samples:
        log = runs / f"{corner}_sample_{sample['seed']}" / "command.log"
        if not log.exists():
            raise ValueError(f"{log} is missing, so the trim bench did not finish sample {sample['seed']}")
        figures = parse_bench_figures(log.read_text(), str(log))
        rows.append({"seed": sample["seed"], "bench_mid_mv": figures["vref_mid_mv"], "dc_mid_mv": sample["mid_mv"],
                     "bench_code": int(figures["code"]), "dc_code": sample["code"],
                     "bench_tc_ppm": figures["tc_ppm"], "dc_tc_ppm": sample["tc_ppm"]})
    if not rows:
        raise ValueError("the comparison with the trim bench needs mismatch samples")
    return rows


# CORNER RUN

def run_corner(corner, jobs, samples, bench, command):
    started = time.monotonic()
    for path in (BUILD / f"{corner}.txt", BUILD / f"{corner}.json"):
        path.unlink(missing_ok=True)
    run = Run(corner, BUILD / corner)
    run.freeze()
    cells = read_cells(run.ip)
    devices, passive = budget_devices(cells)
    kit = read_kit_mismatch()
    items = budget_items(devices, kit)
    limit = spec_limit()
    loop = loop_vectors(cells, read_ports(run.ip), items)
    run.nominal(items, list(loop.values()))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        scaling = pool.submit(run.rppd_scaling, devices, kit)
        shifted = dict(zip((item.key for item in items), pool.map(run.shift, items)))
        drawn = list(pool.map(lambda seed: run.sample(seed, items, kit), range(1, samples + 1)))
        scaling = scaling.result()

    rows, totals, nominal = evaluate(run, items, shifted)
    first = next(row for row in rows if row["parameter"] == "threshold")
    item = next(item for item in items if item.key == first["key"])
    source_mv = (shifted[item.key][0] - run.mid) * 1e3
    delvto_mv = (run.shift(item, delvto=True)[0] - run.mid) * 1e3
    if abs(source_mv - delvto_mv) > CROSSCHECK * abs(delvto_mv) + 1e-3:
        raise RuntimeError(f"{item.key}: the gate source moves VREF {source_mv:.4f} mV and delvto {delvto_mv:.4f} mV")

    result = {"corner": corner, "command": command, "commit": commit(), "digest": run.digest,
              "supply": run.supply, "temperatures": list(TEMPERATURES), "limit": limit, "nominal": nominal,
              "rows": rows, "totals": totals, "samples": drawn, "check": sample_check(drawn, rows, nominal, limit),
              "bench": compare_bench(bench, corner, drawn, cells) if bench else None, "rppd": scaling,
              "crosscheck": {"key": item.key, "source_mv": source_mv, "delvto_mv": delvto_mv}, "loop": loop,
              "passive": [device.path for device in passive], "minutes": (time.monotonic() - started) / 60}
    if current_digest() != run.digest:
        raise RuntimeError("the netlists, the bench fixture or the trim procedure changed during the run, so its "
                           "results describe the old ones and were not written; run again")
    text = report(result)
    (BUILD / f"{corner}.json").write_text(json.dumps(result, indent=1) + "\n")
    (BUILD / f"{corner}.txt").write_text(text)
    return text


# TEXT REPORT

def table_lines(rows, count=None):
    lines = [f"{'':>3} {'block':7} {'device':16} {'parameter':18} {'sensitivity':>15} {'sigma':>11} "
             f"{'mV at 1s':>9} {'ppm/C 1s':>9}"]
    for index, row in enumerate(largest(rows, count), 1):
        sensitivity = "" if row["sensitivity"] is None else f"{row['sensitivity']:+.3f} mV/{row['unit']}"
        untrimmed = "" if row["mid_mv"] is None else f"{row['mid_mv']:+.3f}"
        sigma = f"{row['sigma']:.3g} {row['unit']}"
        lines.append(f"{index:3d} {row['block']:7} {row['device']:16} {row['parameter']:18} {sensitivity:>15} "
                     f"{sigma:>11} {untrimmed:>9} {row['tc_ppm']:9.2f}")
    return lines


def report(result):
    nominal, totals, check = result["nominal"], result["totals"], result["check"]
    mos, res, cap, hbt, vdd, _ = CORNERS[result["corner"]]
    lines = [f"cockcrowref error budget by sensitivity at {result['corner']} ({mos}, {res}, {cap}, {hbt}), "
             f"sweep at {vdd:g} V",
             f"command: {result['command']}",
             f"commit: {result['commit']}, inputs sha256 {result['digest'][:16]}",
             "",
             f"nominal: {nominal['mid_mv']:.3f} mV at code 32, 27 C, 1.8 V; code {nominal['code']} (continuous "
             f"{nominal['continuous_code']:.2f}); {nominal['base_ppm']:.2f} ppm/C at the continuous code, "
             f"{nominal['integer_ppm']:.2f} ppm/C at code {nominal['code']}",
             "rows by falling trimmed coefficient; a threshold shift raises the magnitude",
             "", *table_lines(result["rows"]), "",
             f"untrimmed, root-sum-square        {totals['mid_mv']:.3f} mV",
             "trimmed error at one sigma        " + ", ".join(
                 f"{t:g} C {s:.3f}" for t, s in zip(result["temperatures"], totals["spread_mv"])) + " mV",
             f"trimmed, one-sigma band           {totals['band_ppm']:.2f} ppm/C, {totals['band_step_ppm']:.2f} "
             "with the trim step",
             f"trimmed, error alone              {totals['error_ppm']:.2f} ppm/C, rows' root-sum-square "
             f"{totals['rss_ppm']:.2f}",
             f"trimmed, {DRAWS} linear draws     rms {totals['draw']['rms']:.2f} ppm/C, 95 % under "
             f"{totals['draw']['p95']:.2f}, {100 * totals['draw']['over_limit']:.1f} % over {result['limit']:g}",
             f"gate source against delvto, {result['crosscheck']['key']}: "
             f"{result['crosscheck']['source_mv']:+.4f} and {result['crosscheck']['delvto_mv']:+.4f} mV"]
    if check:
        lines += ["", f"mismatch draw, seeds 1 to {check['count']}:",
                  f"  untrimmed rms {check['mid_rms_mv']:.3f} mV about the nominal ({check['mid_std_mv']:.3f} about "
                  f"the mean), {check['mid_predicted_rms_mv']:.3f} predicted from the draws, residue "
                  f"{check['mid_residue_mv']:.3f}",
                  f"  trimmed rms {check['tc_rms_ppm']:.2f} ppm/C, {check['tc_predicted_rms_ppm']:.2f} predicted, "
                  f"residue {check['tc_residue_ppm']:.2f}; worst {check['tc_max_ppm']:.2f}, {check['over_limit']} "
                  f"over {result['limit']:g}",
                  "  drawn sigma over the kit's: " + ", ".join(
                      f"{name} {value:.3f}" for name, value in check["realized_sigma"].items())
                  + (f"; rppd nsmm_rsh mean {check['nsmm_mean']:+.2f}" if check["nsmm_mean"] is not None else "")]
        lines += [f"  seed {s['seed']:3d}: {s['mid_mv']:.3f} mV "
                  f"(predicted {s['predicted_mid_mv'] + nominal['mid_mv']:.3f}),"
                  f" code {s['code']}, {s['tc_ppm']:.2f} ppm/C (predicted {s['predicted_tc_ppm']:.2f})"
                  for s in result["samples"]]
    if result["bench"]:
        lines += ["", "trim bench against the DC method, same seeds:"]
        lines += [f"  seed {b['seed']:3d}: {b['bench_mid_mv']:.4f} / {b['dc_mid_mv']:.4f} mV, code "
                  f"{b['bench_code']} / {b['dc_code']}, {b['bench_tc_ppm']:.3f} / {b['dc_tc_ppm']:.3f} ppm/C"
                  for b in result["bench"]]
    lines += ["", "rppd draw against the kit's rule, percent of the body:"]
    lines += [f"  {r['w_um']:g}/{r['l_um']:g} um: drawn {r['drawn_pct']:.4f}, body share {r['body']:.3f}, body "
              f"{r['body_pct']:.4f}, rule {r['rule_pct']:.4f}, sheet term alone {r['sheet_pct']:.4f}"
              for r in result["rppd"]]
    lines += ["", f"left out, no DC effect: {', '.join(result['passive']) or 'none'}",
              f"run time {result['minutes']:.1f} min"]
    return "\n".join(lines) + "\n"


# DOCUMENT

def load_results():
    digest = current_digest()
    results = {}
    for corner in CORNER_ORDER:
        path = BUILD / f"{corner}.json"
        if not path.exists():
            raise ValueError(f"{path.relative_to(ROOT)} is missing; run tools/budget.py --corner {corner}")
        result = json.loads(path.read_text())
        if result.get("digest") != digest:
            raise ValueError(f"{path.relative_to(ROOT)} is of other netlists than those in ip/ now; run it again")
        results[corner] = result
    return results


def rst_table(headers, rows):
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(cell) for cell in column) for column in zip(headers, *rows)]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(headers), rule, *(line(row) for row in rows), rule]


def budget_table(rows, count=None):
    table = []
    for index, row in enumerate(largest(rows, count), 1):
        sensitivity = "" if row["sensitivity"] is None else f"{row['sensitivity']:+.3f} mV/{row['unit']}"
        untrimmed = "" if row["mid_mv"] is None else f"{row['mid_mv']:+.3f}"
        table.append([index, row["block"], row["device"], row["parameter"], sensitivity,
                      f"{row['sigma']:.3g} {row['unit']}", untrimmed, f"{row['tc_ppm']:.2f}"])
    return rst_table(["Rank", "Block", "Device", "Parameter", "Sensitivity", "One sigma", "Untrimmed (mV)",
                      "Trimmed (ppm/C)"], table)


def find_row(rows, what, test):
    found = [row for row in rows if row["key"] != STEP_KEY and test(row)]
    if len(found) != 1:
        raise ValueError(f"the document needs exactly one row for {what}, the netlists give {len(found)}")
    return found[0]


def copy_row(rows, node, parameter):
    return find_row(rows, f"the {parameter} of the copy into {node}", lambda row: row["block"] == "core"
                    and row["model"] == "sg13_hv_pmos" and row["nodes"][0] == node and row["parameter"] == parameter)


def fixed_drift(row):
    """Change of a row's error at a fixed code over the range, as a share of its value at 27 C."""
    curve = row["fixed_mv"]
    middle = curve[TEMPERATURES.index(TRIM_TEMP)]
    return (curve[-1] - curve[0]) / middle if middle else float("nan")


def first_order_terms(result):
    """Operating point of the core behind the first-order expressions, or None where the run could not read it."""
    loop, operating = result.get("loop") or {}, result["nominal"]["operating"]
    if not loop:
        return None
    value = {name: operating[vector] for name, vector in loop.items()}
    i_1 = sum(abs(value[name]) for name in value if name.startswith("q1_"))
    i_2 = sum(abs(value[name]) for name in value if name.startswith("q2_"))
    i_a = abs(value["i_a"])
    return {"k": value["v_ta"] / value["v_a"], "r0": value["v_eq2"] / i_2, "r3": value["v_vc"] / abs(value["i_c"]),
            "r1": value["v_a"] / (i_a - i_1), "i_a": i_a, "i_1": i_1, "i_2": i_2}


def tap_gain(terms, vt):
    """VREF per volt of offset at the taps, to first order in small signals with the base currents left out.

    The offset splits the diode nodes by 1/k of itself. Each branch carries its R1 current and its array, whose
    small-signal resistance is VT/I, and the B array also has R0 in series.
    """
    k, r0, r1, r3 = terms["k"], terms["r0"], terms["r1"], terms["r3"]
    diode_1, diode_2 = vt / terms["i_1"], vt / terms["i_2"]
    return r3 * (r1 + diode_1) * (r1 + diode_2 + r0) / (k * r1 ** 2 * (r0 + diode_2 - diode_1))


def ratio_error(row, own, other):
    """A copy's current error against another copy, in percent per unit of the row's shift."""
    return row["drains_pct"][own] - row["drains_pct"][other]


def first_order(tt):
    rows, nominal = tt["rows"], tt["nominal"]
    copies = {node: copy_row(rows, node, "current factor") for node in ("VC", "A", "B")}
    pair = [find_row(rows, f"the amplifier input on {net}", lambda row, net=net: row["block"] == "amp"
                     and row["parameter"] == "threshold" and row["nodes"][1] == net
                     and row["nodes"][0] != row["nodes"][2]) for net in ("INP", "INN")]
    output = find_row(rows, "R3", lambda row: row["block"] == "core" and row["model"] == "rppd"
                      and "VC" in row["nodes"])
    arrays = [row for row in rows if row["parameter"] == "saturation current"]
    terms = first_order_terms(tt)
    if terms is None or not arrays:
        raise ValueError("the document needs the core's nets A, TA, EQ2 and VC, its copies and its npn arrays")
    current = {node: f"@{INNER[row['model']].format(path=row['path'])}[ids]" for node, row in copies.items()}
    against = {"VC": "A", "A": "VC", "B": "VC"}
    per_error = {node: row["sensitivity"] / ratio_error(row, current[node], current[against[node]])
                 for node, row in copies.items()}
    common = sum(row["sensitivity"] for row in copies.values())
    vt = BOLTZMANN * (TRIM_TEMP + KELVIN) / CHARGE
    measured = 0.5 * (abs(pair[0]["sensitivity"]) + abs(pair[1]["sensitivity"]))
    simple = terms["r3"] / (terms["k"] * terms["r0"])
    fuller = tap_gain(terms, vt)
    a_copy = measured * terms["k"] * vt * terms["i_a"] / terms["i_1"] * 10

    step = nominal["step_mv"]
    span = max(TEMPERATURES) - min(TEMPERATURES)
    ideal = span / (TRIM_TEMP + KELVIN)
    shape = (step[-1] - step[0]) / step[TEMPERATURES.index(TRIM_TEMP)]
    per_mv = 1e6 / (nominal["v27_mv"] * span)
    flat = [row for row in (output, *pair) if row["ppm_per_mv"] is not None]
    c_name, a_name, b_name = (copies[node]["device"] for node in ("VC", "A", "B"))

    table = rst_table(["Design equation", "Expected", "Simulated at tt"], [
        ["VC copy, 600 mV times its current error", "6.00 mV per %", f"{per_error['VC']:+.3f} mV per % ({c_name})"],
        ["A-to-B copy, 265 mV times the error", "2.65 mV per %",
         f"{per_error['A']:+.3f} mV per % ({a_name}), {per_error['B']:+.3f} ({b_name})"],
        ["Amplifier, 7 times the offset at the taps", "7 mV/mV",
         f"{pair[0]['sensitivity']:+.3f} and {pair[1]['sensitivity']:+.3f} mV/mV ({pair[0]['device']}, "
         f"{pair[1]['device']})"],
        ["Non-PTAT error of 1 mV before trim", "5.6 ppm/C",
         ", ".join(f"{row['ppm_per_mv']:.2f} ({row['device']})" for row in flat)],
    ])
    text = ["First-order numbers", "-------------------", "",
            "The design equations are set beside the simulation at tt. A copy's current error is its drain current "
            "against another copy's, both read at the operating point of the shift, and the trimmed figure is the "
            "box coefficient per millivolt of untrimmed error.", "", *table, ""]

    paragraph = (f"The VC copy gives {per_error['VC']:+.2f} mV per percent of current error, as VREF = R3 I "
                 f"requires. The three copies' responses to their current factors add to {common:+.3f} mV/%, "
                 "because an error common to all three is the master's own and the loop takes it up, so the B "
                 "copy gives about minus the sum of the other two.")
    drain_share = ratio_error(copies["VC"], current["VC"], current["A"])
    if abs(drain_share) < 0.9:
        source = "its source resistor takes" if copies["VC"]["nodes"][2] != "VDD" else "its drain voltage takes"
        paragraph += (f" A current-factor error of 1 % moves a copy's current by only {drain_share:.2f} %, because "
                      f"{source} up the rest.")
    text += [paragraph, "",
             "An A-copy error e adds I e to the Q1 array, which raises VBE1 by VT (I/I1) e and so acts like an "
             "offset of k VT (I/I1) e at the taps. With the simulated output per millivolt at the taps, "
             f"k = {terms['k']:.3f} and I/I1 = {terms['i_a'] / terms['i_1']:.2f}, that gives {a_copy:.2f} mV per "
             f"percent against the {per_error['A']:+.2f} simulated. The 265 mV of the design equation follows "
             "these terms and is not fixed.", "",
             "The design notes' first-order expression for the output per millivolt at the taps, R3/(k R0), gives "
             f"{simple:.2f} at this netlist's operating point (k = {terms['k']:.3f}, R0 = {terms['r0'] / 1e3:.1f} "
             f"kohm with the trim at code 32, R3 = {terms['r3'] / 1e3:.1f} kohm). It leaves out the R1 currents and "
             "the arrays' diode resistances VT/I1 and VT/I2 (I1 and I2 the array currents), which the tap offset "
             "also moves. With them, the small-signal solution of the two branches is", "",
             "    R3 (R1 + VT/I1) (R1 + VT/I2 + R0) / (k R1^2 (R0 + VT/I2 - VT/I1))", "",
             f"which gives {fuller:.2f} (R1 = {terms['r1'] / 1e3:.1f} kohm, I1 = {terms['i_1'] * 1e6:.3f} uA, "
             f"I2 = {terms['i_2'] * 1e6:.3f} uA) against the {measured:.2f} simulated. The factor follows this "
             "expression of the netlist's resistors and currents, so the 7 of the design equation is not fixed.", "",
             "A constant error E, removed at 27 C by a step proportional to absolute temperature, leaves "
             f"E (1 - T/T0), whose span over the range is {ideal:.3f} E. That is {ideal * per_mv:.2f} ppm/C per mV "
             f"at {nominal['v27_mv']:.0f} mV, the 5.6 of the design equation. The simulated step of one code changes "
             f"by {shape:.3f} of its 27 C value over the range, which predicts {shape * per_mv:.2f} ppm/C per mV, "
             "and the output resistor and the amplifier offset come out at "
             f"{min(row['ppm_per_mv'] for row in flat):.2f} to {max(row['ppm_per_mv'] for row in flat):.2f}.", "",
             "A row whose error at a fixed code changes over temperature departs from the rule. Where the error "
             "falls with temperature, the trim's correction, which grows with temperature against the error, adds "
             "to the slope. Where the error rises, the correction takes part of the slope away. A copy's threshold "
             "acts through its gm/ID, which changes with temperature, and a CTAT divider's ratio scales the VBE part "
             "of the current, which falls with it. The largest rows at tt:", "",
             *rst_table(["Row", "ppm/C per mV", "Change at a fixed code over the range"],
                        [[f"{row['device']} {row['parameter']}", f"{row['ppm_per_mv']:.2f}",
                          f"{fixed_drift(row):+.3f} of its 27 C value"]
                         for row in largest(rows) if row["key"] != STEP_KEY and row["ppm_per_mv"] is not None][:10]),
             "",
             f"The npn arrays give {max(row['ppm_per_mv'] for row in arrays):.2f} ppm/C per mV or less. A saturation "
             "current error is a VT ln(1 + e) term, PTAT like the trim step, so the trim removes nearly all of it.",
             ""]
    return text


def corner_line(result):
    mos, res, cap, hbt, vdd, temp = CORNERS[result["corner"]]
    return f"{result['corner']} ({mos}, {res}, {cap}, {hbt}, sweep at {vdd:g} V)"


def document(results, command):
    tt = results["tt"]
    commits = sorted({result["commit"] for result in results.values()})
    minutes = ", ".join(f"{result['minutes']:.1f} min at {corner}" for corner, result in results.items())
    nominal, totals, check = tt["nominal"], tt["totals"], tt["check"]
    at_trim = TEMPERATURES.index(TRIM_TEMP)
    limit = tt["limit"]
    lines = [
        f".. Generated by {command} from the runs of tools/budget.py in build/budget. Do not edit; run make budget.",
        "",
        "Error budget by sensitivity",
        "===========================",
        "",
        "The one-point trim at 27 C corrects the output by a step of R0, whose current is PTAT, so an error "
        "before trim that is not PTAT becomes slope after it. This note splits the untrimmed output and the "
        "trimmed coefficient into the shares of single matched devices. Each device is shifted by a known amount "
        "in its own copy of the netlists, the closed loop is solved by DC operating points and a DC temperature "
        "sweep, and the response is scaled by the device's one-sigma mismatch from the kit's mismatch data.",
        "",
        f"Every figure is from the schematic netlists, by ``make budget`` at commit {' and '.join(commits)} "
        f"(inputs sha256 {tt['digest'][:16]}). The runs took {minutes}, with two workers.",
        "",
        "Method",
        "------",
        "",
        "The deck holds the trim bench's circuit and fixture: the supply through its source resistance, EN and "
        "the trim pins through 1 kohm, and the 5 pF load with two mirror gates. A nodeset steers the operating "
        f"point to the working state, and a reading outside {BAND[0]:g} to {BAND[1]:g} V stops the run. For each "
        "shift we read VREF at code 32, 27 C and 1.8 V (the untrimmed output), compute the code with the "
        "production procedure, and sweep VREF from -20 to 85 C at the corner's supply. Box coefficients use "
        f"the trim bench's temperatures ({', '.join(f'{temp:g}' for temp in TEMPERATURES)} C).",
        "",
        "Each deck sets its nodeset for its own supply, and each sweep runs out from 27 C in both directions. "
        "On earlier netlists, with the nodeset of 1.8 V, the slow_cold sweep of sample 10 settled in a second "
        "solution near 0.32 V, "
        "and a sweep started at -20 C lost the working state on sample 14, where a sweep from 27 C agreed with "
        "single operating points at each temperature. A jump of more than "
        f"{SWEEP_JUMP * 1e3:g} mV between points 1 C apart, or a swept reading more than {WORKING * 100:g} % "
        "off 600 mV at 27 C, also stops the run.",
        "",
        "- Threshold: a DC source in series with the gate. A positive shift raises the threshold magnitude, so "
        "an NMOS gate sits below its net and a PMOS gate above it.",
        "- Current factor: the PSP instance parameter factuo, set by ngspice's alter. The kit's mismatch draws "
        "the same parameter.",
        "- Gate length and width: the drawn L or W, moved by 1 nm. The kit draws both with a fixed sigma, and "
        "in a short device a length error acts through the threshold as well as through W/L.",
        "- Resistor: the drawn length. It moves the body alone, as the kit's three rppd mismatch terms do.",
        "- npn13G2: the VBIC area factor of every unit of an array, the parameter that the kit draws as qarea. "
        "It scales the saturation current together with every other current and charge of the unit.",
        "",
        "Every shift is 1 mV, 1 % or 1 nm, small enough for the responses to be linear. A gate source and the kit's "
        f"delvto were compared on the largest threshold row ({tt['crosscheck']['key']}): they move VREF by "
        f"{tt['crosscheck']['source_mv']:+.4f} and {tt['crosscheck']['delvto_mv']:+.4f} mV. PSP applies delvto to "
        "the channel alone and leaves the edge transistor unshifted, which explains the small difference.",
        "",
        "The sigma of each device comes from the kit's mismatch libraries, read by the tool:",
        "",
        *rst_table(["Device", "One sigma"], [
            ["hv MOS threshold", "delvto_mm / sqrt(W L m), W and L in um"],
            ["hv MOS current factor", "factuo_mm / sqrt(W L m)"],
            ["hv MOS gate length and width", "dl_mm and dw_mm, whatever the size"],
            ["rppd body", "smm_rsh / sqrt(L W), smm_w / sqrt(L) over the width, smm_l / sqrt(W) over the length"],
            ["npn13G2 array", "qarea per unit, over the square root of the unit count"],
        ]),
        "",
        "The four MOS terms and the three rppd terms are independent draws. The rppd "
        "rule is not an area law. A seeded draw of 300 instances of each size, with the body share taken from "
        "two nominal lengths, follows it:",
        "",
        *rst_table(["W/L (um)", "Drawn (%)", "Body share", "Body (%)", "Rule (%)", "Sheet term alone (%)"], [
            [f"{row['w_um']:g}/{row['l_um']:g}", f"{row['drawn_pct']:.4f}", f"{row['body']:.3f}",
             f"{row['body_pct']:.4f}", f"{row['rule_pct']:.4f}", f"{row['sheet_pct']:.4f}"] for row in tt["rppd"]]),
        "",
        "The standard error of a sigma drawn 300 times is 4 %. For a 0.5 um wide resistor the width term is "
        "nearly as large as the sheet term, and at equal area a wider resistor matches better.",
        "",
        "The kit draws each rppd's numbers of standard deviations as gauss(1, 1), whose mean is 1, so in a "
        "mismatch run every rppd body sits about one sigma off its nominal on average (the drawn nsmm_rsh "
        f"average {check['nsmm_mean']:+.2f} over the samples at tt). The budget takes the spread only.",
        "",
        "The trimmed error of a row is its trimmed curve minus the unshifted one. Both circuits are swept at "
        f"the unshifted circuit's code ({nominal['code']} at tt), and each is carried to the real code at which "
        "the production trim law meets 600 mV, by the simulated change of VREF per code at each temperature "
        "(sweeps one code either side). The code step is then no part of a device's row. It enters the budget "
        "as its own row, uniform over one code (0.29 code at one sigma).",
        "",
        "The rows are independent, so their trimmed error curves are summed as variances at each temperature. "
        f"The trim holds the error small at 27 C (one sigma there is {totals['spread_mv'][at_trim]:.2f} mV at tt, "
        f"against {max(totals['spread_mv']):.2f} mV at the far end), and a row's error mostly takes opposite "
        "signs on the two sides, as a slope does. The figure at one sigma is therefore the box coefficient of the "
        "unshifted trimmed curve moved one sigma up on one side of 27 C and one sigma down on the other. A seeded "
        f"draw of {DRAWS} circuits from the same linear model, each row times a normal number and the code step "
        "uniform, needs no such assumption and gives the rms and the share over the limit.",
        "",
        "Budget at tt",
        "------------",
        "",
        f"Without mismatch, VREF is {nominal['mid_mv']:.2f} mV at code 32, the trim picks code {nominal['code']} "
        f"(the law's real code is {nominal['continuous_code']:.2f}), and the trimmed coefficient is "
        f"{nominal['integer_ppm']:.2f} ppm/C at that code and {nominal['base_ppm']:.2f} ppm/C at the real code. "
        "The rows are sorted by their trimmed coefficient at one sigma.",
        "",
        *budget_table(tt["rows"]),
        "",
        *totals_lines(tt),
        "Largest contributors at slow_cold and fast_hot",
        "----------------------------------------------",
        "",
    ]
    for corner in ("slow_cold", "fast_hot"):
        result = results[corner]
        lines += [f"At {corner_line(result)}, without mismatch, VREF is {result['nominal']['mid_mv']:.2f} mV at "
                  f"code 32 and the trim picks code {result['nominal']['code']}.", "",
                  *budget_table(result["rows"], 8), "", *totals_lines(result)]
    lines += check_lines(results, limit)
    lines += first_order(tt)
    lines += [
        "What the budget leaves out",
        "--------------------------",
        "",
        "- The trim segments and switches, the enable cell and the bench fixture are not shifted. They are in "
        "the mismatch draw, so the residue of the per-sample prediction holds them.",
        "- The MIM capacitors and the wire loads carry no DC current: "
        f"{', '.join(path.removeprefix('xdut.') for path in tt['passive']) or 'none'}.",
        "- Each row is linear in its shift. Products of two errors, such as a copy error that also moves the "
        "trim code, are left to the mismatch draw.",
        "",
    ]
    return "\n".join(lines)


def totals_lines(result):
    totals = result["totals"]
    spread = ", ".join(f"{value:.2f}" for value in totals["spread_mv"])
    return [f"In all, one sigma is {totals['mid_mv']:.2f} mV before trim. After trim it is {spread} mV at "
            f"{', '.join(f'{temp:g}' for temp in result['temperatures'])} C, which gives "
            f"{totals['band_ppm']:.1f} ppm/C at one sigma ({totals['band_step_ppm']:.1f} with the code step). The "
            f"linear draw gives an rms of {totals['draw']['rms']:.1f} ppm/C, 95 % of circuits under "
            f"{totals['draw']['p95']:.0f} ppm/C and {100 * totals['draw']['over_limit']:.0f} % over the limit of "
            f"{result['limit']:g} ppm/C.", ""]


def check_lines(results, limit):
    untrimmed, trimmed = [], []
    for corner, result in results.items():
        check, totals = result["check"], result["totals"]
        if not check:
            raise ValueError(f"the run at {corner} drew no mismatch samples, and the document needs them")
        untrimmed.append([corner, f"{totals['mid_mv']:.2f}", f"{check['mid_rms_mv']:.2f}",
                          f"{check['mid_predicted_rms_mv']:.2f}", f"{check['mid_residue_mv']:.2f}"])
        trimmed.append([corner, f"{totals['band_ppm']:.1f}", f"{totals['draw']['rms']:.1f}",
                        f"{check['tc_rms_ppm']:.1f}", f"{check['tc_predicted_rms_ppm']:.1f}",
                        f"{check['tc_residue_ppm']:.1f}",
                        f"{check['over_limit']} of {check['count']}",
                        f"{100 * totals['draw']['over_limit']:.0f} %"])
    count = results["tt"]["check"]["count"]
    lines = ["Check against the mismatch draw", "-------------------------------", "",
             "The same DC method ran on the kit's mismatch sections of the MOS, resistor, capacitor and HBT "
             f"libraries with seeds 1 to {count}, as the sign-off samples are drawn. Each sample also printed its "
             "drawn delvto, factuo, W, L, rppd deviations and npn areas, so the budget's rows can predict that "
             "very sample: the untrimmed shift is the sum of sensitivity times draw, and the trimmed curve the "
             "sum of the rows' curves in proportion, with the sample's own integer code.", "",
             *rst_table(["Corner", "Budget RSS (mV)", "Sample rms (mV)", "Predicted rms (mV)", "Residue rms (mV)"],
                        untrimmed), "",
             *rst_table(["Corner", "Band (ppm/C)", "Linear draw rms", "Sample rms", "Predicted rms", "Residue rms",
                         f"Samples over {limit:g}", "Linear draw over"], trimmed), "",
             f"The rms of {count} samples has a standard error near {100 / math.sqrt(2 * count):.0f} %. The "
             "predicted rms applies the budget's rows to the samples' own draws, so it differs from the budget's "
             "root-sum-square only by how far those draws fall from one sigma. The residue is what the linear "
             "budget misses on each sample. The devices left out, the products of errors and the change of the code "
             "step away from the reference code all fall in it.", ""]
    bench = results["tt"]["bench"]
    if bench:
        worst_mid = max(abs(row["bench_mid_mv"] - row["dc_mid_mv"]) for row in bench)
        worst_tc = max(abs(row["bench_tc_ppm"] - row["dc_tc_ppm"]) for row in bench)
        same_code = sum(row["bench_code"] == row["dc_code"] for row in bench)
        lines += ["The trim bench (``signoff sim signoff/cockcrowref.toml trim --corner tt --schematic``, "
                  f"transient, with the same seeds) was compared on {len(bench)} samples at tt. The mid-code "
                  "readings differ by "
                  f"{worst_mid * 1e3:.1f} uV at most, {same_code} of {len(bench)} codes are the same, and the "
                  f"coefficients differ by {worst_tc:.3f} ppm/C at most, so the DC method stands for the bench:", "",
                  *rst_table(["Seed", "Bench mid (mV)", "DC mid (mV)", "Bench code", "DC code", "Bench (ppm/C)",
                              "DC (ppm/C)"],
                             [[row["seed"], f"{row['bench_mid_mv']:.4f}", f"{row['dc_mid_mv']:.4f}", row["bench_code"],
                               row["dc_code"], f"{row['bench_tc_ppm']:.3f}", f"{row['dc_tc_ppm']:.3f}"]
                              for row in bench]), ""]
    else:
        lines += ["The trim bench was not compared in this run.", ""]
    return lines


def write_doc(command):
    DOC.write_text(document(load_results(), command))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="budget.py", description="error budget of cockcrowref by sensitivity")
    parser.add_argument("--corner", choices=list(CORNERS))
    parser.add_argument("--doc", action="store_true", help="write doc/error_budget.rst from the three corners' runs")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch draws for the check, seeds 1 to N")
    parser.add_argument("--bench", type=Path, metavar="FOLDER",
                        help="--out folder of signoff sim on the trim bench at this corner, to compare its samples")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2)
    arguments = parser.parse_args(argv)
    if bool(arguments.corner) == arguments.doc:
        parser.error("give exactly one of --corner and --doc")
    if arguments.samples < 0:
        parser.error("--samples must not be negative")

    command = " ".join(["python3 tools/budget.py", *(sys.argv[1:] if argv is None else argv)])
    try:
        if arguments.doc:
            write_doc(command)
            print(f"wrote {DOC.relative_to(ROOT)}")
        else:
            sys.stdout.write(run_corner(arguments.corner, arguments.jobs, arguments.samples, arguments.bench, command))
    except (OSError, RuntimeError, ValueError, KeyError, ArithmeticError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
