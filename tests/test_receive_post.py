# ----------------------------------------------------------------------------
# test_receive_post.py   Receive figures on synthetic records
# ----------------------------------------------------------------------------

import importlib.util
import math
import os

import numpy as np
import pytest

from potash import measure

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location(
    "receive_post", os.path.join(HERE, "..", "benches", "receive_post.py"))
receive_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(receive_post)

VDD = 1.2
LO_HZ = 2.44e9
PD_FALL = 50e-9


def record(lna_wake, rdy_at, tone_peak=5e-3, cm_wake=None, stop=750e-9):
    """Columns of a receive record built from a wake-up shape of the LNA current."""
    t = np.arange(0, stop, 1 / LO_HZ / 20)
    ripple = 0.05 * np.sin(2 * math.pi * LO_HZ * t)
    lna_final = 3e-3
    tone = tone_peak / 2 * np.sin(2 * math.pi * 10e6 * t)
    cm_final = 0.40
    cm = cm_final + np.zeros_like(t) if cm_wake is None else cm_wake(t)
    columns = {
        "time": t,
        "i_lna": lna_final * (lna_wake(t) + ripple),
        "i_mx": 0.6e-3 * (1 + ripple),
        "i_lo": np.full_like(t, 1.5e-3),
        "i_bb": np.full_like(t, 0.6e-3),
        "i_a": np.full_like(t, 0.2e-3),
        "ifp": cm + tone,
        "ifn": cm - tone,
        "rdy": np.where(t > rdy_at, VDD, 0.0),
        "pd": np.where(t < PD_FALL, VDD, 0.0),
        "r_lna": lna_final * (1 + ripple),
        "r_mx": 0.6e-3 * (1 + ripple),
        "r_ifp": np.full_like(t, cm_final),
        "r_ifn": np.full_like(t, cm_final),
    }
    return columns


def test_normal_wake():
    # LNA current rises with tau 20 ns from 150 ns: 3 % band 70 ns later
    def wake(t):
        return np.where(t < 150e-9, 0.0, 1 - np.exp(-(t - 150e-9) / 20e-9))

    result = receive_post.figures(record(wake, rdy_at=PD_FALL + 420e-9), VDD)
    expected_settle = 150e-9 + 20e-9 * math.log(1 / 0.03) - PD_FALL
    assert result["settle_ns"] == pytest.approx(expected_settle * 1e9, abs=2)
    assert result["rdy_ns"] == pytest.approx(420, abs=0.5)
    assert result["rdy_margin_ns"] == pytest.approx(420 - expected_settle * 1e9, abs=2)
    # 5 mV differential peak against 1 mV at the port
    assert result["cg_db"] == pytest.approx(20 * math.log10(5), abs=0.1)
    assert result["power_mw"] == pytest.approx((3 + 0.6 + 1.5 + 0.6 + 0.2) * 1.2, rel=0.01)
    assert result["bb_peak_ma"] == pytest.approx(0.6, rel=0.01)


def test_gain_sign_and_factor():
    def wake(t):
        return np.ones_like(t)

    low = receive_post.figures(record(wake, 400e-9, tone_peak=0.5e-3), VDD)
    high = receive_post.figures(record(wake, 400e-9, tone_peak=1e-3), VDD)
    assert low["cg_db"] == pytest.approx(-6.02, abs=0.1)
    assert high["cg_db"] - low["cg_db"] == pytest.approx(6.02, abs=0.05)


def test_late_wake_against_settled_reference():
    # Precharge opens 11 % low at 248 ns, then tau 300 ns: 3 % is reached only
    # 588 ns after PD falls, although the record's own last 100 ns look final.
    def wake(t):
        start = 248e-9
        settling = 1 - 0.11 * np.exp(-(t - start) / 300e-9)
        return np.where(t < 148e-9, 0.0, np.where(t < start, 0.89, settling))

    result = receive_post.figures(record(wake, rdy_at=PD_FALL + 448e-9), VDD)
    assert result["settle_lna_ns"] == pytest.approx(587.8, abs=3)
    assert result["settle_ns"] > 500
    assert result["rdy_margin_ns"] < 0


def test_common_mode_band():
    def cm(t):
        return 0.40 + 0.1 * np.exp(-np.maximum(t - 100e-9, 0) / 50e-9) * (t > 100e-9)

    def wake(t):
        return np.ones_like(t)

    result = receive_post.figures(record(wake, 450e-9, cm_wake=cm), VDD)
    expected = 100e-9 + 50e-9 * math.log(0.1 / 0.020) - PD_FALL
    assert result["settle_cm_ns"] == pytest.approx(expected * 1e9, abs=2)


def test_drifting_reference_fails():
    columns = record(lambda t: np.ones_like(t), 450e-9)
    columns["r_lna"] = columns["r_lna"] * (1 + 0.2 * columns["time"] / columns["time"][-1])
    with pytest.raises(measure.MeasureError):
        receive_post.figures(columns, VDD)


def test_missing_pd_edge_fails():
    columns = record(lambda t: np.ones_like(t), 450e-9)
    columns["pd"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError):
        receive_post.figures(columns, VDD)


def test_main_fails_on_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "receive.txt").write_text("0 1 2\nnot numbers\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(measure.MeasureError):
        receive_post.main()
