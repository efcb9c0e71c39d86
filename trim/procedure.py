# =============================================================================
# procedure.py   production trim of Vref at 27 C and 3.3 V
# =============================================================================

import math
import numbers
import re
from dataclasses import dataclass

from .design import CODES, MID_CODE, STEP, TARGET


class TrimError(Exception):
    """A reading that cannot be used, or trim settings that make no sense."""


# Readings outside this window cannot come from a working part, whatever its
# code, and point at a contact or tester fault.
V_LOW = 0.6
V_HIGH = 1.8

READING = re.compile(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*V?\s*")


@dataclass(frozen=True)
class TrimResult:
    """Outcome of trim_part.

    readings holds every (code, volts) pair in the order read. error_pct is
    signed, 100*(vref/target - 1). wanted is the code the first reading
    asked for, before it was limited to the range.
    """

    code: int
    readings: tuple
    vref: float
    error_pct: float
    status: str
    wanted: int


def parse_reading(value, code=None):
    """A tester reading in volts, from a number or a text such as '1.2034 V'."""
    where = "reading" if code is None else f"reading at code {code}"
    if value is None:
        raise TrimError(f"{where} is missing")
    if isinstance(value, bool):
        raise TrimError(f"{where} is {value}, not a voltage")
    if isinstance(value, str):
        match = READING.fullmatch(value)
        if not match:
            raise TrimError(f"{where} '{value.strip()}' is not a voltage")
        volts = float(match.group(1))
    elif isinstance(value, numbers.Real):
        volts = float(value)
    else:
        raise TrimError(
            f"{where} of type {type(value).__name__} is not a voltage")
    if not math.isfinite(volts):
        raise TrimError(f"{where} is {volts}")
    if not V_LOW <= volts <= V_HIGH:
        raise TrimError(
            f"{where} {volts:g} V lies outside {V_LOW:g} to {V_HIGH:g} V, "
            "no working part reads there")
    return volts


def _round_half_away(x):
    return int(math.copysign(math.floor(abs(x) + 0.5), x))


def trim_part(read, step_pct=100 * STEP, target=TARGET, mid_code=MID_CODE, codes=CODES):
    """Trim one part and return a TrimResult.

    read(code) returns one reading of Vref with that code applied. The
    mid-code reading sets the code to try, since Vref rises by about
    step_pct of its mid-code value for each code. A reading at that code
    more than half a step from target is followed by one move of a code
    towards target and one more reading, and the closer of the last two
    readings is kept. The status is "out_of_range" when the wanted code
    lies outside 0..codes-1, or when the final reading is more than half a
    step off and the code that would reduce the error lies outside the
    range. Such a part ends at the nearest end code and is reported, not
    passed.
    """
    if not step_pct > 0:
        raise TrimError(f"step {step_pct} % must be positive")
    if not target > 0:
        raise TrimError(f"target {target} V must be positive")
    if codes < 2 or not 0 <= mid_code < codes:
        raise TrimError(f"mid code {mid_code} is not inside 0..{codes - 1}")

    step = step_pct / 100.0
    half_step = 0.5 * step * target
    readings = []

    def take(code):
        volts = parse_reading(read(code), code)
        readings.append((code, volts))
        return volts

    # first reading at mid code
    # The step is a share of the mid-code reading, so the codes to move are
    # (target/V16 - 1)/step; the first-order form -(V16/target - 1)/step
    # misses the nearest code by one near either end of the range.
    wanted = mid_code + _round_half_away((target / take(mid_code) - 1.0) / step)
    code = min(max(wanted, 0), codes - 1)
    volts = take(code)

    # one move when the step is not what was assumed
    if abs(volts - target) > half_step:
        neighbour = code + (1 if volts < target else -1)
        if 0 <= neighbour < codes:
            moved = take(neighbour)
            if abs(moved - target) <= abs(volts - target):
                code, volts = neighbour, moved

    status = "trimmed"
    if not 0 <= wanted < codes:
        status = "out_of_range"
    elif abs(volts - target) > half_step:
        needed = code + (1 if volts < target else -1)
        if not 0 <= needed < codes:
            status = "out_of_range"

    return TrimResult(code=code, readings=tuple(readings), vref=volts,
                      error_pct=100.0 * (volts / target - 1.0),
                      status=status, wanted=wanted)
