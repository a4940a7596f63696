import io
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


def placement(name="instances"):
    data = json.loads((CASES / f"{name}.json").read_text())
    return [(cell, tuple(box)) for cell, box in data["instances"]], tuple(data["bounds"])


BARE_CELLS = {"cmim_w17p3_l17p3": (-0.6, -0.6, 17.9, 17.9), "npn13G2": (-3.35, -3.33, 3.35, 3.78)}
LU_D = "Extension of tie diffusion beyond tie contact < 6.0um (LU.d, LU.d1)"
MIM_E = "MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)"


def bare():
    return magic_drc.bare_counts(report("bare"), BARE_CELLS)


def fake_magic(folder, script):
    path = Path(folder) / "magic"
    path.write_text(script)
    path.chmod(0o755)


# REPORT PARSING

class ParseTest(unittest.TestCase):
    def test_known_report(self):
        name, bounds, errors = magic_drc.parse(report("known"))
        self.assertEqual(name, TOP + "_flat")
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
        lines, passed, rows = magic_drc.check(TOP, report("known"), instances, bounds, bare())
        self.assertTrue(passed)
        self.assertEqual(rows, {(LU_D, "npn13G2"): [3, 8, 0], (MIM_E, "cmim_w17p3_l17p3"): [1, 4, 0]})
        self.assertEqual(lines[0], f"{TOP}: PASS, 4 error boxes, 0 outside every kit cell, 0 beyond the bare counts")

    def test_box_across_an_instance_edge_fails(self):
        instances, bounds = placement()
        lines, passed, rows = magic_drc.check(TOP, report("outside"), instances, bounds, bare())
        self.assertFalse(passed)
        self.assertEqual(rows[LU_D, "no kit cell"], [1, 0, 1])
        self.assertEqual(rows[LU_D, "npn13G2"], [2, 8, 0])
        self.assertTrue(any("OUTSIDE" in line and "15.000" in line for line in lines))

    def test_no_kit_cell_fails(self):
        _, bounds = placement()
        lines, passed, rows = magic_drc.check(TOP, report("known"), [], bounds, bare())
        self.assertFalse(passed)
        self.assertEqual(sum(row[0] for row in rows.values()), 4)
        self.assertIn("4 outside every kit cell", lines[0])

    def test_other_cell_loaded_fails(self):
        instances, bounds = placement()
        with self.assertRaisesRegex(magic_drc.ReportError, "not cockcrowref_amp"):
            magic_drc.check("cockcrowref_amp", report("known"), instances, bounds, bare())

    def test_other_outline_fails(self):
        instances, _ = placement()
        with self.assertRaisesRegex(magic_drc.ReportError, "GDS holds"):
            magic_drc.check(TOP, report("known"), instances, (0.0, -200.0, 122.8, 0.0), bare())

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


# BARE KIT CELLS

class BareTest(unittest.TestCase):
    def test_known_bare_run(self):
        counts = bare()
        self.assertEqual(counts, {"cmim_w17p3_l17p3": {MIM_E: 4}, "npn13G2": {LU_D: 4}})

    def test_garbled_bare_report_fails(self):
        with self.assertRaisesRegex(magic_drc.ReportError, "bare npn13G2: line 4 of the report cannot be read"):
            magic_drc.bare_counts(report("bare_garbled"), BARE_CELLS)

    def test_cell_missing_from_bare_run_fails(self):
        cells = dict(BARE_CELLS, rppd_w1_l79p6=(0.0, -0.43, 1.0, 80.03))
        with self.assertRaisesRegex(magic_drc.ReportError, "printed nothing for rppd_w1_l79p6"):
            magic_drc.bare_counts(report("bare"), cells)

    def test_empty_flat_copy_fails(self):
        cells = dict(BARE_CELLS, npn13G2=(0.0, 0.0, 0.0, 0.0))
        with self.assertRaisesRegex(magic_drc.ReportError, "bare npn13G2: Magic reads npn13G2 as"):
            magic_drc.bare_counts(report("bare"), cells)

    def test_cell_checked_twice_fails(self):
        text = report("bare")
        with self.assertRaisesRegex(magic_drc.ReportError, "checks npn13G2 twice"):
            magic_drc.bare_counts(text + text[text.index("MAGIC_DRC_RUN npn13G2"):], BARE_CELLS)


# ALLOWANCE FROM THE BARE CELLS

class AllowanceTest(unittest.TestCase):
    def test_counts_equal_to_bare_pass(self):
        instances, bounds = placement("core")
        lines, passed, rows = magic_drc.check(TOP, report("equal"), instances, bounds, bare())
        self.assertTrue(passed)
        self.assertEqual(rows, {(LU_D, "npn13G2"): [8, 8, 0], (MIM_E, "cmim_w17p3_l17p3"): [4, 4, 0]})

    def test_one_more_box_of_an_allowed_rule_fails(self):
        instances, bounds = placement("core")
        lines, passed, rows = magic_drc.check(TOP, report("one_more"), instances, bounds, bare())
        self.assertFalse(passed)
        self.assertEqual(rows[LU_D, "npn13G2"], [9, 8, 1])
        self.assertEqual(lines[0], f"{TOP}: FAIL, 13 error boxes, 0 outside every kit cell, 1 beyond the bare counts")
        self.assertEqual(sum("BEYOND" in line and "at 1.800" in line for line in lines), 5)

    def test_rule_the_bare_cell_lacks_fails(self):
        instances, bounds = placement("core")
        lines, passed, rows = magic_drc.check(TOP, report("new_rule"), instances, bounds, bare())
        self.assertFalse(passed)
        self.assertEqual(rows["Metal1 spacing < 0.18um (M1.b)", "npn13G2"], [1, 0, 1])
        self.assertEqual(rows[LU_D, "npn13G2"], [8, 8, 0])

    def test_no_bare_counts_fails(self):
        instances, bounds = placement("core")
        _, passed, rows = magic_drc.check(TOP, report("equal"), instances, bounds, {})
        self.assertFalse(passed)
        self.assertEqual(rows[LU_D, "npn13G2"], [8, 0, 8])


# PICKING BETWEEN OVERLAPPING INSTANCES

class PickTest(unittest.TestCase):
    def charged(self, errors, instances):
        """The instance box each error is charged to, for every order of both lists."""
        results = []
        for first in (errors, errors[::-1]):
            for second in (instances, instances[::-1]):
                charged = magic_drc.attribute(first, second, bare())
                results.append({box: second[index][1] for (_, box), index in zip(first, charged)})
        return results

    def test_shared_box_goes_to_the_instance_with_room(self):
        instances, bounds = placement("overlap")
        _, _, errors = magic_drc.parse(report("overlap"))
        shared = (8.1, -121.36, 8.4, -115.65)
        left, right = instances[0][1], instances[1][1]
        for result in self.charged(errors, instances):
            self.assertEqual(result[shared], right)

        # the mirror case: one box fewer on the left, one more on the right
        errors = [error for error in errors if error[1] != (2.0, -115.65, 8.3, -115.15)]
        errors.append((LU_D, (9.1, -118.0, 9.6, -117.5)))
        for result in self.charged(errors, instances):
            self.assertEqual(result[shared], left)

    def test_overlap_report_passes_in_both_orders(self):
        instances, bounds = placement("overlap")
        for order in (instances, instances[::-1]):
            _, passed, rows = magic_drc.check(TOP, report("overlap"), order, bounds, bare())
            self.assertTrue(passed)
            self.assertEqual(rows[LU_D, "npn13G2"], [8, 8, 0])

    def test_too_many_shared_boxes_fail_in_both_orders(self):
        instances, bounds = placement("overlap")
        _, _, errors = magic_drc.parse(report("overlap"))
        errors.append((LU_D, (8.1, -118.0, 8.4, -117.5)))
        for order in (instances, instances[::-1]):
            charged = magic_drc.attribute(errors, order, bare())
            per_instance = [charged.count(index) for index in range(2)]
            self.assertEqual(sorted(per_instance), [4, 5])


# KIT CELL GEOMETRY

class Points(list):
    def round(self, digits):
        return Points([[round(x, digits), round(y, digits)] for x, y in self])

    def tolist(self):
        return [list(point) for point in self]


class Polygon:
    def __init__(self, layer, points):
        self.layer, self.datatype, self.points = layer, 0, Points(points)

    def bounding_box(self):
        xs, ys = [x for x, _ in self.points], [y for _, y in self.points]
        return (min(xs), min(ys)), (max(xs), max(ys))


class Cell:
    def __init__(self, polygons, name="scratch"):
        self.polygons = polygons
        self.name = name

    def get_polygons(self):
        return self.polygons


class GeometryTest(unittest.TestCase):
    def test_same_shapes_in_another_order_match(self):
        square = [[0, 0], [1, 0], [1, 1], [0, 1]]
        bar = [[0, 0], [4, 0], [4, 0.5], [0, 0.5]]
        first = Cell([Polygon(8, square), Polygon(6, bar)])
        second = Cell([Polygon(6, bar[2:] + bar[:2]), Polygon(8, square)])
        self.assertEqual(magic_drc.geometry(first), magic_drc.geometry(second))

    def test_moved_vertex_or_layer_differs(self):
        square = [[0, 0], [1, 0], [1, 1], [0, 1]]
        moved = [[0, 0], [1.01, 0], [1.01, 1], [0, 1]]
        self.assertNotEqual(magic_drc.geometry(Cell([Polygon(8, square)])), magic_drc.geometry(Cell([Polygon(8, moved)])))
        self.assertNotEqual(magic_drc.geometry(Cell([Polygon(8, square)])), magic_drc.geometry(Cell([Polygon(10, square)])))


# the macro's prBoundary is wider than its shapes, and Magic's box leaves it out
class OutlineTest(unittest.TestCase):
    def test_boundary_left_out(self):
        shapes = [Polygon(8, [[1, 0], [5, 0], [5, 2], [1, 2]]), Polygon(10, [[2, -1], [3, -1], [3, 1], [2, 1]])]
        boundary = Polygon(magic_drc.BOUNDARY_LAYER, [[0, -2], [7, -2], [7, 3], [0, 3]])
        for polygons in (shapes + [boundary], [boundary] + shapes):
            with self.subTest(first=polygons[0].layer):
                self.assertEqual(magic_drc.drawn_outline(Cell(polygons)), (1, -1, 5, 2))

    def test_boundary_alone_fails(self):
        boundary = Polygon(magic_drc.BOUNDARY_LAYER, [[0, 0], [7, 0], [7, 3], [0, 3]])
        with self.assertRaises(magic_drc.ReportError):
            magic_drc.drawn_outline(Cell([boundary]))


# RUNNING MAGIC

class RunTest(unittest.TestCase):
    def test_missing_magic_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PATH": folder}):
            with self.assertRaisesRegex(magic_drc.ReportError, "not installed"):
                magic_drc.run_magic([(Path(folder) / "nokit.gds", TOP)], Path(folder), TOP)

    def test_failing_magic_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            fake_magic(folder, "#!/bin/sh\necho 'Magic 8.3'\nexit 3\n")
            with mock.patch.dict(os.environ, {"PATH": folder}):
                with self.assertRaisesRegex(magic_drc.ReportError, "exited with 3"):
                    magic_drc.run_magic([(Path(folder) / "nokit.gds", TOP)], Path(folder), TOP)

    def test_silent_magic_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            fake_magic(folder, "#!/bin/sh\necho 'Magic 8.3'\n")
            with mock.patch.dict(os.environ, {"PATH": folder}):
                text = magic_drc.run_magic([(Path(folder) / "nokit.gds", TOP)], Path(folder), TOP)
            with self.assertRaises(magic_drc.ReportError):
                magic_drc.check(TOP, text, [], (0.0, 0.0, 1.0, 1.0), {})


# WHOLE RUN

class MainTest(unittest.TestCase):
    def run_main(self, paths, placements=None):
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(magic_drc, "OUT", Path(folder)), \
                mock.patch.object(magic_drc, "ROOT", Path(folder)), \
                mock.patch.object(magic_drc, "PCELLS", Path(folder)), \
                mock.patch.object(sys, "argv", ["magic_drc.py"] + [str(path) for path in paths]), \
                mock.patch("sys.stdout", new_callable=io.StringIO) as output:
            fake_magic(folder, "#!/bin/sh\necho 'Magic 8.3'\nexit 3\n")
            for cell in BARE_CELLS:
                (Path(folder) / f"{cell}.gds").write_text("")
            with mock.patch.dict(os.environ, {"PATH": folder}):
                if placements is None:
                    code = magic_drc.main()
                else:
                    with mock.patch.object(magic_drc, "kit_instances", side_effect=placements):
                        code = magic_drc.main()
            return code, output.getvalue()

    def test_missing_gds_fails(self):
        code, output = self.run_main([Path("build/layout/nokit.gds")])
        self.assertEqual(code, 1)
        self.assertIn("nokit: FAIL, build/layout/nokit.gds is missing", output)

    def test_failing_bare_run_fails_every_top(self):
        instances, bounds = placement("core")
        with tempfile.TemporaryDirectory() as folder:
            gds = Path(folder) / f"{TOP}.gds"
            gds.write_text("")
            code, output = self.run_main([gds], [(instances, bounds, dict(BARE_CELLS))])
        self.assertEqual(code, 1)
        self.assertIn("bare kit cells: FAIL, Magic exited with 3", output)
        self.assertIn(f"{TOP}: FAIL, its kit cells have no bare counts", output)


if __name__ == "__main__":
    unittest.main()
