import io
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"

# VREF of the sweep in cases/datasheet/trimmed.log, -20 to 85 C; the log prints 599.789 and 597.482 mV ahead of it
SWEEP = (0.60008012960, 0.60005799879, 0.59996890906, 0.59978925076, 0.59951139405, 0.59910485894, 0.59862624266)


def write(folder, name, text):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


class ImportTest(unittest.TestCase):
    def test_readers_load_without_matplotlib(self):
        probe = "import sys; from tools import datasheet; print('matplotlib' in sys.modules)"
        result = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, timeout=30)
        self.assertEqual((result.returncode, result.stdout.strip()), (0, "False"), result.stderr)


# TRIM LOG

class TrimLogTest(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "trimmed.log").read_text()
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_known_log(self):
        sweep = datasheet.read_trim_log(CASES / "trimmed.log")
        self.assertEqual([temp for temp, _ in sweep], [-20.0, -5.0, 10.0, 27.0, 45.0, 65.0, 85.0])
        for (_, volts), expected in zip(sweep, SWEEP):
            self.assertAlmostEqual(volts, expected, places=12)

    def test_non_numeric_value_fails(self):
        path = write(self.folder.name, "trimmed.log", self.text.replace("= 5.9951139405e-01", "= nan"))
        with self.assertRaisesRegex(ValueError, "trimmed.log operating point 7"):
            datasheet.read_trim_log(path)

    def test_missing_value_fails(self):
        path = write(self.folder.name, "trimmed.log", self.text.replace("= 5.9910485894e-01", "="))
        with self.assertRaisesRegex(ValueError, "trimmed.log operating point 8"):
            datasheet.read_trim_log(path)

    def test_missing_point_fails(self):
        path = write(self.folder.name, "trimmed.log", self.text.replace("v(vref) = 5.9862624266e-01\n", ""))
        with self.assertRaisesRegex(ValueError, "8 VREF operating points, 9 expected"):
            datasheet.read_trim_log(path)

    def test_empty_log_fails(self):
        path = write(self.folder.name, "trimmed.log", "")
        with self.assertRaisesRegex(ValueError, "trimmed.log: 0 VREF operating points"):
            datasheet.read_trim_log(path)

    def test_missing_file_fails(self):
        path = Path(self.folder.name) / "tt_sample_1" / "trimmed.log"
        with self.assertRaisesRegex(ValueError, f"cannot read {path}"):
            datasheet.read_trim_log(path)


# RUN FOLDERS

class SampleRunsTest(unittest.TestCase):
    def test_sample_order_and_other_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("tt", "tt_sample_10", "tt_sample_2", "tt_sample_1", "tt_temp_85_sample_3",
                         "fast_hot_sample_1"):
                (Path(folder) / name).mkdir()
            runs = datasheet.sample_runs(folder, "tt")
        self.assertEqual([run.name for run in runs], ["tt_sample_1", "tt_sample_2", "tt_sample_10"])

    def test_no_samples_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "tt").mkdir()
            with self.assertRaisesRegex(ValueError, "no slow_cold_sample_N runs"):
                datasheet.sample_runs(folder, "slow_cold")

    def test_missing_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ValueError, "cannot list .*psrr"):
                datasheet.sample_runs(Path(folder) / "psrr", "tt")


# START-UP RECORD

class StartupTest(unittest.TestCase):
    # cases/datasheet/startup.dat: EN rises at 1 us, falls at 6 us and rises again at 7 us; VREF settles to
    # 600 mV in the first enable and to 700 mV in the second

    def test_first_enable_window(self):
        times, values = datasheet.read_startup(CASES / "startup.dat")
        self.assertGreaterEqual(times[0], 0.0)
        self.assertLess(times[0], 0.01e-6)
        self.assertAlmostEqual(times[-1], 4.9995e-6, delta=1e-12)
        self.assertAlmostEqual(values[-1], 0.600 * (1 - 2.718281828 ** -10), delta=1e-6)
        self.assertLess(max(values), 0.6001)
        self.assertLess(values[0], 0.002)

    def test_shorter_window(self):
        times, _ = datasheet.read_startup(CASES / "startup.dat", span=2e-6)
        self.assertLessEqual(times[-1], 2e-6)
        self.assertGreater(times[-1], 1.9e-6)

    def test_record_ending_early_fails(self):
        lines = (CASES / "startup.dat").read_text().splitlines(keepends=True)
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "startup.dat", "".join(lines[:40]))
            with self.assertRaisesRegex(ValueError, "startup.dat: the first enable lasts"):
                datasheet.read_startup(path)

    def test_no_enable_fails(self):
        lines = (CASES / "startup.dat").read_text().splitlines(keepends=True)
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "startup.dat", "".join(lines[:10]))
            with self.assertRaisesRegex(ValueError, "startup.dat: EN never rises"):
                datasheet.read_startup(path)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ValueError, "startup.dat"):
                datasheet.read_startup(Path(folder) / "startup.dat")


# FREQUENCY CURVES

class CurveTest(unittest.TestCase):
    def test_known_curve(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "psrr_curve.dat", " 1.0e+01  7.03e+01 \n 1.0e+03  6.67e+01 \n 1.0e+05  4.10e+01 \n")
            frequencies, values = datasheet.read_curve(path)
        self.assertEqual(frequencies, [10.0, 1e3, 1e5])
        self.assertEqual(values, [70.3, 66.7, 41.0])

    def test_garbled_curve_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "noise_curve.dat", " 1.0e+02  1.1e-06 \n 1.0e+03  -nan \n")
            with self.assertRaisesRegex(ValueError, "noise_curve.dat line 2"):
                datasheet.read_curve(path)
            path = write(folder, "noise_curve.dat", " 1.0e+03  1.1e-06 \n 1.0e+02  5.2e-07 \n")
            with self.assertRaisesRegex(ValueError, "noise_curve.dat: frequencies"):
                datasheet.read_curve(path)
            path = write(folder, "noise_curve.dat", "")
            with self.assertRaisesRegex(ValueError, "noise_curve.dat: no data"):
                datasheet.read_curve(path)


# MODEL CODE SWEEP

class ModelCodesTest(unittest.TestCase):
    def test_known_file(self):
        rows = datasheet.read_model_codes(CASES / "model_codes.dat")
        self.assertEqual(len(rows), 5)
        self.assertEqual(rows[0], (0, 568.12, 568.40))
        self.assertEqual(rows[-1], (63, 629.66, 629.31))

    def test_bad_files_fail(self):
        text = (CASES / "model_codes.dat").read_text()
        with tempfile.TemporaryDirectory() as folder:
            for bad, message in ((text.replace("model_mv", "model_v"), "first line"),
                                 (text.replace("584.22", "x"), "row 3"),
                                 (text.replace("48 ", "4.8 "), "row 5"),
                                 (text.replace("63 ", "64 "), "row 6: code '64'"),
                                 (text.replace("615.40 615.51", "615.40"), "row 5: 2 fields")):
                path = write(folder, "model_codes.dat", bad)
                with self.assertRaisesRegex(ValueError, f"model_codes.dat.*{message}"):
                    datasheet.read_model_codes(path)


# NETLIST AND LIMITS

class SourceTest(unittest.TestCase):
    def test_extracted_cells(self):
        self.assertEqual(datasheet.read_netlist(CASES / "cells.spice"), "extracted amp, core and trim")

    def test_schematic_cells(self):
        text = (CASES / "cells.spice").read_text().replace(", extracted by Magic", "")
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(datasheet.read_netlist(write(folder, "cells.spice", text)), "schematic netlists")

    def test_settle_limit(self):
        self.assertEqual(datasheet.read_limit(datasheet.LIMITS, "startup_enable", "max"), 3.0)
        with self.assertRaisesRegex(ValueError, "no row startup_enable with a min value"):
            datasheet.read_limit(datasheet.LIMITS, "startup_enable", "min")


# COMMAND LINE

class MainTest(unittest.TestCase):
    def test_missing_records_fail_with_their_path(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("tt", "slow_cold", "fast_hot"):
                (Path(folder) / "trim" / f"{name}_sample_1").mkdir(parents=True)
            out, err = io.StringIO(), io.StringIO()
            with redirect_stdout(out), redirect_stderr(err):
                code = datasheet.main(["vref_temperature", "--records", folder, "--out", f"{folder}/png"])
            self.assertEqual(code, 1)
            self.assertIn(f"{folder}/trim/tt_sample_1/trimmed.log", err.getvalue())
            self.assertFalse((Path(folder) / "png").exists())


if __name__ == "__main__":
    unittest.main()
