import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ip.netlist import spice_number, subcircuits  # noqa: E402

BLOCKS = ["cockcrowref_trim", "cockcrowref_amp", "cockcrowref_core", "cockcrowref_buffer", "cockcrowref_enable"]
PCELL = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV", "rppd": "rppd", "cap_cmim": "cmim"}

# Every matched resistor of the core is drawn from this one segment, so their ratios hold.
UNIT_LENGTH = 79.6
UNIT_WIDTH = 1.0
MATCHED = ["XR1A", "XR1B", "XR2A", "XR2B", "XR0", "XR3", "XRSA", "XRSB", "XRSC"]
LONGEST_SEGMENT = 80.0
GRID = 0.005

# The amplifier's tail resistor is folded to the height of the load row, beside XRL1 and XRL2. The
# buffer's resistors are cut at 75 um, where each takes an even count and so leaves on the side where
# it enters; longer segments would widen the macro by more than they shorten it.
SHORTER_SEGMENT = {"XRT": 20.0, "XRST": 75.0, "XRST2": 75.0, "XRB": 75.0, "XRDI": 75.0, "XRDF": 75.0, "XRF": 75.0}


def read_subckt(block):
    """Ports and drawn instances of a block's schematic, in file order."""
    path = ROOT / "ip" / f"{block}.spice"
    found = {cell: (ports, instances) for cell, ports, instances in subcircuits(path.read_text(), path.name)}
    if block not in found:
        raise ValueError(f"{block}: no .subckt line")
    ports, drawn = found[block]
    instances = {}
    for instance in drawn:
        if instance.model == "cparasitic":
            continue
        if instance.model not in PCELL and instance.model != "npn13G2":
            raise ValueError(f"{instance.where}: {instance.name} has model {instance.model}, which the layout does "
                             "not draw")
        instances[instance.name] = {"model": instance.model, "nets": list(instance.nodes), "params": instance.params}
    return ports, instances


def um(params, key):
    return round(spice_number(params[key]) * 1e6, 4)


def segments(name, device):
    """Series segments (count, length in um) for a resistor."""
    length, width = um(device["params"], "l"), um(device["params"], "w")
    if name in MATCHED:
        if width != UNIT_WIDTH:
            raise ValueError(f"{name} is {width} um wide, the matched segment {UNIT_WIDTH} um")
        count = max(1, round(length / UNIT_LENGTH))
        error = count * UNIT_LENGTH / length - 1
        if abs(error) > 0.005:
            raise ValueError(f"{name}: {length} um is {count} segments of {UNIT_LENGTH} um, {error:+.2%} off")
        return count, UNIT_LENGTH
    count, longest = 1, SHORTER_SEGMENT.get(name, LONGEST_SEGMENT)
    while length / count > longest:
        count += 1
    return count, round(round(length / count / GRID) * GRID, 4)


def cell(model, values):
    """Cell name and PCell call for a model with the given sizes (um, and fingers as ng)."""
    text = "_".join(f"{key}{value:g}" for key, value in values.items()).replace(".", "p")
    params = {key: str(value) if key == "ng" else f"{value:g}u" for key, value in values.items()}
    return f"{PCELL[model]}_{text}", (PCELL[model], params)


def mos_values(params, width):
    return {"w": width, "l": um(params, "l"), "ng": int(params.get("ng", "1"))}


def device_cell(name, device):
    """Name and PCell parameters of the cell that draws one instance (a resistor: one segment)."""
    model, params = device["model"], device["params"]
    if model == "npn13G2":
        return "npn13G2", None
    if model == "rppd":
        return cell(model, {"w": um(params, "w"), "l": segments(name, device)[1]})
    if model == "cap_cmim":
        return cell(model, {"w": um(params, "w"), "l": um(params, "l")})
    return cell(model, mos_values(params, um(params, "w")))


# devices drawn as one shared-diffusion device: the amplifier's input pair with its balance fingers,
# and the buffer's two switches about their common source
PAIRS = {"cockcrowref_amp": ("XM1", "XM2", "XM1C"), "cockcrowref_buffer": ("XMSI", "XMSF")}


def pair_cells(instances, names):
    """Devices drawn as one shared-diffusion device (an input pair and its balance fingers), and one
    finger of it for the dummies."""
    params = [instances[name]["params"] for name in names]
    fingers = [int(p.get("ng", "1")) for p in params]
    widths = {round(um(p, "w") / n, 4) for p, n in zip(params, fingers)}
    lengths = {um(p, "l") for p in params}
    if len(widths) > 1 or len(lengths) > 1:
        raise ValueError(f"{', '.join(names)} differ in finger width or length, so they cannot interleave")
    width, length = widths.pop(), lengths.pop()
    whole = {"w": round(width * sum(fingers), 4), "l": length, "ng": sum(fingers)}
    return [cell("sg13_hv_pmos", whole), cell("sg13_hv_pmos", {"w": width, "l": length, "ng": 1})]


def half_cell(device):
    """One of the two halves, side by side in parallel, that a matched MOS is drawn as. A device of
    an even finger count gives each half half its fingers, so the finger width is kept."""
    params = device["params"]
    values = mos_values(params, round(um(params, "w") / 2, 4))
    if values["ng"] % 2 == 0:
        values["ng"] //= 2
    return cell(device["model"], values)


HALVED = {"cockcrowref_amp": ["XMN1", "XMN2"], "cockcrowref_core": ["XMA", "XMB", "XMC"],
          "cockcrowref_buffer": ["XMN1", "XMN2", "XMI", "XMF"]}


def all_cells():
    cells = {}
    for block in BLOCKS:
        instances = read_subckt(block)[1]
        pair = PAIRS.get(block, ())
        drawn_apart = HALVED.get(block, []) + list(pair)
        for name, device in instances.items():
            if name not in drawn_apart:
                key, pcell = device_cell(name, device)
                cells[key] = pcell
        if pair:
            cells.update(pair_cells(instances, pair))
        cells.update(half_cell(instances[name]) for name in HALVED.get(block, []))
    return cells
