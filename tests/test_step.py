import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_raw
from measure import step

ROOT = Path(__file__).parent.parent
TAU = 100e-9
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def run(arguments, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = step.main(arguments)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"stray output line {line!r}"
        figures[match[1]] = float(match[2])
    assert "=" not in captured.err
    return code, figures, captured.err


def settle_waves(out_gain=1.0, end=4e-6):
    """Source ramps over 100 ns from 1 us, so its 50 % point is at 1.05 us, and
    the output starts at 1.1 us, so it settles 50 ns plus tau ln(1000) later."""
    time = np.linspace(0, end, 40001)
    source = 0.55 + np.clip((time - 1e-6) / 100e-9, 0, 1)
    out = 0.55 + out_gain * (1 - np.exp(-np.clip(time - 1.1e-6, 0, None) / TAU))
    return {"time": time, "v(src)": source, "v(out)": out}


def wake_waves(idd_off=0.2e-6, out_off=0.0, points=20001):
    """en ramps over 100 ns from 1 us, with the same timing as settle_waves."""
    time = np.linspace(0, 4e-6, points)
    enable = np.clip((time - 1e-6) / 100e-9, 0, 1) * 3.3
    awake = time >= 1.05e-6
    out = np.where(awake, 1.0 * (1 - np.exp(-np.clip(time - 1.1e-6, 0, None) / TAU)), out_off)
    current = np.where(awake, -300e-6, -idd_off)
    return {"time": time, "v(en)": enable, "v(src)": np.full(points, 1.0), "v(out)": out, "i(vdd)": current}


SETTLED_NS = 50 + 100 * math.log(1000)


def test_settle_on_ngspice_rc(rc_folder, tmp_path, monkeypatch, capsys):
    shutil.copy(rc_folder / "rc_step.raw", tmp_path / "settle.raw")

    code, figures, _ = run(["settle"], tmp_path, monkeypatch, capsys)

    assert code == 0
    assert figures["t_ns"] == pytest.approx(1000 * math.log(1000), rel=1e-3)
    assert figures["final_err_mv"] < 1e-6


def test_settle_synthetic(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "settle.raw", settle_waves())

    code, figures, _ = run(["settle"], tmp_path, monkeypatch, capsys)

    assert code == 0
    assert figures["t_ns"] == pytest.approx(SETTLED_NS, rel=1e-3)
    assert set(figures) == {"t_ns", "final_err_mv"}


def test_settle_stuck_output(tmp_path, monkeypatch, capsys):
    waves = settle_waves()
    waves["v(out)"] = np.zeros_like(waves["time"])
    write_raw(tmp_path / "settle.raw", waves)

    code, figures, error = run(["settle"], tmp_path, monkeypatch, capsys)

    assert code == 0
    assert figures == {"final_err_mv": pytest.approx(1550)}
    assert "no step was seen" in error


def test_settle_gain_error_keeps_time(tmp_path, monkeypatch, capsys):
    # out settles to 0.98 of the step, 20 mV short, and enters the 1 mV band
    # tau ln(980) after it starts
    write_raw(tmp_path / "settle.raw", settle_waves(out_gain=0.98))

    code, figures, _ = run(["settle"], tmp_path, monkeypatch, capsys)

    assert code == 0
    assert figures["final_err_mv"] == pytest.approx(20, rel=1e-3)
    assert figures["t_ns"] == pytest.approx(50 + 100 * math.log(980), rel=1e-3)


def test_settle_overshoot_is_not_a_gain(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "settle.raw", settle_waves(out_gain=1.02))

    code, figures, _ = run(["settle"], tmp_path, monkeypatch, capsys)

    assert code == 0
    assert figures["final_err_mv"] == pytest.approx(20, rel=1e-3)
    assert figures["t_ns"] == pytest.approx(50 + 100 * math.log(1020), rel=1e-3)


def test_settle_never_settles(tmp_path, monkeypatch, capsys):
    waves = settle_waves()
    time = waves["time"]
    waves["v(out)"] = waves["v(out)"] + 0.005 * np.sin(2 * math.pi * time / 50e-9) * (time > 1.1e-6)
    write_raw(tmp_path / "settle.raw", waves)

    code, figures, error = run(["settle"], tmp_path, monkeypatch, capsys)

    assert code == 0
    assert set(figures) == {"final_err_mv"}
    assert "last 10 %" in error


def test_settle_falling_source_fails(tmp_path, monkeypatch, capsys):
    # A falling step has no rising 50 % point, so the reference must not be
    # taken from the wrong edge.
    waves = settle_waves()
    waves["v(src)"] = 2.1 - waves["v(src)"]
    waves["v(out)"] = 2.1 - waves["v(out)"]
    write_raw(tmp_path / "settle.raw", waves)

    code, figures, error = run(["settle"], tmp_path, monkeypatch, capsys)

    assert code == 1 and not figures
    assert "rise edge" in error


def test_settle_failures_without_figures(tmp_path, monkeypatch, capsys):
    code, figures, error = run(["settle"], tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures and "cannot read" in error

    waves = settle_waves()
    del waves["v(src)"]
    write_raw(tmp_path / "settle.raw", waves)
    code, figures, error = run(["settle"], tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures and "v(src)" in error

    monkeypatch.delenv("SIGNOFF_DIR")
    assert step.main(["settle"]) == 1


def test_wake_good(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "wake.raw", wake_waves())

    code, figures, _ = run(["wake"], tmp_path, monkeypatch, capsys)

    assert code == 0
    assert figures["idd_off_ua"] == pytest.approx(0.2, rel=1e-6)
    assert figures["out_off_mv"] == 0
    assert figures["t_ns"] == pytest.approx(SETTLED_NS, rel=1e-3)
    assert figures["final_err_mv"] < 1e-3


@pytest.mark.parametrize("waves, figure, value", [
    (dict(idd_off=2e-6), "idd_off_ua", 2.0),
    (dict(idd_off=-2e-6), "idd_off_ua", 2.0),
    (dict(idd_off=1.05e-6), "idd_off_ua", 1.05),
    (dict(out_off=0.3), "out_off_mv", 300),
    (dict(out_off=-0.055), "out_off_mv", 55),
])
def test_wake_off_figures_leave_time(tmp_path, monkeypatch, capsys, waves, figure, value):
    write_raw(tmp_path / "wake.raw", wake_waves(**waves))

    code, figures, _ = run(["wake"], tmp_path, monkeypatch, capsys)

    assert code == 0
    assert figures[figure] == pytest.approx(value, rel=1e-6)
    assert figures["t_ns"] == pytest.approx(SETTLED_NS, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.02, -0.045), (-0.045, 0.02)])
def test_wake_off_output_largest_either_order(tmp_path, monkeypatch, capsys, first, second):
    waves = wake_waves()
    time = waves["time"]
    waves["v(out)"] = np.where(time < 0.3e-6, first, np.where(time < 0.6e-6, second, waves["v(out)"]))
    write_raw(tmp_path / "wake.raw", waves)

    code, figures, _ = run(["wake"], tmp_path, monkeypatch, capsys)

    assert code == 0
    assert figures["out_off_mv"] == pytest.approx(45, rel=1e-6)


def test_wake_stuck_output(tmp_path, monkeypatch, capsys):
    waves = wake_waves()
    waves["v(out)"] = np.zeros_like(waves["time"])
    write_raw(tmp_path / "wake.raw", waves)

    code, figures, error = run(["wake"], tmp_path, monkeypatch, capsys)

    assert code == 0
    assert "t_ns" not in figures
    assert figures["final_err_mv"] == pytest.approx(1000)
    assert figures["out_off_mv"] == 0
    assert "no step was seen" in error


def test_wake_mean_is_time_weighted(tmp_path, monkeypatch, capsys):
    # 400 ns at 1 uA on sparse steps, then 100 ns at 0 on dense ones
    before = np.concatenate((np.linspace(0, 0.9e-6, 10), np.linspace(0.901e-6, 1e-6, 100)))
    drawn = np.where(before <= 0.9e-6, 1e-6, 0.0)
    after = np.linspace(1.001e-6, 4e-6, 3000)
    time = np.concatenate((before, after))
    waves = {"time": time, "v(en)": np.where(time > 1e-6, 3.3, 0.0), "v(src)": np.full(time.size, 1.0),
             "v(out)": np.where(time > 1e-6, 1 - np.exp(-np.clip(time - 1e-6, 0, None) / TAU), 0.0),
             "vdd#branch": -np.concatenate((drawn, np.full(after.size, 300e-6)))}
    write_raw(tmp_path / "wake.raw", waves)

    code, figures, _ = run(["wake", "--supply", "i(vdd)"], tmp_path, monkeypatch, capsys)

    assert code == 0
    assert figures["idd_off_ua"] == pytest.approx(0.8, abs=0.01)


def test_wake_edge_charge_stays_out_of_the_off_current(tmp_path, monkeypatch, capsys):
    # the whole en ramp returns 40 uA into vdd, against 0.2 uA drawn while off
    waves = wake_waves()
    ramp = (waves["time"] > 1e-6) & (waves["time"] < 1.05e-6)
    waves["i(vdd)"] = np.where(ramp, 40e-6, waves["i(vdd)"])
    write_raw(tmp_path / "wake.raw", waves)

    code, figures, _ = run(["wake"], tmp_path, monkeypatch, capsys)

    assert code == 0
    assert figures["idd_off_ua"] == pytest.approx(0.2, rel=0.02)


def test_wake_needs_an_off_window(tmp_path, monkeypatch, capsys):
    waves = wake_waves()
    keep = waves["time"] >= 0.7e-6
    write_raw(tmp_path / "wake.raw", {name: vector[keep] for name, vector in waves.items()})

    code, figures, error = run(["wake"], tmp_path, monkeypatch, capsys)

    assert code == 1 and not figures and "off window" in error


def test_command_line(tmp_path):
    write_raw(tmp_path / "settle.raw", settle_waves())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))

    done = subprocess.run([sys.executable, "-m", "measure.step", "settle"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)

    assert done.returncode == 0, done.stderr
    assert [FIGURE.fullmatch(line)[1] for line in done.stdout.splitlines()] == ["final_err_mv", "t_ns"]


@pytest.mark.parametrize("damage", ["truncated", "garbled header", "no points"])
def test_unreadable_record_fails(tmp_path, monkeypatch, capsys, damage):
    path = tmp_path / "wake.raw"
    write_raw(path, wake_waves())
    data = path.read_bytes()
    if damage == "truncated":
        path.write_bytes(data[:len(data) // 2])
    elif damage == "garbled header":
        path.write_bytes(data.replace(b"No. Points:", b"No Points", 1))
    else:
        path.write_bytes(data[:data.index(b"Binary:\n") + 8])

    code, figures, error = run(["wake"], tmp_path, monkeypatch, capsys)

    assert code == 1 and not figures
    assert error.startswith("step wake: ")


def test_other_vector_names(tmp_path, monkeypatch, capsys):
    waves = wake_waves()
    waves["v(src0)"] = waves.pop("v(src)")
    waves["i(vsup)"] = waves.pop("i(vdd)")
    write_raw(tmp_path / "start.raw", waves)

    code, figures, _ = run(["wake", "--raw", "start.raw", "--source", "v(src0)", "--supply", "vsup#branch"],
                           tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["idd_off_ua"] == pytest.approx(0.2, rel=1e-6)

    code, figures, error = run(["wake", "--raw", "start.raw", "--source", "v(src0)"], tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures and "i(vdd)" in error


def pulse_waves(base, tau=TAU, points=30001):
    """A 1 V pulse on base, rising over 2 ns at 1 us and falling at 2 us, through one RC."""
    time = np.linspace(0, 3e-6, points)
    up = np.clip((time - 1e-6) / 2e-9, 0, 1) - np.clip((time - 2e-6) / 2e-9, 0, 1)
    rise = 1 - np.exp(-np.clip(time - 1.001e-6, 0, None) / tau)
    fall = np.exp(-np.clip(time - 2.001e-6, 0, None) / tau)
    out = base + np.where(time < 2.001e-6, rise, rise[np.searchsorted(time, 2.001e-6)] * fall)
    return {"time": time, "v(src0)": base + up, "v(out)": out}


def test_bypass_pulses(tmp_path, monkeypatch, capsys):
    for stem, base, tau in (("low", 0.05, TAU), ("peak", 1.0, 1.1 * TAU), ("top", 2.25, TAU)):
        write_raw(tmp_path / f"bypass_{stem}.raw", pulse_waves(base, tau))

    code, figures, _ = run(["bypass", "--source", "v(src0)"], tmp_path, monkeypatch, capsys)

    # each edge settles onto the last sample before the next edge, 998 ns on
    def settled(tau_ns):
        return -tau_ns * math.log(1e-3 + math.exp(-998 / tau_ns))

    assert code == 0
    assert figures["low_rise_ns"] == pytest.approx(settled(100), rel=2e-3)
    assert figures["peak_rise_ns"] == pytest.approx(settled(110), rel=2e-3)
    assert figures["top_fall_ns"] == pytest.approx(settled(100), rel=2e-3)
    assert figures["t_ns"] == max(value for name, value in figures.items() if name != "t_ns")
    assert figures["t_ns"] == pytest.approx(settled(110), rel=2e-3)
    assert len(figures) == 7


def test_bypass_missing_edge_leaves_no_worst(tmp_path, monkeypatch, capsys):
    for stem in ("low", "peak", "top"):
        write_raw(tmp_path / f"bypass_{stem}.raw", pulse_waves(0.05))
    # out of the top record never comes back down
    waves = pulse_waves(2.25)
    waves["v(out)"] = np.where(waves["time"] > 1.5e-6, 3.25, waves["v(out)"])
    write_raw(tmp_path / "bypass_top.raw", waves)

    code, figures, error = run(["bypass", "--source", "v(src0)"], tmp_path, monkeypatch, capsys)

    assert code == 0
    assert "t_ns" not in figures and "top_fall_ns" not in figures
    assert "no settling time for top_fall_ns" in error


def mode_waves(kick=0.1, points=70001):
    """byp high from 2 us to 4 us; out kicked down at each edge and back with tau."""
    time = np.linspace(0, 7e-6, points)
    bypass = 3.3 * (np.clip((time - 2e-6) / 2e-9, 0, 1) - np.clip((time - 4e-6) / 2e-9, 0, 1))
    enter = kick * np.exp(-np.clip(time - 2.001e-6, 0, None) / TAU) * (time > 2.001e-6)
    leave = kick * np.exp(-np.clip(time - 4.001e-6, 0, None) / TAU) * (time > 4.001e-6)
    out = 1.0 - enter - leave
    current = np.where(bypass > 1.65, -0.3e-6, -250e-6)
    return {"time": time, "v(byp)": bypass, "v(src0)": np.full(points, 1.0), "v(out)": out, "i(vsup)": current}


def test_mode_entering_and_leaving(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "bypass_mode.raw", mode_waves())

    code, figures, _ = run(["mode", "--source", "v(src0)", "--supply", "i(vsup)"], tmp_path, monkeypatch, capsys)

    assert code == 0
    settled = 100 * math.log(100)
    assert figures["enter_ns"] == pytest.approx(settled, rel=2e-3)
    assert figures["leave_ns"] == pytest.approx(settled, rel=2e-3)
    assert figures["idd_bypass_ua"] == pytest.approx(0.3, rel=1e-6)
    assert figures["enter_final_mv"] < 1e-3 and figures["leave_final_mv"] < 1e-3


def test_mode_out_never_leaving_the_band(tmp_path, monkeypatch, capsys):
    # out stays within 0.5 mV of the source after byp rises, as it would if the switch
    # never closed and the load held out; then entering has no figure
    waves = mode_waves(kick=0.5e-3)
    waves["v(out)"] = np.where(waves["time"] > 4e-6, 1.0 - 0.1 * np.exp(-np.clip(waves["time"] - 4.001e-6, 0, None)
                                                                         / TAU), waves["v(out)"])
    write_raw(tmp_path / "bypass_mode.raw", waves)

    code, figures, error = run(["mode", "--source", "v(src0)", "--supply", "i(vsup)"], tmp_path, monkeypatch, capsys)

    assert code == 0
    assert "enter_ns" not in figures
    assert "out never left the band" in error
    assert figures["leave_ns"] > 0


def test_mode_entering_away_from_the_source(tmp_path, monkeypatch, capsys):
    waves = mode_waves()
    waves["v(out)"] = np.where((waves["time"] > 2.5e-6) & (waves["time"] < 4e-6), 1.005, waves["v(out)"])
    write_raw(tmp_path / "bypass_mode.raw", waves)

    code, figures, error = run(["mode", "--source", "v(src0)", "--supply", "i(vsup)"], tmp_path, monkeypatch, capsys)

    assert code == 0
    assert "enter_ns" not in figures
    assert figures["enter_final_mv"] == pytest.approx(5, rel=1e-6)
