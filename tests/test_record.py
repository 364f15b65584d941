# Results page tests
import pytest

from measure.data import DataError
from measure.record import parse_figures


def test_reads_figures_of_one_bench():
    log = "dac_step tt: lsb_a_mv=1.49, worst_step_a_mv=1.52\nother tt: x=1\nNot a sign-off.\n"
    assert parse_figures(log, "dac_step") == [("tt", "lsb_a_mv", 1.49), ("tt", "worst_step_a_mv", 1.52)]


def test_failed_run_fails():
    log = "dac_step tt: the post of bench dac_step exited with 1: error: no data\n"
    with pytest.raises(DataError):
        parse_figures(log, "dac_step")


def test_missing_bench_fails():
    with pytest.raises(DataError, match="no figures"):
        parse_figures("ac_fast tt: zt_kohm=24\n", "dac_step")
