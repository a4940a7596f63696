import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ip import netlist  # noqa: E402

CASES = ROOT / "tests" / "cases" / "netlist"

NETLIST = """.subckt cell_core VDD VSS A B
* Q1 ARRAY
XQ1_1 A A VSS VSS npn13G2 Nx=1  $ unit
XQ1_2 A A VSS VSS npn13G2 Nx=1  $ unit
XQ2_1 B B VSS VSS npn13G2 Nx=1
XMA A G VDD VDD sg13_hv_pmos w=4u l=4u
+ as=1.36p ad=1.36p  $ continued
XR1 A VSS VSS rppd w=0.5u l=599.1u
XC1 A VSS cap_cmim w=10u l=10u
.ends cell_core
"""


def instance(line, file="cell.spice", first=1, last=1):
    return netlist.parse_instance(line, file, first, last)


def case(name):
    path = CASES / name
    return path.read_text(), path.name


# NUMBERS AND LINES

class NumberTest(unittest.TestCase):
    def test_suffixes(self):
        for text, value in (("4u", 4e-6), ("2.44u", 2.44e-6), ("1meg", 1e6), ("10f", 1e-14), ("-1m", -1e-3),
                            ("3e-9", 3e-9), ("0.5U", 0.5e-6), ("7", 7.0)):
            self.assertAlmostEqual(netlist.spice_number(text), value, delta=abs(value) * 1e-12)

    def test_garbled_numbers(self):
        for text in ("4uu", "{w}", "w", "", "1.2.3", "4 u"):
            with self.assertRaises(ValueError):
                netlist.spice_number(text)


class NetlistTest(unittest.TestCase):
    def test_cells_and_continuation(self):
        cells = netlist.parse_netlist(NETLIST, "cell.spice")
        names = [item.name for item in cells["cell_core"]]
        self.assertEqual(names, ["XQ1_1", "XQ1_2", "XQ2_1", "XMA", "XR1", "XC1"])
        mos = cells["cell_core"][3]
        self.assertEqual(mos.nodes, ("A", "G", "VDD", "VDD"))
        self.assertEqual(mos.model, "sg13_hv_pmos")
        self.assertEqual(mos.params["ad"], "1.36p")
        self.assertEqual((mos.first, mos.last), (6, 7))
        self.assertEqual(cells["cell_core"][0].params, {"nx": "1"})

    def test_unreadable_lines_fail(self):
        for line in ("R1 A B 1k", ".param w=4u", "XM1 A B C sg13_hv_nmos w=4u junk", "XM1 A w=4u"):
            with self.subTest(line=line), self.assertRaises(ValueError):
                netlist.parse_netlist(f".subckt c A B C\n{line}\n.ends c\n", "bad.spice")

    def test_structure_errors_fail(self):
        for text in (".subckt c A\nXM1 A A A A sg13_hv_nmos w=1u l=1u\n", ".ends c\n", "+ w=1u\n",
                     "XM1 A A A A sg13_hv_nmos w=1u l=1u\n"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                netlist.parse_netlist(text, "bad.spice")

    def test_size_needs_a_number(self):
        self.assertAlmostEqual(netlist.size(instance("XM1 D G S B sg13_hv_nmos w=4u l=2u"), "l"), 2e-6)
        for line in ("XM1 D G S B sg13_hv_nmos w={2*l} l=2u", "XM1 D G S B sg13_hv_nmos l=2u",
                     "XM1 D G S B sg13_hv_nmos w=-4u l=2u"):
            with self.subTest(line=line), self.assertRaises(ValueError):
                netlist.size(instance(line), "w")


# SUBCIRCUITS AND HIERARCHY

class NestedTest(unittest.TestCase):
    def setUp(self):
        self.text, self.file = case("nested.spice")
        self.cells = netlist.parse_netlist(self.text, self.file)

    def test_ports_leave_out_parameters(self):
        ports = netlist.parse_ports(self.text, self.file)
        self.assertEqual(ports, {"nest_top": ["VDD", "VSS", "IN", "OUT"], "nest_stage": ["VDD", "VSS", "IN", "OUT"],
                                 "nest_load": ["A", "B"]})

    def test_continued_instances(self):
        resistor = self.cells["nest_load"][0]
        self.assertEqual((resistor.first, resistor.last), (17, 19))
        self.assertEqual(resistor.params, {"w": "0.5u", "l": "10.2u", "m": "1"})
        self.assertAlmostEqual(netlist.size(resistor, "l"), 10.2e-6, delta=1e-18)
        mos = self.cells["nest_stage"][0]
        self.assertEqual(mos.where, "nested.spice line 11")
        self.assertEqual((mos.nodes, mos.model, mos.params["ng"]), (("OUT", "IN", "VSS", "VSS"), "sg13_hv_nmos", "2"))
        self.assertAlmostEqual(netlist.size(mos, "w"), 2.5e-6, delta=1e-18)
        self.assertAlmostEqual(netlist.spice_number(self.cells["nest_stage"][1].params["r"]), 1e6, delta=1e-6)

    def test_leaves_in_file_order(self):
        devices = list(netlist.leaves(self.cells, "nest_top", "xdut"))
        self.assertEqual([(device.path, device.cell, device.instance.model) for device in devices], [
            ("xdut.xfirst.xm1", "nest_stage", "sg13_hv_nmos"),
            ("xdut.xfirst.xload.xr", "nest_load", "rppd"),
            ("xdut.xsecond.xm1", "nest_stage", "sg13_hv_nmos"),
            ("xdut.xsecond.xload.xr", "nest_load", "rppd"),
            ("xdut.xcl", "nest_top", "cap_cmim")])

    def test_cell_inside_itself_fails(self):
        cells = netlist.parse_netlist(".subckt loop A\nXL A loop\n.ends loop\n", "loop.spice")
        with self.assertRaisesRegex(ValueError, "loop contains itself"):
            list(netlist.leaves(cells, "loop", "xdut"))


class BrokenNetlistTest(unittest.TestCase):
    def test_garbled_line(self):
        with self.assertRaisesRegex(ValueError, r"^garbled\.spice line 3: 'junk' follows the parameters$"):
            netlist.parse_netlist(*case("garbled.spice"))

    def test_missing_ends(self):
        with self.assertRaisesRegex(ValueError, r"^no_ends\.spice: nest_open has no \.ends$"):
            netlist.parse_netlist(*case("no_ends.spice"))

    def test_missing_subckt(self):
        with self.assertRaisesRegex(ValueError, r"^no_subckt\.spice line 1: XR1 stands outside a subcircuit$"):
            netlist.parse_netlist(*case("no_subckt.spice"))
        with self.assertRaisesRegex(ValueError, r"^lone\.spice line 1: \.ends outside a subcircuit$"):
            netlist.parse_ports(".ends nest_lost\n", "lone.spice")

    def test_wrong_ends_and_second_definition(self):
        with self.assertRaisesRegex(ValueError, r"line 3: \.ends b closes a$"):
            netlist.parse_netlist(".subckt a X\nXR X X X rppd w=1u l=1u\n.ends b\n", "ends.spice")
        with self.assertRaisesRegex(ValueError, r"line 3: a is defined twice$"):
            netlist.parse_netlist(".subckt a X\n.ends a\n.subckt a Y\n.ends a\n", "twice.spice")


# THE PROJECT'S NETLISTS

# an extracted netlist adds its parasitics as C and R lines, which only a reader told to skip them passes over
class ExtractedTest(unittest.TestCase):
    def test_parasitics_skipped(self):
        text = (CASES.parent / "limiter" / "extracted.spice").read_text()
        cells = {cell: instances for cell, _, instances in netlist.subcircuits(text, "extracted.spice", skip="cr")}
        self.assertEqual([instance.name for instance in cells["cockcrowref_enable"]], [f"X{n}" for n in range(6)])
        self.assertEqual(len(cells["cockcrowref_trim"]), 1)
        with self.assertRaisesRegex(ValueError, "extracted.spice line 9: cannot read 'C0 AO VSS 1.27f'"):
            netlist.subcircuits(text, "extracted.spice")

    def test_skipped_line_outside_a_subcircuit_fails(self):
        with self.assertRaisesRegex(ValueError, "C9 stands outside a subcircuit"):
            netlist.subcircuits("C9 a b 1f\n.subckt a x\n.ends a\n", "loose.spice", skip="c")


class ProjectTest(unittest.TestCase):
    def test_netlist_walk(self):
        devices = list(netlist.leaves(netlist.read_cells(ROOT / "ip"), "cockcrowref", "xdut"))
        paths = {device.path for device in devices}
        self.assertIn("xdut.xamp.xm2", paths)
        self.assertIn("xdut.xcore.xq2_32", paths)
        self.assertEqual(sum(1 for device in devices if device.instance.model == "npn13G2"), 36)

    def test_ports_of_every_block(self):
        ports = netlist.read_ports(ROOT / "ip")
        self.assertEqual(ports["cockcrowref"], ["VDD", "VSS", "EN", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4",
                                                "TRIM5", "VREF"])
        self.assertEqual(sorted(ports), sorted(netlist.read_cells(ROOT / "ip")))

    def test_one_instance(self):
        path = ROOT / "ip" / "cockcrowref_core.spice"
        self.assertEqual(netlist.read_instance(path, "XR3").model, "rppd")
        with self.assertRaisesRegex(ValueError, "has no XR99"):
            netlist.read_instance(path, "XR99")

    def test_folder_errors(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ValueError, "no netlists in"):
                netlist.read_cells(folder)
            for name in ("cockcrowref_a.spice", "cockcrowref_b.spice"):
                (Path(folder) / name).write_text(".subckt cockcrowref_a X\n.ends cockcrowref_a\n")
            with self.assertRaisesRegex(ValueError, "cockcrowref_a is defined twice"):
                netlist.read_ports(folder)


if __name__ == "__main__":
    unittest.main()
