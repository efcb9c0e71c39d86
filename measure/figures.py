# =============================================================================
# figures.py   figures of merit from simulated waveforms
# =============================================================================

import math

import numpy as np


class FigureError(Exception):
    """Input from which a figure cannot be made."""


class NotSettled(FigureError):
    """The reference did not come up, or did not settle by the last sample."""

    def __init__(self, message, final):
        super().__init__(message)
        self.final = float(final)


GROUND = ("0", "gnd")


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _array(name, values, minimum, dtype):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise FigureError(f"{name} is not an array of numbers") from None
    if array.ndim != 1:
        raise FigureError(f"{name} must be one-dimensional")
    if len(array) < minimum:
        raise FigureError(
            f"{name} holds {len(array)} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise FigureError(f"{name} holds NaN or infinite values")
    return array


def real_array(name, values, minimum=1):
    """values as a one-dimensional float array of at least minimum finite points."""
    return _array(name, values, minimum, float)


_real = real_array


def _complex(name, values, minimum=1):
    return _array(name, values, minimum, complex)


def _same_length(first_name, first, second_name, second):
    if len(first) != len(second):
        raise FigureError(
            f"{first_name} has {len(first)} points and {second_name} "
            f"{len(second)}")


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FigureError(f"{name} '{value}' is not a number") from None
    if not math.isfinite(number):
        raise FigureError(f"{name} is {number}")
    return number


def _sorted_scale(name, scale, strict=True):
    steps = np.diff(scale)
    if np.any(steps <= 0) if strict else np.any(steps < 0):
        order = "strictly increasing" if strict else "non-decreasing"
        raise FigureError(f"{name} is not {order}")


def _frequency(freq, minimum=2):
    freq = _real("frequency", freq, minimum)
    _sorted_scale("frequency", freq)
    if freq[0] <= 0:
        raise FigureError("frequency must be positive for a log scale")
    return freq


def _log_interp(freq, values, at):
    """Value at frequency 'at', linear in log frequency."""
    return float(np.interp(np.log10(at), np.log10(freq), values))


def _cover(freq, f_low, f_high, what):
    if not f_low < f_high:
        raise FigureError(f"{what}: band {f_low:g} to {f_high:g} Hz is empty")
    if freq[0] > f_low or freq[-1] < f_high:
        raise FigureError(
            f"{what}: data span {freq[0]:g} to {freq[-1]:g} Hz and do not "
            f"cover the band {f_low:g} to {f_high:g} Hz")


# -----------------------------------------------------------------------------
# Reference value and time response
# -----------------------------------------------------------------------------

def vref_error_pct(v, target=1.2):
    """Distance of v from target in percent, 100*|v - target|/target."""
    target = _scalar("target", target)
    if target <= 0:
        raise FigureError(f"target {target} must be positive")
    if np.ndim(v) == 0:
        return 100.0 * abs(_scalar("vref", v) - target) / target
    return 100.0 * np.abs(_real("vref", v) - target) / target


def _window(t, v, t_from, t_to):
    t = _real("time", t, 2)
    v = _real("vector", v, 2)
    _same_length("time", t, "vector", v)
    _sorted_scale("time", t, strict=False)
    t_from = _scalar("window start", t_from)
    t_to = _scalar("window end", t_to)
    if not t_from < t_to:
        raise FigureError(f"window {t_from:g} to {t_to:g} s is empty")

    # the last time point of a transient can fall a rounding error short of
    # the stop time, so window edges that close are moved onto the data
    slack = 1e-9 * (t[-1] - t[0])
    if t[-1] < t_to <= t[-1] + slack:
        t_to = t[-1]
    if t[0] - slack <= t_from < t[0]:
        t_from = t[0]
    if t_from < t[0] or t_to > t[-1]:
        raise FigureError(
            f"window {t_from:g} to {t_to:g} s lies outside the data, "
            f"{t[0]:g} to {t[-1]:g} s")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(
        ([np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]))
    return times, values


def window_mean(t, v, t_from, t_to):
    """Time-weighted mean of v over [t_from, t_to], edges interpolated."""
    times, values = _window(t, v, t_from, t_to)
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def window_magnitude(t, v, t_from, t_to):
    """Largest |v| over [t_from, t_to], edges interpolated."""
    _, values = _window(t, v, t_from, t_to)
    return float(np.abs(values).max())


def crossing_time(t, v, level, rising=True):
    """Time of the first crossing of level, linearly interpolated.

    A rising crossing goes from below level to level or above, a falling one
    from above to level or below.
    """
    t = _real("time", t, 2)
    v = _real("vector", v, 2)
    _same_length("time", t, "vector", v)
    _sorted_scale("time", t, strict=False)
    level = _scalar("level", level)

    if rising:
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if len(hits) == 0:
        edge = "rising" if rising else "falling"
        raise FigureError(
            f"no {edge} crossing of {level:g}; the vector spans "
            f"{v.min():g} to {v.max():g}")
    k = hits[0]
    fraction = (level - v[k]) / (v[k + 1] - v[k])
    return float(t[k] + fraction * (t[k + 1] - t[k]))


def settle_time(t, v, t_start, tolerance=0.01, target=1.2, final_band=0.03):
    """Time from t_start until v enters, and stays in, a band around its final.

    The final value is the last sample. If it lies more than
    final_band*target from target the reference has not come up (dead near
    0 V, or latched in a wrong state), and NotSettled is raised with the
    final value. Otherwise the band is tolerance*|final| either side of final,
    and the result is the interpolated time of the last exit from the band,
    counted from t_start, or 0 if v stays inside after t_start.
    """
    t = _real("time", t, 2)
    v = _real("vector", v, 2)
    _same_length("time", t, "vector", v)
    _sorted_scale("time", t, strict=False)
    t_start = _scalar("start time", t_start)
    tolerance = _scalar("tolerance", tolerance)
    target = _scalar("target", target)
    final_band = _scalar("final band", final_band)
    if tolerance <= 0 or final_band <= 0:
        raise FigureError("tolerance and final band must be positive")
    if not t[0] <= t_start <= t[-1]:
        raise FigureError(
            f"start time {t_start:g} s lies outside the data, {t[0]:g} to "
            f"{t[-1]:g} s")

    final = float(v[-1])
    if abs(final - target) > final_band * target:
        raise NotSettled(
            f"final value {final:.6g} V is more than {100 * final_band:g}% "
            f"from {target:g} V: the reference did not come up", final)

    band = tolerance * abs(final)
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k == len(v) - 1:
        raise NotSettled(
            f"still outside the {100 * tolerance:g}% band at the last sample",
            final)

    edge = final + band if v[k] > final else final - band
    fraction = (edge - v[k]) / (v[k + 1] - v[k])
    exit_time = t[k] + fraction * (t[k + 1] - t[k])
    return float(max(0.0, exit_time - t_start))


def peak_value(t, v, t_from=None):
    """Largest value of v from t_from to the last sample, or over all of it.

    The value at t_from is interpolated, so a vector that is falling there
    counts from the window edge rather than from the next sample.
    """
    t = _real("time", t, 2)
    v = _real("vector", v, 2)
    _same_length("time", t, "vector", v)
    _sorted_scale("time", t, strict=False)
    if t_from is None:
        return float(v.max())
    t_from = _scalar("start time", t_from)
    if not t[0] <= t_from <= t[-1]:
        raise FigureError(
            f"start time {t_from:g} s lies outside the data, {t[0]:g} to "
            f"{t[-1]:g} s")
    inside = v[t > t_from]
    edge = float(np.interp(t_from, t, v))
    return float(max(edge, inside.max())) if len(inside) else edge


def ripple_shift(t, v, t_on, period, windows=2, settled=10e-6):
    """Shift of the mean of v under a periodic supply ripple that starts at t_on.

    The reference mean is taken over the 20 us before t_on, the rippled one
    over the last whole period group of the record, whose length is the
    smallest number of periods that spans at least 2 us. The mean over the
    group before it must agree within settled volts, or FigureError is raised
    because the shift has not settled by the end of the record. Returns the
    signed shift and the drift between the last two groups, in volts.
    """
    t = _real("time", t, 2)
    v = _real("vector", v, 2)
    _same_length("time", t, "vector", v)
    _sorted_scale("time", t, strict=False)
    t_on = _scalar("ripple start", t_on)
    period = _scalar("ripple period", period)
    settled = _scalar("settling bound", settled)
    if period <= 0 or settled <= 0:
        raise FigureError("ripple period and settling bound must be positive")
    if windows < 2:
        raise FigureError("at least two period groups are needed")
    group = period * math.ceil(2e-6 / period - 1e-9)
    if t_on - 20e-6 < t[0] or t_on + windows * group > t[-1] + 1e-9 * group:
        raise FigureError(
            f"the record {t[0]:g} to {t[-1]:g} s does not hold 20 us before "
            f"the ripple at {t_on:g} s and {windows} groups of {group:g} s after it")
    before = window_mean(t, v, t_on - 20e-6, t_on)
    end = t_on + group * math.floor((t[-1] - t_on) / group + 1e-9)
    last = window_mean(t, v, end - group, end)
    previous = window_mean(t, v, end - 2 * group, end - group)
    drift = last - previous
    if abs(drift) > settled:
        raise FigureError(
            f"the rippled mean still moves by {drift * 1e3:.3g} mV over the last "
            f"{group * 1e6:.3g} us, more than {settled * 1e3:.3g} mV")
    return float(last - before), float(drift)


# -----------------------------------------------------------------------------
# Frequency response
# -----------------------------------------------------------------------------

def psr(freq, h, f_low=1e3, f_high=100e6):
    """Supply rejection from the transfer h of the supply to the reference.

    Returns (psr_dc_db, psr_band_db): 20log10|h| at the lowest frequency,
    which must be 10 Hz or less, and the largest 20log10|h| from f_low to
    f_high, with the band edges interpolated in log frequency.
    """
    freq = _frequency(freq)
    magnitude = np.abs(_complex("transfer", h, 2))
    _same_length("frequency", freq, "transfer", magnitude)
    f_low = _scalar("f_low", f_low)
    f_high = _scalar("f_high", f_high)
    if freq[0] > 10.0:
        raise FigureError(
            f"lowest frequency {freq[0]:g} Hz is above 10 Hz, no DC value")
    _cover(freq, f_low, f_high, "psr")
    if np.any(magnitude == 0):
        raise FigureError("transfer is exactly zero, no value in dB")

    db = 20.0 * np.log10(magnitude)
    inside = db[(freq > f_low) & (freq < f_high)]
    edges = [_log_interp(freq, db, f_low), _log_interp(freq, db, f_high)]
    band = max(edges + list(inside))
    return float(db[0]), float(band)


def tian_loop_gain(run_voltage, run_current):
    """Return ratio T(f) by Tian's method from the two AC runs of a probe.

    The probe sits at the loop break between nodes x and y:

        Vprobe x y dc 0 ac 1      (voltage run; ac 0 in the current run)
        Iprobe 0 x dc 0 ac 0      (current run: ac 1, pushes current into x)

    Each run gives the pair (v(x), i(Vprobe)) as complex arrays over the same
    frequencies, with i(Vprobe) the ngspice branch current, positive from x
    through the source to y:

        voltage run:  A = v(x),  B = i(Vprobe)
        current run:  C = v(x),  D = i(Vprobe)

        K = 2*(B*C - A*D) + A + D
        T = K / (1 - K)

    In terms of the admittances seen from the break (currents into the
    circuit at x and y), T = (Y12 + Y21)/(Y11 + Y22). Both directions of
    transmission through the break count as loop transmission, the loading
    of both sides is included, and the result does not depend on which side
    of the break is x. Voltage injection alone, v(x)/(1 - v(x)) from the
    voltage run, is only right when the side at y draws no current.
    """
    pairs = []
    for label, run in (("voltage run", run_voltage),
                       ("current run", run_current)):
        try:
            voltage, current = run
        except (TypeError, ValueError):
            raise FigureError(
                f"{label} must be a pair (v(x), i(Vprobe))") from None
        voltage = _complex(f"{label} v(x)", voltage)
        current = _complex(f"{label} i(Vprobe)", current)
        _same_length(f"{label} v(x)", voltage, f"{label} i(Vprobe)", current)
        pairs.append((voltage, current))
    (a, b), (c, d) = pairs
    _same_length("voltage run", a, "current run", c)

    k = 2.0 * (b * c - a * d) + a + d
    denominator = 1.0 - k
    if np.any(denominator == 0):
        raise FigureError("the probe runs give an infinite return ratio")
    return k / denominator


def phase_margin(freq, t):
    """Phase margin of a return ratio t, positive real at low frequency.

    Returns (pm_deg, unity_frequency, dc_gain_db). The phase is unwrapped
    from the lowest frequency. At every crossing of |t| = 1, interpolated in
    log frequency, the margin is 180 deg plus the phase; the smallest margin
    is returned with the frequency of its crossing.
    """
    freq = _frequency(freq)
    t = _complex("return ratio", t, 2)
    _same_length("frequency", freq, "return ratio", t)
    magnitude = np.abs(t)
    if np.any(magnitude == 0):
        raise FigureError("return ratio is exactly zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(t)))
    if magnitude[0] <= 1:
        raise FigureError(
            f"|T| = {magnitude[0]:.4g} at the lowest frequency "
            f"{freq[0]:g} Hz, the loop has no gain to lose")
    if abs(phase[0]) > 45:
        raise FigureError(
            f"phase {phase[0]:.1f} deg at the lowest frequency: positive "
            "feedback, or the probe is reversed")

    level = np.log10(magnitude)
    logf = np.log10(freq)
    crossings = np.nonzero((level[:-1] > 0) != (level[1:] > 0))[0]
    if len(crossings) == 0:
        raise FigureError(
            f"|T| never crosses 1 up to {freq[-1]:g} Hz")

    best = None
    for k in crossings:
        fraction = -level[k] / (level[k + 1] - level[k])
        unity = 10 ** (logf[k] + fraction * (logf[k + 1] - logf[k]))
        margin = 180.0 + phase[k] + fraction * (phase[k + 1] - phase[k])
        if best is None or margin < best[0]:
            best = (float(margin), float(unity))
    return best[0], best[1], float(20.0 * level[0])


# -----------------------------------------------------------------------------
# Temperature, noise and trim
# -----------------------------------------------------------------------------

def box_tc(temps, v, t_min=-40, t_max=125):
    """(tc_ppm, v_min, v_max) of the box method over t_min..t_max.

    tc_ppm = (Vmax - Vmin) / (Vavg * (t_max - t_min)) * 1e6, from the points
    inside the range. The sweep must reach both ends and hold at least 5
    points there.
    """
    temps = _real("temperature", temps)
    v = _real("vref", v)
    _same_length("temperature", temps, "vref", v)
    t_min = _scalar("t_min", t_min)
    t_max = _scalar("t_max", t_max)
    if not t_min < t_max:
        raise FigureError(f"temperature range {t_min:g} to {t_max:g} is empty")

    # ngspice accumulates the sweep step, so the ends are taken within 1 mC
    slack = 1e-3
    if temps.min() > t_min + slack or temps.max() < t_max - slack:
        raise FigureError(
            f"temperatures {temps.min():g} to {temps.max():g} C do not reach "
            f"both ends of {t_min:g} to {t_max:g} C")
    inside = (temps >= t_min - slack) & (temps <= t_max + slack)
    if np.count_nonzero(inside) < 5:
        raise FigureError(
            f"{np.count_nonzero(inside)} temperatures in the range, at "
            "least 5 needed")
    values = v[inside]
    mean = values.mean()
    if mean <= 0:
        raise FigureError(f"mean vref {mean:g} V is not positive")
    tc = (values.max() - values.min()) / (mean * (t_max - t_min)) * 1e6
    return float(tc), float(values.min()), float(values.max())


def box_tc_ppm(temps, v, t_min=-40, t_max=125):
    """Box-method temperature coefficient in ppm/C, as in box_tc."""
    return box_tc(temps, v, t_min, t_max)[0]


def integrated_noise_uvrms(freq, density, f_low=1, f_high=5e6):
    """RMS noise in uV from a density in V/sqrt(Hz), trapezoid in frequency.

    The band edges are interpolated, linear in log frequency.
    """
    freq = _frequency(freq)
    density = _real("noise density", density, 2)
    _same_length("frequency", freq, "noise density", density)
    if np.any(density < 0):
        raise FigureError("noise density is negative")
    f_low = _scalar("f_low", f_low)
    f_high = _scalar("f_high", f_high)
    _cover(freq, f_low, f_high, "noise")

    power = density ** 2
    inside = (freq > f_low) & (freq < f_high)
    band_freq = np.concatenate(([f_low], freq[inside], [f_high]))
    band_power = np.concatenate(
        ([_log_interp(freq, power, f_low)], power[inside],
         [_log_interp(freq, power, f_high)]))
    return float(math.sqrt(np.trapezoid(band_power, band_freq)) * 1e6)


def hold_readings(time, vref, selects, vdd, start, period, count, fraction=0.8):
    """Vref and the code of each hold of a transient that steps the code.

    Hold i runs from start + i*period. Its reading is the mean of vref over
    the part of the hold after fraction of it has passed, and its code is read
    by code_read from the means of the select lines (LSB first) and of vdd over
    the same window. Returns (codes, values, margin), margin being the weakest
    select margin of any hold in percent.
    """
    start = _scalar("start", start)
    period = _scalar("period", period)
    fraction = _scalar("fraction", fraction)
    if period <= 0:
        raise FigureError(f"hold period {period:g} s is not positive")
    if not 0 <= fraction < 1:
        raise FigureError(f"window start {fraction:g} is not a share of the hold")
    if int(count) != count or count < 1:
        raise FigureError(f"hold count {count} is not a positive whole number")
    if len(selects) == 0:
        raise FigureError("no select line given")

    codes, values, margins = [], [], []
    for hold in range(int(count)):
        t_from = start + (hold + fraction) * period
        t_to = start + (hold + 1) * period
        levels = [window_mean(time, line, t_from, t_to) for line in selects]
        code, margin = code_read(levels, window_mean(time, vdd, t_from, t_to))
        codes.append(code)
        margins.append(margin)
        values.append(window_mean(time, vref, t_from, t_to))
    return codes, values, min(margins)


def trim_steps(codes, vref, mid_code=16, count=32):
    """Trim span and extreme steps in percent of the mid-code value.

    codes must hold 0..count-1, each once, in any order. Returns
    (span_pct, step_max_pct, step_min_pct) with span = (V(last) - V(0)) and
    steps = V(k+1) - V(k), each over V(mid_code) times 100. A falling step
    keeps its negative sign.
    """
    codes = _real("codes", codes)
    vref = _real("vref", vref)
    _same_length("codes", codes, "vref", vref)
    if np.any(codes != np.round(codes)):
        raise FigureError("codes must be whole numbers")
    order = np.argsort(codes, kind="stable")
    codes = codes[order].astype(int)
    vref = vref[order]
    if len(codes) != count or np.any(codes != np.arange(count)):
        missing = sorted(set(range(count)) - set(codes.tolist()))
        repeated = sorted({c for c in codes.tolist()
                           if codes.tolist().count(c) > 1})
        outside = sorted({c for c in codes.tolist() if not 0 <= c < count})
        raise FigureError(
            f"codes must be 0..{count - 1} each once; missing {missing}, "
            f"repeated {repeated}, outside {outside}")
    if not 0 <= mid_code < count:
        raise FigureError(f"mid code {mid_code} is outside 0..{count - 1}")
    middle = vref[mid_code]
    if middle <= 0:
        raise FigureError(f"mid-code vref {middle:g} V is not positive")

    steps = np.diff(vref) / middle * 100.0
    span = (vref[-1] - vref[0]) / middle * 100.0
    return float(span), float(steps.max()), float(steps.min())


BOLTZMANN = 1.380649e-23


def thermal_noise_ratio(density, resistance, temp_c):
    """Measured noise density of a resistor over sqrt(4kTR); 1 for a resistor that makes thermal noise."""
    density = _scalar("noise density", density)
    resistance = _scalar("resistance", resistance)
    temp_c = _scalar("temperature", temp_c)
    if resistance <= 0 or density < 0:
        raise FigureError(f"resistance {resistance:g} ohm and density {density:g} V/sqrt(Hz) must be positive")
    if temp_c < -273.15:
        raise FigureError(f"temperature {temp_c:g} C is below absolute zero")
    return float(density / math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance))


# -----------------------------------------------------------------------------
# Device stress
# -----------------------------------------------------------------------------

def stress(waveforms, devices):
    """Largest |Vgs| and |Vds| over every sample and device.

    waveforms maps node name to an array, all of one length; "0" and "gnd"
    are ground. devices holds (name, drain, gate, source) tuples. Returns
    (vgs_max, vds_max, worst_vgs_device, worst_vds_device).
    """
    if not devices:
        raise FigureError("no devices to check")
    nodes = {}
    length = None
    for name, values in waveforms.items():
        array = _real(f"node {name}", values)
        if length is None:
            length = len(array)
        elif len(array) != length:
            raise FigureError(
                f"node {name} has {len(array)} samples, others {length}")
        nodes[str(name).lower()] = array
    if length is None:
        raise FigureError("no waveforms given")

    def node(device, role, label):
        key = str(label).lower()
        if key in GROUND:
            return np.zeros(length)
        if key not in nodes:
            raise FigureError(
                f"device {device}: {role} node '{key}' has no waveform")
        return nodes[key]

    worst_vgs = (-1.0, None)
    worst_vds = (-1.0, None)
    for name, drain, gate, source in devices:
        vs = node(name, "source", source)
        vgs = float(np.max(np.abs(node(name, "gate", gate) - vs)))
        vds = float(np.max(np.abs(node(name, "drain", drain) - vs)))
        if vgs > worst_vgs[0]:
            worst_vgs = (vgs, name)
        if vds > worst_vds[0]:
            worst_vds = (vds, name)
    return worst_vgs[0], worst_vds[0], worst_vgs[1], worst_vds[1]


# -----------------------------------------------------------------------------
# Loop error map
# -----------------------------------------------------------------------------

def loop_error_map(leg, error, dvbe, dvbe_off=1e-4):
    """States of the open loop from a sweep of the gate line.

    leg is a measure of the leg current (V(vbg) serves), error is
    V(y) - V(tap) and dvbe is V(x) - V(z), all along the sweep. Where dvbe is
    below dvbe_off the bipolars carry almost nothing and the error is only a
    few microvolts either side of zero, so its sign there is left to the
    solver's tolerance. Returns (crossings where the bipolars conduct,
    leg at the working state, largest |error| where they do not). The
    working state is the conducting crossing with the largest leg current.
    """
    leg = _real("leg", leg, 3)
    error = _real("error", error, 3)
    dvbe = _real("dvbe", dvbe, 3)
    _same_length("leg", leg, "error", error)
    _same_length("leg", leg, "dvbe", dvbe)
    order = np.argsort(leg, kind="stable")
    leg, error, dvbe = leg[order], error[order], dvbe[order]

    off = dvbe < dvbe_off
    if not np.any(off):
        raise FigureError(f"no point of the sweep has dVbe below {dvbe_off:g} V")
    crossings = []
    for index in range(len(leg) - 1):
        if off[index] or off[index + 1]:
            continue
        low, high = error[index], error[index + 1]
        if low == 0 or low * high < 0:
            share = 0.0 if low == 0 else low / (low - high)
            crossings.append(leg[index] + share * (leg[index + 1] - leg[index]))
    if not crossings:
        raise FigureError("the loop error never changes sign where the bipolars conduct: no working state")
    return len(crossings), float(max(crossings)), float(np.max(np.abs(error[off])))


# -----------------------------------------------------------------------------
# Trim pins
# -----------------------------------------------------------------------------

def code_read(levels, vdd):
    """Code set by the true select lines, LSB first, and its weakest margin.

    Each line counts as 1 above vdd/2. The margin is the smallest distance of
    a line from its nearer rail, as a share of vdd in percent, so a line that
    sits part-way (both switches of a level partly on) shows as a low margin.
    """
    levels = _real("levels", levels)
    vdd = _scalar("vdd", vdd)
    if vdd <= 0:
        raise FigureError(f"supply {vdd:g} V is not positive")
    bits = levels > vdd / 2
    code = int(sum(1 << index for index, bit in enumerate(bits) if bit))
    distance = np.where(bits, vdd - levels, levels)
    margin = 100.0 * (1.0 - np.max(np.clip(distance, 0, None)) / vdd)
    return code, float(margin)
