# Walk table sweeps, compensated walk and walk record
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .benches import logic_level, progress, report
from .data import DataError, column, read_table
from .signals import crossings
from .walk_table import LSB_PS, STAMP_BITS, block_table, correct, first_line, load_table, to_lsb, write_table

TABLE_PATH = Path(__file__).resolve().parent / "walk_table.csv"

# Sweep of each range (benches/walk_table.sp): peaks three to an octave from the smallest
# pulse that crosses the low threshold at every locked corner up to the overload rating.
# A mark counts from two FWHM before the input peak, and the table's delays start there.
SWEEPS = {
    "fast": {"first_ua": 10, "last_ua": 20000, "fwhm_s": 300e-12, "peak_s": 3e-9},
    "slow": {"first_ua": 1, "last_ua": 5000, "fwhm_s": 3e-9, "peak_s": 9e-9},
}

# Compensated walk (benches/walk_compensated.sp): fast range, peaks between table points.
# The channel starts at its operating point, so the pulse peaks at 1 ns rather than at the
# sweep's 3 ns; delays are taken from the window's opening in both.
COMPENSATED_PEAKS_UA = (11.2, 28.3, 89.9, 285, 907, 2880, 7240, 18100)
COMPENSATED_PEAK_S = 1e-9


def compensated_window():
    return COMPENSATED_PEAK_S - 2 * SWEEPS["fast"]["fwhm_s"]

# Walk record: each process's table comes from its corner at 27 C and 1.2 V
RECORD_PROCESSES = {
    "tt": ("tt", ("tt",)),
    "ss": ("ss_room", ("ss_room", "ss_hot", "ss_cold")),
    "ff": ("ff_room", ("ff_room", "ff_cold")),
}
RECORD_AIM_PS = 50
SMALL_PULSE_UA = 250


def peak_series(first_ua, last_ua):
    """Peaks three to an octave from first_ua to three significant digits, ending at last_ua."""
    count = round(3 * np.log2(last_ua / first_ua))
    peaks = [float(f"{first_ua * 2 ** (step / 3):.3g}") for step in range(count)]
    return peaks + [float(last_ua)]


def peak_text(peak_ua):
    return f"{peak_ua:g}"


def window_open(range_name):
    sweep = SWEEPS[range_name]
    return sweep["peak_s"] - 2 * sweep["fwhm_s"]


def output_edges(table, path, output, window_s):
    """Rises and falls of a comparator output, which must rest low until the window opens."""
    time = column(table, "time", path)
    signal = column(table, output, path)
    level = logic_level(table, path)
    rises = crossings(time, signal, level, 1)
    falls = crossings(time, signal, level, -1)
    if signal[0] > level or np.any(rises < window_s) or np.any(falls < window_s):
        raise DataError(f"{path}: {output} is high or moves before the window opens at {window_s * 1e9:g} ns")
    return rises, falls


def mark_edges(path, window_s):
    """Leading and trailing edge (s) of mark_lo in the record of one pulse."""
    table = read_table(path)
    rises, falls = output_edges(table, path, "v(tdc_lo)", window_s)
    if len(rises) == 0:
        raise DataError(f"{path}: no leading edge of mark_lo")
    leading = float(rises[0])
    later = falls[falls > leading]
    if len(later) == 0:
        raise DataError(f"{path}: no trailing edge of mark_lo after its leading edge at {leading * 1e9:.4g} ns")
    return leading, float(later[0])


def high_leading_edge(path, window_s):
    """Leading edge (s) of mark_hi, or None where the pulse stays below the high threshold."""
    table = read_table(path)
    rises, _ = output_edges(table, path, "v(tdc_hi)", window_s)
    return float(rises[0]) if len(rises) else None


def sweep_points(folder, range_name, with_high=False):
    """Points (peak_ua, width_ps, delay_ps) of one range's sweep, in order of peak.

    With with_high, each point also carries the delay from the low to the high leading
    edge in ps, or None where mark_hi gives no edge.
    """
    folder = Path(folder)
    sweep = SWEEPS[range_name]
    window = window_open(range_name)
    points = []
    for peak in peak_series(sweep["first_ua"], sweep["last_ua"]):
        path = folder / f"walk_table_{range_name}_{peak_text(peak)}.txt"
        leading, trailing = mark_edges(path, window)
        point = (peak, (trailing - leading) * 1e12, (leading - window) * 1e12)
        if with_high:
            high = high_leading_edge(path, window)
            point += (None if high is None else (high - leading) * 1e12,)
        points.append(point)
    return points


def run_description(folder):
    """Conditions and TIA view of a signoff run folder, from its deck and netlist."""
    folder = Path(folder)
    deck = folder / "run.sp"
    cells = folder / "cells.spice"
    if not deck.is_file() or not cells.is_file():
        raise DataError(f"{folder}: no signoff run (run.sp and cells.spice)")
    match = re.match(r"\* run at (.+)$", deck.read_text().splitlines()[0])
    if not match:
        raise DataError(f"{deck}: first line names no corner")
    extracted = re.search(r"^\* tia, extracted", cells.read_text(), re.MULTILINE) is not None
    return match[1].strip(), "TIA core extracted from its layout" if extracted else "TIA core from its schematic"


def corner_of(folder):
    """Corner name of a signoff run folder, which --at suffixes with each parameter."""
    return re.sub(r"(_slow_[0-9.]+)$", "", Path(folder).name)


def git_commit():
    """Commit of the run: WALK_COMMIT, which make takes before the simulations start, or HEAD."""
    if os.environ.get("WALK_COMMIT"):
        return os.environ["WALK_COMMIT"]
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise DataError("no git commit to name the run") from None
    return result.stdout.strip()


def growing_points(points):
    """Points whose width in TDC steps exceeds that of every point kept before them.

    From 1.6 to 3.2 mA in the fast range the input clamp holds the width near 3.15 ns while
    the leading edge still moves, and above that the width grows again by about one step a
    point (note "Walk table"). Leaving out the points whose width falls back keeps the
    widths in order, so that a width finds one interval. Returns the points kept and those
    left out.
    """
    kept = points[:1]
    left = []
    for point in points[1:]:
        if to_lsb(point[1]) > to_lsb(kept[-1][1]):
            kept.append(point)
        else:
            left.append(point)
    return kept, left


def write_walk_table(fast_folder, slow_folder, table_path):
    points = {}
    views = set()
    for name, folder in (("fast", fast_folder), ("slow", slow_folder)):
        conditions, view = run_description(folder)
        if corner_of(folder) != "tt" or not conditions.startswith("tt,"):
            raise DataError(f"{folder}: the table is taken at tt, this run is at {conditions}")
        views.add(view)
        progress(f"reading the {name} sweep in {folder}")
        # Round to the 0.1 ps that the file holds, so that the steps written beside each time
        # are those that the reader computes from it again.
        swept = [(peak, round(width, 1), round(delay, 1)) for peak, width, delay in sweep_points(folder, name)]
        for peak, width, delay in swept:
            progress(f"{name} {peak:g} uA: width {width:.1f} ps, delay {delay:.1f} ps")
        points[name], left = growing_points(swept)
        if left:
            progress(
                f"{name} range leaves out {len(left)} points whose width does not grow: "
                + ", ".join(f"{point[0]:g} uA" for point in left)
            )
    if len(views) != 1:
        raise DataError("the two ranges were simulated on different TIA views")
    header = (
        f"Generated by `make walk-table` from signoff sim of benches/walk_sweeps.toml walk_table at tt (1.2 V, 27 C), "
        f"commit {git_commit()}, {datetime.date.today().isoformat()}, {views.pop()}"
    )
    write_table(table_path, points, header)
    progress(f"wrote {table_path}")


def table_delay_ps(table, width_ps):
    """Table delay at a measured width, and whether the width lies off the table.

    Linear interpolation between points; a width beyond either end holds that end's delay.
    """
    widths = np.asarray(table.width_ps, dtype=float)
    delays = np.asarray(table.delay_ps, dtype=float)
    outside = bool(width_ps < widths[0] or width_ps > widths[-1])
    return float(np.interp(width_ps, widths, delays)), outside


def block_time_ps(block, leading_s, trailing_s):
    """Corrected leading time (ps) as the block gives it from stamps taken at 5 ps from time zero."""
    stamps = 2 ** STAMP_BITS
    leading = int(np.floor(leading_s * 1e12 / LSB_PS)) % stamps
    trailing = int(np.floor(trailing_s * 1e12 / LSB_PS)) % stamps
    result = correct(block, "fast", leading, trailing)
    return (result.time - result.borrow * stamps) * LSB_PS


def bench_walk_compensated(folder, table_path=TABLE_PATH):
    tables = load_table(table_path)
    table = tables["fast"]
    block = block_table(tables, first_line(table_path))
    window = compensated_window()
    peak_s = COMPENSATED_PEAK_S
    leading_ps = []
    corrected_ps = []
    block_ps = []
    off_table = 0
    for peak in COMPENSATED_PEAKS_UA:
        path = Path(folder) / f"walk_compensated_{peak_text(peak)}.txt"
        leading, trailing = mark_edges(path, window)
        width = (trailing - leading) * 1e12
        delay, outside = table_delay_ps(table, width)
        off_table += outside
        leading_ps.append((leading - peak_s) * 1e12)
        corrected_ps.append(leading_ps[-1] - delay)
        block_ps.append(block_time_ps(block, leading, trailing) - peak_s * 1e12)
        report(f"width_{peak:.0f}ua_ps", width)
        report(f"time_{peak:.0f}ua_ps", corrected_ps[-1])
    report("walk_ps", max(leading_ps) - min(leading_ps))
    report("off_table", off_table)
    report("block_spread_ps", max(block_ps) - min(block_ps))
    report("spread_ps", max(corrected_ps) - min(corrected_ps))


def lookup(points, measure):
    """(x, delay) arrays of a table sorted by x, where measure picks x from a point.

    The measure must move one way over the points in order of peak, so that each value
    finds one interval.
    """
    values = np.array([measure(point) for point in points], dtype=float)
    delays = np.array([point[2] for point in points], dtype=float)
    steps = np.diff(values)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise DataError("the table's measure does not move one way with the peak")
    order = np.argsort(values)
    return values[order], delays[order]


def width_of(point):
    return point[1]


def gap_of(point):
    return point[3]


def corrected(table, points, measure):
    """Delay less the table's delay at each point's measure (ps), and the count off the table."""
    values, delays = table
    residuals = []
    outside = 0
    for point in points:
        value = measure(point)
        outside += value < values[0] or value > values[-1]
        residuals.append(point[2] - float(np.interp(value, values, delays)))
    return np.array(residuals), outside


def spread(values):
    if len(values) == 0:
        raise DataError("no points to take a spread of")
    return float(np.max(values) - np.min(values))


def split_table(points):
    """Table points (every second one, and the last) and the points left out."""
    kept = [point for index, point in enumerate(points) if index % 2 == 0 or index == len(points) - 1]
    left = [point for index, point in enumerate(points) if index % 2 == 1 and index != len(points) - 1]
    return kept, left


def width_residual(table_points, points):
    """Residuals (ps) by the width alone, and the count of widths off the table."""
    return corrected(lookup(table_points, width_of), points, width_of)


def second_measure_residual(table_points, points):
    """Residuals (ps) by the low-to-high delay below SMALL_PULSE_UA and the width above it.

    A small pulse without a high edge, at the table's corner or the corner judged, keeps
    the width. Returns the residuals and the count of such pulses.
    """
    small = [point for point in table_points if point[0] < SMALL_PULSE_UA and point[3] is not None]
    if len(small) < 2:
        raise DataError(f"fewer than two pulses below {SMALL_PULSE_UA} uA with a high edge at the table's corner")
    gap_table = lookup(small, gap_of)
    width_table = lookup(table_points, width_of)
    residuals = []
    fallback = 0
    for point in points:
        if point[0] < SMALL_PULSE_UA and point[3] is not None:
            value, table = gap_of(point), gap_table
        else:
            fallback += point[0] < SMALL_PULSE_UA
            value, table = width_of(point), width_table
        residuals.append(point[2] - float(np.interp(value, *table)))
    return np.array(residuals), fallback


def corner_folders(root):
    """Run folder of each corner under a signoff sim folder of the walk table bench."""
    root = Path(root)
    folders = {}
    for deck in sorted(root.glob("**/run.sp")):
        corner = corner_of(deck.parent)
        if corner in folders:
            raise DataError(f"{root}: two runs at {corner}")
        folders[corner] = deck.parent
    if not folders:
        raise DataError(f"{root}: no signoff run")
    return folders


def table_lines(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def judged_points(growing, room_points, corner_points, same):
    """Table points, the points judged against them, and the table's name.

    At the table's own corner the table keeps every second point and judges all the others.
    """
    if not same:
        return growing, corner_points, "27 C"
    table, _ = split_table(growing)
    return table, [point for point in room_points if point not in table], "27 C, every second point"


def split_spreads(residuals, points):
    small = np.array([point[0] < SMALL_PULSE_UA for point in points])
    return spread(residuals), spread(residuals[small]), spread(residuals[~small])


def covered_spread(residuals, points, last_ua):
    """Spread over the points up to the table's last peak."""
    inside = np.array([point[0] <= last_ua for point in points])
    return spread(residuals[inside])


def write_record(root, table_path, page_path):
    folders = corner_folders(root)
    views = set()
    sweeps = {}
    for corner, folder in folders.items():
        views.add(run_description(folder)[1])
        progress(f"reading the fast sweep at {corner} in {folder}")
        sweeps[corner] = sweep_points(folder, "fast", with_high=True)
    needed = {corner for _, corners in RECORD_PROCESSES.values() for corner in corners}
    missing = sorted(needed - set(folders))
    if missing:
        raise DataError(f"{root}: no run at {', '.join(missing)}")
    if len(views) != 1:
        raise DataError(f"{root}: the corners were simulated on different TIA views")
    view = views.pop()

    # residual of each process's room-temperature table over its corners
    rows = []
    second_rows = []
    for process, (room, corners) in RECORD_PROCESSES.items():
        growing, _ = growing_points(sweeps[room])
        for corner in corners:
            table, judged, source = judged_points(growing, sweeps[room], sweeps[corner], corner == room)
            residuals, outside = width_residual(table, judged)
            whole, small, large = split_spreads(residuals, judged)
            covered = covered_spread(residuals, judged, growing[-1][0])
            rows.append((process, source, f"{growing[-1][0]:g}", corner, f"{whole:.1f}", f"{covered:.1f}",
                         f"{small:.1f}", f"{large:.1f}", outside))
            progress(f"{process} table at {corner}: {whole:.1f} ps")
            both, fallback = second_measure_residual(table, judged)
            both_whole, both_small, _ = split_spreads(both, judged)
            second_rows.append((corner, source, f"{small:.1f}", f"{both_small:.1f}", f"{whole:.1f}",
                                f"{both_whole:.1f}", fallback))

    # the tt table at every corner, as walk_compensated applies it
    tt_rows = []
    growing, _ = growing_points(sweeps["tt"])
    for corner in folders:
        if corner == "tt":
            continue
        residuals, outside = width_residual(growing, sweeps[corner])
        whole, small, large = split_spreads(residuals, sweeps[corner])
        covered = covered_spread(residuals, sweeps[corner], growing[-1][0])
        tt_rows.append((corner, f"{whole:.1f}", f"{covered:.1f}", f"{small:.1f}", f"{large:.1f}", outside))

    # slow range at tt, from the committed table
    slow = load_table(table_path)["slow"]
    slow_points = list(zip(slow.peak_ua, slow.width_ps, slow.delay_ps))
    kept, left = split_table(slow_points)
    slow_residuals, slow_outside = width_residual(kept, left)
    slow_whole, slow_small, slow_large = split_spreads(slow_residuals, left)

    lines = [
        "# Walk record",
        "",
        f"Generated by `make walk-record` on {datetime.date.today().isoformat()} at commit {git_commit()}, "
        f"from signoff sim of benches/walk_sweeps.toml walk_table (fast range) at {', '.join(folders)}, {view}. "
        "Rerun the command to renew this page.",
        "",
        "A ranging chip that calibrates each part once at room temperature holds one walk table per process, "
        "taken at 27 C and 1.2 V. Its residual at a corner is the spread of the corrected leading edges "
        "(leading edge less the table's delay at the width of mark_lo) over the fast sweep's peaks from "
        f"10 uA to 20 mA, three to an octave. The aim is {RECORD_AIM_PS} ps at every corner of the process. "
        "At the table's own corner the table keeps every second point and the residual is taken at the "
        "points left out, so that it shows the error of interpolation on a table of half the density.",
        "",
        "## Residual of each process's table",
        "",
    ]
    lines += table_lines(
        ("Process", "Table", "Table ends at (uA)", "Corner", "Residual (ps)", "Up to the table's end (ps)",
         f"Below {SMALL_PULSE_UA} uA (ps)", f"From {SMALL_PULSE_UA} uA (ps)", "Widths off the table"),
        rows,
    )
    lines += [
        "",
        "## The tt table at the other corners",
        "",
        "This is the correction that the walk_compensated bench applies, here at the table's points.",
        "",
    ]
    lines += table_lines(
        ("Corner", "Residual (ps)", "Up to the table's end (ps)", f"Below {SMALL_PULSE_UA} uA (ps)",
         f"From {SMALL_PULSE_UA} uA (ps)", "Widths off the table"),
        tt_rows,
    )
    lines += [
        "",
        "## Slow range at tt",
        "",
        f"The committed table ({first_line(table_path)}) keeps every second slow point, and the residual "
        f"at the points left out is {slow_whole:.1f} ps ({slow_small:.1f} ps below {SMALL_PULSE_UA} uA, "
        f"{slow_large:.1f} ps from {SMALL_PULSE_UA} uA, {slow_outside} widths off the table).",
        "",
        "## Low-to-high delay as a second measure",
        "",
        f"Below {SMALL_PULSE_UA} uA the width grows little, and the delay from the low to the high "
        f"leading edge also measures the amplitude. Here that delay replaces the width below {SMALL_PULSE_UA} uA "
        "and the width is kept from there up. The residuals are taken with the same tables as above. "
        "A small pulse without a high edge keeps the width and is counted.",
        "",
    ]
    lines += table_lines(
        ("Corner", "Table", f"Below {SMALL_PULSE_UA} uA, width (ps)", f"Below {SMALL_PULSE_UA} uA, low-to-high delay (ps)",
         "All, width (ps)", "All, both measures (ps)", "Small pulses without a high edge"),
        second_rows,
    )
    Path(page_path).write_text("\n".join(lines) + "\n")
    progress(f"wrote {page_path}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"table": (write_walk_table, 3), "record": (write_record, 3)}
    if not argv or argv[0] not in commands or len(argv) - 1 != commands[argv[0]][1]:
        print(
            "usage: python3 -m measure.walk table FAST_RUN SLOW_RUN TABLE\n"
            "       python3 -m measure.walk record RUNS TABLE PAGE",
            file=sys.stderr,
        )
        return 2
    try:
        commands[argv[0]][0](*argv[1:])
    except (DataError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
