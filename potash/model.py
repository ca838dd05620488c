# ----------------------------------------------------------------------------
# model.py   Stage model of the Potash-Front receive chain
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
import skrf

from potash.measure import MeasureError

BOLTZMANN = 1.380649e-23
T0        = 290.0
R0        = 50.0


# ============================================================================
# Stage and cascade
# ============================================================================

@dataclass(frozen=True)
class Stage:
    """One stage in voltage terms, every figure referred to R0.

    gain is the output amplitude over the input amplitude, iip3 the input
    amplitude (peak volts) at which the third-order product would equal the
    fundamental, offset the output offset in volts. The noise factor counts
    the stage's own noise, referred to its input, against 4 k T0 R0.
    """
    name: str
    gain: float
    noise_factor: float
    iip3: float
    offset: float = 0.0

    @property
    def noise_figure_db(self):
        return 10 * math.log10(self.noise_factor)


def cascade_gain(stages):
    return math.prod(stage.gain for stage in stages)


def friis(stages):
    """F = F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) + ..., with G = gain^2."""
    factor = 0.0
    power_gain = 1.0
    for index, stage in enumerate(stages):
        factor += stage.noise_factor if index == 0 else (stage.noise_factor - 1) / power_gain
        power_gain *= stage.gain ** 2
    return factor


def cascade_iip3(stages):
    """1/A^2 = 1/A1^2 + G1/A2^2 + G1 G2/A3^2 + ..., amplitudes at the input."""
    inverse = 0.0
    power_gain = 1.0
    for stage in stages:
        inverse += power_gain / stage.iip3 ** 2
        power_gain *= stage.gain ** 2
    return 1 / math.sqrt(inverse)


def output_offset(stages):
    """Each stage's offset carried through the gain of the stages after it."""
    offset = 0.0
    for stage in stages:
        offset = offset * stage.gain + stage.offset
    return offset


# ============================================================================
# Units
# ============================================================================

def available_dbm(emf_peak, resistance=R0):
    """Available power of a source of peak EMF behind its resistance."""
    return 10 * math.log10(emf_peak ** 2 / (8 * resistance) / 1e-3)


def available_emf(dbm, resistance=R0):
    """Peak EMF of a source behind its resistance for an available power."""
    return np.sqrt(8 * resistance * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def delivered_dbm(peak, resistance=R0):
    """Power of a peak voltage across a resistance."""
    return 10 * math.log10(peak ** 2 / (2 * resistance) / 1e-3)


def noise_factor(input_noise_density, resistance=R0):
    """Input-referred noise voltage density over the source's own."""
    return input_noise_density ** 2 / (4 * BOLTZMANN * T0 * resistance)


# ============================================================================
# Stage figures from block runs
# ============================================================================

def odd_terms(x, y):
    """First- and third-order terms of y(x) about the middle of the sweep.

    A fifth-order fit keeps the fifth-order curvature out of the cubic term.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 11 or x.size != y.size or not np.all(np.isfinite(y)):
        raise MeasureError("sweep too short or garbled")
    centre = x[x.size // 2]
    coefficients = np.polynomial.polynomial.polyfit(x - centre, y, 5)
    return coefficients[1], coefficients[3]


def iip3_from_terms(first, third):
    """Input IP3 amplitude of y = a1 x + a3 x^3: sqrt(4/3 |a1/a3|)."""
    if first == 0:
        raise MeasureError("no first-order term")
    if third == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(first / third))


def two_tone_iip3(input1, input2, output1, output_product):
    """Input IP3 amplitude of the side at 2f1 - f2 from the amplitudes of a
    two-tone run.

    The product grows as A1^2 A2, so referred to the input through the gain
    at f1, A_IIP3^2 = A1 A2 |Y1| / |Y(2f1 - f2)|. For y = a1 x + a3 x^3 this is
    4/3 |a1/a3|. The side at 2f2 - f1 is the same call with the tones swapped.
    Outputs must share one unit, inputs another.
    """
    amplitudes = [abs(value) for value in (input1, input2, output1, output_product)]
    if not all(math.isfinite(value) and value > 0 for value in amplitudes):
        raise MeasureError("a two-tone amplitude is zero, nan or inf")
    first, second, fundamental, product = amplitudes
    if product >= fundamental:
        raise MeasureError("the third-order product is as large as the fundamental")
    return math.sqrt(first * second * fundamental / product)


def compressed_input(iip3, compression_db=1.0):
    """Input amplitude at which a cubic stage's gain is compression_db down.

    y = a1 x + a3 x^3 gives a fundamental of a1 A (1 - A^2 / A_IIP3^2) when
    the cubic term compresses.
    """
    return iip3 * math.sqrt(1 - 10 ** (-compression_db / 20))


def lna_network(frequency, s11, s21, s12, s22):
    """The LNA two-port from port 1 at RFIN to port 2 across the gates."""
    s = np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=R0)


def lna_voltage_gain(network, frequency, source=R0):
    """Open port 2 (the mixer is inside the network) over the source EMF."""
    z = at_frequency(network.z, network.f, frequency)
    return abs(z[1, 0] / (z[0, 0] + source))


def lna_input_reflection(network, source=R0):
    """S11 at RFIN over the sweep with port 2 open, as the mixer gates load
    the balun: (z11 - R0)/(z11 + R0)."""
    if not np.all(np.isfinite(network.s)):
        raise MeasureError("the two-port holds a value that is not finite")
    z11 = network.z[:, 0, 0]
    return (z11 - source) / (z11 + source)


def lna_reverse_gain(network, frequency, source=R0):
    """RFIN over a voltage forced at port 2, port 1 loaded by the source."""
    z = at_frequency(network.z, network.f, frequency)
    return abs(source * z[0, 1] / (z[1, 1] * (source + z[0, 0]) - z[0, 1] * z[1, 0]))


def at_frequency(values, grid, frequency):
    """The value at one point of a frequency sweep, which must hold it."""
    if not grid[0] <= frequency <= grid[-1]:
        raise MeasureError(f"{frequency:g} Hz lies outside the sweep")
    index = int(np.argmin(np.abs(grid - frequency)))
    if abs(grid[index] - frequency) > 1e-6 * frequency:
        raise MeasureError(f"{frequency:g} Hz is not a point of the sweep")
    return values[index]


def time_constant(time, value, final):
    """Decay time of |value - final| between its e^-1 and e^-3 points.

    The decay starts where the error last stands at its peak, so a delay or a
    clamped stretch before it does not count.
    """
    error = np.abs(np.asarray(value) - final)
    peak = error.max()
    if peak == 0:
        raise MeasureError("no excursion to fit")
    start = int(np.nonzero(error >= (1 - 1e-3) * peak)[0][-1])
    after_time = time[start:]
    after = error[start:]
    times = []
    for level in (math.exp(-1), math.exp(-3)):
        below = np.nonzero(after < level * peak)[0]
        if below.size == 0:
            raise MeasureError("the record ends before the excursion decays")
        times.append(after_time[below[0]])
    return (times[1] - times[0]) / 2, time[start], peak


def settle_estimate(start, tau, excursion, band):
    """Time at which an exponential from its excursion enters the band."""
    if excursion <= band:
        return start
    return start + tau * math.log(excursion / band)
