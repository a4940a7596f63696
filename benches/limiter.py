#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.measure import report  # noqa: E402
from ip.netlist import read_instance, size, subcircuits  # noqa: E402
from tools.kit import signoff_runner  # noqa: E402

BAND_LOW = 0.3   # V, a working reference lies above this
FIGURES = ("limiter_m20_na", "limiter_85_na", "share_m20_uv", "share_85_uv")

# The limiter's drain current is the kit model's own operating-point output. Its share of VREF is the output
# with the limiter against the output with its width set 1000 times smaller, which leaves the circuit and its
# mismatch draw as they are. Both are read at -20 and at 85 C.
DECK = """* cockcrowref anti-windup limiter: its current and its share of VREF in the settled state at -20 and 85 C
.include {header}
.include {netlist}
.include {root}/benches/fixture.sp
.include {root}/ip/cockcrowref.spice
.param vdd={supply}

VSUP sup 0 {{vdd}}
XSUP sup vdd bench_supply
VRAIL rail 0 {{vdd}}
XEN sup en bench_pin
XCODE t0 t1 t2 t3 t4 t5 bench_code code=32 high={{vdd}}
XDUT vdd 0 en t0 t1 t2 t3 t4 t5 vref cockcrowref
XLOAD vref rail bench_load
.nodeset v(xdut.ao)=0.9 v(xdut.mirg)={{vdd-0.95}} v(xdut.vc)=0.6 v(vref)=0.6

.control
option temp=-20
op
let current = 1e9*@n.{device}.nsg13_hv_nmos[ids]
option temp=85
op
let current = 1e9*@n.{device}.nsg13_hv_nmos[ids]
alter @n.{device}.nsg13_hv_nmos[w] = 4e-9
op
option temp=-20
op
let limiter_m20_na = op1.current
let limiter_85_na = op2.current
let share_m20_uv = 1e6*abs(op1.v(vref) - op4.v(vref))
let share_85_uv = 1e6*abs(op2.v(vref) - op3.v(vref))
let low = op1.v(vref)
let high = op2.v(vref)
if low < {band_low} or high < {band_low}
  echo "operating point is off: vref $&low V at -20 C, $&high V at 85 C"
else
  print limiter_m20_na limiter_85_na share_m20_uv share_85_uv
end
.endc
.end
"""


def limiter_path(netlist_text, name="netlist"):
    """ngspice path of the limiter in the simulated netlist. The extracted enable block numbers its devices
    afresh, so the limiter is the one device with the schematic limiter's nets, model and size."""
    schematic = read_instance(ROOT / "ip" / "cockcrowref_enable.spice", "XMAW")
    width, length = size(schematic, "w"), size(schematic, "l")
    cells = {cell: instances for cell, _, instances in subcircuits(netlist_text, name, skip="cr")}
    if "cockcrowref_enable" not in cells:
        raise ValueError(f"{name} holds no cockcrowref_enable")
    found = [instance for instance in cells["cockcrowref_enable"]
             if instance.model == schematic.model and instance.nodes == schematic.nodes
             and abs(size(instance, "w") / width - 1) < 0.01 and abs(size(instance, "l") / length - 1) < 0.01]
    if len(found) != 1:
        raise ValueError(f"{len(found)} devices of {name}'s cockcrowref_enable match the limiter "
                         f"{' '.join(schematic.nodes)} {schematic.model} w={schematic.params['w']} "
                         f"l={schematic.params['l']}, one expected")
    return f"xdut.xenable.{found[0].name.lower()}"


def figures(log):
    """The four printed figures of the deck's log; all must be there."""
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)$", log, re.M))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise RuntimeError(f"the limiter deck printed no {', '.join(missing)}")
    return [(name, float(values[name])) for name in FIGURES]


def main():
    environment = os.environ
    netlist = Path(environment["SIGNOFF_NETLIST"])
    text = DECK.format(header=environment["SIGNOFF_HEADER"], netlist=netlist, root=ROOT,
                       supply=environment["SIGNOFF_VDD"], band_low=BAND_LOW,
                       device=limiter_path(netlist.read_text(), netlist.name))
    return figures(signoff_runner(environment["SIGNOFF_DIR"])("limiter", text))


if __name__ == "__main__":
    try:
        sys.exit(report("limiter.py", main, digits=6))
    except (KeyError, OSError, RuntimeError) as error:
        sys.stderr.write(f"limiter.py: {error}\n")
        sys.exit(1)
