# ----------------------------------------------------------------------------
# pll.py   Loop model of the charge-pump PLL
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23


class PllError(ValueError):
    pass


def _table(name, *columns):
    """Columns of one measured table as float arrays of one length."""
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if any(array.ndim != 1 for array in arrays) or len({len(array) for array in arrays}) != 1:
        raise PllError(f"{name}: columns of unequal length")
    if len(arrays[0]) < 3:
        raise PllError(f"{name}: fewer than three points")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise PllError(f"{name}: holds nan or inf")
    if np.any(np.diff(arrays[0]) <= 0):
        raise PllError(f"{name}: VCTRL does not increase")
    return arrays


# ============================================================================
# Measured blocks
# ============================================================================

class Tuning:
    """VCO frequency against VCTRL, piecewise linear between measured points."""

    def __init__(self, vctrl, frequency):
        self.vctrl, self.frequency = _table("tuning", vctrl, frequency)
        if np.any(self.frequency <= 0) or np.any(np.diff(self.frequency) <= 0):
            raise PllError("tuning: frequency does not rise with VCTRL")

    def at(self, v):
        return np.interp(v, self.vctrl, self.frequency)

    def voltage(self, frequency):
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise PllError(f"tuning: {frequency / 1e9:.4f} GHz lies outside "
                           f"{self.frequency[0] / 1e9:.4f} to {self.frequency[-1] / 1e9:.4f} GHz")
        return float(np.interp(frequency, self.frequency, self.vctrl))

    def kvco(self, v):
        """Slope of the segment that holds v, Hz/V."""
        index = int(np.clip(np.searchsorted(self.vctrl, v) - 1, 0, len(self.vctrl) - 2))
        return float((self.frequency[index + 1] - self.frequency[index])
                     / (self.vctrl[index + 1] - self.vctrl[index]))


class Pump:
    """Up and down current magnitudes against VCTRL, from the DC sweep."""

    def __init__(self, vctrl, up, down):
        self.vctrl, self.up, self.down = _table("pump", vctrl, up, down)
        # at the rails a source leaks a little backwards, so only a table
        # that is negative over most of its range has its sign swapped
        if np.median(self.up) <= 0 or np.median(self.down) <= 0:
            raise PllError("pump: the up or down current runs the wrong way")

    def current(self, v, up, down):
        """Current into the filter, up positive."""
        return (float(np.interp(v, self.vctrl, self.up)) * up
                - float(np.interp(v, self.vctrl, self.down)) * down)

    def nominal(self, v):
        return 0.5 * (float(np.interp(v, self.vctrl, self.up))
                      + float(np.interp(v, self.vctrl, self.down)))


@dataclass
class Filter:
    """Third-order passive filter: C2 on the pump node, R2 and C1 in series to
    ground, R3 to the VCO with C3 there."""
    r2: float
    c1: float
    c2: float
    r3: float
    c3: float

    def __post_init__(self):
        for name in ("r2", "c1", "c2", "r3", "c3"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise PllError(f"filter: {name} = {value} is not a positive number")

    def impedance(self, frequency):
        """Pump current to VCO control voltage, ohm."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        pump_node = 1 / (s * self.c2 + 1 / (self.r2 + 1 / (s * self.c1))
                         + 1 / (self.r3 + 1 / (s * self.c3)))
        return pump_node / (1 + s * self.r3 * self.c3)

    def capacitance(self):
        return self.c1 + self.c2 + self.c3

    def matrices(self):
        """dx/dt = A x + B i for x = (v_c1, v_pump, v_vco)."""
        a = np.array([
            [-1 / (self.r2 * self.c1), 1 / (self.r2 * self.c1), 0],
            [1 / (self.r2 * self.c2), -1 / (self.r2 * self.c2) - 1 / (self.r3 * self.c2),
             1 / (self.r3 * self.c2)],
            [0, 1 / (self.r3 * self.c3), -1 / (self.r3 * self.c3)],
        ])
        b = np.array([0, 1 / self.c2, 0])
        return a, b


# ============================================================================
# Linear loop
# ============================================================================

def open_loop(frequency, icp, kvco, n, loop_filter):
    """G = (Icp / 2 pi) Z (2 pi Kvco / s) / N, with Kvco in Hz/V."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return icp * kvco * loop_filter.impedance(frequency) / (s * n)


def crossover(icp, kvco, n, loop_filter, low=1e3, high=1e9):
    def excess(log_frequency):
        return math.log(abs(open_loop(math.exp(log_frequency), icp, kvco, n, loop_filter)))

    if not excess(math.log(low)) > 0 > excess(math.log(high)):
        raise PllError("the loop gain does not cross unity between "
                       f"{low:.0f} Hz and {high:.0f} Hz")
    return math.exp(brentq(excess, math.log(low), math.log(high), xtol=1e-9))


def phase_margin(icp, kvco, n, loop_filter):
    """Degrees at the crossover; the open loop's phase lies between -270 and -90."""
    frequency = crossover(icp, kvco, n, loop_filter)
    phase = math.degrees(np.angle(open_loop(frequency, icp, kvco, n, loop_filter)))
    if phase > 0:
        phase -= 360
    return 180 + phase


def sampling_loss(crossover_hz, f_ref):
    """Phase lost to the pump's hold, half a reference period of delay, degrees."""
    return math.degrees(2 * math.pi * crossover_hz * 0.5 / f_ref)


# ============================================================================
# Acquisition in time
# ============================================================================

@dataclass
class Acquisition:
    ref_edges: np.ndarray
    div_edges: np.ndarray
    time: np.ndarray
    vctrl: np.ndarray


class _Step:
    """Exact filter update over a time h with a constant pump current."""

    def __init__(self, loop_filter):
        self.a, self.b = loop_filter.matrices()
        self.cache = {}

    def __call__(self, x, current, h):
        key = round(h * 1e15)
        if key not in self.cache:
            augmented = np.zeros((4, 4))
            augmented[:3, :3] = self.a
            augmented[:3, 3] = self.b
            self.cache[key] = expm(augmented * h)
        phi = self.cache[key]
        return phi[:3, :3] @ x + phi[:3, 3] * current


def acquire(tuning, pump, loop_filter, n, f_ref, v_start, t_stop,
            first_ref=None, divider_max=None, substep=1e-9, supply=None, cycles=0.0):
    """Steps the loop from power-down release with the measured blocks.

    The PFD is ideal and its reset pulse is left out. The pump currents come
    from the DC sweep, so they fall off near the rails, and VCTRL is held
    within the supply. Above divider_max the divider is taken to drop every
    count, so only REF edges reach the PFD. cycles is the VCO cycles the
    divider has already counted at t = 0, as the band search leaves it.
    """
    period = 1 / f_ref
    first_ref = 0.5 * period if first_ref is None else first_ref
    divider_max = tuning.frequency[-1] if divider_max is None else divider_max
    top = tuning.vctrl[-1] if supply is None else supply
    step = _Step(loop_filter)

    x = np.full(3, float(v_start))
    t = 0.0
    cycles = float(cycles)
    if not 0 <= cycles < n:
        raise PllError(f"the divider cannot start {cycles} cycles into a count of {n}")
    next_ref = first_ref
    up = down = False
    ref_edges, div_edges, times, vctrl = [], [], [], []

    while t < t_stop:
        current = pump.current(x[1], up, down)
        h = min(next_ref, t + substep) - t
        x_end = step(x, current, h)
        x_end = np.clip(x_end, 0.0, top)
        f_start = tuning.at(x[2])
        f_end = tuning.at(x_end[2])
        gained = 0.5 * (f_start + f_end) * h

        if max(f_start, f_end) <= divider_max and cycles + gained >= n:
            # the divider's edge inside the step, frequency linear in time
            slope = (f_end - f_start) / h
            remaining = n - cycles
            if abs(slope) * h < 1e-9 * f_start:
                tau = remaining / f_start
            else:
                tau = (-f_start + math.sqrt(f_start ** 2 + 2 * slope * remaining)) / slope
            tau = min(max(tau, 0.0), h)
            x = np.clip(step(x, current, tau), 0.0, top)
            t += tau
            cycles = 0.0
            div_edges.append(t)
            down = True
        else:
            x = x_end
            t += h
            cycles += gained
            if t >= next_ref - 1e-18:
                t = next_ref
                ref_edges.append(t)
                next_ref += period
                up = True
                times.append(t)
                vctrl.append(x[2])
        if up and down:
            up = down = False

    return Acquisition(np.array(ref_edges), np.array(div_edges), np.array(times), np.array(vctrl))


# ============================================================================
# Band search
# ============================================================================

@dataclass
class Search:
    code: int
    counts: list
    closed_at: float
    cycles: float


def band_search(frequencies, n, f_ref, window, settle, pass_count, start=3, first_ref=None):
    """Steps the binary band search with VTUNE held at its preset.

    frequencies[code] is the VCO's frequency at the preset for each of the
    four codes. REF edges are numbered from 0 at first_ref. Code 2 runs from
    PLLPD falling, and the divider's edges from REF edge start to start +
    window are counted: at least pass_count sets the high bit. The code
    {high bit, 1} then runs from two edges later and is counted from settle
    edges after the first count's end, which sets the low bit, and the loop
    closes two edges after the second count. The divider runs on through the
    code changes, so its phase carries from one count to the next.
    """
    frequencies = [float(value) for value in frequencies]
    if len(frequencies) != 4 or not all(math.isfinite(f) and f > 0 for f in frequencies):
        raise PllError(f"band search: {frequencies} are not four positive frequencies")
    if window < 1 or settle < 2 or not 0 < pass_count <= window or start < 0:
        raise PllError(f"band search: window {window}, settle {settle}, pass count "
                       f"{pass_count} or start {start} is out of range")
    period = 1 / f_ref
    first_ref = 0.5 * period if first_ref is None else first_ref

    def edge(index):
        return first_ref + index * period

    # divider phase in whole outputs, code by code from PLLPD falling
    phase = 0.0
    now = 0.0

    def run(code, until):
        nonlocal phase, now
        phase += (until - now) * frequencies[code] / n
        now = until
        return phase

    code = 2
    counts = []
    first_start = start
    second_start = start + window + settle
    for begin, bit in ((first_start, 1), (second_start, 0)):
        opened = run(code, edge(begin))
        closed = run(code, edge(begin + window))
        counts.append(math.floor(closed) - math.floor(opened))
        passed = counts[-1] >= pass_count
        run(code, edge(begin + window + 2))
        code = (code & ~(1 << bit)) | (passed << bit)
        if bit == 1:
            code |= 1
    closed_at = edge(second_start + window + 2)
    cycles = (phase - math.floor(phase)) * n
    return Search(code, counts, closed_at, cycles)


def read_edges(path, offset=0.0):
    """REF and divider edge times, less offset, from lines 'ref_at = T' and
    'div_at = T' (or 'ref_edge T' and 'div_edge T'). Any other line fails."""
    kinds = {"ref_at": "ref", "ref_edge": "ref", "div_at": "div", "div_edge": "div"}
    edges = {"ref": [], "div": []}
    try:
        with open(path) as stream:
            lines = stream.readlines()
    except OSError as error:
        raise PllError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        words = [word for word in line.split() if word != "="]
        try:
            kind, value = words
            value = float(value)
        except ValueError:
            raise PllError(f"{path}: line {number} is not an edge: {line.strip()}") from None
        if kind not in kinds or not math.isfinite(value):
            raise PllError(f"{path}: line {number} is not an edge: {line.strip()}")
        edges[kinds[kind]].append(value - offset)
    return np.array(edges["ref"]), np.array(edges["div"])


def lock_time(ref_edges, div_edges, n, f_ref, phase_band, ppm_band, window=5):
    """First divider edge from which every PFD pulse is narrower than
    phase_band and the divider's frequency, over the last window periods,
    lies within ppm_band of the reference's.

    The window keeps the edges' print resolution (10 ps in 50 ns is 200 ppm)
    out of the frequency. Fails when the record ends unlocked or holds too
    few edges to judge.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(ref_edges) < 4 or len(div_edges) < 4:
        raise PllError("too few REF or divider edges to judge lock")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(div_edges) <= 0):
        raise PllError("edge times do not increase")

    # a divider edge past the REF record has no REF edge to pair with
    period = 1 / f_ref
    div_edges = div_edges[(div_edges > ref_edges[0] - 0.5 * period)
                          & (div_edges < ref_edges[-1] + 0.5 * period)]
    if len(div_edges) < 4:
        raise PllError("too few divider edges inside the REF record to judge lock")

    nearest = ref_edges[np.clip(np.searchsorted(ref_edges, div_edges), 1, len(ref_edges) - 1)]
    before = ref_edges[np.clip(np.searchsorted(ref_edges, div_edges) - 1, 0, len(ref_edges) - 1)]
    phase = np.where(np.abs(div_edges - before) < np.abs(div_edges - nearest),
                     div_edges - before, div_edges - nearest)
    error_ppm = np.full(len(div_edges), np.inf)
    if len(div_edges) > window:
        spans = div_edges[window:] - div_edges[:-window]
        error_ppm[window:] = (window / (f_ref * spans) - 1) * 1e6

    good = (np.abs(phase) < phase_band) & (np.abs(error_ppm) < ppm_band)
    if not good[-1]:
        raise PllError(f"not locked at the end of the record ({div_edges[-1] * 1e6:.2f} us): "
                       f"phase {phase[-1] * 1e9:.3f} ns, frequency {error_ppm[-1]:.1f} ppm")
    bad = np.nonzero(~good)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if len(div_edges) - first < 3:
        raise PllError("locked for fewer than three divider periods at the end of the record")
    return float(div_edges[first]), float(phase[-1]), float(error_ppm[-1])


# ============================================================================
# Reference spur
# ============================================================================

def reference_spur(time, vtune, kvco, f_ref, periods=20):
    """Level of each REF sideband, dBc, from the REF-rate ripple on VTUNE over
    the record's last periods. Narrowband FM by a tone of amplitude A gives
    sidebands of beta / 2 with beta = Kvco A / f_ref."""
    from potash import measure

    time = np.asarray(time, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    if time.ndim != 1 or time.shape != vtune.shape or len(time) < 4:
        raise PllError("reference spur: time and VTUNE are not one record")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vtune))) or np.any(np.diff(time) <= 0):
        raise PllError("reference spur: the record holds nan or does not move forward in time")
    if not (math.isfinite(kvco) and kvco > 0):
        raise PllError(f"reference spur: Kvco {kvco} is not positive")
    # the locked level is taken off first, because a single DFT bin over a
    # sampled span leaks some of it
    tail = time >= time[-1] - periods / f_ref
    try:
        amplitude = measure.tone_amplitude(time, vtune - np.mean(vtune[tail]), f_ref, periods)
    except measure.MeasureError as error:
        raise PllError(f"reference spur: {error}") from None
    beta = kvco * amplitude / f_ref
    return 20 * math.log10(max(beta / 2, 1e-15))


# ============================================================================
# Phase noise, an estimate
# ============================================================================

def leeson(offset, f_carrier, q_loaded, tank_power, noise_factor=2.0, temperature=300.0):
    """Free-running VCO phase noise, dBc/Hz, above the flicker corner."""
    floor = 2 * noise_factor * BOLTZMANN * temperature / tank_power
    return 10 * math.log10(floor * (1 + (f_carrier / (2 * q_loaded * offset)) ** 2))


def pump_noise(icp, overdrive, on_fraction, temperature=300.0):
    """Current noise of the up and down sources while they reach VCTRL, A^2/Hz.

    Each source has gm = 2 I / Vov and white noise 4 k T gm; a current-steering
    pump passes it to the filter only for the share of the period it conducts.
    """
    gm = 2 * icp / overdrive
    return 2 * 4 * BOLTZMANN * temperature * gm * on_fraction


def closed_loop_noise(offset, icp, kvco, n, loop_filter, vco_dbc, pump_density):
    """Output phase noise, dBc/Hz: the pump's share through the loop's low-pass
    and the VCO's through its high-pass."""
    gain = open_loop(offset, icp, kvco, n, loop_filter)
    pump_rad2 = pump_density / (icp / (2 * math.pi)) ** 2 * n ** 2 * abs(gain / (1 + gain)) ** 2
    vco_rad2 = 2 * 10 ** (vco_dbc / 10) * abs(1 / (1 + gain)) ** 2
    return 10 * math.log10((pump_rad2 + vco_rad2) / 2)
