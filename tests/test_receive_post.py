# ----------------------------------------------------------------------------
# test_receive_post.py   Receive figures on synthetic records
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess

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
PD_FALL = 10e-9
WAKE_STOP = 420e-9
REFERENCE_STOP = 220e-9


def ripple(t):
    return 0.05 * np.sin(2 * math.pi * LO_HZ * t)


def record(lna_wake, rdy_at, tone_peak=5e-3, cm_wake=None, stop=WAKE_STOP, mx_wake=None):
    """Wake-up and settled records built from wake-up shapes of the quantities."""
    t = np.arange(0, stop, 1 / LO_HZ / 20)
    lna_final = 3e-3
    mx_final = 0.6e-3
    tone = tone_peak / 2 * np.sin(2 * math.pi * 10e6 * t)
    cm_final = 0.40
    cm = cm_final + np.zeros_like(t) if cm_wake is None else cm_wake(t)
    mx = np.ones_like(t) if mx_wake is None else mx_wake(t)
    wake = {
        "time": t,
        "i_lna": lna_final * (lna_wake(t) + ripple(t)),
        "i_mx": mx_final * (mx + ripple(t)),
        "i_lo": np.full_like(t, 1.5e-3),
        "i_bb": np.full_like(t, 0.6e-3),
        "i_a": np.full_like(t, 0.2e-3),
        "ifp": cm + tone,
        "ifn": cm - tone,
        "rdy": np.where(t > rdy_at, VDD, 0.0),
        "pd": np.where(t < PD_FALL, VDD, 0.0),
    }

    # the settled copy has its own, shorter time axis
    r = np.arange(0, REFERENCE_STOP, 1 / LO_HZ / 20)
    reference = {
        "time": r,
        "r_lna": lna_final * (1 + ripple(r)),
        "r_mx": mx_final * (1 + ripple(r)),
        "r_ifp": np.full_like(r, cm_final),
        "r_ifn": np.full_like(r, cm_final),
    }
    return wake, reference


def exponential(start, tau):
    def shape(t):
        return np.where(t < start, 0.0, 1 - np.exp(-(t - start) / tau))
    return shape


def test_normal_wake():
    # LNA current rises with tau 20 ns from 150 ns: 3 % band 70 ns later
    wake = exponential(150e-9, 20e-9)
    result = receive_post.figures(*record(wake, rdy_at=PD_FALL + 270e-9), VDD)
    expected_settle = 150e-9 + 20e-9 * math.log(1 / 0.03) - PD_FALL
    assert result["settle_ns"] == pytest.approx(expected_settle * 1e9, abs=2)
    assert result["rdy_ns"] == pytest.approx(270, abs=0.5)
    assert result["rdy_margin_ns"] == pytest.approx(270 - expected_settle * 1e9, abs=2)
    # 5 mV differential peak against 1 mV at the port
    assert result["cg_db"] == pytest.approx(20 * math.log10(5), abs=0.1)
    assert result["power_mw"] == pytest.approx((3 + 0.6 + 1.5 + 0.6 + 0.2) * 1.2, rel=0.01)
    assert result["bb_peak_ma"] == pytest.approx(0.6, rel=0.01)


def test_gain_sign_and_factor():
    def wake(t):
        return np.ones_like(t)

    low = receive_post.figures(*record(wake, 300e-9, tone_peak=0.5e-3), VDD)
    high = receive_post.figures(*record(wake, 300e-9, tone_peak=1e-3), VDD)
    assert low["cg_db"] == pytest.approx(-6.02, abs=0.1)
    assert high["cg_db"] - low["cg_db"] == pytest.approx(6.02, abs=0.05)


def test_one_period_window_ignores_lo_products():
    # The LO, the RF tone and their sum complete whole periods in the last
    # 100 ns, so feedthrough of each, ten times the IF tone, leaves the gain.
    def wake(t):
        return np.ones_like(t)

    wake_record, reference = record(wake, 300e-9, tone_peak=2e-3)
    t = wake_record["time"]
    for frequency in (2.44e9, 2.45e9, 4.89e9):
        leak = 10e-3 * np.sin(2 * math.pi * frequency * t + 0.3)
        wake_record["ifp"] = wake_record["ifp"] + leak
    result = receive_post.figures(wake_record, reference, VDD)
    assert result["cg_db"] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_late_wake_against_settled_reference():
    # Precharge opens 11 % low 198 ns after PD, then tau 150 ns: 3 % of the
    # settled copy's final is reached only 393 ns after PD falls.
    def wake(t):
        start = PD_FALL + 198e-9
        settling = 1 - 0.11 * np.exp(-(t - start) / 150e-9)
        return np.where(t < PD_FALL + 98e-9, 0.0, np.where(t < start, 0.89, settling))

    result = receive_post.figures(*record(wake, rdy_at=PD_FALL + 298e-9), VDD)
    assert result["settle_lna_ns"] == pytest.approx(392.9, abs=3)
    assert result["settle_ns"] > 350
    assert result["rdy_margin_ns"] < 0
    # the gain windows would start before the settled point
    assert "cg_db" not in result
    assert "power_mw" not in result


def test_common_mode_band():
    def cm(t):
        return 0.40 + 0.1 * np.exp(-np.maximum(t - 100e-9, 0) / 50e-9) * (t > 100e-9)

    def wake(t):
        return np.ones_like(t)

    result = receive_post.figures(*record(wake, 300e-9, cm_wake=cm), VDD)
    expected = 100e-9 + 50e-9 * math.log(0.1 / 0.020) - PD_FALL
    assert result["settle_cm_ns"] == pytest.approx(expected * 1e9, abs=2)


def test_drifting_reference_fails():
    wake, reference = record(lambda t: np.ones_like(t), 300e-9)
    reference["r_lna"] = reference["r_lna"] * (1 + 0.2 * reference["time"] / reference["time"][-1])
    with pytest.raises(measure.MeasureError):
        receive_post.figures(wake, reference, VDD)


def test_missing_pd_edge_fails():
    wake, reference = record(lambda t: np.ones_like(t), 300e-9)
    wake["pd"] = np.zeros_like(wake["time"])
    with pytest.raises(measure.MeasureError):
        receive_post.figures(wake, reference, VDD)


def test_main_fails_on_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "receive.txt").write_text("0 1 2\nnot numbers\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(measure.MeasureError):
        receive_post.main()


def test_settle_is_the_later_quantity_in_both_orders():
    early = exponential(100e-9, 20e-9)
    late = exponential(150e-9, 20e-9)
    band = 20e-9 * math.log(1 / 0.03)
    expected = (150e-9 + band - PD_FALL) * 1e9

    lna_late = receive_post.figures(*record(late, 300e-9, mx_wake=early), VDD)
    mx_late = receive_post.figures(*record(early, 300e-9, mx_wake=late), VDD)
    assert lna_late["settle_ns"] == pytest.approx(expected, abs=2)
    assert mx_late["settle_ns"] == pytest.approx(expected, abs=2)
    assert lna_late["settle_mx_ns"] == pytest.approx(expected - 50, abs=2)
    assert mx_late["settle_lna_ns"] == pytest.approx(expected - 50, abs=2)


def test_final_comes_from_the_settled_copy():
    # The wake-up record ends at 1.00 while the settled copy reads 1.02, so
    # the 3 % band is crossed at 1 - 0.9894 instead of 1 - 0.97.
    wake, reference = record(exponential(100e-9, 20e-9), 300e-9)
    reference["r_lna"] = reference["r_lna"] * 1.02
    result = receive_post.figures(wake, reference, VDD)
    expected = 100e-9 + 20e-9 * math.log(1 / (1 - 0.97 * 1.02)) - PD_FALL
    assert result["final_lna"] == pytest.approx(3.06e-3, rel=1e-3)
    assert result["settle_lna_ns"] == pytest.approx(expected * 1e9, abs=2)


def test_late_rdy_leaves_gain_and_power_out():
    # RDY 20 ns after the gain window starts
    wake_shape = exponential(100e-9, 20e-9)
    late = receive_post.figures(*record(wake_shape, WAKE_STOP - 100e-9 + 20e-9), VDD)
    assert late["rdy_ns"] == pytest.approx((WAKE_STOP - 80e-9 - PD_FALL) * 1e9, abs=0.5)
    assert "cg_db" not in late
    assert "power_mw" not in late

    in_time = receive_post.figures(*record(wake_shape, WAKE_STOP - 100e-9 - 20e-9), VDD)
    assert in_time["cg_db"] == pytest.approx(20 * math.log10(5), abs=0.1)


def test_short_reference_fails():
    wake, reference = record(lambda t: np.ones_like(t), 300e-9)
    short = reference["time"] < 180e-9
    reference = {name: values[short] for name, values in reference.items()}
    with pytest.raises(measure.MeasureError):
        receive_post.figures(wake, reference, VDD)


# ============================================================================
# Files
# ============================================================================

def write_record(path, columns, names):
    table = np.column_stack([columns["time"]] + [columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(["time"] + names), comments="")


def write_run(folder, rdy_at):
    wake, reference = record(exponential(100e-9, 20e-9), rdy_at)
    write_record(folder / "receive.txt", wake, receive_post.WAKE_COLUMNS)
    write_record(folder / "receive_ref.txt", reference, receive_post.REFERENCE_COLUMNS)


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, PD_FALL + 270e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert receive_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ["cg_db", "settle_ns", "settle_lna_ns", "settle_mx_ns", "settle_cm_ns",
                 "rdy_ns", "rdy_margin_ns", "power_mw", "bb_peak_ma"]:
        assert math.isfinite(float(printed[name]))
    assert float(printed["rdy_ns"]) == pytest.approx(270, abs=0.5)


def test_main_fails_on_late_rdy(tmp_path, monkeypatch):
    write_run(tmp_path, WAKE_STOP - 80e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert receive_post.main() == 1


def test_main_fails_without_reference(tmp_path, monkeypatch):
    write_run(tmp_path, PD_FALL + 270e-9)
    (tmp_path / "receive_ref.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(measure.MeasureError):
        receive_post.main()


def test_main_fails_on_garbled_reference(tmp_path, monkeypatch):
    write_run(tmp_path, PD_FALL + 270e-9)
    (tmp_path / "receive_ref.txt").write_text("time r_lna r_mx r_ifp r_ifn\n0 1 2 3\n1e-9 1 2 3 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(measure.MeasureError):
        receive_post.main()


# ============================================================================
# Run script
# ============================================================================

FAKE_NGSPICE = """#!/usr/bin/env bash
case "$2" in
    receive_ref.run.sp) record=receive_ref.txt ;;
    *)                  record=receive.txt ;;
esac
{MODE}
"""


def run_script(tmp_path, mode, poll_s="20"):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE.replace("{MODE}", mode))
    fake.chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* header\n")
    (run / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ,
                       PATH=f"{tools}:{os.environ['PATH']}",
                       SIGNOFF_DIR=str(run),
                       SIGNOFF_HEADER=str(run / "header.spice"),
                       SIGNOFF_NETLIST=str(run / "cells.spice"),
                       SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="1.2",
                       SIGNOFF_PD_TO_REF_NS="2",
                       RECEIVE_POLL_S=poll_s)
    return subprocess.run(["bash", os.path.join("benches", "receive.sh")],
                          cwd=os.path.join(HERE, ".."), env=environment,
                          capture_output=True, text=True)


def test_script_fails_when_ngspice_fails(tmp_path):
    assert run_script(tmp_path, "exit 1").returncode != 0


def test_script_fails_on_aborted_transient(tmp_path):
    mode = 'echo "doAnalyses: TRAN:  Timestep too small"; echo "0 1" > $record'
    result = run_script(tmp_path, mode)
    assert result.returncode != 0
    assert "simulation failed" in result.stderr


def test_script_fails_without_record(tmp_path):
    result = run_script(tmp_path, "exit 0")
    assert result.returncode != 0
    assert "wrote no record" in result.stderr


def test_script_inlines_root(tmp_path):
    run_script(tmp_path, "exit 1")
    deck = (tmp_path / "run" / "receive.run.sp").read_text()
    assert "$ROOT" not in deck
    assert 'sim_args=["pf_seq.vvp"]' in deck
    assert (tmp_path / "run" / "pf_seq.vvp").is_symlink()
    assert ".subckt pf_top" in deck


# The deck that deadlocks sleeps without CPU on its first try only.
HANG_ONCE = """tries=$SIGNOFF_DIR/$2.tries
echo x >> "$tries"
if [[ $2 == receive.run.sp ]]; then
    [[ $(wc -l < "$tries") == 1 ]] && exec sleep 60
    exit 1
fi
echo "0 1" > $record"""


def test_script_restarts_a_deadlocked_run(tmp_path):
    result = run_script(tmp_path, HANG_ONCE, poll_s="1")
    assert "receive used no CPU over 3 polls, try 1 of 3 stopped" in result.stderr
    assert (tmp_path / "run" / "receive.run.sp.tries").read_text().count("x") == 2
    assert "ngspice failed on receive," in result.stderr
    assert result.returncode != 0


def test_script_gives_up_after_three_deadlocks(tmp_path):
    result = run_script(tmp_path, "exec sleep 60", poll_s="1")
    assert "receive_ref used no CPU over 3 polls, try 3 of 3 stopped" in result.stderr
    assert "ngspice failed on receive_ref" in result.stderr
    assert result.returncode != 0

