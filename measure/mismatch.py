# Mismatch record of the offset and calibration benches
import datetime
import re
import sys
from pathlib import Path

import numpy as np

from .data import DataError

SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
SEED_LINE = re.compile(r"^\.option\w*\s.*\bseed=(?P<seed>\d+)", re.MULTILINE)
OFFSET_PARTS = (("tia", "TIA"), ("stage_one", "Stage one"), ("branch", "Branch and DAC"), ("comparator", "Comparator"))
SIDES = (("lo", "low"), ("hi", "high"))


class FailedSample(Exception):
    pass


def read_figures(path):
    """Figures that a post script printed as 'name = value', one a line.

    A post script that stopped with an error line raises FailedSample, so
    that the record can list that sample as a failure.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such log")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if line.startswith("error: "):
            raise FailedSample(line[len("error: "):])
        name, equals, text = line.partition(" = ")
        if not equals:
            raise DataError(f"{path}:{number}: unparsed line {line!r}")
        try:
            figures[name.strip()] = float(text)
        except ValueError:
            raise DataError(f"{path}:{number}: unparsed value {text!r}") from None
    if not figures:
        raise DataError(f"{path}: no figures")
    return figures


def read_run(folder, bench, failures=None):
    """Samples of one bench in a `signoff sim` output folder, as {corner: [(sample, seed, figures)]}.

    Failed samples are appended to failures as (bench, corner, sample, seed, message).
    """
    bench_folder = Path(folder) / "spec" / bench
    if not bench_folder.is_dir():
        raise DataError(f"{bench_folder}: no runs of bench {bench}")
    corners = {}
    for sample_folder in sorted(bench_folder.iterdir()):
        match = SAMPLE_FOLDER.match(sample_folder.name)
        if not match:
            continue
        deck = sample_folder / "run.sp"
        if not deck.is_file():
            raise DataError(f"{deck}: no such deck")
        seed = SEED_LINE.search(deck.read_text())
        if not seed:
            raise DataError(f"{deck}: no mismatch seed")
        try:
            figures = read_figures(sample_folder / "post.log")
        except FailedSample as error:
            if failures is None:
                raise DataError(f"{sample_folder}: {error}") from None
            failures.append((bench, match["corner"], int(match["sample"]), int(seed["seed"]), str(error)))
            continue
        corners.setdefault(match["corner"], []).append((int(match["sample"]), int(seed["seed"]), figures))
    if not corners:
        raise DataError(f"{bench_folder}: no mismatch samples")
    for samples in corners.values():
        samples.sort()
    return corners


def values_of(samples, name):
    values = []
    for sample, _, figures in samples:
        if name not in figures:
            raise DataError(f"sample {sample} has no figure {name}")
        values.append(figures[name])
    return np.array(values)


def worst(samples, name):
    """Value of largest magnitude and the sample that gave it."""
    values = values_of(samples, name)
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), samples[index][0]


def sigma(values):
    if len(values) < 2:
        raise DataError("a sigma needs two samples or more")
    return float(np.std(values, ddof=1))


def seed_span(samples):
    seeds = [seed for _, seed, _ in samples]
    return f"{min(seeds)} to {max(seeds)}"


def offset_tables(runs):
    """Offset and share tables, one row per corner and comparator."""
    spread = [
        "| Corner | Comparator | Samples (seeds) | Mean (mV) | Sigma (mV) | Worst (mV) | Worst at sample |",
        "|---|---|---|---|---|---|---|",
    ]
    shares = [
        "| Corner | Comparator | " + " | ".join(f"{title} sigma (mV), share" for _, title in OFFSET_PARTS) + " | Shared path sigma (mV) |",
        "|---|---|" + "---|" * len(OFFSET_PARTS) + "---|",
    ]
    tia = [
        "| Corner | Samples | TIA output offset sigma (mV) | Post-amplifier gain, low branch (mean) |",
        "|---|---|---|---|",
    ]
    for corner, samples in runs.items():
        for side, title in SIDES:
            offset = values_of(samples, f"offset_{side}_mv")
            value, sample = worst(samples, f"offset_{side}_mv")
            spread.append(
                f"| {corner} | {title} | {len(samples)} ({seed_span(samples)}) | {np.mean(offset):.2f} | {sigma(offset):.2f} | {value:.2f} | {sample} |"
            )
            total = sigma(offset) ** 2
            cells = []
            for part, _ in OFFSET_PARTS:
                part_sigma = sigma(values_of(samples, f"{part}_{side}_mv"))
                cells.append(f"{part_sigma:.2f}, {100 * part_sigma ** 2 / total:.0f}%")
            shared = values_of(samples, f"tia_{side}_mv") + values_of(samples, f"stage_one_{side}_mv")
            shares.append(f"| {corner} | {title} | " + " | ".join(cells) + f" | {sigma(shared):.2f} |")
        tia.append(
            f"| {corner} | {len(samples)} | {sigma(values_of(samples, 'tia_out_mv')):.3f} | {np.mean(values_of(samples, 'post_gain_lo')):.3f} |"
        )
    return spread, shares, tia


def calibration_table(runs):
    table = [
        "| Corner | Samples (seeds) | Worst threshold error (mV) | At sample | Low residual mean, sigma (mV) | High residual mean, sigma (mV) | Untrimmed offset sigma (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, samples in runs.items():
        error, sample = worst(samples, "threshold_error_mv")
        low = values_of(samples, "residual_lo_mv")
        high = values_of(samples, "residual_hi_mv")
        offset = values_of(samples, "untrimmed_offset_mv")
        table.append(
            f"| {corner} | {len(samples)} ({seed_span(samples)}) | {error:.3f} | {sample} | {np.mean(low):.3f}, {sigma(low):.3f} "
            f"| {np.mean(high):.3f}, {sigma(high):.3f} | {sigma(offset):.2f} |"
        )
    return table


def write_page(page, offset_folders, calibration_folders):
    failures = []
    offset_runs = {}
    for folder in offset_folders:
        for corner, samples in read_run(folder, "offset", failures).items():
            offset_runs.setdefault(corner, []).extend(samples)
    if not offset_runs:
        raise DataError("no offset runs given")
    spread, shares, tia = offset_tables(offset_runs)
    lines = [
        "# Mismatch record",
        "",
        f"Generated by `python3 -m measure.mismatch`, which `make mismatch` calls, on {datetime.date.today().isoformat()},",
        "from `signoff sim` runs of benches/mismatch.toml with fixed mismatch seeds, with the TIA core",
        "extracted from its layout and every other block as a schematic. Run `make mismatch` to renew this page.",
        "",
        "## Untrimmed offset",
        "",
        "The offset bench sweeps a DC input current to find where each comparator trips with the DAC at",
        "code 0. The offset is the post-amplifier output at zero input less its value at the trip point,",
        "so it carries the sign of the calibration code that nulls it.",
        "",
        *spread,
        "",
        "## Share of each block",
        "",
        "Each part is referred to the post-amplifier output, and its share is its variance over that",
        "of the offset. The parts are correlated through the gains, so the shares need not add up to",
        "100%. The shared path is the TIA and stage one, common to both comparators.",
        "",
        *shares,
        "",
        *tia,
        "",
        "## Threshold error after calibration",
        "",
    ]
    calibration_runs = {}
    for folder in calibration_folders:
        for corner, samples in read_run(folder, "calibration", failures).items():
            calibration_runs.setdefault(corner, []).extend(samples)
    if calibration_runs:
        lines += calibration_table(calibration_runs)
    else:
        lines.append("The calibration bench was not run for this page, so it holds no threshold error.")
    lines += ["", "## Failed samples", ""]
    if failures:
        lines += ["| Bench | Corner | Sample | Seed | Error |", "|---|---|---|---|---|"]
        lines += [f"| {bench} | {corner} | {sample} | {seed} | {message} |" for bench, corner, sample, seed, message in failures]
    else:
        lines.append("Every sample gave its figures.")
    Path(page).write_text("\n".join(lines) + "\n")
    print(f"wrote {page} ({sum(len(s) for s in offset_runs.values())} offset samples, "
          f"{sum(len(s) for s in calibration_runs.values())} calibration samples, {len(failures)} failed)")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2 or "--offset" not in argv:
        print("usage: python3 -m measure.mismatch PAGE --offset FOLDER... [--calibration FOLDER...]", file=sys.stderr)
        return 2
    page = argv[0]
    groups = {"--offset": [], "--calibration": []}
    current = None
    for item in argv[1:]:
        if item in groups:
            current = groups[item]
        elif current is None:
            print(f"error: {item} follows no --offset or --calibration", file=sys.stderr)
            return 2
        else:
            current.append(item)
    try:
        write_page(page, groups["--offset"], groups["--calibration"])
    except (DataError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
