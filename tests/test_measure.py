# ----------------------------------------------------------------------------
# test_measure.py   Known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from potash import measure

LO_HZ = 2.44e9
STEP = 1 / LO_HZ / 40


def grid(stop):
    return np.arange(0, stop, STEP)


# ============================================================================
# Tone
# ============================================================================

def test_tone_amplitude_known():
    t = grid(400e-9)
    v = 0.5 + 3.7e-3 * np.sin(2 * math.pi * 10e6 * t + 0.3) \
        + 0.05 * np.sin(2 * math.pi * LO_HZ * t)
    assert measure.tone_amplitude(t, v, 10e6, 2) == pytest.approx(3.7e-3, rel=0.01)


def test_tone_amplitude_other_frequency_rejected():
    t = grid(400e-9)
    v = 1e-3 * np.sin(2 * math.pi * 20e6 * t)
    assert measure.tone_amplitude(t, v, 10e6, 2) < 1e-5


def test_tone_record_too_short():
    t = grid(150e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(t, np.zeros_like(t), 10e6, 2)


# ============================================================================
# Smoothing, final value and settling
# ============================================================================

def test_moving_mean_removes_lo_ripple():
    t = grid(50e-9)
    v = 2.0 + 0.1 * np.sin(2 * math.pi * LO_HZ * t)
    _, mean = measure.moving_mean(t, v, 10 / LO_HZ)
    assert np.max(np.abs(mean - 2.0)) < 1e-4


def test_settle_exponential_with_ripple():
    # 5 % ripple at the LO on an exponential of 50 ns: 3 % band at 50 ln(1/0.03)
    t = grid(750e-9)
    tau = 50e-9
    v = 1 - np.exp(-t / tau) + 0.05 * np.sin(2 * math.pi * LO_HZ * t)
    mean_time, mean = measure.moving_mean(t, v, 10 / LO_HZ)
    final = measure.final_value(mean_time, mean, 100e-9, relative=0.01)
    assert final == pytest.approx(1.0, abs=1e-3)
    moment = measure.settle_time(mean_time, mean, final, 0.03 * final)
    assert moment == pytest.approx(tau * math.log(1 / 0.03), abs=2e-9)


def test_drifting_record_gives_no_final():
    t = grid(750e-9)
    v = 1 - np.exp(-t / 400e-9)
    assert measure.final_value(t, v, 100e-9, relative=0.01) is None


def test_final_absolute_tolerance():
    t = grid(400e-9)
    v = 0.4 + 0.01 * t / t[-1]
    assert measure.final_value(t, v, 100e-9, absolute=0.002) is None
    assert measure.final_value(t, v, 100e-9, absolute=0.004) == pytest.approx(0.40875, abs=1e-3)


def test_settle_outside_at_end_gives_none():
    t = grid(100e-9)
    v = np.where(t > 90e-9, 2.0, 1.0)
    assert measure.settle_time(t, v, 1.0, 0.03) is None


# ============================================================================
# Edges
# ============================================================================

def test_crossing_directions():
    t = grid(400e-9)
    v = np.where((t > 100e-9) & (t < 300e-9), 1.2, 0.0)
    rise = measure.crossing(t, v, 0.6, rising=True)
    fall = measure.crossing(t, v, 0.6, rising=False)
    assert rise == pytest.approx(100e-9, abs=2 * STEP)
    assert fall == pytest.approx(300e-9, abs=2 * STEP)


def test_crossing_after():
    t = grid(400e-9)
    v = np.sin(2 * math.pi * 10e6 * t)
    assert measure.crossing(t, v, 0.0, rising=True, after=50e-9) == pytest.approx(100e-9, abs=2 * STEP)


# ============================================================================
# Worst of
# ============================================================================

def test_worst_both_orders():
    assert measure.worst([3.0, 5.0], higher_is_worse=True) == 5.0
    assert measure.worst([5.0, 3.0], higher_is_worse=True) == 5.0
    assert measure.worst([3.0, 5.0], higher_is_worse=False) == 3.0
    assert measure.worst([5.0, 3.0], higher_is_worse=False) == 3.0


def test_worst_missing_value():
    assert measure.worst([1.0, None], higher_is_worse=True) is None
    assert measure.worst([float("nan"), 1.0], higher_is_worse=False) is None
    with pytest.raises(measure.MeasureError):
        measure.worst([], higher_is_worse=True)


# ============================================================================
# Reading
# ============================================================================

def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.0 2.0\n 1e-9 1.5 2.5\n")
    columns = measure.read_wrdata(path, ["a", "b"])
    assert list(columns["b"]) == [2.0, 2.5]


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.0\n 1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])


def test_read_wrdata_short_row(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.0 2.0\n 1e-9 1.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])
