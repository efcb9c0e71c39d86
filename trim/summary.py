# =============================================================================
# summary.py   spread of trimmed parts over mismatch samples
# =============================================================================

import argparse
import math
import re
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .design import MID_CODE, TARGET

ROOT = Path(__file__).resolve().parent.parent
TC_LEVELS = (50, 70, 80)

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
NEEDED = ("vref_untrimmed_v", "code", "out_of_range", "vref_error_pct", "tc_ppm")
OPTIONAL = ("vref_confirm_v",)
BENCH_STOP = re.compile(r"^trim bench: (.+)$", re.M)


class SummaryError(Exception):
    """A run folder or part whose figures cannot be read."""


@dataclass(frozen=True)
class Part:
    sample: int
    untrimmed_v: float
    code: int
    out_of_range: bool
    error_pct: float
    tc_ppm: float
    confirm_v: float | None = None

    @property
    def untrimmed_mv(self):
        return 1e3 * (self.untrimmed_v - TARGET)

    @property
    def step_pct(self):
        """Step of this part from its readings at code 16 and at its code, or None."""
        if self.confirm_v is None or self.code == MID_CODE:
            return None
        return 100 * (self.confirm_v / self.untrimmed_v - 1) / (self.code - MID_CODE)


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float
    least: float
    greatest: float


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def _number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise SummaryError(f"{where}: {name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise SummaryError(f"{where}: {name} is {value}")
    return value


def parse_part(sample, text, where="part"):
    """A Part from the lines that the trim bench prints."""
    found = dict(FIGURE.findall(text))
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise SummaryError(f"{where}: no {', '.join(missing)} in the bench output")
    values = {name: _number(found[name], name, where) for name in NEEDED + OPTIONAL if name in found}
    if values["code"] != int(values["code"]) or values["out_of_range"] not in (0, 1):
        raise SummaryError(f"{where}: code {found['code']} or out_of_range "
                           f"{found['out_of_range']} is not a whole number")
    return Part(sample=sample, untrimmed_v=values["vref_untrimmed_v"], code=int(values["code"]),
                out_of_range=bool(values["out_of_range"]), error_pct=values["vref_error_pct"],
                tc_ppm=values["tc_ppm"], confirm_v=values.get("vref_confirm_v"))


def read_samples(folder, corner="tt", bench="trim", samples=None):
    """Parts and failed runs of one corner in a folder written by signoff sim --out.

    A failed run is a log whose bench stopped with its own error line; it is
    returned as (sample, message). Any other log without figures is garbled
    and fails. With samples given, the runs must be exactly samples 1 to
    samples.
    """
    where = Path(folder) / "spec" / bench
    if not where.is_dir():
        raise SummaryError(f"{where} does not exist")
    parts, failed = [], []
    for sample_folder in where.iterdir():
        match = SAMPLE.fullmatch(sample_folder.name)
        if not match or match.group(1) != corner:
            continue
        sample = int(match.group(2))
        log = sample_folder / "command.log"
        if not log.is_file():
            raise SummaryError(f"{log} does not exist")
        text = log.read_text(errors="replace")
        stop = BENCH_STOP.search(text)
        if stop and not FIGURE.search(text):
            failed.append((sample, stop.group(1).strip()))
        else:
            parts.append(parse_part(sample, text, str(log)))
    if not parts and not failed:
        raise SummaryError(f"{where} holds no sample of corner {corner}")
    parts.sort(key=lambda part: part.sample)
    failed.sort()
    found = sorted([part.sample for part in parts] + [sample for sample, _ in failed])
    if samples is not None and found != list(range(1, samples + 1)):
        absent = sorted(set(range(1, samples + 1)) - set(found))
        extra = sorted(set(found) - set(range(1, samples + 1)))
        raise SummaryError(f"{where} holds {len(found)} samples of corner {corner}, not {samples}"
                           f" (absent {absent[:10]}, extra {extra[:10]})")
    return parts, failed


def read_run(folder, corner="tt", bench="trim", samples=None):
    """Every part of one corner; a failed run fails here."""
    parts, failed = read_samples(folder, corner, bench, samples)
    if failed:
        sample, message = failed[0]
        raise SummaryError(f"{len(failed)} run(s) gave no figures, the first sample {sample}: {message}")
    return parts


def read_limits(path=ROOT / "signoff" / "pentatrim.limits.toml"):
    """Upper limits of the rows vref_trimmed and tc_trimmed."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    try:
        return rows["vref_trimmed"]["max"], rows["tc_trimmed"]["max"]
    except KeyError as error:
        raise SummaryError(f"{path}: no max for row {error}") from None


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def spread(values):
    """Mean, sample sigma, least and greatest of at least two values."""
    values = list(values)
    if len(values) < 2:
        raise SummaryError(f"{len(values)} value(s) give no spread")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return Spread(mean, sigma, min(values), max(values))


def misses(parts, error_max, tc_max):
    """Parts above either limit or out of the code range, in sample order."""
    return [part for part in parts
            if part.error_pct > error_max or part.tc_ppm > tc_max or part.out_of_range]


def report(parts, error_max, tc_max, failed=()):
    untrimmed = spread(part.untrimmed_mv for part in parts)
    error = spread(part.error_pct for part in parts)
    tc = spread(part.tc_ppm for part in parts)
    worst_error = max(parts, key=lambda part: part.error_pct)
    worst_tc = max(parts, key=lambda part: part.tc_ppm)

    lines = [
        f"parts                     {len(parts)}",
        f"untrimmed Vref, V         mean {untrimmed.mean / 1e3 + TARGET:.5f}  "
        f"least {untrimmed.least / 1e3 + TARGET:.5f}  greatest {untrimmed.greatest / 1e3 + TARGET:.5f}",
        f"untrimmed, mV from 1.2 V  mean {untrimmed.mean:+.2f}  sigma {untrimmed.sigma:.2f}  "
        f"least {untrimmed.least:+.2f}  greatest {untrimmed.greatest:+.2f}",
        f"trimmed error, %          mean {error.mean:.4f}  sigma {error.sigma:.4f}  "
        f"worst {worst_error.error_pct:.4f} (sample {worst_error.sample})",
        f"trimmed TC, ppm/C         mean {tc.mean:.2f}  sigma {tc.sigma:.2f}  "
        f"least {tc.least:.2f}  worst {worst_tc.tc_ppm:.2f} (sample {worst_tc.sample})",
    ]
    for level in TC_LEVELS:
        count = sum(part.tc_ppm > level for part in parts)
        lines.append(f"TC above {level:<3} ppm/C        {count}")
    lines.append(f"out of range              {sum(part.out_of_range for part in parts)}")

    codes = Counter(part.code for part in parts)
    lines.append("code  parts")
    lines += [f"{code:4d}  {codes[code]}" for code in sorted(codes)]

    missed = misses(parts, error_max, tc_max)
    lines.append(f"misses (error over {error_max:g} %, TC over {tc_max:g} ppm/C "
                 f"or out of range)  {len(missed)}")
    lines += [f"  sample {part.sample}: untrimmed {part.untrimmed_mv:+.2f} mV, code {part.code}, "
              f"error {part.error_pct:.4f} %, TC {part.tc_ppm:.2f} ppm/C"
              + (", out of range" if part.out_of_range else "") for part in missed]
    if failed:
        lines.append(f"runs without figures      {len(failed)}")
        lines += [f"  sample {sample}: {message}" for sample, message in failed]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.summary")
    parser.add_argument("folder", help="folder given to signoff sim ... trim --out")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, help="number of samples the run must hold")
    parser.add_argument("--with-failed", action="store_true",
                        help="give the figures of the parts that ran and list the failed runs, then exit 1")
    args = parser.parse_args(argv)
    try:
        if args.with_failed:
            parts, failed = read_samples(args.folder, args.corner, samples=args.samples)
        else:
            parts, failed = read_run(args.folder, args.corner, samples=args.samples), []
        print(report(parts, *read_limits(), failed))
    except (SummaryError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"trim summary: {error}")
    if failed:
        sys.exit(f"trim summary: {len(failed)} of {len(parts) + len(failed)} runs gave no figures")


if __name__ == "__main__":
    main()
