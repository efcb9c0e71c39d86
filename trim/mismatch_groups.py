# =============================================================================
# mismatch_groups.py   cells with the kit's mismatch on one group alone
# =============================================================================
"""Write copies of the cells and of the configuration for each group.

Every kit device outside the group gets mm_ok=0, which zeroes its mismatch
draw in the IHP models. Note that a device with mm_ok=0 draws no random
number, so the draws of every device after it in the netlist move. Only the
spread over samples can be compared between groups, never single samples.
The MIM capacitors cannot take mm_ok (it is a local .param of cap_cmim) and
keep their mismatch, which does not reach a DC reading.
"""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/pentatrim.toml")
BUILD = Path("build/mismatch")

GROUPS = {
    "npn":       ("core_q1", "core_q2"),
    "error_amp": ("error_amp",),
    "core_mos":  ("bandgap_core",),
    "r2_r3":     ("core_r2", "core_r3"),
    "r1":        ("core_r1",),
}
DEVICES = ("sg13_hv_pmos", "sg13_hv_nmos", "npn13g2", "rppd")


class GroupError(Exception):
    """A group, cell or configuration that cannot be written."""


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

def is_device(words):
    return bool(words) and words[0][0] in "xX" and any(word.lower() in DEVICES for word in words[1:])


def switch_off(text, kept):
    """Netlist text with mm_ok=0 on every kit device outside the subcircuits kept.

    Returns the text and the counts of device lines kept and switched off.
    """
    subckt, lines, counts = None, [], {"kept": 0, "off": 0}
    for line in text.splitlines():
        body, dollar, comment = line.partition("$")
        words = body.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1]
        elif words and words[0].lower() == ".ends":
            subckt = None
        elif words and words[0].startswith("+"):
            raise GroupError(f"continuation line '{line.strip()}' is not handled")
        elif is_device(words):
            if any(word.lower().startswith("mm_ok=") for word in words):
                raise GroupError(f"device line '{line.strip()}' already sets mm_ok")
            if subckt in kept:
                counts["kept"] += 1
            else:
                counts["off"] += 1
                line = body.rstrip() + " mm_ok=0" + (f"  ${comment}" if dollar else "")
        lines.append(line)
    return "\n".join(lines) + "\n", counts


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def named_schematics(config):
    """The schematic paths as the configuration writes them, {cell} patterns included."""
    library = config.get("library", {})
    paths = [library["schematic"]] if "schematic" in library else []
    for cell in config.get("cell", []):
        named = cell.get("schematic", [])
        paths += [named] if isinstance(named, str) else list(named)
    return paths


def schematic_files(config):
    """Every schematic file of the configuration's cells."""
    library = config.get("library", {})
    pattern = library.get("schematic")
    files = {cell: [pattern.format(cell=cell)] if pattern else [] for cell in library.get("cells", [])}
    for cell in config.get("cell", []):
        named = cell.get("schematic", [])
        files[cell["name"]] = [named] if isinstance(named, str) else list(named)
    paths = sorted({path for names in files.values() for path in names})
    if not paths:
        raise GroupError("the configuration names no schematic")
    if any(not path.startswith("cells/") for path in paths):
        raise GroupError(f"schematics outside cells/: {paths}")
    return paths


def moved_config(text, folder):
    """Configuration text whose schematics are read from folder/cells."""
    moved = text.replace('"cells/', f'"{folder.as_posix()}/cells/')
    try:
        paths = named_schematics(tomllib.loads(moved))
    except tomllib.TOMLDecodeError as error:
        raise GroupError(f"configuration does not parse: {error}") from None
    stray = [path for path in paths if not path.startswith(f"{folder.as_posix()}/cells/")]
    if not paths or stray:
        raise GroupError(f"schematics left in place: {stray or 'none named'}")
    return moved


# -----------------------------------------------------------------------------
# Writing
# -----------------------------------------------------------------------------

def write_group(group, root=ROOT, build=BUILD, config=CONFIG):
    if group not in GROUPS:
        raise GroupError(f"no group {group}; the groups are {', '.join(GROUPS)}")
    text = (root / config).read_text()
    folder = build / group

    totals = {"kept": 0, "off": 0}
    for path in schematic_files(tomllib.loads(text)):
        netlist, counts = switch_off((root / path).read_text(), GROUPS[group])
        target = root / folder / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(netlist)
        for key in totals:
            totals[key] += counts[key]
    if not totals["kept"]:
        raise GroupError(f"group {group} keeps no device")

    written = folder / config.name
    (root / written).write_text(moved_config(text, folder))
    return written, totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.mismatch_groups")
    parser.add_argument("groups", nargs="*", default=list(GROUPS), help=", ".join(GROUPS))
    args = parser.parse_args(argv)
    try:
        for group in args.groups:
            written, totals = write_group(group)
            print(f"{group:<10} {totals['kept']:4d} device lines kept, {totals['off']:4d} off   {written}")
    except (GroupError, OSError) as error:
        sys.exit(f"mismatch groups: {error}")


if __name__ == "__main__":
    main()
