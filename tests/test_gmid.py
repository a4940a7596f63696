import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gmid  # noqa: E402

CASES = ROOT / "tests" / "cases" / "gmid"

# EKV CURVE
SLOPE = 1.3
THERMAL = 0.026
THRESHOLD = 0.5
SPECIFIC = 1.0  # A/m


def charge(vgs):
    return math.log1p(math.exp((vgs - THRESHOLD) / (2 * SLOPE * THERMAL)))


def ekv_point(q):
    gm_id = (1 - math.exp(-q)) / (SLOPE * THERMAL * q)
    vgs = THRESHOLD + 2 * SLOPE * THERMAL * math.log(math.expm1(q))
    return gm_id, SPECIFIC * q * q, vgs, 0.05 * (1 + q)


def ekv_table(sign):
    width = gmid.WIDTH * 1e-6
    rows = []
    for step in range(361):
        vgs = step * 0.005
        q = charge(vgs)
        current = SPECIFIC * width * q * q
        rows.append({
            "length_um": 1.0,
            "vgs_v": sign * vgs,
            "id_a": current,
            "gm_s": current * (1 - math.exp(-q)) / (SLOPE * THERMAL * q),
            "gds_s": current * 0.05 * (1 + q),
            "gm_id_per_v": (1 - math.exp(-q)) / (SLOPE * THERMAL * q),
            "id_w_a_per_m": current / width,
            "cgg_f": 1e-14,
        })
    return rows


def sweep_text(corner, device, bad=None):
    sign = -1 if device == "pmos" else 1
    count = len(gmid.LENGTHS[device])
    lines = ["v-sweep " + " ".join(f"v{index}" for index in range(count * len(gmid.OP_VALUES)))]
    for step in range(gmid.points(corner)):
        vgs = sign * step * gmid.STEP_MV / 1000
        values = [1e-6 + step * 1e-8, 2e-5, 1e-7, 1e-14, 1e-15, 1e-15] * count
        lines.append(" ".join(f"{value:.8e}" for value in [vgs] + values))
    if bad is not None:
        lines[5] = lines[5].rsplit(" ", 1)[0] + " " + bad
    return "\n".join(lines) + "\n"


class Lookup(unittest.TestCase):
    def round_trip(self, rows):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.csv"
            gmid.write_table(path, rows)
            return gmid.read_table(path)

    def check_ekv(self, sign):
        table = self.round_trip(ekv_table(sign))
        for q in (0.5, 1.0, 3.0, 6.0):
            gm_id, id_w, vgs, gds_id = ekv_point(q)
            point = gmid.lookup(table, 1.0, gm_id)
            self.assertAlmostEqual(point["id_w_a_per_m"] / id_w, 1.0, delta=0.01)
            self.assertAlmostEqual(point["vgs_v"], sign * vgs, delta=0.001)
            self.assertAlmostEqual(point["gds_id_per_v"] / gds_id, 1.0, delta=0.01)

    def test_ekv_nmos(self):
        self.check_ekv(1)

    def test_ekv_pmos_keeps_negative_gate(self):
        self.check_ekv(-1)

    def test_strong_side_and_length_in_both_orders(self):
        table = gmid.read_table(CASES / "two_lengths.csv")
        for rows in (table, table[::-1]):
            first = gmid.lookup(rows, 1, 20)
            self.assertAlmostEqual(first["vgs_v"], 0.4, delta=1e-9)
            self.assertAlmostEqual(first["id_w_a_per_m"], 0.1, delta=1e-9)

            middle = gmid.lookup(rows, 1, 15)
            self.assertAlmostEqual(middle["vgs_v"], 0.45, delta=1e-9)
            self.assertAlmostEqual(middle["id_w_a_per_m"], 0.3, delta=1e-9)
            self.assertAlmostEqual(middle["gds_id_per_v"], 0.075, delta=1e-9)

            second = gmid.lookup(rows, 2, 20)
            self.assertAlmostEqual(second["vgs_v"], 0.42, delta=1e-9)
            self.assertAlmostEqual(second["id_w_a_per_m"], 0.062, delta=1e-9)

            lower = gmid.lookup(rows, 2, 11)
            self.assertAlmostEqual(lower["vgs_v"], 0.6, delta=1e-9)
            self.assertAlmostEqual(lower["gds_id_per_v"], 0.015, delta=1e-9)

    def test_refusals(self):
        table = gmid.read_table(CASES / "two_lengths.csv")
        for length, gm_id in ((1, 28.5), (2, 26.5), (1, 9), (1.5, 15), (4, 15)):
            with self.assertRaises(ValueError):
                gmid.lookup(table, length, gm_id)

    def test_bad_files(self):
        for name in ("absent.csv", "garbled.csv", "missing_value.csv"):
            with self.assertRaises(ValueError):
                gmid.read_table(CASES / name)


class Sweep(unittest.TestCase):
    def test_parse_and_sign(self):
        rows = gmid.parse_sweep(sweep_text("slow_cold", "pmos"), "slow_cold", "pmos")
        self.assertEqual(len(rows), gmid.points("slow_cold") * 6)
        self.assertEqual(rows[-1]["vgs_v"], -1.62)
        self.assertAlmostEqual(rows[0]["gm_id_per_v"], 20.0, delta=1e-9)
        self.assertAlmostEqual(rows[0]["id_w_a_per_m"], 0.1, delta=1e-12)
        self.assertAlmostEqual(rows[0]["cgg_f"], 1.2e-14, delta=1e-20)

    def test_bad_sweeps(self):
        text = sweep_text("tt", "nmos")
        cases = [
            text.rsplit("\n", 2)[0] + "\n",
            sweep_text("tt", "nmos", bad="nan"),
            sweep_text("tt", "nmos", bad=""),
            sweep_text("tt", "pmos"),
            text.replace("1.00000000e-06", "-1.00000000e-06"),
            "",
        ]
        for case in cases:
            with self.assertRaises(ValueError):
                gmid.parse_sweep(case, "tt", "nmos")

    def test_deck_corner_and_polarity(self):
        deck = gmid.deck("slow_cold", "pmos", "/opt/pdk")
        self.assertIn("cornerMOShv.lib mos_ss\n", deck)
        self.assertIn(".temp -20\n", deck)
        self.assertIn("VD d 0 -0.81\n", deck)
        self.assertIn("dc VG 0 -1.62 -0.005\n", deck)
        self.assertIn("l=0.4u ng=1 as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05", deck)
        self.assertIn("set num_threads=1\n", deck)


if __name__ == "__main__":
    unittest.main()
