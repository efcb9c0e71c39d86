# =============================================================================
# test_ripple.py   mean shift of Vref under supply ripple
# =============================================================================

import numpy as np
import pytest

from measure import figures
from measure.__main__ import main
from measure.figures import FigureError

T_ON = 30e-6


def record(shift, frequency, tau=1e-6, amplitude=5e-3, length=12e-6, points_per_period=200):
    """Vref flat at 1.2 V, then a square ripple whose mean moves by shift with time constant tau."""
    period = 1.0 / frequency
    before = np.linspace(0.0, T_ON, 301)
    steps = np.arange(1, int(round(length / period * points_per_period)) + 1)
    after = T_ON + steps * period / points_per_period
    square = np.where(steps % points_per_period < points_per_period // 2, amplitude, -amplitude)
    settling = shift * (1 - np.exp(-(after - T_ON) / tau))
    return np.concatenate([before, after]), np.concatenate([np.full(len(before), 1.2), 1.2 + square + settling])


@pytest.mark.parametrize("shift", [0.3e-3, -0.3e-3, 0.6e-3])
def test_a_known_shift_is_read_with_its_sign(shift):
    time, vref = record(shift, 1e6)
    measured, drift = figures.ripple_shift(time, vref, T_ON, 1e-6)
    assert measured == pytest.approx(shift, rel=0.01)
    assert abs(drift) < 1e-6


def test_the_window_holds_whole_periods():
    # 0.7 MHz: the group is two periods (2.86 us), so the 50 mV ripple averages out
    time, vref = record(0.2e-3, 0.7e6, amplitude=50e-3)
    measured, _ = figures.ripple_shift(time, vref, T_ON, 1 / 0.7e6)
    assert measured == pytest.approx(0.2e-3, rel=0.02)


def test_a_shift_still_moving_fails():
    time, vref = record(0.5e-3, 1e6, tau=20e-6)
    with pytest.raises(FigureError, match="still moves"):
        figures.ripple_shift(time, vref, T_ON, 1e-6)


def test_a_short_record_or_bad_input_fails():
    time, vref = record(0.3e-3, 1e6, length=3e-6)
    with pytest.raises(FigureError, match="does not hold"):
        figures.ripple_shift(time, vref, T_ON, 1e-6)
    time, vref = record(0.3e-3, 1e6)
    with pytest.raises(FigureError, match="does not hold"):
        figures.ripple_shift(time, vref, 10e-6, 1e-6)
    vref[400] = np.nan
    with pytest.raises(FigureError, match="NaN"):
        figures.ripple_shift(time, vref, T_ON, 1e-6)
    with pytest.raises(FigureError, match="positive"):
        figures.ripple_shift(time, np.nan_to_num(vref), T_ON, 0.0)


def test_command_prints_the_shift(capsys, write_raw):
    time, vref = record(-0.25e-3, 10e6, tau=0.5e-6, points_per_period=60)
    path = write_raw([{"plotname": "Transient Analysis", "vectors": [
        ("time", "time", time), ("v(vref)", "voltage", vref)]}])
    assert main(["ripple", "--raw", str(path), "--vector", "v(vref)", "--on", str(T_ON),
                 "--frequency", "1e7"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["shift_mv"]) == pytest.approx(-0.25, rel=0.01)
    assert float(printed["ripple_shift_mv"]) == pytest.approx(0.25, rel=0.01)


def test_command_fails_on_a_missing_vector(write_raw):
    time, vref = record(0.3e-3, 1e6)
    path = write_raw([{"plotname": "Transient Analysis", "vectors": [
        ("time", "time", time), ("v(vref)", "voltage", vref)]}])
    assert main(["ripple", "--raw", str(path), "--vector", "v(vbg)", "--on", str(T_ON),
                 "--frequency", "1e6"]) == 1
