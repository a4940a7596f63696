import argparse
import math
import os
import re
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MAGICRC = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"
PCELLS = ROOT / "build/layout/pcells"
OUT = ROOT / "build/magic_drc"
TIMEOUT = 1800
BOUNDARY_LAYER = 189

# Magic reads the kit's cells after 'gds readonly true', which keeps their layers as drawn.
# Each top cell is flattened into a new cell before the check. Magic's listall re-checks only the
# loaded cell's own shapes and the areas where its subcells interact, and on a top with blocks below
# it that missed errors and listed others three times.
SCRIPT = """\
puts "MAGIC_DRC_RUN {top}"
gds readonly true
gds read {gds}
load {top}
flatten {top}{flat}
load {top}{flat}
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
"""

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
CELL_LINE = re.compile(rf"MAGIC_DRC_CELL (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})")
RULE_LINE = re.compile(r"RULE (\d+) (.+)")
BOX_LINE = re.compile(rf"BOX ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})")
END_LINE = re.compile(r"MAGIC_DRC_END (\d+)")
MARGIN = 0.001
FLAT = "_flat"
OUTSIDE = "no kit cell"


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


def bare_counts(text, cells):
    """Boxes per rule for each kit cell, from Magic's output of one session over the bare cells;
    cells maps each name to its outline in the GDS."""
    sections, name = {}, None
    for line in text.splitlines():
        if line.startswith("MAGIC_DRC_RUN "):
            name = line.split(" ", 1)[1].strip()
            if name in sections:
                raise ReportError(f"the bare run checks {name} twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)

    counts = {}
    for cell, bounds in cells.items():
        if cell not in sections:
            raise ReportError(f"the bare run printed nothing for {cell}")
        try:
            errors = loaded("\n".join(sections[cell]), cell, bounds)
        except ReportError as error:
            raise ReportError(f"bare {cell}: {error}")
        counts[cell] = Counter(rule for rule, _ in errors)
    return counts


def loaded(text, top, bounds):
    """The error boxes of one run, once Magic is seen to have checked the flat copy of top."""
    name, magic_bounds, errors = parse(text)
    if name != top + FLAT:
        raise ReportError(f"Magic loaded {name}, not {top + FLAT}")
    if not inside(bounds, magic_bounds, 0.5) or not inside(magic_bounds, bounds, 0.5):
        raise ReportError(f"Magic reads {top} as {magic_bounds}, the GDS holds {bounds}")
    return errors


# CONTAINMENT
def inside(box, outer, margin=MARGIN):
    return (box[0] >= outer[0] - margin and box[1] >= outer[1] - margin
            and box[2] <= outer[2] + margin and box[3] <= outer[3] + margin)


def attribute(errors, instances, allowed):
    """The index of the kit instance that each error box is charged to, or None where none holds it.

    Abutting kit cells can overlap, so a box inside several instances goes to the first of them,
    by cell name and place, whose bare cell still has room for its rule. Boxes with fewer holders
    are charged first. Neither the order of Magic's list nor that of the GDS changes the outcome."""
    order = sorted(range(len(instances)), key=lambda i: instances[i])
    holders = [[i for i in order if inside(box, instances[i][1])] for _, box in errors]
    used, charged = Counter(), [None] * len(errors)
    for k in sorted(range(len(errors)), key=lambda k: (len(holders[k]), errors[k])):
        rule = errors[k][0]
        room = [i for i in holders[k] if used[i, rule] < allowed.get(instances[i][0], {}).get(rule, 0)]
        pick = (room or holders[k] or [None])[0]
        if pick is not None:
            used[pick, rule] += 1
        charged[k] = pick
    return charged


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


def geometry(cell):
    return sorted((polygon.layer, polygon.datatype, tuple(sorted(map(tuple, polygon.points.round(4).tolist()))))
                  for polygon in cell.get_polygons())


def kit_instances(gds, top, kit_cells):
    """Cell name and box, in the top cell's coordinates, of every kit cell placed under top, top's
    outline, and the outline of each kit cell found. kit_cells maps a kit cell's name to the GDS of
    its bare copy."""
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
            if child.name in kit_cells:
                box = outline(child)
                for outer in [step] + chain:
                    box = place(box, *outer)
                found.append((child.name, box))
            else:
                walk(child, [step] + chain)

    walk(cells[top], [])

    # A bare count holds only for the cell that was checked bare.
    outlines = {}
    for name in sorted({cell for cell, _ in found}):
        bare = gdstk.read_gds(str(kit_cells[name]))
        copy = next((cell for cell in bare.cells if cell.name == name), None)
        if copy is None or geometry(copy) != geometry(cells[name]):
            raise ReportError(f"{name} in {gds.name} differs from {kit_cells[name].name}, so its bare count does not apply")
        outlines[name] = outline(copy)
    return found, drawn_outline(cells[top]), outlines


def outline(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x0, y0, x1, y1)


def drawn_outline(cell):
    """Outline of a cell's shapes without its prBoundary, which Magic leaves out of its box."""
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons() if polygon.layer != BOUNDARY_LAYER]
    if not boxes:
        raise ReportError(f"{cell.name} holds no shapes")
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


# RUN
def run_magic(runs, folder, name):
    """Magic's output of SCRIPT on each (GDS, top cell) of runs, in one session."""
    script = folder / f"{name}.tcl"
    script.write_text("".join(SCRIPT.format(gds=gds, top=top, flat=FLAT) for gds, top in runs) + "quit -noprompt\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ReportError("magic is not installed")
    except subprocess.TimeoutExpired:
        raise ReportError(f"Magic did not finish in {TIMEOUT // 60} minutes")
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ReportError(f"Magic exited with {result.returncode}; see {folder / f'{name}.log'}")
    return result.stdout


# CHECK
def check(top, text, instances, bounds, allowed):
    """Report lines for one top cell and whether it passes. Every error box must lie inside a kit
    cell instance, and each instance may show only its bare cell's rules, each at most as often."""
    errors = loaded(text, top, bounds)
    charged = attribute(errors, instances, allowed)

    # boxes found, allowed and beyond, per rule and kit cell
    placed = Counter(cell for cell, _ in instances)
    per_instance = Counter((index, rule) for (rule, _), index in zip(errors, charged))
    rows = {}
    for cell in placed:
        for rule, count in allowed.get(cell, {}).items():
            rows[rule, cell] = [0, count * placed[cell], 0]
    for (index, rule), count in per_instance.items():
        cell = OUTSIDE if index is None else instances[index][0]
        limit = 0 if index is None else allowed.get(cell, {}).get(rule, 0)
        row = rows.setdefault((rule, cell), [0, 0, 0])
        row[0] += count
        row[2] += max(0, count - limit)
    outside = sum(row[0] for (_, cell), row in rows.items() if cell == OUTSIDE)
    beyond = sum(row[2] for (_, cell), row in rows.items() if cell != OUTSIDE)
    passed = not outside and not beyond

    lines = [f"{top}: {'PASS' if passed else 'FAIL'}, {len(errors)} error boxes, {outside} outside every kit cell, "
             f"{beyond} beyond the bare counts",
             "", f"{'rule':16} {'kit cell':26} {'instances':>9} {'found':>6} {'allowed':>7} {'beyond':>6}"]
    for (rule, cell), (count, limit, over) in sorted(rows.items(), key=lambda item: (rule_key(item[0][0]), item[0][1])):
        lines.append(f"{rule_key(rule):16} {cell:26} {placed[cell]:9d} {count:6d} {limit:7d} {over:6d}")
    lines += ["", "error boxes (um)"]
    for (rule, box), index in zip(errors, charged):
        if index is None:
            where = "OUTSIDE every kit cell"
        else:
            cell, outer = instances[index]
            over = per_instance[index, rule] > allowed.get(cell, {}).get(rule, 0)
            where = f"in {cell} at {outer[0]:.3f} {outer[1]:.3f}{', BEYOND its bare count' if over else ''}"
        lines.append(f"{rule_key(rule):16} {box[0]:10.3f} {box[1]:10.3f} {box[2]:10.3f} {box[3]:10.3f}  {where}")
    return lines, passed, rows


def main():
    parser = argparse.ArgumentParser(description="Magic's full DRC on each listed top cell; every error box must "
                                     "lie inside a kit cell instance, within the rules and counts of that kit "
                                     "cell checked bare in the same run.")
    parser.add_argument("gds", nargs="+", type=Path, help="GDS files, each with its top cell named as the file")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    kit_cells = {path.stem: path.resolve() for path in sorted(PCELLS.glob("*.gds"))}

    # KIT CELLS UNDER EACH TOP
    failed, placements = False, {}
    for gds in args.gds:
        top = gds.stem
        try:
            if top in placements:
                raise ReportError(f"{gds} is listed twice")
            if not gds.exists():
                raise ReportError(f"{gds} is missing")
            placements[top] = (gds.resolve(), *kit_instances(gds, top, kit_cells))
        except ReportError as error:
            print(f"magic-drc: {top}: FAIL, {error}")
            failed = True

    # BARE KIT CELLS
    used = {}
    for _, _, _, outlines in placements.values():
        used.update(outlines)
    used = dict(sorted(used.items()))
    start = time.monotonic()
    try:
        allowed = bare_counts(run_magic([(kit_cells[cell], cell) for cell in used], OUT, "bare"), used) if used else {}
    except ReportError as error:
        print(f"magic-drc: bare kit cells: FAIL, {error}")
        for top in placements:
            print(f"magic-drc: {top}: FAIL, its kit cells have no bare counts")
        return 1
    lines = [f"{cell:26} " + (", ".join(f"{rule_key(rule)} {count}" for rule, count in sorted(allowed[cell].items()))
                              or "none") for cell in used]
    (OUT / "bare.rpt").write_text("\n".join(lines) + "\n")
    print(f"magic-drc: bare kit cells: {len(used)} checked in {time.monotonic() - start:.1f} s "
          f"({(OUT / 'bare.rpt').relative_to(ROOT)})")
    for line in lines:
        print(f"magic-drc:   {line}")

    # TOP CELLS
    for top, (gds, instances, bounds, _) in placements.items():
        start = time.monotonic()
        try:
            text = run_magic([(gds, top)], OUT, top)
            lines, passed, _ = check(top, text, instances, bounds, allowed)
        except ReportError as error:
            print(f"magic-drc: {top}: FAIL, {error}")
            failed = True
            continue
        (OUT / f"{top}.rpt").write_text("\n".join(lines) + "\n")
        print(f"magic-drc: {lines[0]}, {len(instances)} kit cell instances, {time.monotonic() - start:.1f} s "
              f"({(OUT / f'{top}.rpt').relative_to(ROOT)})")
        for line in lines[2:lines.index("error boxes (um)") - 1]:
            print(f"magic-drc:   {line}")
        failed |= not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
