#!/usr/bin/env python3
import argparse
import bisect
import cmath
import math
import re
import sys

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NOMINAL_C = 27.0


# WRDATA FILES

def parse_field(text, where):
    if not NUMBER.fullmatch(text):
        raise ValueError(f"{where}: field {text!r} is not a finite number")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{where}: field {text!r} is not a finite number")
    return value


def is_header(fields):
    for field in fields:
        try:
            float(field)
        except ValueError:
            continue
        return False
    return True


# The layout is told apart by the field count. Plain wrdata repeats the scale before every
# vector (2*N fields for N value columns) and wr_singlescale writes it once (N+1 fields), which
# is the same thing for N = 1. A complex vector is written as real and imaginary parts after one
# real scale, so it counts as two value columns. A wr_vecnames header on line 1 is skipped.
def read_wrdata(path, columns):
    if isinstance(columns, bool) or not isinstance(columns, int) or columns < 1:
        raise ValueError(f"column count {columns!r} is not a positive integer")
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if numbered and numbered[0][0] == 1 and is_header(numbered[0][1]):
        numbered = numbered[1:]
    if not numbered:
        raise ValueError(f"{path}: no data")

    single = columns + 1
    width = len(numbered[0][1])
    if width not in (single, 2 * columns):
        raise ValueError(f"{path}: field count {width}, expected {single} or {2 * columns}")

    rows = []
    for number, fields in numbered:
        where = f"{path} line {number}"
        if len(fields) != width:
            raise ValueError(f"{where}: field count {len(fields)}, expected {width}")
        values = [parse_field(field, where) for field in fields]
        if width == single:
            rows.append(tuple(values))
            continue
        scales = values[0::2]
        if any(scale != scales[0] for scale in scales):
            raise ValueError(f"{where}: the scale columns disagree")
        rows.append((scales[0], *values[1::2]))
    return rows


# SAMPLE CHECKS

def finite_list(values, what):
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{what} holds a value that is not finite")
    return values


def record(t, v, minimum):
    t = finite_list(t, "time")
    v = finite_list(v, "waveform")
    if len(t) != len(v):
        raise ValueError(f"{len(t)} times against {len(v)} values")
    if len(t) < minimum:
        raise ValueError(f"{len(t)} samples, at least {minimum} needed")
    if any(later < earlier for earlier, later in zip(t, t[1:])) or t[-1] <= t[0]:
        raise ValueError("time does not increase through the record")
    return t, v


def interpolate(t, v, at):
    i = bisect.bisect_right(t, at) - 1
    if i >= len(t) - 1:
        return v[-1]
    span = t[i + 1] - t[i]
    if span == 0:
        return v[i + 1]
    return v[i] + (v[i + 1] - v[i]) * (at - t[i]) / span


# SETTLING

def settle_time(t, v, t_start, tol=1e-3, *, band):
    t, v = record(t, v, 3)
    low, high = finite_list(band, "band")
    tol, t_start = finite_list((tol, t_start), "tolerance or start time")
    if tol <= 0:
        raise ValueError("tolerance must be positive")
    if not low < high:
        raise ValueError("band must run from low to high")
    if not t[0] <= t_start < t[-1]:
        raise ValueError("the start time lies outside the record")

    final = v[-1]
    if not low <= final <= high:
        raise ValueError(f"final value {final:g} V lies outside the band {low:g} to {high:g} V")

    tail_start = t[-1] - 0.1 * (t[-1] - t[0])
    tail = [value for time, value in zip(t, v) if time >= tail_start]
    if len(tail) < 3:
        raise ValueError("too few samples in the last 10 percent of the record to judge settling")
    if any(abs(value - final) > tol / 2 for value in tail):
        raise ValueError("the output is still moving in the last 10 percent of the record")

    last = None
    for i in range(len(t)):
        if t[i] >= t_start and abs(v[i] - final) > tol:
            last = i
    if last is None:
        raise ValueError("the output never left the tolerance band after the start, so no start-up is shown")

    # crossing of the band edge on the side of the last excursion
    edge = final + math.copysign(tol, v[last] - final)
    fraction = (v[last] - edge) / (v[last] - v[last + 1])
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return crossing - t_start


# AVERAGE

def mean_between(t, v, t1, t2):
    t, v = record(t, v, 2)
    t1, t2 = finite_list((t1, t2), "window")
    if not t[0] <= t1 < t2 <= t[-1]:
        raise ValueError("the averaging window lies outside the record")

    inside = [(time, value) for time, value in zip(t, v) if t1 <= time <= t2]
    if len(inside) < 2:
        raise ValueError("fewer than 2 samples inside the averaging window")

    points = [(t1, interpolate(t, v, t1)), *inside, (t2, interpolate(t, v, t2))]
    area = 0.0
    for (time_a, value_a), (time_b, value_b) in zip(points, points[1:]):
        area += 0.5 * (value_a + value_b) * (time_b - time_a)
    return area / (t2 - t1)


# TEMPERATURE COEFFICIENT

def box_tc_ppm(temps, volts, nominal=None):
    temps = finite_list(temps, "temperature")
    volts = finite_list(volts, "voltage")
    if len(temps) != len(volts):
        raise ValueError(f"{len(temps)} temperatures against {len(volts)} voltages")
    if len(temps) < 3:
        raise ValueError("at least 3 temperatures are needed")
    if len(set(temps)) != len(temps):
        raise ValueError("a temperature appears twice")

    if nominal is None:
        at_nominal = [volt for temp, volt in zip(temps, volts) if abs(temp - NOMINAL_C) < 1e-6]
        nominal = at_nominal[0] if at_nominal else sum(volts) / len(volts)
    nominal = finite_list((nominal,), "nominal voltage")[0]
    if nominal <= 0:
        raise ValueError("the nominal voltage must be positive")

    return (max(volts) - min(volts)) / (nominal * (max(temps) - min(temps))) * 1e6


# PHASE MARGIN

def phase_margin(freqs, loop_gain_complex):
    # T is the return ratio signed so that T(0) > 0 for a stable loop, so margin = 180 + phase(T) at |T| = 1
    freqs = finite_list(freqs, "frequency")
    pairs = []
    for point in loop_gain_complex:
        if isinstance(point, complex):
            point = (point.real, point.imag)
        try:
            pairs.append(finite_list(point, "loop gain"))
        except TypeError:
            raise ValueError(f"loop gain point {point!r} is not a (real, imag) pair") from None
    if any(len(pair) != 2 for pair in pairs):
        raise ValueError("loop gain must be given as (real, imag) pairs")
    if len(freqs) != len(pairs):
        raise ValueError(f"{len(freqs)} frequencies against {len(pairs)} loop gain points")
    if len(freqs) < 2:
        raise ValueError("at least 2 frequencies are needed")
    if freqs[0] <= 0 or any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise ValueError("frequencies must be positive and increasing")

    gains = [complex(real, imag) for real, imag in pairs]
    if any(gain == 0 for gain in gains):
        raise ValueError("the loop gain is zero at some frequency")
    if gains[0].real <= 0:
        raise ValueError("the loop gain is not positive at the lowest frequency, so its sign convention is wrong")
    if abs(gains[0]) < 1:
        raise ValueError("the loop gain starts below 1")

    # unwrap from the lowest frequency, which assumes less than 180 degrees between neighbours
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        step -= 360.0 * round(step / 360.0)
        phases.append(phases[-1] + step)

    for i in range(len(gains) - 1):
        above, below = abs(gains[i]), abs(gains[i + 1])
        if above >= 1 > below:
            fraction = math.log(above) / (math.log(above) - math.log(below))
            log_unity = math.log(freqs[i]) + fraction * (math.log(freqs[i + 1]) - math.log(freqs[i]))
            phase = phases[i] + fraction * (phases[i + 1] - phases[i])
            return math.exp(log_unity), 180.0 + phase
    raise ValueError("the loop gain never falls through 1")


# COMMAND LINE

def report(program, compute, digits=9):
    """Prints the figures only once every one of them is computed and finite; returns the exit code."""
    try:
        figures = compute()
        for name, value in figures:
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite")
    except (ValueError, ArithmeticError) as error:
        sys.stderr.write(f"{program}: refused: {str(error).replace('=', ' ')}\n")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.{digits}g}")
    return 0


class Parser(argparse.ArgumentParser):
    def error(self, message):
        # keep usage errors free of anything that reads as a figure
        self.print_usage(sys.stderr)
        sys.stderr.write(f"{self.prog}: usage error: {message.replace('=', ' ')}\n")
        sys.exit(2)


def column(rows, index):
    return [row[index] for row in rows]


def run_settle(args):
    rows = read_wrdata(args.file, 1)
    t, v = column(rows, 0), column(rows, 1)
    seconds = settle_time(t, v, args.start, args.tol, band=args.band)
    return [("settle_us", seconds * 1e6), ("vref_mv", v[-1] * 1e3)]


def run_tc(args):
    rows = read_wrdata(args.file, 1)
    return [("tc_ppm", box_tc_ppm(column(rows, 0), column(rows, 1)))]


def run_pm(args):
    rows = read_wrdata(args.file, 2)
    unity, margin = phase_margin(column(rows, 0), [row[1:] for row in rows])
    return [("pm_deg", margin), ("unity_hz", unity)]


def main(argv=None):
    parser = Parser(prog="measure.py", description="figures from ngspice wrdata files")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    settle = commands.add_parser("settle", help="settle time and final value of a start-up record (t, v)")
    settle.add_argument("file")
    settle.add_argument("--start", type=float, required=True, help="enable edge, s")
    settle.add_argument("--tol", type=float, default=1e-3, help="settle tolerance, V")
    settle.add_argument("--band", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"),
                        help="range the final value must lie in, V")
    settle.set_defaults(run=run_settle)

    tc = commands.add_parser("tc", help="box temperature coefficient of a sweep (temperature, v)")
    tc.add_argument("file")
    tc.set_defaults(run=run_tc)

    pm = commands.add_parser("pm", help="phase margin of a loop gain sweep (frequency, real, imag)")
    pm.add_argument("file")
    pm.set_defaults(run=run_pm)

    args = parser.parse_args(argv)
    return report(f"measure.py {args.command}", lambda: args.run(args))


if __name__ == "__main__":
    sys.exit(main())
