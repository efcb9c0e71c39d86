# =============================================================================
# test_curves.py   datasheet curves from small known run folders
# =============================================================================

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, code_transient, raw_text
from datasheet import curves
from datasheet.curves import EXTRACTED, SCHEMATIC, CurveError
from measure.raw import RawError
from trim import bench as trim_bench
from trim.summary import SummaryError

EXTRACTED_CELLS = "* The cells of bench psr\n* bandgap_core, extracted by Magic\n.subckt bandgap_core\n"
SCHEMATIC_CELLS = "* The cells of bench psr\n* bandgap_core\n.subckt core_q1 x vss\n"

PART = """vref_untrimmed_v = 1.2053
code = 14
vref_confirm_v = 1.2006
readings = 2
retries = 0
out_of_range = 0
vref_error_pct = 0.0489
tc_ppm = {tc}
"""


def bench(root, bench_name, setting, raws=None, post="", cells=EXTRACTED_CELLS):
    folder = root / "spec" / bench_name / setting
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "post.log").write_text(post)
    for name, plots in (raws or {}).items():
        (folder / name).write_text(raw_text(plots), encoding="ascii")
    return folder


def ac_plot(freq, vectors):
    return {"plotname": "AC Analysis",
            "vectors": [("frequency", "frequency", freq.astype(complex))]
                       + [(name, "voltage", values) for name, values in vectors]}


# -----------------------------------------------------------------------------
# Conversions
# -----------------------------------------------------------------------------

def test_decibels_of_known_levels():
    assert curves.decibels([0.01, 10.0, -0.5j]) == pytest.approx([-40.0, 20.0, -6.0206], abs=1e-4)


@pytest.mark.parametrize("values", [[1.0, 0.0], [1.0, np.nan], []])
def test_decibels_refuse_zero_and_garbage(values):
    with pytest.raises(CurveError):
        curves.decibels(values)


def test_phase_of_a_pole_lags_and_is_unwrapped():
    freq = np.logspace(0, 4, 41)
    pole = 1.0 / (1.0 + 1j * freq / 100.0)
    phase = curves.phase_degrees(pole)
    assert phase[20] == pytest.approx(-45.0)
    assert phase[-1] == pytest.approx(-89.43, abs=0.01)

    turning = np.exp(-1j * np.radians(np.arange(0, 541, 30)))
    assert curves.phase_degrees(turning)[-1] == pytest.approx(-540.0)


# -----------------------------------------------------------------------------
# Run folders and logs
# -----------------------------------------------------------------------------

def test_netlist_is_read_from_the_deck(tmp_path):
    assert curves.netlist_kind(bench(tmp_path, "psr", "tt")) == EXTRACTED
    assert curves.netlist_kind(bench(tmp_path, "psr", "slow_cold", cells=SCHEMATIC_CELLS)) == SCHEMATIC
    with pytest.raises(CurveError, match="netlist of the run is unknown"):
        curves.netlist_kind(bench(tmp_path, "psr", "fast_hot", cells="* error_amp\n"))
    with pytest.raises(CurveError, match="cannot be read"):
        curves.netlist_kind(tmp_path)


def test_mixed_netlists_fail():
    line = curves.Curve("tt", np.zeros(2), np.zeros(2), EXTRACTED)
    assert curves.one_netlist([line, line]) == EXTRACTED
    with pytest.raises(CurveError, match="extracted core and schematic"):
        curves.one_netlist([line, curves.Curve("tt", np.zeros(2), np.zeros(2), SCHEMATIC)])


def test_post_figures(tmp_path):
    folder = bench(tmp_path, "noise", "tt", post="vn_uvrms = 173.7366\nrppd_noise_ratio = 1.000001\n")
    assert curves.post_figures(folder, ("vn_uvrms",)) == {"vn_uvrms": 173.7366}
    with pytest.raises(CurveError, match="no pm_deg"):
        curves.post_figures(folder, ("pm_deg",))
    (folder / "post.log").write_text("vn_uvrms = nan\n")
    with pytest.raises(CurveError, match="vn_uvrms is nan"):
        curves.post_figures(folder, ("vn_uvrms",))


# -----------------------------------------------------------------------------
# Bench curves
# -----------------------------------------------------------------------------

def test_supply_rejection_is_vref_over_vdd(tmp_path):
    freq = np.logspace(-1, 9, 11)
    vdd = np.full(11, 2.0 + 0j)
    bench(tmp_path, "psr", "tt", {"psr.raw": [ac_plot(freq, [("v(vref)", 0.002 * vdd), ("v(vdd)", vdd)])]},
          post="psr_dc_db = -60\npsr_band_db = -60\n")
    line = curves.supply_rejection(tmp_path, "tt")
    assert line.x == pytest.approx(freq)
    assert line.y == pytest.approx(np.full(11, -53.979), abs=1e-3)
    assert line.figures == {"psr_dc_db": -60.0, "psr_band_db": -60.0}
    assert line.netlist == EXTRACTED


def test_missing_folder_or_raw_file_fails(tmp_path):
    with pytest.raises(CurveError, match="spec/psr/tt does not exist"):
        curves.supply_rejection(tmp_path, "tt")
    bench(tmp_path, "psr", "tt", post="psr_dc_db = -60\npsr_band_db = -60\n")
    with pytest.raises(RawError, match="no such raw file"):
        curves.supply_rejection(tmp_path, "tt")
    (tmp_path / "spec" / "psr" / "tt" / "psr.raw").write_text("Title: psr\nPlotname: AC Analysis\n")
    with pytest.raises(RawError):
        curves.supply_rejection(tmp_path, "tt")


def test_loop_gain_of_an_ideal_amplifier(tmp_path):
    # Loop broken in front of an ideal amplifier of gain A that loads nothing:
    # the voltage run gives v(x) = 1/(1 + A) and no current, the current run
    # v(x) = 0 and all of the 1 A through the probe, so T = A.
    freq = np.logspace(-3, 5, 81)
    gain = 1000.0 / (1.0 + 1j * freq / 10.0)
    voltage_run = ac_plot(freq, [("v(xdut.gate)", 1.0 / (1.0 + gain)),
                                 ("i(v.xdut.vprobe)", np.zeros(81, complex))])
    current_run = ac_plot(freq, [("v(xdut.gate)", np.zeros(81, complex)),
                                 ("i(v.xdut.vprobe)", np.ones(81, complex))])
    bench(tmp_path, "loop", "tt", {"loop.raw": [voltage_run, current_run]},
          post="pm_deg = 90\nunity_mhz = 1e-2\nloop_dc_db = 60\n")
    line = curves.loop_gain(tmp_path, "tt")
    assert line.y[0] == pytest.approx(60.0, abs=1e-3)
    assert line.second[40] == pytest.approx(-45.0)
    assert line.figures["pm_deg"] == 90.0


def test_startup_gives_vref_and_supply(tmp_path):
    time = np.linspace(0, 2e-4, 5)
    plot = {"plotname": "Transient Analysis",
            "vectors": [("time", "time", time), ("v(vref)", "voltage", np.linspace(0, 1.2, 5)),
                        ("v(supply)", "voltage", np.full(5, 3.3))]}
    bench(tmp_path, "startup", "tt_tramp_1e-05", {"startup.raw": [plot]},
          post="settle_us = 40.2\nfinal_vref = 1.2\npeak_v = 1.2\n")
    line = curves.startup(tmp_path, "tt", "1e-05")
    assert line.y[-1] == 1.2 and line.second[0] == 3.3
    assert line.figures["settle_us"] == 40.2


def test_trim_transfer_sorts_the_holds_by_code(tmp_path):
    levels = 1.16 + 0.0024 * np.arange(32)
    gray = [index ^ (index >> 1) for index in range(32)]
    plots = code_transient(levels, gray, period=curves.TRIM_HOLD, start=curves.TRIM_START)
    post = "span_pct = 6.2\nstep_max_pct = 0.2\nstep_min_pct = 0.2\n"
    bench(tmp_path, "trimcode", "tt_temp_27_vdd_3.3", {"trimcode.raw": plots}, post=post)
    line = curves.trim_transfer(tmp_path, "tt")
    assert list(line.x) == list(range(32))
    assert line.y == pytest.approx(levels)

    # a select line stuck low reads code 0 twice
    plots = code_transient(levels, gray, period=curves.TRIM_HOLD, start=curves.TRIM_START,
                           stuck=(3, 1, 0.0))
    bench(tmp_path, "trimcode", "slow_cold_temp_27_vdd_3.3", {"trimcode.raw": plots}, post=post)
    with pytest.raises(CurveError, match="not each of 0 to 31 once"):
        curves.trim_transfer(tmp_path, "slow_cold")


def trim_sweep(root, sample, tc1):
    """A trim run folder whose sweeps.raw comes from the bench's own sweep lines on a resistor.

    1 mA through 1 kohm of first-order coefficient tc1 gives 1 + tc1 (T - 27) volts.
    """
    folder = bench(root, "trim", f"tt_sample_{sample}")
    trim_bench.run(folder, "sweeps", f"""* resistor over temperature
I1 0 vref 1m
R1 vref 0 1k tc1={tc1:g}
.control
set filetype=ascii
{trim_bench.temperature_sweep()}
.endc""")
    (folder / "command.log").write_text(PART.format(tc=1e6 * abs(tc1)))
    return folder


def test_trimmed_parts_over_temperature(tmp_path):
    trim_sweep(tmp_path, 2, -5e-4)
    trim_sweep(tmp_path, 1, 1e-3)
    lines = curves.trimmed_temperature(tmp_path, "tt")
    assert [line.label for line in lines] == ["sample 1", "sample 2"]
    for line, tc1 in zip(lines, (1e-3, -5e-4)):
        assert line.x == pytest.approx(np.arange(-40.0, 126.0, 11.0))
        assert line.y == pytest.approx(1 + tc1 * (line.x - 27), abs=1e-9)
    assert lines[0].y[-1] == pytest.approx(1.098) and lines[1].y[0] == pytest.approx(1.0335)
    assert lines[0].figures == {"tc_ppm": 1000.0, "code": 14}

    (tmp_path / "spec" / "trim" / "tt_sample_2" / "sweeps.raw").unlink()
    with pytest.raises(RawError, match="no such raw file"):
        curves.trimmed_temperature(tmp_path, "tt")


def test_a_sweep_file_without_a_temperature_sweep_fails(tmp_path):
    folder = trim_sweep(tmp_path, 1, 1e-3)
    time = np.linspace(0, 1e-6, 3)
    (folder / "sweeps.raw").write_text(raw_text([{"plotname": "Transient Analysis",
                                                  "vectors": [("time", "time", time),
                                                              ("v(vref)", "voltage", time)]}]))
    with pytest.raises(CurveError, match="no temperature sweep"):
        curves.trimmed_temperature(tmp_path, "tt")


def test_lot_parts_and_their_netlist(tmp_path):
    for sample in (1, 2):
        folder = bench(tmp_path, "trim", f"tt_sample_{sample}")
        (folder / "command.log").write_text(PART.format(tc=10.0))
    parts, failed, netlist = curves.lot_parts(tmp_path, samples=2)
    assert len(parts) == 2 and failed == [] and netlist == EXTRACTED
    (tmp_path / "spec" / "trim" / "tt_sample_2" / "cells.spice").write_text(SCHEMATIC_CELLS)
    with pytest.raises(CurveError, match="extracted core and schematic"):
        curves.lot_parts(tmp_path)


def test_failed_lot_runs_stop_the_lot_unless_asked(tmp_path):
    for sample in (1, 2):
        folder = bench(tmp_path, "trim", f"tt_sample_{sample}")
        (folder / "command.log").write_text(PART.format(tc=10.0))
    folder = bench(tmp_path, "trim", "tt_sample_3")
    (folder / "command.log").write_text("trim bench: ngspice run sweeps failed (gmin stepping failed)\n")
    with pytest.raises(SummaryError, match="first sample 3"):
        curves.lot_parts(tmp_path, samples=3)
    parts, failed, _ = curves.lot_parts(tmp_path, samples=3, with_failed=True)
    assert [part.sample for part in parts] == [1, 2]
    assert failed == [(3, "ngspice run sweeps failed (gmin stepping failed)")]


def test_layout_extent_is_the_bounding_box(tmp_path):
    import klayout.db as klayout_db

    layout = klayout_db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    cell.shapes(layout.layer(8, 0)).insert(klayout_db.Box(500, 500, 20500, 10500))
    layout.write(str(tmp_path / "block.gds"))
    assert curves.layout_extent(tmp_path / "block.gds") == pytest.approx((20.0, 10.0))
    with pytest.raises(CurveError, match="does not exist"):
        curves.layout_extent(tmp_path / "none.gds")


def test_curves_import_without_matplotlib():
    check = "import sys, datasheet.curves; sys.exit('matplotlib' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", check], cwd=ROOT).returncode == 0


def test_plot_script_stops_on_a_missing_run(tmp_path):
    from datasheet import plots

    options = ["--run", str(tmp_path / "run"), "--run-label", "run", "--lot", str(tmp_path),
               "--lot-label", "lot", "--picture", "none.png", "--gds", "none.gds",
               "--layout-label", "layout", "--out", str(tmp_path / "plots")]
    with pytest.raises(SystemExit) as stop:
        plots.main(options)
    assert "run/spec does not exist" in str(stop.value.code)
    assert not (tmp_path / "plots").exists()
