import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.model_fit import step_figures
from measure.raw import read_plot

ROOT = Path(__file__).resolve().parent.parent
LOAD = 5e-12
CARD = ("a0=1e4 gm=1m tau2=0.2n itail=100u isource=50u vfold=1 vos=2m vref=1.0 vlow=0.1 vhigh=0.3 "
        "trim_step=100u")
STEPS = "pwl(0 0.55 1u 0.55 1.002u 1.55 3u 1.55 3.002u 0.55)"


def follower(name, card, trims="0 0 0 0 0 0 0", source=STEPS, analysis="tran 0.1n 5u 0 0.5n", extra=()):
    """A deck of the model as a 5 pF follower, its trim pins on the given nets."""
    return "\n".join([
        f"Verilog-A OTA as a 5 pF follower: {name}",
        f".model ota grovix_ota {card}",
        "Vsup vdd 0 3.3",
        "Ven en 0 3.3",
        "Vibsup ibsup 0 3.3",
        "Iib ibsup ibias 10u",
        f"Vsrc inp 0 {source}",
        f"Nota inp out out ibias en {trims} vdd 0 ota",
        "Cload out 0 5p",
        *extra,
        ".control",
        "set filetype=binary",
        analysis,
        f"write {name}.raw all",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The model compiled by OpenVAF and run in ngspice: stepped without and with the gate
    charge, and at trim codes swept over the sign bit."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the model cannot be checked")
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "grovix_ota.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "grovix_ota.va"), "-o", str(osdi)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and osdi.is_file(), done.stdout + done.stderr
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")

    decks = {
        "plain": follower("plain", CARD),
        "gate": follower("gate", CARD + " cgate=1p"),
        # Magnitude 37 (bits 0, 2 and 5), swept over the sign bit in small steps. One step
        # of 3.3 V left ngspice's dc sweep short of the new operating point.
        "trim": follower("trim", CARD, trims="vdd 0 vdd 0 0 vdd sign", source="1.0",
                         analysis="dc Vsign 0 3.3 0.1", extra=["Vsign sign 0 0"]),
    }
    plots = {}
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        plots[name] = read_plot(folder / f"{name}.raw", "v(sign)" if name == "trim" else "time")
    return plots


def edges(plot):
    time, out = plot["time"], plot["v(out)"]
    return (step_figures(time, out, 1e-6, 3e-6, 0.55, 1.55), step_figures(time, out, 3e-6, 5e-6, 1.55, 0.55))


def test_slew_follows_the_limits(runs):
    rise, fall = edges(runs["plain"])

    # isource into the load going up, and the whole tail current going down
    assert rise.slew == pytest.approx(50e-6 / LOAD, rel=0.03)
    assert fall.slew == pytest.approx(100e-6 / LOAD, rel=0.03)


def test_no_wind_up_on_the_falling_side(runs):
    _, fall = edges(runs["plain"])

    # the sink follows the pair, so the folding node has nothing to recover from
    assert fall.overshoot < 1e-3


def test_gate_charge_pulls_the_falling_step_ahead(runs):
    plain_rise, plain_fall = edges(runs["plain"])
    gate_rise, gate_fall = edges(runs["gate"])

    # 1 pF of gate charge on 5 pF takes a sixth of the 1 V step at once, and loads out while
    # it slews, while the rising step is left alone
    assert gate_fall.middle < plain_fall.middle - 2e-9
    assert gate_fall.slew == pytest.approx(100e-6 / (LOAD + 1e-12), rel=0.05)
    assert gate_rise.middle == pytest.approx(plain_rise.middle, abs=0.1e-9)
    assert gate_rise.slew == pytest.approx(plain_rise.slew, rel=1e-3)


def test_offset_and_gain_error(runs):
    time, out = runs["plain"]["time"], runs["plain"]["v(out)"]
    high = out[(time > 2.8e-6) & (time < 3e-6)].mean()
    low = out[time > 4.8e-6].mean()

    # out = in + vos - (out - vref) / a0 at rest
    assert high == pytest.approx(1.55 + 2e-3 - 0.55e-4, abs=2e-6)
    assert low == pytest.approx(0.55 + 2e-3 + 0.45e-4, abs=2e-6)


def test_trim_code_shifts_the_offset(runs):
    out = runs["trim"]["v(out)"]

    # code +37 with the sign bit low and -37 with it high, 100 uV a code
    assert runs["trim"]["v(sign)"][-1] == pytest.approx(3.3)
    assert out[0] == pytest.approx(1.0 + 2e-3 + 37 * 100e-6, abs=2e-6)
    assert out[-1] == pytest.approx(1.0 + 2e-3 - 37 * 100e-6, abs=2e-6)


def test_ibias_pin_is_the_reference_diode(runs):
    assert runs["plain"]["v(ibias)"][-1] == pytest.approx(10e-6 * 100e3, rel=1e-3)
