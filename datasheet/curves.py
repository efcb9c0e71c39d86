# =============================================================================
# curves.py   datasheet curves read from signoff run folders
# =============================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import figures
from measure.raw import find_plot, read_raw, select_plot
from trim import bench as trim_bench
from trim import summary
from trim.design import CODES

CORNERS = ("tt", "slow_cold", "fast_hot")
RAMPS = ("1e-05", "0.001")
TRIM_SETTING = "temp_27_vdd_3.3"

# hold timing of benches/trimcode.sp and its post command
TRIM_SELECT = "xdut.xtrim.sel"
TRIM_START = 150e-6
TRIM_HOLD = 200e-6

# the loop bench's post command reads the same probe
LOOP_NODE = "v(xdut.gate)"
LOOP_PROBE = "i(v.xdut.vprobe)"

EXTRACTED = "extracted core"
SCHEMATIC = "schematic"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class CurveError(Exception):
    """A run folder, log or raw file from which a curve cannot be drawn."""


@dataclass(frozen=True)
class Curve:
    """One curve of a bench run.

    second holds a companion of y on the same x where a plot needs one: the
    phase of a loop gain, or the supply of a start-up transient.
    """

    label: str
    x: np.ndarray
    y: np.ndarray
    netlist: str
    figures: dict = field(default_factory=dict)
    second: np.ndarray = None


# -----------------------------------------------------------------------------
# Run folders and logs
# -----------------------------------------------------------------------------

def bench_folder(run, bench, setting):
    folder = Path(run) / "spec" / bench / setting
    if not folder.is_dir():
        raise CurveError(f"{folder} does not exist")
    return folder


def netlist_kind(folder):
    """EXTRACTED or SCHEMATIC, from the core's heading in the deck's cells.spice."""
    path = Path(folder) / "cells.spice"
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            head = [handle.readline().strip() for _ in range(5)]
    except OSError as error:
        raise CurveError(f"{path}: cannot be read ({error.strerror})") from None
    for line in head:
        if line.startswith("* bandgap_core, extracted"):
            return EXTRACTED
        if line == "* bandgap_core":
            return SCHEMATIC
    raise CurveError(f"{path}: no bandgap_core heading in its first lines, "
                     "so the netlist of the run is unknown")


def one_netlist(curves):
    """The netlist shared by every curve; a mix fails."""
    kinds = sorted({curve.netlist for curve in curves})
    if len(kinds) != 1:
        raise CurveError(f"the curves come from {' and '.join(kinds) or 'no netlist'}")
    return kinds[0]


def post_figures(folder, names):
    """Figures that the bench's post command printed into post.log."""
    path = Path(folder) / "post.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CurveError(f"{path}: cannot be read ({error.strerror})") from None
    found = dict(FIGURE.findall(text))
    missing = [name for name in names if name not in found]
    if missing:
        raise CurveError(f"{path}: no {', '.join(missing)}")
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except ValueError:
            raise CurveError(f"{path}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise CurveError(f"{path}: {name} is {values[name]}")
    return values


def _raw(folder, name):
    return read_raw(Path(folder) / name)


def _scale(plot, wanted):
    if plot.scale_name != wanted:
        raise CurveError(f"{plot.path}: plot {plot.index + 1} is swept over "
                         f"{plot.scale_name}, not {wanted}")
    return np.real(plot.scale)


# -----------------------------------------------------------------------------
# Conversions for the axes
# -----------------------------------------------------------------------------

def decibels(values):
    """20 log10 |values|; a zero or a value that is not finite fails."""
    magnitude = np.abs(np.asarray(values, dtype=complex))
    if magnitude.size == 0 or not np.all(np.isfinite(magnitude)):
        raise CurveError("no finite values to give in dB")
    if np.any(magnitude == 0):
        raise CurveError("a value of exactly zero has no level in dB")
    return 20.0 * np.log10(magnitude)


def phase_degrees(values):
    """Phase in degrees, unwrapped from the first point."""
    values = np.asarray(values, dtype=complex)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise CurveError("no finite values to give a phase")
    return np.degrees(np.unwrap(np.angle(values)))


# -----------------------------------------------------------------------------
# Bench curves
# -----------------------------------------------------------------------------

def supply_rejection(run, corner):
    """Transfer from vdd to vref in dB over frequency (psr bench)."""
    folder = bench_folder(run, "psr", corner)
    plot = find_plot(_raw(folder, "psr.raw"), ["v(vref)", "v(vdd)"])
    freq = _scale(plot, "frequency")
    source = plot.vector("v(vdd)")
    if np.any(source == 0):
        raise CurveError(f"{plot.path}: v(vdd) is zero, no transfer")
    level = decibels(plot.vector("v(vref)") / source)
    return Curve(corner, freq, level, netlist_kind(folder),
                 post_figures(folder, ("psr_dc_db", "psr_band_db")))


def loop_gain(run, corner):
    """Return ratio of the loop by Tian's method: y in dB, second the phase (loop bench)."""
    folder = bench_folder(run, "loop", corner)
    plots = _raw(folder, "loop.raw")
    voltage_run, current_run = select_plot(plots, 1), select_plot(plots, 2)
    freq = _scale(voltage_run, "frequency")
    other = _scale(current_run, "frequency")
    if len(freq) != len(other) or not np.allclose(freq, other, rtol=1e-9):
        raise CurveError(f"{voltage_run.path}: the two probe runs are not at the same frequencies")
    loop = figures.tian_loop_gain(
        (voltage_run.vector(LOOP_NODE), voltage_run.vector(LOOP_PROBE)),
        (current_run.vector(LOOP_NODE), current_run.vector(LOOP_PROBE)))
    return Curve(corner, freq, decibels(loop), netlist_kind(folder),
                 post_figures(folder, ("pm_deg", "unity_mhz", "loop_dc_db")),
                 second=phase_degrees(loop))


def startup(run, corner, ramp):
    """Vref over time with the supply as second (startup bench, one ramp)."""
    folder = bench_folder(run, "startup", f"{corner}_tramp_{ramp}")
    plot = find_plot(_raw(folder, "startup.raw"), ["v(vref)", "v(supply)"])
    time = _scale(plot, "time")
    return Curve(corner, time, np.real(plot.vector("v(vref)")), netlist_kind(folder),
                 post_figures(folder, ("settle_us", "peak_v", "final_vref")),
                 second=np.real(plot.vector("v(supply)")))


def trim_transfer(run, corner):
    """Vref at each of the 32 codes, 27 C and 3.3 V (trimcode bench)."""
    folder = bench_folder(run, "trimcode", f"{corner}_{TRIM_SETTING}")
    selects = [f"v({TRIM_SELECT}{bit})" for bit in range(CODES.bit_length() - 1)]
    plot = find_plot(_raw(folder, "trimcode.raw"), ["v(vref)", "v(vdd)", *selects])
    time = _scale(plot, "time")
    try:
        codes, values, _ = figures.hold_readings(
            time, np.real(plot.vector("v(vref)")), [np.real(plot.vector(name)) for name in selects],
            np.real(plot.vector("v(vdd)")), TRIM_START, TRIM_HOLD, CODES)
    except figures.FigureError as error:
        raise CurveError(f"{folder / 'trimcode.raw'}: {error}") from None
    if sorted(codes) != list(range(CODES)):
        raise CurveError(f"{folder / 'trimcode.raw'}: the holds read codes {codes}, not each of "
                         f"0 to {CODES - 1} once")
    order = np.argsort(codes)
    return Curve(corner, np.arange(CODES), np.array(values)[order], netlist_kind(folder),
                 post_figures(folder, ("span_pct", "step_max_pct", "step_min_pct")))


def noise_density(run, corner):
    """Output noise density at vref in V/sqrt(Hz) (noise bench)."""
    folder = bench_folder(run, "noise", corner)
    plot = find_plot(_raw(folder, "noise.raw"), ["onoise_spectrum"])
    freq = _scale(plot, "frequency")
    density = np.real(plot.vector("onoise_spectrum"))
    return Curve(corner, freq, density, netlist_kind(folder),
                 post_figures(folder, ("vn_uvrms",)))


def trimmed_temperature(run, corner):
    """Vref from -40 to 125 C of every trimmed part of a corner, in sample order (trim bench)."""
    curves = []
    for part in summary.read_run(run, corner):
        folder = bench_folder(run, "trim", f"{corner}_sample_{part.sample}")
        try:
            temps, volts = trim_bench.sweep_curve(_raw(folder, "sweeps.raw"), where=str(folder / "sweeps.raw"))
        except trim_bench.BenchError as error:
            raise CurveError(str(error)) from None
        curves.append(Curve(f"sample {part.sample}", temps, volts, netlist_kind(folder),
                            {"tc_ppm": part.tc_ppm, "code": part.code}))
    return curves


def lot_parts(lot, corner="tt", samples=None, with_failed=False):
    """Trimmed parts of a lot run, its failed runs and the netlist they ran on.

    A run whose bench stopped with its own error line fails here unless
    with_failed is given; it is then returned as (sample, message).
    """
    if with_failed:
        parts, failed = summary.read_samples(lot, corner, samples=samples)
    else:
        parts, failed = summary.read_run(lot, corner, samples=samples), []
    if not parts:
        raise CurveError(f"{lot}: no run of corner {corner} gave figures")
    numbers = [part.sample for part in parts] + [sample for sample, _ in failed]
    kinds = {netlist_kind(bench_folder(lot, "trim", f"{corner}_sample_{sample}"))
             for sample in numbers}
    if len(kinds) != 1:
        raise CurveError(f"{lot}: the parts ran on {' and '.join(sorted(kinds))}")
    return parts, failed, kinds.pop()


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def layout_extent(gds):
    """Width and height in um of the top cell's bounding box."""
    import klayout.db

    path = Path(gds)
    if not path.is_file():
        raise CurveError(f"{path} does not exist; make layout draws it")
    layout = klayout.db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CurveError(f"{path}: {len(tops)} top cells, one needed")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise CurveError(f"{path}: the top cell {tops[0].name} is empty")
    return box.width(), box.height()
