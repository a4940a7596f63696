import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.trim import make_design, r0, thermal_voltage  # noqa: E402
from tools import oppoint, readme_table, trimlaw  # noqa: E402

DESIGN = make_design()
TERM = DESIGN.r3_over_r1 * thermal_voltage(27.0)


def law(a, b, code):
    g = r0(DESIGN, 32) / r0(DESIGN, code)
    return a + b * g + TERM * math.log(g)


# TRIM LAW FIT

class FitTest(unittest.TestCase):
    def test_known_law(self):
        for a, b in ((0.36, 0.24), (0.40, 0.20), (0.33, 0.27)):
            readings = {code: law(a, b, code) for code in trimlaw.CODES}
            fitted_a, fitted_b, residue = trimlaw.fit(readings, DESIGN)
            self.assertAlmostEqual(fitted_a, a, delta=1e-6)
            self.assertAlmostEqual(fitted_b, b, delta=1e-6)
            self.assertLess(residue, 1e-9)

    def test_ln_term_not_left_in_b(self):
        # dropping the VT ln g term from the law moves B by about (R3/R1) VT, near 15 mV
        readings = {code: 0.36 + 0.24 * r0(DESIGN, 32) / r0(DESIGN, code) for code in trimlaw.CODES}
        _, fitted_b, _ = trimlaw.fit(readings, DESIGN)
        self.assertAlmostEqual(fitted_b, 0.24 - TERM, delta=0.002)

    def test_residue_reports_a_bad_point(self):
        readings = {code: law(0.36, 0.24, code) for code in trimlaw.CODES}
        readings[63] += 0.002
        _, _, residue = trimlaw.fit(readings, DESIGN)
        self.assertGreater(residue, 0.001)

    def test_too_few_codes(self):
        with self.assertRaises(ValueError):
            trimlaw.fit({32: 0.6, 40: 0.61}, DESIGN)


# OPERATING POINT TABLE

DEVICES = [("xdut.xamp.xm1", "sg13_hv_pmos", []), ("xdut.xcore.xmd", "sg13_hv_nmos", []),
           ("xdut.xcore.xr3", "rppd", [])]


def log(vref="5.992e-01", drop=None):
    lines = [f"v(vref) = {vref}", "i(vsup) = -1.626e-05"]
    values = {"xdut.xamp.xm1": ("1.441e-06", "0.816", "0.35", "0.921", "3.76e-05", "3.7e-08"),
              "xdut.xcore.xmd": ("3.934e-06", "0.659", "0.65", "0.668", "9.05e-05", "7.1e-07")}
    for path, model, _ in DEVICES[:2]:
        for name, value in zip(oppoint.MOS_VALUES, values[path]):
            key = f"@n.{path}.n{model}[{name}]"
            if key != drop:
                lines.append(f"{key} = {value}")
    return "\n".join(lines) + "\n"


class OperatingPointTest(unittest.TestCase):
    def test_known_table(self):
        text = oppoint.table(log(), DEVICES)
        self.assertIn("VREF 599.2 mV, supply current 16.26 uA", text)
        row = next(line for line in text.splitlines() if line.startswith("xamp.xm1"))
        current, vgs, vds, vth, gm_id, gds_id = map(float, row.split()[1:])
        self.assertAlmostEqual(current, 1.441, delta=1e-3)
        self.assertAlmostEqual(gm_id, 26.1, delta=0.1)
        self.assertAlmostEqual(gds_id, 0.026, delta=1e-3)
        self.assertNotIn("xr3", text)

    def test_dead_operating_point_refused(self):
        with self.assertRaises(RuntimeError):
            oppoint.table(log(vref="1.2e-04"), DEVICES)

    def test_missing_value_refused(self):
        with self.assertRaises(KeyError):
            oppoint.table(log(drop="@n.xdut.xcore.xmd.nsg13_hv_nmos[gm]"), DEVICES)

    def test_garbled_value_refused(self):
        with self.assertRaises(ValueError):
            oppoint.table(log(vref="5.9x2e-01"), DEVICES)


# README TABLE

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PSRR at 1 kHz | at least 40 | 36.858 | dB | slow_cold sample 13 | 36.858 | 51.774 | missed on the schematic |
| Model start-up time against the transistors, typical | at most 15 |  | % |  |  |  | not measured |
"""


class ReadmeTableTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        (self.folder / "report.json").write_text('{"verdict": "OPEN"}')
        self.netlists = self.folder / "netlists"
        self.netlists.mkdir()

    def section(self):
        return readme_table.section(self.folder / "table.md", self.folder / "report.json", "abc1234", self.netlists)

    def test_known_rows_schematic(self):
        (self.folder / "table.md").write_text(TABLE)
        for cell in ("core", "buffer"):
            (self.netlists / f"cockcrowref_{cell}.schematic.spice").write_text("")
        text = self.section()
        self.assertIn("commit abc1234, verdict OPEN", text)
        self.assertIn("from the schematic netlists", text)
        self.assertIn("| PSRR at 1 kHz | at least 40 | 36.858 | dB | slow_cold sample 13 | 36.858 to 51.774 | schematic "
                      "| missed on the schematic |", text)
        self.assertIn("| % |  |  | not measured | not measured |", text)

    def test_known_rows_extracted(self):
        (self.folder / "table.md").write_text(TABLE)
        (self.netlists / "cockcrowref_core.spice").write_text("")
        (self.netlists / "cockcrowref_amp.spice").write_text("")
        (self.netlists / "cockcrowref_buffer.schematic.spice").write_text("")
        text = self.section()
        self.assertIn("extracted layouts of amp and core (capacitance only), with buffer as schematic netlists", text)
        self.assertIn("| 36.858 to 51.774 | extracted amp and core | missed |", text)
        (self.netlists / "cockcrowref_trim.spice").write_text("")
        (self.netlists / "cockcrowref_enable.schematic.spice").write_text("")
        text = self.section()
        self.assertIn("extracted layouts of amp, core and trim (capacitance only), with buffer and enable as", text)
        self.assertIn("| % |  |  | not measured | not measured |", text)

    def test_every_block_extracted(self):
        (self.folder / "table.md").write_text(TABLE)
        for cell in ("core", "amp", "trim", "buffer", "enable"):
            (self.netlists / f"cockcrowref_{cell}.spice").write_text("")
        text = self.section()
        self.assertIn("extracted layouts of amp, buffer, core, enable and trim (capacitance only).", text)
        self.assertNotIn("schematic netlists", text)

    # the macro's run holds one netlist, the whole macro extracted flat
    def test_whole_macro(self):
        (self.folder / "table.md").write_text(TABLE.replace("missed on the schematic", "met"))
        (self.netlists / "cockcrowref.spice").write_text("")
        text = readme_table.section(self.folder / "table.md", self.folder / "report.json", "abc1234", self.netlists,
                                    config="cockcrowref_macro",
                                    markers=(readme_table.MACRO_BEGIN, readme_table.MACRO_END))
        self.assertTrue(text.startswith(readme_table.MACRO_BEGIN) and text.endswith(readme_table.MACRO_END))
        self.assertIn("`signoff run signoff/cockcrowref_macro.toml`", text)
        self.assertIn("whole macro's layout, extracted flat", text)
        self.assertIn("| 36.858 to 51.774 | extracted macro | met |", text)

    def test_missing_section_refused(self):
        with self.assertRaises(ValueError):
            readme_table.replace_between("no markers here", (readme_table.MACRO_BEGIN, readme_table.MACRO_END), "x")
        text = f"a {readme_table.MACRO_BEGIN} old {readme_table.MACRO_END} b"
        self.assertEqual(readme_table.replace_between(text, (readme_table.MACRO_BEGIN, readme_table.MACRO_END), "new"),
                         "a new b")

    def test_model_rows_named_by_bench(self):
        (self.folder / "table.md").write_text(TABLE.replace("|  | % |  |  |  | not measured |",
                                                            "| 9.2 | % | tt | 9.2 | 9.2 | met on the schematic |"))
        (self.netlists / "cockcrowref_core.spice").write_text("")
        (self.netlists / "cockcrowref_buffer.schematic.spice").write_text("")
        text = readme_table.section(self.folder / "table.md", self.folder / "report.json", "abc1234", self.netlists,
                                    ["psrr", "model"])
        self.assertIn("| 9.2 to 9.2 | model, blocks of extracted core | met |", text)
        self.assertIn("| 36.858 to 51.774 | extracted core | missed |", text)
        with self.assertRaises(ValueError):
            readme_table.section(self.folder / "table.md", self.folder / "report.json", "abc1234", self.netlists,
                                 ["model"])

    def test_benches_from_configurations(self):
        first = '[[spec]]\nname = "a"\nfigure = "psrr.psrr_1k_db"\n'
        second = '[[spec]]\nname = "b"\nfigure = "model.startup_error_pct"\n'
        self.assertEqual(readme_table.benches(first, second), ["psrr", "model"])
        with self.assertRaises(ValueError):
            readme_table.benches('[[spec]]\nname = "c"\nfigure = "noise"\n')

    def test_garbled_table_refused(self):
        (self.folder / "table.md").write_text(TABLE.replace("| dB |", "| dB"))
        (self.netlists / "cockcrowref_core.spice").write_text("")
        with self.assertRaises(ValueError):
            self.section()

    def test_missing_verdict_refused(self):
        (self.folder / "table.md").write_text(TABLE)
        (self.folder / "report.json").write_text("{}")
        (self.netlists / "cockcrowref_core.spice").write_text("")
        with self.assertRaises(ValueError):
            self.section()

    def test_missing_netlists_refused(self):
        (self.folder / "table.md").write_text(TABLE)
        with self.assertRaises(ValueError):
            self.section()
        self.netlists.rmdir()
        with self.assertRaises(ValueError):
            self.section()


if __name__ == "__main__":
    unittest.main()
