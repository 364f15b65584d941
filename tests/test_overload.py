# Overload bench figures on synthetic records
import numpy as np
import pytest

from measure import benches
from measure.data import DataError
from test_benches import VDD, figures, write_table

STEP_S = 2e-12


def marks(time, spans):
    """Logic record that is high over each (start, stop) span, in ns."""
    output = np.zeros_like(time)
    for start, stop in spans:
        output[(time >= start * 1e-9) & (time < stop * 1e-9)] = VDD
    return output


def overload_record(path, pulse_set, input_max=1.1, lo_shift_ps=0.0, hi_extra=(), lo_extra=(),
                    drop_lo_after=False):
    """One range's record: marks 0.9 ns after each peak, 1.5 ns wide (3 ns after the large one)."""
    alone, large, after = (peak * 1e9 for peak in pulse_set["peaks_s"])
    stop = after + 12
    time = np.arange(0, stop * 1e-9, STEP_S)
    lo = [(alone + 0.9, alone + 2.4), (large + 0.7, large + 3.7)]
    if not drop_lo_after:
        lo.append((after + 0.9 + lo_shift_ps * 1e-3, after + 2.4))
    hi = [(alone + 1.0, alone + 2.2), (large + 0.8, large + 3.5), (after + 1.0, after + 2.2)]
    bump = np.exp(-(((time - large * 1e-9) / 0.3e-9) ** 2))
    write_table(
        path / pulse_set["file"],
        {
            "time": time,
            "v(tdc_lo)": marks(time, lo + list(lo_extra)),
            "v(tdc_hi)": marks(time, hi + list(hi_extra)),
            "v(inp)": 0.72 + (input_max - 0.72) * bump,
            "v(inn)": 0.72 + 0.3 * (input_max - 0.72) * bump,
            "v(vddd)": np.full_like(time, VDD),
        },
    )


def records(path, fast=None, slow=None):
    fast_set, slow_set = benches.OVERLOAD_RANGES
    overload_record(path, fast_set, **(fast or {}))
    overload_record(path, slow_set, **(slow or {}))


def test_overload_known_answer(tmp_path, capsys):
    records(tmp_path, fast={"input_max": 1.2, "lo_shift_ps": 30}, slow={"input_max": 0.95, "lo_shift_ps": -20})
    benches.bench_overload(tmp_path)
    values = figures(capsys)
    assert values["input_max_fast_v"] == pytest.approx(1.2, abs=1e-3)
    assert values["input_max_slow_v"] == pytest.approx(0.95, abs=1e-3)
    assert values["recovery_shift_fast_ps"] == pytest.approx(30, abs=3)
    assert values["recovery_shift_slow_ps"] == pytest.approx(-20, abs=3)
    assert values["extra_marks"] == 0
    assert values["recovery_shift_ps"] == pytest.approx(30, abs=3)


@pytest.mark.parametrize("fast_ps, slow_ps, worst_ps", [(10, -80, 80), (-80, 10, 80), (60, -20, 60)])
def test_overload_takes_largest_shift(tmp_path, capsys, fast_ps, slow_ps, worst_ps):
    records(tmp_path, fast={"lo_shift_ps": fast_ps}, slow={"lo_shift_ps": slow_ps})
    benches.bench_overload(tmp_path)
    assert figures(capsys)["recovery_shift_ps"] == pytest.approx(worst_ps, abs=3)


@pytest.mark.parametrize("fast_v, slow_v", [(1.9, 1.0), (1.0, 1.9)])
def test_overload_takes_highest_input(tmp_path, capsys, fast_v, slow_v):
    records(tmp_path, fast={"input_max": fast_v}, slow={"input_max": slow_v})
    benches.bench_overload(tmp_path)
    assert figures(capsys)["input_max_v"] == pytest.approx(1.9, abs=1e-3)


def test_overload_counts_ghost_and_stray_edges(tmp_path, capsys):
    # a ghost mark 1.5 ns after the large pulse's mark, and one stray mark between pulses
    fast_set, slow_set = benches.OVERLOAD_RANGES
    large = fast_set["peaks_s"][1] * 1e9
    records(tmp_path, fast={"lo_extra": [(large + 5.2, large + 5.6)]},
            slow={"hi_extra": [(30.0, 30.5)]})
    benches.bench_overload(tmp_path)
    values = figures(capsys)
    assert values["extra_marks_fast"] == 2
    assert values["extra_marks_slow"] == 2
    assert values["extra_marks"] == 4


def test_overload_long_mark_into_next_window(tmp_path, capsys):
    # the large mark ends after the next pulse's window opens, which is still one mark
    fast_set, _ = benches.OVERLOAD_RANGES
    large, after = (peak * 1e9 for peak in fast_set["peaks_s"][1:])
    records(tmp_path, fast={"lo_extra": [(large + 0.7, after - 0.3)]})
    benches.bench_overload(tmp_path)
    assert figures(capsys)["extra_marks_fast"] == 0


def test_overload_missing_leading_edge_fails(tmp_path):
    records(tmp_path, fast={"drop_lo_after": True})
    with pytest.raises(DataError, match="no leading edge"):
        benches.bench_overload(tmp_path)


def test_overload_missing_record_fails(tmp_path):
    fast_set, _ = benches.OVERLOAD_RANGES
    overload_record(tmp_path, fast_set)
    with pytest.raises(DataError, match="no such data file"):
        benches.bench_overload(tmp_path)


def test_overload_garbled_record_fails(tmp_path):
    records(tmp_path)
    path = tmp_path / benches.OVERLOAD_RANGES[1]["file"]
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="unparsed"):
        benches.bench_overload(tmp_path)
