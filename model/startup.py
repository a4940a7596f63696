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
    load_capacitance: float  # F, VREF's load
    soft_tau: float          # s, SS's RC from ENB
    soft_gm: float           # S, buffer through its degeneration, switch open
    full_gm: float           # S, buffer with the switch on
    release_v: float         # V, SS at which the switch conducts half the full transconductance
    supply: float            # V, SS's start in power-down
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


def release_time(soft_tau, supply, release_v):
    """SS falls from VDD through its RC once ENB falls, and the switch takes over the degeneration at
    t_r = tau_ss ln(VDD / V_release) after enable."""
    if soft_tau <= 0:
        raise ValueError(f"soft-start time constant {soft_tau} s is not positive")
    if not 0 < release_v < supply:
        raise ValueError(f"release level {release_v} V lies outside 0 to {supply} V")
    return soft_tau * math.log(supply / release_v)


def soft_rise(t, vref, load_capacitance, soft_gm):
    """VREF after following VC for t through the degenerated pair, a first-order low-pass:
    VREF = VC (1 - exp(-t / tau)), tau = C_L / G_ss with G_ss = 1 / (R_s + 1/gm)."""
    if load_capacitance <= 0 or soft_gm <= 0:
        raise ValueError("load and soft-start transconductance must be positive")
    if t < 0:
        raise ValueError(f"soft start of {t} s is negative")
    return vref * (1 - math.exp(-t * soft_gm / load_capacitance))


def follow_time(error, load_capacitance, full_gm, band=BAND):
    """After release the buffer at full speed closes the error left by the soft start:
    t_f = C_L / G_full ln(error / e)."""
    if load_capacitance <= 0 or full_gm <= 0:
        raise ValueError("load and full transconductance must be positive")
    if error <= band:
        return 0.0
    return load_capacitance / full_gm * math.log(error / band)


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
    """The start-up after enable as its sequence of stages, in seconds. VREF follows VC from the end of AO's slew
    t_a = t_tail + t_slew until the release, t_soft = max(0, t_r - t_a), then the buffer follows at full speed for
    t_f. The core loop takes out the burst from t_a, so only its settling beyond VREF's arrival counts,
    max(0, t_settle - t_soft - t_f)."""
    slew = slew_time(p.ao_op, p.ao_capacitance, p.slew_current)
    soft = max(0.0, release_time(p.soft_tau, p.supply, p.release_v) - p.tail_delay - slew)
    error = p.vref - soft_rise(soft, p.vref, p.load_capacitance, p.soft_gm)
    follow = follow_time(error, p.load_capacitance, p.full_gm)
    return {
        "tail on": p.tail_delay,
        "AO slew": slew,
        "soft start": soft,
        "follow": follow,
        "loop settling": max(0.0, settle_time(p.burst, p.unity_hz, p.margin_deg) - soft - follow),
    }


def startup_time(p):
    return sum(stages(p).values())
