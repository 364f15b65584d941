# Recovery sweep figures on synthetic records
import numpy as np
import pytest

from measure import benches
from measure.data import DataError
from test_benches import VDD, figures, write_table
from test_overload import marks


def recovery_records(path, shifts_ps):
    """One record per delay: lone mark 0.9 ns after its peak, the small one shifted."""
    for delay in benches.RECOVERY_DELAYS_NS:
        after = 18 + delay
        time = np.arange(0, (after + 3) * 1e-9, 2e-12)
        spans = [(8.9, 10.4), (18.7, 19.9)]
        if shifts_ps.get(delay, 0) is not None:
            spans.append((after + 0.9 + shifts_ps.get(delay, 0) * 1e-3, after + 2.4))
        write_table(path / f"recovery_{delay}.txt", {
            "time": time,
            "v(tdc_lo)": marks(time, spans),
            "v(vddd)": np.full_like(time, VDD),
            "v(inp)": np.full_like(time, 0.72),
            "v(inn)": np.full_like(time, 0.72),
        })


def reach_records(path, highest_v):
    for name, peaks in benches.REACH_PEAKS_MA.items():
        for peak in peaks:
            time = np.arange(0, 20e-9, 10e-12)
            bump = np.exp(-(((time - 12e-9) / 1e-9) ** 2))
            write_table(path / f"reach_{name}_{peak}.txt", {
                "time": time,
                "v(inp)": 0.72 + (highest_v[name](peak) - 0.72) * bump,
                "v(inn)": np.full_like(time, 0.72),
            })


REACH = {"fast": lambda peak: 1.0 + peak / 200, "slow": lambda peak: 1.0 + peak / 40}


def test_recovery_known_answer(tmp_path, capsys):
    recovery_records(tmp_path, {2: None, 3: 200, 4: -80, 5: 40, 6: 20})
    reach_records(tmp_path, REACH)
    benches.bench_recovery(tmp_path)
    values = figures(capsys)
    assert values["shift_3ns_ps"] == pytest.approx(200, abs=3)
    assert values["shift_4ns_ps"] == pytest.approx(-80, abs=3)
    assert "shift_2ns_ps" not in values
    assert values["recovery_ns"] == 5
    # 1.0 + peak/200 stays within 1.25 V up to 40 mA; 1.0 + peak/40 up to 10 mA
    assert values["reach_fast_ma"] == 40
    assert values["reach_slow_ma"] == 10


def test_recovery_needs_every_longer_delay():
    assert benches.recovery_time({2: 0.0, 3: 80e-12, 4: 0.0, 5: 0.0}) == 4
    assert benches.recovery_time({2: 80e-12, 3: 0.0, 4: None, 5: 0.0}) == 5


def test_recovery_never_recovered_fails():
    with pytest.raises(DataError, match="not recovered"):
        benches.recovery_time({2: 0.0, 3: 0.0, 4: 60e-12})


@pytest.mark.parametrize("low, high, reach", [(0.5, 1.3, 10), (-0.1, 1.0, 10), (0.5, 1.0, 40)])
def test_reach_takes_first_peak_outside(low, high, reach):
    peaks = {5: (0.7, 1.0), 10: (0.7, 1.2), 20: (low, high), 40: (0.6, 1.1)}
    assert benches.input_reach(peaks) == reach


def test_reach_below_sweep_fails():
    with pytest.raises(DataError, match="already at 5 mA"):
        benches.input_reach({5: (0.7, 1.4), 10: (0.7, 1.5)})


def test_recovery_missing_record_fails(tmp_path):
    recovery_records(tmp_path, {})
    (tmp_path / "recovery_6.txt").unlink()
    with pytest.raises(DataError, match="no such data file"):
        benches.bench_recovery(tmp_path)
