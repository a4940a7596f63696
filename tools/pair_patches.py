#!/usr/bin/env python3
import difflib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
AMPLIFIER = "ip/cockcrowref_amp.spice"

HEAD = "* OUT side 26/14 wider, so zero differential input raises OUT by n VT ln(26/14), about 24 mV"
M1 = "XM1 D INP TAIL VDD sg13_hv_pmos w=280u l=0.7u ng=14 as=59.52p ad=53.2p ps=325.6u pd=285.6u  $ weak inversion, short for less gate-to-well capacitance"
M2 = "XM2 OUT INN TAIL VDD sg13_hv_pmos w=520u l=0.7u ng=26 as=104.2p ad=98.8p ps=569.8u pd=530.4u  $ 26 fingers against 14"
BALANCE = "XM1C TAIL INP TAIL VDD sg13_hv_pmos w=240u l=0.7u ng=12 as=52.08p ad=45.6p ps=284.9u pd=244.8u  $ 12 fingers, 14 + 12 = 26"
EVEN = "sg13_hv_pmos w=400u l=0.7u ng=20 as=82p ad=76p ps=448u pd=408u"

PATCHES = {
    "tests/faults/swapped_pair_drains.patch": (
        "Deliberate test bug: the drains of the input pair are swapped, so the amplifier's gain from the\n"
        "taps to AO changes sign, the loop through the core feeds back positively, and the core does not\n"
        "come to its working point: VREF ends far outside 560 to 640 mV after enable.\n"
        "Applied by signoff to a copy of the project; nothing in the product selects it.\n"
        "Written by tools/pair_patches.py.\n",
        {M1: M1.replace("XM1 D INP", "XM1 OUT INP"),
         M2: M2.replace("XM2 OUT INN", "XM2 D INN")}),
    "tests/cases/symmetric_pair.patch": (
        "Deliberate change for the start-up experiment, never applied to the product: both halves of\n"
        "the input pair get 20 fingers, so the pair has no built-in offset and only mismatch decides\n"
        "whether the core leaves its zero-current state.\n"
        "Written by tools/pair_patches.py.\n",
        {HEAD: "* both halves 20 fingers, no built-in offset",
         M1: f"XM1 D INP TAIL VDD {EVEN}  $ 20 fingers",
         M2: f"XM2 OUT INN TAIL VDD {EVEN}  $ 20 fingers, as XM1",
         BALANCE + "\n": ""}),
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
