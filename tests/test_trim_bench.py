# =============================================================================
# test_trim_bench.py   trim bench helpers against small known cases
# =============================================================================

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from trim import bench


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
