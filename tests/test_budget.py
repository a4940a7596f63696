import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ip import netlist  # noqa: E402
from model.trim import compute_code, make_design  # noqa: E402
from tools import budget  # noqa: E402
from tools.kit import library_lines, run_deck  # noqa: E402

DESIGN = make_design()

# mismatch figures of the kit, typed in: hv MOS per sqrt(um^2), rppd in % and um, npn area per unit
KIT_FIGURES = budget.KitMismatch(
    mos={"nmos": {"delvto": 0.007, "factuo": 0.005, "dw": 3e-9, "dl": 3e-9},
         "pmos": {"delvto": 0.0045, "factuo": 0.004, "dw": 3e-9, "dl": 3e-9}},
    rppd={"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01, "w_offset": 0.006, "xw": 0.006},
    npn_area=0.1)


def instance(line, file="cell.spice", first=1, last=1):
    return netlist.parse_instance(line, file, first, last)


def top_cells(extra="", core_twice=False):
    text = """.subckt cockcrowref VDD VSS
Xamp VDD VSS cockcrowref_amp
Xcore VDD VSS cockcrowref_core
Xbuffer VDD VSS cockcrowref_buffer
""" + ("Xcore2 VDD VSS cockcrowref_core\n" if core_twice else "") + """.ends cockcrowref
.subckt cockcrowref_amp VDD VSS
XM1 D G VDD VDD sg13_hv_pmos w=4u l=4u
""" + extra + """.ends cockcrowref_amp
.subckt cockcrowref_buffer VDD VSS
XR1 A VSS VSS rppd w=0.5u l=10u
XC1 A VSS cparasitic c=1f
.ends cockcrowref_buffer
.subckt cockcrowref_core VDD VSS
XQ1_1 A A VSS VSS npn13G2 Nx=1
XQ1_2 A A VSS VSS npn13G2 Nx=1
XQ2_1 B B VSS VSS npn13G2 Nx=1
.ends cockcrowref_core
"""
    return netlist.parse_netlist(text, "top.spice")


class DeviceTest(unittest.TestCase):
    def test_rows_and_groups(self):
        devices, passive = budget.budget_devices(top_cells())
        items = budget.budget_items(devices, KIT_FIGURES)
        by_key = {item.key: item for item in items}
        self.assertEqual(sorted(by_key), ["amp_XM1_beta", "amp_XM1_dl", "amp_XM1_dw", "amp_XM1_vt",
                                          "buffer_XR1_length", "core_XQ1_area", "core_XQ2_area"])
        self.assertEqual(len(by_key["core_XQ1_area"].devices), 2)
        self.assertEqual(by_key["core_XQ1_area"].device, "XQ1 (2 units)")
        self.assertAlmostEqual(by_key["core_XQ1_area"].sigma, 10 / math.sqrt(2), delta=1e-9)
        self.assertEqual([device.path for device in passive], ["xdut.xbuffer.xc1"])

    def test_unknown_device_fails(self):
        with self.assertRaises(ValueError):
            budget.budget_devices(top_cells(extra="XM2 D G VSS VSS sg13_lv_nmos w=1u l=1u\n"))

    def test_cell_placed_twice_fails(self):
        with self.assertRaises(ValueError):
            budget.budget_devices(top_cells(core_twice=True))

    def test_missing_cell_fails(self):
        cells = top_cells()
        del cells["cockcrowref_buffer"]
        with self.assertRaises(ValueError):
            budget.budget_devices(cells)

    def test_project_netlists_read(self):
        devices, _ = budget.budget_devices(netlist.read_cells(ROOT / "ip"))
        models = {device.instance.model for device in devices}
        self.assertTrue({"sg13_hv_pmos", "sg13_hv_nmos", "rppd", "npn13G2"} <= models)


class NetTest(unittest.TestCase):
    TEXT = """.subckt cockcrowref VDD VSS VREF
Xcore VDD VSS TAP VREF cockcrowref_core
.ends cockcrowref
.subckt cockcrowref_core VDD VSS TA VC
XR1 A TA VSS rppd w=1u l=10u
XR2 TA VSS VSS rppd w=1u l=10u
XR3 VC VSS VSS rppd w=1u l=10u
.ends cockcrowref_core
"""

    def test_ports_map_to_the_parent_net(self):
        cells, ports = netlist.parse_netlist(self.TEXT, "top.spice"), netlist.parse_ports(self.TEXT, "top.spice")
        self.assertEqual(ports["cockcrowref_core"], ["VDD", "VSS", "TA", "VC"])
        self.assertEqual(budget.net_vector(cells, ports, "xdut.xcore", "A"), "xdut.xcore.a")
        self.assertEqual(budget.net_vector(cells, ports, "xdut.xcore", "TA"), "xdut.tap")
        with self.assertRaises(ValueError):
            budget.net_vector(cells, ports, "xdut.xcore", "VC")
        with self.assertRaises(ValueError):
            budget.net_vector(cells, ports, "xdut.xamp", "A")

    def test_tap_gain(self):
        # equal array currents and R1 far above the rest leave R3/(k R0)
        terms = {"k": 0.5, "r0": 100e3, "r1": 1e12, "r3": 400e3, "i_1": 1e-6, "i_2": 1e-6}
        self.assertAlmostEqual(budget.tap_gain(terms, 0.025), 8.0, delta=1e-4)
        # with R1 = 1 Mohm the two branch terms are 1.025 and 1.125
        terms["r1"] = 1e6
        self.assertAlmostEqual(budget.tap_gain(terms, 0.025), 8.0 * 1.025 * 1.125, delta=1e-6)

    def test_ratio_error(self):
        row = {"drains_pct": {"a": 0.3, "c": -0.05}}
        self.assertAlmostEqual(budget.ratio_error(row, "a", "c"), 0.35, delta=1e-12)
        self.assertAlmostEqual(budget.ratio_error(row, "c", "a"), -0.35, delta=1e-12)

    def test_first_order_terms(self):
        loop = {"v_a": "a", "v_ta": "ta", "v_eq2": "e", "v_vc": "vc", "i_a": "ia", "i_c": "ic", "q1_0": "p0",
                "q2_0": "q0", "q2_1": "q1"}
        operating = {"a": 0.6, "ta": 0.372, "e": 0.1, "vc": 0.6, "ia": 1.25e-6, "ic": -1.2e-6, "p0": 0.5e-6,
                     "q0": 2.5e-7, "q1": 2.5e-7}
        terms = budget.first_order_terms({"loop": loop, "nominal": {"operating": operating}})
        self.assertAlmostEqual(terms["k"], 0.62, delta=1e-12)
        self.assertAlmostEqual(terms["r0"], 200e3, delta=1e-6)
        self.assertAlmostEqual(terms["r3"], 500e3, delta=1e-6)
        self.assertAlmostEqual(terms["r1"], 800e3, delta=1e-6)
        self.assertIsNone(budget.first_order_terms({"loop": {}, "nominal": {"operating": {}}}))


# SIGMA FROM THE KIT

class SigmaTest(unittest.TestCase):
    def test_mos_unit_copy(self):
        threshold, factor, length, width = budget.mos_sigma(KIT_FIGURES, "pmos", 4e-6, 4e-6)
        self.assertAlmostEqual(threshold, 1.125, delta=1e-9)
        self.assertAlmostEqual(factor, 0.1, delta=1e-9)
        self.assertAlmostEqual(length, 3.0, delta=1e-9)
        self.assertAlmostEqual(width, 3.0, delta=1e-9)

    def test_mos_scales_with_root_area(self):
        small = budget.mos_sigma(KIT_FIGURES, "nmos", 4e-6, 4e-6)
        wide = budget.mos_sigma(KIT_FIGURES, "nmos", 16e-6, 4e-6)
        copies = budget.mos_sigma(KIT_FIGURES, "nmos", 4e-6, 4e-6, m=4)
        self.assertAlmostEqual(small[0], 1.75, delta=1e-9)
        self.assertAlmostEqual(small[1], 0.125, delta=1e-9)
        for scaled in (wide, copies):
            self.assertAlmostEqual(scaled[0], small[0] / 2, delta=1e-9)
            self.assertAlmostEqual(scaled[1], small[1] / 2, delta=1e-9)
            self.assertEqual(scaled[2:], small[2:])

    def test_rppd_terms(self):
        sheet, across, along = budget.rppd_terms(KIT_FIGURES, 0.5e-6, 599.1e-6)
        self.assertAlmostEqual(sheet, 1.5 / math.sqrt(599.1 * 0.506), delta=1e-9)
        self.assertAlmostEqual(across, 1 / math.sqrt(599.1) / 0.512, delta=1e-9)
        self.assertAlmostEqual(along, 1 / math.sqrt(0.506) / 599.1, delta=1e-9)
        self.assertAlmostEqual(budget.rppd_sigma(KIT_FIGURES, 0.5e-6, 599.1e-6), 0.1175, delta=1e-4)

    def test_rppd_is_not_an_area_law(self):
        narrow = budget.rppd_sigma(KIT_FIGURES, 0.5e-6, 100e-6)
        wide = budget.rppd_sigma(KIT_FIGURES, 2e-6, 25e-6)
        self.assertGreater(narrow, 1.15 * wide)

    def test_npn_arrays(self):
        self.assertAlmostEqual(budget.npn_sigma(KIT_FIGURES, 4), 5.0, delta=1e-9)
        self.assertAlmostEqual(budget.npn_sigma(KIT_FIGURES, 32), 10 / math.sqrt(32), delta=1e-9)


MOS_PARAMETERS = "".join(f".param sg13g2_hv_{p}_{n}_mm = {v}\n" for p in ("nmos", "pmos")
                         for n, v in (("delvto", "0.007"), ("factuo", "0.005"), ("dw", "3e-9"), ("dl", "3e-9")))
MOS_MODEL = "".join(f"""+ w='agauss(w, sg13g2_hv_{p}_dw_mm, (mm_ok != 1 ? 0 : 1))'
+ l='agauss(l, sg13g2_hv_{p}_dl_mm, (mm_ok != 1 ? 0 : 1))'
+ delvto='agauss(0, sg13g2_hv_{p}_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
+ factuo='agauss(1, sg13g2_hv_{p}_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
""" for p in ("nmos", "pmos"))
RPPD = """.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1
+weff=w+0.006e-6
+sw_mman=1
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; number of standard deviations for rsh
+nsmm_w='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
+nsmm_l='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'
.model res_rppd r3_cmc
+xw=0.006
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
+smm_l=0.01
.ends rppd
"""
NPN = """.subckt npn13G2 c b e bn
.param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1 area=qarea
.ends npn13G2
"""


class KitParseTest(unittest.TestCase):
    def test_known_texts(self):
        mos = budget.parse_mos_mismatch(MOS_PARAMETERS, MOS_MODEL)
        self.assertEqual(mos["pmos"]["factuo"], 0.005)
        self.assertEqual(mos["nmos"]["dl"], 3e-9)
        rppd = budget.parse_rppd_mismatch(RPPD)
        self.assertEqual(rppd, {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01, "w_offset": 0.006, "xw": 0.006})
        self.assertEqual(budget.parse_npn_mismatch(NPN), 0.1)

    def test_changed_rules_fail(self):
        with self.assertRaises(ValueError):
            budget.parse_mos_mismatch(MOS_PARAMETERS.replace("factuo", "vfb"), MOS_MODEL)
        with self.assertRaises(ValueError):
            budget.parse_mos_mismatch(MOS_PARAMETERS, MOS_MODEL.replace("sqrt(m*l*w*1e12)", "sqrt(l*w*1e12)"))
        with self.assertRaises(ValueError):
            budget.parse_rppd_mismatch(RPPD.replace("+smm_w=0.01", ""))
        with self.assertRaises(ValueError):
            budget.parse_rppd_mismatch(RPPD.replace("sw_mman=1", "sw_mman=0"))
        with self.assertRaises(ValueError):
            budget.parse_npn_mismatch(NPN.replace("area=qarea", ""))
        with self.assertRaises(ValueError):
            budget.parse_npn_mismatch("")


# SUMS AND FIGURES

TEMPS = (-20.0, 27.0, 85.0)


class SumTest(unittest.TestCase):
    def test_rss_and_spread(self):
        self.assertEqual(budget.rss([3.0, -4.0]), 5.0)
        self.assertEqual(budget.spread_curve([[3.0, 0.0, -3.0], [4.0, 0.0, 4.0]]), [5.0, 0.0, 5.0])
        with self.assertRaises(ValueError):
            budget.spread_curve([])
        with self.assertRaises(ValueError):
            budget.spread_curve([[1.0, 2.0], [1.0]])

    def test_band_moves_the_two_sides_apart(self):
        base = [0.6, 0.6, 0.6]
        self.assertEqual(budget.pinned([1.0, 2.0, 3.0], TEMPS, 27.0), [-1.0, 0.0, 3.0])
        figure = budget.band_ppm(base, [1e-3, 0.0, 2e-3], TEMPS, 27.0)
        self.assertAlmostEqual(figure, 3e-3 / (0.6 * 105) * 1e6, delta=1e-6)

    def test_band_keeps_the_nominal_bow(self):
        bowed = [0.599, 0.6, 0.599]
        figure = budget.band_ppm(bowed, [1e-3, 0.0, 1e-3], TEMPS, 27.0)
        self.assertAlmostEqual(figure, 2e-3 / (0.6 * 105) * 1e6, delta=1e-6)

    def test_largest_in_both_orders(self):
        rows = [{"key": "a", "tc_ppm": 1.0, "mid_mv": 9.0}, {"key": "b", "tc_ppm": 2.0, "mid_mv": 0.1}]
        self.assertEqual(budget.largest(rows, 1)[0]["key"], "b")
        self.assertEqual(budget.largest(rows[::-1], 1)[0]["key"], "b")
        tied = [{"key": "a", "tc_ppm": 1.0, "mid_mv": -3.0}, {"key": "b", "tc_ppm": 1.0, "mid_mv": 2.0}]
        self.assertEqual(budget.largest(tied, 1)[0]["key"], "a")
        self.assertEqual(budget.largest(tied[::-1], 1)[0]["key"], "a")

    def test_linear_draw_of_one_slope(self):
        with mock.patch.object(budget, "TEMPERATURES", TEMPS):
            slope = [-1e-3, 0.0, 1e-3]
            result = budget.linear_draw([0.6] * 3, [slope], [0.0] * 3, count=20000, limit=40.0)
        per_sigma = 2e-3 / (0.6 * 105) * 1e6
        self.assertAlmostEqual(result["rms"], per_sigma, delta=0.02 * per_sigma)
        self.assertAlmostEqual(result["over_limit"], 2 * (1 - 0.5 * (1 + math.erf(40 / per_sigma / math.sqrt(2)))),
                               delta=0.01)


# TRIM CODE

class TrimStepTest(unittest.TestCase):
    def test_continuous_code_meets_the_target(self):
        for v_mid in (0.575, 0.5991, 0.600, 0.625):
            code = budget.continuous_code(DESIGN, v_mid)
            self.assertLessEqual(abs(compute_code(DESIGN, v_mid) - code), 0.5 + 1e-6)
        self.assertGreater(budget.continuous_code(DESIGN, 0.59), budget.continuous_code(DESIGN, 0.61))

    def test_unreachable_target_fails(self):
        with self.assertRaises(ValueError):
            budget.continuous_code(DESIGN, 5.0)

    def test_flat_error_becomes_slope(self):
        # a flat 1 mV error trimmed by a PTAT step of the law's own size leaves 1 mV (1 - T/T0)
        mid = 0.600
        codes = budget.continuous_code(DESIGN, mid)
        per_code = -1e-3 / (budget.continuous_code(DESIGN, mid + 1e-3) - codes)
        self.assertTrue(1.1e-3 < per_code < 1.9e-3)
        kelvin = [temp + 273.15 for temp in TEMPS]
        step = [per_code * k / 300.15 for k in kelvin]
        nominal = [0.6, 0.6, 0.6]
        error, moved = budget.trimmed_error(DESIGN, mid + 1e-3, [v + 1e-3 for v in nominal], mid, nominal, step)
        self.assertAlmostEqual(moved * per_code, -1e-3, delta=1e-9)
        for value, k in zip(error, kelvin):
            self.assertAlmostEqual(value, 1e-3 * (1 - k / 300.15), delta=1e-8)
        self.assertAlmostEqual(budget.span_ppm(error, 0.6, TEMPS), 5.55, delta=0.01)

    def test_code_step_is_half_the_two_sided_difference(self):
        self.assertEqual(budget.code_step([1.0, 2.0], [3.0, 6.0]), [1.0, 2.0])


class PredictionTest(unittest.TestCase):
    def test_sample_from_its_draws(self):
        rows = [{"key": "x", "sigma": 2.0, "mid_mv": 3.0, "codes": -2.0, "curve_mv": [-1.0, 0.0, 1.0]},
                {"key": "y", "sigma": 1.0, "mid_mv": -1.0, "codes": 0.5, "curve_mv": [0.0, 0.0, 0.0]},
                {"key": budget.STEP_KEY, "sigma": 0.29, "mid_mv": None, "codes": None, "curve_mv": [0.1] * 3}]
        nominal = {"base_mv": [600.0] * 3, "continuous_code": 32.0, "step_mv": [1.0, 1.0, 1.0]}
        sample = {"draws": {"x": 4.0, "y": -1.0}, "code": 28}
        with mock.patch.object(budget, "TEMPERATURES", TEMPS):
            mid, tc = budget.predict_sample(sample, rows, nominal)
        self.assertAlmostEqual(mid, 2 * 3.0 + 1.0, delta=1e-12)
        # codes 32 - 4 - 0.5 = 27.5, so the sample's code 28 adds half a step everywhere
        self.assertAlmostEqual(tc, 4.0 / (600.5 * 105) * 1e6, delta=1e-6)


# SHIFTS

class ShiftTest(unittest.TestCase):
    def test_gate_source_signs(self):
        pmos = budget.threshold_lines(instance("XMA A MIRG VDD VDD sg13_hv_pmos w=4u l=4u"), 1.0)
        nmos = budget.threshold_lines(instance("XMD MIRG AO SD VSS sg13_hv_nmos w=40u l=1u"), 1.0)
        self.assertEqual(pmos[0], "XMA A budget_gate VDD VDD sg13_hv_pmos w=4u l=4u")
        self.assertEqual(pmos[1], "VBUDGET budget_gate MIRG DC 0.001")
        self.assertEqual(nmos[1], "VBUDGET budget_gate AO DC -0.001")

    def test_sizes_and_line_range(self):
        resistor = netlist.Device("p", "c", instance("XR3 VC VSS VSS rppd w=0.5u l=898u"))
        _, (line,) = budget.edited_file(budget.Item("k", "core", "XR3", "length", 0.1, (resistor,)))
        self.assertAlmostEqual(netlist.spice_number(line.split("l=")[1]), 898e-6 * 1.01, delta=1e-15)
        mos = netlist.Device("p", "c", instance("XM1 D G S B sg13_hv_pmos w=280u l=0.7u ng=14"))
        _, (line,) = budget.edited_file(budget.Item("k", "amp", "XM1", "gate length", 3.0, (mos,)))
        self.assertEqual(line, "XM1 D G S B sg13_hv_pmos w=280u l=7.01e-07 ng=14")
        _, (line,) = budget.edited_file(budget.Item("k", "amp", "XM1", "gate width", 3.0, (mos,)))
        self.assertEqual(line, "XM1 D G S B sg13_hv_pmos w=0.000280001 l=0.7u ng=14")
        text = "a\nXM1 D G S B sg13_hv_nmos w=1u\n+ l=1u\nb\n"
        shifted = budget.shifted_text(text, instance("XM1 D G S B sg13_hv_nmos w=1u l=1u", first=2, last=3), ["new"])
        self.assertEqual(shifted, "a\nnew\nb\n")

    def test_drawn_shifts(self):
        mos = netlist.Device("xdut.xcore.xma", "cockcrowref_core", instance("XMA A G VDD VDD sg13_hv_pmos w=4u l=4u"))
        item = budget.Item("k", "core", "XMA", "current factor", 0.1, (mos,))
        self.assertAlmostEqual(budget.drawn_shift(item, [1.002], KIT_FIGURES), 0.2, delta=1e-9)
        item = budget.Item("k", "core", "XMA", "gate length", 3.0, (mos,))
        self.assertAlmostEqual(budget.drawn_shift(item, [3.996e-6], KIT_FIGURES), -4.0, delta=1e-6)
        item = budget.Item("k", "core", "XMA", "gate width", 3.0, (mos,))
        self.assertAlmostEqual(budget.drawn_shift(item, [4.002e-6], KIT_FIGURES), 2.0, delta=1e-6)
        item = budget.Item("k", "core", "XMA", "threshold", 1.1, (mos,))
        self.assertAlmostEqual(budget.drawn_shift(item, [-0.0012], KIT_FIGURES), -1.2, delta=1e-12)
        resistor = netlist.Device("xdut.xcore.xr1", "cockcrowref_core", instance("XR1 A B VSS rppd w=0.5u l=599.1u"))
        item = budget.Item("k", "core", "XR1", "length", 0.1, (resistor,))
        sheet, across, along = budget.rppd_terms(KIT_FIGURES, 0.5e-6, 599.1e-6)
        self.assertAlmostEqual(budget.drawn_shift(item, [1.0, 1.0, 0.0], KIT_FIGURES), sheet - across, delta=1e-12)


class GateSourceSimulationTest(unittest.TestCase):
    # each device is diode-connected at 1 uA, so the net's |VGS| rises by the threshold shift, less the
    # little that the drain's own rise gives back through the output conductance
    def test_magnitude_rises_by_the_shift(self):
        devices = {"nmos": "XM d d 0 0 sg13_hv_nmos w=4u l=4u", "pmos": "XM d d vdd vdd sg13_hv_pmos w=4u l=4u"}
        for polarity, line in devices.items():
            with self.subTest(polarity=polarity), tempfile.TemporaryDirectory() as folder:
                shifted = budget.threshold_lines(instance(line), 1.0)
                values = []
                for lines in ([line], shifted):
                    source = "I1 d 0 1u" if polarity == "pmos" else "I1 0 d 1u"
                    deck = "\n".join(["* gate source", library_lines("tt")[0], ".subckt one d vdd", *lines, ".ends",
                                      "V1 vdd 0 1.8", "X1 d vdd one", source, ".control", "set numdgt=10", "op",
                                      "print v(d)", ".endc", ".end"]) + "\n"
                    log = run_deck(Path(folder) / f"run_{len(values)}", deck)
                    values.append(budget.read_reading(log, "v(d)"))
                moved = values[1] - values[0]
                self.assertAlmostEqual(moved if polarity == "nmos" else -moved, 1e-3, delta=3e-5)


# READINGS

class ReadingTest(unittest.TestCase):
    def test_mid_reading(self):
        self.assertEqual(budget.read_mid("vref_mid = 5.992385e-01\n", "nominal"), 0.5992385)
        for log in ("", "vref_mid = nan\n", "vref_mid = 1.2e-01\n", "vref_mid = 9.5e-01\n",
                    "vref_mid = 0.6\nvref_mid = 0.61\n"):
            with self.subTest(log=log), self.assertRaises(RuntimeError):
                budget.read_mid(log, "nominal")

    def sweep(self, rows):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        halves = {"up": [row for row in rows if row[0] >= 27], "down": [row for row in rows[::-1] if row[0] <= 27]}
        for half, part in halves.items():
            Path(folder, f"sweep_{half}.dat").write_text("".join(f" {t:e}  {v:e}\n" for t, v in part))
        return Path(folder, "sweep")

    def test_sweep(self):
        temps = range(-20, 86)
        volts = budget.read_sweep(self.sweep([(t, 0.6 + 1e-5 * t) for t in temps]), "nominal", 0.6)
        self.assertEqual(len(volts), len(budget.TEMPERATURES))
        self.assertAlmostEqual(volts[budget.TEMPERATURES.index(27.0)], 0.60027, delta=1e-12)

    def test_bad_sweeps_fail(self):
        temps = list(range(-20, 86))
        cases = {"missing point": [(t, 0.6) for t in temps if t != 65],
                 "outside the band": [(t, 0.6 if t != 80 else 0.1) for t in temps],
                 "jump inside the band": [(t, 0.6 if t < 40 else 0.5) for t in temps],
                 "low state throughout": [(t, 0.35 - 1e-4 * t) for t in temps],
                 "empty": []}
        for case, rows in cases.items():
            with self.subTest(case=case), self.assertRaises(RuntimeError):
                budget.read_sweep(self.sweep(rows), "nominal", 0.6)

    def test_halves_must_start_alike(self):
        path = self.sweep([(t, 0.6) for t in range(-20, 86)])
        down = Path(f"{path}_down.dat")
        down.write_text(down.read_text().replace("6.000000e-01", "6.010000e-01", 1))
        with self.assertRaises(RuntimeError):
            budget.read_sweep(path, "nominal", 0.6)

    def test_code_pins(self):
        self.assertEqual(budget.code_lines(41, 1.62), ["alter v.xcode.v0 dc=1.62", "alter v.xcode.v1 dc=0",
                                                       "alter v.xcode.v2 dc=0", "alter v.xcode.v3 dc=1.62",
                                                       "alter v.xcode.v4 dc=0", "alter v.xcode.v5 dc=1.62"])
        for code in (-1, 64, 3.0, True):
            with self.subTest(code=code), self.assertRaises(ValueError):
                budget.code_lines(code, 1.8)

    def test_bench_figures(self):
        text = "vref_mid_mv = 605.1996\ncode = 28\nvref_mv = 599.6282\ntc_ppm = 8.340\n"
        self.assertEqual(budget.parse_bench_figures(text, "log"), {"vref_mid_mv": 605.1996, "code": 28.0,
                                                                   "tc_ppm": 8.34})
        for broken in (text.replace("tc_ppm = 8.340\n", ""), text.replace("28", "28.5"),
                       text.replace("8.340", "fast")):
            with self.assertRaises(ValueError):
                budget.parse_bench_figures(broken, "log")


class FreshnessTest(unittest.TestCase):
    def test_stale_or_missing_results_refused(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        with mock.patch.object(budget, "BUILD", folder), mock.patch.object(budget, "ROOT", folder.parent), \
                mock.patch.object(budget, "current_digest", return_value="now"):
            with self.assertRaises(ValueError):
                budget.load_results()
            for corner in budget.CORNER_ORDER:
                (folder / f"{corner}.json").write_text('{"digest": "now"}')
            self.assertEqual(set(budget.load_results()), set(budget.CORNER_ORDER))
            (folder / "fast_hot.json").write_text('{"digest": "before"}')
            with self.assertRaises(ValueError):
                budget.load_results()

    def test_digest_follows_the_netlists(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        (folder / "cockcrowref_core.spice").write_text("a\n")
        (folder / "fixture.sp").write_text("b\n")
        (folder / "trim.py").write_text("c\n")
        before = budget.inputs_digest(folder, folder / "fixture.sp", folder / "trim.py")
        (folder / "cockcrowref_core.spice").write_text("a \n")
        self.assertNotEqual(before, budget.inputs_digest(folder, folder / "fixture.sp", folder / "trim.py"))


if __name__ == "__main__":
    unittest.main()
