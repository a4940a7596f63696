import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ip import netlist  # noqa: E402
from tools import pdnodes  # noqa: E402

NODES = ["xdut.mirg", "xdut.xamp.tail", "xdut.xbuffer.d"]


def log(values):
    return "".join(f"node{index}              =  {value}\n" for index, value in enumerate(values))


class NodeListTest(unittest.TestCase):
    def setUp(self):
        self.nodes = pdnodes.inner_nodes(netlist.read_cells(ROOT / "ip"))

    def test_inner_nodes_of_every_block(self):
        for node in ("xdut.mirg", "xdut.enb", "xdut.xamp.tail", "xdut.xamp.d", "xdut.xcore.a", "xdut.xcore.sb",
                     "xdut.xbuffer.si", "xdut.xbuffer.ss", "xdut.xtrim.s5_31"):
            self.assertIn(node, self.nodes)

    def test_ports_are_not_inner_nodes(self):
        for node in ("xdut.vdd", "xdut.vref", "xdut.en", "xdut.xamp.inp", "xdut.xcore.ao", "xdut.xtrim.top"):
            self.assertNotIn(node, self.nodes)
        self.assertEqual(len(self.nodes), len(set(self.nodes)))


class ReadingTest(unittest.TestCase):
    def test_nearer_rail_either_way(self):
        rows = pdnodes.readings(log(["1.7990e+00", "2.0e-03", "3.1e-01"]), NODES, 1.8)
        self.assertEqual([(rail, round(distance * 1e3, 3)) for _, _, rail, distance in rows],
                         [("VDD", 1.0), ("VSS", 2.0), ("VSS", 310.0)])
        rows = pdnodes.readings(log(["1.2e-03", "1.7e+00", "1.5e+00"]), NODES, 1.8)
        self.assertEqual([rail for _, _, rail, _ in rows], ["VSS", "VDD", "VDD"])
        self.assertAlmostEqual(rows[2][3], 0.3, delta=1e-9)

    def test_loose_node_flagged(self):
        text = pdnodes.table(pdnodes.readings(log(["1.8", "0.0", "0.1319"]), NODES, 1.8), "tt")
        flagged = [line.split()[0] for line in text.splitlines() if line.endswith("not held")]
        self.assertEqual(flagged, ["xbuffer.d"])

    def test_missing_reading_refused(self):
        with self.assertRaises(ValueError):
            pdnodes.readings(log(["1.8", "0.0"]), NODES, 1.8)

    def test_garbled_reading_refused(self):
        with self.assertRaises(ValueError):
            pdnodes.readings(log(["1.8", "0.0", "failed"]), NODES, 1.8)


if __name__ == "__main__":
    unittest.main()
