import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import characteristics  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up after enable | at most 3 | 2.7 | us | slow_cold sample 2 | 1.9 | 2.7 | met on the schematic |
| Supply current | at most 20 | 16 | uA | tt | 16 | 16 | met on the schematic |
"""
CONFIG = """[[spec]]
name = "startup_enable"
about = "Start-up after enable"
figure = "startup.settle_us"

[[spec]]
name = "supply_current"
about = "Supply current"
figure = "startup.ivdd_ua"
"""
VALUES = """row,where,value,unit,netlist
startup_enable,tt sample 1,2.3,us,schematic
startup_enable,tt sample 2,2.1,us,schematic
startup_enable,tt sample 3,2.2,us,schematic
startup_enable,slow_cold sample 2,2.7,us,schematic
startup_enable,fast_hot sample 1,1.9,us,schematic
supply_current,tt,16.0,uA,schematic
"""


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


class TypicalTest(unittest.TestCase):
    def test_nominal_wins(self):
        self.assertEqual(characteristics.typical([("tt sample 1", 2.0), ("tt", 1.5), ("fast_hot", 1.0)]), (1.5, False))

    def test_median_of_samples_in_either_order(self):
        values = [("tt sample 1", 3.0), ("tt sample 2", 1.0), ("tt sample 3", 2.0), ("slow_cold sample 1", 9.0)]
        self.assertEqual(characteristics.typical(values), (2.0, True))
        self.assertEqual(characteristics.typical(list(reversed(values))), (2.0, True))

    def test_no_tt_value(self):
        self.assertEqual(characteristics.typical([("fast_hot", 1.0)]), (None, False))


class TableTest(unittest.TestCase):
    def test_min_typ_max(self):
        with tempfile.TemporaryDirectory() as folder:
            table = characteristics.read_table(write(folder, "table.md", TABLE))
            values = characteristics.read_values(write(folder, "values.csv", VALUES))
        lines = characteristics.characteristics(table, characteristics.row_names(CONFIG), values)
        startup = next(line for line in lines if line.startswith("Start-up"))
        self.assertRegex(startup, r"at most 3\s+1.9\s+2.2 \*\s+2.7\s+us\s+extracted\s+met$")
        supply = next(line for line in lines if line.startswith("Supply"))
        self.assertRegex(supply, r"16\s+16\s+16\s+uA")
        self.assertIn("median", lines[-1])

    def test_rows_out_of_step_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            table = characteristics.read_table(write(folder, "table.md", TABLE))
            values = characteristics.read_values(write(folder, "values.csv", VALUES))
        swapped = CONFIG.replace('about = "Start-up after enable"', 'about = "Supply current"', 1)
        with self.assertRaises(ValueError):
            characteristics.characteristics(table, characteristics.row_names(swapped), values)
        with self.assertRaises(ValueError):
            characteristics.characteristics(table, characteristics.row_names(CONFIG)[:1], values)

    def test_garbled_or_missing_inputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            for text in (VALUES.replace("2.3", "fast"), VALUES.replace("2.3", "nan"), "row,where\nx,y\n", ""):
                with self.assertRaises(ValueError):
                    characteristics.read_values(write(folder, "values.csv", text))
            with self.assertRaises(ValueError):
                characteristics.read_values(Path(folder) / "none.csv")
            with self.assertRaises(ValueError):
                characteristics.read_table(write(folder, "table.md", "| Row |\n"))
            with self.assertRaises(ValueError):
                characteristics.read_figures(write(folder, "command.log", "model.py: failed\n"))


class SectionTest(unittest.TestCase):
    def test_replaces_only_between_markers(self):
        with tempfile.TemporaryDirectory() as folder:
            begin = characteristics.BEGIN.format(name="part")
            end = characteristics.END.format(name="part")
            path = write(folder, "doc.rst", f"head\n\n{begin}\n\nold\n\n{end}\n\ntail\n")
            characteristics.replace_section(path, "part", ["new"])
            self.assertEqual(path.read_text(), f"head\n\n{begin}\n\nnew\n\n{end}\n\ntail\n")
            with self.assertRaises(ValueError):
                characteristics.replace_section(path, "other", ["new"])


if __name__ == "__main__":
    unittest.main()
