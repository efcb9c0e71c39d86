# =============================================================================
# test_startup_replica.py   start-up leg replica against the mirror legs
# =============================================================================

import re

import pytest

from conftest import ROOT

LEGS = r"XM[1-4]"
REPLICA = r"XMRL\d+"


def devices(text, pattern):
    """{instance: (model, w, l, ng)} of the lines whose instance name matches."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not re.fullmatch(pattern, words[0], re.IGNORECASE):
            continue
        sizes = {key.lower(): value for key, value in re.findall(
            r"\b(w|l|ng)\s*=\s*(\S+)", line, re.IGNORECASE)}
        found[words[0].upper()] = (words[5].lower(), sizes.get("w"),
                                   sizes.get("l"), sizes.get("ng", "1"))
    return found


CORE = (ROOT / "cells/bandgap_core.spice").read_text()
START = (ROOT / "cells/startup.spice").read_text()


def test_the_replica_copies_every_mirror_leg_exactly():
    legs = devices(CORE, LEGS)
    replica = devices(START, REPLICA)
    assert sorted(legs) == ["XM1", "XM2", "XM3", "XM4"]
    assert len(set(legs.values())) == 1, "the mirror legs differ"
    assert len(replica) == 4
    assert set(replica.values()) == set(legs.values())


@pytest.mark.parametrize("old, new", [(r"l=20u", "l=30u"),
                                      (r"ng=2", "ng=1")])
def test_a_resized_leg_shows_as_a_mismatch(old, new):
    resized = re.sub(r"(?m)^(XM[1-4] .*)" + old, r"\g<1>" + new, CORE)
    assert resized != CORE
    assert set(devices(resized, LEGS).values()) != set(
        devices(START, REPLICA).values())
