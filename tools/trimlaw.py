#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.trim import make_design, r0, thermal_voltage  # noqa: E402
from tools.kit import corner_parser, model_lines, run_deck  # noqa: E402

CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)


def deck(corner):
    lines = [f"cockcrowref trim law {corner}", *model_lines(corner), ".temp 27", ".param code=32",
              "VSUP sup 0 1.8", "XSUP sup vdd bench_supply", "VRAIL rail 0 1.8",
              "VEN ens 0 PWL(0 0 1u 0 1.001u 1.8)", "XEN ens en bench_pin",
              "XCODE t0 t1 t2 t3 t4 t5 bench_code code={code} high=1.8",
              "XDUT vdd 0 en t0 t1 t2 t3 t4 t5 vref cockcrowref", "XLOAD vref rail bench_load",
              ".control", "set num_threads=1", "option method=gear reltol=1e-4"]
    for code in CODES:
        lines += [f"alterparam code={code}", "reset", "tran 10n 8u",
                  "let last = v(vref)[length(v(vref))-1]", f'echo "code {code} = $&last"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit(readings, design):
    """Least-squares A and B, with the VT ln g term fixed by R3/R1."""
    if len(readings) < 3:
        raise ValueError(f"{len(readings)} codes read, at least 3 are needed for A, B and a residue")
    term = design.r3_over_r1 * thermal_voltage(27.0)
    points = [(r0(design, 32) / r0(design, code), volts) for code, volts in readings.items()]
    n = len(points)
    sum_g = sum(g for g, _ in points)
    sum_gg = sum(g * g for g, _ in points)
    targets = [(g, volts - term * math.log(g)) for g, volts in points]
    sum_y = sum(y for _, y in targets)
    sum_gy = sum(g * y for g, y in targets)
    b = (n * sum_gy - sum_g * sum_y) / (n * sum_gg - sum_g ** 2)
    a = (sum_y - b * sum_g) / n
    residue = max(abs(a + b * g + term * math.log(g) - volts) for g, volts in points)
    return a, b, residue


def main(argv=None):
    parser = corner_parser("fit of the trim law VREF(code) = A + B g + (R3/R1) VT ln g to a code sweep", "trimlaw")
    arguments = parser.parse_args(argv)

    try:
        log = run_deck(arguments.out / arguments.corner, deck(arguments.corner))
    except RuntimeError as error:
        print(f"trimlaw: {error}", file=sys.stderr)
        return 1
    readings = {int(code): float(volts) for code, volts in re.findall(r"^code (\d+) = (\S+)$", log, re.M)}
    if sorted(readings) != sorted(CODES):
        print("trimlaw: ngspice left codes unread, see its log", file=sys.stderr)
        return 1

    try:
        a, b, residue = fit(readings, make_design())
    except ValueError as error:
        print(f"trimlaw: {error}", file=sys.stderr)
        return 1
    for code in CODES:
        print(f"code {code:2d}: {readings[code] * 1e3:.3f} mV")
    print(f"a_nom = {a:.4f} V, b_nom = {b:.4f} V, largest residue {residue * 1e3:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
