# =============================================================================
# test_summary.py   trim summary against small known runs
# =============================================================================

import math

import pytest

from trim import summary
from trim.summary import Part, SummaryError

BENCH_OUTPUT = """vref_untrimmed_v = 1.1723
code = 28
readings = 2
out_of_range = 0
vref_error_pct = 0.0412
tc_ppm = 90.8
"""


def part(sample, tc_ppm=20.0, error_pct=0.05, untrimmed_v=1.2, code=16, out_of_range=False):
    return Part(sample=sample, untrimmed_v=untrimmed_v, code=code, out_of_range=out_of_range,
                error_pct=error_pct, tc_ppm=tc_ppm)


def write_run(root, logs, corner="tt"):
    for sample, text in logs.items():
        folder = root / "spec" / "trim" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)
    return root


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def test_bench_output_gives_the_part():
    read = summary.parse_part(283, BENCH_OUTPUT)
    assert read == Part(sample=283, untrimmed_v=1.1723, code=28, out_of_range=False,
                        error_pct=0.0412, tc_ppm=90.8)
    assert read.untrimmed_mv == pytest.approx(-27.7)


@pytest.mark.parametrize("text, message", [
    (BENCH_OUTPUT.replace("tc_ppm = 90.8\n", ""), "no tc_ppm"),
    (BENCH_OUTPUT.replace("90.8", "9O.8"), "not a number"),
    (BENCH_OUTPUT.replace("90.8", "nan"), "is nan"),
    (BENCH_OUTPUT.replace("code = 28", "code = 28.5"), "whole number"),
    (BENCH_OUTPUT.replace("out_of_range = 0", "out_of_range = 2"), "whole number"),
    ("trim bench: ngspice run read1_code16 failed\n", "no vref_untrimmed_v"),
])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(SummaryError, match=message):
        summary.parse_part(1, text)


def test_a_run_is_read_in_sample_order_and_other_corners_are_left_out(tmp_path):
    write_run(tmp_path, {10: BENCH_OUTPUT, 2: BENCH_OUTPUT.replace("90.8", "12.5")})
    write_run(tmp_path, {1: "garbled"}, corner="slow_cold")
    parts = summary.read_run(tmp_path)
    assert [(read.sample, read.tc_ppm) for read in parts] == [(2, 12.5), (10, 90.8)]


def test_a_sample_without_its_log_fails(tmp_path):
    write_run(tmp_path, {1: BENCH_OUTPUT, 2: None})
    with pytest.raises(SummaryError, match="command.log does not exist"):
        summary.read_run(tmp_path)


def test_a_run_short_of_its_samples_fails(tmp_path):
    write_run(tmp_path, {1: BENCH_OUTPUT, 2: BENCH_OUTPUT, 4: BENCH_OUTPUT})
    assert len(summary.read_run(tmp_path)) == 3
    with pytest.raises(SummaryError, match=r"not 4 \(absent \[3\]"):
        summary.read_run(tmp_path, samples=4)
    with pytest.raises(SummaryError, match=r"not 2 .*extra \[4\]"):
        summary.read_run(tmp_path, samples=2)


STOPPED = "trim bench: ngspice run read1_code16 failed (Timestep too small); see read1_code16.log\n"


def test_main_fails_on_a_garbled_run(tmp_path, capsys):
    write_run(tmp_path, {1: BENCH_OUTPUT, 2: "vref_untrimmed_v = 1.19\ncode = 16\n"})
    for extra in ([], ["--with-failed"]):
        with pytest.raises(SystemExit) as stop:
            summary.main([str(tmp_path), *extra])
        assert "no out_of_range, vref_error_pct, tc_ppm" in str(stop.value.code)


def test_failed_runs_are_kept_apart_and_counted(tmp_path):
    write_run(tmp_path, {1: BENCH_OUTPUT, 2: STOPPED, 3: BENCH_OUTPUT})
    parts, failed = summary.read_samples(tmp_path, samples=3)
    assert [read.sample for read in parts] == [1, 3]
    assert failed == [(2, "ngspice run read1_code16 failed (Timestep too small); see read1_code16.log")]
    with pytest.raises(SummaryError, match="1 run\\(s\\) gave no figures, the first sample 2"):
        summary.read_run(tmp_path)
    with pytest.raises(SummaryError, match="not 4"):
        summary.read_samples(tmp_path, samples=4)


def test_main_stops_on_a_failed_run_unless_asked(tmp_path, capsys):
    write_run(tmp_path, {1: BENCH_OUTPUT, 2: BENCH_OUTPUT.replace("90.8", "12.5"), 3: STOPPED})
    with pytest.raises(SystemExit) as stop:
        summary.main([str(tmp_path)])
    assert "first sample 3" in str(stop.value.code)
    assert capsys.readouterr().out == ""

    with pytest.raises(SystemExit) as stop:
        summary.main([str(tmp_path), "--samples", "3", "--with-failed"])
    assert str(stop.value.code) == "trim summary: 1 of 3 runs gave no figures"
    text = capsys.readouterr().out
    assert "parts                     2" in text
    assert "runs without figures      1\n  sample 3: ngspice run read1_code16 failed" in text


def test_main_prints_a_whole_run(tmp_path, capsys):
    write_run(tmp_path, {1: BENCH_OUTPUT, 2: BENCH_OUTPUT.replace("90.8", "12.5")})
    summary.main([str(tmp_path), "--samples", "2"])
    text = capsys.readouterr().out
    assert "parts                     2" in text
    assert "least 12.50  worst 90.80 (sample 1)" in text
    assert "sample 1: untrimmed -27.70 mV, code 28" in text


def test_a_folder_without_parts_fails(tmp_path):
    with pytest.raises(SummaryError, match="does not exist"):
        summary.read_run(tmp_path)
    write_run(tmp_path, {1: BENCH_OUTPUT}, corner="fast_hot")
    with pytest.raises(SummaryError, match="no sample of corner tt"):
        summary.read_run(tmp_path)


def test_limits_are_those_of_the_locked_rows(tmp_path):
    assert summary.read_limits() == (0.3, 80)
    broken = tmp_path / "limits.toml"
    broken.write_text('[[spec]]\nname = "vref_trimmed"\nmax = 0.3\n')
    with pytest.raises(SummaryError, match="tc_trimmed"):
        summary.read_limits(broken)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_spread_of_known_values():
    found = summary.spread([4.0, 1.0, 3.0, 2.0])
    assert found.mean == pytest.approx(2.5)
    assert found.sigma == pytest.approx(math.sqrt(5 / 3))
    assert (found.least, found.greatest) == (1.0, 4.0)
    with pytest.raises(SummaryError):
        summary.spread([1.0])


def test_misses_take_either_limit_and_the_code_range():
    parts = [part(1), part(2, tc_ppm=80.5), part(3, error_pct=0.31), part(4, tc_ppm=79.9),
             part(5, code=31, out_of_range=True), part(6, error_pct=0.299)]
    assert [read.sample for read in summary.misses(parts, 0.3, 80)] == [2, 3, 5]


def test_report_lists_a_part_out_of_range():
    parts = [part(1), part(2, untrimmed_v=1.268, code=0, out_of_range=True)]
    text = summary.report(parts, 0.3, 80)
    assert "out of range              1" in text
    assert "sample 2: untrimmed +68.00 mV, code 0, error 0.0500 %, TC 20.00 ppm/C, out of range" in text


@pytest.mark.parametrize("order", [1, -1])
def test_report_picks_the_worst_in_either_order(order):
    parts = [part(283, tc_ppm=90.8, error_pct=0.02, untrimmed_v=1.1723, code=28),
             part(7, tc_ppm=12.0, error_pct=0.09, untrimmed_v=1.2050, code=14),
             part(9, tc_ppm=55.0, error_pct=0.04)][::order]
    text = summary.report(parts, 0.3, 80)
    assert "least 12.00  worst 90.80 (sample 283)" in text
    assert "worst 0.0900 (sample 7)" in text
    assert "TC above 50  ppm/C        2" in text
    assert "TC above 70  ppm/C        1" in text
    assert "TC above 80  ppm/C        1" in text
    assert "code  parts\n  14  1\n  16  1\n  28  1" in text
    assert "mean -7.57  sigma 17.61  least -27.70  greatest +5.00" in text
    assert "sample 283: untrimmed -27.70 mV, code 28" in text
    assert "sample 7:" not in text
