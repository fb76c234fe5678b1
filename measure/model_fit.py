"""Parameters of the Verilog-A OTA from runs of grovix_core."""

import math
import re
from dataclasses import dataclass

import numpy as np

from measure.saturation import logical_lines
from measure.settling import SettlingError, crossing_time

# share of the step between which the slew rate is taken
SLEW_FROM = 0.2
SLEW_TO = 0.8


class FitError(Exception):
    """The runs do not allow a parameter to be fitted."""


@dataclass
class Loop:
    gain: float
    unity_hz: float
    margin_deg: float


@dataclass
class Sweep:
    offset: float
    lowest: float
    highest: float


@dataclass
class Step:
    slew: float
    overshoot: float
    final: float
    middle: float


def loop_figures(frequency, loop):
    """DC gain, unity-gain frequency and phase margin of a complex loop gain."""
    frequency = np.real(np.asarray(frequency)).astype(float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 2:
        raise FitError(f"frequency and loop gain differ in shape ({frequency.shape} and {loop.shape})")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise FitError("the loop gain holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("the frequencies are not positive and increasing")

    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise FitError(f"the loop gain is {magnitude[0]:.4g} at {frequency[0]:.4g} Hz, not above unity")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise FitError(f"the loop gain stays above unity up to {frequency[-1]:.4g} Hz")

    # log-log between the two points around unity
    index = below[0]
    span = np.log(magnitude[index - 1]) - np.log(magnitude[index])
    share = np.log(magnitude[index - 1]) / span
    log_unity = np.log(frequency[index - 1]) + share * (np.log(frequency[index]) - np.log(frequency[index - 1]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase_at_unity = np.interp(log_unity, np.log(frequency), phase)
    return Loop(gain=float(magnitude[0]), unity_hz=float(np.exp(log_unity)),
                margin_deg=float(180 + phase_at_unity))


def second_pole(unity_hz, margin_deg):
    """Time constant of the one pole beyond unity gain that leaves this phase margin."""
    if not unity_hz > 0:
        raise FitError(f"the unity-gain frequency must be positive, not {unity_hz}")
    if not 0 < margin_deg < 90:
        raise FitError(f"a phase margin of {margin_deg:.4g} deg can't come from one pole beyond unity gain")
    return math.tan(math.radians(90 - margin_deg)) / (2 * math.pi * unity_hz)


def transconductance(unity_hz, tau2, load):
    """Input gm that puts unity gain at unity_hz into the load, with the second pole tau2."""
    if not (unity_hz > 0 and tau2 >= 0 and load > 0):
        raise FitError(f"cannot take gm from {unity_hz} Hz, {tau2} s and {load} F")
    omega = 2 * math.pi * unity_hz
    return omega * load * math.hypot(1, omega * tau2)


def swept_pair(swept, out, least, run, not_rising):
    """The swept value and the output of a dc run as arrays, of one shape, finite, the
    swept value rising, with at least least points."""
    swept = np.asarray(swept, dtype=float)
    out = np.asarray(out, dtype=float)
    if swept.ndim != 1 or swept.shape != out.shape or swept.size < least:
        raise FitError(f"the swept value and output of {run} differ in shape ({swept.shape} and {out.shape})")
    if not (np.all(np.isfinite(swept)) and np.all(np.isfinite(out))):
        raise FitError(f"{run} holds a value that is not finite")
    if np.any(np.diff(swept) <= 0):
        raise FitError(not_rising)
    return swept, out


def sweep_figures(differential, out, reference):
    """Input offset at out = reference, and the output's range, from an open-loop dc sweep."""
    differential, out = swept_pair(differential, out, 3, "the sweep", "the swept input does not increase")

    crossings = np.flatnonzero((out[:-1] < reference) != (out[1:] < reference))
    if crossings.size != 1:
        raise FitError(f"the output crosses {reference:g} V {crossings.size} times, not once")
    index = crossings[0]
    if out[index + 1] < out[index]:
        raise FitError("the output falls as the input rises, so the inputs are swapped")
    share = (reference - out[index]) / (out[index + 1] - out[index])
    at_reference = differential[index] + share * (differential[index + 1] - differential[index])

    # The model adds vos to the input, so it is the negative of the input that centres out.
    return Sweep(offset=float(-at_reference), lowest=float(out.min()), highest=float(out.max()))


def step_figures(time, out, begin, end, start, stop):
    """Slew rate, overshoot and the time from begin to the step's midpoint of one edge from
    start to stop volts, within begin to end seconds."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if time.ndim != 1 or time.shape != out.shape:
        raise FitError(f"time and output differ in shape ({time.shape} and {out.shape})")
    # the simulator's last time point can fall short of the stop time by rounding
    slack = 1e-6 * (end - begin)
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise FitError(f"the record holds fewer than three samples from {begin:.4g} s to {end:.4g} s")
    if time[0] > begin + slack or time[-1] < end - slack:
        raise FitError(f"the record ({time[0]:.4g} s to {time[-1]:.4g} s) misses part of "
                       f"{begin:.4g} s to {end:.4g} s")
    if start == stop:
        raise FitError("the step has no height")
    window_time, window_out = time[inside], out[inside]

    edge = "rise" if stop > start else "fall"
    try:
        first = crossing_time(window_time, window_out, start + SLEW_FROM * (stop - start), edge)
        middle = crossing_time(window_time, window_out, 0.5 * (start + stop), edge)
        second = crossing_time(window_time, window_out, start + SLEW_TO * (stop - start), edge)
    except SettlingError as error:
        raise FitError(f"the {edge} from {start:g} V to {stop:g} V is not complete: {error}") from None

    final = window_out[-1]
    beyond = np.max(window_out) - final if edge == "rise" else final - np.min(window_out)
    return Step(slew=float((SLEW_TO - SLEW_FROM) * abs(stop - start) / (second - first)),
                overshoot=float(max(beyond, 0.0)), final=float(final), middle=float(middle - begin))


def trim_step(sign, out, code):
    """Input offset per trim code from a sweep of the sign bit, its first point at +code
    (sign bit low) and its last at -code (high)."""
    sign, out = swept_pair(sign, out, 2, "the trim run", "the trim run does not take the sign bit from low to high")
    if code < 1:
        raise FitError(f"the trim code must be positive, not {code}")
    return float((out[0] - out[-1]) / (2 * code))


def bisect(function, target, low, high, steps):
    """Argument in [low, high] at which an increasing function meets the target, in a fixed
    number of halvings. Returns the argument and the value there."""
    if not low < high:
        raise FitError(f"the search range {low:g} to {high:g} is empty")
    if steps < 1:
        raise FitError("the search needs at least one step")
    at_low, at_high = function(low), function(high)
    if not at_low <= target <= at_high:
        raise FitError(f"the target {target:.4g} lies outside {at_low:.4g} to {at_high:.4g}, "
                       f"the values from {low:g} to {high:g}")

    best = (low, at_low) if abs(at_low - target) <= abs(at_high - target) else (high, at_high)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        value = function(middle)
        if abs(value - target) < abs(best[1] - target):
            best = (middle, value)
        if value < target:
            low = middle
        else:
            high = middle
    return best


def replace_subcircuit(text, name, replacement):
    """The netlist with the one definition of a subcircuit swapped for another text."""
    lines = text.splitlines()
    opening = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}(\s|$)", re.IGNORECASE)
    closing = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
    starts = [index for index, line in enumerate(lines) if opening.match(line)]
    if len(starts) != 1:
        raise FitError(f"the netlist defines {name} {len(starts)} times, not once")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if closing.match(lines[index])]
    if not ends:
        raise FitError(f"the definition of {name} has no .ends")
    nested = [index for index in range(start + 1, ends[0])
              if re.match(r"^\s*\.subckt\b", lines[index], re.IGNORECASE)]
    if nested:
        raise FitError(f"a subcircuit opens inside {name}, which this reader does not take")

    result = "\n".join(lines[:start] + replacement.splitlines() + lines[ends[0] + 1:]) + "\n"
    defined = sum(1 for line in logical_lines(result) if opening.match(line))
    wanted = sum(1 for line in logical_lines(replacement) if opening.match(line))
    if defined != wanted:
        raise FitError(f"{name} is defined {defined} times after the swap, not {wanted}")
    return result
