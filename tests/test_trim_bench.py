# =============================================================================
# test_trim_bench.py   trim bench helpers against small known cases
# =============================================================================

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from trim import bench
from trim.design import STEP


def test_nodesets_leave_out_what_a_code_change_moves():
    state = {"xdut.gate": 2.16, "vref": 1.2, "xdut.xtrim.sel4": 3.3, "trim4": 3.3,
             "drive0": 0.0, "supply": 3.3, "vdd": 3.3,
             "n.xdut.xcore.xm1.nsg13_hv_pmos#gp": 2.16}
    lines = bench.nodesets(state).splitlines()
    assert lines == [".nodeset v(xdut.gate)=2.16", ".nodeset v(vref)=1.2"]


def test_a_failing_ngspice_run_raises(tmp_path):
    with pytest.raises(bench.BenchError, match="failed"):
        bench.run(tmp_path, "broken", "* broken deck\nR1 a 0 1k\nQnone a b c nomodel\n.op")


def test_a_clean_ngspice_run_passes(tmp_path):
    log = bench.run(tmp_path, "divider", "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n"
                    ".control\nop\nprint v(b)\n.endc")
    assert "v(b) = 5.0" in log


def test_the_bench_fails_without_the_signoff_environment(tmp_path):
    done = subprocess.run([sys.executable, "-m", "trim.bench"], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "environment is incomplete" in done.stderr


# -----------------------------------------------------------------------------
# Power-up retry
# -----------------------------------------------------------------------------

class FakePlot:
    def __init__(self, volts):
        self.scale = np.linspace(0, bench.POWER_UP, 321)
        self.vectors = {"v(vref)": np.full(321, volts), "v(xdut.gate)": np.full(321, 2.2)}

    def __getitem__(self, name):
        return self.vectors[name]


def fake_ngspice(monkeypatch, faults):
    """Replace ngspice: each deck name maps to the error it stops with, or to none."""
    decks = {}

    def run(folder, name, text):
        decks[name] = text
        if faults.get(name):
            raise bench.BenchError(f"ngspice run {name} failed ({faults[name]}); see {name}.log")
        return ""

    monkeypatch.setattr(bench, "run", run)
    monkeypatch.setattr(bench, "raw", lambda folder, name: [FakePlot(1.1984 if "retry" in name else 1.2016)])
    monkeypatch.setattr(bench, "last_point", lambda path: (
        ["time", "v(vref)", "v(xdut.gate)"], [bench.POWER_UP, 1.1984 if "retry" in path.name else 1.2016, 2.2]))
    return decks


def test_a_clean_power_up_is_not_retried(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, {})
    part = bench.Part(tmp_path, "header.spice", "cells.spice")
    assert part.read(16) == pytest.approx(1.2016)
    assert list(decks) == ["read1_code16"] and part.retries == 0
    assert "trtol" not in decks["read1_code16"]


def test_a_stalled_power_up_is_run_again_at_the_default_trtol(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, {"read1_code16": "Timestep too small"})
    part = bench.Part(tmp_path, "header.spice", "cells.spice")
    assert part.read(16) == pytest.approx(1.1984)
    assert list(decks) == ["read1_code16", "read1_code16_retry"] and part.retries == 1
    assert ".option trtol=7\n.tran 1u 160u 0 0.5u uic" in decks["read1_code16_retry"]
    assert "write read1_code16_retry_state.raw all" in decks["read1_code16_retry"]
    assert part.states[16, 27] == {"vref": pytest.approx(1.1984), "xdut.gate": pytest.approx(2.2)}


@pytest.mark.parametrize("faults, message", [
    ({"read1_code16": "singular matrix"}, "read1_code16 failed \\(singular matrix\\)"),
    ({"read1_code16": "Timestep too small", "read1_code16_retry": "Timestep too small"},
     "read1_code16_retry failed"),
])
def test_other_faults_and_a_second_stall_fail(tmp_path, monkeypatch, faults, message):
    decks = fake_ngspice(monkeypatch, faults)
    part = bench.Part(tmp_path, "header.spice", "cells.spice")
    with pytest.raises(bench.BenchError, match=message):
        part.read(16)
    assert len(decks) == len(faults)


# -----------------------------------------------------------------------------
# Supply levels and the temperature sweep
# -----------------------------------------------------------------------------

def supply_transient(vref_at, settle=8e-6, kick=5e-4):
    """Supply and Vref of a power-up reading followed by the supply holds.

    Vref follows vref_at(supply) after each step, with a kick that decays
    with the time constant settle, as a step of the supply gives.
    """
    points = [[float(word[:-1]) * 1e-6 if word.endswith("u") else float(word) for word in pair]
              for pair in zip(*[iter(bench.supply_steps_pwl().split())] * 2)]
    times = np.array([time for time, _ in points])
    levels = np.array([volts for _, volts in points])
    time = np.union1d(np.linspace(0, times[-1], 20001), times)
    supply = np.interp(time, times, levels)
    vref = np.array([vref_at(volts) for volts in supply])
    for index in range(len(bench.SUPPLIES)):
        start = bench.POWER_UP + index * bench.SUPPLY_HOLD
        after = time > start
        vref[after] += kick * np.exp(-(time[after] - start) / settle) * (time[after] < start + bench.SUPPLY_HOLD)
    return time, vref, supply


def test_the_supply_holds_follow_the_reading_window():
    words = bench.supply_steps_pwl().split()
    assert words[:6] == ["0u", "0", "10u", "3.3", "160u", "3.3"]
    assert words[6:10] == ["161u", "2.7", "250u", "2.7"]
    assert words[-4:] == ["701u", "3.6", "790u", "3.6"]


def test_supply_levels_read_each_hold_once_settled():
    def line(volts):
        return 1.2 + 1e-4 * (volts - 3.3) - 4e-4 * (volts - 3.3) ** 2
    time, vref, supply = supply_transient(line)
    levels, values = bench.supply_levels(time, vref, supply)
    assert list(levels) == list(bench.SUPPLIES)
    assert values == pytest.approx([line(volts) for volts in bench.SUPPLIES], abs=1e-7)
    assert values.argmax() == 5 and values.argmin() == 0


def test_supply_levels_fail_when_the_supply_misses_a_level():
    time, vref, supply = supply_transient(lambda volts: 1.2)
    supply[time > bench.POWER_UP + 3.5 * bench.SUPPLY_HOLD] += 0.01
    with pytest.raises(bench.BenchError, match="at the end of the 3.15 V hold"):
        bench.supply_levels(time, vref, supply)


class SweepPlot:
    def __init__(self, scale, vectors, scale_name="time"):
        self.scale, self.vectors, self.scale_name = scale, vectors, scale_name

    def __getitem__(self, name):
        return self.vectors[name]


CELLS = """* cells
.subckt block a b
R1 a b 1k
Cw0 a b 1.0075e-14
C1 a
+ b 2p
XC2 a b cap_cmim w=20u l=20u
M1 a b 0 0 sg13_hv_nmos w=1u
+ l=1u
.ends block
"""


def fake_part(monkeypatch, tmp_path, over_temp):
    """A part whose readings hold 1.2 V at every supply level and whose temperature sweep gives over_temp."""
    decks = {}
    time, vref, supply = supply_transient(lambda volts: 1.2)

    def raw(folder, name):
        if name == "sweeps":
            temps = np.arange(125.0, -40.5, -11.0)
            return [SweepPlot(temps, {"v(vref)": over_temp(temps)}, "temp-sweep")]
        return [SweepPlot(time, {"v(vref)": vref, "v(supply)": supply})]

    monkeypatch.setattr(bench, "run", lambda folder, name, text: decks.setdefault(name, text))
    monkeypatch.setattr(bench, "raw", raw)
    monkeypatch.setattr(bench, "last_point", lambda path: (["time", "v(vref)", "v(xdut.gate)"],
                                                           [time[-1], vref[-1], 2.2]))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    return bench.Part(tmp_path, "header.spice", str(netlist), supply_steps=True), decks


def test_readings_after_the_first_carry_the_supply_holds(tmp_path, monkeypatch):
    part, decks = fake_part(monkeypatch, tmp_path, lambda temps: 1.2 + 0 * temps)
    part.read(16)
    part.read(15)
    assert "alter @vsupply[pwl]" not in decks["read1_code16"]
    assert "alter @vsupply[pwl] = [ 0u 0 10u 3.3 160u 3.3 161u 2.7" in decks["read2_code15"]
    assert ".tran 1u 790u 0 0.5u uic" in decks["read2_code15"]
    assert list(part.supply_sweeps) == [15]


def test_the_temperature_sweep_starts_from_a_power_up_at_125_c(tmp_path, monkeypatch):
    part, decks = fake_part(monkeypatch, tmp_path, lambda temps: 1.2 + 1e-7 * (temps - 40) ** 2)
    part.read(16)
    part.read(15)
    volts, temps, over_temp = part.sweeps(15, 3.6)
    assert ".param supply = 3.6" in decks["hot"] and ".temp 125" in decks["hot"]
    assert ".param supply = 3.3" in decks["read2_code15"]
    assert ".nodeset v(xdut.gate)=2.2" in decks["sweeps"]
    assert f'.include "{tmp_path / "cells_dc.spice"}"' in decks["sweeps"]
    assert f'.include "{tmp_path / "cells.spice"}"' in decks["hot"]
    assert "dc temp 125 -45.5 -11" in decks["sweeps"]
    assert bench.temperature_sweep() in decks["sweeps"]
    assert temps[0] == -40 and temps[-1] == 125 and len(temps) == 16
    assert over_temp[0] == pytest.approx(1.2 + 1e-7 * 80 ** 2)
    assert volts == pytest.approx(np.full(7, 1.2))


def test_a_part_without_a_supply_reading_at_its_code_gets_one(tmp_path, monkeypatch):
    part, decks = fake_part(monkeypatch, tmp_path, lambda temps: 1.2 + 0 * temps)
    part.read(16)
    part.sweeps(16, 3.3)
    assert "alter @vsupply[pwl]" in decks["read2_code16_supply"]


def test_a_part_that_keeps_no_states_writes_one_for_the_sweep_alone(tmp_path, monkeypatch):
    part, decks = fake_part(monkeypatch, tmp_path, lambda temps: 1.2 + 0 * temps)
    part.keep_states = False
    part.read(16)
    part.read(15)
    part.sweeps(15, 3.3)
    assert [name for name, text in decks.items() if "_state.raw" in text] == ["hot"]
    assert part.states == {}
    assert ".nodeset v(xdut.gate)=2.2" in decks["sweeps"]


@pytest.mark.parametrize("over_temp, message", [
    (lambda temps: 1.2 + 2e-3 + 0 * temps, "one of them left the state"),
    (lambda temps: np.where(temps > 100, 0.7, 1.2), "more than 5% in the temperature sweep"),
])
def test_a_temperature_sweep_in_another_state_fails(tmp_path, monkeypatch, over_temp, message):
    part, _ = fake_part(monkeypatch, tmp_path, over_temp)
    part.read(16)
    part.read(16)
    with pytest.raises(bench.BenchError, match=message):
        part.sweeps(16, 3.3)


# -----------------------------------------------------------------------------
# Temperature sweep file
# -----------------------------------------------------------------------------

def temperature_plot(temps, volts):
    return SweepPlot(np.array(temps, dtype=float), {"v(vref)": np.array(volts, dtype=float)}, "temp-sweep")


def test_the_sweep_is_read_from_cold_to_hot():
    temps = np.arange(125.0, -40.5, -11.0)
    got_temps, volts = bench.sweep_curve([temperature_plot(temps, 1.2 + 1e-5 * temps)])
    assert got_temps[0] == -40 and got_temps[-1] == 125 and len(got_temps) == 16
    assert volts == pytest.approx(1.2 + 1e-5 * got_temps)


@pytest.mark.parametrize("hot_first", [True, False])
def test_two_legs_are_joined_at_their_shared_start(hot_first):
    hot = temperature_plot(np.arange(26.0, 126.0, 11.0), 1.2 + 2e-5 * np.arange(26.0, 126.0, 11.0))
    cold = temperature_plot(np.arange(26.0, -41.0, -11.0), 1.2 + 2e-5 * np.arange(26.0, -41.0, -11.0))
    legs = [hot, cold] if hot_first else [cold, hot]
    temps, volts = bench.sweep_curve([SweepPlot(np.zeros(2), {}, "v-sweep")] + legs)
    assert temps == pytest.approx(np.arange(-40.0, 126.0, 11.0))
    assert volts == pytest.approx(1.2 + 2e-5 * temps)


@pytest.mark.parametrize("plots, message", [
    ([], "no temperature sweep"),
    ([temperature_plot(np.arange(125.0, -7.5, -11.0), np.full(13, 1.2))], "covers -7 to 125 C only"),
    ([temperature_plot([26, 125], [1.2, 1.2]), temperature_plot([26, -40], [1.202, 1.2])], "mV apart"),
    ([temperature_plot([125, -40], [1.2, np.nan])], "no finite curve"),
])
def test_a_garbled_sweep_fails(plots, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.sweep_curve(plots)


def test_the_legs_that_ngspice_writes_are_all_read(tmp_path):
    bench.run(tmp_path, "legs", f"""* resistor over temperature
I1 0 vref 1m
R1 vref 0 1k tc1=1e-3
.control
set filetype=ascii
set appendwrite
{bench.temperature_legs(26, bench.SWEEP_STEP, "legs", "v(vref)")}
.endc""")
    temps, volts = bench.sweep_curve(bench.raw(tmp_path, "legs"))
    assert temps == pytest.approx(np.arange(-40.0, 126.0, 11.0))
    assert volts == pytest.approx(1 + 1e-3 * (temps - 27), abs=1e-9)


# -----------------------------------------------------------------------------
# Figures of one part
# -----------------------------------------------------------------------------

def run_main(monkeypatch, tmp_path, capsys, vref_at_16):
    """The bench's figures for a part whose Vref at code 16 is vref_at_16 and whose step is the design's."""
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "3.3")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench.Part, "read", lambda part, code, temp=27: vref_at_16 * (1 + STEP * (code - 16)))
    temps = np.arange(-40.0, 126.0, 11.0)
    monkeypatch.setattr(bench.Part, "sweeps",
                        lambda part, code, vdd: (np.full(7, 1.2), temps, 1.2 + 1e-7 * (temps - 40) ** 2))
    bench.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("vref_at_16, code, out_of_range", [
    (1.2, "16", "0"),
    (1.2 * (1 - STEP * 14.9), "31", "0"),
    (1.2 * (1 - STEP * 16.6), "31", "1"),
    (1.2 * (1 + STEP * 16.6), "0", "0"),
    (1.2 * (1 + STEP * 18), "0", "1"),
])
def test_a_part_past_either_end_of_the_range_prints_out_of_range(monkeypatch, tmp_path, capsys,
                                                                  vref_at_16, code, out_of_range):
    printed = run_main(monkeypatch, tmp_path, capsys, vref_at_16)
    assert printed["code"] == code and printed["out_of_range"] == out_of_range


# -----------------------------------------------------------------------------
# Final state and the netlist of the DC sweep
# -----------------------------------------------------------------------------

def test_the_netlist_of_the_sweep_drops_every_capacitor_and_nothing_else(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    path = bench.dc_netlist(tmp_path / "cells.spice", tmp_path)
    assert (tmp_path / "cells_dc.spice").read_text().splitlines() == [
        "* cells", ".subckt block a b", "R1 a b 1k", "XC2 a b cap_cmim w=20u l=20u",
        "M1 a b 0 0 sg13_hv_nmos w=1u", "+ l=1u", ".ends block"]
    assert path == str(tmp_path / "cells_dc.spice")


def write_state(folder, name):
    bench.run(folder, name, f"""* divider after a step
V1 a 0 pwl(0 0 1u 3)
R1 a b 1k
R2 b 0 2k
C1 b 0 1n
.tran 0.1u 20u
.control
set filetype=ascii
run
linearize
write {name}_state.raw all
.endc""")


def test_the_final_state_is_the_last_point_of_every_node(tmp_path):
    write_state(tmp_path, "divider")
    state = bench.final_state(tmp_path, "divider")
    full = bench.raw(tmp_path, "divider_state")[0]
    assert state == {key[2:-1]: pytest.approx(float(values[-1]), abs=0)
                     for key, values in full.vectors.items() if key.startswith("v(")}
    assert state["b"] == pytest.approx(2.0, abs=1e-6) and state["a"] == pytest.approx(3.0)
    assert len(full.scale) == 201


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[:text.rindex("\n", 0, len(text) - 2)] + "\n", "is not followed by"),
    (lambda text: text.replace("No. Points: 201", "No. Points: 202"), "is not followed by"),
    (lambda text: text[:-30] + "garbage\n", "not followed by|not a number"),
    (lambda text: text.replace("Values:", "Binary:"), "not one plot of ASCII values"),
    (lambda text: text + text, "not one plot"),
])
def test_a_garbled_final_state_fails(tmp_path, damage, message):
    write_state(tmp_path, "divider")
    path = tmp_path / "divider_state.raw"
    path.write_text(damage(path.read_text()))
    with pytest.raises(bench.BenchError, match=message):
        bench.final_state(tmp_path, "divider")
    with pytest.raises(bench.BenchError, match="cannot be read"):
        bench.final_state(tmp_path, "none")
