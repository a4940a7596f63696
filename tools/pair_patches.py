#!/usr/bin/env python3
import difflib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
AMPLIFIER = "ip/cockcrowref_amp.spice"

HEAD = "* OUT side 22/18 wider, so zero differential input raises OUT by n VT ln(22/18)"
M1 = "XM1 D INP TAIL VDD sg13_hv_pmos w=360u l=1.4u ng=18 as=74.4p ad=68.4p ps=407u pd=367u  $ weak inversion, gm/ID 26; L for output resistance"
M2 = "XM2 OUT INN TAIL VDD sg13_hv_pmos w=440u l=1.4u ng=22 as=89.6p ad=83.6p ps=489u pd=448u  $ 22 fingers against 18, about 8 mV"
WIDE = "sg13_hv_pmos w=440u l=1.4u ng=22 as=89.6p ad=83.6p ps=489u pd=448u"
NARROW = "sg13_hv_pmos w=360u l=1.4u ng=18 as=74.4p ad=68.4p ps=407u pd=367u"
EVEN = "sg13_hv_pmos w=400u l=1.4u ng=20 as=82p ad=76p ps=448u pd=408u"

PATCHES = {
    "tests/faults/flipped_pair_ratio.patch": (
        "Deliberate test bug: the input pair's width ratio is flipped, so the built-in offset\n"
        "pulls OUT down at zero differential input and holds the core in its zero-current state.\n"
        "Applied by signoff to a copy of the project; nothing in the product selects it.\n"
        "Written by tools/pair_patches.py.\n",
        {HEAD: "* D side 22/18 wider, so zero differential input lowers OUT by n VT ln(22/18)",
         M1: f"XM1 D INP TAIL VDD {WIDE}  $ 22 fingers, on the diode side",
         M2: f"XM2 OUT INN TAIL VDD {NARROW}  $ 18 fingers"}),
    "tests/cases/symmetric_pair.patch": (
        "Deliberate change for the start-up experiment, never applied to the product: both halves of\n"
        "the input pair get 20 fingers, so the pair has no built-in offset and only mismatch decides\n"
        "whether the core leaves its zero-current state.\n"
        "Written by tools/pair_patches.py.\n",
        {HEAD: "* both halves 20 fingers, no built-in offset",
         M1: f"XM1 D INP TAIL VDD {EVEN}  $ 20 fingers",
         M2: f"XM2 OUT INN TAIL VDD {EVEN}  $ 20 fingers, as XM1"}),
}


def main():
    source = (ROOT / AMPLIFIER).read_text()
    for name, (preamble, changes) in PATCHES.items():
        changed = source
        for old, new in changes.items():
            if old not in changed:
                print(f"pair_patches: {AMPLIFIER} no longer holds: {old}", file=sys.stderr)
                return 1
            changed = changed.replace(old, new)
        diff = difflib.unified_diff(source.splitlines(keepends=True), changed.splitlines(keepends=True),
                                    f"a/{AMPLIFIER}", f"b/{AMPLIFIER}")
        (ROOT / name).write_text(preamble + "\n" + "".join(diff))
    return 0


if __name__ == "__main__":
    sys.exit(main())
