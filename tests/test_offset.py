# Offset bench tests on synthetic DC sweeps
import numpy as np
import pytest

from measure import benches
from measure.data import DataError
from test_benches import VDD, figures, write_table

TIA_OHM = 6e3


def offset_records(path, tia_zero, stage_one, branch, trips, gains=(2.0, 2.2, 1.8)):
    """Write the three sweeps of benches/offset.sp for a channel of known parts (volts)."""
    first, second_a, second_b = gains
    current = np.linspace(-4e-6, 4e-6, 201)
    tia = TIA_OHM * current + tia_zero
    mid = first * tia + stage_one
    branch_a = second_a * mid + branch["lo"]
    branch_b = second_b * mid + branch["hi"]
    write_table(
        path / "offset_coarse.txt",
        {
            "i-sweep": current,
            "tia": tia,
            "mid": mid,
            "branch_a": branch_a,
            "branch_b": branch_b,
            "v(mark_lo)": np.where(branch_a > trips["lo"], VDD, 0.0),
            "v(mark_hi)": np.where(branch_b > trips["hi"], VDD, 0.0),
        },
    )
    for side, name, gain, level in (("lo", "branch_a", second_a, branch["lo"]), ("hi", "branch_b", second_b, branch["hi"])):
        total = gain * first * TIA_OHM
        centre = (trips[side] - level - gain * (first * tia_zero + stage_one)) / total
        fine = np.linspace(centre - 30e-9, centre + 30e-9, 241)
        signal = gain * (first * (TIA_OHM * fine + tia_zero) + stage_one) + level
        write_table(
            path / f"offset_{side}.txt",
            {
                "i-sweep": fine,
                name: signal,
                f"v(mark_{side})": VDD / (1 + np.exp(-(signal - trips[side]) / 2e-6)),
                "v(vddd)": np.full_like(fine, VDD),
            },
        )


def test_offset_parts_add_up(tmp_path, capsys):
    offset_records(tmp_path, 1e-3, 0.5e-3, {"lo": -0.3e-3, "hi": 0.4e-3}, {"lo": 0.8e-3, "hi": -1.1e-3})
    benches.bench_offset(tmp_path)
    values = figures(capsys)
    assert values["tia_out_mv"] == pytest.approx(1.0, abs=1e-3)
    assert values["stage_one_gain"] == pytest.approx(2.0, rel=1e-3)
    assert values["post_gain_lo"] == pytest.approx(4.4, rel=1e-3)
    assert values["tia_lo_mv"] == pytest.approx(4.4, abs=1e-3)
    assert values["stage_one_lo_mv"] == pytest.approx(1.1, abs=1e-3)
    assert values["branch_lo_mv"] == pytest.approx(-0.3, abs=1e-3)
    assert values["comparator_lo_mv"] == pytest.approx(-0.8, abs=0.01)
    assert values["offset_lo_mv"] == pytest.approx(4.4 + 1.1 - 0.3 - 0.8, abs=0.01)
    assert values["tia_hi_mv"] == pytest.approx(3.6, abs=1e-3)
    assert values["comparator_hi_mv"] == pytest.approx(1.1, abs=0.01)
    assert values["offset_hi_mv"] == pytest.approx(3.6 + 0.9 + 0.4 + 1.1, abs=0.01)


def test_offset_sign_follows_the_trip(tmp_path, capsys):
    offset_records(tmp_path, 0.0, 0.0, {"lo": 0.0, "hi": 0.0}, {"lo": 5e-3, "hi": -5e-3})
    benches.bench_offset(tmp_path)
    values = figures(capsys)
    assert values["offset_lo_mv"] == pytest.approx(-5.0, abs=0.01)
    assert values["offset_hi_mv"] == pytest.approx(5.0, abs=0.01)


def test_offset_without_trip_fails(tmp_path):
    offset_records(tmp_path, 0.0, 0.0, {"lo": 0.0, "hi": 0.0}, {"lo": 0.0, "hi": 0.0})
    fine = tmp_path / "offset_hi.txt"
    lines = fine.read_text().splitlines()
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    mark = header.index("v(mark_hi)")
    for row in rows:
        row[mark] = "0"
    fine.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(DataError, match="0 rising and 0 falling"):
        benches.bench_offset(tmp_path)


def test_offset_missing_sweep_fails(tmp_path):
    offset_records(tmp_path, 0.0, 0.0, {"lo": 0.0, "hi": 0.0}, {"lo": 0.0, "hi": 0.0})
    (tmp_path / "offset_lo.txt").unlink()
    with pytest.raises(DataError, match="no such data file"):
        benches.bench_offset(tmp_path)


def test_offset_garbled_sweep_fails(tmp_path):
    offset_records(tmp_path, 0.0, 0.0, {"lo": 0.0, "hi": 0.0}, {"lo": 0.0, "hi": 0.0})
    coarse = tmp_path / "offset_coarse.txt"
    coarse.write_text(coarse.read_text().replace("e-", "x-", 1))
    with pytest.raises(DataError, match="unparsed"):
        benches.bench_offset(tmp_path)
