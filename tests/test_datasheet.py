# Datasheet script tests on synthetic runs
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from measure import benches, datasheet, walk
from measure.data import DataError
from measure.signals import ac_figures

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
CORNERS = ("tt", "ss_hot", "ff_cold")
ROW_NAMES = [source for kind, source, *_ in datasheet.CHARACTERISTICS if kind == "row"]
UNITS = {"fast_bandwidth": "MHz", "fast_transimpedance": "kOhm", "threshold_error": "mV"}


def write_table(path, columns):
    """Write a wrdata-style record; a complex vector is two columns of one name."""
    path.parent.mkdir(parents=True, exist_ok=True)
    names = []
    data = []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def write_figures(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# measuring in {path.parent}"] + [f"{name} = {value:.6g}" for name, value in figures.items()]
    path.write_text("\n".join(lines) + "\n")


def first_order(frequency, midband, pole):
    return midband / (1 + 1j * frequency / pole)


def step(time, rise, fall=None):
    """Logic output that rises at rise and falls at fall, with 20 ps edges."""
    high = np.clip((time - rise) / 20e-12 + 0.5, 0, 1)
    if fall is not None:
        high = high * np.clip((fall - time) / 20e-12 + 0.5, 0, 1)
    return VDD * high


def spec_rows(values):
    """values.csv text and table.md text for {row: [(where, value)]}."""
    csv_lines = ["row,where,value,unit,netlist"]
    table = ["| " + " | ".join(datasheet.TABLE_COLUMNS) + " |", "|---|---|---|---|---|---|---|---|"]
    for name in ROW_NAMES:
        places = values.get(name, [])
        unit = UNITS.get(name, "")
        for where, value in places:
            csv_lines.append(f"{name},{where},{value},{unit},schematic")
        if places:
            numbers = [value for _, value in places]
            cells = ["at least 1", f"{min(numbers):.5g}", unit, places[0][0], f"{min(numbers):.5g}", f"{max(numbers):.5g}", "met"]
        else:
            cells = ["at most 10", "", unit, "", "", "", "not measured"]
        table.append(f"| about {name} | " + " | ".join(cells) + " |")
    return "\n".join(csv_lines) + "\n", "\n".join(table) + "\n"


def make_run(root, values=None):
    """A run folder with every record that the script reads, and its configuration."""
    run = root / "build" / "signoff" / "essrx"
    spec = run / "spec"
    spec.mkdir(parents=True)
    if values is None:
        values = {
            "fast_bandwidth": [("tt", 400.0), ("ss_hot", 300.0), ("ff_cold", 450.0)],
            "threshold_error": [("tt sample 1", 0.5), ("tt sample 2", 1.5), ("tt sample 3", 0.9), ("ss_hot sample 1", 2.0)],
        }
    csv_text, table_text = spec_rows(values)
    (spec / "values.csv").write_text(csv_text)
    (spec / "table.md").write_text(table_text)

    # configuration with its included limits
    (root / "signoff").mkdir()
    limits = "".join(f'[[spec]]\nname = "{name}"\nabout = "about {name}"\nunit = "{UNITS.get(name, "")}"\n\n' for name in ROW_NAMES)
    (root / "signoff" / "test.limits.toml").write_text(limits)
    (root / "signoff" / "test.toml").write_text('include = "signoff/test.limits.toml"\n')

    # netlists, the TIA extracted
    (run / "netlists").mkdir()
    (run / "netlists" / "tia.spice").write_text("* tia, extracted by Magic\n")
    (run / "netlists" / "postamp.schematic.spice").write_text("* postamp\n")

    frequency = np.logspace(5, 10, 101)
    for number, corner in enumerate(CORNERS):
        fast = first_order(frequency, 30e3, 400e6)
        slow = first_order(frequency, 90e3, (150 - number) * 1e6)
        write_table(spec / "ac_fast" / corner / "ac_fast.txt", {"frequency": frequency, "zt": fast})
        write_table(spec / "ac_slow" / corner / "ac_slow.txt", {"frequency": frequency, "zt": slow})
        fast_bandwidth = ac_figures(frequency, fast, benches.FAST_MIDBAND_HZ)[1]
        slow_bandwidth = ac_figures(frequency, slow, benches.SLOW_MIDBAND_HZ)[1]
        write_figures(spec / "ac_fast" / corner / "post.log", {"bw_mhz": fast_bandwidth / 1e6, "peaking_db": 0.01 * (number + 1)})
        write_figures(spec / "ac_slow" / corner / "post.log", {"bw_mhz": slow_bandwidth / 1e6})
        write_figures(
            spec / "stability" / corner / "post.log",
            {name: -15.0 - number if "inner" in name else 60.0 + number for name, _, _ in datasheet.LOOP_FIGURES},
        )
        events = {}
        for bench, name, _, _ in datasheet.EVENT_FIGURES:
            figures = events.setdefault(bench, {})
            figures[name] = 1.0 + number + 0.1 * len(figures)
        for bench, figures in events.items():
            write_figures(spec / bench / corner / "post.log", figures)

        # walk: the leading edge comes later for a smaller pulse
        for peak, delay in zip(benches.WALK_PEAKS_UA, (0.9e-9, 0.8e-9, 0.7e-9, 0.6e-9)):
            time = np.arange(0, 15e-9, 5e-12)
            output = step(time, benches.WALK_PULSE_S + delay, benches.WALK_PULSE_S + 3e-9)
            folder = spec / "walk" / corner
            write_table(folder / f"walk_{peak}ua.txt", {"time": time, "v(tdc_lo)": output, "v(vddd)": np.full_like(time, VDD), "cm": np.full_like(time, 0.7)})
        write_figures(spec / "walk" / corner / "post.log", {f"delay_{peak}ua_ns": delay for peak, delay in zip(benches.WALK_PEAKS_UA, (0.9, 0.8, 0.7, 0.6))})

        # compensated walk: edges that come earlier for a larger pulse, and their corrected times
        folder = spec / "walk_compensated" / corner
        time = np.arange(0, 8e-9, 5e-12)
        corrected = {}
        for order, peak in enumerate(walk.COMPENSATED_PEAKS_UA):
            leading = walk.COMPENSATED_PEAK_S + (1.2 - 0.1 * order) * 1e-9
            output = step(time, leading, leading + (1.5 + 0.2 * order) * 1e-9)
            write_table(folder / f"walk_compensated_{walk.peak_text(peak)}.txt", {"time": time, "v(tdc_lo)": output, "v(vddd)": np.full_like(time, VDD)})
            corrected[f"time_{peak:.0f}ua_ps"] = -600.0 + 2.0 * order
        write_figures(folder / "post.log", corrected)

    # function bench at tt: each pulse gives known leading and trailing edges
    fast, slow = benches.FUNCTION_PULSES
    time = np.arange(fast["peak_s"] - 100e-9, slow["peak_s"] + 50e-9, 10e-12)
    low = step(time, fast["peak_s"] + 0.9e-9, fast["peak_s"] + 2.5e-9) + step(time, slow["peak_s"] - 0.6e-9, slow["peak_s"] + 5.8e-9)
    high = step(time, fast["peak_s"] + 1.0e-9, fast["peak_s"] + 2.3e-9) + step(time, slow["peak_s"] - 0.3e-9, slow["peak_s"] + 5.3e-9)
    branch = 0.1 * (np.exp(-0.5 * ((time - fast["peak_s"]) / 0.13e-9) ** 2) + np.exp(-0.5 * ((time - slow["peak_s"]) / 1.3e-9) ** 2))
    write_table(spec / "function" / "tt" / "function.txt", {"time": time, "v(tdc_lo)": low, "v(tdc_hi)": high, "v(vddd)": np.full_like(time, VDD), "branch_a": branch, "branch_b": branch})

    # noise: flat 100 nV/rtHz over a flat 20 kOhm
    frequency = np.logspace(4, 9, 101)
    write_table(spec / "noise_fast" / "tt" / "noise_fast.txt", {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 100e-9)})
    write_table(spec / "noise_fast" / "tt" / "noise_ac.txt", {"frequency": frequency, "zt": np.full(frequency.shape, 20e3 + 0j)})
    write_figures(spec / "noise_fast" / "tt" / "post.log", {"out_rms_uv": 3162.0, "in_rms_na": 5e-3 * np.sqrt(1e9 - 1e4)})

    # calibration: one sample whose search lasts 700 ns
    sample = spec / "calibration" / "tt_sample_1"
    write_figures(sample / "post.log", {"cal_lo_code": -4, "residual_lo_mv": -0.12, "cal_hi_code": 7, "residual_hi_mv": 0.54})
    time = np.arange(0, 1e-6, 1e-9)
    write_table(sample / "calibration.txt", {"time": time, "v(busy)": step(time, 70e-9, 770e-9)})
    return run


def run_script(root, run, *extra):
    return subprocess.run(
        [sys.executable, "-m", "measure.datasheet", str(run), "--name", "test run 7",
         "--config", str(root / "signoff" / "test.toml"), "--plots", str(root / "plots"), *extra],
        cwd=ROOT, capture_output=True, text=True,
    )


@pytest.mark.parametrize("places", [
    [("tt", 32.0), ("ss_hot", 30.0), ("ff_cold", 34.0)],
    [("ff_cold", 34.0), ("ss_hot", 30.0), ("tt", 32.0)],
    [("ss_hot", 30.0), ("tt", 32.0), ("ff_cold", 34.0)],
])
def test_summary_takes_least_typical_greatest(places):
    print("summary of", places)
    assert datasheet.summary(places) == (30.0, 32.0, 34.0)


def test_summary_of_samples_takes_median_at_tt():
    places = [("tt sample 1", 0.5), ("tt sample 2", 1.5), ("tt sample 3", 0.9), ("ss_hot sample 1", 2.2)]
    assert datasheet.summary(places) == (0.5, 0.9, 2.2)


def test_summary_at_tt_alone_has_no_spread():
    assert datasheet.summary([("tt", 104.2)]) == (None, 104.2, None)


@pytest.mark.parametrize("order", [1, -1])
def test_characteristics_row_in_both_orders(tmp_path, order):
    places = [("tt", 400.0), ("ss_hot", 300.0), ("ff_cold", 450.0)][::order]
    run = make_run(tmp_path, {"fast_bandwidth": places})
    rows = datasheet.characteristics(run, tmp_path / "signoff" / "test.toml")
    row = next(row for row in rows if row[0] == "-3 dB bandwidth" and row[1] == "fast range")
    print("bandwidth row:", row)
    assert row[2:7] == ["3 corners", "300", "400", "450", "MHz"]
    assert row[8] == "TIA extracted, rest schematic"
    model = next(row for row in rows if row[0].startswith("Model against"))
    assert model[2] == "not measured"


def test_model_row_says_it_is_the_model(tmp_path):
    places = [("tt", 0.31), ("ss_hot", 0.29), ("ff_cold", 0.33)]
    run = make_run(tmp_path, {"model_agreement": places})
    rows = datasheet.characteristics(run, tmp_path / "signoff" / "test.toml")
    model = next(row for row in rows if row[0].startswith("Model against"))
    print("model row:", model)
    assert model[2:6] == ["3 corners", "0.29", "0.31", "0.33"]
    assert model[8] == "Verilog-A model against TIA extracted, rest schematic"


def test_bench_figure_rows_take_each_corner(tmp_path):
    run = make_run(tmp_path)
    rows = datasheet.characteristics(run, tmp_path / "signoff" / "test.toml")
    slow = next(row for row in rows if row[0] == "-3 dB bandwidth" and row[1] == "slow range")
    assert [float(cell) for cell in slow[3:6]] == pytest.approx([148, 150, 150], rel=0.005)
    inner = next(row for row in rows if row[1] == "fast range" and "inner" in row[0])
    assert inner[3:6] == ["-17", "-15", "-15"]


def test_table_that_disagrees_with_values_fails(tmp_path):
    run = make_run(tmp_path)
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 450 |", "| 405 |"))
    with pytest.raises(DataError, match="Greatest"):
        datasheet.characteristics(run, tmp_path / "signoff" / "test.toml")


def test_ac_curve_of_first_order_response(tmp_path):
    run = make_run(tmp_path)
    curves = datasheet.ac_curves(run / "spec", "ac_fast", ["tt"], benches.FAST_MIDBAND_HZ)
    _, _, midband, bandwidth = curves["tt"]
    print(f"midband {midband:.1f} Ohm, bandwidth {bandwidth / 1e6:.1f} MHz")
    assert midband == pytest.approx(30e3, rel=0.01)
    assert bandwidth == pytest.approx(400e6, rel=0.01)


def test_walk_delays_follow_the_pulse(tmp_path):
    run = make_run(tmp_path)
    delays = datasheet.walk_delays(run / "spec" / "walk" / "tt")
    assert [delays[peak] * 1e9 for peak in benches.WALK_PEAKS_UA] == pytest.approx([0.9, 0.8, 0.7, 0.6], abs=0.01)


def test_walk_edge_long_before_the_pulse_is_ignored(tmp_path):
    time = np.arange(0, 15e-9, 5e-12)
    for peak in benches.WALK_PEAKS_UA:
        output = step(time, 0.5e-9, 1e-9) + step(time, benches.WALK_PULSE_S + 0.5e-9)
        write_table(tmp_path / f"walk_{peak}ua.txt", {"time": time, "v(tdc_lo)": output, "v(vddd)": np.full_like(time, VDD), "cm": np.zeros_like(time)})
    write_figures(tmp_path / "post.log", {f"delay_{peak}ua_ns": 0.5 for peak in benches.WALK_PEAKS_UA})
    delays = datasheet.walk_delays(tmp_path)
    assert delays[20] == pytest.approx(0.5e-9, abs=0.01e-9)


def test_pulse_marks_keep_leading_before_trailing(tmp_path):
    run = make_run(tmp_path)
    fast, slow = datasheet.pulse_marks(run / "spec" / "function" / "tt")
    expected = {
        ("fast", "lo"): (0.9, 2.5), ("fast", "hi"): (1.0, 2.3),
        ("slow", "lo"): (-0.6, 5.8), ("slow", "hi"): (-0.3, 5.3),
    }
    for pulse in (fast, slow):
        for side in ("lo", "hi"):
            trace = pulse["traces"][side]
            leading, trailing = expected[(pulse["name"], side)]
            print(pulse["name"], side, trace["leading"], trace["trailing"])
            assert trace["marks"] == 2
            assert trace["leading"] * 1e9 == pytest.approx(leading, abs=0.02)
            assert trace["trailing"] * 1e9 == pytest.approx(trailing, abs=0.02)


def test_noise_density_referred_to_the_input(tmp_path):
    run = make_run(tmp_path)
    frequency, output, referred, input_rms = datasheet.noise_densities(run / "spec" / "noise_fast" / "tt")
    assert output[0] == pytest.approx(100e-9)
    assert referred[0] == pytest.approx(5e-12)
    assert input_rms == pytest.approx(5e-12 * np.sqrt(1e9 - 1e4), rel=0.01)


def test_search_time_from_cal_busy(tmp_path):
    run = make_run(tmp_path)
    duration = datasheet.search_time(run / "spec" / "calibration" / "tt_sample_1" / "calibration.txt")
    assert duration == pytest.approx(700e-9, abs=1e-9)
    header, rows = datasheet.calibration_table(run)
    assert rows[0][:8] == ["tt", "1", "-4", "-6", "7", "10.5", "-0.12", "0.54"]
    assert rows[0][8] == "0.700 (140 cycles)"


def test_whole_run_makes_tables_and_plots(tmp_path):
    run = make_run(tmp_path)
    result = run_script(tmp_path, run)
    print(result.stderr)
    assert result.returncode == 0
    assert "## Characteristics of test run 7" in result.stdout
    assert "| 3 corners | 300 | 400 | 450 | MHz |" in result.stdout
    for name in ("ac_response", "pulses", "walk", "walk_compensated", "noise"):
        path = tmp_path / "plots" / f"{name}.png"
        assert path.stat().st_size < 150 * 1024
        with Image.open(path) as image:
            assert "test run 7" in image.info["Title"]
            assert image.info["Software"] == datasheet.SCRIPT


def test_missing_run_folder_fails(tmp_path):
    make_run(tmp_path)
    result = run_script(tmp_path, tmp_path / "no_such_run")
    assert result.returncode == 1
    assert "no spec folder" in result.stderr


def test_garbled_values_row_fails(tmp_path):
    run = make_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + "walk,tt,0.3x,ns,schematic\n")
    result = run_script(tmp_path, run)
    assert result.returncode == 1
    assert "unparsed value '0.3x'" in result.stderr


def test_plot_that_disagrees_with_its_bench_fails(tmp_path):
    run = make_run(tmp_path)
    write_figures(run / "spec" / "walk" / "ss_hot" / "post.log", {"delay_20ua_ns": 0.45, "delay_50ua_ns": 0.8, "delay_100ua_ns": 0.7, "delay_250ua_ns": 0.6})
    with pytest.raises(DataError, match="delay_20ua_ns is 0.9 from the record but 0.45"):
        datasheet.walk_delays(run / "spec" / "walk" / "ss_hot")


def test_missing_record_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "noise_fast" / "tt" / "noise_fast.txt").unlink()
    result = run_script(tmp_path, run)
    assert result.returncode == 1
    assert "noise_fast.txt: no such data file" in result.stderr


def test_event_table_puts_each_figure_under_its_corner(tmp_path):
    run = make_run(tmp_path)
    write_figures(run / "spec" / "overload" / "ss_hot" / "post.log", {
        "input_max_fast_v": 1.229, "input_max_slow_v": 0.989, "extra_marks": 2,
        "recovery_shift_fast_ps": 7.8, "recovery_shift_slow_ps": 5.3})
    header, rows = datasheet.event_table(run)
    assert header == ["Figure", "Unit", "tt", "ss_hot", "ff_cold"]
    labels = [row[0] for row in rows]
    assert labels == [label for _, _, label, _ in datasheet.EVENT_FIGURES]
    assert rows[0][1:] == ["V", "1", "1.229", "3"]
    assert rows[2][3] == "2"
    assert rows[1][3] == "0.989"


def test_event_table_leaves_out_a_corner_without_the_bench(tmp_path):
    run = make_run(tmp_path)
    for path in (run / "spec" / "startup_zero" / "ff_cold").iterdir():
        path.unlink()
    (run / "spec" / "startup_zero" / "ff_cold").rmdir()
    header, _ = datasheet.event_table(run)
    assert header == ["Figure", "Unit", "tt", "ss_hot"]


def test_event_table_with_a_missing_figure_fails(tmp_path):
    run = make_run(tmp_path)
    write_figures(run / "spec" / "function" / "tt" / "post.log", {"extra_marks": 0, "blank_fast_to_slow_ns": 2.5})
    with pytest.raises(DataError, match="function at tt: no figure blank_slow_to_fast_ns"):
        datasheet.event_table(run)


def test_event_table_with_a_garbled_figure_fails(tmp_path):
    run = make_run(tmp_path)
    path = run / "spec" / "overload" / "tt" / "post.log"
    path.write_text(path.read_text() + "extra_marks = two\n")
    with pytest.raises(DataError):
        datasheet.event_table(run)


def test_compensated_times_before_and_after(tmp_path):
    run = make_run(tmp_path)
    before, after = datasheet.compensated_times(run / "spec" / "walk_compensated" / "tt")
    peaks = walk.COMPENSATED_PEAKS_UA
    assert before[peaks[0]] == pytest.approx(1200, abs=6)
    assert before[peaks[-1]] == pytest.approx(500, abs=6)
    assert after[peaks[-1]] == pytest.approx(-586)


def test_compensated_times_without_a_figure_fail(tmp_path):
    run = make_run(tmp_path)
    folder = run / "spec" / "walk_compensated" / "tt"
    write_figures(folder / "post.log", {"time_11ua_ps": -600.0})
    with pytest.raises(DataError, match="no figure time_28ua_ps"):
        datasheet.compensated_times(folder)
