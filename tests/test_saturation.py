import numpy as np
import pytest

from conftest import CASES, run_ngspice
from measure.raw import read_plot
from measure.saturation import (MarginError, NetlistError, instance_nets, least_margin, match_flat,
                                parse_subcircuit, read_subcircuit, signal_devices, vector_name)


def test_toy_ota_devices():
    ota = read_subcircuit(CASES / "toy_ota.spice", "GROVIX_OTA")

    assert ota.ports == ["inp", "inn", "out", "vbt", "vbp", "vcp", "vcn", "vdd", "vss"]
    assert [device.name for device in ota.devices] == ["XM1", "XM2", "XM3", "XM4", "XM5", "XMD1", "XMS1", "XMT"]
    assert [device.name for device in signal_devices(ota.devices)] == ["XM1", "XM2", "XM3", "XM4", "XM5"]
    second = ota.devices[1]
    assert (second.drain, second.gate, second.source, second.bulk) == ("n1", "inp", "tail", "vdd")
    assert second.params == {"w": "20u", "l": "1u", "ng": "2"}
    assert ota.devices[4].params == {"w": "5u", "l": "2u"}


def test_switch_nets_option():
    ota = read_subcircuit(CASES / "toy_ota.spice", "grovix_ota")

    chosen = signal_devices(ota.devices, switch_nets=["VBP"])
    assert [device.name for device in chosen] == ["XM2", "XM3", "XM4", "XM5", "XMS1"]


def test_vector_names():
    ota = read_subcircuit(CASES / "toy_ota.spice", "grovix_ota")

    assert vector_name("xdut.xcore.xota", ota.devices[0], "vds") == "@n.xdut.xcore.xota.xm1.nsg13_hv_pmos[vds]"
    assert vector_name("xdut.xcore.xota", ota.devices[3], "vdss") == "@n.xdut.xcore.xota.xm4.nsg13_hv_nmos[vdss]"


def test_netlist_errors():
    with pytest.raises(NetlistError, match="not defined"):
        read_subcircuit(CASES / "toy_ota.spice", "grovix_core")
    with pytest.raises(NetlistError, match="cannot read"):
        read_subcircuit(CASES / "absent.spice", "grovix_ota")
    with pytest.raises(NetlistError, match="not closed"):
        parse_subcircuit(".subckt a x\nXM1 x x 0 0 sg13_hv_nmos\n", "a")
    with pytest.raises(NetlistError, match="defined 2 times"):
        parse_subcircuit(".subckt a x\n.ends\n.SUBCKT A x\n.ends\n", "a")
    with pytest.raises(NetlistError, match="four nodes"):
        parse_subcircuit(".subckt a x\nXM1 x x 0 sg13_hv_nmos w=1u\n.ends\n", "a")
    with pytest.raises(NetlistError, match="continues nothing"):
        parse_subcircuit("+ l=1u\n.subckt a x\n.ends\n", "a")


PINS = ["inp", "inn", "out", "vbt", "vbp", "vcp", "vcn", "vdd", "vss"]


def test_flat_devices_found_by_their_nets():
    ota = read_subcircuit(CASES / "toy_ota.spice", "grovix_ota")
    flat = read_subcircuit(CASES / "toy_core_flat.spice", "grovix_core")

    found = match_flat(signal_devices(ota.devices), flat.devices, ota.ports, PINS, "xota_")

    # fingers in either orientation; the bias diode, the dummy and the switch stay out
    assert [device.name for device in found] == ["X0", "X1", "X2", "X3", "X4", "X5", "X6", "X7"]


def test_flat_device_missing():
    ota = read_subcircuit(CASES / "toy_ota.spice", "grovix_ota")
    flat = read_subcircuit(CASES / "toy_core_flat.spice", "grovix_core")
    without_x5 = [device for device in flat.devices if device.name != "X5"]

    with pytest.raises(NetlistError, match="stands for XM4"):
        match_flat(signal_devices(ota.devices), without_x5, ota.ports, PINS, "xota_")
    with pytest.raises(NetlistError, match="9 ports against 8 pins"):
        match_flat(signal_devices(ota.devices), flat.devices, ota.ports, PINS[:-1], "xota_")


def test_pins_swapped_on_the_instance():
    ota = read_subcircuit(CASES / "toy_ota.spice", "grovix_ota")
    flat = read_subcircuit(CASES / "toy_core_flat.spice", "grovix_core")
    swapped = ["inn", "inp"] + PINS[2:]

    # with inp and inn exchanged the pair's fingers no longer match
    with pytest.raises(NetlistError, match="XM2, XM3"):
        match_flat(signal_devices(ota.devices), flat.devices, ota.ports, swapped, "xota_")


def test_instance_nets():
    text = """.subckt grovix_core inp inn out vdd vss
Xbias ibias vbp vss vdd grovix_bias
Xota inp inn out vbt vbp
+ vcp vcn vdd vss grovix_ota
.ends
"""
    assert instance_nets(text, "grovix_core", "xota") == PINS
    with pytest.raises(NetlistError, match="no instance xmux"):
        instance_nets(text, "grovix_core", "xmux")


def test_nested_subcircuit_stays_out():
    text = """.subckt outer a b
XM1 a b 0 0 sg13_hv_nmos w=1u l=1u
.subckt inner c
XM9 c c 0 0 sg13_hv_nmos
.ends inner
XM2 b a 0 0 sg13_hv_nmos w=1u l=1u
.ends outer
"""
    assert [device.name for device in parse_subcircuit(text, "outer").devices] == ["XM1", "XM2"]


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    vds = {"xm1": [1.0, 0.8, 0.6], "xm2": [0.5, 0.4, 0.9], "xm3": [2.0, 2.0, 2.0]}
    vdss = {"xm1": [0.2, 0.2, 0.2], "xm2": [0.2, 0.3, 0.2], "xm3": [0.1, 0.1, 0.1]}
    names = list(vds)[::order]

    worst = least_margin({name: vds[name] for name in names}, {name: vdss[name] for name in names[::-1]})

    assert (worst.device, worst.index) == ("xm2", 1)
    assert worst.volts == pytest.approx(0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_negative_margin_wins(order):
    vds = {"xm1": [0.05, 0.5], "xm2": [0.3, 0.3]}
    vdss = {"xm1": [0.2, 0.2], "xm2": [0.2, 0.35]}
    names = list(vds)[::order]

    worst = least_margin({name: vds[name] for name in names}, vdss)

    assert (worst.device, worst.index) == ("xm1", 0)
    assert worst.volts == pytest.approx(-0.15)


def test_signed_pmos_values_give_the_same_margin():
    positive = least_margin({"xmp": [2.3, 1.0]}, {"xmp": [0.43, 0.43]})
    negative = least_margin({"xmp": [-2.3, -1.0]}, {"xmp": [-0.43, -0.43]})

    assert positive == negative
    assert positive.volts == pytest.approx(0.57)


def test_margin_errors():
    with pytest.raises(MarginError, match="no devices"):
        least_margin({}, {})
    with pytest.raises(MarginError, match="different devices"):
        least_margin({"a": [1.0]}, {"b": [0.1]})
    with pytest.raises(MarginError, match="differ in length"):
        least_margin({"a": [1.0, 1.0]}, {"a": [0.1]})
    with pytest.raises(MarginError, match="sweep points"):
        least_margin({"a": [1.0, 1.0], "b": [1.0]}, {"a": [0.1, 0.1], "b": [0.1]})
    with pytest.raises(MarginError, match="not finite"):
        least_margin({"a": [1.0, np.nan]}, {"a": [0.1, 0.1]})


def test_psp_sign_convention(tmp_path):
    """The kit's PSP reports a PMOS's vds and vdss as positive source-referred values."""
    run_ngspice("psp_sign.sp", tmp_path, kit=True)
    plot = read_plot(tmp_path / "psp_sign.raw")
    drain = plot["v(d)"]
    pmos_vds, pmos_vdss = plot["@n.xmp.nsg13_hv_pmos[vds]"], plot["@n.xmp.nsg13_hv_pmos[vdss]"]
    nmos_vds, nmos_vdss = plot["@n.xmn.nsg13_hv_nmos[vds]"], plot["@n.xmn.nsg13_hv_nmos[vdss]"]

    assert np.allclose(pmos_vds, 3.3 - drain, atol=1e-9)
    assert np.allclose(nmos_vds, drain, atol=1e-9)
    assert np.all(pmos_vdss > 0.1) and np.all(nmos_vdss > 0.1)

    # at 0 V the PMOS is saturated and the NMOS is in triode, and the other way round at 3.3 V
    low, high = 0, len(drain) - 1
    assert pmos_vds[low] - pmos_vdss[low] > 2 and nmos_vds[low] - nmos_vdss[low] < 0
    assert pmos_vds[high] - pmos_vdss[high] < 0 and nmos_vds[high] - nmos_vdss[high] > 2

    worst = least_margin({"xmp": pmos_vds, "xmn": nmos_vds}, {"xmp": pmos_vdss, "xmn": nmos_vdss})
    assert worst.device in ("xmp", "xmn")
    assert worst.index in (low, high)
    assert worst.volts < -0.3
