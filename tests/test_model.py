# ----------------------------------------------------------------------------
# test_model.py   Known-answer tests of the stage model
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
import skrf

from potash import model
from potash.measure import MeasureError


def db(factor):
    return 10 * math.log10(factor)


# ============================================================================
# Cascades
# ============================================================================

def test_friis_known_both_orders():
    # F 2 with 10 dB of gain ahead of F 11, then the other way round
    quiet = model.Stage("quiet", math.sqrt(10), 2.0, math.inf)
    noisy = model.Stage("noisy", 1.0, 11.0, math.inf)
    assert model.friis([quiet, noisy]) == pytest.approx(3.0)
    assert model.friis([noisy, quiet]) == pytest.approx(12.0)


def test_friis_single_stage():
    stage = model.Stage("only", 5.0, 1.5, math.inf)
    assert model.friis([stage]) == pytest.approx(1.5)


def test_iip3_cascade_known_both_orders():
    # 20 dB of voltage gain ahead of a 1 V stage refers it to 0.1 V
    first = model.Stage("first", 10.0, 1.0, 2.0)
    second = model.Stage("second", 1.0, 1.0, 1.0)
    assert model.cascade_iip3([first, second]) == pytest.approx(1 / math.sqrt(0.25 + 100))
    assert model.cascade_iip3([second, first]) == pytest.approx(1 / math.sqrt(1 + 0.25))


def test_iip3_linear_stage_drops_out():
    linear = model.Stage("linear", 3.0, 1.0, math.inf)
    limiting = model.Stage("limiting", 1.0, 1.0, 0.6)
    assert model.cascade_iip3([linear, limiting]) == pytest.approx(0.2)


def test_gain_and_offset_carried():
    first = model.Stage("first", 4.0, 1.0, math.inf, offset=0.01)
    second = model.Stage("second", 0.5, 1.0, math.inf, offset=-0.002)
    assert model.cascade_gain([first, second]) == pytest.approx(2.0)
    assert model.output_offset([first, second]) == pytest.approx(0.003)
    assert model.output_offset([second, first]) == pytest.approx(0.002)


# ============================================================================
# Units
# ============================================================================

def test_available_power_of_port_tone():
    # 2 mV EMF behind 50 ohm is 10 nW available
    assert model.available_dbm(2e-3) == pytest.approx(-50.0)
    assert model.delivered_dbm(1.0) == pytest.approx(10.0, abs=1e-9)


def test_available_emf_inverts_available_power():
    assert model.available_emf(-50.0) == pytest.approx(2e-3)
    assert model.available_dbm(model.available_emf(-17.3)) == pytest.approx(-17.3)


def test_compressed_input_of_known_cubic():
    # fundamental of y = a1 x + a3 x^3 at amplitude A is a1 A + 3/4 a3 A^3
    first, third = 2.0, -0.5
    amplitude = model.compressed_input(model.iip3_from_terms(first, third))
    gain = (first * amplitude + 0.75 * third * amplitude ** 3) / amplitude
    assert 20 * math.log10(gain / first) == pytest.approx(-1.0, abs=1e-9)
    three = model.compressed_input(model.iip3_from_terms(first, third), 3.0)
    gain = (first * three + 0.75 * third * three ** 3) / three
    assert 20 * math.log10(gain / first) == pytest.approx(-3.0, abs=1e-9)


def test_noise_factor_from_density():
    source = math.sqrt(4 * model.BOLTZMANN * model.T0 * model.R0)
    assert model.noise_factor(source) == pytest.approx(1.0)
    assert db(model.noise_factor(math.sqrt(2) * source)) == pytest.approx(3.0103, abs=1e-3)


# ============================================================================
# Stage figures
# ============================================================================

def test_odd_terms_of_known_polynomial():
    x = np.linspace(0.3, 0.5, 101)
    u = x - 0.4
    y = 1.0 + 2.0 * u + 7.0 * u ** 2 - 30.0 * u ** 3 + 40.0 * u ** 4
    first, third = model.odd_terms(x, y)
    assert first == pytest.approx(2.0, rel=1e-6)
    assert third == pytest.approx(-30.0, rel=1e-6)
    assert model.iip3_from_terms(first, third) == pytest.approx(math.sqrt(4 / 3 * 2 / 30))


def test_iip3_catches_factor_of_two():
    weak = model.iip3_from_terms(1.0, -1.0)
    strong = model.iip3_from_terms(1.0, -2.0)
    assert db(weak ** 2 / strong ** 2) == pytest.approx(3.0103, abs=1e-3)


def test_odd_terms_refuses_garbled_sweep():
    with pytest.raises(MeasureError):
        model.odd_terms([0, 1, 2], [0, 1, 2])
    x = np.linspace(0, 1, 21)
    y = x.copy()
    y[4] = np.nan
    with pytest.raises(MeasureError):
        model.odd_terms(x, y)
    with pytest.raises(MeasureError):
        model.iip3_from_terms(0.0, 1.0)


def cubic_two_tone(a1, a3, amplitude1, amplitude2):
    """Output amplitudes of y = a1 x + a3 x^3 at f1, f2, 2f1 - f2 and 2f2 - f1,
    from a sampled record and a DFT, so no formula of the model is reused."""
    t = np.arange(4000) / 4000
    x = amplitude1 * np.cos(2 * math.pi * 40 * t) + amplitude2 * np.cos(2 * math.pi * 43 * t)
    spectrum = np.abs(np.fft.rfft(a1 * x + a3 * x ** 3)) * 2 / t.size
    return [spectrum[bin] for bin in (40, 43, 37, 46)]


def test_two_tone_iip3_of_known_cubic():
    y1, y2, low, high = cubic_two_tone(2.0, -0.5, 0.05, 0.05)
    expected = math.sqrt(4 / 3 * 2 / 0.5)
    assert model.two_tone_iip3(0.05, 0.05, y1, low) == pytest.approx(expected, rel=2e-3)
    assert model.two_tone_iip3(0.05, 0.05, y2, high) == pytest.approx(expected, rel=2e-3)


def test_two_tone_iip3_catches_factor_of_two():
    y1, _, low, _ = cubic_two_tone(2.0, -0.5, 0.05, 0.05)
    weak = model.two_tone_iip3(0.05, 0.05, y1, low)
    y1, _, low, _ = cubic_two_tone(2.0, -1.0, 0.05, 0.05)
    strong = model.two_tone_iip3(0.05, 0.05, y1, low)
    assert db(weak ** 2 / strong ** 2) == pytest.approx(3.0103, abs=0.01)


@pytest.mark.parametrize("amplitude1, amplitude2", [(0.05, 0.025), (0.025, 0.05)])
def test_two_tone_iip3_unequal_tones_both_orders(amplitude1, amplitude2):
    # the low side takes the tones in order, the high side swapped
    y1, y2, low, high = cubic_two_tone(2.0, -0.5, amplitude1, amplitude2)
    expected = math.sqrt(4 / 3 * 2 / 0.5)
    assert model.two_tone_iip3(amplitude1, amplitude2, y1, low) == pytest.approx(expected, rel=2e-3)
    assert model.two_tone_iip3(amplitude2, amplitude1, y2, high) == pytest.approx(expected, rel=2e-3)
    # the product read against the other tone's fundamental is off by 3 dB
    crossed = model.two_tone_iip3(amplitude1, amplitude2, y2, low)
    assert abs(db(crossed ** 2 / expected ** 2)) == pytest.approx(3.01, abs=0.02)


def test_two_tone_iip3_refuses_garbled_amplitudes():
    with pytest.raises(MeasureError):
        model.two_tone_iip3(0.05, 0.05, 1.0, 0.0)
    with pytest.raises(MeasureError):
        model.two_tone_iip3(0.05, float("nan"), 1.0, 1e-4)
    with pytest.raises(MeasureError):
        model.two_tone_iip3(0.05, 0.05, 1.0, 2.0)


def tee(series_in, shunt, series_out, frequency):
    z = np.array([[series_in + shunt, shunt], [shunt, series_out + shunt]], dtype=complex)
    z = np.broadcast_to(z, (frequency.size, 2, 2))
    s = skrf.network.z2s(z, z0=50)
    return model.lna_network(frequency, s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1])


def test_two_port_gains_of_resistive_tee():
    frequency = np.array([2.40e9, 2.45e9, 2.50e9])
    network = tee(20.0, 100.0, 30.0, frequency)

    # forward, port 2 open: divider of the shunt against source and series arm
    assert model.lna_voltage_gain(network, 2.45e9) == pytest.approx(100 / (50 + 20 + 100))

    # reverse, port 1 loaded by the source
    middle = 100 * 70 / (100 + 70)
    expected = middle / (30 + middle) * 50 / 70
    assert model.lna_reverse_gain(network, 2.45e9) == pytest.approx(expected)


def test_input_reflection_with_port_two_open():
    frequency = np.array([2.40e9, 2.45e9, 2.50e9])
    # z11 = 120 ohm above 50 gives +70/170, z11 = 30 ohm below gives -20/80
    high = model.lna_input_reflection(tee(20.0, 100.0, 30.0, frequency))
    low = model.lna_input_reflection(tee(10.0, 20.0, 30.0, frequency))
    assert high == pytest.approx(np.full(3, 70 / 170))
    assert low == pytest.approx(np.full(3, -20 / 80))
    # the 50 ohm at port 2 is not the macro's load: S11 of the sweep differs
    assert tee(20.0, 100.0, 30.0, frequency).s[1, 0, 0] != pytest.approx(70 / 170, abs=0.05)


def test_input_reflection_refuses_garbled_network():
    frequency = np.array([2.40e9, 2.45e9, 2.50e9])
    network = tee(20.0, 100.0, 30.0, frequency)
    network.s[1, 0, 0] = np.nan
    with pytest.raises(MeasureError):
        model.lna_input_reflection(network)


def test_two_port_refuses_frequency_off_grid():
    network = tee(20.0, 100.0, 30.0, np.array([2.40e9, 2.45e9, 2.50e9]))
    with pytest.raises(MeasureError):
        model.lna_voltage_gain(network, 2.60e9)
    with pytest.raises(MeasureError):
        model.lna_voltage_gain(network, 2.43e9)


# ============================================================================
# Time constants
# ============================================================================

def test_time_constant_of_delayed_exponential():
    time = np.linspace(0, 400e-9, 40001)
    value = 1.0 + 0.2 * np.exp(-(time - 50e-9) / 30e-9)
    value[time < 50e-9] = 1.0
    tau, start, excursion = model.time_constant(time, value, 1.0)
    assert tau == pytest.approx(30e-9, rel=0.01)
    assert start == pytest.approx(50e-9, abs=1e-10)
    assert excursion == pytest.approx(0.2)
    settle = model.settle_estimate(start, tau, excursion, 0.002)
    assert settle == pytest.approx(50e-9 + 30e-9 * math.log(100), rel=0.01)


def test_time_constant_starts_after_clamped_stretch():
    time = np.linspace(0, 300e-9, 30001)
    value = 0.9 - 0.9 * np.exp(-(time - 150e-9) / 2e-9)
    value[time < 150e-9] = 0.0
    tau, start, _ = model.time_constant(time, value, 0.9)
    assert start == pytest.approx(150e-9, abs=1e-10)
    assert tau == pytest.approx(2e-9, rel=0.02)


def test_time_constant_sign_of_excursion_ignored():
    time = np.linspace(0, 200e-9, 20001)
    rising = 1.0 - 0.5 * np.exp(-time / 20e-9)
    falling = 1.0 + 0.5 * np.exp(-time / 20e-9)
    assert model.time_constant(time, rising, 1.0)[0] == pytest.approx(20e-9, rel=0.01)
    assert model.time_constant(time, falling, 1.0)[0] == pytest.approx(20e-9, rel=0.01)


def test_time_constant_refuses_record_that_has_not_decayed():
    time = np.linspace(0, 10e-9, 101)
    value = np.exp(-time / 100e-9)
    with pytest.raises(MeasureError):
        model.time_constant(time, value, 0.0)
    with pytest.raises(MeasureError):
        model.time_constant(time, np.ones_like(time), 1.0)


# ============================================================================
# LNA two-tone reading of the model bench
# ============================================================================

def model_bench():
    import importlib.util
    import os
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "model.py")
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_lna_record(folder, bench, gain, a3, low_product=None, high_product=None, fifth=0.0):
    """Gates of a stage y = gain x + a3 x^3 driven by the run's two tones, or
    tones of gain times the EMF with products set in volts on each side."""
    f1, f2, emf = bench.LNA_F1_HZ, bench.LNA_F2_HZ, bench.LNA_TONE_V
    t = np.arange(0, 70e-9, 10e-12)
    x = emf * (np.cos(2 * math.pi * f1 * t) + np.cos(2 * math.pi * f2 * t))
    if low_product is None:
        gates = gain * x + a3 * x ** 3
    else:
        gates = (gain * x + low_product * np.cos(2 * math.pi * (2 * f1 - f2) * t)
                 + high_product * np.cos(2 * math.pi * (2 * f2 - f1) * t))
    gates = gates + fifth * (np.cos(2 * math.pi * (3 * f1 - 2 * f2) * t)
                             + np.cos(2 * math.pi * (3 * f2 - 2 * f1) * t))
    rows = "\n".join(f"{time:.12e} {value:.12e}" for time, value in zip(t, gates))
    (folder / "model_lna.txt").write_text("time gates\n" + rows + "\n")


def test_lna_two_tone_of_known_cubic(tmp_path, monkeypatch):
    bench = model_bench()
    monkeypatch.chdir(tmp_path)
    write_lna_record(tmp_path, bench, 4.0, -2.0)
    iip3, margin = bench.lna_two_tone()
    assert iip3 == pytest.approx(math.sqrt(4 / 3 * 4.0 / 2.0), rel=2e-3)
    assert margin > 100
    write_lna_record(tmp_path, bench, 4.0, -4.0)
    stronger, _ = bench.lna_two_tone()
    assert db(iip3 ** 2 / stronger ** 2) == pytest.approx(3.01, abs=0.02)


@pytest.mark.parametrize("low, high", [(1e-6, 4e-6), (4e-6, 1e-6)])
def test_lna_two_tone_takes_the_worse_side(tmp_path, monkeypatch, low, high):
    bench = model_bench()
    monkeypatch.chdir(tmp_path)
    write_lna_record(tmp_path, bench, 4.0, 0.0, low, high)
    iip3, _ = bench.lna_two_tone()
    # A^2 = A1 A2 Y1 / Y3 with the larger product of 4 uV
    emf = bench.LNA_TONE_V
    assert iip3 == pytest.approx(math.sqrt(emf * emf * 4.0 * emf / 4e-6), rel=1e-3)


def test_lna_two_tone_refuses_missing_or_buried_products(tmp_path, monkeypatch):
    bench = model_bench()
    monkeypatch.chdir(tmp_path)
    with pytest.raises(MeasureError):
        bench.lna_two_tone()
    (tmp_path / "model_lna.txt").write_text("time gates\n0 0\n1e-11 nan\n")
    with pytest.raises(MeasureError):
        bench.lna_two_tone()

    # fifth-order products 3 dB under the third-order ones
    write_lna_record(tmp_path, bench, 4.0, 0.0, 1e-6, 1e-6, fifth=0.7e-6)
    with pytest.raises(MeasureError, match="fifth order"):
        bench.lna_two_tone()
