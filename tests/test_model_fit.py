import math

import numpy as np
import pytest

from measure.model_fit import (FitError, bisect, loop_figures, replace_subcircuit, second_pole,
                               step_figures, sweep_figures, transconductance, trim_step)

GAIN = 5000
DOMINANT = 3e3
TAU2 = 4e-9


def two_pole(frequency, gain=GAIN, dominant=DOMINANT, tau2=TAU2):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * dominant)) * (1 + s * tau2))


def unity_of_two_pole(gain=GAIN, dominant=DOMINANT, tau2=TAU2):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, dominant, tau2)) > 1:
            low = middle
        else:
            high = middle
    return low


def test_loop_of_two_poles():
    frequency = np.logspace(0, 9, 721)
    figures = loop_figures(frequency, two_pole(frequency))
    unity = unity_of_two_pole()
    margin = 180 - math.degrees(math.atan(unity / DOMINANT)) - math.degrees(math.atan(2 * math.pi * unity * TAU2))

    assert figures.gain == pytest.approx(GAIN, rel=1e-3)
    assert figures.unity_hz == pytest.approx(unity, rel=2e-3)
    assert figures.margin_deg == pytest.approx(margin, abs=0.2)


def test_second_pole_moves_the_margin():
    frequency = np.logspace(0, 9, 721)
    near = loop_figures(frequency, two_pole(frequency, tau2=2 * TAU2))
    far = loop_figures(frequency, two_pole(frequency))

    assert near.margin_deg < far.margin_deg - 10


def test_second_pole_round_trip():
    unity = 15e6
    margin = 90 - math.degrees(math.atan(2 * math.pi * unity * TAU2))

    assert second_pole(unity, margin) == pytest.approx(TAU2, rel=1e-9)
    assert second_pole(unity, margin + 5) < TAU2


def test_transconductance_round_trip():
    load, gm = 5e-12, 520e-6
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        omega = 2 * math.pi * middle
        if gm / (omega * load * math.hypot(1, omega * TAU2)) > 1:
            low = middle
        else:
            high = middle

    assert transconductance(low, TAU2, load) == pytest.approx(gm, rel=1e-6)


@pytest.mark.parametrize("margin", [0, 90, 120, -10])
def test_margin_out_of_one_pole_reach(margin):
    with pytest.raises(FitError):
        second_pole(15e6, margin)


def test_loop_that_never_falls_to_unity():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(FitError, match="stays above unity"):
        loop_figures(frequency, two_pole(frequency))


def test_loop_with_a_gap():
    frequency = np.logspace(0, 9, 721)
    loop = two_pole(frequency)
    loop[100] = np.nan
    with pytest.raises(FitError, match="not finite"):
        loop_figures(frequency, loop)


def test_loop_truncated():
    frequency = np.logspace(0, 9, 721)
    with pytest.raises(FitError, match="shape"):
        loop_figures(frequency, two_pole(frequency)[:-1])


@pytest.mark.parametrize("shift", [2e-3, -1.5e-3])
def test_sweep_offset_and_range(shift):
    differential = np.linspace(-10e-3, 10e-3, 2001)
    out = np.clip(1.0 + 1000 * (differential - shift), 0.12, 3.07)
    sweep = sweep_figures(differential, out, 1.0)

    # out reaches 1.0 V at a differential input of shift, so the model adds -shift
    assert sweep.offset == pytest.approx(-shift, abs=1e-9)
    assert sweep.lowest == pytest.approx(0.12)
    assert sweep.highest == pytest.approx(3.07)


def test_sweep_with_swapped_inputs():
    differential = np.linspace(-10e-3, 10e-3, 2001)
    out = np.clip(1.0 - 1000 * differential, 0.1, 3.0)
    with pytest.raises(FitError, match="swapped"):
        sweep_figures(differential, out, 1.0)


def test_sweep_that_never_reaches_the_reference():
    differential = np.linspace(-10e-3, 10e-3, 2001)
    with pytest.raises(FitError, match="0 times"):
        sweep_figures(differential, np.full_like(differential, 0.2), 1.0)


def test_sweep_garbled():
    differential = np.linspace(-10e-3, 10e-3, 2001)
    out = np.clip(1.0 + 1000 * differential, 0.1, 3.0)
    out[5] = np.inf
    with pytest.raises(FitError, match="not finite"):
        sweep_figures(differential, out, 1.0)


def slewing_edge(rate, start=0.55, stop=1.55, at=1e-6, overshoot=0.0, end=3e-6, points=60001):
    """A tanh slew of known rate from start to stop, with a decaying overshoot."""
    time = np.linspace(0, end, points)
    height = stop - start
    duration = abs(height) / rate
    middle = at + duration / 2
    # tanh(x) has its steepest slope 1 at 0: scale so that the middle slews at rate
    out = start + height / 2 * (1 + np.tanh((time - middle) * 2 * rate / abs(height)))
    bump = overshoot * np.exp(-((time - middle - 2 * duration) / 10e-9) ** 2)
    return time, out + np.sign(height) * bump


def tanh_slew_rate(rate, height=1.0):
    # 20 % to 80 % of a tanh edge whose steepest slope is rate
    span = 2 * math.atanh(0.6) * abs(height) / (2 * rate)
    return 0.6 * abs(height) / span


@pytest.mark.parametrize("rate", [9.5e6, 19e6])
def test_rising_slew_of_known_rate(rate):
    time, out = slewing_edge(rate)
    step = step_figures(time, out, 1e-6, 3e-6, 0.55, 1.55)

    assert step.slew == pytest.approx(tanh_slew_rate(rate), rel=2e-3)
    assert step.overshoot == pytest.approx(0, abs=1e-9)
    assert step.final == pytest.approx(1.55, abs=1e-9)


def test_falling_slew_and_undershoot():
    time, out = slewing_edge(17e6, start=1.55, stop=0.55, overshoot=0.03)
    step = step_figures(time, out, 1e-6, 3e-6, 1.55, 0.55)

    assert step.slew == pytest.approx(tanh_slew_rate(17e6), rel=5e-3)
    assert step.overshoot == pytest.approx(0.03, rel=0.05)


@pytest.mark.parametrize("start, stop", [(0.55, 1.55), (1.55, 0.55)])
def test_midpoint_of_either_edge(start, stop):
    rate = 9.5e6
    time, out = slewing_edge(rate, start=start, stop=stop)
    step = step_figures(time, out, 1e-6, 3e-6, start, stop)

    # the tanh edge passes its midpoint half its duration after it starts
    assert step.middle == pytest.approx(0.5 / rate, rel=1e-3)


def test_overshoot_of_a_rising_edge():
    time, out = slewing_edge(9.5e6, overshoot=0.085)
    step = step_figures(time, out, 1e-6, 3e-6, 0.55, 1.55)

    assert step.overshoot == pytest.approx(0.085, rel=0.05)


def test_swapped_edge_fails():
    time, out = slewing_edge(9.5e6)
    with pytest.raises(FitError, match="fall"):
        step_figures(time, out, 1e-6, 3e-6, 1.55, 0.55)


def test_step_outside_the_record():
    time, out = slewing_edge(9.5e6)
    with pytest.raises(FitError, match="misses"):
        step_figures(time[: len(time) // 2], out[: len(time) // 2], 1e-6, 3e-6, 0.55, 1.55)


def test_trim_step_from_both_signs():
    # 100 uV a code around an offset of 0.3 mV: +63 at sign low, -63 at sign high
    sign = np.linspace(0, 3.3, 11)
    out = np.where(sign < 1.65, 1.0003 + 63 * 100e-6, 1.0003 - 63 * 100e-6)

    assert trim_step(sign, out, 63) == pytest.approx(100e-6, rel=1e-9)
    assert trim_step([0.0, 3.3], out[::-1][[0, -1]], 63) == pytest.approx(-100e-6, rel=1e-9)


@pytest.mark.parametrize("sign, out, reason", [
    ([0.0, 3.3], [1.0, 1.0, 1.0], "differ in shape"),
    ([0.0], [1.0], "differ in shape"),
    ([3.3, 0.0], [1.0, 1.0], "from low to high"),
    ([0.0, 3.3], [1.0, np.nan], "not finite"),
])
def test_trim_step_refuses_a_wrong_run(sign, out, reason):
    with pytest.raises(FitError, match=reason):
        trim_step(sign, out, 63)


def test_bisect_finds_a_known_root():
    calls = []

    def square(x):
        calls.append(x)
        return x * x

    argument, value = bisect(square, 2.0, 0.0, 4.0, 30)
    assert argument == pytest.approx(math.sqrt(2), rel=1e-6)
    assert value == pytest.approx(2.0, rel=1e-6)
    assert len(calls) == 32


def test_bisect_target_out_of_range():
    with pytest.raises(FitError, match="outside"):
        bisect(lambda x: x, 5.0, 0.0, 4.0, 10)


SUBCIRCUITS = """* two cells
.subckt grovix_prot pad p vdd vss
R1 pad p 500
.ends grovix_prot
.SUBCKT grovix_core inp inn out ibias en vdd vss
XM1 out inn vss vss sg13_hv_nmos w=1u
+ l=1u
.ends grovix_core
"""


def test_replace_subcircuit():
    result = replace_subcircuit(SUBCIRCUITS, "grovix_core", ".subckt grovix_core a b\nR1 a b 1k\n.ends grovix_core")

    assert "sg13_hv_nmos" not in result
    assert "R1 a b 1k" in result
    assert "R1 pad p 500" in result
    assert "l=1u" not in result


def test_replace_missing_or_doubled_subcircuit():
    with pytest.raises(FitError, match="0 times"):
        replace_subcircuit(SUBCIRCUITS, "grovix_ota", "")
    with pytest.raises(FitError, match="2 times"):
        replace_subcircuit(SUBCIRCUITS + SUBCIRCUITS, "grovix_core", "")


def test_replace_subcircuit_without_ends():
    with pytest.raises(FitError, match="no .ends"):
        replace_subcircuit(SUBCIRCUITS.rsplit(".ends", 1)[0], "grovix_core", "")
