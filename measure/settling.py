"""Settling time and level crossings of sampled waveforms."""

import numpy as np


class SettlingError(Exception):
    """The waveform does not allow the measurement to be decided."""


def settling_time(time, signal, band, reference, final=None):
    """Time from the reference instant to the last exit of the signal from
    a band of +-band around its final value (the last sample, unless given)."""
    time, signal = _record(time, signal)
    if not band > 0:
        raise SettlingError(f"the band must be positive, not {band}")
    if not time[0] <= reference < time[-1]:
        raise SettlingError(f"reference instant {reference:.6g} s lies outside the record "
                            f"({time[0]:.6g} s to {time[-1]:.6g} s)")

    if final is None:
        final = signal[-1]
    outside = np.flatnonzero(np.abs(signal - final) > band)
    if outside.size == 0:
        raise SettlingError("the signal never left the band, so no step was seen")
    last = outside[-1]

    tail = time[-1] - 0.1 * (time[-1] - time[0])
    if time[last] >= tail:
        raise SettlingError(f"the signal is still outside the band at {time[last]:.6g} s, "
                            f"in the last 10 % of the record")

    # Interpolate to the band edge on the side the signal comes from.
    edge = final + np.copysign(band, signal[last] - final)
    share = (edge - signal[last]) / (signal[last + 1] - signal[last])
    exit_time = time[last] + share * (time[last + 1] - time[last])
    if exit_time <= reference:
        raise SettlingError("the signal stayed inside the band after the reference instant, "
                            "so no step was seen")
    return exit_time - reference


def step_reference(time, source):
    """Instant at which a rising source step passes halfway between its first and last values."""
    source = np.asarray(source, dtype=float)
    return crossing_time(time, source, (source[0] + source[-1]) / 2, "rise")


def crossing_time(time, signal, level, edge="rise"):
    """First time the signal crosses a level on the given edge (rise, fall or either)."""
    if edge not in ("rise", "fall", "either"):
        raise ValueError(f"edge must be rise, fall or either, not {edge!r}")
    time, signal = _record(time, signal)

    before, next_ = signal[:-1], signal[1:]
    rising = (before < level) & (next_ >= level)
    falling = (before > level) & (next_ <= level)
    found = {"rise": rising, "fall": falling, "either": rising | falling}[edge]
    hits = np.flatnonzero(found)
    if hits.size == 0:
        raise SettlingError(f"the signal never crosses {level:.6g} on a {edge} edge")

    index = hits[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def _record(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise SettlingError(f"time and signal differ in shape ({time.shape} and {signal.shape})")
    if time.size < 2:
        raise SettlingError("the record holds fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise SettlingError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SettlingError("the times do not increase")
    return time, signal
