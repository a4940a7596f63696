import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import limiter  # noqa: E402

EXTRACTED = (ROOT / "tests" / "cases" / "limiter" / "extracted.spice").read_text()
LIMITER = "X4 AO AO MIRG VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0"


class PathTest(unittest.TestCase):
    def test_extracted_enable(self):
        self.assertEqual(limiter.limiter_path(EXTRACTED), "xdut.xenable.x4")

    def test_schematic_enable(self):
        text = (ROOT / "ip" / "cockcrowref_enable.spice").read_text()
        self.assertEqual(limiter.limiter_path(text), "xdut.xenable.xmaw")

    # a diode on AO to MIRG of another size, or with its drain and source the other way, is not the limiter
    def test_other_devices_refused(self):
        for other in ("w=4u l=2u", "w=2u l=2u", "w=4u l=4u"):
            with self.subTest(size=other):
                text = EXTRACTED.replace(LIMITER, f"X4 AO AO MIRG VSS sg13_hv_nmos {other}")
                if other == "w=4u l=2u":
                    self.assertEqual(limiter.limiter_path(text), "xdut.xenable.x4")
                else:
                    with self.assertRaises(ValueError):
                        limiter.limiter_path(text)
        with self.assertRaises(ValueError):
            limiter.limiter_path(EXTRACTED.replace(LIMITER, LIMITER.replace("AO AO MIRG", "MIRG AO AO")))

    def test_two_or_none_refused(self):
        with self.assertRaisesRegex(ValueError, "2 devices"):
            limiter.limiter_path(EXTRACTED.replace(LIMITER, LIMITER + "\n" + LIMITER.replace("X4", "X6")))
        with self.assertRaisesRegex(ValueError, "0 devices"):
            limiter.limiter_path(EXTRACTED.replace(LIMITER, ""))

    def test_missing_block_or_garbled_netlist_refused(self):
        with self.assertRaisesRegex(ValueError, "no cockcrowref_enable"):
            limiter.limiter_path(EXTRACTED.replace("cockcrowref_enable", "cockcrowref_other"))
        with self.assertRaises(ValueError):
            limiter.limiter_path(EXTRACTED.replace(".ends cockcrowref_enable\n", ""))
        with self.assertRaises(ValueError):
            limiter.limiter_path(EXTRACTED.replace("C1 MIRG VSS 2.5f", "V1 MIRG VSS 2.5"))


class FiguresTest(unittest.TestCase):
    LOG = "\n".join(["Circuit: limiter", "limiter_m20_na = 1.678270e-01", "limiter_85_na = 9.696620e-03",
                     "share_m20_uv = 2.441990e+01", "share_85_uv = 1.417980e+00", ""])

    def test_known_log(self):
        found = dict(limiter.figures(self.LOG))
        self.assertAlmostEqual(found["limiter_m20_na"], 0.167827)
        self.assertAlmostEqual(found["limiter_85_na"], 0.00969662)
        self.assertAlmostEqual(found["share_m20_uv"], 24.4199)
        self.assertAlmostEqual(found["share_85_uv"], 1.41798)

    def test_missing_or_off_refused(self):
        with self.assertRaisesRegex(RuntimeError, "share_85_uv"):
            limiter.figures(self.LOG.replace("share_85_uv = 1.417980e+00", ""))
        with self.assertRaises(RuntimeError):
            limiter.figures("operating point is off: vref 0.001 V at -20 C, 0.001 V at 85 C\n")
        with self.assertRaises(ValueError):
            limiter.figures(self.LOG.replace("1.678270e-01", "1.67x"))


if __name__ == "__main__":
    unittest.main()
