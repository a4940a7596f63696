import io
import math
import re
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402

FIGURES = ROOT / "benches" / "figures.py"
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*[-+.\d]", re.MULTILINE)
SWING = 1.8


def run_cli(*args):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        try:
            code = figures.main([str(arg) for arg in args])
        except SystemExit as stop:
            code = stop.code
    return code, out.getvalue(), err.getvalue()


def run_script(*args):
    # -S skips site imports, which dominate the start-up time here
    result = subprocess.run([sys.executable, "-S", str(FIGURES), *map(str, args)],
                            capture_output=True, text=True, timeout=30)
    return result.returncode, result.stdout, result.stderr


def parse(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def grid(end, step):
    # times go through the same text form as ngspice writes, so edges land on exact samples
    return [float(f"{k * step:.10e}") for k in range(round(end / step) + 1)]


def pair_lines(t, *columns):
    return [" ".join(f"{time:.10e} {column[k]:.12e}" for column in columns) for k, time in enumerate(t)]


def write(folder, name, lines):
    (Path(folder) / name).write_text("\n".join(lines) + "\n")


# START-UP RECORDS

STEP = 100e-9
DELAY_STEPS = 2
MIRROR = 40e-6   # A of the two radio mirrors at 600 mV


def startup_record(taus, finals=(0.600, 0.605, 0.605), rising=(1, 12, 32), falling=(11, 22), end=42,
                   inverted=True, peaks=()):
    t = grid(end * 1e-6, STEP)
    starts = [round(edge * 1e-6 / STEP) for edge in rising]
    stops = [round(edge * 1e-6 / STEP) for edge in falling] + [len(t)]
    en = [SWING if any(start <= k < stop for start, stop in zip(starts, stops)) else 0.0 for k in range(len(t))]

    vref = [0.0] * len(t)
    for start, stop, tau, final in zip(starts, stops, taus, finals):
        for k in range(start, stop):
            vref[k] = final * (1 - math.exp(-(t[k] - t[start]) / tau))

    delayed = [en[k - DELAY_STEPS] if k >= DELAY_STEPS else 0.0 for k in range(len(t))]
    enb = [SWING - value for value in delayed] if inverted else delayed

    # current ramps through the first event, 25 uA mean over its last microsecond
    middle = t[stops[0]] - 0.5e-6
    current = [-30e-6 if value > 0 else -2e-9 for value in en]
    for k in range(starts[0], stops[0] + 1):
        current[k] = -(25e-6 + 2.0 * (t[k] - middle))

    # the mirrors follow VREF; each (window, ratio) in peaks lifts three samples early in that window to
    # ratio times the window's settled mirror current
    rail = [-MIRROR * value / 0.6 for value in vref]
    for window, ratio in peaks:
        for k in range(starts[window] + 5, starts[window] + 8):
            rail[k] = ratio * rail[stops[window] - 1]
    return pair_lines(t, vref, current, en, enb, rail)


def settle_expected(tau, final):
    return tau * math.log(final / 1e-3) * 1e6


# POWER-UP RECORDS

def powerup_record(top=SWING, alive=8e-6, tau=0.5e-6, final=0.6, again=0.6, bump=0.0, lag=0.0):
    # VREF starts at alive, tracks lag below its final value while the supply ramps, then power-down
    # from 22.5 to 24.5 us and a second start that settles at again
    t = grid(34.5e-6, 50e-9)
    vdd = [min(max((time - 0.5e-6) / 10e-6, 0.0), 1.0) * top for time in t]
    en = [0.0 if 22.5e-6 <= time < 24.5e-6 else value for time, value in zip(t, vdd)]
    vref = []
    for time, supply in zip(t, vdd):
        if time < alive or 22.5e-6 <= time < 24.5e-6:
            vref.append(0.0)
        elif time < 22.5e-6:
            shortfall = lag if supply < 0.99 * top else 0.0
            value = (final - shortfall) * (1 - math.exp(-(time - alive) / tau))
            vref.append(value + bump * math.exp(-((time - alive - 5e-6) / 0.2e-6) ** 2))
        else:
            vref.append(again * (1 - math.exp(-(time - 24.5e-6) / tau)))
    return pair_lines(t, vref, vdd, en)


def ramp_crossing(level):
    return 0.5e-6 + 10e-6 * level / SWING


# SUPPLY DIP RECORDS

DIP_BACK = 3.2e-6   # s, end of the return edge


def dip_record(before=0.600, final=0.6004, peak=0.04, tau=0.3e-6, low=0.46, end=8.2e-6, dips=1):
    # the supply falls from 1.8 to 1.2 V over 1.0 to 1.1 us and is back at 3.2 us; VREF sags to low during the
    # dip, climbs on the return edge and then decays from final + peak to final
    t = grid(end, 10e-9)
    vdd, vref = [], []
    for time in t:
        phase = time % 4e-6 if dips > 1 else time
        if phase < 1e-6:
            vdd.append(SWING)
        elif phase < 1.1e-6:
            vdd.append(SWING - 0.6 * (phase - 1e-6) / 0.1e-6)
        elif phase < 3.1e-6:
            vdd.append(1.2)
        elif phase < DIP_BACK:
            vdd.append(1.2 + 0.6 * (phase - 3.1e-6) / 0.1e-6)
        else:
            vdd.append(SWING)

        if time < 1e-6:
            vref.append(before)
        elif time < 3.1e-6:
            vref.append(low + (before - low) * math.exp(-(time - 1e-6) / 0.2e-6))
        elif time < DIP_BACK:
            vref.append(low + (final + peak - low) * (time - 3.1e-6) / 0.1e-6)
        else:
            vref.append(final + peak * math.exp(-(time - DIP_BACK) / tau))
    return pair_lines(t, vref, vdd)


# SUPPLY REJECTION CURVES

def psrr_lines(dips, stop=30e6, points=325):
    # 90 dB falling 8 dB a decade, with Gaussian dips a tenth of a decade wide at grid points; 1 and
    # 20.8 MHz lie clear of the dips, where the curve is straight in log frequency
    step = math.log10(stop / 10.0) / (points - 1)
    lines = []
    for k in range(points):
        decade = 1.0 + k * step
        value = 90.0 - 8.0 * decade
        for centre, depth in dips:
            value -= depth * math.exp(-((decade - grid_decade(centre, step)) / 0.1) ** 2)
        lines.append(f"{10 ** decade:.10e} {value:.12e}")
    return lines


def grid_decade(decade, step):
    return 1.0 + round((decade - 1.0) / step) * step


def psrr_straight(frequency):
    return 90.0 - 8.0 * math.log10(frequency)


# LOOP GAIN RECORDS

def sweep_lines(dc, *corners):
    lines = []
    for k in range(101):
        frequency = 1e3 * 10 ** (k / 20)
        gain = complex(dc)
        for corner in corners:
            gain /= complex(1, frequency / corner)
        lines.append(f"{frequency:.10e} {gain.real:.12e} {gain.imag:.12e}")
    return lines


def two_pole_margin(dc, p1, p2):
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    a = 1 / (p1 * p2) ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - dc * dc))) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2))


ONE_POLE = (1000.0, 1e3)
TWO_POLE = (1000.0, 1e3, 2e6)
ONE_POLE_MARGIN = 180 - math.degrees(math.atan(math.sqrt(1000.0 ** 2 - 1)))
ONE_POLE_UNITY = 1e3 * math.sqrt(1000.0 ** 2 - 1)


# POWER-DOWN RECORDS

def powerdown_record(end=12e-6, scale=1.0):
    t = grid(end, 50e-9)
    current = []
    for time in t:
        if 1e-6 <= time < 4e-6:
            current.append(-30e-6)
        elif time < 8e-6:
            current.append(-200e-9)
        else:
            current.append(-(40e-9 + 2e-3 * (time - 8e-6)))
    return pair_lines(t, [value * scale for value in current])


class FolderCase(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.addCleanup(self.temporary.cleanup)
        self.folder = self.temporary.name

    def assertRefused(self, *args):
        code, out, err = run_cli(*args, "--folder", self.folder)
        self.assertEqual(code, 1, out + err)
        self.assertIsNone(FIGURE.search(out))
        self.assertIsNone(FIGURE.search(err))

    def figures(self, *args):
        code, out, err = run_cli(*args, "--folder", self.folder)
        self.assertEqual(code, 0, err)
        return parse(out)


class StartupTest(FolderCase):
    def check(self, taus):
        write(self.folder, "startup.dat", startup_record(taus))
        found = self.figures("startup")
        settles = [settle_expected(tau, final) for tau, final in zip(taus, (0.600, 0.605, 0.605))]
        self.assertAlmostEqual(found["settle_us"], max(settles), delta=0.01 * max(settles))
        for index, expected in enumerate(settles, 1):
            self.assertAlmostEqual(found[f"settle_{index}_us"], expected, delta=0.01 * expected)
        self.assertAlmostEqual(found["vref_mv"], 600.0, delta=0.1)
        self.assertAlmostEqual(found["ivdd_ua"], 25.0, delta=0.05)
        self.assertAlmostEqual(found["tail_on_ns"], DELAY_STEPS * STEP * 1e9, delta=0.5)
        self.assertAlmostEqual(found["overshoot_mv"], 0.0, delta=0.01)
        self.assertAlmostEqual(found["mirror_peak_ratio"], 1.0, delta=1e-6)

    # the largest peak above its own window's final value, whichever window holds it
    def test_overshoot(self):
        for window in range(3):
            with self.subTest(window=window):
                lines = startup_record((0.3e-6, 0.5e-6, 0.8e-6))
                start = (1, 12, 32)[window] * 10 + 20
                for k in range(start, start + 3):
                    fields = lines[k].split()
                    fields[1] = f"{float(fields[1]) + 0.04:.12e}"
                    lines[k] = " ".join(fields)
                write(self.folder, "startup.dat", lines)
                final = (0.600, 0.605, 0.605)[window]
                peak = max(float(line.split()[1]) for line in lines[start:start + 3])
                self.assertAlmostEqual(self.figures("startup")["overshoot_mv"], (peak - final) * 1e3, delta=0.01)

    # the largest mirror peak over its own window's settled current, whichever window holds it
    def test_mirror_peak(self):
        for peaks in (((0, 2.5), (2, 1.5)), ((0, 1.5), (2, 2.5)), ((1, 2.5),), ((1, 1.5), (2, 2.5))):
            with self.subTest(peaks=peaks):
                write(self.folder, "startup.dat", startup_record((0.3e-6, 0.5e-6, 0.8e-6), peaks=peaks))
                self.assertAlmostEqual(self.figures("startup")["mirror_peak_ratio"], 2.5, delta=1e-6)

    def test_slowest_event_first(self):
        self.check((0.8e-6, 0.3e-6, 0.5e-6))

    def test_slowest_event_last(self):
        self.check((0.3e-6, 0.5e-6, 0.8e-6))

    def test_event_count_option(self):
        write(self.folder, "startup.dat", startup_record((0.3e-6, 0.5e-6), rising=(1, 12), falling=(11, 22)))
        found = self.figures("startup", "--events", "2")
        self.assertAlmostEqual(found["settle_us"], settle_expected(0.5e-6, 0.605), delta=0.02)
        self.assertNotIn("settle_3_us", found)

    def test_refusals(self):
        good = startup_record((0.3e-6, 0.5e-6, 0.8e-6))
        truncated = good[:-1] + [good[-1].rsplit(" ", 3)[0]]
        with_nan = list(good)
        fields = with_nan[150].split()
        fields[1] = "nan"
        with_nan[150] = " ".join(fields)
        enb_stuck, without_mirrors, mirrors_inverted = [], [], []
        for line in good:
            fields = line.split()
            without_mirrors.append(" ".join(fields[:8]))
            mirrors_inverted.append(" ".join(fields[:9] + [f"{-float(fields[9]):.12e}"]))
            fields[7] = f"{SWING:.12e}"
            enb_stuck.append(" ".join(fields))
        cases = {
            "two edges": startup_record((0.3e-6, 0.5e-6), rising=(1, 12), falling=(11, 22)),
            "truncated": truncated,
            "nan": with_nan,
            "enb stuck": enb_stuck,
            "without the mirror current": without_mirrors,
            "mirror current of the wrong sign": mirrors_inverted,
        }
        for name, lines in cases.items():
            with self.subTest(name):
                write(self.folder, "startup.dat", lines)
                self.assertRefused("startup")
        with self.subTest("three edges, two expected"):
            write(self.folder, "startup.dat", good)
            self.assertRefused("startup", "--events", "2")
        with self.subTest("missing"):
            (Path(self.folder) / "startup.dat").unlink()
            self.assertRefused("startup")

    # an enable that ends outside the band gives its final value as vref_mv, and no settle time or overshoot
    def test_dead_window(self):
        cases = {"first": (0.0, 0.605, 0.605), "second": (0.600, 0.0, 0.605), "third": (0.600, 0.605, 0.0),
                 "latched high, first": (0.977, 0.605, 0.605), "two dead, low then high": (0.600, 0.0, 0.977),
                 "two dead, high then low": (0.600, 0.977, 0.0)}
        for name, finals in cases.items():
            with self.subTest(name):
                write(self.folder, "startup.dat", startup_record((0.3e-6,) * 3, finals=finals))
                found = self.figures("startup")
                dead = next(final for final in finals if not 0.3 <= final <= 0.9)
                self.assertAlmostEqual(found["vref_mv"], dead * 1e3, delta=0.1)
                for index, final in enumerate(finals, 1):
                    self.assertAlmostEqual(found[f"vref_{index}_mv"], final * 1e3, delta=0.1)
                self.assertAlmostEqual(found["ivdd_ua"], 25.0, delta=0.05)
                for name in ("settle_us", "settle_1_us", "settle_2_us", "settle_3_us", "overshoot_mv",
                             "mirror_peak_ratio"):
                    self.assertNotIn(name, found)

    # an ENB in phase with EN first falls when EN falls, 10 us late
    # the power-down starts pulling VREF down while EN is still above its midpoint
    def test_window_ends_as_en_starts_to_fall(self):
        lines = startup_record((0.3e-6, 0.5e-6, 0.8e-6))
        fields = lines[109].split()
        fields[1] = f"{float(fields[1]) - 0.003:.12e}"
        fields[5] = f"{0.6 * SWING:.12e}"
        lines[109] = " ".join(fields)
        write(self.folder, "startup.dat", lines)
        found = self.figures("startup")
        self.assertAlmostEqual(found["vref_mv"], 600.0, delta=0.1)
        self.assertAlmostEqual(found["settle_1_us"], settle_expected(0.3e-6, 0.600), delta=0.01)

    def test_enb_in_phase_refused(self):
        write(self.folder, "startup.dat", startup_record((0.3e-6, 0.5e-6, 0.8e-6), inverted=False))
        self.assertRefused("startup")


class PowerupTest(FolderCase):
    def expected(self, level, alive=8e-6, tau=0.5e-6):
        return (alive + tau * math.log(0.6 / 1e-3) - ramp_crossing(level)) * 1e6

    def test_bench_level(self):
        write(self.folder, "powerup.dat", powerup_record())
        found = self.figures("powerup", "--level", "1.619")
        expected = self.expected(1.619)
        self.assertAlmostEqual(found["settle_us"], expected, delta=0.01 * expected)
        self.assertAlmostEqual(found["vref_mv"], 600.0, delta=0.1)
        self.assertAlmostEqual(found["overshoot_mv"], 0.0, delta=0.01)
        self.assertAlmostEqual(found["reenable_mv"], 0.0, delta=0.01)

    def test_level_moves_the_clock(self):
        write(self.folder, "powerup.dat", powerup_record())
        for args, level in (((), 1.62), (("--level", "0.9"), 0.9)):
            with self.subTest(level=level):
                expected = self.expected(level)
                self.assertAlmostEqual(self.figures("powerup", *args)["settle_us"], expected, delta=0.01 * expected)

    def test_overshoot(self):
        write(self.folder, "powerup.dat", powerup_record(bump=0.05))
        found = self.figures("powerup", "--level", "1.619")
        self.assertAlmostEqual(found["overshoot_mv"], 50.0, delta=1.5)

    # the lag is taken where the supply first comes within 1 % of its top, 10.4 us into the record
    def test_ramp_lag(self):
        alive = 3e-6
        write(self.folder, "powerup.dat", powerup_record(alive=alive, lag=0.03))
        found = self.figures("powerup", "--level", "1.619")
        expected = 30.0 + 570.0 * math.exp(-(10.4e-6 - alive) / 0.5e-6)
        self.assertAlmostEqual(found["ramp_lag_mv"], expected, delta=0.3)
        self.assertGreater(found["settle_us"], 0.5)

    def test_second_enable_within_1_mv(self):
        for again in (0.6005, 0.5995):
            with self.subTest(again=again):
                write(self.folder, "powerup.dat", powerup_record(again=again))
                self.assertAlmostEqual(self.figures("powerup", "--level", "1.619")["reenable_mv"], 0.5, delta=0.02)

    # a false state at 0.35 V lies inside the band, and only the second enable shows it
    def test_second_enable_differs(self):
        for final, again in ((0.35, 0.6), (0.6, 0.35), (0.6, 0.6015), (0.6015, 0.6)):
            with self.subTest(final=final, again=again):
                write(self.folder, "powerup.dat", powerup_record(final=final, again=again))
                self.assertRefused("powerup", "--level", "1.619")

    def test_refusals(self):
        write(self.folder, "powerup.dat", powerup_record(top=1.5))
        self.assertRefused("powerup", "--level", "1.619")
        write(self.folder, "powerup.dat", powerup_record(alive=30e-6))
        self.assertRefused("powerup", "--level", "1.619")
        without_en = [line.rsplit(" ", 2)[0] for line in powerup_record()]
        write(self.folder, "powerup.dat", without_en)
        self.assertRefused("powerup", "--level", "1.619")
        (Path(self.folder) / "powerup.dat").unlink()
        self.assertRefused("powerup", "--level", "1.619")

    # the power-down starts pulling VREF down while EN is still above its midpoint
    def test_window_ends_as_en_starts_to_fall(self):
        lines = powerup_record()
        last = round(22.5e-6 / 50e-9) - 1
        fields = lines[last].split()
        fields[1] = f"{float(fields[1]) - 0.003:.12e}"
        fields[5] = f"{0.6 * SWING:.12e}"
        lines[last] = " ".join(fields)
        write(self.folder, "powerup.dat", lines)
        found = self.figures("powerup", "--level", "1.619")
        self.assertAlmostEqual(found["vref_mv"], 600.0, delta=0.1)
        self.assertAlmostEqual(found["reenable_mv"], 0.0, delta=0.01)

    # a reference already within 1 mV when the supply crosses the level settles in 0 us
    def test_settled_before_crossing(self):
        write(self.folder, "powerup.dat", powerup_record(alive=3e-6))
        found = self.figures("powerup", "--level", "1.619")
        self.assertAlmostEqual(found["settle_us"], 0.0, delta=0.01)


class DipTest(FolderCase):
    def test_recovery_from_above(self):
        write(self.folder, "dip.dat", dip_record())
        found = self.figures("dip")
        expected = 0.3 * math.log(0.04 / 1e-3)
        self.assertAlmostEqual(found["settle_us"], expected, delta=0.01 * expected)
        self.assertAlmostEqual(found["overshoot_mv"], 40.0, delta=0.05)
        self.assertAlmostEqual(found["shift_mv"], 0.4, delta=0.01)
        self.assertAlmostEqual(found["vref_mv"], 600.4, delta=0.01)

    # a VREF that climbs back from below has no overshoot, and the shift has no sign
    def test_recovery_from_below(self):
        write(self.folder, "dip.dat", dip_record(before=0.6008, peak=-0.02, tau=0.5e-6))
        found = self.figures("dip")
        expected = 0.5 * math.log(0.02 / 1e-3)
        self.assertAlmostEqual(found["settle_us"], expected, delta=0.01 * expected)
        self.assertAlmostEqual(found["overshoot_mv"], 0.0, delta=1e-6)
        self.assertAlmostEqual(found["shift_mv"], 0.4, delta=0.01)

    # an output within 1 mV when the supply is back, or never moved, settles in 0 us
    def test_settled_when_back(self):
        for name, record in (("settled", dip_record(peak=0.0005)), ("still", dip_record(peak=0.0, low=0.6004))):
            with self.subTest(name):
                write(self.folder, "dip.dat", record)
                found = self.figures("dip")
                self.assertEqual(found["settle_us"], 0.0)
                self.assertLess(found["overshoot_mv"], 0.51)

    # an output that ends outside the band gives its final value and shift, and no settle time or overshoot
    def test_dead_after_the_dip(self):
        for final in (0.0, 0.977):
            with self.subTest(final=final):
                write(self.folder, "dip.dat", dip_record(final=final, peak=0.0))
                found = self.figures("dip")
                self.assertAlmostEqual(found["vref_mv"], final * 1e3, delta=1e-6)
                self.assertAlmostEqual(found["shift_mv"], abs(final - 0.6) * 1e3, delta=1e-6)
                self.assertNotIn("settle_us", found)
                self.assertNotIn("overshoot_mv", found)

    def test_refusals(self):
        good = dip_record()
        with_nan = list(good)
        fields = with_nan[400].split()
        fields[1] = "nan"
        with_nan[400] = " ".join(fields)
        cases = {
            "garbled": with_nan,
            "truncated": good[:-1] + [good[-1].rsplit(" ", 1)[0]],
            "without the supply": [" ".join(line.split()[:2]) for line in good],
            "flat supply": [" ".join(line.split()[:3] + [f"{SWING:.12e}"]) for line in good],
            "two dips": dip_record(dips=2),
            "dead before the dip": dip_record(before=0.0),
            "still moving at the end": dip_record(tau=2e-6),
        }
        for name, lines in cases.items():
            with self.subTest(name):
                write(self.folder, "dip.dat", lines)
                self.assertRefused("dip")
        with self.subTest("missing"):
            (Path(self.folder) / "dip.dat").unlink()
            self.assertRefused("dip")


class PsrrTest(FolderCase):
    def test_known_curve(self):
        write(self.folder, "psrr_curve.dat", psrr_lines(((5.0, 35.0), (6.5, 20.0))))
        found = self.figures("psrr")
        self.assertAlmostEqual(found["psrr_1meg_db"], psrr_straight(1e6), delta=1e-3)
        self.assertAlmostEqual(found["psrr_20meg_db"], psrr_straight(20.8e6), delta=1e-3)
        self.assertAlmostEqual(found["psrr_worst_db"], 90.0 - 8.0 * grid_decade(5.0, math.log10(3e6) / 324) - 35.0,
                               delta=1e-3)

    # the deeper dip is the worst, whichever comes first, and one past 30 MHz is left out
    def test_worst(self):
        step = math.log10(3e6) / 324
        for dips, (centre, depth) in ((((5.0, 40.0), (6.5, 25.0)), (5.0, 40.0)),
                                      (((5.0, 35.0), (6.5, 30.0)), (6.5, 30.0)),
                                      (((3.0, 20.0), (6.08, 40.0)), (6.08, 40.0))):
            with self.subTest(dips=dips):
                write(self.folder, "psrr_curve.dat", psrr_lines(dips))
                expected = 90.0 - 8.0 * grid_decade(centre, step) - depth
                self.assertAlmostEqual(self.figures("psrr")["psrr_worst_db"], expected, delta=1e-3)
        with self.subTest("past 30 MHz"):
            step = math.log10(1e7) / 400
            write(self.folder, "psrr_curve.dat", psrr_lines(((5.0, 35.0), (7.7, 60.0)), stop=100e6, points=401))
            expected = 90.0 - 8.0 * grid_decade(5.0, step) - 35.0
            self.assertAlmostEqual(self.figures("psrr")["psrr_worst_db"], expected, delta=1e-3)

    def test_refusals(self):
        good = psrr_lines(((5.0, 35.0),))
        garbled = list(good)
        garbled[100] = garbled[100].split()[0] + " -nan"
        cases = {
            "garbled": garbled,
            "reversed": list(reversed(good)),
            "ends at 10 MHz": psrr_lines((), stop=10e6, points=301),
            "starts at 100 Hz": good[50:],
            "empty": [],
        }
        for name, lines in cases.items():
            with self.subTest(name):
                write(self.folder, "psrr_curve.dat", lines)
                self.assertRefused("psrr")
        with self.subTest("missing"):
            (Path(self.folder) / "psrr_curve.dat").unlink()
            self.assertRefused("psrr")


class LoopTest(FolderCase):
    def test_each_file_feeds_its_own_figures(self):
        two_unity, two_margin = two_pole_margin(*TWO_POLE)
        self.assertAlmostEqual(two_margin, 65.59, delta=0.01)
        for core, buffer in ((ONE_POLE, TWO_POLE), (TWO_POLE, ONE_POLE)):
            with self.subTest(core=core, buffer=buffer):
                write(self.folder, "loop_core.dat", sweep_lines(*core))
                write(self.folder, "loop_buffer.dat", sweep_lines(*buffer))
                found = self.figures("loop")
                for name, poles in (("core", core), ("buffer", buffer)):
                    margin, unity = (ONE_POLE_MARGIN, ONE_POLE_UNITY) if poles == ONE_POLE else (two_margin, two_unity)
                    self.assertAlmostEqual(found[f"{name}_pm_deg"], margin, delta=0.1)
                    self.assertAlmostEqual(found[f"{name}_unity_mhz"], unity / 1e6, delta=0.01 * unity / 1e6)

    def test_refusals(self):
        inverted = sweep_lines(-1000.0, 1e3)
        for name in ("core", "buffer"):
            with self.subTest(inverted=name):
                write(self.folder, "loop_core.dat", inverted if name == "core" else sweep_lines(*ONE_POLE))
                write(self.folder, "loop_buffer.dat", inverted if name == "buffer" else sweep_lines(*ONE_POLE))
                self.assertRefused("loop")
        with self.subTest("buffer missing"):
            write(self.folder, "loop_core.dat", sweep_lines(*ONE_POLE))
            (Path(self.folder) / "loop_buffer.dat").unlink()
            self.assertRefused("loop")


class PowerdownTest(FolderCase):
    def test_default_window(self):
        write(self.folder, "powerdown.dat", powerdown_record())
        self.assertAlmostEqual(self.figures("powerdown")["ivdd_na"], 44.0, delta=0.05)

    def test_refusals(self):
        write(self.folder, "powerdown.dat", powerdown_record())
        self.assertRefused("powerdown", "--window", "10e-6", "14e-6")
        self.assertRefused("powerdown", "--window", "10e-6", "9e-6")
        write(self.folder, "powerdown.dat", powerdown_record(end=11e-6))
        self.assertRefused("powerdown")
        write(self.folder, "powerdown.dat", powerdown_record(scale=1e308))
        self.assertRefused("powerdown")
        (Path(self.folder) / "powerdown.dat").unlink()
        self.assertRefused("powerdown")


class ScriptTest(FolderCase):
    def test_powerup(self):
        write(self.folder, "powerup.dat", powerup_record())
        code, out, err = run_script("powerup", "--level", "1.619", "--folder", self.folder)
        self.assertEqual(code, 0, err)
        found = parse(out)
        self.assertEqual(set(found), {"settle_us", "vref_mv", "overshoot_mv", "ramp_lag_mv", "reenable_mv"})
        self.assertAlmostEqual(found["vref_mv"], 600.0, delta=0.1)


if __name__ == "__main__":
    unittest.main()
