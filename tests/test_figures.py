# =============================================================================
# test_figures.py   figures of merit and the measure command line
# =============================================================================

import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, code_transient
from measure import figures
from measure.__main__ import main
from measure.figures import FigureError, NotSettled
from measure.raw import read_raw, select_plot

BOLTZMANN = 1.380649e-23

STARTUP_TOP = "Xdut vdd 0 vref t4 t3 t2 t1 t0 pentatrim"


def log_grid(low, high, per_decade):
    count = int(round((math.log10(high) - math.log10(low)) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def unity_crossing(gain, poles):
    """Exact |T| = 1 frequency and phase margin of gain over real poles."""
    # prod(1 + u/p^2) = gain^2 with u = f^2
    polynomial = np.poly1d([1.0])
    for pole in poles:
        polynomial *= np.poly1d([1.0 / pole ** 2, 1.0])
    polynomial -= gain ** 2
    roots = [r.real for r in polynomial.roots
             if abs(r.imag) < 1e-9 * abs(r) and r.real > 0]
    unity = math.sqrt(min(roots))
    margin = 180.0 - sum(math.degrees(math.atan(unity / p)) for p in poles)
    return unity, margin


def pole_response(freq, gain, poles):
    response = np.full(len(freq), gain, dtype=complex)
    for pole in poles:
        response /= 1 + 1j * freq / pole
    return response


# -----------------------------------------------------------------------------
# vref_error_pct and window_mean
# -----------------------------------------------------------------------------

def test_vref_error_is_absolute_percent():
    assert figures.vref_error_pct(1.2036) == pytest.approx(0.3)
    assert figures.vref_error_pct(1.1964) == pytest.approx(0.3)
    assert figures.vref_error_pct(1.0, target=1.25) == pytest.approx(20.0)
    values = figures.vref_error_pct(np.array([1.2, 1.212]))
    assert np.allclose(values, [0.0, 1.0])


@pytest.mark.parametrize("bad", [float("nan"), "1.2x", None,
                                 np.array([1.2, np.inf])])
def test_vref_error_rejects_garbage(bad):
    with pytest.raises(FigureError):
        figures.vref_error_pct(bad)


def test_vref_error_rejects_zero_target():
    with pytest.raises(FigureError, match="target"):
        figures.vref_error_pct(1.2, target=0)


def test_window_mean_interpolates_edges_on_uneven_steps():
    t = np.array([0.0, 0.5, 2.5, 4.0])
    assert figures.window_mean(t, t, 1.0, 3.0) == pytest.approx(2.0)
    assert figures.window_mean(t, t ** 0 * 7, 0.2, 0.3) == pytest.approx(7.0)


def test_window_mean_rejects_windows_off_the_data():
    t = np.linspace(0, 1, 11)
    with pytest.raises(FigureError, match="outside the data"):
        figures.window_mean(t, t, 0.5, 1.5)
    with pytest.raises(FigureError, match="empty"):
        figures.window_mean(t, t, 0.5, 0.5)


@pytest.mark.parametrize("negative_first", [True, False])
def test_window_magnitude_takes_the_larger_excursion_of_either_sign(negative_first):
    t = np.linspace(0, 10, 11)
    v = np.zeros(11)
    v[3], v[7] = (-3e-3, 2e-3) if negative_first else (2e-3, -3e-3)
    assert figures.window_magnitude(t, v, 0.0, 10.0) == pytest.approx(3e-3)
    assert figures.window_magnitude(t, v, 5.0, 10.0) == pytest.approx(
        2e-3 if negative_first else 3e-3)


def test_window_magnitude_interpolates_its_edges():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 4.0, 0.0])
    assert figures.window_magnitude(t, v, 0.0, 0.5) == pytest.approx(2.0)
    assert figures.window_magnitude(t, v, 1.25, 2.0) == pytest.approx(3.0)


def test_window_magnitude_faults():
    t = np.linspace(0, 1, 11)
    with pytest.raises(FigureError, match="outside the data"):
        figures.window_magnitude(t, t, 0.5, 1.5)
    with pytest.raises(FigureError, match="empty"):
        figures.window_magnitude(t, t, 0.6, 0.5)
    with pytest.raises(FigureError, match="NaN"):
        figures.window_magnitude(t, np.where(t > 0.5, np.nan, t), 0.0, 1.0)
    with pytest.raises(FigureError, match="points"):
        figures.window_magnitude(t, t[:5], 0.0, 0.3)


# -----------------------------------------------------------------------------
# crossing_time
# -----------------------------------------------------------------------------

def test_crossing_rising_and_falling_edges():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 0.0])
    assert figures.crossing_time(t, v, 1.0) == pytest.approx(0.5)
    assert figures.crossing_time(t, v, 1.0, rising=False) == pytest.approx(1.5)
    assert figures.crossing_time(t, v, 1.5) == pytest.approx(0.75)


def test_crossing_ignores_a_start_above_the_level():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([1.5, 0.5, 1.5])
    assert figures.crossing_time(t, v, 1.0) == pytest.approx(2.0)


def test_crossing_missing_or_garbled():
    t = np.linspace(0, 1, 5)
    with pytest.raises(FigureError, match="no rising crossing of 2.7"):
        figures.crossing_time(t, t, 2.7)
    with pytest.raises(FigureError, match="at least 2"):
        figures.crossing_time([0.0], [1.0], 0.5)
    with pytest.raises(FigureError, match="not non-decreasing"):
        figures.crossing_time(t[::-1], t, 0.5)
    with pytest.raises(FigureError, match="NaN"):
        figures.crossing_time(t, np.array([0, np.nan, 1, 1, 1.0]), 0.5)


# -----------------------------------------------------------------------------
# settle_time
# -----------------------------------------------------------------------------

def first_order_step(t, t0, tau, final=1.2):
    return np.where(t > t0, final * (1 - np.exp(-(t - t0) / tau)), 0.0)


def test_settle_of_a_first_order_step():
    tau, t0 = 1e-6, 1e-6
    t = np.linspace(0, 21e-6, 21001)
    v = first_order_step(t, t0, tau)
    final = v[-1]
    expected = -tau * math.log((0.01 * final + 1.2 - final) / 1.2)
    assert expected == pytest.approx(4.605e-6, rel=1e-3)
    assert figures.settle_time(t, v, t0) == pytest.approx(expected, abs=1e-9)
    assert figures.settle_time(t, v, 0.5e-6) == pytest.approx(
        expected + 0.5e-6, abs=1e-9)
    assert figures.settle_time(t, v, t0, tolerance=0.001) == pytest.approx(
        -tau * math.log((0.001 * final + 1.2 - final) / 1.2), abs=1e-9)


def test_settle_after_overshoot_uses_the_upper_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.3, 1.2, 1.2])
    assert figures.settle_time(t, v, 0.5) == pytest.approx(2.88 - 0.5)


def test_settle_from_below_uses_the_lower_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.15, 1.2, 1.2])
    assert figures.settle_time(t, v, 0.0) == pytest.approx(2.76)


def test_settle_is_zero_when_already_inside():
    t = np.linspace(0, 10, 11)
    v = np.where(t < 3, 0.0, 1.2)
    assert figures.settle_time(t, v, 5.0) == 0.0


@pytest.mark.parametrize("level", [0.0, 0.5, 1.2 * 1.04, 1.2 * 0.96])
def test_reference_that_never_came_up(level):
    t = np.linspace(0, 10e-6, 101)
    v = np.full(101, level)
    with pytest.raises(NotSettled) as caught:
        figures.settle_time(t, v, 1e-6)
    assert caught.value.final == pytest.approx(level)
    assert isinstance(caught.value, FigureError)


def test_settle_accepts_a_final_inside_the_band():
    t = np.linspace(0, 10e-6, 101)
    assert figures.settle_time(t, np.full(101, 1.2 * 1.025), 0.0) == 0.0


def test_settle_garbled_input():
    t = np.linspace(0, 1, 11)
    v = np.full(11, 1.2)
    with pytest.raises(FigureError, match="outside the data"):
        figures.settle_time(t, v, 2.0)
    with pytest.raises(FigureError, match="11 points and vector 10"):
        figures.settle_time(t, v[:-1], 0.0)
    v[4] = np.nan
    with pytest.raises(FigureError, match="NaN"):
        figures.settle_time(t, v, 0.0)


# -----------------------------------------------------------------------------
# peak_value
# -----------------------------------------------------------------------------

def overshoot(t, t0, tau, peak, final=1.2):
    """A step to final with a bump of height peak - final at t0 + tau."""
    rise = final * (1 - np.exp(-np.clip(t - t0, 0, None) / (0.1 * tau)))
    bump = (peak - final) * np.exp(1 - (t - t0) / tau) * (t - t0) / tau
    return np.where(t > t0, rise + bump, 0.0)


def test_peak_of_a_known_overshoot():
    t = np.linspace(0, 100e-6, 100001)
    v = overshoot(t, 10e-6, 5e-6, 1.45)
    # the bump alone peaks at t0 + tau; the rise is complete there
    assert figures.peak_value(t, v) == pytest.approx(1.45, abs=2e-4)
    assert figures.peak_value(t, v * 2) == pytest.approx(2.9, abs=4e-4)


def test_peak_takes_the_higher_of_two_bumps_in_either_order():
    t = np.linspace(0, 10, 1001)
    low = 0.25 * np.exp(-((t - 3) / 0.3) ** 2)
    high = 0.4 * np.exp(-((t - 7) / 0.3) ** 2)
    first = 1.2 + low + high
    second = 1.2 + low[::-1] + high[::-1]
    assert figures.peak_value(t, first) == pytest.approx(1.6, abs=1e-6)
    assert figures.peak_value(t, second) == pytest.approx(1.6, abs=1e-6)
    # from t = 5 only the bump after it counts
    assert figures.peak_value(t, first, 5.0) == pytest.approx(1.6, abs=1e-6)
    assert figures.peak_value(t, second, 5.0) == pytest.approx(1.45,
                                                                abs=1e-6)


def test_peak_from_a_time_between_samples_interpolates_the_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([2.0, 1.0, 0.5, 0.4])
    assert figures.peak_value(t, v) == 2.0
    assert figures.peak_value(t, v, 0.5) == pytest.approx(1.5)
    assert figures.peak_value(t, v, 3.0) == pytest.approx(0.4)


def test_peak_missing_or_garbled_input():
    t = np.linspace(0, 1, 11)
    v = np.full(11, 1.2)
    with pytest.raises(FigureError, match="outside the data"):
        figures.peak_value(t, v, 1.5)
    with pytest.raises(FigureError, match="outside the data"):
        figures.peak_value(t, v, -0.1)
    with pytest.raises(FigureError, match="11 points and vector 10"):
        figures.peak_value(t, v[:-1])
    with pytest.raises(FigureError, match="at least 2"):
        figures.peak_value([0.0], [1.2])
    with pytest.raises(FigureError, match="not non-decreasing"):
        figures.peak_value(t[::-1], v)
    with pytest.raises(FigureError, match="not a number"):
        figures.peak_value(t, v, "soon")
    v[4] = np.nan
    with pytest.raises(FigureError, match="NaN"):
        figures.peak_value(t, v)


# -----------------------------------------------------------------------------
# psr
# -----------------------------------------------------------------------------

def lead_lag(freq):
    s = 2j * math.pi * np.asarray(freq)
    return (1 / 100e3 + s * 1e-12) / (1 / 100e3 + 1 / 1e3 + s * 11e-12)


def test_psr_of_the_ngspice_lead_lag():
    ac = read_raw(CASES / "rc_filter.raw.txt")[1]
    transfer = ac["v(ref)"] / ac["v(sup)"]
    dc, band = figures.psr(ac.scale, transfer)
    assert dc == pytest.approx(20 * math.log10(abs(lead_lag(1.0))), abs=1e-6)
    assert band == pytest.approx(20 * math.log10(abs(lead_lag(1e8))),
                                 abs=1e-6)
    # 5 MHz lies between samples, so the edge is interpolated
    _, edge = figures.psr(ac.scale, transfer, f_high=5e6)
    assert edge == pytest.approx(20 * math.log10(abs(lead_lag(5e6))),
                                 abs=0.01)


def test_psr_of_an_rc_low_pass_takes_the_low_edge():
    freq = log_grid(1, 1e9, 10)
    pole = 10e3
    transfer = 0.01 / (1 + 1j * freq / pole)
    dc, band = figures.psr(freq, transfer, f_low=1.5e3)
    assert dc == pytest.approx(-40.0, abs=1e-6)
    expected = -40 - 10 * math.log10(1 + (1.5e3 / pole) ** 2)
    assert band == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("high_first", [True, False])
def test_psr_band_takes_the_worst_peak(high_first):
    freq = log_grid(1, 1e9, 20)
    logf = np.log10(freq)
    first, second = (40.0, 30.0) if high_first else (30.0, 40.0)
    db = (-60 + first * np.exp(-((logf - 4) / 0.3) ** 2)
          + second * np.exp(-((logf - 7) / 0.3) ** 2)
          + 70 * np.exp(-((logf - 8.7) / 0.1) ** 2))
    _, band = figures.psr(freq, 10 ** (db / 20))
    # the 70 dB bump near 500 MHz lies outside the band
    assert band == pytest.approx(-20.0, abs=1e-6)


def test_psr_faults():
    freq = log_grid(1, 1e9, 10)
    transfer = np.full(len(freq), 0.01)
    with pytest.raises(FigureError, match="above 10 Hz"):
        figures.psr(freq[20:], transfer[20:])
    with pytest.raises(FigureError, match="do not cover the band"):
        figures.psr(freq[:70], transfer[:70])
    with pytest.raises(FigureError, match="NaN"):
        figures.psr(freq, np.where(freq > 1e5, np.nan, transfer))
    with pytest.raises(FigureError, match="not strictly increasing"):
        figures.psr(freq[::-1], transfer)
    with pytest.raises(FigureError, match="91 points and transfer 90"):
        figures.psr(freq, transfer[1:])


# -----------------------------------------------------------------------------
# tian_loop_gain
# -----------------------------------------------------------------------------

def probe_runs(y11, y12, y21, y22):
    """v(x) and i(Vprobe) of both runs for a break with the given admittances.

    The currents flow into the circuit at x and y: j_x = y11*vx + y12*vy and
    j_y = y21*vx + y22*vy. Vprobe runs from x to y and Iprobe pushes into x.
    """
    runs = []
    for vt, it in ((1.0, 0.0), (0.0, 1.0)):
        total = y11 + y12 + y21 + y22
        vx = (it + (y12 + y22) * vt) / total
        current = (y21 + y22) * vx - y22 * vt
        runs.append((vx, current))
    return runs


def test_tian_formula_on_a_two_port():
    y11 = np.array([2e-4 + 1e-5j, 1e-3])
    y12 = np.array([5e-3, 3e-3 - 1e-4j])
    y21 = np.array([4e-4, -2e-4])
    y22 = np.array([1e-4 + 3e-5j, 7e-4])
    voltage_run, current_run = probe_runs(y11, y12, y21, y22)
    loop = figures.tian_loop_gain(voltage_run, current_run)
    assert np.allclose(loop, (y12 + y21) / (y11 + y22), rtol=1e-12)

    # the same break probed from the other side
    voltage_run, current_run = probe_runs(y22, y21, y12, y11)
    assert np.allclose(figures.tian_loop_gain(voltage_run, current_run), loop)


def tian_plots():
    plots = read_raw(CASES / "tian_loops.raw.txt")
    return select_plot(plots, "loop_voltage"), select_plot(plots,
                                                           "loop_current")


def test_tian_against_ngspice_loaded_loop():
    voltage, current = tian_plots()
    freq = voltage.scale
    s = 2j * math.pi * freq
    forward = 1000 / (1 + s * 1e3 * 159.155e-9) / 10e3
    expected = forward / (1 / 10e3 + s * 3.183e-12 + 1 / 10e3)

    loop = figures.tian_loop_gain((voltage["v(ux)"], voltage["i(vpu)"]),
                                  (current["v(ux)"], current["i(vpu)"]))
    assert np.allclose(loop, expected, rtol=1e-6)

    # voltage injection alone reads the unloaded gain, twice the truth
    vx = voltage["v(ux)"]
    injected = vx / (1 - vx)
    assert abs(injected[0] / expected[0]) == pytest.approx(2.0, rel=0.01)

    # runs given the wrong way round do not give the loop
    swapped = figures.tian_loop_gain((current["v(ux)"], current["i(vpu)"]),
                                     (voltage["v(ux)"], voltage["i(vpu)"]))
    assert not np.allclose(swapped, expected, rtol=0.1)


def test_tian_against_ngspice_two_way_loop():
    voltage, current = tian_plots()
    s = 2j * math.pi * voltage.scale
    side = 1 / 10e3 + s * 1e-9
    expected = (10e-3 + 1e-3) / (side + side)
    loop = figures.tian_loop_gain((voltage["v(rx)"], voltage["i(vpr)"]),
                                  (current["v(rx)"], current["i(vpr)"]))
    assert np.allclose(loop, expected, rtol=1e-6)
    assert loop[0].real == pytest.approx(55.0, rel=1e-6)


def test_tian_faults():
    good = (np.ones(4, complex), np.ones(4, complex))
    with pytest.raises(FigureError, match="pair"):
        figures.tian_loop_gain(np.ones(4), good)
    with pytest.raises(FigureError, match="voltage run has 4 points and current run 3"):
        figures.tian_loop_gain(good, (np.ones(3), np.ones(3)))
    with pytest.raises(FigureError, match="NaN"):
        figures.tian_loop_gain(good, (np.array([1, 1, np.nan, 1]),
                                      np.ones(4)))


# -----------------------------------------------------------------------------
# phase_margin
# -----------------------------------------------------------------------------

def test_single_pole_margin():
    freq = log_grid(1, 1e9, 50)
    loop = pole_response(freq, 1000, [1e3])
    margin, unity, gain = figures.phase_margin(freq, loop)
    exact_unity, exact_margin = unity_crossing(1000, [1e3])
    assert margin == pytest.approx(exact_margin, abs=0.05)
    assert unity == pytest.approx(exact_unity, rel=0.002)
    assert gain == pytest.approx(60.0, abs=1e-3)


def test_two_pole_margin():
    freq = log_grid(1, 1e9, 50)
    loop = pole_response(freq, 1000, [1e3, 1e6])
    margin, unity, _ = figures.phase_margin(freq, loop)
    exact_unity, exact_margin = unity_crossing(1000, [1e3, 1e6])
    assert exact_margin == pytest.approx(51.90, abs=0.01)
    assert margin == pytest.approx(exact_margin, abs=0.1)
    assert unity == pytest.approx(exact_unity, rel=0.002)


def test_unstable_loop_unwraps_past_180():
    freq = log_grid(1, 1e9, 50)
    loop = pole_response(freq, 1000, [1e3, 1e5, 1e5])
    margin, unity, _ = figures.phase_margin(freq, loop)
    exact_unity, exact_margin = unity_crossing(1000, [1e3, 1e5, 1e5])
    assert exact_margin < 0
    assert margin == pytest.approx(exact_margin, abs=0.2)
    assert unity == pytest.approx(exact_unity, rel=0.005)


@pytest.mark.parametrize("worst_first", [True, False])
def test_several_crossings_give_the_smallest_margin(worst_first):
    logf = np.linspace(0, 8, 801)
    db = np.interp(logf, [0, 4, 4.5, 5, 5.5, 6, 8],
                   [40, 0, -10, 0, 10, 0, -40])
    first, last = (-150.0, -120.0) if worst_first else (-120.0, -150.0)
    phase = np.interp(logf, [0, 4, 5, 6, 8], [-5, first, -100, last, -200])
    loop = 10 ** (db / 20) * np.exp(1j * np.radians(phase))
    margin, unity, gain = figures.phase_margin(10 ** logf, loop)
    assert margin == pytest.approx(30.0, abs=1e-6)
    assert unity == pytest.approx(1e4 if worst_first else 1e6, rel=1e-6)
    assert gain == pytest.approx(40.0)


def test_margin_faults():
    freq = log_grid(1, 1e9, 20)
    with pytest.raises(FigureError, match="no gain to lose"):
        figures.phase_margin(freq, pole_response(freq, 0.5, [1e3]))
    with pytest.raises(FigureError, match="positive feedback"):
        figures.phase_margin(freq, pole_response(freq, -1000, [1e3]))
    with pytest.raises(FigureError, match="never crosses 1"):
        figures.phase_margin(freq, pole_response(freq, 1000, [1e12]))
    with pytest.raises(FigureError, match="NaN"):
        loop = pole_response(freq, 1000, [1e3])
        loop[40] = np.nan
        figures.phase_margin(freq, loop)


# -----------------------------------------------------------------------------
# box_tc_ppm
# -----------------------------------------------------------------------------

def test_box_tc_of_a_parabola():
    temps = np.arange(-40, 125.001, 2.5)
    v0, curvature = 1.2, 3e-7
    v = v0 - curvature * (temps - 42.5) ** 2
    # offsets from 42.5 C are 2.5*m for m = -33..33, whose mean square is 374
    mean = v0 - curvature * 6.25 * 374
    expected = curvature * 82.5 ** 2 / (mean * 165) * 1e6
    assert figures.box_tc_ppm(temps, v) == pytest.approx(expected, rel=1e-9)
    tc, low, high = figures.box_tc(temps, v)
    assert (low, high) == pytest.approx((v0 - curvature * 82.5 ** 2, v0))


def test_box_tc_ignores_points_outside_the_range():
    temps = np.arange(-55, 150.001, 5.0)
    v = 1.2 * (1 + 50e-6 * (temps - 27))
    v[temps > 126] = 5.0
    v[temps < -41] = 0.1
    inside = v[(temps >= -40) & (temps <= 125)]
    expected = (inside.max() - inside.min()) / (inside.mean() * 165) * 1e6
    assert figures.box_tc_ppm(temps, v) == pytest.approx(expected)
    assert figures.box_tc_ppm(temps, v) == pytest.approx(50.0, rel=0.01)


def test_box_tc_faults():
    temps = np.arange(-40, 120.001, 5.0)
    with pytest.raises(FigureError, match="do not reach both ends"):
        figures.box_tc_ppm(temps, np.full(len(temps), 1.2))
    with pytest.raises(FigureError, match="4 temperatures in the range"):
        figures.box_tc_ppm([-40, 0, 50, 125], [1.2] * 4)
    with pytest.raises(FigureError, match="NaN"):
        figures.box_tc_ppm([-40, 0, 27, 50, 80, 125],
                           [1.2, 1.2, np.nan, 1.2, 1.2, 1.2])


# -----------------------------------------------------------------------------
# integrated_noise_uvrms
# -----------------------------------------------------------------------------

def test_white_noise():
    freq = log_grid(0.1, 1e7, 10)
    density = np.full(len(freq), 100e-9)
    expected = 100e-9 * math.sqrt(5e6 - 1) * 1e6
    assert figures.integrated_noise_uvrms(freq, density) == pytest.approx(
        expected, rel=1e-9)


def test_flicker_noise_uses_linear_frequency():
    freq = log_grid(1, 1e4, 400)
    density = np.sqrt(1e-12 / freq)
    expected = math.sqrt(1e-12 * math.log(10)) * 1e6
    assert figures.integrated_noise_uvrms(freq, density, 10, 100) == \
        pytest.approx(expected, rel=1e-4)


def test_noise_of_the_ngspice_rc():
    noise = read_raw(CASES / "rc_filter.raw.txt")[2]
    pole = 1 / (2 * math.pi * 10e3 * 100e-12)
    power = 4 * BOLTZMANN * 300.15 * 10e3 * pole * (
        math.atan(5e6 / pole) - math.atan(1 / pole))
    assert figures.integrated_noise_uvrms(
        noise.scale, noise["onoise_spectrum"]) == pytest.approx(
            math.sqrt(power) * 1e6, rel=0.01)


def test_noise_faults():
    freq = log_grid(10, 1e7, 10)
    density = np.full(len(freq), 1e-8)
    with pytest.raises(FigureError, match="do not cover the band"):
        figures.integrated_noise_uvrms(freq, density)
    with pytest.raises(FigureError, match="NaN"):
        figures.integrated_noise_uvrms(freq, np.where(freq > 1e3, np.nan, 1e-8),
                                       f_low=10)
    with pytest.raises(FigureError, match="negative"):
        figures.integrated_noise_uvrms(freq, -density, f_low=10)


# -----------------------------------------------------------------------------
# trim_steps
# -----------------------------------------------------------------------------

def linear_trim(step=0.002):
    return 1.2 * (1 + (np.arange(32) - 16) * step)


def test_trim_steps_of_a_linear_network_in_any_order():
    vref = linear_trim()
    order = np.random.default_rng(7).permutation(32)
    span, step_max, step_min = figures.trim_steps(order, vref[order])
    assert span == pytest.approx(6.2)
    assert step_max == pytest.approx(0.2)
    assert step_min == pytest.approx(0.2)


def test_non_monotonic_step_keeps_its_sign():
    vref = linear_trim()
    vref[20] = vref[19] - 0.001
    span, step_max, step_min = figures.trim_steps(np.arange(32), vref)
    assert step_min == pytest.approx(-0.001 / 1.2 * 100)
    assert step_max == pytest.approx((vref[21] - vref[20]) / 1.2 * 100)
    assert span == pytest.approx(6.2)


@pytest.mark.parametrize("wide_code", [3, 27])
def test_widest_step_is_found_at_either_end(wide_code):
    steps = np.full(31, 0.0024)
    steps[wide_code] = 0.0030
    vref = np.concatenate(([1.16], 1.16 + np.cumsum(steps)))
    _, step_max, step_min = figures.trim_steps(np.arange(32), vref)
    assert step_max == pytest.approx(0.0030 / vref[16] * 100)
    assert step_min == pytest.approx(0.0024 / vref[16] * 100)


@pytest.mark.parametrize("codes, match", [
    (list(range(31)), r"missing \[31\]"),
    (list(range(31)) + [30], r"repeated \[30\]"),
    (list(range(1, 33)), r"outside \[32\]"),
    ([0.5] + list(range(1, 32)), "whole numbers"),
])
def test_trim_steps_bad_codes(codes, match):
    with pytest.raises(FigureError, match=match):
        figures.trim_steps(codes, np.full(len(codes), 1.2))


def test_trim_steps_nan():
    vref = linear_trim()
    vref[5] = np.nan
    with pytest.raises(FigureError, match="NaN"):
        figures.trim_steps(np.arange(32), vref)


# -----------------------------------------------------------------------------
# stress
# -----------------------------------------------------------------------------

def test_stress_takes_the_worst_of_each_in_both_orders():
    waveforms = {
        "vdd": np.array([0.0, 3.3, 3.6]),
        "g1": np.array([0.0, 0.4, 0.6]),
        "g2": np.array([2.8, 0.0, 0.0]),
        "mid": np.array([0.0, 1.0, 1.0]),
    }
    devices = [("xm1", "vdd", "g1", "0"), ("xm2", "mid", "g2", "GND")]
    for order in (devices, devices[::-1]):
        assert figures.stress(waveforms, order) == pytest.approx(
            (2.8, 3.6, "xm2", "xm1"))


def test_stress_counts_magnitudes_for_pmos():
    waveforms = {"vdd": np.array([3.3, 3.3]), "gate": np.array([0.3, 2.0]),
                 "drain": np.array([0.1, 0.2])}
    vgs, vds, _, _ = figures.stress(waveforms, [("xp", "drain", "gate",
                                                 "vdd")])
    assert (vgs, vds) == pytest.approx((3.0, 3.2))


def test_stress_faults():
    waveforms = {"a": np.zeros(3), "b": np.zeros(3)}
    with pytest.raises(FigureError, match="device xm1: gate node 'c'"):
        figures.stress(waveforms, [("xm1", "a", "c", "b")])
    with pytest.raises(FigureError, match="no devices"):
        figures.stress(waveforms, [])
    with pytest.raises(FigureError, match="node b has 2 samples"):
        figures.stress({"a": np.zeros(3), "b": np.zeros(2)},
                       [("xm1", "a", "b", "0")])
    with pytest.raises(FigureError, match="NaN"):
        figures.stress({"a": np.array([0, np.nan])}, [("xm1", "a", "a", "0")])


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def run(capsys, *arguments):
    code = main([str(item) for item in arguments])
    captured = capsys.readouterr()
    figures_printed = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures_printed[name] = float(value)
    return code, captured.out, captured.err, figures_printed


def test_cli_vref(capsys):
    code, _, _, printed = run(
        capsys, "vref", "--raw", CASES / "startup.raw.txt", "--vector",
        "v(vref)", "--supply-current", "i(vdd)", "--from", 50e-6, "--to",
        60e-6)
    assert code == 0
    mean = 1.2 * (1 - 0.5 * (math.exp(-8) - math.exp(-10)))
    assert printed["vref_v"] == pytest.approx(mean, abs=1e-5)
    assert printed["vref_error_pct"] == pytest.approx(
        100 * abs(mean - 1.2) / 1.2, abs=1e-3)
    assert printed["idd_ua"] == pytest.approx(10.0, rel=1e-6)


def test_cli_startup_with_stress(capsys):
    code, _, _, printed = run(
        capsys, "startup", "--raw", CASES / "startup.raw.txt", "--vector",
        "v(vref)", "--supply", "v(vdd)", "--level", 2.7, "--netlist",
        CASES / "startup_dut.spice", "--top", STARTUP_TOP)
    assert code == 0
    assert list(printed) == ["settle_us", "final_vref", "peak_v",
                             "vgs_max_hv", "vds_max_hv"]
    # 10 us step plus tau*ln(1/0.01) less the 8.18 us crossing of 2.7 V
    final = 1.2 * (1 - math.exp(-10))
    exit_time = 10.005 + 5 * math.log(1.2 / (0.01 * final + 1.2 - final))
    assert printed["settle_us"] == pytest.approx(exit_time - 2.7 / 3.3 * 10,
                                                 abs=0.05)
    assert printed["final_vref"] == pytest.approx(final, abs=1e-5)
    # the stand-in rises monotonically, so its peak is its final value
    assert printed["peak_v"] == pytest.approx(final, abs=1e-5)
    assert printed["vgs_max_hv"] == pytest.approx(2.97, abs=1e-6)
    assert printed["vds_max_hv"] == pytest.approx(3.3, abs=1e-6)


def test_cli_startup_not_settled(capsys):
    code, out, _, _ = run(
        capsys, "startup", "--raw", CASES / "startup.raw.txt", "--vector",
        "v(xdut.x1.mid)", "--supply", "v(vdd)")
    assert code == 0
    assert out.splitlines() == ["final_vref = 1.98", "settle_us = inf",
                                "peak_v = 1.98"]


def test_cli_psr(capsys):
    code, _, _, printed = run(
        capsys, "psr", "--raw", CASES / "rc_filter.raw.txt", "--vector",
        "v(ref)", "--source", "v(sup)")
    assert code == 0
    assert printed["psr_dc_db"] == pytest.approx(-40.0864, abs=1e-3)
    assert printed["psr_band_db"] == pytest.approx(-20.9185, abs=1e-3)


def test_cli_loop(capsys):
    code, _, _, printed = run(
        capsys, "loop", "--raw", CASES / "tian_loops.raw.txt",
        "--plot-voltage", "loop_voltage", "--plot-current", "loop_current",
        "--node", "v(ux)", "--probe", "vpu")
    assert code == 0
    poles = [1 / (2 * math.pi * 1e3 * 159.155e-9),
             1 / (2 * math.pi * 5e3 * 3.183e-12)]
    unity, margin = unity_crossing(500, poles)
    assert printed["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert printed["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.005)
    assert printed["loop_dc_db"] == pytest.approx(20 * math.log10(500),
                                                  abs=1e-3)


def test_cli_tc(capsys, write_raw):
    temps = np.arange(-40, 125.001, 5.0)
    vref = 1.2 + 2e-7 * (temps - 42.5) ** 2
    path = write_raw([{"plotname": "DC transfer characteristic", "vectors": [
        ("temp-sweep", "temp-sweep", temps),
        ("v(vref)", "voltage", vref)]}])
    code, _, _, printed = run(capsys, "tc", "--raw", path, "--vector",
                              "v(vref)")
    assert code == 0
    expected = (vref.max() - vref.min()) / (vref.mean() * 165) * 1e6
    assert printed["tc_ppm"] == pytest.approx(expected, rel=1e-6)
    assert printed["vref_min_v"] == pytest.approx(vref.min(), rel=1e-6)
    assert printed["vref_max_v"] == pytest.approx(vref.max(), rel=1e-6)


def test_cli_noise(capsys):
    code, _, _, printed = run(capsys, "noise", "--raw",
                              CASES / "rc_filter.raw.txt", "--vector",
                              "onoise_spectrum")
    assert code == 0
    assert printed["vn_uvrms"] == pytest.approx(6.372, rel=0.01)


GRAY = [index ^ (index >> 1) for index in range(32)]
TRIMCODE = ["--vector", "v(vref)", "--select", "xdut.xtrim.sel", "--supply", "v(vdd)"]


def trim_levels():
    """Steps of 2.28 mV, one of -0.6 mV (8 to 9) and one of 3.1 mV (24 to 25) with its neighbours 1.94 mV."""
    levels = 1.2 * (1 + (np.arange(32) - 16) * 0.0019)
    levels[9:] -= 0.00288
    levels[25:] += 0.00082
    levels[26:] -= 0.00034
    return levels


@pytest.mark.parametrize("order", [GRAY, list(range(32)), GRAY[::-1]])
def test_cli_trimcode_sorts_the_holds_by_the_code_read(capsys, write_raw, order):
    levels = trim_levels()
    path = write_raw(code_transient(levels, order))
    code, _, _, printed = run(capsys, "trimcode", "--raw", path, *TRIMCODE,
                              "--period", 10e-6)
    assert code == 0
    middle = levels[16]
    assert printed["span_pct"] == pytest.approx((levels[31] - levels[0]) / middle * 100, rel=1e-6)
    assert printed["step_max_pct"] == pytest.approx(0.0031 / middle * 100, rel=1e-6)
    assert printed["step_min_pct"] == pytest.approx(-0.0006 / middle * 100, rel=1e-6)
    assert printed["select_margin_pct"] == pytest.approx(100.0)


def test_cli_trimcode_picks_the_largest_step_wherever_it_lies(capsys, write_raw):
    levels = 1.2 * (1 + (np.arange(32) - 16) * 0.0019)
    levels[3] += 0.0002
    levels[28:] += 0.0004
    path = write_raw(code_transient(levels, GRAY))
    _, _, _, printed = run(capsys, "trimcode", "--raw", path, *TRIMCODE, "--period", 10e-6)
    step = 1.2 * 0.0019
    assert printed["step_max_pct"] == pytest.approx((step + 0.0004) / levels[16] * 100, rel=1e-6)
    assert printed["step_min_pct"] == pytest.approx((step - 0.0002) / levels[16] * 100, rel=1e-6)

    # the same steps the other way round
    levels = 1.2 * (1 + (np.arange(32) - 16) * 0.0019)
    levels[3:] += 0.0004
    levels[28] -= 0.0002
    path = write_raw(code_transient(levels, GRAY), name="swapped.raw")
    _, _, _, printed = run(capsys, "trimcode", "--raw", path, *TRIMCODE, "--period", 10e-6)
    assert printed["step_max_pct"] == pytest.approx((step + 0.0004) / levels[16] * 100, rel=1e-6)
    assert printed["step_min_pct"] == pytest.approx((step - 0.0002) / levels[16] * 100, rel=1e-6)


def test_cli_trimcode_with_a_start_offset(capsys, write_raw):
    levels = trim_levels()
    path = write_raw(code_transient(levels, GRAY, start=150e-6))
    code, _, _, printed = run(capsys, "trimcode", "--raw", path, *TRIMCODE,
                              "--period", 10e-6, "--start", 150e-6)
    assert code == 0
    assert printed["step_max_pct"] == pytest.approx(0.0031 / levels[16] * 100, rel=1e-6)

    # read without the offset, the windows fall across the code changes
    code, _, _, shifted = run(capsys, "trimcode", "--raw", path, *TRIMCODE, "--period", 10e-6)
    assert code != 0 or shifted["step_max_pct"] != pytest.approx(printed["step_max_pct"], rel=1e-3)


@pytest.mark.parametrize("stuck, message", [
    ((7, 2, 1.65), "select line sits 50.0% of the supply from its rail"),
    ((7, 2, 0.0), "missing \\[4\\], repeated \\[0\\]"),
])
def test_cli_trimcode_fails_on_a_select_line_that_misreads(capsys, write_raw, stuck, message):
    path = write_raw(code_transient(trim_levels(), GRAY, stuck=stuck))
    code, _, err, _ = run(capsys, "trimcode", "--raw", path, *TRIMCODE, "--period", 10e-6)
    assert code == 1
    assert re.search(message, err)


def test_cli_trimcode_fails_on_a_short_or_incomplete_run(capsys, write_raw):
    plots = code_transient(trim_levels(), GRAY)
    path = write_raw(plots)
    code, _, err, _ = run(capsys, "trimcode", "--raw", path, *TRIMCODE, "--period", 10e-6,
                          "--start", 5e-6)
    assert code == 1
    assert "lies outside the data" in err

    plots[0]["vectors"] = [vector for vector in plots[0]["vectors"]
                           if vector[0] != "v(xdut.xtrim.sel4)"]
    path = write_raw(plots, name="no_select.raw")
    code, _, err, _ = run(capsys, "trimcode", "--raw", path, *TRIMCODE, "--period", 10e-6)
    assert code == 1
    assert "v(xdut.xtrim.sel4)" in err


def test_cli_stress_from_an_operating_point(capsys):
    code, _, _, printed = run(
        capsys, "stress", "--raw", CASES / "startup.raw.txt", "--netlist",
        CASES / "startup_dut.spice", "--top", STARTUP_TOP)
    assert code == 0
    assert list(printed) == ["vgs_max_hv", "vds_max_hv"]
    assert printed["vgs_max_hv"] == pytest.approx(2.97, abs=1e-6)
    assert printed["vds_max_hv"] == pytest.approx(3.3, abs=1e-6)


def test_cli_stress_sees_a_spike_of_one_time_step(capsys):
    # the 4.15 V top of xdut.bias is one time point, between the 1 us samples
    for name, vgs in (("stress_spike.raw.txt", 4.15),
                      ("stress_spike_1us.raw.txt", 2.97)):
        code, _, _, printed = run(
            capsys, "stress", "--raw", CASES / name, "--netlist",
            CASES / "startup_dut.spice", "--top", STARTUP_TOP)
        assert code == 0
        assert printed["vgs_max_hv"] == pytest.approx(vgs, abs=1e-6)
        assert printed["vds_max_hv"] == pytest.approx(3.3, abs=1e-6)


def test_the_startup_bench_keeps_every_time_step_for_stress():
    deck = (ROOT / "benches" / "startup.sp").read_text()
    control = deck[deck.index(".control"):deck.index(".endc")]
    assert "write stress.raw all" in control
    assert not re.search(r"(?m)^\s*(linearize|set\s+interp)", control)
    assert not re.search(r"(?im)^\s*\.options?\b.*\binterp\b", deck)


def test_cli_stress_needs_the_netlist(capsys):
    with pytest.raises(SystemExit) as caught:
        main(["stress", "--raw", str(CASES / "startup.raw.txt"), "--top",
              STARTUP_TOP])
    assert caught.value.code == 2


def test_cli_missing_vector_names_the_vectors(capsys):
    code, out, err, _ = run(capsys, "vref", "--raw", CASES / "startup.raw.txt",
                            "--vector", "v(ref)", "--supply-current",
                            "i(vdd)", "--from", 0, "--to", 1e-5)
    assert code == 1
    assert out == ""
    assert "no plot holds v(ref), i(vdd)" in err
    assert "v(vdd), v(vref), v(xdut.bias)" in err


def test_cli_figure_fault_exits_non_zero(capsys):
    code, out, err, _ = run(capsys, "psr", "--raw",
                            CASES / "rc_filter.raw.txt", "--vector", "v(ref)",
                            "--source", "v(sup)", "--f-high", 2e9)
    assert code == 1
    assert "do not cover the band" in err


def test_cli_option_checks(capsys):
    with pytest.raises(SystemExit) as caught:
        main(["startup", "--raw", str(CASES / "startup.raw.txt"), "--vector",
              "v(vref)", "--supply", "v(vdd)", "--top", STARTUP_TOP])
    assert caught.value.code == 2
    assert "--netlist and --top go together" in capsys.readouterr().err
    with pytest.raises(SystemExit) as caught:
        main(["trimcode", "--raw", "x.raw", "--vector", "v(vref)"])
    assert caught.value.code == 2
    assert "--period" in capsys.readouterr().err


def test_cli_as_a_module():
    result = subprocess.run(
        [sys.executable, "-m", "measure", "psr", "--raw",
         str(CASES / "rc_filter.raw.txt"), "--vector", "v(ref)", "--source",
         "v(sup)"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["psr_dc_db",
                                                        "psr_band_db"]
    assert all(re.fullmatch(r"[a-z_]+ = -?[0-9.e+-]+", line)
               for line in lines)

    missing = subprocess.run(
        [sys.executable, "-m", "measure", "noise", "--raw", "absent.raw",
         "--vector", "onoise_spectrum"], cwd=ROOT, capture_output=True,
        text=True, timeout=60)
    assert missing.returncode == 1
    assert "absent.raw: no such raw file" in missing.stderr


def off_transient(write_raw, vref, current=-12e-9):
    time = np.linspace(0, 100e-6, 101)
    return write_raw([{"plotname": "Transient Analysis", "vectors": [
        ("time", "time", time),
        ("v(vref)", "voltage", vref(time)),
        ("i(vsupply)", "current", np.full(101, current))]}])


def test_cli_off(capsys, write_raw):
    # a decay from 5 mV with a 10 us time constant, read from 20 us on
    path = off_transient(write_raw, lambda t: 5e-3 * np.exp(-t / 10e-6))
    code, out, _, printed = run(capsys, "off", "--raw", path, "--vector",
                                "v(vref)", "--supply-current", "i(vsupply)",
                                "--from", 20e-6, "--to", 100e-6)
    assert code == 0
    assert list(printed) == ["vref_mv", "idd_na"]
    assert printed["vref_mv"] == pytest.approx(5 * math.exp(-2), rel=1e-6)
    assert printed["idd_na"] == pytest.approx(12.0, rel=1e-6)


def test_cli_off_counts_a_vref_below_vss(capsys, write_raw):
    path = off_transient(write_raw, lambda t: -4e-3 + 0 * t, current=30e-9)
    code, _, _, printed = run(capsys, "off", "--raw", path, "--vector",
                              "v(vref)", "--supply-current", "i(vsupply)",
                              "--from", 0, "--to", 100e-6)
    assert code == 0
    assert printed["vref_mv"] == pytest.approx(4.0, rel=1e-6)
    assert printed["idd_na"] == pytest.approx(30.0, rel=1e-6)


def test_cli_off_faults(capsys, write_raw, tmp_path):
    path = off_transient(write_raw, lambda t: 0 * t)
    code, _, err, _ = run(capsys, "off", "--raw", path, "--vector", "v(vout)",
                          "--supply-current", "i(vsupply)", "--from", 0,
                          "--to", 1e-6)
    assert code == 1 and "v(vout)" in err
    code, _, err, _ = run(capsys, "off", "--raw", path, "--vector", "v(vref)",
                          "--supply-current", "i(vsupply)", "--from", 50e-6,
                          "--to", 200e-6)
    assert code == 1 and "outside the data" in err
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(path.read_text().replace("Values:", "Values\n"))
    code, _, _, _ = run(capsys, "off", "--raw", garbled, "--vector", "v(vref)",
                        "--supply-current", "i(vsupply)", "--from", 0,
                        "--to", 1e-6)
    assert code == 1
    code, _, _, _ = run(capsys, "off", "--raw", tmp_path / "missing.raw",
                        "--vector", "v(vref)", "--supply-current",
                        "i(vsupply)", "--from", 0, "--to", 1e-6)
    assert code == 1


# -----------------------------------------------------------------------------
# Loop error map
# -----------------------------------------------------------------------------

def test_loop_error_map_finds_both_states():
    from measure.figures import loop_error_map
    leg = np.linspace(0.0, 2.0, 201)
    # a tiny error while dVbe is small, then a working zero at 1.2
    dvbe = np.where(leg < 0.5, 0.00002, 0.05)
    error = np.where(leg < 0.5, 3e-6 * np.sin(leg * 40), (leg - 1.2) * 1e-3)
    count, working, low = loop_error_map(leg, error, dvbe)
    assert working == pytest.approx(1.2, abs=1e-9)
    # the sign changes of the few-microvolt error below 0.5 do not count
    assert count == 1
    assert low == pytest.approx(3e-6, rel=0.01)
    # the order of the sweep does not matter
    again = loop_error_map(leg[::-1], error[::-1], dvbe[::-1])
    assert again == (count, working, low)


def test_loop_error_map_takes_the_highest_state_as_working():
    from measure.figures import loop_error_map
    leg = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    error = np.array([1.0, -1.0, 1.0, -1.0, 1.0, 2.0]) * 1e-3
    dvbe = np.array([0.0, 0.05, 0.05, 0.05, 0.05, 0.05])
    count, working, low = loop_error_map(leg, error, dvbe)
    assert (count, working) == (3, pytest.approx(3.5))
    assert low == pytest.approx(1e-3)
    again = loop_error_map(leg[::-1], error[::-1], dvbe[::-1])
    assert again == (count, working, low)


def test_loop_error_map_fails_without_a_state_or_an_off_region():
    from measure.figures import loop_error_map
    leg = np.linspace(0, 1, 5)
    with pytest.raises(FigureError, match="never changes sign"):
        loop_error_map(leg, np.ones(5), np.array([0, 0.05, 0.05, 0.05, 0.05]))
    with pytest.raises(FigureError, match="dVbe below"):
        loop_error_map(leg, leg - 0.5, np.full(5, 0.05))
    with pytest.raises(FigureError):
        loop_error_map(leg, [1, 2, np.nan, 3, 4], np.zeros(5))


# -----------------------------------------------------------------------------
# Trim pins and start-up from a held state
# -----------------------------------------------------------------------------

def test_code_read_weights_the_bits_lsb_first():
    from measure.figures import code_read
    code, margin = code_read([0.0, 3.3, 0.0, 0.0, 3.3], 3.3)
    assert (code, margin) == (18, pytest.approx(100.0))
    code, _ = code_read([3.3, 0.0, 0.0, 0.0, 0.0], 3.3)
    assert code == 1


def test_code_read_margin_is_the_weakest_line_in_either_order():
    from measure.figures import code_read
    lines = [0.0, 3.3, 0.33, 3.3 - 0.66, 3.3]
    _, margin = code_read(lines, 3.3)
    assert margin == pytest.approx(80.0)
    _, again = code_read(lines[::-1], 3.3)
    assert again == pytest.approx(80.0)


def test_code_read_rejects_garbage():
    from measure.figures import code_read
    with pytest.raises(FigureError):
        code_read([0.0, float("nan")], 3.3)
    with pytest.raises(FigureError):
        code_read([0.0, 3.3], 0.0)


def test_cli_startup_from_a_fixed_time(capsys):
    code, _, _, printed = run(
        capsys, "startup", "--raw", CASES / "startup.raw.txt", "--vector",
        "v(vref)", "--supply", "v(vdd)", "--from", 12e-6)
    assert code == 0
    final = 1.2 * (1 - math.exp(-10))
    exit_time = 10.005 + 5 * math.log(1.2 / (0.01 * final + 1.2 - final))
    assert printed["settle_us"] == pytest.approx(exit_time - 12, abs=0.05)


def test_cli_startup_peak_after_a_supply_dip(capsys, write_raw):
    time = np.linspace(0, 200e-6, 2001)
    supply = np.interp(time, [0, 50e-6, 52e-6, 57e-6, 59e-6, 200e-6],
                       [3.3, 3.3, 1.5, 1.5, 3.3, 3.3])
    vref = np.full(len(time), 1.2)
    vref -= 0.3 * np.exp(-((time - 56e-6) / 3e-6) ** 2)
    vref += 0.17 * np.exp(-((time - 70e-6) / 4e-6) ** 2)
    vref[:100] = 0.6 + 0.2 * np.sin(time[:100] / 10e-6) ** 2
    path = write_raw([{"plotname": "Transient Analysis", "vectors": [
        ("time", "time", time), ("v(vref)", "voltage", vref),
        ("v(supply)", "voltage", supply)]}])
    code, _, _, printed = run(capsys, "startup", "--raw", path, "--vector",
                              "v(vref)", "--supply", "v(supply)", "--level",
                              2.7)
    assert code == 0
    assert printed["peak_v"] == pytest.approx(1.37, abs=1e-4)
    # the supply passes 2.7 V on its return at 58.33 us; the bump leaves the
    # 1% band when it falls back through 1.212 V
    exit_time = 70e-6 + 4e-6 * math.sqrt(math.log(0.17 / 0.012))
    assert printed["settle_us"] == pytest.approx(
        (exit_time - 58.333e-6) * 1e6, abs=0.15)

    code, _, _, late = run(capsys, "startup", "--raw", path, "--vector",
                           "v(vref)", "--supply", "v(supply)", "--from",
                           80e-6)
    assert code == 0
    assert late["peak_v"] == pytest.approx(
        1.2 + 0.17 * math.exp(-((80 - 70) / 4) ** 2), abs=1e-4)


@pytest.mark.parametrize("offset, found", [(-3e-12, True), (-1e-3, False)])
def test_cli_startup_supply_that_settles_at_the_level(capsys, write_raw,
                                                      offset, found):
    time = np.linspace(0, 100e-6, 1001)
    supply = np.interp(time, [0, 20e-6, 21e-6, 22e-6, 23e-6, 100e-6],
                       [2.7 + offset, 2.7 + offset, 1.5, 1.5, 2.7 + offset,
                        2.7 + offset])
    vref = 1.2 - 0.5 * np.exp(-((time - 25e-6) / 3e-6) ** 2)
    path = write_raw([{"plotname": "Transient Analysis", "vectors": [
        ("time", "time", time), ("v(vref)", "voltage", vref),
        ("v(supply)", "voltage", supply)]}])
    code, _, err, printed = run(capsys, "startup", "--raw", path, "--vector",
                                "v(vref)", "--supply", "v(supply)",
                                "--level", 2.7)
    if found:
        assert code == 0
        exit_time = 25e-6 + 3e-6 * math.sqrt(math.log(0.5 / 0.012))
        assert printed["settle_us"] == pytest.approx(
            (exit_time - 23e-6) * 1e6, abs=0.1)
    else:
        assert code == 1
        assert "no rising crossing of 2.7" in err
    code, _, err, _ = run(capsys, "startup", "--raw", path, "--vector",
                          "v(vref)", "--supply", "v(supply)", "--from", 1e-6)
    assert (code == 0) == found


def test_cli_startup_fails_on_a_diverged_run(capsys, write_raw):
    time = np.linspace(0, 100e-6, 101)
    vref = np.full(101, 1.2)
    vref[60] = np.nan
    path = write_raw([{"plotname": "Transient Analysis", "vectors": [
        ("time", "time", time), ("v(vref)", "voltage", vref),
        ("v(supply)", "voltage", np.full(101, 3.3))]}])
    code, out, err, _ = run(capsys, "startup", "--raw", path, "--vector",
                            "v(vref)", "--supply", "v(supply)", "--from",
                            10e-6)
    assert code == 1
    assert out == ""
    assert "NaN" in err


def test_cli_startup_from_a_time_before_the_supply_is_up(capsys):
    code, _, err, _ = run(
        capsys, "startup", "--raw", CASES / "startup.raw.txt", "--vector",
        "v(vref)", "--supply", "v(vdd)", "--from", 1e-6)
    assert code == 1
    assert "supply is below" in err


def test_cli_pins(capsys, write_raw):
    time = np.array([0.0, 50e-6, 100e-6])
    lines = {0: 3.0, 1: 0.1, 2: 0.0, 3: 0.0, 4: 3.3}
    vectors = [("time", "time", time),
               ("v(vdd)", "voltage", np.full(3, 3.3)),
               ("i(vsupply)", "current", np.full(3, -30e-6))]
    vectors += [(f"v(xdut.xtrim.sel{bit})", "voltage", np.full(3, level))
                for bit, level in lines.items()]
    path = write_raw([{"plotname": "Transient Analysis", "vectors": vectors}])
    code, _, _, printed = run(
        capsys, "pins", "--raw", path, "--prefix", "xdut.xtrim.sel",
        "--supply", "v(vdd)", "--supply-current", "i(vsupply)", "--from",
        50e-6, "--to", 100e-6)
    assert code == 0
    assert printed["code"] == 17
    assert printed["select_margin_pct"] == pytest.approx(100 * (1 - 0.3 / 3.3))
    assert printed["idd_ua"] == pytest.approx(30.0)

    code, _, err, _ = run(
        capsys, "pins", "--raw", path, "--prefix", "xdut.xtrim.sel",
        "--bits", 6, "--supply", "v(vdd)", "--supply-current", "i(vsupply)",
        "--from", 50e-6, "--to", 100e-6)
    assert code == 1
    assert "sel5" in err


def test_cli_shift_between_two_runs(capsys, write_raw):
    time = np.array([0.0, 100e-6, 200e-6])

    def plot(level):
        return {"plotname": "Transient Analysis", "vectors": [
            ("time", "time", time),
            ("v(vref)", "voltage", np.array([0.0, level, level]))]}

    path = write_raw([plot(1.2), plot(1.2012)])
    code, _, _, printed = run(capsys, "shift", "--raw", path, "--vector",
                              "v(vref)", "--from", 150e-6, "--to", 200e-6)
    assert code == 0
    assert printed["shift_pct"] == pytest.approx(0.1, rel=1e-6)
    assert printed["vref_second_v"] == pytest.approx(1.2012)

    # a fall reads as the same size of shift
    path = write_raw([plot(1.2012), plot(1.2)])
    _, _, _, again = run(capsys, "shift", "--raw", path, "--vector",
                         "v(vref)", "--from", 150e-6, "--to", 200e-6)
    assert again["shift_pct"] == pytest.approx(0.1 * 1.2 / 1.2012, rel=1e-6)

    path = write_raw([plot(1.2)])
    code, _, _, _ = run(capsys, "shift", "--raw", path, "--vector", "v(vref)",
                        "--from", 150e-6, "--to", 200e-6)
    assert code == 1


# -----------------------------------------------------------------------------
# Resistor noise check
# -----------------------------------------------------------------------------

def test_thermal_noise_ratio_of_a_known_resistor():
    from measure.figures import thermal_noise_ratio
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 5e3)
    assert thermal_noise_ratio(density, 5e3, 27.0) == pytest.approx(1.0, rel=1e-9)
    assert thermal_noise_ratio(density, 20e3, 27.0) == pytest.approx(0.5, rel=1e-9)
    assert thermal_noise_ratio(density, 5e3, 27.0 + 300.15) == pytest.approx(
        1 / math.sqrt(2), rel=1e-9)
    with pytest.raises(FigureError):
        thermal_noise_ratio(density, 0.0, 27.0)
    with pytest.raises(FigureError):
        thermal_noise_ratio(float("nan"), 5e3, 27.0)


def test_cli_rppd_noise(capsys, write_raw, tmp_path):
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 5e3)
    impedance = write_raw([{"plotname": "AC Analysis", "complex": True, "vectors": [
        ("frequency", "frequency", np.array([1e3 + 0j])),
        ("v(check)", "voltage", np.array([5e3 + 0j]))]}])
    ac_path = tmp_path / "check_ac.raw"
    impedance.rename(ac_path)

    def noise(value):
        return write_raw([{"plotname": "Noise Spectral Density Curves", "vectors": [
            ("frequency", "frequency", np.array([1e3])),
            ("onoise_spectrum", "voltage", np.array([value]))]}])

    code, _, _, printed = run(capsys, "rppd_noise", "--raw", noise(density),
                              "--ac-raw", ac_path, "--temp", 27)
    assert code == 0
    assert printed["rppd_noise_ratio"] == pytest.approx(1.0, rel=1e-6)

    # a silent resistor, and one at half its noise, must fail
    for value in (0.0, density / 2):
        code, _, err, _ = run(capsys, "rppd_noise", "--raw", noise(value),
                              "--ac-raw", ac_path, "--temp", 27)
        assert code == 1
        assert "cannot be trusted" in err
