# =============================================================================
# __main__.py   command line that prints figures from a raw file
# =============================================================================

import argparse
import sys

import numpy as np

from . import figures
from .figures import FigureError, NotSettled
from .netlist import NetlistError, hv_devices
from .noise_shares import SharesError
from . import noise_shares
from .raw import RawError, find_plot, read_raw, select_plot


class UsageError(Exception):
    """Options that do not fit together."""


SUPPLY_SLACK = 1e-6


# -----------------------------------------------------------------------------
# Vectors
# -----------------------------------------------------------------------------

def _plot_for(args, plots, names):
    if args.plot is not None:
        plot = select_plot(plots, args.plot)
        for name in names:
            plot.vector(name)
        return plot
    return find_plot(plots, names)


def _real_vector(plot, name):
    values = plot.vector(name)
    if np.iscomplexobj(values):
        raise RawError(
            f"{plot.path}: vector '{name}' of plot {plot.index + 1} "
            f"({plot.plotname}) is complex, a real analysis is needed")
    return values


def _scale(plot, wanted, what):
    if plot.scale_name not in wanted:
        raise RawError(
            f"{plot.path}: plot {plot.index + 1} ({plot.plotname}) is swept "
            f"over {plot.scale_name}, {what} is needed")
    return np.real(plot.scale)


def _current_name(plot, name):
    key = name.strip().lower()
    if key not in plot and "(" not in key and f"i({key})" in plot:
        return f"i({key})"
    return key


def _node_waveforms(plot):
    waveforms = {}
    for name in plot.names:
        if name.startswith("v(") and name.endswith(")"):
            waveforms[name[2:-1]] = np.real(plot.vectors[name])
    return waveforms


# -----------------------------------------------------------------------------
# Kinds
# -----------------------------------------------------------------------------

def _vector_and_supply(args, plots, reduce):
    """The vector reduced over the window, and the mean supply current there."""
    plot = _plot_for(args, plots, [args.vector, args.supply_current])
    time = _scale(plot, ("time",), "a transient")
    value = reduce(time, _real_vector(plot, args.vector), args.t_from, args.t_to)
    current = np.abs(_real_vector(plot, args.supply_current))
    return value, figures.window_mean(time, current, args.t_from, args.t_to)


def kind_vref(args, plots):
    vref, idd = _vector_and_supply(args, plots, figures.window_mean)
    return [("vref_v", vref),
            ("vref_error_pct", figures.vref_error_pct(vref, args.target)),
            ("idd_ua", idd * 1e6)]


def kind_off(args, plots):
    vref, idd = _vector_and_supply(args, plots, figures.window_magnitude)
    return [("vref_mv", vref * 1e3), ("idd_na", idd * 1e9)]


def kind_startup(args, plots):
    if (args.netlist is None) != (args.top is None):
        raise UsageError("--netlist and --top go together")
    plot = _plot_for(args, plots, [args.vector, args.supply])
    time = _scale(plot, ("time",), "a transient")
    vref = _real_vector(plot, args.vector)
    supply = _real_vector(plot, args.supply)
    # the solver leaves a source node a few picovolts off its value, so a
    # supply that settles at the level itself still counts as reaching it
    level = args.level - SUPPLY_SLACK
    if args.t_from is None:
        start = figures.crossing_time(time, supply, level, rising=True)
    elif np.interp(args.t_from, time, supply) < level:
        raise FigureError(
            f"the supply is below {args.level:g} V at {args.t_from:g} s")
    else:
        start = args.t_from
    try:
        settle = figures.settle_time(time, vref, start, args.tolerance,
                                     args.target)
        lines = [("settle_us", settle * 1e6), ("final_vref", vref[-1])]
    except NotSettled as fault:
        lines = [("final_vref", fault.final), ("settle_us", float("inf"))]
    lines.append(("peak_v", figures.peak_value(time, vref, args.t_from)))

    if args.netlist:
        lines += _stress_lines(plot, args.netlist, args.top)
    return lines


def _stress_lines(plot, netlists, top):
    text = ""
    for path in netlists:
        try:
            with open(path, encoding="utf-8") as handle:
                text += handle.read() + "\n"
        except OSError as error:
            raise NetlistError(
                f"{path}: cannot be read ({error.strerror})") from None
    devices = hv_devices(text, top)
    vgs, vds, _, _ = figures.stress(_node_waveforms(plot), devices)
    return [("vgs_max_hv", vgs), ("vds_max_hv", vds)]


def kind_stress(args, plots):
    plot = select_plot(plots, args.plot) if args.plot is not None else plots[0]
    return _stress_lines(plot, args.netlist, args.top)


def kind_psr(args, plots):
    plot = _plot_for(args, plots, [args.vector, args.source])
    freq = _scale(plot, ("frequency",), "an AC analysis")
    source = plot.vector(args.source)
    if np.any(source == 0):
        raise FigureError(f"source vector '{args.source}' is zero")
    transfer = plot.vector(args.vector) / source
    dc, band = figures.psr(freq, transfer, args.f_low, args.f_high)
    return [("psr_dc_db", dc), ("psr_band_db", band)]


def kind_loop(args, plots):
    voltage_plot = select_plot(plots, args.plot_voltage)
    current_plot = select_plot(plots, args.plot_current)
    if voltage_plot is current_plot:
        raise UsageError("--plot-voltage and --plot-current name one plot")

    runs = []
    for plot in (voltage_plot, current_plot):
        _scale(plot, ("frequency",), "an AC analysis")
        runs.append((plot.vector(args.node),
                     plot.vector(_current_name(plot, args.probe))))
    freq = voltage_plot.scale
    other = current_plot.scale
    if len(freq) != len(other) or not np.allclose(freq, other, rtol=1e-9):
        raise FigureError(
            f"plots {voltage_plot.index + 1} and {current_plot.index + 1} are "
            "not at the same frequencies")

    loop = figures.tian_loop_gain(runs[0], runs[1])
    margin, unity, gain = figures.phase_margin(freq, loop)
    return [("pm_deg", margin), ("unity_mhz", unity / 1e6),
            ("loop_dc_db", gain)]


def kind_loop_error(args, plots):
    names = ["v(vbg)", "v(y)", "v(tap)", "v(x)", "v(z)"]
    plot = _plot_for(args, plots, names)
    vbg, y, tap, x, z = (_real_vector(plot, name) for name in names)
    count, working, low = figures.loop_error_map(vbg, y - tap, x - z)
    return [("states", count), ("vbg_working_v", working),
            ("error_bipolars_off_uv", low * 1e6)]


def kind_pins(args, plots):
    names = [args.supply_current, args.supply] + [
        f"v({args.prefix}{bit})" for bit in range(args.bits)]
    plot = _plot_for(args, plots, names)
    time = _scale(plot, ("time",), "a transient")
    vdd = figures.window_mean(time, _real_vector(plot, args.supply),
                              args.t_from, args.t_to)
    levels = [figures.window_mean(time, _real_vector(plot, name),
                                  args.t_from, args.t_to)
              for name in names[2:]]
    code, margin = figures.code_read(levels, vdd)
    idd = figures.window_mean(time, np.abs(_real_vector(
        plot, args.supply_current)), args.t_from, args.t_to)
    return [("code", code), ("select_margin_pct", margin),
            ("idd_ua", idd * 1e6)]


def kind_ripple(args, plots):
    if args.frequency <= 0:
        raise UsageError("--frequency must be positive")
    plot = _plot_for(args, plots, [args.vector])
    time = _scale(plot, ("time",), "a transient")
    shift, drift = figures.ripple_shift(time, _real_vector(plot, args.vector),
                                        args.t_on, 1.0 / args.frequency,
                                        settled=args.settled)
    return [("shift_mv", shift * 1e3), ("ripple_shift_mv", abs(shift) * 1e3),
            ("drift_mv", drift * 1e3)]


def kind_shift(args, plots):
    values = []
    for selector in (args.first, args.second):
        plot = select_plot(plots, selector)
        time = _scale(plot, ("time",), "a transient")
        values.append(figures.window_mean(
            time, _real_vector(plot, args.vector), args.t_from, args.t_to))
    first, second = values
    if first == 0:
        raise FigureError("the first run's value is zero")
    return [("vref_first_v", first), ("vref_second_v", second),
            ("shift_pct", 100.0 * abs(second - first) / abs(first))]


def kind_rppd_noise(args, plots):
    impedance = find_plot(read_raw(args.ac_raw), ["v(check)"])
    resistance = float(np.abs(impedance.vector("v(check)")[0]))
    density = float(np.real(find_plot(plots, ["onoise_spectrum"]).vector("onoise_spectrum")[0]))
    ratio = figures.thermal_noise_ratio(density, resistance, args.temp)
    if not 1 - args.band <= ratio <= 1 + args.band:
        raise FigureError(
            f"the rppd check resistor reads {ratio:.3g} of its thermal noise, "
            "so the noise figure of the bench cannot be trusted")
    return [("rppd_noise_ratio", ratio)]


def kind_tc(args, plots):
    plot = _plot_for(args, plots, [args.vector])
    temps = _scale(plot, ("temp-sweep", "temp"), "a DC sweep of temp")
    tc, low, high = figures.box_tc(temps, _real_vector(plot, args.vector),
                                   args.t_min, args.t_max)
    return [("tc_ppm", tc), ("vref_min_v", low), ("vref_max_v", high)]


def kind_noise(args, plots):
    plot = _plot_for(args, plots, [args.vector])
    freq = _scale(plot, ("frequency",), "a noise spectrum")
    density = np.real(plot.vector(args.vector))
    vn = figures.integrated_noise_uvrms(freq, density, args.f_low,
                                        args.f_high)
    return [("vn_uvrms", vn)]


def kind_noise_shares(args, _plots):
    try:
        with open(args.text, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise SharesError(f"{args.text}: cannot be read ({error.strerror})") from None
    total, devices = noise_shares.parse(text)
    lines = [("vn_total_uvrms", total * 1e6)]
    for name, share in noise_shares.shares(noise_shares.by_block(devices, args.depth)):
        if share >= args.least:
            lines.append((f"share_{name.replace('.', '_')}_pct", share))
    for name, share in noise_shares.shares(devices)[:args.devices]:
        lines.append((f"share_{name.replace('.', '_')}_pct", share))
    return lines


def kind_trimcode(args, plots):
    if args.period <= 0:
        raise UsageError("--period must be positive")
    if args.codes < 2:
        raise UsageError("--codes must be at least 2")
    selects = [f"v({args.select}{bit})" for bit in range(args.bits)]
    plot = _plot_for(args, plots, [args.vector, args.supply] + selects)
    time = _scale(plot, ("time",), "a transient")
    codes, values, margin = figures.hold_readings(
        time, _real_vector(plot, args.vector),
        [_real_vector(plot, name) for name in selects],
        _real_vector(plot, args.supply), args.start, args.period, args.codes)
    if margin < args.min_margin:
        raise FigureError(
            f"a select line sits {100 - margin:.1f}% of the supply from its "
            f"rail in a hold, more than {100 - args.min_margin:g}%")
    span, step_max, step_min = figures.trim_steps(
        codes, values, args.mid_code, count=args.codes)
    return [("span_pct", span), ("step_max_pct", step_max),
            ("step_min_pct", step_min), ("select_margin_pct", margin)]


# -----------------------------------------------------------------------------
# Options
# -----------------------------------------------------------------------------

def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m measure",
        description="Print figures of merit from an ngspice ASCII raw file.")
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND")

    def kind(name, handler, text, raw=True):
        sub = kinds.add_parser(name, help=text, description=text)
        if raw:
            sub.add_argument("--raw", required=True, metavar="FILE")
        else:
            sub.set_defaults(raw=None)
        sub.set_defaults(handler=handler)
        return sub

    def plot_option(sub):
        sub.add_argument("--plot", metavar="PLOT",
                         help="plot number from 1, or plotname")

    sub = kind("vref", kind_vref, "mean Vref and supply current in a window")
    plot_option(sub)
    sub.add_argument("--vector", required=True)
    sub.add_argument("--supply-current", required=True)
    sub.add_argument("--from", dest="t_from", type=float, required=True)
    sub.add_argument("--to", dest="t_to", type=float, required=True)
    sub.add_argument("--target", type=float, default=1.2)

    sub = kind("off", kind_off,
               "largest |Vref| and mean supply current of a disabled part")
    plot_option(sub)
    sub.add_argument("--vector", required=True)
    sub.add_argument("--supply-current", required=True)
    sub.add_argument("--from", dest="t_from", type=float, required=True)
    sub.add_argument("--to", dest="t_to", type=float, required=True)

    sub = kind("startup", kind_startup, "settling after the supply rises")
    plot_option(sub)
    sub.add_argument("--vector", required=True)
    sub.add_argument("--supply", required=True)
    sub.add_argument("--level", type=float, default=2.7)
    sub.add_argument("--from", dest="t_from", type=float,
                     help="count settling and the peak from this time, with "
                     "the supply already up")
    sub.add_argument("--tolerance", type=float, default=0.01)
    sub.add_argument("--target", type=float, default=1.2)
    sub.add_argument("--netlist", action="append", metavar="FILE")
    sub.add_argument("--top", metavar="LINE")

    sub = kind("psr", kind_psr, "supply rejection from an AC run")
    plot_option(sub)
    sub.add_argument("--vector", required=True)
    sub.add_argument("--source", required=True)
    sub.add_argument("--f-low", type=float, default=1e3)
    sub.add_argument("--f-high", type=float, default=100e6)

    sub = kind("loop", kind_loop, "phase margin by Tian's method")
    sub.add_argument("--plot-voltage", required=True, metavar="PLOT")
    sub.add_argument("--plot-current", required=True, metavar="PLOT")
    sub.add_argument("--node", required=True)
    sub.add_argument("--probe", required=True)

    sub = kind("stress", kind_stress,
               "largest |VGS| and |VDS| of the hv devices")
    plot_option(sub)
    sub.add_argument("--netlist", action="append", required=True,
                     metavar="FILE")
    sub.add_argument("--top", required=True, metavar="LINE")

    sub = kind("loop_error", kind_loop_error,
               "states of the open loop from a gate sweep")
    plot_option(sub)

    sub = kind("pins", kind_pins,
               "code read by the select lines, and the supply current")
    plot_option(sub)
    sub.add_argument("--prefix", required=True,
                     help="select line of bit N is the node PREFIX + N")
    sub.add_argument("--bits", type=int, default=5)
    sub.add_argument("--supply", required=True)
    sub.add_argument("--supply-current", required=True)
    sub.add_argument("--from", dest="t_from", type=float, required=True)
    sub.add_argument("--to", dest="t_to", type=float, required=True)

    sub = kind("ripple", kind_ripple,
               "shift of a mean under supply ripple that starts at --on")
    plot_option(sub)
    sub.add_argument("--vector", required=True)
    sub.add_argument("--on", dest="t_on", type=float, required=True)
    sub.add_argument("--frequency", type=float, required=True)
    sub.add_argument("--settled", type=float, default=10e-6,
                     help="largest drift of the mean between the last two "
                     "period groups, volts")

    sub = kind("shift", kind_shift,
               "change of a mean value between two transient runs")
    sub.add_argument("--vector", required=True)
    sub.add_argument("--first", default="1", metavar="PLOT")
    sub.add_argument("--second", default="2", metavar="PLOT")
    sub.add_argument("--from", dest="t_from", type=float, required=True)
    sub.add_argument("--to", dest="t_to", type=float, required=True)

    sub = kind("rppd_noise", kind_rppd_noise,
               "thermal noise of a resistor against sqrt(4kTR)")
    sub.add_argument("--ac-raw", required=True, metavar="FILE",
                     help="AC run with 1 A into the resistor: v(check)")
    sub.add_argument("--temp", type=float, required=True)
    sub.add_argument("--band", type=float, default=0.1)

    sub = kind("tc", kind_tc, "box temperature coefficient")
    plot_option(sub)
    sub.add_argument("--vector", required=True)
    sub.add_argument("--t-min", type=float, default=-40.0)
    sub.add_argument("--t-max", type=float, default=125.0)

    sub = kind("noise", kind_noise, "integrated output noise")
    plot_option(sub)
    sub.add_argument("--vector", required=True)
    sub.add_argument("--f-low", type=float, default=1.0)
    sub.add_argument("--f-high", type=float, default=5e6)

    sub = kind("noise_shares", kind_noise_shares,
               "share of the output noise power of each block and device",
               raw=False)
    sub.add_argument("--text", required=True, metavar="FILE",
                     help="the noise2 plot printed by 'print all' after a "
                     ".noise run with a summary")
    sub.add_argument("--depth", type=int, default=2,
                     help="path parts that name a block")
    sub.add_argument("--devices", type=int, default=20,
                     help="largest devices printed")
    sub.add_argument("--least", type=float, default=0.01,
                     help="smallest block share printed, percent")

    sub = kind("trimcode", kind_trimcode,
               "trim span and steps from a transient that holds each code")
    plot_option(sub)
    sub.add_argument("--vector", required=True)
    sub.add_argument("--select", required=True, metavar="PREFIX",
                     help="select line of bit N is the node PREFIX + N")
    sub.add_argument("--bits", type=int, default=5)
    sub.add_argument("--supply", required=True)
    sub.add_argument("--period", type=float, required=True,
                     help="time each code is held")
    sub.add_argument("--start", type=float, default=0.0,
                     help="time at which the first hold begins")
    sub.add_argument("--codes", type=int, default=32)
    sub.add_argument("--mid-code", type=int, default=16)
    sub.add_argument("--min-margin", type=float, default=90.0,
                     help="weakest select margin accepted, percent")
    return parser


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)
    try:
        plots = read_raw(args.raw) if args.raw is not None else None
        lines = args.handler(args, plots)
    except (RawError, FigureError, NetlistError, SharesError) as fault:
        print(f"measure {args.kind}: {fault}", file=sys.stderr)
        return 1
    except UsageError as fault:
        parser.exit(2, f"measure {args.kind}: {fault}\n")
    for name, value in lines:
        print(f"{name} = {float(value):.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
