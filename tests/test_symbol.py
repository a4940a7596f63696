import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/symbol"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
XSCHEMRC = KIT / "libs.tech/xschem/xschemrc"
MACRO = "cockcrowref"
INSTANCE = "Xref"


# NETLIST READING
def logical_lines(text):
    """SPICE lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        raw = raw.rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    return lines


def subckt_ports(text, name):
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1] == name:
            return tokens[2:]
    raise AssertionError(f"no .subckt {name}")


def instance_pins(text, instance, model):
    """The nets of one instance line, which must call model."""
    found = [line.split() for line in logical_lines(text) if line.split()[0] == instance]
    if len(found) != 1:
        raise AssertionError(f"the netlist has {len(found)} instance lines {instance}, not one")
    tokens = [token for token in found[0] if "=" not in token]
    if tokens[-1] != model:
        raise AssertionError(f"{instance} calls {tokens[-1]}, not {model}")
    return tokens[1:-1]


def compare(pins, ports):
    if len(pins) != len(ports):
        raise AssertionError(f"the instance has {len(pins)} pins, the .subckt {len(ports)}")
    for number, (pin, port) in enumerate(zip(pins, ports), 1):
        if pin != port:
            raise AssertionError(f"pin {number} of the instance is {pin} where the .subckt has {port}")


# XSCHEM
def netlist(schematic, library, folder):
    """xschem's SPICE netlist of schematic, with library on the symbol path and HOME in folder."""
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home), PWD=str(folder), PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent),
               XSCHEM_USER_LIBRARY_PATH=str(library))
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set undo_type memory",
               "-o", str(folder), str(schematic)]
    try:
        result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=120,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise AssertionError("xschem is not installed")
    except subprocess.TimeoutExpired:
        raise AssertionError("xschem did not finish in 120 s")
    if result.returncode != 0:
        raise AssertionError(f"xschem exited with {result.returncode}: {(result.stdout + result.stderr)[-600:]}")
    path = folder / f"{schematic.stem}.spice"
    if not path.exists():
        raise AssertionError(f"xschem wrote no {path.name}")
    return path.read_text()


class SymbolTest(unittest.TestCase):
    def test_instance_pins_follow_the_subckt(self):
        ports = subckt_ports((ROOT / "ip/cockcrowref.spice").read_text(), MACRO)
        with tempfile.TemporaryDirectory() as folder:
            text = netlist(CASES / "placed.sch", ROOT / "ip", Path(folder))
        compare(instance_pins(text, INSTANCE, MACRO), ports)

        # The netlist must call the macro, not define it, or it would hide ip/cockcrowref.spice.
        self.assertFalse(any(line.lower().startswith(f".subckt {MACRO}") for line in logical_lines(text)))

    def test_swapped_pins_fail(self):
        ports = subckt_ports((ROOT / "ip/cockcrowref.spice").read_text(), MACRO)
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "copy"
            (copy / "ip").mkdir(parents=True)
            shutil.copy(ROOT / "ip/cockcrowref.sym", copy / "ip")
            subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / "swapped_trim.patch")], cwd=copy, check=True)
            text = netlist(CASES / "placed.sch", copy / "ip", Path(folder))
        with self.assertRaisesRegex(AssertionError, "pin 6 of the instance is TRIM3 where the .subckt has TRIM2"):
            compare(instance_pins(text, INSTANCE, MACRO), ports)


class NetlistTest(unittest.TestCase):
    def ports(self):
        return subckt_ports((ROOT / "ip/cockcrowref.spice").read_text(), MACRO)

    def test_known_netlist(self):
        pins = instance_pins((CASES / "known.spice").read_text(), INSTANCE, MACRO)
        self.assertEqual(pins, ["VDD", "VSS", "EN", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "VREF"])
        compare(pins, self.ports())

    def test_continued_line(self):
        compare(instance_pins((CASES / "continued.spice").read_text(), INSTANCE, MACRO), self.ports())

    def test_no_instance_fails(self):
        with self.assertRaisesRegex(AssertionError, "0 instance lines Xref"):
            instance_pins((CASES / "no_instance.spice").read_text(), INSTANCE, MACRO)

    def test_other_model_fails(self):
        with self.assertRaisesRegex(AssertionError, "calls cockcrowref_buffer"):
            instance_pins((CASES / "other_model.spice").read_text(), INSTANCE, MACRO)

    def test_reordered_subckt_fails(self):
        pins = instance_pins((CASES / "known.spice").read_text(), INSTANCE, MACRO)
        ports = subckt_ports((CASES / "reordered.spice").read_text(), MACRO)
        with self.assertRaisesRegex(AssertionError, "pin 6 of the instance is TRIM2 where the .subckt has TRIM3"):
            compare(pins, ports)
        with self.assertRaisesRegex(AssertionError, "pin 6 of the instance is TRIM3 where the .subckt has TRIM2"):
            compare(ports, pins)

    def test_missing_pin_fails(self):
        with self.assertRaisesRegex(AssertionError, "9 pins, the .subckt 10"):
            compare(self.ports()[:-1], self.ports())

    def test_missing_subckt_fails(self):
        with self.assertRaisesRegex(AssertionError, "no .subckt cockcrowref"):
            subckt_ports((CASES / "known.spice").read_text(), MACRO)


class XschemRunTest(unittest.TestCase):
    def assert_fake_fails(self, script, pattern):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "xschem"
            path.write_text(script)
            path.chmod(0o755)
            with mock.patch.dict(os.environ, {"PATH": folder}):
                with self.assertRaisesRegex(AssertionError, pattern):
                    netlist(CASES / "placed.sch", ROOT / "ip", Path(folder))

    def test_missing_xschem_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PATH": folder}):
            with self.assertRaisesRegex(AssertionError, "xschem is not installed"):
                netlist(CASES / "placed.sch", ROOT / "ip", Path(folder))

    def test_failing_xschem_fails(self):
        self.assert_fake_fails("#!/bin/sh\necho 'Error: undriven node: EN'\nexit 10\n", "exited with 10")

    def test_silent_xschem_fails(self):
        self.assert_fake_fails("#!/bin/sh\nexit 0\n", "wrote no placed.spice")


if __name__ == "__main__":
    unittest.main()
