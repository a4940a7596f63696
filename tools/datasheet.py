#!/usr/bin/env python3
import argparse
import io
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.figures import TOLERANCE  # noqa: E402
from benches.measure import parse_field, read_wrdata  # noqa: E402
from benches.trim import TEMPERATURES  # noqa: E402
from model.trim import CODE_MAX, TrimDesign  # noqa: E402

RECORDS = ROOT / "build" / "signoff" / "cockcrowref" / "spec"
OUT = ROOT / "doc" / "datasheet"
LIMITS = ROOT / "signoff" / "cockcrowref.limits.toml"

COLOURS = {"tt": "0.15", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
CORNERS = tuple(COLOURS)
WINDOW = 5e-6   # s after the first enable edge
SETTLE_ROW = "startup_enable"
MODEL_HEADER = ["code", "transistor_mv", "model_mv"]
TRIM_POINT = re.compile(r"^v\(vref\)\s*=(.*)$", re.MULTILINE)
EXTRACTED = re.compile(r"^\* cockcrowref_(\w+), extracted by Magic$", re.MULTILINE)
PALETTE = 128   # colours in a saved plot


# RECORD READERS

def read_text(path):
    try:
        return Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None


def sample_runs(folder, corner):
    """Run folders CORNER_sample_N of one bench, in sample order."""
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    try:
        entries = list(Path(folder).iterdir())
    except OSError as error:
        raise ValueError(f"cannot list {folder}: {error.strerror}") from None
    runs = sorted((int(found[1]), entry) for entry in entries
                  if entry.is_dir() and (found := pattern.fullmatch(entry.name)))
    if not runs:
        raise ValueError(f"{folder}: no {corner}_sample_N runs")
    return [entry for _, entry in runs]


def read_trim_log(path):
    """VREF of the temperature sweep in a trim bench's trimmed.log, as (temperature, volts) pairs.

    The deck prints two operating points at 27 C (trimmed code, then mid-code) ahead of the sweep."""
    fields = [text.strip() for text in TRIM_POINT.findall(read_text(path))]
    expected = 2 + len(TEMPERATURES)
    if len(fields) != expected:
        raise ValueError(f"{path}: {len(fields)} VREF operating points, {expected} expected")
    volts = [parse_field(field, f"{path} operating point {index}") for index, field in enumerate(fields, 1)]
    return list(zip(TEMPERATURES, volts[2:]))


def crossing(t, v, index, level):
    fraction = (level - v[index - 1]) / (v[index] - v[index - 1])
    return t[index - 1] + fraction * (t[index] - t[index - 1])


def read_startup(path, span=WINDOW):
    """VREF through the first enable of a startup.dat, as times from the EN edge and volts, up to span."""
    rows = read_wrdata(path, 5)
    t = [row[0] for row in rows]
    vref = [row[1] for row in rows]
    en = [row[3] for row in rows]

    level = 0.5 * max(en)
    rising = [i for i in range(1, len(t)) if en[i - 1] < level <= en[i]]
    if level <= 0 or not rising:
        raise ValueError(f"{path}: EN never rises")
    start = crossing(t, en, rising[0], level)
    falling = [i for i in range(rising[0] + 1, len(t)) if en[i - 1] >= level > en[i]]
    stop = crossing(t, en, falling[0], level) if falling else t[-1]

    # EN in the start-up deck falls exactly one window after it rises, so the length check leaves 1 % for the
    # interpolated edges
    if stop < start + 0.99 * span:
        raise ValueError(f"{path}: the first enable lasts {(stop - start) * 1e6:.3f} us, "
                         f"shorter than the {span * 1e6:g} us window")
    stop = min(stop, start + span)
    inside = [(time - start, value) for time, value in zip(t, vref) if start <= time <= stop]
    if len(inside) < 10:
        raise ValueError(f"{path}: {len(inside)} samples in the first enable window")
    return [time for time, _ in inside], [value for _, value in inside]


def read_curve(path):
    """A wrdata curve of one real vector over frequency, as frequencies and values."""
    rows = read_wrdata(path, 1)
    frequencies = [row[0] for row in rows]
    values = [row[1] for row in rows]
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} frequency points")
    if frequencies[0] <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise ValueError(f"{path}: frequencies are not positive and increasing")
    return frequencies, values


def read_model_codes(path):
    """Rows of model_codes.dat as (code, transistor mV, model mV)."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0] != MODEL_HEADER:
        raise ValueError(f"{path}: the first line must read '{' '.join(MODEL_HEADER)}'")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        where = f"{path} row {number}"
        if len(fields) != 3:
            raise ValueError(f"{where}: {len(fields)} fields, 3 expected")
        if not fields[0].isdigit() or int(fields[0]) > CODE_MAX:
            raise ValueError(f"{where}: code {fields[0]!r} is not a whole number from 0 to {CODE_MAX}")
        rows.append((int(fields[0]), parse_field(fields[1], where), parse_field(fields[2], where)))
    codes = [row[0] for row in rows]
    if len(rows) < 2 or len(set(codes)) != len(codes):
        raise ValueError(f"{path}: {len(rows)} rows with {len(set(codes))} distinct codes")
    return sorted(rows)


def read_netlist(path):
    """Words for the netlist of a run, from the cell headers of its cells.spice."""
    text = read_text(path)
    if ".subckt" not in text:
        raise ValueError(f"{path}: no subcircuit")
    names = EXTRACTED.findall(text)
    if not names:
        return "schematic netlists"
    return "extracted " + (names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}")


def read_limit(path, row, bound):
    """One bound of a named row of the limits file."""
    try:
        limits = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    for spec in limits.get("spec", []):
        if spec.get("name") == row and isinstance(spec.get(bound), (int, float)):
            return float(spec[bound])
    raise ValueError(f"{path}: no row {row} with a {bound} value")


# GATHERING

def source(run, record):
    return f"{read_netlist(run / 'cells.spice')}; signoff records, {record}"


def gather_temperature(records):
    runs = {corner: sample_runs(records / "trim", corner) for corner in CORNERS}
    sweeps = {corner: [read_trim_log(run / "trimmed.log") for run in runs[corner]] for corner in CORNERS}
    return sweeps, source(runs["tt"][0], "trim/CORNER_sample_N/trimmed.log")


def gather_startup(records):
    typical = records / "startup" / "tt"
    curves = {"tt": [read_startup(typical / "startup.dat")]}
    for corner in CORNERS[1:]:
        curves[corner] = [read_startup(run / "startup.dat") for run in sample_runs(records / "startup", corner)]
    settle_limit = read_limit(LIMITS, SETTLE_ROW, "max") * 1e-6
    return (curves, settle_limit), source(typical, "startup/RUN/startup.dat")


def gather_psrr(records):
    runs = {corner: sample_runs(records / "psrr", corner) for corner in CORNERS}
    curves = {corner: [read_curve(run / "psrr_curve.dat") for run in runs[corner]] for corner in CORNERS}
    return curves, source(runs["tt"][0], "psrr/CORNER_sample_N/psrr_curve.dat")


def gather_noise(records):
    run = records / "noise" / "tt"
    return read_curve(run / "noise_curve.dat"), source(run, "noise/tt/noise_curve.dat")


def gather_code(records):
    rows = read_model_codes(records / "model" / "tt" / "model_codes.dat")
    return rows, "transistors against the Python model; signoff records, model/tt/model_codes.dat"


# DRAWING

def figure(title, footnote, panels=1):
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, panels, figsize=(5, 3.2), dpi=100, squeeze=False)
    fig.suptitle(title, fontsize=10)
    for panel in axes[0]:
        panel.tick_params(labelsize=8)
        panel.grid(True, color="0.9", linewidth=0.6)
        panel.set_axisbelow(True)
        for side in ("top", "right"):
            panel.spines[side].set_visible(False)
    fig.text(0.01, 0.012, footnote, fontsize=6.5, color="0.4")
    return fig, list(axes[0]) if panels > 1 else axes[0][0]


def save(fig, path):
    import matplotlib.pyplot as plt
    from PIL import Image

    for panel in fig.axes:
        panel.xaxis.label.set_size(9)
        panel.yaxis.label.set_size(9)
    fig.tight_layout(rect=(0, 0.04, 1, 1))

    # the plot goes through a palette, because overlapping translucent sample lines in full colour
    # take a PNG to twice the size
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png")
    plt.close(fig)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(PALETTE, dither=Image.Dither.NONE).save(path, optimize=True)


def legend_above(axes):
    low, high = axes.get_ylim()
    axes.set_ylim(low, high + 0.15 * (high - low))
    axes.legend(fontsize=7, frameon=False, ncol=3, loc="upper center", handlelength=1.5, columnspacing=1.2)


def corner_label(corner, count):
    return f"{corner}, {count} sample{'s' if count != 1 else ''}"


def draw_temperature(sweeps, footnote, path):
    fig, axes = figure("VREF after trim against temperature", footnote)
    for corner, samples in sweeps.items():
        for index, sweep in enumerate(samples):
            axes.plot([temp for temp, _ in sweep], [volts * 1e3 for _, volts in sweep], color=COLOURS[corner],
                      linewidth=0.8, alpha=0.6, marker="o", markersize=2,
                      label=corner_label(corner, len(samples)) if index == 0 else None)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_xticks(TEMPERATURES)
    legend_above(axes)
    save(fig, path)


def draw_startup(data, footnote, path):
    curves, settle_limit = data
    target = TrimDesign().target
    labels = {corner: corner_label(corner, len(samples)) for corner, samples in curves.items()}
    labels["tt"] = "tt, no mismatch"
    fig, (whole, zoom) = figure("VREF after the first enable", footnote, panels=2)

    # the right panel keeps the settling tails of the untrimmed samples and the band in view
    for panel in (whole, zoom):
        panel.axhspan((target - TOLERANCE) * 1e3, (target + TOLERANCE) * 1e3, color="0.75", linewidth=0,
                      label=f"{target * 1e3:g} mV ± {TOLERANCE * 1e3:g} mV")
        panel.axvline(settle_limit * 1e6, color="0.3", linestyle="--", linewidth=0.8,
                      label=f"{settle_limit * 1e6:g} µs limit")
        for corner in ("slow_cold", "fast_hot", "tt"):
            samples = curves[corner]
            for index, (times, values) in enumerate(samples):
                panel.plot([time * 1e6 for time in times], [value * 1e3 for value in values],
                           color=COLOURS[corner], linewidth=1.2 if corner == "tt" else 0.6,
                           alpha=1.0 if corner == "tt" else 0.5,
                           label=None if index else labels[corner])
        panel.set_xlim(0, WINDOW * 1e6)
        panel.set_xlabel("Time after EN rises (µs)")
    finals = [values[-1] * 1e3 for samples in curves.values() for _, values in samples]
    margin = 0.25 * (max(finals) - min(finals)) + 2
    zoom.set_ylim(min(finals) - margin, max(finals) + margin)
    whole.set_ylabel("VREF (mV)")
    whole.legend(fontsize=6.5, frameon=False, loc="lower right")
    save(fig, path)


def draw_psrr(sweeps, footnote, path):
    fig, axes = figure("PSRR against frequency", footnote)
    for corner, samples in sweeps.items():
        for index, (frequencies, values) in enumerate(samples):
            axes.semilogx(frequencies, values, color=COLOURS[corner], linewidth=0.7, alpha=0.6,
                          label=corner_label(corner, len(samples)) if index == 0 else None)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend(fontsize=7, frameon=False)
    save(fig, path)


def draw_noise(curve, footnote, path):
    frequencies, values = curve
    fig, axes = figure("Output noise density, tt", footnote)
    axes.loglog(frequencies, [value * 1e9 for value in values], color=COLOURS["tt"], linewidth=1.2)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (nV/√Hz)")
    save(fig, path)


def draw_code(rows, footnote, path):
    fig, axes = figure("VREF against trim code, tt", footnote)
    codes = [code for code, _, _ in rows]
    axes.plot(codes, [model for _, _, model in rows], color="tab:orange", linewidth=1.2, label="model")
    axes.plot(codes, [transistor for _, transistor, _ in rows], linestyle="none", marker="o", markersize=3,
              color=COLOURS["tt"], label="transistors")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("VREF (mV)")
    axes.legend(fontsize=7, frameon=False)
    save(fig, path)


PLOTS = {
    "vref_temperature": (gather_temperature, draw_temperature),
    "startup": (gather_startup, draw_startup),
    "psrr": (gather_psrr, draw_psrr),
    "noise": (gather_noise, draw_noise),
    "vref_code": (gather_code, draw_code),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py", description="datasheet curves from the sign-off records")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)}; all by default")
    parser.add_argument("--records", type=Path, default=RECORDS, help="spec folder of a signoff run")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {unknown[0]}; choose from {', '.join(PLOTS)}")
    names = arguments.plots or list(PLOTS)

    # every record is read before the first plot is drawn, so a bad record leaves the old set of plots whole
    try:
        data = {name: PLOTS[name][0](arguments.records) for name in names}
    except ValueError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    try:
        import matplotlib
    except ImportError:
        print("datasheet: matplotlib is missing from this python; install it into build/venv", file=sys.stderr)
        return 1
    matplotlib.use("Agg")

    arguments.out.mkdir(parents=True, exist_ok=True)
    for name in names:
        path = arguments.out / f"{name}.png"
        PLOTS[name][1](*data[name], path)
        print(f"datasheet: {path} ({path.stat().st_size / 1024:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
