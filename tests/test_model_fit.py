# =============================================================================
# test_model_fit.py   model fit and model bench against known answers
# =============================================================================

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from model import bench, fit
from model.fit import FitError
from trim.bench import BenchError

PARAMS = {"vg0": 0.9770, "vbe0": 0.5929, "eta": 4.42, "n0": 0.9416, "tnf": 1.65e-4, "leak0": 5.5e-8,
          "gain": 1.1509, "alpha": 8.90, "alpha_step": 0.0405, "mid_code": 16}
FIT_TEMPS = np.array([125.0, 70.0, 15.0, -40.0])


def core_data(params=PARAMS, temps=FIT_TEMPS):
    x = fit.vbe_law(temps, params["vg0"], params["vbe0"], params["eta"])
    dvbe = fit.ptat(temps, params["n0"], params["tnf"], params["leak0"])
    vbg = params["gain"] * (x + params["alpha"] * dvbe)
    return temps, x, dvbe, vbg


def path_response(freq, dc, band, pole):
    ratio = 1j * freq / pole
    return dc + band * ratio / (1 + ratio)


# -----------------------------------------------------------------------------
# Core equations
# -----------------------------------------------------------------------------

def test_vbe_law_recovers_its_parameters():
    temps, x, _, _ = core_data()
    vg0, vbe0, eta = fit.fit_vbe_law(temps, x)
    assert vg0 == pytest.approx(PARAMS["vg0"], abs=1e-6)
    assert vbe0 == pytest.approx(PARAMS["vbe0"], abs=1e-7)
    assert eta == pytest.approx(PARAMS["eta"], abs=1e-4)


def test_vbe_law_tells_a_doubled_curvature():
    temps = FIT_TEMPS
    x = fit.vbe_law(temps, 1.17, 0.59, 1 + 2 * (3.6 - 1))
    assert fit.fit_vbe_law(temps, x)[2] == pytest.approx(6.2, abs=1e-4)


@pytest.mark.parametrize("vg0", [0.977, 1.17])
def test_vbe_law_keeps_a_given_vg0(vg0):
    temps = FIT_TEMPS
    x = fit.vbe_law(temps, vg0, 0.593, 4.42)
    assert fit.fit_vbe_law(temps, x, vg0) == pytest.approx((vg0, 0.593, 4.42), abs=1e-6)
    assert fit.fit_vbe_law(temps, x, vg0 - 0.1)[1:] != pytest.approx((0.593, 4.42), abs=1e-3)


def test_vbe_law_at_t0_is_vbe0():
    assert fit.vbe_law(27.0, 1.17, 0.6, 3.5) == pytest.approx(0.6, abs=1e-12)


@pytest.mark.parametrize("tnf, leak0", [(1.5e-4, 5.5e-8), (-1.5e-4, 5.5e-8), (3e-4, 1.1e-7), (0.0, 0.0)])
def test_emission_slope_leakage_and_their_signs_are_recovered(tnf, leak0):
    temps = FIT_TEMPS
    n0, slope, leak = fit.fit_emission(temps, fit.ptat(temps, 1.018, tnf, leak0))
    assert n0 == pytest.approx(1.018, abs=1e-9)
    assert slope == pytest.approx(tnf, abs=1e-9)
    assert leak == pytest.approx(leak0, abs=1e-11)


def test_leakage_lifts_dvbe_by_a_fifth_of_a_millivolt_at_125_c():
    lift = fit.ptat(125.0, 1.0, 0.0, 5.5e-8) - fit.ptat(125.0, 1.0, 0.0)
    assert lift == pytest.approx(0.2e-3, rel=0.1)
    assert fit.leakage(27.0) == pytest.approx(1.0)


def test_ptat_is_55_mv_at_27_c_for_an_ideal_pair():
    assert fit.ptat(27.0, 1.0, 0.0) == pytest.approx(0.025865 * np.log(8), rel=1e-4)


def test_gain_and_alpha_are_recovered():
    _, x, dvbe, vbg = core_data()
    gain, alpha = fit.fit_gain(x, dvbe, vbg)
    assert gain == pytest.approx(PARAMS["gain"], rel=1e-9)
    assert alpha == pytest.approx(PARAMS["alpha"], rel=1e-9)


def test_model_vref_of_the_fitted_parameters_matches_the_core():
    temps, x, dvbe, vbg = core_data()
    params = dict(PARAMS)
    params["vg0"], params["vbe0"], params["eta"] = fit.fit_vbe_law(temps, x)
    params["n0"], params["tnf"], params["leak0"] = fit.fit_emission(temps, dvbe)
    params["gain"], params["alpha"] = fit.fit_gain(x, dvbe, vbg)
    assert np.allclose(fit.vref(params, temps), vbg, atol=1e-9)


# -----------------------------------------------------------------------------
# Trim step
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("step", [0.1965e-2, 2 * 0.1965e-2, -0.1965e-2])
def test_step_is_recovered(step):
    codes = np.arange(32)
    vrefs = 1.2 * (1 + (codes - 16) * step)
    found, middle = fit.fit_step(codes, vrefs)
    assert found == pytest.approx(step, rel=1e-9)
    assert middle == pytest.approx(1.2)


def test_alpha_step_moves_vref_by_the_step():
    step = 0.1965e-2
    middle = float(fit.vref(PARAMS, 27.0, 16))
    params = dict(PARAMS, alpha_step=fit.alpha_step(step, middle, PARAMS["gain"], 27.0,
                                                    PARAMS["n0"], PARAMS["tnf"], PARAMS["leak0"]))
    moved = float(fit.vref(params, 27.0, 17)) - float(fit.vref(params, 27.0, 16))
    assert moved == pytest.approx(step * middle, rel=1e-9)


def test_steps_need_the_mid_code():
    with pytest.raises(FitError, match="mid code"):
        fit.fit_step([0, 1, 2], [1.19, 1.2, 1.21])


# -----------------------------------------------------------------------------
# Supply path
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("dc, band, pole", [(-9.6e-7, 2.2e-3, 13e3), (9.6e-7, -2.2e-3, 13e3),
                                           (-9.6e-7, 4.4e-3, 2.6e3)])
def test_supply_path_is_recovered(dc, band, pole):
    freq = np.logspace(-1, 9, 201)
    found = fit.fit_supply(freq, path_response(freq, dc, band, pole))
    assert found[0] == pytest.approx(dc, rel=1e-3)
    assert found[1] == pytest.approx(band, rel=1e-3)
    assert found[2] == pytest.approx(pole, rel=0.01)


def test_a_supply_response_flat_from_the_lowest_frequency_fails():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(FitError, match="lowest frequency"):
        fit.fit_supply(freq, path_response(freq, 0.0, 1e-3, 1.0))


def test_a_garbled_supply_response_fails():
    freq = np.logspace(-1, 9, 201)
    response = path_response(freq, -1e-6, 2e-3, 1e4)
    response[50] = np.nan
    with pytest.raises(FitError, match="NaN"):
        fit.fit_supply(freq, response)
    with pytest.raises(FitError, match="response"):
        fit.fit_supply(freq, response[:100])
    with pytest.raises(FitError, match="increasing"):
        fit.fit_supply(freq[::-1], path_response(freq, -1e-6, 2e-3, 1e4))


# -----------------------------------------------------------------------------
# Agreement
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("where", [0, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_largest_difference_is_found_at_either_end(where, sign):
    temps = np.arange(125.0, -41.0, -15.0)
    model = np.full(len(temps), 1.2)
    reference = model.copy()
    reference[5] += 0.4e-3
    reference[where] -= sign * 0.9e-3
    error, at = fit.largest_difference(temps, model, temps, reference)
    assert error == pytest.approx(0.9e-3, rel=1e-9)
    assert at == temps[where]


def test_largest_difference_needs_one_temperature_grid():
    temps = np.arange(125.0, -41.0, -15.0)
    with pytest.raises(FitError, match="different temperatures"):
        fit.largest_difference(temps, np.ones(12), temps + 1, np.ones(12))
    with pytest.raises(FitError, match="different temperatures"):
        fit.largest_difference(temps, np.ones(12), temps[:11], np.ones(11))


# -----------------------------------------------------------------------------
# Missing and garbled block data
# -----------------------------------------------------------------------------

def test_missing_or_garbled_core_data_fails():
    temps, x, dvbe, vbg = core_data()
    with pytest.raises(FitError, match="at least 3"):
        fit.fit_vbe_law(temps[:2], x[:2])
    with pytest.raises(FitError, match="vbe holds 3 points"):
        fit.fit_vbe_law(temps, x[:3])
    with pytest.raises(FitError, match="5 Vbe values"):
        fit.fit_vbe_law(temps, np.append(x, 0.6))
    with pytest.raises(FitError, match="NaN"):
        fit.fit_vbe_law(temps, np.where(temps == 15, np.nan, x))
    with pytest.raises(FitError, match="repeated"):
        fit.fit_vbe_law([27, 27, 50, 80], x)
    with pytest.raises(FitError, match="outside 0 to 1.5 V"):
        fit.fit_vbe_law(temps, x * 1e3)
    with pytest.raises(FitError, match="not an array of numbers"):
        fit.fit_emission(temps, ["55m", "56m", "57m", "58m"])
    with pytest.raises(FitError, match="at least 4"):
        fit.fit_emission(temps[:3], dvbe[:3])
    with pytest.raises(FitError, match="outside 0.5 to 1.5 V"):
        fit.fit_vbe_law(temps, x, 0.0)
    with pytest.raises(FitError, match="positive"):
        fit.fit_emission(temps, -dvbe)
    with pytest.raises(FitError, match="lengths differ"):
        fit.fit_gain(x, dvbe[:3], vbg)
    with pytest.raises(FitError, match="independently"):
        fit.fit_gain(x, 2 * x, vbg)


# -----------------------------------------------------------------------------
# Compiled model
# -----------------------------------------------------------------------------

def model_run(tmp_path, params, pins, vdd=3.3, enable=None):
    osdi = tmp_path / "pentatrim.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "pentatrim.va"), "-o", str(osdi)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    card = " ".join(f"{name}={value:.10g}" for name, value in params.items())
    sources = "\n".join(f"Vtrim{bit} trim{bit} 0 dc {level}" for bit, level in zip(range(4, -1, -1), pins))
    (tmp_path / "run.sp").write_text(f"""* model check
.model pentatrim_fit pentatrim {card}
Vsupply vdd 0 dc {vdd}
Ven en 0 dc {vdd if enable is None else enable}
{sources}
Ndut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim_fit
.control
pre_osdi {osdi}
set filetype=ascii
dc temp -40 125 55
write dc.raw v(vref)
alter @vsupply[acmag] = 1
ac dec 20 0.1 1g
write ac.raw v(vref)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env={"PATH": "/usr/local/bin:/usr/bin:/bin",
                                            "SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0 and "error" not in done.stdout.lower(), done.stdout + done.stderr
    from measure.raw import read_raw
    over_temp = read_raw(tmp_path / "dc.raw")[0]
    over_freq = read_raw(tmp_path / "ac.raw")[0]
    return (np.real(over_temp.scale), np.real(over_temp["v(vref)"]),
            np.real(over_freq.scale), over_freq["v(vref)"])


@pytest.mark.parametrize("code, pins", [(16, (3.3, 0, 0, 0, 0)), (17, (3.3, 0, 0, 0, 3.3)),
                                        (15, (1.2, 2.1, 2.1, 2.1, 2.1)), (0, (0, 0, 0, 0, 0))])
def test_compiled_model_follows_the_equations_and_reads_the_pins(tmp_path, code, pins):
    params = dict(PARAMS, vdd0=3.3, psr_dc=-9.6e-7, psr_band=2.2e-3, psr_pole=13e3)
    temps, volts, freq, response = model_run(tmp_path, params, pins)
    assert np.allclose(volts, fit.vref(PARAMS, temps, code), atol=1e-7)
    dc, band, pole = fit.fit_supply(freq, response)
    assert dc == pytest.approx(-9.6e-7, rel=1e-3)
    assert band == pytest.approx(2.2e-3, rel=1e-3)
    assert pole == pytest.approx(13e3, rel=0.01)


@pytest.mark.parametrize("enable, on", [(0.0, False), (0.9, False), (2.4, True), (3.3, True)])
def test_compiled_model_holds_vref_at_vss_while_disabled(tmp_path, enable, on):
    params = dict(PARAMS, vdd0=3.3, psr_dc=-9.6e-7, psr_band=2.2e-3, psr_pole=13e3)
    temps, volts, _, response = model_run(tmp_path, params, (3.3, 0, 0, 0, 0), enable=enable)
    if on:
        assert np.allclose(volts, fit.vref(PARAMS, temps, 16), atol=1e-7)
    else:
        assert np.max(np.abs(volts)) < 1e-6
        assert np.max(np.abs(response)) < 1e-6


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def test_the_bench_fails_without_the_signoff_environment():
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "environment is incomplete" in done.stderr


def test_the_bench_fails_when_a_simulation_fails(tmp_path):
    env = {"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3",
           "SIGNOFF_HEADER": str(tmp_path / "missing_header.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "missing_cells.spice")}
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, capture_output=True,
                          text=True, timeout=120, env=env)
    assert done.returncode != 0
    assert "model bench: ngspice run read1_code16 failed" in done.stderr
    assert "vref_error_mv" not in done.stdout


def test_a_model_that_does_not_compile_fails(tmp_path, monkeypatch):
    source = tmp_path / "broken.va"
    source.write_text("module broken(a); inout a; electrical a; analog begin V(a) <+ cross(1); end\n")
    monkeypatch.setattr(bench, "SOURCE", source)
    with pytest.raises(BenchError, match="openvaf failed"):
        bench.compile_model(tmp_path)


def synthetic_blocks(params, vdd=3.3):
    temps = np.array(bench.FIT_TEMPS, dtype=float)
    x = fit.vbe_law(temps, params["vg0"], params["vbe0"], params["eta"])
    dvbe = fit.ptat(temps, params["n0"], params["tnf"], params["leak0"])
    core = {"temps": temps, "x": x, "z": x - dvbe, "vbg": params["gain"] * (x + params["alpha"] * dvbe)}
    unit = (temps, fit.vbe_law(temps, params["vg0"], 0.5996, 5.43))
    codes = np.array(bench.STEP_CODES)
    vrefs = np.array([float(fit.vref(params, 27.0, code)) for code in codes])
    freq = np.logspace(-1, 9, 201)
    return core, unit, (codes, vrefs), (freq, path_response(freq, -9.6e-7, 2.2e-3, 13e3))


def test_the_bench_fit_recovers_every_parameter_from_block_data():
    core, unit, codes, supply = synthetic_blocks(PARAMS)
    params = bench.fit_model(core, unit, codes, supply, 3.3)
    for name, value in PARAMS.items():
        assert params[name] == pytest.approx(value, rel=1e-5, abs=1e-12), name
    assert params["psr_dc"] == pytest.approx(-9.6e-7, rel=1e-4)
    assert params["psr_band"] == pytest.approx(2.2e-3, rel=1e-4)
    assert params["psr_pole"] == pytest.approx(13e3, rel=1e-4)
    assert params["unit_eta"] == pytest.approx(5.43, abs=1e-4)


def test_the_bench_fit_tells_x_from_z():
    core, unit, codes, supply = synthetic_blocks(PARAMS)
    core["x"], core["z"] = core["z"], core["x"]
    with pytest.raises(FitError, match="dVbe must be positive"):
        bench.fit_model(core, unit, codes, supply, 3.3)


def test_the_bench_runs_the_compiled_model(tmp_path):
    params = dict(PARAMS, vdd0=3.3, psr_dc=-9.6e-7, psr_band=2.2e-3, psr_pole=13e3)
    osdi = bench.compile_model(tmp_path)
    temps, volts = bench.model_sweep(tmp_path, osdi, params, 3.3)
    assert len(temps) == 34 and temps[0] == 125 and temps[-1] == pytest.approx(-40)
    assert np.allclose(volts, fit.vref(PARAMS, temps), atol=1e-7)


def test_a_model_card_the_compiled_model_does_not_follow_fails(tmp_path, monkeypatch):
    params = dict(PARAMS, vdd0=3.3, psr_dc=-9.6e-7, psr_band=2.2e-3, psr_pole=13e3)
    osdi = bench.compile_model(tmp_path)
    monkeypatch.setattr(bench, "MODEL_PARAMS", tuple(name for name in bench.MODEL_PARAMS if name != "leak0"))
    with pytest.raises(BenchError, match="departs from the fitted equations"):
        bench.model_sweep(tmp_path, osdi, params, 3.3)


@pytest.mark.parametrize("volts", [np.array([1.2, 1.2, 1.27]), np.array([1.13, 1.2, 1.2])])
def test_a_sweep_in_another_state_fails(volts):
    with pytest.raises(BenchError, match="leaves 1.2 V"):
        bench.check_working(volts, "a sweep")
