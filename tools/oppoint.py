#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ip.netlist import TOP, leaves, read_cells  # noqa: E402
from tools.kit import CORNERS, ROOT, corner_parser, model_lines, run_deck  # noqa: E402

MOS_VALUES = ("ids", "vgs", "vds", "vth", "gm", "gds")


def deck(corner, devices):
    vdd, temp = CORNERS[corner][4:]
    lines = [f"cockcrowref operating point {corner}", *model_lines(corner), f".temp {temp}", f".param vdd={vdd}",
              "VSUP sup 0 {vdd}", "XSUP sup vdd bench_supply", "VRAIL rail 0 {vdd}", "XEN sup en bench_pin",
              "XCODE t0 t1 t2 t3 t4 t5 bench_code code=32 high={vdd}",
              "XDUT vdd 0 en t0 t1 t2 t3 t4 t5 vref cockcrowref", "XLOAD vref rail bench_load",
              ".nodeset v(xdut.ao)=0.9 v(xdut.mirg)={vdd-0.95} v(xdut.vc)=0.6 v(vref)=0.6",
              ".control", "set num_threads=1", "op", "print v(vref) i(vsup)"]
    for path, model, _ in devices:
        if model.startswith("sg13_hv"):
            vectors = " ".join(f"@n.{path}.n{model}[{value}]" for value in MOS_VALUES)
            lines.append(f"echo device {path}")
            lines.append(f"print {vectors}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def table(log, devices):
    values = dict(re.findall(r"^(\S+) = (\S+)$", log, re.M))
    if "v(vref)" not in values:
        raise RuntimeError("no operating point in the log")
    vref = float(values["v(vref)"])
    if not 0.3 < vref < 0.9:
        raise RuntimeError(f"VREF is {vref:.3f} V, so the operating point is not the working one")
    rows = [f"VREF {vref * 1e3:.1f} mV, supply current {-float(values['i(vsup)']) * 1e6:.2f} uA", "",
            f"{'device':34} {'id uA':>8} {'vgs V':>7} {'vds V':>7} {'vth V':>7} {'gm/id':>6} {'gds/id':>7}"]
    for path, model, _ in devices:
        if not model.startswith("sg13_hv"):
            continue
        get = {value: float(values[f"@n.{path}.n{model}[{value}]".lower()]) for value in MOS_VALUES}
        current = abs(get["ids"])
        # a device with source and drain on one net carries no current, so it has no ratios
        ratios = f" {get['gm'] / current:6.1f} {get['gds'] / current:7.3f}" if current > 0 else f" {'-':>6} {'-':>7}"
        rows.append(f"{path.removeprefix('xdut.'):34} {current * 1e6:8.3f} {get['vgs']:7.3f} {get['vds']:7.3f}"
                    f" {get['vth']:7.3f}{ratios}")
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = corner_parser("operating point of every MOS in cockcrowref", "oppoint")
    arguments = parser.parse_args(argv)

    try:
        cells = read_cells(ROOT / "ip")
        devices = [(leaf.path, leaf.instance.model, leaf.instance) for leaf in leaves(cells, TOP, "xdut")]
        log = run_deck(arguments.out / arguments.corner, deck(arguments.corner, devices))
        text = table(log, devices)
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"oppoint: {error}", file=sys.stderr)
        return 1
    (arguments.out / f"{arguments.corner}.txt").write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
