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


def startup_record(taus, finals=(0.600, 0.605, 0.605), rising=(1, 12, 32), falling=(11, 22), end=42,
                   inverted=True):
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
    return pair_lines(t, vref, current, en, enb)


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
        cases = {
            "two edges": startup_record((0.3e-6, 0.5e-6), rising=(1, 12), falling=(11, 22)),
            "truncated": truncated,
            "nan": with_nan,
            "enb stuck": [line.rsplit(" ", 1)[0] + f" {SWING:.12e}" for line in good],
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
                for name in ("settle_us", "settle_1_us", "settle_2_us", "settle_3_us", "overshoot_mv"):
                    self.assertNotIn(name, found)

    # an ENB in phase with EN first falls when EN falls, 10 us late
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

    # a reference already within 1 mV when the supply crosses the level settles in 0 us
    def test_settled_before_crossing(self):
        write(self.folder, "powerup.dat", powerup_record(alive=3e-6))
        found = self.figures("powerup", "--level", "1.619")
        self.assertAlmostEqual(found["settle_us"], 0.0, delta=0.01)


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
