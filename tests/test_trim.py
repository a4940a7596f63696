import io
import math
import subprocess
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import trim  # noqa: E402

TRIM = ROOT / "model" / "trim.py"

DESIGN = {
    "r_fixed": 106.3e3,
    "r_unit": 700.0,
    "r3_over_r1": 446 / 810,
    "a_nom": 0.367,
    "b_nom": 0.233,
    "sigma_a": 0.003,
    "sigma_b": 0.010,
    "target": 0.600,
    "window": 0.0018,
}
VT_27 = 1.380649e-23 * 300.15 / 1.602176634e-19


def ratio(code):
    return (DESIGN["r_fixed"] + 31 * DESIGN["r_unit"]) / (DESIGN["r_fixed"] + (63 - code) * DESIGN["r_unit"])


def true_vref(a, b, g):
    return a + b * g + DESIGN["r3_over_r1"] * VT_27 * math.log(g)


def brute_code(a, b):
    return min(range(64), key=lambda code: (abs(true_vref(a, b, ratio(code)) - DESIGN["target"]), code))


def ratio_for_target(a, b):
    low, high = 0.5, 2.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if true_vref(a, b, middle) < DESIGN["target"]:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def overrides():
    return [item for name, value in DESIGN.items() for item in ("--set", f"{name}={value!r}")]


def run_cli(*args):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        try:
            code = trim.main([*args, *overrides()])
        except SystemExit as stop:
            code = stop.code
    return code, out.getvalue(), err.getvalue()


def run_script(*args):
    # -S skips site imports, which dominate the start-up time here
    result = subprocess.run([sys.executable, "-S", str(TRIM), *args, *overrides()],
                            capture_output=True, text=True, timeout=30)
    return result.returncode, result.stdout, result.stderr


class LawTest(unittest.TestCase):
    def setUp(self):
        self.design = trim.make_design(**DESIGN)
        self.nominal = trim.law_for(self.design, DESIGN["a_nom"], DESIGN["b_nom"])

    def test_mid_code_is_a_plus_b(self):
        self.assertAlmostEqual(trim.predict(self.nominal, 32), 0.600, delta=1e-12)

    def test_end_codes_by_hand(self):
        g_top = 128.0e3 / 106.3e3
        expected = 0.367 + 0.233 * g_top + (446 / 810) * VT_27 * math.log(g_top)
        self.assertAlmostEqual(trim.predict(self.nominal, 63), expected, delta=1e-12)
        self.assertAlmostEqual(trim.predict(self.nominal, 63), 0.65021, delta=2e-5)
        self.assertAlmostEqual(trim.predict(self.nominal, 0), 0.56300, delta=2e-5)

    def test_code_out_of_range(self):
        for code in (-1, 64, 3.0, True):
            with self.assertRaises(ValueError):
                trim.predict(self.nominal, code)

    def test_design_overrides(self):
        self.assertEqual(trim.make_design(b_nom=0.241).b_nom, 0.241)
        with self.assertRaises(ValueError):
            trim.make_design(nokit=1.0)
        with self.assertRaises(ValueError):
            trim.make_design(r_unit=float("nan"))
        with self.assertRaises(ValueError):
            trim.make_design(sigma_a=0.0, sigma_b=0.0)


class KnownCodeTest(unittest.TestCase):
    def setUp(self):
        self.design = trim.make_design(**DESIGN)

    def check_ptat_error(self, error):
        a_true, b_true = DESIGN["a_nom"], DESIGN["b_nom"] + error
        v_mid = true_vref(a_true, b_true, 1.0)
        code = trim.compute_code(self.design, v_mid)
        self.assertEqual(code, brute_code(a_true, b_true))
        self.assertLessEqual(abs(true_vref(a_true, b_true, ratio(code)) - DESIGN["target"]), DESIGN["window"])
        return code

    def test_ptat_error_20mv(self):
        self.assertEqual(self.check_ptat_error(+0.020), 17)

    def test_low_end_of_reach(self):
        self.assertEqual(self.check_ptat_error(-0.030), 54)

    def test_high_end_of_reach(self):
        self.assertEqual(self.check_ptat_error(+0.045), 0)

    def test_attribution_in_proportion_to_variance(self):
        a, b = trim.attribute(self.design, 0.6109)
        self.assertAlmostEqual(a, 0.367 + 0.0109 * 9 / 109, delta=1e-12)
        self.assertAlmostEqual(b, 0.233 + 0.0109 * 100 / 109, delta=1e-12)

    def test_clamped_beyond_reach(self):
        self.assertEqual(trim.compute_code(self.design, 0.700), 0)
        self.assertEqual(trim.compute_code(self.design, 0.500), 63)

    def test_exact_tie_takes_lower_code(self):
        nominal = trim.law_for(self.design, DESIGN["a_nom"], DESIGN["b_nom"])
        for code in range(63):
            low, high = trim.predict(nominal, code), trim.predict(nominal, code + 1)
            target = 0.5 * (low + high)
            if abs(low - target) == abs(high - target):
                break
        else:
            self.fail("no exact tie between neighbouring codes")
        tied = trim.make_design(**{**DESIGN, "target": target})
        self.assertEqual(trim.compute_code(tied, DESIGN["a_nom"] + DESIGN["b_nom"]), code)

    def test_verify_window(self):
        self.assertTrue(trim.verify(self.design, 0.6018))
        self.assertTrue(trim.verify(self.design, 0.5982))
        self.assertFalse(trim.verify(self.design, 0.60181))
        self.assertFalse(trim.verify(self.design, 0.59819))
        with self.assertRaises(ValueError):
            trim.verify(self.design, float("nan"))


class UnequalReadingsTest(unittest.TestCase):
    def test_both_orders(self):
        design = trim.make_design(**DESIGN)
        forward = [trim.compute_code(design, v) for v in (0.590, 0.615)]
        backward = [trim.compute_code(design, v) for v in (0.615, 0.590)]
        self.assertGreater(forward[0], 32)
        self.assertLess(forward[1], 32)
        self.assertEqual(backward, forward[::-1])


class AttributionResidueTest(unittest.TestCase):
    def test_all_in_a_leaves_larger_residue(self):
        error = 0.020
        a_true, b_true = DESIGN["a_nom"], DESIGN["b_nom"] + error
        v_mid = true_vref(a_true, b_true, 1.0)

        proportional = trim.make_design(**DESIGN)
        all_in_a = trim.make_design(**{**DESIGN, "sigma_b": 0.0})

        # continuous ratio, free of code steps
        residues = {}
        for name, design in (("proportional", proportional), ("all_in_a", all_in_a)):
            a_est, b_est = trim.attribute(design, v_mid)
            g = ratio_for_target(a_est, b_est)
            residues[name] = true_vref(a_true, b_true, g) - DESIGN["target"]
        self.assertAlmostEqual(residues["all_in_a"], -error ** 2 / DESIGN["b_nom"], delta=0.2e-3)
        self.assertLess(abs(residues["proportional"]), 0.3e-3)
        self.assertGreater(abs(residues["all_in_a"]), 4 * abs(residues["proportional"]))

        # whole codes
        code_proportional = trim.compute_code(proportional, v_mid)
        code_all_in_a = trim.compute_code(all_in_a, v_mid)
        miss_proportional = abs(true_vref(a_true, b_true, ratio(code_proportional)) - DESIGN["target"])
        miss_all_in_a = abs(true_vref(a_true, b_true, ratio(code_all_in_a)) - DESIGN["target"])
        self.assertGreater(miss_all_in_a, miss_proportional)


class ReadingTest(unittest.TestCase):
    def test_known_reading(self):
        text = "Circuit: cockcrowref trim\n\nvref_mv = 6.0123e+02\n"
        self.assertAlmostEqual(trim.read_reading(text, "vref_mv", "mV"), 0.60123, delta=1e-12)
        self.assertAlmostEqual(trim.read_reading("vref = 0.6012\n", "vref"), 0.6012, delta=1e-12)

    def test_repeated_equal_value(self):
        text = "vref_mv = 601.23\nVREF_MV = 6.0123e+02\n"
        self.assertAlmostEqual(trim.read_reading(text, "vref_mv", "mV"), 0.60123, delta=1e-12)

    def test_garbled_readings(self):
        for text in ("vref_mv = 6.0x2e2", "vref_mv = nan", "vref_mv = inf", "", "vdd_mv = 1800",
                     "vref_mv = 601.2\nvref_mv = 601.3", "vref_mv =", "vref_mv = 601.2 mV"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                trim.read_reading(text, "vref_mv", "mV")

    def test_unknown_unit(self):
        with self.assertRaises(ValueError):
            trim.read_reading("vref_mv = 601.2", "vref_mv", "uV")


class CommandLineTest(unittest.TestCase):
    def test_code(self):
        expected = trim.compute_code(trim.make_design(**DESIGN), 0.620)
        for run in (run_cli, run_script):
            with self.subTest(run=run.__name__):
                code, out, err = run("code", "620")
                self.assertEqual(code, 0, err)
                self.assertEqual(out.strip(), f"code = {expected}")

    def test_verify(self):
        self.assertEqual(run_cli("verify", "600.9")[0], 0)
        self.assertEqual(run_cli("verify", "602.1")[0], 1)
        self.assertEqual(run_cli("verify", "597.9")[0], 1)
        self.assertEqual(run_script("verify", "602.1")[0], 1)

    def test_garbled_arguments(self):
        for args in (("code", "6.0x2e2"), ("code", "nan"), ("code",), ("verify", "inf"), ("verify",),
                     ("nokit", "600"), ("code", "600", "--set", "nokit=1"), ("code", "600", "--set", "b_nom")):
            with self.subTest(args=args):
                code, out, err = run_cli(*args)
                self.assertEqual(code, 2)
                self.assertNotIn("code =", out)
                self.assertIn("error", err)
        self.assertEqual(run_script("code", "6.0x2e2")[0], 2)


if __name__ == "__main__":
    unittest.main()
