# Design file loader

import subprocess
import sys

import pytest

from atalaya import design
from conftest import DESIGN, ROOT, apply_case, load_cases


def test_committed_design_loads():
    data = design.load(DESIGN, ROOT)
    assert data["design"]["kit"] == "sky130"


@pytest.mark.parametrize("case", load_cases("case"), ids=lambda case: case["name"])
def test_broken_design_is_refused(project, case):
    apply_case(project, case)
    with pytest.raises(design.DesignError) as error:
        design.load(DESIGN, project)
    message = str(error.value)
    print(f"{case['name']}: {message}")
    assert message.startswith(f"designs/{DESIGN}/design.toml: ")
    assert case["says"] in message


@pytest.mark.parametrize("case", load_cases("limit"), ids=lambda case: case["name"])
def test_design_on_a_limit_loads(project, case):
    apply_case(project, case)
    design.load(DESIGN, project)


def test_unknown_design_is_refused(project):
    with pytest.raises(design.DesignError, match="no such design file"):
        design.load("nodesign", project)


def test_design_name_with_a_path_is_refused(project):
    with pytest.raises(design.DesignError, match="letters, digits and underscores"):
        design.load("../npath300", project)


@pytest.mark.parametrize("command", [["check", "--corners", "tt"]])
def test_unbuilt_commands_fail(command):
    result = subprocess.run([sys.executable, "-m", "atalaya.cli", *command], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "not built yet" in result.stderr
