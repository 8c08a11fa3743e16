import math
from pathlib import Path

import numpy as np
import pytest

from sahmac.measure import (
    MeasureError, bin_centre, crossings, line_deviation, pulse_width, pulses, read_wrdata,
    relative_error, ring_calibration, worst)

CASES = Path(__file__).parent / "cases"


def trapezoid(start, width, edge=200e-12, high=1.8, stop=60e-9, step=10e-12):
    """A pulse whose width at half swing is exactly `width`."""
    time = np.arange(0.0, stop, step)
    rise = np.clip((time - start + edge / 2) / edge, 0, 1)
    fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
    return time, high * (rise - fall)


# known answers
def test_rising_crossing_is_interpolated():
    assert crossings([0, 1e-9], [0, 1.8], 0.9, 1)[0] == pytest.approx(0.5e-9)


def test_pulse_width_known():
    time, value = trapezoid(5e-9, 8e-9)
    assert pulse_width(time, value, 0.9) == pytest.approx(8e-9, abs=1e-13)


@pytest.mark.parametrize("width", [2e-9, 12e-9, 32e-9])
def test_pulse_width_tight(width):
    time, value = trapezoid(3e-9, width, stop=60e-9)
    assert pulse_width(time, value, 0.9) == pytest.approx(width, rel=1e-4)


def test_second_pulse_by_index_and_after():
    t1, v1 = trapezoid(2e-9, 4e-9)
    _, v2 = trapezoid(20e-9, 9e-9)
    value = v1 + v2
    assert pulse_width(t1, value, 0.9, index=1) == pytest.approx(9e-9, rel=1e-4)
    assert pulse_width(t1, value, 0.9, after=10e-9) == pytest.approx(9e-9, rel=1e-4)


def test_inverted_waveform_is_not_read_as_the_pulse():
    time, value = trapezoid(10e-9, 8e-9, stop=40e-9)
    inverted = 1.8 - value
    assert pulses(time, inverted, 0.9) == []
    with pytest.raises(MeasureError):
        pulse_width(time, inverted, 0.9)
    assert crossings(time, inverted, 0.9, -1)[0] == pytest.approx(10e-9, abs=1e-12)


def test_file_case():
    waves = read_wrdata(CASES / "pulse_8ns.txt", ["t1", "vdd"])
    assert pulse_width(waves["time"], waves["t1"], 0.9) == pytest.approx(8e-9, abs=1e-13)


# signs and orders
def test_relative_error_sign():
    assert relative_error(33e-9, 8e-9, 4) == pytest.approx(1 / 32)
    assert relative_error(31e-9, 8e-9, 4) == pytest.approx(-1 / 32)


def test_relative_error_not_swapped_with_code():
    assert relative_error(16e-9, 8e-9, 2) == pytest.approx(0.0)
    assert relative_error(16e-9, 8e-9, 4) == pytest.approx(-0.5)


@pytest.mark.parametrize("values", [[0.5, -3.0, 2.0], [2.0, -3.0, 0.5]])
def test_worst_in_both_orders(values):
    index, value = worst(values)
    assert value == -3.0 and index == 1


def test_worst_first_and_last():
    assert worst([4.0, 1.0, -2.0]) == (0, 4.0)
    assert worst([1.0, -2.0, 4.0]) == (2, 4.0)


def test_bin_centre_and_calibration():
    edges = 1e-9 + 0.7e-9 + 8e-9 * np.arange(5)
    first, period = ring_calibration(edges, 1e-9)
    assert first == pytest.approx(0.7e-9) and period == pytest.approx(8e-9)
    assert bin_centre(first, period, 4) == pytest.approx(0.7e-9 + 28e-9)
    assert bin_centre(first, period, 1) == pytest.approx(4.7e-9)


def test_line_deviation():
    x = np.array([2, 4, 8, 12]) * 1e-9
    assert line_deviation(x, 3 * x + 1e-9) == pytest.approx(0.0, abs=1e-18)
    y = 3 * x + 1e-9
    y[2] += 200e-12
    assert 100e-12 < line_deviation(x, y) < 200e-12


# missing and garbled inputs
@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "empty.txt", "absent.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, ["t1", "vdd"])


def test_no_pulse_fails():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(MeasureError):
        pulse_width(time, np.zeros_like(time), 0.9)


def test_pulse_without_fall_fails():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(MeasureError):
        pulse_width(time, np.where(time > 5e-9, 1.8, 0.0), 0.9)


def test_too_few_ring_edges_fail():
    with pytest.raises(MeasureError):
        ring_calibration([1e-9, 9e-9], 0.0)


def test_no_ideal_product_fails():
    with pytest.raises(MeasureError):
        relative_error(1e-9, 8e-9, 0)
    with pytest.raises(MeasureError):
        relative_error(math.nan, 8e-9, 4)


def test_mismatched_waveform_fails():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, 1)
