# Walk table sweeps, compensated walk and walk record on synthetic records
import re
from pathlib import Path

import numpy as np
import pytest

from measure import walk
from measure.data import DataError
from measure.walk_table import LSB_PS, load_table, write_table

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
STEP_S = 5e-12


def write_record(path, leading_s, trailing_s, stop_s=12e-9, high_s=None):
    """A record of one pulse with mark_lo high from leading_s to trailing_s."""
    time = np.arange(0, stop_s, STEP_S)
    low = np.where((time > leading_s) & (time < trailing_s), VDD, 0.0)
    high = np.zeros_like(time) if high_s is None else np.where((time > high_s) & (time < trailing_s - 100e-12), VDD, 0.0)
    with open(path, "w") as handle:
        handle.write(" time v(tdc_lo) v(tdc_hi) v(vddd)\n")
        for row in zip(time, low, high, np.full_like(time, VDD)):
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def model_point(peak_ua, first_ua=10):
    """Width and delay (ps) that grow and fall with the log of the peak."""
    octaves = np.log2(peak_ua / first_ua)
    return 500 + 150 * octaves, 900 - 40 * octaves


def write_sweep(folder, range_name, model=model_point):
    folder.mkdir(parents=True, exist_ok=True)
    window = walk.window_open(range_name)
    sweep = walk.SWEEPS[range_name]
    for peak in walk.peak_series(sweep["first_ua"], sweep["last_ua"]):
        width, delay = model(peak, sweep["first_ua"])
        leading = window + delay * 1e-12
        high = leading + 200e-12 / np.sqrt(peak / 10)
        path = folder / f"walk_table_{range_name}_{walk.peak_text(peak)}.txt"
        write_record(path, leading, leading + width * 1e-12, high_s=high)


def write_run(folder, corner="tt", extracted=True):
    folder.mkdir(parents=True, exist_ok=True)
    conditions = {"tt": "tt, 1.2 V, 27 C", "ss_hot": "ss, 1.08 V, 105 C, res wcs, cap wcs, hbt wcs"}
    (folder / "run.sp").write_text(f"* run at {conditions.get(corner, corner)}\n.end\n")
    view = "* tia, extracted by Magic\n" if extracted else "* tia\n"
    (folder / "cells.spice").write_text(view + ".subckt tia a b\n.ends\n")


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, text = line.partition(" = ")
        values[name] = float(text)
    return values


def deck_peaks(deck):
    """Items of each foreach over peaks in a deck, in order."""
    lists = re.findall(r"^\s*foreach peak (.+)$", (ROOT / deck).read_text(), re.MULTILINE)
    return [[float(item) for item in items.split()] for items in lists]


def test_series_three_to_an_octave():
    fast = walk.peak_series(10, 20000)
    slow = walk.peak_series(1, 5000)
    assert (len(fast), len(slow)) == (34, 38)
    assert fast[:4] == [10, 12.6, 15.9, 20]
    assert fast[-2:] == [16300, 20000]
    assert slow[-2:] == [4100, 5000]
    assert np.all(np.diff(np.log2(fast[:-1])) == pytest.approx(1 / 3, abs=0.01))


def test_decks_run_the_series():
    fast, slow = deck_peaks("benches/walk_table.sp")
    assert fast == walk.peak_series(10, 20000)
    assert slow == walk.peak_series(1, 5000)
    [compensated] = deck_peaks("benches/walk_compensated.sp")
    assert compensated == list(walk.COMPENSATED_PEAKS_UA)


def test_compensated_peaks_lie_between_table_points():
    table = np.array(walk.peak_series(10, 20000))
    for peak in walk.COMPENSATED_PEAKS_UA:
        index = np.searchsorted(table, peak)
        assert 0 < index < len(table) and table[index - 1] < peak < table[index]


def test_sweep_points_known_answer(tmp_path):
    write_sweep(tmp_path, "fast")
    points = walk.sweep_points(tmp_path, "fast")
    assert len(points) == 34
    peak, width, delay = points[3]
    assert peak == 20
    assert width == pytest.approx(650, abs=STEP_S * 1e12)
    assert delay == pytest.approx(860, abs=STEP_S * 1e12)


def test_sweep_points_with_high_edge(tmp_path):
    write_sweep(tmp_path, "fast")
    points = walk.sweep_points(tmp_path, "fast", with_high=True)
    assert points[0][3] == pytest.approx(200, abs=2 * STEP_S * 1e12)
    assert points[-1][3] == pytest.approx(200 / np.sqrt(2000), abs=2 * STEP_S * 1e12)


def test_missing_record_fails(tmp_path):
    write_sweep(tmp_path, "fast")
    (tmp_path / "walk_table_fast_63.5.txt").unlink()
    with pytest.raises(DataError, match="no such data file"):
        walk.sweep_points(tmp_path, "fast")


def test_missing_trailing_edge_fails(tmp_path):
    write_sweep(tmp_path, "fast")
    window = walk.window_open("fast")
    write_record(tmp_path / "walk_table_fast_80.txt", window + 800e-12, 20e-9)
    with pytest.raises(DataError, match="no trailing edge"):
        walk.sweep_points(tmp_path, "fast")


def test_missing_leading_edge_fails(tmp_path):
    write_sweep(tmp_path, "fast")
    write_record(tmp_path / "walk_table_fast_80.txt", 20e-9, 21e-9)
    with pytest.raises(DataError, match="no leading edge"):
        walk.sweep_points(tmp_path, "fast")


def test_edge_before_the_window_fails(tmp_path):
    write_sweep(tmp_path, "fast")
    window = walk.window_open("fast")
    write_record(tmp_path / "walk_table_fast_80.txt", window - 100e-12, window + 900e-12)
    with pytest.raises(DataError, match="before the window"):
        walk.sweep_points(tmp_path, "fast")


def test_garbled_record_fails(tmp_path):
    write_sweep(tmp_path, "fast")
    path = tmp_path / "walk_table_fast_80.txt"
    path.write_text(path.read_text() + " 1.0e-08 x 0 1.2\n")
    with pytest.raises(DataError, match="unparsed"):
        walk.sweep_points(tmp_path, "fast")


def test_table_written_from_runs(tmp_path):
    fast, slow = tmp_path / "tt_slow_0.0", tmp_path / "tt_slow_1.0"
    write_run(fast)
    write_run(slow)
    write_sweep(fast, "fast")
    write_sweep(slow, "slow")
    walk.write_walk_table(fast, slow, tmp_path / "walk_table.csv")
    tables = load_table(tmp_path / "walk_table.csv")
    first = (tmp_path / "walk_table.csv").read_text().splitlines()[0]
    assert "make walk-table" in first and "at tt" in first and "extracted" in first
    assert tables["fast"].width_ps[0] == pytest.approx(500, abs=STEP_S * 1e12)
    assert tables["slow"].delay_ps[-1] == pytest.approx(900 - 40 * np.log2(5000), abs=STEP_S * 1e12)


def test_table_from_another_corner_fails(tmp_path):
    fast, slow = tmp_path / "ss_hot_slow_0.0", tmp_path / "tt_slow_1.0"
    write_run(fast, corner="ss_hot")
    write_run(slow)
    with pytest.raises(DataError, match="taken at tt"):
        walk.write_walk_table(fast, slow, tmp_path / "walk_table.csv")


def test_table_without_run_fails(tmp_path):
    write_sweep(tmp_path / "tt", "fast")
    with pytest.raises(DataError, match="no signoff run"):
        walk.write_walk_table(tmp_path / "tt", tmp_path / "tt_slow_1.0", tmp_path / "walk_table.csv")


def small_table(path):
    points = {
        "fast": [(10, 400.0, 1000.0), (20, 600.0, 900.0), (40, 1000.0, 700.0)],
        "slow": [(1, 3000.0, 5000.0), (2, 4000.0, 4500.0)],
    }
    write_table(path, points, "test table")
    return load_table(path)


def test_table_delay_interpolates_and_holds(tmp_path):
    table = small_table(tmp_path / "table.csv")["fast"]
    assert walk.table_delay_ps(table, 500.0) == (pytest.approx(950.0), False)
    assert walk.table_delay_ps(table, 800.0) == (pytest.approx(800.0), False)
    assert walk.table_delay_ps(table, 300.0) == (pytest.approx(1000.0), True)
    assert walk.table_delay_ps(table, 1200.0) == (pytest.approx(700.0), True)


def compensated_records(folder, widths_ps, offsets_ps):
    window = walk.compensated_window()
    table = small_table(folder / "table.csv")["fast"]
    for peak, width, offset in zip(walk.COMPENSATED_PEAKS_UA, widths_ps, offsets_ps):
        delay, _ = walk.table_delay_ps(table, width)
        leading = window + (delay + offset) * 1e-12
        write_record(folder / f"walk_compensated_{walk.peak_text(peak)}.txt", leading, leading + width * 1e-12)


WIDTHS = (450, 500, 550, 650, 700, 800, 900, 950)


@pytest.mark.parametrize("offsets", [(0, 3, -4, 12, 1, 0, -2, 5), (5, -2, 0, 1, 12, -4, 3, 0)])
def test_compensated_spread_known_answer(tmp_path, capsys, offsets):
    compensated_records(tmp_path, WIDTHS, offsets)
    walk.bench_walk_compensated(tmp_path, tmp_path / "table.csv")
    values = figures(capsys)
    assert values["spread_ps"] == pytest.approx(16, abs=2 * STEP_S * 1e12)
    assert values["block_spread_ps"] == pytest.approx(16, abs=2 * LSB_PS)
    assert values["off_table"] == 0
    assert values["time_11ua_ps"] == pytest.approx(-600 + offsets[0], abs=2 * STEP_S * 1e12)
    assert values["width_18100ua_ps"] == pytest.approx(950, abs=2 * STEP_S * 1e12)
    table = small_table(tmp_path / "table.csv")["fast"]
    leading = [walk.table_delay_ps(table, width)[0] + offset for width, offset in zip(WIDTHS, offsets)]
    assert values["walk_ps"] == pytest.approx(max(leading) - min(leading), abs=2 * STEP_S * 1e12)


def test_compensated_counts_widths_off_the_table(tmp_path, capsys):
    compensated_records(tmp_path, (350, 500, 550, 650, 700, 800, 900, 1100), (0,) * 8)
    walk.bench_walk_compensated(tmp_path, tmp_path / "table.csv")
    values = figures(capsys)
    assert values["off_table"] == 2
    assert values["spread_ps"] == pytest.approx(0, abs=2 * STEP_S * 1e12)


def test_compensated_missing_record_fails(tmp_path):
    compensated_records(tmp_path, WIDTHS, (0,) * 8)
    (tmp_path / "walk_compensated_907.txt").unlink()
    with pytest.raises(DataError):
        walk.bench_walk_compensated(tmp_path, tmp_path / "table.csv")


def test_compensated_missing_table_fails(tmp_path):
    compensated_records(tmp_path, WIDTHS, (0,) * 8)
    with pytest.raises(DataError, match="no walk table"):
        walk.bench_walk_compensated(tmp_path, tmp_path / "none.csv")


def record_points(shift_ps=0.0, stretch=1.0):
    """Points (peak, width, delay, gap) whose widths scale with stretch and delays shift."""
    points = []
    for peak in walk.peak_series(10, 20000):
        width, delay = model_point(peak)
        points.append((peak, width * stretch, delay + shift_ps, 200 / np.sqrt(peak / 10)))
    return points


def test_width_residual_known_answer():
    table = record_points()
    residuals, outside = walk.width_residual(table, record_points(shift_ps=30))
    assert outside == 0
    assert np.allclose(residuals, 30)
    residuals, outside = walk.width_residual(table, record_points(stretch=1.1))
    # A mark 10% wider reads as a larger pulse, so the correction takes too little delay.
    assert residuals[0] == pytest.approx(40 * 50 / 150, abs=0.01)
    assert residuals[1] > residuals[0]
    widths = np.array([point[1] for point in table])
    assert outside == np.count_nonzero(1.1 * widths > widths[-1])


def test_second_measure_ignores_width_below_the_switch():
    table = record_points()
    residuals, fallback = walk.second_measure_residual(table, record_points(stretch=1.1))
    small = np.array([point[0] < walk.SMALL_PULSE_UA for point in table])
    assert fallback == 0
    assert np.allclose(residuals[small], 0, atol=1e-6)
    assert np.all(residuals[~small][:-1] > 10)


def test_split_table_keeps_the_ends():
    points = record_points()
    kept, left = walk.split_table(points)
    assert kept[0] == points[0] and kept[-1] == points[-1]
    assert len(kept) + len(left) == len(points)
    assert [point[0] for point in left][:2] == [12.6, 20]


def test_spread_picks_both_ends_in_either_order():
    assert walk.spread(np.array([3.0, -7.0, 12.0])) == 19.0
    assert walk.spread(np.array([12.0, -7.0, 3.0])) == 19.0
    with pytest.raises(DataError):
        walk.spread(np.array([]))


def stretched(factor):
    def model(peak, first_ua=10):
        width, delay = model_point(peak, first_ua)
        return width * factor, delay
    return model


def test_record_page(tmp_path):
    root = tmp_path / "runs"
    for corner, factor in (("tt", 1.0), ("ss_room", 1.0), ("ss_hot", 1.05), ("ss_cold", 1.0), ("ff_room", 1.0), ("ff_cold", 1.0)):
        write_run(root / f"{corner}_slow_0.0", corner)
        write_sweep(root / f"{corner}_slow_0.0", "fast", model=stretched(factor))
    slow = tmp_path / "tt_slow_1.0"
    write_run(slow)
    write_sweep(slow, "slow")
    walk.write_walk_table(root / "tt_slow_0.0", slow, tmp_path / "walk_table.csv")
    walk.write_record(root, tmp_path / "walk_table.csv", tmp_path / "record.md")
    page = (tmp_path / "record.md").read_text()
    rows = {line.split(" | ")[3]: line.split(" | ") for line in page.splitlines() if line.startswith("| ss |")}
    # 5% wider marks at ss_hot leave 40/150 of 5% of the widest in-table width
    assert float(rows["ss_hot"][4]) == pytest.approx(40 / 150 * 0.05 * (500 + 150 * np.log2(16300 / 10)), rel=0.1)
    assert float(rows["ss_cold"][4]) == pytest.approx(0, abs=2)
    assert "make walk-record" in page.splitlines()[2]


def test_record_without_a_corner_fails(tmp_path):
    root = tmp_path / "runs"
    for corner in ("tt", "ss_room", "ss_hot"):
        write_run(root / corner, corner)
        write_sweep(root / corner, "fast")
    with pytest.raises(DataError, match="no run at ff_cold, ff_room, ss_cold"):
        walk.write_record(root, tmp_path / "walk_table.csv", tmp_path / "record.md")


def test_table_leaves_out_widths_that_fall_back():
    points = [(10, 1000.0, 900.0), (20, 1200.0, 800.0), (40, 1300.0, 700.0), (80, 1298.0, 650.0),
              (160, 1290.0, 620.0), (320, 1400.0, 600.0)]
    kept, left = walk.growing_points(points)
    assert [point[0] for point in kept] == [10, 20, 40, 320]
    assert [point[0] for point in left] == [80, 160]


def test_widths_within_one_step_do_not_grow():
    points = [(10, 1000.0, 900.0), (20, 1200.0, 800.0), (40, 1201.0, 700.0)]
    kept, left = walk.growing_points(points)
    assert len(kept) == 2 and left == [points[2]]


def test_run_folders_name_corner_and_view(tmp_path):
    write_run(tmp_path / "ss_hot_slow_0.0", "ss_hot", extracted=False)
    assert walk.corner_of(tmp_path / "ss_hot_slow_0.0") == "ss_hot"
    assert walk.corner_of(tmp_path / "tt") == "tt"
    conditions, view = walk.run_description(tmp_path / "ss_hot_slow_0.0")
    assert conditions.startswith("ss, 1.08 V, 105 C")
    assert view == "TIA core from its schematic"


def test_commit_of_the_run_comes_from_make(monkeypatch):
    monkeypatch.setenv("WALK_COMMIT", "abc1234")
    assert walk.git_commit() == "abc1234"
