import math
import re
from dataclasses import dataclass
from pathlib import Path

from ip.netlist import read_instance
from model.reference import UNIT_LENGTH

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = (-20.0, -5.0, 10.0, 27.0, 45.0, 65.0, 85.0)
ARRAY_CURRENT = 0.5e-6      # A, near either npn array's current at every corner
TRIM_TOP = 0.02             # V, the trim block's top near its working level
PROBE_HZ = 1e6              # capacitances are read at this frequency
NOISE_HZ = 1e4
AMP_STATE = (1 / 6, 1 / 2, 5 / 6)  # middles of three equal parts of AO's travel, where C_AO is read
SAME_STATE = 100e-6         # V, operating point against the settled transient

VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.M | re.I)


# READINGS

def read_values(log, names, deck):
    """Every name printed exactly once as 'name = number' in an ngspice log."""
    found = {}
    for name, text in VALUE.findall(log):
        name = name.lower()
        if name not in names:
            continue
        if name in found:
            raise ValueError(f"{deck}: {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{deck}: {name} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{deck}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{deck}: no value for {', '.join(missing)}")
    return found


def echo(name, expression):
    return f"let {name} = {expression}\necho \"{name} = $&{name}\"\n"


def deck(header, netlist, template, **values):
    """A deck from its template: the title line, then the corner's models and netlists and the bench fixture,
    then the template's circuit and control lines."""
    title, body = template.format(**values).split("\n", 1)
    includes = f".include {header}\n.include {netlist}\n.include {ROOT}/benches/fixture.sp\n"
    return f"{title}\n{includes}{body}.endc\n.end\n"


def tag(temp):
    return f"m{-int(temp)}" if temp < 0 else f"p{int(temp)}"


# DEVICES OVER TEMPERATURE

DEVICES = """* cockcrowref model: npn arrays, rppd unit and trim block over temperature

* npn arrays, diode-connected, one instance per unit as in the core
IQ1 0 q1 dc {current}
{q1}
IQ1D 0 q1d dc {double}
{q1d}
IQ2 0 q2 dc {current}
{q2}

* one matched rppd unit
VRU ru 0 0.5
XRU ru 0 0 rppd w=1u l={unit_length}u

* trim block with every segment in and every segment shorted
VTOP0 top0 0 {trim_top}
XCODE0 a0 a1 a2 a3 a4 a5 bench_code code=0 high={{vdd}}
XTRIM0 top0 0 a0 a1 a2 a3 a4 a5 cockcrowref_trim
VTOP63 top63 0 {trim_top}
XCODE63 b0 b1 b2 b3 b4 b5 bench_code code=63 high={{vdd}}
XTRIM63 top63 0 b0 b1 b2 b3 b4 b5 cockcrowref_trim

.control
set num_threads=1
{points}"""

DEVICE_POINT = """option temp={temp}
op
{values}"""


def npn_lines(name, node, units):
    return "\n".join(f"X{name}_{index} {node} {node} 0 0 npn13G2 Nx=1" for index in range(1, units + 1))


def devices_deck(header, netlist):
    points = ""
    for temp in TEMPERATURES:
        t = tag(temp)
        values = (echo(f"vbe1_{t}", "v(q1)") + echo(f"vbe1d_{t}", "v(q1d)") + echo(f"vbe2_{t}", "v(q2)")
                  + echo(f"runit_{t}", "-0.5/i(vru)") + echo(f"rtrim0_{t}", f"-{TRIM_TOP}/i(vtop0)")
                  + echo(f"rtrim63_{t}", f"-{TRIM_TOP}/i(vtop63)"))
        points += DEVICE_POINT.format(temp=temp, values=values)
    return deck(header, netlist, DEVICES, current=ARRAY_CURRENT,
                double=2 * ARRAY_CURRENT, q1=npn_lines("Q1", "q1", 4), q1d=npn_lines("Q1D", "q1d", 4),
                q2=npn_lines("Q2", "q2", 32), unit_length=round(UNIT_LENGTH * 1e6, 3),
                trim_top=TRIM_TOP, points=points)


def devices_names():
    names = []
    for temp in TEMPERATURES:
        t = tag(temp)
        names += [f"vbe1_{t}", f"vbe1d_{t}", f"vbe2_{t}", f"runit_{t}", f"rtrim0_{t}", f"rtrim63_{t}"]
    return names


# CORE BALANCE

CORE = """* cockcrowref model: core balance with AO swept, amplifier pair on the taps, trim at mid-code

VSUP sup 0 {{vdd}}
XSUP sup vdd bench_supply
VENB enb_source 0 0
XENB enb_source enb bench_pin
VAO ao_source 0 0.8
XAO ao_source ao bench_pin
XDUT vdd 0 ao mirg ta tb vc e2 enb cockcrowref_core
XAMP vdd 0 ta tb amp_out enb cockcrowref_amp
XCODE t0 t1 t2 t3 t4 t5 bench_code code=32 high={{vdd}}
XTRIM e2 0 t0 t1 t2 t3 t4 t5 cockcrowref_trim

.control
set num_threads=1
{sweeps}"""
CORE_SWEEP = """option temp={temp}
dc VAO 1.2 0.3 -0.002
wrdata core_{tag}.dat v(ao) v(vc) v(mirg) v(ta) v(tb)
"""
CORE_COLUMNS = ("ao", "vc", "mirg", "ta", "tb")


def core_deck(header, netlist):
    sweeps = "".join(CORE_SWEEP.format(temp=temp, tag=tag(temp)) for temp in TEMPERATURES)
    return deck(header, netlist, CORE, sweeps=sweeps)


# AMPLIFIER OVER TEMPERATURE

# the amplifier's inputs fed from dividers as in the core, ENB low, and the core's driver as the load on OUT
BALANCED = """VA a 0 {level}
VB b 0 {level}
XR1A a ta 0 rppd w=1u l=1194u
XR1B ta 0 0 rppd w=1u l=1990u
XR2A b tb 0 rppd w=1u l=1194u
XR2B tb 0 0 rppd w=1u l=1990u
VENB enb_source 0 0
XENB enb_source enb bench_pin
XMD vdd out sd 0 sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XRDEG sd 0 0 rppd w=0.5u l=67.9u
"""

TAPS = """* cockcrowref model: amplifier output against its input over temperature, taps from dividers as in the core

VSUP sup 0 {{vdd}}
XSUP sup vdd bench_supply
{balanced}XDUT vdd 0 ta tb out enb cockcrowref_amp

.control
set num_threads=1
{sweeps}"""
TAPS_SWEEP = """option temp={temp}
alter VA dc = {level}
dc VB {low} {high} 0.0002
let input = v(tb) - v(ta)
wrdata amp_{tag}.dat v(out) input
"""


def taps_deck(header, netlist, levels):
    """`levels` holds node A's level at each temperature; B is swept about it."""
    sweeps = "".join(TAPS_SWEEP.format(temp=temp, tag=tag(temp), level=level, low=level - 0.08, high=level + 0.08)
                     for temp, level in zip(TEMPERATURES, levels))
    return deck(header, netlist, TAPS, balanced=BALANCED.format(level=0.6), sweeps=sweeps)


# AMPLIFIER

AMP = """* cockcrowref model: amplifier offset, gain, output range, slew current, output capacitance and tail switch

VSUP sup 0 {{vdd}}
XSUP sup vdd bench_supply

* BALANCED: taps from dividers as in the core, driver as the next stage
{balanced}VIBAL vdd ibal 0
XDUT ibal 0 ta tb out enb cockcrowref_amp

* AT ENABLE: taps at zero, output held by a source, supply current read alone
VIAMP vdd ivdd 0
XSTA ta0 0 0 rppd w=1u l=1990u
XSTB tb0 0 0 rppd w=1u l=1990u
VOUT out0 0 0 ac 0
VTAILG tailg_source 0 0
XTAILG tailg_source tailg bench_pin
XMD0 vdd out0 sd0 0 sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XRDEG0 sd0 0 0 rppd w=0.5u l=67.9u
XSTART ivdd 0 ta0 tb0 out0 tailg cockcrowref_amp

.control
set num_threads=1
dc VB {low} {high} 0.0001
let input = v(tb) - v(ta)
let balance = v(out) - {ao_op}
meas dc vb_op when balance=0 cross=1
meas dc offset_v find input when balance=0 cross=1
meas dc out_low find v(out) at={{vb_op+0.0004}}
meas dc out_high find v(out) at={{vb_op-0.0004}}
meas dc input_low find input at={{vb_op+0.0004}}
meas dc input_high find input at={{vb_op-0.0004}}
meas dc ao_high find v(out) at={low}
{echo_dc}
set balanced = $&vb_op
op
{echo_op}
{capacitance}
dc VTAILG 0 {supply} 0.005
let tail = i(viamp)
meas dc tail_full find tail at=0
let half = tail - 0.5*tail_full
meas dc tailg_on when half=0 cross=1
{echo_tail}
alter VB dc = $balanced
alter VB acmag = 1
option sparse
noise v(out) VB lin 1 {noise_hz} {noise_hz}
{echo_noise}
"""

AMP_CAPACITANCE = """alter VOUT dc = {level}
alter VOUT acmag = 1
ac lin 1 {probe} {probe}
{echo}alter VOUT acmag = 0
"""


def amp_deck(header, netlist, supply, a_level, ao_op):
    low, high = a_level - 0.08, a_level + 0.08
    echo_dc = (echo("offset_mv", "1e3*offset_v") + echo("gain_db", "db((out_high-out_low)/(input_low-input_high))")
               + echo("ao_high_v", "ao_high"))
    echo_op = (echo("tail_current", "i(viamp)") + echo("slew_current", "i(vout)")
               + echo("working_tail", "i(vibal)"))
    capacitance = ""
    for index, fraction in enumerate(AMP_STATE):
        capacitance += AMP_CAPACITANCE.format(level=fraction * ao_op, probe=PROBE_HZ,
                                              echo=echo(f"cao_{index}", f"abs(imag(i(vout)))/(2*pi*{PROBE_HZ})"))
    echo_tail = echo("tail_on_v", "tailg_on")
    echo_noise = echo("amp_noise_b", "inoise_spectrum")
    return deck(header, netlist, AMP, supply=supply, balanced=BALANCED.format(level=a_level), low=low,
                high=high, ao_op=ao_op, echo_dc=echo_dc, echo_op=echo_op, capacitance=capacitance, echo_tail=echo_tail,
                noise_hz=NOISE_HZ, echo_noise=echo_noise)


AMP_NAMES = ("offset_mv", "gain_db", "ao_high_v", "tail_current", "slew_current", "working_tail", "tail_on_v",
             "amp_noise_b") + tuple(
    f"cao_{index}" for index in range(len(AMP_STATE)))


# BUFFER, LOAD AND ONE COPY

SOFT_HZ = 1e4               # soft-start readings, well below SS's corner
SWITCH_VDS = 0.01           # V, across the switch alone while its gate is swept

BUFFER = """* cockcrowref model: buffer tail current, offset, noise and soft start, the load, one copy's noise

VSUP sup 0 {{vdd}}
XSUP sup vdd bench_supply
VRAIL rail 0 {{vdd}}
VIBUF vdd ibuf 0
VIN in 0 {vc_op} ac 0
VBIAS mirg 0 {mirg_op} ac 1
VEN en_source 0 {{vdd}}
XEN en_source en bench_pin
VENB enb_source 0 0 ac 0
XENB enb_source enb bench_pin
XDUT ibuf 0 in out out mirg en enb cockcrowref_buffer
XLOAD out rail bench_load

* the load alone, biased at the output level
VCL cl 0 {vc_op} ac 1
XCL cl rail bench_load

* one copy as drawn in the core, its drain on a source at the output level
VCOPYD copyd 0 {vc_op}
HSENSE sense 0 VCOPYD 1
{copy}

* SOFT START
* EN held low keeps SS at VDD, so this pair works through its degeneration; its output is held at the input's
* level and the current into it read
XSUPSOFT sup vddsoft bench_supply
VINSOFT insoft 0 {vc_op} ac 0
VOUTSOFT outsoft 0 {vc_op}
VENSOFT ensoft 0 0
VENBSOFT enbsoft_source 0 0
XENBSOFT enbsoft_source enbsoft bench_pin
XSOFT vddsoft 0 insoft outsoft outsoft mirg ensoft enbsoft cockcrowref_buffer

* the same with EN high, at full speed
XSUPFULL sup vddfull bench_supply
VINFULL infull 0 {vc_op} ac 0
VOUTFULL outfull 0 {vc_op}
VENFULL enfull_source 0 {{vdd}}
XENFULL enfull_source enfull bench_pin
VENBFULL enbfull_source 0 0
XENBFULL enbfull_source enbfull bench_pin
XFULL vddfull 0 infull outfull outfull mirg enfull enbfull cockcrowref_buffer

* the switch alone, moved to the pair's source level after the operating point
VSWS sws 0 {vc_op}
VSWD swd 0 {vc_op}
VSWG swg 0 {{vdd}}
{switch}

.control
set num_threads=1
op
{echo_op}
let source_level = v(xsoft.sf)
let drain_level = v(xsoft.sf) - {switch_vds}
set source_level = $&source_level
set drain_level = $&drain_level
ac lin 1 {probe_low} {probe_low}
{echo_ac}
option sparse
alter VIN acmag = 1
noise v(out) VIN lin 1 {noise_hz} {noise_hz}
{echo_buffer_noise}
noise v(sense) VBIAS lin 1 {noise_hz} {noise_hz}
{echo_copy_noise}
alter VIN acmag = 0
alter VBIAS acmag = 0
alter VCL acmag = 0
alter VENB acmag = 1
alter VINSOFT acmag = 1
alter VINFULL acmag = 1
ac lin 1 {soft_hz} {soft_hz}
{echo_soft}
let conducts = {switch_vds} * full_gm / 2
set conducts = $&conducts
alter VSWS dc = $source_level
alter VSWD dc = $drain_level
dc VSWG {supply} 0 -0.002
let excess = i(vswd) - $conducts
meas dc release when excess=0 cross=1
{echo_release}
"""
BUFFER_NAMES = ("buffer_current", "buffer_offset", "load_capacitance", "copy_gm", "buffer_noise", "copy_current",
                "copy_noise", "soft_tau", "soft_gm", "full_gm", "release_v")


def moved(block, devices):
    """Instances of a block's schematic, moved onto the deck's nodes: (name, new nodes, new name) each."""
    lines = []
    for name, nodes, new_name in devices:
        instance = read_instance(ROOT / "ip" / f"cockcrowref_{block}.spice", name)
        if len(instance.nodes) != len(nodes.split()):
            raise ValueError(f"{instance.where}: {name} has {len(instance.nodes)} nodes, not {len(nodes.split())}")
        params = " ".join(f"{key}={value}" for key, value in instance.params.items())
        lines.append(f"{new_name} {nodes} {instance.model} {params}")
    return "\n".join(lines)


def copy_lines():
    """The VC copy and its degeneration from the core's schematic."""
    return moved("core", (("XMC", "copyd mirg sc sc", "XMC"), ("XRSC", "vdd sc 0", "XRSC")))


def buffer_deck(header, netlist, supply, vc_op, mirg_op):
    """The readings at the working point, then the soft start's: SS's time constant from its phase against ENB,
    the transconductance with the switch open and at full speed, and the gate level at which the switch alone,
    its source at the pair's source level, conducts half the full transconductance."""
    switch = moved("buffer", (("XMSI", "swd swg sws sws", "XMSWL"),))
    echo_op = (echo("buffer_current", "i(vibuf)") + echo("buffer_offset", "v(out)-v(in)")
               + echo("copy_current", "i(vcopyd)"))
    echo_ac = (echo("load_capacitance", f"abs(imag(i(vcl)))/(2*pi*{PROBE_HZ})")
               + echo("copy_gm", "abs(i(vcopyd))"))
    # SS's RC is read well below its corner, where its phase is -2 pi f tau
    echo_soft = (echo("soft_tau", f"-imag(v(xdut.ss)/v(enb))/real(v(xdut.ss)/v(enb))/(2*pi*{SOFT_HZ})")
                 + echo("soft_gm", "abs(real(i(voutsoft)))") + echo("full_gm", "abs(real(i(voutfull)))"))
    return deck(header, netlist, BUFFER, supply=supply, vc_op=vc_op, mirg_op=mirg_op, copy=copy_lines(),
                switch=switch, switch_vds=SWITCH_VDS, echo_op=echo_op, echo_ac=echo_ac, probe_low=PROBE_HZ,
                noise_hz=NOISE_HZ, echo_buffer_noise=echo("buffer_noise", "inoise_spectrum"),
                echo_copy_noise=echo("copy_noise", "onoise_spectrum"), soft_hz=SOFT_HZ, echo_soft=echo_soft,
                echo_release=echo("release_v", "release"))


# LOAD AND PAIR TRANSCONDUCTANCE

GM = """* cockcrowref model: amplifier load and buffer pair and load, each diode-connected at half its tail

VSUP vdd 0 {{vdd}}
IAMPLOAD 0 amp_load dc {amp_half} ac 1
{amp_load}
IBUFLOAD 0 buffer_load dc {buffer_half} ac 1
{buffer_load}
IBUFPAIR buffer_pair 0 dc {buffer_half} ac 1
{buffer_pair}

.control
set num_threads=1
ac lin 1 {probe} {probe}
{echo}"""
GM_NAMES = ("amp_load_gm", "buffer_load_gm", "buffer_pair_gm")


def gm_deck(header, netlist, amp_tail, buffer_tail):
    """The load and pair devices as drawn in the schematics; an ac current of 1 A reads 1/gm at the gate."""
    amp_load = moved("amp", (("XMN1", "amp_load amp_load amp_load_source 0", "XAMPLOAD"),
                             ("XRL1", "amp_load_source 0 0", "XAMPLOADR")))
    buffer_load = moved("buffer", (("XMN1", "buffer_load buffer_load 0 0", "XBUFLOAD"),))
    buffer_pair = moved("buffer", (("XMI", "buffer_pair buffer_pair vdd vdd", "XBUFPAIR"),))
    text = "".join(echo(name, f"1/abs(v({name[:-3]}))") for name in GM_NAMES)
    return deck(header, netlist, GM, amp_half=amp_tail / 2, buffer_half=buffer_tail / 2,
                amp_load=amp_load, buffer_load=buffer_load, buffer_pair=buffer_pair, probe=PROBE_HZ / 100,
                echo=text)


# ENABLE

ENABLE = """* cockcrowref model: EN to the amplifier's tail gate, and the anti-windup limiter's turn-on voltage

VSUP sup 0 {{vdd}}
XSUP sup vdd bench_supply
VEN ens 0 PWL(0 0 10n 0 11n {{vdd}})
XEN ens en bench_pin
VMIRG mirg 0 {mirg_op}
VAO ao 0 {ao_op}
VREF vref 0 {vc_op}
XDUT vdd 0 en enb mirg ao vref cockcrowref_enable

* next stage: the amplifier's tail gate, its taps at zero as at enable
XSTA ta 0 0 rppd w=1u l=1990u
XSTB tb 0 0 rppd w=1u l=1990u
XMD vdd out sd 0 sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XRDEG sd 0 0 rppd w=0.5u l=67.9u
XAMP vdd 0 ta tb out enb cockcrowref_amp

* the limiter alone, its source at MIRG's working level, taking the current that the amplifier gives into AO
VLIMS lims 0 {mirg_op}
ILIM 0 limd {limit_current}
{limiter}

.control
set num_threads=1
op
{echo_limiter}
tran 10p 40n
meas tran en_half when v(en)={half} rise=1
meas tran tail_gate when v(enb)={gate} fall=1
{echo}"""


def enable_deck(header, netlist, supply, mirg_op, ao_op, vc_op, tail_on, limit_current):
    limiter = moved("enable", (("XMAW", "limd limd lims 0", "XMAWL"),))
    return deck(header, netlist, ENABLE, mirg_op=mirg_op, ao_op=ao_op, vc_op=vc_op, limit_current=limit_current,
                limiter=limiter, echo_limiter=echo("limiter_on_v", "v(limd)-v(lims)"),
                half=supply / 2, gate=tail_on, echo=echo("tail_delay", "tail_gate-en_half"))


# CORE LOOP

def loop_deck(header, netlist):
    """The loop bench's deck on this corner's netlists; it writes loop_core.dat and loop_buffer.dat."""
    text = (ROOT / "benches" / "loop.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    return f"* cockcrowref model: loop gains\n.include {header}\n.include {netlist}\n{body}"


@dataclass(frozen=True)
class Decks:
    """Every block simulation that the model takes its parameters from, in the order they run."""
    header: str
    netlist: str
    supply: float

    def devices(self):
        return devices_deck(self.header, self.netlist)

    def core(self):
        return core_deck(self.header, self.netlist)

    def taps(self, levels):
        return taps_deck(self.header, self.netlist, levels)

    def amp(self, a_level, ao_op):
        return amp_deck(self.header, self.netlist, self.supply, a_level, ao_op)

    def buffer(self, vc_op, mirg_op):
        return buffer_deck(self.header, self.netlist, self.supply, vc_op, mirg_op)

    def transconductances(self, amp_tail, buffer_tail):
        return gm_deck(self.header, self.netlist, amp_tail, buffer_tail)

    def enable(self, mirg_op, ao_op, vc_op, tail_on, limit_current):
        return enable_deck(self.header, self.netlist, self.supply, mirg_op, ao_op, vc_op, tail_on, limit_current)

    def loop(self):
        return loop_deck(self.header, self.netlist)
