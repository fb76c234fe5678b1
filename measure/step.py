"""Post script of the settle, wake and bypass benches."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.raw import RawError, read_plot
from measure.settling import SettlingError, crossing_time, settling_time, step_reference

BAND = 1e-3
OFF_WINDOW = 500e-9
EDGE_MARGIN = 2e-9          # a record cut before an edge ends this far ahead of its midpoint

# The off window ends where en has made 0.1 % of its swing. The gate charge
# of the en edge flows back into vdd from the very start of the ramp (about
# 40 uA on a 2 ns edge), and even the 10 % point let it into the mean.
EN_START_SHARE = 0.001


def settle(folder, raw_name, source_name, figures, notes):
    plot = read_plot(folder / raw_name, "time")
    time, source, out = _vectors(plot, "time", source_name, "v(out)")

    figures["final_err_mv"] = _final_error(source, out)
    reference = step_reference(time, source)
    _settling(time, out, reference, figures, notes)


def wake(folder, raw_name, source_name, supply, figures, notes):
    plot = read_plot(folder / raw_name, "time")
    time, enable, source, out, current = _vectors(plot, "time", "v(en)", source_name, "v(out)", supply)

    reference = step_reference(time, enable)
    start = crossing_time(time, enable, enable[0] + EN_START_SHARE * (enable[-1] - enable[0]), "rise")
    if start - OFF_WINDOW < time[0]:
        raise SettlingError(f"en rises {start * 1e9:.6g} ns into the record, "
                            f"less than the {OFF_WINDOW * 1e9:.0f} ns off window")

    # current drawn while off
    drawn = -_mean(time, current, start - OFF_WINDOW, start)
    figures["idd_off_ua"] = abs(drawn) * 1e6

    # undriven output while off
    off_times = np.append(time[time < start], start)
    figures["out_off_mv"] = np.max(np.abs(np.interp(off_times, time, out))) * 1e3

    figures["final_err_mv"] = _final_error(source, out)
    _settling(time, out, reference, figures, notes)


def bypass(folder, stems, source_name, figures, notes):
    """Settling after each edge of a 1 V pulse, one record a level."""
    times = {}
    for stem in stems:
        plot = read_plot(folder / f"bypass_{stem}.raw", "time")
        time, source, out = _vectors(plot, "time", source_name, "v(out)")
        middle = (np.min(source) + np.max(source)) / 2
        rise = crossing_time(time, source, middle, "rise")
        fall = crossing_time(time, source, middle, "fall")
        if fall <= rise:
            raise SettlingError(f"bypass_{stem}.raw falls before it rises")

        # The rising edge's record ends before the falling edge starts.
        before = time < fall - EDGE_MARGIN
        for name, part, reference in ((f"{stem}_rise_ns", before, rise), (f"{stem}_fall_ns", ~before, fall)):
            try:
                figures[name] = settling_time(time[part], out[part], BAND, reference) * 1e9
                times[name] = figures[name]
            except SettlingError as error:
                notes.append(f"no settling time for {name}: {error}")
    if len(times) == 2 * len(stems):
        figures["t_ns"] = max(times.values())


def mode(folder, raw_name, source_name, supply, figures, notes):
    """Entering bypass (out within the band of the source) and leaving it (the buffer's start-up)."""
    plot = read_plot(folder / raw_name, "time")
    time, bypass_pin, source, out, current = _vectors(plot, "time", "v(byp)", source_name, "v(out)", supply)
    middle = (np.min(bypass_pin) + np.max(bypass_pin)) / 2
    enter = crossing_time(time, bypass_pin, middle, "rise")
    leave = crossing_time(time, bypass_pin, middle, "fall")
    if leave - OFF_WINDOW <= enter:
        raise SettlingError(f"bypass lasts {(leave - enter) * 1e9:.6g} ns, less than the "
                            f"{OFF_WINDOW * 1e9:.0f} ns current window")

    inside = time < leave - EDGE_MARGIN
    deviation = out[inside] - source[inside]
    figures["enter_final_mv"] = abs(deviation[-1]) * 1e3
    # Out first leaves the band as the buffer turns off. If it never does, nothing shows
    # that the switch took over (out could be held on its load), so there is no figure.
    if np.max(np.abs(deviation[time[inside] > enter])) <= BAND:
        notes.append("no settling time for enter_ns: out never left the band of the source after byp rose")
    else:
        try:
            figures["enter_ns"] = settling_time(time[inside], deviation, BAND, enter, final=0.0) * 1e9
        except SettlingError as error:
            notes.append(f"no settling time for enter_ns: {error}")

    # current drawn in bypass, before byp falls
    figures["idd_bypass_ua"] = abs(_mean(time, current, leave - OFF_WINDOW, leave - EDGE_MARGIN)) * 1e6

    figures["leave_final_mv"] = _final_error(source, out)
    try:
        figures["leave_ns"] = settling_time(time[~inside], out[~inside], BAND, leave) * 1e9
    except SettlingError as error:
        notes.append(f"no settling time for leave_ns: {error}")


def _vectors(plot, *names):
    vectors = [plot[name] for name in names]
    if any(np.iscomplexobj(vector) for vector in vectors):
        raise RawError(f"plot {plot.name!r} holds complex data, expected a transient")
    return vectors


def _final_error(source, out):
    return abs(out[-1] - source[-1]) * 1e3


def _settling(time, out, reference, figures, notes):
    # An output that never steps or never settles has no settling time, so
    # t_ns is left out and its row fails as unmeasured.
    try:
        figures["t_ns"] = settling_time(time, out, BAND, reference) * 1e9
    except SettlingError as error:
        notes.append(f"no settling time: {error}")


def _mean(time, values, begin, end):
    """Time-weighted mean over a window, because the solver's steps are uneven."""
    inside = time[(time > begin) & (time < end)]
    points = np.concatenate(([begin], inside, [end]))
    return np.trapezoid(np.interp(points, time, values), points) / (end - begin)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.step",
                                     description="Settling figures of the settle, wake and bypass benches.")
    benches = parser.add_subparsers(dest="bench", required=True)
    settle_parser = benches.add_parser("settle", help="source step through the channel")
    wake_parser = benches.add_parser("wake", help="start-up from en rising")
    wake_parser.add_argument("--supply", default="i(vdd)", help="branch current of the vdd source")
    bypass_parser = benches.add_parser("bypass", help="1 V pulses through the bypass path")
    bypass_parser.add_argument("--levels", default="low peak top",
                               help="records bypass_LEVEL.raw in the run folder, one a level")
    mode_parser = benches.add_parser("mode", help="entering bypass and leaving it")
    mode_parser.add_argument("--supply", default="i(vdd)", help="branch current of the vdd source")
    mode_parser.add_argument("--raw", default="bypass_mode.raw", help="raw file in the run folder")
    for name, bench in (("settle", settle_parser), ("wake", wake_parser)):
        bench.add_argument("--raw", default=f"{name}.raw", help="raw file in the run folder")
    for bench in (settle_parser, wake_parser, bypass_parser, mode_parser):
        bench.add_argument("--source", default="v(src)", help="source voltage that out must follow")
    options = parser.parse_args(arguments)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("step: SIGNOFF_DIR is not set, so there is no run folder to read", file=sys.stderr)
        return 1
    folder = Path(folder)

    figures, notes = {}, []
    try:
        if options.bench == "settle":
            settle(folder, options.raw, options.source, figures, notes)
        elif options.bench == "wake":
            wake(folder, options.raw, options.source, options.supply, figures, notes)
        elif options.bench == "bypass":
            bypass(folder, options.levels.split(), options.source, figures, notes)
        else:
            mode(folder, options.raw, options.source, options.supply, figures, notes)
    except (RawError, SettlingError) as error:
        print(f"step {options.bench}: {error}", file=sys.stderr)
        return 1

    # The rows judge every figure. Only a record that can't be read fails the run.
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"step {options.bench}: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
