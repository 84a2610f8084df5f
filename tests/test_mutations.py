# ----------------------------------------------------------------------------------------------
# test_mutations.py  deliberate bugs of the deck writers, each caught by a unit test
# ----------------------------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
MUTATIONS = sorted((ROOT / "tests/mutations").glob("*.patch"))
CATCHER   = re.compile(r"^Applied to a copy by tests/test_mutations.py; (tests/test_\w+\.py) must"
                       r" fail on it\.$", re.M)


def copy_of_the_project(folder):
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns(".git", "build", "__pycache__",
                                                                 ".pytest_cache"))
    return folder


def test_there_are_mutations():
    assert len(MUTATIONS) >= 8


@pytest.mark.parametrize("patch", MUTATIONS, ids=lambda path: path.stem)
def test_mutation_fails_a_unit_test(tmp_path, patch):
    # pytest exits with 1 when a test fails; a collection or import error (2) is no catch
    text = patch.read_text()
    assert text.startswith("deliberate test bug:")
    catcher = CATCHER.search(text)
    assert catcher, f"{patch.name} names no test file that must fail on it"
    copy = copy_of_the_project(tmp_path / "copy")
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-m", "not ngspice",
                             "-p", "no:cacheprovider", catcher.group(1)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 1 and " failed" in result.stdout, result.stdout[-2000:]
