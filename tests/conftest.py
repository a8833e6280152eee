# Shared test fixtures

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = "npath300"
SKIPPED = shutil.ignore_patterns(".git", "build", "spec", "__pycache__", ".pytest_cache",
                                 "*.egg-info")


def copy_project(target):
    """Copy the working tree, without git or built files, so a test never writes into it."""
    shutil.copytree(ROOT, target, ignore=SKIPPED)
    return target


@pytest.fixture
def project(tmp_path):
    return copy_project(tmp_path / "project")


def run_emit(root, design=DESIGN):
    """Run atalaya emit as a user would, with the copy's own package first on the path."""
    environment = dict(os.environ, PYTHONPATH=str(root))
    return subprocess.run([sys.executable, "-m", "atalaya.cli", "emit", "--design", design],
                          cwd=root, env=environment, capture_output=True, text=True, timeout=120)


def snapshot(folder):
    """Every file under folder with its bytes and modification time."""
    return {path.relative_to(folder): (path.read_bytes(), path.stat().st_mtime_ns)
            for path in sorted(Path(folder).rglob("*")) if path.is_file()}


def load_cases(kind):
    with open(CASES / "design_errors.toml", "rb") as handle:
        return tomllib.load(handle)[kind]


def apply_case(root, case):
    """Edit the copy's design file as the case says; the pattern must match exactly once."""
    path = Path(root) / "designs" / DESIGN / "design.toml"
    text = path.read_text()
    edited, count = re.subn(case["pattern"], case["replacement"], text)
    assert count == 1, f"case {case['name']}: pattern matched {count} times in design.toml"
    path.write_text(edited)
