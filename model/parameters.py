import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.measure import interpolate, phase_margin, read_wrdata  # noqa: E402
from model import blocks  # noqa: E402
from model.mismatch import device_size  # noqa: E402
from model.reference import UNIT_LENGTH, NoiseSources, Parameters, thermal_voltage, unit_counts  # noqa: E402
from model.startup import StartupParameters  # noqa: E402
from tools.kit import signoff_runner  # noqa: E402


@dataclass(frozen=True)
class Corner:
    reference: Parameters
    noise: NoiseSources
    startup: StartupParameters
    figures: dict             # block figures worth printing beside the model's
    run: object               # the deck runner that made them, for further decks in the same folder


# BLOCK SIMULATIONS

def curves(path, columns):
    rows = read_wrdata(path, columns)
    return [[row[index] for row in rows] for index in range(1, columns + 1)]


def amp_input(out, inputs, level):
    """The amplifier's input (TB - TA) that holds its output at `level`."""
    for index in range(len(out) - 1):
        low, high = sorted((out[index], out[index + 1]))
        if low <= level <= high and high > low:
            fraction = (level - out[index]) / (out[index + 1] - out[index])
            return inputs[index] + fraction * (inputs[index + 1] - inputs[index])
    raise ValueError(f"the amplifier's output never reaches {level:.3f} V")


def balance(folder, temp):
    """The working point at one temperature: AO where the core's tap difference equals the amplifier's input at that
    output level."""
    ao, vc, mirg, ta, tb = curves(Path(folder) / f"core_{blocks.tag(temp)}.dat", 5)
    out, inputs = curves(Path(folder) / f"amp_{blocks.tag(temp)}.dat", 2)
    reach = (min(out), max(out))
    error = [b - a - amp_input(out, inputs, level) if reach[0] <= level <= reach[1] else None
             for a, b, level in zip(ta, tb, ao)]
    for index in range(len(error) - 1):
        here, there = error[index], error[index + 1]
        if here is not None and there is not None and here > 0 >= there:
            fraction = here / (here - there)

            def at(values):
                return values[index] + fraction * (values[index + 1] - values[index])
            level = at(ao)
            return {"ao_op": level, "vc_op": at(vc), "mirg_op": at(mirg), "ta_op": at(ta),
                    "offset": amp_input(out, inputs, level)}
    raise ValueError(f"the core and the amplifier find no common working point at {temp} C")


def burst(folder, temp, ao_high, limiter_on, vc_op):
    """VC's excess over its working level while AO sits at its upper limit: the amplifier's own, or where AO stands
    the limiter's turn-on voltage above MIRG, whichever is lower."""
    ao, vc, mirg, _, _ = curves(Path(folder) / f"core_{blocks.tag(temp)}.dat", 5)
    rising = sorted(zip(ao, vc, mirg))
    top = min(ao_high, rising[-1][0])
    for (a0, _, m0), (a1, _, m1) in zip(rising, rising[1:]):
        if a0 - m0 <= limiter_on < a1 - m1:
            top = min(top, a0 + (limiter_on - (a0 - m0)) * (a1 - a0) / ((a1 - m1) - (a0 - m0)))
            break
    if not rising[0][0] <= top <= rising[-1][0]:
        raise ValueError(f"AO's upper limit {top:.3f} V lies outside the core's sweep at {temp} C")
    return interpolate([row[0] for row in rising], [row[1] for row in rising], top) - vc_op


def loop_figures(folder):
    rows = read_wrdata(Path(folder) / "loop_core.dat", 2)
    unity, margin = phase_margin([row[0] for row in rows], [row[1:] for row in rows])
    return unity, margin


def measure(run, folder, header, netlist, supply, corner_temp):
    decks = blocks.Decks(header, netlist, supply)
    counts = unit_counts()
    tap = counts["R1B"] / (counts["R1A"] + counts["R1B"])

    devices = blocks.read_values(run("model_devices", decks.devices()), blocks.devices_names(), "model_devices")

    def curve(name):
        return tuple(devices[f"{name}_{blocks.tag(temp)}"] for temp in blocks.TEMPERATURES)

    # the amplifier's taps are swept about Q1's VBE, which is node A's level within a few millivolts
    run("model_core", decks.core())
    run("model_taps", decks.taps(curve("vbe1")))
    points = [balance(folder, temp) for temp in blocks.TEMPERATURES]
    here = points[blocks.TEMPERATURES.index(corner_temp)]
    amp = blocks.read_values(run("model_amp", decks.amp(here["ta_op"] / tap, here["ao_op"])), blocks.AMP_NAMES,
                             "model_amp")
    offset = here["offset"]

    buffer = blocks.read_values(run("model_buffer", decks.buffer(here["vc_op"], here["mirg_op"])),
                                blocks.BUFFER_NAMES, "model_buffer")
    gm = blocks.read_values(run("model_gm", decks.transconductances(amp["working_tail"], buffer["buffer_current"])),
                            blocks.GM_NAMES, "model_gm")
    enable = blocks.read_values(run("model_enable", decks.enable(here["mirg_op"], here["ao_op"], here["vc_op"],
                                                                 amp["tail_on_v"], amp["slew_current"])),
                                ("tail_delay", "limiter_on_v"), "model_enable")
    excess = burst(folder, corner_temp, amp["ao_high_v"], enable["limiter_on_v"], here["vc_op"])
    run("model_loop", decks.loop())
    unity, margin = loop_figures(folder)

    reference = Parameters(temps=blocks.TEMPERATURES, vbe1=curve("vbe1"), vbe1_double=curve("vbe1d"),
                           vbe2=curve("vbe2"), reference_current=blocks.ARRAY_CURRENT, r_unit=curve("runit"),
                           r_trim_all=curve("rtrim0"), r_trim_none=curve("rtrim63"), units=counts,
                           offsets=tuple(point["offset"] for point in points), buffer_offset=buffer["buffer_offset"])
    noise = NoiseSources(amp_at_b=amp["amp_noise_b"], copy=buffer["copy_noise"], buffer=buffer["buffer_noise"])
    capacitance = sum(amp[f"cao_{index}"] for index in range(len(blocks.AMP_STATE))) / len(blocks.AMP_STATE)
    startup = StartupParameters(tail_delay=enable["tail_delay"], ao_op=here["ao_op"], ao_capacitance=capacitance,
                                slew_current=amp["slew_current"], load_capacitance=buffer["load_capacitance"],
                                soft_tau=buffer["soft_tau"], soft_gm=buffer["soft_gm"], full_gm=buffer["full_gm"],
                                release_v=buffer["release_v"], supply=supply,
                                unity_hz=unity, margin_deg=margin, burst=excess,
                                vref=here["vc_op"] + buffer["buffer_offset"])
    # the pair's slope factor from its built-in offset, n VT ln(W2/W1)
    ratio = device_size("amp", "XM2")[0] / device_size("amp", "XM1")[0]
    slope = offset / (thermal_voltage(corner_temp) * math.log(ratio))
    degeneration = device_size("core", "XRSA")[1] / UNIT_LENGTH
    # offsets of the loads reach the inputs in the ratio of the load's to the pair's gm; the amplifier's pair is in
    # weak inversion, gm = I / (n VT)
    pair_gm = amp["working_tail"] / 2 / (slope * thermal_voltage(corner_temp))
    figures = {"amp_offset_mv": amp["offset_mv"], "amp_slope_factor": slope, "tail_on_v": amp["tail_on_v"],
               "amp_load_weight": gm["amp_load_gm"] / pair_gm,
               "buffer_load_weight": gm["buffer_load_gm"] / gm["buffer_pair_gm"],
               "copy_gm_us": buffer["copy_gm"] * 1e6, "copy_current_ua": buffer["copy_current"] * 1e6,
               "copy_degeneration_units": degeneration, "amp_gain_db": amp["gain_db"], "core_unity_mhz": unity / 1e6,
               "core_pm_deg": margin, "amp_tail_enable_ua": amp["tail_current"] * 1e6,
               "ao_capacitance_pf": capacitance * 1e12,
               "buffer_current_ua": buffer["buffer_current"] * 1e6,
               "load_pf": buffer["load_capacitance"] * 1e12, "soft_tau_us": buffer["soft_tau"] * 1e6,
               "soft_gm_us": buffer["soft_gm"] * 1e6, "full_gm_us": buffer["full_gm"] * 1e6,
               "release_v": buffer["release_v"],
               "ao_op_v": here["ao_op"], "ao_high_v": amp["ao_high_v"], "limiter_on_v": enable["limiter_on_v"],
               "burst_mv": excess * 1e3,
               "block_vc_mv": here["vc_op"] * 1e3, "amp_offset_at_balance_mv": offset * 1e3}
    return Corner(reference=reference, noise=noise, startup=startup, figures=figures, run=run)


def from_environment():
    """The corner that signoff runs this command at."""
    environment = os.environ
    folder = environment["SIGNOFF_DIR"]
    return measure(signoff_runner(folder), folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                   float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]))

