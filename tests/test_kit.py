"""Kit choice tests."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from kisquench.sizing import ngspice

ROOT = Path(__file__).resolve().parent.parent


def test_model_library_names_an_unknown_kit(monkeypatch):
    print("kit: model library of nokit")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ngspice.SizingError, match="unknown kit 'nokit'") as caught:
        ngspice.model_library()
    assert "model file" not in str(caught.value)


def test_sizing_names_an_unknown_kit(tmp_path):
    print("kit: PDK=nokit python -m kisquench.sizing")
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    result = subprocess.run([sys.executable, "-m", "kisquench.sizing"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600, env={**os.environ, "PDK": "nokit", "PYTHONPATH": path})
    lines = result.stderr.strip().splitlines()
    print(f"kit: exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert len(lines) == 1 and "unknown kit 'nokit'" in lines[0] and "model file" not in lines[0]
