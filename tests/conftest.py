import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


@pytest.fixture(scope="session")
def rc_step(tmp_path_factory):
    """Raw files of tests/cases/rc_step.sp, binary and ascii, written by ngspice."""
    # The files are made at test time because raw files are not kept in the repository
    folder = tmp_path_factory.mktemp("rc_step")
    deck = Path(__file__).parent / "cases" / "rc_step.sp"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    paths = {layout: folder / f"rc_step_{layout}.raw" for layout in ("binary", "ascii")}
    assert all(path.exists() for path in paths.values()), run.stdout + run.stderr
    return paths
