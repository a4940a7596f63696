#!/usr/bin/env python3
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches.measure import interpolate, mean_between, phase_margin, read_wrdata, report, settle_time  # noqa: E402

BAND = (0.3, 0.9)   # a live reference ends here, a dead one at 0 V
TOLERANCE = 1e-3
TAIL_THRESHOLD = 0.7   # V, |vth| of the amplifier tail at typical
# An enabled window ends where EN leaves its high level. The power-down pulls VREF down within a
# nanosecond, before EN at the pin is half way down, so a window cut at EN's midpoint reads the start
# of the discharge as the final value.
EN_HELD = 0.95
PSRR_SPAN = (10.0, 30e6)   # Hz
PSRR_POINTS = (("psrr_1meg_db", 1e6), ("psrr_20meg_db", 20.8e6))   # 20.8 MHz is the receiver's quench rate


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
    rows = read_wrdata(os.path.join(folder, "startup.dat"), 5)
    t = [row[0] for row in rows]
    vref = [row[1] for row in rows]
    supply = [-row[2] for row in rows]
    en = [row[3] for row in rows]
    enb = [row[4] for row in rows]
    mirror = [-row[5] for row in rows]

    rising, _ = edges(t, en, 0.5 * max(en))
    _, falling = edges(t, en, EN_HELD * max(en))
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

    settles, overshoots, ratios = [], [], []
    for start, stop, (times, values) in zip(rising, stops, records):
        settles.append(settle_time(times, values, start, TOLERANCE, band=BAND))
        overshoots.append(max(values) - values[-1])
        _, currents = window(t, mirror, start, stop)
        if currents[-1] <= 0:
            raise ValueError(f"the radio mirrors draw {currents[-1]:g} A at the end of enable {len(ratios) + 1}")
        ratios.append(max(currents) / currents[-1])

    figures = [("settle_us", max(settles) * 1e6), ("vref_mv", finals[0] * 1e3), ("ivdd_ua", current * 1e6),
               ("overshoot_mv", max(overshoots) * 1e3), ("mirror_peak_ratio", max(ratios))]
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
    _, falling = edges(t, en, EN_HELD * max(en))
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


# SUPPLY DIP

def dip(folder):
    rows = read_wrdata(os.path.join(folder, "dip.dat"), 2)
    t = [row[0] for row in rows]
    vref = [row[1] for row in rows]
    supply = [row[2] for row in rows]

    top, bottom = max(supply), min(supply)
    rising, falling = edges(t, supply, 0.5 * (top + bottom))
    if len(falling) != 1 or len(rising) != 1 or rising[0] < falling[0]:
        raise ValueError(f"{len(falling)} supply falls and {len(rising)} returns in the record, one dip expected")

    # an edge starts and ends within 0.1 % of the swing from the top or the bottom; VREF follows the supply
    # within a nanosecond, and 1 % already moved it by 50 uV before the dip
    near_top = top - 1e-3 * (top - bottom)
    near_bottom = bottom + 1e-3 * (top - bottom)
    opened = [index for index, time in enumerate(t) if time < falling[0] and supply[index] >= near_top]
    lifting = [time for time, value in zip(t, supply) if falling[0] < time < rising[0] and value <= near_bottom]
    back = next((time for time, value in zip(t, supply) if time >= rising[0] and value >= near_top), None)
    if not opened or not lifting or back is None:
        raise ValueError("the supply does not start at its top, reach its bottom and return")

    before = vref[opened[-1]]
    if not BAND[0] <= before <= BAND[1]:
        raise ValueError(f"VREF is at {before:g} V before the dip, outside the band {BAND[0]:g} to {BAND[1]:g} V, "
                         f"so the operating point is off")
    final = vref[-1]
    shift = ("shift_mv", abs(final - before) * 1e3)
    if not BAND[0] <= final <= BAND[1]:
        sys.stderr.write(f"figures.py dip: VREF ends at {final:g} V, outside the band {BAND[0]:g} to {BAND[1]:g} V; "
                         f"no settle time or overshoot is given\n")
        return [("vref_mv", final * 1e3), shift]

    # the peak is looked for from the start of the return edge; settling is found from the start of the record
    # and counted from the supply being back, so an output that is already settled then, or never moves, reads 0
    overshoot = max(value for time, value in zip(t, vref) if time >= lifting[-1]) - final
    if all(abs(value - final) <= TOLERANCE for value in vref):
        settle = 0.0
    else:
        settle = max(0.0, t[0] + settle_time(t, vref, t[0], TOLERANCE, band=BAND) - back)
    return [("overshoot_mv", overshoot * 1e3), ("settle_us", settle * 1e6), shift, ("vref_mv", final * 1e3)]


# SUPPLY REJECTION OVER FREQUENCY

def psrr(folder):
    rows = read_wrdata(os.path.join(folder, "psrr_curve.dat"), 1)
    frequencies = [row[0] for row in rows]
    values = [row[1] for row in rows]
    if frequencies[0] <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise ValueError("frequencies are not positive and increasing")
    low, high = PSRR_SPAN
    if frequencies[0] > low * (1 + 1e-6) or frequencies[-1] < high * (1 - 1e-6):
        raise ValueError(f"the sweep runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                         f"short of {low:g} to {high:g} Hz")

    logs = [math.log(frequency) for frequency in frequencies]
    figures = [(name, interpolate(logs, values, math.log(frequency))) for name, frequency in PSRR_POINTS]
    inside = [value for frequency, value in zip(frequencies, values)
              if low * (1 - 1e-6) <= frequency <= high * (1 + 1e-6)]
    return figures + [("psrr_worst_db", min(inside))]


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
    parser.add_argument("bench", choices=["startup", "powerup", "dip", "psrr", "loop", "powerdown"])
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
        if args.bench == "dip":
            return dip(args.folder)
        if args.bench == "psrr":
            return psrr(args.folder)
        if args.bench == "loop":
            return loop(args.folder)
        return powerdown(args.folder, *args.window)

    return report(f"figures.py {args.bench}", compute, digits=6)

if __name__ == "__main__":
    sys.exit(main())
