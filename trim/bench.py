# =============================================================================
# bench.py   production trim and trimmed figures of one part
# =============================================================================
"""Trim one simulated part as production does, then measure it trimmed.

Run by signoff once for each corner and mismatch sample, with the corner's
models in $SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST. Each reading
powers the part up at its code in a transient, as the tester does. Trimmed,
the part is read over the supply at 27 C in the same transients, and swept
over temperature at the corner's supply from a power-up at 125 C. Every
ngspice run of a part lists the same devices in the same order, so each
draws the same mismatch sample.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import figures
from measure.raw import RawError, read_raw
from trim.design import TARGET
from trim.procedure import TrimError, trim_part

ROOT = Path(__file__).resolve().parent.parent
READ_TEMP = 27
READ_SUPPLY = 3.3
# The reading is the mean over the last 20 us of a 160 us power-up. The
# fast-settle bypass lets go about 100 us into it, and the charge of its
# switch then decays through the output pole, so the reading carries a few
# microvolts of it, under a hundredth of the trim's half step.
POWER_UP = 160e-6
READ_WINDOW = 20e-6
# After a supply step of 0.15 V (0.6 V for the first) Vref settles within
# 0.12 uV in 80 to 90 us, so each level is held for 90 us and read over the
# last 10 us.
SUPPLIES = (2.7, 2.85, 3.0, 3.15, 3.3, 3.45, 3.6)
SUPPLY_HOLD = 90e-6
SUPPLY_WINDOW = 10e-6
# Vref at 27 C from the temperature sweep and from the supply levels differ
# by the 1 C between 26 and 27 C and the supply rejection, well under a
# millivolt, in the same state.
STATE_MATCH = 1e-3
TEMP_RANGE = (-40, 125)
# Steps of 11 C read the box of a curve with 1.4 mV of bow within about 10 uV.
SWEEP_STEP = 11

# ngspice carries on after these, so a run that prints one is void
FAULTS = re.compile(r"^\s*(error\b|error:|fatal)|timestep too small|singular matrix|"
                    r"transient op|no convergence|simulation\(s\) aborted|"
                    r"gmin stepping failed|source stepping failed", re.I | re.M)


class BenchError(Exception):
    """A simulation that failed or gave no usable result."""


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def circuit(header, netlist, supply=READ_SUPPLY):
    return f"""* pentatrim part under trim
.include "{header}"
.include "{netlist}"
.include "{ROOT}/cells/pentatrim.spice"

Xdut vdd 0 vref en trim4 trim3 trim2 trim1 trim0 pentatrim
.param supply = {supply:g}
Vsupply supply 0 dc {{supply}} pwl(0 0 10u {{supply}})
Rsupply supply vdd 2
.include "{ROOT}/benches/common/pins.sp"
"""


def nodesets(state):
    """Initial guesses from a settled state, leaving out the pin and switch nodes that a new code moves."""
    lines = []
    for name, value in state.items():
        # device-internal nodes (name#node) take no nodeset
        if "#" in name or name.startswith("xdut.xtrim.") or re.fullmatch(r"(trim|drive)\d|supply|vdd", name):
            continue
        lines.append(f".nodeset v({name})={value:.9g}")
    return "\n".join(lines)


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    fault = FAULTS.search(log)
    if done.returncode or fault:
        where = fault.group(0).strip() if fault else f"exit {done.returncode}"
        raise BenchError(f"ngspice run {name} failed ({where}); see {folder / name}.log")
    return log


def raw(folder, name):
    try:
        return read_raw(folder / f"{name}.raw")
    except RawError as error:
        raise BenchError(str(error)) from None


def temperature_sweep(name="sweeps", vectors="v(vref)"):
    """Control lines of the trimmed part's sweep, from 125 C down to -40 C in SWEEP_STEP."""
    return (f"dc temp {TEMP_RANGE[1]} {TEMP_RANGE[0] - SWEEP_STEP / 2} {-SWEEP_STEP}\n"
            f"write {name}.raw {vectors}")


def sweep_curve(plots, vector="v(vref)", where="sweeps.raw"):
    """Temperatures from cold to hot and the vector over them, from every temperature plot in plots.

    A file of several legs is joined; a temperature that two legs share must
    read the same state there.
    """
    legs = [plot for plot in plots if plot.scale_name == "temp-sweep"]
    if not legs:
        raise BenchError(f"{where}: no temperature sweep")
    temps = np.concatenate([np.real(plot.scale) for plot in legs])
    try:
        values = np.concatenate([np.real(plot[vector]) for plot in legs])
    except RawError as error:
        raise BenchError(str(error)) from None
    if len(temps) < 2 or not np.all(np.isfinite(temps)) or not np.all(np.isfinite(values)):
        raise BenchError(f"{where}: the temperature sweep holds no finite curve")

    order = np.argsort(temps, kind="stable")
    temps, values = temps[order], values[order]
    repeated = np.diff(temps) < 1e-6
    if np.any(np.abs(np.diff(values)[repeated]) > STATE_MATCH):
        raise BenchError(f"{where}: two legs read {vector} more than {STATE_MATCH * 1e3:g} mV apart "
                         "at one temperature")
    keep = np.concatenate([[True], ~repeated])
    temps, values = temps[keep], values[keep]
    if temps[0] > TEMP_RANGE[0] + 1e-6 or temps[-1] < TEMP_RANGE[1] - 1e-6:
        raise BenchError(f"{where}: the temperature sweep covers {temps[0]:g} to {temps[-1]:g} C only")
    return temps, values


def temperature_legs(start, step, name, vectors):
    """Control lines that sweep from start up to the hot end, then from start down to the cold end.

    Each leg begins at its own operating point from the nodesets of a state
    settled near start. A single sweep that began at 125 C from the 27 C
    nodesets fell into the zero-current state in 2 parts of 300 and went on
    through states that are no solution of the part.
    """
    return (f"dc temp {start} {TEMP_RANGE[1]} {step}\nwrite {name}.raw {vectors}\n"
            f"dc temp {start} {TEMP_RANGE[0]} {-step}\nwrite {name}.raw {vectors}")


def join_legs(hot, cold, vector):
    """Temperatures from hot to cold and the vector over them, from the two legs of temperature_legs."""
    hot_temps, cold_temps = np.real(hot.scale), np.real(cold.scale)
    if len(hot_temps) < 2 or len(cold_temps) < 2 or abs(hot_temps[0] - cold_temps[0]) > 1e-6 \
            or hot_temps[-1] <= hot_temps[0] or cold_temps[-1] >= cold_temps[0]:
        raise BenchError(f"the temperature legs {hot_temps[0]:g} to {hot_temps[-1]:g} C and "
                         f"{cold_temps[0]:g} to {cold_temps[-1]:g} C do not start together and part")
    temps = np.concatenate([hot_temps[::-1], cold_temps[1:]])
    values = np.concatenate([np.real(hot[vector])[::-1], np.real(cold[vector])[1:]])
    return temps, values


# -----------------------------------------------------------------------------
# Part
# -----------------------------------------------------------------------------

class Part:
    """One part under trim, whose decks list the same devices in the same order.

    supply_steps=True makes every reading after the first go on from its
    reading window through the supply levels of the supply sweep, because the
    second reading is the final one in most parts. keep_states=False writes
    no state file of a reading (82 MB with the supply holds) and keeps none.
    """

    def __init__(self, folder, header, netlist, supply=READ_SUPPLY, supply_steps=False, keep_states=True):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.text = circuit(header, netlist, supply)
        self.supply_steps, self.keep_states = supply_steps, keep_states
        self.states, self.supply_sweeps, self.count, self.retries = {}, {}, 0, 0

    def read(self, code, temp=READ_TEMP):
        """One reading at 27 C and the part's supply (3.3 V), after a power-up at this code.

        Another temperature serves the model bench, which reads the core's
        nodes at a few temperatures. The final state of each reading is kept
        under (code, temp).

        With ngspice's default trtol of 7, about one part in ten stopped with
        'timestep too small' in a Q1 unit during the error amplifier's
        recovery, after the start-up had let go of the gate line; each ran to
        the end with trtol=1, which the configuration now sets. A power-up
        that stalls all the same is run once more at the default trtol, so
        that the steps fall elsewhere.

        The power-up runs on KLU, which cuts its time by about 15% on the
        extracted core. The operating points of the sweeps stay on the
        default solver, because KLU met singular matrices and failed gmin
        stepping in them.
        """
        self.count += 1
        steps = self.supply_steps and temp == READ_TEMP and self.count > 1
        name = f"read{self.count}_code{code}" + ("" if temp == READ_TEMP else f"_temp{temp:g}")
        try:
            self.power_up(name, code, temp=temp, steps=steps, state=self.keep_states)
        except BenchError as error:
            if "timestep too small" not in str(error).lower():
                raise
            self.retries += 1
            name = f"{name}_retry"
            self.power_up(name, code, ".option trtol=7\n", temp, steps, state=self.keep_states)
        plot = raw(self.folder, name)[0]
        time, volts = np.real(plot.scale), np.real(plot["v(vref)"])
        vref = figures.window_mean(time, volts, POWER_UP - READ_WINDOW, POWER_UP)
        if steps:
            self.supply_sweeps[code] = supply_levels(time, volts, np.real(plot["v(supply)"]))
        if self.keep_states:
            self.states[code, temp] = final_state(self.folder, name)
        return vref

    def power_up(self, name, code, options="", temp=READ_TEMP, steps=False, text=None, state=True):
        stop, alter = POWER_UP, ""
        if steps:
            stop += len(SUPPLIES) * SUPPLY_HOLD
            alter = f"alter @vsupply[pwl] = [ {supply_steps_pwl()} ]\n"
        keep = f"\nlinearize\nwrite {name}_state.raw all" if state else ""
        run(self.folder, name, (text or self.text) + f"""
.param code = {code}
.temp {temp}
.option klu
{options}.tran 1u {stop * 1e6:g}u 0 0.5u uic
.control
set filetype=ascii
{alter}run
write {name}.raw v(vref) v(supply){keep}
.endc""")

    def sweeps(self, code, corner_vdd):
        """Trimmed Vref over the supply at 27 C, and over temperature at the corner's supply.

        The supply levels come from the reading at the code. The temperature
        sweep runs from 125 C down to -40 C in one DC sweep, from the nodesets
        of a power-up at 125 C and the corner's supply, so that its one
        operating point starts from the state it must reach. The operating
        point skips ngspice's first plain Newton attempt (noopiter), which
        fails here after its full count of iterations. The sweep runs on the
        netlist without capacitors (dc_netlist).
        """
        supply = self.supply_sweeps.get(code)
        if supply is None:
            self.count += 1
            name = f"read{self.count}_code{code}_supply"
            self.power_up(name, code, steps=True, state=self.keep_states)
            plot = raw(self.folder, name)[0]
            supply = supply_levels(np.real(plot.scale), np.real(plot["v(vref)"]), np.real(plot["v(supply)"]))
        volts = supply[1]

        hot = circuit(self.header, self.netlist, corner_vdd)
        self.power_up("hot", code, temp=TEMP_RANGE[1], text=hot)
        swept = circuit(self.header, dc_netlist(self.netlist, self.folder), corner_vdd)
        run(self.folder, "sweeps", swept + nodesets(final_state(self.folder, "hot")) + f"""
.param code = {code}
.temp {TEMP_RANGE[1]}
.option noopiter
.control
set filetype=ascii
{temperature_sweep()}
.endc""")
        temps, over_temp = sweep_curve(raw(self.folder, "sweeps"), where=str(self.folder / "sweeps.raw"))

        # a sweep that jumped to another state would still give numbers
        for values, what in ((volts, "supply"), (over_temp, "temperature")):
            if np.any(np.abs(values / TARGET - 1) > 0.05):
                raise BenchError(f"Vref leaves 1.2 V by more than 5% in the {what} sweep "
                                 f"({values.min():.4f} to {values.max():.4f} V)")
        near_read = np.interp(READ_TEMP, temps, over_temp)
        at_corner = np.interp(corner_vdd, *supply)
        if abs(near_read - at_corner) > STATE_MATCH:
            raise BenchError(f"the temperature sweep gives {near_read:.6f} V at {READ_TEMP} C and the supply "
                             f"levels {at_corner:.6f} V at {corner_vdd:g} V, so one of them left the state")
        return volts, temps, over_temp


def final_state(folder, name):
    """Node voltages at the end of a power-up, from its _state raw file.

    The file holds every node at every microsecond (16 MB for a reading,
    82 MB with the supply holds), and parsing all of it took 5 s a part, so
    only the header and the last point are read.
    """
    path = Path(folder) / f"{name}_state.raw"
    try:
        names, values = last_point(path)
    except OSError as error:
        raise BenchError(f"{path}: cannot be read ({error.strerror})") from None
    return {key[2:-1]: value for key, value in zip(names, values) if key.startswith("v(") and key.endswith(")")}


def last_point(path):
    """Vector names and values of the last point of a real ASCII raw file of one plot."""
    data = Path(path).read_bytes()
    header, marker, values = data.partition(b"\nValues:\n")
    if not marker or data.count(b"Plotname:") != 1:
        raise BenchError(f"{path}: not one plot of ASCII values")
    header = header.decode("ascii", errors="replace")
    fields = dict(line.split(":", 1) for line in header.splitlines() if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("Flags", ""):
        raise BenchError(f"{path}: complex values, no node voltages")
    names = [line.split()[1].lower() for line in header.split("Variables:\n", 1)[-1].splitlines() if line.strip()]
    if len(names) != count:
        raise BenchError(f"{path}: {len(names)} variables listed, {count} counted")

    # each value line is at most a tab, an index and one number
    tail = values[-(count + 2) * 48:].decode("ascii", errors="replace")
    lines = [line for line in tail.splitlines() if line.strip()]
    start = next((row for row in range(len(lines) - 1, -1, -1)
                  if len(lines[row].split()) == 2 and lines[row].split()[0] == str(points - 1)), None)
    if start is None or len(lines) - start != count:
        raise BenchError(f"{path}: the last point {points - 1} is not followed by {count} values")
    try:
        return names, [float(lines[start].split()[1])] + [float(line) for line in lines[start + 1:]]
    except ValueError:
        raise BenchError(f"{path}: the last point holds a value that is not a number") from None


def dc_netlist(netlist, folder):
    """A copy of the cell netlist without capacitors, for the DC sweep.

    A capacitor carries no current at DC, but the 1,647 wiring capacitors of
    the extracted core fill the matrix, and the sweep takes 25 s without them
    against 40 s with them (slow_cold, nominal part).
    """
    kept, dropping = [], False
    for line in Path(netlist).read_text().splitlines():
        stripped = line.lstrip()
        if stripped.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = stripped[:1] in ("c", "C")
        if not dropping:
            kept.append(line)
    path = Path(folder) / "cells_dc.spice"
    path.write_text("\n".join(kept) + "\n")
    return str(path)


def supply_steps_pwl():
    """PWL points of the supply: the power-up to 3.3 V, then a hold at each level of SUPPLIES."""
    points = [(0, 0), (10e-6, READ_SUPPLY), (POWER_UP, READ_SUPPLY)]
    for index, level in enumerate(SUPPLIES):
        start = POWER_UP + index * SUPPLY_HOLD
        points += [(start + 1e-6, level), (start + SUPPLY_HOLD, level)]
    return " ".join(f"{time * 1e6:g}u {volts:g}" for time, volts in points)


def supply_levels(time, vref, supply):
    """(supplies, Vref) from the holds that follow the reading window, each read over its last 10 us."""
    levels, values = [], []
    for index, level in enumerate(SUPPLIES):
        end = POWER_UP + (index + 1) * SUPPLY_HOLD
        held = figures.window_mean(time, supply, end - SUPPLY_WINDOW, end)
        if abs(held - level) > 1e-3:
            raise BenchError(f"the supply sits at {held:.4f} V at the end of the {level:g} V hold")
        levels.append(level)
        values.append(figures.window_mean(time, vref, end - SUPPLY_WINDOW, end))
    return np.array(levels), np.array(values)


def environment(bench):
    """Run folder, model header, cell netlist and corner supply from signoff, or exit."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        sys.exit(f"{bench} bench: the signoff environment is incomplete ({error})")


def main():
    folder, header, netlist, corner_vdd = environment("trim")

    part = Part(folder, header, netlist, supply_steps=True, keep_states=False)
    try:
        result = trim_part(part.read)
        supply, temps, over_temp = part.sweeps(result.code, corner_vdd)
        error_pct = max(figures.vref_error_pct(value, TARGET) for value in supply)
        tc_ppm, _, _ = figures.box_tc(temps, over_temp, *TEMP_RANGE)
    except (BenchError, TrimError, figures.FigureError) as error:
        sys.exit(f"trim bench: {error}")

    # figures of one part
    untrimmed = result.readings[0][1]
    print(f"vref_untrimmed_v = {untrimmed:.7g}")
    print(f"code = {result.code}")
    print(f"vref_confirm_v = {result.vref:.7g}")
    print(f"readings = {len(result.readings)}")
    print(f"retries = {part.retries}")
    print(f"out_of_range = {int(result.status == 'out_of_range')}")
    print(f"vref_error_pct = {error_pct:.7g}")
    print(f"tc_ppm = {tc_ppm:.7g}")


if __name__ == "__main__":
    main()
