import shutil
import subprocess
from pathlib import Path

import pytest

from measure.model_fit import step_figures
from measure.raw import read_plot

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LOAD = 5e-12


@pytest.fixture(scope="module")
def follower(tmp_path_factory):
    """The model compiled by OpenVAF and run as a follower in ngspice."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the model cannot be checked")
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "grovix_ota.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "grovix_ota.va"), "-o", str(osdi)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and osdi.is_file(), done.stdout + done.stderr

    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
    done = subprocess.run(["ngspice", "-b", str(CASES / "model_follower.sp")], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return read_plot(folder / "model_follower.raw", "time")


def test_slew_follows_the_limits(follower):
    time, out = follower["time"], follower["v(out)"]
    rise = step_figures(time, out, 1e-6, 3e-6, 0.55, 1.55)
    fall = step_figures(time, out, 3e-6, 5e-6, 1.55, 0.55)

    # isource into the load going up, and itail, smaller than isink, going down
    assert rise.slew == pytest.approx(50e-6 / LOAD, rel=0.03)
    assert fall.slew == pytest.approx(100e-6 / LOAD, rel=0.03)


def test_offset_and_gain_error(follower):
    time, out = follower["time"], follower["v(out)"]
    high = out[(time > 2.8e-6) & (time < 3e-6)].mean()
    low = out[time > 4.8e-6].mean()

    # out = in + vos - (out - vref) / a0 at rest
    assert high == pytest.approx(1.55 + 2e-3 - 0.55e-4, abs=2e-6)
    assert low == pytest.approx(0.55 + 2e-3 + 0.45e-4, abs=2e-6)


def test_ibias_pin_is_the_reference_diode(follower):
    assert follower["v(ibias)"][-1] == pytest.approx(10e-6 * 100e3, rel=1e-3)
