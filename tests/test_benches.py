# Bench figure tests on synthetic records
import numpy as np
import pytest

from measure import benches
from measure.data import DataError


def write_table(path, columns):
    """Write a wrdata-style record; a complex vector is two columns of one name."""
    pairs = list(columns.items()) if isinstance(columns, dict) else list(columns)
    names = [name for name, _ in pairs]
    rows = np.column_stack([values for _, values in pairs])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, text = line.partition(" = ")
        values[name] = float(text)
    return values


VDD = 1.2


def code_bits(code):
    unsigned = code + 128 if code < 0 else code
    return [(unsigned >> bit) & 1 for bit in range(7)]


def calibration_record(path, error_lo_mv, error_hi_mv, code_lo, code_hi, busy_until=1.0e-6):
    start, stop = benches.CALIBRATION_RAMP_S
    middle = (start + stop) / 2
    time = np.arange(0, stop + 10e-9, 0.5e-9)
    ramp = np.interp(time, [0, start - 10e-9, start, middle, stop, stop + 10e-9], [0, 0, 25e-3, 95e-3, 25e-3, 0])
    columns = {"time": time}
    for side, branch, code, error, zero in (
        ("lo", "branch_a", 27, error_lo_mv, 2e-3),
        ("hi", "branch_b", 40, error_hi_mv, -3e-3),
    ):
        columns[branch] = zero + ramp
        trip = (code * 1.5 + error) * 1e-3
        columns[f"v(tdc_{side})"] = np.where(ramp > trip, VDD, 0.0)
    columns["v(busy)"] = np.where((time > 0.1e-6) & (time < busy_until), VDD, 0.0)
    for prefix, code in (("clo", code_lo), ("chi", code_hi)):
        for bit, level in enumerate(code_bits(code)):
            columns[f"v({prefix}{bit})"] = np.full_like(time, level * VDD)
    write_table(path / "calibration.txt", columns)


@pytest.mark.parametrize("error_lo, error_hi", [(1.2, -0.4), (-0.4, 1.2)])
def test_calibration_takes_worst_comparator(tmp_path, capsys, error_lo, error_hi):
    calibration_record(tmp_path, error_lo, error_hi, -5, 9)
    benches.bench_calibration(tmp_path)
    values = figures(capsys)
    assert values["residual_lo_mv"] == pytest.approx(error_lo, abs=0.1)
    assert values["residual_hi_mv"] == pytest.approx(error_hi, abs=0.1)
    assert values["threshold_error_mv"] == pytest.approx(1.2, abs=0.1)
    assert values["cal_lo_code"] == -5
    assert values["cal_hi_code"] == 9


@pytest.mark.parametrize("code_lo, code_hi, offset", [(-12, 5, -18.0), (5, -12, -18.0), (3, 7, 10.5)])
def test_untrimmed_offset_takes_larger_code(tmp_path, capsys, code_lo, code_hi, offset):
    calibration_record(tmp_path, 0.0, 0.0, code_lo, code_hi)
    benches.bench_calibration(tmp_path)
    assert figures(capsys)["untrimmed_offset_mv"] == pytest.approx(offset)


def test_calibration_still_busy_fails(tmp_path):
    calibration_record(tmp_path, 0.0, 0.0, 0, 0, busy_until=benches.CALIBRATION_ZERO_S[0] + 10e-9)
    with pytest.raises(DataError, match="not finished"):
        benches.bench_calibration(tmp_path)


def test_calibration_missing_record_fails(tmp_path):
    with pytest.raises(DataError):
        benches.bench_calibration(tmp_path)


def walk_records(path, delays_ns):
    time = np.arange(0, 30e-9, 2e-12)
    for peak, delay in zip(benches.WALK_PEAKS_UA, delays_ns):
        edge = benches.WALK_PULSE_S + delay * 1e-9
        write_table(
            path / f"walk_{peak}ua.txt",
            {
                "time": time,
                "v(tdc_lo)": np.where(time > edge, VDD, 0.0),
                "v(vddd)": np.full_like(time, VDD),
                "cm": 0.7 + 0.05 * np.exp(-(((time - 10e-9) / 0.2e-9) ** 2)),
            },
        )


@pytest.mark.parametrize("delays", [(1.9, 1.2, 0.9, 0.7), (0.7, 0.9, 1.2, 1.9)])
def test_walk_is_spread_of_delays(tmp_path, capsys, delays):
    walk_records(tmp_path, delays)
    benches.bench_walk(tmp_path)
    values = figures(capsys)
    assert values["walk_ns"] == pytest.approx(1.2, abs=0.01)
    assert values["delay_20ua_ns"] == pytest.approx(delays[0], abs=0.01)
    assert values["input_cm_rise_mv"] == pytest.approx(50, abs=1)


def test_walk_without_edge_fails(tmp_path):
    walk_records(tmp_path, (1.0, 1.0, 1.0, 1.0))
    time = np.arange(0, 30e-9, 2e-12)
    write_table(
        tmp_path / "walk_50ua.txt",
        {"time": time, "v(tdc_lo)": np.zeros_like(time), "v(vddd)": np.full_like(time, VDD), "cm": np.full_like(time, 0.7)},
    )
    with pytest.raises(DataError, match="no leading edge"):
        benches.bench_walk(tmp_path)


def startup_records(path, settle_fast, settle_slow, nbias_end=0.5):
    (path / "startup_op.txt").write_text(
        "v(xdut.nbias) = 5.000000e-01\nv(xdut.pbias) = 7.000000e-01\nv(xdut.ndac) = 4.000000e-01\n"
    )
    for name, ramp, settle in (("fast", 100e-9, settle_fast), ("slow", 1e-3, settle_slow)):
        time = np.linspace(0, ramp + 5e-6, 5001)
        rise = np.clip((time - ramp) / settle, 0, 1) if settle > 0 else np.ones_like(time)
        write_table(
            path / f"startup_{name}.txt",
            {
                "time": time,
                "v(vdda)": np.clip(time / ramp, 0, 1) * VDD,
                "v(xdut.nbias)": nbias_end * rise,
                "v(xdut.pbias)": np.full_like(time, 0.7),
                "v(xdut.ndac)": np.full_like(time, 0.4),
                "cm": np.full_like(time, 0.7),
                "v(tdc_lo)": np.zeros_like(time),
                "v(tdc_hi)": np.zeros_like(time),
            },
        )


@pytest.mark.parametrize("fast, slow", [(2e-6, 0.5e-6), (0.5e-6, 2e-6)])
def test_startup_takes_worse_ramp(tmp_path, capsys, fast, slow):
    startup_records(tmp_path, fast, slow)
    benches.bench_startup(tmp_path)
    values = figures(capsys)
    # the bias enters its 1% band at 99% of the linear rise
    assert values["settle_us"] == pytest.approx(0.99 * 2.0, abs=0.01)


def test_startup_dead_bias_fails(tmp_path):
    startup_records(tmp_path, 1e-6, 1e-6, nbias_end=0.02)
    with pytest.raises(DataError, match="did not start"):
        benches.bench_startup(tmp_path)


STARTUP_ZERO_OP = {
    "xdut.nbias": 0.39,
    "xdut.pbias": 0.67,
    "xdut.ndac": 0.30,
    "xdut.xdaclo.von": 0.73,
    "xdut.xdachi.von": 0.73,
}


def startup_zero_records(path, reach_s, op_lines=None):
    """Each line rises linearly from its zero state to its operating point at reach_s[line], or stays at zero."""
    lines = STARTUP_ZERO_OP if op_lines is None else op_lines
    (path / "startup_zero_op.txt").write_text(
        "".join(f"v({line}) = {value:.10e}\n" for line, value in lines.items())
    )
    time = np.arange(0, 2e-6 + 0.5e-9, 1e-9)
    columns = {"time": time}
    for line, value in STARTUP_ZERO_OP.items():
        reach = reach_s.get(line)
        start = VDD if line == "xdut.pbias" else 0.0
        share = np.zeros_like(time) if reach is None else np.clip(time / reach, 0, 1)
        columns[f"v({line})"] = start + (value - start) * share
    write_table(path / "startup_zero.txt", columns)


def all_lines_at(reach_s):
    return {line: reach_s for line in STARTUP_ZERO_OP}


def test_startup_zero_all_loops_start(tmp_path, capsys):
    reach = all_lines_at(1e-6)
    reach["xdut.nbias"] = 0.2e-6
    startup_zero_records(tmp_path, reach)
    benches.bench_startup_zero(tmp_path)
    values = figures(capsys)
    assert values["started"] == 3
    assert values["reference_started"] == 1
    # each line enters its 1% band at 99% of its linear rise
    assert values["dac_lo_settle_us"] == pytest.approx(0.99, abs=0.005)
    assert values["settle_us"] == pytest.approx(0.99, abs=0.005)


@pytest.mark.parametrize("reference, dac, worst", [(1.5e-6, 0.5e-6, 1.5), (0.5e-6, 1.5e-6, 1.5)])
def test_startup_zero_takes_slowest_loop(tmp_path, capsys, reference, dac, worst):
    reach = all_lines_at(reference)
    reach["xdut.xdachi.von"] = dac
    startup_zero_records(tmp_path, reach)
    benches.bench_startup_zero(tmp_path)
    values = figures(capsys)
    assert values["reference_settle_us"] == pytest.approx(0.99 * reference * 1e6, abs=0.005)
    assert values["dac_hi_settle_us"] == pytest.approx(0.99 * dac * 1e6, abs=0.005)
    assert values["settle_us"] == pytest.approx(0.99 * worst, abs=0.005)


def test_startup_zero_counts_dead_loops(tmp_path, capsys):
    reach = all_lines_at(0.5e-6)
    del reach["xdut.xdaclo.von"]
    del reach["xdut.pbias"]
    startup_zero_records(tmp_path, reach)
    benches.bench_startup_zero(tmp_path)
    values = figures(capsys)
    assert values["started"] == 1
    assert values["reference_started"] == 0
    assert values["dac_lo_started"] == 0
    assert values["dac_hi_started"] == 1
    assert "settle_us" not in values


def test_startup_zero_line_short_of_its_operating_point(tmp_path, capsys):
    startup_zero_records(tmp_path, all_lines_at(0.5e-6))
    # ndac ends 3% low, outside the 2% allowed
    (tmp_path / "startup_zero_op.txt").write_text(
        "".join(
            f"v({line}) = {value * (1.03 if line == 'xdut.ndac' else 1):.10e}\n"
            for line, value in STARTUP_ZERO_OP.items()
        )
    )
    benches.bench_startup_zero(tmp_path)
    values = figures(capsys)
    assert values["reference_started"] == 0
    assert values["started"] == 2


def test_startup_zero_missing_operating_point_fails(tmp_path):
    lines = dict(STARTUP_ZERO_OP)
    del lines["xdut.xdachi.von"]
    startup_zero_records(tmp_path, all_lines_at(0.5e-6), op_lines=lines)
    with pytest.raises(DataError, match="no operating point of xdut.xdachi.von"):
        benches.bench_startup_zero(tmp_path)


def test_startup_zero_garbled_operating_point_fails(tmp_path):
    startup_zero_records(tmp_path, all_lines_at(0.5e-6))
    with open(tmp_path / "startup_zero_op.txt", "a") as handle:
        handle.write("v(xdut.nbias) = nan-ish\n")
    with pytest.raises(DataError, match="unparsed line"):
        benches.bench_startup_zero(tmp_path)


def test_startup_zero_operating_point_not_a_number_fails(tmp_path):
    lines = dict(STARTUP_ZERO_OP)
    lines["xdut.ndac"] = float("nan")
    startup_zero_records(tmp_path, all_lines_at(0.5e-6), op_lines=lines)
    with pytest.raises(DataError, match="no operating point of xdut.ndac"):
        benches.bench_startup_zero(tmp_path)


def test_startup_zero_missing_record_fails(tmp_path):
    startup_zero_records(tmp_path, all_lines_at(0.5e-6))
    (tmp_path / "startup_zero.txt").unlink()
    with pytest.raises(DataError, match="no such data file"):
        benches.bench_startup_zero(tmp_path)


def test_startup_zero_missing_vector_fails(tmp_path):
    startup_zero_records(tmp_path, all_lines_at(0.5e-6))
    path = tmp_path / "startup_zero.txt"
    path.write_text(path.read_text().replace("v(xdut.xdaclo.von)", "v(xdut.xdaclo.vx)"))
    with pytest.raises(DataError, match="no vector"):
        benches.bench_startup_zero(tmp_path)


def test_ac_fast_figures(tmp_path, capsys):
    frequency = np.logspace(6, 10, 400)
    response = 26e3 / (1 + 1j * frequency / 350e6)
    write_table(tmp_path / "ac_fast.txt", [("frequency", frequency), ("zt", response.real), ("zt", response.imag)])
    benches.bench_ac_fast(tmp_path)
    values = figures(capsys)
    assert values["zt_kohm"] == pytest.approx(26, rel=0.005)
    assert values["bw_mhz"] == pytest.approx(350, rel=0.01)


def injection_records(path, name, loop, injected, frequency):
    # an inverting stage of gain A = T (1 + k) into a load of ratio k
    ratio = 0.25
    gain = loop * (1 + ratio)
    drive = (gain + ratio) / (1 + gain + ratio)
    load = drive - 1
    into_drive = 1 - ratio / (gain + 1 + ratio)
    scale = injected
    write_table(
        path / f"stab_{name}_v.txt",
        [("frequency", frequency), ("drive", (scale * drive).real), ("drive", (scale * drive).imag),
         ("load", (scale * load).real), ("load", (scale * load).imag)],
    )
    write_table(
        path / f"stab_{name}_i.txt",
        [("frequency", frequency), ("into_drive", (scale * into_drive).real), ("into_drive", (scale * into_drive).imag)],
    )


def two_pole(frequency, dc_gain, second_pole):
    return dc_gain / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / second_pole))


@pytest.mark.parametrize("weak", ["outer_fast", "cm_slow"])
def test_stability_takes_lowest_margin(tmp_path, capsys, weak):
    frequency = np.logspace(3, 11, 1601)
    for loop, range_name, injected in benches.STABILITY_LOOPS:
        name = f"{loop}_{range_name}" if range_name else loop
        if loop == "inner":
            gain = 0.3 / (1 + 1j * frequency / 1e9)
        elif name == weak:
            gain = two_pole(frequency, 1000.0, 100e6)
        else:
            gain = two_pole(frequency, 1000.0, 1e9)
        injection_records(tmp_path, name, gain, injected, frequency)
    benches.bench_stability(tmp_path)
    values = figures(capsys)
    assert values[f"pm_{weak}_deg"] == pytest.approx(52, abs=1)
    assert values["pm_min_deg"] == pytest.approx(values[f"pm_{weak}_deg"])
    assert values["inner_fast_peak_db"] == pytest.approx(20 * np.log10(0.3), abs=0.1)
    assert "pm_inner_fast_deg" not in values
    assert values["outer_slow_dc_db"] == pytest.approx(60, abs=0.1)
    assert values["inner_slow_dc_db"] == pytest.approx(20 * np.log10(0.3), abs=0.1)


def test_stability_missing_run_fails(tmp_path):
    with pytest.raises(DataError, match="no such data file"):
        benches.bench_stability(tmp_path)


@pytest.mark.parametrize("direction", [1, -1])
def test_dac_step_figures(direction):
    codes = np.arange(-64, 64)[::direction]
    levels = -1.5 * codes.astype(float)
    levels[codes > 10] -= 0.4  # one wide step between codes 10 and 11
    lsb, worst = benches.step_figures(codes, levels)
    assert lsb == pytest.approx(1.5, abs=0.02)
    assert worst == pytest.approx(1.9, abs=1e-9)


def test_dac_step_not_monotonic_fails():
    codes = np.arange(-64, 64)
    levels = -1.5 * codes.astype(float)
    levels[70] = levels[69] + 0.1
    with pytest.raises(DataError, match="does not rise"):
        benches.step_figures(codes, levels)


@pytest.mark.parametrize("bandwidth_hz", [180e6, 420e6])
def test_ac_tia_figures(tmp_path, capsys, bandwidth_hz):
    frequency = np.logspace(6, 10, 400)
    response = 14e3 / (1 + 1j * frequency / bandwidth_hz)
    write_table(tmp_path / "ac_tia.txt", [("frequency", frequency), ("zt", response.real), ("zt", response.imag)])
    benches.bench_ac_tia(tmp_path)
    values = figures(capsys)
    assert values["zt_kohm"] == pytest.approx(14, rel=0.005)
    assert values["bw_mhz"] == pytest.approx(bandwidth_hz / 1e6, rel=0.01)


def test_ac_tia_missing_record_fails(tmp_path):
    with pytest.raises(DataError):
        benches.bench_ac_tia(tmp_path)


def test_ac_tia_garbled_record_fails(tmp_path):
    (tmp_path / "ac_tia.txt").write_text(" frequency zt zt\n 1e6 nan\n")
    with pytest.raises(DataError):
        benches.bench_ac_tia(tmp_path)


# Function bench: range changes at 2.05 us and 2.285 us, rest -41.5 mV in both ranges
FAST_PEAK, SLOW_PEAK = 2.00e-6, 2.25e-6
TO_SLOW, TO_FAST = 2.05e-6, 2.285e-6
REST = -41.5e-3


def function_record(path, kicks=((0.2, 1.5e-9), (-0.15, 1.0e-9)), spurious=(), drop=None, return_range=True, busy_end=0.5e-6):
    """Marks of both pulses, and branch A kicked after each range change by (volts, time constant).

    spurious holds (side, start, stop) pulses added to a comparator output.
    """
    events = [0.5e-6, FAST_PEAK, SLOW_PEAK, TO_SLOW, TO_FAST]
    fine = np.concatenate([np.arange(when - 10e-9, when + 40e-9, 10e-12) for when in events])
    time = np.unique(np.concatenate((np.arange(0, 2.31e-6, 2e-9), fine, [2.31e-6])))
    time = time[(time >= 0) & (time <= 2.31e-6)]

    # range pin with 100 ps edges, crossing mid-rail 50 ps after each change starts
    points = [0, TO_SLOW, TO_SLOW + 100e-12]
    levels = [0, 0, VDD]
    if return_range:
        points += [TO_FAST, TO_FAST + 100e-12]
        levels += [VDD, 0]
    range_pin = np.interp(time, points, levels)

    branch = np.full_like(time, REST)
    for (height, tau), change in zip(kicks, (TO_SLOW, TO_FAST)):
        after = time >= change + 50e-12
        branch[after] += height * np.exp(-(time[after] - change - 50e-12) / tau)

    outputs = {}
    for side, fast_edges, slow_edges in (
        ("lo", (0.91e-9, 2.48e-9), (-0.62e-9, 5.83e-9)),
        ("hi", (0.97e-9, 2.37e-9), (-0.35e-9, 5.35e-9)),
    ):
        high = np.zeros_like(time, dtype=bool)
        for peak, (lead, trail) in ((FAST_PEAK, fast_edges), (SLOW_PEAK, slow_edges)):
            high |= (time > peak + lead) & (time < peak + trail)
        # toggling during the search counts for nothing
        high |= (time > 0.2e-6) & (time < 0.21e-6)
        for which, start, stop in spurious:
            if which == side:
                high |= (time > start) & (time < stop)
        outputs[f"v(tdc_{side})"] = np.where(high, VDD, 0.0)

    columns = {
        "time": time,
        **outputs,
        "v(busy)": np.where((time > 0.05e-6) & (time < busy_end), VDD, 0.0),
        "v(range)": range_pin,
        "v(vdda)": np.full_like(time, VDD),
        "v(vddd)": np.full_like(time, VDD),
        "supply_a": np.full_like(time, 5e-3),
        "supply_d": np.full_like(time, 1e-3),
        "branch_a": branch,
        "branch_b": branch,
    }
    if drop:
        del columns[drop]
    write_table(path / "function.txt", columns)


@pytest.mark.parametrize("kicks", [((0.2, 1.5e-9), (-0.15, 1.0e-9)), ((-0.15, 1.0e-9), (0.2, 1.5e-9))])
def test_function_blanking_in_both_directions(tmp_path, capsys, kicks):
    function_record(tmp_path, kicks=kicks)
    benches.bench_function(tmp_path)
    values = figures(capsys)
    assert values["marks"] == 8
    assert values["extra_marks"] == 0
    assert values["rest_fast_mv"] == pytest.approx(-41.5, abs=0.01)
    assert values["rest_slow_mv"] == pytest.approx(-41.5, abs=0.01)
    # an exponential enters the 5 mV band after tau ln(kick / 5 mV)
    for name, (height, tau) in zip(("fast_to_slow", "slow_to_fast"), kicks):
        assert values[f"blank_{name}_ns"] == pytest.approx(tau * np.log(abs(height) / 5e-3) * 1e9, abs=0.02)
        assert values[f"swing_{name}_mv"] == pytest.approx(height * 1e3, rel=0.01)
    assert values["fast_lo_lead_ns"] == pytest.approx(0.91, abs=0.01)
    assert values["slow_hi_trail_ns"] == pytest.approx(5.35, abs=0.01)
    assert values["supply_mw"] == pytest.approx(7.2, rel=1e-3)


@pytest.mark.parametrize(
    "spurious, extra",
    [
        ((("lo", 2.0514e-6, 2.0540e-6),), 2),
        ((("lo", 2.0514e-6, 2.0540e-6), ("hi", 2.0515e-6, 2.0537e-6)), 4),
        ((("hi", 2.2861e-6, 2.2875e-6),), 2),
        # a second pulse inside the window of a true mark
        ((("lo", FAST_PEAK + 4e-9, FAST_PEAK + 5e-9),), 2),
        # a comparator left high at the end of the record
        ((("hi", 2.30e-6, 2.32e-6),), 1),
    ],
)
def test_function_counts_every_edge_outside_the_marks(tmp_path, capsys, spurious, extra):
    function_record(tmp_path, spurious=spurious)
    benches.bench_function(tmp_path)
    values = figures(capsys)
    assert values["marks"] == 8
    assert values["extra_marks"] == extra


@pytest.mark.parametrize(
    "spurious, extra",
    [
        # high from the last trial, falling once the threshold arrives
        ((("lo", 0.45e-6, 0.5004e-6),), 0),
        ((("lo", 0.45e-6, 0.5004e-6), ("hi", 0.45e-6, 0.5011e-6)), 0),
        # the same, then a pulse of its own
        ((("hi", 0.45e-6, 0.5004e-6), ("hi", 0.6e-6, 0.61e-6)), 2),
        # low at the end of the search, then high
        ((("lo", 0.5004e-6, 0.5100e-6),), 2),
    ],
)
def test_function_edge_that_ends_the_search(tmp_path, capsys, spurious, extra):
    function_record(tmp_path, spurious=spurious, busy_end=0.5e-6)
    benches.bench_function(tmp_path)
    assert figures(capsys)["extra_marks"] == extra


def test_function_missing_range_pin_fails(tmp_path):
    function_record(tmp_path, drop="v(range)")
    with pytest.raises(DataError, match="v\\(range\\)"):
        benches.bench_function(tmp_path)


def test_function_range_not_changed_back_fails(tmp_path):
    function_record(tmp_path, return_range=False)
    with pytest.raises(DataError, match="change to slow once and back once"):
        benches.bench_function(tmp_path)


def test_function_change_back_inside_the_slow_window_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "FUNCTION_PULSES", (benches.FUNCTION_PULSES[0], {**benches.FUNCTION_PULSES[1], "after_s": 40e-9}))
    function_record(tmp_path)
    with pytest.raises(DataError, match="do not lie between the pulses"):
        benches.bench_function(tmp_path)


def test_function_unsettled_branch_fails(tmp_path):
    function_record(tmp_path, kicks=((0.2, 1.5e-9), (-0.15, 20e-9)))
    with pytest.raises(DataError, match="slow to fast"):
        benches.bench_function(tmp_path)


def test_function_garbled_record_fails(tmp_path):
    function_record(tmp_path)
    path = tmp_path / "function.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="unparsed"):
        benches.bench_function(tmp_path)
