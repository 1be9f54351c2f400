# Shared test fixtures

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in the test's folder with the kit's .spiceinit, one thread, and return its output."""
    def run(text, name="hand"):
        (tmp_path / f"{name}.sp").write_text(text)
        assert (MODELS / ".spiceinit").exists(), f"no kit .spiceinit under {MODELS}"
        shutil.copy(MODELS / ".spiceinit", tmp_path / ".spiceinit")
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, env=environment,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        (tmp_path / f"{name}.log").write_text(output)
        assert result.returncode == 0, f"ngspice failed, see {tmp_path / name}.log"
        errors = [line for line in output.splitlines() if re.match(r"\s*Error", line)]
        assert not errors, errors
        return output
    return run
