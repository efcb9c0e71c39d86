# =============================================================================
# test_lot.py   lot report against small known runs
# =============================================================================

import pytest

from trim import lot
from trim.summary import Part, SummaryError, parse_part

RUN = dict(command="signoff sim signoff/pentatrim.toml trim --corner tt --samples 3",
           commit="abc1234", date="2026-01-01", corner="tt", samples=3, core="extracted")

OUTPUT = """vref_untrimmed_v = {untrimmed}
code = {code}
vref_confirm_v = {confirm}
readings = 2
retries = 0
out_of_range = 0
vref_error_pct = {error}
tc_ppm = {tc}
"""


def part(sample, untrimmed_v=1.2, code=16, confirm_v=1.2, error_pct=0.05, tc_ppm=20.0, out_of_range=False):
    return Part(sample=sample, untrimmed_v=untrimmed_v, code=code, out_of_range=out_of_range,
                error_pct=error_pct, tc_ppm=tc_ppm, confirm_v=confirm_v)


def write_run(root, logs):
    for sample, text in logs.items():
        folder = root / "spec" / "trim" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return root


# -----------------------------------------------------------------------------
# Step of a part
# -----------------------------------------------------------------------------

def test_step_from_the_two_readings_in_either_direction():
    # 1.2 V at code 16, 0.2% of it per code
    below = part(1, untrimmed_v=1.2, code=14, confirm_v=1.2 * (1 - 2 * 0.002))
    above = part(2, untrimmed_v=1.2, code=19, confirm_v=1.2 * (1 + 3 * 0.002))
    assert below.step_pct == pytest.approx(0.2)
    assert above.step_pct == pytest.approx(0.2)
    assert part(3, code=16).step_pct is None
    assert part(4, code=14, confirm_v=None).step_pct is None


def test_bench_output_carries_the_confirming_reading():
    read = parse_part(1, OUTPUT.format(untrimmed=1.205303, code=14, confirm=1.200586, error=0.0489, tc=9.8))
    assert read.confirm_v == pytest.approx(1.200586)
    assert read.step_pct == pytest.approx(0.19568, abs=1e-4)


def test_garbled_confirming_reading_fails():
    with pytest.raises(SummaryError, match="not a number"):
        parse_part(1, OUTPUT.format(untrimmed=1.2, code=14, confirm="1.19x", error=0.05, tc=9.0))


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def lot_parts():
    return [part(1, untrimmed_v=1.1723, code=28, confirm_v=1.1723 * (1 + 12 * 0.0021), tc_ppm=90.8,
                 error_pct=0.02),
            part(2, untrimmed_v=1.2050, code=14, confirm_v=1.2050 * (1 - 2 * 0.0019), tc_ppm=12.0,
                 error_pct=0.31),
            part(3, untrimmed_v=1.2010, code=16, confirm_v=1.2010, tc_ppm=30.0, error_pct=0.04)]


@pytest.mark.parametrize("order", [1, -1])
def test_report_gives_spreads_codes_and_misses_in_either_order(order):
    text = lot.report(lot_parts()[::order], [], 0.3, 80, **RUN)
    assert "Untrimmed Vref at code 16" in text and "1.19277" in text
    assert "1.17230    1.20500" in text
    # steps of 0.21% and 0.19%: mean 0.2000, sigma 0.0141
    assert "0.2000     0.0141     0.1900     0.2100" in text
    assert "worst sample 1" in text and "worst sample 2" in text
    assert "- sample 1: untrimmed -27.70 mV, code 28" in text
    assert "- sample 2: untrimmed +5.00 mV, code 14, trimmed error 0.3100%" in text
    assert "sample 3:" not in text
    assert "     14      1\n     16      1\n     28      1" in text
    assert "at commit abc1234" in text and "on the extracted" in text


def test_failed_run_is_listed_as_a_miss():
    text = lot.report(lot_parts(), [(7, "ngspice run read1_code16 failed")], 0.3, 80, **RUN)
    assert "- sample 7: no figures (ngspice run read1_code16 failed)" in text


def test_clean_lot_says_so():
    parts = [part(1, untrimmed_v=1.2050, code=14, confirm_v=1.2002), part(2, untrimmed_v=1.1950, code=18,
                                                                         confirm_v=1.1998)]
    assert "No part is outside the limits" in lot.report(parts, [], 0.3, 80, **RUN)


def test_report_is_valid_restructuredtext():
    import docutils.core

    text = lot.report(lot_parts(), [(7, "failed")], 0.3, 80, **RUN)
    docutils.core.publish_doctree(text, settings_overrides={"halt_level": 2, "report_level": 2})


def test_part_without_its_confirming_reading_fails():
    parts = lot_parts()[:2] + [part(3, code=15, confirm_v=None)]
    with pytest.raises(SummaryError, match="no vref_confirm_v in the output of sample 3"):
        lot.report(parts, [], 0.3, 80, **RUN)


def test_a_lot_with_no_figures_fails():
    with pytest.raises(SummaryError, match="no part"):
        lot.report([], [(1, "failed")], 0.3, 80, **RUN)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_main_reads_a_run(tmp_path, capsys):
    write_run(tmp_path, {1: OUTPUT.format(untrimmed=1.205303, code=14, confirm=1.200586, error=0.0489, tc=9.8),
                         2: OUTPUT.format(untrimmed=1.19, code=20, confirm=1.1992, error=0.07, tc=20.1),
                         3: "trim bench: ngspice run read1_code16 failed\n"})
    lot.main([str(tmp_path), "--samples", "3", "--command", "make lot", "--commit", "abc1234",
              "--date", "2026-01-01", "--core", "extracted"])
    text = capsys.readouterr().out
    assert "- sample 3: no figures (ngspice run read1_code16 failed)" in text


@pytest.mark.parametrize("logs, samples, message", [
    ({}, 1, "does not exist"),
    ({1: "vref_untrimmed_v = 1.19\ncode = 16\n"}, 1, "no out_of_range"),
    ({1: OUTPUT.format(untrimmed=1.2, code=15, confirm=1.198, error=0.05, tc=9.0)}, 2, "not 2"),
])
def test_main_fails_on_a_missing_or_garbled_run(tmp_path, logs, samples, message):
    write_run(tmp_path, logs)
    with pytest.raises(SystemExit) as stop:
        lot.main([str(tmp_path), "--samples", str(samples), "--command", "make lot", "--commit", "abc1234",
                  "--date", "2026-01-01", "--core", "extracted"])
    assert message in str(stop.value.code)
