import numpy as np
import pytest

from butro import datasheet, records
from test_model import known_model


# RECORDS FROM THE MODEL

def test_corner_figures_of_a_linear_bank():
    figures = records.corner_figures(known_model(), 0)
    assert figures["monotonic"]
    assert np.max(np.abs(figures["acq_dnl"])) < 0.05
    assert figures["carry_pct"].min() > 0
    assert figures["trim"].ok and abs(figures["trim"].error_pct) < 0.5


def test_short_pvt_bit_shows_in_dnl_and_carry():
    figures = records.corner_figures(known_model(pvt_scale=[1, 1, 1, 1, 0.8]), 0)
    assert np.argmax(np.abs(figures["pvt_dnl"])) == 15
    assert figures["pvt_dnl"][15] < -0.5


def test_missing_model_fails(tmp_path):
    assert records.main([str(tmp_path), str(tmp_path), "--out", str(tmp_path)]) == 1


# WORST FIGURE OF A ROW

ROW_MAX = {"name": "a", "max": 3}
ROW_MIN = {"name": "b", "min": 4.4}
ROW_BAND = {"name": "c", "min": 48.5, "max": 51.5}


@pytest.mark.parametrize("found", [[("typical", 1.0), ("slow_hot", 2.5)], [("slow_hot", 2.5), ("typical", 1.0)]])
def test_worst_of_a_maximum_in_both_orders(found):
    assert datasheet.worst(ROW_MAX, found) == ("slow_hot", 2.5)


@pytest.mark.parametrize("found", [[("typical", 4.36), ("slow_hot", 3.16)], [("slow_hot", 3.16), ("typical", 4.36)]])
def test_worst_of_a_minimum_in_both_orders(found):
    assert datasheet.worst(ROW_MIN, found) == ("slow_hot", 3.16)


@pytest.mark.parametrize("found", [[("fast_cold", 47.7), ("slow_cold", 53.7)], [("slow_cold", 53.7), ("fast_cold", 47.7)]])
def test_worst_of_a_band_is_farthest_from_its_centre(found):
    assert datasheet.worst(ROW_BAND, found) == ("slow_cold", 53.7)


def test_worst_under_mismatch_is_the_mean():
    row = dict(ROW_MAX, samples=30, statistic="mean")
    assert datasheet.worst(row, [("typical, mean of 30 samples", 2.88)]) == ("typical, mean of 30 samples", 2.88)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst(row, [("typical", 1.0)])


def test_row_without_values_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst(ROW_MAX, [])
