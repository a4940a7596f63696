#!/usr/bin/env python3
import argparse
import json
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results: written by tools/readme_table.py -->"
END = "<!-- end of results -->"
MACRO_BEGIN = "<!-- macro results: written by tools/readme_table.py -->"
MACRO_END = "<!-- end of macro results -->"
TOP = "cockcrowref"


def source(status):
    """Where a figure comes from, from signoff's status words."""
    for word in ("extracted", "schematic", "model"):
        if word in status:
            return word
    return "not measured"


def netlists(folder):
    """The run's cells split into those simulated from their extracted layouts and those from schematics."""
    files = sorted(path.name for path in folder.glob("*.spice")) if folder.is_dir() else []
    if not files:
        raise ValueError(f"{folder} holds no netlists of the run")
    schematic = [name[:-len(".schematic.spice")] for name in files if name.endswith(".schematic.spice")]
    extracted = [name[:-len(".spice")] for name in files if not name.endswith(".schematic.spice")]
    return extracted, schematic


def short(cells):
    names = ["macro" if cell == TOP else cell.replace("cockcrowref_", "") for cell in cells]
    return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)


# SIGN-OFF RECORDS

def configured_rows(*texts):
    """Name, words and bench of every row of the locked limits and then the configuration, the order of
    signoff's table.md."""
    rows = []
    for text in texts:
        for row in tomllib.loads(text).get("spec", []):
            figure = row.get("figure", "")
            if "." not in figure or "name" not in row:
                raise ValueError(f"row {row.get('name')} has no name or no figure BENCH.NAME")
            rows.append({"name": row["name"], "about": row.get("about", ""), "bench": figure.split(".", 1)[0]})
    return rows


def benches(*texts):
    return [row["bench"] for row in configured_rows(*texts)]


def table_rows(path):
    """The eight cells of every row of signoff's table.md."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise ValueError(f"{path} is not signoff's table of rows")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"unexpected row in {path}: {line}")
        rows.append(cells)
    return rows


def run_verdict(report_path):
    """The run's verdict and the day it was written."""
    verdict = json.loads(Path(report_path).read_text()).get("verdict")
    if not verdict:
        raise ValueError(f"{report_path} holds no verdict")
    return verdict, datetime.fromtimestamp(Path(report_path).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")


def head_commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


# README SECTION

def section(table_path, report_path, commit, netlist_folder, row_benches=None, config=TOP, markers=(BEGIN, END)):
    table = table_rows(table_path)
    verdict, stamp = run_verdict(report_path)
    extracted, schematic = netlists(netlist_folder)
    # signoff words a run "on the schematic" while any of its cells is one; the drawn cells are named instead
    mixed = f"extracted {short(extracted)}" if extracted else ""

    if row_benches is not None and len(row_benches) != len(table):
        raise ValueError(f"{len(row_benches)} rows in the configuration against {len(table)} in {table_path}")
    rows = ["| Row | Limit | Worst | Unit | Where | Range | Source | Status |", "|---|---|---|---|---|---|---|---|"]
    for index, cells in enumerate(table):
        row, limit, worst, unit, where, least, greatest, status = cells
        spread = f"{least} to {greatest}" if least and greatest else ""
        origin = source(status)
        # a run with no schematic cell words a figure only met or missed
        if origin == "not measured" and worst:
            origin = "schematic" if schematic or not extracted else "extracted"
        if mixed and origin in ("schematic", "extracted"):
            origin, status = mixed, status.replace(" on the schematic", "")
        if row_benches is not None and row_benches[index] == "model" and origin != "not measured":
            origin = "model" + (f", blocks of {mixed}" if mixed else "")
        rows.append(f"| {row} | {limit} | {worst} | {unit} | {where} | {spread} | {origin} | {status} |")
    if extracted == [TOP] and not schematic:
        cells = "Every figure is from the whole macro's layout, extracted flat (capacitance only)."
    elif extracted and schematic:
        cells = (f"Every transistor figure is from the extracted layouts of {short(extracted)} (capacitance only), "
                 f"with {short(schematic)} as schematic netlists.")
    elif extracted:
        cells = f"Every transistor figure is from the extracted layouts of {short(extracted)} (capacitance only)."
    else:
        cells = "Every transistor figure is from the schematic netlists, since no block is drawn yet."
    head = (f"Figures from `signoff run signoff/{config}.toml` on {stamp}, commit {commit}, "
            f"verdict {verdict}. {cells}")
    return "\n".join([markers[0], "", head, "", *rows, "", markers[1]])


def replace_between(text, markers, new):
    pattern = re.compile(re.escape(markers[0]) + ".*?" + re.escape(markers[1]), re.S)
    if not pattern.search(text):
        raise ValueError(f"README.md has no section {markers[0]}")
    return pattern.sub(lambda _: new, text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of results in README.md from the last signoff runs of the "
                                     "models configuration and of the macro's")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "cockcrowref")
    parser.add_argument("--macro-run", type=Path, default=ROOT / "build" / "signoff" / "cockcrowref_macro")
    arguments = parser.parse_args(argv)
    try:
        commit = head_commit()
        row_benches = benches((ROOT / "signoff" / "cockcrowref.limits.toml").read_text(),
                              (ROOT / "signoff" / "cockcrowref.toml").read_text())
        text = section(arguments.run / "spec" / "table.md", arguments.run / "report.json", commit,
                       arguments.run / "netlists", row_benches)
        macro = section(arguments.macro_run / "spec" / "table.md", arguments.macro_run / "report.json", commit,
                        arguments.macro_run / "netlists", config="cockcrowref_macro", markers=(MACRO_BEGIN, MACRO_END))
        readme = ROOT / "README.md"
        readme.write_text(replace_between(replace_between(readme.read_text(), (BEGIN, END), text),
                                          (MACRO_BEGIN, MACRO_END), macro))
    except (OSError, ValueError, subprocess.CalledProcessError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        print(f"readme_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
