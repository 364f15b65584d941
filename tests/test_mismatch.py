# Mismatch record tests on synthetic run folders
import numpy as np
import pytest

from measure import mismatch
from measure.data import DataError


def write_sample(folder, bench, corner, sample, figures, seed=None):
    path = folder / "spec" / bench / f"{corner}_sample_{sample}"
    path.mkdir(parents=True)
    (path / "run.sp").write_text(f"* run\n.option seed={sample if seed is None else seed} reltol=1e-4\n.end\n")
    lines = [f"# measuring {bench}"] + [f"{name} = {value:.6g}" for name, value in figures.items()]
    (path / "post.log").write_text("\n".join(lines) + "\n")


def offset_figures(tia, stage_one, branch_lo, branch_hi, comparator_lo, comparator_hi):
    figures = {"tia_out_mv": tia / 4.0, "stage_one_gain": 2.0}
    for side, branch, comparator in (("lo", branch_lo, comparator_lo), ("hi", branch_hi, comparator_hi)):
        figures.update({
            f"post_gain_{side}": 4.0,
            f"tia_{side}_mv": tia,
            f"stage_one_{side}_mv": stage_one,
            f"branch_{side}_mv": branch,
            f"comparator_{side}_mv": comparator,
            f"offset_{side}_mv": tia + stage_one + branch + comparator,
        })
    return figures


def offset_run(folder, tia_values, corner="tt"):
    for sample, tia in enumerate(tia_values, start=1):
        write_sample(folder, "offset", corner, sample, offset_figures(tia, 0.0, 0.0, 0.0, 0.0, 0.0))


def test_known_sigma_and_shares(tmp_path):
    offset_run(tmp_path / "run", [3.0, -3.0, 3.0, -3.0])
    page = tmp_path / "page.md"
    mismatch.write_page(page, [tmp_path / "run"], [])
    text = page.read_text()
    expected = np.std([3.0, -3.0, 3.0, -3.0], ddof=1)
    assert f"| tt | low | 4 (1 to 4) | 0.00 | {expected:.2f} |" in text
    assert f"| tt | low | {expected:.2f}, 100% | 0.00, 0% | 0.00, 0% | 0.00, 0% | {expected:.2f} |" in text
    assert "was not run" in text


@pytest.mark.parametrize("values, worst, sample", [([2.0, -5.0, 1.0], -5.0, 2), ([-5.0, 2.0, 1.0], -5.0, 1), ([1.0, 2.0, 6.0], 6.0, 3)])
def test_worst_is_largest_magnitude_in_either_order(tmp_path, values, worst, sample):
    offset_run(tmp_path / "run", values)
    samples = mismatch.read_run(tmp_path / "run", "offset")["tt"]
    assert mismatch.worst(samples, "offset_lo_mv") == (worst, sample)


@pytest.mark.parametrize("errors, worst, sample", [([0.5, 2.1], 2.1, 2), ([2.1, 0.5], 2.1, 1)])
def test_calibration_worst_in_either_order(tmp_path, errors, worst, sample):
    offset_run(tmp_path / "offset", [1.0, -1.0])
    for number, error in enumerate(errors, start=1):
        write_sample(
            tmp_path / "calibration", "calibration", "tt", number,
            {"residual_lo_mv": error, "residual_hi_mv": -0.1, "threshold_error_mv": error, "untrimmed_offset_mv": 3.0 * number},
        )
    page = tmp_path / "page.md"
    mismatch.write_page(page, [tmp_path / "offset"], [tmp_path / "calibration"])
    assert f"| tt | 2 (1 to 2) | {worst:.3f} | {sample} |" in page.read_text()


def test_samples_keep_their_order_and_corners(tmp_path):
    offset_run(tmp_path / "run", [1.0, 2.0], corner="ss_hot")
    runs = mismatch.read_run(tmp_path / "run", "offset")
    assert list(runs) == ["ss_hot"]
    assert [sample for sample, _, _ in runs["ss_hot"]] == [1, 2]


def test_missing_post_log_fails(tmp_path):
    offset_run(tmp_path / "run", [1.0, 2.0])
    (tmp_path / "run" / "spec" / "offset" / "tt_sample_2" / "post.log").unlink()
    with pytest.raises(DataError, match="no such log"):
        mismatch.read_run(tmp_path / "run", "offset")


def test_garbled_figure_fails(tmp_path):
    offset_run(tmp_path / "run", [1.0, 2.0])
    log = tmp_path / "run" / "spec" / "offset" / "tt_sample_1" / "post.log"
    log.write_text(log.read_text() + "offset_lo_mv = nan?\n")
    with pytest.raises(DataError, match="unparsed value"):
        mismatch.read_run(tmp_path / "run", "offset")


def test_failed_sample_is_listed(tmp_path):
    offset_run(tmp_path / "run", [1.0, 2.0, 4.0])
    log = tmp_path / "run" / "spec" / "offset" / "tt_sample_1" / "post.log"
    log.write_text("# measuring offset\nerror: offset_lo.txt: 0 rising and 0 falling trips, expected one\n")
    page = tmp_path / "page.md"
    mismatch.write_page(page, [tmp_path / "run"], [])
    text = page.read_text()
    assert "| offset | tt | 1 | 1 | offset_lo.txt: 0 rising and 0 falling trips, expected one |" in text
    assert "| tt | low | 2 (2 to 3) | 3.00 |" in text


def test_failed_sample_fails_without_a_list(tmp_path):
    offset_run(tmp_path / "run", [1.0, 2.0])
    log = tmp_path / "run" / "spec" / "offset" / "tt_sample_2" / "post.log"
    log.write_text("error: no data\n")
    with pytest.raises(DataError, match="no data"):
        mismatch.read_run(tmp_path / "run", "offset")


def test_unparsed_line_fails(tmp_path):
    offset_run(tmp_path / "run", [1.0, 2.0])
    log = tmp_path / "run" / "spec" / "offset" / "tt_sample_1" / "post.log"
    log.write_text(log.read_text() + "Traceback (most recent call last):\n")
    with pytest.raises(DataError, match="unparsed line"):
        mismatch.read_run(tmp_path / "run", "offset")


def test_missing_figure_fails(tmp_path):
    offset_run(tmp_path / "run", [1.0, 2.0])
    log = tmp_path / "run" / "spec" / "offset" / "tt_sample_2" / "post.log"
    log.write_text("tia_out_mv = 0.1\n")
    with pytest.raises(DataError, match="no figure"):
        mismatch.write_page(tmp_path / "page.md", [tmp_path / "run"], [])


def test_missing_run_fails(tmp_path):
    with pytest.raises(DataError, match="no runs of bench offset"):
        mismatch.write_page(tmp_path / "page.md", [tmp_path / "absent"], [])


def test_command_line_reports_failure(tmp_path, capsys):
    assert mismatch.main([str(tmp_path / "page.md"), "--offset", str(tmp_path / "absent")]) == 1
    assert "error" in capsys.readouterr().err
