#!/usr/bin/env python3
import argparse
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import kit  # noqa: E402
from tools.kit import KIT, ROOT, run_deck  # noqa: E402

DEFAULT_OUT = ROOT / "build" / "gmid"

# CORNERS
CORNERS = {name: (values[0], values[4], values[5]) for name, values in kit.CORNERS.items()}  # MOS section, vdd, temp

# SWEEP SETUP
LENGTHS = {  # um
    "nmos": (0.45, 0.7, 1, 2, 4, 8),
    "pmos": (0.4, 0.7, 1, 2, 4, 8),
}
WIDTH = 10.0  # um, single finger
DIFFUSION = 0.34  # um, source and drain extension
STEP_MV = 5
OP_VALUES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")

# vgs is signed (negative for pmos), id is the model channel current ids (positive for both),
# id_w_a_per_m is in A/m (numerically equal to uA/um), cgg_f includes overlap
COLUMNS = ("length_um", "vgs_v", "id_a", "gm_s", "gds_s", "gm_id_per_v",
           "id_w_a_per_m", "cgg_f")


# DECK
def points(corner):
    return round(CORNERS[corner][1] * 1000 / STEP_MV) + 1


def vector(index, device, value):
    return f"@n.xl{index}.nsg13_hv_{device}[{value}]"


def deck(corner, device, pdk_root):
    section, vdd, temp = CORNERS[corner]
    sign = -1 if device == "pmos" else 1
    area = WIDTH * DIFFUSION * 1e-12
    perimeter = 2 * (WIDTH + DIFFUSION) * 1e-6
    vectors = [vector(index, device, value)
               for index in range(len(LENGTHS[device])) for value in OP_VALUES]

    lines = [
        f"gm/ID sweep {corner} {device}",
        f".lib {pdk_root}/{KIT}/libs.tech/ngspice/models/cornerMOShv.lib {section}",
        f".temp {temp}",
        f"VD d 0 {sign * vdd / 2:.6g}",
        "VG g 0 0",
    ]
    for index, length in enumerate(LENGTHS[device]):
        lines.append(
            f"XL{index} d g 0 0 sg13_hv_{device} w={WIDTH:g}u l={length:g}u ng=1"
            f" as={area:.6g} ad={area:.6g} ps={perimeter:.6g} pd={perimeter:.6g}")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"dc VG 0 {sign * vdd:.6g} {sign * STEP_MV / 1000:.6g}",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# SWEEP PARSING
def parse_sweep(text, corner, device):
    lines = text.splitlines()
    if not lines:
        raise ValueError("sweep output is empty")
    lengths = LENGTHS[device]
    width = 1 + len(lengths) * len(OP_VALUES)
    if len(lines[0].split()) != width:
        raise ValueError("sweep header has the wrong number of vectors")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise ValueError(f"sweep line {number}: expected {width} fields")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"sweep line {number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"sweep line {number}: value not finite")
        values.append(row)
    if len(values) != points(corner):
        raise ValueError(f"sweep has {len(values)} points, expected {points(corner)}")

    # gm and gds come from the PSP operating-point vectors, so no numerical derivative is taken
    sign = -1 if device == "pmos" else 1
    rows = []
    for index, length in enumerate(lengths):
        for step, row in enumerate(values):
            vgs = row[0]
            if abs(vgs - sign * step * STEP_MV / 1000) > 1e-6:
                raise ValueError(f"sweep point {step}: vgs {vgs} off the grid")
            ids, gm, gds, cgg, cgsol, cgdol = row[1 + index * len(OP_VALUES):][:len(OP_VALUES)]
            if ids <= 0:
                raise ValueError(f"L={length} um, vgs={vgs}: drain current {ids} not positive")
            rows.append({
                "length_um": float(length),
                "vgs_v": vgs,
                "id_a": ids,
                "gm_s": gm,
                "gds_s": gds,
                "gm_id_per_v": gm / ids,
                "id_w_a_per_m": ids / (WIDTH * 1e-6),
                # the model's cgg leaves out the overlap, so cgsol and cgdol are added
                "cgg_f": cgg + cgsol + cgdol,
            })
    return rows


# TABLE FILES
def write_table(path, rows):
    path = Path(path)
    temporary = path.with_suffix(".tmp")
    with open(temporary, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(",".join(f"{row[name]:.9g}" for name in COLUMNS) + "\n")
    temporary.replace(path)


def read_table(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read table ({error.strerror})") from None
    if not lines or lines[0].strip() != ",".join(COLUMNS):
        raise ValueError(f"{path}: missing or wrong header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.strip().split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: line {number} is garbled")
        rows.append(dict(zip(COLUMNS, values)))
    if not rows:
        raise ValueError(f"{path}: table has no rows")
    return rows


def load(corner, device, folder=DEFAULT_OUT):
    return read_table(Path(folder) / f"{corner}_{device}.csv")


# LOOKUP
def lookup(table, length, gm_id):
    curve = [row for row in table if abs(row["length_um"] - length) < 1e-9]
    if not curve:
        raise ValueError(f"length {length} um is not in the table")
    curve.sort(key=lambda row: abs(row["vgs_v"]))

    # keep the strong-to-weak side, from the gm/id peak towards full gate drive
    peak = max(range(len(curve)), key=lambda index: curve[index]["gm_id_per_v"])
    side = curve[peak:]
    if any(after["gm_id_per_v"] >= before["gm_id_per_v"] for before, after in zip(side, side[1:])):
        raise ValueError(f"L={length} um: gm/id is not monotonic above its peak")
    if not side[-1]["gm_id_per_v"] <= gm_id <= side[0]["gm_id_per_v"]:
        raise ValueError(f"gm/id {gm_id} is outside {side[-1]['gm_id_per_v']:.4g}"
                         f" to {side[0]['gm_id_per_v']:.4g} at L={length} um")

    for high, low in zip(side, side[1:]):
        if low["gm_id_per_v"] <= gm_id:
            fraction = (high["gm_id_per_v"] - gm_id) / (high["gm_id_per_v"] - low["gm_id_per_v"])
            break
    else:
        high = low = side[0]
        fraction = 0.0

    def blend(value):
        return value(high) + fraction * (value(low) - value(high))

    return {
        "id_w_a_per_m": blend(lambda row: row["id_w_a_per_m"]),
        "vgs_v": blend(lambda row: row["vgs_v"]),
        "gds_id_per_v": blend(lambda row: row["gds_s"] / row["id_a"]),
    }


# NGSPICE RUNS
def run(corner, device, out, pdk_root):
    target = out / f"{corner}_{device}.csv"
    target.unlink(missing_ok=True)
    folder = out / "run" / f"{corner}_{device}"
    sweep = folder / "sweep.txt"
    sweep.unlink(missing_ok=True)
    run_deck(folder, deck(corner, device, pdk_root))
    if not sweep.exists():
        raise RuntimeError("ngspice wrote no sweep data")
    rows = parse_sweep(sweep.read_text(), corner, device)
    write_table(target, rows)
    return target


def build(corners, out, jobs):
    pdk_root = kit.pdk_root()
    if shutil.which("ngspice") is None:
        print("gmid: ngspice not found on PATH", file=sys.stderr)
        return 1
    if not (pdk_root / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib").exists():
        print(f"gmid: kit {KIT} not found under {pdk_root}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    tasks = [(corner, device) for corner in corners for device in LENGTHS]
    failed = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {task: pool.submit(run, *task, out, pdk_root) for task in tasks}
        for (corner, device), future in futures.items():
            try:
                print(f"{corner} {device}: {future.result()}")
            except (RuntimeError, ValueError, OSError) as error:
                print(f"{corner} {device}: FAILED: {error}", file=sys.stderr)
                failed += 1
    return 1 if failed else 0


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the hv MOS devices")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="table folder")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--jobs", type=int, choices=(1, 2, 3), default=3,
                        help="ngspice processes at once")
    parser.add_argument("--show", nargs=4, metavar=("CORNER", "DEVICE", "L", "GM_ID"),
                        help="print one lookup from a built table")
    arguments = parser.parse_args(argv)

    if arguments.show is None:
        return build(arguments.corners, arguments.out, arguments.jobs)

    corner, device, length, gm_id = arguments.show
    if corner not in CORNERS or device not in LENGTHS:
        parser.error(f"unknown corner or device: {corner} {device}")
    try:
        length, gm_id = float(length), float(gm_id)
        point = lookup(load(corner, device, arguments.out), length, gm_id)
    except ValueError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"{corner} {device} L={length:g} um gm/id={gm_id:g} /V:"
          f" id/W={point['id_w_a_per_m']:.4g} A/m, vgs={point['vgs_v']:.4f} V,"
          f" gds/id={point['gds_id_per_v']:.4g} /V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
