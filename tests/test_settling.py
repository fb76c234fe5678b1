import math

import numpy as np
import pytest

from measure.raw import read_plot
from measure.settling import SettlingError, crossing_time, settling_time, step_reference

TAU = 1e-6
SETTLED = TAU * math.log(1000)


def exponential(step_at=2e-6, height=1.0, start=0.55, end=30e-6, points=30001):
    time = np.linspace(0, end, points)
    rise = height * (1 - np.exp(-np.clip(time - step_at, 0, None) / TAU))
    return time, start + rise


def test_rc_step_from_ngspice(rc_folder):
    plot = read_plot(rc_folder / "rc_step.raw")
    time, source, out = plot["time"], plot["v(src)"], plot["v(out)"]
    reference = crossing_time(time, source, (source[0] + source[-1]) / 2, "rise")

    assert reference == pytest.approx(2.0005e-6, abs=1e-12)
    assert settling_time(time, out, 1e-3, reference) == pytest.approx(SETTLED, rel=1e-3)


@pytest.mark.parametrize("height", [1.0, -1.0])
def test_exponential_either_direction(height):
    time, signal = exponential(height=height)

    assert settling_time(time, signal, 1e-3, 2e-6) == pytest.approx(SETTLED, rel=1e-4)


def test_band_and_reference_scale_correctly():
    time, signal = exponential()

    assert settling_time(time, signal, 2e-3, 2e-6) == pytest.approx(TAU * math.log(500), rel=1e-4)
    assert settling_time(time, signal, 1e-3, 1e-6) == pytest.approx(SETTLED + 1e-6, rel=1e-4)


def test_interpolates_at_band_edge():
    time = np.arange(21.0)
    signal = np.clip(1 - time / 10, 0, None)

    assert settling_time(time, signal, 0.05, 0.0) == pytest.approx(9.5)
    assert settling_time(time, 1 - signal, 0.05, 0.0) == pytest.approx(9.5)
    assert settling_time(time, signal, 0.05, 2.0) == pytest.approx(7.5)


def test_overshoot_from_below_uses_lower_edge():
    time = np.arange(21.0)
    signal = np.ones(21)
    signal[:6] = [0.0, 0.5, 1.3, 1.2, 0.8, 0.9]

    # last sample outside is index 5 at 0.9, so the exit is at the 0.95 edge
    assert settling_time(time, signal, 0.05, 0.0) == pytest.approx(5.5)


def test_no_step_seen():
    time = np.linspace(0, 1e-6, 101)

    with pytest.raises(SettlingError, match="no step"):
        settling_time(time, np.full(101, 1.0), 1e-3, 0.1e-6)


def test_step_before_reference_is_not_seen():
    time, signal = exponential(step_at=0.0)

    with pytest.raises(SettlingError, match="no step"):
        settling_time(time, signal, 1e-3, 20e-6)


def test_still_ringing_is_undecided():
    time = np.linspace(0, 10e-6, 10001)
    signal = 1 + 0.01 * np.sin(2 * math.pi * time / 0.3e-6) * np.exp(-time / 10e-6)

    with pytest.raises(SettlingError, match="last 10 %"):
        settling_time(time, signal, 1e-3, 0.0)


def test_bad_records():
    with pytest.raises(SettlingError, match="fewer than two"):
        settling_time([], [], 1e-3, 0.0)
    with pytest.raises(SettlingError, match="do not increase"):
        settling_time([0, 1, 1, 2], [0, 1, 1, 1], 1e-3, 0.0)
    with pytest.raises(SettlingError, match="do not increase"):
        settling_time([0, 2, 1, 3], [0, 1, 1, 1], 1e-3, 0.0)
    with pytest.raises(SettlingError, match="not finite"):
        settling_time([0, 1, 2, 3], [0, math.nan, 1, 1], 1e-3, 0.0)
    with pytest.raises(SettlingError, match="outside the record"):
        settling_time([0, 1, 2, 3], [0, 1, 1, 1], 1e-3, 5.0)


def test_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 3.0, 1.0, 0.0])

    assert crossing_time(time, signal, 2.0, "rise") == pytest.approx(1.5)
    assert crossing_time(time, signal, 2.0, "fall") == pytest.approx(2.5)
    assert crossing_time(time, signal, 0.5, "either") == pytest.approx(0.5)
    assert crossing_time(time, signal, 0.5, "fall") == pytest.approx(3.5)
    with pytest.raises(SettlingError, match="never crosses"):
        crossing_time(time, signal, 4.0, "rise")
    with pytest.raises(SettlingError, match="never crosses"):
        crossing_time(time, -signal, 2.0, "rise")


def test_step_reference_is_the_mid_crossing():
    time = np.linspace(0, 4e-6, 4001)
    source = np.interp(time, [0, 1e-6, 1.002e-6, 4e-6], [0.55, 0.55, 1.55, 1.55])

    assert step_reference(time, source) == pytest.approx(1.001e-6, abs=1e-12)


def test_step_reference_of_a_falling_source():
    time = np.linspace(0, 4e-6, 4001)
    source = np.interp(time, [0, 1e-6, 1.002e-6, 4e-6], [1.55, 1.55, 0.55, 0.55])

    with pytest.raises(SettlingError, match="rise"):
        step_reference(time, source)
