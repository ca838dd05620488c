# ----------------------------------------------------------------------------
# test_pll.py   Known-answer tests of the PLL loop model
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from potash import pll

N = 122
F_REF = 20e6
F_LOCK = N * F_REF
ICP = 20e-6
KVCO = 0.7e9


def second_order(r2=55e3, c1=12e-12):
    """R2 and C1 alone: C2, R3 and C3 are made too small to matter."""
    return pll.Filter(r2=r2, c1=c1, c2=c1 * 1e-6, r3=1e-3, c3=1e-18)


def closed_form(r2=55e3, c1=12e-12, icp=ICP, kvco=KVCO):
    """Crossover (Hz) and phase margin of G = K (1 + s R C) / (s^2 C), where
    K = (Icp / 2 pi) (2 pi Kvco) / N."""
    k = icp * kvco / N
    a = (k * r2 * c1) ** 2
    omega = math.sqrt((a + math.sqrt(a * a + 4 * k * k * c1 * c1)) / (2 * c1 * c1))
    return omega / (2 * math.pi), math.degrees(math.atan(omega * r2 * c1))


def linear_tuning(kvco=1e9, v_lock=0.6):
    vctrl = np.linspace(0, 1.2, 13)
    return pll.Tuning(vctrl, F_LOCK + kvco * (vctrl - v_lock))


def flat_pump(current=ICP):
    vctrl = np.linspace(0, 1.2, 13)
    return pll.Pump(vctrl, np.full(13, current), np.full(13, current))


# ============================================================================
# Linear loop
# ============================================================================

def test_second_order_crossover_and_margin():
    expected_fc, expected_pm = closed_form()
    loop_filter = second_order()
    assert pll.crossover(ICP, KVCO, N, loop_filter) == pytest.approx(expected_fc, rel=1e-4)
    assert pll.phase_margin(ICP, KVCO, N, loop_filter) == pytest.approx(expected_pm, abs=0.05)


def test_crossover_moves_with_pump_current():
    # doubling Icp must give the closed form's new crossover, not the old one
    expected_fc, _ = closed_form(icp=2 * ICP)
    assert pll.crossover(2 * ICP, KVCO, N, second_order()) == pytest.approx(expected_fc, rel=1e-4)
    assert expected_fc > 1.5 * closed_form()[0]


def test_third_pole_costs_margin():
    plain = pll.phase_margin(ICP, KVCO, N, second_order())
    third = pll.Filter(r2=55e3, c1=12e-12, c2=0.6e-12, r3=10e3, c3=1.6e-12)
    assert pll.phase_margin(ICP, KVCO, N, third) < plain - 5


def test_filter_shares_charge():
    # a pulse of charge ends spread over the three capacitors
    loop_filter = pll.Filter(r2=55e3, c1=12e-12, c2=0.6e-12, r3=10e3, c3=1.6e-12)
    step = pll._Step(loop_filter)
    x = step(np.zeros(3), 20e-6, 10e-9)
    for _ in range(200):
        x = step(x, 0.0, 100e-9)
    assert x == pytest.approx(np.full(3, 20e-6 * 10e-9 / loop_filter.capacitance()), rel=1e-6)


def test_filter_rejects_garbled_values():
    for bad in (0.0, -1e3, float("nan")):
        with pytest.raises(pll.PllError):
            pll.Filter(r2=bad, c1=12e-12, c2=0.6e-12, r3=10e3, c3=1.6e-12)


def test_no_crossover_fails():
    with pytest.raises(pll.PllError):
        pll.crossover(1e-15, KVCO, N, second_order())


# ============================================================================
# Measured tables
# ============================================================================

def test_tuning_voltage_and_slope():
    tuning = pll.Tuning([0.0, 0.5, 1.0], [2.3e9, 2.4e9, 2.6e9])
    assert tuning.voltage(2.45e9) == pytest.approx(0.625)
    assert tuning.kvco(0.2) == pytest.approx(0.2e9)
    assert tuning.kvco(0.7) == pytest.approx(0.4e9)


def test_tuning_rejects_garbled_tables():
    with pytest.raises(pll.PllError):
        pll.Tuning([0.0, 0.5, 1.0], [2.3e9, 2.6e9, 2.4e9])
    with pytest.raises(pll.PllError):
        pll.Tuning([0.0, 0.5], [2.3e9, 2.6e9])
    with pytest.raises(pll.PllError):
        pll.Tuning([0.0, 0.5, 1.0], [2.3e9, float("nan"), 2.6e9])
    with pytest.raises(pll.PllError):
        pll.Tuning([0.0, 0.5, 1.0, 1.2], [2.3e9, 2.4e9, 2.6e9])
    with pytest.raises(pll.PllError):
        pll.Tuning([0.0, 0.5, 1.0], [2.3e9, 2.4e9, 2.6e9]).voltage(2.7e9)


def test_pump_signs_and_garbled_table():
    pump = pll.Pump([0.0, 0.6, 1.2], [10e-6, 20e-6, 30e-6], [30e-6, 22e-6, 10e-6])
    assert pump.current(0.6, True, False) == pytest.approx(20e-6)
    assert pump.current(0.6, False, True) == pytest.approx(-22e-6)
    assert pump.nominal(0.6) == pytest.approx(21e-6)
    with pytest.raises(pll.PllError):
        pll.Pump([0.0, 0.6, 1.2], [10e-6, -20e-6, -30e-6], [30e-6, 22e-6, 10e-6])
    with pytest.raises(pll.PllError):
        pll.Pump([0.0, 0.6, 1.2], [10e-6, 20e-6, 30e-6], [-30e-6, -22e-6, -10e-6])
    # a little leakage the wrong way at a rail is measured, not garbled
    leaky = pll.Pump([0.0, 0.6, 1.2], [20e-6, 20e-6, -0.5e-9], [-0.4e-9, 20e-6, 20e-6])
    assert leaky.current(1.2, True, False) == pytest.approx(-0.5e-9)


# ============================================================================
# Acquisition
# ============================================================================

def first_order_filter(r2):
    """C1 so large that it holds, and C2, C3 so small that the pump node
    follows Icp R2 at once: the VCO steps by Kvco Icp R2 during each pulse."""
    return pll.Filter(r2=r2, c1=1.0, c2=1e-16, r3=1.0, c3=1e-16)


@pytest.mark.parametrize("first_ref, sign", [(0.25 / F_REF, 1), (1.25 / F_REF, -1)])
def test_first_order_lock_decays_by_known_ratio(first_ref, sign):
    # Each pulse of width e moves the next divider edge by Kvco Icp R2 e / f,
    # so the phase error shrinks by 1 - Kvco Icp R2 / f every period. The
    # divider starts at zero, so a late first REF edge makes it lead.
    kvco, r2 = 1e9, 5e3
    ratio = 1 - kvco * ICP * r2 / F_LOCK
    record = pll.acquire(linear_tuning(kvco), flat_pump(), first_order_filter(r2), N, F_REF,
                         v_start=0.6, t_stop=3e-6, first_ref=first_ref)
    count = min(len(record.ref_edges), len(record.div_edges)) - 1
    error = record.div_edges[:count] - record.ref_edges[:count]
    assert np.all(np.sign(error[:30]) == sign)
    measured = error[11:31] / error[10:30]
    assert measured == pytest.approx(np.full(20, ratio), rel=2e-3)


def test_second_order_acquisition_locks():
    # start 0.1 V off the locked point, a loop of about 1 MHz locks in a few us
    third = pll.Filter(r2=55e3, c1=12e-12, c2=0.6e-12, r3=10e3, c3=1.6e-12)
    record = pll.acquire(linear_tuning(0.7e9), flat_pump(), third, N, F_REF,
                         v_start=0.5, t_stop=10e-6)
    locked_at, phase, ppm = pll.lock_time(record.ref_edges, record.div_edges, N, F_REF,
                                          phase_band=1e-9, ppm_band=100)
    assert 0.5e-6 < locked_at < 8e-6
    assert record.vctrl[-1] == pytest.approx(0.6, abs=2e-3)


def test_divider_above_range_pumps_to_the_rail():
    # a divider that drops counts above 2.45 GHz leaves only REF edges, so
    # VCTRL runs up once the VCO passes it
    third = pll.Filter(r2=55e3, c1=12e-12, c2=0.6e-12, r3=10e3, c3=1.6e-12)
    record = pll.acquire(linear_tuning(0.7e9), flat_pump(), third, N, F_REF,
                         v_start=0.7, t_stop=6e-6, divider_max=2.45e9)
    assert record.vctrl[-1] > 1.15


# ============================================================================
# Lock judged from edge times
# ============================================================================

def edges(errors, start=100e-9):
    ref = start + np.arange(len(errors) + 2) / F_REF
    div = ref[1:len(errors) + 1] + np.asarray(errors)
    return ref, div


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_time_from_decaying_error(sign):
    # errors halve every period from 64 ns, so they are below 1 ns from edge 7
    # on, but over five periods the divider runs (e_k-5 - e_k) / 5 T = 31 e_k /
    # 5 T away from the reference, under 100 ppm only from edge 17 on (0.49 ps)
    errors = sign * 64e-9 * 0.5 ** np.arange(24)
    ref, div = edges(errors)
    locked_at, phase, _ = pll.lock_time(ref, div, N, F_REF, phase_band=1e-9, ppm_band=100)
    assert locked_at == pytest.approx(div[17])
    assert np.sign(phase) == sign


def test_lock_time_sees_through_print_resolution():
    # edges printed to 10 ps alternate by one step: 200 ppm a period, 40 ppm
    # over five
    errors = 0.2e-9 + 10e-12 * (np.arange(20) % 2)
    ref, div = edges(errors)
    locked_at, _, ppm = pll.lock_time(ref, div, N, F_REF, phase_band=1e-9, ppm_band=100)
    assert locked_at == pytest.approx(div[5])
    assert abs(ppm) == pytest.approx(40, abs=1)


def test_lock_time_picks_the_last_miss():
    # a late slip after an early good run sets the lock time after the slip,
    # once the five-period window has passed it (edge 15 still spans it)
    errors = np.concatenate([np.zeros(10), [3e-9], np.zeros(10)])
    ref, div = edges(errors)
    locked_at, _, _ = pll.lock_time(ref, div, N, F_REF, phase_band=1e-9, ppm_band=100)
    assert locked_at == pytest.approx(div[16])


def test_lock_time_ignores_divider_edges_past_the_ref_record():
    # the divider record runs two periods past the last REF edge
    errors = 0.3e-9 * np.ones(20)
    ref, div = edges(errors)
    div = np.append(div, [div[-1] + 1 / F_REF, div[-1] + 2 / F_REF])
    ref = ref[ref < div[-3] + 0.25 / F_REF]
    locked_at, phase, _ = pll.lock_time(ref, div, N, F_REF, phase_band=1e-9, ppm_band=100)
    assert phase == pytest.approx(0.3e-9)
    assert locked_at == pytest.approx(div[5])


def test_lock_time_fails_unlocked_or_garbled():
    ref, div = edges(np.full(20, 5e-9))
    with pytest.raises(pll.PllError):
        pll.lock_time(ref, div, N, F_REF, phase_band=1e-9, ppm_band=100)
    ref, div = edges(np.zeros(20))
    with pytest.raises(pll.PllError):
        pll.lock_time(ref, div[::-1], N, F_REF, phase_band=1e-9, ppm_band=100)
    with pytest.raises(pll.PllError):
        pll.lock_time(ref[:3], div[:2], N, F_REF, phase_band=1e-9, ppm_band=100)


def test_read_edges(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("ref_edge 3.125e-07\ndiv_edge 3.4e-07\nref_edge 3.625E-07\n")
    ref, div = pll.read_edges(path, offset=300e-9)
    assert ref == pytest.approx([12.5e-9, 62.5e-9])
    assert div == pytest.approx([40e-9])


def test_read_edges_as_printed(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("ref_at = 3.12500000001e-07\ndiv_at = 3.4e-07\nref_at = 3.625e-07\n")
    ref, div = pll.read_edges(path, offset=300e-9)
    assert ref == pytest.approx([12.500000001e-9, 62.5e-9], abs=1e-18)
    assert div == pytest.approx([40e-9])


@pytest.mark.parametrize("text", ["ref_edge\n", "div_edge 1e-7 2e-7\n", "vco_edge 1e-7\n",
                                  "div_edge nan\n", "ref_edge 1.2.3\n", "vco_at = 1e-7\n",
                                  "div_at = \n"])
def test_read_edges_fails_on_garbled_lines(tmp_path, text):
    path = tmp_path / "edges.txt"
    path.write_text("ref_edge 1e-7\n" + text)
    with pytest.raises(pll.PllError):
        pll.read_edges(path)


def test_read_edges_fails_without_file(tmp_path):
    with pytest.raises(pll.PllError):
        pll.read_edges(tmp_path / "missing.txt")


# ============================================================================
# Phase noise estimate
# ============================================================================

def test_leeson_slope_and_floor():
    # 20 dB a decade inside the tank's half bandwidth, the floor far outside
    near = pll.leeson(1e5, 2.44e9, 10, 1e-3)
    far = pll.leeson(1e6, 2.44e9, 10, 1e-3)
    assert near - far == pytest.approx(20, abs=0.1)
    floor = 10 * math.log10(2 * 2 * pll.BOLTZMANN * 300 / 1e-3)
    assert pll.leeson(1e10, 2.44e9, 10, 1e-3) == pytest.approx(floor, abs=0.01)


# ============================================================================
# Band search
# ============================================================================

@pytest.mark.parametrize("frequencies, code", [((1.10, 1.05, 1.00, 0.95), 2),
                                               ((0.95, 1.00, 1.05, 1.10), 3),
                                               ((1.30, 1.20, 1.10, 1.02), 3),
                                               ((0.90, 0.88, 0.86, 0.84), 0),
                                               ((1.06, 0.95, 0.90, 0.85), 0),
                                               ((1.12, 1.06, 0.97, 0.90), 1)])
def test_band_search_keeps_the_slowest_passing_code(frequencies, code):
    search = pll.band_search([F_LOCK * f for f in frequencies], N, F_REF, window=50, settle=3,
                             pass_count=49, first_ref=25e-9)
    assert search.code == code
    assert search.counts[0] == pytest.approx(50 * frequencies[2], abs=1)
    assert search.closed_at == pytest.approx(25e-9 + 108 / F_REF)
    assert 0 <= search.cycles < N


def test_band_search_counts_through_the_code_change():
    # 100 divider periods a window at exactly N REF periods count 100 each,
    # whatever the phase the first code leaves
    search = pll.band_search([F_LOCK, F_LOCK, 1.5 * F_LOCK, F_LOCK], N, F_REF, window=100,
                             settle=3, pass_count=99, first_ref=0)
    assert search.counts == [150, 100]
    assert search.code == 3


@pytest.mark.parametrize("frequencies, window, settle, pass_count",
                         [([F_LOCK] * 3, 50, 3, 49), ([F_LOCK, -F_LOCK, F_LOCK, F_LOCK], 50, 3, 49),
                          ([F_LOCK, math.nan, F_LOCK, F_LOCK], 50, 3, 49),
                          ([F_LOCK] * 4, 0, 3, 49), ([F_LOCK] * 4, 50, 1, 49),
                          ([F_LOCK] * 4, 50, 3, 51)])
def test_band_search_fails_on_garbled_input(frequencies, window, settle, pass_count):
    with pytest.raises(pll.PllError):
        pll.band_search(frequencies, N, F_REF, window, settle, pass_count)


def test_acquisition_starts_from_the_search_phase():
    with pytest.raises(pll.PllError):
        pll.acquire(linear_tuning(), flat_pump(), second_order(), N, F_REF, 0.6, 1e-6,
                    cycles=N + 1)


# ============================================================================
# Reference spur
# ============================================================================

def ripple(amplitude, frequency=F_REF, step=1e-9, span=2e-6):
    time = np.arange(0, span, step)
    return time, 0.6 + amplitude * np.sin(2 * math.pi * frequency * time + 0.3)


def test_reference_spur_of_a_known_ripple():
    # 1 mV at 20 MHz with 0.7 GHz/V is beta = 0.035, sidebands at -35.1 dBc
    time, vtune = ripple(1e-3)
    assert pll.reference_spur(time, vtune, 0.7e9, F_REF) == pytest.approx(-35.14, abs=0.05)
    time, vtune = ripple(2e-3)
    assert pll.reference_spur(time, vtune, 0.7e9, F_REF) == pytest.approx(-35.14 + 6.02, abs=0.05)


def test_reference_spur_ignores_other_tones():
    time, vtune = ripple(1e-3, frequency=40e6)
    assert pll.reference_spur(time, vtune, 0.7e9, F_REF) < -80


@pytest.mark.parametrize("case", ["short", "nan", "backwards", "kvco"])
def test_reference_spur_fails_on_garbled_records(case):
    time, vtune = ripple(1e-3)
    kvco = 0.7e9
    if case == "short":
        time, vtune = time[:100], vtune[:100]
    elif case == "nan":
        vtune[5] = math.nan
    elif case == "backwards":
        time = time[::-1]
    else:
        kvco = -1.0
    with pytest.raises(pll.PllError):
        pll.reference_spur(time, vtune, kvco, F_REF)
