import json
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import magic_drc  # noqa: E402

CASES = ROOT / "tests/cases/magic_drc"
TOP = "cockcrowref_core"


def report(name):
    return (CASES / f"{name}.log").read_text()


def placement():
    data = json.loads((CASES / "instances.json").read_text())
    return [(cell, tuple(box)) for cell, box in data["instances"]], tuple(data["bounds"])


# REPORT PARSING

class ParseTest(unittest.TestCase):
    def test_known_report(self):
        name, bounds, errors = magic_drc.parse(report("known"))
        self.assertEqual(name, TOP)
        self.assertEqual(bounds, (-0.13, -370.0, 122.8, -0.7))
        rules = [magic_drc.rule_key(rule) for rule, _ in errors]
        self.assertEqual(rules.count("LU.d, LU.d1"), 3)
        self.assertEqual(rules.count("MIM.e"), 1)
        self.assertEqual(errors[1][1], (2.0, -132.01, 2.5, -126.3))
        self.assertEqual(errors[3], ("MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)",
                                     (85.99, -170.33, 103.29, -169.81)))

    def test_garbled_box_fails(self):
        with self.assertRaisesRegex(magic_drc.ReportError, "cannot be read"):
            magic_drc.parse(report("garbled"))

    def test_cut_short_fails(self):
        with self.assertRaisesRegex(magic_drc.ReportError, "MAGIC_DRC_END"):
            magic_drc.parse(report("cut_short"))

    def test_boxes_without_count_fails(self):
        with self.assertRaisesRegex(magic_drc.ReportError, "counts 0 errors but lists 4"):
            magic_drc.parse(report("miscounted"))

    def test_count_without_boxes_fails(self):
        with self.assertRaisesRegex(magic_drc.ReportError, "counts 4 errors but lists 0"):
            magic_drc.parse(report("unlisted"))

    def test_no_result_fails(self):
        with self.assertRaisesRegex(magic_drc.ReportError, "MAGIC_DRC_BEGIN"):
            magic_drc.parse(report("no_result"))

    def test_empty_output_fails(self):
        with self.assertRaisesRegex(magic_drc.ReportError, "MAGIC_DRC_CELL"):
            magic_drc.parse("")

    def test_rule_key(self):
        self.assertEqual(magic_drc.rule_key("Extension of tie diffusion (LU.d, LU.d1)"), "LU.d, LU.d1")
        self.assertEqual(magic_drc.rule_key("no name given"), "no name given")


# CONTAINMENT

class ContainmentTest(unittest.TestCase):
    def test_known_report_passes(self):
        instances, bounds = placement()
        lines, passed, counts = magic_drc.check(TOP, report("known"), instances, bounds)
        self.assertTrue(passed)
        self.assertEqual(counts, {("LU.d, LU.d1", "npn13G2"): 3, ("MIM.e", "cmim_w17p3_l17p3"): 1})
        self.assertEqual(lines[0], f"{TOP}: 4 error boxes, 0 outside the kit cells")

    def test_box_across_an_instance_edge_fails(self):
        instances, bounds = placement()
        lines, passed, counts = magic_drc.check(TOP, report("outside"), instances, bounds)
        self.assertFalse(passed)
        self.assertEqual(counts[("LU.d, LU.d1", "no kit cell")], 1)
        self.assertEqual(counts[("LU.d, LU.d1", "npn13G2")], 2)
        self.assertTrue(any("OUTSIDE" in line and "15.000" in line for line in lines))

    def test_no_kit_cell_fails(self):
        _, bounds = placement()
        _, passed, counts = magic_drc.check(TOP, report("known"), [], bounds)
        self.assertFalse(passed)
        self.assertEqual(sum(counts.values()), 4)

    def test_other_cell_loaded_fails(self):
        instances, bounds = placement()
        with self.assertRaisesRegex(magic_drc.ReportError, "not cockcrowref_amp"):
            magic_drc.check("cockcrowref_amp", report("known"), instances, bounds)

    def test_other_outline_fails(self):
        instances, _ = placement()
        with self.assertRaisesRegex(magic_drc.ReportError, "GDS holds"):
            magic_drc.check(TOP, report("known"), instances, (0.0, -200.0, 122.8, 0.0))

    def test_inside(self):
        outer = (0.0, 0.0, 10.0, 5.0)
        self.assertTrue(magic_drc.inside((0.0, 0.0, 10.0, 5.0), outer))
        self.assertTrue(magic_drc.inside((1.0, 1.0, 2.0, 2.0), outer))
        self.assertFalse(magic_drc.inside((9.0, 1.0, 10.1, 2.0), outer))
        self.assertFalse(magic_drc.inside((-0.1, 1.0, 2.0, 2.0), outer))

    def test_place(self):
        box = (0.0, 0.0, 2.0, 1.0)
        self.assertEqual(magic_drc.place(box, (10.0, 20.0), 0.0, 1.0, False), (10.0, 20.0, 12.0, 21.0))
        self.assertEqual(magic_drc.place(box, (10.0, 20.0), math.pi / 2, 1.0, False), (9.0, 20.0, 10.0, 22.0))
        self.assertEqual(magic_drc.place(box, (10.0, 20.0), 0.0, 1.0, True), (10.0, 19.0, 12.0, 20.0))
        self.assertEqual(magic_drc.place(box, (0.0, 0.0), 0.0, 2.0, False), (0.0, 0.0, 4.0, 2.0))


# RUNNING MAGIC

class RunTest(unittest.TestCase):
    def test_missing_magic_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PATH": folder}):
            with self.assertRaisesRegex(magic_drc.ReportError, "not installed"):
                magic_drc.run_magic(Path(folder) / "nokit.gds", TOP, Path(folder))

    def test_failing_magic_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            fake = Path(folder) / "magic"
            fake.write_text("#!/bin/sh\necho 'Magic 8.3'\nexit 3\n")
            fake.chmod(0o755)
            with mock.patch.dict(os.environ, {"PATH": folder}):
                with self.assertRaisesRegex(magic_drc.ReportError, "exited with 3"):
                    magic_drc.run_magic(Path(folder) / "nokit.gds", TOP, Path(folder))

    def test_silent_magic_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            fake = Path(folder) / "magic"
            fake.write_text("#!/bin/sh\necho 'Magic 8.3'\n")
            fake.chmod(0o755)
            with mock.patch.dict(os.environ, {"PATH": folder}):
                text = magic_drc.run_magic(Path(folder) / "nokit.gds", TOP, Path(folder))
            with self.assertRaises(magic_drc.ReportError):
                magic_drc.check(TOP, text, [], (0.0, 0.0, 1.0, 1.0))


if __name__ == "__main__":
    unittest.main()
