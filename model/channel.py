"""Equations of the detection channel, from the figures of its block simulations."""
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 50.0
CELSIUS_ZERO = 273.15

# dicke radiometer around the channel
# sky and ground seen by a ka-band terminal
SCENE_KELVIN = 100.0
# gain change between the two halves of a switching period, the usual allowance; the block runs
# simulate no gain drift, so none of them gives a figure for it
GAIN_DRIFT = 1e-3
# a usual dicke rate, far below the video bandwidth
SWITCHING_HZ = 1e3
# output offset allowed after a calibration
OFFSET_LIMIT = 40e-3


@dataclass
class Blocks:
    """Figures of one corner's block runs, in SI units."""
    frequency: float          # RF frequency of the match (Hz)
    series_henry: float       # match coil from the port to RFIN
    shunt_henry: float        # match coil from RFIN to ground
    input_admittance: complex  # core input at RFIN, at the RF frequency (S)
    junction_gain: complex    # v_be of the RF group over v(RFIN), at the RF frequency
    collector_amps: float     # I_C of the RF group
    emitter_ohms: float       # R_E of the RF group
    thermal_volts: float      # n_F V_T of the RF group, I_C / g_m
    load_ohms: float          # DETP - DETN per ampere drawn from DETN, at 1 kHz
    chain_gain: float         # VOUTP - VOUTN over DETP - DETN, at 1 kHz
    output_noise: float       # at VOUTP - VOUTN, at 100 kHz (V/rtHz)
    switching_noise: float    # at VOUTP - VOUTN, at SWITCHING_HZ (V/rtHz)
    trim_step: float          # DETP - DETN per code step, at mid-scale (V)
    trim_dnl: float           # largest step error at the major carries (steps)
    decision_noise: float     # DETP - DETN seen by the slow comparator filter, sigma (V)

    def check(self):
        for name, value in vars(self).items():
            number = abs(value) if isinstance(value, complex) else value
            if not math.isfinite(number):
                raise ValueError(f"block figure {name} is not a number: {value}")
        for name in ("frequency", "series_henry", "shunt_henry", "collector_amps", "emitter_ohms",
                     "thermal_volts", "load_ohms", "chain_gain", "output_noise", "switching_noise",
                     "trim_step"):
            if getattr(self, name) <= 0:
                raise ValueError(f"block figure {name} must be positive: {getattr(self, name)}")


def match_transfer(blocks, frequency=None, admittance=None):
    """v(RFIN) over the port's open-circuit voltage, through the L-section."""
    omega = 2 * math.pi * (frequency or blocks.frequency)
    load = (blocks.input_admittance if admittance is None else admittance) + 1 / (1j * omega * blocks.shunt_henry)
    return 1 / (1 + (SOURCE_OHMS + 1j * omega * blocks.series_henry) * load)


def junction_swing(blocks, power):
    """Peak v_be of the RF group at an available power (W)."""
    source = math.sqrt(8 * SOURCE_OHMS * power)
    return source * abs(match_transfer(blocks) * blocks.junction_gain)


def degeneration(blocks):
    """g = I_C R_E / (n_F V_T)."""
    return blocks.collector_amps * blocks.emitter_ohms / blocks.thermal_volts


def rise(swing, g):
    """Relative rise y of the collector current: 1 + y = I0(a) exp(-g y), a = swing / (n_F V_T)."""
    gain = float(np.i0(swing))
    low, high = 0.0, gain - 1
    for _ in range(200):
        middle = (low + high) / 2
        if 1 + middle - gain * math.exp(-g * middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def small_signal_rise(swing, g):
    """The limit y = (a^2 / 4) / (1 + g)."""
    return swing ** 2 / 4 / (1 + g)


def detector_volts(blocks, power, small_signal=False):
    """DETP - DETN for an available power (W)."""
    swing = junction_swing(blocks, power) / blocks.thermal_volts
    g = degeneration(blocks)
    y = small_signal_rise(swing, g) if small_signal else rise(swing, g)
    return y * blocks.collector_amps * blocks.load_ohms


def responsivity(blocks, power, small_signal=False):
    """R_V at the output (V/W)."""
    return detector_volts(blocks, power, small_signal) / power * blocks.chain_gain


def k2(blocks):
    """Curvature coefficient K2 = I_C / (2 n_F^2 V_T^2) (A/V^2)."""
    return blocks.collector_amps / (2 * blocks.thermal_volts ** 2)


def nep(blocks, at_switching=False):
    """Noise-equivalent power from the output noise density and the small-signal R_V (W/rtHz),
    at 100 kHz or at the Dicke switching frequency."""
    noise = blocks.switching_noise if at_switching else blocks.output_noise
    return noise / responsivity(blocks, 1e-9, small_signal=True)


def band_response(blocks, frequencies, admittances, junction_gains):
    """|v_be| squared over the sweep, relative to its value at the RF frequency."""
    power = np.array([abs(match_transfer(blocks, f, y) * gain) ** 2
                      for f, y, gain in zip(frequencies, admittances, junction_gains)])
    return power / abs(match_transfer(blocks) * blocks.junction_gain) ** 2


def noise_bandwidth(blocks, frequencies, admittances, junction_gains):
    """RF noise bandwidth of the match into the core, from the core's figures over frequency (Hz)."""
    frequencies = np.asarray(frequencies)
    power = band_response(blocks, frequencies, admittances, junction_gains)
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequencies)))


def bandwidth_shortfall(blocks, frequencies, admittances, junction_gains):
    """Part of the noise bandwidth that the sweep may miss, as a fraction of its own figure.

    Above the band it is what the upper half of the span, counted from the RF frequency, adds.
    A response that falls at least as fast as the inverse square of the distance from the RF
    frequency leaves no more than that beyond the sweep. Below the band the shunt coil takes the
    response to zero at DC, so the piece under the first point is at most that point's response
    times its frequency.
    """
    frequencies = np.asarray(frequencies)
    admittances = np.asarray(admittances)
    junction_gains = np.asarray(junction_gains)
    if frequencies[0] >= blocks.frequency or frequencies[-1] <= blocks.frequency:
        raise ValueError("the sweep does not span the RF frequency")
    whole = noise_bandwidth(blocks, frequencies, admittances, junction_gains)
    inner = frequencies <= blocks.frequency + (frequencies[-1] - blocks.frequency) / 2
    upper = whole - noise_bandwidth(blocks, frequencies[inner], admittances[inner], junction_gains[inner])
    lower = frequencies[0] * band_response(blocks, frequencies[:1], admittances[:1], junction_gains[:1])[0]
    return (upper + lower) / whole


def detector_term(nep_value, bandwidth, seconds):
    """Dicke resolution from the detector's NEP alone (K).

    The antenna and the reference each take half of the integration time, so each half's mean
    has noise NEP / sqrt(seconds) and their difference sqrt(2) times that, against a power
    difference of k B dT.
    """
    return 2 * nep_value / (BOLTZMANN * bandwidth * math.sqrt(2 * seconds))


def radiometric_term(scene, reference, system, bandwidth, seconds):
    """Dicke resolution from the fluctuation of the RF noise itself (K).

    Each half of the period sees its own input's temperature plus the system's, so an
    unbalanced radiometer takes both, and 2 (T_A + T_sys) / sqrt(B tau) is the balanced case.
    """
    return math.sqrt(2 * (scene + system) ** 2 + 2 * (reference + system) ** 2) / math.sqrt(bandwidth * seconds)


def gain_term(scene, reference, gain_drift):
    """Dicke resolution from a gain change between the halves of a period (K)."""
    return gain_drift * abs(scene - reference)


def dicke_resolution(nep_value, bandwidth, seconds, reference, scene=SCENE_KELVIN, gain_drift=GAIN_DRIFT):
    """Temperature resolution of a Dicke radiometer around the channel (K).

    The reference is a 50 ohm load at the die's temperature. Without an LNA the system
    temperature is that of the passive input, also at the die's temperature. The three terms
    are independent and add as a root-sum-square, as in Microwave Remote Sensing: Active and
    Passive, Vol. I (Ulaby, Moore, Fung), chapter 6, Radiometer Systems, with the detector's
    noise added to the receiver's.
    """
    return math.sqrt(detector_term(nep_value, bandwidth, seconds) ** 2
                     + radiometric_term(scene, reference, reference, bandwidth, seconds) ** 2
                     + gain_term(scene, reference, gain_drift) ** 2)


def residual_offset(blocks):
    """Held offset at the output, worst case: half a step, half the DNL, 3 sigma of decisions (V)."""
    step = blocks.trim_step * blocks.chain_gain
    return step / 2 + step * blocks.trim_dnl / 2 + 3 * blocks.decision_noise * blocks.chain_gain


def calibration_rf_limit(blocks):
    """Largest available power at the port during a calibration (W). RF present then is nulled
    as offset, so its output on top of the worst held residual must stay within OFFSET_LIMIT."""
    room = OFFSET_LIMIT - residual_offset(blocks)
    if room <= 0:
        raise ValueError("the held residual leaves no room for RF during a calibration")
    return room / responsivity(blocks, 1e-9, small_signal=True)
