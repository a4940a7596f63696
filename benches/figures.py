#!/usr/bin/env python3
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from tools.measure import interpolate, mean_between, phase_margin, read_wrdata, report, settle_time  # noqa: E402

BAND = (0.3, 0.9)   # a live reference ends here, a dead one at 0 V
TOLERANCE = 1e-3
TAIL_THRESHOLD = 0.7   # V, |vth| of the amplifier tail at typical


def edges(t, v, level):
    rising, falling = [], []
    for i in range(1, len(t)):
        if v[i - 1] < level <= v[i]:
            rising.append(t[i])
        elif v[i - 1] >= level > v[i]:
            falling.append(t[i])
    return rising, falling


def window(t, v, start, stop):
    inside = [(time, value) for time, value in zip(t, v) if start <= time < stop]
    return [time for time, _ in inside], [value for _, value in inside]


# START-UP AFTER ENABLE

def startup(folder, events):
    rows = read_wrdata(os.path.join(folder, "startup.dat"), 4)
    t = [row[0] for row in rows]
    vref = [row[1] for row in rows]
    supply = [-row[2] for row in rows]
    en = [row[3] for row in rows]
    enb = [row[4] for row in rows]

    rising, falling = edges(t, en, 0.5 * max(en))
    if len(rising) != events:
        raise ValueError(f"{len(rising)} enable edges in the record, {events} expected")
    stops = [next((edge for edge in falling if edge > start), t[-1]) for start in rising]
    _, tail_on = edges(t, enb, max(enb) - TAIL_THRESHOLD)
    tail_on = [edge for edge in tail_on if rising[0] <= edge < stops[0]]
    if not tail_on:
        raise ValueError("ENB does not fall within the first enabled window")

    records = [window(t, vref, start, stop) for start, stop in zip(rising, stops)]
    finals = [values[-1] for _, values in records]
    current = mean_between(t, supply, stops[0] - 1e-6, stops[0])
    tail = ("tail_on_ns", (tail_on[0] - rising[0]) * 1e9)

    # an output that ends outside the band is in no working state: its final value is the figure that
    # fails the output rows, and a settle time or an overshoot against that value means nothing, so they
    # are left out and every row that needs them gets no value
    dead = [index for index, final in enumerate(finals) if not BAND[0] <= final <= BAND[1]]
    if dead:
        sys.stderr.write(f"figures.py startup: enable {dead[0] + 1} ends at {finals[dead[0]]:g} V, outside the band "
                         f"{BAND[0]:g} to {BAND[1]:g} V; no settle time or overshoot is given\n")
        figures = [("vref_mv", finals[dead[0]] * 1e3), ("ivdd_ua", current * 1e6)]
        return figures + [(f"vref_{index}_mv", final * 1e3) for index, final in enumerate(finals, 1)] + [tail]

    settles, overshoots = [], []
    for start, (times, values) in zip(rising, records):
        settles.append(settle_time(times, values, start, TOLERANCE, band=BAND))
        overshoots.append(max(values) - values[-1])

    figures = [("settle_us", max(settles) * 1e6), ("vref_mv", finals[0] * 1e3), ("ivdd_ua", current * 1e6),
               ("overshoot_mv", max(overshoots) * 1e3)]
    figures += [(f"settle_{index}_us", value * 1e6) for index, value in enumerate(settles, 1)]
    figures.append(tail)
    return figures


# START-UP AFTER SUPPLY RAMP

def powerup(folder, level):
    rows = read_wrdata(os.path.join(folder, "powerup.dat"), 3)
    t = [row[0] for row in rows]
    vref = [row[1] for row in rows]
    vdd = [row[2] for row in rows]
    en = [row[3] for row in rows]

    rising, _ = edges(t, vdd, level)
    if not rising:
        raise ValueError(f"the supply never reaches {level} V")
    top = max(vdd)
    ramp_end = next(time for time, value in zip(t, vdd) if value >= 0.99 * top)

    # EN follows the supply up, then a power-down and a second enable check the state that the ramp left
    _, falling = edges(t, en, 0.5 * max(en))
    if len(falling) != 1:
        raise ValueError(f"{len(falling)} falling EN edges in the record, 1 expected")
    again, _ = edges(t, en, 0.5 * max(en))
    again = [edge for edge in again if edge > falling[0]]
    if len(again) != 1:
        raise ValueError(f"{len(again)} EN edges after the power-down, 1 expected")

    # settling is found from the start of the ramp, where VREF is surely off, and counted from the
    # crossing, so an output already settled at the crossing reads 0
    times, values = window(t, vref, t[0], falling[0])
    settled = times[0] + settle_time(times, values, times[0], TOLERANCE, band=BAND)
    final = values[-1]
    overshoot = max(values) - final
    lag = final - interpolate(times, values, ramp_end)

    times, values = window(t, vref, again[0], t[-1])
    settle_time(times, values, again[0], TOLERANCE, band=BAND)
    difference = values[-1] - final
    if abs(difference) > TOLERANCE:
        raise ValueError(f"the output settles at {final * 1e3:.2f} mV after the ramp and at {values[-1] * 1e3:.2f} mV "
                         f"after a second enable, so one of them is not the working state")

    return [("settle_us", max(0.0, settled - rising[0]) * 1e6), ("vref_mv", final * 1e3),
            ("overshoot_mv", overshoot * 1e3), ("ramp_lag_mv", lag * 1e3),
            ("reenable_mv", abs(difference) * 1e3)]


# LOOP GAIN

def loop(folder):
    figures = []
    for name in ("core", "buffer"):
        rows = read_wrdata(os.path.join(folder, f"loop_{name}.dat"), 2)
        unity, margin = phase_margin([row[0] for row in rows], [row[1:] for row in rows])
        figures += [(f"{name}_pm_deg", margin), (f"{name}_unity_mhz", unity / 1e6)]
    return figures


# POWER-DOWN CURRENT

def powerdown(folder, start, stop):
    rows = read_wrdata(os.path.join(folder, "powerdown.dat"), 1)
    t = [row[0] for row in rows]
    supply = [-row[1] for row in rows]
    return [("ivdd_na", mean_between(t, supply, start, stop) * 1e9)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="figures.py")
    parser.add_argument("bench", choices=["startup", "powerup", "loop", "powerdown"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--events", type=int, default=3, help="enable edges in a start-up record")
    parser.add_argument("--level", type=float, default=1.62, help="supply level that starts the power-up clock, V")
    parser.add_argument("--window", type=float, nargs=2, default=(8e-6, 12e-6), help="power-down averaging window, s")
    args = parser.parse_args(argv)

    def compute():
        if args.bench == "startup":
            return startup(args.folder, args.events)
        if args.bench == "powerup":
            return powerup(args.folder, args.level)
        if args.bench == "loop":
            return loop(args.folder)
        return powerdown(args.folder, *args.window)

    return report(f"figures.py {args.bench}", compute, digits=6)

if __name__ == "__main__":
    sys.exit(main())
