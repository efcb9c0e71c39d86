# =============================================================================
# bench.py   fit the behavioural model and compare it with the transistors
# =============================================================================

import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure.figures import FigureError
from measure.raw import RawError
from model import fit
from trim.bench import (READ_TEMP, BenchError, Part, environment, join_legs, nodesets, raw, run,
                        temperature_legs)
from trim.design import MID_CODE, STEP, TARGET

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "pentatrim.va"

FIT_TEMPS    = (125, 70, 15, -40)
SWEEP_START  = 125
SWEEP_STOP   = -40
SWEEP_STEP   = -5                   # 34 temperatures
LEG_START    = 25                   # the transistors from here up, then down
STEP_CODES   = (0, 8, 16, 24, 31)
UNIT_CURRENT = 2e-6 / 24            # Q1 unit at the core's current density

# model parameters printed by the bench, in this order
PRINTED = ("vg0", "vbe0", "eta", "n0", "tnf", "leak0", "gain", "alpha", "alpha_step",
           "psr_dc", "psr_band", "psr_pole", "vdd0", "unit_vbe0", "unit_eta")


# -----------------------------------------------------------------------------
# Block simulations
# -----------------------------------------------------------------------------

def check_working(values, what):
    # a sweep that jumped to another state would still give numbers
    if np.any(np.abs(values / TARGET - 1) > 0.05):
        raise BenchError(f"Vref leaves 1.2 V by more than 5% in {what} "
                         f"({values.min():.4f} to {values.max():.4f} V)")


def core_points(part):
    """x, z and vbg of the reference's operating point at the fit temperatures."""
    points = {"temps": np.array(FIT_TEMPS, dtype=float)}
    states = []
    for temp in FIT_TEMPS:
        volts = part.read(MID_CODE, temp)
        check_working(np.array([volts]), f"the power-up at {temp} C")
        states.append(part.states[MID_CODE, temp])
    try:
        for name in ("x", "z", "vbg"):
            points[name] = np.array([state[f"xdut.{name}"] for state in states])
    except KeyError as error:
        raise BenchError(f"a power-up state holds no node {error}") from None
    return points


def unit_points(folder, header):
    """Vbe of one npn13G2 unit at the fit temperatures."""
    temps = " ".join(str(temp) for temp in FIT_TEMPS)
    # selft=0 because self-heating stalls the solver at these currents and
    # heats the device by far less than 0.1 K
    run(folder, "unit", f"""* unit npn13G2 at the core's current density
.include "{header}"
Iunit 0 base {UNIT_CURRENT:.6e}
XQ base base 0 0 npn13G2 selft=0
.control
set filetype=ascii
set appendwrite
foreach celsius {temps}
  dc temp $celsius $celsius 1
  write unit.raw v(base)
end
.endc""")
    plots = raw(folder, "unit")
    if len(plots) != len(FIT_TEMPS):
        raise BenchError(f"unit.raw holds {len(plots)} operating points, {len(FIT_TEMPS)} expected")
    temps = np.array([float(np.real(plot.scale[0])) for plot in plots])
    if np.any(np.abs(temps - np.array(FIT_TEMPS)) > 1e-6):
        raise BenchError(f"unit.raw holds the temperatures {temps}, not {FIT_TEMPS}")
    return temps, np.array([float(np.real(plot["v(base)"][0])) for plot in plots])


def code_points(part, mid_volts):
    """Vref over the codes at 27 C, each read after a power-up as the trim procedure reads it."""
    codes = np.array(STEP_CODES)
    vrefs = np.array([mid_volts if code == MID_CODE else part.read(code) for code in STEP_CODES])
    check_working(vrefs / (1 + (codes - MID_CODE) * STEP), "the code readings")
    return codes, vrefs


def supply_points(part, state):
    """Vref over vdd at code 16, from 0.1 Hz to 1 GHz."""
    run(part.folder, "supply", part.text + state + f"""
.param code = {MID_CODE}
.option noopiter
.control
set filetype=ascii
op
write supply_op.raw v(vref)
alter @vsupply[acmag] = 1
ac dec 20 0.1 1g
write supply.raw v(vref) v(vdd)
.endc""")
    check_working(np.real(raw(part.folder, "supply_op")[0]["v(vref)"]), "the supply bench's operating point")
    plot = raw(part.folder, "supply")[0]
    return np.real(plot.scale), plot["v(vref)"] / plot["v(vdd)"]


def transistor_sweep(part, state):
    run(part.folder, "sweep", part.text + state + f"""
.param code = {MID_CODE}
.option noopiter
.control
set filetype=ascii
set appendwrite
{temperature_legs(LEG_START, -SWEEP_STEP, "sweep", "v(vref) v(xdut.x) v(xdut.z) v(xdut.vbg)")}
.endc""")
    plots = raw(part.folder, "sweep")
    if len(plots) != 2:
        raise BenchError(f"the temperature sweep wrote {len(plots)} plots, not its two legs")
    temps, volts = join_legs(*plots, "v(vref)")
    check_working(volts, "the temperature sweep")
    return temps, volts


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def fit_model(core, unit, codes, supply, vdd):
    temps = core["temps"]
    dvbe = core["x"] - core["z"]
    params = {"mid_code": MID_CODE, "vdd0": vdd}
    params["vg0"], params["unit_vbe0"], params["unit_eta"] = fit.fit_vbe_law(*unit)
    _, params["vbe0"], params["eta"] = fit.fit_vbe_law(temps, core["x"], params["vg0"])
    params["n0"], params["tnf"], params["leak0"] = fit.fit_emission(temps, dvbe)
    params["gain"], params["alpha"] = fit.fit_gain(core["x"], dvbe, core["vbg"])

    step, vref_mid = fit.fit_step(*codes, mid_code=MID_CODE)
    params["step"] = step
    params["alpha_step"] = fit.alpha_step(step, vref_mid, params["gain"], READ_TEMP,
                                          params["n0"], params["tnf"], params["leak0"])
    params["psr_dc"], params["psr_band"], params["psr_pole"] = fit.fit_supply(*supply)
    return params


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

MODEL_PARAMS = ("vg0", "vbe0", "eta", "n0", "tnf", "leak0", "gain", "alpha", "alpha_step", "mid_code",
                "vdd0", "psr_dc", "psr_band", "psr_pole")


def compile_model(folder):
    target = folder / "pentatrim.osdi"
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True,
                              text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"openvaf did not run ({error})") from None
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode or not target.exists():
        raise BenchError(f"openvaf failed on {SOURCE.name}; see {folder / 'openvaf.log'}")
    return target


def model_sweep(folder, osdi, params, vdd):
    card = " ".join(f"{name}={params[name]:.10g}" for name in MODEL_PARAMS)
    pins = "\n".join(f"Vtrim{bit} trim{bit} 0 dc {vdd if MID_CODE >> bit & 1 else 0}" for bit in range(5))
    run(folder, "model", f"""* pentatrim model at code {MID_CODE}
.model pentatrim_fit pentatrim {card}
Vsupply vdd 0 dc {vdd}
{pins}
Ven en 0 dc {vdd}
Ndut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim_fit
.control
pre_osdi {osdi}
set filetype=ascii
set appendwrite
dc temp {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}
write model.raw v(vref)
alter @vsupply[acmag] = 1
ac dec 20 0.1 1g
write model.raw v(vref) v(vdd)
.endc""")
    over_temp, over_freq = raw(folder, "model")
    temps, volts = np.real(over_temp.scale), np.real(over_temp["v(vref)"])

    # the compiled model must follow the fitted equations and supply path
    expected = fit.vref(params, temps, MID_CODE)
    if np.max(np.abs(volts - expected)) > 1e-6:
        raise BenchError(f"the compiled model departs from the fitted equations by "
                         f"{np.max(np.abs(volts - expected)) * 1e3:.3f} mV")
    path = fit.fit_supply(np.real(over_freq.scale), over_freq["v(vref)"] / over_freq["v(vdd)"])
    fitted = (params["psr_dc"], params["psr_band"], params["psr_pole"])
    if not np.allclose(path, fitted, rtol=0.01, atol=0):
        raise BenchError(f"the compiled model's supply path {path} is not the fitted {fitted}")
    return temps, volts


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    folder, header, netlist, vdd = environment("model")

    start = time.monotonic()
    part = Part(folder, header, netlist, supply=vdd)
    try:
        mid_volts = part.read(MID_CODE)
        state = nodesets(part.states[MID_CODE, READ_TEMP])
        core = core_points(part)
        unit = unit_points(folder, header)
        codes = code_points(part, mid_volts)
        supply = supply_points(part, state)
        params = fit_model(core, unit, codes, supply, vdd)

        osdi = compile_model(folder)
        temps, model_volts = model_sweep(folder, osdi, params, vdd)
        sweep_temps, volts = transistor_sweep(part, state)
        error, where = fit.largest_difference(temps, model_volts, sweep_temps, volts)
    except (BenchError, fit.FitError, FigureError, RawError) as error:
        sys.exit(f"model bench: {error}")

    print(f"vref_error_mv = {error * 1e3:.6g}")
    print(f"worst_temp_c = {where:.6g}")
    for name in PRINTED:
        print(f"{name} = {params[name]:.8g}")
    print(f"step_pct = {params['step'] * 100:.6g}")
    print(f"design_step_pct = {STEP * 100:.6g}")
    print(f"psr_dc_db = {20 * np.log10(abs(params['psr_dc'])):.6g}")
    print(f"psr_band_db = {20 * np.log10(abs(params['psr_band'])):.6g}")
    print(f"retries = {part.retries}")
    print(f"seconds = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    main()
