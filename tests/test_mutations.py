# ----------------------------------------------------------------------------------------------
# test_mutations.py  deliberate bugs of the deck writers, each caught by a unit test
# ----------------------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
MUTATIONS = sorted((ROOT / "tests/mutations").glob("*.patch"))
CATCHERS  = ["tests/test_decks.py", "tests/test_characterise.py"]


def copy_of_the_project(folder):
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns(".git", "build", "__pycache__",
                                                                 ".pytest_cache"))
    return folder


def run_tests(folder):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-m", "not ngspice",
                           "-p", "no:cacheprovider", *CATCHERS], cwd=folder, capture_output=True,
                          text=True)


def test_there_are_mutations():
    assert len(MUTATIONS) >= 8


@pytest.mark.parametrize("patch", MUTATIONS, ids=lambda path: path.stem)
def test_mutation_fails_a_unit_test(tmp_path, patch):
    # pytest exits with 1 when a test fails; a collection or import error (2) is no catch
    assert patch.read_text().startswith("deliberate test bug:")
    copy = copy_of_the_project(tmp_path / "copy")
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = run_tests(copy)
    assert result.returncode == 1 and " failed" in result.stdout, result.stdout[-2000:]
