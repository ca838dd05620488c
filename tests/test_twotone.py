# ----------------------------------------------------------------------------
# test_twotone.py   Known-answer tests of the two-tone intercept
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from potash import measure, twotone

F1 = 10e6
F2 = 15e6
STEP = 1e-9
SPAN = 200e-9
OHMS = 50.0


def grid():
    return np.arange(0, SPAN, STEP)


def cubic(a1, a3, amplitude1, amplitude2):
    """Record of y = a1 x + a3 x^3 driven by two tones of peak EMF amplitude."""
    t = grid()
    x = amplitude1 * np.cos(2 * math.pi * F1 * t + 0.4) + amplitude2 * np.cos(2 * math.pi * F2 * t - 1.1)
    return t, a1 * x + a3 * x**3


def intercept_dbm(a1, a3):
    return twotone.available_dbm(math.sqrt(4 / 3 * abs(a1 / a3)), OHMS)


def measured(a1, a3, amplitude1, amplitude2):
    t, y = cubic(a1, a3, amplitude1, amplitude2)
    return twotone.two_tone(t, y, F1, F2,
                            twotone.available_dbm(amplitude1, OHMS),
                            twotone.available_dbm(amplitude2, OHMS))


# ============================================================================
# Power and single bin
# ============================================================================

def test_available_dbm_hand_value():
    # (2e-3)^2 / (8 50) = 1e-8 W
    assert twotone.available_dbm(2e-3, 50) == pytest.approx(-50.0, abs=1e-9)


def test_bin_amplitude_and_phase():
    t = grid()
    v = 0.3 + 2e-3 * np.cos(2 * math.pi * F1 * t + 0.7) + 1e-3 * np.sin(2 * math.pi * F2 * t)
    tone = twotone.bin_amplitude(t, v, F1)
    assert abs(tone) == pytest.approx(2e-3, rel=1e-9)
    assert np.angle(tone) == pytest.approx(0.7, abs=1e-9)
    assert abs(twotone.bin_amplitude(t, v, 5e6)) < 1e-15


def test_last_span_keeps_whole_periods():
    t = np.arange(0, 250e-9 + STEP / 2, STEP)
    window_time, window_value = twotone.last_span(t, np.cos(2 * math.pi * F1 * t), SPAN)
    assert window_time.size == 200
    assert abs(twotone.bin_amplitude(window_time, window_value, F1)) == pytest.approx(1.0, rel=1e-9)


def test_mixer_output_frequencies():
    low_side = twotone.output_frequencies(2.450e9, 2.455e9, 2.44e9)
    assert low_side == pytest.approx((10e6, 15e6, 5e6, 20e6), abs=1)
    high_side = twotone.output_frequencies(2.450e9, 2.455e9, 2.47e9)
    assert high_side == pytest.approx((20e6, 15e6, 25e6, 10e6), abs=1)


# ============================================================================
# Intercept of a known cubic
# ============================================================================

@pytest.mark.parametrize("a3", [-4 / 3, -8 / 3, 0.5])
def test_cubic_equal_tones(a3):
    # inputs near 30 dB under the intercept, so compression stays near 0.01 dB
    result = measured(1.0, a3, 0.03, 0.03)
    expected = intercept_dbm(1.0, a3)
    assert result.low_dbm == pytest.approx(expected, abs=0.05)
    assert result.high_dbm == pytest.approx(expected, abs=0.05)
    assert result.worst_dbm == pytest.approx(expected, abs=0.05)


def test_factor_of_two_in_a3_is_3_db():
    single = measured(1.0, -4 / 3, 0.03, 0.03).worst_dbm
    double = measured(1.0, -8 / 3, 0.03, 0.03).worst_dbm
    assert single - double == pytest.approx(10 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("amplitude1, amplitude2", [(0.02, 0.04), (0.04, 0.02)])
def test_cubic_unequal_tones(amplitude1, amplitude2):
    # a swap of 2f1 - f2 and 2f2 - f1, or of the tone each side is referred
    # through, moves a side by 3 dB with tones 6 dB apart
    result = measured(2.0, -1.0, amplitude1, amplitude2)
    expected = intercept_dbm(2.0, -1.0)
    assert result.product_low_db - result.product_high_db == pytest.approx(
        20 * math.log10(amplitude1 / amplitude2), abs=0.01)
    assert result.low_dbm == pytest.approx(expected, abs=0.05)
    assert result.high_dbm == pytest.approx(expected, abs=0.05)


def test_cubic_through_mixer_frequencies():
    # the record holds the IF tones that 2.450 and 2.455 GHz give with a 2.44 GHz LO
    t = grid()
    x = 0.03 * np.cos(2 * math.pi * F1 * t) + 0.03 * np.cos(2 * math.pi * F2 * t)
    y = x - x**3
    p_in = twotone.available_dbm(0.03, OHMS)
    result = twotone.two_tone(t, y, 2.450e9, 2.455e9, p_in, f_lo=2.44e9)
    assert result.worst_dbm == pytest.approx(intercept_dbm(1.0, -1.0), abs=0.05)


# ============================================================================
# Worst side
# ============================================================================

def sides(low_dbc, high_dbc):
    """Synthetic record with each product set below its fundamental."""
    t = grid()
    v = 1e-2 * (np.cos(2 * math.pi * F1 * t) + np.cos(2 * math.pi * F2 * t)
                + 10 ** (low_dbc / 20) * np.cos(2 * math.pi * 5e6 * t)
                + 10 ** (high_dbc / 20) * np.cos(2 * math.pi * 20e6 * t))
    return twotone.two_tone(t, v, F1, F2, -40.0)


def test_worst_side_low():
    result = sides(-40, -30)
    assert result.low_dbm == pytest.approx(-20.0, abs=1e-6)
    assert result.high_dbm == pytest.approx(-25.0, abs=1e-6)
    assert result.worst_dbm == pytest.approx(-25.0, abs=1e-6)


def test_worst_side_high():
    result = sides(-30, -40)
    assert result.low_dbm == pytest.approx(-25.0, abs=1e-6)
    assert result.high_dbm == pytest.approx(-20.0, abs=1e-6)
    assert result.worst_dbm == pytest.approx(-25.0, abs=1e-6)


# ============================================================================
# Products against the fifth order
# ============================================================================

G1, G2 = 20e6, 25e6     # products at 15 and 30 MHz, fifth order at 10 and 35 MHz


def spectrum(low3_dbc, high3_dbc, low5_dbc, high5_dbc):
    """Synthetic record with each product set below the tones."""
    t = grid()
    parts = [(0, G1), (0, G2), (low3_dbc, 15e6), (high3_dbc, 30e6), (low5_dbc, 10e6), (high5_dbc, 35e6)]
    return t, sum(1e-2 * 10 ** (dbc / 20) * np.cos(2 * math.pi * f * t + 0.3) for dbc, f in parts)


def test_fifth_order_margin_known():
    t, v = spectrum(-40, -30, -60, -45)
    assert twotone.fifth_order_margin(t, v, G1, G2) == pytest.approx(15.0, abs=1e-6)


def test_fifth_order_margin_both_orders():
    t, v = spectrum(-30, -40, -45, -60)
    assert twotone.fifth_order_margin(t, v, G1, G2) == pytest.approx(15.0, abs=1e-6)
    t, v = spectrum(-40, -30, -48, -70)
    assert twotone.fifth_order_margin(t, v, G1, G2) == pytest.approx(8.0, abs=1e-6)


def test_fifth_order_margin_of_pure_cubic():
    t = grid()
    x = 0.03 * np.cos(2 * math.pi * G1 * t) + 0.03 * np.cos(2 * math.pi * G2 * t)
    assert twotone.fifth_order_margin(t, x - x ** 3, G1, G2) > 100


def test_fifth_order_margin_of_floor():
    # every bin near the tones at the same level, as a run's own error leaves it
    t, v = spectrum(-70, -70, -70, -70)
    assert twotone.fifth_order_margin(t, v, G1, G2) == pytest.approx(0.0, abs=1e-6)


def test_fifth_order_margin_refuses_garbled():
    t, v = spectrum(-40, -30, -60, -45)
    with pytest.raises(measure.MeasureError, match="no third-order"):
        twotone.fifth_order_margin(t, np.cos(2 * math.pi * G1 * t) + np.cos(2 * math.pi * G2 * t), G1, G2)
    with pytest.raises(measure.MeasureError, match="DC"):
        twotone.fifth_order_margin(t, v, F1, F2)
    with pytest.raises(measure.MeasureError):
        twotone.fifth_order_margin(t, v, G1, G1)
    v[7] = math.nan
    with pytest.raises(measure.MeasureError):
        twotone.fifth_order_margin(t, v, G1, G2)


# ============================================================================
# Missing or garbled inputs
# ============================================================================

def test_empty_record():
    with pytest.raises(measure.MeasureError):
        twotone.two_tone([], [], F1, F2, -40.0)


def test_non_uniform_time():
    t = grid()
    t[50] += 0.3 * STEP
    with pytest.raises(measure.MeasureError):
        twotone.bin_amplitude(t, np.cos(2 * math.pi * F1 * t), F1)


def test_time_not_increasing():
    t = grid()[::-1]
    with pytest.raises(measure.MeasureError):
        twotone.bin_amplitude(t, np.cos(2 * math.pi * F1 * t), F1)


def test_nan_in_record():
    t, y = cubic(1.0, -1.0, 0.03, 0.03)
    y[10] = math.nan
    with pytest.raises(measure.MeasureError):
        twotone.two_tone(t, y, F1, F2, -30.0)


def test_nan_input_power():
    t, y = cubic(1.0, -1.0, 0.03, 0.03)
    with pytest.raises(measure.MeasureError):
        twotone.two_tone(t, y, F1, F2, math.nan)


def test_length_mismatch():
    t, y = cubic(1.0, -1.0, 0.03, 0.03)
    with pytest.raises(measure.MeasureError):
        twotone.two_tone(t, y[:-1], F1, F2, -30.0)


def test_missing_tone():
    t = grid()
    v = np.cos(2 * math.pi * F1 * t) - 0.1 * np.cos(2 * math.pi * F1 * t) ** 3
    with pytest.raises(measure.MeasureError, match="no tone"):
        twotone.two_tone(t, v, F1, F2, -30.0)


def test_missing_product():
    t, y = cubic(1.0, 0.0, 0.03, 0.03)
    with pytest.raises(measure.MeasureError, match="no tone"):
        twotone.two_tone(t, y, F1, F2, -30.0)


def test_product_above_fundamental():
    t = grid()
    v = 1e-3 * (np.cos(2 * math.pi * F1 * t) + np.cos(2 * math.pi * F2 * t)) \
        + 2e-3 * (np.cos(2 * math.pi * 5e6 * t) + np.cos(2 * math.pi * 20e6 * t))
    with pytest.raises(measure.MeasureError):
        twotone.two_tone(t, v, F1, F2, -30.0)


def test_window_not_whole_periods():
    t = np.arange(0, 190e-9, STEP)
    with pytest.raises(measure.MeasureError, match="periods"):
        twotone.bin_amplitude(t, np.cos(2 * math.pi * 15e6 * t), 15e6)


def test_window_too_short():
    t = np.arange(0, 50e-9, STEP)
    with pytest.raises(measure.MeasureError):
        twotone.bin_amplitude(t, np.cos(2 * math.pi * F1 * t), 5e6)
    with pytest.raises(measure.MeasureError):
        twotone.last_span(t, np.zeros_like(t), SPAN)


def test_too_few_samples():
    t = np.arange(0, SPAN, 40e-9)
    with pytest.raises(measure.MeasureError, match="too few samples"):
        twotone.bin_amplitude(t, np.cos(2 * math.pi * F2 * t), F2)
    with pytest.raises(measure.MeasureError):
        twotone.bin_amplitude([0.0], [1.0], F1)


def test_colliding_products():
    # an LO 2.5 MHz under f1 folds 2f1 - f2 onto f1
    with pytest.raises(measure.MeasureError):
        twotone.output_frequencies(2.450e9, 2.455e9, 2.4475e9)
    with pytest.raises(measure.MeasureError):
        twotone.output_frequencies(10e6, 10e6)


def test_bad_power_inputs():
    with pytest.raises(measure.MeasureError):
        twotone.available_dbm(0.0)
    with pytest.raises(measure.MeasureError):
        twotone.available_dbm(1e-3, -50)


# ============================================================================
# Bench posts: the LNA at the gates and the mixer alone
# ============================================================================

def load_post(name):
    import importlib.util
    import os
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", name + ".py")
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RF1, RF2, RF_LO = 2.455e9, 2.460e9, 2.44e9


def mixer_record(a1, a3, amplitude):
    """Gates carry two RF tones; the IF nodes carry the cubic of their
    down-converted copies, as an ideal commutation would give."""
    t = np.arange(0, 250e-9, 10e-12)
    gates = amplitude * (np.cos(2 * math.pi * RF1 * t) + np.cos(2 * math.pi * RF2 * t))
    x = amplitude * (np.cos(2 * math.pi * (RF1 - RF_LO) * t) + np.cos(2 * math.pi * (RF2 - RF_LO) * t))
    return {"time": t, "vgates": gates, "vif": a1 * x + a3 * x**3, "vout": 0.7 * x}


def test_mixer_post_known_cubic():
    post = load_post("twotone_mixer_post")
    result = post.figures(mixer_record(1.5, -2.0, 12e-3), RF1, RF2, RF_LO)
    expected = 1e3 * math.sqrt(4 / 3 * 1.5 / 2.0)
    assert result["mixer_iip3_mv"] == pytest.approx(expected, rel=1e-3)
    assert result["gate1_mv"] == pytest.approx(12.0, rel=1e-3)


def test_mixer_post_catches_factor_of_two():
    post = load_post("twotone_mixer_post")
    weak = post.figures(mixer_record(1.5, -2.0, 12e-3), RF1, RF2, RF_LO)["mixer_iip3_mv"]
    strong = post.figures(mixer_record(1.5, -4.0, 12e-3), RF1, RF2, RF_LO)["mixer_iip3_mv"]
    assert 20 * math.log10(weak / strong) == pytest.approx(3.01, abs=0.01)


def test_mixer_post_fails_without_record(tmp_path, monkeypatch):
    post = load_post("twotone_mixer_post")
    (tmp_path / "twotone_tones.txt").write_text(f"{RF1} {RF2} {RF_LO}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    (tmp_path / "twotone_mixer.txt").write_text("time vout vif vgates\n0 1 2\n1e-11 1 2 x\n")
    assert post.main() == 1


def test_lna_post_known_cubic():
    post = load_post("twotone_post")
    emf = 3.5e-3
    t = np.arange(0, 250e-9, 10e-12)
    x = 4.0 * emf * (np.cos(2 * math.pi * RF1 * t) + np.cos(2 * math.pi * RF2 * t))
    gates = {"time": t, "vgates": x - 3.0 * x**3}
    result = post.lna_figures(gates, emf, RF1, RF2)
    # the cubic at the gates, referred back through the gain of 4 to the EMF
    expected = twotone.available_dbm(math.sqrt(4 / 3 * 1 / 3.0) / 4.0, OHMS)
    assert result["lna_iip3_dbm"] == pytest.approx(expected, abs=0.01)
    assert result["lna_gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.02)


def test_read_numbers_wants_exactly_the_count(tmp_path):
    path = tmp_path / "tones.txt"
    path.write_text("2.455e9 2.46e9 2.44e9\n")
    assert twotone.read_numbers(path, 3) == [2.455e9, 2.46e9, 2.44e9]
    with pytest.raises(measure.MeasureError):
        twotone.read_numbers(path, 4)
    path.write_text("2.455e9 x 2.44e9\n")
    with pytest.raises(measure.MeasureError):
        twotone.read_numbers(path, 3)
    with pytest.raises(measure.MeasureError):
        twotone.read_numbers(tmp_path / "missing.txt", 3)


# ============================================================================
# LNA bench post
# ============================================================================

def lna_gates(a3, emf, extra=None):
    """Gates with a gain of 4 and a cubic term, referred to the tone EMF."""
    t = np.arange(0, 250e-9, 10e-12)
    x = 4.0 * emf * (np.cos(2 * math.pi * RF1 * t) + np.cos(2 * math.pi * RF2 * t))
    gates = x + a3 * x**3
    if extra is not None:
        gates = gates + extra(t)
    return {"time": t, "vgates": gates}


def test_lna_bench_post_known_cubic():
    post = load_post("twotone_lna_post")
    emf = 20e-3
    result = post.figures(lna_gates(-0.05, emf), emf, RF1, RF2)
    expected = twotone.available_dbm(math.sqrt(4 / 3 * 1 / 0.05) / 4.0, OHMS)
    assert result["lna_iip3_dbm"] == pytest.approx(expected, abs=0.01)
    assert result["lna_gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.02)
    assert result["tone_dbm"] == pytest.approx(-30.0, abs=1e-6)
    assert result["im5_margin_db"] > 100


def test_lna_bench_post_catches_factor_of_two():
    post = load_post("twotone_lna_post")
    weak = post.figures(lna_gates(-0.05, 20e-3), 20e-3, RF1, RF2)["lna_iip3_dbm"]
    strong = post.figures(lna_gates(-0.1, 20e-3), 20e-3, RF1, RF2)["lna_iip3_dbm"]
    assert weak - strong == pytest.approx(3.01, abs=0.01)


def test_lna_bench_post_refuses_products_in_the_floor():
    post = load_post("twotone_lna_post")
    emf = 20e-3

    def floor(t):
        # fifth-order bins half as large as the products
        third = 3 / 4 * 0.05 * (4.0 * emf) ** 3
        return third / 2 * (np.cos(2 * math.pi * (3 * RF1 - 2 * RF2) * t)
                            + np.cos(2 * math.pi * (3 * RF2 - 2 * RF1) * t))

    with pytest.raises(measure.MeasureError, match="fifth order"):
        post.figures(lna_gates(-0.05, emf, floor), emf, RF1, RF2)


def test_lna_bench_post_fails_without_record(tmp_path, monkeypatch):
    post = load_post("twotone_lna_post")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    (tmp_path / "twotone_tones.txt").write_text(f"0.02 {RF1} {RF2} {RF_LO}\n")
    assert post.main() == 1
    (tmp_path / "twotone_lna.txt").write_text("time vgates\n0 1\n1e-11 x\n")
    assert post.main() == 1
