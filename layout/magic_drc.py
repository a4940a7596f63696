import argparse
import math
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MAGICRC = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"
BLOCKS = ["cockcrowref_trim", "cockcrowref_amp", "cockcrowref_core"]
OUT = ROOT / "build/magic_drc"

# Errors are accepted only inside these kit cells: the fixed npn13G2 and the cmim PCell, which
# layout/pcells.py names cmim_w..._l...
KIT_CELL = re.compile(r"npn13G2|cmim_w[0-9p]+_l[0-9p]+")

# Magic reads the kit's cells after 'gds readonly true', which keeps their layers as drawn.
SCRIPT = """\
gds readonly true
gds read {gds}
load {top}
units microns
select top cell
puts "MAGIC_DRC_CELL [cellname list self] [box values]"
drc on
drc style drc(full)
drc check
drc catchup
set why [drc listall why]
set total [drc list count total]
puts "MAGIC_DRC_BEGIN"
foreach {{rule boxes}} $why {{
    puts "RULE [llength $boxes] $rule"
    foreach box $boxes {{ puts "BOX $box" }}
}}
puts "MAGIC_DRC_END $total"
quit -noprompt
"""

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
CELL_LINE = re.compile(rf"MAGIC_DRC_CELL (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})")
RULE_LINE = re.compile(r"RULE (\d+) (.+)")
BOX_LINE = re.compile(rf"BOX ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})")
END_LINE = re.compile(r"MAGIC_DRC_END (\d+)")
MARGIN = 0.001


class ReportError(Exception):
    pass


# REPORT
def parse(text):
    """Cell name, bounding box and error boxes (rule, box) from Magic's output of SCRIPT."""
    lines = [line.rstrip() for line in text.splitlines()]
    cells = [CELL_LINE.fullmatch(line) for line in lines if line.startswith("MAGIC_DRC_CELL")]
    if len(cells) != 1 or cells[0] is None:
        raise ReportError("Magic printed no readable MAGIC_DRC_CELL line, so the top cell was not loaded")
    name, bounds = cells[0].group(1), tuple(float(v) for v in cells[0].groups()[1:])
    if lines.count("MAGIC_DRC_BEGIN") != 1:
        raise ReportError("Magic printed no MAGIC_DRC_BEGIN line, so its DRC did not finish")

    errors, rule, expected, total = [], None, 0, None
    for number, line in enumerate(lines[lines.index("MAGIC_DRC_BEGIN") + 1:], 1):
        if total is not None:
            break
        if match := RULE_LINE.fullmatch(line):
            if expected:
                raise ReportError(f"rule '{rule}' lists {expected} boxes fewer than its count")
            rule, expected = match.group(2), int(match.group(1))
        elif match := BOX_LINE.fullmatch(line):
            if not expected:
                raise ReportError(f"line {number} of the report is a box beyond its rule's count: {line}")
            x0, y0, x1, y1 = (float(v) for v in match.groups())
            if x0 > x1 or y0 > y1:
                raise ReportError(f"line {number} of the report is not a box: {line}")
            errors.append((rule, (x0, y0, x1, y1)))
            expected -= 1
        elif match := END_LINE.fullmatch(line):
            if expected:
                raise ReportError(f"rule '{rule}' lists {expected} boxes fewer than its count")
            total = int(match.group(1))
        else:
            raise ReportError(f"line {number} of the report cannot be read: {line}")
    if total is None:
        raise ReportError("Magic printed no MAGIC_DRC_END line, so the report is cut short")
    # Magic's count merges touching error areas, so it matches the boxes only in being zero or not.
    if (total == 0) != (not errors):
        raise ReportError(f"Magic counts {total} errors but lists {len(errors)} boxes")
    return name, bounds, errors


def rule_key(rule):
    """The rule names in the closing brackets of Magic's text, or the whole text."""
    match = re.search(r"\(([^()]+)\)\s*$", rule)
    return match.group(1) if match else rule


# CONTAINMENT
def inside(box, outer, margin=MARGIN):
    return (box[0] >= outer[0] - margin and box[1] >= outer[1] - margin
            and box[2] <= outer[2] + margin and box[3] <= outer[3] + margin)


def attribute(errors, instances):
    """Each error with the kit instance (cell, box) that holds it, or None where none does."""
    placed = []
    for rule, box in errors:
        holder = next((instance for instance in instances if inside(box, instance[1])), None)
        placed.append((rule, box, holder))
    return placed


def place(box, origin, rotation, magnification, x_reflection):
    """A child's box as seen in its parent, for a GDS reference (rotation in radians)."""
    corners = [(x, y) for x in (box[0], box[2]) for y in (box[1], box[3])]
    cos, sin = math.cos(rotation), math.sin(rotation)
    moved = []
    for x, y in corners:
        if x_reflection:
            y = -y
        x, y = x * magnification, y * magnification
        moved.append((origin[0] + x * cos - y * sin, origin[1] + x * sin + y * cos))
    xs, ys = [p[0] for p in moved], [p[1] for p in moved]
    return (round(min(xs), 6), round(min(ys), 6), round(max(xs), 6), round(max(ys), 6))


def kit_instances(gds, top):
    """Cell name and box, in the top cell's coordinates, of every kit cell placed under top."""
    import gdstk

    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise ReportError(f"{gds.name} has no cell {top}")
    found = []

    def walk(cell, chain):
        for reference in cell.references:
            child = reference.cell
            if isinstance(child, str):
                raise ReportError(f"{cell.name} refers to {child}, which {gds.name} does not hold")
            step = (tuple(reference.origin), reference.rotation, reference.magnification, reference.x_reflection)
            if reference.repetition.size > 1:
                raise ReportError(f"{cell.name} places {child.name} as an array, which this check does not read")
            if KIT_CELL.fullmatch(child.name):
                (x0, y0), (x1, y1) = child.bounding_box()
                box = (x0, y0, x1, y1)
                for outer in [step] + chain:
                    box = place(box, *outer)
                found.append((child.name, box))
            else:
                walk(child, [step] + chain)

    walk(cells[top], [])
    (x0, y0), (x1, y1) = cells[top].bounding_box()
    return found, (x0, y0, x1, y1)


# RUN
def run_magic(gds, top, folder):
    script = folder / f"{top}.tcl"
    script.write_text(SCRIPT.format(gds=gds, top=top))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=1800, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ReportError("magic is not installed")
    except subprocess.TimeoutExpired:
        raise ReportError("Magic did not finish in 30 minutes")
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ReportError(f"Magic exited with {result.returncode}; see {folder / f'{top}.log'}")
    return result.stdout


def check(top, text, instances, bounds):
    """Report lines for one block and whether it passes."""
    name, magic_bounds, errors = parse(text)
    if name != top:
        raise ReportError(f"Magic loaded {name}, not {top}")
    if not inside(bounds, magic_bounds, 0.5) or not inside(magic_bounds, bounds, 0.5):
        raise ReportError(f"Magic reads {top} as {magic_bounds}, the GDS holds {bounds}")
    placed = attribute(errors, instances)
    outside = [(rule, box) for rule, box, holder in placed if holder is None]
    counts = Counter((rule_key(rule), holder[0] if holder else "no kit cell") for rule, _, holder in placed)
    lines = [f"{top}: {len(errors)} error boxes, {len(outside)} outside the kit cells", "",
             f"{'rule':24} {'where':24} {'boxes':>6}"]
    lines += [f"{rule:24} {where:24} {count:6d}" for (rule, where), count in sorted(counts.items())]
    lines += ["", "error boxes (um)"]
    for rule, box, holder in placed:
        where = f"in {holder[0]} at {holder[1][0]:.3f} {holder[1][1]:.3f}" if holder else "OUTSIDE every kit cell"
        lines.append(f"{rule_key(rule):24} {box[0]:10.3f} {box[1]:10.3f} {box[2]:10.3f} {box[3]:10.3f}  {where}")
    return lines, not outside, counts


def main():
    parser = argparse.ArgumentParser(description="Magic's full DRC on each built block; every error box "
                                     "must lie inside a kit cell (npn13G2 or cmim) of the block.")
    parser.add_argument("blocks", nargs="*", default=BLOCKS)
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)

    failed = False
    for top in args.blocks:
        gds = ROOT / "build/layout" / f"{top}.gds"
        try:
            if not gds.exists():
                raise ReportError(f"{gds.relative_to(ROOT)} is missing; run make layout")
            instances, bounds = kit_instances(gds, top)
            text = run_magic(gds, top, OUT)
            lines, passed, counts = check(top, text, instances, bounds)
        except ReportError as error:
            print(f"magic-drc: {top}: FAIL, {error}")
            failed = True
            continue
        (OUT / f"{top}.rpt").write_text("\n".join(lines) + "\n")
        summary = ", ".join(f"{rule} {count} in {where}" for (rule, where), count in sorted(counts.items()))
        print(f"magic-drc: {top}: {'PASS' if passed else 'FAIL'}, {lines[0].split(': ', 1)[1]}"
              f"{'; ' + summary if summary else ''} ({(OUT / f'{top}.rpt').relative_to(ROOT)})")
        failed |= not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
