import math
import random
import sys
import tempfile
import unittest
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model as bench  # noqa: E402
from model import blocks, mismatch, parameters, reference, startup  # noqa: E402
from tools import trim_yield  # noqa: E402

VT_27 = 1.380649e-23 * 300.15 / 1.602176634e-19
TEMPS = (-20.0, 27.0, 85.0)
UNITS = {"R1A": 15, "R1B": 25, "R2A": 15, "R2B": 25, "R0": 8, "R3": 23}
R_UNIT = 20e3


def ideal(offset=0.0, buffer_offset=0.0):
    """An ideal-diode core at every temperature: VBE1 = 0.6 V at 0.5 uA, n = 1 and Q2 eight times larger."""
    double = tuple(0.6 + reference.thermal_voltage(t) * math.log(2) for t in TEMPS)
    q2 = tuple(0.6 - reference.thermal_voltage(t) * math.log(8) for t in TEMPS)
    return reference.Parameters(temps=TEMPS, vbe1=(0.6,) * 3, vbe1_double=double, vbe2=q2, reference_current=0.5e-6,
                                r_unit=(R_UNIT,) * 3, r_trim_all=(63e3,) * 3, r_trim_none=(0.0,) * 3,
                                units=dict(UNITS), offsets=(offset,) * 3, buffer_offset=buffer_offset)


# VREF EQUATIONS

class ReferenceTest(unittest.TestCase):
    def test_ideal_core_by_hand(self):
        # with no offset both branches carry the same diode current, so VP = VT ln 8 = q1 R0
        p = ideal()
        r0 = 8 * R_UNIT + 31 * 1e3
        q1 = VT_27 * math.log(8) / r0
        va = 0.6 + VT_27 * math.log(q1 / 0.5e-6)
        expected = 23 * R_UNIT * (va / (40 * R_UNIT) + q1)
        point = reference.solve(p, 27.0, 32)
        self.assertAlmostEqual(point.q1, q1, delta=q1 * 1e-6)
        self.assertAlmostEqual(point.q2, q1, delta=q1 * 1e-6)
        self.assertAlmostEqual(point.vref, expected, delta=1e-7)

    def test_offset_by_hand(self):
        # B sits x = offset / k above A, so q2 = q1 - x / R and VT ln(q1 / q2) + x + VT ln 8 = q2 R0
        p = ideal()
        offset = 20e-3
        x = offset / (25 / 40)
        r, r0 = 40 * R_UNIT, 8 * R_UNIT + 31e3
        low, high = 1e-9, 5e-6
        for _ in range(200):
            q2 = math.sqrt(low * high)
            if VT_27 * math.log((q2 + x / r) / q2) + x + VT_27 * math.log(8) - q2 * r0 > 0:
                low = q2
            else:
                high = q2
        q1 = q2 + x / r
        expected = 23 * R_UNIT * ((0.6 + VT_27 * math.log(q1 / 0.5e-6)) / r + q1)
        self.assertAlmostEqual(reference.vref(p, 27.0, 32, reference.Errors(amp_offset=offset)), expected, delta=1e-6)
        self.assertGreater(expected, reference.vref(p, 27.0, 32) + 0.05)

    def test_vc_copy_scales_output(self):
        p = ideal(buffer_offset=0.0)
        base = reference.vref(p, 27.0, 32)
        self.assertAlmostEqual(reference.vref(p, 27.0, 32, reference.Errors(copy_c=0.01)), 1.01 * base, delta=1e-9)

    def test_area_error_is_ptat(self):
        # a larger Q2 array lowers its VBE by VT ln(1.1), as 10 % more emitters would
        p = ideal()
        moved = reference.Errors(area2=0.1)
        for temp in (-20.0, 27.0, 85.0):
            shifted = reference.Errors(dvbe2=-reference.thermal_voltage(temp) * math.log(1.1))
            self.assertAlmostEqual(reference.vref(p, temp, 32, moved), reference.vref(p, temp, 32, shifted), delta=1e-9)

    def test_buffer_offset_adds(self):
        self.assertAlmostEqual(reference.vref(ideal(buffer_offset=2e-3), 27.0, 32) - reference.vref(ideal(), 27.0, 32),
                               2e-3, delta=1e-12)

    def test_higher_code_raises_vref(self):
        p = ideal()
        values = [reference.vref(p, 27.0, code) for code in (0, 32, 63)]
        self.assertLess(values[0], values[1])
        self.assertLess(values[1], values[2])

    def test_trim_segments_are_binary(self):
        r = reference.resistances(ideal(), 27.0, 62, reference.Errors())
        self.assertAlmostEqual(r["R0"], 8 * R_UNIT + 1e3, delta=1e-6)
        r = reference.resistances(ideal(), 27.0, 31, reference.Errors())
        self.assertAlmostEqual(r["R0"], 8 * R_UNIT + 32e3, delta=1e-6)

    def test_bad_inputs_fail(self):
        p = ideal()
        with self.assertRaises(ValueError):
            reference.vref(p, 27.0, 64)
        with self.assertRaises(ValueError):
            reference.vref(p, 120.0, 32)
        with self.assertRaises(ValueError):
            reference.vref(p, 27.0, 32, reference.Errors(resistors={"R9": 0.01}))

    def test_unit_counts_from_schematic(self):
        self.assertEqual(reference.unit_counts(), UNITS)

    def test_unit_counts_refuse_a_fraction(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "core.spice"
            text = (ROOT / "ip" / "cockcrowref_core.spice").read_text().replace("l=636.8u", "l=640u")
            path.write_text(text)
            with self.assertRaises(ValueError):
                reference.unit_counts(path)

    def test_noise_adds_as_power(self):
        p = ideal()
        sources = reference.NoiseSources(amp_at_b=100e-9, copy=1e-13, buffer=30e-9)
        parts = reference.noise_contributions(p, sources, 27.0, 32)
        self.assertAlmostEqual(parts["buffer"], 30e-9)
        self.assertAlmostEqual(parts["R3 thermal"], math.sqrt(4 * 1.380649e-23 * 300.15 * 23 * R_UNIT), delta=1e-12)
        total = reference.noise_density(p, sources, 27.0, 32)
        self.assertAlmostEqual(total, math.sqrt(sum(value ** 2 for value in parts.values())), delta=1e-15)
        louder = reference.noise_density(p, replace(sources, amp_at_b=200e-9), 27.0, 32)
        self.assertGreater(louder, total)


# START-UP STAGES

class StartupTest(unittest.TestCase):
    def test_slew_by_hand(self):
        self.assertAlmostEqual(startup.slew_time(0.8, 1e-12, 4e-6), 0.2e-6, delta=1e-15)

    def test_release_by_hand(self):
        # SS falls from 1.8 V to 0.6 V in tau ln 3
        self.assertAlmostEqual(startup.release_time(1.5e-6, 1.8, 0.6), 1.647918e-6, delta=1e-12)
        self.assertGreater(startup.release_time(1.5e-6, 1.8, 0.4), startup.release_time(1.5e-6, 1.8, 0.6))

    def test_soft_rise_by_hand(self):
        # 5 pF on 5 uS is 1 us, so one time constant reaches 1 - 1/e of VC
        self.assertAlmostEqual(startup.soft_rise(1e-6, 0.6, 5e-12, 5e-6), 0.379272, delta=1e-6)
        self.assertAlmostEqual(startup.soft_rise(0.0, 0.6, 5e-12, 5e-6), 0.0, delta=1e-15)
        self.assertAlmostEqual(startup.soft_rise(2e-6, 0.6, 5e-12, 10e-6), 0.6 * (1 - math.exp(-4)), delta=1e-9)

    def test_follow_by_hand(self):
        # 5 pF on 50 uS is 0.1 us, and 100 mV to 1 mV takes ln 100 of it
        self.assertAlmostEqual(startup.follow_time(0.1, 5e-12, 50e-6), 0.460517e-6, delta=1e-12)
        self.assertEqual(startup.follow_time(0.5e-3, 5e-12, 50e-6), 0.0)

    def test_poles_at_45_degrees(self):
        natural, damping = startup.loop_poles(1e6, 45.0)
        self.assertAlmostEqual(natural, 2 * math.pi * 1e6, delta=1.0)
        self.assertAlmostEqual(damping, 0.5, delta=1e-9)

    def test_settle_by_hand(self):
        expected = math.log(0.6 / (1e-3 * math.sqrt(0.75))) / (0.5 * 2 * math.pi * 1e6)
        self.assertAlmostEqual(startup.settle_time(0.6, 1e6, 45.0), expected, delta=1e-12)

    def test_more_margin_settles_sooner_until_overdamped(self):
        times = [startup.settle_time(0.6, 1e6, margin) for margin in (40.0, 50.0, 60.0)]
        self.assertGreater(times[0], times[1])
        self.assertGreater(times[1], times[2])
        self.assertGreater(startup.settle_time(0.6, 1e6, 85.0), startup.settle_time(0.6, 1e6, 70.0))

    def test_settled_step_takes_no_time(self):
        self.assertEqual(startup.settle_time(0.5e-3, 1e6, 60.0), 0.0)

    def test_bad_inputs_fail(self):
        for arguments in ((0.8, 0.0, 4e-6), (0.8, 1e-12, -1e-6)):
            with self.assertRaises(ValueError):
                startup.slew_time(*arguments)
        with self.assertRaises(ValueError):
            startup.loop_poles(1e6, 90.0)
        for arguments in ((0.0, 1.8, 0.6), (1.5e-6, 1.8, 0.0), (1.5e-6, 1.8, 1.8), (1.5e-6, 1.8, -0.6)):
            with self.assertRaises(ValueError):
                startup.release_time(*arguments)
        for arguments in ((1e-6, 0.6, 0.0, 5e-6), (1e-6, 0.6, 5e-12, 0.0), (-1e-6, 0.6, 5e-12, 5e-6)):
            with self.assertRaises(ValueError):
                startup.soft_rise(*arguments)
        with self.assertRaises(ValueError):
            startup.follow_time(0.1, 5e-12, 0.0)

    def parameters(self, **changes):
        values = dict(tail_delay=10e-9, ao_op=0.8, ao_capacitance=1e-12, slew_current=4e-6, load_capacitance=5e-12,
                      soft_tau=1.5e-6, soft_gm=5e-6, full_gm=50e-6, release_v=0.6, supply=1.8, unity_hz=1e6,
                      margin_deg=45.0, burst=0.25, vref=0.6)
        values.update(changes)
        return startup.StartupParameters(**values)

    def test_stages_by_hand(self):
        # VREF follows from 0.21 us to the release at 1.647918 us, then the rest closes at 0.1 us a time constant
        p = self.parameters()
        stages = startup.stages(p)
        soft = 1.647918e-6 - 0.21e-6
        follow = 0.1e-6 * math.log(0.6 * math.exp(-soft / 1e-6) / 1e-3)
        self.assertAlmostEqual(stages["tail on"], 10e-9, delta=1e-18)
        self.assertAlmostEqual(stages["AO slew"], 0.2e-6, delta=1e-15)
        self.assertAlmostEqual(stages["soft start"], soft, delta=1e-12)
        self.assertAlmostEqual(stages["follow"], follow, delta=1e-12)
        self.assertAlmostEqual(follow, 0.495901e-6, delta=1e-12)
        self.assertEqual(stages["loop settling"], 0.0)
        self.assertAlmostEqual(startup.startup_time(p), 1.647918e-6 + follow, delta=1e-12)

    def test_slow_loop_outlasts_the_buffer(self):
        # a 50 kHz loop settles the burst after VREF has followed, and counts from the end of AO's slew
        p = self.parameters(unity_hz=50e3)
        settle = startup.settle_time(0.25, 50e3, 45.0)
        self.assertAlmostEqual(startup.startup_time(p), 0.21e-6 + settle, delta=1e-12)

    def test_release_before_the_slew_follows_from_zero(self):
        p = self.parameters(soft_tau=0.1e-6)
        stages = startup.stages(p)
        self.assertEqual(stages["soft start"], 0.0)
        self.assertAlmostEqual(stages["follow"], 0.1e-6 * math.log(600), delta=1e-12)


# DECK READINGS

class ReadingTest(unittest.TestCase):
    def test_known_values(self):
        log = "offset_mv = 22.76\nnoise\ngain_db = 4.9e1\n"
        self.assertEqual(blocks.read_values(log, ("offset_mv", "gain_db"), "deck"), {"offset_mv": 22.76, "gain_db": 49.0})

    def test_missing_twice_or_garbled_fail(self):
        for log in ("offset_mv = 1\n", "offset_mv = 1\ngain_db = 2\ngain_db = 2\n", "offset_mv = 1\ngain_db = nan\n",
                    "offset_mv = 1\ngain_db = 1.2.3\n", "offset_mv = 1\ngain_db = \n"):
            with self.assertRaises(ValueError):
                blocks.read_values(log, ("offset_mv", "gain_db"), "deck")

    def test_tags(self):
        self.assertEqual([blocks.tag(t) for t in (-20.0, 0.0, 85.0)], ["m20", "p0", "p85"])


# WORKING POINT FROM THE SWEEPS

def write_curves(folder, temp, ao, core_error, amp_input):
    with open(Path(folder) / f"core_{blocks.tag(temp)}.dat", "w") as handle:
        for level in ao:
            ta = 0.38
            handle.write(f"{level} {level} {level} {0.6 + level / 10} {level} {1.3 - level} {level} {ta} "
                         f"{level} {ta + core_error(level)}\n")
    with open(Path(folder) / f"amp_{blocks.tag(temp)}.dat", "w") as handle:
        for index in range(200):
            level = 0.3 + index * 0.005
            handle.write(f"{index} {level} {index} {amp_input(level)}\n")


class BalanceTest(unittest.TestCase):
    def test_known_crossing(self):
        # the core's tap difference falls with AO and the amplifier asks 20 mV at every level: AO = 0.8 V
        with tempfile.TemporaryDirectory() as folder:
            ao = [1.2 - 0.002 * index for index in range(400)]
            write_curves(folder, 27.0, ao, lambda level: 0.1 * (level - 0.6), lambda level: 0.02)
            point = parameters.balance(folder, 27.0)
            self.assertAlmostEqual(point["ao_op"], 0.8, delta=1e-6)
            self.assertAlmostEqual(point["offset"], 0.02, delta=1e-9)
            self.assertAlmostEqual(point["vc_op"], 0.68, delta=1e-6)

    def test_burst_at_the_lower_upper_limit(self):
        # VC = 0.6 + AO/10 and MIRG = 1.3 - AO, so AO stands 2 AO - 1.3 above MIRG and VC is 0.68 V at AO = 0.8 V
        with tempfile.TemporaryDirectory() as folder:
            ao = [1.2 - 0.002 * index for index in range(400)]
            write_curves(folder, 27.0, ao, lambda level: 0.1 * (level - 0.6), lambda level: 0.02)
            # the limiter turns on at AO = 0.9 V, below the amplifier's 1.1 V, and the other way round
            self.assertAlmostEqual(parameters.burst(folder, 27.0, 1.1, 0.5, 0.68), 0.01, delta=1e-6)
            self.assertAlmostEqual(parameters.burst(folder, 27.0, 0.95, 0.8, 0.68), 0.015, delta=1e-6)
            # a limiter that never turns on in the sweep leaves the amplifier's limit
            self.assertAlmostEqual(parameters.burst(folder, 27.0, 1.1, 1.5, 0.68), 0.03, delta=1e-6)

    def test_burst_outside_the_sweep_or_missing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            ao = [1.2 - 0.002 * index for index in range(400)]
            write_curves(folder, 27.0, ao, lambda level: 0.1 * (level - 0.6), lambda level: 0.02)
            with self.assertRaises(ValueError):
                parameters.burst(folder, 27.0, 0.1, 1.5, 0.68)
            with self.assertRaises(ValueError):
                parameters.burst(folder, 45.0, 1.1, 0.5, 0.68)

    def test_no_crossing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            ao = [1.2 - 0.002 * index for index in range(400)]
            write_curves(folder, 27.0, ao, lambda level: -0.05, lambda level: 0.02)
            with self.assertRaises(ValueError):
                parameters.balance(folder, 27.0)

    def test_missing_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises((OSError, ValueError)):
                parameters.balance(folder, 27.0)


# WHOLE-REFERENCE RECORD OF THE MODEL BENCH

def write_startup(folder, supply=1.8, final=0.6, tau=0.2e-6, stop=7e-6):
    with open(Path(folder) / "model_startup.dat", "w") as handle:
        steps = int(stop / 10e-9)
        for index in range(steps + 1):
            t = index * 10e-9
            on = t >= 1e-6
            after = t - 1e-6
            vref = final * (1 - math.exp(-after / tau)) if on else 0.0
            ao = 0.8 * min(1.0, after / 0.2e-6) if on else 0.0
            enb = 0.0 if on else supply
            en = supply if on else 0.0
            handle.write(f"{t} {vref} {t} {ao} {t} {enb} {t} {en}\n")


class WholeRecordTest(unittest.TestCase):
    def test_known_settle(self):
        with tempfile.TemporaryDirectory() as folder:
            write_startup(folder)
            figures = bench.transistor_startup(folder, 1.8, 1.0)
            self.assertAlmostEqual(figures["settle"], 0.2e-6 * math.log(600), delta=20e-9)
            self.assertAlmostEqual(figures["ao"], 0.2e-6, delta=20e-9)
            self.assertAlmostEqual(figures["vref"], 0.6, delta=1e-6)

    def test_slower_record_reads_longer(self):
        with tempfile.TemporaryDirectory() as folder:
            write_startup(folder, tau=0.4e-6)
            self.assertAlmostEqual(bench.transistor_startup(folder, 1.8, 1.0)["settle"], 0.4e-6 * math.log(600),
                                   delta=20e-9)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises((OSError, ValueError)):
                bench.transistor_startup(folder, 1.8, 1.0)

    def test_points(self):
        rows = [("code_32", 32, 27.0), ("mid_p27", 32, 27.0)]
        self.assertEqual(bench.read_points("point_code_32 = 0.6\npoint_mid_p27 = 0.61\n", rows),
                         {"code_32": 0.6, "mid_p27": 0.61})
        for log in ("point_code_32 = 0.6\n", "point_code_32 = 0.6\npoint_mid_p27 = 0.05\n",
                    "point_code_32 = 0.6\npoint_mid_p27 = nan\n"):
            with self.assertRaises(ValueError):
                bench.read_points(log, rows)

    def test_error_is_absolute_either_way(self):
        self.assertAlmostEqual(bench.error_pct(2.2e-6, 2.0e-6), bench.error_pct(1.8e-6, 2.0e-6), delta=1e-9)
        self.assertAlmostEqual(bench.error_pct(1.8e-6, 2.0e-6), 10.0, delta=1e-9)
        self.assertAlmostEqual(bench.error_pct(4.0e-6, 2.0e-6), 100.0, delta=1e-9)


# MISMATCH DRAWS AND THE YIELD RECORD

class MismatchTest(unittest.TestCase):
    def sigmas(self):
        return mismatch.Sigmas(area1=0.05, area2=0.02, resistors={name: 1e-3 for name in UNITS}, trim=(0.01,) * 6,
                               copy=2e-3, amp_offset=0.5e-3, buffer_offset=0.3e-3)

    def test_draw_is_repeatable_with_a_seed(self):
        first = mismatch.draw(self.sigmas(), random.Random(5))
        second = mismatch.draw(self.sigmas(), random.Random(5))
        self.assertEqual(first, second)

    def test_scaled_places_each_number(self):
        s = self.sigmas()
        numbers = [0.0] * mismatch.count(s)
        numbers[-2] = 2.0
        errors = mismatch.scaled(s, numbers)
        self.assertAlmostEqual(errors.amp_offset, 1e-3)
        self.assertEqual(errors.area1, 0.0)

    def test_device_size(self):
        self.assertEqual(mismatch.device_size("amp", "XM2"), (520e-6, 0.7e-6))
        with self.assertRaises(ValueError):
            mismatch.device_size("amp", "XM9")

    def test_limits_rows(self):
        (low, high), tc_max = trim_yield.rows()
        self.assertAlmostEqual(low, 0.5982)
        self.assertAlmostEqual(high, 0.6018)
        self.assertEqual(tc_max, 80)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "limits.toml"
            path.write_text('[[spec]]\nname = "vref_trimmed"\nmin = 598.2\nmax = 601.8\n')
            with self.assertRaises(ValueError):
                trim_yield.rows(path)

    def test_quantile_by_nearest_rank(self):
        values = sorted([7.0, 1.0, 3.0, 9.0, 5.0, 2.0, 8.0, 4.0, 10.0, 6.0])
        self.assertEqual(trim_yield.quantile(values, 0.5), 5.0)
        self.assertEqual(trim_yield.quantile(values, 0.95), 10.0)
        self.assertEqual(trim_yield.quantile(list(range(1, 101)), 0.95), 95)
        for share in (0.0, 1.5):
            with self.assertRaises(ValueError):
                trim_yield.quantile(values, share)
        with self.assertRaises(ValueError):
            trim_yield.quantile([], 0.5)

    def test_record_lists_each_failure(self):
        good = {"v_mid": 0.6, "code": 32, "v_trimmed": 0.6, "tc": 10.0, "output_ok": True, "tc_ok": True}
        bad = {"v_mid": 0.58, "code": 50, "v_trimmed": 0.603, "tc": 95.0, "output_ok": False, "tc_ok": False}
        results = {"tt": (self.sigmas(), [good, bad]), "fast_hot": (self.sigmas(), [bad, good])}
        text = trim_yield.record(results, 2, 7, ((0.5982, 0.6018), 80), 1.0)
        self.assertRegex(text, r"\ntt\s+2\s+50.0 %\s+50.0 %\s+50.0 %\s+580.0 to 600.0\s+95.0\n")
        self.assertRegex(text, r"tt\s+2\s+580.00\s+50\s+603.00\s+95.0\s+output, coefficient")
        self.assertRegex(text, r"fast_hot\s+1\s+580.00\s+50")
        self.assertIn("seed 7", text)

    def test_sample_on_ideal_core(self):
        p = ideal()
        corner = parameters.Corner(reference=p, noise=None, startup=None, figures={}, run=None)
        zero = replace(self.sigmas(), area1=0.0, area2=0.0, resistors={name: 0.0 for name in UNITS}, trim=(0.0,) * 6,
                       copy=0.0, amp_offset=0.0, buffer_offset=0.0)
        row = trim_yield.sample(corner, zero, random.Random(1), trim_yield.make_design(), ((0.0, 1.0), 1e6))
        self.assertTrue(row["output_ok"] and row["tc_ok"])
        self.assertEqual(row["v_mid"], reference.vref(p, 27.0, 32))


if __name__ == "__main__":
    unittest.main()
