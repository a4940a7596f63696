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
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "measure"
MEASURE = ROOT / "benches" / "measure.py"
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*[-+.\d]", re.MULTILINE)
BAND = (0.3, 0.9)


def run_cli(*args):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        try:
            code = measure.main([str(arg) for arg in args])
        except SystemExit as stop:
            code = stop.code
    return code, out.getvalue(), err.getvalue()


def run_script(*args):
    # -S skips site imports, which dominate the start-up time here
    result = subprocess.run([sys.executable, "-S", str(MEASURE), *map(str, args)],
                            capture_output=True, text=True, timeout=30)
    return result.returncode, result.stdout, result.stderr


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def write_temp(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def piecewise(points, end=10e-6, step=0.5e-6):
    t = [time * 1e-6 for time, _ in points]
    v = [value for _, value in points]
    while t[-1] < end - 1e-12:
        t.append(t[-1] + step)
        v.append(v[-1])
    return t, v


def loop_sweep(gain, per_decade=20, start=1.0, stop=1e9):
    count = round(per_decade * math.log10(stop / start))
    freqs = [start * 10 ** (k / per_decade) for k in range(count + 1)]
    return freqs, [(gain(f).real, gain(f).imag) for f in freqs]


def poles(dc, *corners):
    def gain(f):
        value = complex(dc)
        for corner in corners:
            value /= complex(1, f / corner)
        return value
    return gain


def exact_margin(dc, *corners):
    low, high = 1.0, 1e12
    for _ in range(300):
        middle = math.sqrt(low * high)
        if abs(poles(dc, *corners)(middle)) > 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    return unity, 180.0 - sum(math.degrees(math.atan(unity / corner)) for corner in corners)


class WrdataTest(unittest.TestCase):
    def test_pairs_and_single_scale_agree(self):
        pairs = measure.read_wrdata(CASES / "pairs.txt", 2)
        single = measure.read_wrdata(CASES / "single.txt", 2)
        self.assertEqual(pairs, single)
        self.assertEqual(len(pairs), 5)
        self.assertEqual(pairs[3], (3e-6, 0.3, 0.6))

    def test_complex_vector_with_header(self):
        rows = measure.read_wrdata(CASES / "pm_one_pole.txt", 2)
        self.assertEqual(len(rows), 81)
        self.assertEqual(rows[0], (1.0, 999.999, -0.999999))

    def test_bad_files(self):
        disagreeing = write_temp(" 0.0 1.0 0.0 2.0\n 1.0 1.0 1.5 2.0\n")
        mixed = write_temp(" 0.0 1.0 2.0\n 1.0 1.0 1.0 2.0\n")
        empty = write_temp("")
        for path, columns in ((CASES / "nokit.txt", 1), (empty, 1), (CASES / "settle_truncated.txt", 1),
                              (CASES / "settle_nan.txt", 1), (CASES / "pm_one_pole.txt", 1),
                              (disagreeing, 2), (mixed, 2), (CASES / "single.txt", 0)):
            with self.subTest(path=str(path), columns=columns), self.assertRaises(ValueError):
                measure.read_wrdata(path, columns)
        for path in (disagreeing, mixed, empty):
            Path(path).unlink()


class SettleTest(unittest.TestCase):
    def test_exponential(self):
        amplitude, tau, t0 = 0.6, 0.2e-6, 1e-6
        t = [k * 2e-9 for k in range(3001)]
        v = [0.0 if time < t0 else amplitude * (1 - math.exp(-(time - t0) / tau)) for time in t]
        expected = tau * math.log(amplitude / 1e-3)
        self.assertAlmostEqual(measure.settle_time(t, v, t0, 1e-3, band=BAND), expected, delta=0.01 * expected)

    def test_ringing_last_excursion_decides(self):
        rows = measure.read_wrdata(CASES / "settle_ring.txt", 1)
        t, v = [row[0] for row in rows], [row[1] for row in rows]
        self.assertAlmostEqual(measure.settle_time(t, v, 1e-6, band=BAND), 2.75e-6, delta=1e-12)

    def test_late_small_after_early_large(self):
        t, v = piecewise([(0, 0.0), (1.0, 0.0), (2.0, 0.65), (2.5, 0.6), (4.0, 0.6015), (4.5, 0.6)])
        self.assertAlmostEqual(measure.settle_time(t, v, 1e-6, band=BAND), 3.5e-6 - 1e-6 / 3, delta=1e-12)

    def test_late_large_after_early_small(self):
        t, v = piecewise([(0, 0.0), (1.0, 0.0), (2.0, 0.6015), (2.5, 0.6), (4.0, 0.65), (4.5, 0.6)])
        self.assertAlmostEqual(measure.settle_time(t, v, 1e-6, band=BAND), 3.49e-6, delta=1e-12)

    def test_last_excursion_below(self):
        t, v = piecewise([(0, 0.0), (1.0, 0.0), (2.0, 0.65), (2.5, 0.6), (4.0, 0.5985), (4.5, 0.6)])
        self.assertAlmostEqual(measure.settle_time(t, v, 1e-6, band=BAND), 3.5e-6 - 1e-6 / 3, delta=1e-12)

    def test_refusals(self):
        dead = piecewise([(0, 0.0)])
        dead_after_blip = piecewise([(0, 0.0), (1.0, 0.0), (1.5, 0.2), (2.0, 0.0)])
        creeping = ([k * 0.25e-6 for k in range(41)],
                    [0.0 if k <= 4 else 0.6 if k <= 36 else 0.6 + 0.0002 * (k - 36) for k in range(41)])
        ramping = ([k * 0.5e-6 for k in range(21)], [0.6 * k / 20 for k in range(21)])
        already_there = piecewise([(0, 0.0), (0.5, 0.6)])
        sparse_tail = ([0.0, 1e-6, 2e-6, 10e-6], [0.0, 0.0, 0.6, 0.6])
        with_nan = piecewise([(0, 0.0), (1.0, float("nan")), (2.0, 0.6)])
        ring = piecewise([(0, 0.0), (1.0, 0.0), (2.0, 0.65), (2.5, 0.6)])
        for name, (t, v), start in (("dead", dead, 1e-6), ("dead after a blip", dead_after_blip, 1e-6),
                                    ("ramping", ramping, 1e-6), ("creeping", creeping, 1e-6),
                                    ("already there", already_there, 1e-6), ("sparse tail", sparse_tail, 1e-6),
                                    ("nan", with_nan, 1e-6), ("start before", ring, -1e-6),
                                    ("start after", ring, 11e-6), ("start at end", ring, 10e-6),
                                    ("lengths", (ring[0], ring[1][:-1]), 1e-6)):
            with self.subTest(name), self.assertRaises(ValueError):
                measure.settle_time(t, v, start, band=BAND)
        with self.assertRaises(ValueError):
            measure.settle_time(*ring, 1e-6, tol=0.0, band=BAND)
        with self.assertRaises(ValueError):
            measure.settle_time(*ring, 1e-6, band=(0.9, 0.3))


class MeanTest(unittest.TestCase):
    def test_ramp_between_samples(self):
        t = [0.7 * k for k in range(10)]
        v = [2.0 + time for time in t]
        self.assertAlmostEqual(measure.mean_between(t, v, 1.0, 3.0), 4.0, delta=1e-12)

    def test_step(self):
        t, v = [0.0, 5.0, 5.0, 10.0], [1.0, 1.0, 3.0, 3.0]
        self.assertAlmostEqual(measure.mean_between(t, v, 0.0, 10.0), 2.0, delta=1e-12)
        self.assertAlmostEqual(measure.mean_between(t, v, 2.5, 10.0), 7.0 / 3.0, delta=1e-12)
        self.assertAlmostEqual(measure.mean_between(t, v, 0.0, 7.5), 5.0 / 3.0, delta=1e-12)

    def test_refusals(self):
        t, v = [0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 1.0, 1.0]
        for t1, t2 in ((-1.0, 2.0), (1.0, 4.0), (2.0, 1.0), (1.2, 1.8), (1.0, float("nan"))):
            with self.subTest(window=(t1, t2)), self.assertRaises(ValueError):
                measure.mean_between(t, v, t1, t2)
        with self.assertRaises(ValueError):
            measure.mean_between(t, [1.0, float("inf"), 1.0, 1.0], 0.0, 3.0)


class BoxTcTest(unittest.TestCase):
    temps = [-20, -10, 0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 85]
    expected = 2e-6 * 58 ** 2 / (0.6 * 105) * 1e6

    def bow(self, temp):
        return 0.6 - 2e-6 * (temp - 27) ** 2

    def test_parabola(self):
        volts = [self.bow(temp) for temp in self.temps]
        self.assertAlmostEqual(measure.box_tc_ppm(self.temps, volts), self.expected, delta=1e-6)

    def test_worst_points_first_and_last(self):
        pairs = [(temp, self.bow(temp)) for temp in self.temps]
        lowest = min(pairs, key=lambda pair: pair[1])
        highest = max(pairs, key=lambda pair: pair[1])
        rest = [pair for pair in pairs if pair not in (lowest, highest)]
        for order in ([lowest, *rest, highest], [highest, *rest, lowest], pairs[::-1]):
            temps, volts = zip(*order)
            self.assertAlmostEqual(measure.box_tc_ppm(temps, volts), self.expected, delta=1e-6)

    def test_mean_as_nominal_without_27(self):
        temps = [-20, 0, 40, 85]
        volts = [0.601, 0.600, 0.602, 0.597]
        expected = 0.005 / (0.6 * 105) * 1e6
        self.assertAlmostEqual(measure.box_tc_ppm(temps, volts), expected, delta=1e-6)
        self.assertAlmostEqual(measure.box_tc_ppm(temps, volts, nominal=0.5), 0.005 / (0.5 * 105) * 1e6, delta=1e-6)

    def test_refusals(self):
        for temps, volts in (([0, 50], [0.6, 0.6]), ([0, 27, 50], [0.6, 0.6]), ([0, 27, 27], [0.6, 0.6, 0.6]),
                             ([0, 27, 50], [0.6, float("nan"), 0.6]), ([0, 27, float("inf")], [0.6, 0.6, 0.6])):
            with self.subTest(temps=temps, volts=volts), self.assertRaises(ValueError):
                measure.box_tc_ppm(temps, volts)


class PhaseMarginTest(unittest.TestCase):
    def test_single_pole(self):
        freqs, gain = loop_sweep(poles(1000, 1e3))
        unity, margin = measure.phase_margin(freqs, gain)
        self.assertAlmostEqual(unity, 1e3 * math.sqrt(1000 ** 2 - 1), delta=0.005 * 1e6)
        self.assertAlmostEqual(margin, 90.057, delta=0.05)

    def test_two_poles_closed_form(self):
        dc, p1, p2 = 1000.0, 100.0, 1e5
        quadratic_b = 1 / p1 ** 2 + 1 / p2 ** 2
        quadratic_a = 1 / (p1 * p2) ** 2
        u = (-quadratic_b + math.sqrt(quadratic_b ** 2 - 4 * quadratic_a * (1 - dc ** 2))) / (2 * quadratic_a)
        unity_exact = math.sqrt(u)
        margin_exact = 180 - math.degrees(math.atan(unity_exact / p1) + math.atan(unity_exact / p2))
        self.assertAlmostEqual(margin_exact, 51.90, delta=0.01)

        freqs, gain = loop_sweep(poles(dc, p1, p2))
        unity, margin = measure.phase_margin(freqs, gain)
        self.assertAlmostEqual(unity, unity_exact, delta=0.01 * unity_exact)
        self.assertAlmostEqual(margin, margin_exact, delta=0.05)

    def test_three_poles_negative(self):
        freqs, gain = loop_sweep(poles(1000, 1e3, 1e4, 1e4))
        unity, margin = measure.phase_margin(freqs, gain)
        unity_exact, margin_exact = exact_margin(1000, 1e3, 1e4, 1e4)
        self.assertLess(margin_exact, -30)
        self.assertAlmostEqual(unity, unity_exact, delta=0.01 * unity_exact)
        self.assertAlmostEqual(margin, margin_exact, delta=0.1)

    def test_complex_points(self):
        freqs, _ = loop_sweep(poles(1000, 1e3))
        unity, margin = measure.phase_margin(freqs, [poles(1000, 1e3)(f) for f in freqs])
        self.assertAlmostEqual(margin, 90.057, delta=0.05)

    def test_refusals(self):
        freqs, gain = loop_sweep(poles(1000, 1e3))
        inverted = [(-re, -im) for re, im in gain]
        low_start = [(re * 1e-4, im * 1e-4) for re, im in gain]
        _, rising = loop_sweep(lambda f: 0.5 * complex(1, f / 10) / (complex(1, f / 1e4) * complex(1, f / 1e5)))
        flat = [(10.0, 0.0)] * len(freqs)
        with_nan = [*gain[:5], (float("nan"), 0.0), *gain[6:]]
        for name, f, g in (("inverted", freqs, inverted), ("starts below 1", freqs, low_start),
                           ("rises through 1 first", freqs, rising),
                           ("never crosses", freqs, flat), ("nan", freqs, with_nan),
                           ("lengths", freqs[:-1], gain), ("order", freqs[::-1], gain),
                           ("triples", freqs, [(re, im, 0.0) for re, im in gain])):
            with self.subTest(name), self.assertRaises(ValueError):
                measure.phase_margin(f, g)


class CommandLineTest(unittest.TestCase):
    def test_settle(self):
        for run in (run_cli, run_script):
            with self.subTest(run=run.__name__):
                code, out, err = run("settle", CASES / "settle_ring.txt", "--start", "1e-6", "--tol", "1e-3",
                                     "--band", "0.3", "0.9")
                self.assertEqual(code, 0, err)
                self.assertEqual(figures(out), {"settle_us": 2.75, "vref_mv": 600.0})

    def test_tc(self):
        code, out, err = run_cli("tc", CASES / "tc_bow.txt")
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures(out)["tc_ppm"], BoxTcTest.expected, delta=1e-5)

    def test_pm(self):
        code, out, err = run_cli("pm", CASES / "pm_one_pole.txt")
        self.assertEqual(code, 0, err)
        found = figures(out)
        self.assertAlmostEqual(found["pm_deg"], 90.057, delta=0.05)
        self.assertAlmostEqual(found["unity_hz"], 1e6, delta=0.005 * 1e6)

    def test_failures_print_no_figure(self):
        settle = ("--start", "1e-6", "--band", "0.3", "0.9")
        cases = [
            ("settle", CASES / "settle_dead.txt", *settle),
            ("settle", CASES / "settle_ramping.txt", *settle),
            ("settle", CASES / "settle_truncated.txt", *settle),
            ("settle", CASES / "settle_nan.txt", *settle),
            ("settle", CASES / "nokit.txt", *settle),
            ("settle", CASES / "settle_ring.txt", "--start", "x", "--band", "0.3", "0.9"),
            ("settle", CASES / "settle_ring.txt", "--start", "nan", "--band", "0.3", "0.9"),
            ("settle", CASES / "settle_ring.txt", "--start", "1e-6"),
            ("tc", CASES / "settle_nan.txt"),
            ("tc", CASES / "nokit.txt"),
            ("pm", CASES / "pm_low_gain.txt"),
            ("pm", CASES / "settle_ring.txt"),
            ("pm",),
            ("nokit", CASES / "tc_bow.txt"),
        ]
        for args in cases:
            with self.subTest(args=[str(arg) for arg in args]):
                code, out, err = run_cli(*args)
                self.assertNotEqual(code, 0)
                self.assertIsNone(FIGURE.search(out))
                self.assertIsNone(FIGURE.search(err))
        code, out, err = run_script("settle", CASES / "settle_dead.txt", *settle)
        self.assertNotEqual(code, 0)
        self.assertIsNone(FIGURE.search(out + err))


if __name__ == "__main__":
    unittest.main()
