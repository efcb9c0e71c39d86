#!/usr/bin/env python3
# =============================================================================
# trim_network.py   writes the 5-bit Kelvin tap divider netlist
# =============================================================================
"""Places the 32 taps of the PTAT divider and writes cells/trim_network.spice.

The tap fractions come from the core equations at 27 C, so that every code
step moves Vref by the same share of the mid-code value. Run it from any
folder; --check exits non-zero when the committed netlist is out of date.
"""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from trim.design import CODES, MID_CODE, STEP  # noqa: E402

# -----------------------------------------------------------------------------
# Kit and core
# -----------------------------------------------------------------------------

RSH = 260.0                # rppd sheet resistance, typical, ohm/sq
WIDTH_BIAS = 0.012e-6      # drawn to effective width of rppd
CONTACT = 35e-6            # rppd head resistance times width, ohm m, per end
GRID = 0.005e-6
SMM_RSH, SMM_W, SMM_L = 1.5, 0.01, 0.01  # r3_cmc local variation: % um, um^1.5, um^1.5

VT = 1.380649e-23 * 300.15 / 1.602176634e-19
N_FACTOR = 1.018
VBE_REF, I_REF = 0.59957, 83.33e-9      # unit npn13G2 at 27 C
Q1_UNITS = 24
R1_UNITS, R2_UNITS, R3_UNITS = 53, 5, 61

# -----------------------------------------------------------------------------
# Design values
# -----------------------------------------------------------------------------

# The tap's source resistance, alpha*(1 - alpha)*Rdiv, is seen by the
# amplifier with its noise gain. Rdiv also passes dV/Rdiv of Q1's current to
# Q2, so dVbe falls and the taps move up as Rdiv falls: 1.200 V needs alpha
# 0.86 at 400 kohm, 0.91 at 200 kohm and lies out of reach (alpha above 1)
# at 100 kohm.
RDIV = 200e3
# The whole reference steps 0.28% more than these equations predict (trimcode
# bench, typical, 27 C, this network), so the equations aim that much lower.
SIMULATED_STEP_RATIO = 1.0028
# Zero temperature slope of the whole reference at typical, -40 to 125 C
# (zero_tc bench, schematic), so codes 15 and 16 straddle it.
ZERO_TC_ALPHA = 0.9065

# Segments as long as an end unit, so the heads take the same share of every
# resistor and the step does not follow the sheet corner.
SEGMENT_WIDTH = 8e-6
END_WIDTH, END_LENGTH = 1e-6, 19.4e-6


def resistance(width, length):
    return RSH * length / (width + WIDTH_BIAS) + 2 * CONTACT / width


def length_for(width, ohms):
    length = (ohms - 2 * CONTACT / width) * (width + WIDTH_BIAS) / RSH
    return round(length / GRID) * GRID


UNIT = resistance(END_WIDTH, END_LENGTH)
R1, R2, R3 = R1_UNITS * UNIT, R2_UNITS * UNIT, R3_UNITS * UNIT


def mismatch_pct(width, length):
    """Sigma of one rppd in percent, from the sheet, width and length terms."""
    w, l = width * 1e6, length * 1e6
    return math.hypot(SMM_RSH / math.sqrt(w * l), 100 * SMM_W / (w * math.sqrt(l)), 100 * SMM_L / (l * math.sqrt(w)))


# -----------------------------------------------------------------------------
# Core equations at 27 C
# -----------------------------------------------------------------------------

def q1_per_dv(alpha):
    return alpha / R2 - (1 - alpha) / R1 - 1 / RDIV


def delta_vbe(alpha):
    return N_FACTOR * VT * math.log(8 * q1_per_dv(alpha) / (alpha / R2 + 1 / RDIV))


def vref(alpha):
    dv = delta_vbe(alpha)
    vx = VBE_REF + N_FACTOR * VT * math.log(q1_per_dv(alpha) * dv / Q1_UNITS / I_REF)
    return R3 / R1 * (vx + dv * (alpha * R1 / R2 - (1 - alpha)))


def alpha_for(target, low=0.3, high=0.99):
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if vref(middle) < target else (low, middle)
    return (low + high) / 2


def tap_alphas():
    v_zero = vref(ZERO_TC_ALPHA)
    step = STEP / SIMULATED_STEP_RATIO
    v_mid = v_zero / (1 - step / 2)
    return [alpha_for(v_zero + (code - MID_CODE + 0.5) * step * v_mid) for code in range(CODES)]


# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------

def end_string(prefix, low, high, ohms):
    count = max(1, round(ohms / UNIT))
    length = length_for(END_WIDTH, ohms / count)
    nodes = [low, *[f"{prefix.lower()}{index}" for index in range(1, count)], high]
    return [(f"X{prefix}{index + 1}", nodes[index], nodes[index + 1], END_WIDTH, length)
            for index in range(count)]


def divider():
    alphas = tap_alphas()
    bottom = end_string("RB", "bottom", "t0", alphas[0] * RDIV)
    segments = [(f"XRS{code}", f"t{code}", f"t{code + 1}", SEGMENT_WIDTH,
                 length_for(SEGMENT_WIDTH, (alphas[code + 1] - alphas[code]) * RDIV))
                for code in range(CODES - 1)]
    top = end_string("RT", f"t{CODES - 1}", "top", (1 - alphas[-1]) * RDIV)
    return bottom, segments, top


def drawn_alphas(bottom, segments, top):
    """Tap fractions of the rounded lengths."""
    def total(devices):
        return sum(resistance(w, l) for *_, w, l in devices)
    whole = total(bottom) + total(segments) + total(top)
    return [(total(bottom) + total(segments[:code])) / whole for code in range(CODES)]


def um(value):
    return f"{value * 1e6:.3f}".rstrip("0").rstrip(".") + "u"


def resistor_lines(devices):
    return [f"{name:<6} {a:<6} {b:<6} vss rppd w={um(w)} l={um(l)}" for name, a, b, w, l in devices]


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def rule(title):
    return ["", "* " + "-" * 77, f"* {title}", "* " + "-" * 77]


def mos(name, drain, gate, source, model, width, length, bulk=None):
    bulk = bulk or ("vdd" if model.endswith("pmos") else "vss")
    return f"{name:<8} {drain:<6} {gate:<7} {source:<6} {bulk:<4} {model} w={width:<5} l={length}"


def switch_tree():
    lines = []
    nodes = [f"t{code}" for code in range(CODES)]
    bits = CODES.bit_length() - 1
    for bit in range(bits):
        outputs = ["tap"] if bit == bits - 1 else [f"s{bit + 1}_{index}" for index in range(len(nodes) // 2)]
        lines.append(f"* level {bit}, trim{bit}")
        for index, node in enumerate(nodes):
            gate = f"sel{bit}" if index % 2 else f"sel{bit}_b"
            lines.append(mos(f"XMS{bit}_{index}", outputs[index // 2], gate, node, "sg13_hv_nmos", "2u", "0.45u"))
        nodes = outputs
    return lines


def input_stage(bit, pull_up):
    pin, inverted, true, bar = f"trim{bit}", f"in{bit}_b", f"sel{bit}", f"sel{bit}_b"
    if pull_up:
        pull = mos(f"XMPU{bit}", pin, "pbias", "vdd", "sg13_hv_pmos", "0.6u", "12u")
    else:
        pull = mos(f"XMPD{bit}", pin, "nbias", "vss", "sg13_hv_nmos", "0.3u", "12u")
    return [
        f"* trim{bit}, pulled {'up' if pull_up else 'down'}",
        pull,
        mos(f"XMIN{bit}", inverted, pin, "vss", "sg13_hv_nmos", "0.3u", "30u"),
        mos(f"XMIP{bit}", inverted, pin, "vin", "sg13_hv_pmos", "1u", "30u"),
        mos(f"XMIO{bit}", inverted, "off", "vss", "sg13_hv_nmos", "0.3u", "1u"),
        mos(f"XMTN{bit}", true, inverted, "vss", "sg13_hv_nmos", "0.3u", "10u"),
        mos(f"XMTP{bit}", true, inverted, "vdrv", "sg13_hv_pmos", "0.5u", "1u"),
        mos(f"XMCN{bit}", bar, true, "vss", "sg13_hv_nmos", "0.3u", "10u"),
        mos(f"XMCP{bit}", bar, true, "vdrv", "sg13_hv_pmos", "1u", "10u", bulk="vdrv"),
    ]


def wire_loads():
    loads = [("top", 10), ("bottom", 10), ("tap", 10)]
    loads += [(f"t{code}", 2) for code in range(CODES)]
    for bit in range(1, 5):
        loads += [(f"s{bit}_{index}", 2 + 2 ** (bit - 1)) for index in range(CODES >> bit)]
    for bit in range(5):
        fanout = CODES >> bit
        loads += [(f"sel{bit}", fanout // 2 + 3), (f"sel{bit}_b", fanout // 2 + 3)]
        loads += [(f"in{bit}_b", 3), (f"trim{bit}", 5)]
    loads += [("nbias", 10), ("pbias", 4), ("vdrv", 20), ("vin", 10)]
    return [f"XCW{index:<3} {net:<7} vss cparasitic c={value}f" for index, (net, value) in enumerate(loads, start=1)]


def netlist():
    bottom, segments, top = divider()
    alphas = drawn_alphas(bottom, segments, top)
    sigma = mismatch_pct(SEGMENT_WIDTH, segments[0][4])

    lines = [
        "* " + "=" * 77,
        "* trim_network.spice   tapped PTAT divider with a 5-bit switch tree",
        "* " + "=" * 77,
        "* Generated by cells/trim_network.py; edit that script, not this file.",
        "",
        ".subckt trim_network vdd vss top bottom tap trim4 trim3 trim2 trim1 trim0 off",
    ]

    lines += rule("Divider, bottom (node z) to top (node x)")
    lines += [
        f"* Rdiv = {RDIV / 1e3:.0f} kohm. Its current dV/Rdiv ({delta_vbe(ZERO_TC_ALPHA) / RDIV * 1e9:.0f} nA at 27 C) is part of the",
        "* core equations that place the taps.",
        "* The end strings use the core's 1u-wide unit, stretched so that a whole",
        "* number of units gives the end resistance exactly.",
    ]
    lines += resistor_lines(bottom)
    lines += [
        "",
        f"* Segments are {um(SEGMENT_WIDTH)} wide. About {SEGMENT_WIDTH * segments[0][4] * 1e12:.0f} um2 each holds the sheet, width",
        f"* and length mismatch of one step near {sigma:.2f}% sigma. Steps are {STEP / SIMULATED_STEP_RATIO * 100:.4f}% of",
        f"* Vref(16) by the core equations and {STEP * 100:.4f}% in simulation.",
        "*  code   alpha      Vref model",
    ]
    lines += [f"*  {code:>4}   {alpha:.6f}   {vref(alpha):.5f}" for code, alpha in enumerate(alphas)]
    lines += resistor_lines(segments)
    lines += [""]
    lines += resistor_lines(top)

    lines += rule("Switch tree")
    lines += [
        "* The tap drives a MOS gate and no switch carries DC current, so Ron drops",
        "* out of Vref but not out of the noise: the five on switches are in series",
        "* with the divider's source resistance. 2u/0.45u gives 0.86 to 0.99 kohm at",
        "* tt, slow_cold and fast_hot and up to 1.5 kohm at ss, 125 C, 2.7 V (the tap",
        "* near 0.4 to 0.8 V, the gates at vdrv). Off switches sit at VGS -0.36 V or",
        "* below, so only junction leakage is left.",
    ]
    lines += switch_tree()

    lines += rule("Input stages")
    lines += [
        "* Pull bias: about 0.15 uA through a 200u-long PMOS into the NMOS diode,",
        "* cut while the part is disabled,",
        "* mirrored 1:4 into pulls of about 30 nA, so a 1 Mohm drive moves a pin",
        "* by about 30 mV.",
        mos("XMBIAS1", "nbias", "off", "vdd", "sg13_hv_pmos", "0.3u", "200u"),
        mos("XMBIAS2", "nbias", "nbias", "vss", "sg13_hv_nmos", "1.2u", "12u"),
        mos("XMBIAS3", "pbias", "nbias", "vss", "sg13_hv_nmos", "0.3u", "12u"),
        mos("XMBIAS4", "pbias", "pbias", "vdd", "sg13_hv_pmos", "0.6u", "12u"),
        "",
        "* Quiet rail for the switch drivers. The on switches couple their gates",
        "* into the divider. With 0.3u switches on vdd (about 15 fF over the tree)",
        "* the reference gave -8 dB of supply rejection near 3 MHz. The long",
        "* PMOS (about 2 Mohm in triode) and 2 pF filter vdrv near 45 kHz. A slower",
        "* rail would not do, because a code change draws the gate charge from vdrv",
        "* and the gates, rising again as it recovers, push current into the",
        "* divider. With 4 us Vref settles within 10 uV of a new code in 50 us and",
        "* within 1 uV in 65 us. The PMOS gate sits",
        "* on vss, because pbias follows vdd and its channel would couple vdd past",
        "* the filter. The diode charges vdrv to within one threshold of vdd during",
        "* the supply ramp. XMTP has a short channel in the vdd well, so its gate,",
        "* which follows vdd, does not couple into vdrv.",
        mos("XMQD", "vdrv", "vdrv", "vdd", "sg13_hv_pmos", "0.3u", "1u"),
        mos("XMQR", "vdrv", "vss", "vdd", "sg13_hv_pmos", "0.3u", "75u"),
        "XCQ      vdrv   vss     cap_cmim w=36u l=36u",
        "",
        "* The input inverter works from vdd, so the pin thresholds follow vdd. The",
        "* 30u channels hold the crossover under half a uA with a pin at",
        "* mid-supply, so the open-pin supply current stays under 40 uA at fast_hot.",
        "* Both switch phases come from the quiet drivers, never from the pin,",
        "* because a legal low of 0.3 vdd would partly turn a switch on. Open pins",
        "* rest at code 16.",
        "",
        "* While the part is disabled the pulls are cut, so an open pin floats and",
        "* its inverter would draw about 3 uA. XMVIN cuts the inverters' supply",
        "* then, and XMIO holds each in_b low, so every driver rests with its",
        "* select line high and draws nothing. XMVIN is wide so that its drop at",
        "* the crossover current of a pin at mid-supply stays a few millivolts.",
        mos("XMVIN", "vin", "off", "vdd", "sg13_hv_pmos", "2u", "1u"),
    ]
    for bit in reversed(range(5)):
        lines += input_stage(bit, pull_up=(bit == 4)) + [""]
    lines.pop()

    lines += rule("Divider end decoupling")
    lines += [
        "* Square supply ripple reaches x and z through the legs' drain junctions,",
        "* the amplifier pair and the divider, and the bipolars rectify it, so",
        "* mean Vref moved by -0.97 mV under 300 mVpp at 10 MHz at slow_cold.",
        "* About 3 pF on each end keeps both Vbe nodes quiet. MIM, because PMOS",
        "* gates in accumulation on these nodes stalled the solver at the Q1 units",
        "* during power-up and at the bypass's release.",
        "XMCX     top    vss     cap_cmim w=45u l=45u",
        "XMCZ     bottom vss     cap_cmim w=45u l=45u",
    ]

    lines += rule("Wire loads")
    lines += ["* 2 fF a tap, tree nodes growing with their span, select lines by fanout"]
    lines += wire_loads()
    lines += ["", ".ends trim_network", ""]
    return "\n".join(lines)


def main():
    target = pathlib.Path(__file__).resolve().parent / "trim_network.spice"
    text = netlist()
    if "--check" in sys.argv[1:]:
        if not target.exists() or target.read_text() != text:
            sys.exit(f"{target} differs from what {pathlib.Path(__file__).name} writes; run it again")
        return
    target.write_text(text)


if __name__ == "__main__":
    main()
