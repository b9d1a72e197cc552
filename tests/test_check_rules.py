"""Tests of the layout rule checks."""

import json
import math
import os
import pathlib
import random
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHECKER = ROOT / "layout" / "check_rules.py"
WRITER = ROOT / "tests" / "write_case_gds.py"
CASE_FILES = [CASES / "rules_latchup.json", CASES / "rules_wide_space.json", CASES / "rules_refused.json"]

RULE_FIGURES = ["lu_b", "m1_e", "m1_f", "m2_e", "m2_f", "m3_e", "m3_f",
                "m4_e", "m4_f", "m5_e", "m5_f", "tm2_br"]


def load_cases():
    cases = []
    for path in CASE_FILES:
        cases += json.loads(path.read_text())["cases"]
    return cases


@pytest.fixture(scope="session")
def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set, and the checks need a Python with the klayout module")
    probe = subprocess.run([path, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode:
        pytest.fail(f"{path} cannot import klayout.db: {probe.stderr.strip()}")
    return path


@pytest.fixture(scope="session")
def case_folder(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    command = [python_exe, str(WRITER), *map(str, CASE_FILES), str(folder)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return folder


def run_checker(python_exe, *arguments):
    command = [python_exe, str(CHECKER), *map(str, arguments)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    print(result.stdout)
    print(result.stderr)
    return result


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def assert_refused(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "PASS" not in result.stdout


@pytest.mark.parametrize("case", load_cases(), ids=lambda case: case["name"])
def test_case(case, python_exe, case_folder):
    result = run_checker(python_exe, case_folder / f"{case['name']}.gds")
    assert result.returncode == case["exit"], case["about"]
    if case["exit"] == 2:
        assert_refused(result)

    measured = figures(result.stdout)
    for name, expected in case["figures"].items():
        expected = float(expected)
        if math.isinf(expected):
            assert measured[name] == expected, name
        else:
            assert measured[name] == pytest.approx(expected, abs=0.002), name


def test_every_rule_reports(python_exe, case_folder):
    result = run_checker(python_exe, case_folder / "lu_b_island_right_pass.gds")
    measured = figures(result.stdout)
    for rule in RULE_FIGURES:
        assert f"{rule}_violations" in measured
        assert f"{rule}_worst_um" in measured
    assert "wide_space_violations" in measured


def test_missing_file(python_exe, tmp_path):
    assert_refused(run_checker(python_exe, tmp_path / "absent.gds"))


def test_missing_cell(python_exe, case_folder):
    assert_refused(run_checker(python_exe, case_folder / "m2_e_wide_left_fail.gds", "--cell", "NOSUCH"))


def test_random_bytes(python_exe, tmp_path):
    path = tmp_path / "random.gds"
    path.write_bytes(random.Random(7).randbytes(512))
    assert_refused(run_checker(python_exe, path))


def test_text_file(python_exe, tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("Metal2 0 0 1 5\n")
    assert_refused(run_checker(python_exe, path))


def test_empty_file(python_exe, tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_refused(run_checker(python_exe, path))


@pytest.mark.parametrize("fraction", [0.25, 0.5, 0.9])
def test_truncated_file(python_exe, case_folder, tmp_path, fraction):
    whole = (case_folder / "lu_b_island_right_fail.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:int(len(whole) * fraction)])
    assert_refused(run_checker(python_exe, path))
