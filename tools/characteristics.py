#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.readme_table import configured_rows, head_commit, run_verdict, table_rows  # noqa: E402

RUN = ROOT / "build" / "signoff" / "cockcrowref"
SHEET = ROOT / "doc" / "datasheet.rst"
MODEL_DOC = ROOT / "doc" / "model.rst"
BEGIN = ".. {name}: written by tools/characteristics.py from the last sign-off run"
END = ".. end of {name}"
CORNERS = ("tt", "slow_cold", "fast_hot")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.M)

# model figure, transistor figure and words, for the agreement table
AGREEMENT = (
    ("model_startup_us", "transistor_startup_us", "Start-up after enable (us)"),
    ("model_ao_arrival_us", "transistor_ao_arrival_us", "AO first at its working level (us)"),
    ("model_vref_arrival_us", "transistor_vref_arrival_us", "VREF first at its final value (us)"),
    ("model_vref_mid_mv", "transistor_vref_mid_mv", "VREF at mid-code (mV)"),
    ("model_tc_mid_ppm", "transistor_tc_mid_ppm", "Box coefficient at mid-code (ppm/C)"),
    ("model_tc_trimmed_ppm", "transistor_tc_at_model_code_ppm", "Coefficient at the model's code (ppm/C)"),
)


# READERS

def read_table(path):
    """Rows of signoff's table.md: about, limit, unit, status, in order."""
    return [{"about": cells[0], "limit": cells[1], "unit": cells[3], "status": cells[7]} for cells in table_rows(path)]


def read_values(path):
    """Every judged value of the run, by row: a list of (where, value)."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ValueError(f"{path} lacks the row, where and value columns")
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise ValueError(f"{path}: value {record['value']!r} of {record['row']} is not a number") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}: value of {record['row']} is not finite")
                values.setdefault(record["row"], []).append((record["where"], value))
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    if not values:
        raise ValueError(f"{path} holds no values")
    return values


def row_names(*texts):
    """Name, words and bench of every row of the locked limits and then the configuration."""
    try:
        return configured_rows(*texts)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"a configuration cannot be read: {error}") from None


def typical(values):
    """The value at tt without mismatch where the run has one, else the median of the tt samples."""
    nominal = [value for where, value in values if where == "tt"]
    if nominal:
        return nominal[0], False
    samples = [value for where, value in values if where.startswith("tt ") and "sample" in where]
    if not samples:
        return None, False
    return statistics.median(samples), True


def read_figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for name, value in FIGURE.findall(text):
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{path}: {name} is not finite")
        figures[name] = number
    if not figures:
        raise ValueError(f"{path} holds no figures")
    return figures


# TABLES

def number(value):
    return f"{value:.4g}" if value is not None else ""


def grid(header, body):
    """A reStructuredText simple table."""
    header, body = [str(cell) for cell in header], [[str(cell) for cell in row] for row in body]
    widths = [max(len(cell) for cell in column) for column in zip(header, *body)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    return lines + [rule]


def source(bench, status):
    if bench == "model":
        return "model"
    if "not measured" in status or not status:
        return "not measured"
    return "extracted"


def characteristics(table, names, values):
    if len(names) != len(table):
        raise ValueError(f"{len(names)} rows in the configuration against {len(table)} in table.md")
    body, median_used = [], False
    for configured, row in zip(names, table):
        name = configured["name"]
        if configured["about"] != row["about"]:
            raise ValueError(f"row {name} reads {configured['about']!r} in the configuration and {row['about']!r} in "
                             f"table.md")
        found = values.get(name, [])
        numbers = [value for _, value in found]
        typ, from_samples = typical(found) if found else (None, False)
        median_used |= from_samples
        body.append([row["about"], row["limit"], number(min(numbers)) if numbers else "",
                     number(typ) + (" *" if from_samples else ""), number(max(numbers)) if numbers else "",
                     row["unit"], source(configured["bench"], row["status"]),
                     row["status"].replace(" on the schematic", "")])
    lines = grid(["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Source", "Status"], body)
    if median_used:
        lines += ["", "A starred typical value is the median of the 20 mismatch samples at tt, where the run has no "
                      "tt point without mismatch."]
    return lines


def agreement(run):
    figures = {corner: read_figures(run / "spec" / "model" / corner / "command.log") for corner in CORNERS}
    body = []
    for model, transistor, words in AGREEMENT:
        cells = [words]
        for corner in CORNERS:
            if model not in figures[corner] or transistor not in figures[corner]:
                raise ValueError(f"model/{corner}/command.log lacks {model} or {transistor}")
            cells.append(f"{figures[corner][model]:.5g} / {figures[corner][transistor]:.5g}")
        body.append(cells)
    body.append(["Start-up error (%)"] + [f"{figures[corner]['startup_signed_error_pct']:+.1f}" for corner in CORNERS])
    body.append(["Noise at 10 kHz, model (uV/rtHz)"] + [f"{figures[corner]['model_noise_10k_uv']:.3f}"
                                                        for corner in CORNERS])
    body.append(["Untrimmed spread, model, 3 sigma (mV)"] + [f"{figures[corner]['model_untrimmed_3sigma_mv']:.1f}"
                                                             for corner in CORNERS])
    return grid(["Figure, model / transistors", *CORNERS], body)


# WRITING

def stamp(run):
    verdict, day = run_verdict(run / "report.json")
    return (f"Figures from ``signoff run signoff/cockcrowref.toml`` on {day}, commit {head_commit()}, "
            f"verdict {verdict}.")


def replace_section(path, name, lines):
    begin, end = BEGIN.format(name=name), END.format(name=name)
    text = Path(path).read_text()
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise ValueError(f"{path} has no section {name}")
    block = "\n".join([begin, "", *lines, "", end])
    Path(path).write_text(pattern.sub(lambda _: block, text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet and model tables from the last sign-off run")
    parser.add_argument("--run", type=Path, default=RUN)
    arguments = parser.parse_args(argv)
    try:
        names = row_names((ROOT / "signoff" / "cockcrowref.limits.toml").read_text(),
                          (ROOT / "signoff" / "cockcrowref.toml").read_text())
        head = stamp(arguments.run)
        table = characteristics(read_table(arguments.run / "spec" / "table.md"), names,
                                read_values(arguments.run / "spec" / "values.csv"))
        replace_section(SHEET, "characteristics", [head, "", *table])
        replace_section(MODEL_DOC, "agreement", [head, "", *agreement(arguments.run)])
    except (OSError, ValueError, subprocess.CalledProcessError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
