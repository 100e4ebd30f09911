# Mismatch spread tests

from pathlib import Path

import pytest

from lichen import spread
from lichen.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_spread_of_known_values():
    # 7, 8, 9 have mean 8 and sigma 1, so mean plus three sigma is 11
    figures = spread.spread([7.0, 8.0, 9.0])
    assert figures["mean"] == pytest.approx(8.0)
    assert figures["sigma"] == pytest.approx(1.0)
    assert figures["mean_3sigma"] == pytest.approx(11.0)


def test_spread_catches_doubled_sigma():
    narrow = spread.spread([7.0, 8.0, 9.0])["sigma"]
    wide = spread.spread([6.0, 8.0, 10.0])["sigma"]
    assert wide == pytest.approx(2 * narrow)


@pytest.mark.parametrize("values", [[1.0, 5.0, 3.0], [5.0, 3.0, 1.0]])
def test_spread_extremes_in_both_orders(values):
    figures = spread.spread(values)
    assert figures["least"] == 1.0
    assert figures["greatest"] == 5.0


def test_spread_needs_two_values():
    with pytest.raises(MeasureError):
        spread.spread([8.0])


def test_samples_keep_each_range_apart():
    samples = spread.read_samples(CASES / "values_two_ranges.csv", "supply_current_mismatch")
    high, low = zip(*samples)
    assert sorted(high) == [7.0, 8.0, 9.0]
    assert sorted(low) == [8.0, 9.0, 10.0]
    assert spread.spread(low)["mean_3sigma"] == pytest.approx(12.0)


def test_missing_row_fails():
    with pytest.raises(MeasureError):
        spread.read_samples(CASES / "values_two_ranges.csv", "gain_mismatch")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        spread.read_samples(tmp_path / "values.csv", "supply_current_mismatch")


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        spread.read_samples(CASES / "values_garbled.csv", "supply_current_mismatch")


def test_cli_prints_table(capsys):
    assert spread.main([str(CASES / "values_two_ranges.csv"), "supply_current_mismatch", "high", "low"]) == 0
    out = capsys.readouterr().out
    assert "| low | 9.000 | 1.000 | 8.000 | 10.000 | 12.000 |" in out


def test_bench_samples_of_one_corner():
    # samples 9, 7, 8 give mean 8 and sigma 1; the nominal run and tt's sample are left out
    samples = spread.read_bench_samples(CASES / "bench_samples" / "known", "ss", "nf_db")
    assert samples == [[9.0], [7.0], [8.0]]
    assert spread.spread([value for value, in samples])["mean_3sigma"] == pytest.approx(11.0)


def test_bench_samples_other_figure():
    samples = spread.read_bench_samples(CASES / "bench_samples" / "known", "ss", "nf_low_db")
    assert [value for value, in samples] == [12.0, 11.0, 13.0]


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_bench_samples_bad_log_fails(case):
    with pytest.raises(MeasureError):
        spread.read_bench_samples(CASES / "bench_samples" / case, "ss", "nf_db")


def test_bench_samples_none_fail(tmp_path):
    with pytest.raises(MeasureError):
        spread.read_bench_samples(CASES / "bench_samples" / "known", "ff", "nf_db")
    with pytest.raises(MeasureError):
        spread.read_bench_samples(tmp_path / "noise", "ss", "nf_db")
