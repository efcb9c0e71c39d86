# =============================================================================
# test_mismatch_groups.py   mismatch switched off outside one group
# =============================================================================

import tomllib
from pathlib import Path

import pytest

from conftest import ROOT
from trim import mismatch_groups
from trim.mismatch_groups import GroupError

NETLIST = """.subckt core vdd vss x
XQ1   x  vss        unit
XM1   d1 gate vdd vdd  sg13_hv_pmos w=28u l=20u ng=2
XCB   vdd  vcas      cap_cmim w=20u l=20u
.ends core
.subckt unit x vss
XQ1 x x vss vss npn13G2 selft=0
XR1 x n1 vss rppd w=1u l=19.4u  $ one unit
.ends unit
"""

CONFIG = """[library]
cells     = ["core"]
schematic = "cells/{cell}.spice"
"""


def small_project(root, netlist=NETLIST, config=CONFIG):
    (root / "cells").mkdir()
    (root / "cells" / "core.spice").write_text(netlist)
    (root / "signoff").mkdir()
    (root / "signoff" / "pentatrim.toml").write_text(config)
    return root


def test_devices_outside_the_group_are_switched_off():
    text, counts = mismatch_groups.switch_off(NETLIST, ("unit",))
    lines = text.splitlines()
    assert counts == {"kept": 2, "off": 1}
    assert lines[1] == "XQ1   x  vss        unit"
    assert lines[2].endswith("ng=2 mm_ok=0")
    assert lines[3] == "XCB   vdd  vcas      cap_cmim w=20u l=20u"
    assert lines[6:8] == NETLIST.splitlines()[6:8]


def test_a_comment_stays_after_the_switch():
    text, counts = mismatch_groups.switch_off(NETLIST, ("core",))
    assert counts == {"kept": 1, "off": 2}
    assert "XR1 x n1 vss rppd w=1u l=19.4u mm_ok=0  $ one unit" in text.splitlines()


@pytest.mark.parametrize("line, message", [
    ("XM2 a b c d sg13_hv_nmos w=1u l=1u mm_ok=1", "already sets mm_ok"),
    ("+ w=2u", "continuation"),
])
def test_lines_that_cannot_be_switched_fail(line, message):
    with pytest.raises(GroupError, match=message):
        mismatch_groups.switch_off(NETLIST.replace(".ends unit", line + "\n.ends unit"), ())


def test_every_schematic_of_the_project_config_is_moved():
    text = (ROOT / "signoff" / "pentatrim.toml").read_text()
    moved = mismatch_groups.moved_config(text, Path("build/mismatch/npn"))
    config = tomllib.loads(moved)
    assert config["library"]["schematic"] == "build/mismatch/npn/cells/{cell}.spice"
    assert config["cell"][0]["schematic"] == ["build/mismatch/npn/cells/bandgap_core.spice",
                                              "build/mismatch/npn/cells/bandgap_core_units.spice"]


def test_a_schematic_outside_cells_fails(tmp_path):
    small_project(tmp_path, config=CONFIG.replace('"cells/', '"other/'))
    with pytest.raises(GroupError, match="outside cells/"):
        mismatch_groups.write_group("npn", root=tmp_path)


def test_a_group_without_devices_or_name_fails(tmp_path):
    small_project(tmp_path)
    with pytest.raises(GroupError, match="keeps no device"):
        mismatch_groups.write_group("npn", root=tmp_path)
    with pytest.raises(GroupError, match="no group"):
        mismatch_groups.write_group("q3", root=tmp_path)


# Kit device lines over every cell; the start-up holds 62 of them and the trim
# network 176.
DEVICE_LINES = 634


@pytest.mark.parametrize("group, kept", [
    ("npn", 216), ("error_amp", 31), ("core_mos", 12), ("r2_r3", 66), ("r1", 53),
])
def test_the_project_groups_keep_their_devices(tmp_path, group, kept):
    for path in ["signoff/pentatrim.toml", *sorted(p.relative_to(ROOT).as_posix()
                                                   for p in (ROOT / "cells").glob("*.spice"))]:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text((ROOT / path).read_text())
    written, totals = mismatch_groups.write_group(group, root=tmp_path)
    assert written == Path(f"build/mismatch/{group}/pentatrim.toml")
    assert totals == {"kept": kept, "off": DEVICE_LINES - kept}
    assert (tmp_path / written).is_file()
