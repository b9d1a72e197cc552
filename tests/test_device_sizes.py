"""Tests of the MOS size ranges."""

import pathlib

import pytest

import device_sizes

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def read_case(name):
    return (CASES / name).read_text()


def names(devices):
    return sorted(device.name for device in devices)


def test_project_netlists_in_range():
    problems = []
    for path in sorted((ROOT / "spice").glob("*.spice")):
        devices = device_sizes.mos_devices(path.read_text())
        outside = [device for device in devices if device.problems()]
        print(f"{path.name}: {len(devices)} MOS, {len(outside)} out of range")
        problems += [f"{path.name}: {device}" for device in outside]
    assert not problems, "devices outside the model ranges:\n" + "\n".join(problems)


def test_in_range():
    devices = device_sizes.mos_devices(read_case("sizes_in_range.spice"))
    assert names(devices) == ["xhv_n_short", "xhv_p_short", "xlv_n_long", "xlv_n_short",
                              "xlv_p_fingers", "xlv_p_split"]
    assert device_sizes.out_of_range(read_case("sizes_in_range.spice")) == []


def test_continuation_and_units():
    devices = {device.name: device for device in device_sizes.mos_devices(read_case("sizes_in_range.spice"))}
    assert devices["xlv_p_split"].model == "sg13_lv_pmos"
    assert devices["xlv_p_split"].w_um == pytest.approx(1.0)
    assert devices["xlv_p_split"].l_um == pytest.approx(4.0)
    assert devices["xlv_p_fingers"].finger_um == pytest.approx(10.0)
    assert devices["xlv_p_fingers"].l_um == pytest.approx(0.5)
    assert devices["xlv_n_long"].l_um == pytest.approx(10.0)


def test_long_l():
    outside = device_sizes.out_of_range(read_case("sizes_long_l.spice"))
    assert names(outside) == ["xlong"]
    assert "l = 10.5 um" in str(outside[0])


def test_wide_finger():
    outside = device_sizes.out_of_range(read_case("sizes_wide_finger.spice"))
    assert names(outside) == ["xsingle", "xwide"]
    assert all("w per finger = 10.5 um" in str(device) for device in outside)


def test_too_small():
    outside = device_sizes.out_of_range(read_case("sizes_too_small.spice"))
    assert names(outside) == ["xhv_narrow", "xhv_short", "xnarrow", "xnarrow_fingers", "xshort"]


@pytest.mark.parametrize("name", ["sizes_garbled_expression.spice", "sizes_garbled_number.spice",
                                  "sizes_missing_l.spice", "sizes_garbled_fingers.spice"])
def test_garbled_size_raises(name):
    with pytest.raises(device_sizes.SizeError, match="xunit"):
        device_sizes.mos_devices(read_case(name))


@pytest.mark.parametrize("text, value", [("4u", 4e-6), ("0.13u", 0.13e-6), ("500n", 500e-9),
                                         ("1e-6", 1e-6), ("1um", 1e-6), ("2MEG", 2e6), (".5u", 0.5e-6)])
def test_spice_value(text, value):
    assert device_sizes.spice_value(text) == pytest.approx(value)
