from pathlib import Path

import numpy as np
import pytest

from sahmac.bench import calibration, own_ring_check
from sahmac.measure import MeasureError

STEP = 10e-12


def square(time, edges, high=1.8, edge=100e-12):
    """A waveform that toggles at each of `edges`, starting low, with linear edges."""
    value = np.zeros_like(time)
    for index, at in enumerate(edges):
        ramp = np.clip((time - at + edge / 2) / edge, 0, 1)
        value += ramp if index % 2 == 0 else -ramp
    return high * value


def ring_waves(t2_start, t2_width, first, period, count, stop=100e-9):
    """t2, the ring with `count` rising edges from t2_start + first, and vdd."""
    time = np.arange(0.0, stop, STEP)
    rises = [t2_start + first + index * period for index in range(count)]
    edges = [at + offset for at in rises for offset in (0.0, period / 2)]
    return {
        "time": time,
        "t2": square(time, [t2_start, t2_start + t2_width]),
        "ring": square(time, edges),
        "vdd": np.full_like(time, 1.8),
    }


def write_calibration(folder, waves):
    columns = []
    for name in ("t2", "ring", "vdd"):
        columns += [waves["time"], waves[name]]
    np.savetxt(Path(folder) / "calibration.txt", np.column_stack(columns))


# calibration from the run's own file
def test_calibration_known(tmp_path):
    write_calibration(tmp_path, ring_waves(15e-9, 60e-9, 0.7e-9, 5.8e-9, 5))
    first, period = calibration(tmp_path)
    assert first == pytest.approx(0.7e-9, abs=2e-12)
    assert period == pytest.approx(5.8e-9, abs=2e-12)


def test_calibration_uses_the_counted_edges_only(tmp_path):
    # a runt after the count has stopped must not stretch the period
    waves = ring_waves(15e-9, 60e-9, 0.7e-9, 5.8e-9, 5)
    late = ring_waves(15e-9, 60e-9, 0.7e-9 + 6 * 5.8e-9 + 9e-9, 5.8e-9, 1)
    waves["ring"] = np.clip(waves["ring"] + late["ring"], 0, 1.8)
    write_calibration(tmp_path, waves)
    assert calibration(tmp_path)[1] == pytest.approx(5.8e-9, abs=2e-12)


def test_calibration_without_pulse_fails(tmp_path):
    waves = ring_waves(15e-9, 60e-9, 0.7e-9, 5.8e-9, 5)
    waves["t2"] = np.zeros_like(waves["time"])
    write_calibration(tmp_path, waves)
    with pytest.raises(MeasureError):
        calibration(tmp_path)


def test_calibration_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        calibration(tmp_path)


# the op's own ring edges
@pytest.mark.parametrize("code", [1, 2, 4])
def test_own_ring_at_centre(code):
    first, period = 0.7e-9, 5.8e-9
    waves = ring_waves(20e-9, first + (code - 0.5) * period, first, period, code)
    assert own_ring_check(waves, 10e-9, code, period) == pytest.approx(0.0, abs=3e-12)


def test_own_ring_offset_sign():
    first, period = 0.7e-9, 5.8e-9
    waves = ring_waves(20e-9, first + 1.5 * period + 0.3e-9, first, period, 2)
    assert own_ring_check(waves, 10e-9, 2, period) == pytest.approx(0.3e-9, abs=3e-12)


def test_own_ring_wrong_count_fails():
    first, period = 0.7e-9, 5.8e-9
    waves = ring_waves(20e-9, first + 2.5 * period, first, period, 3)
    with pytest.raises(MeasureError):
        own_ring_check(waves, 10e-9, 2, period)


def test_own_ring_far_from_centre_fails():
    first, period = 0.7e-9, 5.8e-9
    waves = ring_waves(20e-9, first + 1.5 * period + 0.2 * period, first, period, 2)
    with pytest.raises(MeasureError):
        own_ring_check(waves, 10e-9, 2, period)
