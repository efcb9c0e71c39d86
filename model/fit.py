# =============================================================================
# fit.py   model parameters from block simulations
# =============================================================================

import math

import numpy as np
from scipy.optimize import least_squares

from measure import figures

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15
T0        = 300.15
LN8       = math.log(8.0)

# Temperature law of the npn13G2 collector-substrate saturation current, as
# the kit's VBIC card gives it (eaic, xii)
LEAK_EA   = 1.12            # eV
LEAK_XTI  = 3.3


class FitError(Exception):
    """Block data from which the model cannot be fitted."""


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _real(name, values, minimum):
    try:
        return figures.real_array(name, values, minimum)
    except figures.FigureError as error:
        raise FitError(str(error)) from None


def _series(minimum, **named):
    arrays = {name: _real(name, values, minimum) for name, values in named.items()}
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise FitError("lengths differ: " + ", ".join(f"{name} {count}" for name, count in lengths.items()))
    return list(arrays.values())


def _temperatures(temps_c, minimum):
    temps = _real("temperatures", temps_c, minimum)
    if np.any(temps <= -KELVIN):
        raise FitError("a temperature lies at or below absolute zero")
    if len(np.unique(np.round(temps, 6))) != len(temps):
        raise FitError("a temperature is repeated")
    return temps


def thermal_voltage(temps_c):
    return BOLTZMANN * (np.asarray(temps_c, dtype=float) + KELVIN) / CHARGE


# -----------------------------------------------------------------------------
# Core equations
# -----------------------------------------------------------------------------

def vbe_law(temps_c, vg0, vbe0, eta):
    kelvin = np.asarray(temps_c, dtype=float) + KELVIN
    return vg0 - (vg0 - vbe0) * kelvin / T0 - (eta - 1) * thermal_voltage(temps_c) * np.log(kelvin / T0)


def emission(temps_c, n0, tnf):
    return n0 * (1 + tnf * (np.asarray(temps_c, dtype=float) + KELVIN - T0))


def leakage(temps_c):
    """Substrate leakage over its value at T0."""
    kelvin = np.asarray(temps_c, dtype=float) + KELVIN
    return (kelvin / T0) ** LEAK_XTI * np.exp(LEAK_EA / thermal_voltage(T0 - KELVIN) - LEAK_EA / thermal_voltage(temps_c))


def ptat(temps_c, n0, tnf, leak0=0.0):
    """dVbe of the 1:8 pair, n(T) Vt ln 8 + Vt leak(T)."""
    vt = thermal_voltage(temps_c)
    return emission(temps_c, n0, tnf) * vt * LN8 + vt * leak0 * leakage(temps_c)


def vref(params, temps_c, code=16):
    """Vref of the model at code, without the supply path."""
    alpha = params["alpha"] + (code - params["mid_code"]) * params["alpha_step"]
    vbe = vbe_law(temps_c, params["vg0"], params["vbe0"], params["eta"])
    return params["gain"] * (vbe + alpha * ptat(temps_c, params["n0"], params["tnf"], params["leak0"]))


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def fit_vbe_law(temps_c, vbe, vg0=None):
    """(vg0, vbe0, eta) of the Vbe law, least squares; it is linear in all three.

    A given vg0 is kept, and only vbe0 and eta are fitted.
    """
    temps = _temperatures(temps_c, 3)
    (vbe,) = _series(len(temps), vbe=vbe)
    if len(vbe) != len(temps):
        raise FitError(f"{len(temps)} temperatures and {len(vbe)} Vbe values")
    if np.any((vbe <= 0) | (vbe >= 1.5)):
        raise FitError("a Vbe lies outside 0 to 1.5 V")
    ratio = (temps + KELVIN) / T0
    columns = np.column_stack([1 - ratio, ratio, -thermal_voltage(temps) * np.log(ratio)])
    if vg0 is None:
        (vg0, vbe0, eta_less_one), *_ = np.linalg.lstsq(columns, vbe, rcond=None)
    else:
        vg0 = float(vg0)
        if not 0.5 < vg0 < 1.5:
            raise FitError(f"vg0 {vg0:g} V lies outside 0.5 to 1.5 V")
        (vbe0, eta_less_one), *_ = np.linalg.lstsq(columns[:, 1:], vbe - vg0 * columns[:, 0], rcond=None)
    return float(vg0), float(vbe0), float(eta_less_one + 1)


def fit_emission(temps_c, dvbe):
    """(n0, tnf, leak0) from dVbe of the 1:8 pair, least squares.

    dVbe = n0 (1 + tnf (T - T0)) Vt ln 8 + Vt leak0 leak(T), linear in n0,
    n0 tnf and leak0, so at least four temperatures are needed.
    """
    temps = _temperatures(temps_c, 4)
    (dvbe,) = _series(len(temps), dvbe=dvbe)
    if len(dvbe) != len(temps):
        raise FitError(f"{len(temps)} temperatures and {len(dvbe)} dVbe values")
    if np.any(dvbe <= 0):
        raise FitError("dVbe must be positive")
    vt = thermal_voltage(temps)
    columns = np.column_stack([vt * LN8, vt * LN8 * (temps + KELVIN - T0), vt * leakage(temps)])
    (n0, n0_tnf, leak0), *_ = np.linalg.lstsq(columns, dvbe, rcond=None)
    if n0 <= 0:
        raise FitError(f"n0 {n0:g} is not positive")
    return float(n0), float(n0_tnf / n0), float(leak0)


def fit_gain(vbe, dvbe, vbg):
    """(gain, alpha) of vbg = gain (vbe + alpha dvbe), least squares."""
    vbe, dvbe, vbg = _series(2, vbe=vbe, dvbe=dvbe, vbg=vbg)
    columns = np.column_stack([vbe, dvbe])
    if np.linalg.matrix_rank(columns) < 2:
        raise FitError("Vbe and dVbe do not vary independently")
    (gain, product), *_ = np.linalg.lstsq(columns, vbg, rcond=None)
    if gain <= 0:
        raise FitError(f"gain {gain:g} is not positive")
    return float(gain), float(product / gain)


def fit_step(codes, vrefs, mid_code=16):
    """(step, vref at mid code) from Vref over the codes at one temperature.

    The step is the slope of a straight line through every code, as a share
    of Vref at the mid code.
    """
    codes, vrefs = _series(2, codes=codes, vrefs=vrefs)
    if np.any(codes != np.round(codes)) or len(np.unique(codes)) != len(codes):
        raise FitError("codes must be distinct whole numbers")
    if mid_code not in codes:
        raise FitError(f"mid code {mid_code} is not among the codes")
    slope, _ = np.polyfit(codes, vrefs, 1)
    middle = float(vrefs[list(codes).index(mid_code)])
    if middle <= 0:
        raise FitError(f"Vref at the mid code is {middle:g} V")
    return float(slope / middle), middle


def alpha_step(step, vref_mid, gain, temp_c, n0, tnf, leak0):
    """PTAT gain per code that moves Vref by step times vref_mid at temp_c."""
    return float(step * vref_mid / (gain * ptat(temp_c, n0, tnf, leak0)))


def fit_supply(freq, response):
    """(dc, band, pole_hz) of the first-order supply path.

    response is Vref over vdd, and the path is dc + band (s/p) / (1 + s/p).
    A first guess takes dc as the real response at the lowest frequency, band
    as the largest magnitude of the response less dc, with the sign of its
    real part, and the pole where the response less dc first reaches
    1/sqrt(2) of that peak. A least-squares fit of the path's relative error
    up to the peak then sets all three.
    """
    freq = _real("frequency", freq, 3)
    try:
        response = np.asarray(response, dtype=complex)
    except (TypeError, ValueError):
        raise FitError("response is not an array of numbers") from None
    if response.ndim != 1 or len(response) != len(freq):
        raise FitError(f"{len(freq)} frequencies and a response of shape {response.shape}")
    if not np.all(np.isfinite(response)):
        raise FitError("response holds NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise FitError("frequencies must be positive and increasing")

    dc = float(response[0].real)
    rise = np.abs(response - dc)
    peak = int(np.argmax(rise))
    band = float(rise[peak] * math.copysign(1.0, (response[peak] - dc).real))
    level = rise[peak] / math.sqrt(2)
    below = np.nonzero(rise[:peak + 1] >= level)[0]
    first = int(below[0])
    if first == 0:
        raise FitError("the response is already at its band value at the lowest frequency")
    low, high = np.log10(freq[first - 1]), np.log10(freq[first])
    share = (level - rise[first - 1]) / (rise[first] - rise[first - 1])
    guess = np.array([dc / abs(band), 1.0, low + share * (high - low)])

    # fitted in units of band and in log frequency, so the three are alike in size
    scale = abs(band)
    used, measured = freq[:peak + 1], response[:peak + 1]
    weight = 1 / np.abs(measured)

    def error(values):
        ratio = 1j * used / 10 ** values[2]
        relative = (scale * (values[0] + values[1] * band / scale * ratio / (1 + ratio)) - measured) * weight
        return np.concatenate([relative.real, relative.imag])

    found = least_squares(error, guess, method="lm")
    if not found.success:
        raise FitError(f"the supply path fit did not converge ({found.message})")
    dc, band, pole = scale * found.x[0], found.x[1] * band, 10 ** found.x[2]
    return float(dc), float(band), float(pole)


# -----------------------------------------------------------------------------
# Agreement
# -----------------------------------------------------------------------------

def largest_difference(temps_model, v_model, temps_ref, v_ref):
    """(largest |model - reference| in V, temperature where it lies), on one temperature grid."""
    temps_model, v_model = _series(2, model_temperatures=temps_model, model_vref=v_model)
    temps_ref, v_ref = _series(2, temperatures=temps_ref, vref=v_ref)
    if len(temps_model) != len(temps_ref) or np.any(np.abs(temps_model - temps_ref) > 1e-6):
        raise FitError("the model and the transistors are swept over different temperatures")
    difference = np.abs(v_model - v_ref)
    worst = int(np.argmax(difference))
    return float(difference[worst]), float(temps_ref[worst])
