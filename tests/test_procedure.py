# =============================================================================
# test_procedure.py   production trim against fake parts
# =============================================================================

import importlib.util
import inspect
import math
from pathlib import Path

import numpy as np
import pytest

from trim import TrimError, parse_reading, trim_part
from trim.design import STEP

STEP_PCT = 100 * STEP
HALF_STEP_V = 0.5 * STEP_PCT / 100 * 1.2


class FakePart:
    """Vref = 1.2*(1 + offset)*(1 + (code - 16)*step), with a read log."""

    def __init__(self, offset_pct, step_pct=STEP_PCT):
        self.offset = offset_pct / 100
        self.step = step_pct / 100
        self.codes_read = []

    def vref(self, code):
        return 1.2 * (1 + self.offset) * (1 + (code - 16) * self.step)

    def ideal_code(self):
        return min(range(32), key=lambda code: abs(self.vref(code) - 1.2))

    def __call__(self, code):
        self.codes_read.append(code)
        return self.vref(code)


# -----------------------------------------------------------------------------
# Parts inside the trim range
# -----------------------------------------------------------------------------

def test_known_offset_ends_at_the_right_code():
    part = FakePart(1.0)
    result = trim_part(part)
    assert result.code == 11 == part.ideal_code()
    assert result.status == "trimmed"
    assert [code for code, _ in result.readings] == [16, 11]
    assert result.readings[0][1] == pytest.approx(1.212)
    assert result.vref == pytest.approx(part.vref(11))
    assert result.error_pct == pytest.approx(100 * (part.vref(11) / 1.2 - 1))
    assert abs(result.vref - 1.2) <= HALF_STEP_V
    assert result.wanted == 11


@pytest.mark.parametrize("offset_pct", np.linspace(-2.8, 3.1, 41))
def test_offsets_across_the_range_end_at_the_ideal_code(offset_pct):
    part = FakePart(offset_pct)
    result = trim_part(part)
    assert result.status == "trimmed"
    assert result.code == part.ideal_code()
    assert abs(result.vref - 1.2) <= HALF_STEP_V
    assert len(result.readings) in (2, 3)


@pytest.mark.parametrize("offset_pct", np.linspace(-2.8, 3.1, 41))
def test_offsets_across_the_range_end_within_half_a_step(offset_pct):
    result = trim_part(FakePart(offset_pct))
    assert result.status == "trimmed"
    assert abs(result.vref - 1.2) <= HALF_STEP_V


def test_part_that_needs_code_0():
    part = FakePart(3.2)
    result = trim_part(part)
    assert part.ideal_code() == 0
    assert (result.code, result.status) == (0, "trimmed")
    assert part.codes_read == [16, 0]


def test_part_that_needs_code_31():
    part = FakePart(-2.9)
    result = trim_part(part)
    assert part.ideal_code() == 31
    assert (result.code, result.status) == (31, "trimmed")
    assert part.codes_read == [16, 31]


@pytest.mark.parametrize("step_factor, offset_pct, codes", [
    (1.2, 1.0, [16, 11, 12]),
    (0.8, 1.0, [16, 11, 10]),
    (1.2, -1.0, [16, 21, 20]),
])
def test_step_off_by_20_percent_moves_one_code(step_factor, offset_pct,
                                               codes):
    part = FakePart(offset_pct, STEP_PCT * step_factor)
    result = trim_part(part)
    assert part.codes_read == codes
    assert [code for code, _ in result.readings] == codes
    assert result.code == codes[-1] == part.ideal_code()
    assert result.status == "trimmed"
    assert abs(result.vref - 1.2) <= HALF_STEP_V


# -----------------------------------------------------------------------------
# Parts outside the trim range
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("offset_pct, end", [(5.0, 0), (-5.0, 31)])
def test_part_outside_the_range_is_reported(offset_pct, end):
    part = FakePart(offset_pct)
    result = trim_part(part)
    assert result.status == "out_of_range"
    assert result.code == end
    assert not 0 <= result.wanted <= 31
    assert part.codes_read == [16, end]
    assert abs(result.vref - 1.2) > HALF_STEP_V


def test_clamped_code_is_reported_even_when_it_reads_well():
    # the real step is 5% larger than assumed, so the first reading asks for
    # code -1, yet code 0 lands within half a step
    part = FakePart(3.36, STEP_PCT * 1.05)
    result = trim_part(part)
    assert result.wanted == -1
    assert (result.code, result.status) == (0, "out_of_range")
    assert abs(result.vref - 1.2) <= HALF_STEP_V


def test_end_of_range_still_off_is_reported():
    # the wanted code 0 is inside the range, but a small real step leaves
    # the part high at code 0
    part = FakePart(3.1, STEP_PCT * 0.8)
    result = trim_part(part)
    assert result.wanted == 1
    assert (result.code, result.status) == (0, "out_of_range")
    assert part.codes_read == [16, 1, 0]


# -----------------------------------------------------------------------------
# Garbled readings
# -----------------------------------------------------------------------------

def garbled_at(read_number, value, offset_pct=1.0):
    part = FakePart(offset_pct)
    count = []

    def read(code):
        count.append(code)
        return value if len(count) == read_number else part.vref(code)
    return read


@pytest.mark.parametrize("value, match", [
    ("abc", "'abc' is not a voltage"),
    (float("nan"), "is nan"),
    (float("inf"), "is inf"),
    (12.0, "12 V lies outside 0.6 to 1.8 V"),
    (None, "is missing"),
    ("1.2 mV", "not a voltage"),
    ("nan", "not a voltage"),
    (True, "not a voltage"),
    ([1.2], "not a voltage"),
])
def test_garbled_first_reading(value, match):
    with pytest.raises(TrimError, match="reading at code 16"):
        trim_part(garbled_at(1, value))
    with pytest.raises(TrimError, match=match):
        trim_part(garbled_at(1, value))


@pytest.mark.parametrize("value", [None, "abc", float("nan"), 12.0, 0.0])
def test_garbled_second_reading(value):
    with pytest.raises(TrimError, match="reading at code 11"):
        trim_part(garbled_at(2, value))


def test_garbled_third_reading():
    part = FakePart(1.0, STEP_PCT * 1.2)

    def read(code):
        return None if len(part.codes_read) == 2 else part(code)
    with pytest.raises(TrimError, match="reading at code 12 is missing"):
        trim_part(read)


def test_readings_as_tester_text():
    part = FakePart(1.0)
    result = trim_part(lambda code: f" {part.vref(code):.6f} V\n")
    assert result.code == 11
    assert result.readings[0][1] == pytest.approx(1.212)
    assert parse_reading("1.2034V") == pytest.approx(1.2034)
    assert parse_reading("1.2034") == pytest.approx(1.2034)
    assert parse_reading("12.034e-1 V") == pytest.approx(1.2034)
    assert parse_reading(np.float64(1.1)) == pytest.approx(1.1)
    for text in ("1.2.3", "1.2 V V", "V", "1,2", "1.2 volts", "0x1"):
        with pytest.raises(TrimError):
            parse_reading(text)


def test_physical_window_edges():
    assert parse_reading(0.6) == 0.6
    assert parse_reading(1.8) == 1.8
    with pytest.raises(TrimError):
        parse_reading(math.nextafter(0.6, 0))
    with pytest.raises(TrimError):
        parse_reading("-1.2")


def test_bad_settings():
    with pytest.raises(TrimError, match="step"):
        trim_part(FakePart(0.0), step_pct=0)
    with pytest.raises(TrimError, match="mid code"):
        trim_part(FakePart(0.0), mid_code=32)


# -----------------------------------------------------------------------------
# One step for the taps and the procedure
# -----------------------------------------------------------------------------

def test_procedure_and_tap_generator_share_the_step():
    assert STEP_PCT == pytest.approx(0.1965)
    assert inspect.signature(trim_part).parameters["step_pct"].default == 100 * STEP
    path = Path(__file__).resolve().parent.parent / "cells" / "trim_network.py"
    spec = importlib.util.spec_from_file_location("trim_network", path)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert generator.STEP is STEP
