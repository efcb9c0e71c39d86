# =============================================================================
# test_layout.py   arrangements and output of the core layout script
# =============================================================================

import importlib.util
import shutil
import subprocess
import sys

import klayout.db as klayout_db
import pytest

from conftest import ROOT


@pytest.fixture(scope="module")
def core():
    spec = importlib.util.spec_from_file_location("bandgap_core_layout", ROOT / "layout" / "bandgap_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# -----------------------------------------------------------------------------
# Arrangements
# -----------------------------------------------------------------------------

def test_q1_spread_one_a_block(core):
    sites = core.q1_sites()
    assert len(sites) == 24
    blocks = {(column // 3, row // 3) for column, row in sites}
    assert len(blocks) == 24
    assert sum(column for column, _ in sites) / 24 == pytest.approx(5.5)
    assert sum(row for _, row in sites) / 24 == pytest.approx(8.5)


def test_q1_count_that_cannot_be_centred_fails(core, monkeypatch):
    monkeypatch.setattr(core, "Q1_UNITS", 25)
    with pytest.raises(AssertionError):
        core.q1_sites()


def test_mirror_pattern_is_symmetric_with_end_dummies(core):
    pattern = core.mirror_pattern()
    assert pattern[0] == pattern[-1] == "dummy"
    assert pattern == pattern[::-1]
    assert pattern[len(pattern) // 2] == "E"
    assert [pattern.count(leg) for leg in "ABCD"] == [core.MIRROR_FINGERS] * 4
    assert pattern[1:9] == ["A", "B", "C", "D", "D", "C", "B", "A"]


def test_resistor_rows_hold_every_unit_in_common_centroid(core):
    rows = core.resistor_rows()
    assert all(row[0] == row[-1] == "dummy" for row in rows)
    columns = len(rows[0]) - 2
    counts = {"R1a": core.R1A_UNITS, "R1b": core.R1B_UNITS, "R2": core.R2_UNITS, "R3": core.R3_UNITS}
    assert columns == (sum(counts.values()) + 1) // 2
    middle = (columns - 1) / 2
    for name, count in counts.items():
        places = [(column, row) for row in (0, 1) for column in range(columns) if rows[row][column + 1] == name]
        assert len(places) == count
        assert sum(column for column, _ in places) / count == pytest.approx(middle, abs=1.0 / count)
        assert sum(row for _, row in places) / count == pytest.approx(0.5, abs=1.0 / count)
    r2 = [column for row in (0, 1) for column in range(columns) if rows[row][column + 1] == "R2"]
    assert max(abs(column - middle) for column in r2) <= counts["R2"] / 2 + 1
    odd = sum(count % 2 for count in counts.values())
    unpaired = [column for column in range(columns) if rows[0][column + 1] != rows[1][columns - column]]
    assert len(unpaired) <= (odd + 1) // 2
    assert all(abs(column - middle) <= (odd + 1) // 2 for column in unpaired)


def test_resistor_rows_take_four_odd_counts_and_refuse_a_negative_one(core, monkeypatch):
    monkeypatch.setattr(core, "R1A_UNITS", 47)
    monkeypatch.setattr(core, "R1B_UNITS", 49)
    rows = core.resistor_rows()
    assert sum(row.count("R1a") for row in rows) == 47
    monkeypatch.setattr(core, "R2_UNITS", -1)
    with pytest.raises(Exception):
        core.resistor_rows()


# -----------------------------------------------------------------------------
# Drawn layout
# -----------------------------------------------------------------------------

def test_layout_places_every_device(core, tmp_path, monkeypatch):
    target = tmp_path / "bandgap_core.gds"
    monkeypatch.setattr(core, "OUTPUT", target)
    core.main()
    layout = klayout_db.Layout()
    layout.read(str(target))
    top = layout.top_cell()
    assert top.name == "bandgap_core"
    instances = {}
    for instance in top.each_inst():
        name = instance.cell.name.split("$")[0]
        instances[name] = instances.get(name, 0) + 1
    units = core.R1A_UNITS + core.R1B_UNITS + core.R2_UNITS + core.R3_UNITS
    fingers = 4 * core.MIRROR_FINGERS
    assert instances["npn13G2"] == 14 * 20
    assert instances["rppd"] == 2 * ((units + 1) // 2 + 2)
    assert instances["pmosHV"] == (fingers + core.COPY_FINGERS + 2) + (fingers + 2) + 1
    assert instances["nmosHV"] == 2
    assert instances["cmim"] == 1
    labels = set()
    for number in (8, 10, 30, 50):
        iterator = top.begin_shapes_rec(layout.layer(number, 2))
        while not iterator.at_end():
            if iterator.shape().is_text():
                labels.add(iterator.shape().text_string)
            iterator.next()
    assert labels == {"vdd", "vss", "gate", "x", "y", "z", "vbg", "ibias"}


def test_drawn_core_meets_the_project_rules(core, tmp_path, monkeypatch):
    # stands in for the rows tie_distance and wide_line_spacing of
    # signoff/core.toml, which signoff does not judge (signoff/pending)
    target = tmp_path / "bandgap_core.gds"
    monkeypatch.setattr(core, "OUTPUT", target)
    core.main()
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(target),
                           "--cell", "bandgap_core"], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert 0 < float(figures["lu_b_um"]) <= 20
    assert int(figures["spacing_violations"]) == 0


def test_picture_of_a_missing_layout_fails(tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    result = subprocess.run(
        ["klayout", "-zz", "-r", str(ROOT / "layout" / "plot_layout.py"),
         "-rd", f"gds={tmp_path / 'none.gds'}", "-rd", f"png={tmp_path / 'none.png'}"],
        capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert not (tmp_path / "none.png").exists()
