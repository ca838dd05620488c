# ----------------------------------------------------------------------------
# twotone.py   Two-tone intercept from a sampled record
# ----------------------------------------------------------------------------

import dataclasses
import math
import sys

import numpy as np

from potash.measure import MeasureError

UNIFORM_TOLERANCE = 1e-3    # of one step
PERIOD_TOLERANCE  = 1e-4    # of one cycle
TONE_FLOOR        = 1e-9    # of the record's RMS
FIFTH_ORDER_DB    = 10      # least margin of the products over the fifth order


# ============================================================================
# Record and single DFT bin
# ============================================================================

def check_record(time, value):
    """Time and value as arrays, after checking that time is uniform."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("the record holds fewer than two samples")
    if value.shape != time.shape:
        raise MeasureError(f"{value.size} values against {time.size} times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the record holds nan or inf")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > UNIFORM_TOLERANCE * step:
        raise MeasureError("time is not uniformly sampled")
    return time, value, step


def last_span(time, value, duration):
    """The last samples n whose span n dt equals the duration."""
    time, value, step = check_record(time, value)
    count = int(round(duration / step))
    if count < 2 or abs(count * step - duration) > UNIFORM_TOLERANCE * step:
        raise MeasureError(f"{duration:g} s is not a whole number of {step:g} s steps")
    if count > time.size:
        raise MeasureError(f"the record is shorter than {duration:g} s")
    return time[-count:], value[-count:]


def bin_amplitude(time, value, frequency):
    """Complex peak amplitude of one frequency, X = (2/N) sum v_n exp(-j 2 pi f t_n).

    The N samples must span a whole number of periods, N dt = k / f, and the
    frequency must lie below half the sampling rate.
    """
    time, value, step = check_record(time, value)
    if not frequency > 0:
        raise MeasureError(f"frequency {frequency:g} Hz is not positive")
    span = time.size * step
    cycles = frequency * span
    if cycles < 1 - PERIOD_TOLERANCE:
        raise MeasureError(f"the window of {span:g} s is shorter than one period of {frequency:g} Hz")
    if abs(cycles - round(cycles)) > PERIOD_TOLERANCE:
        raise MeasureError(f"the window of {span:g} s holds {cycles:.6g} periods of {frequency:g} Hz")
    if 2 * frequency * step >= 1:
        raise MeasureError(f"too few samples for {frequency:g} Hz: {1 / step:g} samples per second")
    phase = 2 * math.pi * frequency * (time - time[0])
    return 2 * np.sum(value * np.exp(-1j * phase)) / time.size


def read_numbers(path, count):
    """The numbers a deck wrote on one line, exactly count of them."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path}: expected {count} numbers, read {words}") from None
    if len(numbers) != count:
        raise MeasureError(f"{path}: expected {count} numbers, read {words}")
    return numbers


def print_figures(label, compute):
    """Runs a bench post's reading, prints its figures as name = value and
    gives the exit status; a reading that fails prints why and gives 1."""
    try:
        result = compute()
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


# ============================================================================
# Power
# ============================================================================

def available_dbm(emf_peak, resistance=50.0):
    """Available power of a tone of peak EMF V behind R, P = V^2 / (8 R)."""
    if not (emf_peak > 0 and resistance > 0):
        raise MeasureError(f"no available power for {emf_peak:g} V behind {resistance:g} ohm")
    return 10 * math.log10(emf_peak**2 / (8 * resistance) / 1e-3)


def level_db(amplitude):
    return 20 * math.log10(abs(amplitude))


# ============================================================================
# Two-tone intercept
# ============================================================================

@dataclasses.dataclass
class Intercept:
    """Input powers in dBm, output levels in dB of the record's unit, IIP3 in dBm."""

    input1_dbm: float
    input2_dbm: float
    fundamental1_db: float
    fundamental2_db: float
    product_low_db: float
    product_high_db: float
    low_dbm: float
    high_dbm: float

    @property
    def worst_dbm(self):
        return min(self.low_dbm, self.high_dbm)


def output_frequencies(f1, f2, f_lo=None):
    """Output frequencies of f1, f2, 2f1 - f2 and 2f2 - f1.

    Behind a mixer each RF frequency f lands at |f - f_lo|. Two of them on
    one frequency, or one at DC, cannot be told apart and are refused.
    """
    if not (0 < f1 and 0 < f2 and f1 != f2):
        raise MeasureError(f"tones at {f1:g} and {f2:g} Hz are not two positive frequencies")
    rf = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    if min(rf) <= 0:
        raise MeasureError("a third-order product falls at or below DC")
    out = rf if f_lo is None else [abs(f - f_lo) for f in rf]
    scale = max(out)
    for index, first in enumerate(out):
        if first <= PERIOD_TOLERANCE * scale:
            raise MeasureError(f"{rf[index]:g} Hz lands at DC")
        for second in out[index + 1:]:
            if abs(first - second) <= PERIOD_TOLERANCE * scale:
                raise MeasureError(f"two tones land on {first:g} Hz")
    return tuple(out)


def intercept(input1_dbm, input2_dbm, fundamental1, fundamental2, product_low, product_high):
    """IIP3 of each side from the output amplitudes of the four tones.

    The product at 2f1 - f2 grows as A1^2 A2, so referred to the input
    through the gain at f1 it gives IIP3 = (P1 + P2 + L_f1 - L_low) / 2.
    The side at 2f2 - f1 is the same with the tones swapped. With equal tones
    both reduce to P_in + (L_fund - L_im3) / 2.
    """
    amplitudes = [abs(fundamental1), abs(fundamental2), abs(product_low), abs(product_high)]
    if not all(math.isfinite(amplitude) for amplitude in amplitudes):
        raise MeasureError("a tone amplitude is nan or inf")
    if min(amplitudes) <= 0:
        raise MeasureError("a tone amplitude is zero")
    if max(amplitudes[2:]) >= min(amplitudes[:2]):
        raise MeasureError("a third-order product is as large as a fundamental")
    f1_db, f2_db, low_db, high_db = map(level_db, amplitudes)
    return Intercept(
        input1_dbm=input1_dbm,
        input2_dbm=input2_dbm,
        fundamental1_db=f1_db,
        fundamental2_db=f2_db,
        product_low_db=low_db,
        product_high_db=high_db,
        low_dbm=(input1_dbm + input2_dbm + f1_db - low_db) / 2,
        high_dbm=(input1_dbm + input2_dbm + f2_db - high_db) / 2,
    )


def fifth_order_margin(time, value, f1, f2):
    """Lower margin in dB of the products 2f1 - f2 and 2f2 - f1 over the
    fifth-order products 3f1 - 2f2 and 3f2 - 2f1 beside them.

    Well under the intercept a stage's fifth-order products lie far below its
    third-order ones. Where the run's own error sets the products, the bins
    around the tones read alike and the margin closes.
    """
    if not (0 < f1 and 0 < f2 and f1 != f2):
        raise MeasureError(f"tones at {f1:g} and {f2:g} Hz are not two positive frequencies")
    if min(3 * f1 - 2 * f2, 3 * f2 - 2 * f1) <= 0:
        raise MeasureError("a fifth-order product falls at or below DC")
    time, value, _ = check_record(time, value)
    third_low, fifth_low, third_high, fifth_high = (
        abs(bin_amplitude(time, value, frequency))
        for frequency in (2 * f1 - f2, 3 * f1 - 2 * f2, 2 * f2 - f1, 3 * f2 - 2 * f1))
    if min(third_low, third_high) <= TONE_FLOOR * float(np.std(value)):
        raise MeasureError("no third-order product to compare")
    margins = [math.inf if fifth == 0 else level_db(third) - level_db(fifth)
               for third, fifth in ((third_low, fifth_low), (third_high, fifth_high))]
    return min(margins)


def two_tone(time, value, f1, f2, input1_dbm, input2_dbm=None, f_lo=None):
    """IIP3 from a record that spans whole periods of the four output tones."""
    if input2_dbm is None:
        input2_dbm = input1_dbm
    if not (math.isfinite(input1_dbm) and math.isfinite(input2_dbm)):
        raise MeasureError("an input power is nan or inf")
    time, value, _ = check_record(time, value)
    frequencies = output_frequencies(f1, f2, f_lo)
    amplitudes = [bin_amplitude(time, value, frequency) for frequency in frequencies]

    # tones lost in the record
    ripple = float(np.std(value))
    names = ["f1", "f2", "2f1 - f2", "2f2 - f1"]
    for name, frequency, amplitude in zip(names, frequencies, amplitudes):
        if abs(amplitude) <= TONE_FLOOR * ripple:
            raise MeasureError(f"no tone {name} at {frequency:g} Hz")
    return intercept(input1_dbm, input2_dbm, *amplitudes)
