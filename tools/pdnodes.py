#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ip.netlist import TOP, read_cells, read_ports  # noqa: E402
from tools.kit import CORNERS, ROOT, corner_parser, model_lines, run_deck  # noqa: E402

TOP_PORTS = ("VDD", "VSS", "EN", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "VREF")
HELD = 0.05   # V, a node further than this from both rails in power-down is not held
BURST = (1e-6, 6e-6)
READ_AT = 26e-6


def ports(cells):
    """Port names of every cell, from the .subckt lines of the netlists in ip/."""
    names = read_ports(ROOT / "ip")
    missing = sorted(set(cells) - set(names))
    if missing:
        raise ValueError(f"no .subckt line for {', '.join(missing)}")
    return names


def inner_nodes(cells, cell=TOP, path="xdut", outside=TOP_PORTS):
    """Every net of the hierarchy that is no port of its own cell, as ngspice names it."""
    names = ports(cells)
    nodes = []
    local = set()
    for instance in cells[cell]:
        local.update(net for net in instance.nodes if net not in names[cell] and net not in outside and net != "0")
        if instance.model in cells:
            nodes += inner_nodes(cells, instance.model, f"{path}.{instance.name.lower()}", ())
    return [f"{path}.{net.lower()}" for net in sorted(local)] + nodes


def deck(corner, nodes):
    vdd, temp = CORNERS[corner][4:]
    start, stop = BURST
    lines = [f"cockcrowref nodes in power-down {corner}", *model_lines(corner), f".temp {temp}", f".param vdd={vdd}",
             "VSUP sup 0 {vdd}", "XSUP sup vdd bench_supply", "VRAIL rail 0 {vdd}",
             f"VEN ens 0 PWL(0 0 {start} 0 {start + 1e-9} {{vdd}} {stop} {{vdd}} {stop + 1e-9} 0)",
             "XEN ens en bench_pin", "XCODE t0 t1 t2 t3 t4 t5 bench_code code=32 high={vdd}",
             "XDUT vdd 0 en t0 t1 t2 t3 t4 t5 vref cockcrowref", "XLOAD vref rail bench_load",
             ".control", "set num_threads=1", "option method=gear reltol=1e-4",
             f"tran 10n {READ_AT * 1e6 + 0.5:g}u"]
    lines += [f"meas tran node{index} find v({node}) at={READ_AT:g}" for index, node in enumerate(nodes)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def readings(log, nodes, vdd):
    """Voltage of each node from the meas lines, with the nearer rail and the distance to it."""
    found = {int(index): value for index, value in re.findall(r"^node(\d+)\s*=\s*(\S+)", log, re.M)}
    rows = []
    for index, node in enumerate(nodes):
        if index not in found:
            raise ValueError(f"no reading of {node} in the log")
        try:
            volts = float(found[index])
        except ValueError:
            raise ValueError(f"reading of {node} is {found[index]!r}, not a number") from None
        rail, distance = min((("VSS", abs(volts)), ("VDD", abs(vdd - volts))), key=lambda pair: pair[1])
        rows.append((node, volts, rail, distance))
    return rows


def table(rows, corner):
    lines = [f"node voltages {READ_AT * 1e6:g} us into power-down, {corner}", "",
             f"{'node':24} {'volts':>8} {'rail':>5} {'from rail mV':>13}"]
    for node, volts, rail, distance in rows:
        flag = "" if distance <= HELD else "  not held"
        lines.append(f"{node.removeprefix('xdut.'):24} {volts:8.4f} {rail:>5} {distance * 1e3:13.1f}{flag}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = corner_parser("every inner node of cockcrowref in power-down, after a burst", "pdnodes")
    arguments = parser.parse_args(argv)

    try:
        cells = read_cells(ROOT / "ip")
        nodes = inner_nodes(cells)
        log = run_deck(arguments.out / arguments.corner, deck(arguments.corner, nodes))
        rows = readings(log, nodes, CORNERS[arguments.corner][4])
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"pdnodes: {error}", file=sys.stderr)
        return 1
    text = table(rows, arguments.corner)
    (arguments.out / f"{arguments.corner}.txt").write_text(text)
    sys.stdout.write(text)
    loose = [node for node, _, _, distance in rows if distance > HELD]
    if loose:
        print(f"pdnodes: {len(loose)} nodes are not held in power-down", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
