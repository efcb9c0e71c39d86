# =============================================================================
# plots.py   small PNG plots of the pentatrim datasheet
# =============================================================================

import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.image
import matplotlib.ticker
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from measure.figures import FigureError
from measure.netlist import NetlistError
from measure.raw import RawError
from trim.summary import SummaryError

from . import curves
from .curves import CORNERS, RAMPS, CurveError

SIZE = (6.4, 3.8)
DPI = 100
PALETTE = 64
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
RAMP_NAMES = {"1e-05": "10 us ramp", "0.001": "1 ms ramp"}


# -----------------------------------------------------------------------------
# Figure frame
# -----------------------------------------------------------------------------

def _figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def _source(label, bench, corners, netlist):
    return f"{label}, {bench} bench, {', '.join(corners)}, {netlist}"


def _write(figure, path):
    # Agg's RGBA output of many thin antialiased lines and of the layout
    # picture runs past 100 kB, so the image is stored with a 64-colour palette
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=PALETTE, dither=Image.Dither.NONE).save(path, optimize=True)
    return path


def _save(figure, title, source, path):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, source, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return _write(figure, path)


def _grid(axis):
    axis.grid(True, which="major", color="0.85", linewidth=0.6)
    axis.tick_params(labelsize=8)


# -----------------------------------------------------------------------------
# Plots of the signoff run
# -----------------------------------------------------------------------------

def plot_temperature(by_corner, label, path):
    figure, axes = _figure(1, len(by_corner), sharey=True)
    for axis, (corner, parts) in zip(np.atleast_1d(axes), by_corner.items()):
        for part in parts:
            axis.plot(part.x, part.y, color=COLOURS[corner], linewidth=0.6, alpha=0.6)
        worst = max(part.figures["tc_ppm"] for part in parts)
        axis.set_title(f"{corner}, {len(parts)} parts\nTC at most {worst:.1f} ppm/C", fontsize=8)
        axis.set_xlabel("temperature (C)", fontsize=8)
        _grid(axis)
    np.atleast_1d(axes)[0].set_ylabel("Vref (V)", fontsize=8)
    netlist = curves.one_netlist([part for parts in by_corner.values() for part in parts])
    return _save(figure, "Trimmed Vref over temperature, each part at its own code",
                 _source(label, "trim", by_corner, netlist), path)


def plot_supply_rejection(lines, label, path):
    figure, axis = _figure()
    for line in lines:
        band = line.figures["psr_band_db"]
        axis.semilogx(line.x, line.y, color=COLOURS[line.label], linewidth=1.0,
                      label=f"{line.label}: DC {line.figures['psr_dc_db']:.1f} dB, "
                            f"1 kHz to 100 MHz {band:.1f} dB")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("vref / vdd (dB)", fontsize=8)
    axis.legend(fontsize=7, loc="lower right")
    _grid(axis)
    return _save(figure, "Supply rejection at vref",
                 _source(label, "psr", [line.label for line in lines], curves.one_netlist(lines)), path)


def plot_loop(lines, label, path):
    figure, (gain, phase) = _figure(2, 1, sharex=True)
    for line in lines:
        colour = COLOURS[line.label]
        gain.semilogx(line.x, line.y, color=colour, linewidth=1.0,
                      label=f"{line.label}: margin {line.figures['pm_deg']:.1f} deg "
                            f"at {1e3 * line.figures['unity_mhz']:.1f} kHz")
        phase.semilogx(line.x, line.second, color=colour, linewidth=1.0)
    gain.axhline(0, color="0.4", linewidth=0.6)
    gain.set_ylabel("|T| (dB)", fontsize=8)
    phase.set_ylabel("phase of T (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    gain.legend(fontsize=7, loc="lower left")
    for axis in (gain, phase):
        _grid(axis)
    return _save(figure, "Loop gain at the gate line, with the output filter and 2 pF",
                 _source(label, "loop", [line.label for line in lines], curves.one_netlist(lines)), path)


def plot_startup(by_ramp, label, path):
    figure, axes = _figure(1, len(by_ramp), sharey=True)
    for axis, (ramp, lines) in zip(np.atleast_1d(axes), by_ramp.items()):
        scale, unit = (1e6, "us") if float(ramp) < 1e-4 else (1e3, "ms")
        for line in lines:
            colour = COLOURS[line.label]
            axis.plot(line.x * scale, line.second, color=colour, linewidth=0.7, linestyle=":")
            axis.plot(line.x * scale, line.y, color=colour, linewidth=1.0,
                      label=f"{line.label}: {line.figures['settle_us']:.1f} us, "
                            f"peak {line.figures['peak_v']:.3f} V")
        axis.set_title(f"{RAMP_NAMES.get(ramp, ramp)} (supply dotted)", fontsize=8)
        axis.set_xlabel(f"time ({unit})", fontsize=8)
        axis.legend(fontsize=6.5, loc="center right")
        _grid(axis)
    np.atleast_1d(axes)[0].set_ylabel("Vref, supply (V)", fontsize=8)
    every = [line for lines in by_ramp.values() for line in lines]
    corners = list(dict.fromkeys(line.label for line in every))
    settings = corners + [f"tramp={' and '.join(by_ramp)}"]
    return _save(figure, "Power-up, settling to 1% after the supply reaches 2.7 V",
                 _source(label, "startup", settings, curves.one_netlist(every)), path)


def plot_trim_transfer(lines, label, path):
    figure, axis = _figure()
    for line in lines:
        axis.plot(line.x, line.y, color=COLOURS[line.label], marker="o", markersize=2.5,
                  linewidth=0.8,
                  label=f"{line.label}: span {line.figures['span_pct']:.2f}%, steps "
                        f"{line.figures['step_min_pct']:.4f} to {line.figures['step_max_pct']:.4f}%")
    axis.set_xlabel("trim code", fontsize=8)
    axis.set_ylabel("Vref (V)", fontsize=8)
    axis.set_xticks(range(0, 32, 4))
    axis.legend(fontsize=7, loc="upper left")
    _grid(axis)
    settings = [line.label for line in lines] + ["temp=27 vdd=3.3"]
    return _save(figure, "Trim transfer, 27 C and 3.3 V",
                 _source(label, "trimcode", settings, curves.one_netlist(lines)), path)


def plot_noise(lines, label, path):
    figure, axis = _figure()
    for line in lines:
        axis.loglog(line.x, line.y * 1e9, color=COLOURS[line.label], linewidth=1.0,
                    label=f"{line.label}: {line.figures['vn_uvrms']:.1f} uVrms, 1 Hz to 5 MHz")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("noise at vref (nV/sqrt(Hz))", fontsize=8)
    axis.legend(fontsize=7, loc="lower left")
    _grid(axis)
    return _save(figure, "Output noise density",
                 _source(label, "noise", [line.label for line in lines], curves.one_netlist(lines)), path)


# -----------------------------------------------------------------------------
# Lot and layout
# -----------------------------------------------------------------------------

def plot_lot(parts, failed, netlist, corner, label, path):
    figure, axes = _figure(2, 2)
    (untrimmed, codes), (tc, error) = axes
    untrimmed.hist([part.untrimmed_mv for part in parts], bins=24, color="tab:blue")
    untrimmed.set_xlabel("untrimmed Vref at code 16, mV from 1.200 V", fontsize=8)
    chosen = [part.code for part in parts]
    codes.hist(chosen, bins=np.arange(min(chosen) - 0.5, max(chosen) + 1.5), color="tab:green")
    codes.set_xlabel("code chosen", fontsize=8)
    codes.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    tc.hist([part.tc_ppm for part in parts], bins=24, color="tab:red")
    tc.set_xlabel("trimmed TC, box, -40 to 125 C (ppm/C)", fontsize=8)
    error.hist([part.error_pct for part in parts], bins=24, color="tab:purple")
    error.set_xlabel("trimmed error at 27 C, 2.7 to 3.6 V (%)", fontsize=8)
    for axis in axes.flat:
        axis.set_ylabel("parts", fontsize=8)
        _grid(axis)
    title = f"Trimmed parts over mismatch, {len(parts)} samples"
    source = _source(label, "trim", [corner], netlist)
    if failed:
        title = f"Trimmed parts over mismatch, {len(parts)} of {len(parts) + len(failed)} samples"
        source += (f", {len(failed)} runs gave no figures (samples "
                   f"{', '.join(str(sample) for sample, _ in failed)})")
    return _save(figure, title, source, path)


def plot_layout(picture, extent, label, path):
    image = matplotlib.image.imread(picture)
    width, height = extent
    figure = plt.figure(figsize=(SIZE[0], SIZE[0] * image.shape[0] / image.shape[1] + 0.7), dpi=DPI)
    axis = figure.add_axes((0, 0.08, 1, 0.82))
    axis.imshow(image, interpolation="antialiased")
    axis.set_axis_off()
    figure.suptitle(f"bandgap_core, {width:.1f} um by {height:.1f} um ({width * height:,.0f} um2)",
                    fontsize=10)
    figure.text(0.01, 0.01, f"{label}, drawn layout, extent from the top cell's bounding box",
                fontsize=7, color="0.3")
    return _write(figure, path)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def read_everything(args):
    run = Path(args.run)
    if not (run / "spec").is_dir():
        raise CurveError(f"{run / 'spec'} does not exist; RUN must be a signoff run folder")
    return {
        "temperature": {corner: curves.trimmed_temperature(run, corner) for corner in CORNERS},
        "psr": [curves.supply_rejection(run, corner) for corner in CORNERS],
        "loop": [curves.loop_gain(run, corner) for corner in CORNERS],
        "startup": {ramp: [curves.startup(run, corner, ramp) for corner in CORNERS]
                    for ramp in RAMPS},
        "trimcode": [curves.trim_transfer(run, corner) for corner in CORNERS],
        "noise": [curves.noise_density(run, corner) for corner in CORNERS],
        "lot": curves.lot_parts(args.lot, args.lot_corner, args.lot_samples, args.lot_with_failed),
        "extent": curves.layout_extent(args.gds),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m datasheet.plots",
                                     description="Draw the datasheet plots from run folders.")
    parser.add_argument("--run", required=True, help="folder of signoff run signoff/pentatrim.toml")
    parser.add_argument("--run-label", required=True, help="run named on its plots")
    parser.add_argument("--lot", required=True, help="folder of a trim run over mismatch samples")
    parser.add_argument("--lot-label", required=True, help="lot run named on its plot")
    parser.add_argument("--lot-corner", default="tt")
    parser.add_argument("--lot-samples", type=int, help="number of samples the lot must hold")
    parser.add_argument("--lot-with-failed", action="store_true",
                        help="draw the lot's parts that ran and name its failed runs on the plot")
    parser.add_argument("--picture", required=True, help="PNG of the drawn core")
    parser.add_argument("--gds", required=True, help="GDS of the drawn core, for its extent")
    parser.add_argument("--layout-label", required=True, help="layout named on its plot")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    args = parser.parse_args(argv)

    # read every input before the first plot, so a fault leaves no mixed set
    try:
        data = read_everything(args)
        if not Path(args.picture).is_file():
            raise CurveError(f"{args.picture} does not exist; make picture draws it")
    except (CurveError, RawError, FigureError, SummaryError, NetlistError, OSError) as fault:
        sys.exit(f"datasheet plots: {fault}")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    parts, failed, netlist = data["lot"]
    written = [
        plot_temperature(data["temperature"], args.run_label, out / "vref_temperature.png"),
        plot_supply_rejection(data["psr"], args.run_label, out / "psr.png"),
        plot_loop(data["loop"], args.run_label, out / "loop.png"),
        plot_startup(data["startup"], args.run_label, out / "startup.png"),
        plot_trim_transfer(data["trimcode"], args.run_label, out / "trim_transfer.png"),
        plot_noise(data["noise"], args.run_label, out / "noise.png"),
        plot_lot(parts, failed, netlist, args.lot_corner, args.lot_label, out / "lot.png"),
        plot_layout(args.picture, data["extent"], args.layout_label, out / "layout.png"),
    ]
    for path in written:
        print(f"{path}  {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
