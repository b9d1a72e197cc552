"""Tests of the merge of the extracted kernel's unit capacitors."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "layout"))

import merge_units  # noqa: E402


def test_parallel_units_become_one_capacitor_of_their_area():
    lines = (CASES / "kernel_units.spice").read_text().splitlines()
    written, units, groups = merge_units.merge(lines)
    assert (units, groups) == (5, 3)
    capacitors = [line for line in written if "cap_cmim" in line]
    assert capacitors[0].split()[1:5] == ["x", "n1", "cap_cmim", "l=3.42u"]
    assert "3 units of l=1.14u" in capacitors[0]
    # A unit alone, and one with its plates the other way round, stay as they are
    assert capacitors[1].split()[1:5] == ["x", "n2", "cap_cmim", "l=1.14u"]
    assert capacitors[2].split()[1:3] == ["vss", "x"]


def test_other_devices_keep_their_place():
    lines = (CASES / "kernel_units.spice").read_text().splitlines()
    written, _, _ = merge_units.merge(lines)
    assert written.index("C0 x vss 1.5e-15") > written.index(
        "X1 n1 vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0")


def test_length_without_unit_is_refused():
    with pytest.raises(ValueError):
        merge_units.scaled("1.14", 3)


def test_netlist_without_the_kernel_fails(tmp_path):
    source = tmp_path / "other.spice"
    source.write_text(".subckt other a b\nX0 a b cap_cmim l=1u w=1u\n.ends\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge_units.py"), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no subcircuit sparo_kernel" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge_units.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
