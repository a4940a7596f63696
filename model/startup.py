import math
from dataclasses import dataclass

BAND = 1e-3   # V, settled within this of the final value


@dataclass(frozen=True)
class StartupParameters:
    """Start-up after enable at one corner, from the block simulations."""
    tail_delay: float        # s, EN at half swing to the tail switch at half current
    ao_op: float             # V, AO at the working point
    ao_capacitance: float    # F, AO with the driver's gate, over its travel
    slew_current: float      # A, the wide side's share of the tail with AO at VSS
    buffer_current: float    # A, buffer tail at the working point, both halves
    load_capacitance: float  # F, VREF's load
    filter_tau: float        # s, the low-pass on the second tail half's gate
    unity_hz: float          # core loop
    margin_deg: float        # core loop
    burst: float             # V, VC above its working level with AO at its upper limit
    vref: float              # V, final output


def slew_time(ao_op, capacitance, current):
    """AO from VSS to its working level. At enable the tail current steps into both drains while the NMOS load is
    still off, and the wide side carries r/(1+r) of it into AO, so AO slews at that current."""
    if ao_op <= 0 or capacitance <= 0 or current <= 0:
        raise ValueError("AO's travel, capacitance and slew current must be positive")
    return capacitance * ao_op / current


def rise(t, buffer_current, load_capacitance, filter_tau):
    """VREF after slewing for t. One tail half follows MIRG at once, the other through its gate's low-pass, so
    C dV/dt = I/2 + I/2 (1 - exp(-t/tau))."""
    half = buffer_current / 2
    if filter_tau == 0:
        return buffer_current * t / load_capacitance
    return half * (2 * t - filter_tau * (1 - math.exp(-t / filter_tau))) / load_capacitance


def rise_time(vref, buffer_current, load_capacitance, filter_tau=0.0):
    """The buffer slews its load up to the final value, by bisection on the monotonic rise."""
    if buffer_current <= 0 or load_capacitance <= 0:
        raise ValueError("buffer current and load must be positive")
    if filter_tau < 0:
        raise ValueError(f"filter time constant {filter_tau} s is negative")
    low, high = vref * load_capacitance / buffer_current, 2 * vref * load_capacitance / buffer_current
    for _ in range(100):
        middle = (low + high) / 2
        if rise(middle, buffer_current, load_capacitance, filter_tau) < vref:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def loop_poles(unity_hz, margin_deg):
    """A two-pole loop with this crossover and margin: second pole at wu tan(PM), closed-loop wn = wu sqrt(tan PM),
    damping sqrt(tan PM) / 2."""
    if unity_hz <= 0 or not 0 < margin_deg < 90:
        raise ValueError(f"loop crossover {unity_hz} Hz at {margin_deg} degrees is not a two-pole loop")
    ratio = math.tan(math.radians(margin_deg))
    natural = 2 * math.pi * unity_hz * math.sqrt(ratio)
    return natural, math.sqrt(ratio) / 2


def settle_time(step, unity_hz, margin_deg, band=BAND):
    """Time for the closed loop to bring an error of `step` within `band`, from the envelope of its step response."""
    if step <= band:
        return 0.0
    natural, damping = loop_poles(unity_hz, margin_deg)
    if damping < 1:
        return math.log(step / (band * math.sqrt(1 - damping ** 2))) / (damping * natural)
    slow = natural * (damping - math.sqrt(damping ** 2 - 1))
    return math.log(step / band) / slow


def stages(p):
    """The start-up after enable as its sequence of stages, in seconds."""
    return {
        "tail on": p.tail_delay,
        "AO slew": slew_time(p.ao_op, p.ao_capacitance, p.slew_current),
        "VREF rise": rise_time(p.vref, p.buffer_current, p.load_capacitance, p.filter_tau),
        "loop settling": settle_time(p.burst, p.unity_hz, p.margin_deg),
    }


def startup_time(p):
    return sum(stages(p).values())
