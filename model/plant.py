"""Averaged DCM peak current-mode plant with the SPWM term, and the voltage loop gain.

The plant follows the averaged models of R. B. Ridley, "A New, Continuous-Time
Model for Current-Mode Control", and J. Sun et al., "Averaged Modeling of PWM
Converters Operating in Discontinuous Conduction Mode". In DCM the inductor
current carries no state from one cycle to the next, so the output current is
a static function of VE and VPOS, and the only low-frequency state is the
output capacitor. The SPWM term enters through the switching frequency, which
rises with VE.
"""

import dataclasses
import math

import numpy as np


class LoopError(Exception):
    """A loop gain from which no margin can be read."""


@dataclasses.dataclass
class Blocks:
    vbat: float
    inductance: float = 4.7e-6
    cout: float = 10e-6
    esr: float = 10e-3
    gain: float = 1.5
    vc0: float = 0.20
    vc_offset: float = 0.0
    ramp: float = 0.21e6
    t_cmp: float = 40e-9
    t_blank: float = 55e-9
    t_p_on: float = 5e-9
    t_p_off: float = 5e-9
    k_vco: float = 3.7e7
    vt_offset: float = 0.09
    clock_hz: float = 1e6
    clamp_high_offset: float = 0.47


def switching_hz(ve, blocks, forced):
    """Set rate: the slower of the clock and the VCO, or the clock alone."""
    if forced:
        return blocks.clock_hz
    above = ve - blocks.vc0 - blocks.vt_offset
    if above <= 0:
        return 0.0
    return min(blocks.clock_hz, blocks.k_vco * above * above)


def peak_current(ve, vpos, blocks):
    """Peak inductor current of a cycle, with the turn-on delay, blanking and the turn-off delays.

    The ramp starts with the latch output and the sensed current once the PMOS
    is on, so VC crosses VE at trip = (VE - VC0 + G m1 t_on) / (G m1 + ramp).
    """
    rise = (blocks.vbat - vpos) / blocks.inductance
    slope = blocks.gain * rise + blocks.ramp
    trip = (ve - blocks.vc0 - blocks.vc_offset + blocks.gain * rise * blocks.t_p_on) / slope
    trip = max(trip, blocks.t_blank)
    conducting = trip + blocks.t_cmp + blocks.t_p_off - blocks.t_p_on
    return max(rise * conducting, 0.0)


def output_current(ve, vpos, blocks, forced=False):
    """Average DCM output current, Io = f Ipk^2 (L/2) (1/(VBAT - VPOS) + 1/VPOS)."""
    if ve <= blocks.vc0 + blocks.vc_offset:
        return 0.0
    peak = peak_current(ve, vpos, blocks)
    frequency = switching_hz(ve, blocks, forced)
    return frequency * peak * peak * blocks.inductance / 2 * (1 / (blocks.vbat - vpos) + 1 / vpos)


def operating_ve(load, vpos, blocks, forced=False):
    """VE at which the averaged converter delivers the load, by bisection."""
    low = blocks.vc0 + blocks.vc_offset
    high = blocks.vc0 + blocks.clamp_high_offset
    if output_current(high, vpos, blocks, forced) < load:
        raise LoopError(f"{load * 1e3:.1f} mA is beyond the upper VE clamp ({high:.3f} V)")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if output_current(middle, vpos, blocks, forced) < load:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@dataclasses.dataclass
class OperatingPoint:
    ve: float
    fsw: float
    gm: float
    go: float

    def pole_hz(self, cout):
        """Low-frequency plant pole; negative in the right half plane."""
        return -self.go / (2 * math.pi * cout)


def operating_point(load, vpos, blocks, forced=False, delta=0.2e-3):
    """VE, switching rate, gm = dIo/dVE and go = dIo/dVPOS at a load."""
    ve = operating_ve(load, vpos, blocks, forced)
    gm = (output_current(ve + delta, vpos, blocks, forced) - output_current(ve - delta, vpos, blocks, forced)) / (2 * delta)
    go = (output_current(ve, vpos + delta, blocks, forced) - output_current(ve, vpos - delta, blocks, forced)) / (2 * delta)
    return OperatingPoint(ve, switching_hz(ve, blocks, forced), gm, go)


def plant(frequency, point, blocks):
    """VPOS over VE: gm (1 + s C ESR) / (s C - go), with one switching period of delay."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    if point.fsw <= 0:
        raise LoopError("no switching at this operating point")
    delay = np.exp(-s / point.fsw)
    return point.gm * (1 + s * blocks.cout * blocks.esr) / (s * blocks.cout - point.go) * delay


def loop_gain(compensator, plant_response):
    """Loop gain T = -H G, with H = VE/VPOS of the error amplifier and ladder (inverting)."""
    return -np.asarray(compensator) * np.asarray(plant_response)


def unwrapped_phase(loop):
    """Phase in degrees, continuous, referred so that its first point lies in (-180, 180]."""
    phase = np.unwrap(np.angle(loop)) * 180 / math.pi
    turns = math.ceil((phase[0] - 180) / 360)
    return phase - 360 * turns


def margin(frequency, loop):
    """Phase margin at the last 0 dB crossing, and its frequency.

    The loop must be negative feedback: at the lowest frequency its phase lies
    between -135 and +45 degrees (an integrator, or the EA's finite DC gain).
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop)
    if frequency.size < 2 or loop.shape != frequency.shape:
        raise LoopError("the loop gain needs at least two points, one for each frequency")
    if not (np.all(np.isfinite(loop)) and np.all(np.isfinite(frequency))):
        raise LoopError("the loop gain holds a non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("the frequencies do not rise")
    phase = unwrapped_phase(loop)
    if not -135 <= phase[0] <= 45:
        raise LoopError(f"the loop phase starts at {phase[0]:.1f} deg, so the feedback is positive")
    magnitude = np.abs(loop)
    above = magnitude >= 1
    if not above[0]:
        raise LoopError("the loop gain is below 0 dB at the lowest frequency")
    if above[-1]:
        raise LoopError("the loop gain is still above 0 dB at the highest frequency")
    last = np.nonzero(above[:-1] & ~above[1:])[0][-1]
    low_db, high_db = 20 * math.log10(magnitude[last]), 20 * math.log10(magnitude[last + 1])
    fraction = low_db / (low_db - high_db)
    log_low, log_high = math.log10(frequency[last]), math.log10(frequency[last + 1])
    crossover = 10 ** (log_low + fraction * (log_high - log_low))
    phase_at = phase[last] + fraction * (phase[last + 1] - phase[last])
    return 180 + phase_at, crossover
